* pgcomp thresholds and current
.include ../build/kit_tt.inc
.include ../build/netlist/divider.spice
.include ../build/netlist/pgcomp.spice
.include ../build/netlist/ibias.spice

.option method=gear reltol=1e-4
* A tighter truncation tolerance, because with trim code 1111 one run stopped
* with "timestep too small" as the comparator switched.
.option trtol=5

.param vdd=3.3
.param vddc=1.2

* VOUT ramp at 50 V/s, so comparator delay costs under 1 mV
.param slope=50
.param t_up={1m + 0.25/slope}
.param t_back={t_up + 0.05/slope}
.param t_hold={t_back + 2m}
.param t_down={t_hold + 0.2/slope}

* supplies, and the bias cell that feeds pgcomp in the core
vvin vin 0 {vdd}
vvddc vddc 0 {vddc}

* Trim code, 1000 unless a row sets another, from the control domain
* through 1 kohm with 5 ns edges
.param code=8
vtrim3 trim3_src 0 pwl(0 0 5u 0 5.005u {vddc*floor(code/8)})
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 pwl(0 0 5u 0 5.005u {vddc*(floor(code/4) - 2*floor(code/8))})
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 pwl(0 0 5u 0 5.005u {vddc*(floor(code/2) - 2*floor(code/4))})
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 pwl(0 0 5u 0 5.005u {vddc*(code - 2*floor(code/2))})
rtrim0 trim0_src trim0 1k
vout vout 0 pwl(0 1.0 1m 1.0 {t_up} 1.25 {t_back} 1.2 {t_hold} 1.2 {t_down} 1.0)
vref vref_src 0 0.6
rref vref_src vref 10k
xbias vin 0 vin vin nbias pbias ibias_pg ibias

* divider and comparator as in the core
vmeas vout vout_pg 0
xdiv vout 0 vddc trim3 trim2 trim1 trim0 fb pg_hi pg_lo divider
xpg vout_pg 0 vref pg_hi pg_lo ibias_pg pg_raw pgcomp

* sequencer input gate on VDDC
xand pgood pg_raw vddc vddc 0 sg13g2_and2_1

* half-VOUT reference for the edge measures
ehalf vhalf 0 vout 0 0.5

.save v(vout) v(vhalf) v(pg_raw) i(vmeas)
* A 5 us step ceiling gives the same thresholds as 1 us to 6 uV at the three
* corners, in a third of the time.
.tran 1u {t_down + 0.5m} 0 5u

.control
set wr_singlescale
set wr_vecnames
run
meas tran pg_rise_v find v(vout) when v(pg_raw)=v(vhalf) rise=1
meas tran pg_fall_v find v(vout) when v(pg_raw)=v(vhalf) fall=1
* settled at 1.2 V: from t_back + 1.5 ms to t_hold, which the control section cannot read as parameters
meas tran ipg avg i(vmeas) from=8.5m to=9m
let ipg_ua = ipg*1e6
print ipg_ua
wrdata pgcomp.data v(vout) v(pg_raw)
.endc

.end
