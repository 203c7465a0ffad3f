* macro.sp    whole sram16x16 macro: calibration, march, alternating phase
* ------------------------------------------------------------------------------

.include spice/sram16x16_core.sp
.include benches/macro_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VDD  0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Clock and reset through kit drivers on the bench supply
* ------------------------------------------------------------------------------

vclk  clk_src 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
xclk  CLK clk_src VDRV 0 sg13g2_buf_4

* reset released 1 ns after a rising edge, far from the launch edge
vrst  rst_src 0 pwl(0 0 16n 0 16.05n {vdd})
xrst  RST_N rst_src VDRV 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Controller and tester (Icarus through d_cosim)
* ------------------------------------------------------------------------------

xcosim CLK RST_N EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ CEN CWE CADDR0 CADDR1 CADDR2 CADDR3
+ CDIN0 CDIN1 CDIN2 CDIN3 CDIN4 CDIN5 CDIN6 CDIN7 CDIN8 CDIN9 CDIN10 CDIN11 CDIN12 CDIN13 CDIN14 CDIN15
+ CODE0 CODE1 CAL_DONE CAL_PASS CAL_CODE0 CAL_CODE1
+ EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PHASE FINISHED MERR0 MERR1 MERR2 MERR3 MERR4 MERR5 MERR6 MERR7 HERR0 HERR1 HERR2 HERR3 HERR4 HERR5 HERR6 HERR7
+ VDD VDRV 0 macro_cosim

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xcore CLK CEN CWE CADDR0 CADDR1 CADDR2 CADDR3
+ CDIN0 CDIN1 CDIN2 CDIN3 CDIN4 CDIN5 CDIN6 CDIN7 CDIN8 CDIN9 CDIN10 CDIN11 CDIN12 CDIN13 CDIN14 CDIN15
+ CODE0 CODE1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD 0 sram16x16_core

* DOUT loads: a kit buffer input and 20 fF each
xload0 sense0 DOUT0 VDRV 0 sg13g2_buf_1
cload0 DOUT0 0 20f
xload1 sense1 DOUT1 VDRV 0 sg13g2_buf_1
cload1 DOUT1 0 20f
xload2 sense2 DOUT2 VDRV 0 sg13g2_buf_1
cload2 DOUT2 0 20f
xload3 sense3 DOUT3 VDRV 0 sg13g2_buf_1
cload3 DOUT3 0 20f
xload4 sense4 DOUT4 VDRV 0 sg13g2_buf_1
cload4 DOUT4 0 20f
xload5 sense5 DOUT5 VDRV 0 sg13g2_buf_1
cload5 DOUT5 0 20f
xload6 sense6 DOUT6 VDRV 0 sg13g2_buf_1
cload6 DOUT6 0 20f
xload7 sense7 DOUT7 VDRV 0 sg13g2_buf_1
cload7 DOUT7 0 20f
xload8 sense8 DOUT8 VDRV 0 sg13g2_buf_1
cload8 DOUT8 0 20f
xload9 sense9 DOUT9 VDRV 0 sg13g2_buf_1
cload9 DOUT9 0 20f
xload10 sense10 DOUT10 VDRV 0 sg13g2_buf_1
cload10 DOUT10 0 20f
xload11 sense11 DOUT11 VDRV 0 sg13g2_buf_1
cload11 DOUT11 0 20f
xload12 sense12 DOUT12 VDRV 0 sg13g2_buf_1
cload12 DOUT12 0 20f
xload13 sense13 DOUT13 VDRV 0 sg13g2_buf_1
cload13 DOUT13 0 20f
xload14 sense14 DOUT14 VDRV 0 sg13g2_buf_1
cload14 DOUT14 0 20f
xload15 sense15 DOUT15 VDRV 0 sg13g2_buf_1
cload15 DOUT15 0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The run stops once the tester has finished, so a corner that calibrates in
* one march does not simulate the time that four marches would take.

.control
set wr_singlescale
set wr_vecnames
save CLK PHASE FINISHED vcore#branch CAL_DONE CAL_PASS CAL_CODE0 CAL_CODE1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ MERR0 MERR1 MERR2 MERR3 MERR4 MERR5 MERR6 MERR7 HERR0 HERR1 HERR2 HERR3 HERR4 HERR5 HERR6 HERR7
+ xcore.xdelay.sel0 xcore.xdelay.sel1 xcore.xdelay.sel2 xcore.xdelay.sel3
stop when v(finished) > 0.6
tran 50p 1.75u
let half = 0.6
let last = length(time) - 1
let finished_seen = v(finished)[last] gt half
let march_errors = + 1*(v(merr0)[last] gt half) + 2*(v(merr1)[last] gt half) + 4*(v(merr2)[last] gt half) + 8*(v(merr3)[last] gt half) + 16*(v(merr4)[last] gt half) + 32*(v(merr5)[last] gt half) + 64*(v(merr6)[last] gt half) + 128*(v(merr7)[last] gt half)
let hold_errors = + 1*(v(herr0)[last] gt half) + 2*(v(herr1)[last] gt half) + 4*(v(herr2)[last] gt half) + 8*(v(herr3)[last] gt half) + 16*(v(herr4)[last] gt half) + 32*(v(herr5)[last] gt half) + 64*(v(herr6)[last] gt half) + 128*(v(herr7)[last] gt half)
let cal_done = v(cal_done)[last] gt half
let cal_pass = v(cal_pass)[last] gt half
let cal_code = (v(cal_code0)[last] gt half) + 2*(v(cal_code1)[last] gt half)
let sel0 = v(xcore.xdelay.sel0)[last] gt half
let sel1 = v(xcore.xdelay.sel1)[last] gt half
let sel2 = v(xcore.xdelay.sel2)[last] gt half
let sel3 = v(xcore.xdelay.sel3)[last] gt half
let code_match = (sel0 + sel1 + sel2 + sel3 eq 1) and (sel1 + 2*sel2 + 3*sel3 eq cal_code)
print finished_seen march_errors hold_errors cal_done cal_pass cal_code code_match
wrdata macro_wave.txt CLK PHASE vcore#branch DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
.endc

.end
