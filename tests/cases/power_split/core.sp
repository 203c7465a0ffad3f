* core.sp    small core for the splitter's test
* ------------------------------------------------------------------------------

.include tests/cases/power_split/leaf.sp

.subckt timing_control CLK PCH_B WL_EN VDD VSS
Xclk   CLK clk_b VDD VSS inv
Xlead1 clk_b WL_EN VDD VSS inv
Xpch   clk_b PCH_B
+ VDD VSS inv
XCwire WL_EN VSS cparasitic c=2f
.ends timing_control

.subckt column BL BLB WL0 PCH_B SAE VDD VSS
Xcell0     BL BLB WL0 VDD VSS inv
Xprecharge BL BLB PCH_B VDD VSS inv
.ends column

.subckt sram16x16_core CLK SAE VDD VSS
xtiming CLK PCH_B WL_EN VDD VSS timing_control
xdecoder WL_EN WL0 VDD VSS inv
xcolumn0 BL0 BLB0 WL0 PCH_B SAE VDD VSS column
.ends sram16x16_core
