* ladder.sp    far-row bitline differential and timing at each code
* ------------------------------------------------------------------------------

.include spice/sram16x16_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand
.param vdd=1.2

* The run starts from the stored data with uic, so no operating point is
* solved. Every node without an initial condition starts at 0 V and settles
* ahead of the first edge, with RST high for the first nanosecond.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The clock rises at 2.5 ns and every 5 ns after, and each input changes on the
* falling edge ahead of its cycle. The code stays at 3 after the last read, so
* that SAE ends as it does once calibration has settled.
*
*   Edge (ns)   Row  Code
*   2.5         15   0
*   7.5         15   1
*   12.5        15   2
*   17.5        0    3
*   22.5        15   3

vclk   clk_src   0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk   CLK       clk_src   VDRV 0 sg13g2_buf_4

vrst   rst_src   0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst   RST       rst_src   VDRV 0 sg13g2_buf_1

ven    en_src    0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
xen    EN        en_src    VDRV 0 sg13g2_buf_1

vwe    we_src    0 0
xwe    WE        we_src    VDRV 0 sg13g2_buf_1

* one source for all four address bits
vaddr  addr_src  0 pwl(0 {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd})
xaddr0 ADDR0     addr_src  VDRV 0 sg13g2_buf_1
xaddr1 ADDR1     addr_src  VDRV 0 sg13g2_buf_1
xaddr2 ADDR2     addr_src  VDRV 0 sg13g2_buf_1
xaddr3 ADDR3     addr_src  VDRV 0 sg13g2_buf_1

vcode0 code0_src 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd})
xcode0 CODE0     code0_src VDRV 0 sg13g2_buf_1
vcode1 code1_src 0 pwl(0 0 10n 0 10.05n {vdd})
xcode1 CODE1     code1_src VDRV 0 sg13g2_buf_1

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
* Each event time starts at -1 and must land inside its own cycle, otherwise the
* deck prints an error line and no figure. A measure that misses keeps its old
* value, and one that finds the event a cycle late would credit a code with the
* signal of the next.
*
* read_margin_ps runs from q15 settling to the latest start of precharge for the
* next cycle, which is the next rising CLK edge less the precharge time (PCH_B
* falling to BL15 back within 5% of the supply) measured after the same read.

.control
save clk vsup xcore.sae xcore.wl15 xcore.wl_en xcore.pch_b xcore.lat_open
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
save dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
save xcore.bl15 xcore.blb15 xcore.xio.q15 xcore.xreplica.rbl
* The trapezoidal rule needs the 20 ps step cap, without which the core reads
* wrong words.
tran 20p 28n 0 20p uic

let supply   = v(vsup)[0]
let half     = supply / 2
let restored = 0.95 * supply
let broken   = 0

* row 15 stores 0 in column 15, so BL15 falls on a right read
let signal = v(xcore.blb15) - v(xcore.bl15)

* events
let t_wl0       = -1
let t_sae0      = -1
let t_sae1      = -1
let t_sae2      = -1
let t_sae3      = -1
let t_clk0      = -1
let t_clk1      = -1
let t_clk2      = -1
let t_clk3      = -1
let t_latch3    = -1
let t_wl_en3    = -1
let t_q3        = -1
let t_dout3     = -1
let t_sae_off3  = -1
let t_pch3      = -1
let t_next      = -1
let dout_before = -1

