================================================================================
Ninrow design failure notes
================================================================================

Each note below records one failure met while the first cut of the macro was
designed and simulated, with its cause and the fix that was made. Figures are
from the schematic and name the bench that showed them.

1. Row header leakage
=====================

The first header of the row supply switch was a pfet_01v8 of 2/0.15. At ff and
125 C it leaked 71.6 nA a row from VDDH into a row held at VDDL, about as much
as the row's 16 cells draw at VDDL (93 nA), which alone would have pulled the
idle leakage-power ratio below 3. The cause is the strong short-channel
leakage of the 0.15 um pfet_01v8 at the fast corner, about 1000 times that of
a 0.25 um device. The header is now 4/0.25, which leaks 0.056 nA a row and
still raises ``vcell`` to 90% of VDDH in 0.34 ns at ss, -40 C, 1.62 V
(``vcell_switch`` bench).

2. Periphery leakage of standard pfets
======================================

The write-driver logic, the sense amplifier's output latch and buffer, and
the control and decoder gates first used pfet_01v8 at L = 0.15 um, which
leaks about 150 to 200 nA/um at ff and 125 C. One column then drew 1.47 uA
from VDDH in idle. Every pfet that is off in idle is now pfet_01v8_hvt
(about 1 nA/um), which brought a column to 4 to 5 nA and control, decoder
and replica together to 92 nA (``write_imbalance`` and ``control_timing``
benches). The sense amplifier's own pfets stay standard-threshold, because
they have no voltage across them in idle.

3. Sense-amplifier input pair starved at cold
=============================================

