================================================================================
Ninrow 16x16 RRDV SRAM macro datasheet
================================================================================

1. Design
=========

Ninrow is a 16-word by 16-bit synchronous single-port SRAM on SKY130 for an
always-on log and trim store. Each row has its own cell supply ``vcell[r]``,
switched by a pfet_01v8 header to VDDH and an nfet_01v8 footer to the
retention rail VDDL. An idle row sits at VDDL (0.70 V). The addressed row is
raised to VDDH before its word line opens and returns to VDDL after the
access, which is row-by-row dynamic cell VDD control (RRDV). The cell is a
6T cell with nfet_01v8_lvt pull-downs and pass gates and pfet_01v8 pull-ups,
whose n-well is the row's own ``vcell``. The bit lines are precharged by
NMOS loads to VDDH minus a threshold and written by NMOS pull-ups and
pull-downs, so the pass gates of a cell at VDDL never see more than VDDH
across their oxide.

A replica column with a 3-bit tap load times the word line, the write pulse
and sense enable. The trim search ``ninrow_trim``, a synthesisable
SystemVerilog block between the host and the macro, writes and reads the
checkerboard through the macro at each tap code after power-up and keeps the
first passing code plus one step. A timed real-number SystemVerilog model,
``ninrow_model``, has the macro's pins and takes its parameters from block
runs at the same corner.

The blocks are connected as below.

::

            clk ce we addr[3:0] din[15:0] tap[2:0] rrdv_en
                              |
                   +----------v-----------+
                   | ninrow_ctrl          |  clock buffer, input latches,
                   | en pre wen se wle    |  access timing, sense-enable latch
                   +--+-------+-------+---+
          a[3:0] en   |  vok  | rdone |  pre wen se d[15:0]
          wle rrdv    |       |       |
   +------------------v--+  +-v-------+-----+
   | ninrow_rowdec       |  | ninrow_replica|  replica column on its own
   | predecoders and     |  | 16 cells, tap |  switched supply, tap load,
   | 16 row drivers      |  | load, detector|  vcell and bit-line detectors
   +--+---------------+--+  +---------------+
      | wl[15:0]      | vsel_n[15:0]
   +--v---------------v---------------------+
   | ninrow_array                           |   VDDH --[header]--+
   | 16 x 16 ninrow_bitcell                 |                    +-- vcell[r]
   | 16 ninrow_vcell_switch (one per row)   |   VDDL --[footer]--+
   +--+-------------------------------------+
      | bl[15:0] blb[15:0]
   +--v-------------------------------------+
   | 16 x ninrow_column                     |  NMOS precharge and equaliser,
   | precharge, write driver, sense         |  NMOS write driver, StrongARM
   | amplifier, output latch and buffer     |  sense amplifier, output latch
   +--+-------------------------------------+
      v
   dout[15:0]

Every figure below names the run that made it and says whether it comes
from the model, the schematic or the extracted array. In the extracted runs
the array with its row switches is the extracted layout and the rest of the
macro is schematic, with the replica's wiring set from the extraction.
Figures marked "CI" are from the clean-clone ``.ci/run`` of commit
7e83d5c (one ``signoff run signoff/ninrow.toml``).

2. Pins
=======

Every digital pin is at VDDH levels and is sampled on the rising edge of
``clk``. The pins are listed below.

=============  ======  ========================================================
Pin            Dir     Function
=============  ======  ========================================================
clk            in      rising edge starts an access
ce             in      chip enable; low is idle, with the bit-line precharge off
we             in      1 writes ``din``, 0 reads into ``dout``
addr[3:0]      in      row address
din[15:0]      in      write data
dout[15:0]     out     read data, held until the next read
tap[2:0]       in      replica tap code; 0 closes the word line earliest
rrdv_en        in      1 keeps idle rows at VDDL; 0 holds every row at VDDH
vddh           power   1.62 to 1.98 V
vddl           power   0.70 V retention rail
vss            ground
=============  ======  ========================================================

