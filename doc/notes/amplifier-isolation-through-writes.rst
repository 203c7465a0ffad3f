Amplifier isolation through writes
==================================

The sense amplifier's inputs follow the bitlines on writes, because SAE is low then. A series PMOS of
1.6/0.13 um on each side, gated by a new rail WR_ISO that a latch in the timing control held high from the start
of a write to the start of the next read, kept them off the bitlines. The column was redrawn for it and passed
DRC and LVS.

On the power bench at tt_1v20_25c (extracted column, code 1) the writes saved 0.30 pJ in the amplifiers and
output latches, but the reads cost 0.054 pJ more in the amplifiers and every change between a read and a write
cost 0.115 pJ in the WR_ISO driver. The core drew 0.6132 mW against 0.611 mW without it.

At ss_1v08_100c the ladder bench failed. SOB15, left at 0 V by the read before, recovered through two devices in
series and shared into BLB15 as precharge ended, so BLB15 started the next read at 0.90 V and row 15 read wrong.
The isolation was taken out, and the column is the landed one.
