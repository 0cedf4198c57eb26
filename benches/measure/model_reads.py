#!/usr/bin/env python3
# ==========================================================================
# model_reads.py  Transistor reads that the model is compared with
# ==========================================================================
"""Figures of the model_reads bench, from the waveforms that its deck writes.

Reads at the deck's tapcode are grouped by read pattern, and the checker
reads at each code of pattern.MODEL_CODES form a group of their own (code0,
code7). Every figure is taken as access.py takes it, and refused where
access.py refuses it.

Usage: model_reads.py [RUN_FOLDER]; the folder defaults to $SIGNOFF_DIR and
the supply to $SIGNOFF_VDD.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import access  # noqa: E402
import pattern  # noqa: E402
from waves import load, report, run_folder, supply  # noqa: E402

GROUPS = tuple(pattern.READ_PATTERNS) + tuple(f"code{code}" for code in pattern.MODEL_CODES)
FIGURES = ["t_access_checker_ns", "split_checker_mv", "t_access_same_ns", "split_same_mv",
           "t_access_code0_ns", "split_code0_mv", "t_access_code7_ns", "split_code7_mv",
           "vcell_open_min_pct", "vcell_at_wl_pct"]


def read_group(read):
    """The read's pattern at the deck's tapcode, else its fixed code."""
    name = pattern.read_pattern(read.word)
    if name is None or read.code is None:
        return name
    return f"code{read.code}"


def measure(folder):
    found = access.figures(*load(folder / "model_reads.txt", access.VECTORS), supply("SIGNOFF_VDD"),
                           pattern.model_reads(), read_group, GROUPS)
    return {name: found[name] for name in FIGURES}


def main(argv):
    if len(argv) > 2:
        print("usage: model_reads.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("model_reads", measure, run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
