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
2d02f2e (one ``signoff run signoff/ninrow.toml``). Figures marked "working
tree" are from single runs of the same circuits outside CI.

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
idle, so that the bit lines are restored. The idle power of section 5.2 is
taken with ``ce`` low and ``clk`` stopped. ``rrdv_en`` may change only while
``ce`` is low. VDDL must sink the charge that each access returns from a row
supply, about 136 fC an access at tt (``rw_power``, working tree). With
``rrdv_en`` low no part of the macro draws on VDDL, so the macro also works
with the VDDL pin open.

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
replica word line together. The replica bit line, half a column pulled down
by one replica cell and loaded by the tap code, trips its detector near
0.4 VDDH. For a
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

============  =======  =======  =========  =========  ======  ======
Corner        Access   Access   Split      Split      Supply  Supply
              checker  same     checker    same       open    at WL
              (ns)     (ns)     (mV)       (mV)       (%)     (%)
============  =======  =======  =========  =========  ======  ======
tt_025C_1v80  2.770    2.781    1060       998.2      94.7    100.1
ss_n40C_1v62  4.620    4.714    829.5      786.5      95.5    100.5
fs_n40C_1v62  3.598    3.680    812        759.5      96.5    100.6
ff_125C_1v98  2.312    2.328    1285       1194       94.5    100.9
sf_125C_1v98  2.434    2.443    1288       1211       93.2    99.9
============  =======  =======  =========  =========  ======  ======

The limits are 6 ns of access, 100 mV of split, 90% of supply while the word
line is open and 95% as it rises, and the rows take the worse of the two
patterns. At code 0 the split is 784.3 mV at ss and 757.6 mV at fs, and the
supply at the word line's rise is 100.5% at ss and 100.6% at fs
(``read_access`` at code 0, extracted, CI). A write closes its word line
1222 ps (ss) and 931 ps (fs) after the cell in column 0 flips while the
whole row is written at code 0, and 1637 and 1196 ps at code 7 (``write_margin``, -40 C, 1.62 V,
schematic with the extracted wiring, CI).

The read access depends on the data pattern. The ``read_access`` bench
reads the checkerboard and its inverse, so each high bit line has one
falling neighbour (its pair), and then all ones and all zeros, so each high
line also has the next column's low line beside it. The same-word reads are
up to 94 ps slower (ss) and split up to 91 mV less (ff). The lowest row
supply while a word line is open, 93.2% at sf, is taken over both patterns
(the bench prints it for the reads together, not for each pattern) and is
still above the 90% at which the read noise margin is taken.

The plot below shows a write of row 15 and two reads at ss, -40 C, 1.62 V.

.. figure:: plots/read_write_ss.png

   Write and reads at ss_n40C_1v62, trimmed code, extracted array
   (``read_access`` run of ``make plots``, working tree, with the circuits
   of the CI run).

4.2 Stages
----------

A read is the chain below, each stage from a run of its own block at the
corner (``model`` bench, ``char_blocks`` and ``char_columns``, schematic
blocks with the extracted wiring, CI). The word line opens on ``wle``, which
waits for the replica's supply detector (``vok``), and closes when ``wle``
falls after the replica column's ``rdone``. Sense enable waits for the
replica word line's close detector (``wloff``). The stages at the kept code
1 at each corner's own supply are given below, with the tap step in the
replica stage.

The table below gives the stages in ps and their sum in ns.

============  ====  ====  ====  ======  =====  =====  =====  ====  =====
Corner        clk   en    vok   wle to  rdone  wle    wloff  se    Sum
              to    to    to    rdone   to     fall   to     to    (ns)
              en    vok   wle           wle    to     se     dout
                                        fall   wloff
============  ====  ====  ====  ======  =====  =====  =====  ====  =====
tt_025C_1v80  132   486   173   589     256    370    285    492   2.784
ss_n40C_1v62  191   765   260   969     367    572    444    875   4.443
fs_n40C_1v62  147   589   200   708     285    432    323    695   3.378
ff_125C_1v98  132   411   188   472     218    273    261    366   2.320
sf_125C_1v98  123   431   158   515     231    333    263    396   2.451
============  ====  ====  ====  ======  =====  =====  =====  ====  =====

The plan's budgets are set for other cuts of the same chain (clock and
enable 700 ps, word line open 800 ps, sense amplifier, latch and output
buffer 1100 ps), and the control's misses of them at ss are the open item
``crossings_control_budgets``. The whole read stays within 4.8 ns against
6 ns.

