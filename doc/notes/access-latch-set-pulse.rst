Access latch not set by its pulse
=================================

After the DWL path and the replica precharge were fed from the access latch node ACT directly, ACT rose to
0.72 V during the set pulse and fell back, so no access started at tt_1v20_25c. The three-inverter pulse was too
short to flip the latch once ACT drove four gate inputs.

Each latch node now drives one inverter besides the other NAND, every other load hangs on buffered copies, and the
set pulse lasts five inverter delays. The pulse stays far shorter than the earliest reset, which comes from SAE
about 0.7 ns after the rising edge at ff_1v32_m20c.
