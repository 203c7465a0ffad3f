* replica.sp    replica column and detector from DWL to RDET
* ------------------------------------------------------------------------------

.include spice/replica_column.sp
.include build/xschem/inv_1.spice
.include build/xschem/inv_4.spice
.include build/xschem/nand2_1.spice
.include build/xschem/nor2_1.spice
.include build/xschem/wl_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* default for runs by hand
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcore VSUP 0 {vdd}
vdrv  VDRV 0 {vdd}

* ------------------------------------------------------------------------------
* DWL driver
* ------------------------------------------------------------------------------
* The access latch is set at 0.5 ns through a kit driver. DWL is then driven as
* in the timing control: two NAND gates in parallel, the wordline driver and
* the DWL wire.

vact   act_src   0 pwl(0 0 0.5n 0 0.55n {vdd})
xact   ACT       act_src   VDRV 0 sg13g2_buf_4
xact_n ACT       act_n     VSUP 0 inv_1
vhigh  high_src  0 {vdd}
xhigh  HIGH      high_src  VDRV 0 sg13g2_buf_1

xdwl_in1 act_n HIGH dwl_in VSUP 0 nand2_1
xdwl_in2 act_n HIGH dwl_in VSUP 0 nand2_1
xdwl     dwl_in VSUP VSUP DWL VSUP 0 wl_driver
* DWL wire, 34.5 fF as in the timing control
xcdwl    DWL 0 cparasitic c=34.5f

* replica precharge lets go once DWL is high
xrpch_n  DWL ACT rpch_n VSUP 0 nand2_1
xrpch    rpch_n RPCH_B VSUP 0 inv_4

* ------------------------------------------------------------------------------
* Replica column and RDET load
* ------------------------------------------------------------------------------
* RDET drives the delay line's head and one inverter, which drives the two DWL
* gates and the write timer's NOR.

xreplica DWL RPCH_B RDET VSUP 0 replica_column

xhead    RDET HIGH head VSUP 0 nand2_1
xrdet_n  RDET rdet_n VSUP 0 inv_1
xload1   HIGH rdet_n load1 VSUP 0 nand2_1
xload2   HIGH rdet_n load2 VSUP 0 nand2_1
xload3   rdet_n HIGH load3 VSUP 0 nor2_1

.ic v(xreplica.rbl)={vdd}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
save dwl rdet vsup
tran 10p 3n 0 10p uic

let half   = v(vsup)[0] / 2
let t_dwl  = -1
let t_rdet = -1
meas tran t_dwl  when v(dwl)=$&half  rise=1 td=0.4n
meas tran t_rdet when v(rdet)=$&half rise=1 td=0.4n

let t_dwl_rdet_ps = 1e12 * (t_rdet - t_dwl)
print t_dwl t_rdet t_dwl_rdet_ps
.endc

.end
