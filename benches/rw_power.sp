Ninrow supply power for alternating writes and reads
* ==========================================================================
* rw_power.sp  Average power, alternating writes and reads
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7 tapcode=4
.include ../spice/ninrow.sp
.include macro.inc
.include stim/rw_power.inc

* Every cell starts holding a word, the inverse of the one that the stimulus
* writes into its row. Cells left on their balanced points draw from VDDL
* until they resolve, and that draw would be netted against the charge that
* the accessed rows return.
.include stim/rw_power_preload.inc

.save v(vddh) i(vvddh) v(vddl) i(vvddl) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xdut.se) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.tran 10p {tstop} 0 50p

.control
run
wrdata power.txt v(vddh) i(vvddh) v(vddl) i(vvddl) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
