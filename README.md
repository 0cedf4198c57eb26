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
configuration, and extracted, and every macro bench simulates the extracted
array with the rest of the macro as schematic. The real-number model and the
trim search are not built yet, so the tap code is fixed at 4 at the pins.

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
fresh clone of commit 24f4134, run by `.ci/run` on this machine (eight
ngspice runs at once, one thread each), with the tap code fixed at 4 at the
pins because the trim search is not built yet, except where code 0 is named.
The column "Source" says whether the array in that run was the extracted
layout or the schematic; in the extracted runs the rest of the macro is
schematic, with the replica's wiring set from the extraction. No figure comes
from the model, which does not exist yet. The limits are the specification's,
and the rows marked "project" are the project's own. The last column is the
time of one run in that CI run, beside seven others.

| Figure (bench) | Value | Limit | Corners | Source | Time |
|---|---|---|---|---|---|
| Checkerboard and inverse, bits correct (`checkerboard`) | 512 | at least 512 | tt | extracted | 31 min |
| Rows 0 and 15, bits correct (`edge_rows`) | 64 at every corner | at least 64 | all five | extracted | 7.1 min |
| Rows 1 to 14 kept, bits (`edge_rows`) | 224 at every corner | at least 224 | all five | extracted | (same run) |
| Read access time, clock to data out (`read_access`) | 2.41 ns tt, 4.03 ns ss, 3.18 ns fs, 2.06 ns ff, 2.15 ns sf | at most 6 ns | all five | extracted | 4.8 min |
| Bit-line split at sense enable (`read_access`) | 1145 mV tt, 875 mV ss, 854 mV fs, 1406 mV ff, 1415 mV sf | at least 100 mV | all five | extracted | (same run) |
| Bit-line split at tap code 0, project (`read_access`) | 872 mV ss, 853 mV fs | at least 100 mV | ss and fs cold | extracted | 4.6 min |
| Read row supply while its word line is open, project (`read_access`) | 97.9% tt, 98.0% ss, 98.2% fs, 97.8% ff, 97.6% sf | at least 90% | all five | extracted | (same run) |
| Read row supply at the word line's rise, project (`read_access`) | 99.2% tt, 100.2% ss, 100.0% fs, 100.4% ff, 98.9% sf; 100.1% at code 0 at ss and fs | at least 95% | all five, and ss and fs at code 0 | extracted | (same run) |
| Idle leakage-power ratio, rows at VDDH over VDDL (`idle_leakage`) | 5.88 (7.79 uW against 1.33 uW) | at least 3, stretch 5 | ff, 125 C, 1.8 V | extracted | 5.8 min |
| Idle leakage-power ratio of the array alone (`array_leakage`, own configuration) | 6.55 | at least 3 | ff, 125 C, 1.8 V | extracted | 1.6 min |
| Hold static noise margin at VDDL, 50-sample minimum (`hold_snm`) | 239.7 mV | at least 50 mV, stretch 80 | tt, -40 and 125 C | schematic | 1 s a sample |
| Read noise margin, 50-sample minimum (`read_snm`) | 276.3 mV | at least 100 mV | tt, -40 and 125 C | schematic | 2 s a sample |
| Power, alternating reads and writes at 50 MHz (`rw_power`) | 227.6 uW, missed after three attempts | at most 200 uW | tt | extracted | 14.2 min |
| Average current returned into VDDL (`rw_power`) | 7.71 uA | none | tt | extracted | (same run) |
| Decoder, addresses selecting exactly their row, project (`decoder`) | 16 at every corner | 16 | all five | schematic | 1.3 min |
| Unique words read in reverse order and written in a walk order, project (`address_walk`) | 256 and 256 | 256 and 256 | tt | extracted | 14.2 min |
| Write flip to word-line close, project (`write_margin`) | 863 ps fs and 1113 ps ss at code 0, 993 ps fs and 1325 ps ss at code 7 | at least 200 ps | ss and fs cold, codes 0 and 7 | schematic, extracted wiring | 2.1 min |
| Reference mode without VDDL, project (`no_vddl`) | 64 and 224 at tt and ss | 64 and 224 bits | tt, ss | extracted | 7.4 min |
| Power-up, each supply first, project (`power_up`) | peak 0.135 mA on VDDH and 0.039 mA on VDDL, idle rows at 700 mV, row 5 read correctly, either order | peak below 10 mA, idle rows at most 800 mV | tt | extracted | 11.9 min |
| Sense-amplifier offset sigma, 50 samples, project (`sa_offset`) | 8.12 mV ss, 13.2 mV ff, missed at ff | at most 8.33 mV | ss cold, ff hot | schematic | 14 s a sample |
| Sense-amplifier trip-point shift with the held word, 50 samples, project (`sa_offset`) | at most 0.13 mV | at most 1 mV | ss cold, ff hot | schematic | (same runs) |
| Input-pair overdrive after kickback on floating bit lines, project (`sa_decision`) | 194 mV ss, 175 mV fs | at least 150 mV | ss and fs cold | schematic, extracted wiring | 17 s |

