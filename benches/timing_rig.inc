* ==========================================================================
* timing_rig.inc  Control, decoder, replica, one row and the columns
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
* The control, decoder and replica have their own VDDH source for energy.
vvddh  vddh_src  0 {vdd}
rvddh  vddh_src  vddh  1
vvddc  vddc_src  0 {vdd}
rvddc  vddc_src  vddc  1
vvddl  vddl_src  0 {vddl}
rvddl  vddl_src  vddl  10
vlevel level     0 {vdd/2}
vhigh  high      0 {0.9*vdd}

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------
* Write row 5 at 10 ns, read it at 30 ns and 50 ns, then idle with clk and ce
* low. Even columns are written with ones and odd ones with dodd. Inputs change
* on the falling edge of clk.
.param tc=100p ti=150p
vclk clk_src 0 pwl(0 0 10n 0 {10n+tc} {vdd} 20n {vdd} {20n+tc} 0 30n 0 {30n+tc} {vdd}
+ 40n {vdd} {40n+tc} 0 50n 0 {50n+tc} {vdd} 60n {vdd} {60n+tc} 0)
vce  ce_src  0 pwl(0 0 1n 0 {1n+ti} {vdd} 60n {vdd} {60n+ti} 0)
vwe  we_src  0 pwl(0 {vdd} 20n {vdd} {20n+ti} 0)
vdin din_src 0 pwl(0 {vdd} 20n {vdd} {20n+ti} 0)
vdodd dodd_src 0 pwl(0 {dodd*vdd} 20n {dodd*vdd} {20n+ti} 0)
rclk clk_src clk  100
rce  ce_src  ce   500
rwe  we_src  we   500
rdin din_src din0 500
rdodd dodd_src dodd 500
* addr 5, RRDV on, tap code from the deck
vone one 0 {vdd}
rone one hi 500
vtap0 tap0_src 0 {vdd*(tapcode-2*floor(tapcode/2))}
vtap1 tap1_src 0 {vdd*(floor(tapcode/2)-2*floor(tapcode/4))}
vtap2 tap2_src 0 {vdd*floor(tapcode/4)}
rtap0 tap0_src tap0 500
rtap1 tap1_src tap1 500
rtap2 tap2_src tap2 500

* --------------------------------------------------------------------------
* Blocks under test
* --------------------------------------------------------------------------
xctrl clk ce we hi 0 hi 0
+ din0 dodd din0 dodd din0 dodd din0 dodd din0 dodd din0 dodd din0 dodd din0 dodd
+ tap0 tap1 tap2 hi vok rdone wloff a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 en wle pre wen se rrdv clk_n clk_b dclk_n dclk_b vddc 0 ninrow_ctrl
xdec a0 a1 a2 a3 en wle rrdv
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vddc 0 ninrow_rowdec
xrep en wle pre t0 t1 t2 rrdv vok rdone wloff vddc vddl 0 ninrow_replica
xwires clk_n clk_b dclk_n dclk_b en pre wen se wle rrdv a0 a1 a2 a3
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 vok rdone wloff 0 ninrow_wires

* --------------------------------------------------------------------------
* Row 5 and the columns
* --------------------------------------------------------------------------
xsw5 vsel_n5 vcell5 vddh vddl 0 ninrow_vcell_switch
cwl5    wl5    0 {cwl}
cvcell5 vcell5 0 {cvcell}

