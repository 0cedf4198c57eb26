# Ninrow

Ninrow is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 for
the always-on log and trim store of a power-management chip. Every row has its
own cell supply. An idle row keeps its data at the retention rail VDDL
(0.70 V), and only the addressed row is raised to VDDH (1.62 to 1.98 V) with
its word line. This is row-by-row dynamic cell VDD control (RRDV), after "Two
Orders of Magnitude Leakage Power Reduction of Low Voltage SRAM's by
Row-by-Row Dynamic VDD Control (RRDV) Scheme" (Kanda et al.), sections II and
III. The main figure is the idle leakage power at 125 C against the same array
held at VDDH.

Every circuit is a hand-written SPICE subcircuit on the SKY130 PDK, and every
bench is a plain ngspice deck. The 16 x 16 array with its 16 row switches is
drawn by one klayout.db script, signed off for DRC and LVS in its own
configuration, checked against the kit's full KLayout deck with its
front-end rules on, and extracted, and every macro bench simulates the extracted
array with the rest of the macro as schematic. The trim search `ninrow_trim`
is synthesisable SystemVerilog, placed and routed by the stock OpenROAD flow
on sky130hd. The timed real-number model `ninrow_model` adds up stages taken
from runs of each block at 1.62 and 1.98 V at the corner, and every bench
that reads or writes the
array applies the tap code that the search keeps on the model at the same
corner.

## 1. Block diagram

The macro is built from the blocks below. Control timing is transistor logic
inside the macro.

```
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
```

## 2. Results

Every figure below comes from one whole `signoff run signoff/ninrow.toml` in a
fresh clone of commit 2d02f2e, run by `.ci/run` on this machine (eight
ngspice runs at once, one thread each), unless the row names another run.
Every bench that reads or writes the array ran at the tap code that the trim
search kept on the model at the same corner, which was code 1 at every
corner, except where code 0 or 7 is named. The column "Source" says whether
the figure comes from the extracted array (the rest of the macro schematic,
with its estimated wire loads and the replica's wiring from the
extraction), the schematic, the model or the logic. The limits are the
specification's, and the rows marked "project" are the project's own. The
last column is the time of one run beside seven others, taken from its
run folder's files, in that CI run for the model's rows and in the
clean-clone run of commit f4e0542, whose circuits and figures are the same,
for the others.

