Ninrow model characterisation: stage runs of each block at one or two supplies
* ==========================================================================
* char_blocks.sp  Stage delays, slews and energy of each block
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7

* The wiring loads are replaced by those of the extracted array before a run.
* The stages are taken at the first supply, then at the second when there
* are two.
.param supply_lo=1.62 supply_hi=1.98 supplies=2
.param cbl=12.1f cpair=2.39f cnext=3.05f cwl=14.8f cvcell=25.0f

* --------------------------------------------------------------------------
* Event times and slews
* --------------------------------------------------------------------------
* Every block runs alone. Its inputs are ramps placed at the times and with
* the 10-90% slews that the driving block gave in the previous pass, and its
* outputs carry the wire load and the input charge that the receiving
* blocks drew in that pass. The values below, from typical at 1.62 V, only
* start the first pass.
.param ten=2.16n   sen=0.16n  tenf=10.15n senf=0.09n
.param tpref=2.33n spref=0.08n tprer=10.39n sprer=0.15n
.param tvok=2.80n  svok=0.13n tvokf=10.30n svokf=0.07n
.param twle=2.98n  swle=0.18n twlef=3.98n  swlef=0.09n
.param trd=3.72n   srd=0.09n  trdf=4.56n   srdf=0.06n
.param twof=3.44n  swof=0.17n twor=4.45n   swor=0.22n
.param tse=4.79n   sse=0.40n  tsef=10.56n  ssef=0.27n
.param twl=3.22n   swl=0.16n  twlf=4.19n   swlf=0.10n
.param tvs=2.46n   tvc=2.92n  tvcf=11.48n  svcf=0.87n
.param twlefw=4.13n tworw=4.60n twlfw=4.34n tvcfw=11.60n
.param twen=2.42n  swen=0.21n twenf=4.94n  swenf=0.12n
.param step=0.037n
.param cen=15.5f cwle=28f cpre=29f cse=113f cwen=27f cvok=4.1f crdone=3.5f cwloff=4.4f cd=2.25f

* a ramp of the given 10-90% slew through its 50% time
.param rise_start(t,s)={t-0.625*s}
.param rise_end(t,s)={t+0.625*s}

.include rigs.sp


* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
* Every measured block has its own VDDH source behind 1 ohm, as at the
* macro's pin.
vhi   hi   0 {vdd}
vlo   lo   0 0
vvddl vddl 0 {vddl}
vhalf half 0 {vdd/2}
vbl   vbl  0 {vdd-0.3}
vsuplo suplo 0 {supply_lo}
vsuphi suphi 0 {supply_hi}
vsupn  supn  0 {supplies}
vclk  clk_src 0 pwl(0 0 1.95n 0 2.05n {vdd} 9.95n {vdd} 10.05n 0 15.95n 0 16.05n {vdd})
vdin  din_src 0 pwl(0 0 0.9n 0 1.05n {vdd})

* --------------------------------------------------------------------------
* Control in a read and in a write, and one data latch
* --------------------------------------------------------------------------
vhcr vhcr_s 0 {vdd}
rhcr vhcr_s vh_cr 1
rclkr clk_src clk_r 100
xcr clk_r lo lo vok_r rd_r wo_r en_r wle_r pre_r wen_r se_r vh_cr ctrl_rig

vhcw vhcw_s 0 {vdd}
rhcw vhcw_s vh_cw 1
rclkw clk_src clk_w 100
xcw clk_w hi hi vok_w rd_w wo_w en_w wle_w pre_w wen_w se_w vh_cw ctrl_rig

vhl vhl_s 0 {vdd}
rhl vhl_s vh_l 1
rdin din_src din_l 500
xlat din_l d_l vh_l latch_rig

