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
line adds the coded delay before SAE. The selected tap also ends WL_EN one gate ahead of SAE, and SAE resets the
access latch, so every read ends by itself. SAE falls one delay stage after the latch resets. A write ends when a
write replica has flipped: four bit cells written on every write through a column's own write driver and bitline
load, whose detector turns off the WL_EN driver and resets the latch. DWL and the replica bitline stay idle on
writes. The falling clock edge only lets precharge and the input latches back on, once a quarter-size copy of a
wordline has fallen.

## 1 Results

The table below gives the figures measured on the present design. The source column says where each comes from:
"extracted" is the drawn bit column from its extraction (capacitance only) with the other blocks as schematics
with estimated wire loads, and "schematic" is a bench that holds no column. The CI run is `make test` on a clean
clone of revision 1ae6aec. Its design is that of this revision, whose only later change to a bench is the level
at which the macro run stops (design note 'Macro run at ff counted as unfinished'). Figures of the schematic
column before it was drawn, and the reasons that they moved, are in the design note on the extracted column's
figures. Crossing figures are in doc/crossings.rst, and the datasheet (doc/datasheet.rst) gives every figure at
each corner.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Post-calibration march and alternating phase, words read wrong (36 reads due) | 0 at tt, ss, sf and fs. At ff the tester checked all 36 reads with none wrong, but the run stopped below the level its end-of-run check counts, so the row failed with 36 (bench mended since, design note 'Macro run at ff counted as unfinished') | 0 words | extracted | CI run of 1ae6aec, macro, each corner |
| Calibration pass and chosen code | pass, code 1 at every corner | pass | extracted | the same runs |
| DOUT held through writes and idle cycles, selected tap against CAL_CODE | 0 changes, taps match, at tt, ss, sf and fs. At ff the tester saw no hold event, and the row failed for the same cut-short run | 0 changes, match | extracted | the same runs |
| Clock-to-DOUT access at the chosen code | 1.77 ns (tt), 2.96 ns (ss), 1.17 ns (ff), 2.30 ns (sf), 1.59 ns (fs), code 1, nominal devices | 4.0 ns, stretch 2.0 ns at tt, stretch met at code 1 only | extracted | the same runs |
| Average power at 200 MHz, alternating writes and reads | 0.622 mW at tt, not met (pending after seven attempts) | 0.5 mW | extracted | CI run of 1ae6aec, macro, tt_1v20_25c |
| Core energy by block at tt, code 1, nine accesses | 3.354 pJ a read, 2.655 pJ a write (2.879 pJ with the write timer), 0.593 mW (datasheet section 4.1) | none | extracted | `make power` on the write replica and on 803e6bc |
| Bitline differential at code 3, far row 15, smallest of 16 columns, 20 mismatch samples a corner | 140.8 mV (ss) to 197.0 mV (ff) as mean minus 3 sigma | 90 mV | extracted | CI run of 1ae6aec, bitline |
| Code 0 on the nominal far cell | 24.0 mV at tt, 18.2 mV (ff) to 27.5 mV (ss) over five corners | 20 mV to 40 mV at tt, 15 mV or more at every corner (project row) | extracted | CI run of 1ae6aec, ladder |
| Code-0 window W0 (far wordline to SAE) | 117.4 ps (ff) to 342.2 ps (ss) | 0 ps or more | extracted | the same run |
| Read access at code 3, last of 16 DOUT bits, both edges | 1.44 ns (ff) to 3.58 ns (ss) | 4.0 ns (project row) | extracted | the same run |
| Read margin at code 3, output latch set to latest precharge start | 821 ps (ss) to 3319 ps (ff) | 0 ps or more | extracted | the same run |
| SAE low ahead of the next rising edge at code 3 | 868 ps (ss) to 3305 ps (ff) | 0 ps or more | extracted | the same run |
| Write margin, far-cell flip to wordline fall, mean minus 4.5 sigma of 32 flips with mismatch, lower of -20 C and 100 C | 162.8 ps (ff), 331.3 ps (tt), 317.5 ps (fs), 363.7 ps (sf), 624.2 ps (ss), each at 100 C | 0 ps or more | extracted | CI run of 1ae6aec, write |
| Flip time of the far cell at 100 C, mean and sigma | 1104.1 and 44.5 ps (tt), 1365.5 and 44.6 ps (ss), 995.8 and 52.7 ps (ff) | none | extracted | the same runs |
| Pin rule at ss, 1.08 V, 100 C and -20 C, one mismatch sample: probes failing with every change 0.5 ns before or 0.3 ns after CLK | 0 of 12 | 0 probes | extracted | CI run of 1ae6aec, pin_rule |
| Sense-amplifier offset sigma, 40 mismatch samples, macro configuration | 8.36 mV to 9.14 mV over five corners | 15 mV | extracted | CI run of 1ae6aec, sa_offset |
| Sense-amplifier offset sigma and mean, 40 mismatch samples, the column alone | sigma and mean within their rows at every corner (SIGNOFF PASS) | sigma 15 mV, mean within 5 mV | extracted | CI run of 1ae6aec, column configuration |
| Column DRC errors, LVS, area | 0, match, 391.87 um2 | 0, match | layout | CI run of 1ae6aec, column configuration |
| Smallest delay step, with chain, tap and SAE wire loads | 119.9 ps (ff) to 312.7 ps (ss) | 80 ps | schematic | CI run of 1ae6aec, delay_line |
| Planted fault, delay taps out of order | caught by delay_step (-343 ps to -131 ps) | must fail | schematic | CI run of 1ae6aec, faults |
| Planted fault, latch cross-coupling swapped in the layout script | caught by LVS | must fail | layout | CI run of 1ae6aec, column faults |
| Model sense-enable delay against the ladder deck's core, worst code | 0.04% (ff) to 0.36% (ss) | 10% | model and transistors, column extracted | CI run of 1ae6aec, model, each corner |
| Model far-row differential against the ladder deck with bitline history, codes 0 to 3, worst error over 3 mV or 10% | 0.09 (tt) to 0.63 (fs) | 1 | model and transistors, column extracted | the same runs |
| CAL_CODE of the nominal model macro and of the transistor macro | 1 at every corner, both | 1 | model; extracted | the same runs, and the macro runs |
| Model write window against one write of row 15 on the core | 4.2% (fs) to 6.9% (sf) | 10% | model and transistors, column extracted | the same runs |
| Model code-3 differential sigma over that of 32 far cells in two seeded bitline runs | 0.875 (tt), 0.896 (ff), 0.785 (sf), 0.891 (fs); 0.723 at ss, not met (5.64 mV against 7.80 mV) | 0.75 to 1.33 | model and transistors, column extracted | the same runs |
| Seeded model macros a corner, uncalibrated, reads wrong at the chosen code | 1,000, 0, 0 at every corner | 1,000 or more, 0, 0 | model | the same runs |
| Model parameters: offset mean and sigma, cell-current sigma, replica sigma, flip time | offset mean 1.8 mV to 4.0 mV and sigma 9.2 mV to 11.2 mV, cell current 2.7% to 3.0%, replica 1.2 ps to 3.8 ps, flip time 642 ps (ff) to 1529 ps (ss) with sigma 17 ps to 35 ps | every sigma above 0 | extracted (40 mismatch copies a deck) | the same runs |
| Planted fault, unequal sense-amplifier load | caught by model_calibration (1,000 macros uncalibrated at every corner) | must fail | model | CI run of 1ae6aec, faults |
| Controller Icarus testbench | 12 passed, 0 failed | all pass | logic | `make rtl-test` in the CI run of 1ae6aec |
| Controller bench around the model, cases and failures | 10 cases, 0 failures | at least 4 cases, 0 failures | model (typical case file) | CI run of 1ae6aec, controller |
| Planted fault, controller code wraps past code 3 | caught by controller_bench (2 failed cases) | must fail | model | CI run of 1ae6aec, faults |
| Controller reset test, unknown output bits after the synchronizer releases (18 runs, 23 releases) | 0 | 0 | logic (Icarus) | CI run of 1ae6aec, reset |
| Controller through the stock flow, router violations | 0 | 0 | layout (OpenROAD) | CI run of 1ae6aec, flow |
| Controller worst slack with a 5% derate, slow and fast corners | setup 0.261 ns (slow), hold 0.112 ns (fast) | 0 ns or more | layout (OpenROAD and OpenSTA) | CI run of 1ae6aec, flow |

