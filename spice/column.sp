* column.sp    bit column of sram16x16
* ----------------------------------------------------------------------------

.include build/xschem/bitcell.spice
.include build/xschem/precharge.spice
.include build/xschem/write_driver.spice
.include build/xschem/sense_amp.spice

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D SAE WR_ISO SO SOB VDD VSS

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Row 0 sits next to the periphery and row 15 at the far end. The column is
* drawn, so its wires come from extraction and this netlist holds none.
Xcell0   BL BLB WL0  VDD VSS  bitcell
Xcell1   BL BLB WL1  VDD VSS  bitcell
Xcell2   BL BLB WL2  VDD VSS  bitcell
Xcell3   BL BLB WL3  VDD VSS  bitcell
Xcell4   BL BLB WL4  VDD VSS  bitcell
Xcell5   BL BLB WL5  VDD VSS  bitcell
Xcell6   BL BLB WL6  VDD VSS  bitcell
Xcell7   BL BLB WL7  VDD VSS  bitcell
Xcell8   BL BLB WL8  VDD VSS  bitcell
Xcell9   BL BLB WL9  VDD VSS  bitcell
Xcell10  BL BLB WL10 VDD VSS  bitcell
Xcell11  BL BLB WL11 VDD VSS  bitcell
Xcell12  BL BLB WL12 VDD VSS  bitcell
Xcell13  BL BLB WL13 VDD VSS  bitcell
Xcell14  BL BLB WL14 VDD VSS  bitcell
Xcell15  BL BLB WL15 VDD VSS  bitcell

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------

Xprecharge  BL BLB PCH_B VDD VSS               precharge
Xwrite      BL BLB D WE_EN VDD VSS             write_driver
Xsense      BL BLB SAE WR_ISO SO SOB VDD VSS   sense_amp

.ends column
