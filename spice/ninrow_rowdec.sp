* ==========================================================================
* ninrow_rowdec.sp  Predecoders, row drivers and supply selects
* ==========================================================================
.include ninrow_rowdrv.sp

.subckt ninrow_rowdec a0 a1 a2 a3 en wle rrdv_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vsel_n0 vsel_n1 vsel_n2 vsel_n3 vsel_n4 vsel_n5 vsel_n6 vsel_n7 vsel_n8 vsel_n9 vsel_n10 vsel_n11 vsel_n12 vsel_n13 vsel_n14 vsel_n15
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3 vddh vss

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
xrow0  pla0 ph0 wle rrdv_n wl0  vsel_n0  vddh vss ninrow_rowdrv
xrow1  pla1 ph0 wle rrdv_n wl1  vsel_n1  vddh vss ninrow_rowdrv
xrow2  pla2 ph0 wle rrdv_n wl2  vsel_n2  vddh vss ninrow_rowdrv
xrow3  pla3 ph0 wle rrdv_n wl3  vsel_n3  vddh vss ninrow_rowdrv
xrow4  pla0 ph1 wle rrdv_n wl4  vsel_n4  vddh vss ninrow_rowdrv
xrow5  pla1 ph1 wle rrdv_n wl5  vsel_n5  vddh vss ninrow_rowdrv
xrow6  pla2 ph1 wle rrdv_n wl6  vsel_n6  vddh vss ninrow_rowdrv
xrow7  pla3 ph1 wle rrdv_n wl7  vsel_n7  vddh vss ninrow_rowdrv
xrow8  pla0 ph2 wle rrdv_n wl8  vsel_n8  vddh vss ninrow_rowdrv
xrow9  pla1 ph2 wle rrdv_n wl9  vsel_n9  vddh vss ninrow_rowdrv
xrow10 pla2 ph2 wle rrdv_n wl10 vsel_n10 vddh vss ninrow_rowdrv
xrow11 pla3 ph2 wle rrdv_n wl11 vsel_n11 vddh vss ninrow_rowdrv
xrow12 pla0 ph3 wle rrdv_n wl12 vsel_n12 vddh vss ninrow_rowdrv
xrow13 pla1 ph3 wle rrdv_n wl13 vsel_n13 vddh vss ninrow_rowdrv
xrow14 pla2 ph3 wle rrdv_n wl14 vsel_n14 vddh vss ninrow_rowdrv
xrow15 pla3 ph3 wle rrdv_n wl15 vsel_n15 vddh vss ninrow_rowdrv

.ends ninrow_rowdec
