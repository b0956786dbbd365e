v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=VOUT}
C {devices/iopin.sym} 1440 1640 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} 1440 140 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 1260 1170 0 0 {name=p3 lab=pg_hi}
C {devices/opin.sym} 1080 1250 0 0 {name=p4 lab=pg_lo}
T {Divider} 40 -120 0 0 0.5 0.5 {}
N 100 120 100 140 {}
N 100 200 100 220 {}
N 100 280 100 300 {}
N 100 360 100 380 {}
N 100 440 100 460 {}
N 100 520 100 540 {}
N 100 600 100 620 {}
N 100 680 100 700 {}
N 100 760 100 780 {}
N 100 840 100 860 {}
N 100 920 100 940 {}
N 800 1500 800 1480 {}
N 800 1420 800 1400 {}
N 800 1340 800 1320 {}
N 800 1260 800 1240 {}
N 800 1180 800 1160 {}
N 100 1000 100 1600 {}
N 100 1600 800 1600 {}
N 800 1600 800 1560 {}
N 100 0 100 60 {}
N 400 200 400 220 {}
N 400 280 400 300 {}
N 400 360 400 380 {}
N 400 440 400 460 {}
N 400 520 400 540 {}
N 400 600 400 620 {}
N 400 680 400 700 {}
N 400 760 400 780 {}
N 400 840 400 860 {}
N 400 920 400 940 {}
N 400 1000 400 1020 {}
N 400 1080 400 1100 {}
N 400 1160 400 1180 {}
N 400 1240 400 1260 {}
N 400 1320 400 1340 {}
N 400 1400 400 1420 {}
N 400 1480 400 1500 {}
N 800 1100 800 140 {}
N 800 140 400 140 {}
N 400 1560 400 1640 {}
N 800 1250 1000 1250 {}
N 1000 1250 1080 1250 {}
N 800 1170 1160 1170 {}
N 1160 1170 1260 1170 {}
N 1000 1310 1000 1640 {}
N 1160 1230 1160 1640 {}
N 40 0 100 0 {}
N 100 0 1000 0 {}
N 1000 0 1000 40 {}
N 1000 100 1000 140 {}
N 800 140 1000 140 {}
N 1000 140 1340 140 {}
N 1340 140 1440 140 {}
N 1340 200 1340 1640 {}
N 40 1640 400 1640 {}
N 400 1640 1000 1640 {}
N 1000 1640 1160 1640 {}
N 1160 1640 1340 1640 {}
N 1340 1640 1440 1640 {}
C {sg13g2_pr/rhigh.sym} 100 90 0 0 {name=R36 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 170 0 0 {name=R35 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 250 0 0 {name=R34 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 330 0 0 {name=R33 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 410 0 0 {name=R32 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 490 0 0 {name=R31 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 570 0 0 {name=R30 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 650 0 0 {name=R29 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 730 0 0 {name=R28 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 810 0 0 {name=R27 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 890 0 0 {name=R26 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 970 0 0 {name=R25 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1530 2 0 {name=R24 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1450 2 0 {name=R23 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1370 2 0 {name=R22 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1290 2 0 {name=R21 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1210 2 0 {name=R20 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1130 2 0 {name=R19 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 170 0 0 {name=R18 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 250 0 0 {name=R17 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 330 0 0 {name=R16 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 410 0 0 {name=R15 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 490 0 0 {name=R14 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 570 0 0 {name=R13 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 650 0 0 {name=R12 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 730 0 0 {name=R11 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 810 0 0 {name=R10 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 890 0 0 {name=R9 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 970 0 0 {name=R8 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1050 0 0 {name=R7 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1130 0 0 {name=R6 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1210 0 0 {name=R5 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1290 0 0 {name=R4 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1370 0 0 {name=R3 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1450 0 0 {name=R2 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1530 0 0 {name=R1 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1000 1280 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 1200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 70 0 0 {name=CFF model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1340 170 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_wire.sym} 100 130 0 0 {name=l1 lab=n35}
C {devices/lab_wire.sym} 100 210 0 0 {name=l2 lab=n34}
C {devices/lab_wire.sym} 100 290 0 0 {name=l3 lab=n33}
C {devices/lab_wire.sym} 100 370 0 0 {name=l4 lab=n32}
C {devices/lab_wire.sym} 100 450 0 0 {name=l5 lab=n31}
C {devices/lab_wire.sym} 100 530 0 0 {name=l6 lab=n30}
C {devices/lab_wire.sym} 100 610 0 0 {name=l7 lab=n29}
C {devices/lab_wire.sym} 100 690 0 0 {name=l8 lab=n28}
C {devices/lab_wire.sym} 100 770 0 0 {name=l9 lab=n27}
C {devices/lab_wire.sym} 100 850 0 0 {name=l10 lab=n26}
C {devices/lab_wire.sym} 100 930 0 0 {name=l11 lab=n25}
C {devices/lab_wire.sym} 800 1490 0 0 {name=l12 lab=n23}
C {devices/lab_wire.sym} 800 1410 0 0 {name=l13 lab=n22}
C {devices/lab_wire.sym} 800 1330 0 0 {name=l14 lab=n21}
C {devices/lab_wire.sym} 100 1030 0 0 {name=l15 lab=n24}
C {devices/lab_wire.sym} 400 210 0 0 {name=l16 lab=n17}
C {devices/lab_wire.sym} 400 290 0 0 {name=l17 lab=n16}
C {devices/lab_wire.sym} 400 370 0 0 {name=l18 lab=n15}
C {devices/lab_wire.sym} 400 450 0 0 {name=l19 lab=n14}
C {devices/lab_wire.sym} 400 530 0 0 {name=l20 lab=n13}
C {devices/lab_wire.sym} 400 610 0 0 {name=l21 lab=n12}
C {devices/lab_wire.sym} 400 690 0 0 {name=l22 lab=n11}
C {devices/lab_wire.sym} 400 770 0 0 {name=l23 lab=n10}
C {devices/lab_wire.sym} 400 850 0 0 {name=l24 lab=n9}
C {devices/lab_wire.sym} 400 930 0 0 {name=l25 lab=n8}
C {devices/lab_wire.sym} 400 1010 0 0 {name=l26 lab=n7}
C {devices/lab_wire.sym} 400 1090 0 0 {name=l27 lab=n6}
C {devices/lab_wire.sym} 400 1170 0 0 {name=l28 lab=n5}
C {devices/lab_wire.sym} 400 1250 0 0 {name=l29 lab=n4}
C {devices/lab_wire.sym} 400 1330 0 0 {name=l30 lab=n3}
C {devices/lab_wire.sym} 400 1410 0 0 {name=l31 lab=n2}
C {devices/lab_wire.sym} 400 1490 0 0 {name=l32 lab=n1}
T {every unit 66.7k, w=2u for ratio match} 130 -60 0 0 0.2 0.2 {}
T {feed-forward, about 5 pF across
the upper half, a zero near 27 kHz
that holds the phase margin from
100 uA up} 1040 20 0 0 0.2 0.2 {}
T {fb route
to erramp} 1370 210 0 0 0.2 0.2 {}
T {tap route} 1190 1240 0 0 0.2 0.2 {}
T {tap route} 1030 1320 0 0 0.2 0.2 {}
T {upper half} 120 1580 0 0 0.2 0.2 {}
