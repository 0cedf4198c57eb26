Ninrow model characterisation: column reads at one supply
* ==========================================================================
* char_columns.sp  Sense to data out, split and output energy
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include rigs.sp

* The wiring loads are replaced by those of the extracted array, and the
* edges by those that char_blocks.sp gave at this supply, before a run.
.param cbl=12.1f cpair=2.39f cnext=3.05f
.param tpref=2.3n spref=0.1n tprer=10.4n sprer=0.1n
.param tse=7.0n   sse=0.1n   tsef=10.5n  ssef=0.1n
.param twl=3.8n   swl=0.1n   twlf=6.4n   swlf=0.1n
.param tvs=2.6n   tvc=3.4n   tvcf=11.5n   svcf=0.3n
.param step=0.03n
.param rise_start(t,s)={t-0.625*s}
.param rise_end(t,s)={t+0.625*s}

* --------------------------------------------------------------------------
* Supplies and edges
* --------------------------------------------------------------------------
vhi   hi   0 {vdd}
vlo   lo   0 0
vvddl vddl 0 {vddl}

vwl  wl_c 0 pwl(0 0 {rise_start(twl,swl)} 0 {rise_end(twl,swl)} {vdd}
+ {rise_start(twlf,swlf)} {vdd} {rise_end(twlf,swlf)} 0)
vwl7 wl_7 0 pwl(0 0 {rise_start(twl,swl)} 0 {rise_end(twl,swl)} {vdd}
+ {rise_start(twlf+7*step,swlf)} {vdd} {rise_end(twlf+7*step,swlf)} 0)
vvc  vc_c 0 pwl(0 {vddl} {tvs} {vddl} {tvc} {vddl+0.9*(vdd-vddl)} {1.5*tvc-0.5*tvs} {vdd}
+ {rise_start(tvcf,svcf)} {vdd} {rise_end(tvcf,svcf)} {vddl})
vvc7 vc_7 0 pwl(0 {vddl} {tvs} {vddl} {tvc} {vddl+0.9*(vdd-vddl)} {1.5*tvc-0.5*tvs} {vdd}
+ {rise_start(tvcf+7*step,svcf)} {vdd} {rise_end(tvcf+7*step,svcf)} {vddl})
vpre pre 0 pwl(0 {vdd} {rise_start(tpref,spref)} {vdd} {rise_end(tpref,spref)} 0
+ {rise_start(tprer,sprer)} 0 {rise_end(tprer,sprer)} {vdd})
vse  se  0 pwl(0 0 {rise_start(tse,sse)} 0 {rise_end(tse,sse)} {vdd}
+ {rise_start(tsef,ssef)} {vdd} {rise_end(tsef,ssef)} 0)
vse7 se_7 0 pwl(0 0 {rise_start(tse+7*step,sse)} 0 {rise_end(tse+7*step,sse)} {vdd}
+ {rise_start(tsef,ssef)} {vdd} {rise_end(tsef,ssef)} 0)

* --------------------------------------------------------------------------
* Columns
* --------------------------------------------------------------------------
* Checkerboard neighbours move with this column's own lines. On the
* same-word pattern the high line has a falling line on both sides.
* code 0, checkerboard: word already on dout, dout rising, dout falling
vh0 vh0_s 0 {vdd}
rh0 vh0_s vh_0 1
xk0 bl_0 blb_0 wl_c vc_c pre lo se lo dout_0 nbl_0 nblb_0 vh_0 vddl column_rig
e0  nbl_0  0 bl_0  0 1
eb0 nblb_0 0 blb_0 0 1
vhr vhr_s 0 {vdd}
rhr vhr_s vh_r 1
xkr bl_r blb_r wl_c vc_c pre lo se lo dout_r nbl_r nblb_r vh_r vddl column_rig
er  nbl_r  0 bl_r  0 1
ebr nblb_r 0 blb_r 0 1
vhf vhf_s 0 {vdd}
rhf vhf_s vh_f 1
xkf bl_f blb_f wl_c vc_c pre lo se lo dout_f nbl_f nblb_f vh_f vddl column_rig
ef  nbl_f  0 bl_f  0 1
ebf nblb_f 0 blb_f 0 1

* code 0, same word: dout rising and falling
xsr bl_sr blb_sr wl_c vc_c pre lo se lo dout_sr nbl_sr nblb_sr hi vddl column_rig
esr  nbl_sr  0 blb_sr 0 1
ebsr nblb_sr 0 bl_sr  0 1
xsf bl_sf blb_sf wl_c vc_c pre lo se lo dout_sf nbl_sf nblb_sf hi vddl column_rig
esf  nbl_sf  0 blb_sf 0 1
ebsf nblb_sf 0 bl_sf  0 1

