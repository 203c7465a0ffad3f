* timing_control.sp    access latch, wordline lead, precharge and write timer
* ------------------------------------------------------------------------------

.include build/xschem/inv_1.spice
.include build/xschem/inv_4.spice
.include build/xschem/nand2_1.spice
.include build/xschem/nand3_1.spice
.include build/xschem/nor2_1.spice
.include build/xschem/nor3_1.spice
.include build/xschem/delay_stage.spice
.include build/xschem/tgate.spice
.include build/xschem/wl_en_driver.spice
.include build/xschem/wl_driver.spice
.include build/xschem/wl_copy_driver.spice
.include build/xschem/dwl_load.spice

.subckt timing_control CLK RST EN_L WE_L RDET FIRE SAE PCH_B WL_EN DWL RPCH_B WE_EN WR_ISO
+ LAT_OPEN RDONE SAE_EN READ VDD VSS

* ------------------------------------------------------------------------------
* Clock buffer and set pulse
* ------------------------------------------------------------------------------

Xclk_b     CLK      clk_b     VDD VSS inv_4
Xclk       clk_b    clk_int   VDD VSS inv_4

* The set pulse lasts five inverter delays after the rising edge, far shorter
* than the earliest reset, which comes from SAE or the write timer.
Xpulse1    clk_int  pulse1    VDD VSS inv_1
Xpulse2    pulse1   pulse2    VDD VSS inv_1
Xpulse3    pulse2   pulse3    VDD VSS inv_1
Xpulse4    pulse3   pulse4    VDD VSS inv_1
Xpulse5    pulse4   pulse5    VDD VSS inv_1
Xset_b     clk_int  pulse5 EN_L set_b VDD VSS nand3_1

* ------------------------------------------------------------------------------
* Access latch
* ------------------------------------------------------------------------------
* Set only on an enabled cycle, reset by SAE, by the write timer or by RST.
* Its reset never waits for the falling clock, so a late read still ends.
* The latch nodes drive one inverter each, so the short set pulse flips them.

Xreset_b   SAE wdone RST reset_b VDD VSS nor3_1
Xact       set_b    act_b     ACT   VDD VSS nand2_1
Xact_b     reset_b  ACT       act_b VDD VSS nand2_1
Xact_n     ACT      act_n     VDD VSS inv_1
Xact_buf   act_n    ACTB      VDD VSS inv_1

* ------------------------------------------------------------------------------
* Replica latch
* ------------------------------------------------------------------------------
* RDET sets the latch and the start of precharge or RST clears it, with the
* clear dominant. RDONE, not RDET, starts the delay line and the write timer
* and holds SAE_EN, so DWL can end at RDET without losing the access.

Xclear_b   pch RST   clear_b   VDD VSS nor2_1
Xrset_b    RDET clear_b rset_b VDD VSS nand2_1
Xrdone     rset_b rdone_b RDONE VDD VSS nand2_1
Xrdone_b   clear_b RDONE rdone_b VDD VSS nand2_1

* ------------------------------------------------------------------------------
* Dummy wordline
* ------------------------------------------------------------------------------
* DWL runs through a copy of a gated predecode line and a row driver, so it
* keeps its lead over the wordline. It ends as soon as the replica latch is
* set, which stops RBL near the detect threshold.

Xdwl_pre   ACTB rdone_b VDD dwl_pre_b VDD VSS nand3_1
Xdwl_par   ACTB rdone_b VDD dwl_pre_b VDD VSS nand3_1
Xdwl_line  dwl_pre_b dwl_line VDD VSS inv_4
* predecode line copy, 54 um at 0.2 fF/um, and three more row-driver inputs
XCdwl_line dwl_line VSS cparasitic c=10.8f
Xdwl_dum1  dwl_line VSS VSS dwl_dum1 VDD VSS wl_driver
Xdwl_dum2  dwl_line VSS VSS dwl_dum2 VDD VSS wl_driver
Xdwl_dum3  dwl_line VSS VSS dwl_dum3 VDD VSS wl_driver
* The set node of the replica latch stops the row driver itself, one gate
* after RDET, and rdone_b then holds it off.
Xdwl       dwl_line rset_b rdone_b DWL VDD VSS wl_driver
* DWL wire, as an extracted wordline across 16 columns
XCdwl      DWL VSS cparasitic c=34.5f

