#!/usr/bin/env python3
# ==========================================================================
# pattern.py  Access sequences and their bench stimulus
# ==========================================================================
"""Access sequences of the macro benches.

One sequence serves both sides of a bench: the stimulus include that its
deck reads (written by ``python3 benches/measure/pattern.py``) and the
expected words that the readback measurement compares against.
"""

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

# --------------------------------------------------------------------------
# Bench timing
# --------------------------------------------------------------------------
PERIOD_NS = 20.0
RISE_NS = 10.0           # first rising clock edge
CLOCK_EDGE_NS = 0.1
INPUT_EDGE_NS = 0.15
INPUT_DELAY_NS = 0.05    # inputs follow the falling clock edge
SAMPLE_BEFORE_NS = 0.5   # dout is sampled this long before the next rising edge
CLOCK_OHM = 100
INPUT_OHM = 500
WORDS = 16
BITS = 16

CHECKER = 0xAAAA
INVERSE = 0x5555
ONES = 0xFFFF
ZEROS = 0x0000

# Words of each read pattern. In the same-word pattern every column reads
# alike, so a high bit line has a falling line on both sides.
READ_PATTERNS = {"checker": (CHECKER, INVERSE), "same": (ONES, ZEROS)}
STIM_DIR = Path(__file__).resolve().parent.parent / "stim"


@dataclass(frozen=True)
class Access:
    write: bool
    row: int
    word: int = 0        # written word, or the word a read must return
    code: Optional[int] = None   # tap code, or None for the deck's tapcode


def checker_word(row, inverse=False):
    word = CHECKER if row % 2 == 0 else INVERSE
    return word ^ 0xFFFF if inverse else word


# --------------------------------------------------------------------------
# Sequences
# --------------------------------------------------------------------------
def checkerboard():
    accesses = []
    for inverse in (False, True):
        accesses += [Access(True, row, checker_word(row, inverse)) for row in range(WORDS)]
        accesses += [Access(False, row, checker_word(row, inverse)) for row in range(WORDS)]
    return accesses


def edge_rows():
    accesses = []
    for inverse in (False, True):
        accesses += [Access(True, row, checker_word(row, inverse)) for row in (0, WORDS - 1)]
        accesses += [Access(False, row, checker_word(row, inverse)) for row in (0, WORDS - 1)]
    return accesses


def read_access():
    # Rows 0 and 15 hold opposite words, so every dout bit toggles on each read
    # after the first of a pattern. The first read of the same-word pattern
    # toggles half the bits, and the ones it toggles are timed too.
    # The closing write keeps ce high, so the precharge returns after the last read.
    return [Access(True, 0, CHECKER), Access(True, WORDS - 1, INVERSE),
            Access(False, 0, CHECKER), Access(False, WORDS - 1, INVERSE), Access(False, 0, CHECKER),
            Access(True, 0, ONES), Access(True, WORDS - 1, ZEROS),
            Access(False, WORDS - 1, ZEROS), Access(False, 0, ONES), Access(False, WORDS - 1, ZEROS),
            Access(True, 0, ONES)]


# Fixed tap codes of the model_reads bench
MODEL_CODES = (0, 7)


def model_reads():
    # One timed checkerboard read at the kept code and at each fixed code,
    # each flipping every bit of the word before it, then the same-word reads
    # of read_access. The closing write keeps ce high, so the precharge
    # returns after the last read.
    accesses = [Access(True, 0, CHECKER), Access(True, WORDS - 1, INVERSE),
                Access(False, 0, CHECKER), Access(False, WORDS - 1, INVERSE),
                Access(False, 0, CHECKER, MODEL_CODES[0]), Access(False, WORDS - 1, INVERSE, MODEL_CODES[1])]
    accesses += [Access(True, 0, ONES), Access(True, WORDS - 1, ZEROS),
                 Access(False, WORDS - 1, ZEROS), Access(False, 0, ONES), Access(False, WORDS - 1, ZEROS),
                 Access(True, 0, ONES)]
    return accesses


