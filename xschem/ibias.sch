v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=VIN}
C {devices/iopin.sym} 40 680 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 760 580 0 0 {name=p2 lab=en_n}
C {devices/ipin.sym} 480 100 0 0 {name=p3 lab=en_p}
C {devices/opin.sym} 1800 300 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} 1800 240 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 1800 200 0 0 {name=p6 lab=ibias_pg}
T {Beta-multiplier bias} 40 -220 0 0 0.5 0.5 {}
N 220 70 220 0 {}
N 240 0 240 100 {}
N 240 100 240 220 {}
N 240 220 240 340 {}
N 220 100 240 100 {}
N 180 100 160 100 {}
N 160 100 160 150 {}
N 160 150 220 150 {}
N 220 220 240 220 {}
N 180 220 160 220 {}
N 160 220 160 270 {}
N 160 270 220 270 {}
N 220 340 240 340 {}
N 180 340 160 340 {}
N 160 340 160 390 {}
N 160 390 220 390 {}
N 220 130 220 150 {}
N 220 150 220 190 {}
N 220 250 220 270 {}
N 220 270 220 310 {}
N 220 370 220 390 {}
N 220 390 220 400 {}
N 420 70 420 0 {}
N 420 130 420 400 {}
N 420 400 420 550 {}
N 420 610 420 680 {}
N 580 70 580 0 {}
N 580 100 600 100 {}
N 600 100 600 40 {}
N 600 40 580 40 {}
N 480 100 540 100 {}
N 580 130 580 400 {}
N 580 400 580 550 {}
N 580 610 580 680 {}
N 580 580 600 580 {}
N 600 580 600 640 {}
N 600 640 580 640 {}
N 220 400 420 400 {}
N 420 400 580 400 {}
N 580 400 780 400 {}
N 780 400 780 460 {}
N 780 460 820 460 {}
N 860 490 860 550 {}
N 860 610 860 680 {}
N 860 460 880 460 {}
N 880 460 880 580 {}
N 880 580 880 640 {}
N 880 640 860 640 {}
N 860 580 880 580 {}
N 760 580 820 580 {}
N 980 70 980 0 {}
N 980 100 1000 100 {}
N 1000 100 1000 40 {}
N 1000 40 980 40 {}
N 1080 170 1080 0 {}
N 860 430 860 260 {}
N 860 260 980 260 {}
N 980 260 1080 260 {}
N 1080 260 1220 260 {}
N 980 130 980 260 {}
N 1080 230 1080 260 {}
N 1220 70 1220 0 {}
N 1220 100 1200 100 {}
N 1200 100 1200 40 {}
N 1200 40 1220 40 {}
N 1380 70 1380 0 {}
N 1380 100 1400 100 {}
N 1400 100 1400 40 {}
N 1400 40 1380 40 {}
N 1260 100 1300 100 {}
N 1300 100 1340 100 {}
N 1300 100 1300 150 {}
N 1300 150 1220 150 {}
N 1300 100 1300 40 {}
N 1220 130 1220 150 {}
N 1220 150 1220 260 {}
N 1220 260 1220 430 {}
N 1260 460 1300 460 {}
N 1300 460 1340 460 {}
N 1300 460 1300 410 {}
N 1300 410 1380 410 {}
N 1380 130 1380 300 {}
N 1380 300 1380 410 {}
N 1380 410 1380 430 {}
N 1220 490 1220 520 {}
N 1220 520 1220 550 {}
N 1220 520 1300 520 {}
N 1300 520 1300 550 {}
N 1220 610 1220 640 {}
N 1220 640 1220 680 {}
N 1220 460 1200 460 {}
N 1200 460 1200 640 {}
N 1200 640 1220 640 {}
N 1300 610 1300 680 {}
N 1380 490 1380 680 {}
N 1380 460 1400 460 {}
N 1400 460 1400 520 {}
N 1400 520 1380 520 {}
N 1620 70 1620 0 {}
N 1620 100 1640 100 {}
N 1640 100 1640 40 {}
N 1640 40 1620 40 {}
N 1580 100 1520 100 {}
N 1520 100 1520 240 {}
N 1520 240 1800 240 {}
N 1620 130 1620 200 {}
N 1620 200 1800 200 {}
N 1380 300 1700 300 {}
N 1700 300 1800 300 {}
N 1700 360 1700 680 {}
N 40 0 1620 0 {}
N 40 680 1700 680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=M16 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=M17 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 100 0 0 {name=C6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 580 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 580 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 460 0 0 {name=M13 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=M14 l=4u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 100 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 200 2 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 1 {name=M3 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=M4 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 460 0 1 {name=M2 l=12u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 460 0 0 {name=M1 l=12u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 580 0 0 {name=R1 w=0.5u l=325u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cpara.sym} 1300 580 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 330 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_wire.sym} 220 170 0 0 {name=l1 lab=pu1}
C {devices/lab_wire.sym} 220 290 0 0 {name=l2 lab=pu2}
C {devices/lab_pin.sym} 540 580 0 0 {name=l3 lab=nbias}
C {devices/lab_wire.sym} 500 400 0 0 {name=l4 lab=kick}
C {devices/lab_wire.sym} 860 520 0 0 {name=l5 lab=inject}
C {devices/lab_pin.sym} 940 100 0 0 {name=l6 lab=en_p}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l7 lab=pbias}
C {devices/lab_wire.sym} 1220 535 0 0 {name=l8 lab=src}
T {diode, keeps the pull-up
at a few nA} 310 75 0 0 0.2 0.2 {}
T {long diode, no gate-source
stress and no floating
stack node} 310 195 0 0 0.2 0.2 {}
T {long diode, holds kick up
while Iref is zero, so the
zero state is no DC solution} 310 315 0 0 0.2 0.2 {}
T {MIM, about 75 fF, kick follows
a VIN ramp; a MOS gate here
would hold all of VIN} 20 440 0 0 0.2 0.2 {}
T {kick node} 450 600 0 0 0.2 0.2 {}
T {presets kick while off,
gate on the PMOS-side
enable, qualified l} 480 150 0 0 0.2 0.2 {}
T {unit, clears kick
once Iref flows} 670 625 0 0 0.2 0.2 {}
T {start injection,
qualified l} 900 380 0 0 0.2 0.2 {}
T {no injection while off; its gate is at VDDC level,
so it sinks to VSS, where nbias cannot starve it} 870 690 0 0 0.2 0.2 {}
T {narrow and long, so VDDC holds the injection to
2 uA and the pbias dip cannot lift pgcomp's LV diode
past 1.1 V; longer, its channel charge lifts inject
further past VIN as en_n rises} 870 740 0 0 0.2 0.2 {}
T {pbias to VIN when off,
gate on the PMOS-side
enable, qualified l} 890 150 0 0 0.2 0.2 {}
T {pbias wire,
against VIN} 1100 210 0 0 0.2 0.2 {}
T {start-up} 200 -110 0 0 0.3 0.3 {}
T {resistor
node} 1260 620 0 0 0.2 0.2 {}
T {M3: pbias unit, every PMOS mirror repeats it} 1000 -60 0 0 0.2 0.2 {}
T {unit, copies Iref
into M1} 1470 140 0 0 0.2 0.2 {}
T {four units, dVgs across
R1 sets Iref} 1190 420 0 1 0.2 0.2 {}
T {nbias unit, every NMOS
mirror repeats it} 1470 385 0 0 0.2 0.2 {}
T {0.67 Mohm folded,
Iref 100 nA at tt} 1000 600 0 0 0.2 0.2 {}
T {beta multiplier} 1220 -110 0 0 0.3 0.3 {}
T {double length,
about 50 nA} 1710 55 0 0 0.2 0.2 {}
T {nbias wire} 1730 340 0 0 0.2 0.2 {}
