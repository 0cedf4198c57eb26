#!/usr/bin/env python3
# ==========================================================================
# ninrow_array.py  Draws the cell array and its row switches
# ==========================================================================
"""Write the GDS of ninrow_array: 16 x 16 ninrow_bitcell and one
ninrow_vcell_switch at the right end of each row.

Usage: ninrow_array.py [OUTPUT.gds]; the default is build/layout/ninrow_array.gds
under the project's root. Coordinates are in um, and every vertex must lie
on the 5 nm grid.
"""

import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 16
ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "ninrow_array.gds"

# --------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# --------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LVTN  = (125, 44)
TEXT  = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5)}
LAYERS = {}          # layer index of each pair in the layout being written

# --------------------------------------------------------------------------
# Pitch, tracks and rails
# --------------------------------------------------------------------------
PITCH_X    = 2.64
PITCH_Y    = 3.75
SWITCH_GAP = 0.50    # room for the vss track beside the last blb
GRID_NM    = 5

# Bit-line tracks are spaced evenly across the row, so that a line couples as
# little to the next column's lines as to its own complement.
BL_X  = 0.655
BLB_X = 1.975
TRACK = 0.26

# rails of a row in metal 1 (bottom, top)
VSS_RAIL   = (0.06, 0.35)
WL_RAIL    = (0.62, 0.91)
VCELL_RAIL = (3.20, 3.49)

# Storage nodes are labelled with the schematic's instance names, which the
# extraction turns into xcell_r0_c0_q, so that benches can preload and probe
# them even where the layout does not match.
NODE_LABEL = "xcell_r{row}_c{column}/{node}"


