* sense amplifier decision time
* ==========================================================================
* sa_decision.sp  Sense amplifier decision and output delay
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_bitcell.sp
.param vdd=1.8 vddl=0.7 cbl_wire=12.1f float_level=0.9

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vvddh  vddh_src 0    {vdd}
rvddh  vddh_src vddh 1
vvddl  vddl_src 0    {vddl}
rvddl  vddl_src vddl_cell 10
vvss   vss      0    0
vlow   low_src  0    0
rlow   low_src  low  500

* --------------------------------------------------------------------------
* Precharge reference column
* --------------------------------------------------------------------------
* The first run takes the precharge level from this column, and the later
* runs set the inputs to that level.
vpre   pre_src  0    pwl(0 0 1n 0 1.15n {vdd} 11n {vdd} 11.15n 0)
rpre   pre_src  pre  500
xcolpre bl_pre blb_pre pre low low low dout_pre vddh vss ninrow_column
cdpre   dout_pre vss 15f
* extracted bit-line wiring
cwpre0  bl_pre   vss {cbl_wire}
cwpre1  blb_pre  vss {cbl_wire}
xc00 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc01 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc02 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc03 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc04 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc05 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc06 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc07 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc08 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc09 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc10 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc11 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc12 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc13 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc14 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
xc15 bl_pre blb_pre vss vddl_cell vss ninrow_bitcell
.ic v(bl_pre)=0 v(blb_pre)=0 v(xcolpre.q)=0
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
.ic v(xc15.q)=0 v(xc15.qb)=0.7

* --------------------------------------------------------------------------
* Column under test
* --------------------------------------------------------------------------
* Each input is the precharge level plus a 100 mV step down, fed through
* 5 kohm into the estimated 25 fF line so that kickback still acts on it.
vlevel0 level0  0      dc 0.9
vsplit0 bl_src  level0 pwl(0 0 7n 0 7.15n -0.1)
rbl     bl_src  bl     5k
vlevel1 level1  0      dc 0.9
vsplit1 blb_src level1 pwl(0 0 1n 0 1.15n -0.1 7n -0.1 7.15n 0)
rblb    blb_src blb    5k
* estimated bit-line load
cbl     bl      vss    25f
cblb    blb     vss    25f

vse    se_src   0    pwl(0 0 3n 0 3.15n {vdd} 6n {vdd} 6.15n 0 9n 0 9.15n {vdd} 12n {vdd} 12.15n 0)
rse    se_src   se   500
xcol   bl blb low low se low dout vddh vss ninrow_column
cdout  dout     vss  15f
.ic v(xcol.q)=0

* --------------------------------------------------------------------------
* Column on floating bit lines
* --------------------------------------------------------------------------
* Both lines start at the precharge level with blf 100 mV above blbf, and
* nothing holds them, so the pair's kickback moves them freely. Each line
* carries its 16 cells and the wire load. Its sense enable has a source of
* its own, so the first column's figures see the same load as before.
vsef   sef_src  0    pwl(0 0 3n 0 3.15n {vdd})
rsef   sef_src  sef  500
xcolf  blf blbf low low sef low doutf vddh vss ninrow_column
cdoutf doutf    vss  15f
cwf0   blf      vss  {cbl_wire}
cwf1   blbf     vss  {cbl_wire}
xf00 blf blbf vss vddl_cell vss ninrow_bitcell
xf01 blf blbf vss vddl_cell vss ninrow_bitcell
xf02 blf blbf vss vddl_cell vss ninrow_bitcell
xf03 blf blbf vss vddl_cell vss ninrow_bitcell
xf04 blf blbf vss vddl_cell vss ninrow_bitcell
xf05 blf blbf vss vddl_cell vss ninrow_bitcell
xf06 blf blbf vss vddl_cell vss ninrow_bitcell
xf07 blf blbf vss vddl_cell vss ninrow_bitcell
xf08 blf blbf vss vddl_cell vss ninrow_bitcell
xf09 blf blbf vss vddl_cell vss ninrow_bitcell
xf10 blf blbf vss vddl_cell vss ninrow_bitcell
xf11 blf blbf vss vddl_cell vss ninrow_bitcell
xf12 blf blbf vss vddl_cell vss ninrow_bitcell
xf13 blf blbf vss vddl_cell vss ninrow_bitcell
xf14 blf blbf vss vddl_cell vss ninrow_bitcell
xf15 blf blbf vss vddl_cell vss ninrow_bitcell
.ic v(blf)={float_level} v(blbf)={float_level-0.1} v(xcolf.q)=0
.ic v(xf00.q)=0 v(xf00.qb)=0.7
.ic v(xf01.q)=0 v(xf01.qb)=0.7
.ic v(xf02.q)=0 v(xf02.qb)=0.7
.ic v(xf03.q)=0 v(xf03.qb)=0.7
.ic v(xf04.q)=0 v(xf04.qb)=0.7
.ic v(xf05.q)=0 v(xf05.qb)=0.7
.ic v(xf06.q)=0 v(xf06.qb)=0.7
.ic v(xf07.q)=0 v(xf07.qb)=0.7
.ic v(xf08.q)=0 v(xf08.qb)=0.7
.ic v(xf09.q)=0 v(xf09.qb)=0.7
.ic v(xf10.q)=0 v(xf10.qb)=0.7
.ic v(xf11.q)=0 v(xf11.qb)=0.7
.ic v(xf12.q)=0 v(xf12.qb)=0.7
.ic v(xf13.q)=0 v(xf13.qb)=0.7
.ic v(xf14.q)=0 v(xf14.qb)=0.7
.ic v(xf15.q)=0 v(xf15.qb)=0.7

