Replica tap sweep against a main bit line
* ==========================================================================
* replica_taps.sp  Replica delay and main-line split per tap code
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_wires.sp
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_column.sp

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
* One access every 20 ns. The first access is a warm-up at code 0 and code k
* is applied in access k + 1. In each cycle pre is low from 10 ns, en is high
* from 10.5 ns to 19.45 ns and wle from 11.5 ns to 14 ns. The transient
* stopped on a time step too small at the fall of en in the code-6 access
* when en fell exactly at 19.5 ns, so en falls 50 ps earlier.
.param tr=150p
vpre pre_src 0 pulse({vdd} 0 10n {tr} {tr} 9.7n 20n)
ven  en_src  0 pulse(0 {vdd} 10.5n {tr} {tr} 8.8n 20n)
vwle wle_src 0 pulse(0 {vdd} 11.5n {tr} {tr} 2.35n 20n)
vt0  t0_src  0 pulse(0 {vdd} 40.5n {tr} {tr} 19.85n 40n)
vt1  t1_src  0 pulse(0 {vdd} 60.5n {tr} {tr} 39.85n 80n)
vt2  t2_src  0 pulse(0 {vdd} 100.5n {tr} {tr} 79.85n 160n)
rpre pre_src pre 500
ren  en_src  en  500
rwle wle_src wle 500
rt0  t0_src  t0  500
rt1  t1_src  t1  500
rt2  t2_src  t2  500

* --------------------------------------------------------------------------
* Replica and row driver
* --------------------------------------------------------------------------
xrep en wle pre t0 t1 t2 vddh vok rdone wloff vddh vddl 0 ninrow_replica
xdec 0 0 0 0 en wle vddh
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7
+ vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vddh 0 ninrow_rowdec

* --------------------------------------------------------------------------
* Main column
* --------------------------------------------------------------------------
* Row 0 is accessed with its vcell at VDDH and holds 0 on bl. The other 15
* cells of row 0 load wl0 only, on their own bit lines held at VDDH.
xmain0  bl blb wl0 vddh 0 ninrow_bitcell
xmain1  bl blb 0   vddl 0 ninrow_bitcell
xmain2  bl blb 0   vddl 0 ninrow_bitcell
xmain3  bl blb 0   vddl 0 ninrow_bitcell
xmain4  bl blb 0   vddl 0 ninrow_bitcell
xmain5  bl blb 0   vddl 0 ninrow_bitcell
xmain6  bl blb 0   vddl 0 ninrow_bitcell
xmain7  bl blb 0   vddl 0 ninrow_bitcell
xmain8  bl blb 0   vddl 0 ninrow_bitcell
xmain9  bl blb 0   vddl 0 ninrow_bitcell
xmain10 bl blb 0   vddl 0 ninrow_bitcell
xmain11 bl blb 0   vddl 0 ninrow_bitcell
xmain12 bl blb 0   vddl 0 ninrow_bitcell
xmain13 bl blb 0   vddl 0 ninrow_bitcell
xmain14 bl blb 0   vddl 0 ninrow_bitcell
xmain15 bl blb 0   vddl 0 ninrow_bitcell
xcol bl blb pre 0 0 0 dout vddh 0 ninrow_column
cbl  bl  0 3.2f
cblb blb 0 3.2f
cdout dout 0 15f

