* carrierrail core regulation at 1 uA and 1 mA, for the model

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

* Core with ammeters on VIN and VOUT
vmin vin vin_core 0
vmout vout_core vout 0
xdut vin_core 0 vout_core vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core

* Load: 470 nF with 0.1 ohm ESR, 1 uA then 1 mA in 100 ns
cload vout esr 470n
resr esr 0 0.1
vctl load_ctl 0 pwl(0 0 {t_step} 0 {t_step+100n} 1)
bload vout 0 i=(1u + 999u*v(load_ctl))*min(1, max(v(vout), 0)/0.05)

.save v(vout) i(vmin) i(vmout)
.tran 100n {t_stop} 0 1u

.control
set wr_singlescale
set wr_vecnames
run
let iin = i(vmin)
let iout = i(vmout)
wrdata regulation.data v(vout) iin iout
.endc