| Figure (bench) | Value | Limit | Corners | Source | Time |
|---|---|---|---|---|---|
| Checkerboard and inverse, bits correct (`checkerboard`) | 512 | at least 512 | tt | extracted | 16.4 min |
| Rows 0 and 15, bits correct (`edge_rows`) | 64 at every corner | at least 64 | all five | extracted | 3.1 to 3.8 min |
| Rows 1 to 14 kept, bits (`edge_rows`) | 224 at every corner | at least 224 | all five | extracted | (same runs) |
| Read access time, clock to data out, worse pattern (`read_access`) | 2.781 ns tt, 4.714 ns ss, 3.680 ns fs, 2.328 ns ff, 2.443 ns sf | at most 6 ns | all five | extracted | 4.2 to 4.5 min |
| Bit-line split at sense enable, worse pattern (`read_access`) | 998.2 mV tt, 786.5 mV ss, 759.5 mV fs, 1194 mV ff, 1211 mV sf | at least 100 mV | all five | extracted | (same runs) |
| Bit-line split at tap code 0, project (`read_access`) | 784.3 mV ss, 757.6 mV fs | at least 100 mV | ss and fs cold | extracted | 3.7 and 3.9 min |
| Read row supply while its word line is open, project (`read_access`) | 93.2% (sf) to 96.5% (fs) | at least 90% | all five | extracted | (same runs) |
| Read row supply at the word line's rise, project (`read_access`) | 99.9% to 100.9%; 100.5% (ss) and 100.6% (fs) at code 0 | at least 95% | all five, and ss and fs at code 0 | extracted | (same runs) |
| Model read access at the kept code against the extracted macro's checkerboard reads (`model`) | 0.36% (ff) to 6.02% (fs) | at most 10% | all five | model and extracted | 5.7 to 6.4 min |
| Model read access on the same-word pattern, project (`model`) | 0.64% (sf) to 5.72% (fs) | at most 10% | all five | model and extracted | (same runs) |
| Model read access at tap codes 0 and 7, project (`model`) | 0.74% to 5.02% (fs) at code 0, 1.18% to 3.82% (fs) at code 7 | at most 10% | all five | model and extracted | (same runs) |
| Model read access at 1.8 V, between the characterised supplies, project (`model`) | 0.34% (3.343 against 3.332 ns) | at most 5% | ss, -40 C, 1.8 V | model and extracted | 6.0 min |
| Model power for alternating reads and writes at 50 MHz, project (`rw_power`, working tree of 64e4dd5) | 3.01% (224.4 against 231.4 uW) | at most 10% | tt | model and extracted | (same run) |
| Idle leakage-power ratio, rows at VDDH over VDDL (`idle_leakage`) | 5.83 (7.59 uW against 1.30 uW) | at least 3, stretch 5 | ff, 125 C, 1.8 V, `ce` low, `clk` stopped | extracted | 3.0 min |
| Model idle power against the extracted macro from a settled start, project (`idle_settled`) | 0.87% with rows at VDDL, 0.15% at VDDH (1.439 and 8.386 nW) | at most 10% each | tt, 25 C | model and extracted | 1.3 min |
| Idle leakage-power ratio of the array alone (`array_leakage`, own configuration) | 6.55 | at least 3 | ff, 125 C, 1.8 V | extracted | 1.2 min |
| Hold static noise margin at VDDL, 50-sample minimum (`hold_snm`) | 239.7 mV | at least 50 mV, stretch 80 | tt, -40 and 125 C | schematic | about 0.5 s a sample |
| Read noise margin, 50-sample minimum (`read_snm`) | 276.3 mV | at least 100 mV | tt, -40 and 125 C | schematic | about 1 s a sample |
| Power, alternating reads and writes at 50 MHz, every cell preloaded (`rw_power`, working tree of 64e4dd5) | 231.4 uW (236.2 uW at VDDH, 4.78 uW returned into VDDL), missed after six attempts | at most 200 uW | tt | extracted | 8.3 min alone |
| Charge returned into VDDL an access (`rw_power`, working tree of 64e4dd5) | 136 fC on average (6.79 uA), 133 to 137 fC a single access | none | tt | extracted | (same run) |
| Trim search bench around the model, failures and cases (`logic`) | 0 failures in 17 cases | 0 failures, at least 8 cases | none | logic | under 10 s |
| Output bits unknown after either reset in Icarus (`logic`) | 0 | 0 | none | logic | (same run) |
| Routed trim search: period, derate, route violations (`flow`) | 20 ns, 5%, 0 | at most 20 ns, at least 5%, 0 | none | sky130hd flow | 2.4 min |
| Worst setup and hold slack, slow and fast corners (`flow`) | 4.99 and 0.27 ns slow, 5.73 and 0.098 ns fast | at least 0 | none | sky130hd flow | (same run) |
| Decoder, addresses selecting exactly their row, project (`decoder`) | 16 at every corner | 16 | all five | schematic | about 0.4 min |
| Unique words read in reverse order and written in a walk order, project (`address_walk`) | 256 and 256 | 256 and 256 | tt | extracted | 8.4 min |
| Write flip to word-line close, project (`write_margin`) | 931 ps fs and 1222 ps ss at code 0, 1196 ps fs and 1637 ps ss at code 7 | at least 200 ps | ss and fs cold, codes 0 and 7 | schematic, extracted wiring | 0.7 to 0.9 min |
| Replica tap steps, smallest over largest, project (`replica_taps`) | 0.90 (29.3 to 32.5 ps) | at least 0.5 | tt | schematic | 0.9 min |
| Reference mode without VDDL, project (`no_vddl`) | 64 and 224 at tt and ss | 64 and 224 bits | tt, ss | extracted | 2.9 and 3.6 min |
| Power-up, each supply first, project (`power_up`) | peak 0.073 mA on VDDH and 0.039 mA on VDDL, idle rows at 700 mV, row 5 read correctly, either order | peak below 10 mA, idle rows at most 800 mV | tt | extracted | 4.6 and 4.8 min |
| Sense-amplifier offset sigma, 50 samples, project (`sa_offset`) | 6.43 mV ss, 7.79 mV ff | at most 8.33 mV | ss cold, ff hot | schematic | about 6 s a sample |
| Sense-amplifier trip-point shift with the held word, 50 samples, project (`sa_offset`) | at most 0.125 mV | at most 1 mV | ss cold, ff hot | schematic | (same runs) |
| Input-pair overdrive after kickback on floating bit lines, project (`sa_decision`) | 179.4 mV ss, 163.4 mV fs | at least 150 mV | ss and fs cold | schematic, extracted wiring | 0.1 min |

