#!/usr/bin/env python3
# ==========================================================================
# characterise.py  Block runs that set the model's parameters
# ==========================================================================
"""Runs the block characterisation of the model at the corner that signoff
sets, with the bit-line, word-line and row-supply wiring of the extracted
array, and writes the model's parameter file.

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

# The two supplies that every stage is characterised at, in V
SUPPLIES = {"lo": 1.62, "hi": 1.98}

# the chain of control, replica and row runs, at each supply
BLOCKS = ["t_clk_en_ns", "t_en_vok_ns", "t_vok_wle_ns", "t_wle_rdone_ns", "t_tap_step_ns", "t_rdone_wle_ns",
          "t_rdone_wle_write_ns", "t_wle_wloff_ns", "t_wloff_se_ns", "t_wle_wl_ns", "t_wle_wlf_ns", "t_flip_ns",
          "t_en_vsel_ns", "t_vsel_vcell_ns", "vcell_at_wl_pct", "imbalance_mv", "e_read_pj", "e_write_pj",
          "e_din_pj", "e_ctrl_read_pj", "e_ctrl_write_pj", "e_replica_pj", "e_rowdec_pj", "e_row_supply_pj",
          "e_columns_read_pj", "e_columns_write_pj"]
EDGES = ["tpref", "spref", "tprer", "sprer", "tse", "sse", "tsef", "ssef", "twl", "swl", "twlf", "swlf",
         "tvs", "tvc", "tvcf", "svcf", "step"]
# the column runs, at each supply
COLUMNS = ["t_se_dout_ns", "t_se_dout_same_ns", "split0_mv", "split7_mv", "split_same0_mv", "split_same7_mv",
           "e_dout_pj"]
# The chain's second pass may move a stage by at most this from the first;
# more means that the first pass started too far from the corner's edges.
SETTLED_PS = 50.0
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
def expect(found, names, run, folder):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{run} printed no {', '.join(missing)}; see {folder / (run + '.log')}")


def timing_runs(folder, netlist, supplies):
    """Stage figures at the given supplies: the chain of control, replica and
    row runs, then the column runs on the edges that the chain gave."""
    wires = wiring(netlist)
    volts = list(supplies.values())
    found = decks.run(ROOT / "model" / "char_blocks.sp", folder,
                      dict(wires, supply_lo=f"{volts[0]}", supply_hi=f"{volts[-1]}", supplies=f"{len(volts)}"),
                      "char_blocks")
    params = {"sigma_offset_mv": pair_sigma_mv(netlist)}
    for suffix, volts in supplies.items():
        params[f"vdd_{suffix}_v"] = volts
        expect(found, [f"{name}_{suffix}" for name in BLOCKS + ["pass_change_ps"]]
               + [f"edge_{name}_{suffix}" for name in EDGES], "char_blocks", folder)
        change = found[f"pass_change_ps_{suffix}"]
        if change > SETTLED_PS:
            raise MeasureError(f"the second pass moved a stage by {change:.3g} ps at {volts} V, "
                               f"more than {SETTLED_PS:g} ps")
        params.update({f"{name}_{suffix}": found[f"{name}_{suffix}"] for name in BLOCKS})
        values = dict(wires, vdd=f"{volts}")
        values.update({name: f"{found[f'edge_{name}_{suffix}']:.6g}" for name in EDGES})
        run = f"char_columns_{suffix}"
        columns = decks.run(ROOT / "model" / "char_columns.sp", folder, values, run)
        expect(columns, COLUMNS, run, folder)
        params.update({f"{name}_{suffix}": columns[name] for name in COLUMNS})
    return params


def characterise(folder, leakage=True, timing=True, both=True):
    """The parameters of this corner; the trim search alone needs no leakage,
    and the idle power no timing. A bench that only needs the search's code
    characterises the stages at the corner's own supply alone, and the file
    then holds the same figures for both supplies."""
    netlist = Path(decks.environment("SIGNOFF_NETLIST")).read_text()
    params = {"vdd_v": supply("SIGNOFF_VDD"), "vddl_v": supply("SIGNOFF_VDDL")}
    if timing and both:
        params.update(timing_runs(folder, netlist, SUPPLIES))
    elif timing:
        own = timing_runs(folder, netlist, {"lo": params["vdd_v"]})
        params.update(own)
        params.update({name[:-3] + "_hi": value for name, value in own.items() if name.endswith("_lo")})
        params["vdd_hi_v"] = params["vdd_v"]
    if leakage:
        found = decks.run(ROOT / "model" / "char_leakage.sp", folder, {}, "char_leakage")
        expect(found, LEAKAGE, "char_leakage", folder)
        params.update({figure: found[figure] for figure in LEAKAGE})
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
