Ninrow hold static noise margin of one cell at VDDL
* ==========================================================================
* hold_snm.sp  Hold butterfly of one cell at VDDL
* ==========================================================================
.param vdd=1.8 vddl=0.7
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_bitcell.sp

* --------------------------------------------------------------------------
* Idle cell
* --------------------------------------------------------------------------
* Both bit lines sit at 0 V because idle bit lines float and leak down, so
* the high node loses charge through its pass gate as well as its pull-down.
vvcell  vcell  0  {vddl}
vwl     wl     0  0
vbl     bl     0  0
vblb    blb    0  0
xcell   bl blb wl vcell 0  ninrow_bitcell

* --------------------------------------------------------------------------
* Node forcing
* --------------------------------------------------------------------------
* Each storage node is forced in turn on the same instance, so the mismatch
* draw is shared by both curves. The idle source is parked behind 1e15 ohm.
vforce_q   force_q   0  0
vforce_qb  force_qb  0  0
rforce_q   force_q   xcell.q   1e-3
rforce_qb  force_qb  xcell.qb  1e15

.control
set wr_singlescale
set wr_vecnames
let vtop = @vvcell[dc]

dc vforce_q 0 $&vtop 1m
wrdata snm_q.dat v(xcell.qb)

alter rforce_q  1e15
alter rforce_qb 1e-3
dc vforce_qb 0 $&vtop 1m
wrdata snm_qb.dat v(xcell.q)
.endc

.end
