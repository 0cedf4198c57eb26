* ==========================================================================
* ninrow_ctrl.sp  Clock buffer, input latches and access timing
* ==========================================================================
.subckt ninrow_ctrl clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ tap0 tap1 tap2 rrdv_en vok rdone a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 en wle pre wen se rrdv vddh vss

* --------------------------------------------------------------------------
* Clock buffer
* --------------------------------------------------------------------------
xck0p clk_n clk   vddh vddh sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 25 latches, pull-up on in idle
xck0n clk_n clk   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck1p clk_b clk_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 25 latches, 2 gates each
xck1n clk_b clk_n vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --------------------------------------------------------------------------
* Input latches
* --------------------------------------------------------------------------
* Transparent while clk is low. The inputs change on the falling edge, so
* they settle in the low phase and are held through the access.
* ce
xlcein ce    clk_n ce_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ input gate
xlceip ce    clk_b ce_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlcesp ce_mn ce_m  vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ storage
xlcesn ce_mn ce_m  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlcefp ce_f  ce_mn vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback
xlcefn ce_f  ce_mn vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlcegn ce_f  clk_b ce_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate
xlcegp ce_f  clk_n ce_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlceop ce_l  ce_mn vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output
xlceon ce_l  ce_mn vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* we
xlwein we    clk_n we_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlweip we    clk_b we_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlwesp we_mn we_m  vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlwesn we_mn we_m  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlwefp we_f  we_mn vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlwefn we_f  we_mn vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlwegn we_f  clk_b we_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlwegp we_f  clk_n we_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlweop we_l  we_mn vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlweon we_l  we_mn vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* addr0
xladdr0in addr0    clk_n    addr0_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0ip addr0    clk_b    addr0_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0sp addr0_mn addr0_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xladdr0sn addr0_mn addr0_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0fp addr0_f  addr0_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0fn addr0_f  addr0_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0gn addr0_f  clk_b    addr0_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0gp addr0_f  clk_n    addr0_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr0op a0       addr0_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ 8 NAND inputs, 1 inverter
xladdr0on a0       addr0_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* addr1
xladdr1in addr1    clk_n    addr1_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1ip addr1    clk_b    addr1_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1sp addr1_mn addr1_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xladdr1sn addr1_mn addr1_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1fp addr1_f  addr1_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1fn addr1_f  addr1_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1gn addr1_f  clk_b    addr1_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1gp addr1_f  clk_n    addr1_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr1op a1       addr1_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xladdr1on a1       addr1_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* addr2
xladdr2in addr2    clk_n    addr2_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2ip addr2    clk_b    addr2_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2sp addr2_mn addr2_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xladdr2sn addr2_mn addr2_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2fp addr2_f  addr2_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2fn addr2_f  addr2_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2gn addr2_f  clk_b    addr2_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2gp addr2_f  clk_n    addr2_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr2op a2       addr2_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xladdr2on a2       addr2_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* addr3
xladdr3in addr3    clk_n    addr3_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3ip addr3    clk_b    addr3_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3sp addr3_mn addr3_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xladdr3sn addr3_mn addr3_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3fp addr3_f  addr3_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3fn addr3_f  addr3_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3gn addr3_f  clk_b    addr3_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3gp addr3_f  clk_n    addr3_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladdr3op a3       addr3_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xladdr3on a3       addr3_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* din0
xldin0in din0    clk_n   din0_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0ip din0    clk_b   din0_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0sp din0_mn din0_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin0sn din0_mn din0_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0fp din0_f  din0_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0fn din0_f  din0_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0gn din0_f  clk_b   din0_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0gp din0_f  clk_n   din0_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin0op d0      din0_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin0on d0      din0_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din1
xldin1in din1    clk_n   din1_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1ip din1    clk_b   din1_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1sp din1_mn din1_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin1sn din1_mn din1_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1fp din1_f  din1_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1fn din1_f  din1_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1gn din1_f  clk_b   din1_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1gp din1_f  clk_n   din1_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin1op d1      din1_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin1on d1      din1_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din2
xldin2in din2    clk_n   din2_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2ip din2    clk_b   din2_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2sp din2_mn din2_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin2sn din2_mn din2_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2fp din2_f  din2_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2fn din2_f  din2_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2gn din2_f  clk_b   din2_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2gp din2_f  clk_n   din2_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin2op d2      din2_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin2on d2      din2_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din3
xldin3in din3    clk_n   din3_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3ip din3    clk_b   din3_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3sp din3_mn din3_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin3sn din3_mn din3_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3fp din3_f  din3_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3fn din3_f  din3_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3gn din3_f  clk_b   din3_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3gp din3_f  clk_n   din3_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin3op d3      din3_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin3on d3      din3_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din4
xldin4in din4    clk_n   din4_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4ip din4    clk_b   din4_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4sp din4_mn din4_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin4sn din4_mn din4_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4fp din4_f  din4_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4fn din4_f  din4_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4gn din4_f  clk_b   din4_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4gp din4_f  clk_n   din4_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin4op d4      din4_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin4on d4      din4_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din5
xldin5in din5    clk_n   din5_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5ip din5    clk_b   din5_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5sp din5_mn din5_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin5sn din5_mn din5_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5fp din5_f  din5_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5fn din5_f  din5_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5gn din5_f  clk_b   din5_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5gp din5_f  clk_n   din5_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin5op d5      din5_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin5on d5      din5_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din6
xldin6in din6    clk_n   din6_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6ip din6    clk_b   din6_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6sp din6_mn din6_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin6sn din6_mn din6_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6fp din6_f  din6_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6fn din6_f  din6_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6gn din6_f  clk_b   din6_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6gp din6_f  clk_n   din6_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin6op d6      din6_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin6on d6      din6_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din7
xldin7in din7    clk_n   din7_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7ip din7    clk_b   din7_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7sp din7_mn din7_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin7sn din7_mn din7_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7fp din7_f  din7_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7fn din7_f  din7_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7gn din7_f  clk_b   din7_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7gp din7_f  clk_n   din7_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin7op d7      din7_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin7on d7      din7_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din8
xldin8in din8    clk_n   din8_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8ip din8    clk_b   din8_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8sp din8_mn din8_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin8sn din8_mn din8_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8fp din8_f  din8_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8fn din8_f  din8_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8gn din8_f  clk_b   din8_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8gp din8_f  clk_n   din8_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin8op d8      din8_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin8on d8      din8_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din9
xldin9in din9    clk_n   din9_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9ip din9    clk_b   din9_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9sp din9_mn din9_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin9sn din9_mn din9_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9fp din9_f  din9_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9fn din9_f  din9_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9gn din9_f  clk_b   din9_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9gp din9_f  clk_n   din9_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin9op d9      din9_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin9on d9      din9_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din10
xldin10in din10    clk_n    din10_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10ip din10    clk_b    din10_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10sp din10_mn din10_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin10sn din10_mn din10_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10fp din10_f  din10_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10fn din10_f  din10_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10gn din10_f  clk_b    din10_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10gp din10_f  clk_n    din10_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin10op d10      din10_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin10on d10      din10_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din11
xldin11in din11    clk_n    din11_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11ip din11    clk_b    din11_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11sp din11_mn din11_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin11sn din11_mn din11_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11fp din11_f  din11_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11fn din11_f  din11_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11gn din11_f  clk_b    din11_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11gp din11_f  clk_n    din11_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin11op d11      din11_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin11on d11      din11_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din12
xldin12in din12    clk_n    din12_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12ip din12    clk_b    din12_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12sp din12_mn din12_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin12sn din12_mn din12_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12fp din12_f  din12_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12fn din12_f  din12_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12gn din12_f  clk_b    din12_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12gp din12_f  clk_n    din12_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin12op d12      din12_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin12on d12      din12_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din13
xldin13in din13    clk_n    din13_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13ip din13    clk_b    din13_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13sp din13_mn din13_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin13sn din13_mn din13_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13fp din13_f  din13_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13fn din13_f  din13_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13gn din13_f  clk_b    din13_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13gp din13_f  clk_n    din13_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin13op d13      din13_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin13on d13      din13_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din14
xldin14in din14    clk_n    din14_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14ip din14    clk_b    din14_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14sp din14_mn din14_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin14sn din14_mn din14_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14fp din14_f  din14_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14fn din14_f  din14_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14gn din14_f  clk_b    din14_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14gp din14_f  clk_n    din14_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin14op d14      din14_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin14on d14      din14_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* din15
xldin15in din15    clk_n    din15_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15ip din15    clk_b    din15_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15sp din15_mn din15_m  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin15sn din15_mn din15_m  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15fp din15_f  din15_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15fn din15_f  din15_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15gn din15_f  clk_b    din15_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15gp din15_f  clk_n    din15_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldin15op d15      din15_mn vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldin15on d15      din15_mn vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap0
xltap0in tap0    clk_n   tap0_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0ip tap0    clk_b   tap0_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0sp tap0_mn tap0_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltap0sn tap0_mn tap0_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0fp tap0_f  tap0_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0fn tap0_f  tap0_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0gn tap0_f  clk_b   tap0_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0gp tap0_f  clk_n   tap0_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap0op t0      tap0_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltap0on t0      tap0_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap1
xltap1in tap1    clk_n   tap1_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1ip tap1    clk_b   tap1_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1sp tap1_mn tap1_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltap1sn tap1_mn tap1_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1fp tap1_f  tap1_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1fn tap1_f  tap1_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1gn tap1_f  clk_b   tap1_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1gp tap1_f  clk_n   tap1_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap1op t1      tap1_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltap1on t1      tap1_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap2
xltap2in tap2    clk_n   tap2_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2ip tap2    clk_b   tap2_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2sp tap2_mn tap2_m  vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltap2sn tap2_mn tap2_m  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2fp tap2_f  tap2_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2fn tap2_f  tap2_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2gn tap2_f  clk_b   tap2_m vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2gp tap2_f  clk_n   tap2_m vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltap2op t2      tap2_mn vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltap2on t2      tap2_mn vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
xprebp  pre_b   pre_a vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ taper
xprebn  pre_b   pre_a vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xprecp  pre_c   pre_b vddh    vddh sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3    $ taper, pull-up on in idle
xprecn  pre_c   pre_b vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xpredp  pre     pre_c vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 16 columns, about 100 fF
xpredn  pre     pre_c vss     vss  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* --------------------------------------------------------------------------
* Write enable
* --------------------------------------------------------------------------
xwenap0 wen_n   en    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up on in idle
xwenap1 wen_n   we_l  vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwenan0 wen_n   en    wena_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwenan1 wena_s0 we_l  vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwenbp  wen     wen_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 16 write drivers, about 70 fF
xwenbn  wen     wen_n vss     vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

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
xseap0 se_n   fired vddh   vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ pull-up on in idle
xseap1 se_n   en    vddh   vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xseap2 se_n   rd    vddh   vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsean0 se_n   fired sea_s0 vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xsean1 sea_s0 en    sea_s1 vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xsean2 sea_s1 rd    vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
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
xwlap2 wle_n  close_n vddh   vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlan0 wle_n  en      wla_s0 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlan1 wla_s0 vok     wla_s1 vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlan2 wla_s1 close_n vss    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlbp  wle    wle_n   vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 17 NAND3 inputs, 50 fF
xwlbn  wle    wle_n   vss    vss  sky130_fd_pr__nfet_01v8     w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08  ps=3.08

* --------------------------------------------------------------------------
* Supply mode
* --------------------------------------------------------------------------
xrvap rrdv_n rrdv_en vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xrvan rrdv_n rrdv_en vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrvbp rrdv   rrdv_n  vddh vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 17 inverter inputs
xrvbn rrdv   rrdv_n  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ninrow_ctrl
