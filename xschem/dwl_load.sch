v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dwl_load.sch    access-gate load of four cells on DWL
------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=DWL}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DWL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {same gate as the bitcell access device} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN2 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=DWL}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {same gate as the bitcell access device} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN3 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=DWL}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
T {same gate as the bitcell access device} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN4 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=DWL}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
T {same gate as the bitcell access device} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN5 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=DWL}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
T {same gate as the bitcell access device} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=DWL}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
T {same gate as the bitcell access device} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN7 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=DWL}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
T {same gate as the bitcell access device} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN8 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=DWL}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
T {same gate as the bitcell access device} 1640 50 0 0 0.2 0.2 {}
