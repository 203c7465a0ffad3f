* replica_column.sp    replica bitline and detect inverter of sram16x16
* ----------------------------------------------------------------------------

.include build/xschem/replica_cell.spice
.include build/xschem/precharge.spice
.include build/xschem/inv_1.spice

.subckt replica_column DWL PCH_B RDET VDD VSS

* ----------------------------------------------------------------------------
* Replica cells and wire
* ----------------------------------------------------------------------------
* k = 12: rows 0 to 11 are on DWL, so RBL falls about 12 times faster than a
* data bitline and RDET rises well ahead of the data differential. The rows
* above stay on the line as load with their wordline tied low.
* Each row adds 2.6 um of Metal2 at 0.2 fF/um (0.52 fF), as on a data bitline.
Xreplica0   RBL DWL VDD VSS  replica_cell
XCrbl0      RBL VSS  cparasitic c=0.52f
Xreplica1   RBL DWL VDD VSS  replica_cell
XCrbl1      RBL VSS  cparasitic c=0.52f
Xreplica2   RBL DWL VDD VSS  replica_cell
XCrbl2      RBL VSS  cparasitic c=0.52f
Xreplica3   RBL DWL VDD VSS  replica_cell
XCrbl3      RBL VSS  cparasitic c=0.52f
Xreplica4   RBL DWL VDD VSS  replica_cell
XCrbl4      RBL VSS  cparasitic c=0.52f
Xreplica5   RBL DWL VDD VSS  replica_cell
XCrbl5      RBL VSS  cparasitic c=0.52f
Xreplica6   RBL DWL VDD VSS  replica_cell
XCrbl6      RBL VSS  cparasitic c=0.52f
Xreplica7   RBL DWL VDD VSS  replica_cell
XCrbl7      RBL VSS  cparasitic c=0.52f
Xreplica8   RBL DWL VDD VSS  replica_cell
XCrbl8      RBL VSS  cparasitic c=0.52f
Xreplica9   RBL DWL VDD VSS  replica_cell
XCrbl9      RBL VSS  cparasitic c=0.52f
Xreplica10  RBL DWL VDD VSS  replica_cell
XCrbl10     RBL VSS  cparasitic c=0.52f
Xreplica11  RBL DWL VDD VSS  replica_cell
XCrbl11     RBL VSS  cparasitic c=0.52f
Xreplica12  RBL VSS VDD VSS  replica_cell
XCrbl12     RBL VSS  cparasitic c=0.52f
Xreplica13  RBL VSS VDD VSS  replica_cell
XCrbl13     RBL VSS  cparasitic c=0.52f
Xreplica14  RBL VSS VDD VSS  replica_cell
XCrbl14     RBL VSS  cparasitic c=0.52f
Xreplica15  RBL VSS VDD VSS  replica_cell
XCrbl15     RBL VSS  cparasitic c=0.52f

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------
* periphery run, 10 um at 0.2 fF/um
XCrblp      RBL VSS  cparasitic c=2f

* The second precharge side is tied to VDD, so the equalizer acts as a
* second pull-up and PCH_B sees the same gate load as in a column.
Xprecharge  RBL VDD PCH_B VDD VSS  precharge
Xdetect     RBL RDET VDD VSS       inv_1

.ends replica_column
