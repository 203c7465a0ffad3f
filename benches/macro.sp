* macro.sp    whole sram16x16 macro: calibration, march, alternating phase
* ------------------------------------------------------------------------------

.include spice/sram16x16_core.sp
.include benches/macro_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand
.param vdd=1.2

* The core needs a 20 ps step cap (tran's fourth argument) under these
* settings, because without one SAE can rise within a single step and a latch
* then resolves the wrong way.
.option method=trap reltol=1e-3 klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* No node is called VDD, because .param vdd can replace a node of that name.

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Clock and reset through kit drivers on the bench supply
* ------------------------------------------------------------------------------

vclk  clk_src 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
xclk  CLK clk_src VDRV 0 sg13g2_buf_4

* reset released 1 ns after the first rising edge, far from the launch edge
vrst  rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
xrst  RST_N rst_src VDRV 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Controller and tester (Icarus through d_cosim)
* ------------------------------------------------------------------------------

xcosim CLK RST_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ CRST CEN CWE CADDR0 CADDR1 CADDR2 CADDR3
+ CDIN0 CDIN1 CDIN2 CDIN3 CDIN4 CDIN5 CDIN6 CDIN7 CDIN8 CDIN9 CDIN10 CDIN11 CDIN12 CDIN13 CDIN14 CDIN15
+ CODE0 CODE1 CAL_DONE CAL_PASS CAL_CODE0 CAL_CODE1
+ PHASE FINISHED MERR0 MERR1 MERR2 MERR3 MERR4 MERR5 MERR6 MERR7 HERR0 HERR1 HERR2 HERR3 HERR4 HERR5 HERR6 HERR7
+ RCHK0 RCHK1 RCHK2 RCHK3 RCHK4 RCHK5 RCHK6 RCHK7
+ VSUP VDRV 0 macro_cosim

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xcore CLK CRST CEN CWE CADDR0 CADDR1 CADDR2 CADDR3
+ CDIN0 CDIN1 CDIN2 CDIN3 CDIN4 CDIN5 CDIN6 CDIN7 CDIN8 CDIN9 CDIN10 CDIN11 CDIN12 CDIN13 CDIN14 CDIN15
+ CODE0 CODE1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VSUP 0 sram16x16_core

* DOUT loads: a kit inverter input and 20 fF each
xload0  sense0  DOUT0  VDRV 0 sg13g2_inv_1
cload0  DOUT0  0 20f
xload1  sense1  DOUT1  VDRV 0 sg13g2_inv_1
cload1  DOUT1  0 20f
xload2  sense2  DOUT2  VDRV 0 sg13g2_inv_1
cload2  DOUT2  0 20f
xload3  sense3  DOUT3  VDRV 0 sg13g2_inv_1
cload3  DOUT3  0 20f
xload4  sense4  DOUT4  VDRV 0 sg13g2_inv_1
cload4  DOUT4  0 20f
xload5  sense5  DOUT5  VDRV 0 sg13g2_inv_1
cload5  DOUT5  0 20f
xload6  sense6  DOUT6  VDRV 0 sg13g2_inv_1
cload6  DOUT6  0 20f
xload7  sense7  DOUT7  VDRV 0 sg13g2_inv_1
cload7  DOUT7  0 20f
xload8  sense8  DOUT8  VDRV 0 sg13g2_inv_1
cload8  DOUT8  0 20f
xload9  sense9  DOUT9  VDRV 0 sg13g2_inv_1
cload9  DOUT9  0 20f
xload10 sense10 DOUT10 VDRV 0 sg13g2_inv_1
cload10 DOUT10 0 20f
xload11 sense11 DOUT11 VDRV 0 sg13g2_inv_1
cload11 DOUT11 0 20f
xload12 sense12 DOUT12 VDRV 0 sg13g2_inv_1
cload12 DOUT12 0 20f
xload13 sense13 DOUT13 VDRV 0 sg13g2_inv_1
cload13 DOUT13 0 20f
xload14 sense14 DOUT14 VDRV 0 sg13g2_inv_1
cload14 DOUT14 0 20f
xload15 sense15 DOUT15 VDRV 0 sg13g2_inv_1
cload15 DOUT15 0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Four calibration marches, the user march, the alternating phase and their
* idle cycles end by 1.80 us. The run stops once the tester has finished, so a
* corner that calibrates in one march does not simulate the time that four
* marches would take. The run stops at 1.0 V on FINISHED, above the 0.99 V at
* which the end-of-run check counts a high level at 1.32 V, so the last point
* always counts, and above the 0.66 V that an unknown bridge output gives.
*
* 36 reads are due, 32 in the user march and 4 in the alternating phase. Each
* due read that the tester did not check counts as a wrong word. When the
* tester never finished or a counter bit sits at an unknown level, every read
* counts as wrong, and hold_errors and code_match fail too, so that a dead core
* or a run cut short passes no row.

* RBL starts discharged, as after a power-up with DWL high, so the reset and
* the first precharge must bring the replica up before calibration.
.ic v(xcore.xreplica.rbl)=0

.control
set wr_singlescale
set wr_vecnames
save CLK PHASE FINISHED VSUP vcore#branch CAL_DONE CAL_PASS CAL_CODE0 CAL_CODE1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ MERR0 MERR1 MERR2 MERR3 MERR4 MERR5 MERR6 MERR7 HERR0 HERR1 HERR2 HERR3 HERR4 HERR5 HERR6 HERR7
+ RCHK0 RCHK1 RCHK2 RCHK3 RCHK4 RCHK5 RCHK6 RCHK7
+ xcore.xdelay.sel0 xcore.xdelay.sel1 xcore.xdelay.sel2 xcore.xdelay.sel3
stop when v(finished) > 1.0
tran 50p 1.85u 0 20p

* logic levels at the end of the run
let last   = length(time) - 1
let supply = v(vsup)[last]
let high   = 0.75*supply
let low    = 0.25*supply

let finished_seen = v(finished)[last] gt high
let cal_done      = v(cal_done)[last] gt high
let cal_pass      = v(cal_pass)[last] gt high
let cal_code      = (v(cal_code0)[last] gt high) + 2*(v(cal_code1)[last] gt high)

* tester counters
let wrong_words   = 0
let hold_events   = 0
let reads_checked = 0
let unknown_bits  = 0
let weight        = 1
foreach bit 0 1 2 3 4 5 6 7
  let wrong_words   = wrong_words + weight*(v(merr$bit)[last] gt high)
  let hold_events   = hold_events + weight*(v(herr$bit)[last] gt high)
  let reads_checked = reads_checked + weight*(v(rchk$bit)[last] gt high)
  let unknown_bits  = unknown_bits + ((v(merr$bit)[last] gt low) and (v(merr$bit)[last] lt high))
  let unknown_bits  = unknown_bits + ((v(herr$bit)[last] gt low) and (v(herr$bit)[last] lt high))
  let unknown_bits  = unknown_bits + ((v(rchk$bit)[last] gt low) and (v(rchk$bit)[last] lt high))
  let weight        = 2*weight
end

* reads due and not made
let reads_due    = 36
let counted      = finished_seen and (unknown_bits eq 0)
let reads_made   = counted*reads_checked
let march_errors = wrong_words + abs(reads_due - reads_made)
let hold_errors  = hold_events + (counted eq 0)

* selected delay tap against CAL_CODE
let sel0       = v(xcore.xdelay.sel0)[last] gt high
let sel1       = v(xcore.xdelay.sel1)[last] gt high
let sel2       = v(xcore.xdelay.sel2)[last] gt high
let sel3       = v(xcore.xdelay.sel3)[last] gt high
let code_match = counted and ((sel0 + sel1 + sel2 + sel3) eq 1) and ((sel1 + 2*sel2 + 3*sel3) eq cal_code)

print finished_seen reads_checked unknown_bits
print march_errors hold_errors cal_done cal_pass cal_code code_match
wrdata macro_wave.txt CLK PHASE vcore#branch DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
.endc

.end