The drawn array's own configuration, `signoff run signoff/ninrow_array.toml`,
passes DRC in KLayout and Magic and LVS, meets its row and catches its
planted layout fault, and ends in SIGNOFF PASS. The macro's configuration
ends in SIGNOFF OPEN: the access-power row and the sense-amplifier offset at
ff are missed, and the model, the trim logic and its flow, and the other open
parts are listed in `signoff/pending`. The planted faults (cell sizes
swapped, two predecoder lines swapped, one row's pull-up source strap left
out of the layout) each fail their row.

That clean-clone run of `.ci/run` took 35 minutes of wall time on eight
cores, and its 437 simulation runs took 222 minutes between them, which is
over the 180 CPU-minutes that a two-core CI machine can take within its
120-minute limit. The CPU time that `.ci/run` printed was zero, because it
called `times` inside a pipeline, and that is fixed for the next run.
`make crossings` runs each block's shortest bench at the crossing corners and
writes `doc/crossings.rst`. Block figures are in the
datasheet (`doc/datasheet.rst`), the design review with its tests in
`doc/design_review.rst`, and the design failures in
`doc/design_failures.rst`.

## 3. Getting started

Two commands do everything on a fresh machine of this kind, from the
project's root:

```
make macro     # the macro writes and reads the checkerboard at typical, and prints its figures
.ci/run        # installs what the tests need, builds, runs every test and the whole sign-off
```

`make macro` draws the array and runs the checkerboard, edge-rows and
read-access benches at typical on its extraction, in parallel. `.ci/run` calls
`make test`, which regenerates the generated files and checks that they match
the committed ones, runs the measurement tests with pytest, runs
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

Other targets: `make blocks` runs every block bench at the corners its figures
need, `make crossings` runs each block's shortest bench at the crossing
corners and writes `doc/crossings.rst` (about 30 minutes on one thread, not
part of CI), `make unit` runs only the measurement tests, and `make signoff`
runs only the sign-off.

## 4. Tools

The project needs the sign-off command `signoff`, installed on this machine.
It runs the benches at the locked corners, holds every figure to the
specification, and plants the faults listed in `signoff/ninrow.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts
are open it ends in SIGNOFF OPEN, which lists every failure that stands in
`signoff/pending`.

It also needs ngspice 45, the KLayout Python module (`$PYTHON_EXE`) that
draws the array, and the SKY130 PDK under `$PDK_ROOT` (default
`/opt/pdk`), and Python 3 with NumPy and pytest, which `.ci/run` installs.

## 5. Project layout

The folders follow the blocks.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file; `ninrow_array.sp` is generated by `spice/gen_array.py` |
| `benches/` | ngspice decks; `macro.inc` and `dut.inc` hold the solver, supplies, macro and loads of the macro benches |
| `benches/stim/` | stimulus and preloads, generated by `benches/measure/pattern.py` |
| `benches/measure/` | measurement scripts that the benches run after ngspice |
| `layout/` | `ninrow_array.py`, which draws the array and its switches (`make gds`), and `plot_layout.py` |
| `signoff/` | `ninrow.toml` and `ninrow_array.toml`, the locked limits copies, and `pending` |
| `tests/` | tests of the measurements, and `faults/` with the planted faults |
| `doc/` | datasheet, design review table, design failure notes, and `plots/` |
