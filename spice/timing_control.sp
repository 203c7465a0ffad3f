* timing_control.sp    clock, self-timed access and write timer
* ------------------------------------------------------------------------------

.include build/xschem/inv_1.spice
.include build/xschem/inv_4.spice
.include build/xschem/nand2_1.spice
.include build/xschem/nand3_1.spice
.include build/xschem/nor2_1.spice
.include build/xschem/nor3_1.spice
.include build/xschem/delay_stage.spice
.include build/xschem/wl_driver.spice
.include build/xschem/dwl_load.spice

.subckt timing_control CLK RST EN_L WE_L RDET SAE PCH_B WL_EN DWL WE_EN LAT_OPEN SAE_EN
+ VDD VSS

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

Xclk_b     CLK     clk_b    VDD VSS inv_4
Xclk       clk_b   clk_int  VDD VSS inv_4

* ------------------------------------------------------------------------------
* Write timer
* ------------------------------------------------------------------------------
* RDET itself is an input of the NAND as well as the delayed copy, so WDONE
* drops as soon as precharge lowers RDET and never blocks the next access.

Xtimer1    RDET    timer1   VDD VSS delay_stage
Xtimer2    timer1  timer2   VDD VSS delay_stage
Xwdone_b   WE_L RDET timer2 wdone_b VDD VSS nand3_1
Xwdone     wdone_b wdone    VDD VSS inv_1

* ------------------------------------------------------------------------------
* Wordline enable
* ------------------------------------------------------------------------------

Xstop      SAE wdone stop   VDD VSS nor2_1
* Three gates in parallel drive the 17 NAND3 inputs on WL_EN.
Xwl_en_b1  clk_int EN_L stop wl_en_b VDD VSS nand3_1
Xwl_en_b2  clk_int EN_L stop wl_en_b VDD VSS nand3_1
Xwl_en_b3  clk_int EN_L stop wl_en_b VDD VSS nand3_1
Xwl_en1    wl_en_b WL_EN    VDD VSS inv_4
Xwl_en2    wl_en_b WL_EN    VDD VSS inv_4
Xwl_en3    wl_en_b WL_EN    VDD VSS inv_4

* dummy wordline, the same gate and load as a far wordline
Xdwl       WL_EN VDD VDD DWL VDD VSS wl_driver
* DWL wire as long as a wordline, 37 um x 0.2 fF/um
XCdwl      DWL VSS cparasitic c=7.4f
* 24 access gates here and 8 in the replica column (k = 4) make the 32 of a row
Xdwl_load1 DWL VDD VSS dwl_load
Xdwl_load2 DWL VDD VSS dwl_load
Xdwl_load3 DWL VDD VSS dwl_load

* ------------------------------------------------------------------------------
* Write enable and sense enable
* ------------------------------------------------------------------------------

Xwe_en_b   WL_EN WE_L we_en_b VDD VSS nand2_1
Xwe_en     we_en_b WE_EN    VDD VSS inv_4
* WE_EN wire across 16 columns, 42 um x 0.2 fF/um
XCwe_en    WE_EN VSS cparasitic c=8.4f

Xread      WE_L read        VDD VSS inv_1
Xsae_en_b  clk_int read sae_en_b VDD VSS nand2_1
Xsae_en    sae_en_b SAE_EN  VDD VSS inv_4

* ------------------------------------------------------------------------------
* Precharge and latch open
* ------------------------------------------------------------------------------

* SAE is in the interlock too, so no latch opens while an amplifier drives.
Xidle      WL_EN DWL SAE idle VDD VSS nor3_1
Xpch_n     clk_b idle pch_n VDD VSS nand2_1
Xpch       pch_n pch        VDD VSS inv_1
Xpch_b     pch   PCH_B      VDD VSS inv_4
* PCH_B wire across 16 columns and the replica, 44 um x 0.2 fF/um
XCpch_b    PCH_B VSS cparasitic c=8.8f

* The latches open two gates after precharge, but close at once.
Xlate1     clk_b  late1     VDD VSS inv_1
Xlate2     late1  clk_late  VDD VSS inv_1
Xlat_n     clk_b idle clk_late lat_n VDD VSS nand3_1
Xlat       lat_n LAT_OPEN   VDD VSS inv_4

.ends timing_control
