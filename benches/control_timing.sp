Control, row decoder and replica timing for one write and one read
* ==========================================================================
* control_timing.sp  Access sequence of control, decoder and replica
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_ctrl.sp
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_wires.sp
.param tapcode=4
* wiring of the extracted array, and the data of the odd columns
.param cbl=12.1f cpair=2.39f cnext=3.05f cwl=14.8f cvcell=25.0f dodd=1 qodd=0
.include timing_rig.inc


* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 72n 0 25p
let half = v(level)[0]
let high = v(high)[0]

* stage delays, write at 10 ns and read at 30 ns
let k = 0
while k lt 2
  if k eq 0
    set name = write
  else
    set name = read
  end
  let tstart = 9.5n + k*20n
  let tend = tstart + 10n
  let tclk = -1
  let ten = -1
  let tvsel = -1
  let tv90 = -1
  let twl = -1
  let twlf = -1
  let toff = -1
  let tdone = -1
  meas tran tclk  when v(clk)=$&half rise=1 td=$&tstart
  meas tran ten   when v(en)=$&half rise=1 td=$&tstart
  meas tran tvsel when v(vsel_n5)=$&half fall=1 td=$&tstart
  meas tran tv90  when v(vcell5)=$&high rise=1 td=$&tstart
  meas tran twl   when v(wl5)=$&half rise=1 td=$&tstart
  meas tran twlf  when v(wl5)=$&half fall=1 td=$&tstart
  meas tran toff  when v(vsel_n5)=$&half rise=1 td=$&tstart
  meas tran tdone when v(rdone)=$&half rise=1 td=$&tstart
  let seq = tclk gt 0 and ten gt tclk and tvsel gt ten and twl gt tvsel
  let seq = seq and tv90 gt tvsel and twlf gt twl and toff gt 0 and twlf lt tend
  if seq
    let d1 = (ten - tclk)*1e12
    let d2 = (tvsel - ten)*1e12
    let d3 = (twl - tvsel)*1e12
    let d4 = (tv90 - tvsel)*1e12
    let d5 = (twl - tclk)*1e12
    let d6 = (twlf - twl)*1e12
    let vcw = -1
    meas tran vcw find v(vcell5) at=$&twl
    let vmv = vcw*1000
    let ready = vcw ge high
    let order = twlf lt toff
    let vmin = -1
    meas tran vmin min v(vcell5) from=$&twl to=$&twlf
    let vmin = vmin*1000
    echo clk_to_en_ps_$name = $&d1
    echo en_to_vsel_ps_$name = $&d2
    echo vsel_to_wl_ps_$name = $&d3
    echo vsel_to_vcell90_ps_$name = $&d4
    echo clk_to_wl_ps_$name = $&d5
    echo wl_width_ps_$name = $&d6
    echo vcell_at_wl_mv_$name = $&vmv
    echo vcell_ready_at_wl_$name = $&ready
    echo wl_falls_first_$name = $&order
    echo vcell_min_open_mv_$name = $&vmin
    if tdone gt twl and tdone lt tend
      let d7 = (tdone - twl)*1e12
      echo wl_to_rdone_ps_$name = $&d7
    end
  else
    echo sequence incomplete in the $name access
  end
  let k = k + 1
end

* read: sense enable after the word line, and data out
let twl = -1
let tse = -1
meas tran twl when v(wl5)=$&half rise=1 td=29.5n
meas tran tse when v(se)=$&half rise=1 td=29.5n
if twl gt 0 and tse gt twl and tse lt 39.5n
  let d8 = (tse - twl)*1e12
  let after = tse gt twl
  echo wl_to_se_ps_read = $&d8
  echo se_after_wl_read = $&after
end
let tse = -1
meas tran tse when v(se)=$&half rise=1 td=9.5n
if tse gt 0
  let quiet = tse gt 29.5n
  echo no_se_in_write = $&quiet
end
let vdo = -1
meas tran vdo find v(dout0) at=39.5n
if vdo gt -1
  let one = vdo gt half
  echo dout0_read = $&one
end

* write: the cell flips before the word line closes
let tflip = -1
let twlf = -1
meas tran tflip when v(xcell5_0.q)=$&half rise=1 td=9.5n
meas tran twlf  when v(wl5)=$&half fall=1 td=9.5n
let twl = -1
meas tran twl when v(wl5)=$&half rise=1 td=9.5n
if twl gt 0 and tflip gt twl and twlf gt tflip and tflip lt 20n
  let wf = (tflip - twl)*1e12
  let wm = (twlf - tflip)*1e12
  echo wl_to_flip_ps_write = $&wf
  echo flip_to_wl_close_ps_write = $&wm
end

* energy of control, decoder and replica, rise to rise
let pc = v(vddc)*i(vvddc)*(-1)
let ew = -1
let er = -1
meas tran ew integ pc from=10n to=30n
meas tran er integ pc from=30n to=50n
if ew gt 0 and er gt 0
  let ewp = ew*1e12
  let erp = er*1e12
  echo energy_pj_write = $&ewp
  echo energy_pj_read = $&erp
end

.endc
.end
