#!/usr/bin/env python3
# ==========================================================================
# crossings.py  Record of the block benches at the crossings
# ==========================================================================
"""Reads the run folders that 'make crossings' leaves and writes the record.

Usage: crossings.py CONFIG RUNS OUT
CONFIG is the crossing configuration, whose own corners are the crossings.
RUNS holds, for each bench and corner, BENCH.CORNER.txt (the output of
signoff sim, ending in the loop's exit line) and the run folder BENCH.CORNER.
"""

import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "benches/measure/crossings.py"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
EXIT = re.compile(r"^crossings: exit (-?\d+) after (\d+) s$", re.M)
SUMMARY_WORD = re.compile(r"[\w.]+=\S+")
KIT_PASSIVE = re.compile(r"^x\S*\s.*?\b(sky130_fd_pr__(?:res|cap)_\w+)", re.I | re.M)


class RecordError(Exception):
    pass


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Check:
    figure: str
    about: str
    low: float = None
    high: float = None
    above: bool = False
    source: str = ""

    @property
    def limit(self):
        if self.low is not None and self.low == self.high:
            return f"= {self.low:g}"
        if self.low is not None:
            return ("> " if self.above else ">= ") + f"{self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "none"

    def verdict(self, value):
        if self.low is None and self.high is None:
            return "no limit"
        if value is None or math.isnan(value):
            return "FAIL"
        if self.low is not None and (value <= self.low if self.above else value < self.low):
            return "FAIL"
        if self.high is not None and value > self.high:
            return "FAIL"
        return "pass"


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    checks: tuple


BUDGET = "Ninrow architecture, section 4"
ACCESS = "Ninrow architecture, section 3"

BLOCKS = (
    Block("bitcell", "bitcell_k", (
        Check("k_bl0", "cell leakage at VDDH over VDDL, bit lines at 0 V"),
        Check("switched_power_ratio", "idle power of the extracted array and switches, all rows at VDDH over VDDL"),
    )),
    Block("bitcell", "hold_snm", (
        Check("snm_mv", "hold SNM at VDDL without mismatch (mV), whose 50 mV limit is on the mismatch minimum", low=0,
              above=True, source="Ninrow specification, acceptance"),
    )),
    Block("row supply switch", "vcell_switch", (
        Check("t_rise_ns", "vsel_n to vcell at 90% of VDDH (ns)", high=0.6, source=BUDGET),
        Check("t_return_ns", "vsel_n to vcell within 20 mV of VDDL (ns)"),
        Check("header_off_na", "idle header leakage (nA)"),
        Check("footer_off_na", "idle footer current into VDDL (nA)"),
    )),
    Block("precharge", "precharge_level", (
        Check("precharge.level_from_zero_v", "precharge level from 0 V (V)"),
        Check("precharge.sa_overdrive_mv", "input-pair overdrive at the precharge level (mV)", low=150,
              source="Ninrow design review, DR2"),
    )),
    Block("write driver", "write_imbalance", (
        Check("column.row_a_after_write_a", "row A holds 1 after its write", low=1, high=1, source=ACCESS),
        Check("column.row_b_after_write_b", "row B holds 0 after its write", low=0, high=0, source=ACCESS),
        Check("column.row_a_after_write_b", "row A keeps 1 through the write of row B", low=1, high=1, source=ACCESS),
        Check("column.dout_before_read", "dout is 0 before the read", low=0, high=0, source=ACCESS),
        Check("column.dout_read_a", "dout reads 1 from row A", low=1, high=1, source=ACCESS),
        Check("column.imbalance_mv", "bit-line imbalance when the precharge turns off (mV)"),
    )),
    Block("sense amplifier", "sa_decision", (
        Check("sa.decision_q1_ps", "se to q rising, 100 mV split (ps)", high=600, source=BUDGET),
        Check("sa.decision_q0_ps", "se to q falling, 100 mV split (ps)", high=600, source=BUDGET),
        Check("sa.buffer_rise_ps", "output buffer rising into 15 fF (ps)", high=500, source=BUDGET),
        Check("sa.buffer_fall_ps", "output buffer falling into 15 fF (ps)", high=500, source=BUDGET),
        Check("kick_overdrive_mv", "overdrive at the high line's lowest point after kickback (mV)", low=150,
              source="Ninrow design review, DR22"),
        Check("kick_decision_ps", "se to q on floating lines (ps)", high=600, source=BUDGET),
    )),
    Block("replica", "replica_trip", (
        Check("trip_margin_mv", "replica precharge above the detector trip (mV)", low=300,
              source="Ninrow design review, DR5"),
        Check("idle_rdone_low", "rdone stays low through 1 us of idle", low=1, high=1,
              source="Ninrow design review, DR5"),
    )),
    Block("control", "control_timing", (
        Check("clk_to_en_ps_read", "clk to en, read (ps)", high=700, source=BUDGET),
        Check("en_to_vsel_ps_read", "en to vsel_n, read (ps)", high=500, source=BUDGET),
        Check("vsel_to_wl_ps_read", "vsel_n to word line half swing, read (ps)", high=600, source=BUDGET),
        Check("wl_width_ps_read", "word line rise to its close, read (ps)", high=800, source=BUDGET),
        Check("wl_fall_to_se_ps_read", "word line below half swing to sense enable, read (ps)", low=0, above=True,
              source="Ninrow design review, DR16"),
        Check("wl_fall_to_se_ps_read", "word line below half swing to sense enable, read (ps)", high=200, source=BUDGET),
        Check("clk_to_se_ps_read", "clk to sense enable, read (ps)", high=2800, source=BUDGET),
        Check("vcell_at_wl_pct_read", "vcell at the word line's rise, read (% of VDDH)", low=95,
              source="project row vcell_at_word_line"),
        Check("vcell_min_open_pct_read", "lowest vcell while the word line is open, read (% of VDDH)", low=90,
              source="Ninrow design review, DR16"),
        Check("wl_falls_first_read", "word line falls before vsel_n returns, read", low=1, high=1, source=ACCESS),
        Check("wl_falls_first_write", "word line falls before vsel_n returns, write", low=1, high=1, source=ACCESS),
        Check("no_se_in_write", "no sense enable in the write", low=1, high=1, source=ACCESS),
        Check("dout0_read", "dout0 reads the written 1", low=1, high=1, source=ACCESS),
        Check("flip_to_wl_close_ps_write", "cell flip to word-line close, write (ps)", low=200,
              source="project row write_flip_margin"),
    )),
    Block("row decoder", "decoder", (
        Check("rows_correct", "addresses that move exactly their own row", low=16, source="project row decoder_rows_selected"),
        Check("rows_held", "rows held at VDDH in all-rows mode", low=16, source="project row decoder_all_rows_held"),
    )),
)