The drawn array's own configuration, `signoff run signoff/ninrow_array.toml`,
passes DRC in KLayout and Magic and LVS, meets its row and catches its
planted layout fault, and ends in SIGNOFF PASS. Its drc runs the kit's
`sky130A_mr.drc`, which has no rule lvtn.4b (lvtn encloses every gate by
0.18 um); `make kit-drc` runs the kit's `sky130A.lydrc` with its front-end
rules on, which has it, and finds no violation on the drawn array (working
tree and CI), and its test catches the planted lvtn strip 0.15 um past the
gates. The macro's configuration ends in SIGNOFF OPEN: the access-power row is missed after its recorded
attempts and stands in `signoff/pending`.
All five planted faults of the macro's configuration are caught: the cell
sizes swapped (read noise margin), two predecoder lines swapped (decoder),
one tap unit left out of tap 1 (replica tap steps), the trim search
keeping the first passing code without its extra step (logic bench), and
the replica bit line's precharge pfet drawn 4.5 um long (the model's
agreement at 1.8 V). The
layout fault (one row's pull-up source strap left out) fails LVS in the
array's configuration.

That clean-clone run of `.ci/run` took 2079 s (34.6 minutes) of wall time on
eight cores, and its child processes used 185.2 minutes of user CPU time and
3.4 minutes of system time, 189 CPU-minutes in all. That is over the about 180 CPU-minutes
that a two-core CI machine can take within its 120-minute limit, and over
the 30 minutes on eight cores that the plan sets, so it stands as an open
item in `signoff/pending`. The composed model added its two-supply
characterisation (89 to 129 s a corner), the 1.8 V point and the rerun of
its planted fault to the run of commit f4e0542 (1473 s and 150
CPU-minutes). `make crossings` runs each block's shortest bench at the
crossing corners and writes `doc/crossings.rst`. The datasheet
(`doc/datasheet.rst`) holds the timing, power, margins, trim codes, model
agreement and layout, the design review with its tests is in
`doc/design_review.rst`, and the design failures are in
`doc/design_failures.rst`.

## 3. Getting started

Two commands do everything on a fresh machine of this kind, from the
project's root:

```
make macro     # the macro writes and reads the checkerboard at typical, and prints its figures
.ci/run        # installs what the tests need, builds, runs every test and the whole sign-off
```

`make macro` draws the array and runs the checkerboard, edge-rows and
read-access benches at typical on its extraction, in parallel, each at the
trimmed tap code. `.ci/run` calls `make test`, which regenerates the
generated files and checks that they match the committed ones, runs the
measurement tests with pytest, runs the kit's full KLayout deck on the array
(`make kit-drc`), runs `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

Other targets: `make model` runs the model bench at one corner
(`CORNER=...`), `make logic` the trim search's logic bench and reset test,
`make flow` the OpenROAD flow of the trim search, `make blocks` every block
bench at the corners its figures need, `make crossings` each block's
shortest bench at the crossing corners (about 30 minutes on one thread, not
part of CI), `make plots` the runs behind the datasheet's plots and the plots
themselves (it needs matplotlib), `make energy` the energy of a write and
read pair by block and net at typical (about 11 minutes of one thread),
`make idle-table` the idle power on transistors beside the model at every
corner at 25 and 125 C (writes `doc/idle_power.rst`), `make unit` only the
measurement tests, and `make signoff` only the sign-off.

## 4. Tools

The project needs the sign-off command `signoff`, installed on this machine.
It runs the benches at the locked corners, holds every figure to the
specification, and plants the faults listed in `signoff/ninrow.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts
are open it ends in SIGNOFF OPEN, which lists every failure that stands in
`signoff/pending`.

It also needs ngspice 45, Icarus Verilog 13 (`iverilog`, `vvp`) for the
model and the trim search, Yosys and OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`) for the flow, the KLayout
Python module (`$PYTHON_EXE`) that draws the array, the `klayout` command
that runs the kit's full deck on it, `patch` for its planted case, the
SKY130 PDK under
`$PDK_ROOT` (default `/opt/pdk`), and Python 3 with NumPy and pytest, which
`.ci/run` installs.

## 5. Project layout

The folders follow the blocks.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file; `ninrow_array.sp` is generated by `spice/gen_array.py`, and `ninrow_replica_wiring.sp` by `spice/gen_replica_wiring.py` from the extraction of the drawn array; `ninrow_wires.sp` holds the periphery's estimated wire loads |
| `benches/` | ngspice decks; `supplies.inc`, `dut.inc` and `loads.inc` hold the solver, supplies, macro and output loads of the macro benches (`macro.inc` includes them); `trimmed.py` runs a deck at the trimmed code; `trim_search.sv`, `idle_power.sv` and `model_power.sv` run the model in Icarus |
| `benches/logic/` | self-checking bench of the trim search around the model, and the reset test |
| `benches/stim/` | stimulus and preloads, generated by `benches/measure/pattern.py` |
| `benches/measure/` | measurement scripts that the benches run after ngspice |
| `model/` | `ninrow_model.sv`, its characterisation decks and `characterise.py` |
| `rtl/` | `ninrow_trim.sv` |
| `flow/` | OpenROAD flow settings, constraints and timing of the trim search (`run.sh`) |
| `layout/` | `ninrow_array.py`, which draws the array and its switches (`make gds`), `kit_drc.py`, which runs the kit's `sky130A.lydrc` with its front-end rules on (`make kit-drc`), and `plot_layout.py` |
| `signoff/` | `ninrow.toml` and `ninrow_array.toml`, the locked limits copies, and `pending` |
| `tests/` | tests of the measurements and the flow figures, `cases/` with their own inputs, and `faults/` with the planted faults |
| `doc/` | datasheet, design review table, design failure notes, and `plots/` |