def read_pattern(word):
    """Name of the read pattern that holds the word, or None."""
    for name, words in READ_PATTERNS.items():
        if word in words:
            return name
    return None


def rw_power():
    accesses = []
    for step in range(8):
        row = (5 * step) % WORDS
        word = checker_word(step)
        accesses += [Access(True, row, word), Access(False, row, word)]
    return accesses


def rw_power_held(row):
    """Word that a row holds before rw_power: the inverse of the word that the
    sequence writes into it, so that every write flips its whole word, and the
    inverse checkerboard in the rows that it leaves alone."""
    written = {access.row: access.word for access in rw_power() if access.write}
    return written.get(row, checker_word(row)) ^ 0xFFFF


def idle_leakage():
    # One write and one read set every latch, then the clock stops for the idle states.
    return [Access(True, 0, CHECKER), Access(False, 0, CHECKER)]


# Word that the output latches hold in the settled idle bench, as after
# idle_leakage's read
SETTLED_WORD = CHECKER


# Address walk
# Each word holds the row number in both polarities, so that two rows' words
# differ wherever their addresses do, and a swapped or stuck address bit
# reads or writes a word that no other row holds.
WALK_ORDER = (0, 1, 3, 7, 15, 14, 12, 8, 2, 5, 11, 6, 13, 10, 4, 9)


def row_word(row):
    """Word preloaded into a row before the walk."""
    inverse = row ^ 0xF
    return row | inverse << 4 | row << 8 | inverse << 12


def walk_word(row):
    """Word written to a row by the walk, unlike every preloaded word."""
    inverse = row ^ 0xF
    return inverse | inverse << 4 | row << 8 | row << 12


def address_walk():
    accesses = [Access(False, row, row_word(row)) for row in reversed(range(WORDS))]
    accesses += [Access(True, row, walk_word(row)) for row in WALK_ORDER]
    return accesses


SEQUENCES = {"checkerboard": checkerboard, "edge_rows": edge_rows, "read_access": read_access,
             "rw_power": rw_power, "idle_leakage": idle_leakage, "no_vddl": edge_rows,
             "address_walk": address_walk, "model_reads": model_reads}
IDLE = {"idle_leakage"}   # clock stops after the accesses and rrdv_en falls at {tstate}
HELD = {"no_vddl"}        # rrdv_en low throughout, every row held at VDDH
KEPT_BENCHES = {"edge_rows", "no_vddl", "address_walk"}

# Rows left alone by edge_rows, preloaded and checked at the end
KEPT_ROWS = range(1, WORDS - 1)


def kept_word(row):
    return checker_word(row)


def kept_cells(bench):
    """Rows whose cells a bench checks at the end, and the word that each must hold."""
    if bench == "address_walk":
        return range(WORDS), walk_word
    return KEPT_ROWS, kept_word


# --------------------------------------------------------------------------
# Times
# --------------------------------------------------------------------------
def rise_ns(index):
    return RISE_NS + PERIOD_NS * index


def sample_ns(index):
    return rise_ns(index + 1) - SAMPLE_BEFORE_NS


def stop_ns(accesses):
    return rise_ns(len(accesses)) + 0.5 * PERIOD_NS


def reads(accesses):
    """(sample time in ns, expected word) of every read."""
    return [(sample_ns(index), access.word) for index, access in enumerate(accesses) if not access.write]


# --------------------------------------------------------------------------
# Stimulus
# --------------------------------------------------------------------------
def _source(level):
    """Source value of a level: 0 or 1, or an expression already in braces."""
    if isinstance(level, str):
        return level
    return "{vdd}" if level else "0"


