* carrierrail load and line regulation from settled readings

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vddc=1.2

* VIN ramps from 0 V to 1.8 V, steps to 3.6 V at 1 uA, and back to 1.8 V at 1 mA
vin vin 0 pwl(0 0 20u 1.8 800u 1.8 810u 3.6 1300u 3.6 1310u 1.8)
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

* Enables from the control domain, bias first, through 1 kohm with 5 ns edges
venb enb_src 0 pwl(0 0 25u 0 25.005u {vddc})
renb enb_src enb 1k
venl enl_src 0 pwl(0 0 41u 0 41.005u {vddc})
renl enl_src enl 1k
xlsbias vddc vin 0 enb en_bias_b en_bias_p lshv
xlsloop vddc vin 0 enl en_loop_b en_loop_p lshv

* Core with its load, 1 uA and then 1 mA from 1200 us, folding back below 50 mV
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
vctl load_ctl 0 pwl(0 0 1200u 0 1200.1u 1)
bload vout 0 i=(1u + 999u*v(load_ctl))*min(1, max(v(vout), 0)/0.05)

* The light-load state settles slowly, because the shunt on ea_out lowers the
* loop gain there: each light reading comes 370 us or more after its last change.
.save v(vout)
.tran 100n 1400u 0 1u

.control
run
meas tran light_low avg v(vout) from=780u to=800u
meas tran light_high avg v(vout) from=1180u to=1200u
meas tran heavy_high avg v(vout) from=1280u to=1300u
meas tran heavy_low avg v(vout) from=1380u to=1400u
meas tran low_top max v(vout) from=700u to=800u
meas tran low_bottom min v(vout) from=700u to=800u
meas tran high_top max v(vout) from=1100u to=1200u
meas tran high_bottom min v(vout) from=1100u to=1200u
let top = max(max(light_low, light_high), max(heavy_high, heavy_low))
let bottom = min(min(light_low, light_high), min(heavy_high, heavy_low))
let span_mv = 1e3*(top - bottom)
let drift_mv = 1e3*max(low_top - low_bottom, high_top - high_bottom)
print light_low light_high heavy_high heavy_low
print span_mv drift_mv
.endc
.end
