v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=VIN}
C {devices/iopin.sym} 40 680 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 40 580 0 0 {name=p2 lab=en_h}
C {devices/ipin.sym} 500 580 0 0 {name=p3 lab=ea_out}
C {devices/iopin.sym} 1680 240 0 0 {name=p4 lab=pgate}
C {devices/iopin.sym} 1060 200 0 0 {name=p5 lab=vout}
C {devices/ipin.sym} 40 340 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} 1320 200 0 0 {name=p7 lab=boost}
T {Strong-drive buffer feedback stage} 40 -220 0 0 0.5 0.5 {}
N 140 70 140 0 {}
N 140 100 120 100 {}
N 120 100 120 50 {}
N 120 50 140 50 {}
N 320 70 320 0 {}
N 320 100 340 100 {}
N 340 100 340 50 {}
N 340 50 320 50 {}
N 180 100 230 100 {}
N 230 100 280 100 {}
N 230 100 230 150 {}
N 230 150 140 150 {}
N 140 130 140 150 {}
N 140 150 140 220 {}
N 140 220 140 310 {}
N 140 220 200 220 {}
N 140 370 140 550 {}
N 40 340 100 340 {}
N 40 580 100 580 {}
N 140 610 140 680 {}
N 140 580 160 580 {}
N 160 580 160 630 {}
N 160 630 140 630 {}
N 140 340 160 340 {}
N 160 340 160 580 {}
N 320 130 320 300 {}
N 320 300 320 530 {}
N 320 530 320 550 {}
N 280 580 260 580 {}
N 260 580 260 530 {}
N 260 530 320 530 {}
N 320 300 380 300 {}
N 320 610 320 680 {}
N 320 580 340 580 {}
N 340 580 340 630 {}
N 340 630 320 630 {}
N 600 70 600 0 {}
N 600 100 620 100 {}
N 620 100 620 50 {}
N 620 50 600 50 {}
N 600 130 600 340 {}
N 600 340 600 550 {}
N 500 580 560 580 {}
N 600 610 600 680 {}
N 600 580 620 580 {}
N 620 580 620 630 {}
N 620 630 600 630 {}
N 600 340 800 340 {}
N 800 340 940 340 {}
N 800 340 800 550 {}
N 800 610 800 680 {}
N 800 580 820 580 {}
N 820 580 820 520 {}
N 980 310 980 200 {}
N 980 200 1060 200 {}
N 980 370 980 550 {}
N 980 610 980 680 {}
N 980 580 1000 580 {}
N 1000 580 1000 630 {}
N 1000 630 980 630 {}
N 980 340 1000 340 {}
N 1000 340 1000 580 {}
N 1240 310 1240 200 {}
N 1240 200 1320 200 {}
N 1240 370 1240 550 {}
N 1240 610 1240 680 {}
N 1240 580 1260 580 {}
N 1260 580 1260 630 {}
N 1260 630 1240 630 {}
N 1240 340 1260 340 {}
N 1260 340 1260 580 {}
N 1520 70 1520 0 {}
N 1520 100 1540 100 {}
N 1540 100 1540 50 {}
N 1540 50 1520 50 {}
N 1480 100 1460 100 {}
N 1460 100 1460 150 {}
N 1460 150 1520 150 {}
N 1520 130 1520 150 {}
N 1520 150 1520 240 {}
N 1520 240 1520 310 {}
N 1520 240 1680 240 {}
N 1520 370 1520 550 {}
N 1520 610 1520 680 {}
N 1520 580 1540 580 {}
N 1540 580 1540 630 {}
N 1540 630 1520 630 {}
N 1520 340 1540 340 {}
N 1540 340 1540 580 {}
N 40 0 1680 0 {}
N 40 680 1680 680 {}
N 1680 680 1840 680 {}
N 1840 430 1840 400 {}
N 1840 400 1840 340 {}
N 1800 460 1780 460 {}
N 1780 460 1780 400 {}
N 1780 400 1840 400 {}
N 1840 490 1840 520 {}
N 1840 520 1840 680 {}
N 1840 460 1860 460 {}
N 1860 460 1860 520 {}
N 1860 520 1840 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 100 0 1 {name=MPC l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPC2 l=10u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 340 0 0 {name=MN1 l=12u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 580 0 0 {name=MEN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 580 0 0 {name=MLD l=1.2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 0 {name=MPU l=64u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 580 0 0 {name=MDS l=0.6u w=12u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 580 2 1 {name=MCL l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 340 0 0 {name=MSW l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 580 0 0 {name=MSK l=1.2u w=132u ng=33 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 340 0 0 {name=MB l=1.8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 580 0 0 {name=MTB l=1.2u w=44u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MR l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 340 0 0 {name=MD l=0.6u w=1.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 580 0 0 {name=MT l=1.2u w=440u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 1 {name=l1 lab=pc}
C {devices/lab_wire.sym} 140 460 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 380 300 0 1 {name=l3 lab=vlim}
C {devices/lab_pin.sym} 560 100 0 0 {name=l4 lab=pc}
C {devices/lab_wire.sym} 660 340 0 0 {name=l5 lab=det}
C {devices/lab_pin.sym} 760 580 0 0 {name=l6 lab=vlim}
C {devices/lab_pin.sym} 820 520 0 1 {name=l7 lab=VIN}
C {devices/lab_wire.sym} 980 460 0 0 {name=l8 lab=ss}
C {devices/lab_pin.sym} 940 580 0 0 {name=l9 lab=vlim}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l10 lab=ea_out}
C {devices/lab_wire.sym} 1240 460 0 0 {name=l11 lab=sb}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l12 lab=vlim}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l13 lab=ea_out}
C {devices/lab_wire.sym} 1520 460 0 0 {name=l14 lab=sd}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l15 lab=vlim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 460 0 0 {name=MS l=18u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 340 0 1 {name=l16 lab=ea_out}
T {long, 40 um2, so
the limit follows
nbias and not VIN
or mismatch} 20 180 0 0 0.2 0.2 {}
T {six MPC units, 600 nA
into the limit diode} 340 145 0 0 0.2 0.2 {}
T {one nbias unit, 100 nA,
36 um2 for matching} 150 385 0 0 0.2 0.2 {}
T {enable, qualified
length} 150 630 0 0 0.2 0.2 {}
T {one unit finger of
the limit array} 340 630 0 0 0.2 0.2 {}
T {limit bias} 40 -110 0 0 0.3 0.3 {}
T {pull-up near
1 nA} 610 145 0 0 0.2 0.2 {}
T {MDS: eight times MD, same finger, so the sink stays off above 0.4 uA of pass current} 560 700 0 0 0.2 0.2 {}
T {clamps det near 2 V so
MSW never holds VIN} 830 625 0 0 0.2 0.2 {}
T {sink switch} 1010 380 0 0 0.2 0.2 {}
T {sink current
near 20 uA} 1010 625 0 0 0.2 0.2 {}
T {overshoot sink} 560 -110 0 0 0.3 0.3 {}
T {MD / 75, long, so the
boost loop gain stays low} 1270 380 0 0 0.2 0.2 {}
T {caps the boost near
6 uA, so the six-unit
tail stays near 40 uA} 1270 625 0 0 0.2 0.2 {}
T {boost copy} 1180 -110 0 0 0.3 0.3 {}
T {one unit of the
pass device} 1550 145 0 0 0.2 0.2 {}
T {same inversion
level as MR} 1550 380 0 0 0.2 0.2 {}
T {110 units, 1.2 um long against
DIBL, limit 8 mA to 20 mA} 1550 625 0 0 0.2 0.2 {}
T {replica driver} 1460 -110 0 0 0.3 0.3 {}
T {ea_out shunt} 1760 -110 0 0 0.3 0.3 {}
T {MB / 10, loop gain positive
in the 30 samples a corner,
not in every draw} 1870 380 0 0 0.2 0.2 {}