A 4.2/0.3 nfet_01v8_lvt pair kept only 148 mV of overdrive after a 100 mV
split at fs, -40 C, 1.62 V, where the bit lines precharge to 0.91 V. Shorter
channels raised the threshold further (0.68 V at L = 0.2 to 0.25 um, from the
halo implant), while L = 0.4 um gave 0.635 V. The pair is now 3.1/0.4
(1.24 um2, offset sigma 6.9 mV by the kit's coefficient), with 171 mV of
overdrive after the split at fs cold (``precharge_level`` bench).

4. Slow word-line rise at ss
============================

At ss, -40 C, 1.62 V the time from ``vsel_n`` to the word line at half swing
was 830 ps against a budget of 600 ps, because ``vok`` passed through extra
delay stages and a separate ``wle`` predecoder. The extra stages were removed,
``wle`` became the last input of the row NAND3, and the drivers were enlarged.
The stage came to 556 ps (``control_timing`` bench). The half-size replica
select path of the second power attempt (note 17) later moved it to 691 ps,
which the whole read absorbs (2.85 ns at ss against 6 ns).

5. Replica detector too slow
============================

The first replica detector had a weak pfet, so its output rose slowly and it
fired only when the replica bit line was near 0.3 V. It was resized to
pfet_01v8_hvt 1.26 against nfet_01v8 0.84, which trips at 0.43 VDDH at tt,
and the replica precharge stands 0.92 to 1.16 V above the trip at every
locked corner (``replica_trip`` bench).

6. Metastable replica cells
===========================

The operating point left the replica cells balanced at 0.7 V, and their
through-current held the replica cell supply at 87% of VDDH. The replica now
uses its own cell, the array cell's devices with ``qb`` strapped to the cell
supply, so every replica cell holds 0 on the replica bit line from power-up.

7. Tap steps do not move the bit-line split
===========================================

The replica delay grows in equal steps of 20 ps a code at tt and 36 ps at
ss cold, but the main bit line is already fully discharged when sense
enable fires at every code, so one step adds 0.3 to 17 mV of split against
the 60 mV that the first tap law assumed (``replica_taps`` bench). The cause
is a cell read current of about 147 uA at tt and a bit line of about 13 fF,
against the 50 uA and 25 fF that the tap law was sized for, together with a
fixed path from the detector to the sense amplifiers that is longer than
the whole bit-line swing. The split at sense enable is far above 100 mV at
code 0 at every corner, so every code passes and the search keeps code 1.
The tap still sets the length of the word-line pulse that the slowest
extracted row sees, and the write pulse, which the write flip margin at
codes 0 and 7 checks. No row judges the split step, and the search keeps
its rule (datasheet, section 7).

8. Batch mode ran every macro transient twice
=============================================

A deck with a ``.tran`` card and a ``.control`` block that calls ``run``
simulates twice in ngspice's batch mode: once for ``run`` and again after the
control block ends. The 180 ns edge-rows deck took 12 minutes instead of six.
Every macro deck now ends its control block with ``quit``. The same runs
showed that the kit's models spend most of each step in device evaluation,
so the macro decks also use KLU, which cut a 60 ns run from 167 s to 108 s.

9. Measures limited by ngspice
==============================

The end-of-run check of the 224 preloaded cells first measured
``par('v(q)-v(qb)')`` for each cell, and ngspice stops after 99 calls to
``par()``. A differential ``v(q,qb)`` is not accepted by ``meas find`` either.
The deck now measures ``q`` and ``qb`` separately and the readback script
takes the difference.

10. Idle state read before the bit lines settled
================================================

With 6 us in each state at ff, 125 C and 1.8 V, the pin power had settled
within 0.1%, but the floating bit lines of the columns that store 1 were
still falling at about 130 mV/us, so the settle rule of the leakage
measurement refused the figure. Each state is now held for 30 us.

11. Trapezoidal ringing in idle
===============================

With 2 ns time steps the 500 ohm input nodes rang under the trapezoidal
rule, giving negative control voltages and about 200 nA of idle current that
did not exist. Every macro and column deck integrates with Gear's method.

12. Precharge never returned after the last read
================================================

The read-access deck dropped ``ce`` after its last read, so the precharge,
which is gated by ``ce``, stayed off, and the check that data out settles
before the precharge returns could not be made for that read. The sequence
now closes with a write, which keeps ``ce`` high through the last read's
precharge phase.

13. Butterfly lobes split at the wrong place
============================================

The first margin script separated the two lobes of the butterfly at the
diagonal. Under mismatch the middle crossing of the two curves moves off the
diagonal, so part of one lobe was counted in the other. The script now
splits the lobes by the sign of the gap between the curves, and a test with
unequal lobes in both orders covers it.

14. Comparisons in control blocks
=================================

Inside a ``.control`` block, ``>`` in a ``let`` expression is taken as an
output redirect, which wrote stray files and gave wrong assertion values in
the control-timing bench. Every comparison there uses ``gt`` and ``lt``.

15. Initial condition on a renamed node
=======================================

An ``.ic`` on the sense amplifier's inner output node was ignored with only a
warning, because the node takes the name of the column's port. The operating
point then left the output latch at 0.74 V. The bench now sets the port's
name, and the macro benches set every latch by a real write and read before
any figure is taken.

16. Time step too small
=======================

The switch bench with a 20 ps maximum step and the replica tap bench at fs
stopped with "timestep too small". A 25 ps step and Gear integration fixed
them.

17. Read and write power over the limit
=======================================

This failure is open after three attempts. Alternating writes and reads at 50 MHz take 227.8 uW at
tt in the first cut against the specification's 200 uW (``rw_power`` bench).
A run with an ammeter in each block's VDDH feed, outside the product, showed
per write and read pair 4.1 pJ in the 16 columns, 2.7 pJ in control, 1.2 pJ
in the replica, 0.7 pJ in the row decoder and 0.3 pJ in the row supplies.
In the columns the outputs alone take 0.8 pJ, because the bench toggles all
16 outputs into 15 fF on every read, and the bit lines discharge fully before
sense enable (see note 7). Two attempts were made.

* Attempt 1: the sense-enable driver from 10/3.5 to 6/2, the word-line
  enable driver from 8/2 to 5/1.25 and the sense-amplifier tail from 2.0 to
  1.0 um gave 222.8 uW. Access time at ss cold rose from 2.67 to 2.78 ns and
  the sense-amplifier decision at ss cold from 383 to 441 ps.
* Attempt 2: the replica's copy of the row select path at half size, and
  smaller NAND3 inputs before the sense-enable and word-line-enable drivers,
  gave 218.3 uW. The stage from ``vsel_n`` to the word line at ss cold rose
  from 556 to 691 ps against its 600 ps budget, and the read from 2.78 to
  2.85 ns. Halving the precharge loads and equaliser as well gave
  214.1 uW, but it lowered the fs cold precharge level from 0.91 to 0.85 V
  and the input overdrive after a 100 mV split from 171 to 118 mV, so that
  part was not kept.

With the extracted array the bench gave 242.8 uW, because each bit line
carries 12 fF of wiring instead of the 3.2 fF first estimated.

* Attempt 3: a split of the energy with a separate supply for each block
  showed that the write drivers stayed on until the falling clock edge and
  fought the precharge's return, about 1 pJ a pair. The write driver enable
  now also falls once the word line has closed (``fired`` and ``wloff``,
  which sense enable already relies on), the write driver's logic and the
  output buffer are smaller, the replica word line is a half-scale copy of a
  row's (half the driver, half the pass gates and half the wiring, so its
  edges stay those of a row), and the tap unit is the kit's smallest MIM
  capacitor. This gave 209.7 uW (``rw_power``, tt, extracted array). The
  split per pair fell from 4.65 to 3.48 pJ in the columns, from 2.53 to
  2.41 pJ in control and from 1.54 to 1.34 pJ in the replica.

Closing the read word line earlier cannot shorten the read swing, because
the bit line reaches about 0 V within 0.3 ns of the word line's half swing
while the self-timed close takes about nine gates. Gating the data latches'
clock by ``we`` races with ``din``, which changes at the same edge, and saved
nothing. The kickback compensation and the new output latch of the sense
amplifier (sections 20 and 21) then raised the power to 227.6 uW, mostly
through the compensation devices' gate load on every bit line. The row
stays in ``signoff/pending`` after three attempts.

