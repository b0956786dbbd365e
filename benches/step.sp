* carrierrail load step from 1 uA to 1 mA in 100 ns

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/carrierrail.spice

.param vdd=3.3 vddc=1.2 tstep=400u

* Supplies: VIN ramps from 0 V, VDDC is up first
vin vin 0 pwl(0 0 20u {vdd})
vddc vddc_src 0 {vddc}
* VDDC reaches its pin through 1 ohm of route. Driven straight from an ideal
* source, co-simulated runs stopped with "timestep too small" at vddc#branch.
rvddc vddc_src vddc 1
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

* Load: 470 nF with 0.1 ohm ESR; 1 uA, then 1 mA from tstep with a 100 ns edge.
* Both fold back below 50 mV. load_ctl runs from 0 to 1 with the step.
xdut vin 0 vddc vout vref en rst_n clk pgood carrierrail
cload vout esr 470n
resr esr 0 0.1
vctl load_ctl 0 pwl(0 0 {tstep} 0 {tstep+100n} 1)
bload vout 0 i=(1u + 999u*v(load_ctl))*min(1, max(v(vout), 0)/0.05)

.save v(vout) v(pgood) v(load_ctl) v(vddc)
.tran 100n 430u

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.data v(vout) v(pgood) v(load_ctl) v(vddc)
.endc
.end
