* carrierrail current limit after a wake-up at 1 mA

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/carrierrail.spice

.param vdd=3.3 vddc=1.2
.param tover=150u tshort=175u

* Supplies: VIN ramps from 0 V, VDDC is up first
vin vin 0 pwl(0 0 20u {vdd})
vddc vddc 0 {vddc}
vref vref_src 0 0.6
rref vref_src vref 10k

* Control pins through 1 kohm with 5 ns edges
vclk clk_src 0 pulse(0 {vddc} 0 5n 5n 245n 500n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddc})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 25u 0 25.005u {vddc})
ren en_src en 1k
cpg pgood 0 5f

* Load: 1.2 kohm, then 40 ohm (30 mA asked at 1.2 V), then a 10 ohm short, with 100 ns edges.
* rctl carries the load resistance in ohms.
xdut vin 0 vddc vout vref en rst_n clk pgood carrierrail
cload vout esr 470n
resr esr 0 0.1
vrctl rctl 0 pwl(0 1200 {tover} 1200 {tover+100n} 40 {tshort} 40 {tshort+100n} 10)
vsense vout vload 0
bload vload 0 i=v(vload)/v(rctl)

.save v(vout) i(vsense)
.tran 100n 200u

.control
run
meas tran iover avg i(vsense) from=165u to=175u
meas tran ishort avg i(vsense) from=190u to=200u
meas tran vout_short avg v(vout) from=190u to=200u
let iover_ma = 1e3*iover
let ilim_ma = 1e3*ishort
print iover_ma ilim_ma vout_short
.endc
.end
