.. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

=====================================
sram16x16 results at range crossings
=====================================

1. Corners
==========

The sign-off corners pair slow devices with low supply, high temperature and worst-case passives, and fast devices
with the opposite. The ranges also allow the crossings listed below, which each block's shortest bench was run at
once, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_1v08_m20c
     - ss
     - 1.08
     - -20
     - worst case
   * - ff_1v08_100c
     - ff
     - 1.08
     - 100
     - best case
   * - ss_1v08_100c_bcs
     - ss
     - 1.08
     - 100
     - best case
   * - ff_1v32_m20c_wcs
     - ff
     - 1.32
     - -20
     - worst case

The corners are defined in benches/crossings.toml, which includes the sign-off configuration. The command
``make crossings`` runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for the delay-line,
offset, write and ladder benches at each crossing, the offset bench with its 40 mismatch samples and the others
on nominal devices (the write bench draws its own mismatch for 32 flips). Every figure below is from the schematic
with estimated wire loads, from that command on the revision that carries this file.

2. Results
==========

Every bench ran, and every row that it measures was met at every crossing. The table below gives the main
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v08_m20c
     - ff_1v08_100c
     - ss_1v08_100c_bcs
     - ff_1v32_m20c_wcs
     - Limit
   * - Smallest delay step (ps)
     - 253.4
     - 151.9
     - 251.3
     - 101.1
     - 80 or more
   * - Offset sigma, 40 samples (mV)
     - 7.32
     - 7.37
     - 7.29
     - 7.44
     - 15 or less
   * - Write margin, mean minus 4.5 sigma of 32 flips (ps)
     - 932.8
     - 225.2
     - 746.7
     - 257.2
     - 0 or more
   * - Flip time, mean and sigma (ps)
     - 787.5, 14.1
     - 838.7, 28.6
     - 1002.3, 21.8
     - 487.4, 12.4
     - none
   * - Code 0 on the nominal far cell (mV)
     - 38.6
     - 19.5
     - 32.3
     - 28.1
     - none
   * - Code 3 on the nominal far cell (mV)
     - 278.2
     - 179.7
     - 217.4
     - 256.3
     - none (90 mV as mean minus 3 sigma)
   * - Code-0 window W0 (ps)
     - 263.5
     - 205.9
     - 310.9
     - 126.7
     - 0 or more
   * - Read margin at code 3 (ps)
     - 1830.0
     - 2808.0
     - 1433.2
     - 3527.1
     - 0 or more
   * - SAE low ahead of the next edge at code 3 (ps)
     - 518.9
     - 2340.1
     - 758.3
     - 3199.0
     - 0 or more
   * - Read access through DOUT at code 3 (ns)
     - 3.05
     - 1.96
     - 3.10
     - 1.31
     - none (4.0 ns in the macro bench)

3. Observations
===============

Slow devices at -20 C give the smallest SAE margin of any corner run (518.9 ps), against 720.2 ps at ss_1v08_100c.
Fast devices at 1.08 V and 100 C give the narrowest write margin (225.2 ps) and the smallest code-0 signal (19.5
mV), which is just below the 20 mV to 40 mV that code 0 is set to at typical. Code 0 is then more aggressive than
at typical, which calibration is there to absorb. The bitline differential at the crossings was measured on nominal
devices only, and the macro bench was not run at the crossings.
