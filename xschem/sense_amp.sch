v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -400 -100 0 0 {name=p8 lab=WR_ISO}
C {devices/opin.sym} -250 -80 0 0 {name=p4 lab=SO}
C {devices/opin.sym} -250 -40 0 0 {name=p5 lab=SOB}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
T {wide, so SO follows the bitline closely up to SAE} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=MID}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {wide, so SO follows the bitline closely up to SAE} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=MIDB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {tail, wide for a 100 ps resolve} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SAE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {off until one output falls, then pulls it to VDD} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=SO}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=SOB}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 0 {name=l16 lab=VDD}
T {off until one output falls, then pulls it to VDD} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MP4 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=SOB}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=SO}
C {devices/lab_pin.sym} 320 290 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 260 0 0 {name=l20 lab=VDD}
T {0.4 um2 for offset, wide and short for speed} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN1 l=0.2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 lab=SO}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=SOB}
C {devices/lab_pin.sym} 620 290 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 620 260 0 0 {name=l24 lab=VSS}
T {0.4 um2 for offset, wide and short for speed} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN2 l=0.2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l25 lab=SOB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 lab=SO}
C {devices/lab_pin.sym} 20 550 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 20 520 0 0 {name=l28 lab=VSS}
T {twice the isolation device, so it adds little series resistance} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l29 lab=SO}
C {devices/lab_pin.sym} -20 780 0 0 {name=l30 lab=WR_ISO}
C {devices/lab_pin.sym} 20 810 0 0 {name=l31 lab=MID}
C {devices/lab_pin.sym} 20 780 0 0 {name=l32 lab=VDD}
T {twice the isolation device, so it adds little series resistance} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MP6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l33 lab=SOB}
C {devices/lab_pin.sym} 280 780 0 0 {name=l34 lab=WR_ISO}
C {devices/lab_pin.sym} 320 810 0 0 {name=l35 lab=MIDB}
C {devices/lab_pin.sym} 320 780 0 0 {name=l36 lab=VDD}
