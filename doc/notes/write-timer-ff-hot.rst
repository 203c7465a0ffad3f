Write timer short at ff, 1.32 V and 100 C
=========================================

Held at every corner at both ends of the temperature range, the write bench gave -74.3 ps at ff_1v32_m20c run
at 100 C with the twelve-stage write timer (flip 974 ps mean, 36.1 ps sigma, 32 flips with mismatch, extracted
column), while its cold end gave 282 ps. The timer started at RDET and counted delay stages, so it scaled with
the logic, which is fastest at ff and 1.32 V, while the hot cell flips slowly there. The far cell flips about
1.4 times slower at ss than at ff, but the logic is more than twice as slow, so no count of stages holds both
corners. The attempts are listed below.

1. Twelve stages: -74.3 ps at ff, 1.32 V and 100 C. In the CI run of b9ead32 ngspice stopped at that corner
   with 'timestep too small', so the row had no figure.
2. Sixteen stages: 65 ps at ff, 1.32 V and 100 C, but a write at ss ended too late for the bitlines to precharge
   before the next read.
3. A write replica (this revision), figures below.

Write replica
-------------

Four copies of the bit cell with Q and QB shared sit on a replica bitline pair with a column's own precharge,
write driver and isolated amplifier, twelve idle access devices and the extracted bitline capacitance on each
side. Their wordline rises on writes only, through the NAND3 and driver of the far-end copy, with a quarter
row of load. Every write pulls the replica bitline low and turns the cells from Q high to Q low. A detector on Q
(0.6/1.2 um, trip 0.57 V at ff and 100 C, 0.50 V at ss and 100 C) drives an inv_4 whose output is the enable
of the WL_EN driver, so WL_EN falls two gates after the detector. The same signal, inverted, resets the access
latch. The replica is reset while precharge is on, by an NMOS on QB and a PMOS on Q. A capacitor of 1.5 fF on
each storage node sets the margin.

Three detection points were tried on the ff and ss decks before this one, each on the write bench's deck
rerun outside signoff with the same seed (ff_1v32_m20c at 100 C and ss_1v08_100c, mismatch, extracted column):

* QB through a standard inverter, ending the wordline through the access latch: at ff the wordline fell about
  1.4 ns after the far cells' flip, and at ss 1.2 ns later than with the twelve-stage timer, so the bench's
  second write missed its data.
* QB through a low-trip detector (1.2/0.3 um, the PMOS 1.0 um long) straight into the WL_EN driver's enable: QB
  rises slowly after the flip at ss (0.4 V/ns through the long pull-ups), and the wordline at ss fell 0.7 ns
  later than with the timer.
* A copy of the cell's inverter on Q: the wordline at ss fell 0.5 ns later than with the timer, because the long
  pull-up of the copy is slow to drive the next gate.

The replica's own flip gains little on the far cell from ff to ss (its nodes cross 1.08 ns after its wordline
rises at ff and 1.15 ns at ss, against 1.00 ns and 1.38 ns for the far cells), which is the direction that
holds both corners once the end path is short.

The runs gave the figures below (write bench, ``signoff sim``, extracted column, 32 flips with mismatch).

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Corner
     - Flip at -20 C, mean and sigma (ps)
     - Margin at -20 C (ps)
     - Flip at 100 C, mean and sigma (ps)
     - Margin at 100 C (ps)
   * - ff_1v32_m20c
     - 622.5, 17.2
     - 288.4
     - 999.2, 39.1
     - 222.8
