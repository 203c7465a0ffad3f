v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
delay_stage.sch    two-inverter stage of the SAE delay chain
------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {unit inverter, six a code step} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {unit inverter, six a code step} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
T {unit inverter, six a code step} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
T {unit inverter, six a code step} 680 50 0 0 0.2 0.2 {}
