* ==========================================================================
* ninrow_latch.sp  Input latch, transparent while clk is low
* ==========================================================================
* The output nfet is wn wide and its pfet twice that, so one cell serves the
* address latches, which drive the decoder, and the lighter data latches.
.subckt ninrow_latch d clk_n clk_b q vddh vss wn=0.42

* input gate
xin  d   clk_n m   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xip  d   clk_b m   vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* storage
xsp  mn  m     vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt for idle leakage
xsn  mn  m     vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xfp  f   mn    vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback
xfn  f   mn    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback

* feedback gate
xgn  f   clk_b m   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xgp  f   clk_n m   vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* output
xop  q   mn    vddh vddh sky130_fd_pr__pfet_01v8_hvt w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}  $ hvt for idle leakage
xon  q   mn    vss  vss  sky130_fd_pr__nfet_01v8     w={wn}   l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ wn sets the fan-out

.ends ninrow_latch
