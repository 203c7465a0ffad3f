* io.sp    input latches, output latches and DOUT drivers
* ------------------------------------------------------------------------------

.include build/xschem/in_latch.spice
.include build/xschem/out_latch.spice
.include build/xschem/dout_driver.spice
.include build/xschem/inv_1.spice
.include build/xschem/inv_4.spice

.subckt io LAT_OPEN EN WE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ EN_L WE_L A0 A1 A2 A3 A0B A1B A2B A3B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAE SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7 SOB8 SOB9 SOB10 SOB11 SOB12 SOB13 SOB14 SOB15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS

* latch enable
* After a code-3 read at ss the latches open close to the next edge, so G is
* skewed for a fast rise and its fall is left the slower edge.
* G: equal widths pull gate_n down quickly as LAT_OPEN rises
xgate_n1p gate_n   LAT_OPEN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
xgate_n1n gate_n   LAT_OPEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
* G: wide pull-up opens 22 latches and 21 fF, the pull-down is twice inv_4
xgate_p   G        gate_n   VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=1 m=1
xgate_n   G        gate_n   VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
* GB: inv_1 on LAT_OPEN, to keep its load light
xgate_m1p gate_m   LAT_OPEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xgate_m1n gate_m   LAT_OPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* GB: three times inv_1, a fanout of about three into the GB driver
xgate_m2p gate_p   gate_m   VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xgate_m2n gate_p   gate_m   VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
* GB: twice inv_4, for the same load as G
xgate_bp  GB       gate_p   VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1
xgate_bn  GB       gate_p   VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1

* latch enable wires, 16 data latches at the 5.32 um column pitch, six more at
* 2.0 um and 8 um of lead-in, 105 um at 0.2 fF/um
XCg  G  VSS cparasitic c=21f
XCgb GB VSS cparasitic c=21f

* control and address latches
xlat_en EN  G GB EN_L en_b  VDD VSS in_latch
xlat_we WE  G GB WE_L we_b  VDD VSS in_latch
xlat_a0 ADDR0 G GB A0 A0B VDD VSS in_latch
xlat_a1 ADDR1 G GB A1 A1B VDD VSS in_latch
xlat_a2 ADDR2 G GB A2 A2B VDD VSS in_latch
xlat_a3 ADDR3 G GB A3 A3B VDD VSS in_latch

* address lines to the predecoders, 20 um each
XCa0  A0  VSS cparasitic c=4f
XCa0b A0B VSS cparasitic c=4f
XCa1  A1  VSS cparasitic c=4f
XCa1b A1B VSS cparasitic c=4f
XCa2  A2  VSS cparasitic c=4f
XCa2b A2B VSS cparasitic c=4f
XCa3  A3  VSS cparasitic c=4f
XCa3b A3B VSS cparasitic c=4f

* data latches, one under each column
xlat_d0 DIN0 G GB D0 din_b0 VDD VSS in_latch
xlat_d1 DIN1 G GB D1 din_b1 VDD VSS in_latch
xlat_d2 DIN2 G GB D2 din_b2 VDD VSS in_latch
xlat_d3 DIN3 G GB D3 din_b3 VDD VSS in_latch
xlat_d4 DIN4 G GB D4 din_b4 VDD VSS in_latch
xlat_d5 DIN5 G GB D5 din_b5 VDD VSS in_latch
xlat_d6 DIN6 G GB D6 din_b6 VDD VSS in_latch
xlat_d7 DIN7 G GB D7 din_b7 VDD VSS in_latch
xlat_d8 DIN8 G GB D8 din_b8 VDD VSS in_latch
xlat_d9 DIN9 G GB D9 din_b9 VDD VSS in_latch
xlat_d10 DIN10 G GB D10 din_b10 VDD VSS in_latch
xlat_d11 DIN11 G GB D11 din_b11 VDD VSS in_latch
xlat_d12 DIN12 G GB D12 din_b12 VDD VSS in_latch
xlat_d13 DIN13 G GB D13 din_b13 VDD VSS in_latch
xlat_d14 DIN14 G GB D14 din_b14 VDD VSS in_latch
xlat_d15 DIN15 G GB D15 din_b15 VDD VSS in_latch

* output latches and pin drivers
xout0 SO0 SOB0 SAE q0 VDD VSS out_latch
xdrv0 q0 DOUT0 VDD VSS dout_driver
xout1 SO1 SOB1 SAE q1 VDD VSS out_latch
xdrv1 q1 DOUT1 VDD VSS dout_driver
xout2 SO2 SOB2 SAE q2 VDD VSS out_latch
xdrv2 q2 DOUT2 VDD VSS dout_driver
xout3 SO3 SOB3 SAE q3 VDD VSS out_latch
xdrv3 q3 DOUT3 VDD VSS dout_driver
xout4 SO4 SOB4 SAE q4 VDD VSS out_latch
xdrv4 q4 DOUT4 VDD VSS dout_driver
xout5 SO5 SOB5 SAE q5 VDD VSS out_latch
xdrv5 q5 DOUT5 VDD VSS dout_driver
xout6 SO6 SOB6 SAE q6 VDD VSS out_latch
xdrv6 q6 DOUT6 VDD VSS dout_driver
xout7 SO7 SOB7 SAE q7 VDD VSS out_latch
xdrv7 q7 DOUT7 VDD VSS dout_driver
xout8 SO8 SOB8 SAE q8 VDD VSS out_latch
xdrv8 q8 DOUT8 VDD VSS dout_driver
xout9 SO9 SOB9 SAE q9 VDD VSS out_latch
xdrv9 q9 DOUT9 VDD VSS dout_driver
xout10 SO10 SOB10 SAE q10 VDD VSS out_latch
xdrv10 q10 DOUT10 VDD VSS dout_driver
xout11 SO11 SOB11 SAE q11 VDD VSS out_latch
xdrv11 q11 DOUT11 VDD VSS dout_driver
xout12 SO12 SOB12 SAE q12 VDD VSS out_latch
xdrv12 q12 DOUT12 VDD VSS dout_driver
xout13 SO13 SOB13 SAE q13 VDD VSS out_latch
xdrv13 q13 DOUT13 VDD VSS dout_driver
xout14 SO14 SOB14 SAE q14 VDD VSS out_latch
xdrv14 q14 DOUT14 VDD VSS dout_driver
xout15 SO15 SOB15 SAE q15 VDD VSS out_latch
xdrv15 q15 DOUT15 VDD VSS dout_driver

.ends io
