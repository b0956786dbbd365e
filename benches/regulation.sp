* carrierrail load and line regulation, held steps and slow VIN ramps

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vdd=3.3 vddc=1.2

* VIN ramps from 0 V to the corner's VIN for the load steps, then sweeps
* 1.8 V to 3.6 V at 1 mA over 500 us and back down at 1 uA over 1 ms
vin vin 0 pwl(0 0 20u {vdd} 850u {vdd} 860u 1.8 950u 1.8 1450u 3.6 1950u 3.6 2950u 1.8 3050u 1.8)
vddc vddc 0 {vddc}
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
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias ldo_core
cload vout esr 470n
resr esr 0 0.1
vset iset 0 pwl(0 1u 400u 1u 401u 10u 550u 10u 551u 100u 650u 100u 651u 300u 750u 300u 751u 1m
+ 1550u 1m 1551u 1u 3050u 1u)
bload vout 0 i=v(iset)*min(1, max(v(vout), 0)/0.05)

.save v(vout) v(vin) v(iset)
.tran 250n 3050u

.control
set wr_singlescale
set wr_vecnames
run
let iout = v(iset)
wrdata regulation.data v(vout) v(vin) iout

* Load regulation at the corner's VIN, over the last 20 us of each load
meas tran vout_1u avg v(vout) from=380u to=400u
meas tran vout_10u avg v(vout) from=530u to=550u
meas tran vout_100u avg v(vout) from=630u to=650u
meas tran vout_300u avg v(vout) from=730u to=750u
meas tran vout_1m avg v(vout) from=830u to=850u
let load_reg_mv_per_ma = 1e3*(vout_1u - vout_1m)/0.999
print load_reg_mv_per_ma

* Line regulation at the held ends of each VIN sweep
meas tran vheavy_lo avg v(vout) from=930u to=950u
meas tran vheavy_hi avg v(vout) from=1530u to=1550u
meas tran vlight_hi avg v(vout) from=1930u to=1950u
meas tran vlight_lo avg v(vout) from=3030u to=3050u
let line_reg_1m_mv_per_v = 1e3*(vheavy_hi - vheavy_lo)/1.8
let line_reg_1u_mv_per_v = 1e3*(vlight_hi - vlight_lo)/1.8
print line_reg_1m_mv_per_v line_reg_1u_mv_per_v
.endc
.end