* row 5, one cell a column
xcell5_0  bl0  blb0  wl5 vcell5 0 ninrow_bitcell
xcell5_1  bl1  blb1  wl5 vcell5 0 ninrow_bitcell
xcell5_2  bl2  blb2  wl5 vcell5 0 ninrow_bitcell
xcell5_3  bl3  blb3  wl5 vcell5 0 ninrow_bitcell
xcell5_4  bl4  blb4  wl5 vcell5 0 ninrow_bitcell
xcell5_5  bl5  blb5  wl5 vcell5 0 ninrow_bitcell
xcell5_6  bl6  blb6  wl5 vcell5 0 ninrow_bitcell
xcell5_7  bl7  blb7  wl5 vcell5 0 ninrow_bitcell
xcell5_8  bl8  blb8  wl5 vcell5 0 ninrow_bitcell
xcell5_9  bl9  blb9  wl5 vcell5 0 ninrow_bitcell
xcell5_10 bl10 blb10 wl5 vcell5 0 ninrow_bitcell
xcell5_11 bl11 blb11 wl5 vcell5 0 ninrow_bitcell
xcell5_12 bl12 blb12 wl5 vcell5 0 ninrow_bitcell
xcell5_13 bl13 blb13 wl5 vcell5 0 ninrow_bitcell
xcell5_14 bl14 blb14 wl5 vcell5 0 ninrow_bitcell
xcell5_15 bl15 blb15 wl5 vcell5 0 ninrow_bitcell

* the other rows of columns 0 and 1, retaining at VDDL
xcell0_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell1_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell2_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell3_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell4_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell6_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell7_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell8_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell9_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell10_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell11_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell12_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell13_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell14_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell15_0 bl0 blb0 0 vddl 0 ninrow_bitcell
xcell0_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell1_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell2_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell3_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell4_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell6_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell7_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell8_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell9_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell10_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell11_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell12_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell13_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell14_1 bl1 blb1 0 vddl 0 ninrow_bitcell
xcell15_1 bl1 blb1 0 vddl 0 ninrow_bitcell

