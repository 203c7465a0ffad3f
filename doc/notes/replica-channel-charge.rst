Replica bitline pushed beyond the rails
=======================================

With all 16 replica cells on DWL and the replica precharge gated by DWL itself, RBL rose to 1.60 V on the rising
edge of DWL and fell to -0.53 V on its falling edge at tt_1v20_25c (core run with reads and writes of rows 15
and 14, schematic). The channel charge of 16 access devices of 0.15/2.0 um is comparable to the charge on RBL
itself, and on the falling edge RBL had already been discharged to ground.

The replica precharge is now released only once DWL is high, and it is turned on again as soon as the access
latch resets. RDET holds DWL up until RBL is back above the detect threshold, so DWL always falls onto a charged
RBL. In the same run RBL then stayed between -0.006 V and 1.32 V, and between -0.004 V and 1.46 V at
ff_1v32_m20c. The bitline bench prints both extremes at every corner.
