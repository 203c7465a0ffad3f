v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=WE_EN}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
T {local inverter, one gate load on D} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=DB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {local inverter, one gate load on D} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {pulls 20 fF to half supply in 70 ps at tt} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=WE_EN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=X1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {pulls 20 fF to half supply in 70 ps at tt} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=X1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
T {pulls 20 fF to half supply in 70 ps at tt} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=WE_EN}
C {devices/lab_pin.sym} 320 290 0 0 {name=l19 lab=X0}
C {devices/lab_pin.sym} 320 260 0 0 {name=l20 lab=VSS}
T {pulls 20 fF to half supply in 70 ps at tt} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 lab=X0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 620 290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l24 lab=VSS}
