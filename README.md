# bilby-strobe: sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2, built from sg13_lv devices at 1.2 V.
It tunes its own sense-enable delay at power-on. A replica bitline drives a four-code delay line, and a
SystemVerilog controller (batt_controller) runs a march at each code, keeping the first passing code plus one
guard step.

```
  CLK RST_N ADDR DIN WE EN                                  CAL_DONE CAL_PASS CAL_CODE
 +------------------------- batt_controller (SystemVerilog) -------------------+
 |  reset sync, march engine, code search, DOUT capture, port mux              |
 +---+-------------------------------------------------------------^----------+
     | rst addr din we en code[1:0]  (launched on the falling edge) | dout
 +---v------------------------------ sram16x16_core ----------------+---------+
 | io: input latches --> row_decoder --> WL[15:0] --> 16 columns --> SA       |
 | timing_control: access latch --> DWL --> replica_column --RDET-->          |
 |                 delay_line --SAE--> (SAE resets the access latch)          |
 |                 lag of WL_EN built from delay-line cells --> WL_EN         |
 | io: output latches (change only while SAE is high) --> DOUT                |
 +---------------------------------------------------------------------------+
```

A rising clock edge on an enabled cycle sets an access latch in the core. The latch launches the dummy wordline
DWL at once, and WL_EN a fixed lag later through a copy of the delay line's own cells. All 16 replica cells pull
the replica bitline down about 16 times faster than a data bitline, the detect inverter raises RDET, and the delay
line adds the coded delay before SAE. SAE resets the access latch, so every read ends by itself, and a write ends
by a write timer that starts at RDET and does not depend on the code. The falling clock edge only lets precharge
and the input latches back on.

## 1 Results

The table below gives the figures measured on the present design. Every figure comes from the schematic with
estimated wire loads (no layout is drawn yet). The CI run is `make test` on a clean clone of this revision, and
runs named `signoff sim` used `signoff sim signoff/sram16x16.toml BENCH` on this revision. Crossing figures are in
doc/crossings.rst.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Post-calibration march and alternating phase, words read wrong (36 reads due) | 0 at every corner | 0 words | CI run, macro, each corner |
| Calibration pass and chosen code | pass, code 1 at every corner | pass | the same runs |
| DOUT held through writes and idle cycles, selected tap against CAL_CODE | 0 changes, taps match, at every corner | 0 changes, match | the same runs |
| Clock-to-DOUT access at the chosen code | 1.59 ns (tt), 2.61 ns (ss), 1.06 ns (ff), 2.04 ns (sf), 1.43 ns (fs) | 4.0 ns, stretch 2.0 ns at tt | the same runs |
| Average power at 200 MHz, alternating writes and reads | 0.550 mW at tt, not met (pending after three attempts) | 0.5 mW | CI run, macro, tt_1v20_25c |
| Bitline differential at code 3, far row 15, 20 mismatch samples a corner | 181.6 mV (ss) to 246.1 mV (ff) as mean minus 3 sigma (at ss mean 201.0 mV, sigma 6.5 mV) | 90 mV | CI run, bitline |
| Code 0 on the nominal far cell | 30.8 mV at tt, 26.6 mV to 32.2 mV over five corners | 20 mV to 40 mV at tt | CI run, ladder |
| Code-0 window W0 (far wordline to SAE) | 120.7 ps (ff) to 325.7 ps (ss) | 0 ps or more | the same run |
| Read access through DOUT at code 3 | 1.29 ns (ff) to 3.12 ns (ss) | none, the macro bench holds 4.0 ns | the same run |
| Read margin at code 3, output latch set to latest precharge start | 1396 ps (ss) to 3548 ps (ff) | 0 ps or more | the same run |
| SAE low ahead of the next rising edge at code 3 | 720 ps (ss) to 3224 ps (ff) | 0 ps or more | the same run |
| Replica bitline extremes | -0.006 V to 1.464 V (fs, supply 1.32 V) | within the rails | the same run |
| Write margin, far-cell flip to wordline fall, mean minus 4.5 sigma of 32 flips with mismatch | 621 ps (sf), 742 ps (ss), 933 ps (ss at -20 C) | 0 ps or more | CI run, write, sf and ss |
| Flip time of the far cell, mean and sigma | 731 and 15.4 ps (sf), 1025 and 22.0 ps (ss), 788 and 14.1 ps (ss at -20 C) | none | the same run |
| Sense-amplifier offset sigma, 40 mismatch samples | 7.31 mV to 7.51 mV over five corners | 15 mV | CI run, sa_offset |
| Smallest delay step | 101.1 ps at ff_1v32_m20c, up to 251.3 ps at ss | 80 ps | CI run, delay_line |
| Planted fault, delay taps out of order | caught by delay_step | must fail | CI run, faults |
| Controller Icarus testbench | 10 passed, 0 failed | all pass | `make rtl-test` |