``ce`` must be high for at least 3 ns before the first rising edge after
idle, so that the bit lines are restored. ``rrdv_en`` may change only while
``ce`` is low. VDDL must sink the charge that each access returns from a row
supply, at least 100 fC an access. With ``rrdv_en`` low no part of the macro
draws on VDDL, so the macro also works with the VDDL pin open.

The trim search ``ninrow_trim`` has the ports below. It launches every macro
input on the falling edge of ``clk``, half a cycle before the macro samples
it.

=============  =====  ========================================================
Port           Dir    Function
=============  =====  ========================================================
clk            in     the macro's clock, 50 MHz
por_n          in     power-on reset; clears the code and both flags and arms
                      the search
rst_n          in     warm reset; clears the host handshake and the sequencer,
                      keeps the code and flags, restarts an unfinished search
vddl_ok        in     VDDL is up; the search waits for it while ``rrdv_en`` is
                      high
rrdv_en        in     mode, passed to the macro while its ``ce`` is low
retrim         in     runs the search again, overwriting the contents
host_req       in     host access request, held until ``host_ack``
host_we        in     host write
host_addr      in     host row address
host_din       in     host write data
host_ack       out    one cycle; ``host_dout`` is valid with it after a read
host_dout      out    host read data
trim_done      out    the search has ended; host requests wait for it
trim_fail      out    no code passed, and code 7 is kept
trim_code      out    kept tap code
mem_*          out    ``ce``, ``we``, ``addr``, ``din``, ``tap`` and ``rrdv_en``
                      of the macro
mem_dout       in     the macro's ``dout``
=============  =====  ========================================================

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
write the word line closes after a further self-timed delay, so the tap
code lengthens the write pulse too. The falling edge of ``clk`` ends every
access, returns the row to VDDL and turns the precharge back on.

After power-up the trim search waits for ``por_n`` and for ``vddl_ok`` (or
``rrdv_en`` low), raises ``ce`` one cycle early, and at each code from 0 to 7
writes the checkerboard (16'hAAAA in even rows, 16'h5555 in odd rows) and
reads it back, then its inverse. It keeps the first code at which all 32
reads pass plus one step, saturating at 7. Host requests are served once
``trim_done`` is high. VDDH and VDDL may come up in either order, and the
search must not start until VDDL is up.

4. Timing
=========

4.1 Read and write at the trimmed code
--------------------------------------

Each figure below is taken at the tap code that the trim search keeps on the
model at the same corner, which is code 1 at every corner
(``read_access`` bench, extracted, CI). The access time runs from the
clock's rising edge to the slowest ``dout`` bit at half supply, over reads
that toggle every bit. The split is the smallest bit-line differential at
sense enable. The row supply is the lowest ``vcell`` of the read row while
its word line is open, and its level as the word line rises, as shares of
VDDH.

============  ===========  ==========  ===========  ============
Corner        Access (ns)  Split (mV)  Supply open  Supply at WL
                                       (%)          (%)
============  ===========  ==========  ===========  ============
tt_025C_1v80  2.384        1144        97.8         99.3
ss_n40C_1v62  3.956        875         97.8         100.1
fs_n40C_1v62  3.104        853         98.1         100.0
ff_125C_1v98  2.038        1407        97.8         100.5
sf_125C_1v98  2.129        1406        97.5         98.8
============  ===========  ==========  ===========  ============

The limits are 6 ns of access, 100 mV of split, 90% of supply while the word
line is open and 95% as it rises. At code 0 the split is 872 mV at
ss and 853 mV at fs, and the supply at the word line's rise is
100.1% and 100.0% (``read_access`` at code 0, extracted, CI). A
write closes its word line 1106 ps (ss) and 855 ps (fs) after the cell in
column 0 flips while the whole row is written at code 0, and 1317 and
983 ps at code 7 (``write_margin``, -40 C, 1.62 V, schematic with the
extracted wiring, CI).