def nm(value):
    units = round(value * 1000)
    if units % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID_NM} nm grid")
    return units


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYERS[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def label(cell, layer, text, x, y):
    cell.shapes(LAYERS[TEXT[layer]]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def contact(cell, cut, x, y, size=0.17):
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# --------------------------------------------------------------------------
# Bitcell
# --------------------------------------------------------------------------
# Diffusion runs along the row and every gate is vertical poly. From left to
# right: bl contact, pass gate, q, inverter gate qb, shared sources, inverter
# gate q, qb, pass gate, blb contact. The pull-ups sit above in the row's
# n-well, and the cross-coupling runs in li between the two bands, so the
# cell is mirror-symmetric and bl and blb see the same load.
def draw_bitcell(cell):
    left = 0.20    # left edge of the bl contact
    n0 = 0.62      # bottom of the n-diffusion band
    p0 = 1.89      # bottom of the p-diffusion band, above n0
    axis = left + 1.115

    def at(offset):
        return left + offset

    def mirror(x):
        return 2 * axis - x

    def centre(column):
        return (column[0] + column[1]) / 2

    # columns (left, right) of contacts and gates
    c0 = (at(0.00), at(0.17))
    g0 = (at(0.23), at(0.41))
    c1 = (at(0.47), at(0.64))
    g1 = (at(0.82), at(0.97))
    c2 = (at(1.03), at(1.20))
    c3, g2, g3, c4 = ((mirror(x2), mirror(x1)) for x1, x2 in (c1, g1, g0, c0))
    jog = at(0.56)          # pass-gate width steps up to the pull-down's here
    q_line = n0 + 1.115     # q to the gate of the right inverter
    qb_line = n0 + 1.57     # qb to the gate of the left inverter

    # wells and implants
    rect(cell, NWELL, 0, n0 + 1.47, PITCH_X, n0 + p0 + 1.16)
    rect(cell, PSDM, 0, n0 - 0.685, PITCH_X, n0 - 0.135)
    rect(cell, NSDM, 0, n0 - 0.135, PITCH_X, n0 + 0.965)
    # lvtn encloses every n gate by 0.18 um (lvtn.4b), from the pull-downs'
    # diffusion at n0 to the top of the n band at n0 + 0.84
    rect(cell, LVTN, 0, n0 - 0.18, PITCH_X, n0 + 1.02)
    rect(cell, PSDM, 0, n0 + p0 - 0.125, PITCH_X, n0 + p0 + 0.555)
    rect(cell, NSDM, 0, n0 + p0 + 0.555, PITCH_X, n0 + p0 + 1.105)

    # n-diffusion, pass gates on its upper half
    rect(cell, DIFF, c0[0] - 0.06, n0 + 0.42, jog, n0 + 0.84)
    rect(cell, DIFF, jog, n0, mirror(jog), n0 + 0.84)
    rect(cell, DIFF, mirror(jog), n0 + 0.42, c4[1] + 0.06, n0 + 0.84)

    # p-diffusion, substrate tap, well tap
    rect(cell, DIFF, c1[0] - 0.06, n0 + p0, c3[1] + 0.06, n0 + p0 + 0.42)
    rect(cell, TAP, 0.15, n0 - 0.56, PITCH_X - 0.15, n0 - 0.27)
    rect(cell, TAP, 0.18, n0 + p0 + 0.69, PITCH_X - 0.18, n0 + p0 + 0.98)

    # gates
    for gate in (g1, g2):
        rect(cell, POLY, gate[0], n0 - 0.13, gate[1], n0 + p0 + 0.55)
    for gate in (g0, g3):
        rect(cell, POLY, gate[0], n0 - 0.02, gate[1], n0 + 0.97)

    # word-line contacts beside the pass gates, under their diffusion
    for x in (at(0.285), mirror(at(0.285))):
        rect(cell, POLY, x - 0.135, n0 - 0.02, x + 0.135, n0 + 0.31)
        rect(cell, NPC, x - 0.185, n0 - 0.04, x + 0.185, n0 + 0.33)
        contact(cell, LICON, x, n0 + 0.145)
        rect(cell, LI, x - 0.165, n0 + 0.04, x + 0.165, n0 + 0.25)
        contact(cell, MCON, x, n0 + 0.145)

    # cross-coupling contacts on the inverter gates
    for gate, y in ((g1, qb_line), (g2, q_line)):
        rect(cell, POLY, centre(gate) - 0.135, y - 0.165, centre(gate) + 0.135, y + 0.165)
        contact(cell, LICON, centre(gate), y)
        rect(cell, LI, centre(gate) - 0.085, y - 0.165, centre(gate) + 0.085, y + 0.165)
    rect(cell, NPC, g1[0] - 0.11, q_line - 0.185, g2[1] + 0.11, qb_line + 0.185)

    # diffusion contacts
    for column in (c0, c1, c3, c4):
        contact(cell, LICON, centre(column), n0 + 0.63)
    contact(cell, LICON, centre(c2), n0 + 0.42)
    for column in (c1, c2, c3):
        contact(cell, LICON, centre(column), n0 + p0 + 0.21)
    for y in (n0 - 0.415, n0 + p0 + 0.835):
        contact(cell, LICON, centre(c2), y)
        contact(cell, MCON, centre(c2), y)

    # q and qb
    rect(cell, LI, c1[0], n0 + 0.465, c1[1], n0 + p0 + 0.375)
    rect(cell, LI, c1[0], q_line - 0.085, g2[1] + 0.01, q_line + 0.085)
    rect(cell, LI, c3[0], n0 + 0.465, c3[1], n0 + p0 + 0.375)
    rect(cell, LI, g1[0] - 0.01, qb_line - 0.085, c3[1], qb_line + 0.085)

    # sources down to the substrate tap and up to the well tap
    rect(cell, LI, 0.15, n0 - 0.50, PITCH_X - 0.15, n0 - 0.33)
    rect(cell, LI, c2[0], n0 - 0.50, c2[1], n0 + 0.585)
    rect(cell, LI, 0.18, n0 + p0 + 0.75, PITCH_X - 0.18, n0 + p0 + 0.92)
    rect(cell, LI, c2[0], n0 + p0 + 0.045, c2[1], n0 + p0 + 0.92)

    # bit-line contacts, over to their tracks in metal 1
    jogs = {}
    for line, column, track in (("bl", c0, BL_X), ("blb", c4, BLB_X)):
        x = centre(column)
        rect(cell, LI, column[0], n0 + 0.455, column[1], n0 + 0.805)
        contact(cell, MCON, x, n0 + 0.63)
        jogs[line] = (min(x, track) - 0.13, n0 + 0.46, max(x, track) + 0.13, n0 + 0.80)
        rect(cell, MET1, *jogs[line])
        contact(cell, VIA, track, n0 + 0.63, 0.15)
        rect(cell, MET2, track - TRACK / 2, 0, track + TRACK / 2, PITCH_Y)

    # rails
    for rail in (VSS_RAIL, WL_RAIL, VCELL_RAIL):
        rect(cell, MET1, 0, rail[0], PITCH_X, rail[1])

    nodes = {"q": (centre(c1), n0 + 1.80), "qb": (centre(c3), n0 + 1.80)}
    return nodes, jogs


# --------------------------------------------------------------------------
# Row supply switch
# --------------------------------------------------------------------------
# Footer and header are drawn as two 2.0 um fingers each, because 4.0 um does
# not fit in the row pitch; LVS merges the fingers. The header wells of all
# rows merge into one strip on vddh, 1.27 um clear of the row wells.
SWITCH_ROWS = (1.07, 1.41, 1.75, 2.09, 2.43)   # licon rows along the fingers
STRAPS      = (1.07, 1.75, 2.43)               # mcon and via rows
GATE_Y      = 0.385                            # gate contacts and their strap
VDDL_TRACK  = (0.685, 1.885)
VDDH_TRACK  = (2.435, 4.395)


def draw_switch(cell):
    bottom, top = 0.75, 2.75

    def strap(x):
        for y in SWITCH_ROWS:
            contact(cell, LICON, x, y)
        rect(cell, LI, x - 0.085, SWITCH_ROWS[0] - 0.165, x + 0.085, SWITCH_ROWS[-1] + 0.165)
        for y in STRAPS:
            contact(cell, MCON, x, y)
        rect(cell, MET1, x - 0.13, 0.90, x + 0.13, 2.60)

    def device(gates, length, sources, drain):
        rect(cell, DIFF, sources[0] - 0.145, bottom, sources[-1] + 0.145, top)
        for gate in gates:
            rect(cell, POLY, gate, bottom - 0.13, gate + length, top + 0.13)
        for x in sources + (drain,):
            strap(x)
        rect(cell, MET1, drain - 0.13, 0.90, drain + 0.13, VCELL_RAIL[1])
        for x in sources:
            for y in STRAPS:
                contact(cell, VIA, x, y, 0.15)

        # both fingers joined under the drain, contacted there
        rect(cell, POLY, gates[0], 0.22, gates[-1] + length, bottom - 0.13)
        contact(cell, LICON, drain, GATE_Y)
        rect(cell, LI, drain - 0.165, GATE_Y - 0.095, drain + 0.165, GATE_Y + 0.095)
        contact(cell, MCON, drain, GATE_Y)
        rect(cell, NPC, drain - 0.185, GATE_Y - 0.185, drain + 0.185, bottom - 0.13)

    # footer in the substrate
    rect(cell, NSDM, 0.575, 0, 1.995, PITCH_Y)
    device((0.99, 1.43), 0.15, (0.845, 1.725), 1.285)

    # header in the vddh well, with its tap
    rect(cell, NWELL, 2.25, 0, 4.56, PITCH_Y)
    rect(cell, PSDM, 2.325, 0, 3.955, PITCH_Y)
    rect(cell, NSDM, 3.955, 0, 4.505, PITCH_Y)
    device((2.74, 3.28), 0.25, (2.595, 3.675), 3.135)
    rect(cell, TAP, 4.09, bottom, 4.38, top)
    strap(4.235)
    for y in STRAPS:
        contact(cell, VIA, 4.235, y, 0.15)

    # gate strap, row supply, vddl and vddh tracks
    rect(cell, MET1, 1.12, GATE_Y - 0.145, 3.30, GATE_Y + 0.145)
    rect(cell, MET1, -SWITCH_GAP, VCELL_RAIL[0], 3.265, VCELL_RAIL[1])
    rect(cell, MET2, VDDL_TRACK[0], 0, VDDL_TRACK[1], PITCH_Y)
    rect(cell, MET2, VDDH_TRACK[0], 0, VDDH_TRACK[1], PITCH_Y)


# --------------------------------------------------------------------------
# Array
# --------------------------------------------------------------------------
def draw_array(layout, rows=ROWS, columns=COLUMNS):
    top = layout.create_cell("ninrow_array")
    bitcell = layout.create_cell("ninrow_bitcell")
    switch = layout.create_cell("ninrow_vcell_switch")
    nodes, jogs = draw_bitcell(bitcell)
    draw_switch(switch)

    width, height = columns * PITCH_X, rows * PITCH_Y
    top.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(),
                                db.Vector(nm(PITCH_X), 0), db.Vector(0, nm(PITCH_Y)), columns, rows))
    top.insert(db.CellInstArray(switch.cell_index(), db.Trans(db.Vector(nm(width + SWITCH_GAP), 0)),
                                db.Vector(0, nm(PITCH_Y)), db.Vector(nm(PITCH_X), 0), rows, 1))

    # Tracks on vss beside the outer bit lines, with the jogs of a further
    # column, so that every bit line has the same neighbours.
    for shift, line, track in ((-PITCH_X, "blb", BLB_X), (width, "bl", BL_X)):
        x = shift + track
        x1, y1, x2, y2 = jogs[line]
        rect(top, MET2, x - TRACK / 2, 0, x + TRACK / 2, height)
        for row in range(rows):
            y = row * PITCH_Y
            rect(top, MET1, min(x - 0.26, 0), y + VSS_RAIL[0], max(x + 0.26, width), y + VSS_RAIL[1])
            contact(top, VIA, x, y + sum(VSS_RAIL) / 2, 0.15)
            rect(top, MET1, shift + x1, y + y1, shift + x2, y + y2)
            contact(top, VIA, x, y + (y1 + y2) / 2, 0.15)
    label(top, MET2, "vss", BLB_X - PITCH_X, 0.2)

    # ports and storage nodes
    for column in range(columns):
        label(top, MET2, f"bl{column}", column * PITCH_X + BL_X, 0.2)
        label(top, MET2, f"blb{column}", column * PITCH_X + BLB_X, 0.2)
    for row in range(rows):
        y = row * PITCH_Y
        label(top, MET1, f"wl{row}", 0.1, y + sum(WL_RAIL) / 2)
        label(top, MET1, f"vcell{row}", 0.1, y + sum(VCELL_RAIL) / 2)
        label(top, MET1, f"vsel_n{row}", width + SWITCH_GAP + 2.2, y + GATE_Y)
        for column in range(columns):
            for node, (x, y_node) in nodes.items():
                label(top, LI, NODE_LABEL.format(row=row, column=column, node=node),
                      column * PITCH_X + x, y + y_node)
    label(top, MET2, "vddl", width + SWITCH_GAP + sum(VDDL_TRACK) / 2, 0.2)
    label(top, MET2, "vddh", width + SWITCH_GAP + sum(VDDH_TRACK) / 2, 0.2)
    return top


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    for layer in (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, NPC, NSDM, PSDM, LVTN, *TEXT.values()):
        LAYERS[layer] = layout.layer(*layer)
    return layout


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else OUTPUT
    layout = new_layout()
    draw_array(layout)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
