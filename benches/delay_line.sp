* delay_line.sp    SAE delay at each code into 16 columns
* ------------------------------------------------------------------------------

.include build/xschem/inv_1.spice
.include build/xschem/sense_amp.spice
.include build/xschem/out_latch.spice
.include spice/delay_line.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd       vdd   0 {vdd}
Vbench    vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One RDET pulse a code, 2.6 ns apart. CODE changes once the falling edge has
* left the whole chain, so that no tap glitches SAE.

Vrdet     rdet_in 0 pulse({vdd} 0 0.3n 50p 50p 1.0n 2.6n)
Xrdet     rdet_in rdet vbench 0 inv_1

Vcode0    code0_in 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 5.2n 0 5.25n {vdd} 7.8n {vdd} 7.85n 0)
Vcode1    code1_in 0 pwl(0 {vdd} 5.2n {vdd} 5.25n 0)
Xcode0    code0_in code0 vbench 0 inv_1
Xcode1    code1_in code1 vbench 0 inv_1

Vsae_en   sae_en_in 0 0
Xsae_en   sae_en_in sae_en vbench 0 inv_1

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------

* a read: the head passes RDET
Xdut      rdet vdd code0 code1 sae_en fire sae vdd 0 delay_line

* FIRE into the two WL_EN stop gates
Xstop1    fire stop1_b vdd 0 inv_1
Xstop2    fire stop2_b vdd 0 inv_1

* the DWL hold inverter of the timing control on RDET
Xrdet_n   rdet rdet_n vdd 0 inv_1

* SAE rail across 16 drawn columns, 1.81 fF a column from the column's
* extraction, which gives no resistance on it
XCsae0    sae 0 cparasitic c=1.81f
XCsae1    sae 0 cparasitic c=1.81f
XCsae2    sae 0 cparasitic c=1.81f
XCsae3    sae 0 cparasitic c=1.81f
XCsae4    sae 0 cparasitic c=1.81f
XCsae5    sae 0 cparasitic c=1.81f
XCsae6    sae 0 cparasitic c=1.81f
XCsae7    sae 0 cparasitic c=1.81f
XCsae8    sae 0 cparasitic c=1.81f
XCsae9    sae 0 cparasitic c=1.81f
XCsae10   sae 0 cparasitic c=1.81f
XCsae11   sae 0 cparasitic c=1.81f
XCsae12   sae 0 cparasitic c=1.81f
XCsae13   sae 0 cparasitic c=1.81f
XCsae14   sae 0 cparasitic c=1.81f
XCsae15   sae 0 cparasitic c=1.81f

* ------------------------------------------------------------------------------
* Load of 16 columns
* ------------------------------------------------------------------------------
* Bitlines sit near the precharge level with 50 mV of read signal, so every
* amplifier resolves at once.

Vbl       bl_level  0 {vdd}
Vblb      blb_level 0 {vdd-0.05}
Rbl       bl_level  bl  2k
Rblb      blb_level blb 2k

Xsa0      bl blb sae so0  sob0  vdd 0 sense_amp
Xsa1      bl blb sae so1  sob1  vdd 0 sense_amp
Xsa2      bl blb sae so2  sob2  vdd 0 sense_amp
Xsa3      bl blb sae so3  sob3  vdd 0 sense_amp
Xsa4      bl blb sae so4  sob4  vdd 0 sense_amp
Xsa5      bl blb sae so5  sob5  vdd 0 sense_amp
Xsa6      bl blb sae so6  sob6  vdd 0 sense_amp
Xsa7      bl blb sae so7  sob7  vdd 0 sense_amp
Xsa8      bl blb sae so8  sob8  vdd 0 sense_amp
Xsa9      bl blb sae so9  sob9  vdd 0 sense_amp
Xsa10     bl blb sae so10 sob10 vdd 0 sense_amp
Xsa11     bl blb sae so11 sob11 vdd 0 sense_amp
Xsa12     bl blb sae so12 sob12 vdd 0 sense_amp
Xsa13     bl blb sae so13 sob13 vdd 0 sense_amp
Xsa14     bl blb sae so14 sob14 vdd 0 sense_amp
Xsa15     bl blb sae so15 sob15 vdd 0 sense_amp

Xlatch0   so0  sob0  sae q0  vdd 0 out_latch
Xlatch1   so1  sob1  sae q1  vdd 0 out_latch
Xlatch2   so2  sob2  sae q2  vdd 0 out_latch
Xlatch3   so3  sob3  sae q3  vdd 0 out_latch
Xlatch4   so4  sob4  sae q4  vdd 0 out_latch
Xlatch5   so5  sob5  sae q5  vdd 0 out_latch
Xlatch6   so6  sob6  sae q6  vdd 0 out_latch
Xlatch7   so7  sob7  sae q7  vdd 0 out_latch
Xlatch8   so8  sob8  sae q8  vdd 0 out_latch
Xlatch9   so9  sob9  sae q9  vdd 0 out_latch
Xlatch10  so10 sob10 sae q10 vdd 0 out_latch
Xlatch11  so11 sob11 sae q11 vdd 0 out_latch
Xlatch12  so12 sob12 sae q12 vdd 0 out_latch
Xlatch13  so13 sob13 sae q13 vdd 0 out_latch
Xlatch14  so14 sob14 sae q14 vdd 0 out_latch
Xlatch15  so15 sob15 sae q15 vdd 0 out_latch

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.save v(rdet) v(sae)
.tran 6p 10.9n

.meas tran d0 trig v(rdet) val='vdd/2' rise=1 targ v(sae) val='vdd/2' rise=1
.meas tran d1 trig v(rdet) val='vdd/2' td=2.8n rise=1 targ v(sae) val='vdd/2' td=2.8n rise=1
.meas tran d2 trig v(rdet) val='vdd/2' td=5.4n rise=1 targ v(sae) val='vdd/2' td=5.4n rise=1
.meas tran d3 trig v(rdet) val='vdd/2' td=8.0n rise=1 targ v(sae) val='vdd/2' td=8.0n rise=1

.meas tran d0_ps param='d0*1e12'
.meas tran d1_ps param='d1*1e12'
.meas tran d2_ps param='d2*1e12'
.meas tran d3_ps param='d3*1e12'
.meas tran min_step_ps param='min(min(d1_ps-d0_ps, d2_ps-d1_ps), d3_ps-d2_ps)'

.end
