#!/usr/bin/env python3
# ==========================================================================
# power.py  Average supply power over whole clock cycles
# ==========================================================================
"""Figures of the rw_power bench: the mean of V x I into the macro at both
supply pins, with sign, over whole cycles of alternating writes and reads,
the same at each pin alone, and the mean current and the charge per access
that the macro returns into VDDL over the same cycles, with the smallest and
largest charge that a single access's cycle returns. The first SKIP_CYCLES
cycles are left out so that power-up charge is not counted, and every read
in the window must return its word.

Usage: power.py [RUN_FOLDER]; the folder defaults to $SIGNOFF_DIR and the
supply to $SIGNOFF_VDD.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from readback import bits_correct, sense_order  # noqa: E402
from waves import MeasureError, load, mean, pin_power, report, run_folder, supply  # noqa: E402

SKIP_CYCLES = 2
VECTORS = ["vddh", "i_vddh", "vddl", "i_vddl"] + [f"dout{bit}" for bit in range(pattern.BITS)]


def cycles(accesses):
    """Start and end in seconds of each access's own cycle after the first
    SKIP_CYCLES, from the falling clock edge before its rising edge to the
    one after it."""
    return [((pattern.rise_ns(index) - 0.5 * pattern.PERIOD_NS) * 1e-9,
             (pattern.rise_ns(index + 1) - 0.5 * pattern.PERIOD_NS) * 1e-9)
            for index in range(SKIP_CYCLES, len(accesses))]


def window(accesses):
    """Start and end in seconds of the whole cycles that the figures average."""
    counted = cycles(accesses)
    return counted[0][0], counted[-1][1]


def figures(time, waves, vdd, accesses):
    reads = pattern.reads(accesses)
    if bits_correct(time, waves, reads, vdd) != len(reads) * pattern.BITS:
        raise MeasureError("a read returned a wrong word")
    start, stop = window(accesses)

    # i(vvddl) flows into the source's positive node, which is the current that
    # the macro pushes out of its VDDL pin. It is positive when the rows return
    # their charge into VDDL, as they must in every access.
    vddh_power = mean(time, pin_power(waves, ("vddh",)), start, stop)
    vddl_power = mean(time, pin_power(waves, ("vddl",)), start, stop)
    vddl_current = mean(time, waves["i_vddl"], start, stop)
    charges = [mean(time, waves["i_vddl"], begin, end) * (end - begin) * 1e15 for begin, end in cycles(accesses)]
    return {"power_uw": (vddh_power + vddl_power) * 1e6,
            "vddh_power_uw": vddh_power * 1e6,
            "vddl_power_uw": vddl_power * 1e6,
            "vddl_current_ua": vddl_current * 1e6,
            "vddl_charge_fc": vddl_current * pattern.PERIOD_NS * 1e-9 * 1e15,
            "vddl_charge_min_fc": min(charges),
            "vddl_charge_max_fc": max(charges)}


def measure(folder):
    sense_order(folder / "run.log", pattern.rw_power())
    return figures(*load(folder / "power.txt", VECTORS), supply("SIGNOFF_VDD"), pattern.rw_power())


def main(argv):
    if len(argv) > 2:
        print("usage: power.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("power", measure, run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
