Ninrow edge rows 0 and 15 with the others kept
* ==========================================================================
* edge_rows.sp  Rows 0 and 15 written and read, others kept
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7 tapcode=4
.include ../spice/ninrow.sp
.include macro.inc
.include stim/edge_rows.inc
.include stim/edge_rows_kept.inc

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xdut.se) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.tran 0.5n {tstop} 0 250p

* data out on the 0.5 ns grid only, to keep the file small
.control
run
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
wrdata readback.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
