* history.sp    bitline pair imbalance left by the previous read
* ------------------------------------------------------------------------------

.include spice/timing_control.sp
.include spice/replica_column.sp
.include spice/delay_line.sp
.include spice/row_decoder.sp
.include build/xschem/bitcell.spice
.include build/xschem/precharge.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* defaults for runs by hand. The model command sets cwl and cpch to the WL15
* and PCH_B wiring of the extracted column.
.param vdd=1.2
.param cwl=2.09f
.param cpch=2.58f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reads at the 5 ns cycle of the core, rows 15 and 0 in turn, so each read
* starts from the pair that the read before it left. The read of row 15 after
* the code-3 read of row 0 is the ladder deck's code-3 read. Address and code
* change 1.5 ns ahead of each edge, once WL_EN is down at every code and corner.
*
*   Edge (ns)   Row  Code
*   2.5         15   0
*   7.5         0    1
*   12.5        15   2
*   17.5        0    3
*   22.5        15   3

vclk   clk_src   0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk   CLK       clk_src   VDRV 0 sg13g2_buf_4

vrst   rst_src   0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst   RST       rst_src   VDRV 0 sg13g2_buf_1

vhigh  high_src  0 {vdd}
vlow   low_src   0 0
xen    EN_L      high_src  VDRV 0 sg13g2_buf_1
xwe    WE_L      low_src   VDRV 0 sg13g2_buf_1
xlow   LOW       low_src   VDRV 0 sg13g2_buf_4

* one source for all four address bits, high for row 15
vaddr  addr_src  0 pwl(0 {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n {vdd})
vaddb  addb_src  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0)
xaddr0 A0        addr_src  VDRV 0 sg13g2_buf_1
xaddr1 A1        addr_src  VDRV 0 sg13g2_buf_1
xaddr2 A2        addr_src  VDRV 0 sg13g2_buf_1
xaddr3 A3        addr_src  VDRV 0 sg13g2_buf_1
xaddb0 A0B       addb_src  VDRV 0 sg13g2_buf_1
xaddb1 A1B       addb_src  VDRV 0 sg13g2_buf_1
xaddb2 A2B       addb_src  VDRV 0 sg13g2_buf_1
xaddb3 A3B       addb_src  VDRV 0 sg13g2_buf_1

vcode0 code0_src 0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd})
xcode0 CODE0     code0_src VDRV 0 sg13g2_buf_1
vcode1 code1_src 0 pwl(0 0 11n 0 11.05n {vdd})
xcode1 CODE1     code1_src VDRV 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Timing path of the core
* ------------------------------------------------------------------------------

xtiming CLK RST EN_L WE_L RDET FIRE SAE PCH_B WL_EN DWL RPCH_B WE_EN LAT_OPEN SAE_EN READ VSUP 0
+ timing_control
xreplica DWL RPCH_B RDET VSUP 0 replica_column
xdelay RDET READ CODE0 CODE1 SAE_EN FIRE SAE VSUP 0 delay_line

xdecoder A0 A1 A2 A3 A0B A1B A2B A3B WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSUP 0 row_decoder

* ------------------------------------------------------------------------------
* Two extracted columns
* ------------------------------------------------------------------------------
* Row 15 holds 0 in both and rows 1 to 14 hold 1, as in the ladder deck. Row 0
* holds 1 in column A and 0 in column B, so every read starts from opposite
* data in A and from the same data in B.

xcola BLA BLBA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN LOW SAE SOA SOBA VSUP 0 column
xina   SOA SOBA VSUP 0 latch_input
xgatea SAE 0 latch_sae
xcolb BLB BLBB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN LOW SAE SOB SOBB VSUP 0 column
xinb   SOB SOBB VSUP 0 latch_input
xgateb SAE 0 latch_sae

* ------------------------------------------------------------------------------
* Loads of the other 14 columns
* ------------------------------------------------------------------------------
* Each is its cells on WL0 and WL15, its precharge gates and the extracted
* wiring of those nets. Their bitlines sit on the supply, because only the
* gate loads bear on the edges. The 14 amplifiers on SAE are left out, which
* moved no figure by more than 0.08 mV at tt and ss and takes 30% off the
* run.

