* timing_control.sp    access latch, wordline lead, precharge and write end
* ------------------------------------------------------------------------------

.include build/xschem/inv_1.spice
.include build/xschem/inv_4.spice
.include build/xschem/nand2_1.spice
.include build/xschem/nand3_1.spice
.include build/xschem/nor2_1.spice
.include build/xschem/nor3_1.spice
.include build/xschem/delay_stage.spice
.include build/xschem/tgate.spice
.include build/xschem/sae_driver.spice
.include build/xschem/wl_driver.spice
.include build/xschem/wl_copy_driver.spice
.include build/xschem/dwl_load.spice
.include spice/write_replica.sp

.subckt timing_control CLK RST EN_L WE_L RDET FIRE SAE PCH_B WL_EN DWL RPCH_B WE_EN
+ LAT_OPEN SAE_EN READ VDD VSS

* ------------------------------------------------------------------------------
* Clock buffer and set pulse
* ------------------------------------------------------------------------------

Xclk_b     CLK      clk_b     VDD VSS inv_4
Xclk       clk_b    clk_int   VDD VSS inv_4

* The set pulse lasts five inverter delays after the rising edge, far shorter
* than the earliest reset, which comes from SAE or the write replica.
Xpulse1    clk_int  pulse1    VDD VSS inv_1
Xpulse2    pulse1   pulse2    VDD VSS inv_1
Xpulse3    pulse2   pulse3    VDD VSS inv_1
Xpulse4    pulse3   pulse4    VDD VSS inv_1
Xpulse5    pulse4   pulse5    VDD VSS inv_1
Xset_b     clk_int  pulse5 EN_L set_b VDD VSS nand3_1

* ------------------------------------------------------------------------------
* Access latch
* ------------------------------------------------------------------------------
* Set only on an enabled cycle, reset by SAE, by the write replica or by RST.
* Its reset never waits for the falling clock, so a late read still ends.
* The latch nodes drive one inverter each, so the short set pulse flips them.

Xreset_b   SAE wdone RST reset_b VDD VSS nor3_1
Xact       set_b    act_b     ACT   VDD VSS nand2_1
Xact_b     reset_b  ACT       act_b VDD VSS nand2_1
Xact_n     ACT      act_n     VDD VSS inv_1
Xact_buf   act_n    ACTB      VDD VSS inv_4

* ------------------------------------------------------------------------------
* Dummy wordline
* ------------------------------------------------------------------------------
* DWL starts at once from the access latch, through the same driver as a row.
* Its load is the 32 access gates of the replica column and a wordline's wire.
* RDET holds DWL up after the latch resets until RBL is back above the detect
* threshold, and the replica precharge lets go only once DWL is high. RBL is
* therefore held high on both DWL edges, where the channel charge of 16 long
* access gates would otherwise push it 0.3 V above the supply and 0.5 V below
* ground.

* DWL rises on reads only. READ holds still through an access, so the read
* edge of DWL is unchanged, and a write leaves the replica column idle and lets
* the input latches open as soon as the write wordline is down.

Xrdet_n    RDET     rdet_n    VDD VSS inv_1
* Two gates in parallel drive the DWL driver.
Xdwl_in1   act_n rdet_n dwl_in VDD VSS nand2_1
Xdwl_in2   act_n rdet_n dwl_in VDD VSS nand2_1
Xdwl       dwl_in READ VDD DWL VDD VSS wl_driver
* DWL wire as an extracted wordline, 2.09 fF a drawn column and 1 fF to the
* first column
XCdwl      DWL VSS cparasitic c=34.5f

Xrpch_n    DWL ACT rpch_n    VDD VSS nand2_1
Xrpch      rpch_n   RPCH_B    VDD VSS inv_4

* ------------------------------------------------------------------------------
* Wordline enable, lagging DWL
* ------------------------------------------------------------------------------
* The lag copies the fixed part of the delay line cell for cell: head NAND,
* a transmission gate with three idle ones on its output, and the SAE driver
* into a load close to 16 amplifiers. One more delay-line stage ahead of it
* sets the code-0 window so that code 0 gives 20 mV to 40 mV at typical. The
* window is then the replica discharge less two inverters, and both scale
* with the same devices across corners.
* The tap carries an inverter as the delay line's tap carries FIRE.