5. Power
========

5.1 Active power
----------------

Alternating writes and reads at 50 MHz at tt draw 231.4 uW at the
trimmed code (``rw_power``, extracted, working tree), against the
specification's 200 uW. This row is missed after six recorded attempts
(Ninrow design failure notes, section 17). The bench starts with every row
holding the inverse of the word that it writes there, so each write flips
a whole word. The figure is the sum of the power at both pins: 236.2 uW is
drawn from VDDH, and 4.78 uW is returned into VDDL, which takes back
136 fC an access (6.79 uA on average) from the accessed row's supply and
the replica's. A single access returns 133 to 137 fC.

VDDL must sink that charge. A 0.70 V rail that can only source lets it
build up. In the design review's run (DR27), with 10 pF on the pin and no
sink, VDDL climbed to 1.125 V over 50 accesses at tt, with the earlier
full-size replica supply, and was still rising. The idle rows kept their
data, but the footers of idle rows lose their overdrive near 1.04 V, and
the retention saving returns only as the rail decays. The retention rail generator of later work sinks the charge with a
clamp while ``ce`` is high.

The energy bench feeds each block's VDDH through its own source and meters
every net between blocks. The table below gives the energy of one write
and read pair by block at tt (``energy``, ``make energy``, working tree at
the code that the search keeps, extracted, from the same start as
``rw_power``), with the plan's budget.

===================  ===========  ===========
Block                Energy (pJ)  Budget (pJ)
===================  ===========  ===========
16 columns           3.949        3.4
control              2.923        1.9
replica              1.011        0.6
row decoder          0.953        0.6
row supplies         0.612        0.5
returned into VDDL   -0.191       -0.2
total (231.4 uW)     9.257        6.8
===================  ===========  ===========

The blocks add up to the pins within 1e-11 pJ. The largest nets are given
below, as the energy drawn from VDDH to charge each one.

=======================  ===========
Net                      Energy (pJ)
=======================  ===========
``blb0`` to ``blb15``    0.892
``bl0`` to ``bl15``      0.892
``wl0`` to ``wl15``      0.572
``se``                   0.511
``pre``                  0.335
``wle``                  0.290
``en``                   0.161
``wen``                  0.130
``vsel_n0`` to ``15``    0.120
``d0`` to ``d15``        0.099
``vok``                  0.062
``wloff``                0.056
=======================  ===========

5.2 Idle power
--------------

Idle power is the sum of V x I at both supply pins with ``ce`` low and
``clk`` stopped, with idle rows at VDDL (``rrdv_en`` high) or every row held
at VDDH. With ``clk`` running, the clock buffer and input latches switch
while ``ce`` is low and draw far more than the leakage, and the
leakage-power ratio falls below the specification's 3. The
``idle_settled`` bench takes it on the extracted macro from a settled
start: every cell and output latch is set by ``.ic`` through the operating
point, which places the floating bit lines at their leakage balance, and
gmin is 1e-15 S. The model sums the leakage of each block in its state,
from block runs at the same corner. The table below gives both at each
corner's own process and supply, at 25 C and 125 C (``make idle-table``,
working tree, written to ``doc/idle_power.rst``).

============  ====  =========  =========  =========  =========  =====
Corner        Temp  VDDL rows  Model      VDDH rows  Model      Ratio
              (C)   (nW)       (nW)       (nW)       (nW)
============  ====  =========  =========  =========  =========  =====
tt_025C_1v80  25    1.439      1.426      8.386      8.374      5.83
tt_025C_1v80  125   303.6      305.4      1582       1586       5.21
ss_n40C_1v62  25    0.2497     0.2421     0.8513     0.8469     3.41
ss_n40C_1v62  125   78.11      79.75      251.8      254.7      3.22
ff_125C_1v98  25    9.891      9.880      124.4      124.4      12.58
ff_125C_1v98  125   1374       1380       9718       9729       7.07
fs_n40C_1v62  25    24.34      24.34      126.9      126.9      5.21
fs_n40C_1v62  125   2041       2043       8050       8055       3.94
sf_125C_1v98  25    3.415      3.371      15.88      15.84      4.65
sf_125C_1v98  125   196.0      197.5      962.8      966.2      4.91
============  ====  =========  =========  =========  =========  =====

The model is within 3.1% of the transistors in every state. At tt and 25 C
the project's rows hold it within 10% in each state (``idle_settled``, CI):
1.439 and 8.386 nW on the transistors, 0.87% and
0.15% from the model.

