* ==========================================================================
* macro.inc  Solver, supplies and macro of the macro benches
* ==========================================================================
.include supplies.inc
.include dut.inc
