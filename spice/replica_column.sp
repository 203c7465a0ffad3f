* replica_column.sp    replica bitline and detect inverter of sram16x16
* ----------------------------------------------------------------------------

.include build/xschem/replica_cell.spice
.include build/xschem/precharge.spice
.include build/xschem/detect_inv.spice
.include build/xschem/write_driver.spice
.include build/xschem/sense_amp.spice

.subckt replica_column DWL RPCH_B RDET VDD VSS

* ----------------------------------------------------------------------------
* Replica cells and wire
* ----------------------------------------------------------------------------
* k = 16: every replica cell is on DWL, so DWL carries the 32 access gates of a
* real wordline and RBL falls about 16 times faster than a data bitline.
* Each row adds 3.0 um of Metal2 at 0.2 fF/um (0.6 fF), as on a drawn data
* bitline, and its three tap rows 6 um more (1.2 fF, in the periphery run).
Xreplica0   RBL DWL VDD VSS  replica_cell
XCrbl0       RBL VSS  cparasitic c=0.6f
Xreplica1   RBL DWL VDD VSS  replica_cell
XCrbl1       RBL VSS  cparasitic c=0.6f
Xreplica2   RBL DWL VDD VSS  replica_cell
XCrbl2       RBL VSS  cparasitic c=0.6f
Xreplica3   RBL DWL VDD VSS  replica_cell
XCrbl3       RBL VSS  cparasitic c=0.6f
Xreplica4   RBL DWL VDD VSS  replica_cell
XCrbl4       RBL VSS  cparasitic c=0.6f
Xreplica5   RBL DWL VDD VSS  replica_cell
XCrbl5       RBL VSS  cparasitic c=0.6f
Xreplica6   RBL DWL VDD VSS  replica_cell
XCrbl6       RBL VSS  cparasitic c=0.6f
Xreplica7   RBL DWL VDD VSS  replica_cell
XCrbl7       RBL VSS  cparasitic c=0.6f
Xreplica8   RBL DWL VDD VSS  replica_cell
XCrbl8       RBL VSS  cparasitic c=0.6f
Xreplica9   RBL DWL VDD VSS  replica_cell
XCrbl9       RBL VSS  cparasitic c=0.6f
Xreplica10  RBL DWL VDD VSS  replica_cell
XCrbl10      RBL VSS  cparasitic c=0.6f
Xreplica11  RBL DWL VDD VSS  replica_cell
XCrbl11      RBL VSS  cparasitic c=0.6f
Xreplica12  RBL DWL VDD VSS  replica_cell
XCrbl12      RBL VSS  cparasitic c=0.6f
Xreplica13  RBL DWL VDD VSS  replica_cell
XCrbl13      RBL VSS  cparasitic c=0.6f
Xreplica14  RBL DWL VDD VSS  replica_cell
XCrbl14      RBL VSS  cparasitic c=0.6f
Xreplica15  RBL DWL VDD VSS  replica_cell
XCrbl15      RBL VSS  cparasitic c=0.6f

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------
* periphery run, 15 um and the tap rows at 0.2 fF/um
XCrblp      RBL VSS  cparasitic c=4.2f

* Two precharge cells, their second side tied to VDD so the equalizer pulls up
* too. They hold RBL against the channel charge of 16 access gates while DWL
* switches, and RDET, and then SAE, fall only once RBL is precharged again.
Xprecharge1 RBL VDD RPCH_B VDD VSS  precharge
Xprecharge2 RBL VDD RPCH_B VDD VSS  precharge

* An idle write driver and sense amplifier give RBL the junction load of a
* data bitline, so RBL falls k times faster than the bitline being read.
Xwrite      RBL VDD VSS VSS VDD VSS              write_driver
Xsense      RBL VDD VDD VDD sense_dum sense_dum_b VDD VSS   sense_amp

* RDET rises once RBL has fallen about 0.5 V.
Xdetect     RBL RDET VDD VSS     detect_inv

.ends replica_column