* column periphery, extracted bit-line wiring and dout load
* Each bit line couples to its pair and to the next column's other line, as
* drawn. The lines at the array's edges have a dummy track instead.
xcol0  bl0  blb0  pre wen se d0  dout0  vddh 0 ninrow_column
xcol1  bl1  blb1  pre wen se d1  dout1  vddh 0 ninrow_column
xcol2  bl2  blb2  pre wen se d2  dout2  vddh 0 ninrow_column
xcol3  bl3  blb3  pre wen se d3  dout3  vddh 0 ninrow_column
xcol4  bl4  blb4  pre wen se d4  dout4  vddh 0 ninrow_column
xcol5  bl5  blb5  pre wen se d5  dout5  vddh 0 ninrow_column
xcol6  bl6  blb6  pre wen se d6  dout6  vddh 0 ninrow_column
xcol7  bl7  blb7  pre wen se d7  dout7  vddh 0 ninrow_column
xcol8  bl8  blb8  pre wen se d8  dout8  vddh 0 ninrow_column
xcol9  bl9  blb9  pre wen se d9  dout9  vddh 0 ninrow_column
xcol10 bl10 blb10 pre wen se d10 dout10 vddh 0 ninrow_column
xcol11 bl11 blb11 pre wen se d11 dout11 vddh 0 ninrow_column
xcol12 bl12 blb12 pre wen se d12 dout12 vddh 0 ninrow_column
xcol13 bl13 blb13 pre wen se d13 dout13 vddh 0 ninrow_column
xcol14 bl14 blb14 pre wen se d14 dout14 vddh 0 ninrow_column
xcol15 bl15 blb15 pre wen se d15 dout15 vddh 0 ninrow_column
cbl0   bl0   0 {cbl-cpair}
cpair0  bl0   blb0 {cpair}
cblb0  blb0  0 {cbl-cpair-cnext}
cdout0  dout0  0 15f
cbl1   bl1   0 {cbl-cpair-cnext}
cnext1  bl1   blb0 {cnext}
cpair1  bl1   blb1 {cpair}
cblb1  blb1  0 {cbl-cpair-cnext}
cdout1  dout1  0 15f
cbl2   bl2   0 {cbl-cpair-cnext}
cnext2  bl2   blb1 {cnext}
cpair2  bl2   blb2 {cpair}
cblb2  blb2  0 {cbl-cpair-cnext}
cdout2  dout2  0 15f
cbl3   bl3   0 {cbl-cpair-cnext}
cnext3  bl3   blb2 {cnext}
cpair3  bl3   blb3 {cpair}
cblb3  blb3  0 {cbl-cpair-cnext}
cdout3  dout3  0 15f
cbl4   bl4   0 {cbl-cpair-cnext}
cnext4  bl4   blb3 {cnext}
cpair4  bl4   blb4 {cpair}
cblb4  blb4  0 {cbl-cpair-cnext}
cdout4  dout4  0 15f
cbl5   bl5   0 {cbl-cpair-cnext}
cnext5  bl5   blb4 {cnext}
cpair5  bl5   blb5 {cpair}
cblb5  blb5  0 {cbl-cpair-cnext}
cdout5  dout5  0 15f
cbl6   bl6   0 {cbl-cpair-cnext}
cnext6  bl6   blb5 {cnext}
cpair6  bl6   blb6 {cpair}
cblb6  blb6  0 {cbl-cpair-cnext}
cdout6  dout6  0 15f
cbl7   bl7   0 {cbl-cpair-cnext}
cnext7  bl7   blb6 {cnext}
cpair7  bl7   blb7 {cpair}
cblb7  blb7  0 {cbl-cpair-cnext}
cdout7  dout7  0 15f
cbl8   bl8   0 {cbl-cpair-cnext}
cnext8  bl8   blb7 {cnext}
cpair8  bl8   blb8 {cpair}
cblb8  blb8  0 {cbl-cpair-cnext}
cdout8  dout8  0 15f
cbl9   bl9   0 {cbl-cpair-cnext}
cnext9  bl9   blb8 {cnext}
cpair9  bl9   blb9 {cpair}
cblb9  blb9  0 {cbl-cpair-cnext}
cdout9  dout9  0 15f
cbl10  bl10  0 {cbl-cpair-cnext}
cnext10 bl10  blb9 {cnext}
cpair10 bl10  blb10 {cpair}
cblb10 blb10 0 {cbl-cpair-cnext}
cdout10 dout10 0 15f
cbl11  bl11  0 {cbl-cpair-cnext}
cnext11 bl11  blb10 {cnext}
cpair11 bl11  blb11 {cpair}
cblb11 blb11 0 {cbl-cpair-cnext}
cdout11 dout11 0 15f
cbl12  bl12  0 {cbl-cpair-cnext}
cnext12 bl12  blb11 {cnext}
cpair12 bl12  blb12 {cpair}
cblb12 blb12 0 {cbl-cpair-cnext}
cdout12 dout12 0 15f
cbl13  bl13  0 {cbl-cpair-cnext}
cnext13 bl13  blb12 {cnext}
cpair13 bl13  blb13 {cpair}
cblb13 blb13 0 {cbl-cpair-cnext}
cdout13 dout13 0 15f
cbl14  bl14  0 {cbl-cpair-cnext}
cnext14 bl14  blb13 {cnext}
cpair14 bl14  blb14 {cpair}
cblb14 blb14 0 {cbl-cpair-cnext}
cdout14 dout14 0 15f
cbl15  bl15  0 {cbl-cpair-cnext}
cnext15 bl15  blb14 {cnext}
cpair15 bl15  blb15 {cpair}
cblb15 blb15 0 {cbl-cpair}
cdout15 dout15 0 15f

