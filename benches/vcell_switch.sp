Ninrow row cell-supply switch timing and leakage
* ==========================================================================
* vcell_switch.sp  One row's vcell rise, return and switch leakage
* ==========================================================================
.param vdd=1.8 vddl=0.7
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_vcell_switch.sp
.include ../spice/ninrow_bitcell.sp

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vsrc_h    vddh_src  0  {vdd}
rsrc_h    vddh_src  vddh  1
vsrc_l    vddl_src  0  {vddl}
rsrc_l    vddl_src  vddl  10
vsrc_drv  vdrv      0  {vdd}

* --------------------------------------------------------------------------
* Row driver stand-in
* --------------------------------------------------------------------------
* The last stage of the row driver is an inverter on its own supply, so that
* the VDDH pin carries the header alone.
vsel      sel_src  0  pwl(0 0  20n 0  20.15n {vdd}  30n {vdd}  30.15n 0)
rsel      sel_src  sel  500
xdrv_p    vsel_n sel vdrv vdrv  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n    vsel_n sel 0    0     sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Row under test
* --------------------------------------------------------------------------
* Sixteen cells in a checkerboard with idle bit lines and the word line low.
xswitch   vsel_n vcell vddh vddl 0  ninrow_vcell_switch
cwire     vcell  0  4.8f
vwl       wl     0  0
vbl       bl     0  0
xcell0    bl bl wl vcell 0  ninrow_bitcell
xcell1    bl bl wl vcell 0  ninrow_bitcell
xcell2    bl bl wl vcell 0  ninrow_bitcell
xcell3    bl bl wl vcell 0  ninrow_bitcell
xcell4    bl bl wl vcell 0  ninrow_bitcell
xcell5    bl bl wl vcell 0  ninrow_bitcell
xcell6    bl bl wl vcell 0  ninrow_bitcell
xcell7    bl bl wl vcell 0  ninrow_bitcell
xcell8    bl bl wl vcell 0  ninrow_bitcell
xcell9    bl bl wl vcell 0  ninrow_bitcell
xcell10   bl bl wl vcell 0  ninrow_bitcell
xcell11   bl bl wl vcell 0  ninrow_bitcell
xcell12   bl bl wl vcell 0  ninrow_bitcell
xcell13   bl bl wl vcell 0  ninrow_bitcell
xcell14   bl bl wl vcell 0  ninrow_bitcell
xcell15   bl bl wl vcell 0  ninrow_bitcell
.ic v(xcell0.q)={vddl}  v(xcell1.qb)={vddl}  v(xcell2.q)={vddl}  v(xcell3.qb)={vddl}
.ic v(xcell4.q)={vddl}  v(xcell5.qb)={vddl}  v(xcell6.q)={vddl}  v(xcell7.qb)={vddl}
.ic v(xcell8.q)={vddl}  v(xcell9.qb)={vddl}  v(xcell10.q)={vddl} v(xcell11.qb)={vddl}
.ic v(xcell12.q)={vddl} v(xcell13.qb)={vddl} v(xcell14.q)={vddl} v(xcell15.qb)={vddl}

.control
save v(vcell) v(vsel_n) i(vsrc_h) i(vsrc_l)
* A 20 ps maximum step aborted at the stop time in ngspice 45, so 25 ps is used.
tran 5p 120n 0 25p

let vhigh = @vsrc_h[dc]
let vlow  = @vsrc_l[dc]
let vmid  = vhigh / 2
let vrise = 0.9 * vhigh
let vback = vlow + 0.02

* idle header and footer leakage
let header_off = -1
let footer_off = -1
meas tran header_off avg i(vsrc_h) from=15n to=19n
meas tran footer_off avg i(vsrc_l) from=26n to=29n
if header_off > -1
  let header_off_na = -1e9 * header_off
  echo "header_off_na = $&header_off_na"
end
if footer_off > -1
  let footer_off_na = 1e9 * footer_off
  echo "footer_off_na = $&footer_off_na"
end

* vcell rise after vsel_n falls
let t_sel_fall = -1
let t_vcell_up = -1
meas tran t_sel_fall when v(vsel_n)=$&vmid fall=1
meas tran t_vcell_up when v(vcell)=$&vrise rise=1
if t_sel_fall > 0 and t_vcell_up > t_sel_fall
  let t_rise_ns = 1e9 * (t_vcell_up - t_sel_fall)
  echo "t_rise_ns = $&t_rise_ns"
end

* vcell return after vsel_n rises
let t_sel_rise = -1
let t_vcell_back = -1
meas tran t_sel_rise when v(vsel_n)=$&vmid rise=1
meas tran t_vcell_back when v(vcell)=$&vback fall=1
if t_sel_rise > 0 and t_vcell_back > t_sel_rise
  let t_return_ns = 1e9 * (t_vcell_back - t_sel_rise)
  echo "t_return_ns = $&t_return_ns"
end
.endc

.end
