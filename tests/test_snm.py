# ==========================================================================
# test_snm.py  Tests of the butterfly noise margin
# ==========================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from snm import CURVE_Q, CURVE_QB, lobe_margins, main

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "measure" / "snm.py"
STEP = 1e-3


def ramp_inverter(start, stop, vdd=1.0):
    """Ideal inverter: vdd below start, 0 above stop, a straight line between."""
    def transfer(vin):
        return vdd * numpy.clip((stop - vin) / (stop - start), 0.0, 1.0)
    return transfer


def write_curve(path, forced, read, header=True):
    with open(path, "w") as out:
        if header:
            out.write(" v-sweep           v(xcell.x)\n")
        for x, y in zip(forced, read):
            out.write(f" {x:.10e}  {y:.10e}\n")


def write_butterfly(folder, drive_q, drive_qb, vdd=1.0):
    """drive_q gives qb from q, drive_qb gives q from qb."""
    sweep = numpy.arange(0.0, vdd + STEP / 2, STEP)
    write_curve(folder / CURVE_Q, sweep, drive_q(sweep))
    write_curve(folder / CURVE_QB, sweep, drive_qb(sweep))


def figures(capsys, folder, mode="hold"):
    status = main(["snm.py", mode, str(folder)])
    printed = capsys.readouterr().out
    found = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return status, found


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------
def test_symmetric_ramps(tmp_path, capsys):
    # each lobe holds the square [0.6, 1] x [0, 0.4]
    write_butterfly(tmp_path, ramp_inverter(0.4, 0.6), ramp_inverter(0.4, 0.6))
    status, found = figures(capsys, tmp_path)
    assert status == 0
    assert found["snm_mv"] == pytest.approx(400.0, abs=2.0)
    assert found["snm_mv_q1"] == pytest.approx(400.0, abs=2.0)
    assert found["snm_mv_q0"] == pytest.approx(400.0, abs=2.0)


def test_unequal_lobes(tmp_path, capsys):
    # worked by hand: the q = 1 lobe holds 19/60 V, the q = 0 lobe 5/12 V
    write_butterfly(tmp_path, ramp_inverter(0.4, 0.6), ramp_inverter(0.3, 0.5))
    status, found = figures(capsys, tmp_path)
    assert status == 0
    assert found["snm_mv_q1"] == pytest.approx(1000 * 19 / 60, abs=2.0)
    assert found["snm_mv_q0"] == pytest.approx(1000 * 5 / 12, abs=2.0)
    assert found["snm_mv"] == pytest.approx(1000 * 19 / 60, abs=2.0)


def test_unequal_lobes_swapped(tmp_path, capsys):
    write_butterfly(tmp_path, ramp_inverter(0.3, 0.5), ramp_inverter(0.4, 0.6))
    status, found = figures(capsys, tmp_path)
    assert status == 0
    assert found["snm_mv_q1"] == pytest.approx(1000 * 5 / 12, abs=2.0)
    assert found["snm_mv_q0"] == pytest.approx(1000 * 19 / 60, abs=2.0)
    assert found["snm_mv"] == pytest.approx(1000 * 19 / 60, abs=2.0)


def test_scales_with_supply(tmp_path, capsys):
    vdd = 0.7
    write_butterfly(tmp_path, ramp_inverter(0.28, 0.42, vdd), ramp_inverter(0.28, 0.42, vdd), vdd)
    status, found = figures(capsys, tmp_path, "read")
    assert status == 0
    assert found["rnm_mv"] == pytest.approx(280.0, abs=2.0)
    assert "snm_mv" not in found


def brute_force_square(drive_q, drive_qb, vdd):
    """Largest square in the q = 1 lobe, searched corner by corner.

    A square [x, x+s] x [y, y+s] fits when its lower-left corner lies on or
    above the forced-q curve and its upper-right corner on or left of the
    other one. Both curves fall, so those two corners are the binding ones.
    """
    best = 0.0
    for x in numpy.linspace(0.0, vdd, 801):
        y = float(drive_q(numpy.array([x]))[0])
        low, high = 0.0, vdd
        if x > float(drive_qb(numpy.array([y]))[0]):
            continue
        for _ in range(40):
            side = (low + high) / 2
            if x + side <= float(drive_qb(numpy.array([y + side]))[0]):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def test_smooth_curves_against_brute_force():
    vdd = 1.2

    def strong(vin):
        return vdd / (1 + numpy.exp((vin - 0.55) / 0.03))

    def weak(vin):
        return 0.1 + (vdd - 0.1) / (1 + numpy.exp((vin - 0.62) / 0.05))

    sweep = numpy.arange(0.0, vdd + STEP / 2, STEP)
    high, low = lobe_margins(sweep, strong(sweep), sweep, weak(sweep))
    assert high == pytest.approx(brute_force_square(strong, weak, vdd), abs=2e-3)
    assert low != pytest.approx(high, abs=5e-3)


def test_closed_lobe_reads_zero(tmp_path, capsys):
    # q never falls below 0.7 V, so the cell cannot hold q = 0
    write_butterfly(tmp_path, ramp_inverter(0.4, 0.6), lambda v: 0.7 + 0.3 * ramp_inverter(0.4, 0.6)(v))
    status, found = figures(capsys, tmp_path)
    assert status == 0
    assert found["snm_mv_q0"] < 5.0
    assert found["snm_mv_q1"] > 100.0
    assert found["snm_mv"] < 5.0


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------
def run_script(folder, mode="hold", env_folder=True):
    command = [sys.executable, str(SCRIPT), mode]
    if env_folder:
        command.append(str(folder))
    return subprocess.run(command, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})


def test_missing_file_fails(tmp_path):
    sweep = numpy.arange(0.0, 1.0, STEP)
    write_curve(tmp_path / CURVE_Q, sweep, ramp_inverter(0.4, 0.6)(sweep))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_line_fails(tmp_path):
    write_butterfly(tmp_path, ramp_inverter(0.4, 0.6), ramp_inverter(0.4, 0.6))
    lines = (tmp_path / CURVE_QB).read_text().splitlines()
    lines[300] = " 3.0000000000e-01  nonsense"
    (tmp_path / CURVE_QB).write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("damage", ["empty", "short", "nan", "columns", "falling"])
def test_damaged_curve_fails(tmp_path, damage):
    write_butterfly(tmp_path, ramp_inverter(0.4, 0.6), ramp_inverter(0.4, 0.6))
    sweep = numpy.arange(0.0, 1.0 + STEP / 2, STEP)
    target = tmp_path / CURVE_Q
    if damage == "empty":
        target.write_text("")
    elif damage == "short":
        write_curve(target, sweep[:10], sweep[:10])
    elif damage == "nan":
        read = ramp_inverter(0.4, 0.6)(sweep)
        read[500] = math.nan
        write_curve(target, sweep, read)
    elif damage == "columns":
        target.write_text("".join(f"{x} {x} {x}\n" for x in sweep))
    elif damage == "falling":
        write_curve(target, sweep[::-1], ramp_inverter(0.4, 0.6)(sweep[::-1]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_no_folder_fails(tmp_path):
    result = run_script(tmp_path, env_folder=False)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_unknown_mode_fails(tmp_path):
    write_butterfly(tmp_path, ramp_inverter(0.4, 0.6), ramp_inverter(0.4, 0.6))
    result = run_script(tmp_path, mode="write")
    assert result.returncode != 0
    assert " = " not in result.stdout
