Ninrow read noise margin of one cell at 90% of VDDH
* ==========================================================================
* read_snm.sp  Read butterfly of one cell with the word line open
* ==========================================================================
.param vdd=1.8 vddl=0.7
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_bitcell.sp

* --------------------------------------------------------------------------
* Precharge level
* --------------------------------------------------------------------------
* The column load is copied as a diode-connected nfet_01v8_lvt from VDDH. It
* sinks 0.1 uA, about the current left in a load that has charged 25 fF of
* bit line for a 10 ns precharge phase (C n kT/q / t). A smaller current
* gives a higher level and a harder read.
vvddh   vddh   0  {vdd}
xload   vddh vddh level 0  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
iload   level  0  0.1u

* --------------------------------------------------------------------------
* Cell under read
* --------------------------------------------------------------------------
vvcell  vcell  0  {0.9*vdd}
vwl     wl     0  {vdd}
vbl     bl     0  {vdd}
vblb    blb    0  {vdd}
xcell   bl blb wl vcell 0  ninrow_bitcell

* --------------------------------------------------------------------------
* Read current
* --------------------------------------------------------------------------
* A second cell at full VDDH with qb held high gives the current that a '0'
* draws from its bit line at the precharge level.
vvread     vread     0  {vdd}
vbl_read   bl_read   0  {vdd}
vblb_read  blb_read  0  {vdd}
vhold      xread.qb  0  {vdd}
xread      bl_read blb_read wl vread 0  ninrow_bitcell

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

* bit lines to the load level
op
let vlevel = v(level)
if vlevel < 0.5 or vlevel > @vvddh[dc]
  echo "read_snm: precharge level out of range"
  quit 1
end
set level = $&vlevel
alter vbl       dc = $level
alter vblb      dc = $level
alter vbl_read  dc = $level
alter vblb_read dc = $level
echo "precharge_v = $level"

* read current at that level
* A cell that its own read disturbs gives no read current, but its margin is
* still taken below, so only the current is left out.
op
let iread = -1e6 * i(vbl_read)
if iread < 1 or v(xread.q) > 0.5 * $level
  echo "read_snm: the read flips the cell, so no read current is given"
else
  echo "iread_ua = $&iread"
end

* butterfly
dc vforce_q 0 $&vtop 1m
wrdata snm_q.dat v(xcell.qb)

alter rforce_q  1e15
alter rforce_qb 1e-3
dc vforce_qb 0 $&vtop 1m
wrdata snm_qb.dat v(xcell.q)
.endc

.end