## 2 Use

Two commands do all the set-up on a fresh machine:

- `make macro` runs the whole macro (controller and transistor core) at typical and prints the chosen code, the
  pass flag, the words read wrong, the access time and the power.
- `make test` builds every netlist, the drawn column and the controller from source, runs the unit tests, the
  controller's Icarus testbench and `signoff run` on signoff/sram16x16.toml and signoff/column.toml, then prints
  signoff/pending. CI runs it.
- `make model` runs the real-number model at typical (block decks, mismatch decks, the ladder deck, one write on the
  core and two bitline runs, and 1,000 seeded macros through the controller) and prints the figures of its rows.
  `make model CORNER=ss_1v08_100c` runs it at another corner. The model's clock-to-SAE delay is the sum of
  blocks measured each in its own deck under benches/model (timing control to DWL, replica and detector to RDET,
  delay line to SAE at each code), and sae_error_pct compares it at the worst code with the ladder deck's
  clock-to-SAE on the transistor core. dv_error_ratio compares the nominal model's far-row differential at codes 0
  to 3 with the ladder deck's (3 mV or 10%, whichever is larger, row model_differential), nominal_code is the
  CAL_CODE that the controller picks on the nominal model (row model_nominal_code, which macro_cal_code holds
  at 1 on the transistor macro too), and write_window_error_pct compares the model's write window with one
  write of row 15 on the core (row model_write_window). dv3_sigma_ratio divides the model's code-3 sigma (cell
  and replica draws) by that of the 32 far cells of two runs of the bitline deck at fixed seeds (row model_sigma).
