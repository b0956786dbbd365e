* sdbuf_fb driver current cap, drawn block alone

.include ../build/kit_tt.inc
.include ../build/netlist/sdbuf_fb.spice

.param vdd=3.3

* Supply through an ammeter, enable high
vin vin 0 {vdd}
vmeas vin vin_cell 0
ven en_h 0 {vdd}

* Bias: 100 nA into one HV NMOS diode
ibias vin nbias 100n
xdiode nbias nbias 0 0 sg13_hv_nmos w=1u l=4u

* Boost and VOUT held by ideal sources
vboost boost 0 {vdd-1}
vvout vout 0 1.2

* ea_out low until the bias settles, then at 2 V with the driver at its cap
vea ea_out 0 pwl(0 0 100u 0 100.1u 2)

xdut vin_cell 0 en_h ea_out pgate vout nbias boost sdbuf_fb

.save i(vmeas)
.tran 0.1u 200u

.control
run
meas tran ioff avg i(vmeas) from=80u to=100u
meas tran ion avg i(vmeas) from=180u to=200u
let icap_ua = 1e6*(ion - ioff)
print icap_ua
.endc
.end
