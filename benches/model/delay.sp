* delay.sp    delay line from RDET to SAE at each code
* ------------------------------------------------------------------------------

.include spice/delay_line.sp
.include build/xschem/inv_1.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* default for runs by hand
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One RDET pulse a code, 2.6 ns apart. CODE changes once the falling edge has
* left the whole chain, so no tap glitches SAE.
*
* The slowest of the kit's delay gates stands in for the detector. Its edge, 42 ps from
* 20% to 80% at tt, is close to the detector's 49 ps in the core. A buf_1, at
* 26 ps, made RDET to the tap 6 ps shorter than in the core at every code.

vrdet  rdet_src  0 pulse(0 {vdd} 0.3n 50p 50p 1.0n 2.6n)
xrdet  RDET      rdet_src  VDRV 0 sg13g2_dlygate4sd3_1

vcode0 code0_src 0 pwl(0 0 2.6n 0 2.65n {vdd} 5.2n {vdd} 5.25n 0 7.8n 0 7.85n {vdd})
xcode0 CODE0     code0_src VDRV 0 sg13g2_buf_1
vcode1 code1_src 0 pwl(0 0 5.2n 0 5.25n {vdd})
xcode1 CODE1     code1_src VDRV 0 sg13g2_buf_1

vhigh  high_src  0 {vdd}
xread  READ      high_src  VDRV 0 sg13g2_buf_1
xsae_en SAE_EN   high_src  VDRV 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Delay line and its loads in the timing control
* ------------------------------------------------------------------------------

xdut   RDET READ CODE0 CODE1 SAE_EN FIRE SAE VSUP 0 delay_line

xfire_b FIRE fire_b VSUP 0 inv_1
xrdet_n RDET rdet_n VSUP 0 inv_1

* ------------------------------------------------------------------------------
* SAE load of 16 columns
* ------------------------------------------------------------------------------
* Each column is the drawn amplifier with the extracted wiring of its nets, the
* input stage of its output latch and the latch's gates on SAE. The bitlines
* sit near the precharge level with 50 mV of read signal, so every amplifier
* resolves at once.

vbl    bl_level  0 {vdd}
vblb   blb_level 0 {vdd-0.05}
rbl    bl_level  BL  2k
rblb   blb_level BLB 2k

xsense0  BL BLB SAE so0 sob0 VSUP 0 sense_drawn
xsense1  BL BLB SAE so1 sob1 VSUP 0 sense_drawn
xsense2  BL BLB SAE so2 sob2 VSUP 0 sense_drawn
xsense3  BL BLB SAE so3 sob3 VSUP 0 sense_drawn
xsense4  BL BLB SAE so4 sob4 VSUP 0 sense_drawn
xsense5  BL BLB SAE so5 sob5 VSUP 0 sense_drawn
xsense6  BL BLB SAE so6 sob6 VSUP 0 sense_drawn
xsense7  BL BLB SAE so7 sob7 VSUP 0 sense_drawn
xsense8  BL BLB SAE so8 sob8 VSUP 0 sense_drawn
xsense9  BL BLB SAE so9 sob9 VSUP 0 sense_drawn
xsense10 BL BLB SAE so10 sob10 VSUP 0 sense_drawn
xsense11 BL BLB SAE so11 sob11 VSUP 0 sense_drawn
xsense12 BL BLB SAE so12 sob12 VSUP 0 sense_drawn
xsense13 BL BLB SAE so13 sob13 VSUP 0 sense_drawn
xsense14 BL BLB SAE so14 sob14 VSUP 0 sense_drawn
xsense15 BL BLB SAE so15 sob15 VSUP 0 sense_drawn

