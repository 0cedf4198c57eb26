# ==========================================================================
# test_energy.py  Tests of the energy bench's copy and figures
# ==========================================================================
import json

import numpy
import pattern
import power
import pytest
from conftest import write_orders, write_read_words, write_wrdata
from energy import (PLAN, WAVES, cards, deck_lines, drivers, energy_figures, main, metered, net_groups,
                    positive_charge, ranked)
from waves import MeasureError

VDD, VDDL = 1.8, 0.7
START, STOP = power.window(pattern.rw_power())
PAIRS = 7

SMALL_TOP = """\
* made-up top
.include blocks.sp
.subckt chip a y vddh vddl vss
* blocks
xone a n1 n2 vddh vss cell_one
xtwo n1 n2 y vddh vddl vss
+ cell_two w=2
xload n1 n2 vss wire_caps
c1 y vss 1f
.ends chip
"""


# --------------------------------------------------------------------------
# Metered copy
# --------------------------------------------------------------------------
def test_each_block_gets_its_own_vddh_port():
    copy = metered(SMALL_TOP, "chip", "chip_metered")
    text = "\n".join(copy.lines)
    assert copy.supplies == [("xone", "vddh_xone"), ("xtwo", "vddh_xtwo")]
    assert cards(text)[0] == ".subckt chip_metered a y vddh vddl vss vddh_xone vddh_xtwo"
    assert "xone a n1_xone n2_xone vddh_xone vss cell_one" in cards(text)
    assert "xtwo n1_xtwo n2_xtwo y vddh_xtwo vddl vss cell_two w=2" in cards(text)


def test_instance_without_vddh_is_unchanged():
    copy = metered(SMALL_TOP, "chip", "chip_metered")
    assert "xload n1 n2 vss wire_caps" in copy.lines
    assert "c1 y vss 1f" in copy.lines
    assert all(block != "xload" for _, block, _ in copy.meters)


def test_meters_on_nets_between_blocks_only():
    copy = metered(SMALL_TOP, "chip", "chip_metered")
    assert [(net, block) for net, block, _ in copy.meters] == [
        ("n1", "xone"), ("n2", "xone"), ("n1", "xtwo"), ("n2", "xtwo")]
    assert "vmeter_n1_xone n1_xone n1 0" in copy.lines


def test_deck_lines_instance_and_saves():
    copy = metered(SMALL_TOP, "chip", "chip_metered")
    lines = cards("\n".join(deck_lines(copy, "chip_metered")))
    assert "xdut a y vddh vddl 0 vddh_xone vddh_xtwo chip_metered" in lines
    assert "vvddh_xone vddh vddh_xone 0" in lines
    assert ".save i(vvddh_xone) i(vvddh_xtwo)" in lines
    assert (".save i(v.xdut.vmeter_n1_xone) i(v.xdut.vmeter_n2_xone) i(v.xdut.vmeter_n1_xtwo) "
            "i(v.xdut.vmeter_n2_xtwo)") in lines


def test_taken_node_name_fails():
    with pytest.raises(MeasureError):
        metered(SMALL_TOP.replace("c1 y vss", "c1 n1_xtwo vss"), "chip", "chip_metered")


def test_missing_top_fails():
    with pytest.raises(MeasureError):
        metered(SMALL_TOP, "other", "other_metered")
    with pytest.raises(MeasureError):
        metered(SMALL_TOP.replace(".ends chip", ""), "chip", "chip_metered")


# --------------------------------------------------------------------------
# Sorting and grouping
# --------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_ranked_from_the_largest(order):
    energies = dict(list({"se": 0.3, "pre": 0.9, "a0": 0.1, "wen": 0.5}.items())[::order])
    assert [name for name, _ in ranked(energies)] == ["pre", "wen", "se", "a0"]


@pytest.mark.parametrize("order", [1, -1])
def test_driver_is_the_block_delivering_most(order):
    meters = [["se", "xctrl", "q1"], ["se", "xcolumn0", "q2"], ["se", "xcolumn1", "q3"]][::order]
    assert drivers(meters, {"q1": 5e-15, "q2": 9e-15, "q3": 1e-15}) == {"se": ("xcolumn0", 9e-15)}


def test_families_over_every_row_are_grouped():
    nets = [f"d{bit}" for bit in range(16)] + ["a0", "a1", "a2", "a3", "se"]
    named = net_groups(nets)
    assert named["d7"] == "d0_15"
    assert named["a2"] == "a2"
    assert named["se"] == "se"


# --------------------------------------------------------------------------
# Positive charge
# --------------------------------------------------------------------------
def triangle(periods=4):
    """-1 uA to +3 uA and back, 1 ns each way: 1.125 fC above zero and
    0.125 fC below in each half."""
    time = numpy.arange(0, 2 * periods + 1) * 1e-9
    return time, numpy.where(numpy.arange(len(time)) % 2, 3e-6, -1e-6)


def test_known_positive_charge():
    time, current = triangle()
    assert positive_charge(time, current, 0, 8e-9) == pytest.approx(8 * 1.125e-15, rel=1e-9)
    assert positive_charge(time, -current, 0, 8e-9) == pytest.approx(8 * 0.125e-15, rel=1e-9)


