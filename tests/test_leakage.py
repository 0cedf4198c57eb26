# ==========================================================================
# test_leakage.py  Tests of the idle power measurement
# ==========================================================================
import numpy
import pytest
import pattern
from conftest import write_orders, write_wrdata
from leakage import VECTORS, figures, main
from waves import MeasureError

VDD, VDDL = 1.8, 0.7
SWITCH = 6e-6


def idle(high_amps, low_amps, vddl_amps=0.0, settle=None):
    """Resistive-load idle run: constant currents into the VDDH pin in each state."""
    time = numpy.linspace(0, 2 * SWITCH, 2401)
    low_state = time < SWITCH
    waves = {name: numpy.zeros_like(time) for name in VECTORS}
    waves["vddh"][:] = VDD
    waves["vddl"][:] = VDDL
    waves["i_vddh"] = -numpy.where(low_state, low_amps, high_amps)
    waves["i_vddl"] = numpy.full_like(time, -vddl_amps)
    waves["rrdv_en"] = numpy.where(low_state, VDD, 0.0)
    waves["vcell0"] = numpy.where(low_state, VDDL, VDD)
    waves["vcell15"] = waves["vcell0"].copy()
    for bit in range(16):
        waves[f"dout{bit}"][:] = VDD * ((pattern.CHECKER >> bit) & 1)
    if settle:
        waves["i_vddh"] *= 1 + settle * numpy.exp(-(time % SWITCH) / 2e-6)
    return time, waves


def test_resistive_load_ratio():
    found = figures(*idle(40e-6, 10e-6), VDD, VDDL)
    assert found["power_ratio"] == pytest.approx(4.0, rel=1e-6)
    assert found["power_vddh_uw"] == pytest.approx(72.0, rel=1e-6)
    assert found["power_vddl_uw"] == pytest.approx(18.0, rel=1e-6)


def test_swapped_states_give_the_inverse():
    assert figures(*idle(10e-6, 40e-6), VDD, VDDL)["power_ratio"] == pytest.approx(0.25, rel=1e-6)


def test_sinking_vddl_lowers_power():
    # VDDL takes back 5 uA, so 3.5 uW less in both states.
    found = figures(*idle(40e-6, 10e-6, vddl_amps=-5e-6), VDD, VDDL)
    assert found["power_vddl_uw"] == pytest.approx(18.0 - 3.5, rel=1e-6)
    assert found["power_ratio"] == pytest.approx((72 - 3.5) / (18 - 3.5), rel=1e-6)


def test_unsettled_state_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(*idle(40e-6, 10e-6, settle=2.0), VDD, VDDL)


def test_moving_bit_line_fails():
    time, waves = idle(40e-6, 10e-6)
    waves["bl4"] = 1.0 - time * 1e4
    with pytest.raises(MeasureError, match="bl4"):
        figures(time, waves, VDD, VDDL)


def test_wrong_row_supply_fails():
    time, waves = idle(40e-6, 10e-6)
    waves["vcell15"][:] = VDD
    with pytest.raises(MeasureError, match="vcell15"):
        figures(time, waves, VDD, VDDL)


def test_data_out_must_hold():
    time, waves = idle(40e-6, 10e-6)
    waves["dout1"][time > 9e-6] = 0
    with pytest.raises(MeasureError, match="data out"):
        figures(time, waves, VDD, VDDL)


def test_files(corner, capsys):
    assert main(["leakage.py"]) == 1
    write_orders(corner, pattern.idle_leakage())
    (corner / "leakage.txt").write_text("not numbers\n")
    assert main(["leakage.py"]) == 1
    time, waves = idle(40e-6, 10e-6)
    write_wrdata(corner / "leakage.txt", time, [waves[name] for name in VECTORS])
    assert main(["leakage.py"]) == 0
    assert capsys.readouterr().out.startswith("power_ratio = 4\n")