The read access depends on the data pattern. The ``read_access`` bench
reads the checkerboard and its inverse, so each high bit line has one
falling neighbour (its pair), and then all ones and all zeros, so each high
line also has the next column's low line beside it. It prints the access
and split of each pattern, and the access and split that the limits judge
are the worse of the two. The table above holds the checkerboard figures.
At ss, -40 C, 1.62 V and code 1 the same-word reads give 4.058 ns and
818 mV, against 3.956 ns and 875 mV for the checkerboard (``read_access``,
extracted).

The plot below shows a write of row 15 and two reads at ss, -40 C, 1.62 V.

.. figure:: plots/read_write_ss.png

   Write and reads at ss_n40C_1v62, trimmed code, extracted array
   (``read_access`` run of ``make plots``).

4.2 Stages
----------

The stages of a read at the trimmed code are given below (``model`` bench,
block runs of the model's timing deck, schematic periphery with the extracted
wiring, CI). Their sum is the model's access time.

============  ======  ======  ======  ====  =====  =====
Stage (ps)    clk to  en to   vsel_n  word  WL to  se to
              en      vsel_n  to WL   line  se     dout
============  ======  ======  ======  ====  =====  =====
tt_025C_1v80  124     177     548     760   340    431
ss_n40C_1v62  180     270     861     1189  524    936
fs_n40C_1v62  141     213     667     917   371    815
ff_125C_1v98  123     171     513     606   297    318
sf_125C_1v98  116     161     494     684   329    352
============  ======  ======  ======  ====  =====  =====

The plan's budgets are 700, 500, 600, 800, 200 and 1100 ps (the last for the
sense amplifier, latch and output buffer together). The word line waits for
the replica's supply detector, and at ss the stage from ``vsel_n`` to the
word line and the wait for the word line's fall before sense enable run
over their budgets, while the whole read stays well within 6 ns. The same
budgets are missed at the crossing corners at 125 C and 1.62 V, and are
listed in ``signoff/pending``.

5. Power
========

5.1 Active power
----------------

Alternating writes and reads at 50 MHz at tt draw 226.0 uW at the trimmed
code (``rw_power``, extracted, CI), against the specification's 200 uW. This
row is missed after three recorded attempts (Ninrow design failure notes,
section 17). VDDL takes back 7.71 uA on average.

5.2 Idle power
--------------

Idle power is the sum of V x I at both supply pins with ``ce`` low. The
table below gives it with idle rows at VDDL (``rrdv_en`` high) and with
every row at VDDH, at each corner's own supply and temperature (``model``
bench, CI). The model sums the leakage of each block in its state, from
block runs whose floating bit lines settle at their operating point: one
column of 16 cells with its periphery, one row switch, and the control,
decoder and replica.

============  ============  ============  =====  ===========
Corner        Rows at VDDL  Rows at VDDH  Ratio  Array share
              (nW)          (nW)                 at VDDL
============  ============  ============  =====  ===========
tt_025C_1v80  1.44          8.58          5.95   53%
ss_n40C_1v62  0.157         0.435         2.76   under 1%
fs_n40C_1v62  0.277         1.26          4.54   45%
ff_125C_1v98  1380          9960          7.21   74%
sf_125C_1v98  203           993           4.90   47%
============  ============  ============  =====  ===========

The specification's ratio is taken at ff, 125 C and 1.8 V on the extracted
macro: 5.88 (7.79 uW against 1.33 uW,
``idle_leakage`` bench, extracted, CI), against at least 3 and the stretch
goal of 5. The model gives 1315 and 7782 nW there
(``idle_model`` run of ``make plots``). At 25 C and 125 C at tt and 1.8 V
the model gives the figures below (``idle_model`` runs of ``make plots``,
model).

================  ============  ============  =====
Condition         Rows at VDDL  Rows at VDDH  Ratio
                  (nW)          (nW)
================  ============  ============  =====
tt, 25 C, 1.8 V   1.44          8.58          5.95
tt, 125 C, 1.8 V  315           1630          5.18
ff, 25 C, 1.8 V   8.59          90.8          10.57
ff, 125 C, 1.8 V  1310          7780          5.92
================  ============  ============  =====