.save v(vddh) v(pre) v(bl_pre) v(se) v(bl) v(blb) v(xcol.q) v(dout)
.save v(sef) v(blf) v(blbf) v(xcolf.q) v(xcolf.xsa.tail)
.save @m.xcolf.xsa.xin0.msky130_fd_pr__nfet_01v8_lvt[vth]

* Gear integration, because the trapezoidal rule rings on the 500 ohm inputs
* at long time steps and shows as false supply current.
.option method=gear

.control
* Every figure starts at 1e99 and is printed only once a measurement has
* replaced it, because a failed meas keeps its old value.

* precharge level
tran 5p 12n 0 20p
let vdd_h = 1e99
let t_off = 1e99
let level = 1e99
meas tran vdd_h find v(vddh) at=0.5n
let half = vdd_h/2
meas tran t_off when v(pre)=$&half fall=1
meas tran level find v(bl_pre) at=$&t_off
if level > 1e98
  echo "precharge level not measured"
  quit 1
end
set input_level = $&level
alter vlevel0 dc = $input_level
alter vlevel1 dc = $input_level

* decisions, q rising then falling
tran 5p 13n 0 20p
let vdd_h = 1e99
let t_se0 = 1e99
let t_q0 = 1e99
let t_d0 = 1e99
let t_se1 = 1e99
let t_q1 = 1e99
let t_d1 = 1e99
meas tran vdd_h find v(vddh) at=0.5n
let half = vdd_h/2
meas tran t_se0 when v(se)=$&half rise=1
meas tran t_q0  when v(xcol.q)=$&half rise=1
meas tran t_d0  when v(dout)=$&half rise=1
meas tran t_se1 when v(se)=$&half rise=2
meas tran t_q1  when v(xcol.q)=$&half fall=1
meas tran t_d1  when v(dout)=$&half fall=1

echo "sa.input_level_v = $input_level"
if (t_q0 < 1e98) & (t_q0 > t_se0) & (t_q0 < 6e-9)
  let decide = (t_q0 - t_se0)*1e12
  echo "sa.decision_q1_ps = $&decide"
end
if (t_q1 < 1e98) & (t_q1 > t_se1) & (t_q1 < 12e-9)
  let decide = (t_q1 - t_se1)*1e12
  echo "sa.decision_q0_ps = $&decide"
end
if (t_d0 < 1e98) & (t_q0 < 1e98) & (t_d0 > t_q0) & (t_d0 < 6e-9)
  let buffer = (t_d0 - t_q0)*1e12
  echo "sa.buffer_rise_ps = $&buffer"
end
if (t_d1 < 1e98) & (t_q1 < 1e98) & (t_d1 > t_q1) & (t_d1 < 12e-9)
  let buffer = (t_d1 - t_q1)*1e12
  echo "sa.buffer_fall_ps = $&buffer"
end

* floating lines
* The overdrive is that of xin0 at the lowest point of the high line after
* se rises: its gate-source voltage less its own threshold, both at that
* instant. The point is found as the last fall through 0.1 mV above the
* minimum. The split is the least between the lines until q decides.
alterparam float_level = $input_level
reset
tran 5p 6n 0 20p
let vdd_h = 1e99
let t_se = 1e99
let t_q = 1e99
let t_low = 1e99
let vgs_low = 1e99
let vth_low = 1e99
let high_min = 1e99
let split_min = 1e99
meas tran vdd_h find v(vddh) at=0.5n
let half = vdd_h/2
meas tran t_se when v(sef)=$&half rise=1
meas tran t_q  when v(xcolf.q)=$&half rise=1
meas tran high_min min v(blf) from=$&t_se to=5.9n
let near_min = high_min + 1e-4
meas tran t_low when v(blf)=$&near_min fall=last
let split_f = v(blf) - v(blbf)
meas tran split_min min split_f from=$&t_se to=$&t_q
let gate_source = v(blf) - v(xcolf.xsa.tail)
meas tran vgs_low find gate_source at=$&t_low
meas tran vth_low find @m.xcolf.xsa.xin0.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&t_low
if (high_min lt 1e98) & (vgs_low lt 1e98) & (vth_low lt 1e98)
  let drop = 1000*($input_level - high_min)
  let overdrive = 1000*(vgs_low - vth_low)
  let t_low_ps = (t_low - t_se)*1e12
  echo "kick_high_min_v = $&high_min"
  echo "kick_drop_mv = $&drop"
  echo "kick_low_after_ps = $&t_low_ps"
  echo "kick_vth_v = $&vth_low"
  echo "kick_overdrive_mv = $&overdrive"
end
if (t_q lt 1e98) & (t_q gt t_se) & (t_q lt 5.9e-9)
  let decide = (t_q - t_se)*1e12
  echo "kick_decision_ps = $&decide"
  if split_min lt 1e98
    let split_mv = 1000*split_min
    echo "kick_split_min_mv = $&split_mv"
  end
end
.endc
.end