The specification's ratio is taken at ff, 125 C and 1.8 V on the extracted
macro: 5.83 (7.59 uW against 1.30 uW, ``idle_leakage``
bench, extracted, CI), against at least 3 and the stretch goal of 5.

.. figure:: plots/idle_power_temperature.png

   Idle power against temperature in both states, model (``idle_model``
   runs of ``make plots``, working tree).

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
(``model`` bench, block runs with the extracted wiring, CI, checkerboard split). A read passes
when the split exceeds six times the sense amplifier's offset sigma plus the
precharge imbalance that a write leaves (36.6 to 36.9 mV).

Every code passes at every corner, so the search keeps code 1. With 16
rows a bit line of about 24 fF is discharged by a cell's read current of
about 150 uA at tt, so it reaches 0 V within about 0.3 ns of the word
line's half swing, while the self-timed close takes longer than that at
every code. The split at sense enable is therefore the full swing at code 0
as at code 7, and no code trades split for access time. The tap still sets
two things: the length of the word-line pulse that the slowest extracted row
sees, and the write pulse, whose margin over the slowest cell flip the
table gives at codes 0 and 7.

============  =====  ====  =======  =======  =======  =======
Corner        First  Kept  Split 0  Split 7  Write 0  Write 7
                           (mV)     (mV)     (ps)     (ps)
============  =====  ====  =======  =======  =======  =======
tt_025C_1v80  0      1     1250     1253     839      1063
ss_n40C_1v62  0      1     970      974      1276     1700
fs_n40C_1v62  0      1     968      973      964      1238
ff_125C_1v98  0      1     1394     1376     642      789
sf_125C_1v98  0      1     1347     1349     759      944
============  =====  ====  =======  =======  =======  =======

8. Model
========

``model/ninrow_model.sv`` has the macro's pins, with VDDH and VDDL as real
inputs. Its read access is the sum of the stages from ``clk`` to ``en``,
``vok``, ``wle``, ``rdone``, the fall of ``wle``, ``wloff``, ``se`` and
``dout``, each from a run of its own block, with the replica column's delay
per tap step added for each step of the code. Every stage is characterised
at 1.62 and 1.98 V at the corner's process and temperature. Its speed, the
inverse of its delay, is taken on the straight line through both at the
present ``vddh``, and energy over the square of the supply likewise (design
failure notes, section 36). Before ``vddh`` is driven above 0 V the
corner's own VDDH is used.

A word is read on the same-word pattern when any two neighbouring bits are
equal, and as a checkerboard otherwise. Each pattern has its own sense
delay and its own bit-line split at codes 0 and 7, with the split straight
in the code between them. A read returns its word when the split of its
pattern exceeds six offset sigmas plus the precharge imbalance of a write,
and an unknown word otherwise. In a write the control holds ``wle`` high
for its own write delay after ``rdone``. The write stores its word when the
word line's pulse exceeds the cell's flip time, and leaves the row unknown
otherwise. The functions without a pattern give the worse of the two.

Each access adds its energy at the present supply to a running total. A
read adds its base energy and a further charge for each ``dout`` bit that
changes, and a write adds its base energy and a further charge for each
``din`` bit that differs from the last word written. Average power over a
window is the energy of its accesses over its length, plus the idle power
of the rows in the state that ``rrdv_en`` sets. Idle power is the sum of
each block's leakage in its state, at the corner's own supplies. While
``rrdv_en`` is high and VDDL is below 0.63 V, every idle row is unknown.
The model does not count the energy of a changed address or of the tap
units that the code switches in.

8.1 Block runs
--------------

``model/characterise.py`` runs three decks at the corner through the
sign-off command's header and netlist. ``char_blocks`` holds each block
with the loads of its receivers (``model/rigs.sp``): the control in a read
and in a write, one data latch, the replica at codes 0 and 7, the row
decoder at address 5 into row 5 with the extracted word-line and cell-supply
wiring, its row switch and 16 cells, and one column in a read and one in a
write with the extracted bit-line wiring and 16 cells. Every input that
another block drives is a ramp placed where the driving block's run put
that edge, with its 10-90% time, and every output carries its wire load and
the input charge that its receivers drew. Two passes are run at each supply,
and the second uses the first's edges and loads. ``char_columns`` then runs
seven columns at each supply on the final edges: the checkerboard and
same-word reads with the output rising and falling, and both patterns at
code 7. On the same-word pattern each line's far neighbour follows this
column's other line, and on the checkerboard it follows the line itself.
``char_leakage`` gives the idle blocks. With both supplies the three decks took 89 to 129 s a
corner in CI (first deck written to last log, beside seven other runs),
against the plan's minute, and a bench that only needs the search's code
characterises at its own supply in 42 to 50 s. The offset sigma comes from the
input pair's size by the kit's coefficient of 5.456 mV um, which gives
6.10 mV. The sense amplifier's own mismatch run gives 6.43 mV at ss and
7.79 mV at ff (``sa_offset``, 50 samples, CI), so the model's required
input is low at ff, where the split still exceeds it many times over.

