v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=VIN}
C {devices/iopin.sym} 640 300 0 0 {name=p1 lab=VOUT}
C {devices/ipin.sym} 40 200 0 0 {name=p2 lab=pgate}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=en_p}
T {Pass device} 40 -120 0 0 0.5 0.5 {}
N 40 0 220 0 {}
N 220 0 480 0 {}
N 220 70 220 0 {}
N 220 100 240 100 {}
N 240 100 240 40 {}
N 240 40 220 40 {}
N 40 100 180 100 {}
N 220 130 220 200 {}
N 40 200 220 200 {}
N 220 200 440 200 {}
N 480 170 480 0 {}
N 480 200 500 200 {}
N 500 200 500 140 {}
N 500 140 480 140 {}
N 480 230 480 300 {}
N 480 300 640 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MSP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MP l=0.5u w=4u ng=1 m=200 model=sg13_hv_pmos spiceprefix=X}
T {ties pgate to VIN in shutdown,
gate on the PMOS-side enable} 310 75 0 0 0.2 0.2 {}
T {200 units of MR, 8 mA at
0.6 V dropout at ss} 570 175 0 0 0.2 0.2 {}
