#!/usr/bin/env python3
# ==========================================================================
# trimmed.py  Transistor benches at the trimmed tap code
# ==========================================================================
"""Characterises the blocks at signoff's corner, runs the trim search on the
model in Icarus, and simulates a transistor deck at the code that it keeps.
A run whose corner sets tapcode takes that code and runs no search.

Usage: trimmed.py BENCH [POST ...]   benches/BENCH.sp, then the POST command
       trimmed.py --model            the model bench: its figures at codes 0
                                     and 7 and at the kept code, and its read
                                     access against the extracted macro's at
                                     the kept code, at codes 0 and 7 and on
                                     the same-word pattern
       trimmed.py --power            rw_power with the model's power beside
                                     it
       trimmed.py --idle             the model's idle power from the leakage
                                     runs alone, for sweeps outside CI
       trimmed.py --settled          idle power of the extracted macro from a
                                     settled start, beside the model's
"""

import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import decks  # noqa: E402
import settled  # noqa: E402
from waves import MeasureError  # noqa: E402

SEARCH = ["rtl/ninrow_trim.sv", "model/ninrow_model.sv", "benches/trim_search.sv"]
IDLE = ["model/ninrow_model.sv", "benches/idle_power.sv"]
POWER = ["model/ninrow_model.sv", "benches/model_power.sv"]
IDLE_FIGURES = ["idle_power_rrdv_uw", "idle_power_vddh_uw", "idle_power_ratio"]
READS_POST = "python3 benches/measure/model_reads.py"
POWER_POST = "python3 benches/measure/power.py"
# Each model figure of the search bench against the transistor figure of
# the model_reads deck, and the name of their error. The kept code's
# checkerboard access is the locked row's.
COMPARED = [("access_ns", "t_access_checker_ns", "access_error_pct"),
            ("access_same_ns", "t_access_same_ns", "access_same_error_pct"),
            ("access_code0_ns", "t_access_code0_ns", "access_code0_error_pct"),
            ("access_code7_ns", "t_access_code7_ns", "access_code7_error_pct")]


# --------------------------------------------------------------------------
# Search on the model
# --------------------------------------------------------------------------
def icarus(sources, params, folder, name, extra=()):
    """The log of an Icarus bench run on the model with the given parameters."""
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    with log.open("w") as output:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in sources],
                               stdout=output, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise MeasureError(f"iverilog failed, see {log}")
        ran = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}"] + list(extra), stdout=output,
                             stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise MeasureError(f"{name} stopped, see {log}")
    return log.read_text()


def search(folder, leakage=False, both=False):
    """The figures that the search bench prints for this corner's parameters,
    characterised at both supplies for the model's own benches and at the
    corner's supply alone for a bench that only needs the code."""
    params = folder / "model.params"
    characterise.write(characterise.characterise(folder / "characterise", leakage, both=both), params)
    return search_figures(icarus(SEARCH, params, folder, "search"))


def model_power(folder, code):
    """The model's power over the rw_power accesses, from the parameters
    that the search wrote."""
    text = icarus(POWER, folder / "model.params", folder, "model_power", [f"+tap_code={code}"])
    found = decks.figures(text)
    if "FATAL" in text or "model_power_uw" not in found:
        raise MeasureError(f"the model's power bench printed no model_power_uw, see {folder / 'model_power.log'}")
    return found


def search_figures(text):
    """The figures of a finished search log, with a kept code from 0 to 7."""
    if "FATAL" in text or "$finish called" not in text:
        raise MeasureError("the trim search did not finish")
    found = decks.figures(text)
    for name in ("kept_code", "first_code", "trim_fail", "access_ns"):
        if name not in found:
            raise MeasureError(f"the trim search printed no {name}")
    if found["kept_code"] not in range(8):
        raise MeasureError(f"kept code {found['kept_code']:g} is not a code from 0 to 7")
    return found


def error_pct(model, transistor, what="transistor access time"):
    """A model figure against the transistors', as a share of the latter."""
    if transistor <= 0:
        raise MeasureError(f"{what} {transistor:g} is not positive")
    return 100 * abs(model - transistor) / transistor


# --------------------------------------------------------------------------
# Transistor deck
# --------------------------------------------------------------------------
def corner_values(deck, code):
    """tapcode, and every parameter of the deck that the corner sets by 'at'."""
    values = {"tapcode": str(code)}
    for line in deck.read_text().splitlines():
        match = decks.PARAM.match(line)
        if not match:
            continue
        for item in match.group(1).split():
            name = item.split("=", 1)[0].lower()
            setting = os.environ.get(f"SIGNOFF_{name.upper()}")
            if name not in ("tapcode", "vdd", "vddl") and setting:
                values[name] = setting
    return values