The stages that the model adds up are in section 4.2.

8.2 Agreement
-------------

One transistor run of the extracted macro (``model_reads``) reads rows 0
and 15 at the kept code on both patterns and at codes 0 and 7 on the
checkerboard, and the model bench compares each with the model. At ss,
-40 C the bench also runs at 1.8 V, which neither block run uses.

The table below gives the model's read access at the kept code against the
extracted macro's checkerboard reads, and the model's errors on the same-word
pattern and at codes 0 and 7 (``model`` bench, CI of 2d02f2e).

============  ======  ======  =====  =====  =====  =====
Corner        Model   Macro   Error  Same   Code   Code
              (ns)    (ns)    (%)    word   0      7
============  ======  ======  =====  =====  =====  =====
tt_025C_1v80  2.784   2.765   0.68   0.66   0.98   2.15
ss_n40C_1v62  4.443   4.620   3.82   3.23   3.76   2.98
fs_n40C_1v62  3.378   3.594   6.02   5.72   5.02   3.82
ff_125C_1v98  2.320   2.312   0.36   0.85   1.02   1.55
sf_125C_1v98  2.451   2.432   0.79   0.64   0.74   1.18
ss, 1.8 V     3.343   3.332   0.34   0.05   0.05   0.20
============  ======  ======  =====  =====  =====  =====

The limits are 10%, and 5% at 1.8 V. The cold low-supply corners are the
furthest, with the composed access early by 3.8% at ss and 6.0% at fs
(design failure notes, section 38). At 1.8 V, where the model takes each
stage between its two characterised supplies, it agrees within 0.4%.

For the ``rw_power`` accesses at tt the model gives 224.4 uW against
231.4 uW on the extracted macro, 3.01% apart (``rw_power``, working tree;
the limit is 10%). The table below splits the model's energy of a
write and read pair with every data bit changing by block, beside the
energy bench's figures for the same pair (``energy``, working tree).

=====================  ===========  ===========
Block                  Model (pJ)   Bench (pJ)
=====================  ===========  ===========
16 columns             3.616        3.949
control                3.397        2.923
replica                0.929        1.011
row decoder            0.849        0.953
row supplies and VDDL  0.187        0.421
total                  8.978        9.257
=====================  ===========  ===========

The model's total is within 3.1% of the bench's, and its split differs by
block. Each block run loads its outputs with the full input charge of its
receivers, so the control carries charge that the macro's receivers partly
draw from their own supplies, which is the likely reason for the control's
larger and the columns' smaller share. The model leaves out the energy of a
changed address and of the switched-in tap units, which were not measured
apart.

A planted fault draws the replica bit line's precharge pfet 4.5 um long
instead of 0.15 um. The macro's back-to-back reads then most likely start
with the replica bit line below VDDH, while the model's replica run starts
from a settled line, and at ss, -40 C and 1.8 V the model's read is 6.7%
later than the macro's, so ``model_supply_agreement`` fails (``signoff run``, faults,
CI). Faults that a block run holds move the model with the macro: a weak
supply-detector nfet, a sense-enable driver four times too narrow and a
minimum-width pfet on one predecoder line left the agreement at that point
within 1.8% (design failure notes, section 39).

9. Blocks
=========

The sense amplifier, row switch and replica figures below come from block
benches (schematic).

9.1 Bit-line precharge and sense amplifier
------------------------------------------

The bit lines float when sense enable fires, because the word line has
already closed. The kickback lowers the high line, and an nfet_01v8_lvt of
2.2/0.15 on each line, with its gate on ``se`` and its source and drain on
the line, gives part of that charge back through its overlaps and, at the
cold corners, its channel. Its channel is off while the lines are restored,
so it adds little bit-line capacitance. An inverter on each amplifier
output drives the output latch, so the trip point hardly depends on the
word held before. The input pair is 4.0/0.4, the latch nfets are
nfet_01v8_lvt at 2.0/0.2 and the tail is 0.60 um. The low-threshold latch
nfets hold the pair's drains higher while the latch takes over, and the
weak tail lets the tail node rise at ff, so the pair passes less of the
latch mismatch to the input. The figures below are from the block benches
(schematic, 50 fixed-seed samples for the offset).

