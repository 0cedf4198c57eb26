# ==========================================================================
# waves.py  Waveform files and helpers of the measurements
# ==========================================================================
"""Reading ngspice wrdata files, and the few operations that every
measurement of the macro benches takes from them."""

import os
import sys
from pathlib import Path

import numpy


class MeasureError(Exception):
    pass


def supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not set to a number") from None


def load(path, names):
    """(time, {name: values}) from a wrdata file that holds one time column before each vector."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise through the file")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def level_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no data at {when:g} s")
    return float(numpy.interp(when, time, wave))


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop] at which wave crosses level in the given direction, or None."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return None
    low, high = inside[0], inside[-1]
    before, after = wave[low:high] - level, wave[low + 1:high + 1] - level
    hits = numpy.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    if not len(hits):
        return None
    index = low + hits[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def mean(time, wave, start, stop):
    """Time average of wave over [start, stop], by the trapezoid rule on the simulator's own points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, wave)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)) / (stop - start))


def pin_power(waves, pins=("vddh", "vddl")):
    """Power into the macro at the given supply pins, both by default. ngspice
    gives a source's current into its positive node."""
    return sum(waves[pin] * -waves[f"i_{pin}"] for pin in pins)


def run_folder(argv, position=1):
    """The run folder named at argv[position], else $SIGNOFF_DIR, else the working folder."""
    return Path(argv[position] if len(argv) > position else os.environ.get("SIGNOFF_DIR", "."))


def report(tool, measure, folder):
    """Prints the figures of measure(folder), or no figure and exit status 1 on any MeasureError."""
    try:
        found = measure(folder)
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0