The periphery then gained its estimated wire loads
(``spice/ninrow_wires.sp``, 0.20 fF/um on the lengths of a floorplan around
the drawn array), and the replica's bit-line, word-line and cell-supply
wiring is now written from the extraction of the drawn array at build time
(``spice/ninrow_replica_wiring.sp``). With these loads alone the bench gave
241.9 uW, against 226.0 uW without them, so the wire loads cost 0.64 pJ a
pair. This is the baseline of the three attempts below. Each figure is from
a working-tree run of ``rw_power`` at tt and code 1 on the extracted array,
and each attempt keeps the ones before it. The baseline itself was run for
``rw_power`` only. ``read_access`` and the ``model`` bench ran with the
loads at ss during the attempts, and at every corner in the clean-clone run
of the final circuits (datasheet, sections 4 and 8).

* Attempt 4: the replica column at half scale (one active cell, eight
  cells, half the bit-line and cell-supply wiring, and a half-size select
  copy and row switch, so that its events keep their times), write drivers
  of 0.84 um pull-down and 0.42 um pull-up with 0.84/0.42 inverters, and
  the 16 data latches on a clock of their own that runs only in the low
  phase of a write (and in idle, section 35), so that the long clock lines
  along the columns stay still through reads. This gave 230.5 uW. The write
  flip margin at fs cold and code 0 was 918 ps (``write_margin``), the tap
  steps 28 to 33 ps a code at tt (``replica_taps``, ratio 0.86), and the
  read access at ss 4.49 ns with 821 mV of split (``read_access``,
  same-word pattern). The current returned into VDDL fell from 7.7 to
  5.5 uA, because the replica's supply now swings half the charge.
* Attempt 5: the sense amplifier of section 20 (attempt 4 there), with its
  compensation devices' gate on ``se`` so that they add no channel to the
  bit lines or ``se`` in the restore, the sense-enable NAND4 at half size,
  the row drivers' ``wle`` nfet from 1.68 to 1.0 um, and the replica word
  line at quarter scale. This gave 223.5 uW. Without the sense amplifier
  the same changes gave 225.9 uW, and the amplifier alone had given 2.2 uW
  on the earlier circuit. The quarter-scale replica word line trips its
  detectors later, so the read access at ss rose from 4.45 to 4.67 ns.
* Attempt 6: the output buffer's second stage from 2.0/1.0 to 1.26/0.63,
  and the precharge driver's taper from 1.68/0.84 and 3.36/1.68 to 0.84/0.42
  and 2.0/1.0. This gave 220.6 uW. The read access at ss is 4.68 ns with
  792 mV of split on the same-word pattern, and 3.79 ns with 765 mV at fs
  (``read_access``), and the kickback overdrive at ss 177 mV
  (``sa_decision``).

The energy bench splits the last figure by block and net (``energy``, tt,
``make energy``). The table below sets it against the plan's budget and an
estimate of the floor that this bench's fixed parts leave.

==================  =========  ======  =====  ==============================================
Block               Attempt 6  Budget  Floor  Fixed part in the floor
                    (pJ)       (pJ)    (pJ)
==================  =========  ======  =====  ==============================================
16 columns          3.67       3.4     2.6    bit lines swinging fully (19 fF each), 16
                                              outputs into 15 fF, one amplifier decision
control             2.84       1.9     1.2    clock, latches and timing gates, with ``pre``
                                              on 48 precharge gates
replica             1.01       0.6     0.6    a quarter-scale copy of a row and a column
row decoder         0.95       0.6     0.8    a row's word line (0.57 pJ) and supply select
row supplies        0.51       0.5     0.5    ``vcell`` of one row up and back
returned into VDDL  -0.16      -0.2    -0.16
total               8.82       6.8     5.5
==================  =========  ======  =====  ==============================================

The floor is an estimate, not a run: it keeps the parts that this bench and
the array set, and takes the rest at the smallest sizes that the timing
allows. It stands near 140 uW, so the limit of 200 uW is not out of reach
physically. What is left is spread over many nets of 0.05 to 0.4 pJ each,
and the largest that the design still sets are ``se`` (0.38 pJ), ``pre``
(0.33), ``wle`` (0.29) and ``en`` (0.16), the clock and latch nodes inside
the control block (about 1.2 pJ together), and the replica's select copy
and cell supply. The next steps are a word-line enable gated by the high
predecode, a quarter-scale replica supply path, and a control block
redrawn around fewer, smaller timing gates. The word line alone costs
0.57 pJ a pair against the plan's 0.6 pJ budget for the whole row decoder,
so that budget cannot hold with this array.