==============================  ============  ============  ============
Figure                          ss, -40 C     fs, -40 C     ff, 125 C
                                1.62 V        1.62 V        1.98 V
==============================  ============  ============  ============
Overdrive after kickback (mV)   179.4         163.4         not run
Offset sigma (mV)               6.43          not run       7.79
Trip shift with held word (mV)  0.125         not run       0
==============================  ============  ============  ============

The limits are 150 mV of overdrive, 8.33 mV of offset sigma and 1 mV of
trip shift (``sa_decision`` and ``sa_offset``, CI). The decision on
floating lines takes 618 ps at ss, against 600 ps for the amplifier and
output latch in the plan (``sa_decision``, working tree). At tt the
amplifier and its column load each bit line with 8.93 fF, draw 10.5 fC on
``se`` and 146.2 fJ from VDDH a read, against 6.70 fF, 8.7 fC and
132.8 fJ for the amplifier before the offset was met (a deck outside the
product, Ninrow design failure notes, section 20).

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

The replica is scaled down so that its events keep the times of a row and
a column at a fraction of the charge. Its column is half a column (one
active cell, eight cells, half the extracted bit-line wiring), its supply
is half a row's (a half-size select copy and switch, half the extracted
``vcell`` wiring), and its word line is a quarter of a row's. Each tap step
adds one unit of a transmission gate and a 1.0 x 1.0 um MIM capacitor to
the replica bit line, and the steps are equal within a ratio of 0.90
(smallest over largest, ``replica_taps`` at tt, CI). The replica precharge
stands 1082 mV above the detector's trip at ss, -40 C (``replica_trip``,
working tree, schematic). The detector's nfet has a footer gated by ``en``,
so the detector draws no current while its bit line floats in idle.

The replica's bit-line, word-line and ``vcell`` wiring is written by
``spice/gen_replica_wiring.py`` from the extraction of the drawn array, as
the largest over its lines (12.07, 14.81 and 25.01 fF), and ``make build``
fails when the committed file differs from a new extraction.

9.4 Wire loads
--------------

The schematic periphery carries an estimated load on every net that runs
along or across the array (``spice/ninrow_wires.sp``). The lengths come
from a floorplan around the drawn array (42.24 x 60.0 um): the row decoder
left of the array, the replica column between it and the array, the
columns below the array with their data latches, and the control block
below the decoder. Every wire is taken at 0.20 fF/um, the figure that the
extraction of the drawn array gives for a met2 bit line between its
neighbours. The kit's Magic extraction rules (sky130A Magic technology
file, extraction section) give 0.078 fF/um to substrate alone for a
0.14 um met2 wire. The loads are listed below.

=============================  ===========  ============
Net                            Length (um)  Load (fF)
=============================  ===========  ============
``wle``, ``rrdv``              66           13.2
``pre``                        56           11.2
predecoder lines (each)        60           12.0
``se``, ``wen``                48           9.6
data latch clocks (each)       50           10.0
``en``                         30           6.0
replica links (each)           20           4.0
address lines (each)           15           3.0
control clocks (each)          15           3.0
data lines (each)              6            1.2
=============================  ===========  ============

The loads alone raised the power of alternating writes and reads at tt
from 226.0 to 241.9 uW. The read access at ss, -40 C, 1.62 V on the
same-word pattern was 4.06 ns before the loads, and 4.49 ns with them and
the first energy changes (attempt 4 of the design failure notes, section
17). Both are working-tree runs on the extracted array.

10. Layout
==========

The array and its 16 header and footer pairs are drawn by
``layout/ninrow_array.py`` and pass DRC (KLayout and Magic) and LVS in
``signoff/ninrow_array.toml``, and the kit's ``sky130A.lydrc`` with its
front-end rules on (``make kit-drc``, which holds lvtn.4b, the 0.18 um
enclosure of every gate by lvtn) with no violation on the drawn layout
(working tree and CI). Each row has its own n-well strip tied to its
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
  with idle rows at VDDL is 5.83 at ff, 125 C and 1.8 V with ``clk``
  stopped (CI).

The cell uses nfet_01v8_lvt pull-downs and pass gates as the low-threshold
cell that RRDV assumes, and a higher beta ratio than a plain 6T cell, because
the pass gates may open before the row supply has settled.
