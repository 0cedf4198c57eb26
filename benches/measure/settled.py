#!/usr/bin/env python3
# ==========================================================================
# settled.py  Idle power from a settled start
# ==========================================================================
"""Figures of the idle_settled deck, which starts each idle state from an
operating point with every cell and output latch set by .ic.

Each state is judged by the settle rule of leakage.py over the last two
windows of its run. The data-out word and the sampled cells, one in every row
and column, must still hold what the .ic set at the end, because a cell or
latch that came up metastable draws far more than the leakage.

Usage: settled.py [RUN_FOLDER]; the folder defaults to $SIGNOFF_DIR, the
supplies to $SIGNOFF_VDD and $SIGNOFF_VDDL.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import leakage  # noqa: E402
import pattern  # noqa: E402
from readback import bits_correct  # noqa: E402
from waves import MeasureError, level_at, load, report, run_folder, supply  # noqa: E402

STATES = {"rrdv": "rows at VDDL", "vddh": "rows at VDDH"}
CELLS = [(diagonal, diagonal) for diagonal in range(pattern.WORDS)]
RESOLVED = 0.5           # share of the row supply that a cell's q - qb must exceed
VECTORS = leakage.VECTORS + [f"r{row}_c{column}_{node}" for row, column in CELLS for node in ("q", "qb")]


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def state_power(time, waves, vdd, rows_volts, name):
    """Settled idle power of one state in W."""
    end = time[-1]
    if bits_correct(time, waves, [(end * 1e9, pattern.SETTLED_WORD)], vdd) != pattern.BITS:
        raise MeasureError(f"{name}: data out does not hold {pattern.SETTLED_WORD:#06x} at the end")
    for row, column in CELLS:
        difference = level_at(time, waves[f"r{row}_c{column}_q"], end) - level_at(time, waves[f"r{row}_c{column}_qb"], end)
        sign = 1 if (pattern.checker_word(row) >> column) & 1 else -1
        if sign * difference < RESOLVED * rows_volts:
            raise MeasureError(f"{name}: cell r{row} c{column} holds q - qb = {difference:.3f} V, "
                               f"not its {'one' if sign > 0 else 'zero'}")
    return leakage.settled_power(time, waves, end, rows_volts, name)


def figures(states, vdd, vddl):
    """Idle power in both states from {state: (time, waves)}."""
    missing = [state for state in STATES if state not in states]
    if missing:
        raise MeasureError(f"no run of the state {', '.join(missing)}")
    power = {state: state_power(*states[state], vdd, vddl if state == "rrdv" else vdd, STATES[state])
             for state in STATES}
    if power["rrdv"] <= 0:
        raise MeasureError(f"idle power with rows at VDDL is {power['rrdv']:.4g} W, not positive")
    return {"power_rrdv_nw": power["rrdv"] * 1e9, "power_vddh_nw": power["vddh"] * 1e9,
            "power_ratio": power["vddh"] / power["rrdv"]}


def measure(folder):
    states = {state: load(folder / f"settled_{state}.txt", VECTORS) for state in STATES}
    return figures(states, supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDL"))


def main(argv):
    if len(argv) > 2:
        print("usage: settled.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("settled", measure, run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
