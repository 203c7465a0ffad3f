* leaf.sp    leaf cells of the splitter's test core
* ------------------------------------------------------------------------------

.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
