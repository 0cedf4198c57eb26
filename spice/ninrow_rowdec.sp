* ==========================================================================
* ninrow_rowdec.sp  Predecoders, row drivers and supply selects
* ==========================================================================
.subckt ninrow_rowdec a0 a1 a2 a3 en wle rrdv_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ vddh vss

* --------------------------------------------------------------------------
* Address complements
* --------------------------------------------------------------------------
xainv0p a0n a0 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fanout 4 NAND inputs
xainv0n a0n a0 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xainv1p a1n a1 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xainv1n a1n a1 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xainv2p a2n a2 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xainv2n a2n a2 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xainv3p a3n a3 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xainv3n a3n a3 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* all-rows mode
xrinvp rrdv_n rrdv_en vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, changed in idle only
xrinvn rrdv_n rrdv_en vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Low predecoder, access (a1 a0 with en)
* --------------------------------------------------------------------------
xpla0p0 pla_n0  en     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 3-stack, pull-up on in idle
xpla0p1 pla_n0  a1n    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla0p2 pla_n0  a0n    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla0n0 pla_n0  en     pla0_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla0n1 pla0_s0 a1n    pla0_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla0n2 pla0_s1 a0n    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xplai0p pla0    pla_n0 vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 4 row selects, 4 NAND3s
xplai0n pla0    pla_n0 vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

xpla1p0 pla_n1  en     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla1p1 pla_n1  a1n    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla1p2 pla_n1  a0     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla1n0 pla_n1  en     pla1_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla1n1 pla1_s0 a1n    pla1_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla1n2 pla1_s1 a0     vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xplai1p pla1    pla_n1 vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xplai1n pla1    pla_n1 vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

xpla2p0 pla_n2  en     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla2p1 pla_n2  a1     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla2p2 pla_n2  a0n    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla2n0 pla_n2  en     pla2_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla2n1 pla2_s0 a1     pla2_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla2n2 pla2_s1 a0n    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xplai2p pla2    pla_n2 vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xplai2n pla2    pla_n2 vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

