v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
code_decoder.sch    2-to-4 decoder of the delay code
------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=CODE0}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=CODE1}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=sel0}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=sel1}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=sel2}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=sel3}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=sel0_b}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=sel1_b}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=sel2_b}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=sel3_b}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CODE0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=code0_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {static input, minimum drive} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=code0_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=CODE0}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {static input, minimum drive} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=CODE1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=code1_b}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
T {static input, minimum drive} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=code1_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=CODE1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
T {static input, minimum drive} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP3a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=code1_b}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=sel0_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VDD}
T {NAND2 of unit drive} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=code0_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=sel0_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
T {NAND2 of unit drive} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN3a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=sel0_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=code1_b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=sel0_n}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
T {two in series, twice inv_1} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=sel0_n}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=code0_b}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
T {two in series, twice inv_1} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP3c l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=sel0_b}
C {devices/lab_pin.sym} 20 350 0 0 {name=l35 lab=sel0}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=VDD}
T {drives one tgate NMOS} -40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 320 0 0 {name=MN3c l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 0 {name=l37 lab=sel0}
C {devices/lab_pin.sym} 220 320 0 0 {name=l38 lab=sel0_b}
C {devices/lab_pin.sym} 260 350 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 320 0 0 {name=l40 lab=VSS}
T {drives one tgate NMOS} 200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 320 0 0 {name=MP4a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 290 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 460 320 0 0 {name=l42 lab=code1_b}
C {devices/lab_pin.sym} 500 350 0 0 {name=l43 lab=sel1_b}
C {devices/lab_pin.sym} 500 320 0 0 {name=l44 lab=VDD}
T {NAND2 of unit drive} 440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MP4b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 700 320 0 0 {name=l46 lab=CODE0}
C {devices/lab_pin.sym} 740 350 0 0 {name=l47 lab=sel1_b}
C {devices/lab_pin.sym} 740 320 0 0 {name=l48 lab=VDD}
T {NAND2 of unit drive} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=MN4a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 0 {name=l49 lab=sel1_b}
C {devices/lab_pin.sym} 940 320 0 0 {name=l50 lab=code1_b}
C {devices/lab_pin.sym} 980 350 0 0 {name=l51 lab=sel1_n}
C {devices/lab_pin.sym} 980 320 0 0 {name=l52 lab=VSS}
T {two in series, twice inv_1} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MN4b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l53 lab=sel1_n}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l54 lab=CODE0}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l56 lab=VSS}
T {two in series, twice inv_1} 1160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=MP4c l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l58 lab=sel1_b}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l59 lab=sel1}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l60 lab=VDD}
T {drives one tgate NMOS} 1400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MN4c l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l61 lab=sel1}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l62 lab=sel1_b}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l64 lab=VSS}
T {drives one tgate NMOS} 1640 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP5a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 lab=CODE1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l67 lab=sel2_b}
C {devices/lab_pin.sym} 20 640 0 0 {name=l68 lab=VDD}
T {NAND2 of unit drive} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 640 0 0 {name=MP5b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 610 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 220 640 0 0 {name=l70 lab=code0_b}
C {devices/lab_pin.sym} 260 670 0 0 {name=l71 lab=sel2_b}
C {devices/lab_pin.sym} 260 640 0 0 {name=l72 lab=VDD}
T {NAND2 of unit drive} 200 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=MN5a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 0 {name=l73 lab=sel2_b}
C {devices/lab_pin.sym} 460 640 0 0 {name=l74 lab=CODE1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l75 lab=sel2_n}
C {devices/lab_pin.sym} 500 640 0 0 {name=l76 lab=VSS}
T {two in series, twice inv_1} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MN5b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 0 {name=l77 lab=sel2_n}
C {devices/lab_pin.sym} 700 640 0 0 {name=l78 lab=code0_b}
C {devices/lab_pin.sym} 740 670 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 640 0 0 {name=l80 lab=VSS}
T {two in series, twice inv_1} 680 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 640 0 0 {name=MP5c l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 610 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 940 640 0 0 {name=l82 lab=sel2_b}
C {devices/lab_pin.sym} 980 670 0 0 {name=l83 lab=sel2}
C {devices/lab_pin.sym} 980 640 0 0 {name=l84 lab=VDD}
T {drives one tgate NMOS} 920 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MN5c l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l85 lab=sel2}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l86 lab=sel2_b}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l88 lab=VSS}
T {drives one tgate NMOS} 1160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 640 0 0 {name=MP6a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l90 lab=CODE1}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l91 lab=sel3_b}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l92 lab=VDD}
T {NAND2 of unit drive} 1400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MP6b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l94 lab=CODE0}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l95 lab=sel3_b}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l96 lab=VDD}
T {NAND2 of unit drive} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN6a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=sel3_b}
C {devices/lab_pin.sym} -20 960 0 0 {name=l98 lab=CODE1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l99 lab=sel3_n}
C {devices/lab_pin.sym} 20 960 0 0 {name=l100 lab=VSS}
T {two in series, twice inv_1} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 960 0 0 {name=MN6b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 930 0 0 {name=l101 lab=sel3_n}
C {devices/lab_pin.sym} 220 960 0 0 {name=l102 lab=CODE0}
C {devices/lab_pin.sym} 260 990 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 260 960 0 0 {name=l104 lab=VSS}
T {two in series, twice inv_1} 200 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MP6c l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 930 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 460 960 0 0 {name=l106 lab=sel3_b}
C {devices/lab_pin.sym} 500 990 0 0 {name=l107 lab=sel3}
C {devices/lab_pin.sym} 500 960 0 0 {name=l108 lab=VDD}
T {drives one tgate NMOS} 440 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MN6c l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l109 lab=sel3}
C {devices/lab_pin.sym} 700 960 0 0 {name=l110 lab=sel3_b}
C {devices/lab_pin.sym} 740 990 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 740 960 0 0 {name=l112 lab=VSS}
T {drives one tgate NMOS} 680 1010 0 0 0.2 0.2 {}
