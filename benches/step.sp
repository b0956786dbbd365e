* carrierrail load step from 1 uA to 1 mA in 100 ns

* The analog top through its level shifters: the sequencer only samples
* pg_raw, so the row on PGOOD takes the gated pg_raw that it samples, and
* without the 2 MHz clock the run takes far fewer time steps.
.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vdd=3.3 vddc=1.2 tstep=900u

* Supplies: VIN ramps from 0 V
vin vin 0 pwl(0 0 20u {vdd})
vddc vddc 0 {vddc}

* Trim code 1000 from the control domain, through 1 kohm with 5 ns edges
vtrim3 trim3_src 0 pwl(0 0 5u 0 5.005u {vddc})
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k
vref vref_src 0 0.6
rref vref_src vref 10k

* Enables from the control domain at the sequencer's times, bias first, through 1 kohm with 5 ns edges
venb enb_src 0 pwl(0 0 25u 0 25.005u {vddc})
renb enb_src enb 1k
venl enl_src 0 pwl(0 0 41u 0 41.005u {vddc})
renl enl_src enl 1k
xlsbias vddc vin 0 enb en_bias_b en_bias_p lshv
xlsloop vddc vin 0 enl en_loop_b en_loop_p lshv

* Gate pg_raw with en_bias as the sequencer does
* PGOOD can fall only where the sequencer samples pg_gated low.
xpg pg_gated pg_raw enb vddc 0 sg13g2_and2_1

* Load: 470 nF with 0.1 ohm ESR; 1 uA, then 1 mA from tstep with a 100 ns edge.
* Both fold back below 50 mV. load_ctl runs from 0 to 1 with the step.
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
vctl load_ctl 0 pwl(0 0 {tstep} 0 {tstep+100n} 1)
bload vout 0 i=(1u + 999u*v(load_ctl))*min(1, max(v(vout), 0)/0.05)

.save v(vout) v(pg_gated) v(load_ctl) v(vddc)
.tran 100n 1000u

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.data v(vout) v(pg_gated) v(load_ctl) v(vddc)
.endc
.end
