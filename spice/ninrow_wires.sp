* ==========================================================================
* ninrow_wires.sp  Estimated wire loads of the periphery nets
* ==========================================================================
* Floorplan around the drawn array (42.24 x 60.0 um, 16 columns of 2.64 um
* and 16 rows of 3.75 um, row switches at the left row ends):
*
*   row decoder     12 um wide, left of the array, one row driver a row,
*                   predecoders at its foot
*   replica column  between the row decoder and the array, detectors at
*                   its foot
*   columns         below the array on the 2.64 um pitch, each with its
*                   own data latch, din and dout at the bottom edge
*   control         below the row decoder, left of the columns
*
* Each net's length is its run from the driver in that floorplan. Wires run
* in met2 between neighbours and over met1 rails, as the bit lines do. The
* kit's Magic extraction rules (sky130A Magic technology file, extraction
* section) give met2 17.5 aF/um2 of area and 37.76 aF/um of fringe an edge,
* so 0.078 fF/um to substrate for a 0.14 um wire. The extraction of the drawn
* array with the same rules gives 0.20 fF/um for a bit line with its
* neighbours, and that figure is used for every net here.
*
* These loads belong to the schematic periphery. A block's loads are
* removed from this file when that block is drawn and extracted.

.param wire_ff_um = 0.20

.subckt ninrow_wires clk_n clk_b dclk_n dclk_b en pre wen se wle rrdv a0 a1 a2 a3
+ pla0 pla1 pla2 pla3 ph0 ph1 ph2 ph3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 vok rdone wloff vss

* --------------------------------------------------------------------------
* Clock tree
* --------------------------------------------------------------------------
* latches of the control block
cclk_n  clk_n  vss {wire_ff_um*15f}
cclk_b  clk_b  vss {wire_ff_um*15f}
* along the 16 column data latches
cdclk_n dclk_n vss {wire_ff_um*50f}
cdclk_b dclk_b vss {wire_ff_um*50f}

* --------------------------------------------------------------------------
* Access timing
* --------------------------------------------------------------------------
* predecoders, replica foot and the sense-enable gate
cen    en    vss {wire_ff_um*30f}
* across the 16 columns and up to the replica precharge
cpre   pre   vss {wire_ff_um*56f}
* across the 16 columns
cwen   wen   vss {wire_ff_um*48f}
cse    se    vss {wire_ff_um*48f}
* up the 16 row drivers and across to the replica word line
cwle   wle   vss {wire_ff_um*66f}
crrdv  rrdv  vss {wire_ff_um*66f}

* --------------------------------------------------------------------------
* Address and predecoder lines
* --------------------------------------------------------------------------
ca0    a0    vss {wire_ff_um*15f}
ca1    a1    vss {wire_ff_um*15f}
ca2    a2    vss {wire_ff_um*15f}
ca3    a3    vss {wire_ff_um*15f}

* each predecoder line runs the height of the 16 row drivers
cpla0  pla0  vss {wire_ff_um*60f}
cpla1  pla1  vss {wire_ff_um*60f}
cpla2  pla2  vss {wire_ff_um*60f}
cpla3  pla3  vss {wire_ff_um*60f}
cph0   ph0   vss {wire_ff_um*60f}
cph1   ph1   vss {wire_ff_um*60f}
cph2   ph2   vss {wire_ff_um*60f}
cph3   ph3   vss {wire_ff_um*60f}

* --------------------------------------------------------------------------
* Data lines
* --------------------------------------------------------------------------
* latch to write driver inside one column
cd0    d0    vss {wire_ff_um*6f}
cd1    d1    vss {wire_ff_um*6f}
cd2    d2    vss {wire_ff_um*6f}
cd3    d3    vss {wire_ff_um*6f}
cd4    d4    vss {wire_ff_um*6f}
cd5    d5    vss {wire_ff_um*6f}
cd6    d6    vss {wire_ff_um*6f}
cd7    d7    vss {wire_ff_um*6f}
cd8    d8    vss {wire_ff_um*6f}
cd9    d9    vss {wire_ff_um*6f}
cd10   d10   vss {wire_ff_um*6f}
cd11   d11   vss {wire_ff_um*6f}
cd12   d12   vss {wire_ff_um*6f}
cd13   d13   vss {wire_ff_um*6f}
cd14   d14   vss {wire_ff_um*6f}
cd15   d15   vss {wire_ff_um*6f}

* --------------------------------------------------------------------------
* Replica links
* --------------------------------------------------------------------------
ct0    t0    vss {wire_ff_um*20f}
ct1    t1    vss {wire_ff_um*20f}
ct2    t2    vss {wire_ff_um*20f}
cvok   vok   vss {wire_ff_um*20f}
crdone rdone vss {wire_ff_um*20f}
cwloff wloff vss {wire_ff_um*20f}

.ends ninrow_wires
