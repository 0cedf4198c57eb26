* ==========================================================================
* ninrow_vcell_switch.sp  Row cell-supply header and footer
* ==========================================================================
.subckt ninrow_vcell_switch vsel_n vcell vddh vddl vss

* header to VDDH
* The header is 0.25 um long because a 0.15 um pfet_01v8 leaks about 70 nA
* at ff and 125 C, more than its row of cells draws at VDDL.
xheader vcell vsel_n vddh vddh sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.34 ns rise at ss cold

* footer to VDDL
xfooter vcell vsel_n vddl vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ overdrive near zero when cold

.ends ninrow_vcell_switch
