v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=VIN}
C {devices/iopin.sym} 40 680 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 40 100 0 0 {name=p2 lab=en_p}
C {devices/ipin.sym} 1940 580 0 0 {name=p3 lab=en_n}
C {devices/ipin.sym} 1680 340 0 1 {name=p4 lab=vref}
C {devices/ipin.sym} 1320 340 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} 440 580 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} 440 380 0 0 {name=p7 lab=boost}
C {devices/opin.sym} 2340 400 0 0 {name=p8 lab=ea_out}
T {Error amplifier} 40 -220 0 0 0.5 0.5 {}
N 40 100 300 100 {}
N 340 70 340 0 {}
N 340 100 360 100 {}
N 360 100 360 50 {}
N 360 50 340 50 {}
N 540 70 540 0 {}
N 540 100 560 100 {}
N 560 100 560 50 {}
N 560 50 540 50 {}
N 500 100 480 100 {}
N 480 100 480 150 {}
N 480 150 540 150 {}
N 540 130 540 150 {}
N 540 150 540 200 {}
N 540 200 540 300 {}
N 540 300 540 550 {}
N 340 130 340 300 {}
N 340 300 440 300 {}
N 440 300 540 300 {}
N 440 300 440 380 {}
N 440 580 500 580 {}
N 540 610 540 680 {}
N 540 580 560 580 {}
N 560 580 560 630 {}
N 560 630 540 630 {}
N 740 70 740 0 {}
N 740 100 760 100 {}
N 760 100 760 50 {}
N 760 50 740 50 {}
N 540 200 680 200 {}
N 680 200 680 100 {}
N 680 100 700 100 {}
N 740 130 740 300 {}
N 740 300 740 410 {}
N 740 410 740 430 {}
N 700 460 680 460 {}
N 680 460 680 410 {}
N 680 410 740 410 {}
N 740 300 800 300 {}
N 740 490 740 510 {}
N 740 510 740 530 {}
N 740 530 740 550 {}
N 700 580 680 580 {}
N 680 580 680 530 {}
N 680 530 740 530 {}
N 740 610 740 680 {}
N 740 580 760 580 {}
N 760 580 760 630 {}
N 760 630 740 630 {}
N 740 460 760 460 {}
N 760 460 760 580 {}
N 740 580 760 580 {}
N 760 580 760 630 {}
N 760 630 740 630 {}
N 940 70 940 0 {}
N 940 100 960 100 {}
N 960 100 960 50 {}
N 960 50 940 50 {}
N 900 100 880 100 {}
N 880 100 880 150 {}
N 880 150 940 150 {}
N 940 130 940 150 {}
N 940 150 940 300 {}
N 940 300 940 550 {}
N 940 300 1000 300 {}
N 740 510 860 510 {}
N 860 510 860 580 {}
N 860 580 900 580 {}
N 940 610 940 680 {}
N 940 580 960 580 {}
N 960 580 960 630 {}
N 960 630 940 630 {}
N 1500 70 1500 0 {}
N 1500 100 1520 100 {}
N 1520 100 1520 50 {}
N 1520 50 1500 50 {}
N 1500 130 1500 280 {}
N 1420 280 1500 280 {}
N 1500 280 1580 280 {}
N 1420 280 1420 310 {}
N 1580 280 1580 310 {}
N 1420 340 1440 340 {}
N 1440 340 1440 290 {}
N 1440 290 1420 290 {}
N 1580 340 1560 340 {}
N 1560 340 1560 290 {}
N 1560 290 1580 290 {}
N 1320 340 1380 340 {}
N 1680 340 1620 340 {}
N 1420 370 1420 530 {}
N 1420 530 1420 550 {}
N 1580 370 1580 530 {}
N 1580 530 1580 550 {}
N 1240 580 1360 580 {}
N 1360 580 1380 580 {}
N 1360 580 1360 530 {}
N 1360 530 1420 530 {}
N 1760 580 1640 580 {}
N 1640 580 1620 580 {}
N 1640 580 1640 530 {}
N 1640 530 1580 530 {}
N 1420 610 1420 680 {}
N 1580 610 1580 680 {}
N 1200 610 1200 680 {}
N 1800 610 1800 680 {}
N 1420 580 1440 580 {}
N 1440 580 1440 630 {}
N 1440 630 1420 630 {}
N 1580 580 1560 580 {}
N 1560 580 1560 630 {}
N 1560 630 1580 630 {}
N 1200 580 1180 580 {}
N 1180 580 1180 630 {}
N 1180 630 1200 630 {}
N 1800 580 1820 580 {}
N 1820 580 1820 630 {}
N 1820 630 1800 630 {}
N 1200 70 1200 0 {}
N 1800 70 1800 0 {}
N 1180 0 1180 100 {}
N 1180 100 1180 220 {}
N 1200 100 1180 100 {}
N 1200 220 1180 220 {}
N 1820 0 1820 100 {}
N 1820 100 1820 220 {}
N 1800 100 1820 100 {}
N 1800 220 1820 220 {}
N 1200 130 1200 190 {}
N 1800 130 1800 190 {}
N 1200 250 1200 280 {}
N 1200 280 1200 430 {}
N 1200 490 1200 550 {}
N 1200 460 1180 460 {}
N 1180 460 1180 500 {}
N 1180 500 1160 500 {}
N 1160 500 1160 630 {}
N 1160 630 1180 630 {}
N 1200 280 1320 280 {}
N 1320 280 1320 100 {}
N 1320 100 1320 30 {}
N 1320 30 1680 30 {}
N 1680 30 1680 100 {}
N 1680 100 1760 100 {}
N 1240 100 1320 100 {}
N 1800 250 1800 400 {}
N 1800 400 1800 550 {}
N 1800 400 1980 400 {}
N 1980 400 2200 400 {}
N 2200 400 2340 400 {}
N 1980 400 1980 550 {}
N 2200 400 2200 550 {}
N 1980 610 1980 680 {}
N 1980 580 2000 580 {}
N 2000 580 2000 630 {}
N 2000 630 1980 630 {}
N 2200 610 2200 680 {}
N 2200 580 2220 580 {}
N 2220 580 2220 520 {}
N 40 0 2340 0 {}
N 40 680 2340 680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 100 0 0 {name=MPE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=MN0 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=MPK l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 460 0 0 {name=MK2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 580 0 0 {name=MK1 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 100 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 580 0 0 {name=M10 l=1.2u w=4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 100 0 0 {name=MPT l=2u w=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 340 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 340 0 1 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 580 0 0 {name=M4 l=1.2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 580 0 1 {name=M3 l=1.2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 580 0 1 {name=M5 l=1.2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 580 0 0 {name=M6 l=1.2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 1 {name=M7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 220 0 1 {name=M7C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 100 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 220 0 0 {name=M8C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 460 0 1 {name=M5C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 580 0 0 {name=MNE l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 580 2 1 {name=MCL l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 300 0 1 {name=l3 lab=ncas}
C {devices/lab_wire.sym} 740 500 0 0 {name=l4 lab=nk}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l5 lab=vcp}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l6 lab=boost}
C {devices/lab_wire.sym} 1500 200 0 0 {name=l7 lab=tail}
C {devices/lab_wire.sym} 1420 450 0 0 {name=l8 lab=d2}
C {devices/lab_wire.sym} 1580 450 0 0 {name=l9 lab=d1}
C {devices/lab_wire.sym} 1200 160 0 0 {name=l10 lab=p7}
C {devices/lab_wire.sym} 1800 160 0 0 {name=l11 lab=p8}
C {devices/lab_wire.sym} 1200 520 0 0 {name=l12 lab=p5}
C {devices/lab_wire.sym} 1260 280 0 0 {name=l13 lab=pm}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 1760 220 0 0 {name=l15 lab=vcp}
C {devices/lab_pin.sym} 1240 460 0 1 {name=l16 lab=ncas}
C {devices/lab_pin.sym} 2160 580 0 0 {name=l18 lab=ncas}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l19 lab=VIN}
T {en_p swings from VIN to at
most 3.3 V below it, and en_n
is VDDC-level, so no enable
gate holds the full VIN} 40 320 0 0 0.2 0.2 {}
T {ties the bias to VIN
when disabled, 2 um to
hold it with 1 V of gate
drive at 1.8 V, -20 C,
while ibias starts} 350 145 0 0 0.2 0.2 {}
T {enable} 40 -110 0 0 0.3 0.3 {}
T {bias diode, also takes
the boost current} 550 145 0 0 0.2 0.2 {}
T {long, about 85 nA
of base bias} 550 625 0 0 0.2 0.2 {}
T {one bias current
into the stack} 750 145 0 0 0.2 0.2 {}
T {copy of M5C} 770 380 0 0 0.2 0.2 {}
T {copy of M4, so ncas
is two gate voltages up} 770 630 0 0 0.2 0.2 {}
T {weak diode, about
0.15 V across
the mirror} 950 145 0 0 0.2 0.2 {}
T {three units, so the PMOS
cascodes pass the whole
six-unit tail} 950 625 0 0 0.2 0.2 {}
T {bias} 520 -110 0 0 0.3 0.3 {}
T {tail, six times the
bias current, the
boost a small share} 1530 145 0 0 0.2 0.2 {}
T {M1, M2: four
units in a common
centroid, 40 um2,
matched} 1430 390 0 0 0.2 0.2 {}
T {M3, M4: twelve 10 um fingers, 144 um2 against offset,
M4 the fb side diode, as M3} 1260 700 0 0 0.2 0.2 {}
T {copies the fb side
to the PMOS mirror} 1100 700 0 1 0.2 0.2 {}
T {length sets the gain
near 45 dB} 1810 630 0 0 0.2 0.2 {}
T {16 um2, 1.6 mV of
pair offset sigma} 1140 40 0 1 0.2 0.2 {}
T {cascode, keeps
VIN off ea_out} 1140 200 0 1 0.2 0.2 {}
T {holds the VDS of M5
at that of M4} 1140 440 0 1 0.2 0.2 {}
T {PMOS mirror
output, as M7} 1930 60 0 0 0.2 0.2 {}
T {cascode, keeps
VIN off ea_out} 1930 200 0 0 0.2 0.2 {}
T {holds ea_out low
when disabled, 1 um
for its VDDC-level gate} 2000 430 0 0 0.2 0.2 {}
T {clamps ea_out a PMOS
threshold above ncas,
so MD and MB never
see VIN} 2240 600 0 0 0.2 0.2 {}
T {input pair, loads and mirrors} 1200 -110 0 0 0.3 0.3 {}
