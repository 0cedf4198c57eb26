#!/usr/bin/env python3
# ==========================================================================
# energy.py  Energy of a write and read pair by block and net
# ==========================================================================
"""The energy bench runs the rw_power stimulus on a copy of the macro top in
which every block draws VDDH through its own 0 V source, and every block's
connection to a net between blocks passes through a 0 V meter. The copy is
written from spice/ninrow.sp at each run.

A block is an instance with a vddh node. A net between blocks is one that
two or more blocks share, other than the supplies. The energy of a net is
VDDH times the charge that its driver delivers into it while that current is
positive, and the driver is taken to be the block that delivers the most.

Usage: energy.py                the command bench, at $SIGNOFF_TAPCODE or at
                                the code that the trim search keeps
       energy.py --measure [RUN_FOLDER]
                                the figures of a finished run, with the
                                supply from $SIGNOFF_VDD
"""

import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
import pattern  # noqa: E402
import power  # noqa: E402
import trimmed  # noqa: E402
from readback import sense_order  # noqa: E402
from waves import MeasureError, mean, report, run_folder, supply  # noqa: E402

TOP = ROOT / "spice" / "ninrow.sp"
DECK = ROOT / "benches" / "energy.sp"
TOP_CELL = "ninrow"
METERED_CELL = "ninrow_metered"
SPLIT = "vddh"
SUPPLIES = {"vddh", "vddl", "vss", "0"}
GROUND = {"vss": "0"}
PLAN = "energy_plan.json"
WAVES = "energy.txt"
SHOWN_NETS = 12
TOLERANCE = 1e-4         # share of the pin energy that the block sum may miss by
LINE = 100


