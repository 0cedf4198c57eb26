# ==========================================================================
# conftest.py  Shared fixtures of the measurement tests
# ==========================================================================
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "measure"))


def write_wrdata(path, time, columns):
    """A file as ngspice's wrdata writes it: a time column before each vector."""
    table = numpy.column_stack([part for wave in columns for part in (time, wave)])
    numpy.savetxt(path, table, fmt="%.9e")


def write_orders(folder, accesses, delay=1e-9, skip=None):
    """run.log lines as ngspice's .meas prints the word-line to sense-enable delays."""
    lines = [f"order{index}              =  {delay:.6e} targ=  1e-08 trig=  9e-09"
             for index, access in enumerate(accesses) if not access.write and index != skip]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_read_words(waves, time, accesses, vdd, wrong=False):
    """Sets each dout wave to the word of every read from 3 ns after its
    clock edge, with bit 0 of every read inverted where wrong is set."""
    import pattern
    for index, access in enumerate(accesses):
        if not access.write:
            after = time >= (pattern.rise_ns(index) + 3) * 1e-9
            for bit in range(16):
                level = vdd * ((access.word >> bit) & 1)
                waves[f"dout{bit}"][after] = vdd - level if wrong and bit == 0 else level


def ramp(time, start, low, high, edge=0.1e-9):
    return low + (high - low) * numpy.clip((time - start) / edge, 0, 1)


def macro(delays=None, split=0.2, se_at=2.0, wl_at=1.0, pre_at=10.2, wl_close=1.8, dips=None, splits=None,
          accesses=None, vdd=1.8):
    """Ideal waves of the read_access sequence, or of the given accesses; delays[(index, bit)] sets one
    data-out delay in ns, splits[index] one read's split in V, and dips[index] = (time in ns after the
    edge, share of VDD) pulls the addressed row's supply down."""
    import pattern
    from access import VECTORS
    dips = dips or {}
    delays = delays or {}
    splits = splits or {}
    accesses = accesses or pattern.read_access()
    time = numpy.arange(0, pattern.stop_ns(accesses), 0.01) * 1e-9
    waves = {name: numpy.zeros_like(time) for name in VECTORS}
    waves.update({f"bl{bit}": numpy.full_like(time, 1.2) for bit in range(16)})
    waves.update({f"blb{bit}": numpy.full_like(time, 1.2) for bit in range(16)})
    word = 0
    for index, access in enumerate(accesses):
        rise = pattern.rise_ns(index) * 1e-9
        edge = rise - 0.05e-9
        waves["clk"] += ramp(time, edge, 0, vdd) - ramp(time, edge + 10e-9, 0, vdd)
        waves[f"wl{access.row}"] += ramp(time, rise + wl_at * 1e-9, 0, vdd) - ramp(time, rise + wl_close * 1e-9, 0, vdd)
        supply = f"vcell{access.row}"
        waves[supply] += ramp(time, rise + 0.5e-9, 0, vdd) - ramp(time, rise + 5e-9, 0, vdd)
        if index in dips:
            at, share = dips[index]
            waves[supply] -= ramp(time, rise + at * 1e-9, 0, (1 - share) * vdd) - ramp(time, rise + (at + 0.1) * 1e-9, 0, (1 - share) * vdd)
        waves["pre"] += ramp(time, rise + pre_at * 1e-9, 0, vdd) - ramp(time, rise + 20e-9, 0, vdd)
        if access.write:
            continue
        waves["se"] += ramp(time, rise + se_at * 1e-9, 0, vdd) - ramp(time, rise + 10e-9, 0, vdd)
        drop = 2 * splits.get(index, split)
        for bit in range(16):
            low = "blb" if (access.word >> bit) & 1 else "bl"
            waves[f"{low}{bit}"] -= ramp(time, rise + 1e-9, 0, drop, 2e-9) - ramp(time, rise + 10e-9, 0, drop, 0.1e-9)
            delay = delays.get((index, bit), 3.0)
            old, new = vdd * ((word >> bit) & 1), vdd * ((access.word >> bit) & 1)
            waves[f"dout{bit}"] = numpy.where(time < rise + delay * 1e-9 - 0.05e-9, waves[f"dout{bit}"],
                                              ramp(time, rise + delay * 1e-9 - 0.05e-9, old, new))
        word = access.word
    return time, waves


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDL", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