def _pwl(levels):
    """PWL points for a pin holding levels[k] through cycle k."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = rise_ns(index) - 0.5 * PERIOD_NS + INPUT_DELAY_NS
            points += [(start, levels[index - 1]), (start + INPUT_EDGE_NS, levels[index])]
    if len(points) == 1:
        return _source(levels[0])
    text = " ".join(f"{time:g}n {_source(level)}" for time, level in points)
    return f"pwl({text})"


def pins(accesses):
    """Level of every input pin in each cycle, with one idle cycle after the last access."""
    cycles = list(accesses) + [None]
    table = {"ce": [int(access is not None) for access in cycles],
             "we": [int(bool(access and access.write)) for access in cycles]}
    for bit in range(4):
        table[f"addr{bit}"] = [(access.row >> bit) & 1 if access else 0 for access in cycles]
    for bit in range(BITS):
        table[f"din{bit}"] = [(access.word >> bit) & 1 if access and access.write else 0 for access in cycles]
    return table


def taps(accesses):
    """Level of every tap pin in each cycle, from the access's own code or else
    from the deck's tapcode, which the idle cycle keeps too."""
    table = {}
    for bit in range(3):
        kept = f"{{vdd*(floor(tapcode/{1 << bit})-2*floor(tapcode/{2 << bit}))}}"
        table[f"tap{bit}"] = [kept if access is None or access.code is None else (access.code >> bit) & 1
                              for access in list(accesses) + [None]]
    return table


def _clock(accesses, idle):
    if not idle:
        return (f"pulse(0 {{vdd}} {RISE_NS:g}n {CLOCK_EDGE_NS:g}n {CLOCK_EDGE_NS:g}n "
                f"{0.5 * PERIOD_NS - CLOCK_EDGE_NS:g}n {PERIOD_NS:g}n)")
    points = [(0.0, 0)]
    for index in range(len(accesses)):
        rise, fall = rise_ns(index), rise_ns(index) + 0.5 * PERIOD_NS
        points += [(rise, 0), (rise + CLOCK_EDGE_NS, 1), (fall, 1), (fall + CLOCK_EDGE_NS, 0)]
    return "pwl(" + " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points) + ")"


def include(name):
    accesses, idle = SEQUENCES[name](), name in IDLE
    lines = [f"* {name}.inc  generated by benches/measure/pattern.py, do not edit"]
    if not idle:
        lines.append(f".param tstop={stop_ns(accesses):g}n")
    lines += ["",
              "* clock",
              f"vclk clk_src 0 {_clock(accesses, idle)}",
              f"rclk clk_src clk {CLOCK_OHM}",
              "",
              "* inputs"]
    for pin, levels in pins(accesses).items():
        lines += [f"v{pin} {pin}_src 0 {_pwl(levels)}", f"r{pin} {pin}_src {pin} {INPUT_OHM}"]
    fixed = any(access.code is not None for access in accesses)
    lines += ["", "* tap code of each access, and mode" if fixed else "* tap code from the deck's tapcode, and mode"]
    for pin, levels in taps(accesses).items():
        lines += [f"v{pin} {pin}_src 0 {_pwl(levels)}", f"r{pin} {pin}_src {pin} {INPUT_OHM}"]
    rrdv = "pwl(0 {vdd} {tstate} {vdd} {tstate+150p} 0)" if idle else "0" if name in HELD else "{vdd}"
    lines += [f"vrrdv rrdv_src 0 {rrdv}", f"rrrdv rrdv_src rrdv_en {INPUT_OHM}"]
    lines += order_measures(accesses)
    return "\n".join(lines) + "\n"


def order_measures(accesses):
    """Delay from the addressed word line's fall to sense enable's rise in each read, both at half supply."""
    lines = ["", "* sense enable after the word line has closed"]
    for index, access in enumerate(accesses):
        if not access.write:
            start = rise_ns(index)
            lines.append(f".meas tran order{index} trig v(xdut.wl{access.row}) val={{vdd/2}} td={start:g}n fall=1 "
                         f"targ v(xdut.se) val={{vdd/2}} td={start:g}n rise=1")
    return lines


