Ninrow model characterisation: access stages at tap code 0
* ==========================================================================
* char_timing.sp  Stage delays, split and flip time of one row
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_ctrl.sp
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_wires.sp
.param tapcode=0
* The wiring loads are replaced by those of the extracted array before a run.
.param cbl=12.1f cpair=2.39f cnext=3.05f cwl=14.8f cvcell=25.0f
.param dodd=0 qodd={vddl}
.include ../benches/timing_rig.inc

* Even columns read 1 and odd ones 0, as in the checkerboard, so each high
* bit line sees its pair fall and its other neighbour hold. The output
* latches start opposite to the word read, so dout0 rises and dout1 falls.
.ic v(xcol0.q)=0 v(xcol0.xsa.qb)={vdd}
.ic v(xcol1.q)={vdd} v(xcol1.xsa.qb)=0
.save v(bl0) v(blb0) v(dout1) v(xcell5_1.q)
.options method=gear klu

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 37n 0 50p
let half = v(level)[0]

* write at 10 ns, every cell of row 5 flips
let twl = -1
let tq0 = -1
let tq1 = -1
let twlf = -1
meas tran twl  when v(wl5)=$&half rise=1 td=9.5n
meas tran tq0  when v(xcell5_0.q)=$&half rise=1 td=9.5n
meas tran tq1  when v(xcell5_1.q)=$&half fall=1 td=9.5n
meas tran twlf when v(wl5)=$&half fall=1 td=9.5n
if twl gt 0 and tq0 gt twl and tq1 gt twl and twlf gt twl and twlf lt 20n
  let flip = (max(tq0, tq1) - twl)*1e9
  let pulse = (twlf - twl)*1e9
  echo t_flip_ns = $&flip
  echo t_write_pulse0_ns = $&pulse
end

* read at 30 ns
let tclk = -1
let ten = -1
let tvsel = -1
let twl = -1
let twlf = -1
let tse = -1
let tup = -1
let tdown = -1
meas tran tclk  when v(clk)=$&half rise=1 td=29.5n
meas tran ten   when v(en)=$&half rise=1 td=29.5n
meas tran tvsel when v(vsel_n5)=$&half fall=1 td=29.5n
meas tran twl   when v(wl5)=$&half rise=1 td=29.5n
meas tran twlf  when v(wl5)=$&half fall=1 td=29.5n
meas tran tse   when v(se)=$&half rise=1 td=29.5n
meas tran tup   when v(dout0)=$&half rise=1 td=29.5n
meas tran tdown when v(dout1)=$&half fall=1 td=29.5n
let seq = tclk gt 0 and ten gt tclk and tvsel gt ten and twl gt tvsel and twlf gt twl
let seq = seq and tse gt twlf and tup gt tse and tdown gt tse
if seq
  let d1 = (ten - tclk)*1e9
  let d2 = (tvsel - ten)*1e9
  let d3 = (twl - tvsel)*1e9
  let d4 = (twlf - twl)*1e9
  let d5 = (tse - twlf)*1e9
  let d6 = (max(tup, tdown) - tse)*1e9
  echo t_clk_en_ns = $&d1
  echo t_en_vsel_ns = $&d2
  echo t_vsel_wl_ns = $&d3
  echo t_wl_open0_ns = $&d4
  echo t_wlf_se_ns = $&d5
  echo t_se_dout_ns = $&d6

* bit lines at sense enable and the slew of the low line as the word line closes
  let vhigh = -1
  let vlow = -1
  let vearly = -1
  let tearly = twlf - 50p
  meas tran vhigh  find v(bl0)  at=$&tse
  meas tran vlow   find v(blb0) at=$&tse
  meas tran vearly find v(blb0) at=$&tearly
  let vclose = -1
  meas tran vclose find v(blb0) at=$&twlf
  if vhigh gt 0 and vlow gt -1 and vearly gt -1 and vclose gt -1
    let split = (vhigh - vlow)*1e3
    let high = vhigh*1e3
    let slew = (vearly - vclose)/50e-3
    echo split0_mv = $&split
    echo bl_high_mv = $&high
    echo bl_slew_mv_per_ns = $&slew
  end

* precharge imbalance left by the write, at the read's clock edge
  let vb = -1
  let vbb = -1
  meas tran vb  find v(bl0)  at=$&tclk
  meas tran vbb find v(blb0) at=$&tclk
  if vb gt 0 and vbb gt 0
    let imbalance = abs(vb - vbb)*1e3
    echo imbalance_mv = $&imbalance
  end
else
  echo read sequence incomplete
end
.endc
.end
