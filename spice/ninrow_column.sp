* ==========================================================================
* ninrow_column.sp  Column periphery of one bit
* ==========================================================================
.include ninrow_precharge.sp
.include ninrow_wdrv.sp
.include ninrow_sa.sp

.subckt ninrow_column bl blb pre wen se d dout vddh vss

xpre  bl blb pre     vddh vss ninrow_precharge
xwdrv bl blb wen d   vddh vss ninrow_wdrv
xsa   bl blb se  q   vddh vss ninrow_sa

* output buffer
xbf0p qn   q  vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ fan-out of three
xbf0n qn   q  vss  vss  sky130_fd_pr__nfet_01v8     w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fan-out of three
xbf1p dout qn vddh vddh sky130_fd_pr__pfet_01v8_hvt w=3.00 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ 15 fF in 0.25 ns at ss
xbf1n dout qn vss  vss  sky130_fd_pr__nfet_01v8     w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 15 fF in 0.25 ns at ss

.ends ninrow_column
