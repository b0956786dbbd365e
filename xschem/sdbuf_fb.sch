v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 -370 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p2 lab=en_h}
C {devices/ipin.sym} -200 -310 0 0 {name=p3 lab=ea_out}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=pgate}
C {devices/iopin.sym} -200 -250 0 0 {name=p5 lab=vout}
C {devices/ipin.sym} -200 -220 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -200 -190 0 0 {name=p7 lab=boost}
T {limit bias} -120 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN1 l=12u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {one nbias unit, 100 nA, 36 um2 for matching} 45 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -200 0 0 {name=MEN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -230 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 310 -200 0 1 {name=l6 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 350 -170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable, qualified length} 375 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=MPC l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l10 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l11 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l12 sig_type=std_logic lab=VIN}
T {long, 40 um2, so the limit follows nbias and not VIN or mismatch} 705 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 -200 0 0 {name=MPC2 l=10u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 -230 0 0 {name=l13 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l14 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1010 -170 0 0 {name=l15 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 1010 -200 0 0 {name=l16 sig_type=std_logic lab=VIN}
T {six MPC units, 600 nA into the limit diode} 1035 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -200 0 0 {name=MLD l=1.2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l17 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l18 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 1340 -170 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {one unit finger of the limit array} 1365 -160 0 0 0.15 0.15 {}
T {replica driver} -120 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MR l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 60 0 1 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 90 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 60 0 0 {name=l24 sig_type=std_logic lab=VIN}
T {one unit of the pass device} 45 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 60 0 0 {name=MD l=0.6u w=1.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 30 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 310 60 0 1 {name=l26 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 350 90 0 0 {name=l27 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 350 60 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {same inversion level as MR} 375 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 0 {name=MT l=1.2u w=400u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 0 {name=l29 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 640 60 0 1 {name=l30 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 680 90 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {100 units, 1.2 um long against DIBL, limit 8 mA to 20 mA} 705 100 0 0 0.15 0.15 {}
T {boost copy} -120 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MB l=0.6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -20 320 0 1 {name=l34 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 20 350 0 0 {name=l35 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {two fifths of MD, same finger} 45 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 320 0 0 {name=MTB l=1.2u w=132u ng=33 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 290 0 0 {name=l37 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 310 320 0 1 {name=l38 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 350 350 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 320 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {caps the boost near 20 uA} 375 360 0 0 0.15 0.15 {}
T {overshoot sink} -120 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MDS l=0.6u w=3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} -20 580 0 1 {name=l42 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 20 610 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 580 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {twice MD, same finger, trips near 2 nA of driver current} 45 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 580 0 0 {name=MPU l=32u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 550 0 0 {name=l45 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 310 580 0 1 {name=l46 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 350 610 0 0 {name=l47 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 350 580 0 0 {name=l48 sig_type=std_logic lab=VIN}
T {pull-up of a few nA} 375 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 580 0 0 {name=MSW l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 550 0 0 {name=l49 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 640 580 0 1 {name=l50 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 680 610 0 0 {name=l51 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 680 580 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {sink switch} 705 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 580 0 0 {name=MSK l=1.2u w=132u ng=33 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 550 0 0 {name=l53 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 970 580 0 1 {name=l54 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 1010 610 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 580 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {sink current near 20 uA} 1035 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 580 0 0 {name=MCL l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 550 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 580 0 1 {name=l66 sig_type=std_logic lab=vlim}
C {devices/lab_pin.sym} 1340 610 0 0 {name=l67 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l68 sig_type=std_logic lab=VIN}
T {clamps det near 2 V so MSW never holds VIN} 1365 620 0 0 0.15 0.15 {}