* The replica precharge lets go only once DWL is high, so RBL is held at the
* supply against the channel charge of 32 long access gates on the rising edge,
* and it comes back as DWL falls.
Xrpch_n    ACTB DWL rpch_n    VDD VSS nand2_1
Xrpch      rpch_n   RPCH_B    VDD VSS inv_1

* ------------------------------------------------------------------------------
* Wordline enable, lagging DWL
* ------------------------------------------------------------------------------
* The lag copies the fixed part of the delay line cell for cell: head NAND,
* a transmission gate with three idle ones on its output, and the SAE driver.
* One more delay-line stage ahead of it sets the code-0 window so that code 0
* gives 20 mV to 40 mV at typical. WL_EN falls as soon as the selected tap
* fires on a read, and as soon as the access latch resets on a write.

Xlead1     ACTB     lead1     VDD VSS delay_stage
Xlead2     lead1    lead2     VDD VSS delay_stage
Xlead3     lead2    lead3     VDD VSS delay_stage
Xlead4     lead3    lead4     VDD VSS delay_stage
Xlead_head lead4    VDD       lead_b    VDD VSS nand2_1
Xlead_dum  lead_b   lead_dum  VDD VSS delay_stage
Xlead_tg   lead_b   lead_tap  VDD VSS VDD VSS tgate
Xlead_off1 VSS      lead_tap  VSS VDD VDD VSS tgate
Xlead_off2 VSS      lead_tap  VSS VDD VDD VSS tgate
Xlead_off3 VSS      lead_tap  VSS VDD VDD VSS tgate
Xwl_stop   act_n    FIRE      wl_go     VDD VSS nor2_1
* the delay line's chain and tap wires
XClead1    lead1    VSS cparasitic c=0.6f
XClead2    lead2    VSS cparasitic c=0.6f
XClead3    lead3    VSS cparasitic c=0.6f
XClead4    lead4    VSS cparasitic c=0.6f
XClead_b   lead_b   VSS cparasitic c=2.2f
XClead_tap lead_tap VSS cparasitic c=2.4f
Xlead_fire lead_tap lead_fire VDD VSS inv_1
Xlead_drv  lead_tap wl_go     WL_EN     VDD VSS wl_en_driver
* WL_EN wire to the predecoders, 15 um at 0.2 fF/um
XCwl_en    WL_EN VSS cparasitic c=3f

* ------------------------------------------------------------------------------
* Far-end copy of a wordline
* ------------------------------------------------------------------------------
* Precharge and the input latches wait for this copy to fall, because the
* selected wordline falls a predecoder and a row driver after WL_EN. The copy
* is a quarter of a predecode line and a quarter of a row, so it keeps their
* RC at a quarter of their energy.

Xfar_pre   WL_EN VDD VDD far_pre_b VDD VSS nand3_1
Xfar_line  far_pre_b far_line VDD VSS inv_1
XCfar_line far_line VSS cparasitic c=2.7f
Xwl_far    far_line VDD VDD wl_far VDD VSS wl_copy_driver
* a quarter of an extracted wordline
XCwl_far   wl_far VSS cparasitic c=8.6f
Xfar_load  wl_far VDD VSS dwl_load

* ------------------------------------------------------------------------------
* Write timer
* ------------------------------------------------------------------------------
* RDONE plus a fixed delay that no code changes, started on writes only so
* that reads do not toggle the chain.
* Twelve stages: on the extracted column the far cell's flip at ff, 1.08 V and
* 100 C takes 1078 ps mean and 34 ps sigma, and twelve stages leave 219 ps past
* mean plus 4.5 sigma there. Eight stages, sized on the schematic, left -56 ps.

