* carrierrail load and line regulation, held steps and slow VIN ramps

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vdd=3.3 vddc=1.2

* VIN ramps from 0 V to the corner's VIN for the load steps, then sweeps
* 1.8 V to 3.6 V at 1 mA over 500 us and back down at 1 uA over 1 ms
vin vin 0 pwl(0 0 20u {vdd} 1350u {vdd} 1360u 1.8 1450u 1.8 1950u 3.6 2650u 3.6 3650u 1.8 3750u 1.8)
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

* Core with its load; the voltage of iset in volts is the load current in amperes.
* Loads of 1 uA, 10 uA, 100 uA, 300 uA and 1 mA are held in turn, each step 1 us long.
* 1 uA is held for 900 us and again for 600 us before the down sweep, because
* the light-load state settles slowly.
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
vset iset 0 pwl(0 1u 900u 1u 901u 10u 1050u 10u 1051u 100u 1150u 100u 1151u 300u 1250u 300u 1251u 1m
+ 2050u 1m 2051u 1u 3750u 1u)
bload vout 0 i=v(iset)*min(1, max(v(vout), 0)/0.05)

.save v(vout) v(vin) v(iset)
.tran 250n 3750u

.control
set wr_singlescale
set wr_vecnames
run
let iout = v(iset)
wrdata regulation.data v(vout) v(vin) iout

* Load regulation at the corner's VIN, over the last 20 us of each load
meas tran vout_1u avg v(vout) from=880u to=900u
meas tran vout_10u avg v(vout) from=1030u to=1050u
meas tran vout_100u avg v(vout) from=1130u to=1150u
meas tran vout_300u avg v(vout) from=1230u to=1250u
meas tran vout_1m avg v(vout) from=1330u to=1350u
let load_reg_mv_per_ma = 1e3*(vout_1u - vout_1m)/0.999
print load_reg_mv_per_ma

* Line regulation at the held ends of each VIN sweep
meas tran vheavy_lo avg v(vout) from=1430u to=1450u
meas tran vheavy_hi avg v(vout) from=2030u to=2050u
meas tran vlight_hi avg v(vout) from=2630u to=2650u
meas tran vlight_lo avg v(vout) from=3730u to=3750u
let line_reg_1m_mv_per_v = 1e3*(vheavy_hi - vheavy_lo)/1.8
let line_reg_1u_mv_per_v = 1e3*(vlight_hi - vlight_lo)/1.8
print line_reg_1m_mv_per_v line_reg_1u_mv_per_v
.endc
.end
