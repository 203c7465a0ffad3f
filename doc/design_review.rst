.. ------------------------------------------------------------------------------
.. design_review.rst    design review findings of sram16x16
.. ------------------------------------------------------------------------------

=============================
sram16x16 design review table
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it and worked only from the
requirements and the plan. Each finding below was shown with a failing case, worked by reading and arithmetic.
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
     - CPU time per cycle and CI totals in the README, section 4.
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
     - Pending: ``sram16x16:spec:model_population`` and the model rows.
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
     - Pending: ``sram16x16:spec:flow_setup_slack``.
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
     - Pending: ``sa_load_fault``.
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
     - Controller Icarus testbench (``make rtl-test``). Pending: ``sram16x16:spec:controller_bench``.
   * - 12
     - RST_N released 20 to 50 ps before a falling edge splits the state flops.
     - minor
     - Two-flop synchronizer, asynchronous assert and synchronous release, default state.
     - Pending: ``sram16x16:spec:reset_unknowns``.
   * - 13
     - A tester that switches on the rising edge reaches the open latches at ss.
     - minor
     - 0.5 ns setup and 0.3 ns hold at the pins. Benches launch on the falling edge.
     - Macro bench at ss_1v08_100c.
