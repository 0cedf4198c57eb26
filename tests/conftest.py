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


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDL", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
