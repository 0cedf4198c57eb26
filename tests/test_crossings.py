# ==========================================================================
# test_crossings.py  Tests of the crossing-corner record
# ==========================================================================
import math

import crossings
import pytest

CONFIG = """
[[corner]]
name    = "hot_1v62"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "low"
cap     = "low"
params  = {vddl = 0.70}

[[corner]]
name    = "cold_1v98"
process = "fs"
vdd     = 1.98
temp    = -40
res     = "high"
cap     = "high"
params  = {vddl = 0.70}
"""
HOT = crossings.Corner("hot_1v62", "ss", 1.62, 125, "low", "low", 0.7)
COLD = crossings.Corner("cold_1v98", "fs", 1.98, -40, "high", "high", 0.7)


def block(bench):
    return next(block for block in crossings.BLOCKS if block.bench == bench)


def deck_header(corner):
    return (f"* run at {corner.process}\n"
            f".include /kit/continuous/parameters_fet_{corner.process}.spice\n"
            f".include /kit/continuous/parameters_res_{corner.res}.spice\n"
            f".include /kit/continuous/parameters_cap_{corner.cap}.spice\n"
            f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")


def write_run(runs, bench, corner, lines, exit_code=0, summary=None, deck=None, log=True):
    """A run as the make target leaves it: signoff's output and the run folder."""
    folder = runs / f"{bench}.{corner.name}" / "spec" / bench / corner.name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck if deck is not None else deck_header(corner))
    if log:
        (folder / "run.log").write_text("Doing analysis at TEMP = 125\n" + "\n".join(lines) + "\n")
    words = summary if summary is not None else ", ".join(line.replace(" ", "") for line in lines)
    (runs / f"{bench}.{corner.name}.txt").write_text(
        f"{bench} {corner.name}: {words}\nNot a sign-off.\ncrossings: exit {exit_code} after 7 s\n")


def verdicts(runs, bench, corner):
    run = crossings.read_run(runs, bench, corner)
    return run, {result.check.figure + result.check.limit: result for result in crossings.judge(block(bench), run)}


def passing_value(check):
    if check.low is not None and check.low == check.high:
        return check.low
    if check.low is not None:
        return check.low + 1
    if check.high is not None:
        return check.high / 2
    return 1.0


