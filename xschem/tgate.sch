v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tgate.sch    transmission gate, on while EN is high
------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {passes the high level, matches inv_1} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {passes the low level, matches inv_1} 200 50 0 0 0.2 0.2 {}
