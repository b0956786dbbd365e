* carrierrail loop gain by double injection at five loads

.include ../build/kit_tt.inc
.include cells.inc

.param vdd=3.3 vddc=1.2 iload=1u

* Supplies and reference
vin vin 0 {vdd}
vddc vddc 0 {vddc}
vref vref_src 0 0.6

* The loop, broken at fb between the divider and the amplifier. Two copies share
* one operating point: one takes the voltage injection and one the current
* injection, so one AC run serves both. Each copy has its own bias cell and VREF
* resistor, because shared lines would couple them. The load folds back below
* 50 mV so that the operating point has no solution with VOUT below 0 V.
.subckt tile vin vref_src en_h vac=0 iac=0
rref vref_src vref 10k
xbias vin 0 en_h en_h nbias pbias ibias_pg ibias
xpgload ibias_pg ibias_pg 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xamp vin 0 en_h 0 vref fby nbias boost ea_out erramp
xbuf vin 0 en_h ea_out pgate vout nbias boost sdbuf_fb
xpass vin vout pgate en_h passdev
xdiv vout 0 fbx pg_hi pg_lo divider
vz fby fbx dc 0 ac {vac}
iz 0 fbx dc 0 ac {iac}
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.05)
.ends tile
xv vin vref_src vin tile vac=1
xi vin vref_src vin tile iac=1

* One AC run for each load. Every operating point comes from a 2 ms transient
* with the supplies ramped over 20 us, long enough to charge the load: Newton's
* method alone can land on a state that a VIN ramp never reaches.
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 250n 2m 20u
ac dec 20 0.01 100meg
wrdata loop1.data v(xv.fbx) v(xv.fby) v.xi.vz#branch
alterparam iload=10u
reset
ac dec 20 0.01 100meg
wrdata loop2.data v(xv.fbx) v(xv.fby) v.xi.vz#branch
alterparam iload=100u
reset
ac dec 20 0.01 100meg
wrdata loop3.data v(xv.fbx) v(xv.fby) v.xi.vz#branch
alterparam iload=300u
reset
ac dec 20 0.01 100meg
wrdata loop4.data v(xv.fbx) v(xv.fby) v.xi.vz#branch
alterparam iload=1m
reset
ac dec 20 0.01 100meg
wrdata loop5.data v(xv.fbx) v(xv.fby) v.xi.vz#branch
.endc
.end
