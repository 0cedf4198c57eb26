Replica precharge level, detector trip and idle hold
* ==========================================================================
* replica_trip.sp  Detector margin and rdone in a long idle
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
vlevel level 0 {vdd/2}

* --------------------------------------------------------------------------
* Precharge, then idle
* --------------------------------------------------------------------------
* ce high for the 10 ns low phase restores rbl, then pre and en stay low for
* 1 us while rbl floats down.
.param ti=150p
vpre pre_src 0 pwl(0 0 0.5n 0 {0.5n+ti} {vdd} 10n {vdd} {10n+ti} 0)
rpre pre_src pre 500
ven  en  0 0
vwle wle 0 0
vtap tap 0 {vdd}
rtap tap t2 500
xrep en wle pre 0 0 t2 vddh vok rdone wloff vddh vddl 0 ninrow_replica

* --------------------------------------------------------------------------
* Detector copy with rbl forced
* --------------------------------------------------------------------------
* A second instance, enabled, has its bit line pulled down by a slow ramp
* (40 mV/ns), which gives the trip point of the same detector without a DC
* sweep.
xtrip vddh 0 0 0 0 0 vddh tok tdone twloff vddh vddl 0 ninrow_replica
vforce xtrip.rbl 0 pwl(0 {vdd} 10n {vdd} {10n+vdd/0.04*1n} 0)

.save v(xrep.rbl) v(rdone) v(level) v(xtrip.det) v(xtrip.rbl)

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 1.01u 0 1n
let half = v(level)[0]
let trip = -1
let ttrip = -1
meas tran ttrip when v(xtrip.det)=$&half rise=1
if ttrip gt 0
  meas tran trip find v(xtrip.rbl) at=$&ttrip
end
let level = -1
let dmax = -1
let rend = -1
meas tran level find v(xrep.rbl) at=9.9n
meas tran dmax max v(rdone) from=10n to=1.01u
meas tran rend find v(xrep.rbl) at=1u
if trip gt 0 and level gt 0
  let margin = (level - trip)*1000
  let lmv = level*1000
  let tmv = trip*1000
  echo precharge_mv = $&lmv
  echo trip_mv = $&tmv
  echo trip_margin_mv = $&margin
end
if dmax gt -1 and rend gt -1
  let dmv = dmax*1000
  let emv = rend*1000
  echo idle_rdone_max_mv = $&dmv
  echo idle_rbl_end_mv = $&emv
  let held = dmax lt 0.1*half
  echo idle_rdone_low = $&held
end
.endc
.end