xrow1  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow2  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow3  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow4  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow5  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow6  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow7  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow8  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow9  vddh vddh wl0 vddh 0 ninrow_bitcell
xrow10 vddh vddh wl0 vddh 0 ninrow_bitcell
xrow11 vddh vddh wl0 vddh 0 ninrow_bitcell
xrow12 vddh vddh wl0 vddh 0 ninrow_bitcell
xrow13 vddh vddh wl0 vddh 0 ninrow_bitcell
xrow14 vddh vddh wl0 vddh 0 ninrow_bitcell
xrow15 vddh vddh wl0 vddh 0 ninrow_bitcell
cwl0 wl0 0 4.8f
.ic v(xmain0.q)=0 v(xmain0.qb)={vdd}
* The other cells hold 0 on blb, which leaks the reference line down.
.ic v(xmain1.q)={vddl} v(xmain1.qb)=0
.ic v(xmain2.q)={vddl} v(xmain2.qb)=0
.ic v(xmain3.q)={vddl} v(xmain3.qb)=0
.ic v(xmain4.q)={vddl} v(xmain4.qb)=0
.ic v(xmain5.q)={vddl} v(xmain5.qb)=0
.ic v(xmain6.q)={vddl} v(xmain6.qb)=0
.ic v(xmain7.q)={vddl} v(xmain7.qb)=0
.ic v(xmain8.q)={vddl} v(xmain8.qb)=0
.ic v(xmain9.q)={vddl} v(xmain9.qb)=0
.ic v(xmain10.q)={vddl} v(xmain10.qb)=0
.ic v(xmain11.q)={vddl} v(xmain11.qb)=0
.ic v(xmain12.q)={vddl} v(xmain12.qb)=0
.ic v(xmain13.q)={vddl} v(xmain13.qb)=0
.ic v(xmain14.q)={vddl} v(xmain14.qb)=0
.ic v(xmain15.q)={vddl} v(xmain15.qb)=0
.ic v(xrow1.q)={vdd} v(xrow1.qb)=0
.ic v(xrow2.q)={vdd} v(xrow2.qb)=0
.ic v(xrow3.q)={vdd} v(xrow3.qb)=0
.ic v(xrow4.q)={vdd} v(xrow4.qb)=0
.ic v(xrow5.q)={vdd} v(xrow5.qb)=0
.ic v(xrow6.q)={vdd} v(xrow6.qb)=0
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0
.ic v(xrow8.q)={vdd} v(xrow8.qb)=0
.ic v(xrow9.q)={vdd} v(xrow9.qb)=0
.ic v(xrow10.q)={vdd} v(xrow10.qb)=0
.ic v(xrow11.q)={vdd} v(xrow11.qb)=0
.ic v(xrow12.q)={vdd} v(xrow12.qb)=0
.ic v(xrow13.q)={vdd} v(xrow13.qb)=0
.ic v(xrow14.q)={vdd} v(xrow14.qb)=0
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0

.option method=gear
.tran 5p 185n 0 20p
.save v(wl0) v(rdone) v(bl) v(blb) v(half)

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.control
set num_threads=1
run
let half = v(half)[0]
let split = v(blb) - v(bl)
let k = 0
let worst = 1e9
let best = 0
let last = -1
let dlast = -1
let dworst = 1e9
let dbest = 0
while k lt 8
  let tstart = k*20n + 30n
  let twl = -1
  let tdone = -1
  let sp = -1
  meas tran twl when v(wl0)=$&half rise=1 td=$&tstart
  meas tran tdone when v(rdone)=$&half rise=1 td=$&tstart
  if twl gt tstart and tdone gt twl and tdone lt tstart + 9n
    meas tran sp find split at=$&tdone
    let dps = (tdone - twl)*1e12
    let smv = sp*1000
    echo "replica_delay_ps_c$&k = $&dps"
    echo "split_mv_c$&k = $&smv"
    if last gt -1
      let step = smv - last
      echo "step_mv_c$&k = $&step"
      if step lt worst
        let worst = step
      end
      if step gt best
        let best = step
      end
    end
    let last = smv
    if dlast gt -1
      let dstep = dps - dlast
      if dstep lt dworst
        let dworst = dstep
      end
      if dstep gt dbest
        let dbest = dstep
      end
    end
    let dlast = dps
  else
    let last = -1
    let best = -1e9
    let worst = -1e9
    let dlast = -1
    let dworst = -1e9
  end
  let k = k + 1
end
if worst gt 0
  echo "step_min_mv = $&worst"
  echo "step_max_mv = $&best"
end

* equal delay steps, which the model's tap law assumes
if dworst gt -1e9 and dbest gt 0
  let ratio = dworst/dbest
  echo "delay_step_min_ps = $&dworst"
  echo "delay_step_max_ps = $&dbest"
  echo "delay_step_ratio = $&ratio"
end

* time for the main line to lose its first 100 mV, access at code 0
let twl = -1
let blp = -1
let tdrop = -1
meas tran twl when v(wl0)=$&half rise=1 td=30n
if twl gt 30n
  meas tran blp find v(bl) at=$&twl
  let drop = blp - 0.1
  meas tran tdrop when v(bl)=$&drop fall=1 td=$&twl
  if tdrop gt twl and tdrop lt 40n
    let tps = (tdrop - twl)*1e12
    echo "main_100mv_ps = $&tps"
  end
end
quit
.endc
.end
