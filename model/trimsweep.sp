* carrierrail core VOUT at each of the 16 trim codes, for the model

* Supplies: VIN ramps from 0 V
vin vin 0 pwl(0 0 20u {vdd})
vddc vddc 0 {vddc}
vref vref_src 0 {vref_v}
rref vref_src vref 10k

* Trim code counting up from 0000, one code every t_code from t_first, through 1 kohm with 5 ns edges
vtrim0 trim0_src 0 pulse(0 {vddc} {t_first + t_code} 5n 5n {t_code - 5n} {2*t_code})
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 pulse(0 {vddc} {t_first + 2*t_code} 5n 5n {2*t_code - 5n} {4*t_code})
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 pulse(0 {vddc} {t_first + 4*t_code} 5n 5n {4*t_code - 5n} {8*t_code})
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 pulse(0 {vddc} {t_first + 8*t_code} 5n 5n {8*t_code - 5n} {16*t_code})
rtrim3 trim3_src trim3 1k

* Enables from the control domain, bias first, through 1 kohm with 5 ns edges
venb enb_src 0 pwl(0 0 {t_bias_on} 0 {t_bias_on+5n} {vddc})
renb enb_src enb 1k
venl enl_src 0 pwl(0 0 {t_loop_on} 0 {t_loop_on+5n} {vddc})
renl enl_src enl 1k
xlsbias vddc vin 0 enb en_bias_b en_bias_p lshv
xlsloop vddc vin 0 enl en_loop_b en_loop_p lshv

* Core at 1 mA, folding back below 50 mV
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias
+ vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i=1m*min(1, max(v(vout), 0)/0.05)

.save v(vout) v(vddc) v(trim0) v(trim1) v(trim2) v(trim3)
.tran 100n {t_first + 16*t_code} 0 1u

.control
set wr_singlescale
set wr_vecnames
run
wrdata trimsweep.data v(vout) v(vddc) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
