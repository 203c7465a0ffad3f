* Deliberate test case: X5 is gated by a net that no rule names, so the
* splitter must refuse the column.
.subckt column BL BLB WL0 PCH_B SAE VDD VSS
X0 BL WL0 xcell0_q VSS sg13_lv_nmos w=0.15u l=2u
X2 VDD PCH_B BL VDD sg13_lv_pmos w=0.5u l=0.13u
X5 VDD MYSTERY BL VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
