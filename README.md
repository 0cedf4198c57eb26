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
bench is a plain ngspice deck. The macro is in its first cut: it writes and
reads on transistors at all five locked corners, and the array is not drawn
yet.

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

Every figure below comes from the schematic with estimated wire loads, in one
whole `signoff run signoff/ninrow.toml` on this machine (eight ngspice runs at
once, one thread each), with the tap code fixed at 4 at the pins because the
trim search is not built yet. None comes from an extracted layout or from the
model, which do not exist yet. The limits are the specification's. The last
column is the time of one run at typical in that sign-off run.

| Figure (bench) | Value | Limit | Corners run | Time at tt |
|---|---|---|---|---|
| Checkerboard and inverse, bits correct (`checkerboard`) | 512 | at least 512 | tt | 11.8 min |
| Rows 0 and 15, bits correct (`edge_rows`) | 64 at every corner | at least 64 | all five | 3.5 min |
| Rows 1 to 14 kept, bits (`edge_rows`) | 224 at every corner | at least 224 | all five | (same run) |
| Read access time, clock to data out (`read_access`) | 1.69 ns tt, 2.85 ns ss, 2.31 ns fs, 1.49 ns ff, 1.51 ns sf | at most 6 ns | all five | 5.0 min |
| Bit-line split at sense enable (`read_access`) | 1167 mV tt, 897 mV ss, 885 mV fs, 1436 mV ff, 1429 mV sf | at least 100 mV | all five | (same run) |
| Idle leakage-power ratio, rows at VDDH over VDDL (`idle_leakage`) | 5.98 (7.77 uW against 1.30 uW) | at least 3, stretch 5 | ff, 125 C, 1.8 V | 2.5 min |
| Hold static noise margin at VDDL, 50-sample minimum (`hold_snm`) | 239.7 mV at 125 C, 269.1 mV at -40 C | at least 50 mV, stretch 80 | tt | 2 s a sample |
| Read noise margin, 50-sample minimum (`read_snm`) | 276.3 mV at 125 C, 320.2 mV at -40 C | at least 100 mV | tt | 3 s a sample |
| Power, alternating reads and writes at 50 MHz (`rw_power`) | 218.3 uW, missed | at most 200 uW | tt | 4.8 min |

The whole sign-off run took 12 minutes of wall time on eight cores, of which
the checkerboard alone is the longest run. It ends in SIGNOFF OPEN: every
failure is listed in `signoff/pending`. The read-power row is missed after two
recorded attempts, and the parts that are not built yet (drawn and extracted
array, model, trim logic and flow, the rest of the datasheet, and the planted
faults of the layout, the logic and the model) are listed there too. The
planted cell-sizing fault (`tests/faults/`) makes the read-noise-margin row
fail, as it must. Block figures (precharge level, sense-amplifier decision
time, switch timing, replica trip, control timing) are in the datasheet
(`doc/datasheet.rst`), and the design review with its tests is in
`doc/design_review.rst`.

## 3. Getting started

Two commands do everything on a fresh machine of this kind, from the
project's root:

```
make macro     # the macro writes and reads the checkerboard at typical, and prints its figures
.ci/run        # installs what the tests need, builds, runs every test and the whole sign-off
```

`make macro` runs the checkerboard, edge-rows and read-access benches at
typical, in parallel (about 12 minutes). `.ci/run` calls
`make test`, which regenerates the generated files and checks that they match
the committed ones, runs the measurement tests with pytest, runs
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

Other targets: `make blocks` runs every block bench at the corners its figures
need, `make unit` runs only the measurement tests, and `make signoff` runs
only the sign-off.

## 4. Tools

The project needs the sign-off command `signoff`, installed on this machine.
It runs the benches at the locked corners, holds every figure to the
specification, and plants the faults listed in `signoff/ninrow.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts
are open it ends in SIGNOFF OPEN, which lists every failure that stands in
`signoff/pending`.

It also needs ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (default
`/opt/pdk`), and Python 3 with NumPy and pytest, which `.ci/run` installs.

## 5. Project layout

The folders follow the blocks.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file; `ninrow_array.sp` is generated by `spice/gen_array.py` |
| `benches/` | ngspice decks; `macro.inc` and `dut.inc` hold the solver, supplies, macro and loads of the macro benches |
| `benches/stim/` | stimulus and preloads, generated by `benches/measure/pattern.py` |
| `benches/measure/` | measurement scripts that the benches run after ngspice |
| `signoff/` | `ninrow.toml`, the locked limits copy `ninrow.limits.toml`, and `pending` |
| `tests/` | tests of the measurements, and `faults/` with the planted faults |
| `doc/` | datasheet, design review table, design failure notes |