- `make layout` draws the column into build/gds/column.gds. `make plots` writes doc/column_layout.png from it and
  the datasheet's plots under doc/plots from the last `make test` (it needs matplotlib).
- `make bench BENCH=ladder CORNER=ss_1v08_100c` runs one bench at one corner.
- `make power` runs the core at typical with one supply a block over the accesses of the alternating phase at
  code 1, and prints the energy of each block per read and per write and its leakage with the clock stopped.
- `make crossings` runs the delay-line, offset, write and ladder benches at the four crossings of the ranges,
  outside CI, and prints each bench's figures (doc/crossings.rst records the last run).

The project needs `signoff`, the sign-off tool on the chip machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 3 The sense-enable ladder

The ladder is the bitline differential of the far cell at each code. Code 0 is set aggressive enough that the
worst of a die's 16 sense amplifiers fails it on part of the dies, and code 3 must leave 90 mV on the weakest
cell. The table below gives the ladder on nominal devices (ladder bench, extracted column) and the smallest
delay step (delay-line bench, schematic) in the CI run named in section 1. The slew is the far cell's
differential slope at SAE from the model command's far-read deck in the same run.

| Corner | Slew (mV/ps) | Smallest step (ps) | Code 0 (mV) | Code 3 (mV) | W0 (ps) |
|---|---:|---:|---:|---:|---:|
| tt 1.20 V 25 C | 0.31 | 186.4 | 24.0 | 211.4 | 187.4 |
| ss 1.08 V 100 C | 0.16 | 312.7 | 27.5 | 169.5 | 342.2 |
| ff 1.32 V -20 C | 0.50 | 119.9 | 18.2 | 224.8 | 117.4 |
| sf 1.08 V -20 C | 0.25 | 245.7 | 24.8 | 224.0 | 215.7 |
| fs 1.32 V 100 C | 0.32 | 161.8 | 25.2 | 193.2 | 202.4 |

On nominal devices code 0 passes at every corner, so the macro bench keeps code 1 everywhere. With mismatch the
offset sigma of the extracted column is 8.36 mV to 9.14 mV, so the worst of 16 columns fails code 0 on part of
the dies and calibration then keeps code 2. The table below gives the codes chosen by the model's 1,000 seeded
macros a corner in the same run, with the bitline history of section 6 of the datasheet. No macro was left uncalibrated, and none chose code 0 or 3.

