* ==========================================================================
* supplies.inc  Solver and supplies of the macro benches
* ==========================================================================

* solver
* Gear integration, because the trapezoidal rule rings on the 500 ohm input
* nodes at long idle steps. KLU is faster on the whole macro.
.options method=gear klu

* supplies
vvddh vddh_src 0 {vdd}
rvddh vddh_src vddh 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
