# ==========================================================================
# test_flow.py  Report parsing of the trim logic flow
# ==========================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------
def test_known_slack_read_back():
    assert figures.worst_slack(case("setup_met.rpt")) == 5.3581
    assert figures.worst_slack(case("hold_met.rpt")) == 0.0685


def test_negative_slack_stays_negative():
    assert figures.worst_slack(case("setup_violated.rpt")) == -0.1234
    assert figures.worst_slack(case("hold_violated.rpt")) == -0.0125


@pytest.mark.parametrize("name", ["setup_unequal.rpt", "setup_unequal_reversed.rpt"])
def test_worst_of_unequal_paths(name):
    assert figures.worst_slack(case(name)) == 0.75


def test_worst_of_mixed_signs():
    assert figures.worst_slack(case("setup_mixed.rpt")) == -0.05


@pytest.mark.parametrize("name", [
    "setup_garbled.rpt",
    "setup_verdict_mismatch.rpt",
    "setup_truncated.rpt",
    "setup_no_paths.rpt",
])
def test_bad_timing_report_fails(name):
    with pytest.raises(ReportError):
        figures.worst_slack(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(ReportError):
        figures.worst_slack("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        figures.read_text(tmp_path / "setup.rpt")


# --------------------------------------------------------------------------
# Route violations
# --------------------------------------------------------------------------
def test_clean_route():
    assert figures.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_last_iteration_counts():
    assert figures.route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 2


def test_markers_win_over_a_lower_log_count():
    assert figures.route_violations(case("route_clean.log"), case("route_dirty_drc.rpt")) == 2


@pytest.mark.parametrize("log, report", [
    ("route_no_count.log", "route_clean_drc.rpt"),
    ("route_clean.log", "route_garbled_drc.rpt"),
])
def test_bad_route_report_fails(log, report):
    with pytest.raises(ReportError):
        figures.route_violations(case(log), case(report))


# --------------------------------------------------------------------------
# Constraints and cells
# --------------------------------------------------------------------------
def test_constraints_read_back():
    assert figures.constraints(case("constraints.rpt")) == (20.0, 5.0)


@pytest.mark.parametrize("name", ["constraints_asymmetric.rpt", "constraints_no_derate.rpt"])
def test_bad_constraints_fail(name):
    with pytest.raises(ReportError):
        figures.constraints(case(name))


def test_cell_count():
    assert figures.cell_count(case("synth_stat.txt")) == 12


def test_garbled_cell_count_fails():
    with pytest.raises(ReportError):
        figures.cell_count(case("synth_stat_garbled.txt"))


# --------------------------------------------------------------------------
# Whole figure set
# --------------------------------------------------------------------------
def lay_out_run(folder, slow_setup="setup_met.rpt", fast_hold="hold_met.rpt"):
    for corner, setup, hold in (("slow", slow_setup, "hold_met.rpt"),
                                ("fast", "setup_unequal.rpt", fast_hold)):
        reports = folder / "sta" / corner
        reports.mkdir(parents=True)
        shutil.copy(CASES / "constraints.rpt", reports / "constraints.rpt")
        if setup:
            shutil.copy(CASES / setup, reports / "setup.rpt")
        if hold:
            shutil.copy(CASES / hold, reports / "hold.rpt")
    shutil.copy(CASES / "route_clean.log", folder / "5_2_route.log")
    shutil.copy(CASES / "route_clean_drc.rpt", folder / "5_route_drc.rpt")


def run_main(folder):
    return figures.main(["--route-log", str(folder / "5_2_route.log"),
                         "--route-report", str(folder / "5_route_drc.rpt"),
                         "--sta", str(folder / "sta")])


def test_figure_lines(tmp_path, capsys):
    lay_out_run(tmp_path, fast_hold="hold_violated.rpt")
    assert run_main(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "period_ns = 20",
        "derate_pct = 5",
        "route_violations = 0",
        "setup_slack_slow_ns = 5.3581",
        "hold_slack_slow_ns = 0.0685",
        "setup_slack_fast_ns = 0.75",
        "hold_slack_fast_ns = -0.0125",
    ]


def test_no_figure_from_a_missing_report(tmp_path, capsys):
    lay_out_run(tmp_path, fast_hold=None)
    assert run_main(tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_no_figure_from_a_garbled_report(tmp_path, capsys):
    lay_out_run(tmp_path, slow_setup="setup_garbled.rpt")
    assert run_main(tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_corners_must_agree_on_constraints(tmp_path, capsys):
    lay_out_run(tmp_path)
    (tmp_path / "sta" / "fast" / "constraints.rpt").write_text(
        "period_ns 25.000000\nderate_early 0.95\nderate_late 1.05\n")
    assert run_main(tmp_path) == 1
    assert capsys.readouterr().out == ""
