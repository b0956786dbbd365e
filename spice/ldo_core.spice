* carrierrail analog core

* en_bias and en_loop are the VDDC-level enables for NMOS switches, the _p
* enables swing from near VIN minus four diode drops to VIN for PMOS switches,
* and en_loop_h swings fully, because erramp's enable devices still need it.
.subckt ldo_core VIN VSS VOUT vref en_bias en_bias_p en_loop en_loop_p en_loop_h pg_raw nbias

* Reference and bias
xbias VIN VSS en_bias en_bias_p nbias pbias ibias_pg ibias

* Loop
xamp VIN VSS en_loop_h vref fb nbias boost ea_out erramp
xbuf VIN VSS en_loop ea_out pgate VOUT nbias boost sdbuf_fb
xpass VIN VOUT pgate en_loop_p passdev

* Sense and power good, fed from VOUT
xdiv VOUT VSS fb pg_hi pg_lo divider
xpg VOUT VSS vref pg_hi pg_lo ibias_pg pg_raw pgcomp

.ends ldo_core
