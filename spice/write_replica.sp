* write_replica.sp    write replica that ends the write wordline
* ------------------------------------------------------------------------------

.include build/xschem/precharge.spice
.include build/xschem/write_driver.spice
.include build/xschem/sense_amp.spice
.include build/xschem/wl_copy_driver.spice
.include build/xschem/dwl_load.spice
.include build/xschem/inv_4.spice

* ------------------------------------------------------------------------------
* Replica cell and idle row
* ------------------------------------------------------------------------------

* the bit cell with both storage nodes brought out, same devices and sizes
.subckt write_replica_cell BL BLB WL Q QB VDD VSS
XMA1 BL  WL Q   VSS sg13_lv_nmos w=0.15u l=2.0u
XMN1 Q   QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP1 VDD QB Q   VDD sg13_lv_pmos w=0.15u l=1.0u
XMA2 BLB WL QB  VSS sg13_lv_nmos w=0.15u l=2.0u
XMN2 QB  Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP2 VDD Q  QB  VDD sg13_lv_pmos w=0.15u l=1.0u
.ends write_replica_cell

* the access device of an unselected row, as junction load on a bitline
.subckt write_replica_idle BL VSS
XMA BL VSS VSS VSS sg13_lv_nmos w=0.15u l=2.0u
.ends write_replica_idle

.subckt write_replica WL_EN WE_L WE_EN PCH_B RESET RESET_B WDONE_B VDD VSS

* ------------------------------------------------------------------------------
* Replica wordline
* ------------------------------------------------------------------------------
* RWL rises on writes only, through the NAND3 and driver of a far-end copy,
* and carries a quarter of a row as that copy does: the eight access gates of
* the replica cells, eight in the load and 8.6 fF of wire.

Xrwl       WL_EN WE_L VDD rwl VDD VSS wl_copy_driver
Xrwl_load  rwl VDD VSS dwl_load
XCrwl      rwl VSS cparasitic c=8.6f

* ------------------------------------------------------------------------------
* Replica bitlines
* ------------------------------------------------------------------------------
* A column's own precharge, write driver and isolated amplifier. D is tied low,
* so every write pulls RBL_W down as a data column pulls BL. Twelve idle rows
* and the 12.9 fF of an extracted bitline load each side.

Xprecharge RBL_W RBLB_W PCH_B VDD VSS                precharge
Xwrite     RBL_W RBLB_W VSS WE_EN VDD VSS            write_driver
Xsense     RBL_W RBLB_W VDD sense_dum sense_dum_b VDD VSS sense_amp
XCrbl      RBL_W  VSS cparasitic c=12.9f
XCrblb     RBLB_W VSS cparasitic c=12.9f

Xidle1     RBL_W  VSS write_replica_idle
Xidle2     RBL_W  VSS write_replica_idle
Xidle3     RBL_W  VSS write_replica_idle
Xidle4     RBL_W  VSS write_replica_idle
Xidle5     RBL_W  VSS write_replica_idle
Xidle6     RBL_W  VSS write_replica_idle
Xidle7     RBL_W  VSS write_replica_idle
Xidle8     RBL_W  VSS write_replica_idle
Xidle9     RBL_W  VSS write_replica_idle
Xidle10    RBL_W  VSS write_replica_idle
Xidle11    RBL_W  VSS write_replica_idle
Xidle12    RBL_W  VSS write_replica_idle
Xidle_b1   RBLB_W VSS write_replica_idle
Xidle_b2   RBLB_W VSS write_replica_idle
Xidle_b3   RBLB_W VSS write_replica_idle
Xidle_b4   RBLB_W VSS write_replica_idle
Xidle_b5   RBLB_W VSS write_replica_idle
Xidle_b6   RBLB_W VSS write_replica_idle
Xidle_b7   RBLB_W VSS write_replica_idle
Xidle_b8   RBLB_W VSS write_replica_idle
Xidle_b9   RBLB_W VSS write_replica_idle
Xidle_b10  RBLB_W VSS write_replica_idle
Xidle_b11  RBLB_W VSS write_replica_idle
Xidle_b12  RBLB_W VSS write_replica_idle

* ------------------------------------------------------------------------------
* Replica cells
* ------------------------------------------------------------------------------
* Four cells share Q and QB, which halves the replica's own mismatch against
* one cell. Every write turns them from Q high to Q low.

Xcell1     RBL_W RBLB_W rwl rq rqb VDD VSS write_replica_cell
Xcell2     RBL_W RBLB_W rwl rq rqb VDD VSS write_replica_cell
Xcell3     RBL_W RBLB_W rwl rq rqb VDD VSS write_replica_cell
Xcell4     RBL_W RBLB_W rwl rq rqb VDD VSS write_replica_cell

* 1.5 fF on each storage node slows the replica just enough for the wordline
* to outlast the far cell's flip at mean plus 4.5 sigma at ff and 100 C. More
* would end a write at ss too late for precharge before the next access.
XCrq       rq  VSS cparasitic c=1.5f
XCrqb      rqb VSS cparasitic c=1.5f

* RESET is high while precharge is on. Its NMOS pulls QB low against the four
* 1.0 um pull-ups and its PMOS lifts Q, so the cells are back at Q high within
* the precharge time of ss. 0.6 um each, four times a cell device.
XMreset    rqb RESET   VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMreset_b  rq  RESET_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
* DET rises as Q falls through 0.57 V (ff, 100 C) to 0.50 V (ss, 100 C), the
* NMOS twice the PMOS to pull the trip point towards the crossing of Q and QB.
* An inv_4 drives the 11 um enable of the WL_EN driver.
XMdet_p    det rq VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMdet_n    det rq VSS VSS sg13_lv_nmos w=1.2u l=0.13u
Xdet       det WDONE_B VDD VSS inv_4

.ends write_replica
