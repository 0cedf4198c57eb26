#!/usr/bin/env python3
# ==========================================================================
# characterise.py  Block runs that set the model's parameters
# ==========================================================================
"""Runs the three characterisation decks of the model at the corner that
signoff sets, with the bit-line, word-line and row-supply wiring of the
extracted array, and writes the model's parameter file.

Usage: characterise.py PARAMS_FILE [FOLDER]; the folder defaults to
$SIGNOFF_DIR/characterise."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import decks  # noqa: E402
from waves import MeasureError, supply  # noqa: E402

# Pelgrom coefficient of the threshold of nfet_01v8_lvt, in mV um
THRESHOLD_MISMATCH_MV_UM = 5.456

TIMING = ["t_clk_en_ns", "t_en_vsel_ns", "t_vsel_wl_ns", "t_wl_open0_ns", "t_wlf_se_ns",
          "t_se_dout_ns", "split0_mv", "bl_high_mv", "bl_slew_mv_per_ns", "imbalance_mv",
          "t_flip_ns", "t_write_pulse0_ns"]
TAPS = ["t_tap_step_ns"]
LEAKAGE = [f"i_{part}_ua_{state}" for state in ("rrdv", "vddh")
           for part in ("cells", "column", "switch_vddh", "switch_vddl", "periphery", "replica_vddl")]


# --------------------------------------------------------------------------
# Netlist figures
# --------------------------------------------------------------------------
def pair_sigma_mv(text):
    """Offset sigma of the sense amplifier's input pair from its W and L."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "ninrow_sa"
        elif inside and words[0].lower() == "xin0":
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                area = float(sizes["w"]) * float(sizes["l"])
            except (KeyError, ValueError):
                break
            return math.sqrt(2) * THRESHOLD_MISMATCH_MV_UM / math.sqrt(area)
    raise MeasureError("no input device xin0 with w and l in ninrow_sa")


def wiring(text):
    """Wiring of row 5 and of column 5, which has a column on both sides."""
    bit_line = 0.5 * (decks.wiring_ff(text, "bl5") + decks.wiring_ff(text, "blb5"))
    return {"cbl": f"{bit_line:.3f}f",
            "cpair": f"{decks.wiring_ff(text, 'bl5', other='blb5'):.3f}f",
            "cnext": f"{decks.wiring_ff(text, 'bl5', other='blb4'):.3f}f",
            "cwl": f"{decks.wiring_ff(text, 'wl5'):.3f}f",
            "cvcell": f"{decks.wiring_ff(text, 'vcell5'):.3f}f"}


# --------------------------------------------------------------------------
# Block runs
# --------------------------------------------------------------------------
def characterise(folder, leakage=True, timing=True):
    """The parameters of this corner; the trim search alone needs no leakage,
    and the idle power no timing."""
    netlist = Path(decks.environment("SIGNOFF_NETLIST")).read_text()
    params = {"vdd_v": supply("SIGNOFF_VDD"), "vddl_v": supply("SIGNOFF_VDDL")}
    runs = []
    if timing:
        params["sigma_offset_mv"] = pair_sigma_mv(netlist)
        runs += [("char_timing", wiring(netlist), TIMING), ("char_taps", {}, TAPS)]
    if leakage:
        runs.append(("char_leakage", {}, LEAKAGE))
    for name, values, expected in runs:
        found = decks.run(ROOT / "model" / f"{name}.sp", folder, values, name)
        missing = [figure for figure in expected if figure not in found]
        if missing:
            raise MeasureError(f"{name} printed no {', '.join(missing)}; see {folder / (name + '.log')}")
        params.update({figure: found[figure] for figure in expected})
    return params


def write(params, path):
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        folder = Path(argv[2]) if len(argv) == 3 else Path(decks.environment("SIGNOFF_DIR")) / "characterise"
        params = characterise(folder)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    write(params, Path(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
