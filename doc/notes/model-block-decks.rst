.. ------------------------------------------------------------------------------
.. model-block-decks.rst    block decks behind the model parameters
.. ------------------------------------------------------------------------------

Block decks of the model
========================

1. Decks
--------

The model bench (scripts/model.py) runs its decks in the run folder at each corner, reads the extracted column
from the netlist that signoff gives it, and writes the parameter file model/params.txt. The nominal decks are
plain decks under benches/model, and the ladder bench's own deck, which the command fills as signoff fills a
deck: the title line, the corner's header, the netlist and the subcircuits carved from the extracted column,
then the deck with its project includes written out, and the corner's parameters last. The mismatch decks are
written by the command. They switch the kit's sg13_lv sections to their mismatch variants and place 40 copies
side by side, each deck with its own seed (1 to 4, or SIGNOFF_SEED and the three after it). The two runs of the
bitline bench's deck take the same mismatch header with seeds 5 and 6 (SIGNOFF_SEED plus 4 and 5). The table below
lists the decks in the order in which they run.

.. list-table::
   :header-rows: 1
   :widths: 12 46 42

   * - Deck
     - Circuit
     - Figures
   * - timing
     - timing_control from a kit-driven CLK, with the replica column on DWL, the row decoder on WL_EN, and on
       WL15 the extracted far column with its row-15 cell and 15 row-15 cells with the extracted WL15 wiring.
       A write of row 15, ended by the write replica inside the timing control, then a read.
     - t_clk_dwl_ps, t_clk_wl_ps, and for the write t_clk_wl_write_ps and write_window_ps off WL15
   * - replica
     - replica_column with its DWL driver and wire as in the timing control, the replica precharge control
       and the RDET load.
     - t_dwl_rdet_ps
   * - delay
     - delay_line with RDET from a kit delay gate, one read a code, SAE loaded by 16 drawn amplifiers with
       their extracted wiring and their output latches' inputs and SAE gates.
     - t_rdet_tap_ps_0 to 3, t_tap_sae_ps (mean of the four codes)
   * - far_read
     - Two extracted far columns on a WL15 driven as in the decoder, with 14 row-15 cells and their wiring,
       each column with its own SAE edge at the code-0 or the code-3 sense time of the blocks. Run twice,
       first to find WL15 and the SAE drivers' delay.
     - slew_mv_ps, t_dead_ps
   * - history
     - The core's timing path with two extracted columns at the 5 ns cycle, reading rows 15 and 0 in turn at
       codes 0, 1, 2, 3 and 3. One column holds the opposite data in the two rows, the other the same.
     - history_same_mv_0 to 3, history_opposite_mv_0 to 3, against far_start_mv of the far-read deck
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
   * - ladder
     - benches/ladder.sp, the transistor core with the extracted columns, reads of row 15 at codes 0 to 3.
     - t_sae_ref_ps_0 to 3, and the core's dv0 to dv3
   * - core_write
     - The transistor core with the extracted columns, one write of row 15.
     - core_write_window_ps
   * - bitline0, bitline1
     - benches/bitline.sp with mismatch, the transistor core with the extracted columns, a read of row 0 and then
       of row 15 at code 3.
     - the code-3 differential of the 16 far cells in each run, and their sigma over both runs

The model's code-3 sigma is the root sum of squares of the cell-current draw on the nominal code-3 differential and
of the replica draw on the slew, and dv3_sigma_ratio divides it by the bitline runs' sigma. The model's CLK to SAE
is t_clk_dwl_ps + t_dwl_rdet_ps + t_rdet_tap_ps + t_tap_sae_ps, and its write window is t_clk_dwl_write_ps +
t_dwl_rdet_ps + t_rdet_wl_off_ps - t_clk_wl_write_ps. The sense windows are the sums less t_clk_wl_ps. Slew and
dead time are the line through the far-cell differential at SAE 50% at the code-0 and the code-3 sense times. The
cell-current sigma is the sigma of the read slope over the 40 cells divided by its mean. The noise figure is an
estimate, because ngspice has no periodic noise analysis.

When the ladder deck's own checks find a wrong read, the command gives no core differential and no
dv_error_ratio, so the model_differential row gets no figure, while the model's own figures are still given.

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

The datasheet gives the figures of one `signoff sim` run of the model bench at each corner on revision 1ae6aec
(section 6, 'Real-number model'). The block sum lies within 0.4% of the ladder deck's CLK to SAE at every code
at every corner. Of the 406 s of CPU at tt, the ladder deck takes 107 s, the two bitline runs 121 s, the history
deck 35 s, the write on the core 31 s and the nominal block decks about 25 s, with all five corners running at
once. A standalone run of one bitline deck at ss took 44 s, against 53 s to 56 s inside the command with a second
command running beside it.

4. Unequal amplifier load
-------------------------

tests/faults/sa_load_unequal.patch draws the output latch's input inverter on SOB at 12/6 um in place of
0.3/0.15 um. With the patch applied to a copy of this revision, the model bench at tt_1v20_25c gave an offset
mean of 343 mV and sigma of 61 mV, 1,000 uncalibrated macros, a nominal code of -1 (no passing code) and 16,000
wrong reads. The ladder deck's own checks found the code-3 read wrong, so the command gave no core differential
and the model_differential row got no figure. The bitline runs gave a sigma of 22.1 mV, so model_sigma fell to
0.24. The faulted offsets lie in the coarse part of the staircase, so
they are resolved only to 100 mV to 300 mV, which is enough to place them beyond the code-3 differential.
