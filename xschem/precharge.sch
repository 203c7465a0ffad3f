v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=PCH_B}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {restores 20 fF from 0 V in about 0.45 ns at ss} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {restores 20 fF from 0 V in about 0.45 ns at ss} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PCH_B}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {equalizes, smaller than the pull-ups} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PCH_B}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
