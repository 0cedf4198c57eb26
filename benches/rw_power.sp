Ninrow supply power for alternating writes and reads
* ==========================================================================
* rw_power.sp  Average power, alternating writes and reads
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow.sp
.include macro.inc
.include stim/rw_power.inc

.save v(vddh) i(vvddh) v(vddl) i(vvddl) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 10p {tstop} 0 50p

.control
run
wrdata power.txt v(vddh) i(vvddh) v(vddl) i(vvddl) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
