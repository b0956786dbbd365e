* carrierrail analog core

* en_bias and en_loop are the VDDC-level enables for NMOS switches, en_loop_b
* is the VDDC-level disable, and the _p enables swing from near VIN minus four
* diode drops to VIN for PMOS switches, so no enable gate holds the full VIN.
* trim3 to trim0 are the held trim code at VDDC level.
.subckt ldo_core VIN VSS VOUT vref en_bias en_bias_p en_loop en_loop_p en_loop_b pg_raw nbias
+ VDDC trim3 trim2 trim1 trim0

* Reference and bias
xbias VIN VSS en_bias en_bias_p nbias pbias ibias_pg ibias

* Loop
xamp VIN VSS en_loop_p en_loop_b vref fb nbias boost ea_out erramp
xbuf VIN VSS en_loop ea_out pgate VOUT nbias boost sdbuf_fb
xpass VIN VOUT pgate en_loop_p passdev

* Sense and power good, fed from VOUT
xdiv VOUT VSS VDDC trim3 trim2 trim1 trim0 fb pg_hi pg_lo divider
xpg VOUT VSS vref pg_hi pg_lo ibias_pg pg_raw pgcomp

.ends ldo_core
