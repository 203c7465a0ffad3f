* column.sp    bit column of sram16x16
* ----------------------------------------------------------------------------

.include build/xschem/bitcell.spice
.include build/xschem/precharge.spice
.include build/xschem/write_driver.spice
.include build/xschem/sense_amp.spice

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D SAE SO SOB VDD VSS

* ----------------------------------------------------------------------------
* Cells and bitline wire
* ----------------------------------------------------------------------------
* Each row adds 2.6 um of Metal2 at 0.2 fF/um on BL and on BLB (0.52 fF), row 0
* next to the periphery and row 15 at the far end.
Xcell0   BL BLB WL0  VDD VSS  bitcell
XCbl0    BL  VSS  cparasitic c=0.52f
XCblb0   BLB VSS  cparasitic c=0.52f
Xcell1   BL BLB WL1  VDD VSS  bitcell
XCbl1    BL  VSS  cparasitic c=0.52f
XCblb1   BLB VSS  cparasitic c=0.52f
Xcell2   BL BLB WL2  VDD VSS  bitcell
XCbl2    BL  VSS  cparasitic c=0.52f
XCblb2   BLB VSS  cparasitic c=0.52f
Xcell3   BL BLB WL3  VDD VSS  bitcell
XCbl3    BL  VSS  cparasitic c=0.52f
XCblb3   BLB VSS  cparasitic c=0.52f
Xcell4   BL BLB WL4  VDD VSS  bitcell
XCbl4    BL  VSS  cparasitic c=0.52f
XCblb4   BLB VSS  cparasitic c=0.52f
Xcell5   BL BLB WL5  VDD VSS  bitcell
XCbl5    BL  VSS  cparasitic c=0.52f
XCblb5   BLB VSS  cparasitic c=0.52f
Xcell6   BL BLB WL6  VDD VSS  bitcell
XCbl6    BL  VSS  cparasitic c=0.52f
XCblb6   BLB VSS  cparasitic c=0.52f
Xcell7   BL BLB WL7  VDD VSS  bitcell
XCbl7    BL  VSS  cparasitic c=0.52f
XCblb7   BLB VSS  cparasitic c=0.52f
Xcell8   BL BLB WL8  VDD VSS  bitcell
XCbl8    BL  VSS  cparasitic c=0.52f
XCblb8   BLB VSS  cparasitic c=0.52f
Xcell9   BL BLB WL9  VDD VSS  bitcell
XCbl9    BL  VSS  cparasitic c=0.52f
XCblb9   BLB VSS  cparasitic c=0.52f
Xcell10  BL BLB WL10 VDD VSS  bitcell
XCbl10   BL  VSS  cparasitic c=0.52f
XCblb10  BLB VSS  cparasitic c=0.52f
Xcell11  BL BLB WL11 VDD VSS  bitcell
XCbl11   BL  VSS  cparasitic c=0.52f
XCblb11  BLB VSS  cparasitic c=0.52f
Xcell12  BL BLB WL12 VDD VSS  bitcell
XCbl12   BL  VSS  cparasitic c=0.52f
XCblb12  BLB VSS  cparasitic c=0.52f
Xcell13  BL BLB WL13 VDD VSS  bitcell
XCbl13   BL  VSS  cparasitic c=0.52f
XCblb13  BLB VSS  cparasitic c=0.52f
Xcell14  BL BLB WL14 VDD VSS  bitcell
XCbl14   BL  VSS  cparasitic c=0.52f
XCblb14  BLB VSS  cparasitic c=0.52f
Xcell15  BL BLB WL15 VDD VSS  bitcell
XCbl15   BL  VSS  cparasitic c=0.52f
XCblb15  BLB VSS  cparasitic c=0.52f

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------
* periphery run, 10 um at 0.2 fF/um
XCblp    BL  VSS  cparasitic c=2f
XCblbp   BLB VSS  cparasitic c=2f

Xprecharge  BL BLB PCH_B VDD VSS            precharge
Xwrite      BL BLB D WE_EN VDD VSS          write_driver
Xsense      BL BLB SAE SO SOB VDD VSS       sense_amp

.ends column
