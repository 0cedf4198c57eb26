* ==========================================================================
* ninrow_wdrv.sp  NMOS write driver for one bit-line pair
* ==========================================================================
.subckt ninrow_wdrv bl blb wen d vddh vss

* data inverter
xdnp  dn     d      vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt for idle leakage
xdnn  dn     d      vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* one select (bl high, blb low)
xs1p0 one_n  wen    vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt for idle leakage
xs1p1 one_n  d      vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt for idle leakage
xs1n0 one_n  wen    s1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.13 $ two in series
xs1n1 s1     d      vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.42 $ two in series
xo1p  one    one_n  vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two driver gates
xo1n  one    one_n  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two driver gates

* zero select (bl low, blb high)
xs0p0 zero_n wen    vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt for idle leakage
xs0p1 zero_n dn     vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt for idle leakage
xs0n0 zero_n wen    s0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.13 $ two in series
xs0n1 s0     dn     vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.42 $ two in series
xo0p  zero   zero_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two driver gates
xo0n  zero   zero_n vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two driver gates

* bit-line drivers
xpu0  vddh   one    bl   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating high side only
xpd0  bl     zero   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the pass gate, flips at fs cold
xpu1  vddh   zero   blb  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating high side only
xpd1  blb    one    vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the pass gate, flips at fs cold

.ends ninrow_wdrv
