* divider tap ratio at three trim codes, drawn block alone

.include ../build/kit_tt.inc
.include ../build/netlist/divider.spice

.param vddc=1.2

* VOUT held, control supply at its corner
vvout vout 0 1.2
vvddc vddc 0 {vddc}

* Trim code through 1 kohm: 1000 until 30 us, then 0000 until 60 us, then 1111
vtrim3 trim3_src 0 pwl(0 0 1u 0 1.005u {vddc} 30u {vddc} 30.005u 0 60u 0 60.005u {vddc})
vtrim2 trim2_src 0 pwl(0 0 60u 0 60.005u {vddc})
vtrim1 trim1_src 0 pwl(0 0 60u 0 60.005u {vddc})
vtrim0 trim0_src 0 pwl(0 0 60u 0 60.005u {vddc})
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

xdut vout 0 vddc trim3 trim2 trim1 trim0 fb pg_hi pg_lo divider

.save v(fb)
.tran 0.1u 90u

* Read each code over the last 5 us of its interval, after the CFF node has settled
.control
run
meas tran fb_1000 avg v(fb) from=25u to=30u
meas tran fb_0000 avg v(fb) from=55u to=60u
meas tran fb_1111 avg v(fb) from=85u to=90u
let ratio = fb_1000/1.2
let ratio_0000 = fb_0000/1.2
let ratio_1111 = fb_1111/1.2
print ratio ratio_0000 ratio_1111
.endc
.end