.. figure:: plots/idle_power_temperature.png

   Idle power against temperature in both states, model (``idle_model``
   runs of ``make plots``).

The ``idle_settled`` bench checks the model against the extracted macro.
Every cell and output latch is set by ``.ic`` through the operating point,
which places the floating bit lines at their leakage balance, and gmin is
1e-15 S as in the model's leakage deck. At tt_025C_1v80 the macro draws
1.452 nW with rows at VDDL and 8.588 nW with every row at VDDH (ratio 5.92),
and the model is within 0.6% and 0.1% of these (``idle_settled``, extracted,
CI, limit 10% in each state). At ff_125C_1v98 the macro draws 1392 and
9968 nW, within 0.7% and 0.1% of the model. ``make idle-table`` runs every
corner at 25 C and 125 C and writes ``doc/idle_power.rst``.

6. Hold and read margins
========================

The hold static noise margin at VDDL, with the word line and both bit lines
at 0 V, is at least 239.7 mV over 50 fixed-seed mismatch samples at -40
and 125 C, and the read noise margin with the cell supply at 90% of VDDH is
at least 276.3 mV (``hold_snm`` and ``read_snm``, tt, schematic, CI),
against 50 mV (stretch 80 mV) and 100 mV. Without mismatch the hold margin
is 298.0 mV at -40 C and 274.9 mV at 125 C.

.. figure:: plots/hold_butterfly.png

   Hold butterfly at VDDL, nominal cell, tt (``hold_snm`` runs of ``make
   plots``, schematic).

7. Trim codes
=============

The search runs on the model at each corner. The table below gives the first
passing code, the kept code, and the split and write margin at codes 0 and 7
(``model`` bench, block runs with the extracted wiring, CI). A read passes
when the split exceeds six times the sense amplifier's offset sigma plus the
precharge imbalance that a write leaves, 44.2 to 45.5 mV. Every code passes, because the bit lines swing fully well before the word line
closes, so the search keeps code 1.

============  =====  ====  =======  =======  =======  =======
Corner        First  Kept  Split 0  Split 7  Write 0  Write 7
                           (mV)     (mV)     (ps)     (ps)
============  =====  ====  =======  =======  =======  =======
tt_025C_1v80  0      1     1128     1128     741      849
ss_n40C_1v62  0      1     863      863      1127     1341
fs_n40C_1v62  0      1     841      842      863      1001
ff_125C_1v98  0      1     1402     1402     593      667
sf_125C_1v98  0      1     1402     1402     689      780
============  =====  ====  =======  =======  =======  =======

8. Model
========

``model/ninrow_model.sv`` has the macro's pins, with VDDH and VDDL as real
inputs. Its access time is the sum of six stage delays, with the word line
held open 15.5 ps longer for each tap step at tt. A read returns its
word when the split at sense enable exceeds the required input, and an
unknown word otherwise. A write stores its word when the write pulse exceeds
the cell's flip time, and leaves the row unknown otherwise. Idle power is
the sum of each block's leakage in its state. While ``rrdv_en`` is high and
VDDL is below 0.63 V, every idle row is unknown.

The parameters come from three decks that ``model/characterise.py`` runs at
the corner through the sign-off command's header and netlist: the access of
one row with all 16 columns (``char_timing``, with the extracted bit-line,
coupling, word-line and row-supply wiring), the replica at codes 0 and 7
(``char_taps``) and the idle blocks (``char_leakage``). The offset sigma
comes from the input pair's size by the kit's coefficient of 5.456 mV um,
which gives 6.93 mV. The sense amplifier's own mismatch run gives
8.12 mV at ss and 13.2 mV at ff (``sa_offset``, 50 samples), so
the model's required input is low at ff, where the split still exceeds it
many times over.

