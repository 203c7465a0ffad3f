* bitline.sp    far-row bitline differential at the longest code
* ------------------------------------------------------------------------------

.include spice/sram16x16_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand
.param vdd=1.2

* The run starts from the stored data with uic, so no operating point is
* solved. Every node without an initial condition starts at 0 V and settles
* ahead of the first edge, with RST high for the first nanosecond. Two reads
* keep each mismatch sample short. The read of row 0 ahead of the read of row 15
* leaves each bitline pair just restored from the opposite data, which gives
* about 1% less differential than a read after an idle cycle.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* A read of row 0 at 2.5 ns and of row 15 at 7.5 ns, both at code 3.

vclk   clk_src   0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk   CLK       clk_src   VDRV 0 sg13g2_buf_4

vrst   rst_src   0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst   RST       rst_src   VDRV 0 sg13g2_buf_1

ven    en_src    0 {vdd}
xen    EN        en_src    VDRV 0 sg13g2_buf_1

vwe    we_src    0 0
xwe    WE        we_src    VDRV 0 sg13g2_buf_1

* one source for all four address bits
vaddr  addr_src  0 pwl(0 0 5n 0 5.05n {vdd})
xaddr0 ADDR0     addr_src  VDRV 0 sg13g2_buf_1
xaddr1 ADDR1     addr_src  VDRV 0 sg13g2_buf_1
xaddr2 ADDR2     addr_src  VDRV 0 sg13g2_buf_1
xaddr3 ADDR3     addr_src  VDRV 0 sg13g2_buf_1

vcode  code_src  0 {vdd}
xcode0 CODE0     code_src  VDRV 0 sg13g2_buf_1
xcode1 CODE1     code_src  VDRV 0 sg13g2_buf_1

* write data, held low
vdin   din_src   0 0
xdin0    DIN0     din_src   VDRV 0 sg13g2_buf_1
xdin1    DIN1     din_src   VDRV 0 sg13g2_buf_1
xdin2    DIN2     din_src   VDRV 0 sg13g2_buf_1
xdin3    DIN3     din_src   VDRV 0 sg13g2_buf_1
xdin4    DIN4     din_src   VDRV 0 sg13g2_buf_1
xdin5    DIN5     din_src   VDRV 0 sg13g2_buf_1
xdin6    DIN6     din_src   VDRV 0 sg13g2_buf_1
xdin7    DIN7     din_src   VDRV 0 sg13g2_buf_1
xdin8    DIN8     din_src   VDRV 0 sg13g2_buf_1
xdin9    DIN9     din_src   VDRV 0 sg13g2_buf_1
xdin10   DIN10    din_src   VDRV 0 sg13g2_buf_1
xdin11   DIN11    din_src   VDRV 0 sg13g2_buf_1
xdin12   DIN12    din_src   VDRV 0 sg13g2_buf_1
xdin13   DIN13    din_src   VDRV 0 sg13g2_buf_1
xdin14   DIN14    din_src   VDRV 0 sg13g2_buf_1
xdin15   DIN15    din_src   VDRV 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Core and DOUT loads
* ------------------------------------------------------------------------------

xcore CLK RST EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CODE0 CODE1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VSUP 0 sram16x16_core

xload0   sense0   DOUT0   VDRV 0 sg13g2_buf_1
cload0   DOUT0    0       20f
xload1   sense1   DOUT1   VDRV 0 sg13g2_buf_1
cload1   DOUT1    0       20f
xload2   sense2   DOUT2   VDRV 0 sg13g2_buf_1
cload2   DOUT2    0       20f
xload3   sense3   DOUT3   VDRV 0 sg13g2_buf_1
cload3   DOUT3    0       20f
xload4   sense4   DOUT4   VDRV 0 sg13g2_buf_1
cload4   DOUT4    0       20f
xload5   sense5   DOUT5   VDRV 0 sg13g2_buf_1
cload5   DOUT5    0       20f
xload6   sense6   DOUT6   VDRV 0 sg13g2_buf_1
cload6   DOUT6    0       20f
xload7   sense7   DOUT7   VDRV 0 sg13g2_buf_1
cload7   DOUT7    0       20f
xload8   sense8   DOUT8   VDRV 0 sg13g2_buf_1
cload8   DOUT8    0       20f
xload9   sense9   DOUT9   VDRV 0 sg13g2_buf_1
cload9   DOUT9    0       20f
xload10  sense10  DOUT10  VDRV 0 sg13g2_buf_1
cload10  DOUT10   0       20f
xload11  sense11  DOUT11  VDRV 0 sg13g2_buf_1
cload11  DOUT11   0       20f
xload12  sense12  DOUT12  VDRV 0 sg13g2_buf_1
cload12  DOUT12   0       20f
xload13  sense13  DOUT13  VDRV 0 sg13g2_buf_1
cload13  DOUT13   0       20f
xload14  sense14  DOUT14  VDRV 0 sg13g2_buf_1
cload14  DOUT14   0       20f
xload15  sense15  DOUT15  VDRV 0 sg13g2_buf_1
cload15  DOUT15   0       20f

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
* Row 15 holds 0x5555 and rows 0 to 14 hold 0xAAAA, so in every column the 15
* near cells leak against the far cell that is read.

