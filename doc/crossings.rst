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
on nominal devices (the write bench draws its own mismatch for 32 flips). Every figure below is from the drawn
column, extracted, in the macro's netlist with the other blocks' schematics and their estimated wire loads. The
delay-line bench holds no column, so its figure is from the schematic. The write benches ran on the revision that
carries this file. The other benches ran on the revision before it, whose only change was the write timer
(eight stages against twelve), which holds still on reads.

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
     - 152.0
     - 251.3
     - 101.0
     - 80 or more
   * - Offset sigma, 40 samples (mV)
     - 8.21
     - 8.83
     - 8.36
     - 8.86
     - 15 or less
   * - Write margin, mean minus 4.5 sigma of 32 flips (ps)
     - 1074.8
     - 218.7
     - 757.0
     - 317.4
     - 0 or more
   * - Flip time, mean and sigma (ps)
     - 1014.4, 23.5
     - 1078.4, 34.3
     - 1339.6, 34.9
     - 610.7, 16.6
     - none
   * - Code 0 on the nominal far cell (mV)
     - 32.7
     - 15.4
     - 24.4
     - 25.5
     - none
   * - Code 3 on the nominal far cell (mV)
     - 197.0
     - 130.4
     - 148.7
     - 204.0
     - none (90 mV as mean minus 3 sigma)
   * - Code-0 window W0 (ps)
     - 279.1
     - 210.7
     - 322.3
     - 131.4
     - 0 or more
   * - Read margin at code 3 (ps)
     - 1655.1
     - 2628.3
     - 1180.1
     - 3411.3
     - 0 or more
   * - SAE low ahead of the next edge at code 3 (ps)
     - 434.1
     - 2306.1
     - 692.9
     - 3171.6
     - 0 or more
   * - Read access through DOUT at code 3 (ns)
     - 3.13
     - 2.01
     - 3.18
     - 1.34
     - none (4.0 ns in the macro bench)

3. Observations
===============

Slow devices at -20 C give the smallest SAE margin of any run (434.1 ps). Fast devices at 1.08 V and 100 C give
the narrowest write margin (218.7 ps), the smallest code-0 signal (15.4 mV) and the smallest code-3 signal on the
nominal cell (130.4 mV). Code 0 is then more aggressive than at typical, which calibration is there to absorb.

With the column extracted and the eight-stage write timer of the schematic design, the write bench gave -56.1 ps
at ff_1v08_100c (flip 1113.3 ps mean, 37.2 ps sigma), so the write timer was given twelve stages. The design note
on the extracted column's figures gives the cause. Writes now end through a write replica, and a ``signoff sim``
run of the write bench on it gave 355.7 ps at ff_1v08_100c. The other figures of this document were not rerun.

The bitline differential at the crossings was measured on nominal devices only, and the macro bench was not run
at the crossings.
