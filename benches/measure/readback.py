#!/usr/bin/env python3
# ==========================================================================
# readback.py  Read data and kept cells of the macro benches
# ==========================================================================
"""Counts the data-out bits that match the expected words at each read, and
for the benches that check cells (edge_rows, no_vddl and address_walk) the
cells that hold their expected word at the end.

Usage: readback.py BENCH [RUN_FOLDER]. The folder defaults to $SIGNOFF_DIR,
the supply to $SIGNOFF_VDD and the retention rail to $SIGNOFF_VDDL.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waves import MeasureError, level_at, load, report, run_folder, supply  # noqa: E402

HIGH = 0.8               # share of VDDH above which a data-out bit reads 1
LOW = 0.2                # share of VDDH below which it reads 0
KEPT = 0.5               # share of VDDL that a kept cell's node difference must exceed


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
def kept_values(log, rows):
    """The end-of-run difference q - qb that the deck measured, by (row, column)."""
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    levels = {}
    for row, column, node, word in re.findall(r"(?m)^\s*kept_r(\d+)_c(\d+)_(q|qb)\s*=\s*(\S+)", log.read_text()):
        try:
            levels[int(row), int(column), node] = float(word)
        except ValueError:
            raise MeasureError(f"kept_r{row}_c{column}_{node} = {word} is no number") from None
    found = {}
    for row in rows:
        for column in range(pattern.BITS):
            if (row, column, "q") not in levels or (row, column, "qb") not in levels:
                raise MeasureError(f"the kept cell r{row} c{column} was not measured")
            found[row, column] = levels[row, column, "q"] - levels[row, column, "qb"]
    return found


def sense_order(log, accesses):
    """Fails unless sense enable rose after the addressed word line fell below half swing in every read."""
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    found = dict(re.findall(r"(?m)^\s*order(\d+)\s*=\s*(\S+)", log.read_text()))
    for index, access in enumerate(accesses):
        if access.write:
            continue
        try:
            delay = float(found[str(index)])
        except (KeyError, ValueError):
            raise MeasureError(f"read {index}: no word-line to sense-enable delay was measured") from None
        if delay <= 0:
            raise MeasureError(f"read {index}: sense enable rose {-delay * 1e9:.3g} ns before the word line closed")


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def bits_correct(time, douts, reads, vdd):
    correct = 0
    for when_ns, word in reads:
        for bit in range(pattern.BITS):
            level = level_at(time, douts[f"dout{bit}"], when_ns * 1e-9)
            expected = (word >> bit) & 1
            correct += level > HIGH * vdd if expected else level < LOW * vdd
    return correct


def bits_kept(found, rows, word_of, vddl):
    kept = 0
    for row in rows:
        for column in range(pattern.BITS):
            difference = found[row, column]
            kept += difference > KEPT * vddl if (word_of(row) >> column) & 1 else difference < -KEPT * vddl
    return kept


def measure(bench, folder):
    vdd, accesses = supply("SIGNOFF_VDD"), pattern.SEQUENCES[bench]()
    sense_order(folder / "run.log", accesses)
    time, douts = load(folder / "readback.txt", [f"dout{bit}" for bit in range(pattern.BITS)])
    figures = {"bits_correct": bits_correct(time, douts, pattern.reads(accesses), vdd)}
    if bench in pattern.KEPT_BENCHES:
        rows, word_of = pattern.kept_cells(bench)
        found = kept_values(folder / "run.log", rows)
        figures["bits_kept"] = bits_kept(found, rows, word_of, supply("SIGNOFF_VDDL"))
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in pattern.SEQUENCES:
        print(f"usage: readback.py {{{','.join(pattern.SEQUENCES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("readback", lambda folder: measure(argv[1], folder), run_folder(argv, 2))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
