* carrierrail power-good thresholds and delay, for the model

* Supplies and the bias cell that feeds pgcomp in the core
vvin vin 0 {vdd}
vvddc vddc 0 {vddc}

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
xbias vin 0 vin vin nbias pbias ibias_pg ibias

* VOUT: slow ramps through both thresholds, then a ramp at the wake-up rate
vout vout 0 pwl(0 1.0 {t_up} 1.1 {t_top} 1.16 {t_down} 1.12 {t_bottom} 1.06 {t_fast} 1.06 {t_fast+6u} 1.2)

* Divider and comparator as in the core, with the sequencer input gate as load
xdiv vout 0 vddc trim3 trim2 trim1 trim0 fb pg_hi pg_lo divider
xpg vout 0 vref pg_hi pg_lo ibias_pg pg_raw pgcomp
xand pgood pg_raw vddc vddc 0 sg13g2_and2_1

.save v(vout) v(pg_raw)
.tran 200n {t_stop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata pg.data v(vout) v(pg_raw)
.endc
