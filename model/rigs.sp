* ==========================================================================
* rigs.sp  Each block with the loads of its receivers
* ==========================================================================
.include ../spice/ninrow_ctrl.sp
.include ../spice/ninrow_rowdec.sp
.include ../spice/ninrow_vcell_switch.sp
.include ../spice/ninrow_replica.sp
.include ../spice/ninrow_column.sp
.include ../spice/ninrow_bitcell.sp
.include ../spice/ninrow_wires.sp

* Control, address 5 and tap code 0 latched, with its wires and the
* receivers' input charge on its outputs
.subckt ctrl_rig clk we din vok rdone wloff en wle pre wen se vddh
xctrl clk vddh we vddh 0 vddh 0
+ din din din din din din din din din din din din din din din din
+ 0 0 0 vddh vok rdone wloff a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 en wle pre wen se rrdv clk_n clk_b dclk_n dclk_b vddh 0 ninrow_ctrl
xwires clk_n clk_b dclk_n dclk_b en pre wen se wle rrdv a0 a1 a2 a3
+ 0 0 0 0 0 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 0 0 0 0 ninrow_wires
cen  en  0 {cen}
cwle wle 0 {cwle}
cpre pre 0 {cpre}
cwen wen 0 {cwen}
cse  se  0 {cse}
cd0  d0  0 {cd}
cd1  d1  0 {cd}
cd2  d2  0 {cd}
cd3  d3  0 {cd}
cd4  d4  0 {cd}
cd5  d5  0 {cd}
cd6  d6  0 {cd}
cd7  d7  0 {cd}
cd8  d8  0 {cd}
cd9  d9  0 {cd}
cd10 d10 0 {cd}
cd11 d11 0 {cd}
cd12 d12 0 {cd}
cd13 d13 0 {cd}
cd14 d14 0 {cd}
cd15 d15 0 {cd}
.ends ctrl_rig

* Replica at one tap code, with the control's input charge on its outputs
.subckt replica_rig en wle pre tap vok rdone wloff vddh vddl
xrep en wle pre tap tap tap vddh vok rdone wloff vddh vddl 0 ninrow_replica
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 vok rdone wloff 0 ninrow_wires
cvok   vok   0 {cvok}
crdone rdone 0 {crdone}
cwloff wloff 0 {cwloff}
.ends replica_rig

* Row decoder at address 5 into row 5: the extracted word-line and cell
* supply wiring, the row switch and the row's 16 cells
.subckt row_rig en wle wl vsel vcell vbl vddh vswh vswl vddl
xdec vddh 0 vddh 0 en wle vddh
+ wl0 wl1 wl2 wl3 wl4 wl wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vs0 vs1 vs2 vs3 vs4 vsel vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vddh 0 ninrow_rowdec
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 ninrow_wires
xsw vsel vcell vswh vswl 0 ninrow_vcell_switch
cwl    wl    0 {cwl}
cvcell vcell 0 {cvcell}
xc0  vbl vbl wl vcell 0 ninrow_bitcell
xc1  vbl vbl wl vcell 0 ninrow_bitcell
xc2  vbl vbl wl vcell 0 ninrow_bitcell
xc3  vbl vbl wl vcell 0 ninrow_bitcell
xc4  vbl vbl wl vcell 0 ninrow_bitcell
xc5  vbl vbl wl vcell 0 ninrow_bitcell
xc6  vbl vbl wl vcell 0 ninrow_bitcell
xc7  vbl vbl wl vcell 0 ninrow_bitcell
xc8  vbl vbl wl vcell 0 ninrow_bitcell
xc9  vbl vbl wl vcell 0 ninrow_bitcell
xc10 vbl vbl wl vcell 0 ninrow_bitcell
xc11 vbl vbl wl vcell 0 ninrow_bitcell
xc12 vbl vbl wl vcell 0 ninrow_bitcell
xc13 vbl vbl wl vcell 0 ninrow_bitcell
xc14 vbl vbl wl vcell 0 ninrow_bitcell
xc15 vbl vbl wl vcell 0 ninrow_bitcell
.ic v(xc0.q)=0  v(xc1.q)={vddl}  v(xc2.q)=0  v(xc3.q)={vddl}  v(xc4.q)=0  v(xc5.q)={vddl}
+ v(xc6.q)=0  v(xc7.q)={vddl}  v(xc8.q)=0  v(xc9.q)={vddl}  v(xc10.q)=0 v(xc11.q)={vddl}
+ v(xc12.q)=0 v(xc13.q)={vddl} v(xc14.q)=0 v(xc15.q)={vddl}
.ends row_rig

* One column with its 16 cells and extracted bit-line wiring. Cell 5 is the
* accessed one. nbl and nblb are the lines of the neighbouring columns that
* run beside bl and blb.
.subckt column_rig bl blb wl vcell pre wen se d dout nbl nblb vddh vddl
xcol bl blb pre wen se d dout vddh 0 ninrow_column
cbl   bl  0    {cbl-cpair-cnext}
cblb  blb 0    {cbl-cpair-cnext}
cpair bl  blb  {cpair}
cnbl  bl  nbl  {cnext}
cnblb blb nblb {cnext}
cdout dout 0   15f
xc5  bl blb wl vcell 0 ninrow_bitcell
xc0  bl blb 0  vddl  0 ninrow_bitcell
xc1  bl blb 0  vddl  0 ninrow_bitcell
xc2  bl blb 0  vddl  0 ninrow_bitcell
xc3  bl blb 0  vddl  0 ninrow_bitcell
xc4  bl blb 0  vddl  0 ninrow_bitcell
xc6  bl blb 0  vddl  0 ninrow_bitcell
xc7  bl blb 0  vddl  0 ninrow_bitcell
xc8  bl blb 0  vddl  0 ninrow_bitcell
xc9  bl blb 0  vddl  0 ninrow_bitcell
xc10 bl blb 0  vddl  0 ninrow_bitcell
xc11 bl blb 0  vddl  0 ninrow_bitcell
xc12 bl blb 0  vddl  0 ninrow_bitcell
xc13 bl blb 0  vddl  0 ninrow_bitcell
xc14 bl blb 0  vddl  0 ninrow_bitcell
xc15 bl blb 0  vddl  0 ninrow_bitcell
.ic v(xc0.q)=0  v(xc1.q)=0  v(xc2.q)=0  v(xc3.q)=0  v(xc4.q)=0  v(xc6.q)=0  v(xc7.q)=0
+ v(xc8.q)=0 v(xc9.q)=0 v(xc10.q)=0 v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0
.ends column_rig

* One data latch, open as in the low phase of a write, into its data line
* and the write driver's input charge
.subckt latch_rig din q vddh
xlatch din vddh 0 q vddh 0 ninrow_latch
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ q 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 ninrow_wires
cd q 0 {cd}
.ends latch_rig
