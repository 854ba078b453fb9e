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
BOUNDARY = (235, 4)   # prBoundary: a leaf's abutment box, where shapes reach past it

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
def mos(cell, kind, x, y, w, l, fingers=1, metal=True, implant=True, contacts=True):
    """A transistor with vertical gates on a horizontal diffusion.

    (x, y) is the diffusion's lower left corner. Sources and drains alternate
    from the left, each with a contact column (contacts=False leaves them to
    the caller). Returns the x of every contact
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
        if contacts:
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


# ---------------------------------------------------------------- poly resistor
POLYRES = (66, 13)
RPM     = (86, 20)
RES_WIDTH = 0.35      # the kit's narrowest res_high_po
RES_HEAD = 2.08       # poly past the body; with Magic's 0.08 um grow the contact end is 2.16
RES_CUT = (0.19, 2.00)


def hipo_bar(cell, x, y, length, width=RES_WIDTH):
    """A vertical res_high_po bar, body from y to y + length, centred on x.

    Draws poly, the body marker and the two 0.19 x 2.0 licons with their li.
    The caller covers a row of bars with psdm, npc and rpm (hipo_cover).
    Returns the li boxes of the bottom and top heads.
    """
    h = width / 2
    rect(cell, POLY, x - h, y - RES_HEAD, x + h, y + length + RES_HEAD)
    rect(cell, POLYRES, x - h, y, x + h, y + length)
    heads = []
    for outer, sign in ((y - RES_HEAD, 1), (y + length + RES_HEAD, -1)):
        c0 = outer + sign * 0.08
        c1 = c0 + sign * RES_CUT[1]
        rect(cell, LICON, x - RES_CUT[0] / 2, c0, x + RES_CUT[0] / 2, c1)
        box = (snap(x - h), snap(min(c0, c1) - 0.08), snap(x + h), snap(max(c0, c1) + 0.08))
        rect(cell, LI, *box)
        heads.append(box)
    return heads


def hipo_cover(cell, x0, y0, x1, y1):
    """Psdm, npc and rpm over a row of bars whose poly spans (x0, y0, x1, y1)."""
    rect(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    rect(cell, PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(cell, RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# ---------------------------------------------------------------- rows of logic
# Two rows of transistors between a vss and a vdd rail, n below and p above,
# with a channel of met2 tracks between them. Every terminal sits on its own
# column of a 0.43 um grid and reaches its net's track by a met1 stub, so
# stubs never cross and a track meets only its own net's vias.
COLUMN = 0.43
TRACK = 0.48
RAIL = 0.64


class Rows:
    def __init__(self, cell, x0, y0, nets, n_height, p_height, joined=()):
        """nets get a track each, bottom up; a net in joined has all its
        terminals on one column, whose n and p stubs meet in the channel."""
        self.cell, self.x0, self.y0 = cell, x0, y0
        self.joined = set(joined)
        self.yn = snap(y0 + 0.85)
        self.track = {}
        first = self.yn + n_height + 1.0
        for index, net in enumerate(nets):
            self.track[net] = snap(first + index * TRACK)
        self.yp = snap(first + (len(nets) - 1) * TRACK + 1.0)
        self.middle = snap(first + (len(nets) - 1) * TRACK / 2)
        self.tap_y = snap(self.yp + p_height + 0.4)
        self.vdd_y = snap(self.tap_y + 0.205)
        self.top = snap(self.tap_y + 0.41 + 0.18)
        self.vias = {net: [] for net in nets}
        self.ends = {}
        self.stubs = []
        self.contacted = set()
        self.spans = {}
        self.last = 0

    def x(self, column):
        return snap(self.x0 + 0.5 + column * COLUMN)

    def via_on_track(self, net, x, y_from):
        """Met1 stub from y_from to the track of net, and the via there."""
        y = self.track[net]
        rect(self.cell, MET1, x - 0.115, min(y, y_from), x + 0.115, max(y, y_from))
        via1(self.cell, x, y)
        self.vias[net].append(x)
        self.stubs.append((x, min(y, y_from) - 0.16, max(y, y_from) + 0.16, net))

    def join(self, net, x, y_from):
        """Met1 from a terminal to the middle of the channel."""
        low, high = sorted((y_from, self.middle))
        rect(self.cell, MET1, x - 0.115, low, x + 0.115, high + 0.115)
        self.stubs.append((x, low, high + 0.115, net))

    def device(self, kind, column, w, l, nets):
        """A chain on one diffusion: nets are source, gate, drain, gate, ...

        l is one length for every gate or a list, one a gate. A chain may
        start on the last column of another with the same net there, and
        the two diffusions join. Returns the next free column, one grid
        column clear of this one.
        """
        cell = self.cell
        lengths = l if isinstance(l, (list, tuple)) else [l] * (len(nets) // 2)
        halves = [max(1, math.ceil((g / 2 + 0.15) / COLUMN - 1e-6)) for g in lengths]
        y = self.yn if kind == "n" else self.yp
        rail, pad_y = ("vss", snap(y + w + 0.40)) if kind == "n" else ("vdd", snap(y - 0.40))
        sd = [column]
        for half in halves:
            sd.append(sd[-1] + 2 * half)
        x0, x1 = self.x(sd[0]) - 0.145, self.x(sd[-1]) + 0.145
        rect(cell, DIFF, x0, y, x1, y + w)
        self.spans.setdefault(kind, []).append((x0, x1, w))
        for index, net in enumerate(nets):
            if index % 2 == 0:
                x = self.x(sd[index // 2])
                # a column shared with an abutting chain is contacted once
                if (kind, sd[index // 2]) not in self.contacted:
                    self.contacted.add((kind, sd[index // 2]))
                    joined = net == rail or net in self.track or net in self.joined
                    licon_column(cell, x, y + 0.06, y + w - 0.06, metal=joined)
                low, high = y + 0.06, y + w - 0.06
                if net == rail:
                    target = self.y0 + RAIL / 2 if kind == "n" else self.vdd_y
                    rect(cell, MET1, x - 0.115, min(target, low), x + 0.115, max(target, high))
                    self.stubs.append((x, min(target, low), max(target, high), net))
                elif net in self.track:
                    self.via_on_track(net, x, y + w / 2)
                elif net in self.joined:
                    self.join(net, x, y + w / 2)
            else:
                gate = index // 2
                x = self.x(sd[gate] + halves[gate])
                g = lengths[gate]
                if kind == "n":
                    rect(cell, POLY, x - g / 2, y - ENDCAP, x + g / 2, pad_y)
                else:
                    rect(cell, POLY, x - g / 2, pad_y, x + g / 2, y + w + ENDCAP)
                poly_contact(cell, x, pad_y, metal=True)
                self.stubs.append((x, pad_y - 0.145, pad_y + 0.145, net))
                if net in self.track:
                    self.via_on_track(net, x, pad_y)
                elif net in self.joined:
                    self.join(net, x, pad_y)
        self.last = max(self.last, sd[-1])
        return sd[-1] + 2

    def check(self):
        """Raise if met1 stubs of two nets meet on one column."""
        for index, (x, low, high, net) in enumerate(self.stubs):
            for other_x, other_low, other_high, other in self.stubs[index + 1:]:
                if net != other and abs(x - other_x) < 0.4 and low < other_high + 0.14 and other_low < high + 0.14:
                    raise ValueError(f"stubs of {net} and {other} meet at x = {x}")

    def link(self, net, column, y):
        """A via at (column, y) joined to the track of net, for met2 beyond the channel."""
        x = self.x(column)
        self.via_on_track(net, x, y)
        via1(self.cell, x, y)
        self.last = max(self.last, column)
        return x

    def pin_bottom(self, net, column):
        """An input on met2 from the bottom edge up into the channel."""
        y = snap(min(self.track.values()) - 0.6)
        x = self.link(net, column, y)
        pin(self.cell, net, MET2, x - 0.13, self.y0, x + 0.13, y)
        return x

    def extend(self, net, x):
        self.ends.setdefault(net, []).append(x)

    def right(self):
        return snap(self.x(self.last) + 0.6)

    def finish(self, x1=None, well_x0=None):
        """Tracks, rails, taps and the n-well; all but the vss rail start at well_x0."""
        self.check()
        cell, x1 = self.cell, x1 or self.right()

        # one implant band a row, since devices one column apart are too
        # close for two
        for kind, spans in self.spans.items():
            y = self.yn if kind == "n" else self.yp
            high = max(w for _, _, w in spans)
            rect(cell, NSDM if kind == "n" else PSDM, min(a for a, _, _ in spans) - IMPLANT, y - IMPLANT,
                 max(b for _, b, _ in spans) + IMPLANT, y + high + IMPLANT)
        well_x0 = self.x0 if well_x0 is None else well_x0
        for net, xs in self.vias.items():
            ends = self.ends.get(net, [])
            if len(xs) + len(ends) > 1:
                y = self.track[net]
                low = min([x - 0.13 for x in xs] + ends)
                high = max([x + 0.13 for x in xs] + ends)
                rect(cell, MET2, low, y - 0.15, high, y + 0.15)
        rect(cell, MET1, self.x0, self.y0, x1, self.y0 + RAIL)
        tap(cell, "p", self.x0 + 0.2, self.y0 + 0.125, x1 - 0.2, self.y0 + 0.535)
        rect(cell, MET1, well_x0, self.vdd_y - RAIL / 2, x1, self.vdd_y + RAIL / 2)
        tap(cell, "n", well_x0 + 0.2, self.tap_y, x1 - 0.2, self.tap_y + 0.41)
        rect(cell, NWELL, well_x0, self.yp - 0.18, x1, self.top)
        return x1

# ---------------------------------------------------------------- gate rows
def island(cell, gates, y0, w, contacted):
    """A diffusion under vertical gates, each (centre x, length), from y0 and w tall.

    contacted says for each source or drain from the left whether it gets a
    licon column with li. The caller draws the poly and the implant. Returns
    the x of every source or drain and the diffusion box.
    """
    x0 = gates[0][0] - gates[0][1] / 2 - END
    x1 = gates[-1][0] + gates[-1][1] / 2 + END
    columns = [x0 + DIFF_END + CUT / 2]
    for (left, l_left), (right, l_right) in zip(gates, gates[1:]):
        columns.append((left + l_left / 2 + right - l_right / 2) / 2)
    columns.append(x1 - DIFF_END - CUT / 2)
    columns = [snap(c) for c in columns]
    rect(cell, DIFF, x0, y0, x1, y0 + w)
    for cx, wanted in zip(columns, contacted):
        if wanted:
            licon_column(cell, cx, y0 + DIFF_END, y0 + w - DIFF_END, metal=False)
    return columns, (snap(x0), snap(y0), snap(x1), snap(y0 + w))


def mcon_column(cell, x, y0, y1):
    """Mcons centred on x within [y0, y1], on li the caller drew, with met1 round them."""
    ys = cuts(y0, y1, pitch=0.36)
    for y in ys:
        rect(cell, MCON, x - CUT / 2, y, x + CUT / 2, y + CUT)
    rect(cell, MET1, x - CUT / 2 - 0.03, ys[0] - 0.06, x + CUT / 2 + 0.03, ys[-1] + CUT + 0.06)
    return snap(ys[0] - 0.06), snap(ys[-1] + CUT + 0.06)


def gate_contact(cell, x, y, metal=False):
    """Poly contact centred at (x, y) whose li runs along x, so that li tracks can pass above and below."""
    h = CUT / 2
    rect(cell, POLY, x - h - 0.05, y - h - 0.08, x + h + 0.05, y + h + 0.08)
    rect(cell, LICON, x - h, y - h, x + h, y + h)
    rect(cell, NPC, x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)
    rect(cell, LI, x - h - 0.08, y - h, x + h + 0.08, y + h)
    if metal:
        rect(cell, MCON, x - h, y - h, x + h, y + h)
        rect(cell, MET1, x - h - 0.06, y - h - 0.03, x + h + 0.06, y + h + 0.03)


def via_stack(cell, x, y):
    """Met2 down to li at (x, y): via, mcon and a met1 pad that holds both."""
    rect(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
