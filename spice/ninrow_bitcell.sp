* ==========================================================================
* ninrow_bitcell.sp  6T cell on a per-row supply
* ==========================================================================
.subckt ninrow_bitcell bl blb wl vcell vss

* storage
xpd0 q  qb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ beta 2.4 against the pass gate
xpd1 qb q  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ beta 2.4 against the pass gate
xpu0 q  qb vcell vcell sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, weaker than the pass gate
xpu1 qb q  vcell vcell sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, weaker than the pass gate

* access
xpg0 bl  wl q  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest lvt width, long for beta
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest lvt width, long for beta

.ends ninrow_bitcell
