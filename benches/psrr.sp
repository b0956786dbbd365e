* carrierrail supply rejection at 1 mA

.include ../build/kit_tt.inc
.include cells.inc
.include ../spice/ldo_core.spice

.param vdd=3.3 vddc=1.2

* Supplies and reference; the AC stimulus is on VIN
vin vin 0 dc {vdd} ac 1
vddc vddc 0 {vddc}

* Trim code 1000 unless a run sets another, held at VDDC level through 1 kohm
* like the enables, because the operating point comes from a transient run
* that takes each source at its DC value
.param code=8
vtrim3 trim3_src 0 {vddc*floor(code/8)}
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 {vddc*(floor(code/4) - 2*floor(code/8))}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 {vddc*(floor(code/2) - 2*floor(code/4))}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {vddc*(code - 2*floor(code/2))}
rtrim0 trim0_src trim0 1k
vref vref_src 0 0.6
rref vref_src vref 10k

* Enables from the control domain through the level shifters
ven en_src 0 {vddc}
ren en_src en 1k
xlsbias vddc vin 0 en en_bias_b en_bias_p lshv
xlsloop vddc vin 0 en en_loop_b en_loop_p lshv

* Core at 1 mA
xdut vin 0 vout vref en en_bias_p en en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i=1m*min(1, max(v(vout), 0)/0.05)

* The operating point comes from a 200 us transient with the supplies ramped over
* 20 us, long enough to charge the load: Newton's method alone can land on a
* state that a VIN ramp never reaches.
.control
optran 0 0 0 2u 200u 20u
op
if abs(v(vout) - 1.2) > 0.1
  echo Error: VOUT is not regulated at the operating point
end
ac dec 10 1k 1meg
meas ac gain_100k find vdb(vout) at=100k
let psrr_db = -gain_100k
print psrr_db

* Write VOUT over a wider sweep for the datasheet curve
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
wrdata psrr.data v(vout)
.endc
.end
