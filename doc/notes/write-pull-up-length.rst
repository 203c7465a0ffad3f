Longer pull-up slows the write
==============================

A longer cell pull-up was expected to speed up writes at sf, but on one column with a 4 ns wordline the flip
time (wordline at 50% to the crossing of Q and QB) grew with the pull-up length at every corner. At
sf_1v08_m20c the mean of 64 mismatch flips went from 512 ps at 1.0 um to 565 ps at 1.5 um and 629 ps at
2.0 um. Once the falling node is below the trip point of the opposite inverter, the flip waits for the opposite
pull-up to raise the other node, and a longer device raises it more slowly. Below 0.7 um the write ratio runs
out and the flip slows again, and at 0.3 um most corners no longer write.

The pull-up of the bitcell and of the replica cell is now 0.15/1.0 um, which gives the smallest mean plus 4.5
sigma of flip time at sf_1v08_m20c, ss_1v08_100c and ss at -20 C. A wider device at the same ratio is slower
(0.3/2.0 um took 1128 ps at sf), so the width stays at 0.15 um. The read slew of the far cell changed by less
than 0.2% at every corner. In the write bench on the committed core the mean flip at sf_1v08_m20c fell from
769 ps to 718 ps.
