#!/usr/bin/env python3
# ============================================================================
# draw.py  layers, contacts and a transistor of the drawn periphery
# ============================================================================
# The rules are the kit's (sky130A_mr.drc and Magic's sky130A.tech): licon
# and mcon 0.17 um, licon 0.055 um from a gate, diff 0.06 um round a licon,
# poly 0.13 um past diff, implant 0.125 um round diff or tap, via 0.15 um
# with 0.055/0.085 um of metal round it, via2 0.20 um.

import math
import os

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")

# ---------------------------------------------------------------- layers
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
VIA2  = (69, 44)
MET3  = (70, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
HVTP  = (78, 44)

PIN   = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

CUT = 0.17            # licon and mcon
GATE_GAP = 0.055      # licon to gate
DIFF_END = 0.06       # diff beyond a licon
END = DIFF_END + CUT + GATE_GAP     # source or drain at a diffusion's end
GAP = 2 * GATE_GAP + CUT            # contacted source or drain between gates
ENDCAP = 0.13         # poly beyond diff
IMPLANT = 0.125       # nsdm or psdm round diff
WELL = 0.18           # n-well round p diff


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def pin(cell, name, layer, x0, y0, x1, y1):
    """A port: drawn metal, its pin shape and the label at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=PIN[layer][0], texttype=PIN[layer][1]))


def label(cell, name, layer, x, y):
    """A probe label, not a port."""
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cuts(start, stop, pitch=0.34, size=CUT):
    """Lower edges of the cuts that fit in [start, stop], centred."""
    count = int(math.floor((stop - start - size) / pitch + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"no cut fits between {start} and {stop}")
    first = (start + stop) / 2 - ((count - 1) * pitch + size) / 2
    return [snap(first + i * pitch) for i in range(count)]


# ---------------------------------------------------------------- contacts
def licon_column(cell, x, y0, y1, metal=True):
    """Licons (and mcons) on diff or tap, centred on x, between y0 and y1."""
    left = x - CUT / 2
    ys = cuts(y0, y1)
    for y in ys:
        rect(cell, LICON, left, y, left + CUT, y + CUT)
    rect(cell, LI, left, ys[0] - 0.08, left + CUT, ys[-1] + CUT + 0.08)
    if metal:
        ms = cuts(ys[0] - 0.08, ys[-1] + CUT + 0.08, pitch=0.36)
        for y in ms:
            rect(cell, MCON, left, y, left + CUT, y + CUT)
        rect(cell, MET1, left - 0.03, ms[0] - 0.06, left + CUT + 0.03, ms[-1] + CUT + 0.06)


def poly_contact(cell, x, y, metal=False):
    """Licon on a poly pad centred at (x, y), with its npc and li."""
    h = CUT / 2
    rect(cell, POLY, x - h - 0.05, y - h - 0.08, x + h + 0.05, y + h + 0.08)
    rect(cell, LICON, x - h, y - h, x + h, y + h)
    rect(cell, NPC, x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)
    rect(cell, LI, x - h, y - h - 0.08, x + h, y + h + 0.08)
    if metal:
        mcon(cell, x, y)


def mcon(cell, x, y):
    """Mcon centred at (x, y), with met1 round it; li is the caller's."""
    h = CUT / 2
    rect(cell, MCON, x - h, y - h, x + h, y + h)
    rect(cell, MET1, x - h - 0.03, y - h - 0.06, x + h + 0.03, y + h + 0.06)


def via1(cell, x, y, vertical=True):
    """Via centred at (x, y) with met1 and met2 pads, long along y or x."""
    rect(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    a, b = (0.13, 0.16) if vertical else (0.16, 0.13)
    rect(cell, MET1, x - a, y - b, x + a, y + b)
    rect(cell, MET2, x - a, y - b, x + a, y + b)


def via2(cell, x, y):
    """Via2 centred at (x, y) with met2 and met3 pads."""
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# ---------------------------------------------------------------- devices
def mos(cell, kind, x, y, w, l, fingers=1, metal=True, implant=True):
    """A transistor with vertical gates on a horizontal diffusion.

    (x, y) is the diffusion's lower left corner. Sources and drains alternate
    from the left, each with a contact column. Returns the x of every contact
    column, the (x0, x1) of every gate and the diffusion box.
    """
    length = 2 * END + fingers * l + (fingers - 1) * GAP
    rect(cell, DIFF, x, y, x + length, y + w)
    if implant:
        layer = NSDM if kind == "n" else PSDM
        rect(cell, layer, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
    columns, gates = [], []
    edge = x + END
    columns.append(snap(x + DIFF_END + CUT / 2))
    for finger in range(fingers):
        gates.append((snap(edge), snap(edge + l)))
        rect(cell, POLY, edge, y - ENDCAP, edge + l, y + w + ENDCAP)
        edge += l
        if finger < fingers - 1:
            columns.append(snap(edge + GAP / 2))
            edge += GAP
    columns.append(snap(edge + GATE_GAP + CUT / 2))
    for cx in columns:
        licon_column(cell, cx, y + 0.06 - 0.0, y + w - 0.06, metal=metal)
    return {"sd": columns, "gates": gates, "box": (x, y, snap(x + length), snap(y + w))}


def mos_across(cell, kind, x, y, w, l, metal=True, implant=True):
    """A single transistor with its gate along x on a vertical diffusion.

    (x, y) is the diffusion's lower left corner and w runs along x. The gate
    poly ends ENDCAP past both diffusion edges, so a pad can be hung on
    either end. Returns the y of the lower and upper contact rows, the gate's
    (y0, y1) and the diffusion box.
    """
    height = 2 * END + l
    rect(cell, DIFF, x, y, x + w, y + height)
    if implant:
        layer = NSDM if kind == "n" else PSDM
        rect(cell, layer, x - IMPLANT, y - IMPLANT, x + w + IMPLANT, y + height + IMPLANT)
    gate = (snap(y + END), snap(y + END + l))
    rect(cell, POLY, x - ENDCAP, gate[0], x + w + ENDCAP, gate[1])
    rows = [snap(y + DIFF_END + CUT / 2), snap(y + height - DIFF_END - CUT / 2)]
    for yc in rows:
        xs = cuts(x + 0.06, x + w - 0.06)
        for cx in xs:
            rect(cell, LICON, cx, yc - CUT / 2, cx + CUT, yc + CUT / 2)
        rect(cell, LI, xs[0] - 0.08, yc - CUT / 2, xs[-1] + CUT + 0.08, yc + CUT / 2)
        if metal:
            ms = cuts(xs[0] - 0.08, xs[-1] + CUT + 0.08, pitch=0.36)
            for cx in ms:
                rect(cell, MCON, cx, yc - CUT / 2, cx + CUT, yc + CUT / 2)
            rect(cell, MET1, ms[0] - 0.06, yc - CUT / 2 - 0.03, ms[-1] + CUT + 0.06, yc + CUT / 2 + 0.03)
    return {"rows": rows, "gate": gate, "box": (x, y, snap(x + w), snap(y + height))}


def tap(cell, kind, x0, y0, x1, y1, metal=True):
    """A well tap: "p" ties the substrate, "n" an n-well (the caller draws the well)."""
    rect(cell, TAP, x0, y0, x1, y1)
    layer = PSDM if kind == "p" else NSDM
    rect(cell, layer, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if x1 - x0 >= y1 - y0:
        ys = (y0 + y1) / 2 - CUT / 2
        xs = cuts(x0 + 0.06, x1 - 0.06)
        for cx in xs:
            rect(cell, LICON, cx, ys, cx + CUT, ys + CUT)
        rect(cell, LI, xs[0] - 0.08, ys, xs[-1] + CUT + 0.08, ys + CUT)
        if metal:
            for cx in cuts(xs[0] - 0.08, xs[-1] + CUT + 0.08, pitch=0.36):
                rect(cell, MCON, cx, ys, cx + CUT, ys + CUT)
    else:
        licon_column(cell, (x0 + x1) / 2, y0 + 0.06, y1 - 0.06, metal=metal)


# ---------------------------------------------------------------- wiring
def landing(cell, x, y):
    """Mcon centred at (x, y) with li under it and met1 long along x, for a
    horizontal met1 run of 0.26 um."""
    h = CUT / 2
    rect(cell, MCON, x - h, y - h, x + h, y + h)
    rect(cell, LI, x - h, y - h, x + h, y + h)
    rect(cell, MET1, x - 0.145, y - 0.13, x + 0.145, y + 0.13)


def strap(cell, x, y0, y1, reach):
    """Mcons up a contact column between y0 and y1, met1 on to y = reach."""
    h = CUT / 2
    for y in cuts(y0, y1, pitch=0.36):
        rect(cell, MCON, x - h, y, x + h, y + CUT)
    rect(cell, MET1, x - 0.115, min(y0 - 0.06, reach), x + 0.115, max(y1 + 0.06, reach))


def gate_pad(cell, gate, edge, y, metal=False):
    """Poly from a gate's end at y = edge to a contact pad centred at y."""
    x0, x1 = gate
    rect(cell, POLY, x0, edge, x1, y)
    poly_contact(cell, (x0 + x1) / 2, y, metal=metal)


def raise_by(cell, dy):
    """Move every shape and label of a cell up by dy."""
    for polygon in cell.polygons:
        polygon.translate(0, dy)
    for text in cell.labels:
        text.origin = (text.origin[0], snap(text.origin[1] + dy))


def write(cell, name=None):
    os.makedirs(GDS_DIR, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(os.path.join(GDS_DIR, f"{name or cell.name}.gds"))
