v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {long gate holds the read current near 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {several times the access strength, read bump under 40 mV} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {fastest flip at mean plus 4.5 sigma. Longer slows the rising node, shorter loses write ratio at sf} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {long gate holds the read current near 10 uA} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MA2 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=BLB}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=WL}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
T {several times the access strength, read bump under 40 mV} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 320 290 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l20 lab=VSS}
T {fastest flip at mean plus 4.5 sigma. Longer slows the rising node, shorter loses write ratio at sf} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 620 290 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 0 {name=l24 lab=VDD}
