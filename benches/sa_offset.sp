Ninrow sense amplifier input offset at the precharge level
* ==========================================================================
* sa_offset.sp  Sense amplifier input offset by bisection
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_bitcell.sp
.param vdd=1.8 vddl=0.7 cbl_wire=12.1f q_held=0 pre_on=1n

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
* The first run takes the precharge level from this column. The trials then
* move its precharge pulse out of the window, so that it stays quiet.
vpre    pre_src  0    pwl(0 0 {pre_on} 0 {pre_on+0.15n} {vdd} {pre_on+10n} {vdd} {pre_on+10.15n} 0)
rpre    pre_src  pre  500
xcolpre bl_pre blb_pre pre low low low dout_pre vddh vss ninrow_column
cdpre   dout_pre vss 15f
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
* The inputs sit at the precharge level plus and minus half the trial
* differential, each through 500 ohm into the wire load.
vbl     bl_src   0    dc 0.9
rbl     bl_src   bl   500
vblb    blb_src  0    dc 0.9
rblb    blb_src  blb  500
cwbl    bl       vss  {cbl_wire}
cwblb   blb      vss  {cbl_wire}

vse     se_src   0    pwl(0 0 0.3n 0 0.45n {vdd})
rse     se_src   se   500
xcol    bl blb low low se low dout vddh vss ninrow_column
cdout   dout     vss  15f
.ic v(xcol.q)={q_held*vdd}

.save v(vddh) v(pre) v(bl_pre) v(se) v(xcol.q)

* Gear integration, because the trapezoidal rule rings on the 500 ohm inputs
* at long time steps.
.option method=gear

.control
* Every figure starts at 1e99 and is printed only once a measurement has
* replaced it, because a failed meas keeps its old value. Loop state is kept
* in shell variables, since each tran opens a new plot.

* precharge level
tran 5p 12n 0 20p
let vdd_h = 1e99
let t_off = 1e99
let level = 1e99
meas tran vdd_h find v(vddh) at=0.2n
let half = vdd_h/2
meas tran t_off when v(pre)=$&half fall=1
meas tran level find v(bl_pre) at=$&t_off
if level gt 1e98
  echo "precharge level not measured"
  quit 1
end
set input_level = $&level
set vdd_half = $&half

* trip point after each held output
* The trip point is found once after a held 0 and once after a held 1. The
* offset is their mean and the hysteresis half their difference. The search
* spans +-128 mV in 11 halvings and reports the middle of the last 0.125 mV
* interval. Both bounds must decide their own way, else the held state gives
* no figure. Sense enable rises at 0.3 ns and q is read
* 1.2 ns later, which is many regeneration time constants at every corner.
set found = 0
foreach held 0 1
  alterparam q_held = $held
  alterparam pre_on = 1u
  reset
  set low_mv = -128
  set high_mv = 128
  set bounds_ok = 1
  foreach bound_mv -128 128
    let upper = $input_level + 0.0005*$bound_mv
    let lower = $input_level - 0.0005*$bound_mv
    alter vbl dc = $&upper
    alter vblb dc = $&lower
    tran 5p 1.6n 0 20p
    let q_end = 1e99
    meas tran q_end find v(xcol.q) at=1.5n
    if (q_end gt 1e98) | ((q_end gt $vdd_half) ne ($bound_mv gt 0))
      set bounds_ok = 0
    end
  end

  * bisection, where a 1 means bl won and moves the upper bound down
  set decided = 0
  repeat 11
    let middle_mv = ($low_mv + $high_mv)/2
    set middle_mv = $&middle_mv
    let upper = $input_level + 0.0005*middle_mv
    let lower = $input_level - 0.0005*middle_mv
    alter vbl dc = $&upper
    alter vblb dc = $&lower
    tran 5p 1.6n 0 20p
    let q_end = 1e99
    meas tran q_end find v(xcol.q) at=1.5n
    if q_end lt 1e98
      if q_end gt $vdd_half
        set high_mv = $middle_mv
      else
        set low_mv = $middle_mv
      end
      let decided = $decided + 1
      set decided = $&decided
    end
  end

  if ($bounds_ok eq 1) & ($decided eq 11)
    let trip = ($low_mv + $high_mv)/2
    if $held eq 0
      set trip_held_0 = $&trip
    else
      set trip_held_1 = $&trip
    end
    let found = $found + 1
    set found = $&found
  end
end

echo "input_level_v = $input_level"
if $found eq 2
  let offset = ($trip_held_0 + $trip_held_1)/2
  let hysteresis = abs($trip_held_0 - $trip_held_1)/2
  echo "trip_after_0_mv = $trip_held_0"
  echo "trip_after_1_mv = $trip_held_1"
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
end
.endc
.end
