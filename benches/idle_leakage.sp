Ninrow idle leakage power with rows at VDDL and at VDDH
* ==========================================================================
* idle_leakage.sp  Idle power, rows at VDDL then at VDDH
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7 tapcode=4
.include ../spice/ninrow.sp
.include macro.inc
* Floating bit lines take tens of microseconds to settle at ff and 125 C.
.param tstate=30u
.include stim/idle_leakage.inc
.include stim/idle_leakage_preload.inc

.save v(vddh) i(vvddh) v(vddl) i(vvddl) v(rrdv_en) v(xdut.vcell0) v(xdut.vcell15)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8)
+ v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0)
+ v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8)
+ v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xdut.se) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.tran 1n {2*tstate} 0 20n

.control
run
wrdata leakage.txt v(vddh) i(vvddh) v(vddl) i(vvddl) v(rrdv_en) v(xdut.vcell0) v(xdut.vcell15) v(xdut.bl0) v(xdut.bl1)
+ v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10)
+ v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2)
+ v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10)
+ v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14)
+ v(dout15)
quit
.endc
.end
