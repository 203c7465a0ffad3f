Average power over the limit
============================

The macro bench measured 0.601 mW at tt_1v20_25c over its alternating phase, against the specification's
0.5 mW. To find the consumers, a copy of the core was made with a 1 ohm resistor in the supply of each block
and driven directly with the 13 accesses of the alternating phase of that time at code 1. This bench was run outside the project
(schematic, tt_1v20_25c, not committed) and measured 0.597 mW in total, close to the macro bench. The table below
gives its split.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - timing_control
     - 0.238
   * - columns (16)
     - 0.122
   * - io (latches and DOUT drivers)
     - 0.101
   * - delay_line
     - 0.058
   * - row_decoder
     - 0.043
   * - replica_column
     - 0.035

Inside timing_control, the WL_EN driver (a copy of the SAE driver into 16 row-driver inputs) took 0.065 mW, the
far-end copy of a wordline 0.044 mW and the DWL driver 0.033 mW. The rest was spread over the clock buffers,
precharge, the access latch and the write timer, each below 0.02 mW.

Six attempts have been made. None meets the limit.

1. The self-timed core as first built: 0.601 mW (macro bench, tt, schematic).
2. The far-end copy of a wordline was cut to a quarter of a row (driver, access gates and wire), which keeps a
   row's RC: 0.564 mW (split bench, tt, schematic).
3. The write timer's chain now runs on writes only, and the delay line's head became a NAND with READ, so that
   the chain holds still on writes, which never fire SAE. The lag of WL_EN copies the NAND: 0.544 mW (split
   bench, tt, schematic). With the column drawn and extracted the macro bench gave 0.630 mW.
4. A replica latch stopped DWL at the detect threshold and kept the replica precharge off until DWL was low,
   WL_EN was gated into the four low predecoders with a quarter-size driver, DWL was launched through a copy of a
   gated predecode line, the read wordline ended at the selected tap, and the amplifiers were isolated through
   writes. The power-by-block bench gave 0.5685 mW for the core at tt (extracted column), against 0.611 mW for
   the landed core on the same bench. The code-3 read at ss_1v08_100c failed, because SAE came 3.5 ns after the
   clock and precharge started 0.66 ns before the next edge (design note 'Gated wordline path too slow at ss').
5. On top of attempt 4, paired predecode NAND gates and 3 um row-driver pull-ups ended the wordline sooner:
   0.5861 mW. Most of the bitline's fall after SAE comes from SO sharing into it as SAE falls, and SO must be
   restored through the bitline in any case, so the precharge energy stayed at 0.53 pJ a read.
6. The landed loop with the amplifiers isolated through writes alone: 0.6132 mW. The writes saved 0.30 pJ in the
   amplifiers and output latches, and the series devices and the WR_ISO driver cost the same again (design
   note 'Amplifier isolation through writes').

7. The write replica, which ends writes in place of the write timer and lets DWL rise on reads only (design note
   'Write timer short at ff, 1.32 V and 100 C'): 0.593 mW on the power bench against 0.618 mW for the write
   timer, and 0.622 mW on the macro bench in the CI run of 1ae6aec, against 0.637 mW in that of b9ead32.

The core kept for this revision is the landed loop with the wire loads taken from the extracted wordline, the
read wordline ended at the selected tap and writes ended by the write replica. The datasheet's power-by-block table gives its split, and the power row
stays pending with the macro bench's figure of the CI run.

The split shows where the rest lies. The amplifier outputs fall to 0 V on every read and are restored through
the bitlines, which puts about 0.35 pJ a read into precharge whatever the wordline does. The DOUT drivers into
the bench's 20 fF loads take 0.34 pJ a read when every bit changes, the SAE driver and delay line 0.50 pJ, and
DWL with the replica 0.40 pJ, of which the 32 long access gates on DWL and its wire are about 0.17 pJ. The long
access devices (0.15/2.0 um) set the load of every wordline, of DWL and of WL_EN. A cell with shorter access
devices, or an amplifier whose outputs are precharged on their own, would cut these, but either moves the whole
sense-enable ladder and the read stability of the cell.
