* delay_line.sp    tapped SAE delay line of sram16x16
* ------------------------------------------------------------------------------

.include build/xschem/inv_1.spice
.include build/xschem/nand2_1.spice
.include build/xschem/delay_stage.spice
.include build/xschem/code_decoder.spice
.include build/xschem/tgate.spice
.include build/xschem/sae_driver.spice

.subckt delay_line RDET READ CODE0 CODE1 SAE_EN FIRE SAE VDD VSS

* code decoder
Xdecoder  CODE0 CODE1 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b VDD VSS code_decoder

* inverter chain, three stages (six inverters) a code step
* Taps are taken after an odd number of inverters, so they fall as RDET rises
* and the SAE driver needs only three gates. The head NAND holds the chain
* still on writes, which never fire SAE.
Xhead     RDET   READ   T0     VDD VSS nand2_1
Xstage1   T0     chain1 VDD VSS delay_stage
Xstage2   chain1 chain2 VDD VSS delay_stage
Xstage3   chain2 T1     VDD VSS delay_stage
Xstage4   T1     chain4 VDD VSS delay_stage
Xstage5   chain4 chain5 VDD VSS delay_stage
Xstage6   chain5 T2     VDD VSS delay_stage
Xstage7   T2     chain7 VDD VSS delay_stage
Xstage8   chain7 chain8 VDD VSS delay_stage
Xstage9   chain8 T3     VDD VSS delay_stage

* chain wire, 3 um of Metal1 a stage at 0.2 fF/um
XCT0      T0     VSS cparasitic c=0.6f
XCchain1  chain1 VSS cparasitic c=0.6f
XCchain2  chain2 VSS cparasitic c=0.6f
XCT1      T1     VSS cparasitic c=0.6f
XCchain4  chain4 VSS cparasitic c=0.6f
XCchain5  chain5 VSS cparasitic c=0.6f
XCT2      T2     VSS cparasitic c=0.6f
XCchain7  chain7 VSS cparasitic c=0.6f
XCchain8  chain8 VSS cparasitic c=0.6f
XCT3      T3     VSS cparasitic c=0.6f

* tap select
Xtap0     T0 tap_b sel0 sel0_b VDD VSS tgate
Xtap1     T1 tap_b sel1 sel1_b VDD VSS tgate
Xtap2     T2 tap_b sel2 sel2_b VDD VSS tgate
Xtap3     T3 tap_b sel3 sel3_b VDD VSS tgate
* tap wires, 8 um from each tap to its gate and 12 um along the four gates
XCtap0    T0     VSS cparasitic c=1.6f
XCtap1    T1     VSS cparasitic c=1.6f
XCtap2    T2     VSS cparasitic c=1.6f
XCtap3    T3     VSS cparasitic c=1.6f
XCtap_b   tap_b  VSS cparasitic c=2.4f

* SAE driver and wire
* FIRE ends WL_EN one gate ahead of SAE, without waiting for the access latch.
Xfire     tap_b FIRE VDD VSS inv_1
Xdriver   tap_b SAE_EN SAE VDD VSS sae_driver
* SAE wire to the first column, 10 um x 0.2 fF/um. The wire across the
* columns comes from their extraction.
XCsae     SAE VSS cparasitic c=2f

.ends delay_line