* replica outputs seen by the control in a read and in a write
vvokr  vok_r 0 pwl(0 0 {rise_start(tvok,svok)} 0 {rise_end(tvok,svok)} {vdd}
+ {rise_start(tvokf,svokf)} {vdd} {rise_end(tvokf,svokf)} 0)
vrdr   rd_r  0 pwl(0 0 {rise_start(trd,srd)} 0 {rise_end(trd,srd)} {vdd}
+ {rise_start(trdf,srdf)} {vdd} {rise_end(trdf,srdf)} 0)
vwor   wo_r  0 pwl(0 {vdd} {rise_start(twof,swof)} {vdd} {rise_end(twof,swof)} 0
+ {rise_start(twor,swor)} 0 {rise_end(twor,swor)} {vdd})
vvokw  vok_w 0 pwl(0 0 {rise_start(tvok,svok)} 0 {rise_end(tvok,svok)} {vdd}
+ {rise_start(tvokf,svokf)} {vdd} {rise_end(tvokf,svokf)} 0)
vrdw   rd_w  0 pwl(0 0 {rise_start(trd,srd)} 0 {rise_end(trd,srd)} {vdd}
+ {rise_start(trdf,srdf)} {vdd} {rise_end(trdf,srdf)} 0)
vwow   wo_w  0 pwl(0 {vdd} {rise_start(twof,swof)} {vdd} {rise_end(twof,swof)} 0
+ {rise_start(tworw,swor)} 0 {rise_end(tworw,swor)} {vdd})

* --------------------------------------------------------------------------
* Replica at codes 0 and 7
* --------------------------------------------------------------------------
* The control's outputs seen by the replica and the row decoder
ven   en  0 pwl(0 0 {rise_start(ten,sen)} 0 {rise_end(ten,sen)} {vdd}
+ {rise_start(tenf,senf)} {vdd} {rise_end(tenf,senf)} 0)
vwle  wle 0 pwl(0 0 {rise_start(twle,swle)} 0 {rise_end(twle,swle)} {vdd}
+ {rise_start(twlef,swlef)} {vdd} {rise_end(twlef,swlef)} 0)
vprer pre_rep 0 pwl(0 {vdd} {rise_start(tpref,spref)} {vdd} {rise_end(tpref,spref)} 0
+ {rise_start(tprer,sprer)} 0 {rise_end(tprer,sprer)} {vdd})
ven7  en7  0 pwl(0 0 {rise_start(ten,sen)} 0 {rise_end(ten,sen)} {vdd}
+ {rise_start(tenf,senf)} {vdd} {rise_end(tenf,senf)} 0)
vwle7 wle7 0 pwl(0 0 {rise_start(twle,swle)} 0 {rise_end(twle,swle)} {vdd}
+ {rise_start(twlef+7*step,swlef)} {vdd} {rise_end(twlef+7*step,swlef)} 0)
vpre7 pre7 0 pwl(0 {vdd} {rise_start(tpref,spref)} {vdd} {rise_end(tpref,spref)} 0
+ {rise_start(tprer,sprer)} 0 {rise_end(tprer,sprer)} {vdd})

vhr0 vhr0_s 0 {vdd}
rhr0 vhr0_s vh_r0 1
vlr0 vlr0_s 0 {vddl}
rlr0 vlr0_s vl_r0 10
xr0 en wle pre_rep lo vok0 rd0 wo0 vh_r0 vl_r0 replica_rig

vhr7 vhr7_s 0 {vdd}
rhr7 vhr7_s vh_r7 1
xr7 en7 wle7 pre7 hi vok7 rd7 wo7 vh_r7 vddl replica_rig

* --------------------------------------------------------------------------
* Row decoder and row 5
* --------------------------------------------------------------------------
vhd vhd_s 0 {vdd}
rhd vhd_s vh_d 1
vhs vhs_s 0 {vdd}
rhs vhs_s vh_s 1
vls vls_s 0 {vddl}
rls vls_s vl_s 10
xrow en wle wl5 vsel5 vcell5 vbl vh_d vh_s vl_s vddl row_rig

