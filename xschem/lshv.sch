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
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1300 0 0 {name=M19 l=300u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1270 0 1 {name=l118 lab=vlo}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l119 lab=VDDC}
C {devices/lab_pin.sym} 80 1330 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l121 lab=VSS}
T {one long device, sinks tens of nA through the stack; a series stack here left its inner nodes to swing past VIN as VDDC rose} 170 1280 0 0 0.2 0.2 {}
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
T {weak latch load, because M29 and M30 pull through cascodes that weaken near VSS at low VIN; qualified l} 170 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1560 0 0 {name=M26 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l146 lab=VIN}
C {devices/lab_pin.sym} 480 1560 0 0 {name=l147 lab=out_p}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l148 lab=q_b}
C {devices/lab_pin.sym} 520 1560 0 1 {name=l149 lab=VIN}
T {weak latch load, because M29 and M30 pull through cascodes that weaken near VSS at low VIN; qualified l} 610 1540 0 0 0.2 0.2 {}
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
T {Full-swing output for erramp, every gate within a clamp} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 2160 0 0 {name=M34 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2130 0 1 {name=l500 lab=VIN}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l501 lab=q_b}
C {devices/lab_pin.sym} 80 2190 0 1 {name=l502 lab=o1}
C {devices/lab_pin.sym} 80 2160 0 1 {name=l503 lab=VIN}
T {wide, because its gate stops a threshold above VSS at low VIN; qualified l} 170 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2160 0 0 {name=M35 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l504 lab=o1}
C {devices/lab_pin.sym} 480 2160 0 0 {name=l505 lab=vlo}
C {devices/lab_pin.sym} 520 2190 0 1 {name=l506 lab=out}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l507 lab=VIN}
T {cascode on vlo, passes VIN and stops the pull-down at its drain, qualified l} 610 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2160 0 0 {name=M36 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 2130 0 1 {name=l508 lab=out}
C {devices/lab_pin.sym} 920 2160 0 0 {name=l509 lab=VDDC}
C {devices/lab_pin.sym} 960 2190 0 1 {name=l510 lab=o2}
C {devices/lab_pin.sym} 960 2160 0 1 {name=l511 lab=VSS}
T {cascode on VDDC, holds M37's drain below VDDC, qualified l} 1050 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2160 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 2130 0 1 {name=l512 lab=o2}
C {devices/lab_pin.sym} 1360 2160 0 0 {name=l513 lab=in_b}
C {devices/lab_pin.sym} 1400 2190 0 1 {name=l514 lab=VSS}
C {devices/lab_pin.sym} 1400 2160 0 1 {name=l515 lab=VSS}
T {Vgs at most VDDC, so short} 1490 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2160 0 0 {name=M38 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 2130 0 1 {name=l516 lab=out}
C {devices/lab_pin.sym} 1800 2160 0 0 {name=l517 lab=hold}
C {devices/lab_pin.sym} 1840 2190 0 1 {name=l518 lab=VSS}
C {devices/lab_pin.sym} 1840 2160 0 1 {name=l519 lab=VSS}
T {holds out low without VDDC, qualified l} 1930 2140 0 0 0.2 0.2 {}
