* carrierrail bias start-up from a VIN ramp
.include ../build/kit_tt.inc
.include ../build/netlist/ibias.spice
.include ../build/netlist/lshv.spice
.param vdd=3.3
.param vddc=1.2
.option method=gear reltol=1e-4

* ramp VIN from 0 V in 20 us
VIN vin 0 pwl(0 0 20u {vdd})
VDDC vddc 0 {vddc}

* drive the enable through the level shifter before VIN arrives
VEN en_src 0 pwl(0 0 1u 0 1.001u {vddc})
REN en_src en_bias 1k
XLS vddc vin 0 en_bias en_bias_b en_bias_p lshv

* feed the bias cell through an ammeter
VCELL vin vin_cell 0
XI vin_cell 0 en_bias en_bias_p nbias pbias ibias_pg ibias

* load the bias lines like the other blocks
XNLOAD vin nbias 0 0 sg13_hv_nmos w=1u l=4u m=10
XPLOAD 0 pbias vin vin sg13_hv_pmos w=1u l=4u m=10
XPGDIODE ibias_pg ibias_pg 0 0 sg13_lv_nmos w=1u l=2u

* read Iref through one NMOS unit
VREF vin vin_ref 0
XREF vin_ref nbias 0 0 sg13_hv_nmos w=1u l=4u

.control
save i(vref) i(vcell)
tran 0.1u 200u

* scale to nA and uA
let iref = i(vref) * 1e9
let ivin = i(vcell) * 1e6

* average over the last 20 us
meas tran iref_na avg iref from=180u to=200u
meas tran ivin_ua avg ivin from=180u to=200u
.endc
.end
