* carrierrail ground current at 1 uA, with each block's share

.include ../build/kit_tt.inc
.include cells.inc

.param vdd=3.3 vddc=1.2 iload=1u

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

* Analog core with an ammeter in each block's supply
vmbias vin vin_bias 0
vmamp vin vin_amp 0
vmbuf vin vin_buf 0
vmsink vout vout_sink 0
vmpg vout vout_pg 0
vmdiv vout vout_div 0
xbias vin_bias 0 enb en_bias_p nbias pbias ibias_pg ibias
xamp vin_amp 0 en_loop_p en_loop_b vref fb nbias boost ea_out erramp
xbuf vin_buf 0 enl ea_out pgate vout_sink nbias boost sdbuf_fb
xpass vin vout pgate en_loop_p passdev
xdiv vout_div 0 vddc trim3 trim2 trim1 trim0 fb pg_hi pg_lo divider
xpg vout_pg 0 vref pg_hi pg_lo ibias_pg pg_raw pgcomp

* Load: 470 nF with 0.1 ohm ESR, 1 uA that folds back below 50 mV
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.05)

.save v(vout) i(vin) i(vmbias) i(vmamp) i(vmbuf) i(vmsink) i(vmpg) i(vmdiv)
.tran 100n 1100u 0 1u

.control
run
meas tran iin avg i(vin) from=1000u to=1100u
meas tran ibias avg i(vmbias) from=1000u to=1100u
meas tran iamp avg i(vmamp) from=1000u to=1100u
meas tran ibuf avg i(vmbuf) from=1000u to=1100u
meas tran isink avg i(vmsink) from=1000u to=1100u
meas tran ipg avg i(vmpg) from=1000u to=1100u
meas tran idiv avg i(vmdiv) from=1000u to=1100u
meas tran vstart find v(vout) at=1000u
meas tran vend find v(vout) at=1100u
let ignd_ua = -1e6*iin - 1
let ibias_ua = -1e6*ibias
let erramp_ua = -1e6*iamp
let sdbuf_ua = -1e6*ibuf
let sink_na = 1e9*isink
let pgcomp_ua = 1e6*ipg
let divider_ua = 1e6*idiv
let drift_mv = 1e3*(vend - vstart)
print ignd_ua ibias_ua erramp_ua sdbuf_ua sink_na pgcomp_ua divider_ua drift_mv
.endc
.end
