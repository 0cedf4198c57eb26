#!/usr/bin/env python3
# ==========================================================================
# leakage.py  Idle power with rows at VDDL and at VDDH
# ==========================================================================
"""Figures of the idle_leakage bench.

Idle power is the sum of V x I into the macro at both supply pins, with sign,
so a pin that returns current lowers it. Each state is taken from the end of
its part of the run, and only once it has settled: the last two windows must
agree within SETTLE_SHARE and no floating bit line may move faster than
SLOPE_V_PER_S over the last window. The states are told apart by rrdv_en
(high: rows at VDDL), and each is checked by the row supplies it shows.
Data out must hold the word of the read before the idle states to the end.

Usage: leakage.py [RUN_FOLDER]; the folder defaults to $SIGNOFF_DIR, the
supplies to $SIGNOFF_VDD and $SIGNOFF_VDDL.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from readback import bits_correct, sense_order  # noqa: E402
from waves import MeasureError, load, mean, pin_power, report, run_folder, supply  # noqa: E402

WINDOW_S = 1e-6
SETTLE_SHARE = 0.02
SLOPE_V_PER_S = 1e-3 / 1e-6
STATE_TOLERANCE_V = 0.05
LINES = [f"bl{bit}" for bit in range(16)] + [f"blb{bit}" for bit in range(16)]
DOUTS = [f"dout{bit}" for bit in range(16)]
VECTORS = ["vddh", "i_vddh", "vddl", "i_vddl", "rrdv_en", "vcell0", "vcell15"] + LINES + DOUTS


def settled_power(time, waves, end, rows_volts, name):
    power = pin_power(waves)
    early = mean(time, power, end - 2 * WINDOW_S, end - WINDOW_S)
    late = mean(time, power, end - WINDOW_S, end)
    if abs(late - early) > SETTLE_SHARE * abs(late):
        raise MeasureError(f"{name}: the last two windows give {early:.4g} W and {late:.4g} W, not settled")
    for line in LINES:
        start, stop = (numpy.interp(when, time, waves[line]) for when in (end - WINDOW_S, end))
        if abs(stop - start) / WINDOW_S > SLOPE_V_PER_S:
            raise MeasureError(f"{name}: {line} still moves {abs(stop - start) * 1e3:.3g} mV in the last window")
    for row in ("vcell0", "vcell15"):
        level = mean(time, waves[row], end - WINDOW_S, end)
        if abs(level - rows_volts) > STATE_TOLERANCE_V:
            raise MeasureError(f"{name}: {row} is {level:.3f} V, expected {rows_volts:.3f} V")
    return late


def figures(time, waves, vdd, vddl):
    # The word read before the idle states must stay on data out through both of them.
    accesses = pattern.idle_leakage()
    read = accesses[-1].word
    held = [(pattern.sample_ns(len(accesses) - 1), read), (time[-1] * 1e9, read)]
    if bits_correct(time, waves, held, vdd) != len(held) * pattern.BITS:
        raise MeasureError("data out did not hold the word read before the idle states")
    switch = numpy.nonzero((waves["rrdv_en"][:-1] > 0.5 * vdd) & (waves["rrdv_en"][1:] <= 0.5 * vdd))[0]
    if len(switch) != 1 or waves["rrdv_en"][0] < 0.5 * vdd:
        raise MeasureError("rrdv_en does not fall exactly once from high")
    low_rows = settled_power(time, waves, time[switch[0]], vddl, "rows at VDDL")
    high_rows = settled_power(time, waves, time[-1], vdd, "rows at VDDH")
    if low_rows <= 0:
        raise MeasureError(f"idle power with rows at VDDL is {low_rows:.4g} W, not positive")
    return {"power_ratio": high_rows / low_rows, "power_vddh_uw": high_rows * 1e6, "power_vddl_uw": low_rows * 1e6}


def measure(folder):
    sense_order(folder / "run.log", pattern.idle_leakage())
    return figures(*load(folder / "leakage.txt", VECTORS), supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDL"))


def main(argv):
    if len(argv) > 2:
        print("usage: leakage.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("leakage", measure, run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
