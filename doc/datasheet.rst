================================================================================
Ninrow 16x16 RRDV SRAM macro datasheet
================================================================================

The array with its row switches is drawn and extracted, and every macro
bench simulates its extracted netlist with the rest of the macro as
schematic. The block tables of section 4 come from the schematic block
benches named beside them, run with ``signoff sim`` at the corner given, and
were recorded on the first cut before the word-line close detector and the
extracted wiring were added, unless a table says otherwise. No figure comes
from the model, which does not exist yet.

1. Description
==============

Ninrow is a 16-word by 16-bit synchronous single-port SRAM on SKY130. Each row
has its own cell supply ``vcell[r]``, switched by a pfet_01v8 header to VDDH
and an nfet_01v8 footer to the retention rail VDDL. An idle row sits at VDDL
(0.70 V). The addressed row is raised to VDDH before its word line opens and
returns to VDDL after the access. The cell is a 6T cell with nfet_01v8_lvt
pull-downs and pass gates and pfet_01v8 pull-ups, whose n-well is the row's
own ``vcell``. The bit lines are precharged by NMOS loads to VDDH minus a
threshold, and written by NMOS pull-ups and pull-downs, so the pass gates of
a cell at VDDL never see more than VDDH across their oxide.

2. Pins
=======

Every digital pin is at VDDH levels and is sampled on the rising edge of
``clk``. The pins are listed below.

=============  =====  ========================================================
Pin            Dir    Function
=============  =====  ========================================================
clk            in     rising edge starts an access
ce             in     chip enable; low is idle, with the bit-line precharge off
we             in     1 writes ``din``, 0 reads into ``dout``
addr[3:0]      in     row address
din[15:0]      in     write data
dout[15:0]     out    read data, held until the next read
tap[2:0]       in     replica tap code; 0 fires sense enable earliest
rrdv_en        in     1 keeps idle rows at VDDL; 0 holds every row at VDDH
vddh           power  1.62 to 1.98 V
vddl           power  0.70 V retention rail
vss            ground
=============  =====  ========================================================

``ce`` must be high for at least 3 ns before the first rising edge after
idle, so that the bit lines are restored. ``rrdv_en`` may change only while
``ce`` is low. VDDL must sink the charge that each access returns from a row
supply. With ``rrdv_en`` low no part of the macro draws on VDDL: with the
VDDL pin left open, rows 0 and 15 are written and read with both words and
the other rows keep their data (``no_vddl`` bench, tt and ss at -40 C).

3. Operation
============

The high phase of ``clk`` is the access and the low phase restores the bit
lines. On the rising edge the latched address selects a row, whose header
raises ``vcell``. A replica row supply rises with it, and once it is above
about 90% of VDDH the word-line enable opens the addressed word line and the
replica word line together. The replica bit line, pulled down by two replica
cells and loaded by the tap code, trips its detector near 0.4 VDDH. For a
read this closes the word lines, and sense enable fires once the replica
word line, which is driven and loaded like a row's, has fallen below half
swing, so the sense amplifiers' kickback never reaches an open cell. For a
write the word line closes after a further self-timed delay. The falling edge of ``clk``
ends every access, returns the row to VDDL and turns the precharge back on.

4. Electrical characteristics
=============================

4.1 Macro
---------

The macro figures at the five locked corners are in the results table of the
README, from the ``checkerboard``, ``edge_rows``, ``read_access``,
``idle_leakage``, ``hold_snm``, ``read_snm`` and ``rw_power`` benches.

4.2 Bit-line precharge and sense amplifier
------------------------------------------

The table below gives the bit-line precharge level after the 10 ns precharge
phase from 0 V, and the sense-amplifier input overdrive at that level and
after a 100 mV split (``precharge_level`` bench, run before the kickback
compensation was added), with the sense-amplifier decision time from ``se``
to ``q`` and the output buffer delay into 15 fF (``sa_decision`` bench,
schematic, commit 24f4134), both edges.

=============  ==========  ==========  ===========  ===============  ==========
Corner         Level (V)   Overdrive   After split  Decision (ps)    Buffer
                           (mV)        (mV)         rise / fall      (ps)
=============  ==========  ==========  ===========  ===============  ==========
tt_025C_1v80   1.210       671         571          280 / 209        135 / 125
ss_n40C_1v62   0.916       295         195          513 / 388        226 / 194
fs_n40C_1v62   0.906       271         171          451 / 361        166 / 145
ff_125C_1v98   1.546       1118        1018         215 / 165        114 / 102
sf_125C_1v98   1.541       1126        1026         237 / 178        118 / 116
=============  ==========  ==========  ===========  ===============  ==========

The bit lines float when sense enable fires, because the word line has
already closed. The kickback lowers the high line, and an nfet_01v8_lvt of
1.0/0.4 on each line, with its channel on ``se``, gives part of that charge
back. With the extracted 12.1 fF of wiring the input pair keeps 194 mV (ss)
and 175 mV (fs) of overdrive at the high line's lowest point, at -40 C and
1.62 V, and decides in 536 and 474 ps (``sa_decision``, clean-clone CI run
of commit 24f4134). An inverter on each amplifier output drives the output
latch, so the trip point moves by at most 0.13 mV with the word held before
(``sa_offset``, 50 samples at ss and ff). The offset sigma over the same
samples is 8.12 mV at ss and 13.2 mV at ff, against 8.33 mV, so the ff
figure is missed.

A write of one row, a write of the opposite word to another row and a read
of the first leave 0.004 mV (ss) and 0.005 mV (fs) between the bit lines when
the precharge turns off at -40 C and 1.62 V (``write_imbalance`` bench).

4.3 Row supply switch
---------------------

