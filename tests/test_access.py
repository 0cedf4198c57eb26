# ==========================================================================
# test_access.py  Tests of the access time and split measurement
# ==========================================================================
import pattern
import pytest
from access import VECTORS, figures, main
from conftest import macro, write_wrdata
from waves import MeasureError

VDD = 1.8


# Reads of the sequence by pattern, and those whose toggled bits are timed
CHECKER_READS, SAME_READS = (2, 3, 4), (7, 8, 9)
CHECKER_TIMED, SAME_TIMED = (3, 4), (7, 8, 9)


def test_sequence_reads_both_patterns():
    accesses = pattern.read_access()
    groups = {index: pattern.read_pattern(access.word) for index, access in enumerate(accesses) if not access.write}
    assert groups == {**{index: "checker" for index in CHECKER_READS}, **{index: "same" for index in SAME_READS}}


def test_known_delay_and_split():
    found = figures(*macro(split=0.15), VDD, pattern.read_access())
    assert found["t_access_ns"] == pytest.approx(3.0, abs=0.02)
    # sense enable crosses half supply 0.05 ns after its ramp starts
    assert found["split_mv"] == pytest.approx(157.5, abs=1)
    for name in ("checker", "same"):
        assert found[f"t_access_{name}_ns"] == pytest.approx(3.0, abs=0.02)
        assert found[f"split_{name}_mv"] == pytest.approx(157.5, abs=1)


def test_known_figures_of_each_pattern():
    delays = {**{(index, bit): 3.4 for index in CHECKER_TIMED for bit in range(16)},
              **{(index, bit): 3.9 for index in SAME_TIMED for bit in range(16)}}
    splits = {**{index: 0.12 for index in CHECKER_READS}, **{index: 0.18 for index in SAME_READS}}
    found = figures(*macro(delays=delays, splits=splits), VDD, pattern.read_access())
    assert found["t_access_checker_ns"] == pytest.approx(3.4, abs=0.02)
    assert found["t_access_same_ns"] == pytest.approx(3.9, abs=0.02)
    # a split of s V crosses 2 s / 2 ns x 0.05 ns lower at sense enable
    assert found["split_checker_mv"] == pytest.approx(126, abs=1)
    assert found["split_same_mv"] == pytest.approx(189, abs=1)


def test_worst_pattern_in_either_order():
    # checker worse
    found = figures(*macro(delays={(4, 5): 4.6, (8, 5): 4.2}, splits={3: 0.11, 9: 0.14}), VDD, pattern.read_access())
    assert found["t_access_ns"] == found["t_access_checker_ns"] == pytest.approx(4.6, abs=0.02)
    assert found["t_access_same_ns"] == pytest.approx(4.2, abs=0.02)
    assert found["split_mv"] == found["split_checker_mv"] == pytest.approx(115.5, abs=1)
    assert found["split_same_mv"] == pytest.approx(147, abs=1)
    # same word worse
    found = figures(*macro(delays={(4, 5): 4.2, (8, 5): 4.6}, splits={3: 0.14, 9: 0.11}), VDD, pattern.read_access())
    assert found["t_access_ns"] == found["t_access_same_ns"] == pytest.approx(4.6, abs=0.02)
    assert found["t_access_checker_ns"] == pytest.approx(4.2, abs=0.02)
    assert found["split_mv"] == found["split_same_mv"] == pytest.approx(115.5, abs=1)
    assert found["split_checker_mv"] == pytest.approx(147, abs=1)


def test_longest_delay_is_taken_in_either_read():
    for index in CHECKER_TIMED + SAME_TIMED:
        found = figures(*macro(delays={(index, 7): 4.5}), VDD, pattern.read_access())
        assert found["t_access_ns"] == pytest.approx(4.5, abs=0.02)


def test_only_toggled_bits_are_timed():
    # The first same-word read follows 0xAAAA, so only the odd bits fall in it.
    found = figures(*macro(delays={(7, 3): 4.4}), VDD, pattern.read_access())
    assert found["t_access_same_ns"] == pytest.approx(4.4, abs=0.02)
    found = figures(*macro(delays={(7, 2): 4.4, (2, 2): 4.4}), VDD, pattern.read_access())
    assert found["t_access_ns"] == pytest.approx(3.0, abs=0.02)


def test_missing_or_unknown_pattern_fails():
    checker_only = pattern.read_access()[:5] + [pattern.Access(True, 0, pattern.CHECKER)]
    with pytest.raises(MeasureError, match="same pattern"):
        figures(*macro(accesses=checker_only), VDD, checker_only)
    same_only = pattern.read_access()[5:]
    with pytest.raises(MeasureError, match="checker pattern"):
        figures(*macro(accesses=same_only), VDD, same_only)
    odd = pattern.read_access()[:5] + [pattern.Access(True, 0, 0x1234), pattern.Access(False, 0, 0x1234)]
    with pytest.raises(MeasureError, match="no read pattern"):
        figures(*macro(accesses=odd), VDD, odd)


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
    (corner / "access.txt").write_text("0 1.8 x 0\n1e-9 1.8 0 0\n")
    assert main(["access.py"]) == 1
    time, waves = macro()
    columns = [waves[name] for name in VECTORS]
    write_wrdata(corner / "access.txt", time, columns[:-1])
    assert main(["access.py"]) == 1
    write_wrdata(corner / "access.txt", time, columns)
    assert main(["access.py"]) == 0
    assert capsys.readouterr().out == ("t_access_ns = 3\nsplit_mv = 210\n"
                                       "vcell_open_min_pct = 100\nvcell_at_wl_pct = 100\n"
                                       "t_access_checker_ns = 3\nt_access_same_ns = 3\n"
                                       "split_checker_mv = 210\nsplit_same_mv = 210\n")
