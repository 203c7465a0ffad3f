Far-read deck started before the amplifiers settled
===================================================

The far-read deck with SAE drivers first ended precharge at 0.3 ns after a start with uic. The kit delay gates
that drive SAE settle through a glitch of about 0.36 V in the first 100 ps, and the amplifiers were left with
their internal nodes apart, so at WL15's rise BLB already lay 60 mV below BL and the code-0 differential came out
at -37 mV. Precharge now holds the bitlines until 1.3 ns and WL_EN rises at 1.5 ns, and the same run gives
22.7 mV at code 0.
