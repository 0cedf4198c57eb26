# ==========================================================================
# decks.py  Decks of the command benches, and their figures
# ==========================================================================
"""A command bench simulates the project's own decks through the header and
cell netlist that signoff writes for its corner. The deck's .lib line and its
includes of the listed cells are dropped, the levels above them are inlined,
and the parameters that the corner or the caller sets replace the deck's."""

import os
import re
import subprocess
from pathlib import Path

from waves import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)


# --------------------------------------------------------------------------
# Netlist of the corner
# --------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def netlist_cells(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def wiring_ff(text, node, cell="ninrow_array", other=None):
    """Sum of the extracted capacitors of one net of a cell, in fF, or of
    those between it and one other net."""
    inside, total, found = False, 0.0, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Cc" and len(words) >= 4 and node in words[1:3] \
                and (other is None or other in words[1:3]):
            try:
                total += float(words[3])
            except ValueError:
                raise MeasureError(f"capacitor line not understood: {line.strip()}") from None
            found = True
    if not found:
        raise MeasureError(f"no extracted capacitor on {node}{' to ' + other if other else ''} in {cell}")
    return total * 1e15


# --------------------------------------------------------------------------
# Deck assembly
# --------------------------------------------------------------------------
def set_params(line, values, drop):
    """A .param line with the given values replaced and the names in drop removed."""
    match = PARAM.match(line)
    kept = []
    for item in match.group(1).split():
        name = item.split("=", 1)[0].lower()
        if name in drop:
            continue
        kept.append(f"{name}={values[name]}" if name in values else item)
    return ".param " + " ".join(kept) if kept else ""


def inline(path, cells, values, drop, seen):
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"^\s*\.lib\s", line, re.IGNORECASE):
            continue
        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.stem.lower() in cells or target in seen:
                continue
            if not target.is_file():
                raise MeasureError(f"{path}: include {include.group(1)} is missing")
            seen.add(target)
            lines += inline(target, cells, values, drop, seen)
            continue
        if PARAM.match(line):
            line = set_params(line, values, drop)
        lines.append(line)
    return lines


def assemble(deck, values=None, extra=()):
    """The deck's text for this corner, with the given .param values and any
    extra lines after the header and netlist."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    cells = netlist_cells(Path(netlist).read_text())
    drop = {match.group(1).lower()
            for line in Path(header).read_text().splitlines()
            for item in (PARAM.match(line).group(1).split() if PARAM.match(line) else [])
            for match in [re.match(r"([^=]+)=", item)] if match}
    values = {name.lower(): value for name, value in (values or {}).items()}
    drop -= set(values)
    text = deck.read_text().splitlines()
    body = inline(deck.resolve(), cells, values, drop, set())
    return "\n".join([text[0], f".include {header}", f".include {netlist}"] + list(extra) + body[1:]) + "\n"


def run(deck, folder, values=None, name="run", extra=()):
    """Simulate the deck in folder and return the figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{name}.sp"
    source.write_text(assemble(deck, values, extra))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or failed(text):
        raise MeasureError(f"ngspice failed on {source}, see {log}")
    return figures(text)


def failed(text):
    """An ngspice log with an error, or a control-block expression that named
    a vector that does not exist, which ngspice only warns about."""
    return bool(re.search(r"^\s*error|vector \S+ is not available|no such vector", text,
                          re.IGNORECASE | re.MULTILINE))


def figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found