| Chosen code | tt | ss | ff | sf | fs |
|---|---:|---:|---:|---:|---:|
| 1 | 501 | 865 | 37 | 690 | 355 |
| 2 | 499 | 135 | 963 | 310 | 645 |

Code 0 does not scale with the cell current, because the code-0 window is the replica discharge time less two
gate delays. The replica discharges 16 cells into a bitline with the junction load of a data bitline, so code 0
stays near 0.5 V over 16, less the wordline's dead time, at every corner. The design values that set the ladder
are listed below.

| Item | Design | Reason |
|---|---|---|
| Replica cells on DWL (k) | 16, every cell | DWL then carries the 32 access gates of a wordline |
| Detect threshold | about 0.7 V (4/0.3 um) | a replica swing of about 0.5 V |
| DWL lead over WL_EN | SAE driver, transmission gate, head NAND and one delay stage, with the delay line's wire loads | W0 is the replica time less two gates |
| Read wordline end | FIRE, the selected tap inverted, turns the head NAND of the WL_EN lag copy | WL_EN falls a gate ahead of SAE, which gives precharge its time at ss |
| Wire loads of DWL and the far-end copy | 34.5 fF and 8.6 fF | 2.09 fF of WL15 a drawn column in the extraction |
| Delay-line head | NAND with READ | the chain holds still on writes, which never fire SAE |
| Cell pull-up | 0.15/1.0 um | a longer pull-up slowed every write (design note "Longer pull-up slows the write") |
| Isolation devices of the amplifier | 0.8 um | SO follows the bitline past the wordline kick at code 0 |
| Write end | a write replica of four bit cells sharing Q and QB, 1.5 fF on each node, detector on Q into the WL_EN driver's enable | covers the far cell's flip at mean plus 4.5 sigma at every corner and ends a write at ss where the twelve-stage timer did (design note "Write timer short at ff, 1.32 V and 100 C") |
| DWL on writes | held low through the DWL driver's second input (READ) | the input latches open once the write wordline is down (design note "Input latches shut after a replica-ended write at ss") |
| Far-end copy of a wordline | a quarter of a row (driver, gates, wire) | a row's RC at a quarter of its energy |

## 4 Timing at the pins

EN, WE, ADDR and DIN need 0.5 ns of setup before the rising CLK edge and 0.3 ns of hold after it, at the pins.
The input latches close 0.09 ns (ff) to 0.20 ns (ss) after the CLK pin rises, and 0.40 ns (ff) to 0.97 ns (ss)
ahead of WL_EN, as the ladder bench measures on nominal devices at the five corners (the second figure is its
`latch_lead_ps`). The latches themselves close when G falls, 0.48 ns after CLK at ss, and open once the far-end
wordline copy is down. The pin-timing bench (`make pin`, ss_1v08_100c with one mismatch sample at 100 C and -20 C,
extracted column) gives 181 ps of hold and 201 ps of setup as its worst probes. The `pin_rule` row of the
sign-off run holds every probe exactly at the rule at both temperatures (datasheet section 3). Inputs should change on
the falling edge, as the controller does.

## 5 Simulator settings and CPU budget

Every deck runs trapezoidal integration with reltol 1e-3, the KLU solver and a 20 ps step cap. On the delay-line
bench these settings gave delays within 4.2 ps of Gear at reltol 1e-4 at tt and ss. A larger step cap moved the
code-3 differential by 3% (30 ps) to 11% (40 ps) for at most 20% less CPU, so the cap stays at 20 ps. The design
note "CI wall time over an hour" holds the step-cap comparison.

The table below gives the CPU time of the longest runs in the CI run named in section 1, on 8 cores. A macro run
holds the reset, one calibration march, the user march and the nine-step alternating phase (149 cycles), and a
corner whose code 0 fails adds a march of 69 cycles.

| Run | tt | ss | ff | sf | fs |
|---|---:|---:|---:|---:|---:|
| Macro bench (minutes) | 61.7 | 54.9 | 71.0 | 58.1 | 62.5 |
| Model command (s of CPU) | 449 | 463 | 430 | 403 | 392 |