def transistor(bench, code, folder, post):
    """Simulates benches/BENCH.sp at the code and returns what its post printed,
    or the deck's own figures where it has no post."""
    deck = ROOT / "benches" / f"{bench}.sp"
    found = decks.run(deck, folder, corner_values(deck, code))
    if not post:
        return "".join(f"{name} = {value:.6g}\n" for name, value in found.items())
    result = subprocess.run(shlex.split(post), cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{post} failed")
    return result.stdout


def fixed_code():
    """The code that the run pins, or None. signoff hands a whole number from
    the command line as a float ('1.0'), so that form is taken too."""
    setting = os.environ.get("SIGNOFF_TAPCODE")
    if setting is None:
        return None
    try:
        value = float(setting)
    except ValueError:
        value = None
    if value is None or value != int(value) or int(value) not in range(8):
        raise MeasureError(f"SIGNOFF_TAPCODE is {setting!r}, not a code from 0 to 7")
    return int(value)


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------
def trimmed_bench(bench, post, folder):
    code = fixed_code()
    if code is None:
        found = search(folder)
        code = int(found["kept_code"])
        print(f"trim_fail = {found['trim_fail']:g}")
    print(f"tap_code = {code}")
    print(transistor(bench, code, folder, post), end="")


def model_bench(folder):
    found = search(folder, leakage=True, both=True)
    code = int(found["kept_code"])
    printed = decks.figures(transistor("model_reads", code, folder, READS_POST))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for model, measured, error in COMPARED:
        if model not in found:
            raise MeasureError(f"the search bench printed no {model}")
        if measured not in printed:
            raise MeasureError(f"the transistor reads printed no {measured}")
        print(f"{measured} = {printed[measured]:.6g}")
        print(f"{error} = {error_pct(found[model], printed[measured]):.4g}")


def power_bench(folder):
    """rw_power at the kept code, with the model's power for the same
    accesses and its error."""
    found = search(folder, leakage=True, both=True)
    code = int(found["kept_code"])
    print(f"trim_fail = {found['trim_fail']:g}")
    print(f"tap_code = {code}")
    printed = decks.figures(transistor("rw_power", code, folder, POWER_POST))
    if "power_uw" not in printed:
        raise MeasureError("the transistor run printed no power_uw")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    modelled = model_power(folder, code)
    for name, value in modelled.items():
        print(f"{name} = {value:.6g}")
    print(f"model_power_error_pct = "
          f"{error_pct(modelled['model_power_uw'], printed['power_uw'], 'transistor power'):.4g}")


def model_idle(folder):
    """The model's idle figures at this corner, from its leakage runs."""
    params = folder / "model.params"
    characterise.write(characterise.characterise(folder / "characterise", timing=False), params)
    text = icarus(IDLE, params, folder, "idle")
    found = decks.figures(text)
    missing = [name for name in IDLE_FIGURES if name not in found]
    if "FATAL" in text or missing:
        raise MeasureError(f"the idle power bench printed no {', '.join(missing) or 'figures'}, see {folder / 'idle.log'}")
    return found


def idle_bench(folder):
    for name, value in model_idle(folder).items():
        print(f"{name} = {value:.6g}")


def settled_bench(folder):
    """Idle power of the extracted macro from a settled start, with the
    model's beside it and the model's error in each state."""
    decks.run(ROOT / "benches" / "idle_settled.sp", folder)
    measured = settled.measure(folder)
    found = model_idle(folder / "model")
    model = {"power_rrdv_nw": found["idle_power_rrdv_uw"] * 1e3, "power_vddh_nw": found["idle_power_vddh_uw"] * 1e3,
             "power_ratio": found["idle_power_ratio"]}
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    for state in settled.STATES:
        name = f"power_{state}_nw"
        print(f"model_error_{state}_pct = {error_pct(model[name], measured[name], f'transistor {name}'):.4g}")


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        folder = Path(decks.environment("SIGNOFF_DIR"))
        if argv[1] == "--model":
            model_bench(folder)
        elif argv[1] == "--power":
            power_bench(folder)
        elif argv[1] == "--idle":
            idle_bench(folder)
        elif argv[1] == "--settled":
            settled_bench(folder)
        else:
            trimmed_bench(argv[1], " ".join(argv[2:]), folder)
    except MeasureError as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
