* ==========================================================================
* ninrow_replica.sp  Replica column, tap load and detectors
* ==========================================================================
.include ninrow_replica_wiring.sp

* --------------------------------------------------------------------------
* Replica cell
* --------------------------------------------------------------------------
* The array cell's devices with qb strapped to the cell supply, so q holds 0
* on bl and a read current flows through the pass gate and pull-down exactly
* as in the array. The sizes must follow ninrow_bitcell.
.subckt ninrow_replica_cell bl blb wl vcell vss
xpd0 q     vcell vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on, as a cell's '0' side
xpd1 vcell q     vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off
xpu0 q     vcell vcell vcell sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off
xpu1 vcell q     vcell vcell sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ shorted, load only
xpg0 bl    wl    q     vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read current
xpg1 blb   wl    vcell vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ninrow_replica_cell

* --------------------------------------------------------------------------
* Tap unit
* --------------------------------------------------------------------------
* One transmission gate and one MIM capacitor of 1.0 x 1.0 um, the smallest
* that the kit draws, because the bit lines swing fully at every code.
.subckt ninrow_tap_unit rbl on on_n vddh vss
xn   rbl on   load vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ conducts the low part of the swing
xp   rbl on_n load vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ conducts the high part
xcap load vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
.ends ninrow_tap_unit

.subckt ninrow_replica en wle pre t0 t1 t2 rrdv_en vok rdone wloff vddh vddl vss

* --------------------------------------------------------------------------
* Replica supply
* --------------------------------------------------------------------------
* The select path copies a row's (predecoder NAND3, inverter, select AOI)
* at half scale. The predecoder copy carries half of a predecoder line's
* eight gate loads and wiring, and the select copy and switch drive half a
* row's cell supply, so vcell_rep rises with the addressed row's vcell at
* half the charge.
xrinvp  rrdv_n   rrdv_en vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as in the row decoder
xrinvn  rrdv_n   rrdv_en vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselap0 sel_n    en      vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half a predecoder, later is safe
xselap1 sel_n    vddh    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselap2 sel_n    vddh    vddh    vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselan0 sel_n    en      sela_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselan1 sela_s0  vddh    sela_s1 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselan2 sela_s1  vddh    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselip  sel      sel_n   vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ half a predecoder
xselin  sel      sel_n   vss     vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xseld0  vss      sel     vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ dummy gate load, with the select
xseld1  vss      sel     vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ half of four selects and four NAND3s
xseld2  vss      sel     vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xseld3  vddh     sel     vddh    vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xseld4  vddh     sel     vddh    vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xseld5  vss      sel     vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the half-size select copy's other half
xseld6  vddh     sel     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
csel    sel      vss     {wire_ff_um*30f}  $ half a predecoder line
xselp0  sel_s0   rrdv_n  vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ half a row select
xselp1  sel_s1   rwl     sel_s0  vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselp2  vsel_rep sel     sel_s1  vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselp3  vsel_rep vddh    sel_s1  vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln0  vsel_rep sel     sel_s2  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln1  sel_s2   vddh    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln2  vsel_rep rwl     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only, minimum
xseln3  vsel_rep rrdv_n  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum

* half a row switch
xheader vcell_rep vsel_rep vddh vddh sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the row header's length for its leakage
xfooter vcell_rep vsel_rep vddl vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvcell  vcell_rep vss {replica_vcell_wire/2}  $ half a row's vcell wiring

* supply detector
* The NAND trips high on vcell_rep (weak stack, strong pull-up). The
* decoder and word-line stages after it cover the rest of the rise.
xokap0 ok_n  vcell_rep vddh  vddh sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ strong, raises the trip
xokap1 ok_n  en        vddh  vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokan0 ok_n  vcell_rep ok_s0 vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ against the strong pull-up, trip near 0.8 VDDH
xokan1 ok_s0 en        vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokdp  vok   ok_n      vddh  vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ one NAND3 input, fast
xokdn  vok   ok_n      vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* Replica word line
* --------------------------------------------------------------------------
* A quarter-scale copy of a row's word line: a quarter of the NAND3 and
* driver, of the pass gates and of the wiring, so rwl keeps the row's edges
* at a quarter of the charge. The copy's wle pfet is long, because the
* smallest width is twice a quarter of the row's.
xrwnp0 rwl_n  wle   vddh   vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a quarter of 0.84/0.15
xrwnp1 rwl_n  vddh  vddh   vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrwnp2 rwl_n  vddh  vddh   vddh sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrwnn0 rwl_n  wle   rwn_s0 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a quarter of 1.0/0.15
xrwnn1 rwn_s0 vddh  rwn_s1 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrwnn2 rwn_s1 vddh  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrwdp  rwl    rwl_n vddh   vddh sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ a quarter of a word-line driver
xrwdn  rwl    rwl_n vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* a quarter of a row's word-line load (2 pass gates in the active cell, 6 here)
xrwload0 vss rwl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ gate of 4 pass gates
xrwload1 vss rwl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ gate of 2 pass gates
crwl rwl vss {replica_wl_wire/4}  $ a quarter of an extracted word line's wiring