xin0     so0 sob0 VSUP 0 latch_input
xin1     so1 sob1 VSUP 0 latch_input
xin2     so2 sob2 VSUP 0 latch_input
xin3     so3 sob3 VSUP 0 latch_input
xin4     so4 sob4 VSUP 0 latch_input
xin5     so5 sob5 VSUP 0 latch_input
xin6     so6 sob6 VSUP 0 latch_input
xin7     so7 sob7 VSUP 0 latch_input
xin8     so8 sob8 VSUP 0 latch_input
xin9     so9 sob9 VSUP 0 latch_input
xin10    so10 sob10 VSUP 0 latch_input
xin11    so11 sob11 VSUP 0 latch_input
xin12    so12 sob12 VSUP 0 latch_input
xin13    so13 sob13 VSUP 0 latch_input
xin14    so14 sob14 VSUP 0 latch_input
xin15    so15 sob15 VSUP 0 latch_input

xgate0   SAE 0 latch_sae
xgate1   SAE 0 latch_sae
xgate2   SAE 0 latch_sae
xgate3   SAE 0 latch_sae
xgate4   SAE 0 latch_sae
xgate5   SAE 0 latch_sae
xgate6   SAE 0 latch_sae
xgate7   SAE 0 latch_sae
xgate8   SAE 0 latch_sae
xgate9   SAE 0 latch_sae
xgate10  SAE 0 latch_sae
xgate11  SAE 0 latch_sae
xgate12  SAE 0 latch_sae
xgate13  SAE 0 latch_sae
xgate14  SAE 0 latch_sae
xgate15  SAE 0 latch_sae

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
save rdet xdut.tap_b sae vsup
* the 20 ps step cap of every core deck
tran 20p 10.9n 0 20p

let half = v(vsup)[0] / 2

let rdet0 = -1
let tap0  = -1
let sae0  = -1
meas tran rdet0 when v(rdet)=$&half        rise=1 td=0
meas tran tap0  when v(xdut.tap_b)=$&half  fall=1 td=0
meas tran sae0  when v(sae)=$&half         rise=1 td=0
let t_rdet_tap_ps_0 = 1e12 * (tap0 - rdet0)
let t_tap_sae_ps_0  = 1e12 * (sae0 - tap0)

let rdet1 = -1
let tap1  = -1
let sae1  = -1
meas tran rdet1 when v(rdet)=$&half        rise=1 td=2.8n
meas tran tap1  when v(xdut.tap_b)=$&half  fall=1 td=2.8n
meas tran sae1  when v(sae)=$&half         rise=1 td=2.8n
let t_rdet_tap_ps_1 = 1e12 * (tap1 - rdet1)
let t_tap_sae_ps_1  = 1e12 * (sae1 - tap1)

let rdet2 = -1
let tap2  = -1
let sae2  = -1
meas tran rdet2 when v(rdet)=$&half        rise=1 td=5.4n
meas tran tap2  when v(xdut.tap_b)=$&half  fall=1 td=5.4n
meas tran sae2  when v(sae)=$&half         rise=1 td=5.4n
let t_rdet_tap_ps_2 = 1e12 * (tap2 - rdet2)
let t_tap_sae_ps_2  = 1e12 * (sae2 - tap2)

let rdet3 = -1
let tap3  = -1
let sae3  = -1
meas tran rdet3 when v(rdet)=$&half        rise=1 td=8.0n
meas tran tap3  when v(xdut.tap_b)=$&half  fall=1 td=8.0n
meas tran sae3  when v(sae)=$&half         rise=1 td=8.0n
let t_rdet_tap_ps_3 = 1e12 * (tap3 - rdet3)
let t_tap_sae_ps_3  = 1e12 * (sae3 - tap3)

print rdet0 rdet1 rdet2 rdet3 tap0 tap1 tap2 tap3 sae0 sae1 sae2 sae3
print t_rdet_tap_ps_0 t_rdet_tap_ps_1 t_rdet_tap_ps_2 t_rdet_tap_ps_3
print t_tap_sae_ps_0 t_tap_sae_ps_1 t_tap_sae_ps_2 t_tap_sae_ps_3
.endc

.end
