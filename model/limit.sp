* carrierrail core current limit and start-up, for the model

* Supplies: VIN ramps from 0 V
vin vin 0 pwl(0 0 20u {vdd})
vddc vddc 0 {vddc}

* Trim code 1000 from the control domain, through 1 kohm with 5 ns edges
vtrim3 trim3_src 0 pwl(0 0 5u 0 5.005u {vddc})
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k
vref vref_src 0 {vref_v}
rref vref_src vref 10k

* Enables from the control domain, bias first, through 1 kohm with 5 ns edges
venb enb_src 0 pwl(0 0 {t_bias_on} 0 {t_bias_on+5n} {vddc})
renb enb_src enb 1k
venl enl_src 0 pwl(0 0 {t_loop_on} 0 {t_loop_on+5n} {vddc})
renl enl_src enl 1k
xlsbias vddc vin 0 enb en_bias_b en_bias_p lshv
xlsloop vddc vin 0 enl en_loop_b en_loop_p lshv

* Core into a short at 0.1 V, then VOUT raised to 1 V at about the wake-up rate
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
vforce vout 0 pwl(0 0.1 {t_raise} 0.1 {t_raise+30u} 1.0)

* Read the reference current through a unit mirror on nbias
xmirror iref_meter nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
viref vin iref_meter 0

.save i(vforce) i(viref)
.tran 20n {t_stop}

.control
set wr_singlescale
set wr_vecnames
run
let iout = i(vforce)
let iref = i(viref)
wrdata limit.data iout iref
.endc
