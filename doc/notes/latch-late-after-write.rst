Input latches open late after a write at ss and -20 C
=====================================================

The first deck of the pin-timing bench at ss, 1.08 V and -20 C (one mismatch sample, seed 1, column extracted)
wrote row 0 on the first edge (2.63 ns at the CLK pin) and read row 3 on the second (7.63 ns). After the write,
PCH_B fell only at 7.52 ns and LAT_OPEN rose at 7.35 ns, about 2.2 ns after the falling CLK edge at 5.12 ns and
0.28 ns ahead of the next rising edge. The inputs presented on the falling edge therefore reached EN_L, WE_L and
the address lines only as the read started. WE_L was still high from the write when CLK rose and fell at
7.81 ns, no wordline rose in the read and DOUT kept its reset value, so both read probes failed at the
first offset tried (320 ps). The writes themselves were correct.

Precharge and the latch opening wait for the far wordline and DWL to fall, so the write wordline held for about
4.7 ns after the edge in that run. The cause in the write timer or the wordline end was not traced. The run was
made on the core of this revision (timing control with the WR_ISO latch), which the macro bench has not run at
this temperature. Until it is fixed, a read that follows a write at this temperature can fail whatever the pin timing, so the
pin-timing bench cannot judge the read probes apart from it.

That core carried the gated wordline path, which was taken out again (design note 'Gated wordline path too slow
at ss'). On the core of this revision, a private deck with the alternating accesses at code 1 (run outside the
project, ss_1v08_100c, nominal devices) started precharge 0.77 ns ahead of the next edge after every write and
read every word right. 
With the write replica, DWL no longer rises on writes, and the input latches open once the far-end copy of the
write wordline is down (design note 'Input latches shut after a replica-ended write at ss'). Two private decks
on nominal devices at ss, 1.08 V and -20 C, code 3, column extracted, wrote row 14, read row 15, wrote row 14
and read row 0 on successive edges. On the twelve-stage revision DWL fell 0.15 ns before the edge that followed
the read of row 15, LAT_OPEN rose 0.10 ns after it, and the last two accesses ran with the inputs of that read,
so the last word came out wrong. On the write-replica revision both reads were right, but the write after the
first read went to row 15 with the read's address. The late opening after a code-3 read at -20 C is therefore
still there, and it comes from the read's DWL fall, not from the write end. The same decks at 100 C read every
word right on both revisions.

The pin-timing bench on the twelve-stage revision with the resized latch-enable drivers found the latches open 0.27 ns ahead of
the edge after a write but 0.11 ns after the edge that follows a read (design note 'Input latches open after the
clock edge at ss and -20 C').
