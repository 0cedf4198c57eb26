* write A, write B, read A and idle leakage of one column
* ==========================================================================
* write_imbalance.sp  Column write, read, imbalance and leakage
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_bitcell.sp
.param vdd=1.8 vddl=0.7

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vvddh  vddh_src 0    {vdd}
rvddh  vddh_src vddh 1
vvddl  vddl_src 0    {vddl}
rvddl  vddl_src vddl_cell 10
vvss   vss      0    0

* --------------------------------------------------------------------------
* Access sequence
* --------------------------------------------------------------------------
* Cycles start at 10, 30 and 50 ns: write 1 to row 0 (A), write 0 to row 15
* (B), read row 0. The precharge runs in each low phase, and the column then
* idles with the precharge off for the leakage windows.
vpre   pre_src  0    pwl(0 {vdd} 10n {vdd} 10.15n 0 20n 0 20.15n {vdd} 30n {vdd} 30.15n 0
+                        40n 0 40.15n {vdd} 50n {vdd} 50.15n 0 60n 0 60.15n {vdd} 70n {vdd} 70.15n 0)
rpre   pre_src  pre  500
vwen   wen_src  0    pwl(0 0 10.2n 0 10.35n {vdd} 13.5n {vdd} 13.65n 0 30.2n 0 30.35n {vdd} 33.5n {vdd} 33.65n 0)
rwen   wen_src  wen  500
vd     d_src    0    pwl(0 {vdd} 20n {vdd} 20.15n 0)
rd     d_src    d    500
vse    se_src   0    pwl(0 0 53n 0 53.15n {vdd} 60n {vdd} 60.15n 0)
rse    se_src   se   500

* rows A and B
vwla   wla_src  0    pwl(0 0 11n 0 11.15n {vdd} 13n {vdd} 13.15n 0 51n 0 51.15n {vdd} 53n {vdd} 53.15n 0)
rwla   wla_src  wl_a 500
vwlb   wlb_src  0    pwl(0 0 31n 0 31.15n {vdd} 33n {vdd} 33.15n 0)
rwlb   wlb_src  wl_b 500
vvca   vca_src  0    pwl(0 {vddl} 10n {vddl} 10.15n {vdd} 14n {vdd} 14.15n {vddl}
+                        50n {vddl} 50.15n {vdd} 54n {vdd} 54.15n {vddl})
rvca   vca_src  vcell_a 500
vvcb   vcb_src  0    pwl(0 {vddl} 30n {vddl} 30.15n {vdd} 34n {vdd} 34.15n {vddl})
rvcb   vcb_src  vcell_b 500

* --------------------------------------------------------------------------
* Column and cells
* --------------------------------------------------------------------------
xcol   bl blb pre wen se d dout vddh vss ninrow_column
cdout  dout vss 15f
* estimated wire load, 16 cells at 0.20 fF
cwbl   bl   vss 3.2f
cwblb  blb  vss 3.2f
xc00 bl blb wl_a  vcell_a   vss ninrow_bitcell
xc01 bl blb vss   vddl_cell vss ninrow_bitcell
xc02 bl blb vss   vddl_cell vss ninrow_bitcell
xc03 bl blb vss   vddl_cell vss ninrow_bitcell
xc04 bl blb vss   vddl_cell vss ninrow_bitcell
xc05 bl blb vss   vddl_cell vss ninrow_bitcell
xc06 bl blb vss   vddl_cell vss ninrow_bitcell
xc07 bl blb vss   vddl_cell vss ninrow_bitcell
xc08 bl blb vss   vddl_cell vss ninrow_bitcell
xc09 bl blb vss   vddl_cell vss ninrow_bitcell
xc10 bl blb vss   vddl_cell vss ninrow_bitcell
xc11 bl blb vss   vddl_cell vss ninrow_bitcell
xc12 bl blb vss   vddl_cell vss ninrow_bitcell
xc13 bl blb vss   vddl_cell vss ninrow_bitcell
xc14 bl blb vss   vddl_cell vss ninrow_bitcell
xc15 bl blb wl_b  vcell_b   vss ninrow_bitcell

* Row A starts at 0 and row B at 1, so that every write flips its cell. The
* output latch starts at 0, so that the read must change it.
.ic v(xcol.q)=0
.ic v(xc00.q)=0 v(xc00.qb)=0.7
.ic v(xc01.q)=0 v(xc01.qb)=0.7
.ic v(xc02.q)=0 v(xc02.qb)=0.7
.ic v(xc03.q)=0 v(xc03.qb)=0.7
.ic v(xc04.q)=0 v(xc04.qb)=0.7
.ic v(xc05.q)=0 v(xc05.qb)=0.7
.ic v(xc06.q)=0 v(xc06.qb)=0.7
.ic v(xc07.q)=0 v(xc07.qb)=0.7
.ic v(xc08.q)=0 v(xc08.qb)=0.7
.ic v(xc09.q)=0 v(xc09.qb)=0.7
.ic v(xc10.q)=0 v(xc10.qb)=0.7
.ic v(xc11.q)=0 v(xc11.qb)=0.7
.ic v(xc12.q)=0 v(xc12.qb)=0.7
.ic v(xc13.q)=0 v(xc13.qb)=0.7
.ic v(xc14.q)=0 v(xc14.qb)=0.7
.ic v(xc15.q)=0.7 v(xc15.qb)=0

