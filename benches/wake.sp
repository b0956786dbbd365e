* carrierrail wake-up at 1 mA, with a re-wake

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/carrierrail.spice

.param vdd=3.3 vddc=1.2 iload=1m
.param ten1=25u ten0=235u ten2=265u

* Supplies: VIN ramps from 0 V, VDDC is up first
vin vin 0 pwl(0 0 20u {vdd})
vddc vddc_src 0 {vddc}
* VDDC reaches its pin through 1 ohm of route. Driven straight from an ideal
* source, co-simulated runs stopped with "timestep too small" at vddc#branch.
rvddc vddc_src vddc 1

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

* Control pins through 1 kohm with 5 ns edges
* CLK is a B source with no breakpoints. A pulse source sets four a period,
* and the steps after them took most of the run. The sequencer sees each edge
* at the first time point past half of VDDC, within one step ceiling.
.func clock(t) {max(0, min(1, min((t - 500n*floor(t/500n))/5n, (255n - t + 500n*floor(t/500n))/5n)))}
bclk clk_src 0 v={vddc}*clock(time)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddc})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 {ten1} 0 {ten1+5n} {vddc} {ten0} {vddc} {ten0+5n} 0 {ten2} 0 {ten2+5n} {vddc})
ren en_src en 1k
cpg pgood 0 5f

* Load: 470 nF with 0.1 ohm ESR, 1 mA that folds back below 50 mV
xdut vin 0 vddc vout vref en rst_n clk pgood trim3 trim2 trim1 trim0 carrierrail
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.05)

.save v(vddc) v(vout) v(pgood) v(en) v(xdut.xcore.ea_out)

* Gate stress nodes, written by python3 -m measure.stress
.save v(vddc) v(vin) v(vout) v(vref) v(xdut.en_bias) v(xdut.en_bias_b)
+ v(xdut.en_bias_p) v(xdut.en_loop) v(xdut.en_loop_b) v(xdut.en_loop_p) v(xdut.nbias) v(xdut.xcore.boost)
+ v(xdut.xcore.ea_out) v(xdut.xcore.fb) v(xdut.xcore.ibias_pg) v(xdut.xcore.pbias) v(xdut.xcore.pgate) v(xdut.xcore.xamp.d1)
+ v(xdut.xcore.xamp.d2) v(xdut.xcore.xamp.ncas) v(xdut.xcore.xamp.nk) v(xdut.xcore.xamp.p5) v(xdut.xcore.xamp.p7) v(xdut.xcore.xamp.p8)
+ v(xdut.xcore.xamp.pm) v(xdut.xcore.xamp.tail) v(xdut.xcore.xamp.vcp) v(xdut.xcore.xbias.inject) v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.pu1)
+ v(xdut.xcore.xbias.pu2) v(xdut.xcore.xbias.src) v(xdut.xcore.xbuf.det) v(xdut.xcore.xbuf.n1) v(xdut.xcore.xbuf.pc) v(xdut.xcore.xbuf.sb)
+ v(xdut.xcore.xbuf.sd) v(xdut.xcore.xbuf.ss) v(xdut.xcore.xbuf.vlim) v(xdut.xlsbias.hold) v(xdut.xlsbias.hold_m) v(xdut.xlsbias.q_b)
+ v(xdut.xlsbias.r) v(xdut.xlsbias.r_b) v(xdut.xlsbias.v1) v(xdut.xlsbias.v2) v(xdut.xlsbias.v3) v(xdut.xlsbias.vlo)
+ v(xdut.xlsloop.hold) v(xdut.xlsloop.hold_m) v(xdut.xlsloop.q_b) v(xdut.xlsloop.r) v(xdut.xlsloop.r_b) v(xdut.xlsloop.v1)
+ v(xdut.xlsloop.v2) v(xdut.xlsloop.v3) v(xdut.xlsloop.vlo)
* End of gate stress nodes
.tran 50n 330u

.control
set wr_singlescale
set wr_vecnames
run
meas tran vout_v avg v(vout) from=225u to=235u
let ea_out = v(xdut.xcore.ea_out)
wrdata wake.data v(en) v(pgood) v(vout) ea_out v(vddc)
* Gate stress table, written by python3 -m measure.stress
wrdata stress.data v(vddc) v(vin) v(vout) v(vref) v(xdut.en_bias) v(xdut.en_bias_b)
+ v(xdut.en_bias_p) v(xdut.en_loop) v(xdut.en_loop_b) v(xdut.en_loop_p) v(xdut.nbias) v(xdut.xcore.boost)
+ v(xdut.xcore.ea_out) v(xdut.xcore.fb) v(xdut.xcore.ibias_pg) v(xdut.xcore.pbias) v(xdut.xcore.pgate) v(xdut.xcore.xamp.d1)
+ v(xdut.xcore.xamp.d2) v(xdut.xcore.xamp.ncas) v(xdut.xcore.xamp.nk) v(xdut.xcore.xamp.p5) v(xdut.xcore.xamp.p7) v(xdut.xcore.xamp.p8)
+ v(xdut.xcore.xamp.pm) v(xdut.xcore.xamp.tail) v(xdut.xcore.xamp.vcp) v(xdut.xcore.xbias.inject) v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.pu1)
+ v(xdut.xcore.xbias.pu2) v(xdut.xcore.xbias.src) v(xdut.xcore.xbuf.det) v(xdut.xcore.xbuf.n1) v(xdut.xcore.xbuf.pc) v(xdut.xcore.xbuf.sb)
+ v(xdut.xcore.xbuf.sd) v(xdut.xcore.xbuf.ss) v(xdut.xcore.xbuf.vlim) v(xdut.xlsbias.hold) v(xdut.xlsbias.hold_m) v(xdut.xlsbias.q_b)
+ v(xdut.xlsbias.r) v(xdut.xlsbias.r_b) v(xdut.xlsbias.v1) v(xdut.xlsbias.v2) v(xdut.xlsbias.v3) v(xdut.xlsbias.vlo)
+ v(xdut.xlsloop.hold) v(xdut.xlsloop.hold_m) v(xdut.xlsloop.q_b) v(xdut.xlsloop.r) v(xdut.xlsloop.r_b) v(xdut.xlsloop.v1)
+ v(xdut.xlsloop.v2) v(xdut.xlsloop.v3) v(xdut.xlsloop.vlo)
* End of gate stress table
.endc
.end