def storage(cell, node):
    """Name of a cell's storage node in the extracted array, which is flat, so that
    xcell_r0_c0/q becomes xcell_r0_c0_q. The sign-off command rewrites dotted names
    only for a drawn cell instanced at the deck's top level, not inside xdut."""
    return f"{cell}_{node}"


def preload(rows, word_of, array="xdut.xarray", level="{vddl}"):
    """.ic lines that store word_of(row) in the given rows of the array instance,
at the given level for a one.

Only q is set, and the cell's own inverter sets qb. ngspice clears the matrix
row of every .ic node by a search over all nodes in each operating-point
iteration, so setting both nodes of 224 cells took 3.5 minutes of the
extracted macro's operating point, and q alone takes about one."""
    lines = []
    for row in rows:
        for column in range(BITS):
            bit = (word_of(row) >> column) & 1
            cell = f"{array}.xcell_r{row}_c{column}"
            lines.append(f".ic v({storage(cell, 'q')})={level if bit else '0'}")
    return lines


def latch_lines(word):
    """.ic lines that hold word in the output latch of every column."""
    lines = []
    for column in range(BITS):
        high = (word >> column) & 1
        lines.append(f".ic v(xdut.xcolumn{column}.q)={'{vdd}' if high else '0'} "
                     f"v(xdut.xcolumn{column}.xsa.qb)={'0' if high else '{vdd}'}")
    return lines


def kept_lines(rows):
    """Saves and end-of-run measures of the storage nodes of the given rows."""
    cells = [(row, column, f"xdut.xarray.xcell_r{row}_c{column}") for row in rows for column in range(BITS)]
    saves = [f".save v({storage(cell, 'q')}) v({storage(cell, 'qb')})" for _, _, cell in cells]
    measures = [f".meas tran kept_r{row}_c{column}_{node} find v({storage(cell, node)}) at={{tstop-1n}}"
                for row, column, cell in cells for node in ("q", "qb")]
    return saves + measures


def generated():
    files = {f"{name}.inc": include(name) for name in SEQUENCES}
    files["edge_rows_kept.inc"] = "\n".join(["* edge_rows_kept.inc  generated by benches/measure/pattern.py, do not edit",
                                             "", "* preload", *preload(KEPT_ROWS, kept_word),
                                             "", "* end state", *kept_lines(KEPT_ROWS)]) + "\n"
    files["rw_power_preload.inc"] = "\n".join(["* rw_power_preload.inc  generated by benches/measure/pattern.py, do not edit",
                                               "", *preload(range(WORDS), rw_power_held)]) + "\n"
    files["idle_leakage_preload.inc"] = "\n".join(["* idle_leakage_preload.inc  generated by benches/measure/pattern.py, do not edit",
                                                   "", *preload(range(WORDS), checker_word)]) + "\n"
    files["idle_settled_preload.inc"] = "\n".join(["* idle_settled_preload.inc  generated by benches/measure/pattern.py, do not edit",
                                                   "", "* cells", *preload(range(WORDS), checker_word, level="{vcellv}"),
                                                   "", "* output latches", *latch_lines(SETTLED_WORD)]) + "\n"
    files["address_walk_kept.inc"] = "\n".join(["* address_walk_kept.inc  generated by benches/measure/pattern.py, do not edit",
                                                "", "* preload", *preload(range(WORDS), row_word),
                                                "", "* end state", *kept_lines(range(WORDS))]) + "\n"
    files["array_leakage_preload.inc"] = "\n".join(["* array_leakage_preload.inc  generated by benches/measure/pattern.py, do not edit",
                                                    "", *preload(range(WORDS), checker_word, "xarray")]) + "\n"
    return files


def main():
    STIM_DIR.mkdir(exist_ok=True)
    for name, text in generated().items():
        (STIM_DIR / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
