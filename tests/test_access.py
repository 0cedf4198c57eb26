# ==========================================================================
# test_access.py  Tests of the access time and split measurement
# ==========================================================================
import numpy
import pattern
import pytest
from access import VECTORS, figures, main
from conftest import write_wrdata
from waves import MeasureError

VDD = 1.8


def ramp(time, start, low, high, edge=0.1e-9):
    return low + (high - low) * numpy.clip((time - start) / edge, 0, 1)


def macro(delays=None, split=0.2, se_at=2.0, wl_at=1.0, pre_at=10.2, wl_close=1.8, dips=None):
    """Ideal waves of the read_access sequence; delays[(index, bit)] sets one data-out delay in ns,
    and dips[index] = (time in ns after the edge, share of VDD) pulls the addressed row's supply down."""
    dips = dips or {}
    delays = delays or {}
    accesses = pattern.read_access()
    time = numpy.arange(0, pattern.stop_ns(accesses), 0.01) * 1e-9
    waves = {name: numpy.zeros_like(time) for name in VECTORS}
    waves.update({f"bl{bit}": numpy.full_like(time, 1.2) for bit in range(16)})
    waves.update({f"blb{bit}": numpy.full_like(time, 1.2) for bit in range(16)})
    word = 0
    for index, access in enumerate(accesses):
        rise = pattern.rise_ns(index) * 1e-9
        edge = rise - 0.05e-9
        waves["clk"] += ramp(time, edge, 0, VDD) - ramp(time, edge + 10e-9, 0, VDD)
        waves[f"wl{access.row}"] += ramp(time, rise + wl_at * 1e-9, 0, VDD) - ramp(time, rise + wl_close * 1e-9, 0, VDD)
        supply = f"vcell{access.row}"
        waves[supply] += ramp(time, rise + 0.5e-9, 0, VDD) - ramp(time, rise + 5e-9, 0, VDD)
        if index in dips:
            at, share = dips[index]
            waves[supply] -= ramp(time, rise + at * 1e-9, 0, (1 - share) * VDD) - ramp(time, rise + (at + 0.1) * 1e-9, 0, (1 - share) * VDD)
        waves["pre"] += ramp(time, rise + pre_at * 1e-9, 0, VDD) - ramp(time, rise + 20e-9, 0, VDD)
        if access.write:
            continue
        waves["se"] += ramp(time, rise + se_at * 1e-9, 0, VDD) - ramp(time, rise + 10e-9, 0, VDD)
        for bit in range(16):
            low = "blb" if (access.word >> bit) & 1 else "bl"
            waves[f"{low}{bit}"] -= ramp(time, rise + 1e-9, 0, split * 2, 2e-9) - ramp(time, rise + 10e-9, 0, split * 2, 0.1e-9)
            delay = delays.get((index, bit), 3.0)
            old, new = VDD * ((word >> bit) & 1), VDD * ((access.word >> bit) & 1)
            waves[f"dout{bit}"] = numpy.where(time < rise + delay * 1e-9 - 0.05e-9, waves[f"dout{bit}"],
                                              ramp(time, rise + delay * 1e-9 - 0.05e-9, old, new))
        word = access.word
    return time, waves


def test_known_delay_and_split():
    found = figures(*macro(split=0.15), VDD, pattern.read_access())
    assert found["t_access_ns"] == pytest.approx(3.0, abs=0.02)
    # sense enable crosses half supply 0.05 ns after its ramp starts
    assert found["split_mv"] == pytest.approx(157.5, abs=1)


def test_longest_delay_is_taken_in_either_read():
    for index in (3, 4):
        found = figures(*macro(delays={(index, 7): 4.5}), VDD, pattern.read_access())
        assert found["t_access_ns"] == pytest.approx(4.5, abs=0.02)


def test_sense_before_word_line_fails():
    with pytest.raises(MeasureError, match="before the word line closed"):
        figures(*macro(se_at=0.8, wl_at=1.0), VDD, pattern.read_access())


def test_sense_while_word_line_open_fails():
    with pytest.raises(MeasureError, match="before the word line closed"):
        figures(*macro(se_at=1.7, wl_at=1.0, wl_close=1.8), VDD, pattern.read_access())


def test_row_supply_while_open():
    found = figures(*macro(), VDD, pattern.read_access())
    assert found["vcell_open_min_pct"] == pytest.approx(100, abs=0.1)
    assert found["vcell_at_wl_pct"] == pytest.approx(100, abs=0.1)
    # the lowest read is taken, whichever of the two reads of row 0 dips further
    for first, second in ((0.85, 0.92), (0.92, 0.85)):
        found = figures(*macro(dips={2: (1.3, first), 4: (1.3, second)}), VDD, pattern.read_access())
        assert found["vcell_open_min_pct"] == pytest.approx(85, abs=0.5)
        assert found["vcell_at_wl_pct"] == pytest.approx(100, abs=0.1)
    # a dip after the word line has closed does not count
    found = figures(*macro(dips={3: (2.0, 0.5)}), VDD, pattern.read_access())
    assert found["vcell_open_min_pct"] == pytest.approx(100, abs=0.1)
    # a supply still low when the word line opens
    found = figures(*macro(dips={3: (0.95, 0.8)}), VDD, pattern.read_access())
    assert found["vcell_at_wl_pct"] < 85


def test_precharge_before_data_fails():
    with pytest.raises(MeasureError, match="precharge returned"):
        figures(*macro(pre_at=2.0), VDD, pattern.read_access())


def test_wrong_word_and_files(corner, capsys):
    time, waves = macro()
    waves["dout3"] = VDD - waves["dout3"]
    with pytest.raises(MeasureError, match="dout3"):
        figures(time, waves, VDD, pattern.read_access())
    assert main(["access.py"]) == 1
    (corner / "access.txt").write_text("1 2 3\n")
    assert main(["access.py"]) == 1
    time, waves = macro()
    write_wrdata(corner / "access.txt", time, [waves[name] for name in VECTORS])
    assert main(["access.py"]) == 0
    assert capsys.readouterr().out == ("t_access_ns = 3\nsplit_mv = 210\n"
                                       "vcell_open_min_pct = 100\nvcell_at_wl_pct = 100\n")
