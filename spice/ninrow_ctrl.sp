* ==========================================================================
* ninrow_ctrl.sp  Clock buffer, input latches and access timing
* ==========================================================================
.include ninrow_latch.sp

.subckt ninrow_ctrl clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ tap0 tap1 tap2 rrdv_en vok rdone wloff a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 en wle pre wen se rrdv clk_n clk_b dclk_n dclk_b vddh vss

* --------------------------------------------------------------------------
* Clock buffer
* --------------------------------------------------------------------------
xck0p clk_n clk   vddh vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 9 latches and 2 gates, on in idle
xck0n clk_n clk   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck1p clk_b clk_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ 9 latches, 2 gates each
xck1n clk_b clk_n vss  vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* data latch clock
* The data latches open in the low phase of a write, and in idle, so that
* their clock lines along the columns stay still through reads and their
* state is set while ce is low. The we and ce pins are taken directly, so a
* read that follows a write may open them for the moment that we takes to
* fall after the clock edge. d is unused in a read.
xdcinp  ce_n    ce     vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static in a burst
xdcinn  ce_n    ce     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdckap0 dclk_b  clk_n  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ hvt, off in idle
xdckap1 dclk_b  we     dcka_s1 vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ not timed
xdckap2 dcka_s1 ce_n   vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xdckan0 dclk_b  clk_n  dcka_s0 vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ closes the latches at the rising edge
xdckan1 dcka_s0 we     vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xdckan2 dcka_s0 ce_n   vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xdckbp  dclk_n  dclk_b vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 16 latches, 2 gates each
xdckbn  dclk_n  dclk_b vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* Input latches
* --------------------------------------------------------------------------
* Transparent while clk is low. The inputs change on the falling edge, so
* they settle in the low phase and are held through the access.
xlce     ce     clk_n clk_b ce_l  vddh vss ninrow_latch
xlwe     we     clk_n clk_b we_l  vddh vss ninrow_latch

* address, 8 NAND inputs and 1 inverter each
xladdr0  addr0  clk_n clk_b a0    vddh vss ninrow_latch wn=0.63
xladdr1  addr1  clk_n clk_b a1    vddh vss ninrow_latch wn=0.63
xladdr2  addr2  clk_n clk_b a2    vddh vss ninrow_latch wn=0.63
xladdr3  addr3  clk_n clk_b a3    vddh vss ninrow_latch wn=0.63

* data
xldin0   din0   dclk_n dclk_b d0    vddh vss ninrow_latch
xldin1   din1   dclk_n dclk_b d1    vddh vss ninrow_latch
xldin2   din2   dclk_n dclk_b d2    vddh vss ninrow_latch
xldin3   din3   dclk_n dclk_b d3    vddh vss ninrow_latch
xldin4   din4   dclk_n dclk_b d4    vddh vss ninrow_latch
xldin5   din5   dclk_n dclk_b d5    vddh vss ninrow_latch
xldin6   din6   dclk_n dclk_b d6    vddh vss ninrow_latch
xldin7   din7   dclk_n dclk_b d7    vddh vss ninrow_latch
xldin8   din8   dclk_n dclk_b d8    vddh vss ninrow_latch
xldin9   din9   dclk_n dclk_b d9    vddh vss ninrow_latch
xldin10  din10  dclk_n dclk_b d10   vddh vss ninrow_latch
xldin11  din11  dclk_n dclk_b d11   vddh vss ninrow_latch
xldin12  din12  dclk_n dclk_b d12   vddh vss ninrow_latch
xldin13  din13  dclk_n dclk_b d13   vddh vss ninrow_latch
xldin14  din14  dclk_n dclk_b d14   vddh vss ninrow_latch
xldin15  din15  dclk_n dclk_b d15   vddh vss ninrow_latch

* tap code
xltap0   tap0   clk_n clk_b t0    vddh vss ninrow_latch
xltap1   tap1   clk_n clk_b t1    vddh vss ninrow_latch
xltap2   tap2   clk_n clk_b t2    vddh vss ninrow_latch