def derived(figures, vdd):
    """Figures that the checks take from two printed ones."""
    more = {}
    if "wl_to_se_ps_read" in figures and "wl_width_ps_read" in figures:
        more["wl_fall_to_se_ps_read"] = figures["wl_to_se_ps_read"] - figures["wl_width_ps_read"]
    if "wl_to_se_ps_read" in figures and "clk_to_wl_ps_read" in figures:
        more["clk_to_se_ps_read"] = figures["clk_to_wl_ps_read"] + figures["wl_to_se_ps_read"]
    for name in ("vcell_at_wl", "vcell_min_open"):
        if f"{name}_mv_read" in figures:
            more[f"{name}_pct_read"] = figures[f"{name}_mv_read"] / (10 * vdd)
    return more


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vddl: float


def load_corners(path):
    """The corners that the configuration itself lists, not those of its includes."""
    try:
        table = tomllib.loads(Path(path).read_text())
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                          entry["res"], entry["cap"], float(entry["params"]["vddl"]))
                   for entry in table["corner"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: no crossing corners can be read ({error})") from None
    if not corners:
        raise RecordError(f"{path} lists no corner")
    return corners


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    fault: str = ""
    seconds: int = None
    passives: tuple = ()


def read_figures(text):
    """{name: last value} of the 'name = number' lines; nan where the number is garbled."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                figures[match[1]] = math.nan
    return figures


def header_faults(deck, corner):
    """What the generated deck's model header lacks of the corner."""
    wanted = [f"parameters_fet_{corner.process}.spice", f"parameters_res_{corner.res}.spice",
              f"parameters_cap_{corner.cap}.spice"]
    found = [f"{name} not included" for name in wanted if name not in deck]
    if not re.search(rf"^\.temp {corner.temp:g}\b", deck, re.M):
        found.append(f".temp {corner.temp:g} missing")
    if not re.search(rf"^\.param vdd={corner.vdd:g}\s*$", deck, re.M):
        found.append(f"vdd={corner.vdd:g} missing")
    return found


def read_run(runs, bench, corner):
    run = Run(bench, corner.name)
    output = runs / f"{bench}.{corner.name}.txt"
    if not output.is_file():
        run.fault = "not run"
        return run
    text = output.read_text(errors="replace")
    status = EXIT.findall(text)
    if not status:
        run.fault = "the run did not finish"
        return run
    code, run.seconds = int(status[-1][0]), int(status[-1][1])

    # A summary that is not a list of figures is signoff's account of a fault.
    summary = re.search(rf"^{re.escape(bench)} {re.escape(corner.name)}: (.*)$", text, re.M)
    if not summary:
        run.fault = f"signoff sim gave no result (exit {code})"
        return run
    words = re.sub(r" and \d+ more$", "", summary[1]).split(", ")
    if not all(SUMMARY_WORD.fullmatch(word) for word in words):
        run.fault = summary[1]
        return run
    if code and not re.search(r"^row \S+, ", text, re.M):
        run.fault = f"signoff sim exited with {code}"
        return run

    folders = [path for path in (runs / f"{bench}.{corner.name}" / "spec" / bench).glob("*") if path.is_dir()]
    if len(folders) != 1:
        run.fault = f"{len(folders)} run folders instead of one"
        return run
    folder = folders[0]
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        run.fault = "run.sp or run.log is missing"
        return run
    deck_text = deck.read_text(errors="replace")
    if faults := header_faults(deck_text, corner):
        run.fault = "corner not applied: " + ", ".join(faults)
        return run
    netlist = folder / "cells.spice"
    cells = netlist.read_text(errors="replace") if netlist.is_file() else ""
    run.passives = tuple(sorted({name.lower() for name in KIT_PASSIVE.findall(deck_text + "\n" + cells)}))

    run.figures = read_figures(log.read_text(errors="replace"))
    post = folder / "post.log"
    if post.is_file():
        run.figures |= read_figures(post.read_text(errors="replace"))
    run.figures |= derived(run.figures, corner.vdd)
    return run


# --------------------------------------------------------------------------
# Verdicts
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Result:
    block: Block
    check: Check
    corner: str
    value: float
    verdict: str


def judge(block, run):
    results = []
    for check in block.checks:
        value = run.figures.get(check.figure)
        if run.fault:
            verdict = "run failed"
        elif value is None or math.isnan(value):
            verdict = "missing"
        else:
            verdict = check.verdict(value)
        results.append(Result(block, check, run.corner, value, verdict))
    return results


def worst(verdicts):
    """One word for a block at a corner: the worst of its verdicts."""
    order = ("run failed", "missing", "FAIL", "pass", "no limit")
    found = [order.index(verdict) for verdict in verdicts]
    if not found:
        raise RecordError("no verdict to summarise")
    word = order[min(found)]
    return "recorded" if word == "no limit" else word


def failed(verdict):
    return verdict in ("run failed", "missing", "FAIL")


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def number(value):
    if value is None:
        return "none"
    if math.isnan(value):
        return "garbled"
    return f"{value:.4g}"


def tree(runs_folder):
    """The commit that the runs started from, as the make target noted it."""
    note = Path(runs_folder) / "tree.txt"
    return note.read_text().strip() or "unknown" if note.is_file() else "unknown"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 76) + "\n"


