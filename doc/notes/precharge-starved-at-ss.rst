Bitlines not restored at ss
===========================

At ss_1v08_100c a read of row 15 at code 3 that followed a read of row 14 at code 3 saw 83 mV instead of 194 mV.
The wordline stayed open 1.1 ns after SAE, because WL_EN fell through the weak NAND pull-up of the SAE driver
cell, and precharge waited for DWL and SAE as well as the wordline, so it started only 0.4 ns before the next
rising edge. The bitlines entered the next read 90 mV apart.

Precharge of the data bitlines now waits only for the far-end copy of the wordline, because the amplifiers are
isolated while SAE is high and the replica has its own precharge. The NAND pull-ups of the SAE driver cell are
5 um wide, and SAE_EN follows DWL, so SAE falls as soon as the replica is precharged. The same read then saw
205 mV at ss.
