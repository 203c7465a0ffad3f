.. ------------------------------------------------------------------------------
.. model-block-decks.rst    block decks behind the model parameters
.. ------------------------------------------------------------------------------

Block decks of the model
========================

1. Decks
--------

The model bench (scripts/model.py) writes its own decks in the run folder at each corner, reads the extracted
column from the netlist that signoff gives it, and writes the parameter file model/params.txt. Nominal decks use
the corner's header as it is. Mismatch decks switch the kit's sg13_lv sections to their mismatch variants and
place 40 copies side by side, each deck with its own seed (1 to 4, or SIGNOFF_SEED and the three after it).
The table below lists the decks in the order in which they run.

.. list-table::
   :header-rows: 1
   :widths: 12 46 42

   * - Deck
     - Circuit
     - Figures
   * - path
     - timing_control, replica_column, delay_line and row_decoder with the extracted far column and its output
       latch. The other 15 columns are their row-15 cell, precharge, amplifier, the SAE gates of the output latch
       and the extracted WL15 and PCH_B wiring. One write, then reads of row 15 at codes 0 to 3, 5 ns apart.
     - t_clk_dwl_ps, t_dwl_rdet_ps, t_rdet_tap_ps_0 to 3, t_tap_sae_ps, t_clk_wl_ps, slew_mv_ps, t_dead_ps,
       write_window_ps
   * - sense
     - 40 drawn amplifiers taken from the extracted column with the wiring of their nets, each with a
       precharge cell and the input stage of its output latch, SAE from the delay line's SAE driver.
     - offset_mean_mv, offset_sigma_mv
   * - cells
     - 40 copies of the column with only its row-15 cell, wordline from a wordline driver, SAE low.
     - cell_sigma_rel
   * - writes
     - The same 40 one-cell columns writing 1 over 0 with the wordline held high.
     - flip_mean_ps, flip_sigma_ps
   * - replicas
     - 40 replica columns, each with its own DWL driver and wire, replica precharge control and RDET load.
     - replica_sigma_ps
   * - noise
     - The extracted column with WL15 high and precharge on, .noise from 1 MHz to 100 GHz at SO and SOB.
     - noise_mv
   * - reference
     - The transistor core with the extracted columns, reads of row 15 at codes 0 to 3.
     - t_sae_ref_ps_0 to 3

Slew and dead time come from a straight line fitted to the far column's differential between the code-0 and the
code-3 sense times of the same deck. The cell-current sigma is the sigma of that slope over the 40 cells divided
by its mean. The noise figure is an estimate, because ngspice has no periodic noise analysis.

2. Offset staircase
-------------------

Each of 23 steps precharges the bitlines for 0.2 ns, then holds BL - BLB at one level through 1 kOhm and fires
one SAE pulse. The levels run from -600 mV to +600 mV, 4 mV apart between -24 mV and +24 mV. Each copy's
staircase is moved by its own share of a step (copy k by k/40), so copies with the same offset land at
different places within a step and the offset of each copy is read to half a step. The result is the midpoint
between the highest level read as 0 and the lowest read as 1. A copy that reads 0 or 1 at every level, or
turns more than once, fails the run.

A latch that is not restored before the next step carries its last decision forward. With SAE still high
during the next precharge, as in a first timing of 0.75 ns steps, the ascending and the descending staircase
differed by 25 mV at ss_1v08_100c. With the present timing they differ by 2.3 mV at ss_1v08_100c, and the run
checks that every SAE pulse starts after its precharge and ends 0.2 ns before the next precharge does.

3. Results
----------

The table below gives the figures of `signoff sim` on the model bench at two corners, with the population
runner of the controller model on the Python path.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_1v20_25c
     - ss_1v08_100c
   * - CLK to SAE, code 0 to 3, core (ps)
     - 1056.6, 1237.6, 1412.1, 1570.5
     - 1729.9, 2025.4, 2306.1, 2559.4
   * - Sum of block delays, code 0 to 3 (ps)
     - 1057.0, 1237.0, 1410.9, 1568.3
     - 1729.2, 2023.1, 2303.1, 2555.0
   * - sae_error_pct
     - 0.15
     - 0.23
   * - Slew (mV/ps) and dead time (ps)
     - 0.301, 115.4
     - 0.155, 173.1
   * - Offset mean and sigma (mV)
     - 3.1, 10.4
     - 3.1, 9.2
   * - Cell-current sigma (%)
     - 2.88
     - 2.96
   * - Replica sigma (ps)
     - 2.01
     - 3.79
   * - Flip time mean and sigma, write window (ps)
     - 913.8, 21.5, 1415.3
     - 1529.5, 35.3, 2835.6
   * - Read noise (mV)
     - 0.94
     - 1.06
   * - Uncalibrated macros, failed reads, chosen code 1 and 2
     - 0, 0, 269 and 731
     - 0, 0, 719 and 281
   * - CPU time of the decks and of the whole command (s)
     - 204, 226
     - 253, 271

The reference run takes 99 s of CPU at tt_1v20_25c and 115 s at ss_1v08_100c, because the core needs the 20 ps
step cap. With a 40 ps cap the code-3 SAE time moved by 68 ps at tt_1v20_25c, so the cap stays. The whole
command took 271 s at ss_1v08_100c, over the budget of 240 s a corner. The flip time is taken to the rising
node at 50%, which the long pull-up reaches later than the crossing of the two nodes that the write bench
uses, so it reads longer than that bench's figure.

4. Unequal amplifier load
-------------------------

tests/faults/sa_load_unequal.patch draws the output latch's input inverter on SOB at 12/6 um in place of
0.3/0.15 um. With the patch applied to a copy, the model bench gave the figures below, against code-3
differentials of 181.4 mV (tt), 150.4 mV (ss) and 195.1 mV (ff) on the ladder bench. Every model macro then fails at every
code, so model.uncalibrated is 1,000.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Offset mean and sigma (mV)
     - Uncalibrated macros
   * - tt_1v20_25c
     - 343, 61
     - 1000
   * - ss_1v08_100c
     - 243, 42
     - 1000
   * - ff_1v32_m20c
     - 417, 66
     - 1000

The faulted offsets lie in the coarse part of the staircase, so they are resolved only to 100 mV to 300 mV, which is
enough to place them beyond the code-3 differential.
