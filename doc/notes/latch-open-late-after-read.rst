Input latches open after the clock edge at ss and -20 C
=======================================================

At ss, 1.08 V and -20 C the input latches open only after the rising CLK edge that follows a read at code 3.
The access on that edge is then started with the EN_L, WE_L and address of the read, and the new inputs reach
the core part-way through it. The pin-timing bench found it at -20 C (one mismatch sample, seed 1, transistors,
column extracted). The sixth cold deck of a ``make pin`` run with the landed latch-enable drivers was run again
outside the project with the timing-control nodes saved, and the read on the edge at 7.63 ns ended as follows.

.. list-table::
   :header-rows: 1
   :widths: 50 16

   * - Event
     - Time (ns)
   * - CLK rises, read of row 3 starts
     - 7.63
   * - SAE rises
     - 10.53
   * - Access latch resets
     - 10.91
   * - WL_EN falls
     - 11.17
   * - Far-end wordline copy falls
     - 11.52
   * - RDET falls
     - 11.73
   * - DWL falls
     - 12.30
   * - LAT_OPEN rises
     - 12.56
   * - Next CLK edge
     - 12.63
   * - G rises
     - 12.79

The read on the edge at 17.63 ns gave the same sequence within 3 ps. In that deck the write of row 4 on the edge after the
first read went to row 2, and the write of row 7 after the second read went to row 1. After a
write the latches opened 0.22 ns ahead of the next edge. At 100 C G rose 15 ps ahead of the edge after a read.

The latches open only once the far-end copy and DWL are low. DWL falls 0.57 ns after RDET at -20 C, and
LAT_OPEN takes a further 0.25 ns, while a code-3 read at ss resets the access latch 3.3 ns after the edge. The
recovery after a read therefore runs past the next edge.

The latches now open once the far-end copy is down, without waiting for DWL. Every wordline is low by then,
so new addresses cannot reach a row, and a new WE_L only ends DWL and SAE sooner, because DWL rises on reads
only and SAE_EN follows READ. With this change the ``pin_rule`` bench at ss_1v08_100c (``signoff sim`` on the
revision that carries it, one mismatch sample, seed 1, transistors, column extracted) failed none of its 12
probes, against one with the same latch-enable drivers and the latches waiting for DWL.
