# ==========================================================================
# test_power.py  Tests of the average power measurement
# ==========================================================================
import numpy
import pattern
import pytest
from conftest import write_orders, write_read_words, write_wrdata
from power import SKIP_CYCLES, VECTORS, figures, main
from waves import MeasureError

VDD, VDDL = 1.8, 0.7


def run(amps, spike=0.0, wrong=False, returned=2e-6, per_access=None):
    """Ideal waves of rw_power; per_access[k], where given, is the current
    returned into VDDL through the cycle of access k."""
    accesses = pattern.rw_power()
    time = numpy.arange(0, pattern.stop_ns(accesses), 0.05) * 1e-9
    waves = {name: numpy.zeros_like(time) for name in VECTORS}
    waves["vddh"][:], waves["vddl"][:] = VDD, VDDL
    waves["i_vddh"][:] = -amps
    waves["i_vddl"][:] = returned
    for index, current in enumerate(per_access or []):
        begin = (pattern.rise_ns(index) - 0.5 * pattern.PERIOD_NS) * 1e-9
        waves["i_vddl"][(time >= begin) & (time < begin + pattern.PERIOD_NS * 1e-9)] = current
    first = time < (pattern.rise_ns(SKIP_CYCLES) - 10) * 1e-9
    waves["i_vddh"][first] -= spike
    waves["i_vddl"][first] += spike
    write_read_words(waves, time, accesses, VDD, wrong)
    return time, waves


def test_known_power_without_the_start():
    found = figures(*run(50e-6, spike=1e-3), VDD, pattern.rw_power())
    assert found["power_uw"] == pytest.approx(50 * 1.8 - 2 * 0.7, rel=1e-6)


def test_known_vddl_current_without_the_start():
    found = figures(*run(50e-6, spike=1e-3, returned=5e-6), VDD, pattern.rw_power())
    assert found["vddl_current_ua"] == pytest.approx(5.0, rel=1e-6)


def test_vddl_current_drawn_is_negative():
    found = figures(*run(50e-6, returned=-3e-6), VDD, pattern.rw_power())
    assert found["vddl_current_ua"] == pytest.approx(-3.0, rel=1e-6)
    assert found["power_uw"] == pytest.approx(50 * 1.8 + 3 * 0.7, rel=1e-6)


def test_known_pin_split_without_the_start():
    found = figures(*run(50e-6, spike=1e-3, returned=5e-6), VDD, pattern.rw_power())
    assert found["vddh_power_uw"] == pytest.approx(50 * 1.8, rel=1e-6)
    assert found["vddl_power_uw"] == pytest.approx(-5 * 0.7, rel=1e-6)
    assert found["vddh_power_uw"] + found["vddl_power_uw"] == pytest.approx(found["power_uw"], rel=1e-9)


def test_known_vddl_charge_per_access():
    found = figures(*run(50e-6, spike=1e-3, returned=5e-6), VDD, pattern.rw_power())
    assert found["vddl_charge_fc"] == pytest.approx(5e-6 * 20e-9 * 1e15, rel=1e-6)


def test_vddl_drawn_has_positive_power_and_negative_charge():
    found = figures(*run(50e-6, returned=-3e-6), VDD, pattern.rw_power())
    assert found["vddl_power_uw"] == pytest.approx(3 * 0.7, rel=1e-6)
    assert found["vddl_charge_fc"] == pytest.approx(-60.0, rel=1e-6)


def test_known_charge_of_single_accesses_in_either_order():
    # Access k returns (k + 1) uA through its cycle, 20 fC a uA. The first
    # SKIP_CYCLES accesses lie outside the window, so the smallest charge is
    # that of access SKIP_CYCLES.
    count = len(pattern.rw_power())
    rising = [(index + 1) * 1e-6 for index in range(count)]
    for currents in (rising, rising[:SKIP_CYCLES] + rising[SKIP_CYCLES:][::-1]):
        found = figures(*run(50e-6, spike=1e-3, per_access=currents), VDD, pattern.rw_power())
        assert found["vddl_charge_min_fc"] == pytest.approx(20 * (SKIP_CYCLES + 1), rel=1e-3)
        assert found["vddl_charge_max_fc"] == pytest.approx(20 * count, rel=1e-3)
        assert found["vddl_charge_fc"] == pytest.approx(10 * (count + SKIP_CYCLES + 1), rel=1e-3)


def test_charge_of_one_access_drawn_from_vddl_is_negative():
    currents = [5e-6] * len(pattern.rw_power())
    currents[7] = -4e-6
    found = figures(*run(50e-6, per_access=currents), VDD, pattern.rw_power())
    assert found["vddl_charge_min_fc"] == pytest.approx(-80.0, rel=1e-2)
    assert found["vddl_charge_max_fc"] == pytest.approx(100.0, rel=1e-2)


def test_wrong_read_fails():
    with pytest.raises(MeasureError):
        figures(*run(50e-6, wrong=True), VDD, pattern.rw_power())


def test_files(corner, capsys):
    assert main(["power.py"]) == 1
    write_orders(corner, pattern.rw_power())
    (corner / "power.txt").write_text("0 1\n")
    assert main(["power.py"]) == 1
    time, waves = run(100e-6)
    write_wrdata(corner / "power.txt", time, [waves[name] for name in VECTORS])
    assert main(["power.py"]) == 0
    assert capsys.readouterr().out == ("power_uw = 178.6\nvddh_power_uw = 180\nvddl_power_uw = -1.4\n"
                                       "vddl_current_ua = 2\nvddl_charge_fc = 40\nvddl_charge_min_fc = 40\n"
                                       "vddl_charge_max_fc = 40\n")


def test_missing_vddl_current_fails(corner):
    write_orders(corner, pattern.rw_power())
    time, waves = run(100e-6)
    write_wrdata(corner / "power.txt", time, [waves[name] for name in VECTORS if name != "i_vddl"])
    assert main(["power.py"]) == 1


def test_garbled_vddl_current_fails(corner):
    write_orders(corner, pattern.rw_power())
    time, waves = run(100e-6)
    write_wrdata(corner / "power.txt", time, [waves[name] for name in VECTORS])
    text = (corner / "power.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (corner / "power.txt").write_text("\n".join(text) + "\n")
    assert main(["power.py"]) == 1