xload0  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload1  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload2  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload3  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload4  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload5  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload6  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload7  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload8  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload9  VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload10 VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload11 VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload12 VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load
xload13 VSUP VSUP WL0 WL15 PCH_B VSUP 0 history_load

.subckt history_load BL BLB WL0 WL15 PCH_B VDD VSS
xcell0  BL BLB WL0  VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell
xpre    BL BLB PCH_B VDD VSS precharge
cwl0    WL0   VSS {cwl}
cwl15   WL15  VSS {cwl}
cpch    PCH_B VSS {cpch}
.ends history_load

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

.ic v(BLA)={vdd} v(BLBA)={vdd} v(BLB)={vdd} v(BLBB)={vdd} v(xreplica.rbl)={vdd}
.ic v(xcola.xcell0_q)={vdd}  v(xcola.xcell0_qb)=0
.ic v(xcola.xcell1_q)={vdd}  v(xcola.xcell1_qb)=0
.ic v(xcola.xcell2_q)={vdd}  v(xcola.xcell2_qb)=0
.ic v(xcola.xcell3_q)={vdd}  v(xcola.xcell3_qb)=0
.ic v(xcola.xcell4_q)={vdd}  v(xcola.xcell4_qb)=0
.ic v(xcola.xcell5_q)={vdd}  v(xcola.xcell5_qb)=0
.ic v(xcola.xcell6_q)={vdd}  v(xcola.xcell6_qb)=0
.ic v(xcola.xcell7_q)={vdd}  v(xcola.xcell7_qb)=0
.ic v(xcola.xcell8_q)={vdd}  v(xcola.xcell8_qb)=0
.ic v(xcola.xcell9_q)={vdd}  v(xcola.xcell9_qb)=0
.ic v(xcola.xcell10_q)={vdd} v(xcola.xcell10_qb)=0
.ic v(xcola.xcell11_q)={vdd} v(xcola.xcell11_qb)=0
.ic v(xcola.xcell12_q)={vdd} v(xcola.xcell12_qb)=0
.ic v(xcola.xcell13_q)={vdd} v(xcola.xcell13_qb)=0
.ic v(xcola.xcell14_q)={vdd} v(xcola.xcell14_qb)=0
.ic v(xcola.xcell15_q)=0     v(xcola.xcell15_qb)={vdd}
.ic v(xcolb.xcell0_q)=0      v(xcolb.xcell0_qb)={vdd}
.ic v(xcolb.xcell1_q)={vdd}  v(xcolb.xcell1_qb)=0
.ic v(xcolb.xcell2_q)={vdd}  v(xcolb.xcell2_qb)=0
.ic v(xcolb.xcell3_q)={vdd}  v(xcolb.xcell3_qb)=0
.ic v(xcolb.xcell4_q)={vdd}  v(xcolb.xcell4_qb)=0
.ic v(xcolb.xcell5_q)={vdd}  v(xcolb.xcell5_qb)=0
.ic v(xcolb.xcell6_q)={vdd}  v(xcolb.xcell6_qb)=0
.ic v(xcolb.xcell7_q)={vdd}  v(xcolb.xcell7_qb)=0
.ic v(xcolb.xcell8_q)={vdd}  v(xcolb.xcell8_qb)=0
.ic v(xcolb.xcell9_q)={vdd}  v(xcolb.xcell9_qb)=0
.ic v(xcolb.xcell10_q)={vdd} v(xcolb.xcell10_qb)=0
.ic v(xcolb.xcell11_q)={vdd} v(xcolb.xcell11_qb)=0
.ic v(xcolb.xcell12_q)={vdd} v(xcolb.xcell12_qb)=0
.ic v(xcolb.xcell13_q)={vdd} v(xcolb.xcell13_qb)=0
.ic v(xcolb.xcell14_q)={vdd} v(xcolb.xcell14_qb)=0
.ic v(xcolb.xcell15_q)=0     v(xcolb.xcell15_qb)={vdd}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The imbalance of each column is taken where the wordline of each read from
* the second on crosses 50%, as the difference of the bitline that the read
* discharges less the other one, so it is positive where it helps the read.
* An event outside its own cycle prints an error and no figure.