meas tran t_wl0      when v(xcore.wl15)=$&half     rise=1 td=2.5n
meas tran t_sae0     when v(xcore.sae)=$&half      rise=1 td=2.5n
meas tran t_sae1     when v(xcore.sae)=$&half      rise=1 td=7.5n
meas tran t_sae2     when v(xcore.sae)=$&half      rise=1 td=12.5n
meas tran t_sae3     when v(xcore.sae)=$&half      rise=1 td=22.5n
meas tran t_clk0     when v(clk)=$&half            rise=1 td=2.5n
meas tran t_clk1     when v(clk)=$&half            rise=1 td=7.5n
meas tran t_clk2     when v(clk)=$&half            rise=1 td=12.5n
meas tran t_clk3     when v(clk)=$&half            rise=1 td=22.5n
meas tran t_latch3   when v(xcore.lat_open)=$&half fall=1 td=22.5n
meas tran t_wl_en3   when v(xcore.wl_en)=$&half    rise=1 td=22.5n
meas tran t_q3       when v(xcore.xio.q15)=$&half  fall=1 td=22.5n
* every bit of the code-3 read changes, half of them each way, and the latest
* sets the access
let t_bit0 = -1
let t_bit1 = -1
let t_bit2 = -1
let t_bit3 = -1
let t_bit4 = -1
let t_bit5 = -1
let t_bit6 = -1
let t_bit7 = -1
let t_bit8 = -1
let t_bit9 = -1
let t_bit10 = -1
let t_bit11 = -1
let t_bit12 = -1
let t_bit13 = -1
let t_bit14 = -1
let t_bit15 = -1
meas tran t_bit0  when v(dout0)=$&half  rise=1 td=22.5n
meas tran t_bit1  when v(dout1)=$&half  fall=1 td=22.5n
meas tran t_bit2  when v(dout2)=$&half  rise=1 td=22.5n
meas tran t_bit3  when v(dout3)=$&half  fall=1 td=22.5n
meas tran t_bit4  when v(dout4)=$&half  rise=1 td=22.5n
meas tran t_bit5  when v(dout5)=$&half  fall=1 td=22.5n
meas tran t_bit6  when v(dout6)=$&half  rise=1 td=22.5n
meas tran t_bit7  when v(dout7)=$&half  fall=1 td=22.5n
meas tran t_bit8  when v(dout8)=$&half  rise=1 td=22.5n
meas tran t_bit9  when v(dout9)=$&half  fall=1 td=22.5n
meas tran t_bit10 when v(dout10)=$&half rise=1 td=22.5n
meas tran t_bit11 when v(dout11)=$&half fall=1 td=22.5n
meas tran t_bit12 when v(dout12)=$&half rise=1 td=22.5n
meas tran t_bit13 when v(dout13)=$&half fall=1 td=22.5n
meas tran t_bit14 when v(dout14)=$&half rise=1 td=22.5n
meas tran t_bit15 when v(dout15)=$&half fall=1 td=22.5n
let missed  = 0
let t_dout3 = 0
if t_bit0 lt 22.5n
  let missed = 1
else
  if t_bit0 gt t_dout3
    let t_dout3 = t_bit0
  end
end
if t_bit1 lt 22.5n
  let missed = 1
else
  if t_bit1 gt t_dout3
    let t_dout3 = t_bit1
  end
end
if t_bit2 lt 22.5n
  let missed = 1
else
  if t_bit2 gt t_dout3
    let t_dout3 = t_bit2
  end
end
if t_bit3 lt 22.5n
  let missed = 1
else
  if t_bit3 gt t_dout3
    let t_dout3 = t_bit3
  end
end
if t_bit4 lt 22.5n
  let missed = 1
else
  if t_bit4 gt t_dout3
    let t_dout3 = t_bit4
  end
end
if t_bit5 lt 22.5n
  let missed = 1
else
  if t_bit5 gt t_dout3
    let t_dout3 = t_bit5
  end
end
if t_bit6 lt 22.5n
  let missed = 1
else
  if t_bit6 gt t_dout3
    let t_dout3 = t_bit6
  end
end
if t_bit7 lt 22.5n
  let missed = 1
else
  if t_bit7 gt t_dout3
    let t_dout3 = t_bit7
  end
end
if t_bit8 lt 22.5n
  let missed = 1
else
  if t_bit8 gt t_dout3
    let t_dout3 = t_bit8
  end
end
if t_bit9 lt 22.5n
  let missed = 1
else
  if t_bit9 gt t_dout3
    let t_dout3 = t_bit9
  end
end
if t_bit10 lt 22.5n
  let missed = 1
else
  if t_bit10 gt t_dout3
    let t_dout3 = t_bit10
  end
end
if t_bit11 lt 22.5n
  let missed = 1
else
  if t_bit11 gt t_dout3
    let t_dout3 = t_bit11
  end
end
if t_bit12 lt 22.5n
  let missed = 1
else
  if t_bit12 gt t_dout3
    let t_dout3 = t_bit12
  end
end
if t_bit13 lt 22.5n
  let missed = 1