## 2 Use

Two commands do all the set-up on a fresh machine:

- `make macro` runs the whole macro (controller and transistor core) at typical and prints the chosen code, the
  pass flag, the words read wrong, the access time and the power.
- `make test` builds every netlist and the controller from source, runs the unit tests, the controller's
  Icarus testbench and `signoff run` on signoff/sram16x16.toml, then prints signoff/pending. CI runs it.
- `make bench BENCH=ladder CORNER=ss_1v08_100c` runs one bench at one corner.
- `make crossings` runs the delay-line, offset, write and ladder benches at the four crossings of the ranges,
  outside CI, and prints each bench's figures (doc/crossings.rst records the last run).

The project needs `signoff`, the sign-off tool on the chip machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 3 The sense-enable ladder

The ladder is the bitline differential of the far cell at each code. Code 0 must be aggressive enough that some
dies fail it, and code 3 must leave 90 mV on the weakest cell. The table below sets the plan's design targets
beside the figures measured by the ladder bench on nominal devices and by the delay-line bench (schematic,
`signoff sim` on this revision, five corners).

| Corner | Slew, plan (mV/ps) | Slew, measured (mV/ps) | Step, plan (ps) | Step, measured (ps) | Code 0, plan (mV) | Code 0, measured (mV) | Code 3, plan (mV) | Code 3, measured (mV) | W0, measured (ps) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt 1.20 V 25 C | 0.30 | 0.41 | 150 | 154 | 20-40 | 30.8 | 175 | 241.7 | 185 |
| ss 1.08 V 100 C | 0.17 | 0.20 | 250 | 251 | 35 | 32.2 | 160 | 202.1 | 326 |
| ff 1.32 V -20 C | 0.45 | 0.71 | 100 | 101 | 45 | 26.6 | 180 | 268.9 | 121 |
| sf 1.08 V -20 C | 0.17 | 0.32 | 175 | 195 | 30 | 30.4 | 120 | 239.1 | 211 |
| fs 1.32 V 100 C | - | 0.42 | - | 135 | - | 30.6 | - | 219.1 | 197 |

The measured slew is the rise of the differential from code 0 to code 1 over the first step. Steps are the
smallest of the three at each corner.

On nominal devices code 0 passes at every corner, so the macro bench keeps code 1 everywhere. With mismatch,
code 0 spread from 24.4 mV to 39.7 mV over 20 samples at ss on the previous revision, against an offset sigma of
7.3 mV to 7.5 mV, so the worst of 16 columns fails code 0 on part of the dies and calibration then keeps code 2.
That share has not been counted yet. The seeded model population will count it.

Code 0 no longer scales with the cell current, because the code-0 window is the replica discharge time less two
gate delays. The replica discharges 16 cells into a bitline with the junction load of a data bitline, so code
0 stays near 0.5 V over 16, less the wordline's dead time, at every corner. The design values that set the ladder
differ from the plan's budget as listed below.

