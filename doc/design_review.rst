.. ------------------------------------------------------------------------------
.. design_review.rst    design review findings of sram16x16
.. ------------------------------------------------------------------------------

=============================
sram16x16 design review table
=============================

1. Findings
===========

Each finding below is a failing case in the plan, found before design work from the requirements and the plan
alone, by reading and arithmetic.
The table gives the case, its severity, the fix that the design carries, and the test or run of this project that
covers it. Where that part is not built yet, the entry names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - About 2,800 PSP devices at 500 to 1,000 steps a cycle make a 200-cycle macro run take 25 to 80 minutes a
       corner, beyond the sign-off time-out and the CI budget.
     - blocker
     - About 150 cycles a run, CPU time of ten cycles measured before the bench was written, ``minutes`` set from
       it, CI budget kept in core-minutes.
     - CPU time per cycle and CI totals in the README, section 5.
   * - 2
     - A small cell slews a bitline at 2 to 5 mV/ps, so code 0 already gives 270 mV and no offset can force a
       longer code.
     - major
     - Long-channel access device for about 0.3 mV/ps at typical, ladder per corner, replica ratio and DWL launch
       set from it.
     - Bitline bench, ``dv0_mv`` to ``dv3_mv`` at every corner.
   * - 3
     - With no mismatch models every seeded model macro is identical.
     - major
     - Model command switches the MOS sections to their mismatch variants with fixed seeds and fails on a zero
       sigma.
     - Model bench: every sigma it prints (offset, cell current, replica, flip time) is non-zero at every corner,
       and the command fails on a zero sigma (unit test ``test_zero_sigma_fails``). Rows ``model_population``,
       ``model_calibration`` and ``model_reads``.
   * - 4
     - Read 0x0000 then write 0xFFFF elsewhere. SO or SOB follows the written bitline and the output latch flips.
     - major
     - Output latches change only while SAE is high.
     - Macro bench ``hold_errors`` at every corner, and the bitline bench's latch-to-clock margin.
   * - 5
     - W(a) then W(a+1) with new data. The input latches open while WE_EN and WL[a] are still high.
     - major
     - Code-independent write timer ends WL_EN, DWL and WE_EN early. Latches open and precharge starts only once
       WL_EN and DWL are low.
     - Macro bench final phase with W(a, X), W(a+1, ~X), R(a) at every corner (``march_errors``).
   * - 6
     - The compare logic behind DOUT misses setup at the slow library by 0.3 ns.
     - major
     - DOUT is captured in flip-flops with no logic in front and compared one cycle later.
     - ``flow_setup_slack`` with a 5% derate at the slow and fast corners. The capture flops load DOUT on every
       rising edge with no multiplexer in front (finding 42), and the DOUT paths have 1.09 ns of setup slack at
       the slow corner in a timing run of the routed design.
   * - 7
     - Without mismatch every corner passes code 0, so swapped code bits between controller and core pass.
     - major
     - The macro bench checks the selected tap against CAL_CODE, and the bitline bench reads through DOUT at
       code 3.
     - Macro bench ``code_match``, bitline bench ``access3_ns``.
   * - 8
     - A minimum latch pair gives about 40 mV of offset sigma inside a 270 mV code 0, so no model row moves under
       a fault.
     - major
     - The ladder of finding 2, and a systematic-offset fault sized beyond the code-3 margin.
     - Planted fault ``sa_load_unequal.patch`` (the output latch's SOB input drawn 40 times too wide), which moves
       the model's offset mean past the code-3 differential and fails ``model_calibration``.
   * - 9
     - The march's read 0 and write 1 element toggles neither DOUT nor DIN, so power is measured on quiet data.
     - minor
     - Power over alternating writes and reads of complementary words, controller buffers on the core supply.
     - Macro bench ``power_mw`` at typical.
   * - 10
     - A corner run has no mismatch, so row 15 reads as a nominal cell.
     - minor
     - Twenty mismatch samples at each corner, mean minus 3 sigma held to 90 mV.
     - ``bitline_differential`` row.
   * - 11
     - A slip that drops the last compare passes offset-only cases.
     - minor
     - Single-cell failures at the first and the last read of the march.
     - Controller bench around the model, cases with one cell failing the first read and one failing the last
       read of the march (``controller_bench``, ``controller_cases``), and the controller Icarus testbench.
   * - 12
     - RST_N released 20 to 50 ps before a falling edge splits the state flops.
     - minor
     - Two-flop synchronizer, asynchronous assert and synchronous release, default state.
     - Reset test in Icarus (``reset_unknowns``): 18 runs with RST_N released at points of the cycle that
       include 50, 20 and 1 ps either side of a falling edge, and asserted again during calibration. Recovery and
       removal at the synchronizer are timed in the flow (``flow_setup_slack``, ``flow_hold_slack``).
   * - 13
     - A tester that switches on the rising edge reaches the open latches at ss.
     - minor
     - 0.5 ns setup and 0.3 ns hold at the pins. Benches launch on the falling edge.
     - Macro bench at ss_1v08_100c.

2. Findings on the first cut
============================

Findings 14 to 26 come from a reading of every netlist and bench of the first cut, from writes and reads of rows 15, 14 and 0 at five
supply, process and temperature points on nominal devices, and from one more reading of the changed plan.
Findings 14 to 22 are repairs of the first cut, and 23 to 26 are faults in the changed plan. The table gives each
case with the fix that the core now carries and the run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The far row gives 271 mV at code 0 and 488 mV at code 3 at tt, against an offset sigma of 7 mV, so every
       die keeps code 1. Wordline to SAE is about 640 ps at code 0.
     - blocker
     - DWL starts from the access latch, all 16 replica cells are on it, the detect inverter trips about 0.5 V
       below the supply, and WL_EN lags DWL through a copy of the delay line's fixed part and one delay-line
       stage. With the column extracted, code 0 gives 25.9 mV at tt and 21.4 mV to 28.1 mV at the other
       corners.
     - Ladder bench ``dv0_mv`` to ``dv3_mv`` at every corner, the ``bitline_differential`` row (bitline bench)
       and the project's ``code0_window`` row.
   * - 15
     - SAE_EN and WL_EN were gated by the clock level. At ss, 1.08 V, -20 C and code 3 SAE rose 30 ps before
       the falling edge, and a later one would never fire.
     - major
     - An access latch, set by the rising edge on an enabled cycle and reset by SAE, the write timer or RST,
       ends every access. The falling clock only gates precharge and the input latches.
     - Project rows ``read_margin`` and ``sae_fall_margin`` (ladder bench, code 3, every corner).
   * - 16
     - At four of six points the rising cell node crossed 50% only after the wordline fell, because the pull-up
       (0.15/1.5 um) was shorter than the access device (0.15/2.0 um).
     - major
     - Longer cell pull-up, and a write timer sized on the flip time at mean plus 4.5 sigma.
     - Project row ``write_margin`` (write bench at sf and ss, which also runs ss at -20 C).
   * - 17
     - The macro bench never ran: a syntax error in its control section, and CEN held at 0.017 V because the
       top-level VDD node became ``{vdd}`` inside the cosimulation subcircuit. It printed 0 errors with no read.
     - blocker
     - Supply nodes named apart from parameters, the control section mended, and every read that was due and
       not made counted as a wrong word.
     - ``function_typical``, ``function_corners`` and ``calibration_pass`` (macro bench).
   * - 18
     - ``make macro`` failed on a clean clone because the configuration had no macro bench.
     - major
     - The macro bench is in the configuration and ``make macro`` builds what it needs.
     - ``make macro`` run from a clean clone (README, section 2).
   * - 19
     - Without a step cap the trapezoidal rule read wrong words at four of five points.
     - major
     - Trapezoidal integration, reltol 1e-3, KLU and a 20 ps step cap in every deck.
     - The delay-line bench under the old and the new settings at tt and ss, and the bitline bench under
       larger step caps (README, section 5).
   * - 20
     - DWL carried 48 access gates against 32 on a wordline, and RBL swung to +1.4 V to +1.8 V and -0.45 V on
       DWL edges.
     - minor
     - 16 replica cells on DWL and no other load. The replica precharge holds RBL until DWL is high and again
       before DWL falls, because RDET holds DWL up until RBL is recharged. RBL now stays between -0.007 V and
       0.14 V above the supply.
     - Ladder bench ``rbl_max_v`` and ``rbl_min_v`` at every corner.
   * - 21
     - The offset search clipped at plus and minus 64 mV with no error.
     - minor
     - A wider search, and a result within one step of a bound fails the run.
     - ``sa_offset_sigma`` (a clipped sample fails the row).
   * - 22
     - The input latches closed after WL_EN rose, so the 0.3 ns pin hold had no margin at ss.
     - minor
     - The latches now close 0.40 ns (ff) to 0.97 ns (ss) ahead of WL_EN, because WL_EN waits for the access
       latch and its lag. The hold that the latches need is stated in the README.
     - Ladder bench ``latch_lead_ps`` at every corner.
   * - 23
     - An access latch set by every rising edge hangs on an idle cycle, and the core stops.
     - blocker
     - The latch is set only when the latched EN is high, and the core's RST pin, driven by the controller's
       synchronized reset, clears it and opens the input latches.
     - Idle cycles before, between and after the accesses of the macro bench.
   * - 24
     - A code-0 window made of two unrelated paths can turn negative at ss and sf.
     - major
     - The lag of WL_EN is built from the delay line's own cells, so the window is the replica discharge less
       two inverter delays at every corner. W0 is 123 ps to 346 ps over the five corners (extracted column).
     - Project row ``code0_window`` (ladder bench, every corner).
   * - 25
     - A write window sized on the weakest of 20 samples covers about 1.9 sigma, while 256,000 cells reach
       about 4.6 sigma.
     - major
     - The write margin is taken at mean minus 4.5 sigma of 32 flips with mismatch, and the flip time's mean
       and sigma are printed for the model.
     - Project row ``write_margin``. The model bench measures the flip time's mean and sigma with 40 mismatch
       copies at every corner and the model fails the march of any macro whose slowest cell outlasts the write
       window (controller bench case of a cell that cannot be written, rows ``model_calibration`` and
       ``model_reads``).
   * - 26
     - Precharge waited for WL_EN, but the selected wordline falls a gate and a driver later.
     - minor
     - Precharge and the input latches wait for a far-end copy of the wordline (NAND3, driver, gates and wire
       at a quarter of a row, which keeps a row's RC).
     - W(a, X), W(a+1, ~X), R(a) in the macro bench's final phase.


3. Findings on the drawn column
===============================

The first drawn column passed DRC and LVS. The extracted capacitances of SO, SOB, BL and BLB were then compared
side against side, and the column ran in the offset and ladder benches at tt_1v20_25c. The design note on the
drawn column's asymmetries holds the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - SO took the inner level of both latch crossings and SOB the outer one, so SOB carried 0.65 fF more, and
       the amplifier had +21.6 mV of systematic offset on nominal devices.
     - major
     - The crossing below the lower row is turned round, so each output owns one inner and one outer level.
       The same run gives +2.9 mV.
     - ``sa_offset_sigma`` and the project's ``sa_offset_sigma_corners`` in the column configuration, and
       ``sa_offset_sigma`` in the macro configuration, on the extracted column.
   * - 28
     - The equalize device reached BLB through a Metal3 strap beside the PCH_B rail, so the end of precharge
       lifted BLB alone (0.91 fF against 0.06 fF on BL), and code 0 read 48.7 mV for a read on BL.
     - major
     - BL gets a strap of the same length at the same spacing on the other side of the rail. Code 0 reads
       25.9 mV at tt.
     - Ladder bench ``dv0_mv`` and the ``bitline_differential`` row on the extracted column.
   * - 29
     - A slip in the latch's cross-coupling would leave DRC clean.
     - major
     - LVS of the drawn column against its schematic.
     - Planted fault ``latch_cross_swapped`` in the column configuration, caught by ``lvs``.


4. Review of the drawn column, model and logic
==============================================

Findings 30 to 45 come from runs of revision cf3f47f and from the power-by-block bench, finding 46 from runs
of the write and ladder benches on the write replica, finding 47 from the pin-timing bench and finding 48
from the model bench. The table gives each case with the fix that this revision carries, or states that it is
still open, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ``make macro`` on a fresh clone stops, because build/gds/column.gds does not exist.
     - minor
     - The macro target builds the netlists, the layout and the controller first, as every target that
       simulates does.
     - ``make -n macro`` and ``make layout netlists`` on a fresh clone with an empty HOME, and the CI run.
   * - 31
     - ``make model`` reads run.log, prints none of its four figures and exits 0.
     - minor
     - The recipe reads command.log and fails when any of macros, uncalibrated, read_failures or
       sae_error_pct is missing.
     - ``make model`` on a fresh clone at tt (1000, 0, 0, 0.154).
   * - 32
     - An unknown DOUT bit at a capture makes CAL_PASS unknown after the code-3 march.
     - major
     - The compare uses case inequality, so an unknown bit is a mismatch. It synthesises as a plain inequality.
     - Testbench cases with an unknown bit at every code and at the last read of the code-3 march, both ending
       with CAL_PASS 0 (``make rtl-test``).
   * - 33
     - Write margin is held only at sf cold and ss, where it is largest. At ff, 1.32 V and 100 C the twelve-stage
       write timer leaves -74.3 ps.
     - major
     - The write bench runs every corner at -20 C and at 100 C and keeps the lower margin. ff_1v08_100c stays a
       crossing corner with its own figure. At ff, 1.32 V and 100 C a write replica ends the write (finding 46).
     - The ``write_margin`` row at all five corners.
   * - 34
     - Access at code 3 is held by no row, though dies choose codes 2 and 3.
     - major
     - The ladder bench times all 16 DOUT bits of the code-3 read, half of them rising and half falling, and
       keeps the latest.
     - The project's ``code3_access`` row (4.0 ns) at every corner.
   * - 35
     - The model agrees with the transistors by construction. Its SAE delay is the sum of stage delays read off
       one path deck, and its read decision is compared with nothing.
     - major
     - The model is rebuilt from separately measured blocks, with rows against the transistor benches (finding
       48).
     - The rows of finding 48.
   * - 36
     - The bitline bench reads column 15 only.
     - minor
     - Each sample's figure is the smallest differential of the 16 columns on row 15.
     - The ``bitline_differential`` row.
   * - 37
     - The documents take the input latches' closing from LAT_OPEN, but G and GB reach 50% about 0.26 ns later at
       ss, so hold at the core pins is about 0.33 ns against the 0.3 ns of the pin rule.
     - major
     - A pin-timing bench sweeps EN, WE, ADDR0 and DIN against CLK through the controller's output stage at
       ss_1v08_100c, at 100 C and at -20 C with mismatch.
     - The ``pin_hold`` and ``pin_setup`` rows of ``make pin``, and the ``pin_rule`` row in the sign-off run.
   * - 38
     - WL_EN's 54 um wire was in both the row decoder and the timing control, DWL carried an 18 fF estimate and the
       far-end copy 4.5 fF.
     - major
     - The extracted column gives 2.09 fF of WL15 a column, so DWL carries 34.5 fF and the far-end copy, a quarter
       of a row, 8.6 fF. WL_EN's wire is in the timing control only. The heavier copy starts precharge later,
       which at ss needed the read wordline to end at the selected tap (FIRE).
     - The ladder bench at every corner (``read_margin``, ``sae_fall_margin``, ``code0_window``).
   * - 39
     - The delay-line bench has no wire on its chain, taps or SAE.
     - minor
     - The delay line carries 0.6 fF a stage, 1.6 fF a tap and 2.4 fF on the tap node, the WL_EN lag copy carries the same, and
       the bench loads SAE with 1.81 fF a column across 16 columns, from the column's extraction.
     - The ``delay_step`` row.
   * - 40
     - The datasheet gives 72 and 279 cycles for calibration and does not say how edges are counted.
     - minor
     - Calibration ends 71, 140, 209 or 278 falling edges after the release. Dropped user accesses, the first
       accepted access, 0xFFFF after calibration and the outputs left unknown by RST_N held low from time zero
       are stated.
     - The controller testbench checks the CAL_DONE edge and the first accepted access (``make rtl-test``).
   * - 41
     - The README's results and design sections read as a log of runs, with a stale schematic figure.
     - minor
     - Both are short descriptions with the present figures.
     - Not covered by a run.
   * - 42
     - Synthesis puts a hold-enable multiplexer in front of each DOUT capture flop.
     - major
     - The capture flops load DOUT on every rising edge, and the registers behind them keep the hold.
     - Flow bench netlist, ``flow_setup_slack``.
   * - 43
     - The controller testbench's user-port case left the user port idle during calibration.
     - minor
     - The traffic waits for CAL_DONE to fall, and the 0xFFFF check reads the memory at CAL_DONE.
     - ``make rtl-test``, case "user port".
   * - 44
     - Average power is 0.630 mW at tt against 0.5 mW.
     - major
     - Open after six recorded attempts (0.637 mW in the CI run of b9ead32). The read wordline ends at the
       selected tap. A gated wordline path with a
       replica latch saved 7% but failed the code-3 read at ss, and amplifier isolation through writes saved
       nothing. The power-by-block bench gives the split.
     - ``make power`` and the ``power`` row, pending.
   * - 45
     - No row holds the nominal code-0 differential away from the amplifier's offset, so a corner could drift to
       a second march.
     - major
     - The ladder's code-0 differential is held at 15 mV or more and the column's offset mean within 5 mV at
       every corner.
     - The project's ``code0_nominal`` row and the column's ``sa_offset_mean_corners`` row.
   * - 46
     - The write wordline ends on a count of delay stages, which scales with the logic and not with the cell, so
       finding 33 stays open at ff, 1.32 V and 100 C whatever the count.
     - major
     - A write replica (four bit cells sharing their nodes, written on every write through a column's own write
       driver and bitline load) ends WL_EN through the driver's enable. DWL rises on reads only. The write bench
       gives 222.8 ps at ff, 1.32 V and 100 C, and the wordline at ss falls within 5 ps of where the twelve-stage
       timer ended it.
     - The ``write_margin`` row at all five corners, and the ladder bench at ss and tt.
   * - 47
     - At ss and -20 C the input latches open 0.16 ns after the rising CLK edge that follows a read at code 3
       (landed latch-enable drivers), so that access starts with the read's EN_L, WE_L and address. An idle edge after a read becomes a write.
     - major
     - The latches waited for DWL, which falls 0.57 ns after RDET there. They now open once the far-end
       wordline copy is down. The latch-enable drivers were also resized to raise G 49 ps sooner.
     - The ``pin_rule`` row and ``make pin`` (design notes 'Input latches open after the clock edge at ss and
       -20 C' and 'Latch-enable driver sizing').
   * - 48
     - The model's CLK to SAE telescopes to its own path deck, and its differential, nominal code and write window
       are compared with no transistor bench.
     - major
     - The SAE delay is the sum of blocks measured each in its own deck, and the ladder deck on the core is the
       reference. Rows hold dv0 to dv3 against the ladder deck, the nominal code of the model and of the macro at
       1, and the write window against one write on the core. A history deck gives the bitline imbalance left by
       a read at each code, which the model adds to the read after it. The code-3 sigma is compared with two
       seeded runs of the bitline deck, and is open at ss, where the deck's spread carries the history's.
     - The rows ``model_agreement``, ``model_differential``, ``model_nominal_code``, ``model_write_window`` and
       ``macro_cal_code`` at every corner, and ``model_sigma``, pending at ss.
   * - 49
     - The datasheet quotes code-1 access on nominal devices (2.96 ns at ss), though many dies keep code 2.
     - minor
     - Access is quoted at code 3 (3.58 ns at ss), the stretch as met at code 1 only.
     - The ``code3_access`` row.
