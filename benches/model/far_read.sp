* far_read.sp    far-column bitline differential after WL15 rises
* ------------------------------------------------------------------------------

.include build/xschem/wl_driver.spice
.include build/xschem/bitcell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand. The model command sets cwl to the WL15 wiring of
* the extracted column.
.param vdd=1.2
.param cwl=2.09f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Precharge ends at 0.3 ns and WL_EN rises at 0.5 ns, both from kit drivers.
* The row-15 driver then lifts WL15 as in the decoder.

vpch   pch_src   0 pwl(0 0 0.3n 0 0.35n {vdd})
xpch   PCH_B     pch_src   VDRV 0 sg13g2_buf_4
vwl    wl_src    0 pwl(0 0 0.5n 0 0.55n {vdd})
xwl_en WL_EN     wl_src    VDRV 0 sg13g2_buf_4
vlow   low_src   0 0
xlow   LOW       low_src   VDRV 0 sg13g2_buf_4

xrow   WL_EN VSUP VSUP WL15 VSUP 0 wl_driver
xcwl0  WL15 0 cparasitic c=1f

* ------------------------------------------------------------------------------
* Far column and WL15 load
* ------------------------------------------------------------------------------
* The far column is the extracted one. Row 15 holds 0 and rows 0 to 14 hold 1,
* so the 15 near cells leak against the far cell that is read. The other 15
* columns are their row-15 cell and the extracted wiring of WL15.

xfar BL BLB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15 PCH_B LOW LOW LOW SO SOB VSUP 0 column

xcell0  VSUP VSUP WL15 VSUP 0 bitcell
xcell1  VSUP VSUP WL15 VSUP 0 bitcell
xcell2  VSUP VSUP WL15 VSUP 0 bitcell
xcell3  VSUP VSUP WL15 VSUP 0 bitcell
xcell4  VSUP VSUP WL15 VSUP 0 bitcell
xcell5  VSUP VSUP WL15 VSUP 0 bitcell
xcell6  VSUP VSUP WL15 VSUP 0 bitcell
xcell7  VSUP VSUP WL15 VSUP 0 bitcell
xcell8  VSUP VSUP WL15 VSUP 0 bitcell
xcell9  VSUP VSUP WL15 VSUP 0 bitcell
xcell10 VSUP VSUP WL15 VSUP 0 bitcell
xcell11 VSUP VSUP WL15 VSUP 0 bitcell
xcell12 VSUP VSUP WL15 VSUP 0 bitcell
xcell13 VSUP VSUP WL15 VSUP 0 bitcell
xcell14 VSUP VSUP WL15 VSUP 0 bitcell

cwl WL15 0 {15 * cwl}

.ic v(BL)={vdd} v(BLB)={vdd}
.ic v(xfar.xcell0_q)={vdd} v(xfar.xcell0_qb)=0
.ic v(xfar.xcell1_q)={vdd} v(xfar.xcell1_qb)=0
.ic v(xfar.xcell2_q)={vdd} v(xfar.xcell2_qb)=0
.ic v(xfar.xcell3_q)={vdd} v(xfar.xcell3_qb)=0
.ic v(xfar.xcell4_q)={vdd} v(xfar.xcell4_qb)=0
.ic v(xfar.xcell5_q)={vdd} v(xfar.xcell5_qb)=0
.ic v(xfar.xcell6_q)={vdd} v(xfar.xcell6_qb)=0
.ic v(xfar.xcell7_q)={vdd} v(xfar.xcell7_qb)=0
.ic v(xfar.xcell8_q)={vdd} v(xfar.xcell8_qb)=0
.ic v(xfar.xcell9_q)={vdd} v(xfar.xcell9_qb)=0
.ic v(xfar.xcell10_q)={vdd} v(xfar.xcell10_qb)=0
.ic v(xfar.xcell11_q)={vdd} v(xfar.xcell11_qb)=0
.ic v(xfar.xcell12_q)={vdd} v(xfar.xcell12_qb)=0
.ic v(xfar.xcell13_q)={vdd} v(xfar.xcell13_qb)=0
.ic v(xfar.xcell14_q)={vdd} v(xfar.xcell14_qb)=0
.ic v(xfar.xcell15_q)=0 v(xfar.xcell15_qb)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save wl15 bl blb
* the 20 ps step cap of every core deck
tran 20p 3.5n 0 20p uic
wrdata far_read_wave.txt wl15 bl blb
.endc

.end
