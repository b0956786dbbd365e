* carrierrail loop gain at the weakest loads, for mismatch samples

.include ../build/kit_tt.inc
.include cells.inc

.param vdd=3.3 vddc=1.2

* Supplies and reference
vin vin 0 {vdd}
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

* One copy of the loop, broken at fb between the divider and the amplifier. The
* voltage injection (vz) and the current injection (iz) run in two AC analyses in
* turn on this one copy: under mismatch every device instance draws its own
* offset, so two copies would sit at two operating points and the loop gain
* combined from them would not be the loop's. alter changes only the AC
* magnitudes, with no reset between the two analyses, so both see the same
* devices and the same operating point. The load folds back below 50 mV so that
* the operating point has no solution with VOUT below 0 V. The enables sit at
* their enabled levels, the NMOS-side ones at VDDC as lshv drives them.
rref vref_src vref 10k
xbias vin 0 vddc vin nbias pbias ibias_pg ibias
xpgload ibias_pg ibias_pg 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xamp vin 0 vin 0 vref fby nbias boost ea_out erramp
xbuf vin 0 vddc ea_out pgate vout nbias boost sdbuf_fb
xpass vin vout pgate vin passdev
xdiv vout 0 vddc trim3 trim2 trim1 trim0 fbx pg_hi pg_lo divider
vz fby fbx dc 0 ac 1
iz 0 fbx dc 0 ac 0
cload vout esr 470n
resr esr 0 0.1
.param iload_ua=100
vload iset 0 dc {iload_ua*1u}
bload vout 0 i=v(iset)*min(1, max(v(vout), 0)/0.05)

* The margin is least at 100 uA and 300 uA at every corner, so the mismatch
* samples run those two loads alone, one load a run, set by the row.
* The operating point comes from a transient with the supplies ramped over
* 20 us: Newton's method alone can land on a state that a VIN ramp never reaches,
* and it does at 1 mA. ngspice takes the transient's last state as the operating
* point without refining it, so the span must settle the loop: 200 us from 10 uA
* up, where 200 us and 1 ms give the same margin to 0.01 degree.
* loop1-v.data holds the voltage run's two sides of vz and loop1-i.data the
* current run's current through vz.
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 2u 200u 20u
alter vz acmag = 1
alter iz acmag = 0
ac dec 20 0.01 100meg
wrdata loop1-v.data v(fbx) v(fby)
alter vz acmag = 0
alter iz acmag = 1
ac dec 20 0.01 100meg
wrdata loop1-i.data vz#branch
.endc
.end
