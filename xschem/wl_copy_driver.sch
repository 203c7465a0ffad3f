v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
wl_copy_driver.sch    quarter-size wordline driver for the far-end copy
------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=C}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=wl_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {a quarter of wl_driver} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=wl_b}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VDD}
T {a quarter of wl_driver} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=wl_b}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
T {a quarter of wl_driver} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=wl_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
T {A is WL_EN, next to the output} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
T {a quarter of wl_driver} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
T {a quarter of wl_driver} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=wl_b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=WL}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDD}
T {quarter drive into 8 gates, same RC} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=WL}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=wl_b}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
T {quarter drive into 8 gates, same RC} 1640 50 0 0 0.2 0.2 {}