Xlead1     ACTB     lead1     VDD VSS delay_stage
Xlead_head lead1    fire_b    lead_b    VDD VSS nand2_1
Xlead_dum  lead_b   lead_dum  VDD VSS delay_stage
Xlead_tg   lead_b   lead_tap  VDD VSS VDD VSS tgate
Xlead_off1 VSS      lead_tap  VSS VDD VDD VSS tgate
Xlead_off2 VSS      lead_tap  VSS VDD VDD VSS tgate
Xlead_off3 VSS      lead_tap  VSS VDD VDD VSS tgate
* On a read WL_EN falls as soon as the selected tap fires, a gate ahead of
* SAE, because FIRE turns the lag copy's head NAND round. On a write it falls
* as soon as the write replica has flipped, through the driver's enable.
Xfire_b    FIRE     fire_b    VDD VSS inv_1
Xlead_fire lead_tap lead_fire VDD VSS inv_1
Xlead_drv  lead_tap wdone_b WL_EN VDD VSS sae_driver
* Dummy gates on ACTB, 5 um and 6 um like the SAE driver's enable input, so
* the lag of WL_EN behind DWL keeps the load it was tuned with.
XMactb_p   VDD ACTB VDD VDD sg13_lv_pmos w=5.0u l=0.13u
XMactb_n   VSS ACTB VSS VSS sg13_lv_nmos w=6.0u l=0.13u
* the delay line's chain and tap wires
XClead1    lead1    VSS cparasitic c=0.6f
XClead_b   lead_b   VSS cparasitic c=2.2f
XClead_tap lead_tap VSS cparasitic c=2.4f
* WL_EN wire along the drawn array, 54 um at 0.2 fF/um, here only
XCwl_en    WL_EN VSS cparasitic c=10.8f

* ------------------------------------------------------------------------------
* Far-end copy of a wordline
* ------------------------------------------------------------------------------
* Precharge and the input latches wait for this copy to fall, because the
* selected wordline falls a NAND3 and a driver after WL_EN. The copy is a
* quarter of a row, driver, gates and wire alike, so it keeps a row's RC at a
* quarter of its energy.

Xwl_far    WL_EN VDD VDD wl_far VDD VSS wl_copy_driver
* a quarter of an extracted wordline, 4 x 2.09 fF and 0.25 fF
XCwl_far   wl_far VSS cparasitic c=8.6f
Xfar_load  wl_far VDD VSS dwl_load

* ------------------------------------------------------------------------------
* Write replica
* ------------------------------------------------------------------------------
* The write wordline ends when the replica cells, written on every write, have
* flipped. WDONE_B ends WL_EN directly and wdone resets the access latch. The
* replica is reset while precharge is on, so both are released before the
* next edge.

Xwrite_replica WL_EN WE_L WE_EN PCH_B pch pch_n wdone_b VDD VSS write_replica
Xwdone     wdone_b  wdone     VDD VSS inv_1

* ------------------------------------------------------------------------------
* Write enable and sense enable
* ------------------------------------------------------------------------------

Xwe_en_b   WL_EN WE_L we_en_b VDD VSS nand2_1
Xwe_en     we_en_b  WE_EN     VDD VSS inv_4
* WE_EN wire to the first column, 10 um at 0.2 fF/um. The wire across the
* columns comes from their extraction.
XCwe_en    WE_EN VSS cparasitic c=2f

* SAE_EN holds for one delay stage after the access latch resets, so SAE
* falls without waiting for the replica to precharge or RDET's fall to run
* through the delay line. At ss the amplifier outputs then share into the
* bitlines early in precharge, not at its end.
Xread      WE_L     READ      VDD VSS inv_1
Xact_late  act_n    act_late  VDD VSS delay_stage
Xsae_hold  act_n act_late sae_hold VDD VSS nand2_1
Xsae_en_b  READ sae_hold sae_en_b VDD VSS nand2_1
Xsae_en    sae_en_b SAE_EN    VDD VSS inv_4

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

* The latches open two gates after precharge, but close at once. They do not
* wait for DWL, which falls 0.6 ns after RDET at ss and -20 C and would hold
* them shut past the next edge after a code-3 read. Every wordline is down
* once the far-end copy is, and a new WE_L only ends DWL and SAE sooner. RST
* holds them open so that the core starts idle whatever its power-up state.
Xquiet     wl_far quiet       VDD VSS inv_1
Xlate1     clk_b  late1     VDD VSS inv_1
Xlate2     late1  clk_late  VDD VSS inv_1
Xlat_n     clk_b quiet clk_late lat_n VDD VSS nand3_1
Xrst_b     RST    rst_b     VDD VSS inv_1
Xlat       lat_n rst_b LAT_OPEN VDD VSS nand2_1

.ends timing_control
