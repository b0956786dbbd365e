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
C {devices/opin.sym} 2320 1220 1 0 {name=p7 lab=fb}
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
C {devices/lab_pin.sym} 250 60 0 1 {name=l49 lab=t8}
T {5 pF on the code 1000
tap, a zero near 27 kHz} 120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MTAP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 200 1060 200 {}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l50 lab=trim0}
N 1120 200 1140 200 {}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l51 lab=t0}
N 1120 170 1120 150 {}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l52 lab=t0}
N 1120 230 1120 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MTAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1240 200 1220 200 {}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l53 lab=trim0_b}
N 1280 200 1300 200 {}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l54 lab=t0}
N 1280 170 1280 150 {}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l55 lab=t1}
N 1280 230 1280 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 200 0 0 {name=MTAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1400 200 1380 200 {}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l56 lab=trim0}
N 1440 200 1460 200 {}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l57 lab=t0}
N 1440 170 1440 150 {}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l58 lab=t2}
N 1440 230 1440 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 200 0 0 {name=MTAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 200 1540 200 {}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l59 lab=trim0_b}
N 1600 200 1620 200 {}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l60 lab=t0}
N 1600 170 1600 150 {}
C {devices/lab_pin.sym} 1600 150 0 1 {name=l61 lab=t3}
N 1600 230 1600 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 200 0 0 {name=MTAP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 200 1700 200 {}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l62 lab=trim0}
N 1760 200 1780 200 {}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l63 lab=t0}
N 1760 170 1760 150 {}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l64 lab=t4}
N 1760 230 1760 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MTAP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 200 1860 200 {}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l65 lab=trim0_b}
N 1920 200 1940 200 {}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l66 lab=t0}
N 1920 170 1920 150 {}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l67 lab=t5}
N 1920 230 1920 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 200 0 0 {name=MTAP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2040 200 2020 200 {}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l68 lab=trim0}
N 2080 200 2100 200 {}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l69 lab=t0}
N 2080 170 2080 150 {}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l70 lab=t6}
N 2080 230 2080 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 200 0 0 {name=MTAP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2200 200 2180 200 {}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l71 lab=trim0_b}
N 2240 200 2260 200 {}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l72 lab=t0}
N 2240 170 2240 150 {}
C {devices/lab_pin.sym} 2240 150 0 1 {name=l73 lab=t7}
N 2240 230 2240 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 200 0 0 {name=MTAP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2360 200 2340 200 {}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l74 lab=trim0}
N 2400 200 2420 200 {}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l75 lab=t0}
N 2400 170 2400 150 {}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l76 lab=t8}
N 2400 230 2400 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 200 0 0 {name=MTAP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 200 2500 200 {}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l77 lab=trim0_b}
N 2560 200 2580 200 {}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l78 lab=t0}
N 2560 170 2560 150 {}
C {devices/lab_pin.sym} 2560 150 0 1 {name=l79 lab=t9}
N 2560 230 2560 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MTAP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2680 200 2660 200 {}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l80 lab=trim0}
N 2720 200 2740 200 {}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l81 lab=t0}
N 2720 170 2720 150 {}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l82 lab=t10}
N 2720 230 2720 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 200 0 0 {name=MTAP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2840 200 2820 200 {}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l83 lab=trim0_b}
N 2880 200 2900 200 {}
C {devices/lab_pin.sym} 2900 200 0 1 {name=l84 lab=t0}
N 2880 170 2880 150 {}
C {devices/lab_pin.sym} 2880 150 0 1 {name=l85 lab=t11}
N 2880 230 2880 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 200 0 0 {name=MTAP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3000 200 2980 200 {}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l86 lab=trim0}
N 3040 200 3060 200 {}
C {devices/lab_pin.sym} 3060 200 0 1 {name=l87 lab=t0}
N 3040 170 3040 150 {}
C {devices/lab_pin.sym} 3040 150 0 1 {name=l88 lab=t12}
N 3040 230 3040 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 200 0 0 {name=MTAP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3160 200 3140 200 {}
C {devices/lab_pin.sym} 3140 200 0 0 {name=l89 lab=trim0_b}
N 3200 200 3220 200 {}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l90 lab=t0}
N 3200 170 3200 150 {}
C {devices/lab_pin.sym} 3200 150 0 1 {name=l91 lab=t13}
N 3200 230 3200 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 200 0 0 {name=MTAP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3320 200 3300 200 {}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l92 lab=trim0}
N 3360 200 3380 200 {}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l93 lab=t0}
N 3360 170 3360 150 {}
C {devices/lab_pin.sym} 3360 150 0 1 {name=l94 lab=t14}
N 3360 230 3360 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 200 0 0 {name=MTAP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3480 200 3460 200 {}
C {devices/lab_pin.sym} 3460 200 0 0 {name=l95 lab=trim0_b}
N 3520 200 3540 200 {}
C {devices/lab_pin.sym} 3540 200 0 1 {name=l96 lab=t0}
N 3520 170 3520 150 {}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l97 lab=t15}
N 3520 230 3520 260 {}
N 1120 260 1200 260 {}
N 1200 260 1280 260 {}
C {devices/lab_wire.sym} 1200 260 0 0 {name=l98 lab=a0}
N 1200 260 1200 470 {}
N 1440 260 1520 260 {}
N 1520 260 1600 260 {}
C {devices/lab_wire.sym} 1520 260 0 0 {name=l99 lab=a1}
N 1520 260 1520 470 {}
N 1760 260 1840 260 {}
N 1840 260 1920 260 {}
C {devices/lab_wire.sym} 1840 260 0 0 {name=l100 lab=a2}
N 1840 260 1840 470 {}
N 2080 260 2160 260 {}
N 2160 260 2240 260 {}
C {devices/lab_wire.sym} 2160 260 0 0 {name=l101 lab=a3}
N 2160 260 2160 470 {}
N 2400 260 2480 260 {}
N 2480 260 2560 260 {}
C {devices/lab_wire.sym} 2480 260 0 0 {name=l102 lab=a4}
N 2480 260 2480 470 {}
N 2720 260 2800 260 {}
N 2800 260 2880 260 {}
C {devices/lab_wire.sym} 2800 260 0 0 {name=l103 lab=a5}
N 2800 260 2800 470 {}
N 3040 260 3120 260 {}
N 3120 260 3200 260 {}
C {devices/lab_wire.sym} 3120 260 0 0 {name=l104 lab=a6}
N 3120 260 3120 470 {}
N 3360 260 3440 260 {}
N 3440 260 3520 260 {}
C {devices/lab_wire.sym} 3440 260 0 0 {name=l105 lab=a7}
N 3440 260 3440 470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 500 0 0 {name=MPAIR0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 500 1140 500 {}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l106 lab=trim1}
N 1200 500 1220 500 {}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l107 lab=t0}
N 1200 530 1200 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPAIR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 500 1460 500 {}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l108 lab=trim1_b}
N 1520 500 1540 500 {}
C {devices/lab_pin.sym} 1540 500 0 1 {name=l109 lab=t0}
N 1520 530 1520 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 500 0 0 {name=MPAIR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 500 1780 500 {}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l110 lab=trim1}
N 1840 500 1860 500 {}
C {devices/lab_pin.sym} 1860 500 0 1 {name=l111 lab=t0}
N 1840 530 1840 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 500 0 0 {name=MPAIR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 500 2100 500 {}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l112 lab=trim1_b}
N 2160 500 2180 500 {}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l113 lab=t0}
N 2160 530 2160 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 500 0 0 {name=MPAIR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2440 500 2420 500 {}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l114 lab=trim1}
N 2480 500 2500 500 {}
C {devices/lab_pin.sym} 2500 500 0 1 {name=l115 lab=t0}
N 2480 530 2480 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 500 0 0 {name=MPAIR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2760 500 2740 500 {}
C {devices/lab_pin.sym} 2740 500 0 0 {name=l116 lab=trim1_b}
N 2800 500 2820 500 {}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l117 lab=t0}
N 2800 530 2800 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 500 0 0 {name=MPAIR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3080 500 3060 500 {}
C {devices/lab_pin.sym} 3060 500 0 0 {name=l118 lab=trim1}
N 3120 500 3140 500 {}
C {devices/lab_pin.sym} 3140 500 0 1 {name=l119 lab=t0}
N 3120 530 3120 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 500 0 0 {name=MPAIR7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3400 500 3380 500 {}
C {devices/lab_pin.sym} 3380 500 0 0 {name=l120 lab=trim1_b}
N 3440 500 3460 500 {}
C {devices/lab_pin.sym} 3460 500 0 1 {name=l121 lab=t0}
N 3440 530 3440 560 {}
N 1200 560 1360 560 {}
N 1360 560 1520 560 {}
C {devices/lab_wire.sym} 1360 560 0 0 {name=l122 lab=b0}
N 1360 560 1360 770 {}
N 1840 560 2000 560 {}
N 2000 560 2160 560 {}
C {devices/lab_wire.sym} 2000 560 0 0 {name=l123 lab=b1}
N 2000 560 2000 770 {}
N 2480 560 2640 560 {}
N 2640 560 2800 560 {}
C {devices/lab_wire.sym} 2640 560 0 0 {name=l124 lab=b2}
N 2640 560 2640 770 {}
N 3120 560 3280 560 {}
N 3280 560 3440 560 {}
C {devices/lab_wire.sym} 3280 560 0 0 {name=l125 lab=b3}
N 3280 560 3280 770 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=MQUAD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 800 1300 800 {}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l126 lab=trim2}
N 1360 800 1380 800 {}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l127 lab=t0}
N 1360 830 1360 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 800 0 0 {name=MQUAD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1960 800 1940 800 {}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l128 lab=trim2_b}
N 2000 800 2020 800 {}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l129 lab=t0}
N 2000 830 2000 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 800 0 0 {name=MQUAD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2600 800 2580 800 {}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l130 lab=trim2}
N 2640 800 2660 800 {}
C {devices/lab_pin.sym} 2660 800 0 1 {name=l131 lab=t0}
N 2640 830 2640 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 800 0 0 {name=MQUAD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3240 800 3220 800 {}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l132 lab=trim2_b}
N 3280 800 3300 800 {}
C {devices/lab_pin.sym} 3300 800 0 1 {name=l133 lab=t0}
N 3280 830 3280 860 {}
N 1360 860 1680 860 {}
N 1680 860 2000 860 {}
C {devices/lab_wire.sym} 1680 860 0 0 {name=l134 lab=c0}
N 1680 860 1680 1070 {}
N 2640 860 2960 860 {}
N 2960 860 3280 860 {}
C {devices/lab_wire.sym} 2960 860 0 0 {name=l135 lab=c1}
N 2960 860 2960 1070 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1100 0 0 {name=MHALF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1640 1100 1620 1100 {}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l136 lab=trim3}
N 1680 1100 1700 1100 {}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l137 lab=t0}
N 1680 1130 1680 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1100 0 0 {name=MHALF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 1100 2900 1100 {}
C {devices/lab_pin.sym} 2900 1100 0 0 {name=l138 lab=trim3_b}
N 2960 1100 2980 1100 {}
C {devices/lab_pin.sym} 2980 1100 0 1 {name=l139 lab=t0}
N 2960 1130 2960 1160 {}
N 1680 1160 2320 1160 {}
N 2320 1160 2960 1160 {}
N 2320 1160 2320 1220 {}
T {LV PMOS switches, 1 um by 0.13 um: they carry
no current, 21 kohm each at ss, -20 C with the tap
at 0.6 V; small, because their gate leakage
flows into the taps (8 pA at ff, 85 C)} 1100 -20 0 0 0.2 0.2 {}
T {selected by gate low: trim bit low takes the
left branch, high the right; codes 1xxx are the
right half, so with VDDC lost every gate is
low and fb still reaches the string} 2500 1180 0 0 0.2 0.2 {}
T {n-wells on t0, the highest tap,
so no switch has body effect} 2500 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1430 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1530 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1400 1180 1380 {}
C {devices/lab_pin.sym} 1180 1380 0 1 {name=l140 lab=VDDC}
N 1180 1460 1180 1480 {}
N 1180 1480 1180 1500 {}
N 1180 1480 1220 1480 {}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l141 lab=trim0_b}
N 1140 1430 1140 1480 {}
N 1140 1480 1140 1530 {}
N 1140 1480 1080 1480 {}
N 1180 1560 1180 1580 {}
C {devices/lab_pin.sym} 1180 1580 0 1 {name=l142 lab=VSS}
N 1180 1430 1200 1430 {}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l143 lab=VDDC}
N 1180 1530 1200 1530 {}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1430 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1530 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1400 1420 1380 {}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l145 lab=VDDC}
N 1420 1460 1420 1480 {}
N 1420 1480 1420 1500 {}
N 1420 1480 1460 1480 {}
C {devices/lab_pin.sym} 1460 1480 0 1 {name=l146 lab=trim1_b}
N 1380 1430 1380 1480 {}
N 1380 1480 1380 1530 {}
N 1380 1480 1320 1480 {}
N 1420 1560 1420 1580 {}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l147 lab=VSS}
N 1420 1430 1440 1430 {}
C {devices/lab_pin.sym} 1440 1430 0 1 {name=l148 lab=VDDC}
N 1420 1530 1440 1530 {}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1430 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1530 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 1400 1660 1380 {}
C {devices/lab_pin.sym} 1660 1380 0 1 {name=l150 lab=VDDC}
N 1660 1460 1660 1480 {}
N 1660 1480 1660 1500 {}
N 1660 1480 1700 1480 {}
C {devices/lab_pin.sym} 1700 1480 0 1 {name=l151 lab=trim2_b}
N 1620 1430 1620 1480 {}
N 1620 1480 1620 1530 {}
N 1620 1480 1560 1480 {}
N 1660 1560 1660 1580 {}
C {devices/lab_pin.sym} 1660 1580 0 1 {name=l152 lab=VSS}
N 1660 1430 1680 1430 {}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l153 lab=VDDC}
N 1660 1530 1680 1530 {}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1430 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1530 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 1400 1900 1380 {}
N 1900 1380 1040 1380 {}
N 1900 1460 1900 1480 {}
N 1900 1480 1900 1500 {}
N 1900 1480 1940 1480 {}
C {devices/lab_pin.sym} 1940 1480 0 1 {name=l155 lab=trim3_b}
N 1860 1430 1860 1480 {}
N 1860 1480 1860 1530 {}
N 1860 1480 1800 1480 {}
N 1900 1560 1900 1580 {}
C {devices/lab_pin.sym} 1900 1580 0 1 {name=l156 lab=VSS}
N 1900 1430 1920 1430 {}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l157 lab=VDDC}
N 1900 1530 1920 1530 {}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l158 lab=VSS}
T {complements on VDDC; minimum
devices, gate loads only} 1100 1620 0 0 0.2 0.2 {}
