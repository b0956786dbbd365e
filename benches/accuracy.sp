* carrierrail output accuracy at 1 uA and 1 mA

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vdd=3.3 vddc=1.2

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

* Enables from the control domain, bias first, through 1 kohm with 5 ns edges
venb enb_src 0 pwl(0 0 25u 0 25.005u {vddc})
renb enb_src enb 1k
venl enl_src 0 pwl(0 0 41u 0 41.005u {vddc})
renl enl_src enl 1k
xlsbias vddc vin 0 enb en_bias_b en_bias_p lshv
xlsloop vddc vin 0 enl en_loop_b en_loop_p lshv

* Core with its load; a unit mirror on nbias reads the reference current
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
vctl load_ctl 0 pwl(0 0 900u 0 900.1u 1)
bload vout 0 i=(1u + 999u*v(load_ctl))*min(1, max(v(vout), 0)/0.05)
xmirror iref_meter nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
viref vin iref_meter 0

* Settle at 1 uA, then at 1 mA
* Let the step grow to 5 us once VOUT has settled. A 100 ns ceiling only
* added points to flat stretches and tripled the time of a mismatch sample,
* and 5 us reads the same levels as 1 us to 1 uV.
* The shunt on ea_out lowers the loop gain at light load, and VOUT there is
* within 0.01 mV of its final value only from about 800 us.
.save v(vout) i(viref)
.tran 100n 1000u 0 5u

.control
run
meas tran vout_light avg v(vout) from=880u to=900u
meas tran vout_heavy avg v(vout) from=980u to=1000u
meas tran iref avg i(viref) from=980u to=1000u
let iref_na = 1e9*iref
let vout_v = vout_light
print vout_v
let vout_v = vout_heavy
print vout_v
let vout_1ma_v = vout_heavy
print vout_1ma_v
print iref_na
.endc
.end