The ff macro run takes about 20% more steps a cycle than the ss run, and it sets the wall time, since the five
macro runs start first. The bitline bench runs two reads and ends 0.8 ns after SAE (100 samples, about 59 s
each), the ladder bench one run a corner (about 2 minutes) and the pin_rule bench two decks at ss (about 6
minutes of CPU). The column's configuration runs beside the macro's on one core at a lower priority. In the model
command the ladder deck takes about 110 s of CPU, the two bitline runs about 120 s, the history deck about 35 s,
the write on the core about 32 s, the block decks about 25 s and the 1,000 seeded macros about 12 s. This is over
the 5 CPU-minutes set for the command. The flow takes about 3 minutes on one core, and the reset test and the
controller bench a few seconds each.

In that CI run the specification rows of the macro took 71.0 minutes, with SIGNOFF FAIL for the macro because its
ff run was counted as unfinished (section 1), the power and model_sigma rows open, the three planted faults
caught, and SIGNOFF PASS for the column. The faults took 26.3 minutes and the whole run 103 minutes of wall time,
because a second CI run of the next revision started beside it as the rows ended. In the CI run of b9ead32,
with nothing beside it, the faults took 9.5 minutes and the whole run 81.1 minutes. Both are over the
specification's aim of 30 minutes, and the pending list records it. A 2-core machine would need over four hours,
past the 120 minutes of a CI run, so CI assumes 8 cores.

## 6 The drawn column

One bit column is drawn by scripts/layout/column.py, which KLayout's Python ($PYTHON_EXE) runs to write
build/gds/column.gds. It places the kit's PCells one at a time and wires them on fixed tracks: 16 bitcells at a
pitch of 5.32 um by 3.00 um, three tap rows (under the array, between rows 7 and 8, and on top), and the periphery
of precharge and equalize, write driver and sense amplifier. The column is 5.32 um by 73.66 um (391.87 um2, the
`column.area_um2` figure of the column's sign-off), of which the periphery takes 19.66 um. doc/column_layout.png
shows it; `make plots` writes that picture with scripts/layout/plot_column.py.

- Metal2 runs BL, VSS, VDD, VDD, VSS and BLB down the column, and Metal3 carries the wordlines, the supply rails
  of the tap rows and the periphery's control rails (SAE, WE_EN, PCH_B) across it.
- Each latch device of the sense amplifier is split into two fingers, and each row of the pair reads D A B D
  over D B A D, so both devices of a pair share one centroid. The end fingers are dummies tied to the common
  node (PMOS) or to VSS (NMOS). The two crossings of SO and SOB are turned round against each other, so each
  output owns one inner and one outer level, and BL has a strap beside the PCH_B rail like BLB's.
- Every port is labelled on metal in the top cell.

signoff/column.toml (kind analog) includes the locked column limits and checks DRC, LVS, extraction and the
offset of the drawn column alone (benches/column_offset.sp, which loads SO and SOB with the output latch's input
stage). Its planted fault, tests/faults/latch_cross_swapped.patch, swaps the gate contacts of one row of the
latch and must fail LVS. In signoff/sram16x16.toml the column has its layout key, so every bench of the macro
simulates the extracted column (capacitance only), and the column's SPICE holds no wire loads. The wire loads of
the other blocks use the drawn pitch.

## 7 Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, netlisted by make into build/xschem |
| spice | blocks above the leaf cells and the core netlist |
| rtl | batt_controller, and under model/ the real-number model of the core |
| flow | the controller's configuration, constraints and timing script for the stock OpenROAD flow |
| benches | sign-off benches, the macro bench's digital side, and the Icarus benches of the model, the controller and its reset |
| scripts | waveform measurements (access time and power), the write-margin bench, the model command, the controller bench, the reset test, the flow script, the datasheet plots, and under layout/ the column's drawing and picture |
| tests | unit tests, the controller testbenches, planted faults, test inputs |
| signoff | configuration, locked limits, pending list |
| doc | datasheet and its plots, design review table, design notes, crossing figures and the column picture |