.control
save wl0 wl15 bla blba blb blbb sae vsup
* the 20 ps step cap of every core deck
tran 20p 25n 0 20p uic

let half   = v(vsup)[0] / 2
let broken = 0
* rows 15 and 0 hold 0 in column B, and row 0 holds 1 in column A
let row15_a = v(blba) - v(bla)
let row15_b = v(blbb) - v(blb)
let row0_a  = v(bla) - v(blba)
let row0_b  = v(blbb) - v(blb)

* wordline rises after the reads at codes 0 to 3
let t_wl0 = -1
let t_wl1 = -1
let t_wl2 = -1
let t_wl3 = -1
meas tran t_wl0 when v(wl0)=$&half  rise=1 td=7.5n
meas tran t_wl1 when v(wl15)=$&half rise=1 td=12.5n
meas tran t_wl2 when v(wl0)=$&half  rise=1 td=17.5n
meas tran t_wl3 when v(wl15)=$&half rise=1 td=22.5n

* SAE of the reads at codes 0 to 3
let t_sae0 = -1
let t_sae1 = -1
let t_sae2 = -1
let t_sae3 = -1
meas tran t_sae0 when v(sae)=$&half rise=1 td=2.5n
meas tran t_sae1 when v(sae)=$&half rise=1 td=7.5n
meas tran t_sae2 when v(sae)=$&half rise=1 td=12.5n
meas tran t_sae3 when v(sae)=$&half rise=1 td=17.5n

if t_wl0 lt 7.5n | t_wl0 gt 10n | t_wl1 lt 12.5n | t_wl1 gt 15n
  echo "Error: a wordline did not rise within its cycle after the code-0 or code-1 read"
  let broken = 1
end
if t_wl2 lt 17.5n | t_wl2 gt 20n | t_wl3 lt 22.5n | t_wl3 gt 25n
  echo "Error: a wordline did not rise within its cycle after the code-2 or code-3 read"
  let broken = 1
end
if t_sae0 lt 2.5n | t_sae0 gt 7.5n | t_sae1 lt 7.5n | t_sae1 gt 12.5n
  echo "Error: SAE did not rise in the code-0 or code-1 read"
  let broken = 1
end
if t_sae2 lt 12.5n | t_sae2 gt 17.5n | t_sae3 lt 17.5n | t_sae3 gt 22.5n
  echo "Error: SAE did not rise in the code-2 or code-3 read"
  let broken = 1
end

if broken eq 0
  meas tran opposite0 find row0_a  at=$&t_wl0
  meas tran opposite1 find row15_a at=$&t_wl1
  meas tran opposite2 find row0_a  at=$&t_wl2
  meas tran opposite3 find row15_a at=$&t_wl3
  meas tran same0     find row0_b  at=$&t_wl0
  meas tran same1     find row15_b at=$&t_wl1
  meas tran same2     find row0_b  at=$&t_wl2
  meas tran same3     find row15_b at=$&t_wl3
  let history_opposite_mv_0 = 1000 * opposite0
  let history_opposite_mv_1 = 1000 * opposite1
  let history_opposite_mv_2 = 1000 * opposite2
  let history_opposite_mv_3 = 1000 * opposite3
  let history_same_mv_0     = 1000 * same0
  let history_same_mv_1     = 1000 * same1
  let history_same_mv_2     = 1000 * same2
  let history_same_mv_3     = 1000 * same3
  print history_opposite_mv_0 history_opposite_mv_1 history_opposite_mv_2 history_opposite_mv_3
  print history_same_mv_0 history_same_mv_1 history_same_mv_2 history_same_mv_3
end
.endc

.end
