Ninrow drawn array idle leakage with rows at VDDL then at VDDH
* ==========================================================================
* array_leakage.sp  Idle power of the extracted array alone
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7
.include ../spice/ninrow_array.sp

* solver
* Gear integration, as in the macro benches, for the long idle steps.
.options method=gear klu

* Floating bit lines take tens of microseconds to settle at ff and 125 C.
.param tstate=30u

* array, alone
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6
+ vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15 vcell0 vcell1 vcell2
+ vcell3 vcell4 vcell5 vcell6 vcell7 vcell8 vcell9 vcell10 vcell11 vcell12 vcell13 vcell14 vcell15
+ vddh vddl 0 ninrow_array

* supplies
vvddh vddh_src 0 {vdd}
rvddh vddh_src vddh 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10

* word lines held low, row selects high then low; bit lines float
vwl wl_src 0 0
rwl0  wl_src wl0  500
rwl1  wl_src wl1  500
rwl2  wl_src wl2  500
rwl3  wl_src wl3  500
rwl4  wl_src wl4  500
rwl5  wl_src wl5  500
rwl6  wl_src wl6  500
rwl7  wl_src wl7  500
rwl8  wl_src wl8  500
rwl9  wl_src wl9  500
rwl10 wl_src wl10 500
rwl11 wl_src wl11 500
rwl12 wl_src wl12 500
rwl13 wl_src wl13 500
rwl14 wl_src wl14 500
rwl15 wl_src wl15 500
vsel vsel_src 0 pwl(0 {vdd} {tstate} {vdd} {tstate+150p} 0)
rsel0  vsel_src vsel_n0  500
rsel1  vsel_src vsel_n1  500
rsel2  vsel_src vsel_n2  500
rsel3  vsel_src vsel_n3  500
rsel4  vsel_src vsel_n4  500
rsel5  vsel_src vsel_n5  500
rsel6  vsel_src vsel_n6  500
rsel7  vsel_src vsel_n7  500
rsel8  vsel_src vsel_n8  500
rsel9  vsel_src vsel_n9  500
rsel10 vsel_src vsel_n10 500
rsel11 vsel_src vsel_n11 500
rsel12 vsel_src vsel_n12 500
rsel13 vsel_src vsel_n13 500
rsel14 vsel_src vsel_n14 500
rsel15 vsel_src vsel_n15 500

* checkerboard, row r holding 16'hAAAA for even r and 16'h5555 for odd r
.include stim/array_leakage_preload.inc

.save v(vddh) i(vvddh) v(vddl) i(vvddl) v(vsel_n0) v(vcell0) v(vcell1) v(vcell2) v(vcell3) v(vcell4)
+ v(vcell5) v(vcell6) v(vcell7) v(vcell8) v(vcell9) v(vcell10) v(vcell11) v(vcell12) v(vcell13)
+ v(vcell14) v(vcell15)
.save v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12)
+ v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8)
+ v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)
.tran 1n {2*tstate} 0 20n

.control
set num_threads=1
run
wrdata array_leakage.txt v(vddh) i(vvddh) v(vddl) i(vvddl) v(vsel_n0) v(vcell0) v(vcell1) v(vcell2)
+ v(vcell3) v(vcell4) v(vcell5) v(vcell6) v(vcell7) v(vcell8) v(vcell9) v(vcell10) v(vcell11)
+ v(vcell12) v(vcell13) v(vcell14) v(vcell15) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6)
+ v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2)
+ v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13)
+ v(blb14) v(blb15)
quit
.endc
.end