The sense amplifier that meets the offset row (section 20, attempt 5) costs
0.32 pJ a pair on top of attempt 6: the columns draw 3.91 pJ and the
control block 2.92 pJ, of which ``se`` takes 0.51 pJ against 0.38 pJ
before (``energy``, tt, working tree). The power is 228.7 uW (``rw_power``,
tt, working tree). The offset is a row that was met nowhere else, so it is
kept at this cost, and the power row stays in ``signoff/pending`` after
six recorded attempts.

18. Sense enable while the word line was open
=============================================

Sense enable rose about 250 ps before the word line fell, because it was two
gates after the replica event while the word line closed through five. The
sense amplifiers' kickback then reached the open cells, and ``vcell`` of the
read row fell to 82% of VDDH at sf, 125 C and 1.98 V. The replica now has a
word-line close detector (``wloff``) on its own word line, which is driven
and loaded like a row's, and sense enable is a NAND4 of the replica event,
the access enable, the read select and ``wloff``. Sense enable now rises 310
to 470 ps after the addressed word line has fallen below half swing, and the
read row stays at 98.9% of VDDH or more while its word line is open
(``read_access`` at tt and ss, schematic). The longer path first raised the
read access at ss cold from 2.85 to 4.11 ns. A stronger word-line pull-down
(nfet 2.0 um), a stronger word-line-enable fall and a faster supply detector
took back about 100 ps of it (``control_timing`` at ss).

19. Replica supply ahead of the addressed row
=============================================

The replica's copy of the predecoder was half size and drove one select
gate, while a predecoder line drives four selects and four NAND3s, so the
replica's ``vcell`` led the row's by 30 to 43 ps. The half-size copy now
carries half of a line's gate load, and the replica's ``vcell``, word-line
and bit-line wiring are set from the extracted array (25.0, 14.8 and 12.1 fF
against the 4.8, 4.8 and 3.2 fF first estimated). The row's supply is at
100% of VDDH when its word line opens at ss, fs and ff (``control_timing``).

20. Sense-amplifier offset at the fast hot corner
=================================================

The fixed-seed offset run of the first sense amplifier
gave 7.38 mV sigma at ss, -40 C, 1.62 V but 16.4 mV at ff, 125 C, 1.98 V,
against 8.33 mV (six sigma of 50 mV). At ff the bit lines precharge to about
1.52 V, so the input pair has little gain. Shifting one device's threshold
by 10 mV at a time moved the input-referred trip point by 10 mV for a pair
device and by 5.3 to 5.9 mV for a latch nfet at ff (1.25 mV at ss), and
hardly at all for the latch and reset pfets. The kit gives the 1.0/0.15
latch nfets 20.4 mV of threshold sigma, so they dominate at ff.

The same run showed that the NAND output latch loaded the two amplifier
outputs unequally while it held a word, so the trip point moved by 6.3 mV at
ss and 34.8 mV at ff with the previous output.

* Attempt 2: an inverter on each amplifier output drives an nfet-set
  cross-coupled output latch, and the latch nfets grew to 1.5/0.2. The
  trip point no longer depends on the previous output (at most 0.13 mV),
  and the offset is 8.12 mV at ss (met) and 13.2 mV at ff (missed), over 50
  fixed-seed samples (``sa_offset``, schematic). A first version with a NOR
  latch took 597 ps to decide at ss, against the 600 ps stage budget.
* Attempt 3: latch nfets of 3/0.3 gave about 7.3 mV at ff over 16 trial
  samples, but the extra gate charge on the amplifier outputs costs 0.57 to
  0.82 pJ a write and read pair over the 16 columns, while the access power
  is already over its limit. It was not kept. A 4.4/0.4 pair and longer
  latch nfets raised the latch's share of the offset instead.
* Attempt 4: the compensation devices of section 21 now have their gate on
  ``se``, which frees charge for the rest of the amplifier. The latch nfets
  grew to 2.0/0.2, the tail shrank from 1.0 to 0.92 um, and the latch pfets
  and the output latch's ``qb`` holder went to 0.42 um. A weaker tail lets
  the tail node rise at ff, so the pair passes less of the latch mismatch to
  the input (0.52 of it against 0.56 at 1.0 um). The offset is 7.97 mV at ss
  and 11.5 mV at ff over 50 fixed-seed samples (``sa_offset``, schematic),
  and the amplifier draws 8 to 10 fJ less a read at tt (table below). The ff
  figure is still missed, and the trip point moves by at most 0.375 mV with
  the held word. A 5.0/0.4 pair with 3.0 um latch nfets brought the estimate
  from the nominal sensitivities to 7.7 mV, and to about 8.8 mV for the same
  fixed seeds, for about 30% more energy a read and with 147 mV of overdrive
  at fs. A tail below 0.9 um puts the floating-line decision at ss over
  600 ps. Pulling ``q`` and ``qb`` up straight from the amplifier outputs
  allowed 0.42 um holders and saved another 2.7 fJ, but the trip point then
  moved by up to 1.0 mV at ff with the held word, so it was not kept.