.save v(vddh) v(pre) v(bl) v(blb) v(dout) i(vvddh)
.save v(xc00.q) v(xc00.qb) v(xc15.q) v(xc15.qb)

* Gear integration, because the trapezoidal rule rings on the 500 ohm inputs
* at long time steps and shows as false supply current.
.option method=gear

.control
tran 5p 80n 0 25p

* Every figure starts at 1e99 and is printed only once a measurement has
* replaced it, because a failed meas keeps its old value.

let vdd_h = 1e99
let t_read = 1e99
meas tran vdd_h find v(vddh) at=5n
let half = vdd_h/2

* stored bits
let a_write = 1e99
let b_write = 1e99
let a_keep = 1e99
let a_read = 1e99
let dout_read = 1e99
let dout_before = 1e99
let cell_a = v(xc00.q) - v(xc00.qb)
let cell_b = v(xc15.q) - v(xc15.qb)
meas tran a_write find cell_a at=19n
meas tran b_write find cell_b at=39n
meas tran a_keep find cell_a at=39n
meas tran a_read find cell_a at=69n
meas tran dout_before find v(dout) at=49n
meas tran dout_read find v(dout) at=69n
if a_write < 1e98
  let bit = a_write gt 0
  echo "column.row_a_after_write_a = $&bit"
end
if b_write < 1e98
  let bit = b_write gt 0
  echo "column.row_b_after_write_b = $&bit"
end
if a_keep < 1e98
  let bit = a_keep gt 0
  echo "column.row_a_after_write_b = $&bit"
end
if a_read < 1e98
  let bit = a_read gt 0
  echo "column.row_a_after_read = $&bit"
end
if dout_before < 1e98
  let bit = dout_before gt half
  echo "column.dout_before_read = $&bit"
end
if dout_read < 1e98
  let bit = dout_read gt half
  echo "column.dout_read_a = $&bit"
end

* imbalance when the precharge turns off before the read
let split = 1e99
meas tran t_read when v(pre)=$&half fall=3
let pair = v(bl) - v(blb)
meas tran split find pair at=$&t_read
if split < 1e98
  let imbalance = 1000*abs(split)
  let signed = 1000*split
  echo "column.imbalance_mv = $&imbalance"
  echo "column.imbalance_signed_mv = $&signed"
end

* energy from VDDH, one cycle each
let charge_write = 1e99
let charge_read = 1e99
meas tran charge_write integ i(vvddh) from=30n to=50n
meas tran charge_read integ i(vvddh) from=50n to=70n
if (charge_write < 1e98) & (charge_read < 1e98)
  let energy_write = -1e12*vdd_h*charge_write
  let energy_read = -1e12*vdd_h*charge_read
  echo "column.write_energy_pj = $&energy_write"
  echo "column.read_energy_pj = $&energy_read"
end

* idle leakage in two windows after the floating lines have settled
* A second, coarser run covers the 100 us that the floating lines need at
* 125 C. Its access part is not used for any figure.
tran 5p 100u 0 2n
let vdd_h = 1e99
meas tran vdd_h find v(vddh) at=5n
let current0 = 1e99
let current1 = 1e99
let bl0 = 1e99
let bl1 = 1e99
let blb0 = 1e99
let blb1 = 1e99
meas tran current0 avg i(vvddh) from=80u to=90u
meas tran current1 avg i(vvddh) from=90u to=100u
meas tran bl0 find v(bl) at=90u
meas tran bl1 find v(bl) at=100u
meas tran blb0 find v(blb) at=90u
meas tran blb1 find v(blb) at=100u
if (current0 < 1e98) & (current1 < 1e98) & (bl1 < 1e98) & (blb1 < 1e98)
  let slope = 1e3*abs(bl1 - bl0)/10
  let slope_b = 1e3*abs(blb1 - blb0)/10
  if slope_b > slope
    let slope = slope_b
  end
  let change = abs(current1 - current0)/abs(current1)
  let power = -1e9*vdd_h*current1
  echo "column.idle_bl_slope_mv_per_us = $&slope"
  if (slope < 1) & (change < 0.02)
    echo "column.idle_leakage_nw = $&power"
  else
    echo "idle leakage not settled, no figure"
  end
end
.endc
.end