else
  if t_bit13 gt t_dout3
    let t_dout3 = t_bit13
  end
end
if t_bit14 lt 22.5n
  let missed = 1
else
  if t_bit14 gt t_dout3
    let t_dout3 = t_bit14
  end
end
if t_bit15 lt 22.5n
  let missed = 1
else
  if t_bit15 gt t_dout3
    let t_dout3 = t_bit15
  end
end
if missed eq 1
  let t_dout3 = -1
end
meas tran t_sae_off3 when v(xcore.sae)=$&half      fall=1 td=22.5n
meas tran t_pch3     when v(xcore.pch_b)=$&half    fall=1 td=22.5n
meas tran t_next     when v(clk)=$&half            rise=1 td=27.5n
meas tran dout_before find v(dout15) at=22.5n

* cycle windows
foreach event t_wl0 t_sae0
  let moment = $event
  if moment lt 2.5n | moment gt 7.5n
    echo "Error: $event at $&moment s is outside the code-0 read"
    let broken = 1
  end
end
if t_sae1 lt 7.5n | t_sae1 gt 12.5n
  echo "Error: SAE did not rise in the code-1 read"
  let broken = 1
end
if t_sae2 lt 12.5n | t_sae2 gt 17.5n
  echo "Error: SAE did not rise in the code-2 read"
  let broken = 1
end
foreach event t_sae3 t_clk3 t_latch3 t_wl_en3 t_q3 t_dout3
  let moment = $event
  if moment lt 22.5n | moment gt 27.5n
    echo "Error: $event at $&moment s is outside the code-3 read"
    let broken = 1
  end
end
if t_next lt 27.5n
  echo "Error: the CLK pin did not rise after the code-3 read"
  let broken = 1
end

* order within the code-3 read
if t_sae_off3 lt t_sae3
  echo "Error: SAE did not fall after the code-3 read"
  let broken = 1
end
if t_pch3 lt t_sae3
  echo "Error: precharge started ahead of SAE on the code-3 read"
  let broken = 1
end
if dout_before lt 0.9 * supply
  echo "Error: DOUT15 was not high after the read of row 0"
  let broken = 1
end

if broken eq 0
  * replica bitline range from the first edge on, past the start from uic
  meas tran rbl_max max v(xcore.xreplica.rbl) from=2.5n to=28n
  meas tran rbl_min min v(xcore.xreplica.rbl) from=2.5n to=28n

  meas tran dv0 find signal at=$&t_sae0
  meas tran dv1 find signal at=$&t_sae1
  meas tran dv2 find signal at=$&t_sae2
  meas tran dv3 find signal at=$&t_sae3

  * precharge time, zero when BL15 is already within 5% as precharge starts
  let precharge = 0
  meas tran bl15_at_precharge find v(xcore.bl15) at=$&t_pch3
  if bl15_at_precharge lt restored
    let t_restore3 = -1
    meas tran t_restore3 when v(xcore.bl15)=$&restored rise=1 td=$&t_pch3
    if t_restore3 lt t_pch3
      echo "Error: BL15 did not return within 5% of the supply after the code-3 read"
      let broken = 1
    end
    let precharge = t_restore3 - t_pch3
  end
end

if broken eq 0
  let dv0_mv         = 1000 * dv0
  let dv1_mv         = 1000 * dv1
  let dv2_mv         = 1000 * dv2
  let dv3_mv         = 1000 * dv3
  let dv_mv          = dv3_mv
  let w0_ps          = 1e12 * (t_sae0 - t_wl0)
  let access3_ns     = 1e9 * (t_dout3 - t_clk3)
  let read_margin_ps = 1e12 * (t_next - precharge - t_q3)
  let sae_margin_ps  = 1e12 * (t_next - t_sae_off3)
  let rbl_max_v      = rbl_max
  let rbl_min_v      = rbl_min
  let latch_lead_ps  = 1e12 * (t_wl_en3 - t_latch3)
  let precharge_ps   = 1e12 * precharge
  print dv_mv dv0_mv dv1_mv dv2_mv dv3_mv w0_ps access3_ns read_margin_ps sae_margin_ps
  print rbl_max_v rbl_min_v latch_lead_ps precharge_ps
end
.endc

.end
