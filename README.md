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
     | addr din we en code[1:0]  (launched on the falling edge)     | dout
 +---v------------------------------ sram16x16_core ----------------+---------+
 | io: input latches --> row_decoder --> WL[15:0] --> 16 columns --> SA       |
 | timing_control --> DWL --> replica_column --RDET--> delay_line --SAE-->    |
 | io: output latches (change only while SAE is high) --> DOUT                |
 +---------------------------------------------------------------------------+
```

## 1 Results

The table below gives every figure measured so far, with the run that made it. All come from schematics
(no layout is drawn yet). Rows not listed here stand in signoff/pending.

| Figure | Value | Run |
|---|---|---|
| Core function, 10 cycles of writes, reads and an idle cycle at code 1 | all words correct, DOUT held through the write and the idle cycle | build/work core run, tt_1v20_25c, schematic |
| CPU time of one 5 ns core cycle, one core | 53 s (631 s for 12 cycles) | the same run |
| Sense-amplifier offset sigma, 40 mismatch samples | 7.0 to 7.33 mV over the five corners (limit 15) | `signoff run`, bench sa_offset, schematic |
| Smallest delay step | 102.9 ps at ff_1v32_m20c, up to 252 ps at ss (limit 80) | `signoff run`, bench delay_line, schematic with wire loads |
| Planted fault, delay taps out of order | caught by delay_step (-279 ps at ss) | `signoff run`, faults |
| Controller Icarus testbench | 10 passed, 0 failed | `make rtl-test` |

## 2 Use

Two commands do all the set-up on a fresh machine:

- `make macro` runs the whole macro at typical (the macro bench is not yet part of the sign-off run, see 4).
- `make test` builds every netlist and the controller from source, runs the unit tests, the controller's
  Icarus testbench and `signoff run` on signoff/sram16x16.toml, then prints signoff/pending. CI runs it.

The project needs `signoff`, the sign-off tool on the chip machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 3 Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, netlisted by make into build/xschem |
| spice | blocks above the leaf cells and the core netlist |
| rtl | batt_controller |
| benches | sign-off benches and the macro bench's digital side |
| scripts | waveform measurements (access time and power) |
| tests | unit tests, the controller testbench, planted faults, test inputs |
| signoff | configuration, locked limits, pending list |

## 4 CPU budget

Ten cycles of the transistor core at tt_1v20_25c were timed on one core before the macro bench entered the run:
631 s for 12 cycles, 53 s a cycle, with a 50 ps step limit and Gear integration. A macro run of about 150 cycles
would take about 130 minutes, 5.3 times the plan's 25 minutes, so the macro bench stays out of CI and its rows are
pending. No speed-up has been tried yet. One CI run on a clean clone took 108 s of wall time and about 11 core-minutes on 8 cores.
