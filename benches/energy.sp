Ninrow supply energy by block and net for alternating writes and reads
* ==========================================================================
* energy.sp  Energy of a write and read pair by block and net
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7 tapcode=4
.include ../spice/ninrow.sp
.include stim/rw_power.inc

* Every cell starts holding a word, the inverse of the one that the stimulus
* writes into its row. Cells left on their balanced points draw from VDDL
* until they resolve, and that draw would be netted against the charge that
* the accessed rows return.
.include stim/rw_power_preload.inc

* The macro instance, its metered copy of the top, the supply source of each
* block and the saves of the meters are added by benches/measure/energy.py,
* which writes them from spice/ninrow.sp at every run.

.include supplies.inc
.include loads.inc

.save v(vddh) i(vvddh) v(vddl) i(vvddl) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xdut.se) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.tran 10p {tstop} 0 50p

* Every saved vector goes to one file under a header of names, because the
* meters' names come from the top. The integrals are taken by the
* measurement on the simulator's points, since ngspice's integ departs from
* the trapezoid rule by about 1% on a switching supply current and the blocks
* must add up to the pin figure of rw_power.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt all
quit
.endc
.end
