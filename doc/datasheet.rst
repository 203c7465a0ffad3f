.. ------------------------------------------------------------------------------
.. datasheet.rst    sram16x16 datasheet
.. ------------------------------------------------------------------------------

==================================================
sram16x16: 16 x 16 SRAM with self-timed sense enable
==================================================

1. Description
==============

sram16x16 is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2, built from sg13_lv devices at 1.2 V.
It reads correctly at 200 MHz from 1.08 V to 1.32 V and from -20 C to 100 C with no external timing code,
because it chooses its own sense-enable delay at power-on.

A replica bitline starts the sense-enable path. Sixteen replica cells, driven by a dummy wordline (DWL), pull
the replica bitline down about sixteen times faster than a cell pulls a data bitline, and a detect inverter
(RDET) starts a four-code delay line, an inverter chain tapped by transmission gates, whose output is the sense
enable (SAE). After reset the controller runs a march over every word at code 0: write 0 ascending, read 0 and
write 1 ascending, read 1 descending. It lengthens the code one step after each failing march, keeps the first
passing code plus one guard step (capped at code 3), and reports pass or fail with that code. The chosen delay
therefore covers the sense-amplifier offset of the die in hand.

.. code-block:: text

      CLK RST_N ADDR DIN WE EN                              CAL_DONE CAL_PASS CAL_CODE
     +------------------------- batt_controller (SystemVerilog) -------------------+
     |  reset sync, march engine, code search, DOUT capture, port mux              |
     +---+-------------------------------------------------------------^----------+
         | rst addr din we en code[1:0]  (launched on the falling edge) | dout
     +---v------------------------------ sram16x16_core ----------------+---------+
     | io: input latches --> row_decoder --> WL[15:0] --> 16 columns --> SA       |
     | timing_control: access latch --> DWL --> replica_column --RDET-->          |
     |                 delay_line --SAE--> (SAE resets the access latch)          |
     | io: output latches (change only while SAE is high) --> DOUT                |
     +---------------------------------------------------------------------------+

A rising clock edge on an enabled cycle sets an access latch in the core. On a read the selected tap ends WL_EN a
gate ahead of SAE, SAE resets the latch, and SAE falls one delay stage later. On a write, a write replica ends
WL_EN and resets the latch. Its four bit cells are written on every write through a column's own write driver
and bitline load, and WL_EN falls once they have flipped, so the write wordline follows the cell over process,
supply and temperature. DWL and the replica bitline stay idle on writes. Every access therefore ends by itself.
The falling edge only lets precharge and the input latches back on, once a quarter-size copy of a wordline is
down.

2. Pins
=======

The macro's pins are listed below. CAL_CODE 0 is the shortest delay and 3 the longest.

.. list-table::
   :header-rows: 1
   :widths: 16 6 60

   * - Pin
     - Dir
     - Description
   * - CLK
     - in
     - Clock, 200 MHz. The high phase accesses, the low phase precharges
   * - RST_N
     - in
     - Active low, asynchronous. Calibration starts after its release
   * - EN
     - in
     - Access enable
   * - WE
     - in
     - 1 writes, 0 reads
   * - ADDR[3:0]
     - in
     - Word address
   * - DIN[15:0]
     - in
     - Write data
   * - DOUT[15:0]
     - out
     - Read data, held through writes and idle cycles until the next read
   * - CAL_DONE
     - out
     - Calibration finished. User accesses are dropped before it
   * - CAL_PASS
     - out
     - A code passed the march
   * - CAL_CODE[1:0]
     - out
     - Chosen code
   * - VDD, VSS
     - \-
     - 1.2 V supply and ground

3. Timing
=========

The pin timing is given below. Setup and hold are the design rule at the pins. Access is the worst figure at
code 3 over the five corners (section 4), with each DOUT loaded by a kit gate input and 20 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Parameter
     - Value
     - Unit
     - Note
   * - Clock period
     - 5.0
     - ns
     - 200 MHz
   * - Setup of EN, WE, ADDR, DIN before CLK rises
     - 0.5
     - ns
     - at the pins
   * - Hold of EN, WE, ADDR, DIN after CLK rises
     - 0.3
     - ns
     - at the pins. LAT_OPEN falls 0.09 ns (ff) to 0.20 ns (ss) after CLK, and G 0.48 ns at ss
   * - Clock to DOUT at the chosen code
     - 3.58
     - ns
     - code 3, the longest that calibration keeps; 2.96 ns at code 1
   * - Calibration, code 0 passing
     - 71
     - cycles
     - falling edges from RST_N release to CAL_DONE
   * - Calibration, each further code
     - 69
     - cycles
     - one march of 64 accesses, one start and four drain cycles
   * - Calibration, no code passing
     - 278
     - cycles
     - CAL_PASS low, CAL_CODE 3

