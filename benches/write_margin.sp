Ninrow write pulse against the slowest cell flip
* ==========================================================================
* write_margin.sp  Cell flip to word-line close in a write
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_ctrl.sp
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_wires.sp
.param tapcode=0
* wiring of the extracted array, and the data of the odd columns
.param cbl=12.1f cpair=2.39f cnext=3.05f cwl=14.8f cvcell=25.0f dodd=1 qodd=0
.include timing_rig.inc

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* The whole row flips, which draws vcell5 down and gives the slowest flip.
.control
set num_threads=1
tran 5p 20n 0 25p
let half = v(level)[0]
let twl = -1
let tflip = -1
let twlf = -1
meas tran twl   when v(wl5)=$&half rise=1 td=9.5n
meas tran tflip when v(xcell5_0.q)=$&half rise=1 td=9.5n
meas tran twlf  when v(wl5)=$&half fall=1 td=9.5n
if twl gt 0 and tflip gt twl and twlf gt tflip and twlf lt 20n
  let flip = (tflip - twl)*1e12
  let margin = (twlf - tflip)*1e12
  echo wl_to_flip_ps = $&flip
  echo flip_to_wl_close_ps = $&margin
else
  echo the cell did not flip inside the word-line pulse
end
.endc
.end
