* ==========================================================================
* ninrow_sa.sp  StrongARM sense amplifier with output latch
* ==========================================================================
.subckt ninrow_sa bl blb se q vddh vss

* input pair and tail
* L = 0.4 is used because the halo implant raises the threshold at shorter
* lengths (24 mV lower than L = 0.3 at fs and -40 C). W x L = 1.6 um2 keeps
* the pair's share of the offset near 6 mV. A weak tail lets the tail node
* rise at ff, so the pair works at a lower overdrive and passes less of the
* latch mismatch to the input.
xin0  x0    bl    tail vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.40 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ offset and overdrive
xin1  x1    blb   tail vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.40 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ offset and overdrive
xtail tail  se    vss  vss  sky130_fd_pr__nfet_01v8     w=0.60 l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ offset at ff, 0.62 ns on floating lines at ss

* kickback compensation
* The bit lines float when se rises, and the pair's channel and drain edges
* pull the high line down: by 232 mV at ss and 222 mV at fs cold with the
* earlier, smaller pair and no compensation (design failure notes, section
* 21), and the present pair is larger. Each line carries an nfet
* with its gate on se and its source and drain on the line. As se rises, its
* overlaps and, at the cold corners, its channel give most of that back. The
* gate is low while the lines are restored, so it has no channel then and
* adds little bit-line capacitance. It is sized with the pair, whose kickback
* it offsets.
xcm0  bl    se    bl   vss  sky130_fd_pr__nfet_01v8_lvt w=2.20 l=0.15 ad=0.638  as=0.638  pd=4.98 ps=4.98 $ 160 mV overdrive at fs cold
xcm1  blb   se    blb  vss  sky130_fd_pr__nfet_01v8_lvt w=2.20 l=0.15 ad=0.638  as=0.638  pd=4.98 ps=4.98 $ 160 mV overdrive at fs cold

* regenerative latch
* At ff the bit lines precharge to about 1.52 V, and the pair drops into
* triode once x0 and x1 fall, so about half of the latch nfets' threshold
* mismatch reaches the input. Low-threshold latch nfets hold x0 and x1 higher
* while the latch takes over. Larger or longer nfets cost more charge on x0
* and x1 than they take off the offset.
xln0  out_n out_p x0   vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.20 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ offset at ff
xln1  out_p out_n x1   vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.20 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ offset at ff
xlp0  out_n out_p vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the nfets decide first
xlp1  out_p out_n vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the nfets decide first

* reset
xrs0  out_n se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrs1  out_p se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrs2  x0    se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrs3  x1    se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output inverters
* The latch is driven through inverters, so that out_n and out_p see the same
* load whatever word the latch holds.
xi0p  set   out_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for idle leakage
xi0n  set   out_n vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xi1p  reset out_p vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for idle leakage
xi1n  reset out_p vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output latch
xsn   qb    set   vss  vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overrides xbp at ss
xrn   q     reset vss  vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overrides xqp at ss
xqp   q     qb    vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives q high, hvt for idle leakage
xqn   q     qb    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xbp   qb    q     vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only, so xsn wins sooner
xbn   qb    q     vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only

.ends ninrow_sa
