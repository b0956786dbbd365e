v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 -370 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p2 lab=en_h}
C {devices/ipin.sym} -200 -310 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -200 -250 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -200 -220 0 0 {name=p6 lab=boost}
C {devices/opin.sym} -200 -190 0 0 {name=p7 lab=ea_out}
T {enable} -120 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MEP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {inverter, qualified length for 3.6 V gate} 45 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -200 0 0 {name=MEN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -230 0 0 {name=l5 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 310 -200 0 1 {name=l6 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 350 -170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {inverter, qualified length for 3.6 V gate} 375 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=MPE l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l10 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l11 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l12 sig_type=std_logic lab=VIN}
T {ties the bias to VIN when disabled} 705 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -200 0 0 {name=MNE l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 -230 0 0 {name=l13 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l14 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1010 -170 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {holds ea_out low when disabled} 1035 -160 0 0 0.15 0.15 {}
T {bias} -120 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -20 60 0 1 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {one nbias unit, 100 nA base bias} 45 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 60 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 30 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 310 60 0 1 {name=l22 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 350 90 0 0 {name=l23 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 350 60 0 0 {name=l24 sig_type=std_logic lab=VIN}
T {bias diode, also takes the boost current} 375 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 60 0 0 {name=MPT l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 0 {name=l25 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 640 60 0 1 {name=l26 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 680 90 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 60 0 0 {name=l28 sig_type=std_logic lab=VIN}
T {tail, twice the bias current} 705 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 60 0 0 {name=M10 l=1.2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 30 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 970 60 0 1 {name=l30 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 1010 90 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {quarter of MK1, so the cascode bias never waits on the input pair} 1035 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 60 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l33 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l34 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1340 90 0 0 {name=l35 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l36 sig_type=std_logic lab=VIN}
T {weak diode, about 0.15 V across the mirror} 1365 100 0 0 0.15 0.15 {}
T {cascode bias for M5} -120 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPK l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l37 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 320 0 1 {name=l38 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 20 350 0 0 {name=l39 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 320 0 0 {name=l40 sig_type=std_logic lab=VIN}
T {one bias current into the stack} 45 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 320 0 0 {name=MK2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 290 0 0 {name=l41 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 310 320 0 1 {name=l42 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 350 350 0 0 {name=l43 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 350 320 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {copy of M5C} 375 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 320 0 0 {name=MK1 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 0 {name=l45 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 640 320 0 1 {name=l46 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 680 350 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 320 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {copy of M4, so ncas is two gate voltages up} 705 360 0 0 0.15 0.15 {}
T {input pair} -120 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 580 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 580 0 1 {name=l50 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 610 0 0 {name=l51 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 580 0 0 {name=l52 sig_type=std_logic lab=tail}
T {four units in a common centroid, 40 um2} 45 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 580 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 550 0 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 310 580 0 1 {name=l54 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 350 610 0 0 {name=l55 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 350 580 0 0 {name=l56 sig_type=std_logic lab=tail}
T {matched to M1} 375 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 580 0 0 {name=M3 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 550 0 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 640 580 0 1 {name=l58 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 680 610 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 580 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {four 10 um fingers, 48 um2 against offset} 705 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 580 0 0 {name=M4 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 550 0 0 {name=l61 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 970 580 0 1 {name=l62 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1010 610 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 580 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {fb side diode, as M3} 1035 620 0 0 0.15 0.15 {}
T {output} -120 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M5 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l65 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} -20 840 0 1 {name=l66 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 870 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {copies the fb side to the PMOS mirror} 45 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 840 0 0 {name=M5C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 810 0 0 {name=l69 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 310 840 0 1 {name=l70 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 350 870 0 0 {name=l71 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 350 840 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {holds the VDS of M5 at that of M4} 375 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 840 0 0 {name=M6 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 810 0 0 {name=l73 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 640 840 0 1 {name=l74 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 680 870 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 840 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {length sets the gain near 45 dB} 705 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 840 0 0 {name=M7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 810 0 0 {name=l77 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 970 840 0 1 {name=l78 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1010 870 0 0 {name=l79 sig_type=std_logic lab=p7}
C {devices/lab_pin.sym} 1010 840 0 0 {name=l80 sig_type=std_logic lab=VIN}
T {16 um2, 1.6 mV of pair offset sigma} 1035 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 840 0 0 {name=M7C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 810 0 0 {name=l81 sig_type=std_logic lab=p7}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l82 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1340 870 0 0 {name=l83 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l84 sig_type=std_logic lab=VIN}
T {cascode, keeps VIN off ea_out} 1365 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 840 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 810 0 0 {name=l85 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1630 840 0 1 {name=l86 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1670 870 0 0 {name=l87 sig_type=std_logic lab=p8}
C {devices/lab_pin.sym} 1670 840 0 0 {name=l88 sig_type=std_logic lab=VIN}
T {PMOS mirror output, as M7} 1695 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 840 0 0 {name=M8C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l89 sig_type=std_logic lab=p8}
C {devices/lab_pin.sym} 1960 840 0 1 {name=l90 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l91 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 2000 840 0 0 {name=l92 sig_type=std_logic lab=VIN}
T {cascode, keeps VIN off ea_out} 2025 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2310 840 0 0 {name=MCL l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2330 810 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2290 840 0 1 {name=l106 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2330 870 0 0 {name=l107 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 2330 840 0 0 {name=l108 sig_type=std_logic lab=VIN}
T {clamps ea_out a PMOS threshold above ncas, so MD and MB never see VIN} 2355 880 0 0 0.15 0.15 {}
