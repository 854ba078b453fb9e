#!/usr/bin/env python3
# ============================================================================
# macro.py  sram16x16 assembly, pins, LEF and top-level wire loads
# ============================================================================

import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (BOUNDARY, GDS_DIR, LABEL, LI, MET1, MET2, MET3, PIN, ROOT, VIA,  # noqa: E402
                  VIA2, rect, snap)

VIA3 = (70, 44)
MET4 = (71, 20)
PIN[MET4] = (71, 16)
LABEL[MET4] = (71, 5)

LEF_DIR = os.path.join(ROOT, "build", "lef")
METALS = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}
LEAVES = ("rowdec", "wlsense", "colio", "sense", "ctrl", "inreg", "sleepctl", "assist_ref", "core16x16")


# ---------------------------------------------------------------- leaves
class Leaf:
    """A drawn leaf read back from its GDS, with its pin boxes."""

    def __init__(self, name):
        path = os.path.join(GDS_DIR, f"{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"{path} is missing; draw the leaf first")
        library = gdstk.read_gds(path)
        cells = {cell.name: cell for cell in library.cells}
        if name not in cells:
            raise SystemExit(f"{path} has no cell {name}")
        self.name = name
        self.cell = cells[name]
        # a leaf whose implant reaches past its sides (the sense amplifier)
        # is placed by its boundary box, other leaves by their extent
        outline = [p for p in self.cell.polygons if (p.layer, p.datatype) == BOUNDARY]
        if len(outline) > 1:
            raise SystemExit(f"{path} has {len(outline)} boundary shapes in {name}")
        (x0, y0), (x1, y1) = (outline[0] if outline else self.cell).bounding_box()
        self.box = (x0, y0, x1, y1)
        self.pins = {}
        shapes = {}
        for polygon in self.cell.polygons:
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        for text in self.cell.labels:
            purpose = (text.layer, text.texttype)
            metal = next((m for m, p in PIN.items() if p == purpose), None)
            if metal is None:
                continue
            for polygon in shapes.get(purpose, []):
                if polygon.contain(text.origin):
                    (a, b), (c, d) = polygon.bounding_box()
                    self.pins.setdefault(text.text, []).append((metal, (a, b, c, d)))
                    break

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


class Placed:
    """A leaf placed at an origin, mirrored about its vertical centre line or not."""

    def __init__(self, leaf, x, y, mirror=False):
        self.leaf = leaf
        self.x, self.y, self.mirror = x, y, mirror

    def point(self, px, py):
        if self.mirror:
            px = self.leaf.box[0] + self.leaf.box[2] - px
        return snap(self.x + px - self.leaf.box[0]), snap(self.y + py - self.leaf.box[1])

    def reference(self):
        dx = self.x - self.leaf.box[0]
        dy = self.y - self.leaf.box[1]
        if self.mirror:
            return gdstk.Reference(self.leaf.cell, (snap(self.x + self.leaf.box[2]), snap(dy)),
                                   rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.leaf.cell, (snap(dx), snap(dy)))

    def pin(self, name, layer=None):
        """Box of a pin in macro coordinates (the first on `layer`, if given)."""
        for metal, (x0, y0, x1, y1) in self.leaf.pins.get(name, []):
            if layer is None or metal == layer:
                a, b = self.point(x0, y0)
                c, d = self.point(x1, y1)
                return metal, (min(a, c), min(b, d), max(a, c), max(b, d))
        raise SystemExit(f"{self.leaf.name} has no pin {name}")

    @property
    def box(self):
        return (self.x, self.y, snap(self.x + self.leaf.width), snap(self.y + self.leaf.height))


# ---------------------------------------------------------------- kit capacitance
KIT_NAMES = {MET1: "allm1 metal1", MET2: "allm2 metal2", MET3: "allm3 metal3", MET4: "allm4 metal4"}


def kit_capacitance():
    """Magic's capacitance rules (aF/um2 and aF/um): area and perimeter to
    substrate a metal, and area over each lower metal."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.tech")
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing")
    text = open(path).read()

    def first(pattern):
        match = re.search(pattern, text)
        if not match:
            raise SystemExit(f"no '{pattern}' in {path}")
        return float(match.group(1))

    substrate, overlap = {}, {}
    for layer, name in KIT_NAMES.items():
        substrate[layer] = (first(rf"defaultareacap\s+{name}\s+([0-9.]+)"),
                            first(rf"defaultperimeter\s+{name}\s+([0-9.]+)"))
        for lower, lower_name in KIT_NAMES.items():
            if lower[0] < layer[0]:
                overlap[(layer, lower)] = first(rf"defaultoverlap\s+{name}\s+{lower_name}\s+([0-9.]+)")
    return substrate, overlap


# ---------------------------------------------------------------- top-level wiring
class Top:
    """The macro cell and the nets of its own wires."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wires = {}
        self.ports = []

    def wire(self, net, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)
        self.wires.setdefault(net, []).append((layer, (snap(min(x0, x1)), snap(min(y0, y1)),
                                                        snap(max(x0, x1)), snap(max(y0, y1)))))

    def via(self, net, x, y, lower, upper):
        """A stack of vias centred at (x, y) from metal `lower` up to metal `upper`."""
        order = [MET1, MET2, MET3, MET4]
        for bottom, top in zip(order[order.index(lower):order.index(upper)],
                               order[order.index(lower) + 1:order.index(upper) + 1]):
            if bottom == MET1:
                rect(self.cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.wire(net, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
                self.wire(net, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            elif bottom == MET2:
                rect(self.cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.wire(net, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
                self.wire(net, MET3, x - 0.19, y - 0.32, x + 0.19, y + 0.32)
            else:
                rect(self.cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.wire(net, MET3, x - 0.19, y - 0.32, x + 0.19, y + 0.32)
                self.wire(net, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def port(self, net, layer, x0, y0, x1, y1):
        self.wire(net, layer, x0, y0, x1, y1)
        rect(self.cell, PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=PIN[layer][0], texttype=PIN[layer][1]))
        self.ports.append((net, layer, (snap(x0), snap(y0), snap(x1), snap(y1))))

    def capacitance(self, flat):
        """Each net's top-level wire capacitance in fF: area over the metal
        below it (the leaves' and the other nets'), area over substrate
        elsewhere, and perimeter to substrate."""
        substrate, overlap = kit_capacitance()
        below = {}
        for layer in KIT_NAMES:
            shapes = [p for p in flat.polygons if (p.layer, p.datatype) == layer]
            below[layer] = gdstk.boolean(shapes, [], "or")
        loads = {}
        for net, shapes in self.wires.items():
            total = 0.0
            for layer in (MET2, MET3, MET4):
                boxes = [gdstk.rectangle(b[:2], b[2:]) for m, b in shapes if m == layer]
                if not boxes:
                    continue
                own = gdstk.boolean(boxes, [], "or")
                rest = own
                for lower in (MET3, MET2, MET1):
                    if lower[0] >= layer[0]:
                        continue
                    covered = gdstk.boolean(rest, below[lower], "and")
                    total += sum(p.area() for p in covered) * overlap[(layer, lower)]
                    rest = gdstk.boolean(rest, below[lower], "not")
                total += sum(p.area() for p in rest) * substrate[layer][0]
                total += sum(p.perimeter() for p in own) * substrate[layer][1]
            loads[net] = total / 1000.0
        return loads


# ---------------------------------------------------------------- LEF
def write_lef(cell, ports, path):
    """Abstract of the macro: size, pins on their metal, obstructions over the rest."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise SystemExit(f"macro origin is at ({x0}, {y0}), not at its lower left corner")
    flat = cell.copy(cell.name + "_flat").flatten()
    lines = [
        "# Generated by layout/macro.py from the drawn macro; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {x1:.3f} BY {y1:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    pins = {}
    for net, layer, box in ports:
        pins.setdefault(net, []).append((layer, box))
    for net in sorted(pins, key=natural):
        use = "POWER" if net == "vdd" else "GROUND" if net == "vss" else "SIGNAL"
        direction = "OUTPUT" if net.startswith("dout") else "INOUT" if use != "SIGNAL" else "INPUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, (a, b, c, d) in pins[net]:
            lines += [f"      LAYER {METALS[layer]} ;", f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"]
        lines += ["    END", f"  END {net}"]

    # every other metal is obstruction
    lines.append("  OBS")
    for layer, name in METALS.items():
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == layer]
        if not shapes:
            continue
        keep = [gdstk.rectangle((a, b), (c, d)) for _, m, (a, b, c, d) in ports if m == layer]
        merged = gdstk.boolean(shapes, keep, "not") if keep else gdstk.boolean(shapes, [], "or")
        lines.append(f"    LAYER {name} ;")
        for polygon in merged:
            points = " ".join(f"{px:.3f} {py:.3f}" for px, py in polygon.points)
            lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def natural(name):
    match = re.match(r"([a-z_]+)(\d*)$", name)
    return (match.group(1), int(match.group(2) or -1)) if match else (name, -1)


# ---------------------------------------------------------------- LVS netlist
COLUMNS = 16
ROWS = 16
PORTS = (["clk", "we"] + [f"addr{i}" for i in range(3, -1, -1)]
         + [f"din{i}" for i in range(15, -1, -1)]
         + ["sae", "trim1", "trim0", "assist_dis", "sleep"]
         + [f"dout{i}" for i in range(15, -1, -1)] + ["vdd", "vss"])


def continued(words, width=8):
    return ["+ " + " ".join(words[i:i + width]) for i in range(0, len(words), width)]


def lvs_netlist():
    """The macro's top level as drawn, for LVS: one vdd, no wire loads."""
    down = lambda stem: [f"{stem}{i}" for i in range(15, -1, -1)]
    up = lambda stem, n=16: [f"{stem}{i}" for i in range(n)]
    rule = "* " + "=" * 76
    lines = [rule, "* sram16x16_cells.spice  macro top level for LVS", rule,
             "* Generated by layout/macro.py with the layout; do not edit.", "",
             ".subckt sram16x16"] + continued(PORTS)
    lines += ["", "xsleep sleep slp slp_n slp_late vddp_off vddp vdd vss sleepctl"]
    lines += ["", "xinreg"] + continued(["clk", "slp_n", "we"] + [f"addr{i}" for i in range(3, -1, -1)]
                                        + down("din") + ["we_q"] + [f"addr_q{i}" for i in range(3, -1, -1)]
                                        + down("din_q") + ["vddp", "vss"]) + ["+ inreg"]
    lines += ["", "xctrl clk slp_n vddp_off we_q sae wl_ok assist_dis wlen pch_n wen wa sae_i vddp vdd vss ctrl"]
    lines += ["", "xrowdec"] + continued([f"addr_q{i}" for i in range(3, -1, -1)] + ["wlen"] + down("wl")
                                         + ["vddp_off", "vddp", "vss"]) + ["+ rowdec"]
    lines += ["", "xassist trim1 trim0 assist_dis slp_late vtap vdd vss assist_ref"]
    lines += ["", "xcore"] + continued(up("bl") + up("blb") + up("wl") + up("vddc")
                                       + ["wa", "vtap", "slp_late", "vdd", "vss"]) + ["+ core16x16"]
    lines += ["", "xwlsense"] + continued(up("wl") + ["pch_n", "wl_ok", "vddp", "vss"]) + ["+ wlsense", ""]
    lines += [f"xio{c} bl{c} blb{c} pch_n wen din_q{c} vdd vss colio" for c in range(COLUMNS)]
    lines += [""]
    lines += [f"xsa{c} bl{c} blb{c} sae_i vddp_off dout{c} vddp vss sense" for c in range(COLUMNS)]
    lines += ["", ".ends sram16x16", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- floorplan
# West to east: the power straps, the control column (ctrl, sleepctl and
# the row decoder above them), the west corridor, the sixteen columns over
# the input register, the east corridor and the east column (tap ladder and
# wordline detector). Top-level wires run on met3 (north-south) and met4
# (east-west) over every leaf, which use met2 and below; only the array
# carries met3 (its vss straps), so nothing but met4 crosses it.
PITCH = 4.92
STRAP = 1.8            # west power straps, met3
STRAP_GAP = 0.6
CORRIDOR_WEST = 9.8
CORRIDOR_EAST = 8.5
GAP = 1.0              # stacked column blocks
BAND = 7.5             # pin band under ctrl and inreg
CHANNEL = 15.0         # met4 tracks between inreg and the sense amplifiers
ROW_PART = 21.50       # bottom of rowdec's row part in its own cell
TRACK = 0.70           # met4 track pitch over the register
CHANNEL_TRACK = 0.63   # met4 track pitch above it
SIGNAL = 0.30          # met3 and met4 signal width


def column_x(x0, column, local):
    """x of a column-local coordinate, mirrored in odd columns."""
    if column % 2 == 1:
        local = PITCH - local
    return snap(x0 + column * PITCH + local)


# ---------------------------------------------------------------- top-level wiring helpers
class Wiring:
    """Signal and supply wires of the top level, checked for spacing as drawn."""

    def __init__(self, top):
        self.top = top
        self.lines = []            # (net, layer, box) of met3 and met4 segments
        self.reserved = []

    def vertical(self, net, x, y0, y1, width=SIGNAL):
        end = min(width, SIGNAL) / 2
        box = (snap(x - width / 2), snap(min(y0, y1) - end), snap(x + width / 2), snap(max(y0, y1) + end))
        self.top.wire(net, MET3, *box)
        self.lines.append((net, MET3, box))

    def horizontal(self, net, y, x0, x1, width=SIGNAL):
        end = min(width, SIGNAL) / 2
        box = (snap(min(x0, x1) - end), snap(y - width / 2), snap(max(x0, x1) + end), snap(y + width / 2))
        self.top.wire(net, MET4, *box)
        self.lines.append((net, MET4, box))

    def stack(self, net, x, y, lower, upper):
        """Via stack, with its met3 and met4 pads checked like the wires."""
        self.top.via(net, x, y, lower, upper)
        order = [MET1, MET2, MET3, MET4]
        span = order[order.index(lower):order.index(upper) + 1]
        if MET3 in span:
            self.lines.append((net, MET3, (snap(x - 0.19), snap(y - 0.32), snap(x + 0.19), snap(y + 0.32))))
        if MET4 in span:
            self.lines.append((net, MET4, (snap(x - 0.165), snap(y - 0.165), snap(x + 0.165), snap(y + 0.165))))

    def path(self, net, points):
        """A path through points, met3 along y and met4 along x, with via3 at each turn."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) < 1e-6:
                self.vertical(net, xa, ya, yb)
            elif abs(ya - yb) < 1e-6:
                self.horizontal(net, ya, xa, xb)
            else:
                raise SystemExit(f"{net}: segment {(xa, ya)} to {(xb, yb)} is not straight")
        for (xa, ya), (xb, yb), (xc, yc) in zip(points, points[1:], points[2:]):
            self.stack(net, xb, yb, MET3, MET4)

        # a short segment between two stacks is filled to the pads' width,
        # so that no notch narrower than the spacing is left between them
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if math.hypot(xb - xa, yb - ya) < 1.0:
                for layer, half_x, half_y in ((MET3, 0.19, 0.32), (MET4, 0.165, 0.165)):
                    box = (snap(min(xa, xb) - half_x), snap(min(ya, yb) - half_y),
                           snap(max(xa, xb) + half_x), snap(max(ya, yb) + half_y))
                    self.top.wire(net, layer, *box)
                    self.lines.append((net, layer, box))

    def reserve(self, net, layer, box):
        """Keep a box for a net without drawing it."""
        self.reserved.append((net, layer, tuple(snap(v) for v in box)))

    def free(self, net, boxes):
        """True if the boxes keep the kit's spacing to every other net drawn or reserved."""
        space = {MET2: 0.14, MET3: 0.3, MET4: 0.3}
        for layer, box in boxes:
            for other, lay, b in self.lines + self.reserved:
                if lay != layer or other == net:
                    continue
                dx = max(b[0] - box[2], box[0] - b[2], 0.0)
                dy = max(b[1] - box[3], box[1] - b[3], 0.0)
                if math.hypot(dx, dy) < space[layer] - 1e-6:
                    return False
        return True

    def check(self):
        """Same-layer segments of different nets must keep the kit's spacing."""
        problems = []
        for layer, space in ((MET2, 0.14), (MET3, 0.3), (MET4, 0.3)):
            boxes = [(net, box) for net, lay, box in self.lines if lay == layer]
            for i, (net_a, a) in enumerate(boxes):
                for net_b, b in boxes[i + 1:]:
                    if net_a == net_b:
                        continue
                    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
                    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
                    if math.hypot(dx, dy) < space - 1e-6:
                        problems.append(f"{METALS[layer]} {net_a} {a} against {net_b} {b}")
        if problems:
            raise SystemExit("top-level spacing:\n  " + "\n  ".join(problems[:40]))


# ---------------------------------------------------------------- assembly
class Macro:
    """Placement and wiring of sram16x16."""

    def __init__(self):
        self.leaf = {name: Leaf(name) for name in LEAVES}
        self.top = Top("sram16x16")
        self.wiring = Wiring(self.top)
        self.place()

    # ------------------------------------------------------------ placement
    def place(self):
        leaf = self.leaf
        self.strap = {"vss": (1.0, 1.0 + STRAP), "vdd": (1.0 + STRAP + STRAP_GAP, 1.0 + 2 * STRAP + STRAP_GAP),
                      "vddp": (1.0 + 2 * (STRAP + STRAP_GAP), 1.0 + 3 * STRAP + 2 * STRAP_GAP)}
        self.xm = snap(self.strap["vddp"][1] + 0.8)
        # risers east of sleepctl: four addresses, slp_n and we_q, clear of
        # ctrl's wlen pin, which rises there too
        wlen_x = self.xm + sum(leaf["ctrl"].pins["wlen"][0][1][0::2]) / 2
        self.risers, x = [], snap(self.xm + leaf["sleepctl"].width + 0.9)
        while len(self.risers) < 6:
            if abs(x - wlen_x) >= 0.7:
                self.risers.append(x)
            x = snap(x + 0.7)
        west = max(leaf["ctrl"].width, self.risers[-1] + 0.9 - self.xm)
        self.xw = snap(self.xm + west)
        self.x0 = snap(self.xw + CORRIDOR_WEST)
        self.ctrl = Placed(leaf["ctrl"], self.xm, BAND)
        self.inreg = Placed(leaf["inreg"], self.x0, BAND)
        self.ys = snap(BAND + leaf["inreg"].height + CHANNEL)
        self.sense = [Placed(leaf["sense"], self.x0 + c * PITCH, self.ys, c % 2 == 1) for c in range(COLUMNS)]
        self.yio = snap(self.ys + leaf["sense"].height + GAP)
        self.colio = [Placed(leaf["colio"], self.x0 + c * PITCH, self.yio, c % 2 == 1) for c in range(COLUMNS)]
        self.yc = snap(self.yio + leaf["colio"].height + GAP)
        self.core = Placed(leaf["core16x16"], self.x0, self.yc)
        self.yrow = snap(self.yc + 10.33)
        self.rowdec = Placed(leaf["rowdec"], snap(self.xw - leaf["rowdec"].width), snap(self.yrow - ROW_PART))
        self.sleepctl = Placed(leaf["sleepctl"], self.xm, snap(self.ctrl.box[3] + 6.0))
        if self.sleepctl.box[3] + 6.0 > self.rowdec.y:
            raise SystemExit("sleepctl does not fit under the row decoder")
        self.xe = snap(self.x0 + COLUMNS * PITCH + CORRIDOR_EAST)
        self.wlsense = Placed(leaf["wlsense"], self.xe, self.yrow)
        self.assist = Placed(leaf["assist_ref"], snap(self.wlsense.box[2] + 1.0), snap(self.ys + 3.0))
        self.width = snap(max(self.inreg.box[2], self.assist.box[2], self.wlsense.box[2]) + 1.0)
        self.height = snap(max(self.core.box[3], self.rowdec.box[3], self.wlsense.box[3]) + 1.0)
        for placed in ([self.ctrl, self.inreg, self.core, self.rowdec, self.sleepctl, self.wlsense, self.assist]
                       + self.sense + self.colio):
            self.top.cell.add(placed.reference())

    # ------------------------------------------------------------ abutting nets
    def stubs(self):
        """Bitlines between the column blocks, wordlines across the corridors."""
        top = self.top
        sense_top = self.ys + self.leaf["sense"].height
        colio_top = self.yio + self.leaf["colio"].height
        for c in range(COLUMNS):
            for name, (a, b) in (("bl", (0.755, 1.015)), ("blb", (3.905, 4.165))):
                x0, x1 = sorted((column_x(self.x0, c, a), column_x(self.x0, c, b)))
                top.wire(f"{name}{c}", MET2, x0, sense_top - 0.2, x1, self.yio + 0.2)
                top.wire(f"{name}{c}", MET2, x0, colio_top - 0.2, x1, self.yc + 0.2)
        east = self.x0 + COLUMNS * PITCH
        for r in range(ROWS):
            _, (a, b, c, d) = self.rowdec.pin(f"wl{r}")
            top.wire(f"wl{r}", MET2, a, b, self.x0 + 0.3, d)
            _, (a, b, c, d) = self.wlsense.pin(f"wlf{r}")
            top.wire(f"wl{r}", MET2, east - 0.3, b, c, d)

    # ------------------------------------------------------------ connection primitives
    def drop(self, net, placed, pin, level, jog=0.0, upper=MET4):
        """Extend a met2 edge pin to `level` (a y outside the leaf), jog it
        sideways by `jog`, and put a via stack up to `upper` there."""
        _, (a, b, c, d) = placed.pin(pin, MET2)
        x = snap((a + c) / 2)
        half = max((c - a) / 2, 0.1)
        boxes = [(x - half, level - 0.05, x + half, b + 0.05) if level < b else
                 (x - half, d - 0.05, x + half, level + 0.05)]
        if jog:
            left = x + jog - 0.185 if jog < 0 else x - half
            right = x + half if jog < 0 else x + jog + 0.185
            boxes.append((left, level - 0.185, right, level + 0.185))
        for box in boxes:
            self.top.wire(net, MET2, *box)
            self.wiring.lines.append((net, MET2, tuple(snap(v) for v in box)))
        self.wiring.stack(net, snap(x + jog), level, MET2, upper)
        return snap(x + jog), level

    def side(self, net, placed, pin, x, upper=MET3, rise=0.0):
        """Extend a met2 pin on a side edge along x to `x`, optionally up by
        `rise`, and put a via stack there."""
        _, (a, b, c, d) = placed.pin(pin, MET2)
        y = snap((b + d) / 2)
        self.top.wire(net, MET2, min(a, x) - 0.1, b, max(c, x) + 0.1, d)
        if rise:
            self.top.wire(net, MET2, x - 0.13, min(y, y + rise) - 0.13, x + 0.13, max(y, y + rise) + 0.13)
            y = snap(y + rise)
        self.wiring.stack(net, x, y, MET2, upper)
        return x, y

    def rail(self, net, placed, pin, x, end="west", index=0):
        """Extend a met1 rail of a leaf to x and put a via stack to met3 there."""
        rails = [box for metal, box in placed.leaf.pins[pin] if metal == MET1]
        if not rails:
            raise SystemExit(f"{placed.leaf.name} has no met1 rail {pin}")
        _, (a, b, c, d) = placed.pin(pin, MET1) if index == 0 else (None, self._pin_index(placed, pin, index))
        y = snap((b + d) / 2)
        edge = placed.box[0] if end == "west" else placed.box[2]
        self.top.wire(net, MET1, min(edge, x) - 0.2, b, max(edge, x) + 0.2, d)
        self.wiring.stack(net, x, y, MET1, MET3)
        return x, y

    def _pin_index(self, placed, pin, index):
        boxes = [box for metal, box in placed.leaf.pins[pin] if metal == MET1]
        x0, y0, x1, y1 = boxes[index]
        a, b = placed.point(x0, y0)
        c, d = placed.point(x1, y1)
        return (min(a, c), min(b, d), max(a, c), max(b, d))

    # ------------------------------------------------------------ supplies
    def supplies(self):
        wiring, top = self.wiring, self.top
        east = snap(self.x0 + COLUMNS * PITCH)
        sense, colio = self.sense, self.colio

        # met4 stripes: one set over the register, one over the array
        self.stripes = {}
        for base, tag in ((BAND + 23.0, "low"), (self.yrow + 9.0, "high")):
            for k, net in enumerate(("vss", "vdd", "vddp")):
                self.stripes[(net, tag)] = snap(base + 3.0 * k)

        # straps: west margin, west corridor, east corridor (met3)
        corridor_west = snap(self.x0 - 0.6 - 3 * 1.2 - 2 * 0.5)
        corridor_east = snap(east + 0.6 + 3 * 0.7 + 1.0)
        self.straps = {}
        for k, net in enumerate(("vddp", "vss", "vdd")):
            x = snap(corridor_west + 0.6 + k * 1.7)
            self.straps[(net, "west")] = x
        for k, net in enumerate(("vss", "vdd", "vddp")):
            self.straps[(net, "east")] = snap(corridor_east + 0.6 + k * 1.7)
        low = self.stripes[("vss", "low")] - 1.2
        high = self.stripes[("vddp", "high")] + 1.2
        for net, (a, b) in self.strap.items():
            bottom = 0.0 if net != "vddp" else BAND
            wiring.vertical(net, (a + b) / 2, max(bottom, 0.15), high, width=b - a)
            if net != "vddp":
                self.top.port(net, MET3, a, 0.0, b, 1.0)
        for (net, where), x in self.straps.items():
            wiring.vertical(net, x, BAND if where == "west" else snap(self.ys - 0.5), high, width=1.2)
        self.x_east = {"vss": snap(self.assist.box[2] + 1.5), "vdd": snap(self.assist.box[2] + 2.6)}
        for (net, tag), y in self.stripes.items():
            wiring.horizontal(net, y, self.strap["vss"][0], snap(self.assist.box[2] + 3.0), width=2.0)
            xs = [(self.strap[net][0] + self.strap[net][1]) / 2, self.straps[(net, "west")], self.straps[(net, "east")]]
            for x in xs:
                for dy in (-0.6, 0.0, 0.6):
                    wiring.stack(net, x, y + dy, MET3, MET4)

        # the array's met3 vss straps under the upper vss stripe
        y = self.stripes[("vss", "high")]
        for k in range(1, COLUMNS // 2):
            for dy in (-0.6, 0.0, 0.6):
                top.via(  "vss", snap(self.x0 + 2 * k * PITCH), y + dy, MET3, MET4)

        # control column, to the west straps
        margin = {net: snap((a + b) / 2) for net, (a, b) in self.strap.items()}
        self.rail("vss", self.ctrl, "vss", margin["vss"])
        self.rail("vddp", self.ctrl, "vddp", margin["vddp"])
        self.rail("vdd", self.ctrl, "vdd", margin["vdd"])
        self.rail("vss", self.sleepctl, "vss", margin["vss"])
        self.rail("vdd", self.sleepctl, "vdd", margin["vdd"])
        _, (a, b, c, d) = self.sleepctl.pin("vddp", MET2)
        top.wire("vddp", MET2, self.strap["vddp"][0], b, a + 0.5, d)
        for y in (b + 0.5, (b + d) / 2, d - 0.5):
            wiring.stack("vddp", margin["vddp"], snap(y), MET2, MET3)

        # row decoder, from its bottom pins
        bottom = self.rowdec.y
        for net, pin, level in (("vss", "vss", bottom - 0.6), ("vddp", "vdd", bottom - 1.6)):
            x, y = self.drop(net, self.rowdec, pin, snap(level))
            wiring.horizontal(net, y, margin[net], x)
            wiring.stack(net, margin[net], y, MET3, MET4)

        # columns and core, both ends
        west = {net: self.straps[(net, "west")] for net in ("vss", "vdd", "vddp")}
        east_x = {net: self.straps[(net, "east")] for net in ("vss", "vdd", "vddp")}
        for end, placed_io, placed_sa, straps in (("west", colio[0], sense[0], west),
                                                  ("east", colio[-1], sense[-1], east_x)):
            self.rail("vss", placed_io, "vss", straps["vss"], end)
            self.rail("vdd", placed_io, "vdd", straps["vdd"], end)
            self.rail("vddp", placed_sa, "vdd", straps["vddp"], end)
            self.rail("vss", placed_sa, "vss", straps["vss"], end)
            self.rail("vss", placed_sa, "vss", straps["vss"], end, index=1)
            for net in ("vdd", "vss"):
                self.core_rail(net, straps[net], end)

        # register, from its west end
        self.rail("vss", self.inreg, "vss", west["vss"])
        self.rail("vddp", self.inreg, "vdd", west["vddp"])

        # east column: the ladder's rails up its east side to the upper stripes
        for net in ("vss", "vdd"):
            x, y = self.rail(net, self.assist, net, self.x_east[net], "east")
            wiring.vertical(net, x, y, self.stripes[(net, "high")], width=0.8)
            for dy in (-0.6, 0.0, 0.6):
                wiring.stack(net, x, self.stripes[(net, "high")] + dy, MET3, MET4)
        self.top.wire("vdd", (64, 20), self.x0, snap(self.yio + self.leaf["colio"].height - 0.5),
                      snap(self.x0 + COLUMNS * PITCH), snap(self.yc + 0.5))
        bottom = self.wlsense.y
        for net, pin, level in (("vss", "vss", bottom - 1.6), ("vddp", "vdd", bottom - 3.6)):
            x, y = self.drop(net, self.wlsense, pin, snap(level))
            wiring.horizontal(net, y, east_x[net], x)
            wiring.stack(net, east_x[net], y, MET3, MET4)

    def core_rail(self, net, x, end):
        """Extend one of the column header rails to x and stack up to met3 there."""
        from core import RAILS
        bottom, top_ = RAILS[net]
        y0, y1 = snap(self.yc + bottom), snap(self.yc + top_)
        edge = self.x0 if end == "west" else snap(self.x0 + COLUMNS * PITCH)
        self.top.wire(net, MET1, min(edge, x) - 0.2, y0, max(edge, x) + 0.2, y1)
        self.wiring.stack(net, x, snap((y0 + y1) / 2), MET1, MET3)
        return x, snap((y0 + y1) / 2)

    # ------------------------------------------------------------ signals
    def grid(self, x):
        """Nearest met3 routing track, 0.34 um plus a multiple of 0.68 um."""
        return snap(0.34 + round((x - 0.34) / 0.68) * 0.68)

    def pin_at_bottom(self, net, x):
        """A signal pin: met3 from the bottom edge to 0.5 um."""
        self.top.port(net, MET3, x - 0.15, 0.0, x + 0.15, 0.5)

    def signals(self):
        wiring, top = self.wiring, self.top
        # corridor risers: ctrl's east pins take the first tracks in the
        # order of their height, the sleep outputs the last two
        east_pins = sorted(("pch_n", "wen", "wa", "sae_i"), key=lambda net: self.ctrl.pin(net, MET2)[1][1])
        xk = {net: snap(self.xw + 0.6 + 0.7 * k) for k, net in enumerate(east_pins + ["vddp_off", "slp_late"])}
        east = snap(self.x0 + COLUMNS * PITCH)
        xe = {"vtap": snap(east + 0.6), "pch_n": snap(east + 1.3), "wl_ok": snap(east + 2.0)}
        order = ("clk", "slp_n", "we_q", "assist_dis", "sae", "wl_ok", "vddp_off")
        band = {net: snap(BAND - 1.0 - 1.0 * k) for k, net in enumerate(order)}
        ctrl_pin = {net: self.drop(net, self.ctrl, net, band[net], upper=MET4) for net in band}

        # ctrl outputs to the column rails, through the west corridor
        colio, sense = self.colio[0], self.sense[0]
        targets = {"pch_n": (colio, "pch_n"), "wen": (colio, "wen"), "wa": None, "sae_i": (sense, "sae")}
        heights = [self.ctrl.pin(net, MET2)[1][1] for net in east_pins]
        for k, net in enumerate(east_pins):
            # a pin close under the next one lands its stack lower, clear of that stub
            close = k + 1 < len(east_pins) and heights[k + 1] - heights[k] < 0.8
            x, y = self.side(net, self.ctrl, net, xk[net], rise=-0.5 if close else 0.0)
            target = targets[net]
            if target is None:
                _, ytop = self.core_rail_signal("wa", xk[net])
            else:
                _, ytop = self.rail(net, target[0], target[1], xk[net])
            wiring.vertical(net, x, y, ytop)

        # pch_n also to the wordline detector, from the colio rail's east end
        _, y_rail = self.rail("pch_n", self.colio[-1], "pch_n", xe["pch_n"], "east")
        level = snap(self.wlsense.y - 0.6)
        x, _ = self.drop("pch_n", self.wlsense, "pch_n", level)
        wiring.path("pch_n", [(xe["pch_n"], y_rail), (xe["pch_n"], level), (x, level)])

        # wl_ok back to ctrl along the band
        level = snap(self.wlsense.y - 2.6)
        x, _ = self.drop("wl_ok", self.wlsense, "wl_ok", level)
        wiring.path("wl_ok", [(x, level), (xe["wl_ok"], level), (xe["wl_ok"], band["wl_ok"]),
                              ctrl_pin["wl_ok"]])

        # sleep control outputs
        x, y = self.side("slp_late", self.sleepctl, "slp_late", xk["slp_late"])
        _, ytop = self.core_rail_signal("slp", xk["slp_late"])
        wiring.vertical("slp_late", x, y, ytop)
        self.slp_late = (x, y)

        x, y = self.side("vddp_off", self.sleepctl, "vddp_off", xk["vddp_off"])
        _, y_rst = self.rail("vddp_off", sense, "rst", xk["vddp_off"])
        level = snap(self.rowdec.y - 0.6)
        xr, _ = self.drop("vddp_off", self.rowdec, "vddp_off", level)
        wiring.path("vddp_off", [(xr, level), (x, level), (x, band["vddp_off"]), ctrl_pin["vddp_off"]])

        x_slp = self.risers[4]
        x, y = self.side("slp_n", self.sleepctl, "slp_n", x_slp, upper=MET3)
        xi, yi = self.drop("slp_n", self.inreg, "slp_n", band["slp_n"])
        wiring.path("slp_n", [(x, y), (x, band["slp_n"]), ctrl_pin["slp_n"]])
        wiring.horizontal("slp_n", band["slp_n"], x, xi)
        wiring.stack("slp_n", x, band["slp_n"], MET3, MET4)

        # wlen, ctrl to the row decoder
        bottom = self.rowdec.y
        levels = {"addr_q3": bottom - 2.6, "addr_q2": bottom - 3.6, "addr_q1": bottom - 4.6,
                  "addr_q0": bottom - 5.6, "wlen": bottom - 6.6}
        xr, yr = self.drop("wlen", self.rowdec, "wlen", snap(levels["wlen"]))
        x, y = self.drop("wlen", self.ctrl, "wlen", snap(self.ctrl.box[3] + 0.6), upper=MET3)
        wiring.path("wlen", [(x, y), (x, yr), (xr, yr)])
        self.levels = levels
        self.band = band
        self.ctrl_pin = ctrl_pin
        self.xk = xk
        self.xe_signal = xe

    def core_rail_signal(self, net, x):
        """Extend a west end of a core rail on its own net (wa, slp) to x."""
        from core import RAILS
        bottom, top_ = RAILS[net]
        y0, y1 = snap(self.yc + bottom), snap(self.yc + top_)
        name = "slp_late" if net == "slp" else net
        self.top.wire(name, MET1, x - 0.2, y0, self.x0 + 0.2, y1)
        y = snap((y0 + y1) / 2)
        self.wiring.stack(name, x, y, MET1, MET3)
        return x, y

    # ------------------------------------------------------------ register and pins
    def register(self):
        wiring, band = self.wiring, self.band
        inreg = self.inreg

        # control pins on the south-west, east of ctrl's own inputs
        names = ["sleep", "clk", "sae", "assist_dis", "trim1", "trim0", "we", "addr3", "addr2", "addr1", "addr0"]
        first = self.grid(self.ctrl.x + 7.0)
        pin_x = {net: snap(first + 1.36 * k) for k, net in enumerate(names)}
        tracks = {}
        for t, net in enumerate(names[3:] + [f"din{j}" for j in range(COLUMNS)]):
            tracks[net] = snap(BAND + 1.0 + TRACK * t)

        # sleep: up over ctrl to the sleep control
        x_sleep = pin_x["sleep"]
        _, (a, b, c, d) = self.sleepctl.pin("sleep", MET2)
        xs_pin = snap((a + c) / 2)
        y_turn = snap(self.stripes[("vss", "low")] - 4.0)
        self.pin_at_bottom("sleep", x_sleep)
        wiring.path("sleep", [(x_sleep, 0.15), (x_sleep, y_turn), (xs_pin, y_turn), (xs_pin, b + 1.5)])
        wiring.stack("sleep", xs_pin, snap(b + 1.5), MET2, MET3)

        # clk, sae: to ctrl's band tracks (clk also to the register)
        for net in ("clk", "sae"):
            x = pin_x[net]
            self.pin_at_bottom(net, x)
            wiring.path(net, [(x, 0.15), (x, band[net]), self.ctrl_pin[net]])
        xi, yi = self.drop("clk", inreg, "clk", band["clk"], jog=-0.35)
        wiring.horizontal("clk", band["clk"], pin_x["clk"], xi)
        x = pin_x["assist_dis"]
        self.pin_at_bottom("assist_dis", x)
        wiring.path("assist_dis", [(x, band["assist_dis"]), self.ctrl_pin["assist_dis"]])
        wiring.stack("assist_dis", x, band["assist_dis"], MET3, MET4)

        # register inputs: each bottom pin drops below the register and moves
        # to the first of the listed offsets that is free, then rises to its
        # track; pins 0.46 um apart cannot both rise where they are
        inputs = ["we", "addr3", "addr2", "addr1", "addr0"] + [f"din{j}" for j in range(COLUMNS)]
        xs = {net: (inreg.pin(net, MET2)[1][0] + inreg.pin(net, MET2)[1][2]) / 2 for net in inputs}
        for net in inputs:
            wiring.reserve(net, MET2, (xs[net] - 0.13, BAND - 1.5, xs[net] + 0.13, BAND))
        landing = {}
        order = sorted(inputs, key=lambda name: xs[name])
        for k, net in enumerate(order):
            # a pin with a close neighbour moves away from it first
            right = k + 1 < len(order) and xs[order[k + 1]] - xs[net] < 1.0
            left = k > 0 and xs[net] - xs[order[k - 1]] < 1.0
            sign = -1.0 if right and not left else 1.0
            jogs = [0.0] + [sign * d * j for d in (0.35, 0.7, 1.05, 1.4) for j in (1, -1)]
            if right and not left:
                jogs = jogs[1:] + [0.0]
            for jog in jogs:
                for level in (snap(BAND - 0.45), snap(BAND - 1.15)):
                    x = snap(xs[net] + jog)
                    boxes = [(MET3, (x - 0.19, level - 0.32, x + 0.19, tracks[net] + 0.32)),
                             (MET2, (min(x - 0.185, xs[net] - 0.13), level - 0.185, max(x + 0.185, xs[net] + 0.13), level + 0.185))]
                    if wiring.free(net, boxes):
                        break
                else:
                    continue
                break
            else:
                raise SystemExit(f"no free landing for {net}")
            landing[net] = self.drop(net, inreg, net, level, jog=snap(x - xs[net]), upper=MET3)
            wiring.vertical(net, x, level, tracks[net])

        # their pins: we and the address on the south-west, data at its column
        for net in ("we", "addr3", "addr2", "addr1", "addr0"):
            x = pin_x[net]
            self.pin_at_bottom(net, x)
            xl, yl = landing[net]
            wiring.path(net, [(x, 0.15), (x, tracks[net]), (xl, tracks[net])])
            wiring.stack(net, xl, tracks[net], MET3, MET4)
        for j in range(COLUMNS):
            net = f"din{j}"
            centre = self.grid(self.x0 + j * PITCH + 2.46)
            for shift in (0.0, 0.68, -0.68, 1.36, -1.36, 2.04, -2.04):
                x = snap(centre + shift)
                if wiring.free(net, [(MET3, (x - 0.19, 0.0, x + 0.19, tracks[net] + 0.32))]):
                    break
            else:
                raise SystemExit(f"no free pin track for {net}")
            self.pin_at_bottom(net, x)
            xl, yl = landing[net]
            wiring.path(net, [(x, 0.15), (x, tracks[net]), (xl, tracks[net])])
            wiring.stack(net, xl, tracks[net], MET3, MET4)

        # ladder pins: dropped below the ladder, spread to the first free
        # met3 tracks and down to their own tracks over the register
        assist = self.assist
        for net in ("trim1", "trim0"):
            self.pin_at_bottom(net, pin_x[net])
        start = (assist.pin("trim1", MET2)[1][0] + assist.pin("trim1", MET2)[1][2]) / 2 - 1.0
        for k, pin in enumerate(("trim1", "trim0", "assist_dis", "slp")):
            _, (a, b, c, d) = assist.pin(pin, MET2)
            xp = snap((a + c) / 2)
            level = snap(assist.y - 0.5 - 0.7 * k)
            top_net = "slp_late" if pin == "slp" else pin
            bottom = tracks.get(pin, 0.0)
            # every jog runs west, under the shallower drops of the pins west of it
            for step in range(12):
                xv = snap(start + 0.7 * k - 0.7 * step)
                if pin == "slp" or wiring.free(top_net, [(MET3, (xv - 0.19, bottom - 0.32, xv + 0.19, level + 0.32))]):
                    break
            else:
                raise SystemExit(f"no free track for the ladder's {pin}")
            xv, yv = self.drop(top_net, assist, pin, level, jog=snap(xv - xp), upper=MET3)
            if pin == "slp":
                self.assist_slp = (xv, yv)
                continue
            x = pin_x[pin]
            wiring.path(pin, [(x, 0.15), (x, tracks[pin]), (xv, tracks[pin]), (xv, yv)])
        self.tracks = tracks

    # ------------------------------------------------------------ channel and outputs
    def outputs(self):
        """dout straight down to its pin, on the first free routing track next
        to its sense amplifier; the register's top pins are kept clear."""
        wiring, inreg = self.wiring, self.inreg
        for name, boxes in inreg.leaf.pins.items():
            for metal, (a, b, c, d) in boxes:
                x = snap(inreg.x + (a + c) / 2)
                if b > inreg.leaf.height - 1.0 and metal == MET2:
                    wiring.reserve(name, MET3, (x - 0.19, inreg.box[3], x + 0.19, self.ys - 0.5))
                elif b < 0.1 and metal == MET2 and name not in ("clk", "slp_n"):
                    wiring.reserve(name, MET3, (x - 0.45, BAND - 1.6, x + 0.45, BAND + 1.0))
        for c in range(COLUMNS):
            net = f"dout{c}"
            _, (a, b, c_, d) = self.sense[c].pin("dout", MET2)
            x = snap((a + c_) / 2)
            step = (x - 0.34) / 0.68
            # jog only away from the neighbour in the mirrored pair
            near = math.floor(step) if c % 2 == 0 else math.ceil(step)
            away = -1 if c % 2 == 0 else 1
            for k in [near + away * n for n in range(8)]:
                pin = snap(0.34 + 0.68 * k)
                level = snap(self.ys - 0.45)
                boxes = [(MET3, (pin - 0.19, 0.0, pin + 0.19, level + 0.32)),
                         (MET2, (min(x - 0.1, pin - 0.185), level - 0.185, max(x + 0.1, pin + 0.185), level + 0.185))]
                if wiring.free(net, boxes):
                    break
            else:
                raise SystemExit(f"no free track for {net}")
            x, y = self.drop(net, self.sense[c], "dout", level, jog=snap(pin - x), upper=MET3)
            wiring.vertical(net, pin, y, 0.25)
            self.pin_at_bottom(net, pin)
        wiring.reserved = [item for item in wiring.reserved if item[2][1] != snap(BAND - 1.6)]

    def channel(self):
        """Register outputs, the ladder's sleep and its tap, along met4 tracks above the register."""
        wiring, inreg = self.wiring, self.inreg
        base = snap(inreg.box[3] + 0.6)
        nets = (["vtap", "slp_late", "we_q"] + [f"addr_q{i}" for i in range(4)]
                + [f"din_q{j}" for j in range(COLUMNS)])

        # tracks interleaved by pin position, so that pins 0.46 um apart are
        # two tracks apart
        pins = [net for net in nets if net in inreg.leaf.pins]
        pins.sort(key=lambda net: inreg.pin(net, MET2)[1][0])
        count = len(nets)
        level = {"vtap": snap(base + CHANNEL_TRACK * (count - 1)), "slp_late": snap(base + CHANNEL_TRACK * (count - 2))}
        for rank, net in enumerate(pins):
            level[net] = snap(base + CHANNEL_TRACK * ((2 * rank) % (count - 2)))
        if max(level.values()) + 0.5 > self.ys:
            raise SystemExit("the channel is too low for its tracks")

        # data to the column lanes, up over the sense amplifiers to colio
        # the riser leaves its track at the first free x next to the lane and
        # steps over to the lane above the sense amplifiers' bottom edge
        step_y = snap(self.ys + 1.0)
        for j in range(COLUMNS):
            net = f"din_q{j}"
            x, y = self.drop(net, inreg, net, level[net])
            lane = column_x(self.x0, j, 2.75)
            for shift in (0.0, -0.7, 0.7, -1.4, 1.4, -2.1, 2.1):
                xa = snap(lane + shift)
                if wiring.free(net, [(MET3, (xa - 0.19, y - 0.32, xa + 0.19, step_y + 0.32))]):
                    break
            else:
                raise SystemExit(f"no free riser for {net}")
            xl, yl = self.drop(net, self.colio[j], "din", snap(self.yio - 0.5), upper=MET3)
            if xa == lane:
                wiring.path(net, [(x, y), (lane, y), (lane, yl)])
            else:
                wiring.path(net, [(x, y), (xa, y), (xa, step_y), (lane, step_y), (lane, yl)])

        # we_q down to ctrl's band track
        x, y = self.drop("we_q", inreg, "we_q", level["we_q"])
        xv = self.risers[5]
        wiring.path("we_q", [(x, y), (xv, y), (xv, self.band["we_q"]), self.ctrl_pin["we_q"]])

        # addresses up to the row decoder
        for i, net in enumerate(("addr_q3", "addr_q2", "addr_q1", "addr_q0")):
            x, y = self.drop(net, inreg, net, level[net])
            xv = self.risers[i]
            xr, yr = self.drop(net, self.rowdec, net, snap(self.levels[net]))
            wiring.path(net, [(x, y), (xv, y), (xv, yr), (xr, yr)])

        # the ladder's sleep input, from the slp_late riser in the west corridor
        xp, yp = self.assist_slp
        xs, ys_ = self.slp_late
        wiring.path("slp_late", [(xs, ys_), (xs, level["slp_late"]), (xp, level["slp_late"]), (xp, yp)])

        # tap, from the ladder's east edge to the core rail's east end
        x, y = self.side("vtap", self.assist, "vtap", snap(self.assist.box[2] + 0.6))
        from core import RAILS
        east = snap(self.x0 + COLUMNS * PITCH)
        y_rail = snap(self.yc + (RAILS["vtap"][0] + RAILS["vtap"][1]) / 2)
        xv = self.xe_signal["vtap"]
        self.top.wire("vtap", MET1, east - 0.2, snap(self.yc + RAILS["vtap"][0]), xv + 0.2, snap(self.yc + RAILS["vtap"][1]))
        wiring.stack("vtap", xv, y_rail, MET1, MET3)
        wiring.path("vtap", [(x, y), (x, level["vtap"]), (xv, level["vtap"]), (xv, y_rail)])

    def loads(self, cell):
        return self.top.capacitance(cell.copy(cell.name + "_flat").flatten())

    # ------------------------------------------------------------ outline
    def finish(self):
        self.wiring.check()
        (x0, y0), (x1, y1) = self.top.cell.bounding_box()
        if x0 < -1e-6 or y0 < -1e-6:
            raise SystemExit(f"macro shapes below its origin at ({x0}, {y0})")
        self.width = snap(math.ceil((x1 + 0.3) / 0.46) * 0.46)
        self.height = snap(math.ceil((y1 + 0.29) / 0.34) * 0.34)
        rect(self.top.cell, BOUNDARY, 0.0, 0.0, self.width, self.height)
        return self.top.cell


def build():
    macro = Macro()
    macro.stubs()
    macro.supplies()
    macro.signals()
    macro.outputs()
    macro.register()
    macro.channel()
    return macro, macro.finish()


def main():
    macro, cell = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(os.path.join(GDS_DIR, "sram16x16.gds"))
    write_lef(cell, macro.top.ports, os.path.join(LEF_DIR, "sram16x16.lef"))
    with open(os.path.join(ROOT, "netlist", "sram16x16_cells.spice"), "w") as handle:
        handle.write(lvs_netlist())
    print(f"sram16x16: {macro.width:.2f} x {macro.height:.2f} um, {macro.width * macro.height:.0f} um2")

    # the simulation netlists' wire loads, with make generated: computed from
    # the drawn top level, or taken from the extractions in build/extracted
    if "--loads" in sys.argv or "--extracted" in sys.argv:
        if "--extracted" in sys.argv:
            loads, source = extracted_loads(os.path.join(ROOT, "build", "extracted")), "extracted"
        else:
            loads, source = macro.loads(cell), "computed"
        for path, subckt, nets in tail_targets(macro):
            rewrite_tail(path, loads_section(macro, loads, nets, source=source), subckt)


# ---------------------------------------------------------------- simulation loads
LOADS_TITLE = "* ---------------------------------------------------------------- long-line wire loads"
LOAD_NETS = (["pch_n", "wen", "wa", "sae_i", "vtap", "wlen", "wl_ok", "vddp_off", "slp_late", "slp_n",
              "we_q", "clk", "sae", "we", "assist_dis", "trim1", "trim0", "sleep"]
             + [f"addr{i}" for i in range(4)] + [f"addr_q{i}" for i in range(4)]
             + [f"din{j}" for j in range(COLUMNS)] + [f"din_q{j}" for j in range(COLUMNS)]
             + [f"dout{j}" for j in range(COLUMNS)])


def strap_squares(macro):
    """Squares of met3 and met4 on the main path from the vdd pin to each
    part: the core, the sleep control (which feeds the periphery switch)
    and the tap ladder."""
    low, high = macro.stripes[("vdd", "low")], macro.stripes[("vdd", "high")]
    margin = (macro.strap["vdd"][0] + macro.strap["vdd"][1]) / 2
    from core import RAILS
    core_y = macro.yc + (RAILS["vdd"][0] + RAILS["vdd"][1]) / 2
    sleep_y = macro.sleepctl.pin("vdd", MET1)[1][1]
    ladder_y = macro.assist.pin("vdd", MET1)[1][1]
    return {
        "core": low / STRAP + (macro.straps[("vdd", "west")] - margin) / 2.0 + (core_y - low) / 1.2,
        "per": sleep_y / STRAP,
        "ref": high / STRAP + (macro.x_east["vdd"] - margin) / 2.0 + (high - ladder_y) / 0.8,
    }


def loads_section(macro, loads, nets, column_ends=True, source="computed"):
    """The generated tail of a top-level netlist: strap resistors and wire loads."""
    squares = strap_squares(macro)
    if source == "extracted":
        how = ["* Wire loads are each net's capacitance in Magic's extraction of the",
               "* whole macro less the part that the leaves' own extractions hold."]
    else:
        how = ["* Wire loads are the top level's own met2 to met4, area over the metal",
               "* below and perimeter to substrate at Magic's rules; the leaves' own",
               "* wiring is in their extracted netlists."]
    lines = [LOADS_TITLE, "* Generated by layout/macro.py from the drawn macro; do not edit."] + how + [
             "* The straps are the met3 and met4 squares of the main path from the vdd",
             "* pin to each part."]
    for part in ("core", "ref", "per"):
        lines.append(f"rstrap_{part:<4} vdd vdd_{part} {{{squares[part]:.1f}*sw_sky130_fd_pr__res_generic_m3_rs}}")
    lines.append("")
    for net in nets:
        lines.append(f"cw_{net:<10} {net:<10} vss {loads.get(net, 0.0):.2f}f")
    if column_ends:
        for r in range(ROWS):
            lines.append(f"cw_wlf{r:<7} wlf{r:<7} vss {loads.get(f'wl{r}', 0.0) / 2:.2f}f")
            lines.append(f"cw_wl{r:<8} wl{r:<8} vss {loads.get(f'wl{r}', 0.0) / 2:.2f}f")
    return lines


def tail_targets(macro):
    """The two top-level netlists with their subcircuit names and loaded nets."""
    bitlines = [f"{side}{c}" for c in range(COLUMNS) for side in ("bl", "blb")]
    slice_nets = [net for net in LOAD_NETS
                  if not re.fullmatch(r"d(in|out)(\d+)", net) or net in ("din15", "dout15")]
    return [(os.path.join(ROOT, "netlist", "sram16x16.spice"), "sram16x16", LOAD_NETS + bitlines),
            (os.path.join(ROOT, "netlist", "slice15.spice"), "slice15", slice_nets + ["bl15", "blb15"])]


def rewrite_tail(path, section, subckt):
    """Replace a netlist's strap resistors and its wire-load section."""
    text = open(path).read()
    if LOADS_TITLE not in text:
        raise SystemExit(f"{path} has no wire-load section")
    head = text[:text.index(LOADS_TITLE)]
    head = re.sub(r"\nrstrap_\w+ .*", "", head)
    body = "\n".join(section)
    open(path, "w").write(f"{head}{body}\n\n.ends {subckt}\n")



# ---------------------------------------------------------------- loads from an extraction
def net_capacitance(path):
    """Total capacitance on each net of an extracted netlist, in fF, and its port list."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing; run signoff extract first")
    totals, ports = {}, None
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise SystemExit(f"{path}:{number}: unread capacitor '{line.strip()}'")
            try:
                value = float(words[3].lower().replace("f", "e-15")) * 1e15
            except ValueError:
                raise SystemExit(f"{path}:{number}: unread value '{words[3]}'") from None
            for net in {words[1], words[2]}:
                totals[net] = totals.get(net, 0.0) + value
    if ports is None:
        raise SystemExit(f"{path} has no subcircuit")
    return totals, ports


def extracted_loads(folder):
    """Each top-level net's own wiring: its total in the flat extraction of
    the macro less what the extractions of the leaves on it already hold."""
    flat, _ = net_capacitance(os.path.join(folder, "sram16x16.spice"))
    leaf_cache = {}
    own = {net: total for net, total in flat.items()}
    for line in lvs_netlist().replace("\n+ ", " ").splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        nets, cell = words[1:-1], words[-1]
        if cell not in leaf_cache:
            leaf_cache[cell] = net_capacitance(os.path.join(folder, f"{cell}.spice"))
        totals, ports = leaf_cache[cell]
        if len(ports) != len(nets):
            raise SystemExit(f"{cell}: {len(ports)} ports extracted, {len(nets)} in the top level")
        for port, net in zip(ports, nets):
            own[net] = own.get(net, 0.0) - totals.get(port, 0.0)
    return own


if __name__ == "__main__":
    sys.exit(main())
