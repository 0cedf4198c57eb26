#!/usr/bin/env python3
# ==========================================================================
# array_leakage.py  Idle power of the extracted array
# ==========================================================================
"""Figures of the array_leakage bench.

The states, the sign convention and the settle rule are those of the macro's
idle_leakage bench (leakage.py). The rows' own part of each state is the
current that the two pins deliver, taken at the mean row supply; the rest is
lost in the switches.

Usage: array_leakage.py [RUN_FOLDER]; the folder defaults to $SIGNOFF_DIR,
the supplies to $SIGNOFF_VDD and $SIGNOFF_VDDL.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from leakage import LINES, STATE_TOLERANCE_V, WINDOW_S, settled_power  # noqa: E402
from waves import MeasureError, load, mean, report, run_folder, supply  # noqa: E402

ROWS = [f"vcell{row}" for row in range(16)]
EDGE_SHARE = 0.001
VECTORS = ["vddh", "i_vddh", "vddl", "i_vddl", "vsel_n0"] + ROWS + LINES


def parts(time, waves, end, power, rows_volts, name):
    """(cells, switches) of the settled power in the window before end, in W."""
    levels = [mean(time, waves[row], end - WINDOW_S, end) for row in ROWS]
    for row, level in zip(ROWS, levels):
        if abs(level - rows_volts) > STATE_TOLERANCE_V:
            raise MeasureError(f"{name}: {row} is {level:.3f} V, expected {rows_volts:.3f} V")
    delivered = mean(time, -waves["i_vddh"] - waves["i_vddl"], end - WINDOW_S, end)
    cells = numpy.mean(levels) * delivered
    return cells, power - cells


def figures(time, waves, vdd, vddl):
    select = waves["vsel_n0"]
    falls = numpy.nonzero((select[:-1] > 0.5 * vdd) & (select[1:] <= 0.5 * vdd))[0]
    if len(falls) != 1 or select[0] < 0.5 * vdd:
        raise MeasureError("vsel_n0 does not fall exactly once from high")

    # The first state ends before the select edge starts, because the edge
    # couples through the switches' gates into the supplies.
    leaving = numpy.nonzero(select[:falls[0] + 1] < select[0] - EDGE_SHARE * vdd)[0]
    switch = time[leaving[0] - 1]
    found = {}
    for state, end, volts in (("vddl", switch, vddl), ("vddh", time[-1], vdd)):
        name = f"rows at {state.upper()}"
        power = settled_power(time, waves, end, volts, name)
        cells, switches = parts(time, waves, end, power, volts, name)
        found[state] = (power, cells, switches)
    if found["vddl"][0] <= 0:
        raise MeasureError(f"idle power with rows at VDDL is {found['vddl'][0]:.4g} W, not positive")
    result = {"power_ratio": found["vddh"][0] / found["vddl"][0]}
    for state in ("vddh", "vddl"):
        power, cells, switches = found[state]
        result[f"power_{state}_uw"] = power * 1e6
        result[f"cells_{state}_uw"] = cells * 1e6
        result[f"switches_{state}_nw"] = switches * 1e9
    return result


def measure(folder):
    return figures(*load(folder / "array_leakage.txt", VECTORS), supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDL"))


def main(argv):
    if len(argv) > 2:
        print("usage: array_leakage.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("array_leakage", measure, run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