def render(config, corners, runs, results, commit):
    names = [corner.name for corner in corners]
    rule = "=" * 76
    text = [f".. Generated by 'make crossings' with {SCRIPT}. Edit those, not this file.", "",
            rule, "Ninrow block benches at the crossing corners", rule, ""]
    text.append(paragraph(f"""
        This record is generated by ``make crossings`` through ``{SCRIPT}``, and
        is of the tree as it was run (``{commit}``). Each block's shortest bench is simulated
        once at each crossing corner, one run at a time on one thread, by
        ``signoff sim {config}``. The runs simulate the netlists of the sign-off
        configuration, with the drawn array extracted wherever a bench
        instances it."""))

    text += ["1. Corners", "==========", ""]
    text.append(paragraph("""
        The crossing corners are listed below. Resistors and capacitors are set
        to the extreme opposite to that of the locked corner of the same
        process. The deck of every run is checked for the transistor, resistor
        and capacitor sections, temperature and VDDH of its corner, and a run
        without them counts as failed."""))
    text += [table(["Corner", "Process", "Temp (C)", "VDDH (V)", "VDDL (V)", "Res", "Cap"],
                   [[c.name, c.process, f"{c.temp:g}", f"{c.vdd:.2f}", f"{c.vddl:.2f}", c.res, c.cap] for c in corners]), ""]
    passives = sorted({name for run in runs if not run.fault for name in run.passives})
    users = sorted({run.bench for run in runs if not run.fault and run.passives})
    if passives:
        text.append(paragraph(f"""
            The only kit passives in these benches are {", ".join(passives)}, in
            {", ".join(users)}. Every other resistor and capacitor, from the bench
            sources and the estimated wire loads to the extracted wiring of the
            array, is an ideal element, which the resistor and capacitor corner
            does not move."""))
    else:
        text.append(paragraph("""
            No bench instances a kit resistor or capacitor. Every resistor and
            capacitor is an ideal element, so the resistor and capacitor corner
            moves none of the figures below."""))

    text += ["2. Summary", "==========", ""]
    text.append(paragraph("""
        The worst verdict of each block at each corner is given below. A block
        whose figures have no limit is recorded only."""))
    rows = []
    for block in dict.fromkeys((result.block.name, result.block.bench) for result in results):
        mine = [result for result in results if (result.block.name, result.block.bench) == block]
        rows.append([*block] + [worst([result.verdict for result in mine if result.corner == name]) for name in names])
    text += [table(["Block", "Bench", *names], rows), ""]

    text += ["3. Figures", "==========", ""]
    text.append(paragraph("""
        The figures of every run are given below against their limits. A
        figure that was not printed, or not as a number, is missing and fails.
        A run that failed to simulate gives no verdict but its own, and its
        reason is in section 4."""))
    rows = [[result.block.bench, result.check.figure, result.corner, number(result.value),
             result.check.limit, result.verdict, result.check.source or "none"] for result in results]
    text += [table(["Bench", "Figure", "Corner", "Value", "Limit", "Verdict", "Source"], rows), ""]
    text.append(paragraph("The figures are described below."))
    described = dict.fromkeys((result.check.figure, result.check.about) for result in results)
    text += [table(["Figure", "Description"], list(described)), ""]

    text += ["4. Runs", "=======", ""]
    text.append(paragraph("""
        The runs are listed below with their time on one thread. A run that
        failed gives its reason."""))
    rows = [[run.bench, run.corner, "none" if run.seconds is None else run.seconds, run.fault[:120] or "simulated"]
            for run in runs]
    text += [table(["Bench", "Corner", "Time (s)", "Status"], rows), ""]
    seconds = sum(run.seconds or 0 for run in runs)
    text.append(paragraph(f"The {len(runs)} runs took {seconds / 60:.1f} minutes in all."))
    return "\n".join(text)


def record(config, runs_folder, blocks=BLOCKS):
    corners = load_corners(config)
    runs, results = [], []
    for block in blocks:
        mine = [read_run(Path(runs_folder), block.bench, corner) for corner in corners]
        runs += mine
        judged = [judge(block, run) for run in mine]
        results += [result for index in range(len(block.checks)) for result in (each[index] for each in judged)]
    return corners, runs, results


def main(argv):
    if len(argv) != 4:
        print("usage: crossings.py CONFIG RUNS OUT", file=sys.stderr)
        return 2
    config, runs_folder, out = argv[1:]
    try:
        corners, runs, results = record(config, runs_folder)
        text = render(config, corners, runs, results, tree(runs_folder))
    except RecordError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 2
    Path(out).write_text(text)

    misses = [result for result in results if failed(result.verdict)]
    for result in misses:
        print(f"crossings: {result.block.bench} {result.corner} {result.check.figure} "
              f"{number(result.value)} {result.check.limit}: {result.verdict}")
    print(f"crossings: {len(misses)} of {len(results)} checks failed, record in {out}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