Xtimer_in  rdone_b  READ      timer_in  VDD VSS nor2_1
Xtimer1    timer_in timer1    VDD VSS delay_stage
Xtimer2    timer1   timer2    VDD VSS delay_stage
Xtimer3    timer2   timer3    VDD VSS delay_stage
Xtimer4    timer3   timer4    VDD VSS delay_stage
Xtimer5    timer4   timer5    VDD VSS delay_stage
Xtimer6    timer5   timer6    VDD VSS delay_stage
Xtimer7    timer6   timer7    VDD VSS delay_stage
Xtimer8    timer7   timer8    VDD VSS delay_stage
Xtimer9    timer8   timer9    VDD VSS delay_stage
Xtimer10   timer9   timer10   VDD VSS delay_stage
Xtimer11   timer10  timer11   VDD VSS delay_stage
Xtimer12   timer11  timer12   VDD VSS delay_stage
Xwdone_b   timer_in timer12   wdone_b   VDD VSS nand2_1
Xwdone     wdone_b  wdone     VDD VSS inv_1

* ------------------------------------------------------------------------------
* Write enable, sense enable and amplifier isolation
* ------------------------------------------------------------------------------

Xwe_en_b   WL_EN WE_L we_en_b VDD VSS nand2_1
Xwe_en     we_en_b  WE_EN     VDD VSS inv_4
* WE_EN wire to the first column, 10 um at 0.2 fF/um. The wire across the
* columns comes from their extraction.
XCwe_en    WE_EN VSS cparasitic c=2f

* SAE_EN holds from RDONE until precharge starts, so the amplifiers stay
* enabled through the whole sense and SAE ends without waiting for the chain.
Xread      WE_L     READ      VDD VSS inv_1
Xsae_en_b  READ RDONE sae_en_b VDD VSS nand2_1
Xsae_en    sae_en_b SAE_EN    VDD VSS inv_4

* WR_ISO takes WE_L only while the access latch is set, so it changes at the
* start of an access, while every bitline and amplifier output is still at
* the supply. A write keeps the amplifiers off the bitlines until the next read.
Xiso_set   ACTB WE_L iso_set_b VDD VSS nand2_1
Xiso_clr   ACTB READ iso_clr_b VDD VSS nand2_1
Xiso       iso_set_b iso_b iso VDD VSS nand2_1
Xiso_b     iso_clr_b iso rst_b iso_b VDD VSS nand3_1
Xiso_drv   iso_b    WR_ISO    VDD VSS inv_4
* WR_ISO wire to the first column, 10 um at 0.2 fF/um
XCwr_iso   WR_ISO VSS cparasitic c=2f

* ------------------------------------------------------------------------------
* Precharge and latch open
* ------------------------------------------------------------------------------

* Precharge needs only the data wordlines down. The amplifiers are isolated
* from the bitlines while SAE is high, and the replica has its own precharge.
Xidle      wl_far   idle      VDD VSS inv_1
Xpch_n     clk_b idle pch_n VDD VSS nand2_1
Xpch       pch_n pch        VDD VSS inv_1
Xpch_b     pch   PCH_B      VDD VSS inv_4
* PCH_B wire to the first column, 10 um at 0.2 fF/um. The wire across the
* columns comes from their extraction.
XCpch_b    PCH_B VSS cparasitic c=2f

* The latches open two gates after precharge, and only once DWL is low too,
* but close at once. RST holds them open so that the core starts idle whatever
* its power-up state.
Xquiet     wl_far DWL quiet   VDD VSS nor2_1
Xlate1     clk_b  late1     VDD VSS inv_1
Xlate2     late1  clk_late  VDD VSS inv_1
Xlat_n     clk_b quiet clk_late lat_n VDD VSS nand3_1
Xrst_b     RST    rst_b     VDD VSS inv_1
Xlat       lat_n rst_b LAT_OPEN VDD VSS nand2_1

.ends timing_control