* Attempt 5: the offset was split by device at ff. Each device's gate was
  moved by 10 mV in turn on the nominal amplifier, and the shift of the trip
  point was weighted by that device's threshold sigma from a 400-draw run of
  the kit's mismatch model. This put 5.2 mV on each pair device and 4.5 mV on
  each latch nfet, and the rest below 1 mV. Waveforms at ff showed the pair
  falling into triode as x0 and x1 collapse, so a latch nfet's shift moves
  the pair's current almost directly. A double-tail latch, tried as a first
  cut, gave 17.7 mV at ff, because its latch pfets passed 0.62 of their
  shift to the input, and larger latch devices made it slower and worse. The
  kept change stays a StrongARM amplifier: a 4.0/0.4 pair (1.6 um2), latch
  nfets of nfet_01v8_lvt at 2.0/0.2, a 0.60 um tail and 2.2 um compensation
  devices. The low-threshold latch nfets hold x0 and x1 higher, the weaker
  tail lets the tail node rise at ff, and the larger compensation devices
  restore the overdrive that the larger pair takes. The offset is 6.43 mV
  at ss and 7.79 mV at ff over 50 fixed-seed samples, with at most 0.125 mV
  of trip shift with the held word (``sa_offset``, schematic, working tree).
  The overdrive after kickback is 179.4 and 163.4 mV at ss and fs, and the
  decision on floating lines takes 618 and 548 ps (``sa_decision``,
  schematic). The tail no longer sets the overdrive, because the lowest
  point of the high line is the settled state after the tail has pulled
  its node down.

Larger variants met the offset with more margin but cost more charge. A
4.5/0.4 pair with 4.0/0.2 low-threshold latch nfets gave 7.42 mV at ff but
drew 44 fJ more a read in each amplifier, and raised ``rw_power`` from
220.6 to 242.8 uW at tt. Most of the charge goes into x0, x1 and the tail
node, which the pair's channel and the latch nfets' gates load, so the kept
sizes are the smallest that leave about 6% of margin at ff.

The figures of one amplifier a read, at tt, are given below (a deck outside
the product: bl ramped from 0 V to 1.5 V with ``se`` low, one ``se`` rise
through 500 ohm, and VDDH charge over a toggling read into the output
buffer).

=====================  ==========  ==========
Figure                 Attempt 2   Attempt 4
=====================  ==========  ==========
Bit-line load (fF)     5.56        4.55
``se`` charge (fC)     13.3        10.0
VDDH energy (fJ)       83.0        81.9
=====================  ==========  ==========

Attempt 5 was compared on a second deck of the same kind, in which the lines
sit at 1.5 V and 1.4 V while ``se`` rises, so that the VDDH figure includes
the charge drawn through the pair's channel. The bit-line load there
includes the column's precharge and write devices.

=====================  ==========  ==========
Figure                 Attempt 4   Attempt 5
=====================  ==========  ==========
Bit-line load (fF)     6.70        8.93
``se`` charge (fC)     8.7         10.5
VDDH energy (fJ)       132.8       146.2
=====================  ==========  ==========

Reads are not at risk today, because the split at sense enable is above
750 mV at every corner.

21. Kickback on floating bit lines
==================================

Since sense enable waits for the word line to close, the bit lines float when
the amplifier fires, and the tail and drain edges couple through the input
pair's gates onto them. On a line of 16 cells and the estimated wiring the
high line fell by 232 mV at ss and 222 mV at fs, -40 C, which left 63 and
49 mV of overdrive against the 150 mV rule, and the decision took 765 and
726 ps instead of 417 and 377 ps (``sa_decision``). Cutting the inputs off
the lines made it worse, because the inputs then fell to 0.50 V, and a weaker
tail changed nothing, because the lowest point is the settled state that
charge conservation sets. An nfet_01v8_lvt of 1.0/0.4 on each line, gate on
the line and channel on ``se``, now gives back part of the charge as sense
enable rises. With the extracted 12.1 fF of wiring the overdrive at the high
line's lowest point is 194 mV at ss and 175 mV at fs, and the decision on the
floating line takes 536 and 474 ps (``sa_decision``, schematic). The
overdrive is now taken exactly at that point, from the pair device's own
threshold and source voltage.

That device's channel formed while the lines were restored, so it added
2.6 fF to each bit line and 7.4 fC to ``se`` in every read. It is now an
nfet_01v8_lvt of 1.2/0.15 with its gate on ``se`` and its source and drain on
the line. Its channel is off during the restore, and as ``se`` rises its
overlaps and, at the cold corners, its channel give back about 45 mV. The
overdrive is 179.7 mV at ss and 162.2 mV at fs, and the decision on the
floating line takes 576 and 517 ps (``sa_decision``, schematic). With the
larger pair of section 20 (attempt 5) the device grew to 2.2/0.15, and the
overdrive is 179.4 mV at ss and 163.4 mV at fs.

