# ==========================================================================
# test_trimmed.py  Tests of the trimmed benches and the characterisation
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import decks  # noqa: E402
import trimmed  # noqa: E402
from waves import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt ninrow_array bl0 blb0 wl5 vss
X0 a wl5 bl0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
Cw0 bl0 blb0 2.0e-15
Cw1 vss bl0 9.5e-15
Cw2 blb0 vss 3.0e-15
Cw3 wl5 vss 1.5e-14
.ends
.subckt other bl0 vss
C9 bl0 vss 1e-12
.ends
.subckt ninrow_sa bl blb se q vddh vss
xin0  x0 bl tail vss sky130_fd_pr__nfet_01v8_lvt w=3.10 l=0.40 ad=0.899
.ends
"""

SEARCH_LOG = """first_code = 0
kept_code = 1
trim_fail = 0
access_ns = 2.3763
trim_search.sv:67: $finish called at 1530000 (1ps)
"""


# --------------------------------------------------------------------------
# Extracted wiring and the pair's offset
# --------------------------------------------------------------------------
def test_wiring_sums_both_terminals_of_one_cell():
    assert decks.wiring_ff(NETLIST, "bl0") == pytest.approx(11.5)
    assert decks.wiring_ff(NETLIST, "blb0") == pytest.approx(5.0)
    assert decks.wiring_ff(NETLIST, "wl5") == pytest.approx(15.0)


def test_wiring_between_two_nets():
    assert decks.wiring_ff(NETLIST, "bl0", other="blb0") == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        decks.wiring_ff(NETLIST, "bl0", other="wl5")


def test_wiring_of_a_missing_net_fails():
    with pytest.raises(MeasureError):
        decks.wiring_ff(NETLIST, "vcell5")


def test_wiring_of_a_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        decks.wiring_ff(NETLIST.replace("9.5e-15", "9.5e-1x5"), "bl0")


def test_pair_sigma_from_its_size():
    # sqrt(2) x 5.456 mV um / sqrt(3.1 x 0.4 um2)
    assert characterise.pair_sigma_mv(NETLIST) == pytest.approx(6.929, abs=0.002)
    quarter = NETLIST.replace("w=3.10 l=0.40", "w=1.55 l=0.20")
    assert characterise.pair_sigma_mv(quarter) == pytest.approx(2 * 6.929, abs=0.004)


def test_pair_sigma_without_the_pair_fails():
    with pytest.raises(MeasureError):
        characterise.pair_sigma_mv(NETLIST.replace("xin0", "xin9"))


# --------------------------------------------------------------------------
# Deck parameters
# --------------------------------------------------------------------------
def test_params_are_replaced_and_dropped():
    line = ".param vdd=1.8 vddl=0.7 tapcode=4"
    assert decks.set_params(line, {"tapcode": "1"}, {"vdd", "vddl"}) == ".param tapcode=1"
    assert decks.set_params(line, {}, {"vdd", "vddl", "tapcode"}) == ""


def test_logs_with_errors_or_missing_vectors_fail():
    assert not decks.failed("i_cells_ua_rrdv = 6.8E-05\nNote: No compatibility mode selected!\n")
    assert decks.failed("Error: measure  tq0  :  out of interval\n")
    assert decks.failed("Warning from checkvalid: vector vddl is not available or has zero length.\n")


def test_corner_values_take_at_parameters(monkeypatch, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.8 vddl_first=1 tapcode=4\n")
    monkeypatch.setenv("SIGNOFF_VDDL_FIRST", "0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert trimmed.corner_values(deck, 3) == {"tapcode": "3", "vddl_first": "0"}


def test_fixed_code_must_be_a_code(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TAPCODE", raising=False)
    assert trimmed.fixed_code() is None
    monkeypatch.setenv("SIGNOFF_TAPCODE", "0")
    assert trimmed.fixed_code() == 0
    monkeypatch.setenv("SIGNOFF_TAPCODE", "8")
    with pytest.raises(MeasureError):
        trimmed.fixed_code()


def test_fixed_code_from_the_command_line(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TAPCODE", "1.0")
    assert trimmed.fixed_code() == 1
    monkeypatch.setenv("SIGNOFF_TAPCODE", "7.0")
    assert trimmed.fixed_code() == 7
    for setting in ("1.5", "-1.0", "8.0", "one", ""):
        monkeypatch.setenv("SIGNOFF_TAPCODE", setting)
        with pytest.raises(MeasureError):
            trimmed.fixed_code()


# --------------------------------------------------------------------------
# Search log and agreement
# --------------------------------------------------------------------------
def test_search_figures_read_back():
    found = trimmed.search_figures(SEARCH_LOG)
    assert found["kept_code"] == 1 and found["access_ns"] == pytest.approx(2.3763)


@pytest.mark.parametrize("broken", [
    SEARCH_LOG.replace("kept_code = 1\n", ""),
    SEARCH_LOG.replace("kept_code = 1", "kept_code = 9"),
    SEARCH_LOG.replace("$finish called", "stopped"),
    "FATAL: ninrow_model: lacks a parameter\n" + SEARCH_LOG,
])
def test_broken_search_logs_fail(broken):
    with pytest.raises(MeasureError):
        trimmed.search_figures(broken)


def test_error_is_taken_against_the_transistors():
    assert trimmed.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert trimmed.error_pct(2.5, 2.0) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        trimmed.error_pct(2.0, 0.0)


# --------------------------------------------------------------------------
# Model bench and settled idle bench
# --------------------------------------------------------------------------
ACCESS_PRINTED = """t_access_ns = 4.151
split_mv = 114
vcell_open_min_pct = 97
vcell_at_wl_pct = 98
t_access_checker_ns = 3.956
t_access_same_ns = 4.151
split_checker_mv = 114
split_same_mv = 179
"""


MODEL_LOG = SEARCH_LOG.replace("access_ns = 2.3763", """access_ns = 3.7582
access_same_ns = 4.0
access_code0_ns = 3.0
access_code7_ns = 4.4""")
READS_PRINTED = """t_access_checker_ns = 3.956
t_access_same_ns = 4.4
t_access_code0_ns = 3.75
t_access_code7_ns = 4.0
"""


def test_model_is_compared_at_each_code_and_pattern(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(trimmed, "search", lambda folder, leakage=False, both=False: trimmed.search_figures(MODEL_LOG))
    monkeypatch.setattr(trimmed, "transistor", lambda bench, code, folder, post: READS_PRINTED)
    trimmed.model_bench(tmp_path)
    printed = decks.figures(capsys.readouterr().out)
    assert printed["t_access_checker_ns"] == pytest.approx(3.956)
    assert printed["access_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert printed["access_same_error_pct"] == pytest.approx(9.091, abs=0.01)
    assert printed["access_code0_error_pct"] == pytest.approx(20.0, abs=0.01)
    assert printed["access_code7_error_pct"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("name", ["t_access_checker_ns", "t_access_same_ns", "t_access_code0_ns",
                                  "t_access_code7_ns"])
def test_model_bench_without_a_transistor_figure_fails(monkeypatch, tmp_path, name):
    monkeypatch.setattr(trimmed, "search", lambda folder, leakage=False, both=False: trimmed.search_figures(MODEL_LOG))
    monkeypatch.setattr(trimmed, "transistor", lambda bench, code, folder, post:
                        READS_PRINTED.replace(name, "t_access_other_ns"))
    with pytest.raises(MeasureError, match=name):
        trimmed.model_bench(tmp_path)


def test_model_bench_without_a_model_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trimmed, "search", lambda folder, leakage=False, both=False: trimmed.search_figures(
        MODEL_LOG.replace("access_code7_ns", "access_other_ns")))
    monkeypatch.setattr(trimmed, "transistor", lambda bench, code, folder, post: READS_PRINTED)
    with pytest.raises(MeasureError, match="access_code7_ns"):
        trimmed.model_bench(tmp_path)


def test_power_bench_prints_the_model_beside_the_transistors(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(trimmed, "search", lambda folder, leakage=False, both=False: trimmed.search_figures(SEARCH_LOG))
    monkeypatch.setattr(trimmed, "transistor", lambda bench, code, folder, post: "power_uw = 200\n")
    monkeypatch.setattr(trimmed, "model_power", lambda folder, code: {"model_power_uw": 210.0})
    trimmed.power_bench(tmp_path)
    printed = decks.figures(capsys.readouterr().out)
    assert printed["power_uw"] == 200 and printed["model_power_uw"] == 210
    assert printed["model_power_error_pct"] == pytest.approx(5.0)
    monkeypatch.setattr(trimmed, "transistor", lambda bench, code, folder, post: "vddh_power_uw = 200\n")
    with pytest.raises(MeasureError, match="power_uw"):
        trimmed.power_bench(tmp_path)


def test_settled_bench_prints_both_sides(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(trimmed.decks, "run", lambda deck, folder, values=None, name="run": {})
    monkeypatch.setattr(trimmed.settled, "measure", lambda folder: {
        "power_rrdv_nw": 1.6, "power_vddh_nw": 8.0, "power_ratio": 5.0})
    monkeypatch.setattr(trimmed, "model_idle", lambda folder: {
        "idle_power_rrdv_uw": 1.44e-3, "idle_power_vddh_uw": 8.8e-3, "idle_power_ratio": 6.111})
    trimmed.settled_bench(tmp_path)
    printed = decks.figures(capsys.readouterr().out)
    assert printed["model_power_rrdv_nw"] == pytest.approx(1.44)
    assert printed["model_error_rrdv_pct"] == pytest.approx(10.0)
    assert printed["model_error_vddh_pct"] == pytest.approx(10.0)
    assert printed["power_ratio"] == 5.0 and printed["model_power_ratio"] == pytest.approx(6.111)


def test_model_idle_without_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trimmed.characterise, "characterise", lambda folder, leakage=True, timing=True: {})
    monkeypatch.setattr(trimmed, "icarus", lambda sources, params, folder, name:
                        "idle_power_rrdv_uw = 0.00144\nidle_power_ratio = 5.9\n")
    with pytest.raises(MeasureError, match="idle_power_vddh_uw"):
        trimmed.model_idle(tmp_path)


def test_one_supply_fills_both_sides(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_VDDL", "0.7")
    asked = []

    def runs(folder, text, supplies):
        asked.append(dict(supplies))
        return {"vdd_lo_v": 1.62, "t_clk_en_ns_lo": 0.19, "e_read_pj_lo": 3.1, "sigma_offset_mv": 6.0}

    monkeypatch.setattr(characterise, "timing_runs", runs)
    params = characterise.characterise(tmp_path, leakage=False, both=False)
    assert asked == [{"lo": 1.62}]
    assert params["vdd_lo_v"] == params["vdd_hi_v"] == 1.62
    assert params["t_clk_en_ns_hi"] == 0.19 and params["e_read_pj_hi"] == 3.1
    characterise.characterise(tmp_path, leakage=False, both=True)
    assert asked[-1] == characterise.SUPPLIES
