v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 -370 0 0 {name=p1 lab=VOUT}
C {devices/ipin.sym} -200 -340 0 0 {name=p2 lab=pgate}
C {devices/ipin.sym} -200 -310 0 0 {name=p3 lab=en_p}
T {pass device} -120 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP l=0.5u w=4u ng=1 m=200 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {200 units of MR, 8 mA at 0.6 V dropout at ss} 45 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -200 0 0 {name=MSP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -230 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 310 -200 0 1 {name=l6 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 350 -170 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {ties pgate to VIN in shutdown, gate on the PMOS-side enable} 375 -160 0 0 0.15 0.15 {}
