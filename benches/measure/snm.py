#!/usr/bin/env python3
# ==========================================================================
# snm.py  Butterfly noise margin of one cell
# ==========================================================================
"""Largest square in each lobe of a cell's butterfly.

The deck writes two transfer curves of the same instance: ``snm_q.dat``
(q forced, qb read) and ``snm_qb.dat`` (qb forced, q read). Both are turned
by 45 degrees, and the largest square in a lobe has a side equal to the
widest gap between the curves along the diagonal, divided by sqrt(2).

Usage: python3 benches/measure/snm.py hold|read [DIR]
DIR defaults to $SIGNOFF_DIR.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

FIGURES = {"hold": "snm_mv", "read": "rnm_mv"}
CURVE_Q = "snm_q.dat"
CURVE_QB = "snm_qb.dat"
MIN_POINTS = 50
GRID_POINTS = 4001


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Curve files
# --------------------------------------------------------------------------
def read_curve(path):
    """Return (forced, read) columns of a wrdata file, header optional."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if rows or number > 1:
                raise MeasureError(f"{path}:{number} is not numeric")
            continue
        if len(values) != 2:
            raise MeasureError(f"{path}:{number} has {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path} has {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} is not one rising sweep")
    return data[:, 0], data[:, 1]


# --------------------------------------------------------------------------
# Largest squares
# --------------------------------------------------------------------------
def lobe_margins(q_forced, qb_read, qb_forced, q_read):
    """Return the sides of the largest squares in both lobes, in volts.

    The first is the lobe that holds q high (q = 1), the second q low. A
    lobe that has closed gives zero or a negative side.
    """
    root2 = math.sqrt(2.0)

    # both curves in the (q, qb) plane, turned by 45 degrees
    u_first = (q_forced - qb_read) / root2
    v_first = (q_forced + qb_read) / root2
    u_second = (q_read - qb_forced) / root2
    v_second = (q_read + qb_forced) / root2

    order = np.argsort(u_first, kind="stable")
    u_first, v_first = u_first[order], v_first[order]
    order = np.argsort(u_second, kind="stable")
    u_second, v_second = u_second[order], v_second[order]

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(grid, u_second, v_second) - np.interp(grid, u_first, v_first)

    # In the q = 1 lobe the forced-q curve runs below the other one. The
    # lobes are told apart by the sign of the gap, not by u, because
    # mismatch moves the middle crossing off the diagonal.
    return gap.max() / root2, (-gap).max() / root2


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print("usage: snm.py hold|read [DIR]", file=sys.stderr)
        return 2
    figure = FIGURES[argv[1]]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        q_forced, qb_read = read_curve(Path(folder) / CURVE_Q)
        qb_forced, q_read = read_curve(Path(folder) / CURVE_QB)
        high, low = lobe_margins(q_forced, qb_read, qb_forced, q_read)
    except MeasureError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"{figure}_q1 = {high * 1e3:.2f}")
    print(f"{figure}_q0 = {low * 1e3:.2f}")
    print(f"{figure} = {min(high, low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