| Item | Plan | Design | Reason |
|---|---|---|---|
| Replica cells on DWL (k) | set from the ladder | 16, every cell | DWL then carries the 32 access gates of a wordline |
| Detect threshold | set from the ladder | about 0.7 V (4/0.3 um) | a replica swing of about 0.5 V |
| DWL lead over WL_EN | from the delay line's cells | SAE driver, transmission gate, head NAND and one delay stage | W0 is the replica time less two gates |
| Delay-line head | inverter | NAND with READ | the chain holds still on writes, which never fire SAE |
| Cell pull-up | longer than the access device | 0.15/1.0 um | a longer pull-up slowed every write (see doc/notes) |
| Isolation devices of the amplifier | - | 0.8 um | SO follows the bitline past the wordline kick at code 0 |
| Write timer | RDET plus a fixed delay | RDET on writes only, a NOR and eight delay stages | covers the flip at mean plus 4.5 sigma with about 0.2 ns to spare at the worst crossing |
| Far-end copy of a wordline | - | a quarter of a row (driver, gates, wire) | a row's RC at a quarter of its energy |

## 4 Timing at the pins

EN, WE, ADDR and DIN need 0.5 ns of setup before the rising CLK edge and 0.3 ns of hold after it, at the pins.
The input latches close 0.09 ns (ff) to 0.20 ns (ss) after the CLK pin rises, and 0.40 ns (ff) to 0.96 ns (ss)
ahead of WL_EN, as the ladder bench measures on nominal devices at the five corners (the second figure is its
`latch_lead_ps`). An input must therefore hold at least 0.20 ns at ss, inside the 0.3 ns of the pin rule. A sweep
of the hold time itself has not been run. Inputs should change on the falling edge, as the controller does.

## 5 Simulator settings and CPU budget

Every deck runs trapezoidal integration with reltol 1e-3, the KLU solver and a 20 ps step cap. The delay-line
bench gave the same delays under these settings as under Gear at reltol 1e-4, as the table below shows.

| Corner | Gear, reltol 1e-4: d0 / d1 / d2 / d3 (ps) | Trapezoidal, reltol 1e-3, KLU (ps) | Largest change |
|---|---|---|---|
| tt_1v20_25c | 302.5 / 474.1 / 646.2 / 801.5 | 302.2 / 472.6 / 643.4 / 797.3 | 4.2 ps |
| ss_1v08_100c | 500.5 / 779.3 / 1058.6 / 1310.8 | 500.3 / 778.4 / 1057.0 / 1308.4 | 2.4 ps |

Larger step caps and looser tolerances were tried on the bitline bench of the previous revision at tt and ss.
A 30 ps cap moved the code-3 differential by 3% and a 40 ps cap by 11% at tt, for at most 20% less CPU, so the
cap stays at 20 ps. The design note on CI wall time holds the table.

A whole macro run (reset, one calibration march, the user march and the nine-step alternating phase, 149 cycles)
took 46 minutes at tt, 43 at ss, 54 at ff, 44 at sf and 47 at fs in the CI run, 17 s to 22 s a cycle, with eight
simulations sharing eight cores. The ff run takes about 20% more steps a cycle than ss, and it sets the wall time
of a CI run, since the five macro runs start first. A corner whose code 0 fails adds a march of 69 cycles, about
25 minutes. The bitline bench now runs two reads (about 50 s a sample, 100 samples), and the ladder bench one run
a corner (about 110 s). One CI run on a clean clone with an empty HOME took 55.0 minutes of wall time and about
337 core-minutes on 8 cores (verdict SIGNOFF OPEN). That is 25 minutes over the specification's aim of 30 minutes,
because the transistor core costs about 20 s a cycle and a macro run cannot be shorter than one calibration march
and one user march. A 2-core machine would need about 170 minutes, past the 120 minutes of a CI run, so CI assumes
8 cores.

## 6 Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, netlisted by make into build/xschem |
| spice | blocks above the leaf cells and the core netlist |
| rtl | batt_controller |
| benches | sign-off benches and the macro bench's digital side |
| scripts | waveform measurements (access time and power) and the write-margin bench |
| tests | unit tests, the controller testbench, planted faults, test inputs |
| signoff | configuration, locked limits, pending list |
| doc | design review table and design notes |
