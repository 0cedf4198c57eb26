Ninrow model characterisation: replica delay at tap codes 0 and 7
* ==========================================================================
* char_taps.sp  Replica delay at the first and last tap codes
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_wires.sp

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vvddh vddh_src 0 {vdd}
rvddh vddh_src vddh 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
vhalf half 0 {vdd/2}

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------
* One access every 20 ns, with the control's pre, en and wle. The first is a
* warm-up at code 0, the second runs at code 0 and the third at code 7.
.param tr=150p
vpre pre_src 0 pulse({vdd} 0 10n {tr} {tr} 9.7n 20n)
ven  en_src  0 pulse(0 {vdd} 10.5n {tr} {tr} 8.8n 20n)
vwle wle_src 0 pulse(0 {vdd} 11.5n {tr} {tr} 2.35n 20n)
vtap tap_src 0 pwl(0 0 40.5n 0 {40.5n+tr} {vdd})
rpre pre_src pre 500
ren  en_src  en  500
rwle wle_src wle 500
rtap tap_src tap 500

xrep en wle pre tap tap tap vddh vok rdone wloff vddh vddl 0 ninrow_replica
.options method=gear
.save v(wle) v(rdone) v(half)

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 60n 0 20p
let half = v(half)[0]
let tw0 = -1
let td0 = -1
let tw7 = -1
let td7 = -1
meas tran tw0 when v(wle)=$&half rise=1 td=29.5n
meas tran td0 when v(rdone)=$&half rise=1 td=29.5n
meas tran tw7 when v(wle)=$&half rise=1 td=49.5n
meas tran td7 when v(rdone)=$&half rise=1 td=49.5n
if tw0 gt 0 and td0 gt tw0 and td0 lt 40n and tw7 gt 40n and td7 gt tw7 and td7 lt 60n
  let d0 = (td0 - tw0)*1e9
  let d7 = (td7 - tw7)*1e9
  let step = (d7 - d0)/7
  echo t_replica0_ns = $&d0
  echo t_replica7_ns = $&d7
  echo t_tap_step_ns = $&step
else
  echo replica sequence incomplete
end
.endc
.end
