* timing.sp    timing control from CLK to DWL and far WL15
* ------------------------------------------------------------------------------

.include spice/timing_control.sp
.include spice/replica_column.sp
.include spice/row_decoder.sp
.include build/xschem/bitcell.spice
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
* A write of row 15 at 1.5 ns, then a read of row 15 at 11.5 ns. The write
* replica in the timing control ends the write, and DWL stays low on writes.
* RDET comes from a kit driver at 4.5 ns and stays high until 9 ns, which a
* write ignores. The read leaves RDET low and SAE low, so the access stays open
* and the run ends once WL15 is up.

vclk   clk_src   0 pulse(0 {vdd} 1.5n 50p 50p 4.95n 10n)
xclk   CLK       clk_src   VDRV 0 sg13g2_buf_4

vrst   rst_src   0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst   RST       rst_src   VDRV 0 sg13g2_buf_1

vwe    we_src    0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
xwe    WE_L      we_src    VDRV 0 sg13g2_buf_1

vrdet  rdet_src  0 pwl(0 0 4.5n 0 4.55n {vdd} 9n {vdd} 9.05n 0)
xrdet  RDET      rdet_src  VDRV 0 sg13g2_buf_1

vhigh  high_src  0 {vdd}
vlow   low_src   0 0
xen    EN_L      high_src  VDRV 0 sg13g2_buf_1
xlow   LOW       low_src   VDRV 0 sg13g2_buf_4
xaddr0 A0        high_src  VDRV 0 sg13g2_buf_1
xaddr1 A1        high_src  VDRV 0 sg13g2_buf_1
xaddr2 A2        high_src  VDRV 0 sg13g2_buf_1
xaddr3 A3        high_src  VDRV 0 sg13g2_buf_1
xaddb0 A0B       low_src   VDRV 0 sg13g2_buf_1
xaddb1 A1B       low_src   VDRV 0 sg13g2_buf_1
xaddb2 A2B       low_src   VDRV 0 sg13g2_buf_1
xaddb3 A3B       low_src   VDRV 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Timing control and its loads
* ------------------------------------------------------------------------------
* FIRE and SAE come from the delay line in the core and are held low here.

xtiming CLK RST EN_L WE_L RDET LOW LOW PCH_B WL_EN DWL RPCH_B WE_EN LAT_OPEN SAE_EN READ VSUP 0
+ timing_control

* DWL load, the replica column with its own detector output left open
xreplica DWL RPCH_B rdet_replica VSUP 0 replica_column

* WL_EN load, the decoder
xdecoder A0 A1 A2 A3 A0B A1B A2B A3B WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSUP 0 row_decoder

* ------------------------------------------------------------------------------
* WL15 load
* ------------------------------------------------------------------------------
* The far column is the extracted one with only its row-15 cell. The other 15
* columns are their row-15 cell and the extracted wiring of WL15 and PCH_B.
* Their bitlines sit on the supply, because only their gate load on WL15 bears
* on the edge.

xfar BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN LOW LOW SO SOB VSUP 0 column_slice

xcell0  VSUP VSUP WL15 VSUP 0 bitcell
xcell1  VSUP VSUP WL15 VSUP 0 bitcell
xcell2  VSUP VSUP WL15 VSUP 0 bitcell
xcell3  VSUP VSUP WL15 VSUP 0 bitcell
xcell4  VSUP VSUP WL15 VSUP 0 bitcell
xcell5  VSUP VSUP WL15 VSUP 0 bitcell
xcell6  VSUP VSUP WL15 VSUP 0 bitcell
xcell7  VSUP VSUP WL15 VSUP 0 bitcell
xcell8  VSUP VSUP WL15 VSUP 0 bitcell
xcell9  VSUP VSUP WL15 VSUP 0 bitcell
xcell10 VSUP VSUP WL15 VSUP 0 bitcell
xcell11 VSUP VSUP WL15 VSUP 0 bitcell
xcell12 VSUP VSUP WL15 VSUP 0 bitcell
xcell13 VSUP VSUP WL15 VSUP 0 bitcell
xcell14 VSUP VSUP WL15 VSUP 0 bitcell

cwl  WL15  0 {15 * cwl}
cpch PCH_B 0 {15 * cpch}

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

.ic v(BL)={vdd} v(BLB)={vdd} v(xreplica.rbl)={vdd}
.ic v(xfar.xcell15_q)=0 v(xfar.xcell15_qb)={vdd}
.ic v(xcell0.q)={vdd}  v(xcell0.qb)=0  v(xcell1.q)=0  v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd}  v(xcell2.qb)=0  v(xcell3.q)=0  v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd}  v(xcell4.qb)=0  v(xcell5.q)=0  v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd}  v(xcell6.qb)=0  v(xcell7.q)=0  v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd}  v(xcell8.qb)=0  v(xcell9.q)=0  v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Each event starts at -1, so a measure that misses leaves a figure that the
* model command refuses.

.control
save clk dwl wl15 vsup
* the 20 ps step cap of every core deck
tran 20p 14n 0 20p uic

let half          = v(vsup)[0] / 2
let clk_w         = -1
let wl_w          = -1
let wl_off_w      = -1
let clk_r         = -1
let dwl_r         = -1
let wl_r          = -1

* write
meas tran clk_w    when v(clk)=$&half  rise=1 td=1.4n
meas tran wl_w     when v(wl15)=$&half rise=1 td=1.4n
meas tran wl_off_w when v(wl15)=$&half fall=1 td=1.4n

* read
meas tran clk_r    when v(clk)=$&half  rise=1 td=11.4n
meas tran dwl_r    when v(dwl)=$&half  rise=1 td=11.4n
meas tran wl_r     when v(wl15)=$&half rise=1 td=11.4n

let t_clk_wl_write_ps  = 1e12 * (wl_w - clk_w)
let write_window_ps    = 1e12 * (wl_off_w - wl_w)
let t_clk_dwl_ps       = 1e12 * (dwl_r - clk_r)
let t_clk_wl_ps        = 1e12 * (wl_r - clk_r)
print clk_w wl_w wl_off_w clk_r dwl_r wl_r
print t_clk_wl_write_ps write_window_ps t_clk_dwl_ps t_clk_wl_ps
.endc

.end
