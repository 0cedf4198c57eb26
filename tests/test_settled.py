# ==========================================================================
# test_settled.py  Tests of the settled idle power measurement
# ==========================================================================
import sys
from pathlib import Path

import numpy
import pattern
import pytest
from conftest import write_wrdata
from settled import CELLS, VECTORS, figures, main
from waves import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trimmed  # noqa: E402

VDD, VDDL = 1.8, 0.7
END = 6e-6


def state(rows_volts, vddh_amps, vddl_amps=0.0, drift=0.0):
    """One idle run at constant pin currents, with the cells and latches as the .ic set them."""
    time = numpy.linspace(0, END, 601)
    waves = {name: numpy.zeros_like(time) for name in VECTORS}
    waves["vddh"][:] = VDD
    waves["vddl"][:] = VDDL
    waves["i_vddh"] = -vddh_amps * (1 + drift * time / END)
    waves["i_vddl"][:] = -vddl_amps
    waves["rrdv_en"][:] = VDD if rows_volts == VDDL else 0.0
    waves["vcell0"][:] = waves["vcell15"][:] = rows_volts
    for bit in range(16):
        waves[f"bl{bit}"][:] = waves[f"blb{bit}"][:] = 0.4
        waves[f"dout{bit}"][:] = VDD * ((pattern.SETTLED_WORD >> bit) & 1)
    for row, column in CELLS:
        high = (pattern.checker_word(row) >> column) & 1
        waves[f"r{row}_c{column}_q"][:] = rows_volts * high
        waves[f"r{row}_c{column}_qb"][:] = rows_volts * (1 - high)
    return time, waves


def test_known_powers():
    found = figures({"rrdv": state(VDDL, 1e-9, 0.5e-9), "vddh": state(VDD, 5e-9)}, VDD, VDDL)
    # 1.8 V x 1 nA + 0.7 V x 0.5 nA, and 1.8 V x 5 nA
    assert found["power_rrdv_nw"] == pytest.approx(2.15, rel=1e-6)
    assert found["power_vddh_nw"] == pytest.approx(9.0, rel=1e-6)
    assert found["power_ratio"] == pytest.approx(9.0 / 2.15, rel=1e-6)


def test_states_are_not_swapped():
    found = figures({"vddh": state(VDD, 1e-9), "rrdv": state(VDDL, 4e-9)}, VDD, VDDL)
    assert found["power_rrdv_nw"] == pytest.approx(7.2, rel=1e-6)
    assert found["power_ratio"] == pytest.approx(0.25, rel=1e-6)


def test_wrong_row_supply_fails():
    time, waves = state(VDD, 5e-9)
    waves["vcell0"][:] = VDDL
    with pytest.raises(MeasureError, match="rows at VDDH: vcell0"):
        figures({"rrdv": state(VDDL, 1e-9), "vddh": (time, waves)}, VDD, VDDL)


def test_unsettled_power_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures({"rrdv": state(VDDL, 1e-9, drift=0.5), "vddh": state(VDD, 5e-9)}, VDD, VDDL)


def test_flipped_or_metastable_cell_fails():
    time, waves = state(VDD, 5e-9)
    waves["r3_c3_q"][:] = VDD
    waves["r3_c3_qb"][:] = 0.0
    with pytest.raises(MeasureError, match="cell r3 c3"):
        figures({"rrdv": state(VDDL, 1e-9), "vddh": (time, waves)}, VDD, VDDL)
    time, waves = state(VDDL, 1e-9)
    waves["r4_c4_q"][:] = waves["r4_c4_qb"][:] = 0.35
    with pytest.raises(MeasureError, match="cell r4 c4"):
        figures({"rrdv": (time, waves), "vddh": state(VDD, 5e-9)}, VDD, VDDL)


def test_metastable_latch_fails():
    time, waves = state(VDDL, 1e-9)
    waves["dout6"][:] = 0.9
    with pytest.raises(MeasureError, match="data out"):
        figures({"rrdv": (time, waves), "vddh": state(VDD, 5e-9)}, VDD, VDDL)


def test_missing_state_or_power_fails():
    with pytest.raises(MeasureError, match="vddh"):
        figures({"rrdv": state(VDDL, 1e-9)}, VDD, VDDL)
    with pytest.raises(MeasureError, match="not positive"):
        figures({"rrdv": state(VDDL, 1e-9, -3e-9), "vddh": state(VDD, 5e-9)}, VDD, VDDL)


def test_files(corner, capsys):
    assert main(["settled.py"]) == 1
    for name, run in (("rrdv", state(VDDL, 1e-9)), ("vddh", state(VDD, 5e-9))):
        time, waves = run
        write_wrdata(corner / f"settled_{name}.txt", time, [waves[vector] for vector in VECTORS])
    assert main(["settled.py"]) == 0
    assert capsys.readouterr().out == "power_rrdv_nw = 1.8\npower_vddh_nw = 9\npower_ratio = 5\n"
    (corner / "settled_vddh.txt").write_text("0 1.8 x\n")
    assert main(["settled.py"]) == 1
    (corner / "settled_vddh.txt").unlink()
    assert main(["settled.py"]) == 1


def test_model_error_against_the_transistors():
    assert trimmed.error_pct(1.44, 1.6, "power") == pytest.approx(10.0)
    assert trimmed.error_pct(1.76, 1.6, "power") == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="power"):
        trimmed.error_pct(1.44, 0.0, "power")