* --------------------------------------------------------------------------
* Columns
* --------------------------------------------------------------------------
* The accessed cell's word line and supply, shaped as row 5 gave them
vwl   wl_c  0 pwl(0 0 {rise_start(twl,swl)} 0 {rise_end(twl,swl)} {vdd}
+ {rise_start(twlf,swlf)} {vdd} {rise_end(twlf,swlf)} 0)
vwlw  wl_w  0 pwl(0 0 {rise_start(twl,swl)} 0 {rise_end(twl,swl)} {vdd}
+ {rise_start(twlfw,swlf)} {vdd} {rise_end(twlfw,swlf)} 0)
vvc   vc_c  0 pwl(0 {vddl} {tvs} {vddl} {tvc} {vddl+0.9*(vdd-vddl)} {1.5*tvc-0.5*tvs} {vdd}
+ {rise_start(tvcf,svcf)} {vdd} {rise_end(tvcf,svcf)} {vddl})
vvcw  vc_w  0 pwl(0 {vddl} {tvs} {vddl} {tvc} {vddl+0.9*(vdd-vddl)} {1.5*tvc-0.5*tvs} {vdd}
+ {rise_start(tvcfw,svcf)} {vdd} {rise_end(tvcfw,svcf)} {vddl})

* the control's outputs seen by the columns
vprec pre_c 0 pwl(0 {vdd} {rise_start(tpref,spref)} {vdd} {rise_end(tpref,spref)} 0
+ {rise_start(tprer,sprer)} 0 {rise_end(tprer,sprer)} {vdd})
vprex pre_x 0 pwl(0 {vdd} {rise_start(tpref,spref)} {vdd} {rise_end(tpref,spref)} 0
+ {rise_start(tprer,sprer)} 0 {rise_end(tprer,sprer)} {vdd})
vsec  se_c  0 pwl(0 0 {rise_start(tse,sse)} 0 {rise_end(tse,sse)} {vdd}
+ {rise_start(tsef,ssef)} {vdd} {rise_end(tsef,ssef)} 0)
vwenc wen_c 0 pwl(0 0 {rise_start(twen,swen)} 0 {rise_end(twen,swen)} {vdd}
+ {rise_start(twenf,swenf)} {vdd} {rise_end(twenf,swenf)} 0)
vdc   d_c   0 pwl(0 0 0.9n 0 1.05n {vdd})

* checkerboard neighbours move with this column's own lines, and on the
* same-word pattern the high line has a falling line on both sides
* reads at code 0: word already on dout, dout rising, dout falling
vhc0 vhc0_s 0 {vdd}
rhc0 vhc0_s vh_c0 1
xk0 bl_c0 blb_c0 wl_c vc_c pre_c lo se_c lo dout_c0 nbl_c0 nblb_c0 vh_c0 vddl column_rig
ebc0  nbl_c0  0 bl_c0  0 1
ebbc0 nblb_c0 0 blb_c0 0 1

* write of a 1 over a stored 0, checkerboard
vhcw1 vhcw1_s 0 {vdd}
rhcw1 vhcw1_s vh_w1 1
xkw bl_w1 blb_w1 wl_w vc_w pre_x wen_c lo d_c dout_w1 nbl_w1 nblb_w1 vh_w1 vddl column_rig
ebw1  nbl_w1  0 bl_w1  0 1
ebbw1 nblb_w1 0 blb_w1 0 1

* --------------------------------------------------------------------------
* Stored states
* --------------------------------------------------------------------------
* Cell 5 of each column holds the word that its column reads. The output
* latches start on the word (xk0) or opposite to it.
.ic v(xk0.xc5.q)={vddl} v(xk0.xcol.q)={vdd} v(xk0.xcol.xsa.qb)=0
.ic v(xkw.xc5.q)=0 v(xkw.xcol.q)=0 v(xkw.xcol.xsa.qb)={vdd}
.options method=gear klu

