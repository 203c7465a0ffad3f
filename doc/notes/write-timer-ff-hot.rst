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

The replica's own flip gains little on the far cell from ff to ss. Without the 1.5 fF its nodes cross 1.08 ns
after its wordline rises at ff and 1.15 ns at ss, against 1.00 ns and 1.38 ns for the far cells, which is the
direction that holds both corners once the end path is short.

The runs gave the figures below (write bench, ``signoff sim``, extracted column, 32 flips with mismatch).

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Corner
     - Flip at -20 C, mean and sigma (ps)
     - Margin at -20 C (ps)
     - Flip at 100 C, mean and sigma (ps)
     - Margin at 100 C (ps)
   * - tt_1v20_25c
     - 753.6, 19.2
     - 444.1
     - 1108.4, 35.8
     - 368.9
   * - ss_1v08_100c
     - 1038.5, 27.3
     - 722.3
     - 1371.8, 39.1
     - 646.8
   * - ff_1v32_m20c
     - 622.5, 17.2
     - 288.4
     - 999.2, 39.1
     - 222.8
   * - sf_1v08_m20c
     - 955.5, 27.1
     - 535.7
     - 1340.7, 46.6
     - 401.0
   * - fs_1v32_100c
     - 642.9, 15.7
     - 390.3
     - 974.5, 30.8
     - 357.0

At the crossing corner ff_1v08_100c of the crossing configuration the write bench gave 355.7 ps (flip 1102.6 ps
mean and 38.5 ps sigma at 100 C, 458.0 ps at -20 C).

On the bench's deck at ss_1v08_100c and 100 C the row-15 wordline fell at 8.927 ns and 13.920 ns, against
8.922 ns and 13.922 ns with the twelve-stage timer on the same seed, so a write at ss ends where it did. At
tt_1v20_25c and 100 C it fell 184 ps later than with the timer. A private deck on nominal devices at ss, 1.08 V
and 100 C, code 3 (write row 14, read row 15, write row 14, read row 0) started precharge 0.71 ns ahead of the
edge after each write, against 0.75 ns with the timer, and read every word right on both. The ladder bench
gave the same rows within 5 ps and 0.2 mV of the CI run of b9ead32 at ss_1v08_100c and tt_1v20_25c (read
margin 814.9 ps and 2463.1 ps, SAE margin 862.6 ps and 2471.2 ps, W0 347.2 ps and 190.5 ps, code-0
differential 28.4 mV and 24.9 mV, code-3 access 3.58 ns and 2.16 ns).

The model bench met its four rows at tt_1v20_25c, ff_1v32_m20c and ss_1v08_100c on this revision. Its write
window, taken from its own path deck, is 1324.3 ps, 947.6 ps and 1989.9 ps there, against far-cell flips of
913.8 ps, 642.5 ps and 1529.5 ps mean.

No run of this revision stopped with 'timestep too small'. The stop at ff, 1.32 V and 100 C in the CI run of
b9ead32 was not traced, since the timer that ran there is gone. A rerun of that revision's write bench at
ff_1v32_m20c went to true gmin stepping for its operating point at -20 C and was stopped unfinished.

The replica adds devices that switch on writes only. DWL and the replica bitline no longer switch on writes,
which takes their charge off the write energy (section 4.1 of the datasheet gives the energy by block).
