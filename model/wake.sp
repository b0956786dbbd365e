* carrierrail wake-up at 1 mA, for the model and the transistors alike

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
vref vref_src 0 {vref_v}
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
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+5n} {vddc})
ren en_src en 1k
cpg pgood 0 5f

* Load: 470 nF with 0.1 ohm ESR, 1 mA that folds back below 50 mV
xdut vin 0 vddc vout vref en rst_n clk pgood trim3 trim2 trim1 trim0 carrierrail
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i=1m*min(1, max(v(vout), 0)/0.05)

.save v(vddc) v(vout) v(pgood) v(en)
.tran 50n {t_stop}

.control
set wr_singlescale
set wr_vecnames
* The figure is EN to PGOOD at half of VDDC, so the run ends once PGOOD has
* passed 1.0 V, above half of VDDC at every corner (1.08 V to 1.32 V) and within
* the lowest VDDC; t_stop bounds it when PGOOD never rises.
stop when v(pgood) > 1.0
run
wrdata wake.data v(en) v(pgood) v(vout) v(vddc)
.endc
