Bitline differential with the WR_ISO devices
============================================

With the WR_ISO series devices in the amplifier, the ladder bench (``signoff sim`` of the macro configuration at
tt_1v20_25c, nominal devices, extracted column) read a smaller differential at every code but code 0. The core
in that run was a private copy with WR_ISO tied to VSS on every column, because the core's WR_ISO drive from the
timing control was not yet in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With WR_ISO devices
   * - dv0, mV
     - 25.88
     - 27.17
   * - dv1, mV
     - 79.1
     - 76.89
   * - dv2, mV
     - 132.7
     - 126.25
   * - dv3, mV
     - 181.4
     - 171.1
   * - W0, ps
     - 193.5
     - 194.2

Through a read, WR_ISO is low and both series devices conduct, so SO and SOB follow the bitlines as before, and
each bitline now also carries the inner node (0.63 fF of wiring in the extraction) and the channel and junctions
of a 1.6 um device. The replica bitline sees only the junction of its dummy amplifier's isolation device, which
did not change, so the read path keeps its timing (W0 moved by 0.7 ps) while the bitline falls about 6% slower. This cause is an estimate
from the extracted capacitance and the device sizes; no run separated the channel load from the wiring.

The code-3 differential stays well above its 90 mV bar, but the bitline bench and the code-3 row of the datasheet
were not rerun on the new column.

Writes are not slowed. The write bench (``signoff sim`` at ss_1v08_100c, 32 flips with mismatch, extracted
column, a private core with WR_ISO tied to VDD) gave a write margin of 782.3 ps at 100 C and 1076.4 ps at -20 C,
against 786 ps in run 08ca0d7. The write energy that the isolation saves was not measured, because the macro
bench needs the core's own WR_ISO drive.
