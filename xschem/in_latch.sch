v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_latch.sch    transparent input latch of sram16x16} -400 -420 0 0 0.4 0.4 {}
T {input pass gate, 0.3u each side so the
standard-cell driver sets X within 60 ps} -40 -330 0 0 0.2 0.2 {}
T {first inverter 0.4/0.6u, drives the
complement line (up to 4 gates)} 160 -330 0 0 0.2 0.2 {}
T {second inverter 0.4/0.6u, drives the
true line and the feedback gate} 360 -330 0 0 0.2 0.2 {}
T {feedback pass gate at minimum width,
open only while G is low} 560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=GB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=QB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=QB}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 lab=X}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=GB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l31 lab=Q}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=G}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=GB}
C {devices/opin.sym} -200 -100 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -200 -60 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -300 40 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=VSS}