def test_positive_charge_of_part_steps():
    time, current = triangle()
    # 0.5 ns to 1.5 ns: from +1 uA up to +3 uA and down to +1 uA
    assert positive_charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(2e-15, rel=1e-9)


def test_window_outside_the_run_fails():
    time, current = triangle()
    with pytest.raises(MeasureError):
        positive_charge(time, current, 0, 9e-9)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
BLOCKS_UW = {"xctrl": 75.0, "xcolumn0": 50.0, "xcolumn1": 50.0, "xarray": 5.0}
METERS_UA = {("se", "xctrl"): 0.25, ("se", "xcolumn0"): -0.01, ("se", "xcolumn1"): 0.01,
             ("d0", "xctrl"): 0.1, ("d0", "xcolumn0"): 0.0, ("d1", "xctrl"): 0.002, ("d1", "xcolumn1"): 0.15}


def branch(net, block):
    return f"v.xdut.vmeter_{net}_{block}#branch"


def layout():
    return {"window": (START, STOP),
            "blocks": {block: f"vvddh_{block}#branch" for block in BLOCKS_UW},
            "meters": [(net, block, branch(net, block)) for net, block in METERS_UA]}


def waves(share=1.0, returned=2e-6, wrong=False):
    time = numpy.arange(0, pattern.stop_ns(pattern.rw_power()), 0.05) * 1e-9
    found = {"vddh": numpy.full_like(time, VDD), "vddl": numpy.full_like(time, VDDL),
             "vvddh#branch": numpy.full_like(time, -100e-6), "vvddl#branch": numpy.full_like(time, returned)}
    for block, microwatts in BLOCKS_UW.items():
        found[f"vvddh_{block}#branch"] = numpy.full_like(time, share * microwatts * 1e-6 / VDD)
    for (net, block), microamps in METERS_UA.items():
        found[branch(net, block)] = numpy.full_like(time, microamps * 1e-6)
    for bit in range(16):
        found[f"dout{bit}"] = numpy.zeros_like(time)
    write_read_words(found, time, pattern.rw_power(), VDD, wrong)
    return time, found


def test_known_energy_by_block():
    found = energy_figures(layout(), *waves(), {"power_uw": 178.6})
    assert found["energy_column_pj"] == pytest.approx(4.0, rel=1e-9)
    assert found["energy_ctrl_pj"] == pytest.approx(3.0, rel=1e-9)
    assert found["energy_array_pj"] == pytest.approx(0.2, rel=1e-9)
    assert found["energy_vddl_pj"] == pytest.approx(-0.056, rel=1e-9)
    assert found["energy_total_pj"] == pytest.approx(7.144, rel=1e-9)
    assert found["energy_pins_pj"] == pytest.approx(7.144, rel=1e-9)
    assert found["energy_difference_pj"] == pytest.approx(0, abs=1e-9)


def test_known_energy_by_net_sorted():
    found = energy_figures(layout(), *waves(), {"power_uw": 178.6})
    nets = [(name, value) for name, value in found.items() if name.startswith("net_")]
    # 0.25 uA over 40 ns is 10 fC a pair, 18 fJ at 1.8 V
    assert nets == [("net_se_pj", pytest.approx(0.018)), ("net_d1_pj", pytest.approx(0.0108)),
                    ("net_d0_pj", pytest.approx(0.0072))]


def test_blocks_not_adding_up_fail():
    with pytest.raises(MeasureError):
        energy_figures(layout(), *waves(share=0.5), {"power_uw": 178.6})
    with pytest.raises(MeasureError):
        energy_figures(layout(), *waves(returned=-2e-6), {"power_uw": 178.6})


def write_run(folder, drop=None, garble=None, wrong=False):
    write_orders(folder, pattern.rw_power())
    (folder / PLAN).write_text(json.dumps(layout()))
    time, found = waves(wrong=wrong)
    names = ["time"] + [name for name in found if name != drop]
    table = numpy.column_stack([time] + [found[name] for name in names[1:]])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 2)
    (folder / WAVES).write_text("\n".join(lines) + "\n")


def test_files(corner, capsys):
    write_run(corner)
    assert main(["energy.py", "--measure"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == ["energy_column_pj = 4", "energy_ctrl_pj = 3", "energy_array_pj = 0.2"]
    assert "energy_vddl_pj = -0.056" in printed
    assert "power_uw = 178.6" in printed


@pytest.mark.parametrize("fault", ["plan", "garbled plan", "log", "block vector", "meter vector", "garbled row",
                                   "waves", "wrong read"])
def test_missing_or_garbled_input_fails(corner, fault):
    write_run(corner, drop={"block vector": "vvddh_xarray#branch", "meter vector": branch("d1", "xctrl")}.get(fault),
              garble=40 if fault == "garbled row" else None, wrong=fault == "wrong read")
    if fault == "plan":
        (corner / PLAN).unlink()
    elif fault == "garbled plan":
        (corner / PLAN).write_text('{"window": [4e-08], "blocks"')
    elif fault == "log":
        (corner / "run.log").unlink()
    elif fault == "waves":
        (corner / WAVES).unlink()
    assert main(["energy.py", "--measure"]) == 1