* --------------------------------------------------------------------------
* Passes
* --------------------------------------------------------------------------
* Each pass runs every block once and moves every input ramp to where its
* driver's run put that edge, with that run's slew. The second pass at each
* supply is the one reported, and how far it moved each stage from the first
* is printed as a measure of how near the first pass started.
.control
set num_threads=1
set ten=2.16e-9 sen=1.6e-10 tenf=10.15e-9 senf=0.9e-10 tpref=2.33e-9 spref=0.8e-10 tprer=10.39e-9 sprer=1.5e-10
set tvok=2.80e-9 svok=1.3e-10 tvokf=10.30e-9 svokf=0.7e-10 twle=2.98e-9 swle=1.8e-10 twlef=3.98e-9 swlef=0.9e-10
set trd=3.72e-9 srd=0.9e-10 trdf=4.56e-9 srdf=0.6e-10 twof=3.44e-9 swof=1.7e-10 twor=4.45e-9 swor=2.2e-10
set tse=4.79e-9 sse=4.0e-10 tsef=10.56e-9 ssef=2.7e-10 twl=3.22e-9 swl=1.6e-10 twlf=4.19e-9 swlf=1.0e-10
set tvs=2.46e-9 tvc=2.92e-9 tvcf=11.48e-9 svcf=8.7e-10 twlefw=4.13e-9 tworw=4.60e-9 twlfw=4.34e-9 tvcfw=11.60e-9
set twen=2.42e-9 swen=2.1e-10 twenf=4.94e-9 swenf=1.2e-10 step=3.7e-11
set cen=15.5e-15 cwle=28e-15 cpre=29e-15 cse=113e-15 cwen=27e-15 cvok=4.1e-15 crdone=3.5e-15 cwloff=4.4e-15 cd=2.25e-15
let supply = @vsuplo[dc]
set sup = $&supply
let supply = @vsuphi[dc]
set suphi = $&supply
let supply = @vsupn[dc]
set supplies = $&supply
set sfx = lo
repeat $supplies
  set last = 0
  repeat 2
    alterparam vdd=$sup
    alterparam ten=$ten
    alterparam sen=$sen
    alterparam tenf=$tenf
    alterparam senf=$senf
    alterparam tpref=$tpref
    alterparam spref=$spref
    alterparam tprer=$tprer
    alterparam sprer=$sprer
    alterparam tvok=$tvok
    alterparam svok=$svok
    alterparam tvokf=$tvokf
    alterparam svokf=$svokf
    alterparam twle=$twle
    alterparam swle=$swle
    alterparam twlef=$twlef
    alterparam swlef=$swlef
    alterparam trd=$trd
    alterparam srd=$srd
    alterparam trdf=$trdf
    alterparam srdf=$srdf
    alterparam twof=$twof
    alterparam swof=$swof
    alterparam twor=$twor
    alterparam swor=$swor
    alterparam tse=$tse
    alterparam sse=$sse
    alterparam tsef=$tsef
    alterparam ssef=$ssef
    alterparam twl=$twl
    alterparam swl=$swl
    alterparam twlf=$twlf
    alterparam swlf=$swlf
    alterparam tvs=$tvs
    alterparam tvc=$tvc
    alterparam tvcf=$tvcf
    alterparam svcf=$svcf
    alterparam twlefw=$twlefw
    alterparam tworw=$tworw
    alterparam twlfw=$twlfw
    alterparam tvcfw=$tvcfw
    alterparam twen=$twen
    alterparam swen=$swen
    alterparam twenf=$twenf
    alterparam swenf=$swenf
    alterparam step=$step
    alterparam cen=$cen
    alterparam cwle=$cwle
    alterparam cpre=$cpre
    alterparam cse=$cse
    alterparam cwen=$cwen
    alterparam cvok=$cvok
    alterparam crdone=$crdone
    alterparam cwloff=$cwloff
    alterparam cd=$cd
    reset
    tran 5p 16.6n 0 200p

    let vs = $sup
    let vl = v(vddl)[0]
    let h = vs/2
    let lo10 = 0.1*vs
    let hi90 = 0.9*vs

    * control, read
    meas tran mclk when v(clk_r)=$&h rise=1 td=1.5n
    meas tran men  when v(en_r)=$&h rise=1 td=1.5n
    meas tran sen1 trig v(en_r) val=$&lo10 rise=1 td=1.5n targ v(en_r) val=$&hi90 rise=1 td=1.5n
    meas tran menf when v(en_r)=$&h fall=1 td=9.5n
    meas tran senf1 trig v(en_r) val=$&hi90 fall=1 td=9.5n targ v(en_r) val=$&lo10 fall=1 td=9.5n
    meas tran mpref when v(pre_r)=$&h fall=1 td=1.5n
    meas tran spref1 trig v(pre_r) val=$&hi90 fall=1 td=1.5n targ v(pre_r) val=$&lo10 fall=1 td=1.5n
    meas tran mprer when v(pre_r)=$&h rise=1 td=9.5n
    meas tran sprer1 trig v(pre_r) val=$&lo10 rise=1 td=9.5n targ v(pre_r) val=$&hi90 rise=1 td=9.5n
    meas tran mwle when v(wle_r)=$&h rise=1 td=1.5n
    meas tran swle1 trig v(wle_r) val=$&lo10 rise=1 td=1.5n targ v(wle_r) val=$&hi90 rise=1 td=1.5n
    meas tran mwlef when v(wle_r)=$&h fall=1 td=1.5n
    meas tran swlef1 trig v(wle_r) val=$&hi90 fall=1 td=1.5n targ v(wle_r) val=$&lo10 fall=1 td=1.5n
    meas tran mse when v(se_r)=$&h rise=1 td=1.5n
    meas tran sse1 trig v(se_r) val=$&lo10 rise=1 td=1.5n targ v(se_r) val=$&hi90 rise=1 td=1.5n
    meas tran msef when v(se_r)=$&h fall=1 td=1.5n
    meas tran ssef1 trig v(se_r) val=$&hi90 fall=1 td=1.5n targ v(se_r) val=$&lo10 fall=1 td=1.5n

    * control, write
    meas tran mwlefw when v(wle_w)=$&h fall=1 td=1.5n
    meas tran mwen when v(wen_w)=$&h rise=1 td=1.5n
    meas tran swen1 trig v(wen_w) val=$&lo10 rise=1 td=1.5n targ v(wen_w) val=$&hi90 rise=1 td=1.5n
    meas tran mwenf when v(wen_w)=$&h fall=1 td=1.5n
    meas tran swenf1 trig v(wen_w) val=$&hi90 fall=1 td=1.5n targ v(wen_w) val=$&lo10 fall=1 td=1.5n

    * replica
    meas tran mvok when v(vok0)=$&h rise=1 td=1.5n
    meas tran svok1 trig v(vok0) val=$&lo10 rise=1 td=1.5n targ v(vok0) val=$&hi90 rise=1 td=1.5n
    meas tran mvokf when v(vok0)=$&h fall=1 td=1.5n
    meas tran svokf1 trig v(vok0) val=$&hi90 fall=1 td=1.5n targ v(vok0) val=$&lo10 fall=1 td=1.5n
    meas tran mrd when v(rd0)=$&h rise=1 td=1.5n
    meas tran srd1 trig v(rd0) val=$&lo10 rise=1 td=1.5n targ v(rd0) val=$&hi90 rise=1 td=1.5n
    meas tran mrdf when v(rd0)=$&h fall=1 td=1.5n
    meas tran srdf1 trig v(rd0) val=$&hi90 fall=1 td=1.5n targ v(rd0) val=$&lo10 fall=1 td=1.5n
    meas tran mwof when v(wo0)=$&h fall=1 td=1.5n
    meas tran swof1 trig v(wo0) val=$&hi90 fall=1 td=1.5n targ v(wo0) val=$&lo10 fall=1 td=1.5n
    meas tran mwor when v(wo0)=$&h rise=1 td=$&mwof
    meas tran swor1 trig v(wo0) val=$&lo10 rise=1 td=$&mwof targ v(wo0) val=$&hi90 rise=1 td=$&mwof
    meas tran mrd7 when v(rd7)=$&h rise=1 td=1.5n

    * row 5
    let vc90 = vl + 0.9*(vs - vl)
    let vc50 = vl + 0.5*(vs - vl)
    let vc10 = vl + 0.1*(vs - vl)
    meas tran mvs when v(vsel5)=$&h fall=1 td=1.5n
    meas tran mvc when v(vcell5)=$&vc90 rise=1 td=1.5n
    meas tran mwl when v(wl5)=$&h rise=1 td=1.5n
    meas tran swl1 trig v(wl5) val=$&lo10 rise=1 td=1.5n targ v(wl5) val=$&hi90 rise=1 td=1.5n
    meas tran mwlf when v(wl5)=$&h fall=1 td=1.5n
    meas tran swlf1 trig v(wl5) val=$&hi90 fall=1 td=1.5n targ v(wl5) val=$&lo10 fall=1 td=1.5n
    meas tran mvcf when v(vcell5)=$&vc50 fall=1 td=$&mwlf
    meas tran svcf1 trig v(vcell5) val=$&vc90 fall=1 td=$&mwlf targ v(vcell5) val=$&vc10 fall=1 td=$&mwlf
    meas tran vcwl find v(vcell5) at=$&mwl

    * columns
    meas tran dk0  find v(dout_c0) at=16n
    meas tran mflip when v(xkw.xc5.q)=$&h rise=1 td=1.5n
    meas tran qw   find v(xkw.xc5.q) at=16n
    meas tran bw   find v(bl_w1)  at=16n
    meas tran bbw  find v(blb_w1) at=16n

    * input charge of the receivers, on each net's rising edge
    let wa = 0.625
    let wb = 0.05e-9
    let wc = 0.3e-9
    let a1 = $ten - wa*$sen - wb
    let a2 = $ten + wa*$sen + wc
    meas tran qen integ i(ven) from=$&a1 to=$&a2
    let a1 = $twle - wa*$swle - wb
    let a2 = $twle + wa*$swle + wc
    meas tran qwle integ i(vwle) from=$&a1 to=$&a2
    let a1 = $tprer - wa*$sprer - wb
    let a2 = $tprer + wa*$sprer + wc
    meas tran qprer integ i(vprer) from=$&a1 to=$&a2
    meas tran qprec integ i(vprec) from=$&a1 to=$&a2
    let a1 = $tse - wa*$sse - wb
    let a2 = $tse + wa*$sse + wc
    meas tran qse integ i(vsec) from=$&a1 to=$&a2
    let a1 = $twen - wa*$swen - wb
    let a2 = $twen + wa*$swen + wc
    meas tran qwen integ i(vwenc) from=$&a1 to=$&a2
    meas tran qd integ i(vdc) from=0.85n to=1.35n
    let a1 = $tvok - wa*$svok - wb
    let a2 = $tvok + wa*$svok + wc
    meas tran qvok integ i(vvokr) from=$&a1 to=$&a2
    let a1 = $trd - wa*$srd - wb
    let a2 = $trd + wa*$srd + wc
    meas tran qrd integ i(vrdr) from=$&a1 to=$&a2
    let a1 = $twor - wa*$swor - wb
    let a2 = $twor + wa*$swor + wc
    meas tran qwo integ i(vwor) from=$&a1 to=$&a2

    * energy of one cycle
    meas tran qhcr integ i(vhcr) from=0.5n to=16.5n
    meas tran qhcw integ i(vhcw) from=0.5n to=16.5n
    meas tran qhl  integ i(vhl)  from=0.5n to=16.5n
    meas tran qhr0 integ i(vhr0) from=0.5n to=16.5n
    meas tran qlr0 integ i(vlr0) from=0.5n to=16.5n
    meas tran qhd  integ i(vhd)  from=0.5n to=16.5n
    meas tran qhs  integ i(vhs)  from=0.5n to=16.5n
    meas tran qls  integ i(vls)  from=0.5n to=16.5n
    meas tran qhc0 integ i(vhc0) from=0.5n to=16.5n
    meas tran qhcw1 integ i(vhcw1) from=0.5n to=16.5n

    * stage delays of this pass, against the inputs that it was given
    let d_clk_en = men - mclk
    let d_en_vok = mvok - $ten
    let d_vok_wle = mwle - $tvok
    let d_wle_rdone = mrd - $twle
    let d_tap_step = (mrd7 - mrd)/7
    let d_rdone_wle = mwlef - $trd
    let d_rdone_wle_write = mwlefw - $trd
    let d_wle_wloff = mwor - $twlef
    let d_wloff_se = mse - $twor
    let d_wle_wl = mwl - $twle
    let d_wle_wlf = mwlf - $twlef
    let d_flip = mflip - $twl
    let d_en_vsel = mvs - $ten
    let d_vsel_vcell = mvc - mvs
    * change against the previous pass, in ps
    let delays = vector(12)
    let delays[0] = d_clk_en
    let delays[1] = d_en_vok
    let delays[2] = d_vok_wle
    let delays[3] = d_wle_rdone
    let delays[4] = d_rdone_wle
    let delays[5] = d_rdone_wle_write
    let delays[6] = d_wle_wloff
    let delays[7] = d_wloff_se
    let delays[8] = d_wle_wl
    let delays[9] = d_wle_wlf
    let delays[10] = d_flip
    let delays[11] = d_tap_step
    let change = 1e3
    if $last ne 0
      let previous = vector(12)
      let previous[0] = $p0
      let previous[1] = $p1
      let previous[2] = $p2
      let previous[3] = $p3
      let previous[4] = $p4
      let previous[5] = $p5
      let previous[6] = $p6
      let previous[7] = $p7
      let previous[8] = $p8
      let previous[9] = $p9
      let previous[10] = $p10
      let previous[11] = $p11
      let change = 1e12*vecmax(abs(delays - previous))
    end
    set p0 = $&d_clk_en
    set p1 = $&d_en_vok
    set p2 = $&d_vok_wle
    set p3 = $&d_wle_rdone
    set p4 = $&d_rdone_wle
    set p5 = $&d_rdone_wle_write
    set p6 = $&d_wle_wloff
    set p7 = $&d_wloff_se
    set p8 = $&d_wle_wl
    set p9 = $&d_wle_wlf
    set p10 = $&d_flip
    set p11 = $&d_tap_step

    * where the next pass places each edge
    set old_ten = $ten
    set old_twle = $twle
    set old_trd = $trd
    set old_twlef = $twlef
    set old_twor = $twor
    set old_tworw = $tworw
    set ten = $&men
    set sen = $&sen1
    set tenf = $&menf
    set senf = $&senf1
    set tpref = $&mpref
    set spref = $&spref1
    set tprer = $&mprer
    set sprer = $&sprer1
    let x = men + d_en_vok
    set tvok = $&x
    set svok = $&svok1
    let x = mvokf
    set tvokf = $&x
    set svokf = $&svokf1
    let x = men + d_en_vok + d_vok_wle
    set twle = $&x
    set swle = $&swle1
    let x = x + d_wle_rdone
    set trd = $&x
    set srd = $&srd1
    set trdf = $&mrdf
    set srdf = $&srdf1
    let xw = x + d_rdone_wle_write
    set twlefw = $&xw
    let x = x + d_rdone_wle
    set twlef = $&x
    set swlef = $&swlef1
    let y = men + d_en_vok + d_vok_wle + (mwof - $old_twle)
    set twof = $&y
    set swof = $&swof1
    let y = x + d_wle_wloff
    set twor = $&y
    set swor = $&swor1
    let y = y + d_wloff_se
    set tse = $&y
    set sse = $&sse1
    set tsef = $&msef
    set ssef = $&ssef1
    let y = men + d_en_vok + d_vok_wle + d_wle_wl
    set twl = $&y
    set swl = $&swl1
    let y = x + d_wle_wlf
    set twlf = $&y
    set swlf = $&swlf1
    let y = men + d_en_vsel
    set tvs = $&y
    let y = y + d_vsel_vcell
    set tvc = $&y
    let y = x + d_wle_wlf + (mvcf - mwlf)
    set tvcf = $&y
    set svcf = $&svcf1
    let y = xw + d_wle_wloff
    set tworw = $&y
    let y = xw + d_wle_wlf
    set twlfw = $&y
    let y = y + (mvcf - mwlf)
    set tvcfw = $&y
    set twen = $&mwen
    set swen = $&swen1
    let y = xw + d_wle_wloff + (mwenf - $old_tworw)
    set twenf = $&y
    set swenf = $&swenf1
    set step = $&d_tap_step

    * loads for the next pass
    let x = -qen/vs
    set cen = $&x
    let x = -qwle/vs
    set cwle = $&x
    let x = -(16*qprec + qprer)/vs
    set cpre = $&x
    let x = -16*qse/vs
    set cse = $&x
    let x = -16*qwen/vs
    set cwen = $&x
    let x = -qvok/vs
    set cvok = $&x
    let x = -qrd/vs
    set crdone = $&x
    let x = -qwo/vs
    set cwloff = $&x
    let x = -qd/vs
    set cd = $&x
    echo pass at $sup V moved the stages by up to $&change ps
    set last = 1
  end

  * --------------------------------------------------------------------------
  * Figures at this supply
  * --------------------------------------------------------------------------
  let imbalance = abs(bw - bbw)
  let ok = dk0 gt 0.8*vs and qw gt 0.5*vl and $tse gt $twlf and d_tap_step gt 0
  if ok
    let x = d_clk_en*1e9
    echo t_clk_en_ns_$sfx = $&x
    let x = d_en_vok*1e9
    echo t_en_vok_ns_$sfx = $&x
    let x = d_vok_wle*1e9
    echo t_vok_wle_ns_$sfx = $&x
    let x = d_wle_rdone*1e9
    echo t_wle_rdone_ns_$sfx = $&x
    let x = d_tap_step*1e9
    echo t_tap_step_ns_$sfx = $&x
    let x = d_rdone_wle*1e9
    echo t_rdone_wle_ns_$sfx = $&x
    let x = d_rdone_wle_write*1e9
    echo t_rdone_wle_write_ns_$sfx = $&x
    let x = d_wle_wloff*1e9
    echo t_wle_wloff_ns_$sfx = $&x
    let x = d_wloff_se*1e9
    echo t_wloff_se_ns_$sfx = $&x
    let x = d_wle_wl*1e9
    echo t_wle_wl_ns_$sfx = $&x
    let x = d_wle_wlf*1e9
    echo t_wle_wlf_ns_$sfx = $&x
    let x = d_flip*1e9
    echo t_flip_ns_$sfx = $&x
    let x = d_en_vsel*1e9
    echo t_en_vsel_ns_$sfx = $&x
    let x = d_vsel_vcell*1e9
    echo t_vsel_vcell_ns_$sfx = $&x
    let x = 100*vcwl/vs
    echo vcell_at_wl_pct_$sfx = $&x
    let x = imbalance*1e3
    echo imbalance_mv_$sfx = $&x

    * energy of a cycle by block, pJ, with returned charge negative
    let e_ctrl_read = -vs*qhcr*1e12
    let e_ctrl_write = -vs*qhcw*1e12
    let e_replica = (-vs*qhr0 - vl*qlr0)*1e12
    let e_rowdec = -vs*qhd*1e12
    let e_row_supply = (-vs*qhs - vl*qls)*1e12
    let e_columns_read = -16*vs*qhc0*1e12
    let e_columns_write = -16*vs*qhcw1*1e12
    let x = e_ctrl_read + e_replica + e_rowdec + e_row_supply + e_columns_read
    echo e_read_pj_$sfx = $&x
    let x = e_ctrl_write + e_replica + e_rowdec + e_row_supply + e_columns_write
    echo e_write_pj_$sfx = $&x
    let x = -vs*qhl*1e12
    echo e_din_pj_$sfx = $&x
    echo e_ctrl_read_pj_$sfx = $&e_ctrl_read
    echo e_ctrl_write_pj_$sfx = $&e_ctrl_write
    echo e_replica_pj_$sfx = $&e_replica
    echo e_rowdec_pj_$sfx = $&e_rowdec
    echo e_row_supply_pj_$sfx = $&e_row_supply
    echo e_columns_read_pj_$sfx = $&e_columns_read
    echo e_columns_write_pj_$sfx = $&e_columns_write
    echo pass_change_ps_$sfx = $&change

    * edges for the column runs at this supply
    echo edge_tpref_$sfx = $tpref
    echo edge_spref_$sfx = $spref
    echo edge_tprer_$sfx = $tprer
    echo edge_sprer_$sfx = $sprer
    echo edge_tse_$sfx = $tse
    echo edge_sse_$sfx = $sse
    echo edge_tsef_$sfx = $tsef
    echo edge_ssef_$sfx = $ssef
    echo edge_twl_$sfx = $twl
    echo edge_swl_$sfx = $swl
    echo edge_twlf_$sfx = $twlf
    echo edge_swlf_$sfx = $swlf
    echo edge_tvs_$sfx = $tvs
    echo edge_tvc_$sfx = $tvc
    echo edge_tvcf_$sfx = $tvcf
    echo edge_svcf_$sfx = $svcf
    echo edge_step_$sfx = $step
  else
    echo block runs incomplete at $sup V
  end
  set sfx = hi
  set sup = $suphi
end
.endc
.end