* --------------------------------------------------------------------------
* Access enable
* --------------------------------------------------------------------------
xenap0 en_n   clk  vddh   vddh sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ clk pin direct, pull-up on in idle
xenap1 en_n   ce_l vddh   vddh sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xenan0 en_n   clk  ena_s0 vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xenan1 ena_s0 ce_l vss    vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xenbp  en     en_n vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ about 30 fF of gates
xenbn  en     en_n vss    vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* Bit-line precharge
* --------------------------------------------------------------------------
* Taken from the ce pin, not the latch, so the columns restore during the
* low phase whenever ce is high.
xpreap0 pre_a   ce    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ pull-up on in idle
xpreap1 pre_a   clk_n vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xprean0 pre_a   ce    prea_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xprean1 prea_s0 clk_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xprebp  pre_b   pre_a vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ taper of about 3, not timed
xprebn  pre_b   pre_a vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xprecp  pre_c   pre_b vddh    vddh sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ taper, pull-up on in idle
xprecn  pre_c   pre_b vss     vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpredp  pre     pre_c vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 16 columns, about 100 fF
xpredn  pre     pre_c vss     vss  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* --------------------------------------------------------------------------
* Write enable
* --------------------------------------------------------------------------
* The drivers let go once the word line has closed (fired and wloff), long
* before the falling clock edge turns the precharge back on. Held to the
* clock edge, they fought the loads and the equaliser for about 1 pJ a write.
xwdnp0  wdone_n fired   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not timed
xwdnp1  wdone_n wloff   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdnn0  wdone_n fired   wdn_s0  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdnn1  wdn_s0  wloff   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xwenap0 wen_n   en      vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up on in idle
xwenap1 wen_n   we_l    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwenap2 wen_n   wdone_n vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ release edge
xwenan0 wen_n   en      wena_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ three in series
xwenan1 wena_s0 we_l    wena_s1 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwenan2 wena_s1 wdone_n vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwenbp  wen     wen_n   vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 16 write drivers, about 70 fF
xwenbn  wen     wen_n   vss     vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* Replica done latch
* --------------------------------------------------------------------------
* Set by rdone and cleared while en is low. se and the word-line close are
* both taken from it, so a late rdone cannot reopen the access.
xdnip   rdone_n rdone   vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ fast set
xdnin   rdone_n rdone   vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xfsetp0 fired   rdone_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ fast set, off in idle
xfsetp1 fired   hold_n  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfsetn0 fired   rdone_n fset_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfsetn1 fset_s0 hold_n  vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfclrp0 hold_n  en      vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only
xfclrp1 hold_n  fired   vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfclrn0 hold_n  en      fclr_s0 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfclrn1 fclr_s0 fired   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Sense enable
* --------------------------------------------------------------------------
xweip  rd     we_l  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ read select
xwein  rd     we_l  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Sense enable waits for wloff as well as fired, so it rises only once the
* word lines are below half swing and the bit lines are cut from the cells.
xseap0 se_n   fired vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ pull-up on in idle, not timed
xseap1 se_n   en    vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xseap2 se_n   rd    vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xseap3 se_n   wloff vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsean3 se_n   wloff sea_s2 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ timing input, next to the output
xsean0 sea_s2 fired sea_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ four in series, 8 um of driver gates
xsean1 sea_s0 en    sea_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsean2 sea_s1 rd    vss    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsebp  se     se_n  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 16 sense amplifiers, about 60 fF
xsebn  se     se_n  vss    vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* --------------------------------------------------------------------------
* Word-line close
* --------------------------------------------------------------------------
* A read closes on fired. A write closes once fired has also passed the
* delay chain, which covers the slowest cell flip at cold and 1.62 V.
xwdl0p fired_dn  fired     vddh   vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ write delay
xwdl0n fired_dn  fired     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwap0 open_late we_l      vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ not timed
xcwap1 open_late fired_dn  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcwan0 open_late we_l      cwa_s0 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwan1 cwa_s0    fired_dn  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwbp0 close_n   fired     vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcwbp1 close_n   open_late vddh   vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcwbn0 close_n   fired     cwb_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcwbn1 cwb_s0    open_late vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* Word-line enable
* --------------------------------------------------------------------------
xwlap0 wle_n  en      vddh   vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ pull-up on in idle
xwlap1 wle_n  vok     vddh   vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlap2 wle_n  close_n vddh   vddh sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3    $ close edge
xwlan0 wle_n  en      wla_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlan1 wla_s0 vok     wla_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlan2 wla_s1 close_n vss    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlbp  wle    wle_n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 17 NAND3 inputs, 50 fF
xwlbn  wle    wle_n   vss    vss  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ the fall closes the word lines

* --------------------------------------------------------------------------
* Supply mode
* --------------------------------------------------------------------------
xrvap rrdv_n rrdv_en vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xrvan rrdv_n rrdv_en vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrvbp rrdv   rrdv_n  vddh vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 17 inverter inputs
xrvbn rrdv   rrdv_n  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ninrow_ctrl
