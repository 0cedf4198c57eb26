* ==========================================================================
* ninrow.sp  Ninrow 16x16 RRDV SRAM macro top
* ==========================================================================
.include ninrow_ctrl.sp
.include ninrow_rowdec.sp
.include ninrow_replica.sp
.include ninrow_array.sp
.include ninrow_column.sp
.include ninrow_wires.sp

.subckt ninrow clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ tap0 tap1 tap2 rrdv_en vddh vddl vss

* control
xctrl clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ tap0 tap1 tap2 rrdv_en vok rdone wloff a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 en wle pre wen se rrdv clk_n clk_b dclk_n dclk_b vddh vss ninrow_ctrl

* rows
xrowdec a0 a1 a2 a3 en wle rrdv
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vddh vss ninrow_rowdec

* replica
xreplica en wle pre t0 t1 t2 rrdv vok rdone wloff vddh vddl vss ninrow_replica

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ vcell0 vcell1 vcell2 vcell3 vcell4 vcell5 vcell6 vcell7 vcell8 vcell9 vcell10 vcell11 vcell12 vcell13 vcell14 vcell15
+ vddh vddl vss ninrow_array

* columns
xcolumn0  bl0  blb0  pre wen se d0  dout0  vddh vss ninrow_column
xcolumn1  bl1  blb1  pre wen se d1  dout1  vddh vss ninrow_column
xcolumn2  bl2  blb2  pre wen se d2  dout2  vddh vss ninrow_column
xcolumn3  bl3  blb3  pre wen se d3  dout3  vddh vss ninrow_column
xcolumn4  bl4  blb4  pre wen se d4  dout4  vddh vss ninrow_column
xcolumn5  bl5  blb5  pre wen se d5  dout5  vddh vss ninrow_column
xcolumn6  bl6  blb6  pre wen se d6  dout6  vddh vss ninrow_column
xcolumn7  bl7  blb7  pre wen se d7  dout7  vddh vss ninrow_column
xcolumn8  bl8  blb8  pre wen se d8  dout8  vddh vss ninrow_column
xcolumn9  bl9  blb9  pre wen se d9  dout9  vddh vss ninrow_column
xcolumn10 bl10 blb10 pre wen se d10 dout10 vddh vss ninrow_column
xcolumn11 bl11 blb11 pre wen se d11 dout11 vddh vss ninrow_column
xcolumn12 bl12 blb12 pre wen se d12 dout12 vddh vss ninrow_column
xcolumn13 bl13 blb13 pre wen se d13 dout13 vddh vss ninrow_column
xcolumn14 bl14 blb14 pre wen se d14 dout14 vddh vss ninrow_column
xcolumn15 bl15 blb15 pre wen se d15 dout15 vddh vss ninrow_column

* periphery wire loads
xwires clk_n clk_b dclk_n dclk_b en pre wen se wle rrdv a0 a1 a2 a3
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 vok rdone wloff vss ninrow_wires

.ends ninrow
