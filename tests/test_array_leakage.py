# ==========================================================================
# test_array_leakage.py  Tests of the drawn array's idle power measurement
# ==========================================================================
import numpy
import pytest
from array_leakage import VECTORS, figures, main
from conftest import write_wrdata
from waves import MeasureError

VDD, VDDL = 1.8, 0.7
SWITCH = 6e-6
EDGE = 0.15e-6


def idle(low, high, settle=None):
    """Resistive-load run: (vddh, vddl) pin currents into the array in each state."""
    time = numpy.union1d(numpy.linspace(0, 2 * SWITCH, 2401), SWITCH + numpy.linspace(1e-9, EDGE - 1e-9, 30))
    low_state = time < SWITCH + EDGE / 2
    waves = {name: numpy.zeros_like(time) for name in VECTORS}
    waves["vddh"][:] = VDD
    waves["vddl"][:] = VDDL
    waves["i_vddh"] = -numpy.where(low_state, low[0], high[0])
    waves["i_vddl"] = -numpy.where(low_state, low[1], high[1])
    waves["vsel_n0"] = numpy.interp(time, [0, SWITCH, SWITCH + EDGE, 2 * SWITCH], [VDD, VDD, 0, 0])
    for row in range(16):
        waves[f"vcell{row}"] = numpy.where(low_state, VDDL, VDD)
    if settle:
        waves["i_vddh"] *= 1 + settle * numpy.exp(-(time % SWITCH) / 2e-6)
    return time, waves


def test_resistive_load():
    # rows at VDDL: 1 nA through the header, 10 uA from VDDL; rows at VDDH: 40 uA
    found = figures(*idle((1e-9, 10e-6), (40e-6, 0.0)), VDD, VDDL)
    assert found["power_vddl_uw"] == pytest.approx(7.0018, rel=1e-6)
    assert found["power_vddh_uw"] == pytest.approx(72.0, rel=1e-6)
    assert found["power_ratio"] == pytest.approx(72.0 / 7.0018, rel=1e-6)
    assert found["cells_vddl_uw"] == pytest.approx(0.7 * 10.001, rel=1e-6)
    assert found["switches_vddl_nw"] == pytest.approx(1.1, rel=1e-3)
    assert found["switches_vddh_nw"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_states_give_the_inverse():
    found = figures(*idle((40e-6, 0.0), (10e-6, 0.0)), VDD, VDDL)
    assert found["power_ratio"] == pytest.approx(0.25, rel=1e-6)


def test_sinking_vddl_counts_against_the_switches():
    # rows at VDDH: the footers return 5 uA into VDDL, 3.5 uW less at the pins
    found = figures(*idle((0.0, 10e-6), (40e-6, -5e-6)), VDD, VDDL)
    assert found["power_vddh_uw"] == pytest.approx(72.0 - 3.5, rel=1e-6)
    assert found["cells_vddh_uw"] == pytest.approx(1.8 * 35, rel=1e-6)
    assert found["switches_vddh_nw"] == pytest.approx(1.1 * 5e3, rel=1e-6)


def test_select_edge_is_left_out():
    time, waves = idle((0.0, 10e-6), (40e-6, 0.0))
    waves["i_vddh"][(time > SWITCH) & (time < SWITCH + 0.1e-6)] = -1e-3
    assert figures(time, waves, VDD, VDDL)["power_vddl_uw"] == pytest.approx(7.0, rel=1e-6)


def test_unsettled_state_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(*idle((0.0, 10e-6), (40e-6, 0.0), settle=2.0), VDD, VDDL)


def test_moving_bit_line_fails():
    time, waves = idle((0.0, 10e-6), (40e-6, 0.0))
    waves["blb9"] = 1.0 - time * 1e4
    with pytest.raises(MeasureError, match="blb9"):
        figures(time, waves, VDD, VDDL)


def test_row_off_its_supply_fails():
    time, waves = idle((0.0, 10e-6), (40e-6, 0.0))
    waves["vcell7"][:] = VDD
    with pytest.raises(MeasureError, match="vcell7"):
        figures(time, waves, VDD, VDDL)


def test_select_must_fall_once():
    time, waves = idle((0.0, 10e-6), (40e-6, 0.0))
    waves["vsel_n0"][:] = VDD
    with pytest.raises(MeasureError, match="vsel_n0"):
        figures(time, waves, VDD, VDDL)


def test_files(corner, capsys):
    assert main(["array_leakage.py"]) == 1
    (corner / "array_leakage.txt").write_text("not numbers\n")
    assert main(["array_leakage.py"]) == 1
    time, waves = idle((0.0, 10e-6), (28e-6, 0.0))
    write_wrdata(corner / "array_leakage.txt", time, [waves[name] for name in VECTORS])
    assert main(["array_leakage.py"]) == 0
    assert capsys.readouterr().out.startswith("power_ratio = 7.2\n")
