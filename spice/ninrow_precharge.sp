* ==========================================================================
* ninrow_precharge.sp  NMOS bit-line load and equaliser
* ==========================================================================
.subckt ninrow_precharge bl blb pre vddh vss

* loads
xload0 vddh pre bl  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 25 fF from 0 V in 10 ns
xload1 vddh pre blb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 25 fF from 0 V in 10 ns

* equaliser
xeq    bl   pre blb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shares a written pair

.ends ninrow_precharge
