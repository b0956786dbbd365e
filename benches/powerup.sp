* carrierrail power-up order at 1 mA

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/carrierrail.spice

.param vdd=3.3 vddc=1.2 iload=1m

* Timeline: VIN before VDDC, VDDC lost while running, VDDC before VIN with EN high
* VDDC is lost 183 us after each EN edge, which leaves room for a wake-up of
* up to 153 us and VOUT's reading 20 us to 30 us after PGOOD. tstop must
* match the .tran line.
.param vddc_up1=60u rst_off1=66u en_on1=67u vddc_lost=250u
.param vin_off=900u vddc_up3=930u rst_off3=936u en_on3=937u vin_up3=957u tstop=1120u

* Supplies
vin vin 0 pwl(0 0 20u {vdd} {vin_off} {vdd} {vin_off+20u} 0 {vin_up3} 0 {vin_up3+20u} {vdd})
vddc vddc_src 0 pwl(0 0 {vddc_up1} 0 {vddc_up1+5u} {vddc} {vddc_lost} {vddc} {vddc_lost+1u} 0
+ {vddc_up3} 0 {vddc_up3+5u} {vddc})
* VDDC reaches its pin through 1 ohm of route. Driven straight from an ideal
* source, co-simulated runs stopped with "timestep too small" at vddc#branch.
rvddc vddc_src vddc 1

* Trim code 1000 from fuses in the VDDC domain, through 1 kohm, so TRIM3
* rises and falls with VDDC
btrim3 trim3_src 0 v=v(vddc)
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
* Their drivers sit in the VDDC domain, so each pin is VDDC times a unit
* waveform and falls with VDDC. The clock exists only while VDDC is up.
* CLK is a B source with no breakpoints. A pulse source sets four a period,
* and the steps after them took most of the run. The sequencer sees each edge
* at the first time point past half of VDDC, within one step ceiling.
.func clock(t) {max(0, min(1, min((t - 500n*floor(t/500n))/5n, (255n - t + 500n*floor(t/500n))/5n)))}
bclk clk_src 0 v=v(vddc)*clock(time)*(u(time - {vddc_up1})*u({vddc_lost} - time) + u(time - {vddc_up3}))
rclk clk_src clk 1k
vrst rst_unit 0 pwl(0 0 {rst_off1} 0 {rst_off1+5n} 1 {vddc_lost} 1 {vddc_lost+5n} 0 {rst_off3} 0 {rst_off3+5n} 1)
brst rst_src 0 v=v(vddc)*v(rst_unit)
rrst rst_src rst_n 1k
ven en_unit 0 pwl(0 0 {en_on1} 0 {en_on1+5n} 1 {vddc_lost} 1 {vddc_lost+5n} 0 {en_on3} 0 {en_on3+5n} 1)
ben en_src 0 v=v(vddc)*v(en_unit)
ren en_src en 1k
cpg pgood 0 5f

* Load: 470 nF with 0.1 ohm ESR, 1 mA that folds back below 50 mV
xdut vin 0 vddc vout vref en rst_n clk pgood trim3 trim2 trim1 trim0 carrierrail
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.05)

.save v(vin) v(vddc) v(vout) v(pgood) v(en) i(vin) v(xdut.en_bias_p) v(xdut.en_loop_p)

* The step ceiling stays at 100 ns, so that every phase of the clock is sampled
.tran 100n 1120u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let en_bias_p = v(xdut.en_bias_p)
let en_loop_p = v(xdut.en_loop_p)
wrdata powerup.data v(en) v(pgood) v(vout) v(vddc) v(vin) i(vin) en_bias_p en_loop_p
.endc
.end
