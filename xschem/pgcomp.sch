v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VOUT}
C {devices/iopin.sym} 40 680 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 280 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 3960 280 0 0 {name=p4 lab=pg_hi}
C {devices/ipin.sym} 5160 280 0 1 {name=p5 lab=pg_lo}
C {devices/ipin.sym} 1160 440 0 0 {name=p6 lab=ibias_pg}
C {devices/opin.sym} 3720 340 0 0 {name=p7 lab=pg_raw}
T {Power-good comparator} 40 -220 0 0 0.5 0.5 {}
N 40 0 6100 0 {}
N 40 680 6100 680 {}
N 40 280 120 280 {}
N 120 280 360 280 {}
N 120 280 120 310 {}
N 360 280 360 310 {}
N 120 370 120 680 {}
N 360 370 360 680 {}
N 680 100 520 100 {}
N 520 100 520 680 {}
N 720 100 740 100 {}
N 740 100 740 40 {}
N 740 40 720 40 {}
N 720 70 720 40 {}
N 720 40 720 0 {}
N 720 130 720 280 {}
N 720 280 720 550 {}
N 720 280 600 280 {}
N 600 280 600 310 {}
N 600 370 600 680 {}
N 720 580 700 580 {}
N 700 580 700 640 {}
N 700 640 720 640 {}
N 720 610 720 640 {}
N 720 640 720 680 {}
N 760 580 780 580 {}
N 780 580 780 520 {}
N 780 520 1080 520 {}
N 1080 520 1180 520 {}
N 1180 520 1240 520 {}
N 1240 520 1540 520 {}
N 1080 520 1080 550 {}
N 1080 610 1080 680 {}
N 1200 580 1180 580 {}
N 1180 580 1180 520 {}
N 1240 550 1240 520 {}
N 1160 440 1240 440 {}
N 1240 440 1240 520 {}
N 1240 580 1260 580 {}
N 1260 580 1260 640 {}
N 1260 640 1240 640 {}
N 1240 610 1240 640 {}
N 1240 640 1240 680 {}
N 1540 520 1540 580 {}
N 1540 580 1560 580 {}
N 1600 580 1620 580 {}
N 1620 580 1620 640 {}
N 1620 640 1600 640 {}
N 1600 610 1600 640 {}
N 1600 640 1600 680 {}
N 1440 100 1420 100 {}
N 1420 100 1420 40 {}
N 1420 40 1440 40 {}
N 1440 70 1440 40 {}
N 1440 40 1440 0 {}
N 1760 100 1780 100 {}
N 1780 100 1780 40 {}
N 1780 40 1760 40 {}
N 1760 70 1760 40 {}
N 1760 40 1760 0 {}
N 1480 100 1600 100 {}
N 1600 100 1720 100 {}
N 1600 100 1600 160 {}
N 1600 160 1440 160 {}
N 1440 130 1440 160 {}
N 1440 160 1440 310 {}
N 1760 130 1760 280 {}
N 1760 280 1760 310 {}
N 1440 340 1500 340 {}
N 1760 340 1700 340 {}
N 1440 370 1440 400 {}
N 1760 370 1760 400 {}
N 1440 400 1600 400 {}
N 1600 400 1760 400 {}
N 1760 400 1840 400 {}
N 1600 400 1600 550 {}
N 1840 400 1840 430 {}
N 1840 490 1840 680 {}
N 1760 280 2000 280 {}
N 2000 280 2120 280 {}
N 2000 280 2000 310 {}
N 2000 370 2000 680 {}
N 2120 280 2120 340 {}
N 2120 340 2160 340 {}
N 2200 70 2200 40 {}
N 2200 40 2200 0 {}
N 2200 130 2200 190 {}
N 2200 250 2200 310 {}
N 2200 370 2200 460 {}
N 2200 460 2200 550 {}
N 2200 100 2220 100 {}
N 2200 220 2220 220 {}
N 2200 340 2220 340 {}
N 2220 340 2220 220 {}
N 2220 220 2220 100 {}
N 2220 100 2220 40 {}
N 2220 40 2200 40 {}
N 2200 580 2220 580 {}
N 2220 580 2220 640 {}
N 2220 640 2200 640 {}
N 2200 610 2200 640 {}
N 2200 640 2200 680 {}
N 2200 460 2480 460 {}
N 2480 460 2660 460 {}
N 2660 460 2780 460 {}
N 2780 460 3080 460 {}
N 2480 460 2480 550 {}
N 2480 580 2500 580 {}
N 2500 580 2500 640 {}
N 2500 640 2480 640 {}
N 2480 610 2480 640 {}
N 2480 640 2480 680 {}
N 2660 460 2660 550 {}
N 2660 610 2660 680 {}
N 2780 460 2780 580 {}
N 2780 580 2820 580 {}
N 2860 550 2860 520 {}
N 2860 520 2880 520 {}
N 2880 520 2880 580 {}
N 2880 580 2880 640 {}
N 2860 580 2880 580 {}
N 2860 610 2860 640 {}
N 2880 640 2860 640 {}
N 2860 640 2860 680 {}
N 3080 100 3080 220 {}
N 3080 220 3080 460 {}
N 3080 460 3080 580 {}
N 3080 100 3100 100 {}
N 3080 220 3100 220 {}
N 3080 460 3100 460 {}
N 3080 580 3100 580 {}
N 3140 70 3140 40 {}
N 3140 40 3140 0 {}
N 3140 130 3140 190 {}
N 3140 250 3140 340 {}
N 3140 340 3140 430 {}
N 3140 490 3140 550 {}
N 3140 610 3140 640 {}
N 3140 640 3140 680 {}
N 3140 100 3160 100 {}
N 3140 220 3160 220 {}
N 3160 220 3160 100 {}
N 3160 100 3160 40 {}
N 3160 40 3140 40 {}
N 3140 460 3160 460 {}
N 3140 580 3160 580 {}
N 3160 460 3160 580 {}
N 3160 580 3160 640 {}
N 3160 640 3140 640 {}
N 3140 340 3280 340 {}
N 3280 340 3440 340 {}
N 3280 340 3280 370 {}
N 3280 430 3280 680 {}
N 3440 220 3440 340 {}
N 3440 340 3440 460 {}
N 3440 220 3460 220 {}
N 3440 460 3460 460 {}
N 3500 220 3520 220 {}
N 3520 220 3520 160 {}
N 3520 160 3500 160 {}
N 3500 190 3500 160 {}
N 3500 160 3500 0 {}
N 3500 460 3520 460 {}
N 3520 460 3520 520 {}
N 3520 520 3500 520 {}
N 3500 490 3500 520 {}
N 3500 520 3500 680 {}
N 3500 250 3500 340 {}
N 3500 340 3500 430 {}
N 3500 340 3600 340 {}
N 3600 340 3720 340 {}
N 3600 340 3600 370 {}
N 3600 430 3600 680 {}
N 3960 280 4020 280 {}
N 4020 280 4420 280 {}
N 4020 310 4020 280 {}
N 4420 310 4420 280 {}
N 4020 370 4020 400 {}
N 4420 370 4420 400 {}
N 4020 400 4420 400 {}
N 4420 400 4560 400 {}
N 4560 400 4700 400 {}
N 4700 400 5100 400 {}
N 4700 370 4700 400 {}
N 5100 370 5100 400 {}
N 4020 340 4000 340 {}
N 4000 340 4000 680 {}
N 4420 340 4440 340 {}
N 4440 340 4440 0 {}
N 4560 400 4560 430 {}
N 4560 490 4560 680 {}
N 4700 340 4680 340 {}
N 4680 340 4680 0 {}
N 5100 340 5120 340 {}
N 5120 340 5120 680 {}
N 4700 310 4700 280 {}
N 5100 310 5100 280 {}
N 4700 280 5100 280 {}
N 5100 280 5160 280 {}
N 5400 260 5400 310 {}
N 5600 260 5600 310 {}
N 5800 260 5800 310 {}
N 6000 260 6000 310 {}
N 5400 370 5400 680 {}
N 5600 370 5600 680 {}
N 5800 370 5800 680 {}
N 6000 370 6000 680 {}
C {sg13g2_pr/cap_cmim.sym} 120 340 0 0 {name=CREF model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MPU l=500u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 580 0 0 {name=MB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 580 0 0 {name=MT l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 580 0 1 {name=MDET l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 100 0 1 {name=M3 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 100 0 0 {name=M4 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 340 0 0 {name=M2 l=15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 340 0 1 {name=M1 l=15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 100 0 0 {name=MVS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 220 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 340 0 0 {name=M5 l=7.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 580 0 0 {name=MS l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 580 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 580 0 0 {name=MCX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 100 0 0 {name=MTP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 220 0 0 {name=MTP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 460 0 0 {name=MTN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 580 0 0 {name=MTN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 220 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 460 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 340 0 1 {name=MHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 340 0 0 {name=MHP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 340 0 0 {name=MLN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 340 0 1 {name=MLOP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 580 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1840 460 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5400 340 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 340 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4560 460 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2660 580 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 340 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5600 340 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3280 400 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5800 340 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6000 340 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 340 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_wire.sym} 720 200 0 0 {name=l1 lab=unbiased}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l2 lab=vref}
C {devices/lab_pin.sym} 1500 340 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1700 340 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1800 340 0 1 {name=l5 lab=tap}
C {devices/lab_wire.sym} 1440 240 0 0 {name=l6 lab=mirror}
C {devices/lab_wire.sym} 1900 280 0 0 {name=l7 lab=out1}
C {devices/lab_wire.sym} 1600 470 0 0 {name=l8 lab=tail}
C {devices/lab_pin.sym} 2160 100 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 2160 220 0 0 {name=l10 lab=unbiased}
C {devices/lab_wire.sym} 2200 160 0 0 {name=l11 lab=headroom}
C {devices/lab_wire.sym} 2200 280 0 0 {name=l12 lab=enable_p}
C {devices/lab_wire.sym} 2200 420 0 0 {name=l13 lab=x2}
C {devices/lab_pin.sym} 2160 580 0 0 {name=l14 lab=ibias_pg}
C {devices/lab_pin.sym} 2440 580 0 0 {name=l15 lab=unbiased}
C {devices/lab_wire.sym} 3140 160 0 0 {name=l16 lab=trig_p}
C {devices/lab_wire.sym} 3140 520 0 0 {name=l17 lab=trig_n}
C {devices/lab_wire.sym} 3210 340 0 0 {name=l18 lab=pg_raw_n}
C {devices/lab_pin.sym} 4060 340 0 1 {name=l19 lab=pg_raw_n}
C {devices/lab_pin.sym} 4380 340 0 0 {name=l20 lab=pg_raw}
C {devices/lab_pin.sym} 4740 340 0 1 {name=l21 lab=pg_raw_n}
C {devices/lab_pin.sym} 5060 340 0 0 {name=l22 lab=pg_raw}
C {devices/lab_wire.sym} 4490 400 0 0 {name=l23 lab=tap}
C {devices/lab_pin.sym} 5400 260 0 1 {name=l24 lab=mirror}
C {devices/lab_pin.sym} 5600 260 0 1 {name=l25 lab=headroom}
C {devices/lab_pin.sym} 5800 260 0 1 {name=l26 lab=trig_p}
C {devices/lab_pin.sym} 6000 260 0 1 {name=l27 lab=trig_n}
T {vref} 40 -110 0 0 0.3 0.3 {}
T {decouples the shared
vref, 10 ns with the
10 kohm source} 135 390 0 0 0.2 0.2 {}
T {vref route across
the macro} 375 390 0 0 0.2 0.2 {}
T {bias loss} 520 -110 0 0 0.3 0.3 {}
T {10 nA at VOUT 1.1 V, one gate drawn
as a serpentine, because a stack of
short devices left floating nodes} 800 70 0 0 0.2 0.2 {}
T {two thirds of MB, loses to the pull-up
below a third of the bias} 800 600 0 0 0.2 0.2 {}
T {route est.} 615 390 0 0 0.2 0.2 {}
T {bias} 1060 -110 0 0 0.3 0.3 {}
T {route est.} 1095 625 0 0 0.2 0.2 {}
T {narrow long diode, high
Vgs for the detector} 1270 625 0 0 0.2 0.2 {}
T {as MB, 50 nA tail} 1630 625 0 0 0.2 0.2 {}
T {input stage} 1440 -110 0 0 0.3 0.3 {}
T {M3, M4: long, low
gm/I cuts offset} 1820 60 0 0 0.2 0.2 {}
T {M1, M2: 60 um2,
0.7 mV sigma pair} 1625 415 0 0 0.2 0.2 {}
T {route est.} 1855 500 0 0 0.2 0.2 {}
T {route est.} 2015 390 0 0 0.2 0.2 {}
T {gain stage} 2100 -110 0 0 0.3 0.3 {}
T {gate on vref, wide, off
below VOUT 0.85 V} 2310 75 0 0 0.2 0.2 {}
T {minimum, cuts the M5
path unbiased} 2310 195 0 0 0.2 0.2 {}
T {2x M4 W/L, gate small for speed,
not so small that x2 slews
in picoseconds} 2310 315 0 0 0.2 0.2 {}
T {as MB, 50 nA sink} 2230 625 0 0 0.2 0.2 {}
T {minimum, holds x2
low unbiased} 2510 625 0 0 0.2 0.2 {}
T {output route est.} 2675 625 0 0 0.2 0.2 {}
T {gate cap against kickback,
small for speed} 2890 625 0 0 0.2 0.2 {}
T {stacked inverter} 3060 -110 0 0 0.3 0.3 {}
T {MTP1, MTP2, MTN2, MTN1:
minimum, stacked inverter} 3250 70 0 0 0.2 0.2 {}
T {output route est.} 3295 445 0 0 0.2 0.2 {}
T {output} 3420 -110 0 0 0.3 0.3 {}
T {MI2P, MI2N: small,
drives the and2 input} 3620 180 0 0 0.2 0.2 {}
T {output route est.} 3615 445 0 0 0.2 0.2 {}
T {tap select} 3960 -110 0 0 0.3 0.3 {}
T {MHN, MHP, MLN, MLOP:
minimum, low off leakage} 4100 430 0 0 0.2 0.2 {}
T {tap route between the divider
and the switches, 20 fF} 4575 520 0 0 0.2 0.2 {}
T {wire loads} 5400 -110 0 0 0.3 0.3 {}
T {C3, C8: route est.
C11, C12: output route est.} 5400 150 0 0 0.2 0.2 {}
