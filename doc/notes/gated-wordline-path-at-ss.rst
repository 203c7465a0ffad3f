Gated wordline path too slow at ss
==================================

A cut of the timing control aimed at average power latched RDET into a replica latch that stopped DWL at the
detect threshold, gated WL_EN into the four low predecoders with a quarter-size driver, launched DWL through a
copy of a gated predecode line and ended the read wordline at the selected tap. On the power bench at
tt_1v20_25c it drew 0.5685 mW in the core against 0.611 mW for the landed loop (extracted column, code 1).

At ss_1v08_100c the ladder bench read row 15 wrong after row 0 at code 3. The access-latch buffer, the predecode
copy and the replica latch had moved SAE at code 3 to 3.5 ns after the clock. The wordline then fell 0.6 ns later
through the predecode stage, so precharge started 0.66 ns before the next edge and left BLB0 and BL15 at 0.94 V
of 1.08 V. A first version also cleared the replica latch only at the start of precharge, which kept SAE high
into the next access at ss. Doubling the predecode pull-ups and the row-driver pull-ups did not change the
wordline fall at ss and raised the power to 0.586 mW.

The cut was taken out, and the landed replica loop stays. Its read wordline now ends at the selected tap
through FIRE, as in the cut, which gives the read margin at ss back.