22. Diagonal poly spacing in the cell
=====================================

The first drawn cell failed poly.2 in both KLayout and Magic, because the two
cross-coupling poly pads were 0.19 um apart corner to corner against 0.21 um.
Narrower pads then failed Magic's licon.8a, because the 0.15 um gate is
narrower than the 0.17 um contact and gives it no enclosure. The pads are
now 0.33 um with the two contact rows 0.455 um apart.

23. Poly contact close to p-diffusion
=====================================

Magic's rules ask for 0.235 um from a poly contact to p-diffusion, more than
the 0.19 um of licon.14 in the KLayout deck. The pull-up band was moved up
by 0.06 um, which set the row pitch to 3.75 um.

24. Bit-line coupling in the first extraction
=============================================

The first extraction gave 5.56 fF from each bit line to the next column's
complement 0.32 um away, out of 12.4 fF. The metal-2 bit lines are now evenly
spaced at 1.32 um and reached by metal-1 jogs, and the edge ground tracks
carry the same jogs, so that both lines of a pair see the same neighbours.
The coupling is now 3.05 fF, and the two lines of a pair differ by less than
0.1%.

25. Array leakage window at the select edge
===========================================

The first run of the drawn array's leakage bench failed its settle rule in
the VDDL state (1.029 against 1.083 uW), because its window ended where
``vsel_n`` crossed half supply and so took in the displacement current of the
switch gates. The state now ends where ``vsel_n0`` first moves 0.1% of VDDH,
and a test covers it.

26. All-rows decoder check read an unsettled select
===================================================

The first decoder bench dropped ``rrdv_en`` 0.7 ns before ``en`` rose. The
0.42 um hold nfet takes about 1 ns to pull the 16 ``vsel_n`` lines low, so
the all-rows figure read 0. ``rrdv_en`` only changes while ``ce`` is low, so
the all-rows case is now a second transient that starts from its own
operating point with ``rrdv_en`` low (``decoder`` bench).

27. Address walk over its time budget
=====================================

The first address-walk run took 13.1 minutes on the schematic array and
14.9 minutes on the extracted one. The operating point with 512 preloaded
storage nodes alone took about 5 minutes. The deck now starts with gmin
stepping (``.options noopiter``), which halves the operating point, and uses
a 500 ps maximum step, which shortens the transient by about 28% with the
sense-enable delays within 2 ps. It now takes 10.8 minutes at tt on the
extracted array.

28. Checkerboard past the run limit on the extracted array
==========================================================

The extracted array carries about 6,200 capacitors, many of them between
neighbouring lines, and the macro benches run 2 to 2.5 times longer on it
than on the schematic array (``read_access`` 5.0 to 10.5 minutes at tt). The
64-access checkerboard then ran past the sign-off command's 30-minute limit
for one run in the first clean-clone CI run and gave no figure. The bench
now allows 75 minutes. The preload and step changes of section 29 brought
the simulation runs of a whole clean-clone run to 222 minutes between them,
with two more read-access runs at tap code 0 added, which is still over the
180 CPU-minutes of a two-core CI machine, so the run time stays open.

29. Operating point slowed by the preloads
==========================================

