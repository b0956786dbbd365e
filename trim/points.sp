* carrierrail trim verification points, 1 uA and 1 mA at VIN 1.8 V and 3.6 V

* Supplies: VIN ramps to 1.8 V, steps to 3.6 V at 1 uA and back to 1.8 V at 1 mA
vin vin 0 pwl(0 0 20u 1.8 {t_line_up} 1.8 {t_line_up+10u} 3.6 {t_line_down} 3.6 {t_line_down+10u} 1.8)
vddc vddc 0 {vddc}
vref vref_src 0 0.6
rref vref_src vref 10k

* Trim code from the control domain, held from 5 us, through 1 kohm with 5 ns edges
vtrim3 trim3_src 0 pwl(0 0 5u 0 5.005u $trim3)
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 pwl(0 0 5u 0 5.005u $trim2)
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 pwl(0 0 5u 0 5.005u $trim1)
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 pwl(0 0 5u 0 5.005u $trim0)
rtrim0 trim0_src trim0 1k

* Enables from the control domain, bias first, through 1 kohm with 5 ns edges
venb enb_src 0 pwl(0 0 25u 0 25.005u {vddc})
renb enb_src enb 1k
venl enl_src 0 pwl(0 0 41u 0 41.005u {vddc})
renl enl_src enl 1k
xlsbias vddc vin 0 enb en_bias_b en_bias_p lshv
xlsloop vddc vin 0 enl en_loop_b en_loop_p lshv

* Core with its load, 1 uA and then 1 mA, folding back below 50 mV
xdut vin 0 vout vref enb en_bias_p enl en_loop_p en_loop_b pg_raw nbias vddc trim3 trim2 trim1 trim0 ldo_core
cload vout esr 470n
resr esr 0 0.1
vctl load_ctl 0 pwl(0 0 {t_load} 0 {t_load+100n} 1)
bload vout 0 i=(1u + 999u*v(load_ctl))*min(1, max(v(vout), 0)/0.05)

* The light-load state settles slowly because of the shunt on ea_out, so each
* light reading starts 280 us or more after its last change.
.save v(vout)
* A 5 us step ceiling reads the four points within 2 uV of a 1 us one.
.tran 100n {t_stop} 0 5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata points.data v(vout)
.endc