* --------------------------------------------------------------------------
* Replica column
* --------------------------------------------------------------------------
* Half a column: one active cell instead of two, half the load cells and
* half the wiring, so rbl falls at the rate of the real bit line at half the
* charge.
xcell0 rbl rblb rwl vcell_rep vss ninrow_replica_cell

* load cells
* They hold 0 on rbl too, the case that leaks rbl down fastest.
xcell1  rbl rblb vss vcell_rep vss ninrow_replica_cell
xcell2  rbl rblb vss vcell_rep vss ninrow_replica_cell
xcell3  rbl rblb vss vcell_rep vss ninrow_replica_cell
xcell4  rbl rblb vss vcell_rep vss ninrow_replica_cell
xcell5  rbl rblb vss vcell_rep vss ninrow_replica_cell
xcell6  rbl rblb vss vcell_rep vss ninrow_replica_cell
xcell7  rbl rblb vss vcell_rep vss ninrow_replica_cell
crbl  rbl  vss {replica_bl_wire/2}  $ half an extracted bit line's wiring
crblb rblb vss {replica_bl_wire/2}

* precharge to VDDH
xpreip pre_n pre   vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one precharge pair
xprein pre_n pre   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprep0 rbl   pre_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 10 fF in well under 10 ns
xprep1 rblb  pre_n vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Tap load
* --------------------------------------------------------------------------
* Tap k repeats the unit 2^k times, switch junctions included, so every
* code step adds the same charge to rbl.
xtinv0p t0n t0 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static tap code
xtinv0n t0n t0 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv1p t1n t1 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv1n t1n t1 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv2p t2n t2 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv2n t2n t2 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap 0, 1 unit
xunit0_0 rbl t0 t0n vddh vss ninrow_tap_unit

* tap 1, 2 units
xunit1_0 rbl t1 t1n vddh vss ninrow_tap_unit
xunit1_1 rbl t1 t1n vddh vss ninrow_tap_unit

* tap 2, 4 units
xunit2_0 rbl t2 t2n vddh vss ninrow_tap_unit
xunit2_1 rbl t2 t2n vddh vss ninrow_tap_unit
xunit2_2 rbl t2 t2n vddh vss ninrow_tap_unit
xunit2_3 rbl t2 t2n vddh vss ninrow_tap_unit

* --------------------------------------------------------------------------
* Replica detector
* --------------------------------------------------------------------------
* The inverter trips near 0.4 VDDH (wide nfet, weak pfet). The result is
* gated by rwl past half swing, so rdone stays low in idle while rbl floats.
* The footer opens the inverter's path to ground only while en is high,
* because rbl can float to the trip point in a long idle at cold, where the
* inverter would otherwise draw about 0.7 uA.
xdetp   det     rbl     vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ hvt, sets the trip
xdetn   det     rbl     det_s   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sets the trip
xdetf   det_s   en      vss     vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice the nfet, so the trip moves little
xwokp0  wok_n   rwl     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ strong, trip above half
xwokn0  wok_n   rwl     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, trip above half
xwokip  wok     wok_n   vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one NAND input
xwokin  wok     wok_n   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdonep0 rdone_n det     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up on in idle
xdonep1 rdone_n wok     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdonen0 rdone_n det     done_s0 vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xdonen1 done_s0 wok     vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xdoneip rdone   rdone_n vddh    vddh sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the control latch
xdonein rdone   rdone_n vss     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* word-line close detector
* wloff rises once rwl, which falls with the addressed word line, passes
* the trip near half swing. The NAND4 and driver after it put sense enable
* 0.2 to 0.5 ns after the word line is below half swing, so the sense
* amplifiers' kickback never reaches an open cell.
xoffp   wloff   rwl     vddh    vddh sky130_fd_pr__pfet_01v8     w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ on in idle, trip near half
xoffn   wloff   rwl     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one NAND4 input, small load on rwl

.ends ninrow_replica