* Every cell of row 5 starts opposite to the word written, so the write flips
* the whole row. Even columns start with 0 on bl and odd ones with qodd.
.ic v(xcell5_0.q)=0 v(xcell5_0.qb)={vddl}
.ic v(xcell5_1.q)={qodd} v(xcell5_1.qb)={vddl-qodd}
.ic v(xcell5_2.q)=0 v(xcell5_2.qb)={vddl}
.ic v(xcell5_3.q)={qodd} v(xcell5_3.qb)={vddl-qodd}
.ic v(xcell5_4.q)=0 v(xcell5_4.qb)={vddl}
.ic v(xcell5_5.q)={qodd} v(xcell5_5.qb)={vddl-qodd}
.ic v(xcell5_6.q)=0 v(xcell5_6.qb)={vddl}
.ic v(xcell5_7.q)={qodd} v(xcell5_7.qb)={vddl-qodd}
.ic v(xcell5_8.q)=0 v(xcell5_8.qb)={vddl}
.ic v(xcell5_9.q)={qodd} v(xcell5_9.qb)={vddl-qodd}
.ic v(xcell5_10.q)=0 v(xcell5_10.qb)={vddl}
.ic v(xcell5_11.q)={qodd} v(xcell5_11.qb)={vddl-qodd}
.ic v(xcell5_12.q)=0 v(xcell5_12.qb)={vddl}
.ic v(xcell5_13.q)={qodd} v(xcell5_13.qb)={vddl-qodd}
.ic v(xcell5_14.q)=0 v(xcell5_14.qb)={vddl}
.ic v(xcell5_15.q)={qodd} v(xcell5_15.qb)={vddl-qodd}
.ic v(xcell0_0.q)=0 v(xcell0_0.qb)={vddl}
.ic v(xcell1_0.q)=0 v(xcell1_0.qb)={vddl}
.ic v(xcell2_0.q)=0 v(xcell2_0.qb)={vddl}
.ic v(xcell3_0.q)=0 v(xcell3_0.qb)={vddl}
.ic v(xcell4_0.q)=0 v(xcell4_0.qb)={vddl}
.ic v(xcell6_0.q)=0 v(xcell6_0.qb)={vddl}
.ic v(xcell7_0.q)=0 v(xcell7_0.qb)={vddl}
.ic v(xcell8_0.q)=0 v(xcell8_0.qb)={vddl}
.ic v(xcell9_0.q)=0 v(xcell9_0.qb)={vddl}
.ic v(xcell10_0.q)=0 v(xcell10_0.qb)={vddl}
.ic v(xcell11_0.q)=0 v(xcell11_0.qb)={vddl}
.ic v(xcell12_0.q)=0 v(xcell12_0.qb)={vddl}
.ic v(xcell13_0.q)=0 v(xcell13_0.qb)={vddl}
.ic v(xcell14_0.q)=0 v(xcell14_0.qb)={vddl}
.ic v(xcell15_0.q)=0 v(xcell15_0.qb)={vddl}
.ic v(xcell0_1.q)=0 v(xcell0_1.qb)={vddl}
.ic v(xcell1_1.q)=0 v(xcell1_1.qb)={vddl}
.ic v(xcell2_1.q)=0 v(xcell2_1.qb)={vddl}
.ic v(xcell3_1.q)=0 v(xcell3_1.qb)={vddl}
.ic v(xcell4_1.q)=0 v(xcell4_1.qb)={vddl}
.ic v(xcell6_1.q)=0 v(xcell6_1.qb)={vddl}
.ic v(xcell7_1.q)=0 v(xcell7_1.qb)={vddl}
.ic v(xcell8_1.q)=0 v(xcell8_1.qb)={vddl}
.ic v(xcell9_1.q)=0 v(xcell9_1.qb)={vddl}
.ic v(xcell10_1.q)=0 v(xcell10_1.qb)={vddl}
.ic v(xcell11_1.q)=0 v(xcell11_1.qb)={vddl}
.ic v(xcell12_1.q)=0 v(xcell12_1.qb)={vddl}
.ic v(xcell13_1.q)=0 v(xcell13_1.qb)={vddl}
.ic v(xcell14_1.q)=0 v(xcell14_1.qb)={vddl}
.ic v(xcell15_1.q)=0 v(xcell15_1.qb)={vddl}

.save v(vddc) v(clk) v(en) v(vsel_n5) v(vcell5) v(wl5) v(rdone) v(se) v(xcell5_0.q) v(dout0)
+ v(level) v(high) i(vvddc)

