* carrierrail core loop gain at 1 uA and 1 mA, for the model

* Supplies, with every enable at its enabled level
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
vref vref_src 0 {vref_v}
rref vref_src vref 10k

* Core as in ldo_core, broken at fb between the divider and the amplifier
* One copy takes both injections in turn, because under mismatch two copies would
* sit at two operating points. Every change between the runs is an alter, so the
* deck is never reset and keeps its devices.
xbias vin 0 vddc vin nbias pbias ibias_pg ibias
xamp vin 0 vin 0 vref fby nbias boost ea_out erramp
xbuf vin 0 vddc ea_out pgate vout nbias boost sdbuf_fb
xpass vin vout pgate vin passdev
xdiv vout 0 vddc trim3 trim2 trim1 trim0 fbx pg_hi pg_lo divider
xpg vout 0 vref pg_hi pg_lo ibias_pg pg_raw pgcomp
vz fby fbx dc 0 ac 1
iz 0 fbx dc 0 ac 0

* Load: 470 nF with 0.1 ohm ESR, 1 uA, and 999 uA more while vheavy is at 1 V,
* all folding back below 50 mV
cload vout esr 470n
resr esr 0 0.1
vheavy heavy 0 dc 0
bload vout 0 i=(1u + 999u*v(heavy))*min(1, max(v(vout), 0)/0.05)

.control
set wr_singlescale
set wr_vecnames

* Take each operating point from a transient with the supplies ramped over
* 20 us, because Newton's method alone can land on a state that a VIN ramp never
* reaches. Every ac run repeats it. The end of the transient is the operating
* point, so it must be settled: 100 us left the light load charging the
* capacitor and gave 2.1 times the unity-gain frequency, while 1 ms agrees with
* 2 ms to 0.1% at tt, ss_cold and ff_hot.
optran 0 0 0 2u 1m 20u

* Light load
alter vz acmag = 1
alter iz acmag = 0
ac dec 10 10 10meg
wrdata loop-light-v.data v(fbx) v(fby)
alter vz acmag = 0
alter iz acmag = 1
ac dec 10 10 10meg
wrdata loop-light-i.data vz#branch

* Heavy load
alter vheavy dc = 1
alter vz acmag = 1
alter iz acmag = 0
ac dec 10 10 10meg
wrdata loop-heavy-v.data v(fbx) v(fby)
alter vz acmag = 0
alter iz acmag = 1
ac dec 10 10 10meg
wrdata loop-heavy-i.data vz#branch
.endc
