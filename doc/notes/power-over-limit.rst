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

Three attempts have been made. None meets the limit.

1. The self-timed core as first built: 0.601 mW (macro bench, tt).
2. The far-end copy of a wordline was cut to a quarter of a row (driver, access gates and wire), which keeps a
   row's RC: 0.564 mW (split bench, tt).
3. The write timer's chain now runs on writes only, and the delay line's head became a NAND with READ, so that
   the chain holds still on writes, which never fire SAE. The lag of WL_EN copies the NAND: 0.544 mW (split
   bench, tt). The ladder bench at the five corners gave the same code-0 signal within 0.5 mV and W0 within
   1 ps of the figures before.

Most of what is left is set by the bitcell's access devices (0.15/2.0 um). Their gate area puts about 145 fF on
every wordline, on DWL and (through the row drivers) on WL_EN, and three such nets switch on every access. A cell
with shorter access devices would cut that energy several times over, but it moves the whole sense-enable ladder
and the read stability of the cell, so it was not attempted here. The power row stays pending with its present figure
from the macro bench, 0.550 mW at tt over the alternating phase of nine accesses (CI run).
