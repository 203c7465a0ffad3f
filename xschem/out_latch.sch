v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=SOB}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -250 -80 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
T {low trip, stays low while both outputs are high} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=SOX}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {low trip, stays low while both outputs are high} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=SOX}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SO}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {low trip, stays low while both outputs are high} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=SOBX}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SOB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {low trip, stays low while both outputs are high} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=SOBX}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=SOB}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
T {twice the keeper PMOS after the series loss} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=SB}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 320 290 0 0 {name=l19 lab=X1}
C {devices/lab_pin.sym} 320 260 0 0 {name=l20 lab=VSS}
T {twice the keeper PMOS after the series loss} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=SOBX}
C {devices/lab_pin.sym} 620 290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l24 lab=VSS}
T {twice the keeper PMOS after the series loss} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l25 lab=S}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 20 550 0 0 {name=l27 lab=X0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l28 lab=VSS}
T {twice the keeper PMOS after the series loss} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l29 lab=X0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l30 lab=SOX}
C {devices/lab_pin.sym} 320 550 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 520 0 0 {name=l32 lab=VSS}
T {keeper, its PMOS restores the far node quickly} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l33 lab=S}
C {devices/lab_pin.sym} 580 520 0 0 {name=l34 lab=SB}
C {devices/lab_pin.sym} 620 550 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 520 0 0 {name=l36 lab=VDD}
T {keeper, its PMOS restores the far node quickly} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l37 lab=S}
C {devices/lab_pin.sym} -20 780 0 0 {name=l38 lab=SB}
C {devices/lab_pin.sym} 20 810 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 0 {name=l40 lab=VSS}
T {keeper, its PMOS restores the far node quickly} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l41 lab=SB}
C {devices/lab_pin.sym} 280 780 0 0 {name=l42 lab=S}
C {devices/lab_pin.sym} 320 810 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 780 0 0 {name=l44 lab=VDD}
T {keeper, its PMOS restores the far node quickly} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l45 lab=SB}
C {devices/lab_pin.sym} 580 780 0 0 {name=l46 lab=S}
C {devices/lab_pin.sym} 620 810 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 0 {name=l48 lab=VSS}
T {output inverter, drives the DOUT driver} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l49 lab=Q}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l50 lab=SB}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l52 lab=VDD}
T {output inverter, drives the DOUT driver} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l53 lab=Q}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l54 lab=SB}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l56 lab=VSS}
T {The set and reset stacks conduct only while SAE is high, so Q holds through writes.} -400 -320 0 0 0.25 0.25 {}
