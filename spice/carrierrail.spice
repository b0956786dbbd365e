* carrierrail macro

.include ldo_core.spice
.include sequencer.spice

.subckt carrierrail VIN VSS VDDC VOUT VREF EN RST_N CLK PGOOD TRIM3 TRIM2 TRIM1 TRIM0

* Control domain
xseq VDDC VSS CLK RST_N EN pg_raw en_bias en_loop PGOOD TRIM3 TRIM2 TRIM1 TRIM0
+ trim_q3 trim_q2 trim_q1 trim_q0 sequencer

* Enables into the VIN domain
xlsbias VDDC VIN VSS en_bias en_bias_b en_bias_p lshv
xlsloop VDDC VIN VSS en_loop en_loop_b en_loop_p lshv

* Regulator
xcore VIN VSS VOUT VREF en_bias en_bias_p en_loop en_loop_p en_loop_b pg_raw nbias
+ VDDC trim_q3 trim_q2 trim_q1 trim_q0 ldo_core

.ends carrierrail
