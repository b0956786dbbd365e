v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=VDDC}
C {devices/iopin.sym} 3000 0 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 3000 680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 160 0 0 {name=p3 lab=in}
C {devices/opin.sym} 280 160 0 0 {name=p4 lab=out_b}
C {devices/opin.sym} 2940 150 0 0 {name=p5 lab=out_p}
T {Static level shifter with VDDC hold} 40 -220 0 0 0.5 0.5 {}
N 40 0 140 0 {}
N 140 0 200 0 {}
N 140 70 140 0 {}
N 140 100 160 100 {}
N 160 100 160 40 {}
N 160 40 140 40 {}
N 100 100 100 160 {}
N 100 160 100 220 {}
N 40 160 100 160 {}
N 140 130 140 160 {}
N 140 160 140 190 {}
N 140 160 280 160 {}
N 240 160 240 190 {}
N 240 250 240 680 {}
N 140 250 140 270 {}
N 140 270 140 680 {}
N 140 220 160 220 {}
N 160 220 160 270 {}
N 160 270 140 270 {}
N 580 70 580 0 {}
N 580 100 600 100 {}
N 600 100 600 0 {}
N 540 100 520 100 {}
N 520 100 520 150 {}
N 520 150 580 150 {}
N 580 130 580 150 {}
N 580 150 580 190 {}
N 580 220 600 220 {}
N 600 220 600 190 {}
N 600 190 580 190 {}
N 540 220 520 220 {}
N 520 220 520 270 {}
N 520 270 580 270 {}
N 580 250 580 270 {}
N 580 270 580 310 {}
N 580 340 600 340 {}
N 600 340 600 310 {}
N 600 310 580 310 {}
N 540 340 520 340 {}
N 520 340 520 390 {}
N 520 390 580 390 {}
N 580 370 580 390 {}
N 580 390 580 430 {}
N 580 460 600 460 {}
N 600 460 600 430 {}
N 600 430 580 430 {}
N 580 390 580 410 {}
N 580 410 580 430 {}
N 580 410 680 410 {}
N 540 460 520 460 {}
N 520 460 520 510 {}
N 520 510 580 510 {}
N 580 490 580 510 {}
N 580 510 580 530 {}
N 580 530 580 550 {}
N 580 610 580 680 {}
N 580 580 600 580 {}
N 600 580 600 640 {}
N 600 640 580 640 {}
N 580 530 420 530 {}
N 420 530 420 550 {}
N 420 610 420 680 {}
N 460 580 460 640 {}
N 460 640 420 640 {}
N 420 580 400 580 {}
N 400 580 400 0 {}
N 580 530 900 530 {}
N 900 530 900 550 {}
N 900 610 900 680 {}
N 900 530 980 530 {}
N 1320 150 1320 0 {}
N 1340 0 1340 100 {}
N 1340 100 1340 220 {}
N 1340 220 1340 340 {}
N 1320 220 1340 220 {}
N 1320 340 1340 340 {}
N 1320 150 1320 190 {}
N 1280 220 1260 220 {}
N 1260 220 1260 270 {}
N 1260 270 1320 270 {}
N 1320 250 1320 270 {}
N 1320 270 1320 310 {}
N 1320 370 1320 420 {}
N 1320 420 1320 550 {}
N 1320 610 1320 680 {}
N 1320 580 1340 580 {}
N 1340 580 1340 640 {}
N 1340 640 1320 640 {}
N 1620 70 1620 0 {}
N 1620 130 1620 420 {}
N 1620 420 1620 550 {}
N 1620 610 1620 680 {}
N 1320 420 1620 420 {}
N 1620 420 1680 420 {}
N 2400 70 2400 0 {}
N 2600 70 2600 0 {}
N 2400 100 2380 100 {}
N 2400 220 2380 220 {}
N 2380 0 2380 100 {}
N 2380 100 2380 220 {}
N 2600 100 2620 100 {}
N 2600 220 2620 220 {}
N 2620 0 2620 100 {}
N 2620 100 2620 220 {}
N 2400 130 2400 150 {}
N 2400 150 2400 180 {}
N 2400 180 2400 190 {}
N 2600 130 2600 150 {}
N 2600 150 2600 160 {}
N 2600 160 2600 190 {}
N 2440 100 2480 100 {}
N 2480 100 2480 160 {}
N 2480 160 2600 160 {}
N 2560 100 2520 100 {}
N 2520 100 2520 180 {}
N 2520 180 2400 180 {}
N 2440 220 2500 220 {}
N 2500 220 2560 220 {}
N 2500 220 2500 260 {}
N 2400 250 2400 550 {}
N 2600 250 2600 500 {}
N 2600 500 2600 550 {}
N 2400 610 2400 680 {}
N 2400 580 2420 580 {}
N 2420 580 2420 640 {}
N 2420 640 2400 640 {}
N 2600 610 2600 680 {}
N 2600 580 2580 580 {}
N 2580 580 2580 640 {}
N 2580 640 2600 640 {}
N 2600 500 2760 500 {}
N 2760 500 2760 550 {}
N 2760 610 2760 680 {}
N 2760 580 2740 580 {}
N 2740 580 2740 640 {}
N 2740 640 2760 640 {}
N 2180 70 2180 0 {}
N 2180 130 2180 150 {}
N 2100 150 2180 150 {}
N 2180 150 2400 150 {}
N 2100 190 2100 150 {}
N 2100 250 2100 680 {}
N 2180 100 2160 100 {}
N 2160 100 2160 40 {}
N 2760 70 2760 0 {}
N 2760 130 2760 150 {}
N 2600 150 2760 150 {}
N 2760 150 2840 150 {}
N 2840 150 2940 150 {}
N 2840 190 2840 150 {}
N 2840 250 2840 680 {}
N 2760 100 2780 100 {}
N 2780 100 2780 40 {}
N 360 0 3000 0 {}
N 40 680 3000 680 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 220 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=M15 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 220 0 0 {name=M16 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 340 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 460 0 0 {name=M18 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 580 0 0 {name=M19 l=300u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 580 0 1 {name=M22 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 580 0 0 {name=C5 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=M12 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 340 0 0 {name=M13 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 580 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 100 0 0 {name=C4 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1620 580 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 100 0 1 {name=M26 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 220 0 1 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 100 0 0 {name=M25 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 220 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 580 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 580 0 1 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 580 0 1 {name=M31 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 1 {name=M33 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 220 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 100 0 0 {name=M32 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2840 220 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_wire.sym} 580 170 0 0 {name=l2 lab=v1}
C {devices/lab_wire.sym} 580 290 0 0 {name=l3 lab=v2}
C {devices/lab_pin.sym} 680 410 0 1 {name=l4 lab=v3}
C {devices/lab_pin.sym} 540 580 0 0 {name=l5 lab=VDDC}
C {devices/lab_pin.sym} 980 530 0 1 {name=l6 lab=vlo}
C {devices/lab_wire.sym} 1320 290 0 0 {name=l8 lab=hold_m}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l9 lab=VDDC}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l10 lab=VDDC}
C {devices/lab_pin.sym} 1680 420 0 1 {name=l11 lab=hold}
C {devices/lab_pin.sym} 2500 260 0 1 {name=l12 lab=vlo}
C {devices/lab_wire.sym} 2400 400 0 0 {name=l13 lab=r_b}
C {devices/lab_pin.sym} 2360 580 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 2640 580 0 1 {name=l15 lab=out_b}
C {devices/lab_wire.sym} 2680 500 0 0 {name=l16 lab=r}
C {devices/lab_pin.sym} 2800 580 0 1 {name=l17 lab=hold}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l18 lab=v3}
C {devices/lab_pin.sym} 2160 40 0 0 {name=l19 lab=VSS}
C {devices/lab_wire.sym} 2300 150 0 0 {name=l20 lab=q_b}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l21 lab=v3}
C {devices/lab_pin.sym} 2780 40 0 1 {name=l22 lab=VSS}
T {LV inverter on VDDC, its output
out_b is the VDDC-level disable} 60 270 0 0 0.2 0.2 {}
T {out_b route
to erramp} 260 230 0 0 0.2 0.2 {}
T {diode in its own well, so no
body effect stretches the stack} 670 75 0 0 0.2 0.2 {}
T {diode} 670 195 0 0 0.2 0.2 {}
T {diode} 670 315 0 0 0.2 0.2 {}
T {diode, vlo stays four drops below
VIN, or at VSS at low VIN} 670 435 0 0 0.2 0.2 {}
T {one long device, sinks tens of nA
through the stack; a series stack here
left its inner nodes to swing past VIN
as VDDC rose} 670 595 0 0 0.2 0.2 {}
T {long, keeps vlo near a
threshold without VDDC} 330 555 0 1 0.2 0.2 {}
T {MIM, about 200 fF, holds vlo
through switching and VDDC edges} 930 590 0 0 0.2 0.2 {}
T {vlo clamp} 400 -110 0 0 0.3 0.3 {}
T {long diode, sets the pull-up and gives hold_m a gate to
hold it, and a drop that keeps M13
under 3.3 V} 1410 195 0 0 0.2 0.2 {}
T {long, VDDC-gated, pull-up a few nA,
hold stops one drop below VIN, which
still turns M31 and M38 on at 1.8 V, -20 C} 1410 315 0 0 0.2 0.2 {}
T {VDDC-gated, releases hold
near 0.6 V} 1410 555 0 0 0.2 0.2 {}
T {MIM, about 10 fF, hold follows a
VIN ramp; a MOS gate here would
hold all of VIN} 1650 80 0 0 0.2 0.2 {}
T {hold node} 1650 600 0 0 0.2 0.2 {}
T {VDDC hold} 1200 -110 0 0 0.3 0.3 {}
T {M26, M25: weak latch loads, because
M29 and M30 pull through cascodes that
weaken near VSS at low VIN; qualified l} 2080 250 0 1 0.2 0.2 {}
T {cascode on vlo,
qualified l} 2290 265 0 1 0.2 0.2 {}
T {cascode on vlo, out_p stops a
threshold above vlo, qualified l} 2710 265 0 0 0.2 0.2 {}
T {Vgs at most VDDC,
so short; beats M26} 2330 630 0 1 0.2 0.2 {}
T {Vgs at most VDDC,
so short; beats M25} 2610 630 0 0 0.2 0.2 {}
T {holds out_p low without
VDDC, qualified l} 2800 630 0 0 0.2 0.2 {}
T {keeper for q_b} 2070 30 0 1 0.2 0.2 {}
T {keeper, out_p stays a threshold
below v3 when the cascode leaks} 2860 30 0 0 0.2 0.2 {}
T {latch node} 2080 190 0 1 0.2 0.2 {}
T {out_p route} 2940 190 0 0 0.2 0.2 {}
T {PMOS-side output, low level clamped near VIN minus four diodes} 2200 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 820 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2400 790 0 0 {name=l23 lab=r_b}
C {devices/lab_pin.sym} 2400 850 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2680 820 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2680 790 0 0 {name=l25 lab=r}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l26 lab=VSS}
T {cascode node routes} 2420 880 0 0 0.2 0.2 {}