Inputs should change on the falling edge, as the controller does.

Setup and hold at the pins are measured by the pin-timing bench (``make pin``, which runs ``signoff sim
benches/pin.toml pin --corner ss_1v08_100c``). The bench drives the core through the controller's output stage
as the macro bench models it (the change reaches a kit buffer on the core supply 100 ps after the user pin, with
a 50 ps edge) and judges the access on transistors with the column extracted. Six probe edges are run in each
deck, and all the pins of a probe change together. Each probe's offset is found by bisection between -0.24 ns and
0.40 ns from the clock source in six steps (10 ps), with one mismatch sample (seed 1) at 100 C and at -20 C of ss
at 1.08 V and code 3. Hold and setup are taken from the user pin to CLK at 50% at the CLK pin, which lags the
clock source by 128 ps to 132 ps, so the search reaches 270 ps of hold and 530 ps of setup.

The figures of a ``make pin`` run on the revision whose latches open without waiting for DWL (transistors,
column extracted, ss_1v08_100c) are given in the table below. A negative figure means that the change may come after the edge (setup) or before it (hold).

.. list-table::
   :header-rows: 1
   :widths: 16 9 33 18 12 12

   * - Probe
     - Kind
     - Pins changed
     - Judged by
     - 100 C (ps)
     - -20 C (ps)
   * - write_hold
     - hold
     - EN and WE fall, ADDR0 rises, 8 DIN bits rise and 8 fall
     - rows 0 and 1
     - 181
     - 169
   * - read_hold
     - hold
     - WE rises, ADDR0 falls
     - rows 2 and 3, DOUT
     - 151
     - 149
   * - idle_hold
     - hold
     - EN rises
     - rows 4 and 5
     - -179
     - -192
   * - read_setup
     - setup
     - WE falls, ADDR0 falls
     - rows 8 and 9, DOUT
     - -101
     - -99
   * - write_setup
     - setup
     - EN and WE rise, ADDR0 rises, 8 DIN bits rise and 8 fall
     - rows 6 and 7
     - 189
     - 201
   * - idle_setup
     - setup
     - EN falls
     - rows 10 and 11
     - 119
     - 131

The worst probes give 181 ps of hold and 201 ps of setup, so both rows of the bench are met. Hold at the
core-side buffer inputs is 281 ps, and the input latches close when G falls, 0.48 ns after CLK at the pin. The
per-probe figures are the bisection's offsets taken from CLK at the pin, whose lag behind the clock source is
about 129 ps at 100 C and 132 ps at -20 C in this run.