.ic v(xcore.xcolumn0.xcell0_q)=0             v(xcore.xcolumn0.xcell0_qb)={vdd}
.ic v(xcore.xcolumn0.xcell1_q)=0             v(xcore.xcolumn0.xcell1_qb)={vdd}
.ic v(xcore.xcolumn0.xcell2_q)=0             v(xcore.xcolumn0.xcell2_qb)={vdd}
.ic v(xcore.xcolumn0.xcell3_q)=0             v(xcore.xcolumn0.xcell3_qb)={vdd}
.ic v(xcore.xcolumn0.xcell4_q)=0             v(xcore.xcolumn0.xcell4_qb)={vdd}
.ic v(xcore.xcolumn0.xcell5_q)=0             v(xcore.xcolumn0.xcell5_qb)={vdd}
.ic v(xcore.xcolumn0.xcell6_q)=0             v(xcore.xcolumn0.xcell6_qb)={vdd}
.ic v(xcore.xcolumn0.xcell7_q)=0             v(xcore.xcolumn0.xcell7_qb)={vdd}
.ic v(xcore.xcolumn0.xcell8_q)=0             v(xcore.xcolumn0.xcell8_qb)={vdd}
.ic v(xcore.xcolumn0.xcell9_q)=0             v(xcore.xcolumn0.xcell9_qb)={vdd}
.ic v(xcore.xcolumn0.xcell10_q)=0            v(xcore.xcolumn0.xcell10_qb)={vdd}
.ic v(xcore.xcolumn0.xcell11_q)=0            v(xcore.xcolumn0.xcell11_qb)={vdd}
.ic v(xcore.xcolumn0.xcell12_q)=0            v(xcore.xcolumn0.xcell12_qb)={vdd}
.ic v(xcore.xcolumn0.xcell13_q)=0            v(xcore.xcolumn0.xcell13_qb)={vdd}
.ic v(xcore.xcolumn0.xcell14_q)=0            v(xcore.xcolumn0.xcell14_qb)={vdd}
.ic v(xcore.xcolumn0.xcell15_q)={vdd}        v(xcore.xcolumn0.xcell15_qb)=0
.ic v(xcore.xcolumn1.xcell0_q)={vdd}         v(xcore.xcolumn1.xcell0_qb)=0
.ic v(xcore.xcolumn1.xcell1_q)={vdd}         v(xcore.xcolumn1.xcell1_qb)=0
.ic v(xcore.xcolumn1.xcell2_q)={vdd}         v(xcore.xcolumn1.xcell2_qb)=0
.ic v(xcore.xcolumn1.xcell3_q)={vdd}         v(xcore.xcolumn1.xcell3_qb)=0
.ic v(xcore.xcolumn1.xcell4_q)={vdd}         v(xcore.xcolumn1.xcell4_qb)=0
.ic v(xcore.xcolumn1.xcell5_q)={vdd}         v(xcore.xcolumn1.xcell5_qb)=0
.ic v(xcore.xcolumn1.xcell6_q)={vdd}         v(xcore.xcolumn1.xcell6_qb)=0
.ic v(xcore.xcolumn1.xcell7_q)={vdd}         v(xcore.xcolumn1.xcell7_qb)=0
.ic v(xcore.xcolumn1.xcell8_q)={vdd}         v(xcore.xcolumn1.xcell8_qb)=0
.ic v(xcore.xcolumn1.xcell9_q)={vdd}         v(xcore.xcolumn1.xcell9_qb)=0
.ic v(xcore.xcolumn1.xcell10_q)={vdd}        v(xcore.xcolumn1.xcell10_qb)=0
.ic v(xcore.xcolumn1.xcell11_q)={vdd}        v(xcore.xcolumn1.xcell11_qb)=0
.ic v(xcore.xcolumn1.xcell12_q)={vdd}        v(xcore.xcolumn1.xcell12_qb)=0
.ic v(xcore.xcolumn1.xcell13_q)={vdd}        v(xcore.xcolumn1.xcell13_qb)=0
.ic v(xcore.xcolumn1.xcell14_q)={vdd}        v(xcore.xcolumn1.xcell14_qb)=0
.ic v(xcore.xcolumn1.xcell15_q)=0            v(xcore.xcolumn1.xcell15_qb)={vdd}
.ic v(xcore.xcolumn2.xcell0_q)=0             v(xcore.xcolumn2.xcell0_qb)={vdd}
.ic v(xcore.xcolumn2.xcell1_q)=0             v(xcore.xcolumn2.xcell1_qb)={vdd}
.ic v(xcore.xcolumn2.xcell2_q)=0             v(xcore.xcolumn2.xcell2_qb)={vdd}
.ic v(xcore.xcolumn2.xcell3_q)=0             v(xcore.xcolumn2.xcell3_qb)={vdd}
.ic v(xcore.xcolumn2.xcell4_q)=0             v(xcore.xcolumn2.xcell4_qb)={vdd}
.ic v(xcore.xcolumn2.xcell5_q)=0             v(xcore.xcolumn2.xcell5_qb)={vdd}
.ic v(xcore.xcolumn2.xcell6_q)=0             v(xcore.xcolumn2.xcell6_qb)={vdd}
.ic v(xcore.xcolumn2.xcell7_q)=0             v(xcore.xcolumn2.xcell7_qb)={vdd}
.ic v(xcore.xcolumn2.xcell8_q)=0             v(xcore.xcolumn2.xcell8_qb)={vdd}
.ic v(xcore.xcolumn2.xcell9_q)=0             v(xcore.xcolumn2.xcell9_qb)={vdd}
.ic v(xcore.xcolumn2.xcell10_q)=0            v(xcore.xcolumn2.xcell10_qb)={vdd}
.ic v(xcore.xcolumn2.xcell11_q)=0            v(xcore.xcolumn2.xcell11_qb)={vdd}
.ic v(xcore.xcolumn2.xcell12_q)=0            v(xcore.xcolumn2.xcell12_qb)={vdd}
.ic v(xcore.xcolumn2.xcell13_q)=0            v(xcore.xcolumn2.xcell13_qb)={vdd}
.ic v(xcore.xcolumn2.xcell14_q)=0            v(xcore.xcolumn2.xcell14_qb)={vdd}
.ic v(xcore.xcolumn2.xcell15_q)={vdd}        v(xcore.xcolumn2.xcell15_qb)=0
.ic v(xcore.xcolumn3.xcell0_q)={vdd}         v(xcore.xcolumn3.xcell0_qb)=0
.ic v(xcore.xcolumn3.xcell1_q)={vdd}         v(xcore.xcolumn3.xcell1_qb)=0
.ic v(xcore.xcolumn3.xcell2_q)={vdd}         v(xcore.xcolumn3.xcell2_qb)=0
.ic v(xcore.xcolumn3.xcell3_q)={vdd}         v(xcore.xcolumn3.xcell3_qb)=0
.ic v(xcore.xcolumn3.xcell4_q)={vdd}         v(xcore.xcolumn3.xcell4_qb)=0
.ic v(xcore.xcolumn3.xcell5_q)={vdd}         v(xcore.xcolumn3.xcell5_qb)=0
.ic v(xcore.xcolumn3.xcell6_q)={vdd}         v(xcore.xcolumn3.xcell6_qb)=0
.ic v(xcore.xcolumn3.xcell7_q)={vdd}         v(xcore.xcolumn3.xcell7_qb)=0
.ic v(xcore.xcolumn3.xcell8_q)={vdd}         v(xcore.xcolumn3.xcell8_qb)=0
.ic v(xcore.xcolumn3.xcell9_q)={vdd}         v(xcore.xcolumn3.xcell9_qb)=0
.ic v(xcore.xcolumn3.xcell10_q)={vdd}        v(xcore.xcolumn3.xcell10_qb)=0
.ic v(xcore.xcolumn3.xcell11_q)={vdd}        v(xcore.xcolumn3.xcell11_qb)=0
.ic v(xcore.xcolumn3.xcell12_q)={vdd}        v(xcore.xcolumn3.xcell12_qb)=0
.ic v(xcore.xcolumn3.xcell13_q)={vdd}        v(xcore.xcolumn3.xcell13_qb)=0
.ic v(xcore.xcolumn3.xcell14_q)={vdd}        v(xcore.xcolumn3.xcell14_qb)=0
.ic v(xcore.xcolumn3.xcell15_q)=0            v(xcore.xcolumn3.xcell15_qb)={vdd}
.ic v(xcore.xcolumn4.xcell0_q)=0             v(xcore.xcolumn4.xcell0_qb)={vdd}
.ic v(xcore.xcolumn4.xcell1_q)=0             v(xcore.xcolumn4.xcell1_qb)={vdd}
.ic v(xcore.xcolumn4.xcell2_q)=0             v(xcore.xcolumn4.xcell2_qb)={vdd}
.ic v(xcore.xcolumn4.xcell3_q)=0             v(xcore.xcolumn4.xcell3_qb)={vdd}
.ic v(xcore.xcolumn4.xcell4_q)=0             v(xcore.xcolumn4.xcell4_qb)={vdd}
.ic v(xcore.xcolumn4.xcell5_q)=0             v(xcore.xcolumn4.xcell5_qb)={vdd}
.ic v(xcore.xcolumn4.xcell6_q)=0             v(xcore.xcolumn4.xcell6_qb)={vdd}
.ic v(xcore.xcolumn4.xcell7_q)=0             v(xcore.xcolumn4.xcell7_qb)={vdd}
.ic v(xcore.xcolumn4.xcell8_q)=0             v(xcore.xcolumn4.xcell8_qb)={vdd}
.ic v(xcore.xcolumn4.xcell9_q)=0             v(xcore.xcolumn4.xcell9_qb)={vdd}
.ic v(xcore.xcolumn4.xcell10_q)=0            v(xcore.xcolumn4.xcell10_qb)={vdd}
.ic v(xcore.xcolumn4.xcell11_q)=0            v(xcore.xcolumn4.xcell11_qb)={vdd}
.ic v(xcore.xcolumn4.xcell12_q)=0            v(xcore.xcolumn4.xcell12_qb)={vdd}
.ic v(xcore.xcolumn4.xcell13_q)=0            v(xcore.xcolumn4.xcell13_qb)={vdd}
.ic v(xcore.xcolumn4.xcell14_q)=0            v(xcore.xcolumn4.xcell14_qb)={vdd}
.ic v(xcore.xcolumn4.xcell15_q)={vdd}        v(xcore.xcolumn4.xcell15_qb)=0
.ic v(xcore.xcolumn5.xcell0_q)={vdd}         v(xcore.xcolumn5.xcell0_qb)=0
.ic v(xcore.xcolumn5.xcell1_q)={vdd}         v(xcore.xcolumn5.xcell1_qb)=0
.ic v(xcore.xcolumn5.xcell2_q)={vdd}         v(xcore.xcolumn5.xcell2_qb)=0
.ic v(xcore.xcolumn5.xcell3_q)={vdd}         v(xcore.xcolumn5.xcell3_qb)=0
.ic v(xcore.xcolumn5.xcell4_q)={vdd}         v(xcore.xcolumn5.xcell4_qb)=0
.ic v(xcore.xcolumn5.xcell5_q)={vdd}         v(xcore.xcolumn5.xcell5_qb)=0
.ic v(xcore.xcolumn5.xcell6_q)={vdd}         v(xcore.xcolumn5.xcell6_qb)=0
.ic v(xcore.xcolumn5.xcell7_q)={vdd}         v(xcore.xcolumn5.xcell7_qb)=0
.ic v(xcore.xcolumn5.xcell8_q)={vdd}         v(xcore.xcolumn5.xcell8_qb)=0
.ic v(xcore.xcolumn5.xcell9_q)={vdd}         v(xcore.xcolumn5.xcell9_qb)=0
.ic v(xcore.xcolumn5.xcell10_q)={vdd}        v(xcore.xcolumn5.xcell10_qb)=0
.ic v(xcore.xcolumn5.xcell11_q)={vdd}        v(xcore.xcolumn5.xcell11_qb)=0
.ic v(xcore.xcolumn5.xcell12_q)={vdd}        v(xcore.xcolumn5.xcell12_qb)=0
.ic v(xcore.xcolumn5.xcell13_q)={vdd}        v(xcore.xcolumn5.xcell13_qb)=0
.ic v(xcore.xcolumn5.xcell14_q)={vdd}        v(xcore.xcolumn5.xcell14_qb)=0
.ic v(xcore.xcolumn5.xcell15_q)=0            v(xcore.xcolumn5.xcell15_qb)={vdd}
.ic v(xcore.xcolumn6.xcell0_q)=0             v(xcore.xcolumn6.xcell0_qb)={vdd}
.ic v(xcore.xcolumn6.xcell1_q)=0             v(xcore.xcolumn6.xcell1_qb)={vdd}
.ic v(xcore.xcolumn6.xcell2_q)=0             v(xcore.xcolumn6.xcell2_qb)={vdd}
.ic v(xcore.xcolumn6.xcell3_q)=0             v(xcore.xcolumn6.xcell3_qb)={vdd}
.ic v(xcore.xcolumn6.xcell4_q)=0             v(xcore.xcolumn6.xcell4_qb)={vdd}
.ic v(xcore.xcolumn6.xcell5_q)=0             v(xcore.xcolumn6.xcell5_qb)={vdd}
.ic v(xcore.xcolumn6.xcell6_q)=0             v(xcore.xcolumn6.xcell6_qb)={vdd}
.ic v(xcore.xcolumn6.xcell7_q)=0             v(xcore.xcolumn6.xcell7_qb)={vdd}
.ic v(xcore.xcolumn6.xcell8_q)=0             v(xcore.xcolumn6.xcell8_qb)={vdd}
.ic v(xcore.xcolumn6.xcell9_q)=0             v(xcore.xcolumn6.xcell9_qb)={vdd}
.ic v(xcore.xcolumn6.xcell10_q)=0            v(xcore.xcolumn6.xcell10_qb)={vdd}
.ic v(xcore.xcolumn6.xcell11_q)=0            v(xcore.xcolumn6.xcell11_qb)={vdd}
.ic v(xcore.xcolumn6.xcell12_q)=0            v(xcore.xcolumn6.xcell12_qb)={vdd}
.ic v(xcore.xcolumn6.xcell13_q)=0            v(xcore.xcolumn6.xcell13_qb)={vdd}
.ic v(xcore.xcolumn6.xcell14_q)=0            v(xcore.xcolumn6.xcell14_qb)={vdd}
.ic v(xcore.xcolumn6.xcell15_q)={vdd}        v(xcore.xcolumn6.xcell15_qb)=0
.ic v(xcore.xcolumn7.xcell0_q)={vdd}         v(xcore.xcolumn7.xcell0_qb)=0
.ic v(xcore.xcolumn7.xcell1_q)={vdd}         v(xcore.xcolumn7.xcell1_qb)=0
.ic v(xcore.xcolumn7.xcell2_q)={vdd}         v(xcore.xcolumn7.xcell2_qb)=0
.ic v(xcore.xcolumn7.xcell3_q)={vdd}         v(xcore.xcolumn7.xcell3_qb)=0
.ic v(xcore.xcolumn7.xcell4_q)={vdd}         v(xcore.xcolumn7.xcell4_qb)=0
.ic v(xcore.xcolumn7.xcell5_q)={vdd}         v(xcore.xcolumn7.xcell5_qb)=0
.ic v(xcore.xcolumn7.xcell6_q)={vdd}         v(xcore.xcolumn7.xcell6_qb)=0
.ic v(xcore.xcolumn7.xcell7_q)={vdd}         v(xcore.xcolumn7.xcell7_qb)=0
.ic v(xcore.xcolumn7.xcell8_q)={vdd}         v(xcore.xcolumn7.xcell8_qb)=0
.ic v(xcore.xcolumn7.xcell9_q)={vdd}         v(xcore.xcolumn7.xcell9_qb)=0
.ic v(xcore.xcolumn7.xcell10_q)={vdd}        v(xcore.xcolumn7.xcell10_qb)=0
.ic v(xcore.xcolumn7.xcell11_q)={vdd}        v(xcore.xcolumn7.xcell11_qb)=0
.ic v(xcore.xcolumn7.xcell12_q)={vdd}        v(xcore.xcolumn7.xcell12_qb)=0
.ic v(xcore.xcolumn7.xcell13_q)={vdd}        v(xcore.xcolumn7.xcell13_qb)=0
.ic v(xcore.xcolumn7.xcell14_q)={vdd}        v(xcore.xcolumn7.xcell14_qb)=0
.ic v(xcore.xcolumn7.xcell15_q)=0            v(xcore.xcolumn7.xcell15_qb)={vdd}
.ic v(xcore.xcolumn8.xcell0_q)=0             v(xcore.xcolumn8.xcell0_qb)={vdd}
.ic v(xcore.xcolumn8.xcell1_q)=0             v(xcore.xcolumn8.xcell1_qb)={vdd}
.ic v(xcore.xcolumn8.xcell2_q)=0             v(xcore.xcolumn8.xcell2_qb)={vdd}
.ic v(xcore.xcolumn8.xcell3_q)=0             v(xcore.xcolumn8.xcell3_qb)={vdd}
.ic v(xcore.xcolumn8.xcell4_q)=0             v(xcore.xcolumn8.xcell4_qb)={vdd}
.ic v(xcore.xcolumn8.xcell5_q)=0             v(xcore.xcolumn8.xcell5_qb)={vdd}
.ic v(xcore.xcolumn8.xcell6_q)=0             v(xcore.xcolumn8.xcell6_qb)={vdd}
.ic v(xcore.xcolumn8.xcell7_q)=0             v(xcore.xcolumn8.xcell7_qb)={vdd}
.ic v(xcore.xcolumn8.xcell8_q)=0             v(xcore.xcolumn8.xcell8_qb)={vdd}
.ic v(xcore.xcolumn8.xcell9_q)=0             v(xcore.xcolumn8.xcell9_qb)={vdd}
.ic v(xcore.xcolumn8.xcell10_q)=0            v(xcore.xcolumn8.xcell10_qb)={vdd}
.ic v(xcore.xcolumn8.xcell11_q)=0            v(xcore.xcolumn8.xcell11_qb)={vdd}
.ic v(xcore.xcolumn8.xcell12_q)=0            v(xcore.xcolumn8.xcell12_qb)={vdd}
.ic v(xcore.xcolumn8.xcell13_q)=0            v(xcore.xcolumn8.xcell13_qb)={vdd}
.ic v(xcore.xcolumn8.xcell14_q)=0            v(xcore.xcolumn8.xcell14_qb)={vdd}
.ic v(xcore.xcolumn8.xcell15_q)={vdd}        v(xcore.xcolumn8.xcell15_qb)=0
.ic v(xcore.xcolumn9.xcell0_q)={vdd}         v(xcore.xcolumn9.xcell0_qb)=0
.ic v(xcore.xcolumn9.xcell1_q)={vdd}         v(xcore.xcolumn9.xcell1_qb)=0
.ic v(xcore.xcolumn9.xcell2_q)={vdd}         v(xcore.xcolumn9.xcell2_qb)=0
.ic v(xcore.xcolumn9.xcell3_q)={vdd}         v(xcore.xcolumn9.xcell3_qb)=0
.ic v(xcore.xcolumn9.xcell4_q)={vdd}         v(xcore.xcolumn9.xcell4_qb)=0
.ic v(xcore.xcolumn9.xcell5_q)={vdd}         v(xcore.xcolumn9.xcell5_qb)=0
.ic v(xcore.xcolumn9.xcell6_q)={vdd}         v(xcore.xcolumn9.xcell6_qb)=0
.ic v(xcore.xcolumn9.xcell7_q)={vdd}         v(xcore.xcolumn9.xcell7_qb)=0
.ic v(xcore.xcolumn9.xcell8_q)={vdd}         v(xcore.xcolumn9.xcell8_qb)=0
.ic v(xcore.xcolumn9.xcell9_q)={vdd}         v(xcore.xcolumn9.xcell9_qb)=0
.ic v(xcore.xcolumn9.xcell10_q)={vdd}        v(xcore.xcolumn9.xcell10_qb)=0
.ic v(xcore.xcolumn9.xcell11_q)={vdd}        v(xcore.xcolumn9.xcell11_qb)=0
.ic v(xcore.xcolumn9.xcell12_q)={vdd}        v(xcore.xcolumn9.xcell12_qb)=0
.ic v(xcore.xcolumn9.xcell13_q)={vdd}        v(xcore.xcolumn9.xcell13_qb)=0
.ic v(xcore.xcolumn9.xcell14_q)={vdd}        v(xcore.xcolumn9.xcell14_qb)=0
.ic v(xcore.xcolumn9.xcell15_q)=0            v(xcore.xcolumn9.xcell15_qb)={vdd}
.ic v(xcore.xcolumn10.xcell0_q)=0            v(xcore.xcolumn10.xcell0_qb)={vdd}
.ic v(xcore.xcolumn10.xcell1_q)=0            v(xcore.xcolumn10.xcell1_qb)={vdd}
.ic v(xcore.xcolumn10.xcell2_q)=0            v(xcore.xcolumn10.xcell2_qb)={vdd}
.ic v(xcore.xcolumn10.xcell3_q)=0            v(xcore.xcolumn10.xcell3_qb)={vdd}
.ic v(xcore.xcolumn10.xcell4_q)=0            v(xcore.xcolumn10.xcell4_qb)={vdd}
.ic v(xcore.xcolumn10.xcell5_q)=0            v(xcore.xcolumn10.xcell5_qb)={vdd}
.ic v(xcore.xcolumn10.xcell6_q)=0            v(xcore.xcolumn10.xcell6_qb)={vdd}
.ic v(xcore.xcolumn10.xcell7_q)=0            v(xcore.xcolumn10.xcell7_qb)={vdd}
.ic v(xcore.xcolumn10.xcell8_q)=0            v(xcore.xcolumn10.xcell8_qb)={vdd}
.ic v(xcore.xcolumn10.xcell9_q)=0            v(xcore.xcolumn10.xcell9_qb)={vdd}
.ic v(xcore.xcolumn10.xcell10_q)=0           v(xcore.xcolumn10.xcell10_qb)={vdd}
.ic v(xcore.xcolumn10.xcell11_q)=0           v(xcore.xcolumn10.xcell11_qb)={vdd}
.ic v(xcore.xcolumn10.xcell12_q)=0           v(xcore.xcolumn10.xcell12_qb)={vdd}
.ic v(xcore.xcolumn10.xcell13_q)=0           v(xcore.xcolumn10.xcell13_qb)={vdd}
.ic v(xcore.xcolumn10.xcell14_q)=0           v(xcore.xcolumn10.xcell14_qb)={vdd}
.ic v(xcore.xcolumn10.xcell15_q)={vdd}       v(xcore.xcolumn10.xcell15_qb)=0
.ic v(xcore.xcolumn11.xcell0_q)={vdd}        v(xcore.xcolumn11.xcell0_qb)=0
.ic v(xcore.xcolumn11.xcell1_q)={vdd}        v(xcore.xcolumn11.xcell1_qb)=0
.ic v(xcore.xcolumn11.xcell2_q)={vdd}        v(xcore.xcolumn11.xcell2_qb)=0
.ic v(xcore.xcolumn11.xcell3_q)={vdd}        v(xcore.xcolumn11.xcell3_qb)=0
.ic v(xcore.xcolumn11.xcell4_q)={vdd}        v(xcore.xcolumn11.xcell4_qb)=0
.ic v(xcore.xcolumn11.xcell5_q)={vdd}        v(xcore.xcolumn11.xcell5_qb)=0
.ic v(xcore.xcolumn11.xcell6_q)={vdd}        v(xcore.xcolumn11.xcell6_qb)=0
.ic v(xcore.xcolumn11.xcell7_q)={vdd}        v(xcore.xcolumn11.xcell7_qb)=0
.ic v(xcore.xcolumn11.xcell8_q)={vdd}        v(xcore.xcolumn11.xcell8_qb)=0
.ic v(xcore.xcolumn11.xcell9_q)={vdd}        v(xcore.xcolumn11.xcell9_qb)=0
.ic v(xcore.xcolumn11.xcell10_q)={vdd}       v(xcore.xcolumn11.xcell10_qb)=0
.ic v(xcore.xcolumn11.xcell11_q)={vdd}       v(xcore.xcolumn11.xcell11_qb)=0
.ic v(xcore.xcolumn11.xcell12_q)={vdd}       v(xcore.xcolumn11.xcell12_qb)=0
.ic v(xcore.xcolumn11.xcell13_q)={vdd}       v(xcore.xcolumn11.xcell13_qb)=0
.ic v(xcore.xcolumn11.xcell14_q)={vdd}       v(xcore.xcolumn11.xcell14_qb)=0
.ic v(xcore.xcolumn11.xcell15_q)=0           v(xcore.xcolumn11.xcell15_qb)={vdd}
.ic v(xcore.xcolumn12.xcell0_q)=0            v(xcore.xcolumn12.xcell0_qb)={vdd}
.ic v(xcore.xcolumn12.xcell1_q)=0            v(xcore.xcolumn12.xcell1_qb)={vdd}
.ic v(xcore.xcolumn12.xcell2_q)=0            v(xcore.xcolumn12.xcell2_qb)={vdd}
.ic v(xcore.xcolumn12.xcell3_q)=0            v(xcore.xcolumn12.xcell3_qb)={vdd}
.ic v(xcore.xcolumn12.xcell4_q)=0            v(xcore.xcolumn12.xcell4_qb)={vdd}
.ic v(xcore.xcolumn12.xcell5_q)=0            v(xcore.xcolumn12.xcell5_qb)={vdd}
.ic v(xcore.xcolumn12.xcell6_q)=0            v(xcore.xcolumn12.xcell6_qb)={vdd}
.ic v(xcore.xcolumn12.xcell7_q)=0            v(xcore.xcolumn12.xcell7_qb)={vdd}
.ic v(xcore.xcolumn12.xcell8_q)=0            v(xcore.xcolumn12.xcell8_qb)={vdd}
.ic v(xcore.xcolumn12.xcell9_q)=0            v(xcore.xcolumn12.xcell9_qb)={vdd}
.ic v(xcore.xcolumn12.xcell10_q)=0           v(xcore.xcolumn12.xcell10_qb)={vdd}
.ic v(xcore.xcolumn12.xcell11_q)=0           v(xcore.xcolumn12.xcell11_qb)={vdd}
.ic v(xcore.xcolumn12.xcell12_q)=0           v(xcore.xcolumn12.xcell12_qb)={vdd}
.ic v(xcore.xcolumn12.xcell13_q)=0           v(xcore.xcolumn12.xcell13_qb)={vdd}
.ic v(xcore.xcolumn12.xcell14_q)=0           v(xcore.xcolumn12.xcell14_qb)={vdd}
.ic v(xcore.xcolumn12.xcell15_q)={vdd}       v(xcore.xcolumn12.xcell15_qb)=0
.ic v(xcore.xcolumn13.xcell0_q)={vdd}        v(xcore.xcolumn13.xcell0_qb)=0
.ic v(xcore.xcolumn13.xcell1_q)={vdd}        v(xcore.xcolumn13.xcell1_qb)=0
.ic v(xcore.xcolumn13.xcell2_q)={vdd}        v(xcore.xcolumn13.xcell2_qb)=0
.ic v(xcore.xcolumn13.xcell3_q)={vdd}        v(xcore.xcolumn13.xcell3_qb)=0
.ic v(xcore.xcolumn13.xcell4_q)={vdd}        v(xcore.xcolumn13.xcell4_qb)=0
.ic v(xcore.xcolumn13.xcell5_q)={vdd}        v(xcore.xcolumn13.xcell5_qb)=0
.ic v(xcore.xcolumn13.xcell6_q)={vdd}        v(xcore.xcolumn13.xcell6_qb)=0
.ic v(xcore.xcolumn13.xcell7_q)={vdd}        v(xcore.xcolumn13.xcell7_qb)=0
.ic v(xcore.xcolumn13.xcell8_q)={vdd}        v(xcore.xcolumn13.xcell8_qb)=0
.ic v(xcore.xcolumn13.xcell9_q)={vdd}        v(xcore.xcolumn13.xcell9_qb)=0
.ic v(xcore.xcolumn13.xcell10_q)={vdd}       v(xcore.xcolumn13.xcell10_qb)=0
.ic v(xcore.xcolumn13.xcell11_q)={vdd}       v(xcore.xcolumn13.xcell11_qb)=0
.ic v(xcore.xcolumn13.xcell12_q)={vdd}       v(xcore.xcolumn13.xcell12_qb)=0
.ic v(xcore.xcolumn13.xcell13_q)={vdd}       v(xcore.xcolumn13.xcell13_qb)=0
.ic v(xcore.xcolumn13.xcell14_q)={vdd}       v(xcore.xcolumn13.xcell14_qb)=0
.ic v(xcore.xcolumn13.xcell15_q)=0           v(xcore.xcolumn13.xcell15_qb)={vdd}
.ic v(xcore.xcolumn14.xcell0_q)=0            v(xcore.xcolumn14.xcell0_qb)={vdd}
.ic v(xcore.xcolumn14.xcell1_q)=0            v(xcore.xcolumn14.xcell1_qb)={vdd}
.ic v(xcore.xcolumn14.xcell2_q)=0            v(xcore.xcolumn14.xcell2_qb)={vdd}
.ic v(xcore.xcolumn14.xcell3_q)=0            v(xcore.xcolumn14.xcell3_qb)={vdd}
.ic v(xcore.xcolumn14.xcell4_q)=0            v(xcore.xcolumn14.xcell4_qb)={vdd}
.ic v(xcore.xcolumn14.xcell5_q)=0            v(xcore.xcolumn14.xcell5_qb)={vdd}
.ic v(xcore.xcolumn14.xcell6_q)=0            v(xcore.xcolumn14.xcell6_qb)={vdd}
.ic v(xcore.xcolumn14.xcell7_q)=0            v(xcore.xcolumn14.xcell7_qb)={vdd}
.ic v(xcore.xcolumn14.xcell8_q)=0            v(xcore.xcolumn14.xcell8_qb)={vdd}
.ic v(xcore.xcolumn14.xcell9_q)=0            v(xcore.xcolumn14.xcell9_qb)={vdd}
.ic v(xcore.xcolumn14.xcell10_q)=0           v(xcore.xcolumn14.xcell10_qb)={vdd}
.ic v(xcore.xcolumn14.xcell11_q)=0           v(xcore.xcolumn14.xcell11_qb)={vdd}
.ic v(xcore.xcolumn14.xcell12_q)=0           v(xcore.xcolumn14.xcell12_qb)={vdd}
.ic v(xcore.xcolumn14.xcell13_q)=0           v(xcore.xcolumn14.xcell13_qb)={vdd}
.ic v(xcore.xcolumn14.xcell14_q)=0           v(xcore.xcolumn14.xcell14_qb)={vdd}
.ic v(xcore.xcolumn14.xcell15_q)={vdd}       v(xcore.xcolumn14.xcell15_qb)=0
.ic v(xcore.xcolumn15.xcell0_q)={vdd}        v(xcore.xcolumn15.xcell0_qb)=0
.ic v(xcore.xcolumn15.xcell1_q)={vdd}        v(xcore.xcolumn15.xcell1_qb)=0
.ic v(xcore.xcolumn15.xcell2_q)={vdd}        v(xcore.xcolumn15.xcell2_qb)=0
.ic v(xcore.xcolumn15.xcell3_q)={vdd}        v(xcore.xcolumn15.xcell3_qb)=0
.ic v(xcore.xcolumn15.xcell4_q)={vdd}        v(xcore.xcolumn15.xcell4_qb)=0
.ic v(xcore.xcolumn15.xcell5_q)={vdd}        v(xcore.xcolumn15.xcell5_qb)=0
.ic v(xcore.xcolumn15.xcell6_q)={vdd}        v(xcore.xcolumn15.xcell6_qb)=0
.ic v(xcore.xcolumn15.xcell7_q)={vdd}        v(xcore.xcolumn15.xcell7_qb)=0
.ic v(xcore.xcolumn15.xcell8_q)={vdd}        v(xcore.xcolumn15.xcell8_qb)=0
.ic v(xcore.xcolumn15.xcell9_q)={vdd}        v(xcore.xcolumn15.xcell9_qb)=0
.ic v(xcore.xcolumn15.xcell10_q)={vdd}       v(xcore.xcolumn15.xcell10_qb)=0
.ic v(xcore.xcolumn15.xcell11_q)={vdd}       v(xcore.xcolumn15.xcell11_qb)=0
.ic v(xcore.xcolumn15.xcell12_q)={vdd}       v(xcore.xcolumn15.xcell12_qb)=0
.ic v(xcore.xcolumn15.xcell13_q)={vdd}       v(xcore.xcolumn15.xcell13_qb)=0
.ic v(xcore.xcolumn15.xcell14_q)={vdd}       v(xcore.xcolumn15.xcell14_qb)=0
.ic v(xcore.xcolumn15.xcell15_q)=0           v(xcore.xcolumn15.xcell15_qb)={vdd}