# --------------------------------------------------------------------------
# One run
# --------------------------------------------------------------------------
def test_rise_within_budget(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.35", "t_return_ns = 1.07"])
    run, found = verdicts(tmp_path, "vcell_switch", HOT)
    assert run.fault == "" and run.seconds == 7
    assert found["t_rise_ns<= 0.6"].value == pytest.approx(0.35)
    assert found["t_rise_ns<= 0.6"].verdict == "pass"
    assert found["t_return_nsnone"].verdict == "no limit"
    assert found["header_off_nanone"].verdict == "missing"


def test_rise_over_budget(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.70", "t_return_ns = 1.07"])
    _, found = verdicts(tmp_path, "vcell_switch", HOT)
    assert found["t_rise_ns<= 0.6"].verdict == "FAIL"


def test_overdrive_limit_and_dotted_names(tmp_path):
    write_run(tmp_path, "precharge_level", HOT, ["precharge.sa_overdrive_mv = 75", "precharge.level_from_zero_v = 1.06"])
    write_run(tmp_path, "precharge_level", COLD, ["precharge.sa_overdrive_mv = 300", "precharge.level_from_zero_v = 1.2"])
    _, low = verdicts(tmp_path, "precharge_level", HOT)
    _, high = verdicts(tmp_path, "precharge_level", COLD)
    assert low["precharge.sa_overdrive_mv>= 150"].verdict == "FAIL"
    assert high["precharge.sa_overdrive_mv>= 150"].verdict == "pass"
    assert high["precharge.level_from_zero_vnone"].value == pytest.approx(1.2)


def test_hold_margin_sign(tmp_path):
    write_run(tmp_path, "hold_snm", HOT, ["snm_mv = 42.5"])
    write_run(tmp_path, "hold_snm", COLD, ["snm_mv = -42.5"])
    assert verdicts(tmp_path, "hold_snm", HOT)[1]["snm_mv> 0"].verdict == "pass"
    assert verdicts(tmp_path, "hold_snm", COLD)[1]["snm_mv> 0"].verdict == "FAIL"


def test_flags_must_equal(tmp_path):
    write_run(tmp_path, "replica_trip", HOT, ["trip_margin_mv = 900", "idle_rdone_low = 0"])
    _, found = verdicts(tmp_path, "replica_trip", HOT)
    assert found["trip_margin_mv>= 300"].verdict == "pass"
    assert found["idle_rdone_low= 1"].verdict == "FAIL"


def test_control_figures_taken_from_two(tmp_path):
    lines = ["wl_to_se_ps_read = 850", "wl_width_ps_read = 700", "clk_to_wl_ps_read = 1200",
             "vcell_at_wl_mv_read = 1550", "vcell_min_open_mv_read = 1450"]
    write_run(tmp_path, "control_timing", HOT, lines)
    run, found = verdicts(tmp_path, "control_timing", HOT)
    assert run.figures["wl_fall_to_se_ps_read"] == pytest.approx(150)
    assert run.figures["vcell_at_wl_pct_read"] == pytest.approx(95.679, abs=1e-3)
    assert run.figures["clk_to_se_ps_read"] == pytest.approx(2050)
    assert found["clk_to_se_ps_read<= 2800"].verdict == "pass"
    assert found["wl_fall_to_se_ps_read> 0"].verdict == "pass"
    assert found["wl_fall_to_se_ps_read<= 200"].verdict == "pass"
    assert found["vcell_at_wl_pct_read>= 95"].verdict == "pass"
    assert found["vcell_min_open_pct_read>= 90"].verdict == "FAIL"


def test_sense_enable_before_word_line_falls(tmp_path):
    write_run(tmp_path, "control_timing", HOT, ["wl_to_se_ps_read = 700", "wl_width_ps_read = 850"])
    run, found = verdicts(tmp_path, "control_timing", HOT)
    assert run.figures["wl_fall_to_se_ps_read"] == pytest.approx(-150)
    assert found["wl_fall_to_se_ps_read> 0"].verdict == "FAIL"
    assert found["wl_fall_to_se_ps_read<= 200"].verdict == "pass"


def test_post_script_figures(tmp_path):
    write_run(tmp_path, "decoder", HOT, [])
    folder = tmp_path / "decoder.hot_1v62" / "spec" / "decoder" / "hot_1v62"
    (folder / "post.log").write_text("rows_correct = 15\nrows_held = 16\n")
    (tmp_path / "decoder.hot_1v62.txt").write_text(
        "decoder hot_1v62: rows_correct=15, rows_held=16\n"
        "row decoder_rows_selected, fail: 15 addresses\ncrossings: exit 1 after 30 s\n")
    _, found = verdicts(tmp_path, "decoder", HOT)
    assert found["rows_correct>= 16"].verdict == "FAIL"
    assert found["rows_held>= 16"].verdict == "pass"


# --------------------------------------------------------------------------
# Runs that failed
# --------------------------------------------------------------------------
def test_missing_log_fails(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.35"], log=False)
    run, found = verdicts(tmp_path, "vcell_switch", HOT)
    assert "missing" in run.fault
    assert found["t_rise_ns<= 0.6"].verdict == "run failed"


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.3x5"], summary="t_rise_ns=0.3x5")
    run, found = verdicts(tmp_path, "vcell_switch", HOT)
    assert math.isnan(run.figures["t_rise_ns"])
    assert found["t_rise_ns<= 0.6"].verdict == "missing"
    assert crossings.failed("missing")


def test_signoff_fault_fails(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.35"], exit_code=1,
              summary="ngspice: Error: unknown subckt; see build/run.log")
    run, found = verdicts(tmp_path, "vcell_switch", HOT)
    assert run.fault.startswith("ngspice")
    assert found["t_rise_ns<= 0.6"].verdict == "run failed"


def test_exit_without_a_row_fails(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.35"], exit_code=2)
    assert crossings.read_run(tmp_path, "vcell_switch", HOT).fault == "signoff sim exited with 2"


def test_unfinished_and_absent_runs_fail(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.35"])
    output = tmp_path / "vcell_switch.hot_1v62.txt"
    output.write_text(output.read_text().replace("crossings: exit 0 after 7 s\n", ""))
    assert crossings.read_run(tmp_path, "vcell_switch", HOT).fault == "the run did not finish"
    assert crossings.read_run(tmp_path, "vcell_switch", COLD).fault == "not run"


def test_wrong_passive_corner_fails(tmp_path):
    write_run(tmp_path, "vcell_switch", HOT, ["t_rise_ns = 0.35"], deck=deck_header(HOT).replace("res_low", "res_high"))
    run = crossings.read_run(tmp_path, "vcell_switch", HOT)
    assert run.fault == "corner not applied: parameters_res_low.spice not included"


# --------------------------------------------------------------------------
# Summary and record
# --------------------------------------------------------------------------
def test_worst_in_both_orders():
    assert crossings.worst(["pass", "FAIL"]) == "FAIL"
    assert crossings.worst(["FAIL", "pass"]) == "FAIL"
    assert crossings.worst(["FAIL", "run failed"]) == "run failed"
    assert crossings.worst(["run failed", "pass"]) == "run failed"
    assert crossings.worst(["no limit", "pass"]) == "pass"
    assert crossings.worst(["no limit"]) == "recorded"
    with pytest.raises(crossings.RecordError):
        crossings.worst([])


def write_all(runs, failing=None, passives=True):
    for item in crossings.BLOCKS:
        for corner in (HOT, COLD):
            values = {check.figure: passing_value(check) for check in item.checks}
            if item.bench == "control_timing":
                values = {name: value for name, value in values.items()
                          if "pct" not in name and "fall_to" not in name and "to_se" not in name}
                values |= {"wl_to_se_ps_read": 850, "wl_width_ps_read": 700, "clk_to_wl_ps_read": 1200,
                           "vcell_at_wl_mv_read": 10 * corner.vdd * 97, "vcell_min_open_mv_read": 10 * corner.vdd * 92}
            if failing and failing[0] == item.bench and corner is COLD:
                values[failing[1]] = failing[2]
            deck = deck_header(corner) + "xcap0 a 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3\n" * (passives and item.bench == "replica_trip")
            write_run(runs, item.bench, corner, [f"{name} = {value}" for name, value in values.items()], deck=deck)


def test_record_all_passing(tmp_path, capsys):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    write_all(tmp_path / "runs")
    out = tmp_path / "crossings.rst"
    assert crossings.main(["crossings.py", str(tmp_path / "crossings.toml"), str(tmp_path / "runs"), str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by 'make crossings' with benches/measure/crossings.py")
    assert "(``unknown``)" in " ".join(text.split())
    assert "FAIL" not in text and "run failed" not in text
    assert "sky130_fd_pr__cap_mim_m3_1, in replica_trip." in " ".join(text.split())
    assert "0 of" in capsys.readouterr().out


def test_record_one_failing(tmp_path, capsys):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    write_all(tmp_path / "runs", ("sa_decision", "sa.decision_q0_ps", 1200), passives=False)
    (tmp_path / "runs" / "tree.txt").write_text("0123abc-dirty\n")
    out = tmp_path / "crossings.rst"
    assert crossings.main(["crossings.py", str(tmp_path / "crossings.toml"), str(tmp_path / "runs"), str(out)]) == 1
    printed = capsys.readouterr().out
    assert "sa_decision cold_1v98 sa.decision_q0_ps 1200 <= 600: FAIL" in printed
    assert "1 of" in printed
    summary = next(line for line in out.read_text().splitlines() if line.startswith("sense amplifier"))
    assert summary.split()[-2:] == ["pass", "FAIL"]
    assert "No bench instances a kit resistor or capacitor." in out.read_text()
    assert "(``0123abc-dirty``)" in out.read_text()


def test_record_with_a_run_missing(tmp_path, capsys):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    write_all(tmp_path / "runs")
    (tmp_path / "runs" / "decoder.cold_1v98.txt").unlink()
    out = tmp_path / "crossings.rst"
    assert crossings.main(["crossings.py", str(tmp_path / "crossings.toml"), str(tmp_path / "runs"), str(out)]) == 1
    assert ["decoder", "cold_1v98", "none", "not", "run"] in [line.split() for line in out.read_text().splitlines()]


def test_garbled_config_fails(tmp_path, capsys):
    (tmp_path / "crossings.toml").write_text("[[corner]]\nname = \"hot\"\nvdd = \n")
    out = tmp_path / "crossings.rst"
    assert crossings.main(["crossings.py", str(tmp_path / "crossings.toml"), str(tmp_path), str(out)]) == 2
    assert not out.exists()
    assert crossings.main(["crossings.py", str(tmp_path / "absent.toml"), str(tmp_path), str(out)]) == 2
