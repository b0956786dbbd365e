* erramp systematic offset in a unity-gain loop

.include ../build/kit_tt.inc
.include ../build/netlist/erramp.spice

.param vdd=3.3

* Supply ramps from 0 V, enable follows it
vin vin 0 pwl(0 0 10u {vdd})
vref vref_src 0 0.6
rref vref_src vref 10k

* Bias current into a kit HV NMOS diode
inbias 0 nbias 100n
xmd nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* Amplifier with fb tied to ea_out
xdut vin 0 vin 0 vref ea_out nbias boost ea_out erramp
cboost boost 0 10f
cout ea_out 0 30f

.save v(ea_out) v(vref)
.tran 20n 80u

.control
run
meas tran vout avg v(ea_out) from=70u to=80u
meas tran vin_ref avg v(vref) from=70u to=80u
let offset_mv = 1000*(vout - vin_ref)
print offset_mv
.endc
.end