The bisection takes for granted that a probe passes at every offset beyond the one it finds, which is not so
when the latches reopen late. At -20 C they once opened 0.11 ns after the edge that followed a read at code 3,
because they waited for DWL, so an idle edge after a read became a write (design note 'Input latches open after
the clock edge at ss and -20 C'). They now open once the far-end wordline copy is down.

The sign-off run holds the rule through the ``pin_rule`` bench. It runs every probe once exactly at the rule
(hold probes change 0.3 ns after CLK at the pin, setup probes 0.5 ns before it) in one deck at each of 100 C
and -20 C, with the same mismatch sample, and counts the probes that fail. The CLK edge is taken from a small
deck of the clock buffer and the timing control, and the probe deck stops with an error when its own edge is
more than 2 ps away. The row allows no failed probe. A ``signoff sim`` run of the bench on this revision passed all 12
probes, in 6.0 CPU minutes for both decks.

Calibration is counted in falling CLK edges after the release of RST_N, and edge 1 is the first falling edge
after the release. The synchronizer takes two edges, and CAL_DONE rises on edge 71 when code 0 passes (CAL_CODE
1). It rises on edge 140, 209 or 278 when the first passing code is 1, 2 or 3, and on edge 278 with CAL_PASS low
when no code passes. Each further code adds one march of a start cycle, 64 accesses and four drain cycles.

Until CAL_DONE rises the core port follows the march, so every user access is dropped. The port multiplexer
switches on the falling edge that raises CAL_DONE, and the first access accepted is the one launched on that
edge and sampled by the core on the next rising edge. The march ends with its read-1 element, so every word
holds 0xFFFF when CAL_DONE rises and reads 0xFFFF until it is written.

These counts and the first accepted access are checked by the controller's Icarus testbench (``make rtl-test``),
which releases RST_N 20 ps before a falling edge and uses a behavioural memory that fails every code below a
set one. A separate Icarus run of the controller with the release 1 ns after a falling edge gave the same
counts. That run is not part of CI.

Bench writers should note that the asynchronous reset acts only on a falling RST_N. A bench that holds RST_N low
from time zero with no edge (an initialised declaration, for example) leaves every controller output unknown
until the first falling CLK edge, when the synchronizer loads 0 and resets the rest of the controller. The
reset test drives RST_N low by an assignment at time zero, which the simulator takes as a falling edge, and it
found no unknown output bit in 18 runs with 23 releases.

4. Electrical figures
=====================

The table below gives the figures of the CI run (``make test``) on a clean clone of revision 1ae6aec at the five
corners. At ff the macro's tester checked all 36 reads with no wrong word and no hold event, but the run stopped
just below the level at which its end-of-run check counts FINISHED, so the bench failed the run as cut short. The
macro bench now stops at a higher level (design note 'Macro run at ff counted as unfinished'). Figures elsewhere
that name run 08ca0d7 or b9ead32 come from the CI runs of those earlier revisions.
Corners are named by process, supply and temperature, and the slow and fast corners carry worst-case and
best-case passives. "Extracted" means the drawn column from its extraction (capacitance only) with the other
blocks as schematics with estimated wire loads, and every macro figure is on transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 11 15

   * - Figure (limit)
     - tt_1v20_25c
     - ss_1v08_100c
     - ff_1v32_m20c
     - sf_1v08_m20c
     - fs_1v32_100c
     - Source
   * - Words read wrong after calibration, of 36 reads (0)
     - 0
     - 0
     - 36, run counted unfinished
     - 0
     - 0
     - extracted
   * - Calibration pass and chosen code (pass)
     - pass, 1
     - pass, 1
     - pass, 1
     - pass, 1
     - pass, 1
     - extracted
   * - DOUT changes during writes and idle cycles (0)
     - 0
     - 0
     - 1, run counted unfinished
     - 0
     - 0
     - extracted
   * - Clock to DOUT at the chosen code, ns (4.0)
     - 1.77
     - 2.96
     - 1.17
     - 2.30
     - 1.59
     - extracted
   * - Average power at 200 MHz, mW (0.5 at tt)
     - 0.622
     - 0.488
     - 0.797
     - 0.496
     - 0.792
     - extracted
   * - Bitline differential at code 3, mean minus 3 sigma, mV (90)
     - 187.0
     - 140.8
     - 197.0
     - 193.7
     - 173.4
     - extracted
   * - Sense-amplifier offset sigma, mV (15)
     - 8.71
     - 8.36
     - 8.86
     - 8.38
     - 9.14
     - extracted
   * - Smallest delay step, ps (80)
     - 186.4
     - 312.7
     - 119.9
     - 245.7
     - 161.8
     - schematic
   * - Code-0 window W0, ps (0 or more)
     - 187.4
     - 342.2
     - 117.4
     - 215.7
     - 202.4
     - extracted
   * - Code-0 differential on nominal devices, mV (15, project row)
     - 24.0
     - 27.5
     - 18.2
     - 24.8
     - 25.2
     - extracted
   * - Clock to the last of 16 DOUT bits at code 3, ns (4.0, project row)
     - 2.15
     - 3.58
     - 1.44
     - 2.79
     - 1.93
     - extracted
   * - Read margin at code 3, ps (0 or more)
     - 2467
     - 821
     - 3319
     - 1799
     - 2711
     - extracted
   * - SAE low ahead of the next edge at code 3, ps (0 or more)
     - 2474
     - 868
     - 3305
     - 1745
     - 2749
     - extracted
   * - Write margin at mean plus 4.5 sigma, ps (0 or more)
     - 331
     - 624
     - 163
     - 364
     - 317
     - extracted

The bitline differential is taken at SAE at code 3 on the far row (row 15), as the smallest of the 16 columns
in each sample and mean minus 3 sigma over 20 mismatch samples a corner. The write margin is the lower of -20 C
and 100 C at the corner's process and supply. The offset is the sigma over 40 mismatch samples a corner. Average power is held at
typical only. Figure 1 shows the access time at each corner.

.. figure:: plots/access_time.png

   Figure 1. Clock to DOUT at the chosen code, run 08ca0d7 (extracted column).

4.1 Power by block
------------------

The energy of each block is measured on a copy of the core whose supply is split by block. scripts/power_split.py
writes the copy from the core netlist and the extracted column, and gives every block its own supply port. The
drawn column holds no instance names, so its devices are assigned by their nets: a transistor by its gate (PCH_B
to precharge, WE_EN and D to the write driver, SAE, SO and SOB to the amplifier, the wordlines and cell nodes to
the cells), a capacitor by its first net off the rails, and the shorted dummies to the amplifier. A device that
no rule assigns stops the run. Each supply is fed from the bench supply through a 1 mohm sense resistor, and the
sum of the blocks must equal the bench supply's own figure within 1%.

The bench drives the core directly at code 1 (CODE0 high, CODE1 low) with the nine accesses of the macro bench's
alternating phase at 200 MHz, after two idle cycles: W14, W15, R14, W15, R1, W0, R15, W14 and R14, with all-zero
and all-one words so that every read returns the complement of the one before. The energy of an access is the
supply energy from its rising clock edge to the next. The clock then stops low with EN low, and leakage is the
average over the last 10 ns of a 20 ns window. The run fails if a read returns a wrong word.

The table below gives the energy per read and per write (the mean over the four reads and the five writes) and
the leakage of run ``make power`` at revision 9e7df95, at tt_1v20_25c, with the column extracted and the other
blocks as schematics with estimated wire loads. That revision is this one but for SAE, which there fell once the
replica was precharged and here falls one delay stage after the access latch resets.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Block
     - Read (pJ)
     - Write (pJ)
     - Leakage (uW)
   * - Precharge and equalize
     - 0.459
     - 0.605
     - 0.146
   * - Write drivers
     - 0.018
     - -0.002
     - 0.000
   * - Sense amplifiers
     - 0.194
     - 0.168
     - -0.016
   * - Output latches
     - 0.191
     - 0.119
     - 0.001
   * - DOUT drivers
     - 0.344
     - 0.000
     - 0.002
   * - Input latches and latch-enable buffers
     - 0.219
     - 0.199
     - -0.009
   * - Bit cells and access gates
     - 0.000
     - 0.078
     - 0.004
   * - Wordline drivers and row decoder
     - 0.218
     - 0.288
     - 0.013
   * - WL_EN lead and driver
     - 0.327
     - 0.327
     - 0.018
   * - Far-end wordline copy
     - 0.069
     - 0.069
     - 0.000
   * - DWL path and replica column
     - 0.422
     - 0.418
     - 0.004
   * - SAE driver and delay line
     - 0.501
     - -0.000
     - 0.003
   * - Write timer
     - 0.002
     - 0.125
     - 0.003
   * - Access latch and set pulse
     - 0.125
     - 0.120
     - 0.003
   * - Clock, precharge, latch-open and enable logic
     - 0.252
     - 0.349
     - 0.004
   * - Sum of the consumers
     - 3.340
     - 2.864
     - 0.175
   * - One supply
     - 3.340
     - 2.864
     - 0.175

The nine accesses average 3.076 pJ a cycle, or 0.615 mW at 200 MHz. The landed core of run 08ca0d7 gave 0.611 mW
on the same bench and 0.630 mW on the macro bench, where the controller drives the core at its chosen code. The
difference between the two benches was not analysed. A negative figure is charge that a block returns to its supply through nets that another block drives.
The write drivers pull a bitline to ground through NMOS devices alone, so the charge of a write is drawn by
precharge, and their own supply feeds only the inverter of D. The delay line holds still on writes. The cells
draw almost nothing from their own supply on a read, because a read cell discharges its bitline, whose charge
also comes from precharge.

The write replica of this revision changes the energy of a write. The table below compares ``make power`` on this
revision with the same bench on revision 803e6bc (twelve-stage write timer), at tt_1v20_25c, code 1, with the
column extracted. Only the blocks whose write energy changed by more than 0.01 pJ are listed.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Block, write energy
     - Timer (pJ)
     - Replica (pJ)
     - Change (pJ)
   * - DWL path and replica column
     - 0.414
     - 0.010
     - -0.403
   * - Write timer, then write replica
     - 0.125
     - 0.269
     - +0.144
   * - WL_EN lead and driver
     - 0.327
     - 0.347
     - +0.020
   * - Clock, precharge, latch-open and enable logic
     - 0.356
     - 0.375
     - +0.019
   * - Sum of the consumers
     - 2.879
     - 2.655
     - -0.223

A write draws 0.223 pJ less (7.8%), because DWL and the replica column no longer switch on writes. The read
energy is 3.357 pJ against 3.354 pJ. The nine accesses average 0.618 mW on 803e6bc and 0.593 mW on this revision.

5. Sense-enable ladder and code choice
======================================

Each code adds a step of the delay line to the time from the far wordline to SAE, so the differential that a
cell gives the sense amplifier rises by the bitline slew times one step. Code 0 is set aggressive, near 26 mV on
the nominal far cell at typical, so that the worst of a die's 16 offsets fails it on part of the dies, and code 3
must give 90 mV on the weakest cell. The table below gives the ladder on nominal devices (ladder bench) and the
smallest delay step (delay-line bench, schematic with wire loads) of run 08ca0d7.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Code 0 (mV)
     - Code 1 (mV)
     - Code 2 (mV)
     - Code 3 (mV)
     - Step (ps)
     - W0 (ps)
   * - tt_1v20_25c
     - 25.9
     - 79.1
     - 132.7
     - 181.4
     - 154.0
     - 193.5
   * - ss_1v08_100c
     - 28.1
     - 73.0
     - 117.6
     - 150.4
     - 251.3
     - 346.0
   * - ff_1v32_m20c
     - 21.3
     - 79.6
     - 139.4
     - 195.1
     - 101.0
     - 123.2
   * - sf_1v08_m20c
     - 26.4
     - 82.0
     - 137.2
     - 186.2
     - 195.2
     - 222.1
   * - fs_1v32_100c
     - 26.2
     - 74.2
     - 122.8
     - 167.6
     - 134.7
     - 205.0

.. figure:: plots/bitline_ladder.png

   Figure 2. Far-cell differential at SAE against code, nominal devices, run 08ca0d7 (extracted column).

With mismatch, the choice spreads over codes 1 and 2. The share of the 1,000 seeded model macros a corner that
chose each code in run 08ca0d7 is given below. Code 0 is never chosen, because the guard step is always added,
and no macro needed code 3.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Chosen code
     - tt_1v20_25c
     - ss_1v08_100c
     - ff_1v32_m20c
     - sf_1v08_m20c
     - fs_1v32_100c
   * - 1
     - 269
     - 719
     - 15
     - 408
     - 268
   * - 2
     - 731
     - 281
     - 985
     - 592
     - 732

Figure 3 shows the sense-amplifier offsets of the 40 mismatch samples at typical.

.. figure:: plots/offset_histogram.png

   Figure 3. Sense-amplifier input offset, 40 mismatch samples at tt_1v20_25c, run 08ca0d7 (extracted column).

6. Real-number model
====================

The model (rtl/model) is a SystemVerilog model of the core in real numbers. Its sense-enable delay is the sum of
the dummy wordline delay, the replica discharge to RDET with the die's replica draw, the delay line to the
selected tap and the SAE driver. A read of a cell gives the bitline slew times the time from the far wordline to
SAE less a dead time, scaled by the cell's current draw, less the column's offset, plus a fresh read-noise draw
and the bitline history left by the read before it.
A write flips a cell only if its flip time lies inside the write window, so a die whose slowest cell cannot be
written fails its march at every code.

The model command (scripts/model.py) takes every parameter from decks at the corner. Each block of the timing
path is measured in its own deck, driven by a kit driver and loaded as in the core: the timing control from CLK
to DWL and to the far WL15 through the decoder, the replica column with its detector from DWL to RDET, and the
delay line from RDET to SAE at each code. A far-read deck gives the slew and dead time from the differential at
SAE 50% at the code-0 and code-3 sense times, and a history deck the pair's imbalance at the start of a read
after a read at each code, of the same and of the opposite data. Decks of 40 mismatch copies give the spreads, and a .noise deck
the read noise (an estimate). The transistor references are the ladder bench's own deck and one write of row
15 on the core, both on nominal devices with the column extracted, and two runs of the bitline bench's deck with
mismatch at fixed seeds. The command then runs 1,000 seeded macros and the nominal macro through the real
controller in Icarus.

The table below gives the figures of one `signoff sim` run of the model bench at each corner on revision
1ae6aec, the revision that went to CI (model and transistors, column extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_1v20_25c
     - ss_1v08_100c
     - ff_1v32_m20c
     - sf_1v08_m20c
     - fs_1v32_100c
   * - CLK to SAE, ladder deck, codes 0 to 3 (ps)
     - 1159, 1375, 1581, 1771
     - 1916, 2278, 2620, 2935
     - 774, 916, 1055, 1184
     - 1497, 1781, 2055, 2301
     - 1050, 1238, 1418, 1584
   * - CLK to SAE, model from blocks, codes 0 to 3 (ps)
     - 1158, 1371, 1577, 1769
     - 1915, 2269, 2612, 2928
     - 774, 916, 1055, 1184
     - 1496, 1778, 2050, 2298
     - 1049, 1236, 1417, 1585
   * - Worst difference (``model_agreement``, limit 10%)
     - 0.33%
     - 0.36%
     - 0.04%
     - 0.24%
     - 0.15%
   * - Far-row differential at SAE, ladder deck, codes 0 to 3 (mV)
     - 24.0, 89.9, 153.1, 211.4
     - 27.5, 84.1, 138.5, 169.5
     - 18.2, 88.8, 158.7, 224.8
     - 24.8, 94.8, 162.9, 224.0
     - 25.2, 83.9, 140.8, 193.2
   * - Far-row differential at SAE, nominal model with the ladder's history, codes 0 to 3 (mV)
     - 23.7, 89.7, 153.3, 212.4
     - 27.9, 84.7, 139.3, 172.4
     - 17.3, 88.8, 158.4, 223.2
     - 26.2, 96.9, 164.6, 226.6
     - 23.3, 82.6, 139.7, 192.8
   * - Worst error over 3 mV or 10% (``model_differential``, limit 1)
     - 0.090
     - 0.169
     - 0.299
     - 0.454
     - 0.626
   * - Bitline history after a code-3 read, same and opposite data (mV)
     - 0.2, 0.2
     - 16.5, -17.1
     - 0.2, 0.2
     - 0.0, 0.0
     - 0.2, 0.1
   * - CAL_CODE of the nominal model (``model_nominal_code``, must be 1)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Write window, core and model (ps), and difference (``model_write_window``, limit 10%)
     - 1401, 1325, 5.4%
     - 2224, 2096, 5.7%
     - 997, 949, 4.9%
     - 1640, 1526, 6.9%
     - 1485, 1423, 4.2%
   * - Code-3 differential sigma, model and 32 far cells of two bitline runs (mV), and ratio (``model_sigma``, 0.75 to 1.33)
     - 6.14, 7.02, 0.875
     - 5.64, 7.80, 0.723, not met
     - 6.31, 7.04, 0.896
     - 6.89, 8.78, 0.785
     - 5.30, 5.94, 0.891
   * - Bitline slew (mV/ps) and dead time (ps), far cell
     - 0.309, 108
     - 0.160, 163
     - 0.502, 82
     - 0.250, 108
     - 0.317, 127
   * - Offset mean and sigma (mV), 40 copies
     - 3.1, 10.4
     - 3.1, 9.2
     - 4.0, 11.2
     - 1.8, 10.4
     - 4.0, 10.8
   * - Cell-current sigma (%), replica sigma (ps), 40 copies
     - 2.88, 2.0
     - 2.96, 3.8
     - 2.82, 1.2
     - 3.02, 3.6
     - 2.73, 1.7
   * - Flip time mean and sigma (ps)
     - 914, 21.5
     - 1529, 35.3
     - 642, 17.1
     - 977, 22.6
     - 1058, 31.9
   * - Read noise (mV), estimate from .noise
     - 0.94
     - 1.06
     - 0.86
     - 0.87
     - 1.06
   * - Macros, uncalibrated, reads wrong at the chosen code, chosen code 1 and 2
     - 1000, 0, 0, 501 and 499
     - 1000, 0, 0, 865 and 135
     - 1000, 0, 0, 37 and 963
     - 1000, 0, 0, 690 and 310
     - 1000, 0, 0, 355 and 645
   * - CPU time of the ladder deck, the two bitline runs and the whole command (s)
     - 107, 121, 406
     - 112, 118, 411
     - 109, 127, 422
     - 116, 120, 410
     - 106, 124, 407

At ss precharge does not restore the pair before the next edge after a code-3 read, so the next read starts
17 mV ahead after the same data and 17 mV behind after the opposite data, measured at its far wordline's rise
against a read from a full precharge. A history deck of the core (two extracted columns, rows 15 and 0 read in
turn at every code) gives these terms at each corner, and the model adds the term of the read before to every
read, in the ladder comparison and in the population. Writes and idle cycles leave no history in the model. At
the other corners the terms stay within 2 mV. The model's code-3 sigma is the cell-current draw on the nominal
differential with the replica draw on the slew. It falls short of the bitline deck's at ss, whose reads of row
15 follow a read of the opposite data, so that its spread carries the spread of the history, which the model
draws with no mismatch. That row is open.

The model's offset sigma (9.2 mV to 11.2 mV) lies above that of the offset bench (8.4 mV to 9.1 mV, section 4).
Its staircase resolves each copy to half of a 4 mV step, and its amplifiers see a precharge cell and a bitline
pair driven through 1 kOhm. The cause of the difference was not isolated. The larger sigma makes the model
pessimistic on offset.

.. figure:: plots/sae_delay.png

   Figure 4. CLK to SAE against code, model and transistor core, run 08ca0d7.

Every read in the model uses the far wordline's timing, whatever the row, which is pessimistic for the near
rows.

The planted fault of an unequal sense-amplifier load (the output latch's input inverter on SOB drawn 40 times
too wide) moved the offset mean to 343 mV (tt), 243 mV (ss) and 417 mV (ff) in model runs outside CI, past the
code-3 differential (the coarse steps of the staircase resolve such offsets only to 100 mV to 300 mV). In run
08ca0d7 it left all 1,000 model macros uncalibrated at every corner, so the ``model_calibration`` row caught it.
On this revision a `signoff sim` run of the model bench at tt on a patched copy gave 1,000 uncalibrated macros.
The ladder deck's own checks found its code-3 read wrong, so ``model_differential`` got no figure, and
``model_sigma`` fell to 0.24.

7. Column layout
================

One bit column is drawn with KLayout's Python API from the kit's PCells: 16 bitcells at a pitch of 5.32 um by
3.00 um, three tap rows, PMOS precharge and equalize, the write driver and the latch-type sense amplifier, whose
latch pairs are split into two fingers each and placed in common centroid with dummies. The column is 5.32 um by
73.66 um (391.87 um2). Run 08ca0d7 found no DRC error and an LVS match, and the planted layout fault (the
cross-coupling of one latch row swapped) failed LVS. Figure 5 shows the column.

.. figure:: column_layout.png

   Figure 5. The drawn bit column (scripts/layout/column.py).

8. Figures not met
==================

Two figures of this revision are not met. They stand in the project's pending list with their attempts.

.. list-table::
   :header-rows: 1
   :widths: 24 16 10 50

   * - Figure
     - Measured
     - Limit
     - Attempts
   * - Average power at 200 MHz, alternating writes and reads, tt_1v20_25c
     - 0.622 mW (CI run of 1ae6aec, extracted)
     - 0.5 mW
     - Seven attempts, recorded in the design note on average power. The best, a gated wordline path with a
       replica latch, drew 0.5685 mW in the core but failed the code-3 read at ss, and isolating the amplifiers
       through writes saved nothing. The write replica, which keeps DWL still on writes, took the macro from
       0.637 mW to 0.622 mW. Section 4.1 gives the split.
   * - Model code-3 differential sigma against two bitline runs, ss_1v08_100c
     - 0.723 (5.64 mV against 7.80 mV, CI run of 1ae6aec, model and transistors, column extracted)
     - 0.75 to 1.33
     - One attempt, the history terms. The bitline deck's spread at ss carries the spread of the bitline history,
       which the model draws with no mismatch (section 6).

The stretch target of 2.0 ns read access at typical is met by dies that keep code 1 (1.77 ns on nominal
devices). Dies that keep code 2 or 3 miss it (2.15 ns at code 3). The specification's aim of 30 minutes for
a CI run is not met, as the README records. The model command takes 406 s to 422 s of CPU a corner, over
the 5 minutes set for it.