The edge-rows bench took 6.8 minutes at tt on the extracted array, and 3.9
of them went into its operating point. The bench preloads 224 cells with
``.ic`` on both storage nodes. On every operating-point iteration ngspice
clears the matrix row of each ``.ic`` node by looking up every node of the
circuit in that row, so one iteration took about 1 s against 16 ms without
the preloads. Nodesets instead of initial conditions were as slow and left
the cells at their metastable point. The preloads now set ``q`` alone and
let the cell's own inverter set ``qb``. That halves the nodes and the
iterations, and the same operating point takes 67 s. Every macro bench
with preloads (edge rows, address walk, reference mode, idle leakage and the
array's own leakage bench) gains the same.

The read-access bench also ran with a 20 ps maximum step over 140 ns of idle
and access. A 100 ps step shortens it from 7.1 to 2.7 minutes at tt and
moves the access time by 7 ps, the split by 5 mV and the supply shares by
0.2 points. The power-up deck's step went from 250 to 500 ps, which
shortens it from 14.7 to 8.6 minutes with the supply current peak within
0.3%. A 1 ns step was tried and read the peak 22% low, so it was not kept.

30. Replica tap sweep stopped on its time step
==============================================

The ``replica_taps`` bench stopped with a time step too small at 139.5 ns,
the fall of ``en`` in the code-6 access, and gave no figure. No row reads that
bench, so the sign-off run did not show it, and the same stop was found on
the tree before the sense-amplifier and replica changes. Gear integration
and the older sense amplifier did not help, while ``en`` falling 50 ps
earlier did, so the stop was numerical at that edge. ``en`` now falls at
19.45 ns of each cycle, and the sweep gives steps of 13 to 17 ps a code at
tt (schematic).

31. Idle latch at its metastable point in the leakage runs
==========================================================

The model's leakage deck first held the cells and the column's output latch
with ``.nodeset`` and took each current from a transient that started at the
operating point. At ss, -40 C the operating point left the output latch at
its metastable point (both nodes at 0.71 V), and the column periphery then
drew 0.34 uA from VDDH, about 6000 times its real leakage, while the currents
stayed flat enough to pass the settle check. The cells and the latch are
now held by ``.ic`` through the operating point, and the deck refuses to
print a current when a cell or the latch ends with its two nodes closer than
half the cell supply or 80% of VDDH. The first form of that check named the
deck's parameters, which do not reach ngspice's control block, so ngspice
only warned that the vector was missing and the check never ran (seen in the
CI run of commit 7e83d5c). It now reads the supplies from their nodes, and a
run of a command bench fails on that warning as on an error. The same deck had first given the cells
VDDH on their high node in the retention state, so the node discharged into
the 0.70 V source through the whole window. Its initial level now follows
the state. At ss, -40 C the cells' current then drifted by 2 pA between two
5 ns windows, which is 8% of 27 pA. The windows are now 10 ns long at 20 and
30 ns, and must agree within 2% or 5 pA (``char_leakage`` deck, schematic).

32. Unknown reads passed the trim search
========================================

The first cut of ``ninrow_trim`` compared the read data with ``!=``. A read
that returned an unknown word then compared as unknown, which an ``if``
takes as false, so a failed read counted as a pass in simulation and the
search kept code 1 on a model whose array was unknown. The compare is now
``!==``, which synthesis treats as ``!=``. The same runs showed that Icarus 13
gives 1 for ``$isunknown`` of an inline concatenation of 9 bits even when
every bit is known, so the model took every access as one with unknown
inputs and cleared its array. The model now puts the inputs in a variable
before the test. With both changes the self-checking bench gives no failure
in its 17 cases, and the search keeps code 1 at every corner (``model``
bench).

33. Leakage runs pinned by gmin, and the replica detector in idle
=================================================================

The model's idle power at tt fell from 21.8 nW at 0 C to 11.3 nW at 55 C
(``idle_model`` sweep), and the periphery's current changed by a factor of
seven between neighbouring temperatures. ngspice puts its default gmin of
1e-12 S across every junction, and below about 55 C that carried more
current than the leakage into the nodes that float in idle, so their
operating point was set by gmin. With gmin at 1e-15 S the sweep is
monotonic above 0 C, but at -40 C the replica bit line settles at 0.66 V,
where leakages of a few fA balance. That is near the detector's trip, and
the detector inverter then drew about 0.7 uA, 1.29 uW of idle power against
0.58 nW. The bit line floats in idle in the circuit too, so this is the
state that a long idle at cold reaches. The detector's nfet now has a footer
of twice its width gated by ``en``, so the inverter has no path to ground
outside an access. Its trip point at ss, -40 C moved by 1 mV (1082 mV of
margin, ``replica_trip``). The leakage deck keeps gmin at 1e-15 S, and the
model gives 0.58 nW at tt and -40 C, 1.44 nW at 25 C and 315 nW at 125 C
with idle rows at VDDL.

34. Model access low at the cold corners
========================================

The first timing deck of the model loaded each bit line with its extracted
wiring as one capacitor to ground. Its read access was 3.0% (ss) and 5.0%
(fs) shorter than the extracted macro's, while the other corners agreed
within 0.2%. The difference was all in the stage from sense enable to data
out: 0.66 ns in the deck against 0.77 to 0.92 ns in the macro at fs. In the
extraction 2.39 fF of a bit line's 12.06 fF couple to its pair and 3.05 fF
to the next column's other line, so the falling line pulls the high one
down, and at cold the input pair has little overdrive to spare. The deck
now couples each line to its pair and to its neighbour with the extracted
values, and reads the checkerboard as the ``read_access`` bench does. The
model then agrees within 0.7% at every corner (``model`` bench, CI). With
every column reading 1, each high line has both its neighbours falling,
and the same deck gives 0.27 ns more at fs (single run, not run on the
extracted macro).

35. Data latches left metastable in idle
========================================

Once the 16 data latches were clocked only in the low phase of a write,
they were closed in idle, and the operating point of the model's leakage
deck left all 16 at their metastable point with every row at VDDH. The
periphery then drew 1.85 uA at ss, -40 C (``model`` bench, ``char_leakage``),
against 66 pA with the rows at VDDL, where the operating point happened to
settle. The data latches now also open while ``ce`` is low (an OAI21 of
the clock, ``we`` and ``ce``), so their state is set by ``din`` in idle and
their clock lines still stay still through reads. The first version of
that gate had standard pfets, which are off in idle and leaked 0.43 nA at
tt, 25 C, so the control block drew 0.58 nA in idle against 0.15 nA with
pfet_01v8_hvt, which it now uses (note 2).


36. Model access late between the two supplies
==============================================

The composed model first took every stage on a straight line between its
delays at 1.62 and 1.98 V. At tt and 1.8 V its read access came to 2.885 ns
against 2.770 ns on the extracted macro, 4.1% late, although the same block
runs taken at 1.8 V itself summed to within 0.5% of the macro (single
characterisation runs on the working tree, schematic blocks with the
extracted wiring). A stage's delay falls ever more slowly as the supply
rises, so the straight line lies above the curve between its ends. The
model now takes each stage's speed, the inverse of its delay, on the
straight line, as a drive current that grows with the overdrive gives, and
energy over the square of the supply on a straight line. At ss, -40 C and
1.8 V, which neither block run uses, the access then agreed within 0.34%
(``model`` bench with ``--at vdd=1.8``, working tree).

37. Chain passes that did not settle
====================================

The chain of control, replica and row runs first started from round
guesses of each receiver's input charge (100 fF on ``pre`` against 29 fF
measured, 60 fF on ``se`` against 113 fF) and ran three passes at each
supply. The third pass still moved a stage by 29 ps at 1.62 V, because the
input charge is only known after the first pass and the slews that it sets
after the second. Run on to a 3 ps limit with up to five passes, the chain
wandered between 4 and 10 ps and took 2 min 14 s at tt, more than twice
the plan's minute. The passes now start from the typical figures at
1.62 V, the second supply starts from the edges of the first, and two
passes are run at each supply. The second pass moved no stage by more
than 10 ps at tt and 32 ps at ss, and the whole characterisation took
67 s at tt on an idle machine (single runs, working tree).

