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
.save v(en) v(pgood) v(rst_n) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(vddc) v(vin) v(vout) v(vref) v(xdut.en_bias)
+ v(xdut.en_bias_b) v(xdut.en_bias_p) v(xdut.en_loop) v(xdut.en_loop_b) v(xdut.en_loop_p) v(xdut.nbias)
+ v(xdut.pg_raw) v(xdut.trim_q0) v(xdut.trim_q1) v(xdut.trim_q2) v(xdut.trim_q3) v(xdut.xcore.boost)
+ v(xdut.xcore.ea_out) v(xdut.xcore.fb) v(xdut.xcore.ibias_pg) v(xdut.xcore.pbias) v(xdut.xcore.pg_hi) v(xdut.xcore.pg_lo)
+ v(xdut.xcore.pgate) v(xdut.xcore.xamp.d1) v(xdut.xcore.xamp.d2) v(xdut.xcore.xamp.ncas) v(xdut.xcore.xamp.nk) v(xdut.xcore.xamp.p5)
+ v(xdut.xcore.xamp.p7) v(xdut.xcore.xamp.p8) v(xdut.xcore.xamp.pm) v(xdut.xcore.xamp.tail) v(xdut.xcore.xamp.vcp) v(xdut.xcore.xbias.inject)
+ v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.pu1) v(xdut.xcore.xbias.pu2) v(xdut.xcore.xbias.src) v(xdut.xcore.xbuf.det) v(xdut.xcore.xbuf.n1)
+ v(xdut.xcore.xbuf.pc) v(xdut.xcore.xbuf.sb) v(xdut.xcore.xbuf.sd) v(xdut.xcore.xbuf.ss) v(xdut.xcore.xbuf.vlim) v(xdut.xcore.xdiv.a0)
+ v(xdut.xcore.xdiv.a1) v(xdut.xcore.xdiv.a2) v(xdut.xcore.xdiv.a3) v(xdut.xcore.xdiv.a4) v(xdut.xcore.xdiv.a5) v(xdut.xcore.xdiv.a6)
+ v(xdut.xcore.xdiv.a7) v(xdut.xcore.xdiv.b0) v(xdut.xcore.xdiv.b1) v(xdut.xcore.xdiv.b2) v(xdut.xcore.xdiv.b3) v(xdut.xcore.xdiv.c0)
+ v(xdut.xcore.xdiv.c1) v(xdut.xcore.xdiv.t0) v(xdut.xcore.xdiv.t1) v(xdut.xcore.xdiv.t10) v(xdut.xcore.xdiv.t11) v(xdut.xcore.xdiv.t12)
+ v(xdut.xcore.xdiv.t13) v(xdut.xcore.xdiv.t14) v(xdut.xcore.xdiv.t15) v(xdut.xcore.xdiv.t2) v(xdut.xcore.xdiv.t3) v(xdut.xcore.xdiv.t4)
+ v(xdut.xcore.xdiv.t5) v(xdut.xcore.xdiv.t6) v(xdut.xcore.xdiv.t7) v(xdut.xcore.xdiv.t8) v(xdut.xcore.xdiv.t9) v(xdut.xcore.xdiv.trim0_b)
+ v(xdut.xcore.xdiv.trim1_b) v(xdut.xcore.xdiv.trim2_b) v(xdut.xcore.xdiv.trim3_b) v(xdut.xcore.xpg.enable_p) v(xdut.xcore.xpg.headroom) v(xdut.xcore.xpg.mirror)
+ v(xdut.xcore.xpg.out1) v(xdut.xcore.xpg.pg_raw_n) v(xdut.xcore.xpg.tail) v(xdut.xcore.xpg.tap) v(xdut.xcore.xpg.trig_n) v(xdut.xcore.xpg.trig_p)
+ v(xdut.xcore.xpg.unbiased) v(xdut.xcore.xpg.x2) v(xdut.xlsbias.hold) v(xdut.xlsbias.hold_m) v(xdut.xlsbias.q_b) v(xdut.xlsbias.r)
+ v(xdut.xlsbias.r_b) v(xdut.xlsbias.v1) v(xdut.xlsbias.v2) v(xdut.xlsbias.v3) v(xdut.xlsbias.vlo) v(xdut.xlsloop.hold)
+ v(xdut.xlsloop.hold_m) v(xdut.xlsloop.q_b) v(xdut.xlsloop.r) v(xdut.xlsloop.r_b) v(xdut.xlsloop.v1) v(xdut.xlsloop.v2)
+ v(xdut.xlsloop.v3) v(xdut.xlsloop.vlo) v(xdut.xseq.bias_a) v(xdut.xseq.en_b) v(xdut.xseq.loop_a) v(xdut.xseq.pg_b)
+ v(xdut.xseq.pgood_a) v(xdut.xseq.rst_b) v(xdut.xseq.trim0_b) v(xdut.xseq.trim1_b) v(xdut.xseq.trim2_b) v(xdut.xseq.trim3_b)
+ v(xdut.xseq.trim_q0_a) v(xdut.xseq.trim_q1_a) v(xdut.xseq.trim_q2_a) v(xdut.xseq.trim_q3_a) v(xdut.xseq.xbias.net1) v(xdut.xseq.xen.net1)
+ v(xdut.xseq.xloop.net1) v(xdut.xseq.xpg.net2) v(xdut.xseq.xpg.net4) v(xdut.xseq.xpgood.net1) v(xdut.xseq.xrst.net1) v(xdut.xseq.xtrim0.net1)
+ v(xdut.xseq.xtrim1.net1) v(xdut.xseq.xtrim2.net1) v(xdut.xseq.xtrim3.net1) v(xdut.xseq.xtrimq0.net1) v(xdut.xseq.xtrimq1.net1) v(xdut.xseq.xtrimq2.net1)
+ v(xdut.xseq.xtrimq3.net1)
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
wrdata stress.data v(en) v(pgood) v(rst_n) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(vddc) v(vin) v(vout) v(vref) v(xdut.en_bias)
+ v(xdut.en_bias_b) v(xdut.en_bias_p) v(xdut.en_loop) v(xdut.en_loop_b) v(xdut.en_loop_p) v(xdut.nbias)
+ v(xdut.pg_raw) v(xdut.trim_q0) v(xdut.trim_q1) v(xdut.trim_q2) v(xdut.trim_q3) v(xdut.xcore.boost)
+ v(xdut.xcore.ea_out) v(xdut.xcore.fb) v(xdut.xcore.ibias_pg) v(xdut.xcore.pbias) v(xdut.xcore.pg_hi) v(xdut.xcore.pg_lo)
+ v(xdut.xcore.pgate) v(xdut.xcore.xamp.d1) v(xdut.xcore.xamp.d2) v(xdut.xcore.xamp.ncas) v(xdut.xcore.xamp.nk) v(xdut.xcore.xamp.p5)
+ v(xdut.xcore.xamp.p7) v(xdut.xcore.xamp.p8) v(xdut.xcore.xamp.pm) v(xdut.xcore.xamp.tail) v(xdut.xcore.xamp.vcp) v(xdut.xcore.xbias.inject)
+ v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.pu1) v(xdut.xcore.xbias.pu2) v(xdut.xcore.xbias.src) v(xdut.xcore.xbuf.det) v(xdut.xcore.xbuf.n1)
+ v(xdut.xcore.xbuf.pc) v(xdut.xcore.xbuf.sb) v(xdut.xcore.xbuf.sd) v(xdut.xcore.xbuf.ss) v(xdut.xcore.xbuf.vlim) v(xdut.xcore.xdiv.a0)
+ v(xdut.xcore.xdiv.a1) v(xdut.xcore.xdiv.a2) v(xdut.xcore.xdiv.a3) v(xdut.xcore.xdiv.a4) v(xdut.xcore.xdiv.a5) v(xdut.xcore.xdiv.a6)
+ v(xdut.xcore.xdiv.a7) v(xdut.xcore.xdiv.b0) v(xdut.xcore.xdiv.b1) v(xdut.xcore.xdiv.b2) v(xdut.xcore.xdiv.b3) v(xdut.xcore.xdiv.c0)
+ v(xdut.xcore.xdiv.c1) v(xdut.xcore.xdiv.t0) v(xdut.xcore.xdiv.t1) v(xdut.xcore.xdiv.t10) v(xdut.xcore.xdiv.t11) v(xdut.xcore.xdiv.t12)
+ v(xdut.xcore.xdiv.t13) v(xdut.xcore.xdiv.t14) v(xdut.xcore.xdiv.t15) v(xdut.xcore.xdiv.t2) v(xdut.xcore.xdiv.t3) v(xdut.xcore.xdiv.t4)
+ v(xdut.xcore.xdiv.t5) v(xdut.xcore.xdiv.t6) v(xdut.xcore.xdiv.t7) v(xdut.xcore.xdiv.t8) v(xdut.xcore.xdiv.t9) v(xdut.xcore.xdiv.trim0_b)
+ v(xdut.xcore.xdiv.trim1_b) v(xdut.xcore.xdiv.trim2_b) v(xdut.xcore.xdiv.trim3_b) v(xdut.xcore.xpg.enable_p) v(xdut.xcore.xpg.headroom) v(xdut.xcore.xpg.mirror)
+ v(xdut.xcore.xpg.out1) v(xdut.xcore.xpg.pg_raw_n) v(xdut.xcore.xpg.tail) v(xdut.xcore.xpg.tap) v(xdut.xcore.xpg.trig_n) v(xdut.xcore.xpg.trig_p)
+ v(xdut.xcore.xpg.unbiased) v(xdut.xcore.xpg.x2) v(xdut.xlsbias.hold) v(xdut.xlsbias.hold_m) v(xdut.xlsbias.q_b) v(xdut.xlsbias.r)
+ v(xdut.xlsbias.r_b) v(xdut.xlsbias.v1) v(xdut.xlsbias.v2) v(xdut.xlsbias.v3) v(xdut.xlsbias.vlo) v(xdut.xlsloop.hold)
+ v(xdut.xlsloop.hold_m) v(xdut.xlsloop.q_b) v(xdut.xlsloop.r) v(xdut.xlsloop.r_b) v(xdut.xlsloop.v1) v(xdut.xlsloop.v2)
+ v(xdut.xlsloop.v3) v(xdut.xlsloop.vlo) v(xdut.xseq.bias_a) v(xdut.xseq.en_b) v(xdut.xseq.loop_a) v(xdut.xseq.pg_b)
+ v(xdut.xseq.pgood_a) v(xdut.xseq.rst_b) v(xdut.xseq.trim0_b) v(xdut.xseq.trim1_b) v(xdut.xseq.trim2_b) v(xdut.xseq.trim3_b)
+ v(xdut.xseq.trim_q0_a) v(xdut.xseq.trim_q1_a) v(xdut.xseq.trim_q2_a) v(xdut.xseq.trim_q3_a) v(xdut.xseq.xbias.net1) v(xdut.xseq.xen.net1)
+ v(xdut.xseq.xloop.net1) v(xdut.xseq.xpg.net2) v(xdut.xseq.xpg.net4) v(xdut.xseq.xpgood.net1) v(xdut.xseq.xrst.net1) v(xdut.xseq.xtrim0.net1)
+ v(xdut.xseq.xtrim1.net1) v(xdut.xseq.xtrim2.net1) v(xdut.xseq.xtrim3.net1) v(xdut.xseq.xtrimq0.net1) v(xdut.xseq.xtrimq1.net1) v(xdut.xseq.xtrimq2.net1)
+ v(xdut.xseq.xtrimq3.net1)
* End of gate stress table
.endc
.end
