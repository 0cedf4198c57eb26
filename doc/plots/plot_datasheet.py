#!/usr/bin/env python3
# ==========================================================================
# plot_datasheet.py  Plots of the Ninrow datasheet
# ==========================================================================
"""Draws the datasheet's waveform, idle power and butterfly plots from the
signoff run folders that 'make plots' leaves.

Usage: plot_datasheet.py RUNS_FOLDER OUT_FOLDER
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

WIDTH_IN = 8.0
DPI = 100
BITS = 16
TEMPERATURES = [-40, 0, 25, 55, 85, 125]
HOLD_TEMPERATURES = [-40, 125]

ACCESS_VECTORS = ["clk", "se", "pre", "wl0", "wl15", "vcell0", "vcell15"] + \
    [f"dout{bit}" for bit in range(BITS)] + [f"bl{bit}" for bit in range(BITS)] + \
    [f"blb{bit}" for bit in range(BITS)]

# Clock edges of benches/stim/read_access.inc. Row 15 is written at 30 ns,
# row 0 is read at 50 ns and row 15 at 70 ns. The window runs on to the
# read-back of row 15 because the read at 50 ns leaves dout0 at its reset
# level, so only the later read shows data out switching.
EDGES_NS = [(30.0, "write row 15"), (50.0, "read row 0"), (70.0, "read row 15")]
WINDOW_NS = (26.0, 90.0)


class PlotError(Exception):
    pass


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------
def run_folder(runs, out, bench, name):
    """The run folder NAME of BENCH under RUNS/OUT/spec."""
    folder = runs / out / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, run 'make plots' first")
    return folder


def need(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def figures(path):
    """The 'name = number' lines of a log."""
    found = {}
    for line in need(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def printed(found, name, path):
    if name not in found:
        raise PlotError(f"{path} prints no {name}")
    return found[name]


def array_kind(folder):
    text = need(folder / "cells.spice").read_text()
    return "extracted array" if re.search(r"^\* ninrow_array, extracted", text, re.M) else "schematic array"


def table(path, columns):
    """A numeric wrdata table of exactly COLUMNS columns, header line allowed."""
    lines = need(path).read_text().splitlines()
    if lines and not re.match(r"\s*[-+0-9.]", lines[0]):
        lines = lines[1:]
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise PlotError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return data


def crossing(time, wave, level, start):
    """First time after START at which WAVE crosses LEVEL upwards, or None."""
    above = wave >= level
    hits = np.nonzero((time[1:] >= start) & ~above[:-1] & above[1:])[0]
    if not len(hits):
        return None
    index = hits[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def caption(chart, text):
    chart.text(0.01, 0.005, text, fontsize=8, color="0.3", ha="left", va="bottom")


def save(chart, path):
    chart.savefig(path, dpi=DPI)
    plt.close(chart)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


# --------------------------------------------------------------------------
# Write and read at the slow corner
# --------------------------------------------------------------------------
def read_write(runs, out):
    corner = "ss_n40C_1v62"
    folder = run_folder(runs, "read_access", "read_access", corner)
    data = table(folder / "access.txt", 2 * len(ACCESS_VECTORS))
    time = data[:, 0] * 1e9
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{folder / 'access.txt'}: time does not rise through the file")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(ACCESS_VECTORS)}
    log = folder / "command.log"
    found = figures(log)
    code = int(printed(found, "tap_code", log))
    access = printed(found, "t_access_ns", log)
    split = printed(found, "split_mv", log)

    inside = (time >= WINDOW_NS[0]) & (time <= WINDOW_NS[1])
    time = time[inside]
    waves = {name: wave[inside] for name, wave in waves.items()}
    panels = [
        ("clock", [("clk", "clk", "k")]),
        ("row", [("wl15", "wl15", "tab:blue"), ("vcell15", "vcell15", "tab:cyan"),
                 ("wl0", "wl0", "tab:red"), ("vcell0", "vcell0", "tab:orange")]),
        ("bit lines", [("bl0", "bl0", "tab:blue"), ("blb0", "blb0", "tab:red")]),
        ("control", [("pre", "pre", "tab:green"), ("se", "se", "tab:purple")]),
        ("output", [("dout0", "dout0", "k")]),
    ]

    chart, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(WIDTH_IN, 8.6))
    for axis, (label, traces) in zip(axes, panels):
        for name, legend, color in traces:
            axis.plot(time, waves[name], color=color, linewidth=1.1, label=legend)
        axis.set_ylabel(f"{label} (V)", fontsize=9)
        axis.set_ylim(-0.15, 1.85)
        axis.grid(True, color="0.9")
        axis.tick_params(labelsize=8)
        for edge, _ in EDGES_NS:
            axis.axvline(edge, color="0.6", linewidth=0.6, linestyle=":")
        axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
    for edge, label in EDGES_NS:
        axes[0].text(edge + 0.5, 1.9, label, fontsize=8, va="bottom")

    # dout0 delay at the read-back
    half = 0.5 * waves["clk"].max()
    edge, _ = EDGES_NS[-1]
    clock_edge = crossing(time, waves["clk"], half, edge - 2.0)
    data_edge = crossing(time, waves["dout0"], half, edge)
    if clock_edge is None or data_edge is None:
        raise PlotError(f"{folder / 'access.txt'}: no clock edge or dout0 rise near {edge:g} ns")
    axes[-1].annotate("", xy=(data_edge, half), xytext=(clock_edge, half),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 1})
    axes[-1].text(data_edge + 0.5, half, f"{data_edge - clock_edge:.2f} ns", color="tab:red", fontsize=8, va="center")
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(*WINDOW_NS)
    chart.suptitle(f"Write and read at ss_n40C_1v62, t_access = {access:.2f} ns (slowest bit), "
                   f"split = {split:.0f} mV", fontsize=11)
    chart.subplots_adjust(left=0.09, right=0.83, top=0.94, bottom=0.09, hspace=0.12)
    caption(chart, f"read_access at {corner}, tap code {code} kept by the trim search, {array_kind(folder)}, "
                   "schematic periphery, transistor run")
    save(chart, out / "read_write_ss.png")
    return {"tap_code": code, "t_access_ns": access, "split_mv": split}


# --------------------------------------------------------------------------
# Idle power against temperature
# --------------------------------------------------------------------------
def idle_sweep(runs, prefix, corner, suffix=""):
    rows = []
    for temperature in TEMPERATURES:
        folder = run_folder(runs, f"{prefix}_{temperature}", "idle_model", f"{corner}_temp_{temperature:.1f}{suffix}")
        log = folder / "command.log"
        found = figures(log)
        rows.append([temperature, printed(found, "idle_power_rrdv_uw", log), printed(found, "idle_power_vddh_uw", log)])
    return np.array(rows)


def idle_power(runs, out):
    sweeps = [("tt, 1.80 V", idle_sweep(runs, "idle_tt", "tt_025C_1v80"), "-"),
              ("ff, 1.80 V", idle_sweep(runs, "idle_ff", "ff_125C_1v98", "_vdd_1.8"), "--")]

    chart, (power, ratio) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 6.4),
                                         gridspec_kw={"height_ratios": [2, 1]})
    for label, rows, style in sweeps:
        power.semilogy(rows[:, 0], rows[:, 2] * 1e3, style, color="tab:red", marker="o", markersize=4,
                       label=f"every row at VDDH, {label}")
        power.semilogy(rows[:, 0], rows[:, 1] * 1e3, style, color="tab:blue", marker="o", markersize=4,
                       label=f"idle rows at VDDL, {label}")
        ratio.plot(rows[:, 0], rows[:, 2] / rows[:, 1], style, color="k", marker="o", markersize=4, label=label)
    power.set_ylabel("idle power (nW)")
    power.grid(True, which="both", color="0.9")
    power.legend(fontsize=8)
    ratio.set_ylabel("ratio, VDDH / RRDV")
    ratio.set_xlabel("temperature (°C)")
    ratio.set_ylim(bottom=0)
    ratio.grid(True, color="0.9")
    ratio.legend(fontsize=8)
    ratio.set_xticks(TEMPERATURES)
    chart.suptitle("Idle power of the macro, RRDV against every row at VDDH", fontsize=11)
    chart.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.15, hspace=0.1)
    caption(chart, "idle_model at tt_025C_1v80 and ff_125C_1v98, vdd 1.8 V\n"
                   "model idle power from block leakage runs (schematic periphery, extracted array wiring)")
    save(chart, out / "idle_power_temperature.png")
    return {label: rows for label, rows, _ in sweeps}


# --------------------------------------------------------------------------
# Hold butterfly
# --------------------------------------------------------------------------
def largest_square(q_forced, qb_read, qb_forced, q_read):
    """Side and lower-left corner of the largest square in each lobe.

    Both curves are turned by 45 degrees, so the square's diagonal is the
    gap between them along the q = qb direction.
    """
    root2 = math.sqrt(2.0)
    u_first, v_first = (q_forced - qb_read) / root2, (q_forced + qb_read) / root2
    u_second, v_second = (q_read - qb_forced) / root2, (q_read + qb_forced) / root2
    order_first, order_second = np.argsort(u_first), np.argsort(u_second)
    u_first, v_first = u_first[order_first], v_first[order_first]
    u_second, v_second = u_second[order_second], v_second[order_second]

    grid = np.linspace(max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1]), 8001)
    lower, upper = np.interp(grid, u_first, v_first), np.interp(grid, u_second, v_second)
    gap = upper - lower
    lobes = {}
    for name, sign in (("q = 1", 1.0), ("q = 0", -1.0)):
        index = int(np.argmax(sign * gap))
        side = sign * gap[index] / root2
        start = min(lower[index], upper[index])
        corner = ((grid[index] + start) / root2, (start - grid[index]) / root2)
        lobes[name] = (side, corner)
    return lobes


def hold_butterfly(runs, out):
    chart, axes = plt.subplots(1, len(HOLD_TEMPERATURES), figsize=(WIDTH_IN, 4.6), sharey=True)
    margins = {}
    for axis, temperature in zip(axes, HOLD_TEMPERATURES):
        folder = run_folder(runs, f"hold_{temperature}", "hold_snm", f"tt_025C_1v80_temp_{temperature:.1f}")
        first = table(folder / "snm_q.dat", 2)
        second = table(folder / "snm_qb.dat", 2)
        lobes = largest_square(first[:, 0], first[:, 1], second[:, 0], second[:, 1])
        lobe = min(lobes, key=lambda name: lobes[name][0])
        side, corner = lobes[lobe]
        if side <= 0:
            raise PlotError(f"{folder}: the {lobe} lobe has closed")
        other = max(value[0] for value in lobes.values())
        where = "lobes equal" if other - side < 0.5e-3 else f"{lobe} lobe"
        margins[temperature] = {name: value[0] * 1e3 for name, value in lobes.items()}

        axis.plot(first[:, 0], first[:, 1], color="tab:blue", label="qb against forced q")
        axis.plot(second[:, 1], second[:, 0], color="tab:red", label="q against forced qb")
        axis.add_patch(Rectangle(corner, side, side, fill=False, edgecolor="k", linewidth=1.2,
                                 label=f"SNM {side * 1e3:.0f} mV ({where})"))
        axis.plot([0, 0.7], [0, 0.7], color="0.7", linewidth=0.6, linestyle=":")
        axis.set_title(f"{temperature} °C", fontsize=10)
        axis.set_xlabel("q (V)")
        axis.set_aspect("equal")
        axis.set_xlim(-0.02, 0.72)
        axis.set_ylim(-0.02, 0.72)
        axis.grid(True, color="0.9")
        axis.legend(fontsize=8, loc="upper right")
    axes[0].set_ylabel("qb (V)")
    chart.suptitle("Hold butterfly of the bitcell at VDDL = 0.70 V, word line and bit lines at 0 V", fontsize=11)
    chart.subplots_adjust(left=0.08, right=0.98, top=0.88, bottom=0.14, wspace=0.08)
    caption(chart, "hold_snm at tt_025C_1v80, -40 and 125 °C, nominal devices without mismatch, schematic bitcell")
    save(chart, out / "hold_butterfly.png")
    return margins


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print("usage: plot_datasheet.py RUNS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    runs, out = Path(argv[1]), Path(argv[2])
    if not runs.is_dir():
        print(f"plot_datasheet.py: {runs} is missing", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    try:
        access = read_write(runs, out)
        idle = idle_power(runs, out)
        margins = hold_butterfly(runs, out)
    except PlotError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    print(f"read_access ss_n40C_1v62: tap_code = {access['tap_code']}, t_access_ns = {access['t_access_ns']:.3f}, "
          f"split_mv = {access['split_mv']:.1f}")
    for label, rows in idle.items():
        for temperature, rrdv, vddh in rows:
            print(f"idle {label} {temperature:+4.0f} C: rrdv_nw = {rrdv * 1e3:.3f}, vddh_nw = {vddh * 1e3:.3f}, "
                  f"ratio = {vddh / rrdv:.2f}")
    for temperature, lobes in margins.items():
        print(f"hold {temperature:+4d} C: " + ", ".join(f"{name} {value:.1f} mV" for name, value in lobes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
