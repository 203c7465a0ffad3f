* core_write.sp    one write of row 15 on the transistor core
* ------------------------------------------------------------------------------

.include spice/sram16x16_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* default for runs by hand
.param vdd=1.2

* The run starts from the stored data with uic, as the ladder bench does, with
* RST high for the first nanosecond.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One write of 0x0000 to row 15 on the rising edge at 2.5 ns.

vclk   clk_src   0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk   CLK       clk_src   VDRV 0 sg13g2_buf_4

vrst   rst_src   0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst   RST       rst_src   VDRV 0 sg13g2_buf_1

vhigh  high_src  0 {vdd}
xen    EN        high_src  VDRV 0 sg13g2_buf_1
xwe    WE        high_src  VDRV 0 sg13g2_buf_1
xaddr0 ADDR0     high_src  VDRV 0 sg13g2_buf_1
xaddr1 ADDR1     high_src  VDRV 0 sg13g2_buf_1
xaddr2 ADDR2     high_src  VDRV 0 sg13g2_buf_1
xaddr3 ADDR3     high_src  VDRV 0 sg13g2_buf_1

vcode  code_src  0 0
xcode0 CODE0     code_src  VDRV 0 sg13g2_buf_1
xcode1 CODE1     code_src  VDRV 0 sg13g2_buf_1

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
* Row 15 holds 0x5555 and rows 0 to 14 hold 0xAAAA, as in the ladder bench, so
* the write flips the far cell in every even column.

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

.control
save clk vsup xcore.wl15 xcore.xcolumn0.xcell15_q
* the 20 ps step cap of every core deck
tran 20p 7.5n 0 20p uic

let half     = v(vsup)[0] / 2
let t_clk    = -1
let t_wl_on  = -1
let t_wl_off = -1
let t_flip   = -1
meas tran t_clk    when v(clk)=$&half                     rise=1 td=2.5n
meas tran t_wl_on  when v(xcore.wl15)=$&half              rise=1 td=2.5n
meas tran t_wl_off when v(xcore.wl15)=$&half              fall=1 td=2.5n
meas tran t_flip   when v(xcore.xcolumn0.xcell15_q)=$&half fall=1 td=2.5n

let core_write_window_ps = 1e12 * (t_wl_off - t_wl_on)
print t_clk t_wl_on t_wl_off t_flip core_write_window_ps
.endc

.end
