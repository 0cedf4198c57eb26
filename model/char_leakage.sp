Ninrow model characterisation: idle leakage of each block in both states
* ==========================================================================
* char_leakage.sp  Idle supply currents of the macro's blocks
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_ctrl.sp
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_wires.sp
.include ../spice/ninrow_column.sp
* rrdv=1: idle rows at VDDL; rrdv=0: every row held at VDDH
.param rrdv=1
.param vcellv={rrdv*vddl + (1-rrdv)*vdd}

* --------------------------------------------------------------------------
* Supplies, one source for each part
* --------------------------------------------------------------------------
* Ideal sources, so that each current is read at its own pin.
vcells  vcells 0 {vcellv}
vcolumn vcol   0 {vdd}
vswh    vswh   0 {vdd}
vswl    vswl   0 {vddl}
vper    vper   0 {vdd}
vrepl   vrepl  0 {vddl}
vrrdv   rrdv   0 {rrdv*vdd}
vsel    vsel_n 0 {rrdv*vdd}

* --------------------------------------------------------------------------
* One column of the array and its periphery
* --------------------------------------------------------------------------
* Checkerboard, with the word lines low, the precharge off and the bit lines
* floating, so their level is the one at which the leakage into them balances.
* The cells and the output latch are held by .ic through the operating point,
* because .nodeset let the latch settle at its metastable point at ss cold.
xc0  bl blb 0 vcells 0 ninrow_bitcell
xc1  bl blb 0 vcells 0 ninrow_bitcell
xc2  bl blb 0 vcells 0 ninrow_bitcell
xc3  bl blb 0 vcells 0 ninrow_bitcell
xc4  bl blb 0 vcells 0 ninrow_bitcell
xc5  bl blb 0 vcells 0 ninrow_bitcell
xc6  bl blb 0 vcells 0 ninrow_bitcell
xc7  bl blb 0 vcells 0 ninrow_bitcell
xc8  bl blb 0 vcells 0 ninrow_bitcell
xc9  bl blb 0 vcells 0 ninrow_bitcell
xc10 bl blb 0 vcells 0 ninrow_bitcell
xc11 bl blb 0 vcells 0 ninrow_bitcell
xc12 bl blb 0 vcells 0 ninrow_bitcell
xc13 bl blb 0 vcells 0 ninrow_bitcell
xc14 bl blb 0 vcells 0 ninrow_bitcell
xc15 bl blb 0 vcells 0 ninrow_bitcell
xcol bl blb 0 0 0 0 dout vcol 0 ninrow_column
cdout dout 0 15f
.ic v(xc0.q)={vcellv}  v(xc0.qb)=0  v(xc1.q)=0  v(xc1.qb)={vcellv}
.ic v(xc2.q)={vcellv}  v(xc2.qb)=0  v(xc3.q)=0  v(xc3.qb)={vcellv}
.ic v(xc4.q)={vcellv}  v(xc4.qb)=0  v(xc5.q)=0  v(xc5.qb)={vcellv}
.ic v(xc6.q)={vcellv}  v(xc6.qb)=0  v(xc7.q)=0  v(xc7.qb)={vcellv}
.ic v(xc8.q)={vcellv}  v(xc8.qb)=0  v(xc9.q)=0  v(xc9.qb)={vcellv}
.ic v(xc10.q)={vcellv} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vcellv}
.ic v(xc12.q)={vcellv} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vcellv}
.ic v(xc14.q)={vcellv} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vcellv}
.ic v(xcol.q)=0 v(xcol.xsa.qb)={vdd}

* --------------------------------------------------------------------------
* One row supply switch
* --------------------------------------------------------------------------
* Its vcell reaches no cell, so the pins carry the off device's leakage alone.
xsw vsel_n vsw vswh vswl 0 ninrow_vcell_switch

* --------------------------------------------------------------------------
* Control, row decoder and replica, idle
* --------------------------------------------------------------------------
xctrl 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rrdv vok rdone wloff a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 en wle pre wen se rrdv_l clk_n clk_b dclk_n dclk_b vper 0 ninrow_ctrl
xdec a0 a1 a2 a3 en wle rrdv_l
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7
+ vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vper 0 ninrow_rowdec
xrep en wle pre t0 t1 t2 rrdv_l vok rdone wloff vper vrepl 0 ninrow_replica

* ngspice puts gmin across every junction, and its default of 1e-12 S carries
* more current than the leakage into the floating nodes at 25 C and below.
.options method=gear gmin=1e-15
.save i(vcells) i(vcolumn) i(vswh) i(vswl) i(vper) i(vrepl)
.save v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xcol.q) v(xcol.xsa.qb) v(vcells) v(vcol)

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* Each current is taken from a transient that starts at the operating point,
* and must agree within 2% or 5 pA between two successive 10 ns windows.
.control
set num_threads=1
let state = 0
while state lt 2
  if state eq 0
    set name = rrdv
    alterparam rrdv=1
  else
    set name = vddh
    alterparam rrdv=0
  end
  reset
  tran 0.5n 40n
  let parts = vector(6)
  let k = 0
  let settled = 1
  while k lt 6
    if k eq 0
      let wave = -i(vcells)
    end
    if k eq 1
      let wave = -i(vcolumn)
    end
    if k eq 2
      let wave = -i(vswh)
    end
    if k eq 3
      let wave = -i(vswl)
    end
    if k eq 4
      let wave = -i(vper)
    end
    if k eq 5
      let wave = -i(vrepl)
    end
    let first = 0
    let second = 0
    meas tran first  avg wave from=20n to=30n
    meas tran second avg wave from=30n to=40n
    if abs(second - first) gt 0.02*abs(second) + 5e-12
      let settled = 0
    end
    let parts[k] = second*1e6
    let k = k + 1
  end

* Parameters do not reach the control block, so the supplies are read from
* their nodes.
  let last = length(time) - 1
  let cell0 = abs(v(xc0.q)[last] - v(xc0.qb)[last])
  let cell1 = abs(v(xc1.q)[last] - v(xc1.qb)[last])
  let latch = abs(v(xcol.q)[last] - v(xcol.xsa.qb)[last])
  let cells = v(vcells)[last]
  let column = v(vcol)[last]
  if cell0 lt 0.5*cells or cell1 lt 0.5*cells or latch lt 0.8*column
    echo a cell or the output latch is unresolved in state $name
    let settled = 0
  end
  if settled
    let a = parts[0]
    let b = parts[1]
    let c = parts[2]
    let d = parts[3]
    let e = parts[4]
    let f = parts[5]
    echo i_cells_ua_$name = $&a
    echo i_column_ua_$name = $&b
    echo i_switch_vddh_ua_$name = $&c
    echo i_switch_vddl_ua_$name = $&d
    echo i_periphery_ua_$name = $&e
    echo i_replica_vddl_ua_$name = $&f
  else
    echo leakage not settled in state $name
  end
  let state = state + 1
end
.endc
.end
