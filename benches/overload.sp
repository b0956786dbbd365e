* carrierrail power good with the load resistance falling from 200 ohm to 2 ohm

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/carrierrail.spice

.param vdd=3.3 vddc=1.2
.param tload=160u tramp=200u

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
ven en_src 0 pwl(0 0 25u 0 25.005u {vddc})
ren en_src en 1k
cpg pgood 0 5f

* Load: 470 nF with 0.1 ohm ESR and a resistance whose natural log is v(lnr).
* It wakes at 1.2 kohm (1 mA) and reaches 200 ohm in 20 us. It then falls
* exponentially to 2 ohm, so VOUT falls by the same fraction every microsecond
* once the current limit holds it, and the collapse below 0.6 V stays slow.
xdut vin 0 vddc vout vref en rst_n clk pgood trim3 trim2 trim1 trim0 carrierrail
cload vout esr 470n
resr esr 0 0.1
vlnr lnr 0 pwl(0 {ln(1200)} {tload} {ln(1200)} {tload+20u} {ln(200)} {tload+20u+tramp} {ln(2)})
bload vout 0 i=v(vout)*exp(-v(lnr))

.save v(vddc) v(vout) v(pgood) v(lnr)
.tran 50n {tload+20u+tramp}

.control
set wr_singlescale
set wr_vecnames
run
let iout = v(vout)*exp(-v(lnr))
wrdata overload.data v(vout) v(pgood) v(vddc) iout
.endc
.end