The row supply switch raises a row of 16 cells and 4.8 fF of wiring to 90%
of VDDH, and returns it to within 20 mV of VDDL, in the times below
(``vcell_switch`` bench, times from ``vsel_n`` at half swing).

=======================  ==========  ============
Corner                   Rise (ns)   Return (ns)
=======================  ==========  ============
ss, -40 C, 1.62 V        0.336       2.11
fs, -40 C, 1.62 V        0.266       2.40
tt, 25 C, 1.80 V         0.238       0.33
ff, 125 C, 1.80 V        0.209       0.29
=======================  ==========  ============

4.4 Access timing
-----------------

The stages of a read are given below against their budgets
(``control_timing`` bench with a one-row load, schematic, commit 24f4134,
ss and fs at -40 C and 1.62 V). The word line waits for the replica's supply
detector, so it rises 415 ps (ss) after its own row's supply has reached 90%
of VDDH, and the stage from ``vsel_n`` to the word line is over its budget at
ss and fs. The self-timed close and the wait for the word line's fall before
sense enable (DR16) also run over at ss. The whole read on the extracted
array is 4.03 ns at ss against the specification's 6 ns. The same budgets
are missed at the crossing corners at 125 C and 1.62 V, and are listed in
``signoff/pending``.

==============================  ========  =====  =====  =====
Stage (ps)                      Budget    tt     ss     fs
==============================  ========  =====  =====  =====
clk to en                       700       121    175    138
en to vsel_n                    500       176    269    210
vsel_n to word line half swing  600       539    847    661
word line to sense enable       1000      1148   1777   1329
==============================  ========  =====  =====  =====

The split at sense enable on the extracted array does not depend on the tap
code, because each bit line swings fully well before the word line closes.
The table below gives the split at codes 0 and 4 (``read_access``, extracted
array, commit 24f4134; ss and fs at code 0 and every corner at code 4 from
the clean-clone CI run, tt, ff and sf at code 0 from single runs of the same
tree). Code 7 has not been run.

=============  ===============  ===============  ===============
Corner         Split, code 0    Split, code 4    Access, code 0
               (mV)             (mV)             (ns)
=============  ===============  ===============  ===============
tt_025C_1v80   1142             1145             2.356
ss_n40C_1v62   872              875              3.911
fs_n40C_1v62   853              854              3.092
ff_125C_1v98   1407             1406             2.024
sf_125C_1v98   1406             1415             2.098
=============  ===============  ===============  ===============

The row supply is at 1618 mV (ss) and 1616 mV (fs) when the word line
crosses half swing, above 90% of VDDH, and every word line falls before its
row supply returns (``control_timing``). The replica precharge stands 916 to
1162 mV above the detector's trip at the five locked corners (``replica_trip``
bench, first circuit), and 1083 mV at ss with the present replica.

4.5 Leakage
-----------

The cell's leakage current at 1.8 V is 2.56 times that at 0.7 V at ff and
125 C (``bitcell_k`` bench), and 256 cells draw 6.84 uW at VDDH against
1.04 uW at VDDL. The rest of the macro draws little in idle at ff, 125 C and
1.8 V: a column 8.2 nW (``write_imbalance`` bench, first circuit). The
control, decoder and replica part is not given, because its idle run did not
settle within 2 us, and is taken by difference from the macro and array
benches.


4.6 Layout of the array
-----------------------

The array and its 16 header and footer pairs are drawn by
``layout/ninrow_array.py`` and pass DRC (KLayout and Magic) and LVS in
``signoff/ninrow_array.toml``. Each row has its own n-well strip tied to its
``vcell`` line, and the wells of two rows stand 1.27 um apart. The figures
below are from that configuration's extraction (capacitance only).

=================================  ==================
Item                               Value
=================================  ==================
Area with switches                 2896.6 um2
Cell pitch                         2.64 x 3.75 um
Bit-line wiring                    12.06 fF
Word-line wiring                   14.8 fF
``vcell`` line wiring              25.0 fF
Idle power ratio of the array      6.55 (ff, 125 C, 1.8 V)
=================================  ==================

The idle power of the extracted array alone at ff, 125 C and 1.8 V is
6.737 uW with every row at VDDH and 1.029 uW with every row at VDDL
(``array_leakage`` bench), of which the switches take 0.29 and 0.91 nW.

.. figure:: plots/ninrow_array_layout.png

   Layout of the array, drawn from the GDS by ``layout/plot_layout.py``.

5. Changes from the published scheme
====================================

The macro follows "Two Orders of Magnitude Leakage Power Reduction of Low
Voltage SRAM's by Row-by-Row Dynamic VDD Control (RRDV) Scheme" (Kanda et
al.) in its row supply switching (section II), its NMOS bit-line load and
NMOS write driver (section III) and its separate supply line for every row.
It differs in three points.

* There is no negative word line, because the chip has no negative rail.
  The NMOS precharge to VDDH minus a threshold, which the paper also uses,
  keeps the oxide stress of the pass gates low without it.
* There is no n-well bias loop to balance the cell's pfet and nfet leakage
  (section IV). The replica trim covers timing instead, and the cell's
  retention margin is shown by a fixed-seed mismatch run.
* VDDL is a fixed 0.70 V rather than about 0.2 VDDH, because the DIBL of this
  process is weak and the retention of the cell under mismatch sets the
  floor. Even so, the ratio of idle power with every row at VDDH to that
  with idle rows at VDDL is 5.98 at ff, 125 C and 1.8 V.

The cell uses nfet_01v8_lvt pull-downs and pass gates as the low-threshold
cell that RRDV assumes, and a higher beta ratio than a plain 6T cell, because
the pass gates may open before the row supply has settled.
