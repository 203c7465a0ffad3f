Latch-enable driver sizing
==========================

The input latches close on G falling and GB rising and open on the opposite edges. Both are driven from
LAT_OPEN, which the timing control drives with a two-input NAND. In the landed stage G came from LAT_OPEN
through inv_1 and inv_4, and GB through two inv_1 and an inv_4, each into 22 latches and 21 fF of wire. At ss
and -20 C the latches opened 0.16 ns after the rising CLK edge that followed a read (design note 'Input
latches open after the clock edge at ss and -20 C'), and the ``pin_rule`` bench failed 3 of its 12 probes.
Three sizings were tried on that bench (ss_1v08_100c at 100 C and -20 C, one mismatch sample, seed 1,
transistors, column extracted). The table gives the latest G rise after a read against the next CLK edge, the
G fall after CLK and the probes that failed, all at -20 C.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - G and GB drivers (P/N width in um)
     - G rise (ps)
     - G fall (ps)
     - Failed probes
   * - Landed: G 0.6/0.3, 2.4/1.2. GB 0.6/0.3, 0.6/0.3, 2.4/1.2
     - +162
     - 442
     - write_hold, read_hold, write_setup
   * - 1: G 0.9/0.45, 3.6/1.8. GB one stage 1.8/0.9 on LAT_OPEN
     - +208
     - 464
     - read_setup, write_setup
   * - 2: G 1.2/0.6, 4.8/2.4. GB 0.6/0.3, 1.8/0.9, 4.8/2.4
     - +147
     - 416
     - idle_hold
   * - 3: G 0.9/0.9, 7.2/2.4. GB as in 2
     - +113
     - 490
     - idle_hold

The first attempt loaded LAT_OPEN with the GB driver, which slowed LAT_OPEN more than the single GB stage
saved, so the latches opened later after every access. The second and third moved the G rise 15 ps and 49 ps
earlier. After a read at 100 C G rose 65 ps ahead of the edge with the third sizing, against 12 ps with the
landed one. The third sizing is kept because it opens the latches earliest. Its later G fall raises the worst hold of
``make pin`` at 100 C from 141 ps with the landed drivers to 191 ps, inside the 300 ps of the rule. A small deck of the timing control
and the input stage alone, on nominal ss devices, gave G rises 29 ps and 65 ps earlier for the second and third
sizings and did not show the loss of the first.

In the second and third attempts the one failing probe is an idle edge after a read, which became a write of
row 4 because EN_L still held the read's 1. No sizing of these drivers can fix that, since G must rise before
the edge and not 0.11 ns after it. The fix is in the timing control.
