* far_read.sp    far-column bitline differential at SAE
* ------------------------------------------------------------------------------

.include build/xschem/wl_driver.spice
.include build/xschem/bitcell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand. The model command sets cwl to the WL15 wiring of
* the extracted column and places the two SAE edges at the code-0 and code-3
* sense times.
.param vdd=1.2
.param cwl=2.09f
.param t_sae_early=2.5n
.param t_sae_late=3.5n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Precharge ends at 1.3 ns and WL_EN rises at 1.5 ns, both from kit drivers.
* The row-15 driver then lifts WL15 as in the decoder. The first nanosecond
* lets the amplifiers and the SAE drivers settle from the start with uic while
* precharge holds the bitlines. Each far column gets its own SAE edge, because
* SAE kicks charge back into the bitlines as it rises and the differential is
* taken at SAE 50%, as in the ladder bench. The slowest of the kit's delay
* gates drives SAE, whose edge is then close to the SAE driver's.

vpch   pch_src   0 pwl(0 0 1.3n 0 1.35n {vdd})
xpch   PCH_B     pch_src   VDRV 0 sg13g2_buf_4
vwl    wl_src    0 pwl(0 0 1.5n 0 1.55n {vdd})
xwl_en WL_EN     wl_src    VDRV 0 sg13g2_buf_4
vlow   low_src   0 0
xlow   LOW       low_src   VDRV 0 sg13g2_buf_4

vsae0  sae0_src  0 pwl(0 0 {t_sae_early} 0 {t_sae_early+50p} {vdd})
xsae0  SAE0      sae0_src  VDRV 0 sg13g2_dlygate4sd3_1
vsae3  sae3_src  0 pwl(0 0 {t_sae_late} 0 {t_sae_late+50p} {vdd})
xsae3  SAE3      sae3_src  VDRV 0 sg13g2_dlygate4sd3_1

xrow   WL_EN VSUP VSUP WL15 VSUP 0 wl_driver
* wire from the driver to the first column, 1 fF as in the decoder
xcwl0  WL15 0 cparasitic c=1f

* ------------------------------------------------------------------------------
* Far columns and WL15 load
* ------------------------------------------------------------------------------
* Two far columns are the extracted one, each with the input stage and the SAE
* gates of its output latch. Row 15 holds 0 and rows 0 to 14 hold 1, so the 15
* near cells leak against the far cell that is read. The other 14 columns are
* their row-15 cell and the extracted wiring of WL15.

xfar0 BL0 BLB0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15 PCH_B LOW LOW SAE0 SO0 SOB0 VSUP 0 column
xin0  SO0 SOB0 VSUP 0 latch_input
xgate0 SAE0 0 latch_sae
xfar3 BL3 BLB3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15 PCH_B LOW LOW SAE3 SO3 SOB3 VSUP 0 column
xin3  SO3 SOB3 VSUP 0 latch_input
xgate3 SAE3 0 latch_sae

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

cwl WL15 0 {14 * cwl}

.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL3)={vdd} v(BLB3)={vdd}
.ic v(xfar0.xcell0_q)={vdd} v(xfar0.xcell0_qb)=0
.ic v(xfar0.xcell1_q)={vdd} v(xfar0.xcell1_qb)=0
.ic v(xfar0.xcell2_q)={vdd} v(xfar0.xcell2_qb)=0
.ic v(xfar0.xcell3_q)={vdd} v(xfar0.xcell3_qb)=0
.ic v(xfar0.xcell4_q)={vdd} v(xfar0.xcell4_qb)=0
.ic v(xfar0.xcell5_q)={vdd} v(xfar0.xcell5_qb)=0
.ic v(xfar0.xcell6_q)={vdd} v(xfar0.xcell6_qb)=0
.ic v(xfar0.xcell7_q)={vdd} v(xfar0.xcell7_qb)=0
.ic v(xfar0.xcell8_q)={vdd} v(xfar0.xcell8_qb)=0
.ic v(xfar0.xcell9_q)={vdd} v(xfar0.xcell9_qb)=0
.ic v(xfar0.xcell10_q)={vdd} v(xfar0.xcell10_qb)=0
.ic v(xfar0.xcell11_q)={vdd} v(xfar0.xcell11_qb)=0
.ic v(xfar0.xcell12_q)={vdd} v(xfar0.xcell12_qb)=0
.ic v(xfar0.xcell13_q)={vdd} v(xfar0.xcell13_qb)=0
.ic v(xfar0.xcell14_q)={vdd} v(xfar0.xcell14_qb)=0
.ic v(xfar0.xcell15_q)=0 v(xfar0.xcell15_qb)={vdd}
.ic v(xfar3.xcell0_q)={vdd} v(xfar3.xcell0_qb)=0
.ic v(xfar3.xcell1_q)={vdd} v(xfar3.xcell1_qb)=0
.ic v(xfar3.xcell2_q)={vdd} v(xfar3.xcell2_qb)=0
.ic v(xfar3.xcell3_q)={vdd} v(xfar3.xcell3_qb)=0
.ic v(xfar3.xcell4_q)={vdd} v(xfar3.xcell4_qb)=0
.ic v(xfar3.xcell5_q)={vdd} v(xfar3.xcell5_qb)=0
.ic v(xfar3.xcell6_q)={vdd} v(xfar3.xcell6_qb)=0
.ic v(xfar3.xcell7_q)={vdd} v(xfar3.xcell7_qb)=0
.ic v(xfar3.xcell8_q)={vdd} v(xfar3.xcell8_qb)=0
.ic v(xfar3.xcell9_q)={vdd} v(xfar3.xcell9_qb)=0
.ic v(xfar3.xcell10_q)={vdd} v(xfar3.xcell10_qb)=0
.ic v(xfar3.xcell11_q)={vdd} v(xfar3.xcell11_qb)=0
.ic v(xfar3.xcell12_q)={vdd} v(xfar3.xcell12_qb)=0
.ic v(xfar3.xcell13_q)={vdd} v(xfar3.xcell13_qb)=0
.ic v(xfar3.xcell14_q)={vdd} v(xfar3.xcell14_qb)=0
.ic v(xfar3.xcell15_q)=0 v(xfar3.xcell15_qb)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save wl15 bl0 blb0 bl3 blb3 sae0 sae3
* the 20 ps step cap of every core deck
tran 20p 4.5n 0 20p uic
wrdata far_read_wave.txt wl15 bl0 blb0 bl3 blb3 sae0 sae3
.endc

.end