* code 7, checkerboard and same word
xk7 bl_7 blb_7 wl_7 vc_7 pre lo se_7 lo dout_7 nbl_7 nblb_7 hi vddl column_rig
e7  nbl_7  0 bl_7  0 1
eb7 nblb_7 0 blb_7 0 1
xs7 bl_s7 blb_s7 wl_7 vc_7 pre lo se_7 lo dout_s7 nbl_s7 nblb_s7 hi vddl column_rig
es7  nbl_s7  0 blb_s7 0 1
ebs7 nblb_s7 0 bl_s7  0 1

* Cell 5 holds the word that its column reads. The output latches start on
* the word (xk0) or opposite to it.
.ic v(xk0.xc5.q)={vddl} v(xk0.xcol.q)={vdd} v(xk0.xcol.xsa.qb)=0
.ic v(xkr.xc5.q)={vddl} v(xkr.xcol.q)=0     v(xkr.xcol.xsa.qb)={vdd}
.ic v(xkf.xc5.q)=0      v(xkf.xcol.q)={vdd} v(xkf.xcol.xsa.qb)=0
.ic v(xsr.xc5.q)={vddl} v(xsr.xcol.q)=0     v(xsr.xcol.xsa.qb)={vdd}
.ic v(xsf.xc5.q)=0      v(xsf.xcol.q)={vdd} v(xsf.xcol.xsa.qb)=0
.ic v(xk7.xc5.q)={vddl} v(xk7.xcol.q)=0     v(xk7.xcol.xsa.qb)={vdd}
.ic v(xs7.xc5.q)={vddl} v(xs7.xcol.q)=0     v(xs7.xcol.xsa.qb)={vdd}
.options method=gear klu

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 16.6n 0 200p
let vs = v(hi)[0]
let h = vs/2
meas tran tsen when v(se)=$&h rise=1
meas tran tse7 when v(se_7)=$&h rise=1
meas tran b0r  find v(bl_r)   at=$&tsen
meas tran bb0r find v(blb_r)  at=$&tsen
meas tran b0f  find v(bl_f)   at=$&tsen
meas tran bb0f find v(blb_f)  at=$&tsen
meas tran bsr  find v(bl_sr)  at=$&tsen
meas tran bbsr find v(blb_sr) at=$&tsen
meas tran bsf  find v(bl_sf)  at=$&tsen
meas tran bbsf find v(blb_sf) at=$&tsen
meas tran b7   find v(bl_7)   at=$&tse7
meas tran bb7  find v(blb_7)  at=$&tse7
meas tran bs7  find v(bl_s7)  at=$&tse7
meas tran bbs7 find v(blb_s7) at=$&tse7
meas tran tr   when v(dout_r)=$&h rise=1
meas tran tf   when v(dout_f)=$&h fall=1
meas tran tsr  when v(dout_sr)=$&h rise=1
meas tran tsf  when v(dout_sf)=$&h fall=1
meas tran d0   find v(dout_0)  at=16n
meas tran d7   find v(dout_7)  at=16n
meas tran ds7  find v(dout_s7) at=16n
meas tran q0 integ i(vh0) from=0.5n to=16.5n
meas tran qr integ i(vhr) from=0.5n to=16.5n
meas tran qf integ i(vhf) from=0.5n to=16.5n

let split0 = b0r - bb0r
if bb0f - b0f lt split0
  let split0 = bb0f - b0f
end
let same0 = bsr - bbsr
if bbsf - bsf lt same0
  let same0 = bbsf - bsf
end
let split7 = b7 - bb7
let same7 = bs7 - bbs7
let sense = tr - tsen
if tf - tsen gt sense
  let sense = tf - tsen
end
let sense_same = tsr - tsen
if tsf - tsen gt sense_same
  let sense_same = tsf - tsen
end
if d0 gt 0.8*vs and d7 gt 0.8*vs and ds7 gt 0.8*vs and split7 gt 0 and same7 gt 0
  let x = sense*1e9
  echo t_se_dout_ns = $&x
  let x = sense_same*1e9
  echo t_se_dout_same_ns = $&x
  let x = split0*1e3
  echo split0_mv = $&x
  let x = split7*1e3
  echo split7_mv = $&x
  let x = same0*1e3
  echo split_same0_mv = $&x
  let x = same7*1e3
  echo split_same7_mv = $&x
  let x = -vs*((qr + qf)/2 - q0)*1e12
  echo e_dout_pj = $&x
else
  echo column reads incomplete
end
.endc
.end
