#!/usr/bin/env python3
# ==========================================================================
# decoder.py  Rows selected by the row decoder at each address
# ==========================================================================
"""Counts the addresses at which the row decoder moves exactly the addressed
word line and supply select, and the rows that behave in all-rows mode.

The deck writes one file from a run in RRDV mode and one from a run in
all-rows mode. Each access runs from a rising edge of en to the next one, or
to a change of rrdv_en or the end of the run if that comes first. The address
and the mode are read at the rising edge of en.

Usage: decoder.py [RUN_FOLDER]. The folder defaults to $SIGNOFF_DIR and the
supply to $SIGNOFF_VDD.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, crossing, level_at, load, report, run_folder, supply  # noqa: E402

ROWS = 16
ADDRESS_BITS = 4
SELECT = 0.5             # share of VDDH that the addressed wl rises above and its vsel_n falls below
QUIET = 0.2              # share of VDDH that any other wl stays below, and any other vsel_n stays within
FILES = ("decoder.txt", "decoder_held.txt")
NAMES = (["en", "rrdv_en"] + [f"a{bit}" for bit in range(ADDRESS_BITS)]
         + [f"wl{row}" for row in range(ROWS)] + [f"vsel_n{row}" for row in range(ROWS)])


# --------------------------------------------------------------------------
# Accesses
# --------------------------------------------------------------------------
def edges(time, wave, level, rising):
    """Every crossing of level in the given direction."""
    found, start = [], time[0]
    while (when := crossing(time, wave, level, rising, start, time[-1])) is not None:
        found.append(when)
        start = when
    return found


def logic(level, vdd, name, when):
    if level > (1 - QUIET) * vdd:
        return 1
    if level < QUIET * vdd:
        return 0
    raise MeasureError(f"{name} is at {level:.3g} V at {when:g} s, neither low nor high")


def accesses(time, waves, vdd):
    """(start, stop, address, rrdv) of every access."""
    starts = edges(time, waves["en"], 0.5 * vdd, True)
    if not starts:
        raise MeasureError("en never rises")
    modes = edges(time, waves["rrdv_en"], 0.5 * vdd, True) + edges(time, waves["rrdv_en"], 0.5 * vdd, False)
    bounds = sorted(starts + modes + [float(time[-1])])
    found = []
    for start in starts:
        later = [bound for bound in bounds if bound > start]
        if not later:
            raise MeasureError(f"the access at {start:g} s has no time to run")
        stop = later[0]
        address = sum(logic(level_at(time, waves[f"a{bit}"], start), vdd, f"a{bit}", start) << bit
                      for bit in range(ADDRESS_BITS))
        rrdv = logic(level_at(time, waves["rrdv_en"], start), vdd, "rrdv_en", start)
        found.append((start, stop, address, rrdv))
    return found


def extremes(time, wave, start, stop):
    """(lowest, highest) level of wave over [start, stop], end points included."""
    inside = wave[(time > start) & (time < stop)]
    ends = numpy.interp([start, stop], time, wave)
    if not len(inside):
        raise MeasureError(f"no simulated point between {start:g} and {stop:g} s")
    levels = numpy.concatenate((inside, ends))
    return float(levels.min()), float(levels.max())


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def row_faults(time, waves, vdd, start, stop, address, rrdv):
    """{row: [text of each fault]} of the rows that misbehave in one access."""
    faults = {}
    for row in range(ROWS):
        _, wl_high = extremes(time, waves[f"wl{row}"], start, stop)
        vsel_low, vsel_high = extremes(time, waves[f"vsel_n{row}"], start, stop)
        found = []
        if row == address and wl_high <= SELECT * vdd:
            found.append(f"wl{row} stays at {wl_high:.3g} V")
        if row != address and wl_high >= QUIET * vdd:
            found.append(f"wl{row} rises to {wl_high:.3g} V")
        if not rrdv and vsel_high >= QUIET * vdd:
            found.append(f"vsel_n{row} rises to {vsel_high:.3g} V in all-rows mode")
        if rrdv and row == address and vsel_low >= SELECT * vdd:
            found.append(f"vsel_n{row} stays at {vsel_low:.3g} V")
        if rrdv and row != address and vsel_low <= (1 - QUIET) * vdd:
            found.append(f"vsel_n{row} falls to {vsel_low:.3g} V")
        if found:
            faults[row] = found
    return faults


def measure(folder):
    vdd = supply("SIGNOFF_VDD")
    selected, held = {}, {}
    for name in FILES:
        time, waves = load(folder / name, NAMES)
        for start, stop, address, rrdv in accesses(time, waves, vdd):
            faults = row_faults(time, waves, vdd, start, stop, address, rrdv)
            for text in (text for found in faults.values() for text in found):
                print(f"decoder: {name}, address {address} at {start:g} s: {text}", file=sys.stderr)
            if rrdv:
                selected[address] = selected.get(address, True) and not faults
            else:
                for row in range(ROWS):
                    held[row] = held.get(row, True) and row not in faults
    return {"rows_correct": sum(selected.values()), "rows_held": sum(held.values())}


def main(argv):
    if len(argv) > 2:
        print("usage: decoder.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("decoder", measure, run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
