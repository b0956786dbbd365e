v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Static level shifter with VDDC hold} 0 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -260 0 0 {name=p200 lab=VDDC}
C {devices/iopin.sym} 160 -260 0 0 {name=p201 lab=VIN}
C {devices/iopin.sym} 280 -260 0 0 {name=p202 lab=VSS}
C {devices/ipin.sym} 400 -260 0 0 {name=p203 lab=in}
C {devices/opin.sym} 520 -260 0 0 {name=p204 lab=out}
C {devices/opin.sym} 640 -260 0 0 {name=p205 lab=out_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l1 lab=VDDC}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 80 30 0 1 {name=l3 lab=in_b}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=VDDC}
T {LV inverter on VDDC} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=in_b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {LV inverter on VDDC} 610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l9 lab=set_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {Vgs at most VDDC, so short; beats M5} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l13 lab=set}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l16 lab=VSS}
T {Vgs at most VDDC, so short; beats M6} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 260 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 230 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 40 260 0 0 {name=l18 lab=set}
C {devices/lab_pin.sym} 80 290 0 1 {name=l19 lab=set_b}
C {devices/lab_pin.sym} 80 260 0 1 {name=l20 lab=VIN}
T {weak latch load, qualified l} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 260 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l21 lab=VIN}
C {devices/lab_pin.sym} 480 260 0 0 {name=l22 lab=set_b}
C {devices/lab_pin.sym} 520 290 0 1 {name=l23 lab=set}
C {devices/lab_pin.sym} 520 260 0 1 {name=l24 lab=VIN}
T {weak latch load, qualified l} 610 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 260 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 920 260 0 0 {name=l26 lab=set_b}
C {devices/lab_pin.sym} 960 290 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 960 260 0 1 {name=l28 lab=VIN}
T {drives 100 fF in ns, qualified l} 1050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 260 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1360 260 0 0 {name=l30 lab=set_b}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l32 lab=VSS}
T {drives 100 fF in ns, qualified l} 1490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 520 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 490 0 1 {name=l33 lab=set}
C {devices/lab_pin.sym} 40 520 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 80 550 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 80 520 0 1 {name=l36 lab=VSS}
T {holds out low without VDDC, qualified l} 170 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 520 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 1 {name=l37 lab=hold}
C {devices/lab_pin.sym} 480 520 0 0 {name=l38 lab=VDDC}
C {devices/lab_pin.sym} 520 550 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 520 0 1 {name=l40 lab=VSS}
T {VDDC-gated, releases hold near 0.6 V} 610 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 520 0 0 {name=M11 l=20u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 920 520 0 0 {name=l42 lab=hold_s}
C {devices/lab_pin.sym} 960 550 0 1 {name=l43 lab=hold_s}
C {devices/lab_pin.sym} 960 520 0 1 {name=l44 lab=VIN}
T {diode, trims pull-up at high VIN} 1050 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 520 0 0 {name=M12 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l45 lab=hold_s}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l46 lab=hold_m}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l47 lab=hold_m}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l48 lab=VIN}
T {long diode, gives hold_m a gate to hold it, and a drop that keeps M13 under 3.3 V} 1490 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 520 0 0 {name=M13 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 490 0 1 {name=l49 lab=hold_m}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l50 lab=VDDC}
C {devices/lab_pin.sym} 1840 550 0 1 {name=l51 lab=hold}
C {devices/lab_pin.sym} 1840 520 0 1 {name=l52 lab=VIN}
T {long, VDDC-gated, pull-up a few nA, hold stops two drops below VIN} 1930 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 520 0 0 {name=C4 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 490 0 1 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 2280 550 0 1 {name=l54 lab=hold}
T {MIM, about 10 fF, hold follows a VIN ramp; a MOS gate here would hold all of VIN} 2370 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 780 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 60 750 0 1 {name=l57 lab=set}
C {devices/lab_pin.sym} 60 810 0 1 {name=l58 lab=VSS}
T {latch node} 170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 780 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 750 0 1 {name=l59 lab=set_b}
C {devices/lab_pin.sym} 500 810 0 1 {name=l60 lab=VSS}
T {latch node} 610 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 780 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 940 750 0 1 {name=l61 lab=hold}
C {devices/lab_pin.sym} 940 810 0 1 {name=l62 lab=VSS}
T {hold node} 1050 760 0 0 0.2 0.2 {}
T {PMOS-side output, low level clamped near VIN minus four diodes} 0 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1040 0 0 {name=M15 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1010 0 1 {name=l100 lab=VIN}
C {devices/lab_pin.sym} 40 1040 0 0 {name=l101 lab=v1}
C {devices/lab_pin.sym} 80 1070 0 1 {name=l102 lab=v1}
C {devices/lab_pin.sym} 80 1040 0 1 {name=l103 lab=VIN}
T {diode in its own well, so no body effect stretches the stack} 170 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1040 0 0 {name=M16 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l104 lab=v1}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l105 lab=v2}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l106 lab=v2}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l107 lab=v1}
T {diode} 610 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1040 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l108 lab=v2}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l109 lab=v3}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l110 lab=v3}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l111 lab=v2}
T {diode} 1050 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1040 0 0 {name=M18 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1010 0 1 {name=l112 lab=v3}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=l113 lab=vlo}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=l114 lab=vlo}
C {devices/lab_pin.sym} 1400 1040 0 1 {name=l115 lab=v3}
T {diode, vlo stays four drops below VIN, or at VSS at low VIN} 1490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 1040 0 0 {name=C5 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l116 lab=vlo}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l117 lab=VSS}
T {MIM, about 200 fF, holds vlo through switching and VDDC edges} 1930 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1300 0 0 {name=M19 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1270 0 1 {name=l118 lab=vlo}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l119 lab=VDDC}
C {devices/lab_pin.sym} 80 1330 0 1 {name=l120 lab=vd1}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l121 lab=VSS}
T {long, sinks tens of nA through the stack} 170 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=M20 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l122 lab=vd1}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l123 lab=VDDC}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l124 lab=vd2}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l125 lab=VSS}
T {long} 610 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1300 0 0 {name=M21 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l126 lab=vd2}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l127 lab=VDDC}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l129 lab=VSS}
T {long} 1050 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1300 0 0 {name=M22 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 0 1 {name=l300 lab=vlo}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l301 lab=VSS}
C {devices/lab_pin.sym} 1400 1330 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 1400 1300 0 1 {name=l303 lab=VIN}
T {long, keeps vlo near a threshold without VDDC} 1490 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1560 0 0 {name=M25 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1530 0 1 {name=l142 lab=VIN}
C {devices/lab_pin.sym} 40 1560 0 0 {name=l143 lab=q_b}
C {devices/lab_pin.sym} 80 1590 0 1 {name=l144 lab=out_p}
C {devices/lab_pin.sym} 80 1560 0 1 {name=l145 lab=VIN}
T {weak latch load, as M5} 170 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1560 0 0 {name=M26 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l146 lab=VIN}
C {devices/lab_pin.sym} 480 1560 0 0 {name=l147 lab=out_p}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l148 lab=q_b}
C {devices/lab_pin.sym} 520 1560 0 1 {name=l149 lab=VIN}
T {weak latch load, as M6} 610 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1560 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l150 lab=out_p}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l151 lab=vlo}
C {devices/lab_pin.sym} 960 1590 0 1 {name=l152 lab=r}
C {devices/lab_pin.sym} 960 1560 0 1 {name=l153 lab=VIN}
T {cascode on vlo, out_p stops a threshold above vlo, qualified l} 1050 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1560 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l154 lab=q_b}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l155 lab=vlo}
C {devices/lab_pin.sym} 1400 1590 0 1 {name=l156 lab=r_b}
C {devices/lab_pin.sym} 1400 1560 0 1 {name=l157 lab=VIN}
T {cascode on vlo, qualified l} 1490 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1820 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1790 0 1 {name=l158 lab=r}
C {devices/lab_pin.sym} 40 1820 0 0 {name=l159 lab=in_b}
C {devices/lab_pin.sym} 80 1850 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 80 1820 0 1 {name=l161 lab=VSS}
T {Vgs at most VDDC, so short; beats M25} 170 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1820 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l162 lab=r_b}
C {devices/lab_pin.sym} 480 1820 0 0 {name=l163 lab=in}
C {devices/lab_pin.sym} 520 1850 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 520 1820 0 1 {name=l165 lab=VSS}
T {Vgs at most VDDC, so short; beats M26} 610 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1820 0 0 {name=M31 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1790 0 1 {name=l166 lab=r}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l167 lab=hold}
C {devices/lab_pin.sym} 960 1850 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 960 1820 0 1 {name=l169 lab=VSS}
T {holds out_p low without VDDC, qualified l} 1050 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1820 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l190 lab=out_p}
C {devices/lab_pin.sym} 1400 1850 0 1 {name=l191 lab=VSS}
T {out_p route} 1490 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 1820 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l192 lab=q_b}
C {devices/lab_pin.sym} 1840 1850 0 1 {name=l193 lab=VSS}
T {latch node} 1930 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1560 0 0 {name=M32 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1530 0 1 {name=l400 lab=VIN}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=l401 lab=v3}
C {devices/lab_pin.sym} 1840 1590 0 1 {name=l402 lab=out_p}
C {devices/lab_pin.sym} 1840 1560 0 1 {name=l403 lab=VSS}
T {keeper, out_p stays a threshold below v3 when the cascode leaks} 1930 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1560 0 0 {name=M33 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1530 0 1 {name=l404 lab=VIN}
C {devices/lab_pin.sym} 2240 1560 0 0 {name=l405 lab=v3}
C {devices/lab_pin.sym} 2280 1590 0 1 {name=l406 lab=q_b}
C {devices/lab_pin.sym} 2280 1560 0 1 {name=l407 lab=VSS}
T {keeper for q_b} 2370 1540 0 0 0.2 0.2 {}
