Ninrow idle power from a settled start, rows at VDDL and at VDDH
* ==========================================================================
* idle_settled.sp  Idle power from a settled start in both states
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow.sp
.include macro.inc
* rrdv=1: idle rows at VDDL; rrdv=0: every row held at VDDH
.param rrdv=1
.param vcellv={rrdv*vddl + (1-rrdv)*vdd}

* --------------------------------------------------------------------------
* Idle inputs
* --------------------------------------------------------------------------
vclk    clk    0 0
vce     ce     0 0
vwe     we     0 0
vaddr0  addr0  0 0
vaddr1  addr1  0 0
vaddr2  addr2  0 0
vaddr3  addr3  0 0
vdin0   din0   0 0
vdin1   din1   0 0
vdin2   din2   0 0
vdin3   din3   0 0
vdin4   din4   0 0
vdin5   din5   0 0
vdin6   din6   0 0
vdin7   din7   0 0
vdin8   din8   0 0
vdin9   din9   0 0
vdin10  din10  0 0
vdin11  din11  0 0
vdin12  din12  0 0
vdin13  din13  0 0
vdin14  din14  0 0
vdin15  din15  0 0
vtap0   tap0   0 0
vtap1   tap1   0 0
vtap2   tap2   0 0
vrrdv   rrdv_en 0 {rrdv*vdd}

* --------------------------------------------------------------------------
* Settled start
* --------------------------------------------------------------------------
* Every cell's q and each output latch are held by .ic through the operating
* point, which then places the floating bit lines at their leakage balance.
* .nodeset left the cells metastable, and so did the latches without an .ic.
.include stim/idle_settled_preload.inc

* ngspice puts gmin across every junction, and its default of 1e-12 S carries
* more current than the leakage into the floating nodes at 25 C and below.
.options gmin=1e-15


* --------------------------------------------------------------------------
* Both states, each from its own operating point
* --------------------------------------------------------------------------
.control
set num_threads=1
set vectors = ( v(vddh) i(vvddh) v(vddl) i(vvddl) v(rrdv_en) v(xdut.vcell0) v(xdut.vcell15)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
+ v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14)
+ v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5)
+ v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12)
+ v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xarray.xcell_r0_c0_q) v(xdut.xarray.xcell_r0_c0_qb) v(xdut.xarray.xcell_r1_c1_q)
+ v(xdut.xarray.xcell_r1_c1_qb) v(xdut.xarray.xcell_r2_c2_q) v(xdut.xarray.xcell_r2_c2_qb)
+ v(xdut.xarray.xcell_r3_c3_q) v(xdut.xarray.xcell_r3_c3_qb) v(xdut.xarray.xcell_r4_c4_q)
+ v(xdut.xarray.xcell_r4_c4_qb) v(xdut.xarray.xcell_r5_c5_q) v(xdut.xarray.xcell_r5_c5_qb)
+ v(xdut.xarray.xcell_r6_c6_q) v(xdut.xarray.xcell_r6_c6_qb) v(xdut.xarray.xcell_r7_c7_q)
+ v(xdut.xarray.xcell_r7_c7_qb) v(xdut.xarray.xcell_r8_c8_q) v(xdut.xarray.xcell_r8_c8_qb)
+ v(xdut.xarray.xcell_r9_c9_q) v(xdut.xarray.xcell_r9_c9_qb) v(xdut.xarray.xcell_r10_c10_q)
+ v(xdut.xarray.xcell_r10_c10_qb) v(xdut.xarray.xcell_r11_c11_q) v(xdut.xarray.xcell_r11_c11_qb)
+ v(xdut.xarray.xcell_r12_c12_q) v(xdut.xarray.xcell_r12_c12_qb) v(xdut.xarray.xcell_r13_c13_q)
+ v(xdut.xarray.xcell_r13_c13_qb) v(xdut.xarray.xcell_r14_c14_q) v(xdut.xarray.xcell_r14_c14_qb)
+ v(xdut.xarray.xcell_r15_c15_q) v(xdut.xarray.xcell_r15_c15_qb) )
alterparam rrdv=1
reset
save $vectors
tran 1n 6u 0 20n
wrdata settled_rrdv.txt $vectors
alterparam rrdv=0
reset
save $vectors
tran 1n 6u 0 20n
wrdata settled_vddh.txt $vectors
quit
.endc
.end