xpla3p0 pla_n3  en     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla3p1 pla_n3  a1     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla3p2 pla_n3  a0     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpla3n0 pla_n3  en     pla3_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla3n1 pla3_s0 a1     pla3_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpla3n2 pla3_s1 a0     vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xplai3p pla3    pla_n3 vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xplai3n pla3    pla_n3 vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* --------------------------------------------------------------------------
* High predecoder (a3 a2)
* --------------------------------------------------------------------------
xph0p0 ph_n0  a3n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ not timed, address settles early
xph0p1 ph_n0  a2n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph0n0 ph_n0  a3n   ph0_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph0n1 ph0_s0 a2n   vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi0p ph0    ph_n0 vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives 4 selects, 4 NAND3s
xphi0n ph0    ph_n0 vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xph1p0 ph_n1  a3n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1p1 ph_n1  a2    vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1n0 ph_n1  a3n   ph1_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1n1 ph1_s0 a2    vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi1p ph1    ph_n1 vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xphi1n ph1    ph_n1 vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xph2p0 ph_n2  a3    vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2p1 ph_n2  a2n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2n0 ph_n2  a3    ph2_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2n1 ph2_s0 a2n   vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi2p ph2    ph_n2 vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xphi2n ph2    ph_n2 vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xph3p0 ph_n3  a3    vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph3p1 ph_n3  a2    vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph3n0 ph_n3  a3    ph3_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph3n1 ph3_s0 a2    vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi3p ph3    ph_n3 vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xphi3n ph3    ph_n3 vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* Row drivers
* --------------------------------------------------------------------------
* The row's own word line holds vsel_n low, so vcell cannot start to fall
* while the word line is still open, whatever the skew between en and wle.
* row 0
xsel0p0 sel0_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ off in all-rows mode
xsel0p1 sel0_s1 wl0    sel0_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel0p2 vsel_n0 pla0   sel0_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel0p3 vsel_n0 ph0    sel0_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel0n0 vsel_n0 pla0   sel0_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ header and footer gates
xsel0n1 sel0_s2 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel0n2 vsel_n0 wl0    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only
xsel0n3 vsel_n0 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln0p0 wl_n0   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wle last, next to the output
xwln0p1 wl_n0   pla0   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln0p2 wl_n0   ph0    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln0n0 wl_n0   wle    wln0_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln0n1 wln0_s0 pla0   wln0_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln0n2 wln0_s1 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld0p  wl0     wl_n0  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 32 pass gates, 4.8 fF wire
xwld0n  wl0     wl_n0  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 1
xsel1p0 sel1_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel1p1 sel1_s1 wl1    sel1_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel1p2 vsel_n1 pla1   sel1_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel1p3 vsel_n1 ph0    sel1_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel1n0 vsel_n1 pla1   sel1_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel1n1 sel1_s2 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel1n2 vsel_n1 wl1    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1n3 vsel_n1 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln1p0 wl_n1   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln1p1 wl_n1   pla1   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln1p2 wl_n1   ph0    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln1n0 wl_n1   wle    wln1_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln1n1 wln1_s0 pla1   wln1_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln1n2 wln1_s1 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld1p  wl1     wl_n1  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld1n  wl1     wl_n1  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 2
xsel2p0 sel2_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel2p1 sel2_s1 wl2    sel2_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel2p2 vsel_n2 pla2   sel2_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel2p3 vsel_n2 ph0    sel2_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel2n0 vsel_n2 pla2   sel2_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel2n1 sel2_s2 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel2n2 vsel_n2 wl2    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2n3 vsel_n2 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln2p0 wl_n2   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln2p1 wl_n2   pla2   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln2p2 wl_n2   ph0    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln2n0 wl_n2   wle    wln2_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln2n1 wln2_s0 pla2   wln2_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln2n2 wln2_s1 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld2p  wl2     wl_n2  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld2n  wl2     wl_n2  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 3
xsel3p0 sel3_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel3p1 sel3_s1 wl3    sel3_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel3p2 vsel_n3 pla3   sel3_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel3p3 vsel_n3 ph0    sel3_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel3n0 vsel_n3 pla3   sel3_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel3n1 sel3_s2 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel3n2 vsel_n3 wl3    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3n3 vsel_n3 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln3p0 wl_n3   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln3p1 wl_n3   pla3   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln3p2 wl_n3   ph0    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln3n0 wl_n3   wle    wln3_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln3n1 wln3_s0 pla3   wln3_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln3n2 wln3_s1 ph0    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld3p  wl3     wl_n3  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld3n  wl3     wl_n3  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 4
xsel4p0 sel4_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4p1 sel4_s1 wl4    sel4_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4p2 vsel_n4 pla0   sel4_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4p3 vsel_n4 ph1    sel4_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4n0 vsel_n4 pla0   sel4_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4n1 sel4_s2 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4n2 vsel_n4 wl4    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel4n3 vsel_n4 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln4p0 wl_n4   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln4p1 wl_n4   pla0   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln4p2 wl_n4   ph1    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln4n0 wl_n4   wle    wln4_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln4n1 wln4_s0 pla0   wln4_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln4n2 wln4_s1 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld4p  wl4     wl_n4  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld4n  wl4     wl_n4  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 5
xsel5p0 sel5_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel5p1 sel5_s1 wl5    sel5_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel5p2 vsel_n5 pla1   sel5_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel5p3 vsel_n5 ph1    sel5_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel5n0 vsel_n5 pla1   sel5_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel5n1 sel5_s2 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel5n2 vsel_n5 wl5    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel5n3 vsel_n5 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln5p0 wl_n5   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln5p1 wl_n5   pla1   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln5p2 wl_n5   ph1    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln5n0 wl_n5   wle    wln5_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln5n1 wln5_s0 pla1   wln5_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln5n2 wln5_s1 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld5p  wl5     wl_n5  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld5n  wl5     wl_n5  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 6
xsel6p0 sel6_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel6p1 sel6_s1 wl6    sel6_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel6p2 vsel_n6 pla2   sel6_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel6p3 vsel_n6 ph1    sel6_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel6n0 vsel_n6 pla2   sel6_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel6n1 sel6_s2 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel6n2 vsel_n6 wl6    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel6n3 vsel_n6 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln6p0 wl_n6   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln6p1 wl_n6   pla2   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln6p2 wl_n6   ph1    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln6n0 wl_n6   wle    wln6_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln6n1 wln6_s0 pla2   wln6_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln6n2 wln6_s1 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld6p  wl6     wl_n6  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld6n  wl6     wl_n6  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 7
xsel7p0 sel7_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel7p1 sel7_s1 wl7    sel7_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel7p2 vsel_n7 pla3   sel7_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel7p3 vsel_n7 ph1    sel7_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel7n0 vsel_n7 pla3   sel7_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel7n1 sel7_s2 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel7n2 vsel_n7 wl7    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel7n3 vsel_n7 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln7p0 wl_n7   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln7p1 wl_n7   pla3   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln7p2 wl_n7   ph1    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln7n0 wl_n7   wle    wln7_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln7n1 wln7_s0 pla3   wln7_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln7n2 wln7_s1 ph1    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld7p  wl7     wl_n7  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld7n  wl7     wl_n7  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 8
xsel8p0 sel8_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel8p1 sel8_s1 wl8    sel8_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel8p2 vsel_n8 pla0   sel8_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel8p3 vsel_n8 ph2    sel8_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel8n0 vsel_n8 pla0   sel8_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel8n1 sel8_s2 ph2    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel8n2 vsel_n8 wl8    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel8n3 vsel_n8 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln8p0 wl_n8   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln8p1 wl_n8   pla0   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln8p2 wl_n8   ph2    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln8n0 wl_n8   wle    wln8_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln8n1 wln8_s0 pla0   wln8_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln8n2 wln8_s1 ph2    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld8p  wl8     wl_n8  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld8n  wl8     wl_n8  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 9
xsel9p0 sel9_s0 rrdv_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel9p1 sel9_s1 wl9    sel9_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel9p2 vsel_n9 pla1   sel9_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel9p3 vsel_n9 ph2    sel9_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel9n0 vsel_n9 pla1   sel9_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel9n1 sel9_s2 ph2    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel9n2 vsel_n9 wl9    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel9n3 vsel_n9 rrdv_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln9p0 wl_n9   wle    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln9p1 wl_n9   pla1   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln9p2 wl_n9   ph2    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln9n0 wl_n9   wle    wln9_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln9n1 wln9_s0 pla1   wln9_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln9n2 wln9_s1 ph2    vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld9p  wl9     wl_n9  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld9n  wl9     wl_n9  vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 10
xsel10p0 sel10_s0 rrdv_n vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel10p1 sel10_s1 wl10   sel10_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel10p2 vsel_n10 pla2   sel10_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel10p3 vsel_n10 ph2    sel10_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel10n0 vsel_n10 pla2   sel10_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel10n1 sel10_s2 ph2    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel10n2 vsel_n10 wl10   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel10n3 vsel_n10 rrdv_n vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln10p0 wl_n10   wle    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln10p1 wl_n10   pla2   vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln10p2 wl_n10   ph2    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln10n0 wl_n10   wle    wln10_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln10n1 wln10_s0 pla2   wln10_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln10n2 wln10_s1 ph2    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld10p  wl10     wl_n10 vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld10n  wl10     wl_n10 vss      vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 11
xsel11p0 sel11_s0 rrdv_n vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel11p1 sel11_s1 wl11   sel11_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel11p2 vsel_n11 pla3   sel11_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel11p3 vsel_n11 ph2    sel11_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel11n0 vsel_n11 pla3   sel11_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel11n1 sel11_s2 ph2    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel11n2 vsel_n11 wl11   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel11n3 vsel_n11 rrdv_n vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln11p0 wl_n11   wle    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln11p1 wl_n11   pla3   vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln11p2 wl_n11   ph2    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln11n0 wl_n11   wle    wln11_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln11n1 wln11_s0 pla3   wln11_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln11n2 wln11_s1 ph2    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld11p  wl11     wl_n11 vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld11n  wl11     wl_n11 vss      vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 12
xsel12p0 sel12_s0 rrdv_n vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel12p1 sel12_s1 wl12   sel12_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel12p2 vsel_n12 pla0   sel12_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel12p3 vsel_n12 ph3    sel12_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel12n0 vsel_n12 pla0   sel12_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel12n1 sel12_s2 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel12n2 vsel_n12 wl12   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel12n3 vsel_n12 rrdv_n vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln12p0 wl_n12   wle    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln12p1 wl_n12   pla0   vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln12p2 wl_n12   ph3    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln12n0 wl_n12   wle    wln12_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln12n1 wln12_s0 pla0   wln12_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln12n2 wln12_s1 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld12p  wl12     wl_n12 vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld12n  wl12     wl_n12 vss      vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 13
xsel13p0 sel13_s0 rrdv_n vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel13p1 sel13_s1 wl13   sel13_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel13p2 vsel_n13 pla1   sel13_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel13p3 vsel_n13 ph3    sel13_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel13n0 vsel_n13 pla1   sel13_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel13n1 sel13_s2 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel13n2 vsel_n13 wl13   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel13n3 vsel_n13 rrdv_n vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln13p0 wl_n13   wle    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln13p1 wl_n13   pla1   vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln13p2 wl_n13   ph3    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln13n0 wl_n13   wle    wln13_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln13n1 wln13_s0 pla1   wln13_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln13n2 wln13_s1 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld13p  wl13     wl_n13 vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld13n  wl13     wl_n13 vss      vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 14
xsel14p0 sel14_s0 rrdv_n vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel14p1 sel14_s1 wl14   sel14_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel14p2 vsel_n14 pla2   sel14_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel14p3 vsel_n14 ph3    sel14_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel14n0 vsel_n14 pla2   sel14_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel14n1 sel14_s2 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel14n2 vsel_n14 wl14   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel14n3 vsel_n14 rrdv_n vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln14p0 wl_n14   wle    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln14p1 wl_n14   pla2   vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln14p2 wl_n14   ph3    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln14n0 wl_n14   wle    wln14_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln14n1 wln14_s0 pla2   wln14_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln14n2 wln14_s1 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld14p  wl14     wl_n14 vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld14n  wl14     wl_n14 vss      vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* row 15
xsel15p0 sel15_s0 rrdv_n vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel15p1 sel15_s1 wl15   sel15_s0 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel15p2 vsel_n15 pla3   sel15_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel15p3 vsel_n15 ph3    sel15_s1 vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel15n0 vsel_n15 pla3   sel15_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel15n1 sel15_s2 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel15n2 vsel_n15 wl15   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel15n3 vsel_n15 rrdv_n vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwln15p0 wl_n15   wle    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln15p1 wl_n15   pla3   vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln15p2 wl_n15   ph3    vddh     vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwln15n0 wl_n15   wle    wln15_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln15n1 wln15_s0 pla3   wln15_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwln15n2 wln15_s1 ph3    vss      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwld15p  wl15     wl_n15 vddh     vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwld15n  wl15     wl_n15 vss      vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends ninrow_rowdec
