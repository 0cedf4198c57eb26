Ninrow row decoder stepped through every address
* ==========================================================================
* decoder.sp  Row decoder selects exactly the addressed row
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_vcell_switch.sp

* solver
* Gear integration, as in the macro benches, because the trapezoidal rule
* rings on the 500 ohm input nodes.
.options method=gear

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vvddh vddh_src 0 {vdd}
rvddh vddh_src vddh 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------
* One access every tcyc, with the address counting up from 0. In each
* access en rises first, wle opens and closes the word line, and en falls
* last, as in the control's access.
.param tcyc=5n ti=150p
.param ten=1n tenw=3n twle=0.8n twlew=1.4n
.param tstop={16*tcyc}
.csparam theld={2*tcyc}

vaddr0 addr0_src 0 pulse(0 {vdd} {tcyc}   {ti} {ti} {tcyc-ti}   {2*tcyc})
vaddr1 addr1_src 0 pulse(0 {vdd} {2*tcyc} {ti} {ti} {2*tcyc-ti} {4*tcyc})
vaddr2 addr2_src 0 pulse(0 {vdd} {4*tcyc} {ti} {ti} {4*tcyc-ti} {8*tcyc})
vaddr3 addr3_src 0 pulse(0 {vdd} {8*tcyc} {ti} {ti} {8*tcyc-ti} {16*tcyc})
ven    en_src    0 pulse(0 {vdd} {ten}         {ti} {ti} {tenw-ti}  {tcyc})
vwle   wle_src   0 pulse(0 {vdd} {ten+twle}    {ti} {ti} {twlew-ti} {tcyc})
vrrdv  rrdv_src  0 {vdd}
raddr0 addr0_src a0      500
raddr1 addr1_src a1      500
raddr2 addr2_src a2      500
raddr3 addr3_src a3      500
ren    en_src    en      500
rwle   wle_src   wle     500
rrrdv  rrdv_src  rrdv_en 500

* --------------------------------------------------------------------------
* Decoder and row loads
* --------------------------------------------------------------------------
xdec a0 a1 a2 a3 en wle rrdv_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vddh 0 ninrow_rowdec

* One row as the decoder sees it: the 32 pass gates and wire on wl, and the
* supply switch on vsel_n. The pass gates' source and drain are grounded, so
* every channel inverts and the load is the heavier one.
.subckt row_load wl vsel_n vddh vddl vss
xswitch vsel_n vcell vddh vddl vss ninrow_vcell_switch
cvcell  vcell  vss 4.8f
cwire   wl     vss 4.8f
xpg0  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg1  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg2  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg3  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg4  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg5  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg6  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg7  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg8  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg9  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg10 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg11 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg12 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg13 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg14 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg15 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg16 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg17 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg18 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg19 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg20 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg21 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg22 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg23 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg24 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg25 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg26 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg27 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg28 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg29 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg30 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
xpg31 vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cell pass gate
.ends row_load

xload0  wl0  vsel_n0  vddh vddl 0 row_load
xload1  wl1  vsel_n1  vddh vddl 0 row_load
xload2  wl2  vsel_n2  vddh vddl 0 row_load
xload3  wl3  vsel_n3  vddh vddl 0 row_load
xload4  wl4  vsel_n4  vddh vddl 0 row_load
xload5  wl5  vsel_n5  vddh vddl 0 row_load
xload6  wl6  vsel_n6  vddh vddl 0 row_load
xload7  wl7  vsel_n7  vddh vddl 0 row_load
xload8  wl8  vsel_n8  vddh vddl 0 row_load
xload9  wl9  vsel_n9  vddh vddl 0 row_load
xload10 wl10 vsel_n10 vddh vddl 0 row_load
xload11 wl11 vsel_n11 vddh vddl 0 row_load
xload12 wl12 vsel_n12 vddh vddl 0 row_load
xload13 wl13 vsel_n13 vddh vddl 0 row_load
xload14 wl14 vsel_n14 vddh vddl 0 row_load
xload15 wl15 vsel_n15 vddh vddl 0 row_load

* --------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------
.save v(en) v(rrdv_en) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(vsel_n0) v(vsel_n1) v(vsel_n2) v(vsel_n3) v(vsel_n4) v(vsel_n5) v(vsel_n6) v(vsel_n7)
+ v(vsel_n8) v(vsel_n9) v(vsel_n10) v(vsel_n11) v(vsel_n12) v(vsel_n13) v(vsel_n14) v(vsel_n15)
.tran 10p {tstop} 0 50p

* The decoder measurement reads the levels on the simulator's own points.
* The all-rows run starts from its own operating point with rrdv_en low,
* because rrdv_en only changes while ce is low and the selects then take
* about a nanosecond to settle.
.control
set num_threads=1
run
wrdata decoder.txt v(en) v(rrdv_en) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(vsel_n0) v(vsel_n1) v(vsel_n2) v(vsel_n3) v(vsel_n4) v(vsel_n5) v(vsel_n6) v(vsel_n7)
+ v(vsel_n8) v(vsel_n9) v(vsel_n10) v(vsel_n11) v(vsel_n12) v(vsel_n13) v(vsel_n14) v(vsel_n15)

* all-rows mode
alter vrrdv dc=0
tran 10p $&theld 0 50p
wrdata decoder_held.txt v(en) v(rrdv_en) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(vsel_n0) v(vsel_n1) v(vsel_n2) v(vsel_n3) v(vsel_n4) v(vsel_n5) v(vsel_n6) v(vsel_n7)
+ v(vsel_n8) v(vsel_n9) v(vsel_n10) v(vsel_n11) v(vsel_n12) v(vsel_n13) v(vsel_n14) v(vsel_n15)
quit
.endc
.end
