================================================================================
Ninrow design review
================================================================================

The architecture ("Ninrow architecture") was reviewed against the
specification before design work, by working concrete cases through it, and
was then fixed. A second reading of the architecture against the
specification added three cases (R1 to R3), and a review of the first
circuit added DR16 to DR23. A review of the drawn macro's figures added
DR24 to DR32, and a review of the retention rail generator's plan DR33 to
DR37. The table below lists every finding, its
severity, the fix or the reason for none, and the test or run that covers it.
"Not run" and "not built" mean exactly that, and each such item stands in
``signoff/pending``. Figures are from the schematic unless they are marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1
     - A tap law of one to eight replica cells keeps less than 100 mV of split
       after the trim.
     - high
     - Binary-weighted taps of equal MIM load units on a fixed pull-down,
       now one cell on a half-scale replica column.
     - ``replica_taps``: delay steps of 29.3 to 32.5 ps a code at tt (CI),
       and project row ``replica_tap_steps`` (smallest over largest step at
       least 0.5, tt, 0.90) with a planted fault that leaves one unit out of
       tap 1. The main bit line is fully discharged at every code, so a step
       adds under 2 mV. The split at the trimmed code is above 759 mV at
       every corner on the worse pattern (``read_access``, extracted, CI).
       Project row ``bitline_split_code0`` (at least 100 mV at code 0, ss
       and fs cold, extracted): 784.3 and 757.6 mV (CI). The
       ``model`` bench prints the first passing and kept codes and the split
       and write margin at codes 0 and 7 at every corner (datasheet,
       section 7): code 0 passes and code 1 is kept everywhere. The logic
       bench makes each code in turn the first to pass.
   * - DR2
     - The sense-amplifier pair is starved at cold and 1.62 V.
     - high
     - nfet_01v8_lvt loads, and a 3.1/0.4 lvt input pair.
     - ``precharge_level`` at all five corners: overdrive 296 mV (ss) and
       271 mV (fs) at -40 C. ``sa_decision``: 441 ps at ss cold, against 0.6 ns
       for the sense amplifier and latch.
   * - DR3
     - The equaliser has no overdrive at the precharge level.
     - medium
     - nfet_01v8_lvt equaliser.
     - ``write_imbalance`` at ss and fs cold: 0.004 and 0.005 mV left before
       the read.
   * - DR4
     - The sense-amplifier offset budget was 43% low.
     - medium
     - Each input device has W x L of 1.6 um2 (6.1 mV sigma by the kit's
       coefficient).
     - ``sa_offset``, 50 fixed-seed samples, project row
       ``sa_offset_sigma`` (at most 8.33 mV): 6.43 mV at ss cold and
       7.79 mV at ff hot, both met, after the output latch was buffered and
       the pair (4.0/0.4), latch nfets (nfet_01v8_lvt 2.0/0.2) and tail
       were resized. Project row ``sa_hysteresis`` (at most 1 mV): the trip
       point moves by at most 0.125 mV with the previous output.
   * - DR5
     - The replica detector sits at its own trip point at cold, and fires in
       idle at 125 C.
     - high
     - pfet_01v8 precharge of the replica to VDDH, detector near 0.4 VDDH,
       ``rdone`` gated by the replica word line.
     - ``replica_trip``: 0.92 to 1.16 V of margin at all five corners, and
       ``rdone`` under 2 mV through 1 us of idle at ff. The detector's nfet
       now has a footer gated by ``en``, because its floating input settles
       near the trip in a long idle at cold: 1082 mV of margin at ss. Every read deck fails
       unless sense enable rises after the word line. ``idle_leakage`` holds
       data out through 60 us of idle at ff, 125 C.
   * - DR6
     - The precharge returned before the sense amplifier had latched.
     - medium
     - The precharge returns only on the falling clock edge, long after the
       output latch has captured.
     - ``read_access`` fails unless every toggling data-out bit settles
       before the precharge returns, at every locked corner.
   * - DR7
     - One reset cannot keep the trim.
     - high
     - Two resets in the trim search.
     - Logic bench (``logic``, Icarus): warm reset after the trim (code,
       flags and memory kept, next host read served), warm reset during the
       search (restarts, right code), power-on reset during the search, and
       a host write during the search (held until ``trim_done``). The reset
       test drives both resets in six orders and counts unknown output bits:
       0. Planted fault: the kept code without its extra step, caught by
       the logic bench.
   * - DR8
     - The trim logic's outputs race the macro's input latches.
     - medium
     - Launch every macro input on the falling clock edge.
     - The logic bench checks that every macro input changes only on a
       falling edge. ``flow`` constrains the outputs to the macro with a
       setup of 1.5 ns and a hold of 1.0 ns at its pins (design values, not
       characterised) and times the routed logic at the slow and fast
       corners with a 5% derate: worst hold slack 0.27 ns (slow) and
       0.098 ns (fast), CI. No gate-level run of the routed netlist
       against the model was made.
   * - DR9
     - The kit's fs and sf skew opposite to their names.
     - medium
     - Locked corners fs at -40 C and 1.62 V, sf at 125 C and 1.98 V.
     - Every row runs at the five locked corners. ``make crossings`` runs
       each block's shortest bench at ss, ff and sf at 125 C and 1.62 V and
       at fs at -40 C and 1.98 V, with resistors and capacitors at the
       opposite extreme, and records them. Every block passes there except
       three stage budgets of ``control_timing``, which are listed.
   * - DR10
     - VDDL rising after the power-on reset spoils the trim for good.
     - medium
     - The search waits for ``vddl_ok``, and a re-trim can be requested.
     - ``power_up`` at tt, each supply first: peak 0.169 mA on VDDH and
       0.041 mA on VDDL, every idle row at 700 mV, row 5 written and read
       (schematic, before the extracted array), and 0.135 mA and 0.032 mA
       with the present deck (extracted). Project rows at tt. Logic bench:
       VDDL good 5 us after reset gives the normal code with ``trim_fail``
       low, and no row is written before ``vddl_ok``.
   * - DR11
     - The leakage allowances did not reach a ratio of 3.
     - medium
     - Cell k measured first, replica cells on a switched supply, hvt
       periphery pfets, long header.
     - ``bitcell_k``: k = 2.56 at ff, 125 C. ``idle_leakage``: ratio
       5.83 (CI). The ``model`` bench prints the array, switch
       and periphery parts of the idle power in both states at every corner
       from its block runs (datasheet, section 5.2).
   * - DR12
     - The longest deck alone exceeded 30 minutes.
     - medium
     - Explicit maximum step, back-to-back accesses, only needed nodes
       saved, KLU.
     - CPU time of every deck at typical is in the README's results table.
       The characterisation in the ``model`` bench (block chain at both
       supplies, column and leakage decks) took 89 to 129 s a corner in
       CI, against the one minute planned, and 42 to 50 s at one supply
       for a bench that only needs the search's code. The clean-clone ``.ci/run`` of commit 2d02f2e took
       34.6 minutes of wall time on eight cores and 189 minutes of CPU
       time.
   * - DR13
     - The footer sits at threshold when cold.
     - low
     - Footer nfet_01v8 4/0.15.
     - ``vcell_switch``: ``vcell`` within 20 mV of VDDL 2.11 ns (ss) and
       2.40 ns (fs) after ``vsel_n`` rises, at -40 C and 1.62 V.
   * - DR14
     - The idle-leakage bench could read an unsettled state.
     - medium
     - Power is V x I at both pins with sign, each state held 30 us, two
       windows within 2% and bit lines under 1 mV/us.
     - ``idle_leakage`` refuses an unsettled state. Tests of the measurement
       with a resistive load, a sinking VDDL, an unsettled state and a moving
       bit line.
   * - DR15
     - The replica is not drawn, so extraction moves the split.
     - medium
     - The replica's bit-line, word-line and ``vcell`` wiring are set from
       the extracted array (12.1, 14.8 and 25.0 fF).
     - Every macro bench runs on the extracted array. ``read_access`` at ss
       cold, extracted: 786.5 mV at the trimmed code and 784.3 mV
       at code 0 (CI). The model's timing deck takes the bit-line coupling
       to its pair and to the next column from the extraction too.
   * - DR16
     - Sense enable fires while the word line is open, and kickback pulls
       the read row's ``vcell`` to 82% of VDDH.
     - medium-high
     - Sense enable waits for ``wloff``, which rises once the replica word
       line, driven and loaded like a row's, is below half swing.
     - Project row ``vcell_open_read`` (at least 90% at all five corners,
       extracted), and every read deck asserts that sense enable rises after
       the addressed word line has fallen below half swing. ``read_access``
       at ss cold, extracted: 95.5% (CI).
   * - DR17
     - The replica's supply leads the addressed row's.
     - medium
     - The half-size predecoder copy carries half a predecoder line's gate
       load, and the replica's ``vcell`` line has the extracted row's wiring.
     - Project row ``vcell_at_word_line`` (at least 95% at all five
       corners, extracted). ``read_access`` at ss cold, extracted: 100.5% (CI).
   * - DR18
     - No bench can see a fault of the address decoder.
     - medium
     - A decoder bench over all 16 addresses and a macro address walk with
       unique words.
     - Project rows ``decoder_rows_selected`` and ``decoder_all_rows_held``
       at all five corners, the planted fault with two predecoder lines
       swapped, and ``address_walk`` at tt (reads in reverse order, writes in
       a walk order, cells checked at their nodes).
   * - DR19
     - The write pulse is set by the read path.
     - medium-low
     - The write closes on the replica event plus a delay of its own, so the
       tap code lengthens it.
     - Project row ``write_flip_margin`` (at least 200 ps from the flip to
       the word line's fall, whole row written, codes 0 and 7, ss and fs
       cold, schematic with the extracted wiring). ``write_margin`` at fs
       cold, extracted wiring: 931 ps at code 0 and 1196 ps at code 7
       (CI).
   * - DR20
     - The tap cannot move the ``vcell`` level at which the word line opens.
     - medium
     - That level is held with a fixed margin of 5% over the 90% rule.
     - ``vcell_at_word_line`` at the trimmed code on the extracted array, and project
       row ``vcell_at_word_line_code0`` at code 0 at ss and fs cold
       (100.5% at ss and 100.6% at fs, extracted, CI). The search writes the
       checkerboard at each code, and the logic bench's case with code-0 and
       code-1 writes failing keeps code 3 with ``trim_fail`` low.
   * - DR21
     - The 90% rule cannot hold while a whole row flips.
     - medium
     - The rule covers reads only, and writes are judged by their flip
       margin.
     - ``vcell_open_read`` on reads, ``write_flip_margin`` on writes. In a
       whole-row write ``vcell`` falls to 72% of VDDH at fs cold
       (``control_timing``).
   * - DR22
     - Kickback lands on floating bit lines in the new order.
     - medium
     - An nfet_01v8_lvt of 2.2/0.15 on each bit line, with its gate on
       ``se`` and its source and drain on the line, gives back part of the
       kickback charge. A first version with its channel on ``se`` added a
       channel to every bit line in the restore.
     - Project row ``sa_kickback_overdrive`` (at least 150 mV at the high
       line's lowest point, floating lines with the extracted 12.1 fF of
       wiring, ss and fs cold): 179.4 and 163.4 mV in ``sa_decision``
       (schematic, CI).
   * - DR23
     - VDDL sinks twice the charge stated.
     - low
     - The pin table states at least 100 fC an access.
     - ``rw_power`` prints ``vddl_current_ua``: 6.79 uA returned into VDDL at
       tt, 136 fC an access (extracted, working tree). DR27 followed.
   * - DR24
     - The model's access is a sum of stage delays taken from one
       transistor run of the whole periphery, so it compares two runs of the
       same netlist.
     - medium
     - Each stage is characterised in a run of its own block at 1.62 and
       1.98 V, driven by ramps placed and shaped as the driving block's run
       gave them and loaded by the receivers' input charge, and the model
       adds them up, with each stage's speed taken on a straight line in the
       supply (``char_blocks``, ``char_columns``).
     - Project rows ``model_code0_agreement``, ``model_code7_agreement`` and
       ``model_same_agreement`` at all five corners and
       ``model_supply_agreement`` at ss, -40 C and 1.8 V (at most 10% and
       5%) beside the locked row, from one transistor run
       (``model_reads``), and ``model_power_agreement`` against
       ``rw_power`` at tt: at most 6.02% (fs) at the kept
       code, 5.72% on the same word, 5.02% and 3.82% at codes 0 and 7,
       0.34% at 1.8 V and 3.01% in power (working tree). The planted fault
       ``replica_precharge_long`` fails the supply row (CI).
   * - DR25
     - The periphery carries no wire load, although its nets run 42 to 60 um
       along the array.
     - medium
     - ``spice/ninrow_wires.sp`` puts an estimated load on every periphery
       net that runs along or across the array, from the lengths of a
       floorplan around the drawn array and 0.20 fF/um.
     - ``read_access``, ``rw_power`` and the ``model`` bench run with the
       loads at every corner where they run (CI). The loads alone raised
       ``rw_power`` from 226.0 to 241.9 uW at tt (design failure notes,
       section 17).
   * - DR26
     - The tap has nothing to trim at 16 rows, and a failure note named a
       pending row that does not exist.
     - medium
     - The datasheet states why every code passes and what the tap still
       sets, and the note is corrected. The search keeps its rule.
     - The ``model`` bench's table of codes 0 and 7 at every corner
       (datasheet, section 7).
   * - DR27
     - VDDL takes back 170 to 178 fC an access, not 100.
     - medium
     - The datasheet states the charge returned an access, the power at
       each pin and what a rail that cannot sink does.
     - ``rw_power`` prints ``vddl_charge_fc``, ``vddh_power_uw`` and
       ``vddl_power_uw`` (CI). The generator's burst row belongs to later
       work.
   * - DR28
     - The checkerboard hides the worst read pattern.
     - low
     - ``read_access`` also reads the same word in every column (all ones,
       then all zeros), and its access and split take the worse pattern.
     - ``read_access`` at all five corners (CI), which prints each
       pattern's access and split.
   * - DR29
     - The replica's wiring is typed in.
     - low
     - ``spice/gen_replica_wiring.py`` writes it from the extraction of the
       drawn array at build time, and ``make build`` fails when the
       committed file differs.
     - Run once outside CI: the layout script with the column pitch
       widened from 2.64 to 3.04 um, extracted by ``signoff extract``,
       moved the replica's bit-line, word-line and cell-supply wiring from
       12.07, 14.81 and 25.01 fF to 11.45, 15.89 and 27.72 fF. The
       generator has its own tests (``tests/test_replica_wiring.py``).
   * - DR30
     - Idle power at 25 C came from the model alone.
     - low
     - ``idle_settled`` runs the extracted macro from a settled start
       (``.ic`` on every cell and output latch, gmin of 1e-15) in both
       states, beside the model.
     - Project rows ``idle_model_rrdv`` and ``idle_model_vddh`` (model
       within 10% in each state) at tt and 25 C (CI); ``make idle-table``
       writes the datasheet's table at every corner at 25 and 125 C.
   * - DR31
     - ``--at tapcode=1`` reaches the trimmed bench as '1.0', which it
       refused.
     - low
     - A whole number written as a float is accepted.
     - ``tests/test_trimmed.py``: '1.0' and '7.0' pass, '1.5', '8.0' and a
       word fail.
   * - DR32
     - Access power is over its limit, with the energy split by block.
     - high
     - The energy is bought back with the read access's slack, against the
       block budget of the plan.
     - ``energy`` (``make energy``, tt, no row) prints the energy of a
       write and read pair by block and net, and ``rw_power`` at tt with
       the wire loads judges the row (design failure notes, section 17).
   * - DR33 to DR37
     - The retention rail generator: the returned charge, the ripple and
       quiescent budget, the order of ``gen_en`` and ``rrdv_en``, a
       one-sided ``vddl_ok`` and the power at 25 C.
     - high to medium
     - Fixed in the generator's plan. The generator belongs to later work.
     - Not built. The generator and its rows stand in ``signoff/pending``.
   * - DR38
     - ``rw_power`` began with unwritten cells balanced, netting their VDDL
       draw against the returned charge.
     - low
     - Every cell is preloaded.
     - ``rw_power`` prints the smallest and largest charge of one access: 133
       and 137 fC (extracted, working tree).
   * - R1
     - With VDDL absent and ``rrdv_en`` low, a trim search that waits for
       ``vddl_ok`` never starts, so every host request hangs.
     - high
     - The search must start when ``vddl_ok`` is high or ``rrdv_en`` is low,
       and the model marks idle rows unknown only when ``rrdv_en`` is high.
       In the macro no row or replica path uses VDDL while ``rrdv_en`` is
       low.
     - ``no_vddl``: with ``rrdv_en`` low and the VDDL pin left open, rows 0
       and 15 are written and read (64 bits) and the other 224 bits are kept,
       at tt and at ss, -40 C, 1.62 V. The trim search starts when
       ``vddl_ok`` is high or ``rrdv_en`` is low, and the logic bench's
       reference-mode case (``rrdv_en`` low, VDDL absent) gives the normal
       code. The model marks idle rows unknown only while ``rrdv_en`` is
       high and VDDL is below 0.63 V.
   * - R2
     - No configuration checks the drawn array for DRC and LVS, so wells of
       two rows drawn too close would pass every row.
     - high
     - A configuration of kind analog for ``ninrow_array`` with DRC, LVS and
       the planted layout fault, whose extracted netlist the macro benches
       use.
     - ``signoff/ninrow_array.toml``: DRC clean in KLayout and Magic, LVS
       match, and the planted fault (one row's pull-up source strap left
       out) fails LVS. Its drc has no rule lvtn.4b; ``make kit-drc`` runs
       the kit's ``sky130A.lydrc`` with its front-end rules on: no
       violation on the drawn layout (working tree and CI), and the lvtn strip planted 0.15 um past the
       gates gives 1536 lvtn.4b violations (``tests/test_kit_drc.py``).
   * - R3
     - A hold margin taken with bit lines at the precharge level reads high,
       because idle bit lines float down to near 0 V.
     - medium
     - The hold bench holds the word line and both bit lines at 0 V and takes
       the smaller lobe, which covers both stored states.
     - ``hold_snm``: 239.7 mV minimum over 50 samples at 125 C and 269.1 mV
       at -40 C, at tt.
