* precharge level and sense amplifier overdrive
* ==========================================================================
* precharge_level.sp  Precharge level and input overdrive
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_bitcell.sp
.param vdd=1.8 vddl=0.7

* --------------------------------------------------------------------------
* Supplies and controls
* --------------------------------------------------------------------------
vvddh  vddh_src 0    {vdd}
rvddh  vddh_src vddh 1
vvddl  vddl_src 0    {vddl}
rvddl  vddl_src vddl_cell 10
vvss   vss      0    0

* The precharge phase is exactly 10 ns between half-swing points.
vpre   pre_src  0    pwl(0 0 1n 0 1.15n {vdd} 11n {vdd} 11.15n 0)
rpre   pre_src  pre  500
vse    se_src   0    pwl(0 0 12n 0 12.15n {vdd})
rse    se_src   se   500
vlow   low_src  0    0
rlow   low_src  low  500

* --------------------------------------------------------------------------
* Column starting from 0 V
* --------------------------------------------------------------------------
xcolzero bl_zero blb_zero pre low se low dout_zero vddh vss ninrow_column
cdzero   dout_zero vss 15f
* estimated wire load, 16 cells at 0.20 fF
cwzero0  bl_zero   vss 3.2f
cwzero1  blb_zero  vss 3.2f
xczero00 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero01 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero02 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero03 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero04 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero05 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero06 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero07 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero08 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero09 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero10 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero11 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero12 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero13 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero14 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell
xczero15 bl_zero blb_zero vss vddl_cell vss ninrow_bitcell

* --------------------------------------------------------------------------
* Column starting from a full line
* --------------------------------------------------------------------------
* A line above the precharge level is not pulled down by the NMOS load, so
* this column shows the highest level a read can start from.
xcolfull bl_full blb_full pre low se low dout_full vddh vss ninrow_column
cdfull   dout_full vss 15f
* estimated wire load, 16 cells at 0.20 fF
cwfull0  bl_full   vss 3.2f
cwfull1  blb_full  vss 3.2f
xcfull00 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull01 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull02 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull03 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull04 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull05 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull06 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull07 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull08 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull09 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull10 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull11 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull12 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull13 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull14 bl_full blb_full vss vddl_cell vss ninrow_bitcell
xcfull15 bl_full blb_full vss vddl_cell vss ninrow_bitcell

* --------------------------------------------------------------------------
* Initial state
* --------------------------------------------------------------------------
.ic v(bl_zero)=0 v(blb_zero)=0 v(bl_full)={vdd} v(blb_full)={vdd}
.ic v(xcolzero.q)=0 v(xcolfull.q)=0

* Every cell holds 0 on the bl side, so its pass-gate leakage pulls bl down.
.ic v(xczero00.q)=0 v(xczero00.qb)=0.7
.ic v(xczero01.q)=0 v(xczero01.qb)=0.7
.ic v(xczero02.q)=0 v(xczero02.qb)=0.7
.ic v(xczero03.q)=0 v(xczero03.qb)=0.7
.ic v(xczero04.q)=0 v(xczero04.qb)=0.7
.ic v(xczero05.q)=0 v(xczero05.qb)=0.7
.ic v(xczero06.q)=0 v(xczero06.qb)=0.7
.ic v(xczero07.q)=0 v(xczero07.qb)=0.7
.ic v(xczero08.q)=0 v(xczero08.qb)=0.7
.ic v(xczero09.q)=0 v(xczero09.qb)=0.7
.ic v(xczero10.q)=0 v(xczero10.qb)=0.7
.ic v(xczero11.q)=0 v(xczero11.qb)=0.7
.ic v(xczero12.q)=0 v(xczero12.qb)=0.7
.ic v(xczero13.q)=0 v(xczero13.qb)=0.7
.ic v(xczero14.q)=0 v(xczero14.qb)=0.7
.ic v(xczero15.q)=0 v(xczero15.qb)=0.7
.ic v(xcfull00.q)=0 v(xcfull00.qb)=0.7
.ic v(xcfull01.q)=0 v(xcfull01.qb)=0.7
.ic v(xcfull02.q)=0 v(xcfull02.qb)=0.7
.ic v(xcfull03.q)=0 v(xcfull03.qb)=0.7
.ic v(xcfull04.q)=0 v(xcfull04.qb)=0.7
.ic v(xcfull05.q)=0 v(xcfull05.qb)=0.7
.ic v(xcfull06.q)=0 v(xcfull06.qb)=0.7
.ic v(xcfull07.q)=0 v(xcfull07.qb)=0.7
.ic v(xcfull08.q)=0 v(xcfull08.qb)=0.7
.ic v(xcfull09.q)=0 v(xcfull09.qb)=0.7
.ic v(xcfull10.q)=0 v(xcfull10.qb)=0.7
.ic v(xcfull11.q)=0 v(xcfull11.qb)=0.7
.ic v(xcfull12.q)=0 v(xcfull12.qb)=0.7
.ic v(xcfull13.q)=0 v(xcfull13.qb)=0.7
.ic v(xcfull14.q)=0 v(xcfull14.qb)=0.7
.ic v(xcfull15.q)=0 v(xcfull15.qb)=0.7

.save v(vddh) v(pre) v(se) v(bl_zero) v(blb_zero) v(bl_full) v(blb_full) v(xcolzero.xsa.tail)
.save @m.xcolzero.xsa.xin0.msky130_fd_pr__nfet_01v8_lvt[vth]

* Gear integration, because the trapezoidal rule rings on the 500 ohm inputs
* at long time steps and shows as false supply current.
.option method=gear

.control
tran 5p 13n 0 20p

* Every figure starts at 1e99 and is printed only once a measurement has
* replaced it, because a failed meas keeps its old value.

* half swing
let vdd_h = 1e99
meas tran vdd_h find v(vddh) at=0.5n
let half = vdd_h/2

* level when the precharge turns off
let t_off = 1e99
let level_zero = 1e99
let level_full = 1e99
meas tran t_off when v(pre)=$&half fall=1
meas tran level_zero find v(bl_zero) at=$&t_off
meas tran level_full find v(bl_full) at=$&t_off

* input threshold once the tail has fallen
let t_eval = 1e99
let vth_in = 1e99
meas tran t_eval when v(xcolzero.xsa.tail)=0.05 fall=1
meas tran vth_in find @m.xcolzero.xsa.xin0.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&t_eval

if level_zero < 1e98
  echo "precharge.level_from_zero_v = $&level_zero"
end
if level_full < 1e98
  echo "precharge.level_from_full_v = $&level_full"
end
if (level_zero < 1e98) & (vth_in < 1e98)
  let overdrive = 1000*(level_zero - vth_in)
  let overdrive_split = overdrive - 100
  echo "precharge.sa_vth_v = $&vth_in"
  echo "precharge.sa_overdrive_mv = $&overdrive"
  echo "precharge.sa_overdrive_split_mv = $&overdrive_split"
end
.endc
.end