* bitlines and the replica bitline start precharged
.ic v(xcore.bl0)={vdd} v(xcore.blb0)={vdd}
.ic v(xcore.bl1)={vdd} v(xcore.blb1)={vdd}
.ic v(xcore.bl2)={vdd} v(xcore.blb2)={vdd}
.ic v(xcore.bl3)={vdd} v(xcore.blb3)={vdd}
.ic v(xcore.bl4)={vdd} v(xcore.blb4)={vdd}
.ic v(xcore.bl5)={vdd} v(xcore.blb5)={vdd}
.ic v(xcore.bl6)={vdd} v(xcore.blb6)={vdd}
.ic v(xcore.bl7)={vdd} v(xcore.blb7)={vdd}
.ic v(xcore.bl8)={vdd} v(xcore.blb8)={vdd}
.ic v(xcore.bl9)={vdd} v(xcore.blb9)={vdd}
.ic v(xcore.bl10)={vdd} v(xcore.blb10)={vdd}
.ic v(xcore.bl11)={vdd} v(xcore.blb11)={vdd}
.ic v(xcore.bl12)={vdd} v(xcore.blb12)={vdd}
.ic v(xcore.bl13)={vdd} v(xcore.blb13)={vdd}
.ic v(xcore.bl14)={vdd} v(xcore.blb14)={vdd}
.ic v(xcore.bl15)={vdd} v(xcore.blb15)={vdd}
.ic v(xcore.xreplica.rbl)={vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* SAE must rise inside the read of row 15, otherwise the deck prints an error
* line and no figure.

.control
save vsup xcore.sae
save xcore.bl0 xcore.blb0 xcore.bl1 xcore.blb1 xcore.bl2 xcore.blb2 xcore.bl3 xcore.blb3
save xcore.bl4 xcore.blb4 xcore.bl5 xcore.blb5 xcore.bl6 xcore.blb6 xcore.bl7 xcore.blb7
save xcore.bl8 xcore.blb8 xcore.bl9 xcore.blb9 xcore.bl10 xcore.blb10 xcore.bl11 xcore.blb11
save xcore.bl12 xcore.blb12 xcore.bl13 xcore.blb13 xcore.bl14 xcore.blb14 xcore.bl15 xcore.blb15
* The trapezoidal rule needs the 20 ps step cap, without which the core reads
* wrong words. The run ends 0.8 ns after SAE rises at ss, since nothing later
* is measured.
tran 20p 11n 0 20p uic

let supply = v(vsup)[0]
let half   = supply / 2

* each column's differential has the sign of the data that row 15 holds there,
* and the figure is the smallest of the 16
let signal0  = v(xcore.bl0) - v(xcore.blb0)
let signal1  = v(xcore.blb1) - v(xcore.bl1)
let signal2  = v(xcore.bl2) - v(xcore.blb2)
let signal3  = v(xcore.blb3) - v(xcore.bl3)
let signal4  = v(xcore.bl4) - v(xcore.blb4)
let signal5  = v(xcore.blb5) - v(xcore.bl5)
let signal6  = v(xcore.bl6) - v(xcore.blb6)
let signal7  = v(xcore.blb7) - v(xcore.bl7)
let signal8  = v(xcore.bl8) - v(xcore.blb8)
let signal9  = v(xcore.blb9) - v(xcore.bl9)
let signal10 = v(xcore.bl10) - v(xcore.blb10)
let signal11 = v(xcore.blb11) - v(xcore.bl11)
let signal12 = v(xcore.bl12) - v(xcore.blb12)
let signal13 = v(xcore.blb13) - v(xcore.bl13)
let signal14 = v(xcore.bl14) - v(xcore.blb14)
let signal15 = v(xcore.blb15) - v(xcore.bl15)

let t_sae = -1
meas tran t_sae when v(xcore.sae)=$&half rise=1 td=7.5n
if t_sae lt 7.5n
  echo "Error: SAE did not rise in the code-3 read"
else
  let dv = 10
  meas tran dv0 find signal0 at=$&t_sae
  if dv0 lt dv
    let dv = dv0
  end
  meas tran dv1 find signal1 at=$&t_sae
  if dv1 lt dv
    let dv = dv1
  end
  meas tran dv2 find signal2 at=$&t_sae
  if dv2 lt dv
    let dv = dv2
  end
  meas tran dv3 find signal3 at=$&t_sae
  if dv3 lt dv
    let dv = dv3
  end
  meas tran dv4 find signal4 at=$&t_sae
  if dv4 lt dv
    let dv = dv4
  end
  meas tran dv5 find signal5 at=$&t_sae
  if dv5 lt dv
    let dv = dv5
  end
  meas tran dv6 find signal6 at=$&t_sae
  if dv6 lt dv
    let dv = dv6
  end
  meas tran dv7 find signal7 at=$&t_sae
  if dv7 lt dv
    let dv = dv7
  end
  meas tran dv8 find signal8 at=$&t_sae
  if dv8 lt dv
    let dv = dv8
  end
  meas tran dv9 find signal9 at=$&t_sae
  if dv9 lt dv
    let dv = dv9
  end
  meas tran dv10 find signal10 at=$&t_sae
  if dv10 lt dv
    let dv = dv10
  end
  meas tran dv11 find signal11 at=$&t_sae
  if dv11 lt dv
    let dv = dv11
  end
  meas tran dv12 find signal12 at=$&t_sae
  if dv12 lt dv
    let dv = dv12
  end
  meas tran dv13 find signal13 at=$&t_sae
  if dv13 lt dv
    let dv = dv13
  end
  meas tran dv14 find signal14 at=$&t_sae
  if dv14 lt dv
    let dv = dv14
  end
  meas tran dv15 find signal15 at=$&t_sae
  if dv15 lt dv
    let dv = dv15
  end
  let dv_mv = 1000 * dv
  print dv_mv
end
.endc

.end
