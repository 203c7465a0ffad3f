Figures of the extracted column
===============================

Every bench of the macro now simulates the drawn column from its extraction (capacitance only), with the other
blocks as schematics with estimated wire loads. The table sets the figures of the CI run on a clean clone at
revision 08ca0d7 (extracted column) beside those of the CI run at revision abeacd8 (schematic column with
estimated wire loads). Figures that moved by more than 5% are explained below it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Change
   * - Bitline differential at code 3, mean minus 3 sigma of 20 samples (mV), tt / ss / ff / sf / fs
     - 218.2 / 181.6 / 246.1 / 212.9 / 199.5
     - 156.7 / 126.8 / 172.8 / 155.2 / 147.1
     - -26% to -30%
   * - Code 0 on the nominal far cell (mV), tt / ss / ff / sf / fs
     - 30.8 / 32.2 / 26.6 / 30.4 / 30.6
     - 25.9 / 28.1 / 21.4 / 26.4 / 26.2
     - -13% to -20%
   * - Code 3 on the nominal far cell (mV), tt / ss / ff / sf / fs
     - 241.7 / 202.0 / 268.9 / 239.1 / 219.1
     - 181.4 / 150.4 / 195.1 / 186.2 / 167.6
     - -22% to -27%
   * - Offset sigma, 40 samples (mV), tt / ss / ff / sf / fs
     - 7.51 / 7.31 / 7.42 / 7.50 / 7.48
     - 8.71 / 8.36 / 8.86 / 8.38 / 9.14
     - +12% to +22%
   * - Offset mean, 40 samples (mV), tt
     - -0.08
     - 3.50
     - 
   * - Access at the chosen code, macro bench (ns), tt / ss / ff / sf / fs
     - 1.59 / 2.61 / 1.06 / 2.04 / 1.43
     - 1.64 / 2.71 / 1.10 / 2.10 / 1.48
     - +3% to +4%
   * - Power at tt, macro bench (mW)
     - 0.550
     - 0.630
     - +14%
   * - W0 (ps), tt / ss / ff / sf / fs
     - 185.0 / 325.7 / 120.7 / 211.4 / 196.9
     - 193.5 / 346.0 / 123.2 / 222.1 / 205.0
     - +2% to +6%
   * - Precharge time at code 3 (ps), tt / ss
     - 385.6 / 693.2
     - 519.3 / 852.5
     - +35% / +23%
   * - Read margin at code 3 (ps), worst (ss)
     - 1395.8
     - 1146.7
     - -18%
   * - SAE low ahead of the next edge at code 3 (ps), worst (ss)
     - 720.1
     - 643.3
     - -11%
   * - Flip time of the far cell, mean (ps), sf / ss
     - 731.3 / 1025.0
     - 934.1 / 1341.0
     - +28% / +31%
   * - Write margin (ps), sf / ss
     - 620.9 / 741.8
     - 710.5 / 785.9
     - +14% / +6% (twelve timer stages against eight)
   * - Smallest delay step (ps), ff
     - 101.1
     - 101.0
     - 0%

Bitline differential, code 0 and code 3
---------------------------------------

The delay line did not change, and the ladder's step per code fell from 70.3 mV to 51.8 mV at tt, so the
bitline slews about 26% slower. The drawn bitline carries 13.96 fF of wire (extracted) against the schematic's
estimate of 10.3 fF, and the amplifier's SO and SOB nodes, which hang on the bitlines through the isolation
devices until SAE, carry 7.3 fF and 7.5 fF of wire that the schematic did not have. By that reckoning the
bitline's load during sensing grew by about a third, which matches the slower slew; no run separated the two
parts. Code 3 still gives 126.8 mV at ss on the weakest of 20 samples, against 90 mV, and code 0 stays inside
20 mV to 40 mV at tt.

Offset sigma
------------

The drawn latch splits each device into two fingers for the common centroid. In the kit's mismatch model two
fingers of half the width do not match one device of the full width: the schematic column's offset bench at
tt_1v20_25c, rerun outside sign-off on the same 40 seeds with the latch and tail split the same way, went from 7.47 mV to
10.4 mV, and with only the NMOS pair split, to 9.0 mV. With every wire capacitance removed from the extracted
netlist the sigma stayed at 8.68 mV, so the wiring does not cause it. Forty samples leave about 11% of
uncertainty on each sigma. The 3.5 mV mean is the remaining difference of SO and SOB, which the design note on
the drawn column's asymmetries describes.

Write flip time and the write timer
-----------------------------------

Each cell node (Q and QB) carries 1.17 fF of extracted wire, which the schematic did not have, and the bitlines
are heavier, so the far cell's flip is 28% to 31% slower. With the eight-stage write timer that was sized on the
schematic, the write bench at the crossing ff_1v08_100c gave -56.1 ps (flip 1113.3 ps mean, 37.2 ps sigma). The
timer now has twelve stages, which gives 218.7 ps there and 710.5 ps and 785.9 ps at the sign-off corners sf and
ss.

Power, precharge and margins
----------------------------

Each read swings SO or SOB of 16 columns fully, and the bitlines, the cell nodes, the SAE rail (1.8 fF a column)
and the wordline (2.09 fF a column, 33 fF a row, against 7.4 fF estimated) all carry more wire, so the power at
tt rose from 0.550 mW to 0.630 mW. That split is an estimate from the extracted capacitances, not a measured one.
Precharge restores heavier bitlines and takes 23% to 35% longer, which takes the same time from the read margin
and from the SAE margin at ss.

W0 grew by up to 6% (ss). The SAE rail across the drawn columns carries 29 fF of wire against the schematic's
estimate of 8.4 fF, which delays SAE, while the heavier far wordline delays W0's other end. No run separated the
two.

Left as it is
-------------

DWL and the far-end copy of a wordline keep their wire estimates at 0.2 fF/um (18 fF and 4.5 fF), while the drawn
wordline carries about 0.39 fF/um. W0 and the margins are measured on the real, extracted wordline, and they
are met at every corner and crossing.
