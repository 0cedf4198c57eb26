#!/usr/bin/env python3
# ==========================================================================
# access.py  Read access time and bit-line split
# ==========================================================================
"""Figures of the read_access bench, from the waveforms that its deck writes.

Each read belongs to one read pattern of pattern.READ_PATTERNS by its word,
or to the group that a caller's grouping gives it (model_reads.py).
t_access_<pattern>_ns is the longest delay in the pattern's reads from the
clock's rising edge to a data-out bit crossing half supply, over every bit
that the read toggles. split_<pattern>_mv is the smallest bit-line
differential, taken in the direction of the data, at the moment sense enable
crosses half supply in any read of the pattern. t_access_ns is the longest
and split_mv the smallest of these over the patterns.
vcell_open_min_pct is the lowest supply of the addressed row, as a share of
VDDH, while its word line is above half supply in any read, and
vcell_at_wl_pct the lowest at the word line's rising half-supply crossing.
A read that returns a wrong word or a word of no pattern, a pattern with no
toggling read, a sense enable that rises before the word line has fallen
below half supply, or a precharge that returns before data out has settled
gives no figure.

Usage: access.py [RUN_FOLDER]; the folder defaults to $SIGNOFF_DIR and the
supply to $SIGNOFF_VDD.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from readback import HIGH, LOW  # noqa: E402
from waves import MeasureError, crossing, level_at, load, report, run_folder, supply  # noqa: E402

PROBES = ["clk", "se", "pre", "wl0", "wl15", "vcell0", "vcell15"]
VECTORS = PROBES + [f"dout{bit}" for bit in range(pattern.BITS)] + \
    [f"bl{bit}" for bit in range(pattern.BITS)] + [f"blb{bit}" for bit in range(pattern.BITS)]


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def word_pattern(access):
    return pattern.read_pattern(access.word)


def figures(time, waves, vdd, accesses, group_of=word_pattern, groups=tuple(pattern.READ_PATTERNS)):
    half, period = 0.5 * vdd, pattern.PERIOD_NS * 1e-9
    delays = {name: [] for name in groups}
    splits = {name: [] for name in groups}
    supplies, opening, previous = [], [], None
    for index, access in enumerate(accesses):
        if access.write:
            continue
        group = group_of(access)
        if group is None:
            raise MeasureError(f"read of row {access.row} in access {index}: word {access.word:#06x} is in no read pattern")
        if group not in delays:
            raise MeasureError(f"read of row {access.row} in access {index}: group {group} is not measured")
        nominal = pattern.rise_ns(index) * 1e-9
        edge = crossing(time, waves["clk"], half, True, nominal - 0.25 * period, nominal + 0.25 * period)
        if edge is None:
            raise MeasureError(f"no rising clock edge near {nominal:g} s")
        end = edge + period

        sample = pattern.sample_ns(index) * 1e-9
        for bit in range(pattern.BITS):
            level, expected = level_at(time, waves[f"dout{bit}"], sample), (access.word >> bit) & 1
            if not (level > HIGH * vdd if expected else level < LOW * vdd):
                raise MeasureError(f"read of row {access.row} at {edge:g} s: dout{bit} is {level:.3f} V, expected {expected}")

        word_line = crossing(time, waves[f"wl{access.row}"], half, True, edge, end)
        sense = crossing(time, waves["se"], half, True, edge, end)
        if word_line is None or sense is None:
            raise MeasureError(f"read of row {access.row} at {edge:g} s: no word line or sense enable")
        closed = crossing(time, waves[f"wl{access.row}"], half, False, word_line, end)
        if closed is None:
            raise MeasureError(f"read of row {access.row} at {edge:g} s: the word line never closed")
        if sense <= closed:
            raise MeasureError(f"read of row {access.row} at {edge:g} s: sense enable rose before the word line closed")

        row_supply = waves[f"vcell{access.row}"]
        inside = row_supply[(time > word_line) & (time < closed)]
        ends = [level_at(time, row_supply, word_line), level_at(time, row_supply, closed)]
        supplies.append(min(ends + list(inside)) / vdd)
        opening.append(ends[0] / vdd)

        for bit in range(pattern.BITS):
            sign = 1 if (access.word >> bit) & 1 else -1
            splits[group].append(sign * (level_at(time, waves[f"bl{bit}"], sense) - level_at(time, waves[f"blb{bit}"], sense)))

        precharge = crossing(time, waves["pre"], half, True, edge, end)
        if precharge is None:
            raise MeasureError(f"read of row {access.row} at {edge:g} s: the precharge never returned")
        if previous is not None and previous != access.word:
            for bit in range(pattern.BITS):
                if (previous >> bit) & 1 == (access.word >> bit) & 1:
                    continue
                out = crossing(time, waves[f"dout{bit}"], half, bool((access.word >> bit) & 1), edge, end)
                if out is None:
                    raise MeasureError(f"read of row {access.row} at {edge:g} s: dout{bit} never crossed")
                if out >= precharge:
                    raise MeasureError(f"read of row {access.row} at {edge:g} s: precharge returned before dout{bit} settled")
                delays[group].append(out - edge)
        previous = access.word
    for name in groups:
        if not delays[name]:
            raise MeasureError(f"no read of the {name} pattern toggled a data-out bit")
    access_ns = {name: max(values) * 1e9 for name, values in delays.items()}
    split_mv = {name: min(values) * 1e3 for name, values in splits.items()}
    found = {"t_access_ns": max(access_ns.values()), "split_mv": min(split_mv.values()),
             "vcell_open_min_pct": min(supplies) * 100, "vcell_at_wl_pct": min(opening) * 100}
    found.update({f"t_access_{name}_ns": value for name, value in access_ns.items()})
    found.update({f"split_{name}_mv": value for name, value in split_mv.items()})
    return found


def main(argv):
    if len(argv) > 2:
        print("usage: access.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    return report("access", lambda folder: figures(*load(folder / "access.txt", VECTORS), supply("SIGNOFF_VDD"),
                                                   pattern.read_access()), run_folder(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