38. Composed access early at the cold low-supply corners
========================================================

At ss, -40 C and 1.62 V the composed read access is 4.443 ns against
4.620 ns on the extracted macro, 3.8% early, and at fs 6.0% early, while
tt, ff and sf agree within 0.8% (``model`` bench, clean-clone CI run of
2d02f2e). In the macro's reads at ss (one run, working tree) sense enable
reaches half swing 3.648 ns after the clock and data out follows 1.01 to 1.02 ns
later. The composed chain puts sense enable 79 ps earlier, and the column
run takes 0.875 ns from sense enable to data out. The sense-enable line is
shared by the 16 sense amplifiers, whose compensation devices and tails
load its upper half as they fire, and the macro's line rises 200 ps from
10% to half and 300 ps from half to 90%. The column run drives its own
sense enable from an ideal ramp of the same 10-90% time, which rises as
fast in both halves. That difference is the likely cause, and it was not
tested further. The rows' limit is 10%, which this meets with margin, and
the plan's aim of 3% is missed at the cold low-supply corners.

39. Planted faults that the model followed
==========================================

A fault for the model's rows was sought at ss, -40 C and 1.8 V, the one
point of the supply row, so that its rerun stays short (``model`` bench,
working tree, one run each). The supply detector's nfet at 0.42/1.0
instead of 0.84/0.15 left the agreement at 0.44%, the sense-enable driver's
pfet at 1.5 um instead of 6.0 um at 1.79%, and the pfet of the ``pla3``
predecoder driver at 0.42 um instead of 4.0 um at 0.02%. Each block run
holds the faulty device, so the model follows it, and only the shared
sense-enable line (note 38) opened a gap. Narrower sense-enable drivers
(1.0, 0.8, 0.7 and 0.6 um) made the chain's second pass move a stage by
more than 50 ps, or left sense enable below 90% of VDDH at 1.62 V, so the
bench stopped without a figure, which the faults check does not count as a
catch. A gap that the block runs cannot see by design is the state that one
access leaves for the next. With the replica bit line's precharge pfet at
1.0, 2.0, 3.0 and 4.5 um long the agreement at the kept code was 0.44%,
0.28%, 2.96% and 6.67%, the macro being the faster, most likely because
its replica bit line no longer returns fully between accesses while each
replica run starts settled (the line itself was not probed). The 4.5 um pfet is planted (``replica_precharge_long``).

40. Low-threshold implant short of the gates
============================================

The bitcell's lvtn strip stood 0.15 um past its n band on either side,
against the 0.18 um by which the kit's rule lvtn.4b asks it to enclose every
gate: 1536 violations, six gates in each of the 256 cells (``sky130A.lydrc``
with its front-end rules on, drawn layout, working tree). The sign-off's
drc runs the kit's ``sky130A_mr.drc`` and Magic's rules, neither of which
holds lvtn.4b, so the array ended in SIGNOFF PASS; the kit's
``sky130A.lydrc`` reports the rule among its front-end rules, which it ships
switched off. The strip now reaches 0.18 um past the n band, from
n0 - 0.18 to n0 + 1.02 um, which no other rule or device touches (the
extraction, and so the replica's wiring, is unchanged). ``make kit-drc`` runs
that deck with its front-end rules on in ``make test``, and a test plants
the 0.15 um strip on a copy and expects the 1536 violations.