# --------------------------------------------------------------------------
# Top netlist
# --------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: list = field(default_factory=list)


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = re.sub(r"(^|\s)\$.*$", "", line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError("a netlist begins with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def instance(card):
    words = card.split()
    params = [word for word in words[1:] if "=" in word]
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise MeasureError(f"instance line not understood: {card}")
    return Instance(words[0], positional[:-1], positional[-1], params)


def top(text, cell=TOP_CELL):
    """Ports of the cell and its body, instances parsed and other lines as they are."""
    ports, body, inside = None, [], False
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if ports is not None:
                raise MeasureError(f"{cell} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".subckt" and inside:
            raise MeasureError(f"a subcircuit is nested inside {cell}")
        elif keyword.startswith(".ends") and inside:
            inside = False
        elif inside:
            body.append(instance(card) if keyword.startswith("x") else card)
    if ports is None:
        raise MeasureError(f"no .subckt {cell} in the top netlist")
    if inside:
        raise MeasureError(f"{cell} has no .ends")
    return ports, body


# --------------------------------------------------------------------------
# Metered copy
# --------------------------------------------------------------------------
@dataclass
class Metered:
    ports: list
    supplies: list       # (block, its own VDDH port)
    meters: list         # (net, block, node on the block's side)
    lines: list


def wrap(words, first):
    """A card of the given words, continued at about LINE characters."""
    lines, current = [], first
    for word in words:
        if len(current) + 1 + len(word) > LINE and current.strip() != "+":
            lines.append(current)
            current = "+"
        current += " " + word
    return lines + [current]


def crossing_nets(body):
    """Nets shared by two or more blocks, in order of first use."""
    users = {}
    for item in body:
        if isinstance(item, Instance) and SPLIT in item.nodes:
            for node in dict.fromkeys(item.nodes):
                if node.lower() not in SUPPLIES:
                    users.setdefault(node, []).append(item.name)
    return [net for net, blocks in users.items() if len(blocks) > 1]


def metered(text, cell=TOP_CELL, name=METERED_CELL):
    """The copy of the top in which each block draws VDDH from its own port and
    meets every net between blocks through a 0 V meter of its own."""
    ports, body = top(text, cell)
    crossing = set(crossing_nets(body))
    taken = set(ports)
    for item in body:
        taken |= set(item.nodes if isinstance(item, Instance) else item.split()[1:])
    supplies, meters, instances, others = [], [], [], []

    def new_node(node):
        if node in taken:
            raise MeasureError(f"the metered copy needs the node {node}, which the top already uses")
        taken.add(node)
        return node

    for item in body:
        if not isinstance(item, Instance):
            others.append(item)
            continue
        if SPLIT not in item.nodes:
            instances += wrap(item.nodes + [item.cell] + item.params, item.name)
            continue
        port = new_node(f"{SPLIT}_{item.name}")
        supplies.append((item.name, port))
        sides = {}
        for net in dict.fromkeys(item.nodes):
            if net in crossing:
                sides[net] = new_node(f"{net}_{item.name}")
                meters.append((net, item.name, sides[net]))
        nodes = [port if node == SPLIT else sides.get(node, node) for node in item.nodes]
        instances += wrap(nodes + [item.cell] + item.params, item.name)

    lines = [f"* metered copy of {cell}, written by benches/measure/energy.py"]
    lines += wrap(ports + [port for _, port in supplies], f".subckt {name}")
    lines += instances + others
    lines.append("* meters on the nets between blocks")
    for net, block, side in meters:
        lines.append(f"vmeter_{net}_{block} {side} {net} 0")
    lines.append(f".ends {name}")
    return Metered(ports, supplies, meters, lines)


def deck_lines(copy, name=METERED_CELL):
    """The copy, its instance with a VDDH source for each block, and the saves
    of the meters."""
    lines = list(copy.lines) + ["", "* macro, each block on its own VDDH source"]
    lines += wrap([GROUND.get(port, port) for port in copy.ports] + [port for _, port in copy.supplies] + [name],
                  "xdut")
    lines += [f"vvddh_{block} vddh {port} 0" for block, port in copy.supplies]
    lines += wrap([f"i(vvddh_{block})" for block, _ in copy.supplies], ".save")
    lines += wrap([f"i(v.xdut.vmeter_{net}_{block})" for net, block, _ in copy.meters], ".save")
    return lines


def plan(copy, start, stop):
    """What the measurement reads: the window and the vector of each meter."""
    return {"window": [start, stop],
            "blocks": {block: f"vvddh_{block}#branch" for block, _ in copy.supplies},
            "meters": [[net, block, f"v.xdut.vmeter_{net}_{block}#branch"] for net, block, _ in copy.meters]}


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
PINS = {"vddh": "vddh", "i_vddh": "vvddh#branch", "vddl": "vddl", "i_vddl": "vvddl#branch",
        **{f"dout{bit}": f"dout{bit}" for bit in range(pattern.BITS)}}


def load_named(path):
    """(time, {name: values}) from a wrdata file written with one scale and a
    header of vector names."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as source:
        names = source.readline().split()
        try:
            table = numpy.loadtxt(source, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if len(names) < 2 or names[0] != "time" or table.shape[1] != len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns under {len(names)} names, or no time column")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise through the file")
    return time, {name.lower(): table[:, index] for index, name in enumerate(names)}


def vector(waves, name):
    if name.lower() not in waves:
        raise MeasureError(f"the run saved no vector {name}")
    return waves[name.lower()]


def positive_charge(time, current, start, stop):
    """Integral over [start, stop] of the current's positive part, with the
    wave taken as straight between the simulator's points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, current)
    before, after, step = values[:-1], values[1:], numpy.diff(points)
    high, low = numpy.maximum(before, after), numpy.minimum(before, after)
    whole = numpy.where(low >= 0, 0.5 * (before + after) * step, 0.0)
    # A step that crosses zero keeps the triangle above it.
    crossing = (high > 0) & (low < 0)
    part = numpy.where(crossing, 0.5 * high ** 2 / numpy.where(crossing, high - low, 1.0) * step, 0.0)
    return float(numpy.sum(whole + part))


def group(name):
    """Block name without its x and index (xcolumn12 is column)."""
    return re.sub(r"\d+$", "", name[1:] if name[:1].lower() == "x" else name)


def net_groups(nets):
    """Net or family of each net. A family that runs over every row or column
    (d0 to d15) is reported as one, named d0_15."""
    families = {}
    for net in nets:
        match = re.fullmatch(r"(.*?)(\d+)", net)
        if match:
            families.setdefault(match.group(1), set()).add(int(match.group(2)))
    whole = {stem for stem, indices in families.items() if indices == set(range(pattern.WORDS))}
    named = {}
    for net in nets:
        match = re.fullmatch(r"(.*?)(\d+)", net)
        named[net] = f"{match.group(1)}0_{pattern.WORDS - 1}" if match and match.group(1) in whole else net
    return named


def drivers(meters, charges):
    """Largest charge that any block delivers into each net, with that block."""
    found = {}
    for net, block, name in meters:
        if charges[name] < 0:
            raise MeasureError(f"{name} delivers a negative charge, which a positive part cannot")
        if net not in found or charges[name] > found[net][1]:
            found[net] = (block, charges[name])
    return found


def ranked(energies):
    """(name, energy) from the largest down."""
    return sorted(energies.items(), key=lambda item: item[1], reverse=True)


def pairs_in(start, stop):
    pairs = (stop - start) / (2 * pattern.PERIOD_NS * 1e-9)
    if abs(pairs - round(pairs)) > 1e-6 or round(pairs) < 1:
        raise MeasureError(f"the window holds {pairs:g} write and read pairs, not a whole number")
    return round(pairs)


def energy_figures(layout, time, waves, pins):
    """Figures in pJ a write and read pair over the window of rw_power."""
    start, stop = layout["window"]
    pairs = pairs_in(start, stop)
    vddh = vector(waves, PINS["vddh"])

    blocks = {}
    for block, name in layout["blocks"].items():
        energy = mean(time, vddh * vector(waves, name), start, stop) * (stop - start) * 1e12 / pairs
        blocks[group(block)] = blocks.get(group(block), 0.0) + energy
    returned = vector(waves, PINS["vddl"]) * -vector(waves, PINS["i_vddl"])
    vddl = mean(time, returned, start, stop) * (stop - start) * 1e12 / pairs
    total = sum(blocks.values()) + vddl
    at_pins = pins["power_uw"] * 1e-6 * 2 * pattern.PERIOD_NS * 1e-9 * 1e12
    if abs(total - at_pins) > TOLERANCE * abs(at_pins):
        raise MeasureError(f"the blocks add up to {total:.4g} pJ against {at_pins:.4g} pJ at the pins")

    level = mean(time, vddh, start, stop)
    charges = {name: positive_charge(time, vector(waves, name), start, stop) for _, _, name in layout["meters"]}
    named = net_groups(list(dict.fromkeys(net for net, _, _ in layout["meters"])))
    families = {}
    for net, (_, charge) in drivers(layout["meters"], charges).items():
        families[named[net]] = families.get(named[net], 0.0) + level * charge * 1e12 / pairs

    found = {f"energy_{name}_pj": value for name, value in ranked(blocks)}
    found["energy_vddl_pj"] = vddl
    found["energy_total_pj"] = total
    found["energy_pins_pj"] = at_pins
    found["energy_difference_pj"] = total - at_pins
    found["power_uw"] = pins["power_uw"]
    for name, value in ranked(families)[:SHOWN_NETS]:
        found[f"net_{name}_pj"] = value
    return found


def read_plan(folder):
    path = folder / PLAN
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        layout = json.loads(path.read_text())
        start, stop = (float(value) for value in layout["window"])
        blocks, meters = dict(layout["blocks"]), [(str(net), str(block), str(name))
                                                  for net, block, name in layout["meters"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path} is not understood: {error}") from None
    if not blocks or not meters:
        raise MeasureError(f"{path} names no block or no net")
    return {"window": (start, stop), "blocks": blocks, "meters": meters}


def measure(folder):
    layout = read_plan(folder)
    accesses = pattern.rw_power()
    if power.window(accesses) != layout["window"]:
        raise MeasureError("the run's window is not the one that rw_power averages")
    sense_order(folder / "run.log", accesses)
    time, waves = load_named(folder / WAVES)
    pins = power.figures(time, {name: vector(waves, saved) for name, saved in PINS.items()},
                         supply("SIGNOFF_VDD"), accesses)
    return energy_figures(layout, time, waves, pins)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------
def simulate(folder, code):
    start, stop = power.window(pattern.rw_power())
    copy = metered(TOP.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / PLAN).write_text(json.dumps(plan(copy, start, stop), indent=1) + "\n")
    decks.run(DECK, folder, trimmed.corner_values(DECK, code), extra=deck_lines(copy))


def bench(folder):
    code = trimmed.fixed_code()
    if code is None:
        found = trimmed.search(folder)
        code = int(found["kept_code"])
        print(f"trim_fail = {found['trim_fail']:g}")
    print(f"tap_code = {code}")
    simulate(folder, code)
    return measure(folder)


def main(argv):
    if len(argv) == 1:
        task = bench
    elif argv[1] == "--measure" and len(argv) <= 3:
        task = measure
    else:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        folder = run_folder(argv, 2) if task is measure else Path(decks.environment("SIGNOFF_DIR"))
    except MeasureError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return report("energy", task, folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
