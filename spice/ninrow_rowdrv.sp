* ==========================================================================
* ninrow_rowdrv.sp  One row's supply select and word-line driver
* ==========================================================================
.subckt ninrow_rowdrv pla ph wle rrdv_n wl vsel_n vddh vss

* --------------------------------------------------------------------------
* Supply select
* --------------------------------------------------------------------------
* The row's own word line holds vsel_n low, so vcell cannot start to fall
* while the word line is still open, whatever the skew between en and wle.
xselp0 sel_s0 rrdv_n vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ off in all-rows mode
xselp1 sel_s1 wl     sel_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 3-stack pull-up
xselp2 vsel_n pla    sel_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 3-stack pull-up
xselp3 vsel_n ph     sel_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 3-stack pull-up
xseln0 vsel_n pla    sel_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ header and footer gates
xseln1 sel_s2 ph     vss    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ header and footer gates
xseln2 vsel_n wl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only
xseln3 vsel_n rrdv_n vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, all-rows mode

* --------------------------------------------------------------------------
* Word line
* --------------------------------------------------------------------------
xwlnp0 wl_n   wle    vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wle last, next to the output
xwlnp1 wl_n   pla    vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xwlnp2 wl_n   ph     vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xwlnn0 wl_n   wle    wln_s0 vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 16 of them load wle
xwlnn1 wln_s0 pla    wln_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 3-stack pull-down
xwlnn2 wln_s1 ph     vss    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 3-stack pull-down
xwldp  wl     wl_n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 32 pass gates, 15 fF wire
xwldn  wl     wl_n   vss    vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ fall times sense enable

.ends ninrow_rowdrv
