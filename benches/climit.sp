* carrierrail current limit after a wake-up at 1 mA

* The analog top through its level shifters: the limit is the core's, and
* without the sequencer's 2 MHz clock the run takes far fewer time steps.
.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vdd=3.3 vddc=1.2
.param tover=150u tshort=175u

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

* Load: 1.2 kohm, then 40 ohm (30 mA asked at 1.2 V), then a 10 ohm short, with 100 ns edges.
* rctl carries the load resistance in ohms.
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
vrctl rctl 0 pwl(0 1200 {tover} 1200 {tover+100n} 40 {tshort} 40 {tshort+100n} 10)
vsense vout vload 0
bload vload 0 i=v(vload)/v(rctl)

* The output capacitor empties into the short with a 4.7 us time constant, and
* the limit settles from the overload within 40 us, so the short is read from
* 40 us to 60 us after it starts (within 0.05 % of its final value at ss_cold).
.save v(vout) i(vsense)
.tran 100n 235u

.control
run
meas tran iover avg i(vsense) from=165u to=175u
meas tran ishort avg i(vsense) from=215u to=235u
meas tran vout_short avg v(vout) from=215u to=235u
let iover_ma = 1e3*iover
let ilim_ma = 1e3*ishort
print iover_ma ilim_ma vout_short
.endc
.end
