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
xbf0p qn   q  vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of about 1.5
xbf0n qn   q  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fan-out of about 1.5
xbf1p dout qn vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 15 fF inside the 0.5 ns output budget
xbf1n dout qn vss  vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 15 fF inside the 0.5 ns output budget

.ends ninrow_column
