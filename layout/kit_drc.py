#!/usr/bin/env python3
# ==========================================================================
# kit_drc.py  The kit's full KLayout deck, front-end rules on, on the array
# ==========================================================================
"""Run the kit's sky130A.lydrc on a GDS with its front-end (FEOL) rules
switched on, and fail on any violation.

Usage: kit_drc.py LAYOUT.gds OUT_FOLDER

The sign-off's drc runs the kit's sky130A_mr.drc and Magic's rules; neither
has the rule lvtn.4b (lvtn encloses every gate by 0.18 um), which
sky130A.lydrc holds among its front-end rules. That deck ships with FEOL set
to false, so this script writes a copy with FEOL on and one thread into
OUT_FOLDER at run time, runs it in KLayout, and reads its report database.
The run fails when KLayout fails, when the report is missing or cannot be
read, when the front-end rules did not run (no lvtn.4b category), or when
any rule has a violation. Exit 0 only on a clean run.
"""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
# Categories that must be in the report: a front-end rule and a back-end
# rule, so that a deck that ran only one half is not read as clean.
REQUIRED = ("lvtn.4b", "m1.1")
TIMEOUT_S = 900      # about 8 s for the array on one thread
SHOWN = 3            # locations printed for each violated rule


class KitDrcError(Exception):
    """The deck could not be prepared, run or read."""


def deck_text(lydrc):
    """The DSL text of a KLayout .lydrc macro with FEOL on and one thread."""
    try:
        macro = ElementTree.parse(lydrc).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitDrcError(f"cannot read the deck {lydrc}: {error}") from error
    text = macro.findtext("text")
    if not text:
        raise KitDrcError(f"the deck {lydrc} holds no DRC text")
    text, feol = re.subn(r"^FEOL\s*=\s*(true|false)\b", "FEOL = true", text, flags=re.M)
    if feol != 1:
        raise KitDrcError(f"the deck {lydrc} sets FEOL {feol} times, not once")
    text, threads = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.M)
    if threads != 1:
        raise KitDrcError(f"the deck {lydrc} sets threads {threads} times, not once")
    return text


def read_report(path):
    """(rule names of the report, violations by rule, first locations by rule)."""
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitDrcError(f"cannot read the report {path}: {error}") from error
    categories, items = database.find("categories"), database.find("items")
    if categories is None or items is None:
        raise KitDrcError(f"the report {path} has no categories or no items section")
    rules = {category.findtext("name") for category in categories.findall("category")}
    counts, places = Counter(), {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise KitDrcError(f"the report {path} has an item of an unknown rule {rule!r}")
        counts[rule] += 1
        value = item.findtext("values/value") or "?"
        places.setdefault(rule, []).append(value.strip())
    return rules, counts, places


def verdict(rules, counts, places):
    """Report lines and whether the run is clean; raises where rules did not run."""
    missing = [rule for rule in REQUIRED if rule not in rules]
    if missing:
        raise KitDrcError(f"the report has no rule {', '.join(missing)}: the deck did not run in full")
    lines = [f"kit_drc: sky130A.lydrc, front- and back-end rules: {len(rules)} rules, "
             f"{sum(counts.values())} violations"]
    for rule in sorted(counts):
        shown = "; ".join(places[rule][:SHOWN])
        lines.append(f"  {rule}: {counts[rule]} at {shown}")
    clean = not counts
    lines.append("kit_drc: PASS" if clean else "kit_drc: FAIL")
    return lines, clean


def run(layout, out):
    """Runs the deck on layout into out; returns the report's path."""
    layout, out = Path(layout).resolve(), Path(out).resolve()
    if not layout.is_file():
        raise KitDrcError(f"the layout {layout} is missing; run 'make gds' first")
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "sky130A_feol.drc"
    report = out / "kit_drc.lyrdb"
    deck.write_text(deck_text(DECK))
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={report}"]
    try:
        ran = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitDrcError(f"klayout did not finish: {error}") from error
    (out / "kit_drc.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise KitDrcError(f"klayout exited {ran.returncode}; see {out / 'kit_drc.log'}")
    return report


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines, clean = verdict(*read_report(run(argv[1], argv[2])))
    except KitDrcError as error:
        print(f"kit_drc: ERROR {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
