* core_unruled.sp    test core with an instance on VDD that no rule names
* ------------------------------------------------------------------------------

.include tests/cases/power_split/leaf.sp

.subckt sram16x16_core CLK SAE VDD VSS
xdecoder CLK WL0 VDD VSS inv
xspare   CLK spare VDD VSS inv
.ends sram16x16_core
