Ninrow rows 0 and 15 with rrdv_en low and no VDDL
* ==========================================================================
* no_vddl.sp  Edge rows with every row at VDDH, VDDL absent
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7 tapcode=4
.include ../spice/ninrow.sp
.include stim/no_vddl.inc
.include stim/edge_rows_kept.inc

* solver
.options method=gear klu

* supplies
* The retention rail is absent: its pin only sees a leak to ground.
vvddh vddh_src 0 {vdd}
rvddh vddh_src vddh 1
rvddl vddl 0 1g

.include dut.inc

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15) v(vddl)
.save v(xdut.se) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.tran 0.5n {tstop} 0 250p

.control
run
meas tran vddl_max max v(vddl)
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
+ v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata readback.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
