* column, extracted by Magic
.subckt column BL BLB WL0 PCH_B SAE VDD VSS
X0 BL WL0 xcell0_q VSS sg13_lv_nmos w=0.15u l=2u
X1 xcell0_qb xcell0_q VDD VDD sg13_lv_pmos w=0.15u l=1u
X2 VDD PCH_B BL VDD sg13_lv_pmos w=0.5u l=0.13u
X3 SO SAE BL VDD sg13_lv_pmos w=0.8u l=0.13u
X4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.2u
Cw0 BL VDD 1f
Cw1 VDD VSS 10f
Cw2 WL0 SAE 0.1f
.ends