The table below compares the model's read access with the extracted macro's
checkerboard access at the kept code (``model`` bench, CI). The model
characterises the checkerboard, so the same-word reads are not compared.

============  ==========  ==========  =========
Corner        Model (ns)  Macro (ns)  Error (%)
============  ==========  ==========  =========
tt_025C_1v80  2.379       2.384       0.21
ss_n40C_1v62  3.959       3.956       0.07
fs_n40C_1v62  3.125       3.104       0.68
ff_125C_1v98  2.028       2.038       0.48
sf_125C_1v98  2.135       2.129       0.28
============  ==========  ==========  =========

The limit is 10%. The characterisation takes 42 to 50 s of one thread
a corner, against the plan's one minute.

9. Blocks
=========

The sense amplifier, row switch and replica figures below come from block
benches (schematic).

9.1 Bit-line precharge and sense amplifier
------------------------------------------

The bit lines float when sense enable fires, because the word line has
already closed. The kickback lowers the high line, and an nfet_01v8_lvt of
1.0/0.4 on each line, with its channel on ``se``, gives part of that charge
back. With the extracted wiring the input pair keeps 194.1 mV (ss) and
174.9 mV (fs) of overdrive at the high line's lowest point, at -40 C and
1.62 V (``sa_decision``, CI). An inverter on each amplifier output drives the
output latch, so the trip point moves by at most 0.125 mV with the word held
before (``sa_offset``, 50 samples at ss and ff, CI). The offset sigma over
the same samples is 8.12 mV at ss and 13.2 mV at ff, against the
project's 8.33 mV, so the ff figure is missed and listed.

9.2 Row supply switch
---------------------

The row supply switch raises a row of 16 cells and 4.8 fF of wiring to 90%
of VDDH, and returns it to within 20 mV of VDDL, in the times below
(``vcell_switch`` bench, first circuit, times from ``vsel_n`` at half swing).

=======================  ==========  ============
Corner                   Rise (ns)   Return (ns)
=======================  ==========  ============
ss, -40 C, 1.62 V        0.336       2.11
fs, -40 C, 1.62 V        0.266       2.40
tt, 25 C, 1.80 V         0.238       0.33
ff, 125 C, 1.80 V        0.209       0.29
=======================  ==========  ============

9.3 Replica
-----------

Each tap step adds one unit of a transmission gate and a 1.0 x 1.0 um MIM
capacitor to the replica bit line, and the steps are equal within a ratio of
0.85 (smallest over largest, ``replica_taps`` at tt, CI). The replica
precharge stands 1082 mV above the detector's trip at ss, -40 C
(``replica_trip``, single run, schematic). The detector's nfet has a footer gated by ``en``, so the
detector draws no current while its bit line floats in idle.

10. Layout
==========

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
Bit-line wiring                    12.06 fF, of which 2.39 fF to its pair
                                   and 3.05 fF to the next column
Word-line wiring                   14.8 fF
``vcell`` line wiring              25.0 fF
Idle power ratio of the array      6.55 (ff, 125 C, 1.8 V)
=================================  ==================

.. figure:: plots/ninrow_array_layout.png

   Layout of the array, drawn from the GDS by ``layout/plot_layout.py``.

The trim search is placed and routed on sky130hd by ``flow/run.sh`` through
the stock OpenROAD flow at a 20 ns period. It has 0
detailed-route violations, and with a 5% derate early and late its worst
setup and hold slacks are 4.99 and 0.27 ns at the slow corner
and 5.73 and 0.098 ns at the fast corner (``flow`` bench, CI).
The outputs to the macro are constrained by a setup of 1.5 ns and a hold of
1.0 ns at the macro's pins, which are design values and not characterised.

11. Changes from the published scheme
=====================================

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
  with idle rows at VDDL is 5.88 at ff, 125 C and 1.8 V.

The cell uses nfet_01v8_lvt pull-downs and pass gates as the low-threshold
cell that RRDV assumes, and a higher beta ratio than a plain 6T cell, because
the pass gates may open before the row supply has settled.
