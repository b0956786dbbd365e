v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} 0 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -260 0 0 {name=p200 lab=VIN}
C {devices/iopin.sym} 160 -260 0 0 {name=p201 lab=VSS}
C {devices/ipin.sym} 280 -260 0 0 {name=p202 lab=en_n}
C {devices/ipin.sym} 340 -260 0 0 {name=p206 lab=en_p}
C {devices/opin.sym} 400 -260 0 0 {name=p203 lab=nbias}
C {devices/opin.sym} 520 -260 0 0 {name=p204 lab=pbias}
C {devices/opin.sym} 640 -260 0 0 {name=p205 lab=ibias_pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=M3 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 80 30 0 1 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=VIN}
T {pbias unit, every PMOS mirror repeats it} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M4 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VIN}
T {unit, copies Iref into M1} 610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=ibias_pg}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=VIN}
T {double length, about 50 nA} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 260 0 0 {name=M1 l=12u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 230 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 40 260 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 80 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 80 260 0 1 {name=l16 lab=VSS}
T {nbias unit, every NMOS mirror repeats it} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=M2 l=12u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 480 260 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 520 290 0 1 {name=l19 lab=src}
C {devices/lab_pin.sym} 520 260 0 1 {name=l20 lab=VSS}
T {four units, dVgs across R1 sets Iref} 610 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 260 0 0 {name=R1 w=0.5u l=325u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 940 230 0 1 {name=l21 lab=src}
C {devices/lab_pin.sym} 940 290 0 1 {name=l22 lab=VSS}
T {0.67 Mohm folded, Iref 100 nA at tt} 1050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 520 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 490 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 40 520 0 0 {name=l24 lab=en_p}
C {devices/lab_pin.sym} 80 550 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 80 520 0 1 {name=l26 lab=VIN}
T {pbias to VIN when off, gate on the PMOS-side enable, qualified l} 170 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 780 0 0 {name=C6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 750 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 80 810 0 1 {name=l40 lab=kick}
T {MIM, about 75 fF, kick follows a VIN ramp; a MOS gate here would hold all of VIN} 170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 780 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 1 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 480 780 0 0 {name=l44 lab=en_p}
C {devices/lab_pin.sym} 520 810 0 1 {name=l45 lab=kick}
C {devices/lab_pin.sym} 520 780 0 1 {name=l46 lab=VIN}
T {presets kick while off, gate on the PMOS-side enable, qualified l} 610 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 780 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 750 0 1 {name=l47 lab=kick}
C {devices/lab_pin.sym} 920 780 0 0 {name=l48 lab=nbias}
C {devices/lab_pin.sym} 960 810 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 960 780 0 1 {name=l50 lab=VSS}
T {unit, clears kick once Iref flows} 1050 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 780 0 0 {name=M13 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 750 0 1 {name=l51 lab=pbias}
C {devices/lab_pin.sym} 1360 780 0 0 {name=l52 lab=kick}
C {devices/lab_pin.sym} 1400 810 0 1 {name=l53 lab=inject}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l54 lab=VSS}
T {start injection, qualified l} 1490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 780 0 0 {name=M14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l55 lab=inject}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l56 lab=en_n}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1840 780 0 1 {name=l58 lab=VSS}
T {no injection while off; its gate is at VDDC level, so it sinks to VSS, where nbias cannot starve it} 1930 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 900 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 870 0 1 {name=l69 lab=VIN}
C {devices/lab_pin.sym} 40 900 0 0 {name=l70 lab=pu1}
C {devices/lab_pin.sym} 80 930 0 1 {name=l71 lab=pu1}
C {devices/lab_pin.sym} 80 900 0 1 {name=l72 lab=VIN}
T {diode, keeps the pull-up at a few nA} 170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=M16 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l73 lab=pu1}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 lab=pu2}
C {devices/lab_pin.sym} 520 930 0 1 {name=l75 lab=pu2}
C {devices/lab_pin.sym} 520 900 0 1 {name=l76 lab=VIN}
T {long diode, no gate-source stress and no floating stack node} 610 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 900 0 0 {name=M17 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 870 0 1 {name=l77 lab=pu2}
C {devices/lab_pin.sym} 920 900 0 0 {name=l78 lab=kick}
C {devices/lab_pin.sym} 960 930 0 1 {name=l79 lab=kick}
C {devices/lab_pin.sym} 960 900 0 1 {name=l80 lab=VIN}
T {long diode, holds kick up while Iref is zero, so the zero state is no DC solution} 1050 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 1040 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l59 lab=nbias}
C {devices/lab_pin.sym} 60 1070 0 1 {name=l60 lab=VSS}
T {nbias wire} 170 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1040 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l62 lab=VIN}
T {pbias wire, against VIN} 610 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 1040 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 0 1 {name=l63 lab=kick}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l64 lab=VSS}
T {kick node} 1050 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1380 1040 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l65 lab=src}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l66 lab=VSS}
T {resistor node} 1490 1020 0 0 0.2 0.2 {}
