v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -60 0 1 {name=p0 lab=VOUT}
C {devices/iopin.sym} 40 1740 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 1040 1380 0 1 {name=p2 lab=VDDC}
C {devices/ipin.sym} 1800 1480 0 0 {name=p3 lab=trim3}
C {devices/ipin.sym} 1560 1480 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 1320 1480 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} 1080 1480 0 0 {name=p6 lab=trim0}
C {devices/opin.sym} 2920 1220 1 0 {name=p7 lab=fb}
C {devices/opin.sym} 250 1460 1 0 {name=p8 lab=pg_hi}
C {devices/opin.sym} 40 1300 0 1 {name=p9 lab=pg_lo}
T {Divider with output trim} 40 -260 0 0 0.5 0.5 {}
N 40 -60 100 -60 {}
N 100 -60 250 -60 {}
N 100 -60 100 30 {}
C {sg13g2_pr/rhigh.sym} 100 60 0 0 {name=R36 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 90 100 110 {}
C {devices/lab_wire.sym} 100 100 0 0 {name=l1 lab=n35}
C {sg13g2_pr/rhigh.sym} 100 140 0 0 {name=R35 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 170 100 190 {}
C {devices/lab_wire.sym} 100 180 0 0 {name=l2 lab=n34}
C {sg13g2_pr/rhigh.sym} 100 220 0 0 {name=R34 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 250 100 270 {}
C {devices/lab_wire.sym} 100 260 0 0 {name=l3 lab=n33}
C {sg13g2_pr/rhigh.sym} 100 300 0 0 {name=R33 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 330 100 350 {}
C {devices/lab_wire.sym} 100 340 0 0 {name=l4 lab=n32}
C {sg13g2_pr/rhigh.sym} 100 380 0 0 {name=R32 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 410 100 430 {}
C {devices/lab_wire.sym} 100 420 0 0 {name=l5 lab=n31}
C {sg13g2_pr/rhigh.sym} 100 460 0 0 {name=R31 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 490 100 510 {}
C {devices/lab_wire.sym} 100 500 0 0 {name=l6 lab=n30}
C {sg13g2_pr/rhigh.sym} 100 540 0 0 {name=R30 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 570 100 590 {}
C {devices/lab_wire.sym} 100 580 0 0 {name=l7 lab=n29}
C {sg13g2_pr/rhigh.sym} 100 620 0 0 {name=R29 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 650 100 670 {}
C {devices/lab_wire.sym} 100 660 0 0 {name=l8 lab=n28}
C {sg13g2_pr/rhigh.sym} 100 700 0 0 {name=R28 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 730 100 750 {}
C {devices/lab_wire.sym} 100 740 0 0 {name=l9 lab=n27}
C {sg13g2_pr/rhigh.sym} 100 780 0 0 {name=R27 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 810 100 830 {}
C {devices/lab_wire.sym} 100 820 0 0 {name=l10 lab=n26}
C {sg13g2_pr/rhigh.sym} 100 860 0 0 {name=R26 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 890 100 910 {}
C {devices/lab_wire.sym} 100 900 0 0 {name=l11 lab=n25}
C {sg13g2_pr/rhigh.sym} 100 940 0 0 {name=R25 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 970 100 990 {}
C {devices/lab_wire.sym} 100 980 0 0 {name=l12 lab=n24}
C {sg13g2_pr/rhigh.sym} 100 1020 0 0 {name=R24 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 1050 100 1070 {}
C {devices/lab_wire.sym} 100 1060 0 0 {name=l13 lab=n23}
C {sg13g2_pr/rhigh.sym} 100 1100 0 0 {name=R23 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 1130 100 1150 {}
C {devices/lab_wire.sym} 100 1140 0 0 {name=l14 lab=n22}
C {sg13g2_pr/rhigh.sym} 100 1180 0 0 {name=R22 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 1210 100 1230 {}
C {devices/lab_wire.sym} 100 1220 0 0 {name=l15 lab=n21}
C {sg13g2_pr/rhigh.sym} 100 1260 0 0 {name=R21 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 1290 100 1310 {}
C {sg13g2_pr/rhigh.sym} 100 1340 0 0 {name=R20 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 100 1300 40 1300 {}
N 100 1370 100 1420 {}
N 100 1420 250 1420 {}
N 250 1420 400 1420 {}
N 250 1420 250 1460 {}
T {upper 17 units, VOUT to pg_hi;
every unit 68 kohm, w=2u
for ratio match} 130 -200 0 0 0.2 0.2 {}
N 400 1420 400 1370 {}
C {sg13g2_pr/rhigh.sym} 400 1340 0 0 {name=RY w=2e-6 l=38.19e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 1310 400 1300 {}
N 400 1300 400 1290 {}
N 400 1300 440 1300 {}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l16 lab=t0}
C {sg13g2_pr/rhigh.sym} 400 1260 0 0 {name=RF0 w=2e-6 l=7.32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 1230 400 1220 {}
N 400 1220 400 1210 {}
N 400 1220 440 1220 {}
C {devices/lab_pin.sym} 440 1220 0 1 {name=l17 lab=t1}
C {sg13g2_pr/rhigh.sym} 400 1180 0 0 {name=RF1 w=2e-6 l=7.26e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 1150 400 1140 {}
N 400 1140 400 1130 {}
N 400 1140 440 1140 {}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l18 lab=t2}
C {sg13g2_pr/rhigh.sym} 400 1100 0 0 {name=RF2 w=2e-6 l=7.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 1070 400 1060 {}
N 400 1060 400 1050 {}
N 400 1060 440 1060 {}
C {devices/lab_pin.sym} 440 1060 0 1 {name=l19 lab=t3}
C {sg13g2_pr/rhigh.sym} 400 1020 0 0 {name=RF3 w=2e-6 l=7.14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 990 400 980 {}
N 400 980 400 970 {}
N 400 980 440 980 {}
C {devices/lab_pin.sym} 440 980 0 1 {name=l20 lab=t4}
C {sg13g2_pr/rhigh.sym} 400 940 0 0 {name=RF4 w=2e-6 l=7.08e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 910 400 900 {}
N 400 900 400 890 {}
N 400 900 440 900 {}
C {devices/lab_pin.sym} 440 900 0 1 {name=l21 lab=t5}
C {sg13g2_pr/rhigh.sym} 400 860 0 0 {name=RF5 w=2e-6 l=7.02e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 830 400 820 {}
N 400 820 400 810 {}
N 400 820 440 820 {}
C {devices/lab_pin.sym} 440 820 0 1 {name=l22 lab=t6}
C {sg13g2_pr/rhigh.sym} 400 780 0 0 {name=RF6 w=2e-6 l=6.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 750 400 740 {}
N 400 740 400 730 {}
N 400 740 440 740 {}
C {devices/lab_pin.sym} 440 740 0 1 {name=l23 lab=t7}
C {sg13g2_pr/rhigh.sym} 400 700 0 0 {name=RF7 w=2e-6 l=6.91e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 670 400 660 {}
N 400 660 400 650 {}
N 400 660 440 660 {}
C {devices/lab_pin.sym} 440 660 0 1 {name=l24 lab=t8}
C {sg13g2_pr/rhigh.sym} 400 620 0 0 {name=RF8 w=2e-6 l=6.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 590 400 580 {}
N 400 580 400 570 {}
N 400 580 440 580 {}
C {devices/lab_pin.sym} 440 580 0 1 {name=l25 lab=t9}
C {sg13g2_pr/rhigh.sym} 400 540 0 0 {name=RF9 w=2e-6 l=6.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 510 400 500 {}
N 400 500 400 490 {}
N 400 500 440 500 {}
C {devices/lab_pin.sym} 440 500 0 1 {name=l26 lab=t10}
C {sg13g2_pr/rhigh.sym} 400 460 0 0 {name=RF10 w=2e-6 l=6.74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 430 400 420 {}
N 400 420 400 410 {}
N 400 420 440 420 {}
C {devices/lab_pin.sym} 440 420 0 1 {name=l27 lab=t11}
C {sg13g2_pr/rhigh.sym} 400 380 0 0 {name=RF11 w=2e-6 l=6.69e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 350 400 340 {}
N 400 340 400 330 {}
N 400 340 440 340 {}
C {devices/lab_pin.sym} 440 340 0 1 {name=l28 lab=t12}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RF12 w=2e-6 l=6.63e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 270 400 260 {}
N 400 260 400 250 {}
N 400 260 440 260 {}
C {devices/lab_pin.sym} 440 260 0 1 {name=l29 lab=t13}
C {sg13g2_pr/rhigh.sym} 400 220 0 0 {name=RF13 w=2e-6 l=6.58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 190 400 180 {}
N 400 180 400 170 {}
N 400 180 440 180 {}
C {devices/lab_pin.sym} 440 180 0 1 {name=l30 lab=t14}
C {sg13g2_pr/rhigh.sym} 400 140 0 0 {name=RF14 w=2e-6 l=6.53e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 110 400 100 {}
N 400 100 400 90 {}
N 400 100 440 100 {}
C {devices/lab_pin.sym} 440 100 0 1 {name=l31 lab=t15}
C {sg13g2_pr/rhigh.sym} 400 60 0 0 {name=RX w=2e-6 l=48.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {fine string: one piece per code,
lengths graded so that VOUT
steps 4.85 mV per code;
RY and RX fill to 19 units} 470 1450 0 0 0.2 0.2 {}
N 400 30 400 0 {}
N 400 0 700 0 {}
N 700 0 700 30 {}
C {devices/lab_wire.sym} 550 0 0 0 {name=l32 lab=n17}
C {sg13g2_pr/rhigh.sym} 700 60 0 0 {name=R17 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 90 700 110 {}
C {devices/lab_wire.sym} 700 100 0 0 {name=l33 lab=n16}
C {sg13g2_pr/rhigh.sym} 700 140 0 0 {name=R16 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 170 700 190 {}
C {devices/lab_wire.sym} 700 180 0 0 {name=l34 lab=n15}
C {sg13g2_pr/rhigh.sym} 700 220 0 0 {name=R15 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 250 700 270 {}
C {devices/lab_wire.sym} 700 260 0 0 {name=l35 lab=n14}
C {sg13g2_pr/rhigh.sym} 700 300 0 0 {name=R14 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 330 700 350 {}
C {devices/lab_wire.sym} 700 340 0 0 {name=l36 lab=n13}
C {sg13g2_pr/rhigh.sym} 700 380 0 0 {name=R13 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 410 700 430 {}
C {devices/lab_wire.sym} 700 420 0 0 {name=l37 lab=n12}
C {sg13g2_pr/rhigh.sym} 700 460 0 0 {name=R12 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 490 700 510 {}
C {devices/lab_wire.sym} 700 500 0 0 {name=l38 lab=n11}
C {sg13g2_pr/rhigh.sym} 700 540 0 0 {name=R11 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 570 700 590 {}
C {devices/lab_wire.sym} 700 580 0 0 {name=l39 lab=n10}
C {sg13g2_pr/rhigh.sym} 700 620 0 0 {name=R10 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 650 700 670 {}
C {devices/lab_wire.sym} 700 660 0 0 {name=l40 lab=n9}
C {sg13g2_pr/rhigh.sym} 700 700 0 0 {name=R9 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 730 700 750 {}
C {devices/lab_wire.sym} 700 740 0 0 {name=l41 lab=n8}
C {sg13g2_pr/rhigh.sym} 700 780 0 0 {name=R8 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 810 700 830 {}
C {devices/lab_wire.sym} 700 820 0 0 {name=l42 lab=n7}
C {sg13g2_pr/rhigh.sym} 700 860 0 0 {name=R7 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 890 700 910 {}
C {devices/lab_wire.sym} 700 900 0 0 {name=l43 lab=n6}
C {sg13g2_pr/rhigh.sym} 700 940 0 0 {name=R6 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 970 700 990 {}
C {devices/lab_wire.sym} 700 980 0 0 {name=l44 lab=n5}
C {sg13g2_pr/rhigh.sym} 700 1020 0 0 {name=R5 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1050 700 1070 {}
C {devices/lab_wire.sym} 700 1060 0 0 {name=l45 lab=n4}
C {sg13g2_pr/rhigh.sym} 700 1100 0 0 {name=R4 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1130 700 1150 {}
C {devices/lab_wire.sym} 700 1140 0 0 {name=l46 lab=n3}
C {sg13g2_pr/rhigh.sym} 700 1180 0 0 {name=R3 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1210 700 1230 {}
C {devices/lab_wire.sym} 700 1220 0 0 {name=l47 lab=n2}
C {sg13g2_pr/rhigh.sym} 700 1260 0 0 {name=R2 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1290 700 1310 {}
C {devices/lab_wire.sym} 700 1300 0 0 {name=l48 lab=n1}
C {sg13g2_pr/rhigh.sym} 700 1340 0 0 {name=R1 w=2e-6 l=96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1370 700 1740 {}
N 40 1740 700 1740 {}
T {lower 17 units,
n17 to VSS} 730 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CFF model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 250 -60 250 -30 {}
N 250 30 250 60 {}
C {devices/lab_pin.sym} 250 60 0 1 {name=l49 lab=fb}
T {5 pF on fb past the switches, a zero
near 27 kHz whatever the code} 120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPTAP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 200 1060 200 {}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l50 lab=trim0}
N 1120 200 1140 200 {}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l51 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 1 {name=MNTAP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 200 1240 200 {}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l52 lab=trim0_b}
N 1180 200 1160 200 {}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l53 lab=VSS}
N 1120 170 1180 170 {}
N 1120 230 1180 230 {}
N 1120 170 1120 150 {}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l54 lab=t0}
N 1120 230 1120 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=MPTAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 200 1300 200 {}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l55 lab=trim0_b}
N 1360 200 1380 200 {}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l56 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 1 {name=MNTAP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 200 1480 200 {}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l57 lab=trim0}
N 1420 200 1400 200 {}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l58 lab=VSS}
N 1360 170 1420 170 {}
N 1360 230 1420 230 {}
N 1360 170 1360 150 {}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l59 lab=t1}
N 1360 230 1360 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 200 0 0 {name=MPTAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 200 1540 200 {}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l60 lab=trim0}
N 1600 200 1620 200 {}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l61 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 1 {name=MNTAP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 200 1720 200 {}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l62 lab=trim0_b}
N 1660 200 1640 200 {}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l63 lab=VSS}
N 1600 170 1660 170 {}
N 1600 230 1660 230 {}
N 1600 170 1600 150 {}
C {devices/lab_pin.sym} 1600 150 0 1 {name=l64 lab=t2}
N 1600 230 1600 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPTAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 200 1780 200 {}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l65 lab=trim0_b}
N 1840 200 1860 200 {}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l66 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 1 {name=MNTAP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 200 1960 200 {}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l67 lab=trim0}
N 1900 200 1880 200 {}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l68 lab=VSS}
N 1840 170 1900 170 {}
N 1840 230 1900 230 {}
N 1840 170 1840 150 {}
C {devices/lab_pin.sym} 1840 150 0 1 {name=l69 lab=t3}
N 1840 230 1840 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 200 0 0 {name=MPTAP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2040 200 2020 200 {}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l70 lab=trim0}
N 2080 200 2100 200 {}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l71 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 1 {name=MNTAP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 200 2200 200 {}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l72 lab=trim0_b}
N 2140 200 2120 200 {}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l73 lab=VSS}
N 2080 170 2140 170 {}
N 2080 230 2140 230 {}
N 2080 170 2080 150 {}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l74 lab=t4}
N 2080 230 2080 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MPTAP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2280 200 2260 200 {}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l75 lab=trim0_b}
N 2320 200 2340 200 {}
C {devices/lab_pin.sym} 2340 200 0 1 {name=l76 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 1 {name=MNTAP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 200 2440 200 {}
C {devices/lab_pin.sym} 2440 200 0 1 {name=l77 lab=trim0}
N 2380 200 2360 200 {}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l78 lab=VSS}
N 2320 170 2380 170 {}
N 2320 230 2380 230 {}
N 2320 170 2320 150 {}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l79 lab=t5}
N 2320 230 2320 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 200 0 0 {name=MPTAP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 200 2500 200 {}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l80 lab=trim0}
N 2560 200 2580 200 {}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l81 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 200 0 1 {name=MNTAP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 200 2680 200 {}
C {devices/lab_pin.sym} 2680 200 0 1 {name=l82 lab=trim0_b}
N 2620 200 2600 200 {}
C {devices/lab_pin.sym} 2600 200 0 0 {name=l83 lab=VSS}
N 2560 170 2620 170 {}
N 2560 230 2620 230 {}
N 2560 170 2560 150 {}
C {devices/lab_pin.sym} 2560 150 0 1 {name=l84 lab=t6}
N 2560 230 2560 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 200 0 0 {name=MPTAP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2760 200 2740 200 {}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l85 lab=trim0_b}
N 2800 200 2820 200 {}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l86 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 1 {name=MNTAP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 200 2920 200 {}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l87 lab=trim0}
N 2860 200 2840 200 {}
C {devices/lab_pin.sym} 2840 200 0 0 {name=l88 lab=VSS}
N 2800 170 2860 170 {}
N 2800 230 2860 230 {}
N 2800 170 2800 150 {}
C {devices/lab_pin.sym} 2800 150 0 1 {name=l89 lab=t7}
N 2800 230 2800 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 200 0 0 {name=MPTAP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3000 200 2980 200 {}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l90 lab=trim0}
N 3040 200 3060 200 {}
C {devices/lab_pin.sym} 3060 200 0 1 {name=l91 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 200 0 1 {name=MNTAP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 200 3160 200 {}
C {devices/lab_pin.sym} 3160 200 0 1 {name=l92 lab=trim0_b}
N 3100 200 3080 200 {}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l93 lab=VSS}
N 3040 170 3100 170 {}
N 3040 230 3100 230 {}
N 3040 170 3040 150 {}
C {devices/lab_pin.sym} 3040 150 0 1 {name=l94 lab=t8}
N 3040 230 3040 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 200 0 0 {name=MPTAP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3240 200 3220 200 {}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l95 lab=trim0_b}
N 3280 200 3300 200 {}
C {devices/lab_pin.sym} 3300 200 0 1 {name=l96 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 200 0 1 {name=MNTAP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3380 200 3400 200 {}
C {devices/lab_pin.sym} 3400 200 0 1 {name=l97 lab=trim0}
N 3340 200 3320 200 {}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l98 lab=VSS}
N 3280 170 3340 170 {}
N 3280 230 3340 230 {}
N 3280 170 3280 150 {}
C {devices/lab_pin.sym} 3280 150 0 1 {name=l99 lab=t9}
N 3280 230 3280 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 200 0 0 {name=MPTAP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3480 200 3460 200 {}
C {devices/lab_pin.sym} 3460 200 0 0 {name=l100 lab=trim0}
N 3520 200 3540 200 {}
C {devices/lab_pin.sym} 3540 200 0 1 {name=l101 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 1 {name=MNTAP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 200 3640 200 {}
C {devices/lab_pin.sym} 3640 200 0 1 {name=l102 lab=trim0_b}
N 3580 200 3560 200 {}
C {devices/lab_pin.sym} 3560 200 0 0 {name=l103 lab=VSS}
N 3520 170 3580 170 {}
N 3520 230 3580 230 {}
N 3520 170 3520 150 {}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l104 lab=t10}
N 3520 230 3520 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 200 0 0 {name=MPTAP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 200 3700 200 {}
C {devices/lab_pin.sym} 3700 200 0 0 {name=l105 lab=trim0_b}
N 3760 200 3780 200 {}
C {devices/lab_pin.sym} 3780 200 0 1 {name=l106 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 200 0 1 {name=MNTAP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3860 200 3880 200 {}
C {devices/lab_pin.sym} 3880 200 0 1 {name=l107 lab=trim0}
N 3820 200 3800 200 {}
C {devices/lab_pin.sym} 3800 200 0 0 {name=l108 lab=VSS}
N 3760 170 3820 170 {}
N 3760 230 3820 230 {}
N 3760 170 3760 150 {}
C {devices/lab_pin.sym} 3760 150 0 1 {name=l109 lab=t11}
N 3760 230 3760 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 200 0 0 {name=MPTAP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3960 200 3940 200 {}
C {devices/lab_pin.sym} 3940 200 0 0 {name=l110 lab=trim0}
N 4000 200 4020 200 {}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l111 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 200 0 1 {name=MNTAP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4100 200 4120 200 {}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l112 lab=trim0_b}
N 4060 200 4040 200 {}
C {devices/lab_pin.sym} 4040 200 0 0 {name=l113 lab=VSS}
N 4000 170 4060 170 {}
N 4000 230 4060 230 {}
N 4000 170 4000 150 {}
C {devices/lab_pin.sym} 4000 150 0 1 {name=l114 lab=t12}
N 4000 230 4000 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 200 0 0 {name=MPTAP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4200 200 4180 200 {}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l115 lab=trim0_b}
N 4240 200 4260 200 {}
C {devices/lab_pin.sym} 4260 200 0 1 {name=l116 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 1 {name=MNTAP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 200 4360 200 {}
C {devices/lab_pin.sym} 4360 200 0 1 {name=l117 lab=trim0}
N 4300 200 4280 200 {}
C {devices/lab_pin.sym} 4280 200 0 0 {name=l118 lab=VSS}
N 4240 170 4300 170 {}
N 4240 230 4300 230 {}
N 4240 170 4240 150 {}
C {devices/lab_pin.sym} 4240 150 0 1 {name=l119 lab=t13}
N 4240 230 4240 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 200 0 0 {name=MPTAP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4440 200 4420 200 {}
C {devices/lab_pin.sym} 4420 200 0 0 {name=l120 lab=trim0}
N 4480 200 4500 200 {}
C {devices/lab_pin.sym} 4500 200 0 1 {name=l121 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 200 0 1 {name=MNTAP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4580 200 4600 200 {}
C {devices/lab_pin.sym} 4600 200 0 1 {name=l122 lab=trim0_b}
N 4540 200 4520 200 {}
C {devices/lab_pin.sym} 4520 200 0 0 {name=l123 lab=VSS}
N 4480 170 4540 170 {}
N 4480 230 4540 230 {}
N 4480 170 4480 150 {}
C {devices/lab_pin.sym} 4480 150 0 1 {name=l124 lab=t14}
N 4480 230 4480 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 200 0 0 {name=MPTAP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4680 200 4660 200 {}
C {devices/lab_pin.sym} 4660 200 0 0 {name=l125 lab=trim0_b}
N 4720 200 4740 200 {}
C {devices/lab_pin.sym} 4740 200 0 1 {name=l126 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 1 {name=MNTAP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 200 4840 200 {}
C {devices/lab_pin.sym} 4840 200 0 1 {name=l127 lab=trim0}
N 4780 200 4760 200 {}
C {devices/lab_pin.sym} 4760 200 0 0 {name=l128 lab=VSS}
N 4720 170 4780 170 {}
N 4720 230 4780 230 {}
N 4720 170 4720 150 {}
C {devices/lab_pin.sym} 4720 150 0 1 {name=l129 lab=t15}
N 4720 230 4720 260 {}
N 1120 260 1240 260 {}
N 1240 260 1360 260 {}
C {devices/lab_wire.sym} 1240 260 0 0 {name=l130 lab=a0}
N 1240 260 1240 470 {}
N 1600 260 1720 260 {}
N 1720 260 1840 260 {}
C {devices/lab_wire.sym} 1720 260 0 0 {name=l131 lab=a1}
N 1720 260 1720 470 {}
N 2080 260 2200 260 {}
N 2200 260 2320 260 {}
C {devices/lab_wire.sym} 2200 260 0 0 {name=l132 lab=a2}
N 2200 260 2200 470 {}
N 2560 260 2680 260 {}
N 2680 260 2800 260 {}
C {devices/lab_wire.sym} 2680 260 0 0 {name=l133 lab=a3}
N 2680 260 2680 470 {}
N 3040 260 3160 260 {}
N 3160 260 3280 260 {}
C {devices/lab_wire.sym} 3160 260 0 0 {name=l134 lab=a4}
N 3160 260 3160 470 {}
N 3520 260 3640 260 {}
N 3640 260 3760 260 {}
C {devices/lab_wire.sym} 3640 260 0 0 {name=l135 lab=a5}
N 3640 260 3640 470 {}
N 4000 260 4120 260 {}
N 4120 260 4240 260 {}
C {devices/lab_wire.sym} 4120 260 0 0 {name=l136 lab=a6}
N 4120 260 4120 470 {}
N 4480 260 4600 260 {}
N 4600 260 4720 260 {}
C {devices/lab_wire.sym} 4600 260 0 0 {name=l137 lab=a7}
N 4600 260 4600 470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 500 0 0 {name=MPPAIR0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 500 1180 500 {}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l138 lab=trim1}
N 1240 500 1260 500 {}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l139 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 500 0 1 {name=MNPAIR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 500 1360 500 {}
C {devices/lab_pin.sym} 1360 500 0 1 {name=l140 lab=trim1_b}
N 1300 500 1280 500 {}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l141 lab=VSS}
N 1240 470 1300 470 {}
N 1240 530 1300 530 {}
N 1240 530 1240 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MPPAIR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 500 1660 500 {}
C {devices/lab_pin.sym} 1660 500 0 0 {name=l142 lab=trim1_b}
N 1720 500 1740 500 {}
C {devices/lab_pin.sym} 1740 500 0 1 {name=l143 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 1 {name=MNPAIR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 500 1840 500 {}
C {devices/lab_pin.sym} 1840 500 0 1 {name=l144 lab=trim1}
N 1780 500 1760 500 {}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l145 lab=VSS}
N 1720 470 1780 470 {}
N 1720 530 1780 530 {}
N 1720 530 1720 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 500 0 0 {name=MPPAIR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2160 500 2140 500 {}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l146 lab=trim1}
N 2200 500 2220 500 {}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l147 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 500 0 1 {name=MNPAIR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2300 500 2320 500 {}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l148 lab=trim1_b}
N 2260 500 2240 500 {}
C {devices/lab_pin.sym} 2240 500 0 0 {name=l149 lab=VSS}
N 2200 470 2260 470 {}
N 2200 530 2260 530 {}
N 2200 530 2200 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 500 0 0 {name=MPPAIR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 500 2620 500 {}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l150 lab=trim1_b}
N 2680 500 2700 500 {}
C {devices/lab_pin.sym} 2700 500 0 1 {name=l151 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 500 0 1 {name=MNPAIR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 500 2800 500 {}
C {devices/lab_pin.sym} 2800 500 0 1 {name=l152 lab=trim1}
N 2740 500 2720 500 {}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l153 lab=VSS}
N 2680 470 2740 470 {}
N 2680 530 2740 530 {}
N 2680 530 2680 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 500 0 0 {name=MPPAIR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 500 3100 500 {}
C {devices/lab_pin.sym} 3100 500 0 0 {name=l154 lab=trim1}
N 3160 500 3180 500 {}
C {devices/lab_pin.sym} 3180 500 0 1 {name=l155 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 500 0 1 {name=MNPAIR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3260 500 3280 500 {}
C {devices/lab_pin.sym} 3280 500 0 1 {name=l156 lab=trim1_b}
N 3220 500 3200 500 {}
C {devices/lab_pin.sym} 3200 500 0 0 {name=l157 lab=VSS}
N 3160 470 3220 470 {}
N 3160 530 3220 530 {}
N 3160 530 3160 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 500 0 0 {name=MPPAIR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3600 500 3580 500 {}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l158 lab=trim1_b}
N 3640 500 3660 500 {}
C {devices/lab_pin.sym} 3660 500 0 1 {name=l159 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 500 0 1 {name=MNPAIR5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3740 500 3760 500 {}
C {devices/lab_pin.sym} 3760 500 0 1 {name=l160 lab=trim1}
N 3700 500 3680 500 {}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l161 lab=VSS}
N 3640 470 3700 470 {}
N 3640 530 3700 530 {}
N 3640 530 3640 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 500 0 0 {name=MPPAIR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4080 500 4060 500 {}
C {devices/lab_pin.sym} 4060 500 0 0 {name=l162 lab=trim1}
N 4120 500 4140 500 {}
C {devices/lab_pin.sym} 4140 500 0 1 {name=l163 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 500 0 1 {name=MNPAIR6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4220 500 4240 500 {}
C {devices/lab_pin.sym} 4240 500 0 1 {name=l164 lab=trim1_b}
N 4180 500 4160 500 {}
C {devices/lab_pin.sym} 4160 500 0 0 {name=l165 lab=VSS}
N 4120 470 4180 470 {}
N 4120 530 4180 530 {}
N 4120 530 4120 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 500 0 0 {name=MPPAIR7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4560 500 4540 500 {}
C {devices/lab_pin.sym} 4540 500 0 0 {name=l166 lab=trim1_b}
N 4600 500 4620 500 {}
C {devices/lab_pin.sym} 4620 500 0 1 {name=l167 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 500 0 1 {name=MNPAIR7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4700 500 4720 500 {}
C {devices/lab_pin.sym} 4720 500 0 1 {name=l168 lab=trim1}
N 4660 500 4640 500 {}
C {devices/lab_pin.sym} 4640 500 0 0 {name=l169 lab=VSS}
N 4600 470 4660 470 {}
N 4600 530 4660 530 {}
N 4600 530 4600 560 {}
N 1240 560 1480 560 {}
N 1480 560 1720 560 {}
C {devices/lab_wire.sym} 1480 560 0 0 {name=l170 lab=b0}
N 1480 560 1480 770 {}
N 2200 560 2440 560 {}
N 2440 560 2680 560 {}
C {devices/lab_wire.sym} 2440 560 0 0 {name=l171 lab=b1}
N 2440 560 2440 770 {}
N 3160 560 3400 560 {}
N 3400 560 3640 560 {}
C {devices/lab_wire.sym} 3400 560 0 0 {name=l172 lab=b2}
N 3400 560 3400 770 {}
N 4120 560 4360 560 {}
N 4360 560 4600 560 {}
C {devices/lab_wire.sym} 4360 560 0 0 {name=l173 lab=b3}
N 4360 560 4360 770 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=MPQUAD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 800 1420 800 {}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l174 lab=trim2}
N 1480 800 1500 800 {}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l175 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 1 {name=MNQUAD0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 800 1600 800 {}
C {devices/lab_pin.sym} 1600 800 0 1 {name=l176 lab=trim2_b}
N 1540 800 1520 800 {}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l177 lab=VSS}
N 1480 770 1540 770 {}
N 1480 830 1540 830 {}
N 1480 830 1480 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 800 0 0 {name=MPQUAD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2400 800 2380 800 {}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l178 lab=trim2_b}
N 2440 800 2460 800 {}
C {devices/lab_pin.sym} 2460 800 0 1 {name=l179 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 1 {name=MNQUAD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 800 2560 800 {}
C {devices/lab_pin.sym} 2560 800 0 1 {name=l180 lab=trim2}
N 2500 800 2480 800 {}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l181 lab=VSS}
N 2440 770 2500 770 {}
N 2440 830 2500 830 {}
N 2440 830 2440 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 800 0 0 {name=MPQUAD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3360 800 3340 800 {}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l182 lab=trim2}
N 3400 800 3420 800 {}
C {devices/lab_pin.sym} 3420 800 0 1 {name=l183 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 800 0 1 {name=MNQUAD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3500 800 3520 800 {}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l184 lab=trim2_b}
N 3460 800 3440 800 {}
C {devices/lab_pin.sym} 3440 800 0 0 {name=l185 lab=VSS}
N 3400 770 3460 770 {}
N 3400 830 3460 830 {}
N 3400 830 3400 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 800 0 0 {name=MPQUAD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 800 4300 800 {}
C {devices/lab_pin.sym} 4300 800 0 0 {name=l186 lab=trim2_b}
N 4360 800 4380 800 {}
C {devices/lab_pin.sym} 4380 800 0 1 {name=l187 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 800 0 1 {name=MNQUAD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4460 800 4480 800 {}
C {devices/lab_pin.sym} 4480 800 0 1 {name=l188 lab=trim2}
N 4420 800 4400 800 {}
C {devices/lab_pin.sym} 4400 800 0 0 {name=l189 lab=VSS}
N 4360 770 4420 770 {}
N 4360 830 4420 830 {}
N 4360 830 4360 860 {}
N 1480 860 1960 860 {}
N 1960 860 2440 860 {}
C {devices/lab_wire.sym} 1960 860 0 0 {name=l190 lab=c0}
N 1960 860 1960 1070 {}
N 3400 860 3880 860 {}
N 3880 860 4360 860 {}
C {devices/lab_wire.sym} 3880 860 0 0 {name=l191 lab=c1}
N 3880 860 3880 1070 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1100 0 0 {name=MPHALF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 1100 1900 1100 {}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l192 lab=trim3}
N 1960 1100 1980 1100 {}
C {devices/lab_pin.sym} 1980 1100 0 1 {name=l193 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1100 0 1 {name=MNHALF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 1100 2080 1100 {}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l194 lab=trim3_b}
N 2020 1100 2000 1100 {}
C {devices/lab_pin.sym} 2000 1100 0 0 {name=l195 lab=VSS}
N 1960 1070 2020 1070 {}
N 1960 1130 2020 1130 {}
N 1960 1130 1960 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 1100 0 0 {name=MPHALF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3840 1100 3820 1100 {}
C {devices/lab_pin.sym} 3820 1100 0 0 {name=l196 lab=trim3_b}
N 3880 1100 3900 1100 {}
C {devices/lab_pin.sym} 3900 1100 0 1 {name=l197 lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1100 0 1 {name=MNHALF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3980 1100 4000 1100 {}
C {devices/lab_pin.sym} 4000 1100 0 1 {name=l198 lab=trim3}
N 3940 1100 3920 1100 {}
C {devices/lab_pin.sym} 3920 1100 0 0 {name=l199 lab=VSS}
N 3880 1070 3940 1070 {}
N 3880 1130 3940 1130 {}
N 3880 1130 3880 1160 {}
N 1960 1160 2920 1160 {}
N 2920 1160 3880 1160 {}
N 2920 1160 2920 1220 {}
T {transmission gates that carry no DC current. PMOS 1 um by
0.13 um: 21 kohm at ss, -20 C with the tap at 0.6 V, where
the NMOS is off; the four in series add 14% to the string's
600 kohm behind CFF, under 0.3 degrees of margin. Small,
because their gate leakage flows into the taps (8 pA each at
ff, 85 C). NMOS 0.3 um conducts while VOUT ramps and the
taps are low.} 1100 -60 0 0 0.2 0.2 {}
T {trim bit low takes the left branch, high the
right; with VDDC lost every gate is low, every
PMOS is on and fb still reaches the string} 3300 1180 0 0 0.2 0.2 {}
T {PMOS n-wells on t0, the highest tap,
so no switch has body effect} 3300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1430 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1530 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1400 1180 1380 {}
C {devices/lab_pin.sym} 1180 1380 0 1 {name=l200 lab=VDDC}
N 1180 1460 1180 1480 {}
N 1180 1480 1180 1500 {}
N 1180 1480 1220 1480 {}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l201 lab=trim0_b}
N 1140 1430 1140 1480 {}
N 1140 1480 1140 1530 {}
N 1140 1480 1080 1480 {}
N 1180 1560 1180 1580 {}
C {devices/lab_pin.sym} 1180 1580 0 1 {name=l202 lab=VSS}
N 1180 1430 1200 1430 {}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l203 lab=VDDC}
N 1180 1530 1200 1530 {}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1430 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1530 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1400 1420 1380 {}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l205 lab=VDDC}
N 1420 1460 1420 1480 {}
N 1420 1480 1420 1500 {}
N 1420 1480 1460 1480 {}
C {devices/lab_pin.sym} 1460 1480 0 1 {name=l206 lab=trim1_b}
N 1380 1430 1380 1480 {}
N 1380 1480 1380 1530 {}
N 1380 1480 1320 1480 {}
N 1420 1560 1420 1580 {}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l207 lab=VSS}
N 1420 1430 1440 1430 {}
C {devices/lab_pin.sym} 1440 1430 0 1 {name=l208 lab=VDDC}
N 1420 1530 1440 1530 {}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1430 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1530 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 1400 1660 1380 {}
C {devices/lab_pin.sym} 1660 1380 0 1 {name=l210 lab=VDDC}
N 1660 1460 1660 1480 {}
N 1660 1480 1660 1500 {}
N 1660 1480 1700 1480 {}
C {devices/lab_pin.sym} 1700 1480 0 1 {name=l211 lab=trim2_b}
N 1620 1430 1620 1480 {}
N 1620 1480 1620 1530 {}
N 1620 1480 1560 1480 {}
N 1660 1560 1660 1580 {}
C {devices/lab_pin.sym} 1660 1580 0 1 {name=l212 lab=VSS}
N 1660 1430 1680 1430 {}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l213 lab=VDDC}
N 1660 1530 1680 1530 {}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1430 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1530 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 1400 1900 1380 {}
N 1900 1380 1040 1380 {}
N 1900 1460 1900 1480 {}
N 1900 1480 1900 1500 {}
N 1900 1480 1940 1480 {}
C {devices/lab_pin.sym} 1940 1480 0 1 {name=l215 lab=trim3_b}
N 1860 1430 1860 1480 {}
N 1860 1480 1860 1530 {}
N 1860 1480 1800 1480 {}
N 1900 1560 1900 1580 {}
C {devices/lab_pin.sym} 1900 1580 0 1 {name=l216 lab=VSS}
N 1900 1430 1920 1430 {}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l217 lab=VDDC}
N 1900 1530 1920 1530 {}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l218 lab=VSS}
T {complements on VDDC. PMOS 1 um, so a trim edge
coupled onto the complement line is pulled back
to VDDC before the switch gates see 1.5 V} 1100 1620 0 0 0.2 0.2 {}
