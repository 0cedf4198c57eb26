* ==========================================================================
* ninrow_sa.sp  StrongARM sense amplifier with NAND output latch
* ==========================================================================
.subckt ninrow_sa bl blb se q vddh vss

* input pair and tail
* L = 0.4 is used because the halo implant raises the threshold at shorter
* lengths (24 mV lower than L = 0.3 at fs and -40 C). W x L = 1.24 um2 keeps
* the offset sigma of the pair at 6.9 mV.
xin0  x0    bl    tail vss  sky130_fd_pr__nfet_01v8_lvt w=3.10 l=0.40 ad=0.899  as=0.899  pd=6.78 ps=6.78 $ offset and overdrive
xin1  x1    blb   tail vss  sky130_fd_pr__nfet_01v8_lvt w=3.10 l=0.40 ad=0.899  as=0.899  pd=6.78 ps=6.78 $ offset and overdrive
xtail tail  se    vss  vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ half of se load, 0.6 ns budget

* regenerative latch
xln0  out_n out_p x0   vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ regeneration at cold
xln1  out_p out_n x1   vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ regeneration at cold
xlp0  out_n out_p vddh vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no idle drop across it
xlp1  out_p out_n vddh vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no idle drop across it

* reset
xrs0  out_n se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrs1  out_p se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrs2  x0    se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrs3  x1    se    vddh vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output latch
xq0p  q     out_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for idle leakage
xq1p  q     qb    vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for idle leakage
xq0n  q     out_n sq   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series
xq1n  sq    qb    vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
xb0p  qb    out_p vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for idle leakage
xb1p  qb    q     vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for idle leakage
xb0n  qb    out_p sqb  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series
xb1n  sqb   q     vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series

.ends ninrow_sa
