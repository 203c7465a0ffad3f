Input latches shut after a replica-ended write at ss
====================================================

The first cuts of the write replica ended WL_EN straight from the detector, and the access latch reset one
gate later. On the write bench's deck at ss_1v08_100c (mismatch, extracted column, run outside signoff) the
second write of row 15 then flipped none of its 16 cells. DWL still rose on writes, and it fell only once the
access latch had reset, the replica bitline had precharged and RDET had fallen, which took until 10.0 ns, the
next rising edge. The input latches open only once DWL and the far-end copy are both low, so they never opened
in that cycle and the data of the second write was not taken.

DWL now rises on reads only. READ drives the second input of the DWL driver, which was tied to VDD. It holds
still through an access, so the read edge of DWL is unchanged, and a write leaves the replica column idle. The
input latches then open as soon as the far-end copy is down, and both writes of the bench flip every cell at
ss. The replica column no longer switches on writes, which also takes its charge off the write energy.
