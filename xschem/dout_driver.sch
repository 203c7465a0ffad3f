v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dout_driver.sch    DOUT pin driver of sram16x16} -400 -420 0 0 0.4 0.4 {}
T {small first stage keeps the output
latch load near 2 fF} -40 -330 0 0 0.2 0.2 {}
T {0.8/1.6u output stage gives about 70 ps
into a buffer input and 20 fF} 160 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=N}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.13u w=1.60u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=N}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=N}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} -200 -100 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p4 lab=VSS}
