v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
detect_inv.sch    replica bitline detector, high threshold
------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {13 times the NMOS puts the trip near 0.68 V at typical} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {twice minimum, so RDET falls soon after RBL is precharged} 200 50 0 0 0.2 0.2 {}
