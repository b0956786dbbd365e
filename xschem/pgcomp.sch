v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pgcomp} 0 -520 0 0 0.40 0.40 {}
C {devices/iopin.sym} 0 -460 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} 0 -440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -420 0 0 {name=p3 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 600 -700 0 0 {name=CREF model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -730 0 0 {name=p205 lab=vref}
C {devices/lab_pin.sym} 600 -670 0 0 {name=p206 lab=VSS}
T {decouples the shared vref, 10 ns with the 10 kohm source} 640 -710 0 0 0.20 0.20 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p4 lab=pg_hi}
C {devices/ipin.sym} 0 -380 0 0 {name=p5 lab=pg_lo}
C {devices/ipin.sym} 0 -360 0 0 {name=p6 lab=ibias_pg}
C {devices/opin.sym} 0 -340 0 0 {name=p7 lab=pg_raw}
T {bias} 200 -380 0 0 0.30 0.30 {}
T {bias loss} -400 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPU l=500u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 1 {name=p144 lab=VOUT}
C {devices/lab_pin.sym} -420 -300 0 0 {name=p145 lab=VSS}
C {devices/lab_pin.sym} -380 -270 0 1 {name=p146 lab=unbiased}
C {devices/lab_pin.sym} -380 -300 0 1 {name=p147 lab=VOUT}
T {10 nA at VOUT 1.1 V, one gate drawn as a serpentine; a stack of short devices left floating nodes} -330 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p8 lab=ibias_pg}
C {devices/lab_pin.sym} 180 100 0 0 {name=p9 lab=ibias_pg}
C {devices/lab_pin.sym} 220 130 0 1 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=p11 lab=VSS}
T {narrow long diode, high Vgs for detector} 270 90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MT l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=p12 lab=tail}
C {devices/lab_pin.sym} 180 300 0 0 {name=p13 lab=ibias_pg}
C {devices/lab_pin.sym} 220 330 0 1 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=p15 lab=VSS}
T {as MB, 50 nA tail} 270 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MDET l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=p16 lab=unbiased}
C {devices/lab_pin.sym} 180 500 0 0 {name=p17 lab=ibias_pg}
C {devices/lab_pin.sym} 220 530 0 1 {name=p18 lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=p19 lab=VSS}
T {two thirds of MB, loses to the pull-up below a third of the bias} 270 490 0 0 0.20 0.20 {}
T {input stage} 540 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=M3 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -330 0 1 {name=p32 lab=VOUT}
C {devices/lab_pin.sym} 520 -300 0 0 {name=p33 lab=mirror}
C {devices/lab_pin.sym} 560 -270 0 1 {name=p34 lab=mirror}
C {devices/lab_pin.sym} 560 -300 0 1 {name=p35 lab=VOUT}
T {long, low gm/I cuts offset} 610 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M4 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=p36 lab=VOUT}
C {devices/lab_pin.sym} 860 -300 0 0 {name=p37 lab=mirror}
C {devices/lab_pin.sym} 900 -270 0 1 {name=p38 lab=out1}
C {devices/lab_pin.sym} 900 -300 0 1 {name=p39 lab=VOUT}
T {as M3} 950 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -100 0 0 {name=M2 l=15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 1 {name=p40 lab=mirror}
C {devices/lab_pin.sym} 520 -100 0 0 {name=p41 lab=vref}
C {devices/lab_pin.sym} 560 -70 0 1 {name=p42 lab=tail}
C {devices/lab_pin.sym} 560 -100 0 1 {name=p43 lab=VSS}
T {60 um2, 0.7 mV sigma pair} 610 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=M1 l=15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=p44 lab=out1}
C {devices/lab_pin.sym} 860 -100 0 0 {name=p45 lab=tap}
C {devices/lab_pin.sym} 900 -70 0 1 {name=p46 lab=tail}
C {devices/lab_pin.sym} 900 -100 0 1 {name=p47 lab=VSS}
T {as M2} 950 -110 0 0 0.20 0.20 {}
T {gain stage} 1220 -580 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -500 0 0 {name=MVS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -530 0 1 {name=p140 lab=VOUT}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=p141 lab=vref}
C {devices/lab_pin.sym} 1240 -470 0 1 {name=p142 lab=headroom}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=p143 lab=VOUT}
T {gate on vref, wide, off below VOUT 0.85 V} 1290 -510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=p48 lab=headroom}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=p49 lab=unbiased}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=p50 lab=enable_p}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=p51 lab=VOUT}
T {minimum, cuts M5 path unbiased} 1290 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -100 0 0 {name=M5 l=7.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=p52 lab=enable_p}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=p53 lab=out1}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=p54 lab=x2}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=p55 lab=VOUT}
T {2x M4 W/L, gate small for speed, not so small that x2 slews in picoseconds} 1290 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=MS l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 70 0 1 {name=p56 lab=x2}
C {devices/lab_pin.sym} 1200 100 0 0 {name=p57 lab=ibias_pg}
C {devices/lab_pin.sym} 1240 130 0 1 {name=p58 lab=VSS}
C {devices/lab_pin.sym} 1240 100 0 1 {name=p59 lab=VSS}
T {as MB, 50 nA sink} 1290 90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 300 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 270 0 1 {name=p60 lab=x2}
C {devices/lab_pin.sym} 1200 300 0 0 {name=p61 lab=unbiased}
C {devices/lab_pin.sym} 1240 330 0 1 {name=p62 lab=VSS}
C {devices/lab_pin.sym} 1240 300 0 1 {name=p63 lab=VSS}
T {minimum, holds x2 low unbiased} 1290 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 500 0 0 {name=MCX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 470 0 1 {name=p64 lab=VSS}
C {devices/lab_pin.sym} 1200 500 0 0 {name=p65 lab=x2}
C {devices/lab_pin.sym} 1240 530 0 1 {name=p66 lab=VSS}
C {devices/lab_pin.sym} 1240 500 0 1 {name=p67 lab=VSS}
T {gate cap against kickback, small for speed} 1290 490 0 0 0.20 0.20 {}
T {output} 1560 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MTP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=p68 lab=VOUT}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=p69 lab=x2}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=p70 lab=trig_p}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=p71 lab=VOUT}
T {minimum, stacked inverter} 1630 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=MTP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=p72 lab=trig_p}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=p73 lab=x2}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=p74 lab=pg_raw_n}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=p75 lab=VOUT}
T {minimum, stacked inverter} 1630 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MTN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 70 0 1 {name=p80 lab=pg_raw_n}
C {devices/lab_pin.sym} 1540 100 0 0 {name=p81 lab=x2}
C {devices/lab_pin.sym} 1580 130 0 1 {name=p82 lab=trig_n}
C {devices/lab_pin.sym} 1580 100 0 1 {name=p83 lab=VSS}
T {minimum, stacked inverter} 1630 90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MTN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=p84 lab=trig_n}
C {devices/lab_pin.sym} 1540 300 0 0 {name=p85 lab=x2}
C {devices/lab_pin.sym} 1580 330 0 1 {name=p86 lab=VSS}
C {devices/lab_pin.sym} 1580 300 0 1 {name=p87 lab=VSS}
T {minimum, stacked inverter} 1630 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 1 {name=p92 lab=VOUT}
C {devices/lab_pin.sym} 1540 500 0 0 {name=p93 lab=pg_raw_n}
C {devices/lab_pin.sym} 1580 530 0 1 {name=p94 lab=pg_raw}
C {devices/lab_pin.sym} 1580 500 0 1 {name=p95 lab=VOUT}
T {small, drives and2 input} 1630 490 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 670 0 1 {name=p96 lab=pg_raw}
C {devices/lab_pin.sym} 1540 700 0 0 {name=p97 lab=pg_raw_n}
C {devices/lab_pin.sym} 1580 730 0 1 {name=p98 lab=VSS}
C {devices/lab_pin.sym} 1580 700 0 1 {name=p99 lab=VSS}
T {small, drives and2 input} 1630 690 0 0 0.20 0.20 {}
T {tap select} 2070 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 -300 0 0 {name=MHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2090 -330 0 1 {name=p100 lab=pg_hi}
C {devices/lab_pin.sym} 2050 -300 0 0 {name=p101 lab=pg_raw_n}
C {devices/lab_pin.sym} 2090 -270 0 1 {name=p102 lab=tap}
C {devices/lab_pin.sym} 2090 -300 0 1 {name=p103 lab=VSS}
T {minimum, low off leakage} 2140 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 -100 0 0 {name=MHP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2090 -130 0 1 {name=p104 lab=pg_hi}
C {devices/lab_pin.sym} 2050 -100 0 0 {name=p105 lab=pg_raw}
C {devices/lab_pin.sym} 2090 -70 0 1 {name=p106 lab=tap}
C {devices/lab_pin.sym} 2090 -100 0 1 {name=p107 lab=VOUT}
T {minimum, low off leakage} 2140 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 100 0 0 {name=MLN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2090 70 0 1 {name=p108 lab=pg_lo}
C {devices/lab_pin.sym} 2050 100 0 0 {name=p109 lab=pg_raw}
C {devices/lab_pin.sym} 2090 130 0 1 {name=p110 lab=tap}
C {devices/lab_pin.sym} 2090 100 0 1 {name=p111 lab=VSS}
T {minimum, low off leakage} 2140 90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 300 0 0 {name=MLOP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2090 270 0 1 {name=p112 lab=pg_lo}
C {devices/lab_pin.sym} 2050 300 0 0 {name=p113 lab=pg_raw_n}
C {devices/lab_pin.sym} 2090 330 0 1 {name=p114 lab=tap}
C {devices/lab_pin.sym} 2090 300 0 1 {name=p115 lab=VOUT}
T {minimum, low off leakage} 2140 290 0 0 0.20 0.20 {}
T {wire loads} 2410 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 2410 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2410 -330 0 1 {name=p116 lab=ibias_pg}
C {devices/lab_pin.sym} 2410 -270 0 1 {name=p117 lab=VSS}
T {route est.} 2480 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2410 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2410 -130 0 1 {name=p118 lab=tail}
C {devices/lab_pin.sym} 2410 -70 0 1 {name=p119 lab=VSS}
T {route est.} 2480 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2410 100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2410 70 0 1 {name=p120 lab=mirror}
C {devices/lab_pin.sym} 2410 130 0 1 {name=p121 lab=VSS}
T {route est.} 2480 90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2410 300 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2410 270 0 1 {name=p122 lab=out1}
C {devices/lab_pin.sym} 2410 330 0 1 {name=p123 lab=VSS}
T {route est.} 2480 290 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2410 500 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2410 470 0 1 {name=p124 lab=tap}
C {devices/lab_pin.sym} 2410 530 0 1 {name=p125 lab=VSS}
T {tap route between the divider and the switches, 20 fF} 2480 490 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2410 700 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2410 670 0 1 {name=p126 lab=x2}
C {devices/lab_pin.sym} 2410 730 0 1 {name=p127 lab=VSS}
T {output route est.} 2480 690 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2610 -300 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2610 -330 0 1 {name=p128 lab=unbiased}
C {devices/lab_pin.sym} 2610 -270 0 1 {name=p129 lab=VSS}
T {route est.} 2680 -310 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2610 -100 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2610 -130 0 1 {name=p130 lab=headroom}
C {devices/lab_pin.sym} 2610 -70 0 1 {name=p131 lab=VSS}
T {route est.} 2680 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2610 100 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2610 70 0 1 {name=p132 lab=pg_raw_n}
C {devices/lab_pin.sym} 2610 130 0 1 {name=p133 lab=VSS}
T {output route est.} 2680 90 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2610 300 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2610 270 0 1 {name=p134 lab=pg_raw}
C {devices/lab_pin.sym} 2610 330 0 1 {name=p135 lab=VSS}
T {output route est.} 2680 290 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2610 500 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2610 470 0 1 {name=p136 lab=trig_p}
C {devices/lab_pin.sym} 2610 530 0 1 {name=p137 lab=VSS}
T {output route est.} 2680 490 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2610 700 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2610 670 0 1 {name=p138 lab=trig_n}
C {devices/lab_pin.sym} 2610 730 0 1 {name=p139 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2810 100 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2810 70 0 1 {name=p200 lab=vref}
C {devices/lab_pin.sym} 2810 130 0 1 {name=p201 lab=VSS}
T {vref route across the macro} 2880 90 0 0 0.20 0.20 {}
T {output route est.} 2680 690 0 0 0.20 0.20 {}
