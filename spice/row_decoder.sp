* row_decoder.sp    predecoders and wordline drivers of sram16x16
* ----------------------------------------------------------------------------

.include build/xschem/inv_4.spice
.include build/xschem/nand2_1.spice
.include build/xschem/nand3_1.spice
.include build/xschem/wl_driver.spice

.subckt row_decoder A0 A1 A2 A3 A0B A1B A2B A3B WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ----------------------------------------------------------------------------
* Predecoders
* ----------------------------------------------------------------------------
* Addresses settle while CLK is low, so the high predecoders are off the clock
* path. WL_EN is gated into the low predecoders, so an access switches one
* predecode line of four row drivers instead of all sixteen drivers. Two
* NAND3 gates in parallel pull each inverter up, so the wordline falls soon
* after WL_EN on a read.

* WL_EN A1 A0
Xlow0_nand  WL_EN A0B  A1B  low0_b VDD VSS nand3_1
Xlow0_par   WL_EN A0B  A1B  low0_b VDD VSS nand3_1
Xlow0_inv   low0_b low0 VDD VSS inv_4
Xlow1_nand  WL_EN A0   A1B  low1_b VDD VSS nand3_1
Xlow1_par   WL_EN A0   A1B  low1_b VDD VSS nand3_1
Xlow1_inv   low1_b low1 VDD VSS inv_4
Xlow2_nand  WL_EN A0B  A1   low2_b VDD VSS nand3_1
Xlow2_par   WL_EN A0B  A1   low2_b VDD VSS nand3_1
Xlow2_inv   low2_b low2 VDD VSS inv_4
Xlow3_nand  WL_EN A0   A1   low3_b VDD VSS nand3_1
Xlow3_par   WL_EN A0   A1   low3_b VDD VSS nand3_1
Xlow3_inv   low3_b low3 VDD VSS inv_4

* A3 A2
Xhigh0_nand  A2B  A3B  high0_b VDD VSS nand2_1
Xhigh0_inv   high0_b high0 VDD VSS inv_4
Xhigh1_nand  A2   A3B  high1_b VDD VSS nand2_1
Xhigh1_inv   high1_b high1 VDD VSS inv_4
Xhigh2_nand  A2B  A3   high2_b VDD VSS nand2_1
Xhigh2_inv   high2_b high2 VDD VSS inv_4
Xhigh3_nand  A2   A3   high3_b VDD VSS nand2_1
Xhigh3_inv   high3_b high3 VDD VSS inv_4

* predecode lines along the drawn array, 16 rows of 3.0 um and three tap rows
* of 2.0 um, 54 um x 0.2 fF/um. The short WL_EN wire to the four low
* predecoders is in the timing control.
XClow0   low0   VSS cparasitic c=10.8f
XClow1   low1   VSS cparasitic c=10.8f
XClow2   low2   VSS cparasitic c=10.8f
XClow3   low3   VSS cparasitic c=10.8f
XChigh0  high0  VSS cparasitic c=10.8f
XChigh1  high1  VSS cparasitic c=10.8f
XChigh2  high2  VSS cparasitic c=10.8f
XChigh3  high3  VSS cparasitic c=10.8f

* ----------------------------------------------------------------------------
* Wordline drivers
* ----------------------------------------------------------------------------

Xrow0   low0 high0 VDD WL0  VDD VSS wl_driver
Xrow1   low1 high0 VDD WL1  VDD VSS wl_driver
Xrow2   low2 high0 VDD WL2  VDD VSS wl_driver
Xrow3   low3 high0 VDD WL3  VDD VSS wl_driver
Xrow4   low0 high1 VDD WL4  VDD VSS wl_driver
Xrow5   low1 high1 VDD WL5  VDD VSS wl_driver
Xrow6   low2 high1 VDD WL6  VDD VSS wl_driver
Xrow7   low3 high1 VDD WL7  VDD VSS wl_driver
Xrow8   low0 high2 VDD WL8  VDD VSS wl_driver
Xrow9   low1 high2 VDD WL9  VDD VSS wl_driver
Xrow10  low2 high2 VDD WL10 VDD VSS wl_driver
Xrow11  low3 high2 VDD WL11 VDD VSS wl_driver
Xrow12  low0 high3 VDD WL12 VDD VSS wl_driver
Xrow13  low1 high3 VDD WL13 VDD VSS wl_driver
Xrow14  low2 high3 VDD WL14 VDD VSS wl_driver
Xrow15  low3 high3 VDD WL15 VDD VSS wl_driver

* wordline from the driver to the first column, 5 um x 0.2 fF/um. The wire
* across the columns comes from their extraction.
XCwl0   WL0  VSS cparasitic c=1f
XCwl1   WL1  VSS cparasitic c=1f
XCwl2   WL2  VSS cparasitic c=1f
XCwl3   WL3  VSS cparasitic c=1f
XCwl4   WL4  VSS cparasitic c=1f
XCwl5   WL5  VSS cparasitic c=1f
XCwl6   WL6  VSS cparasitic c=1f
XCwl7   WL7  VSS cparasitic c=1f
XCwl8   WL8  VSS cparasitic c=1f
XCwl9   WL9  VSS cparasitic c=1f
XCwl10  WL10 VSS cparasitic c=1f
XCwl11  WL11 VSS cparasitic c=1f
XCwl12  WL12 VSS cparasitic c=1f
XCwl13  WL13 VSS cparasitic c=1f
XCwl14  WL14 VSS cparasitic c=1f
XCwl15  WL15 VSS cparasitic c=1f

.ends row_decoder
