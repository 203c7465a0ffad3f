* column_offset.sp    sense-amplifier input offset of the drawn column alone
* ----------------------------------------------------------------------------

.include spice/column.sp

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
Vsupply    VSUP 0 {vdd}
Rprecharge VSUP pch_b 1k
Rwrite     we_en 0 1k
Risolate   wr_iso 0 1k

* ----------------------------------------------------------------------------
* Bitline drive
* ----------------------------------------------------------------------------
Vbl     bl_src  0 {vdd}
Vblb    blb_src 0 {vdd}
Rbl     bl_src  bl  2k
Rblb    blb_src blb 2k

* ----------------------------------------------------------------------------
* Sense enable
* ----------------------------------------------------------------------------
Vsae    sae_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rsae    sae_src sae 300

* ----------------------------------------------------------------------------
* Column and the input stage of the output latch
* ----------------------------------------------------------------------------
* The column is judged alone, so SO and SOB carry the output latch's two input
* inverters at their drawn sizes (PMOS 0.15/0.13, NMOS 0.3/0.13), each loaded
* by the 0.6/0.13 NMOS gate that it drives in the latch.
Xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       pch_b we_en 0 sae wr_iso so sob VSUP 0 column
XMPso   sox  so  VSUP VSUP sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNso   sox  so  0    0    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMPsob  sobx sob VSUP VSUP sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNsob  sobx sob 0    0    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMLso   0    sox  0   0    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMLsob  0    sobx 0   0    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1

.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd}
.ic v(xcolumn.xcell1_q)=0 v(xcolumn.xcell1_qb)={vdd}
.ic v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vdd}
.ic v(xcolumn.xcell3_q)=0 v(xcolumn.xcell3_qb)={vdd}
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd}
.ic v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vdd}
.ic v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd}
.ic v(xcolumn.xcell7_q)=0 v(xcolumn.xcell7_qb)={vdd}
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd}
.ic v(xcolumn.xcell9_q)=0 v(xcolumn.xcell9_qb)={vdd}
.ic v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vdd}
.ic v(xcolumn.xcell11_q)=0 v(xcolumn.xcell11_qb)={vdd}
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd}
.ic v(xcolumn.xcell13_q)=0 v(xcolumn.xcell13_qb)={vdd}
.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}
.ic v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vdd}

* ----------------------------------------------------------------------------
* Binary search
* ----------------------------------------------------------------------------
* The lower bitline sits below the precharge level by the search value and the
* other stays at it, as in a read. SO is read at the end of each transient, and
* a high SO means the threshold lies below the applied difference.
*
* Eleven halvings of +-256 mV leave a step of 0.25 mV. A result within one step
* of either bound is refused, because a threshold beyond the range would
* otherwise read as the bound itself.
.control
save v(so) v(sob) v(vsup)
op
let supply = v(vsup)
set supply_level = "$&supply"
set low   = -0.256
set high  = 0.256

repeat 11
  let middle    = ($low + $high) / 2
  let bl_level  = $supply_level - 0.5 * (abs(middle) - middle)
  let blb_level = $supply_level - 0.5 * (abs(middle) + middle)
  set middle_level = "$&middle"
  alter vbl  dc = $&bl_level
  alter vblb dc = $&blb_level
  tran 10p 0.4n
  let last = length(v(so)) - 1
  if v(so)[last] > v(sob)[last]
    set high = "$middle_level"
  else
    set low = "$middle_level"
  end
end

let offset    = ($low + $high) / 2
let step      = $high - ($low)
let clearance = 0.256 - abs(offset)
if clearance < step
  echo "Error: the offset search ended within one step of its +-256 mV bound"
else
  let offset_mv = 1000 * offset
  print offset_mv
end
.endc

.end
