#!/usr/bin/env python3
# ============================================================================
# core.py  6T bitcell and 16 x 16 array layout
# ============================================================================

import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
NETLIST = os.path.join(ROOT, "netlist", "array16x16_cells.spice")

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

PIN   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ---------------------------------------------------------------- outline
WIDTH  = 4.92
HEIGHT = 2.30
ROWS    = 16
COLUMNS = 16

# ---------------------------------------------------------------- half cell
# Left inverter, left access device and their wiring.  The right half is
# this set turned 180 degrees about the cell centre.
HALF = {
    DIFF: [
        (0.240, 0.480, 1.080, 1.210),    # pull-down
        (0.660, 1.210, 1.080, 1.705),    # access
        (1.710, 0.480, 2.130, 1.250),    # pull-up
    ],
    TAP: [
        (0.240, 0.135, 1.080, 0.480),    # p-tap butted on the pull-down source
        (1.710, 0.180, 2.130, 0.480),    # n-tap butted on the pull-up source
    ],
    POLY: [
        (0.110, 0.810, 1.400, 0.960),    # inverter gate over the pull-down
        (1.400, 0.785, 2.625, 0.985),    # inverter gate over the pull-up
        (2.295, 0.750, 2.625, 1.020),    # gate contact pad
        (0.250, 1.290, 1.210, 1.440),    # wordline gate
        (0.250, 1.320, 0.520, 1.650),    # wordline contact pad
    ],
    LICON: [
        (0.385, 0.245, 0.555, 0.415),    # p-tap
        (0.385, 0.585, 0.555, 0.755),    # pull-down source
        (0.785, 1.015, 0.955, 1.185),    # q on the n side
        (0.785, 1.495, 0.955, 1.665),    # bitline
        (1.835, 0.220, 2.005, 0.390),    # n-tap
        (1.835, 0.560, 2.005, 0.730),    # pull-up source
        (1.835, 1.040, 2.005, 1.210),    # q on the p side
        (2.375, 0.800, 2.545, 0.970),    # inverter gate, driven by qb
        (0.300, 1.400, 0.470, 1.570),    # wordline gate
    ],
    NPC: [
        (0.200, 1.300, 0.570, 1.670),
    ],
    LI: [
        (0.385, 0.165, 0.555, 0.835),    # vss
        (0.785, 1.405, 0.955, 1.755),    # bitline
        (0.705, 1.015, 2.085, 1.210),    # q across to the pull-up drain
        (1.835, 1.015, 2.085, 1.500),
        (1.835, 1.330, 2.625, 1.500),    # q to the far inverter gate
        (1.835, 0.140, 2.005, 0.810),    # vddc
        (1.835, 0.220, 2.545, 0.440),
        (0.300, 1.310, 0.470, 1.660),    # wordline
    ],
    MCON: [
        (0.385, 0.585, 0.555, 0.755),
        (0.785, 1.495, 0.955, 1.665),
        (0.300, 1.400, 0.470, 1.570),
        (2.375, 0.270, 2.545, 0.440),
        (1.850, 1.260, 2.020, 1.430),    # q probe pad
    ],
    MET1: [
        (0.340, 0.000, 0.600, 0.815),    # vss
        (0.255, 1.005, 0.515, 1.630),    # wordline
        (0.755, 0.000, 0.985, HEIGHT),   # bitline
        (1.820, 1.130, 2.050, 1.520),    # q probe pad
    ],
    VIA: [
        (0.395, 0.115, 0.545, 0.265),
        (0.310, 1.090, 0.460, 1.240),
    ],
}

# Drawn once: symmetric already
WHOLE = {
    NWELL: [(1.530, 0.000, WIDTH - 1.530, HEIGHT)],
    NPC:   [(2.275, 0.700, 2.645, 1.600)],
    MET1:  [(WIDTH / 2 - 0.150, 0.000, WIDTH / 2 + 0.150, HEIGHT)],
    MET2:  [
        (0.000, 0.000, WIDTH, 0.340),                      # vss
        (0.000, HEIGHT / 2 - 0.150, WIDTH, HEIGHT / 2 + 0.150),   # wordline
        (0.000, HEIGHT - 0.340, WIDTH, HEIGHT),            # vss
    ],
    VIA2:  [(0.100, 0.100, 0.300, 0.300), (0.100, HEIGHT - 0.300, 0.300, HEIGHT - 0.100)],
    MET3:  [(0.000, 0.000, 0.365, HEIGHT)],                # vss strap
}

# P implant over the p-taps and the n-well's p diffusion, N implant elsewhere
PSDM_BOXES = [
    (0.000, 0.000, 1.205, 0.480),
    (1.585, 0.480, WIDTH - 1.585, HEIGHT - 0.480),
    (WIDTH - 1.205, HEIGHT - 0.480, WIDTH, HEIGHT),
]

# Port labels, (layer, x, y); q and qb are plain labels for the benches
PORTS = {
    "bl":   (MET1, 0.870, 0.400),
    "blb":  (MET1, WIDTH - 0.870, 0.400),
    "wl":   (MET2, 0.200, HEIGHT / 2),
    "vddc": (MET1, WIDTH / 2, 1.150),
    "vss":  (MET2, 1.200, 0.170),
}
PROBES = {
    "q":  (MET1, 1.935, 1.325),
    "qb": (MET1, WIDTH - 1.935, HEIGHT - 1.325),
}


def turned(box):
    x0, y0, x1, y1 = box
    return (WIDTH - x1, HEIGHT - y1, WIDTH - x0, HEIGHT - y0)


def add_box(cell, layer, box):
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def add_label(cell, name, layer, x, y, port=True):
    purpose = PIN[layer] if port else LABEL[layer]
    if port:
        add_box(cell, PIN[layer], (x - 0.07, y - 0.07, x + 0.07, y + 0.07))
    cell.add(gdstk.Label(name, (x, y), layer=purpose[0], texttype=purpose[1]))


# ---------------------------------------------------------------- bitcell
def bitcell():
    cell = gdstk.Cell("bitcell")

    for layer, boxes in HALF.items():
        for box in boxes:
            add_box(cell, layer, box)
            add_box(cell, layer, turned(box))
    for layer, boxes in WHOLE.items():
        for box in boxes:
            add_box(cell, layer, box)

    outline = gdstk.rectangle((0, 0), (WIDTH, HEIGHT))
    pimplant = [gdstk.rectangle(b[:2], b[2:]) for b in PSDM_BOXES]
    for polygon in pimplant:
        cell.add(gdstk.Polygon(polygon.points, layer=PSDM[0], datatype=PSDM[1]))
    for polygon in gdstk.boolean(outline, pimplant, "not", layer=NSDM[0], datatype=NSDM[1]):
        cell.add(polygon)

    for name, (layer, x, y) in PORTS.items():
        add_label(cell, name, layer, x, y)
    for name, (layer, x, y) in PROBES.items():
        add_label(cell, name, layer, x, y, port=False)
    return cell


# ---------------------------------------------------------------- array
def placement(row, column):
    """Origin, rotation and reflection of cell (row, column), mirrored between neighbours."""
    flip_x = column % 2 == 1
    flip_y = row % 2 == 1
    x = (column + (1 if flip_x else 0)) * WIDTH
    y = (row + (1 if flip_y else 0)) * HEIGHT
    if flip_x and flip_y:
        return (x, y), math.pi, False
    if flip_x:
        return (x, y), math.pi, True
    return (x, y), 0.0, flip_y


def bitline_x(column, side):
    offset = 0.870 if side == "bl" else WIDTH - 0.870
    if column % 2 == 1:
        offset = WIDTH - offset
    return column * WIDTH + offset


def array(leaf):
    cell = gdstk.Cell("array16x16")
    for row in range(ROWS):
        for column in range(COLUMNS):
            origin, rotation, reflect = placement(row, column)
            cell.add(gdstk.Reference(leaf, origin, rotation=rotation, x_reflection=reflect))

    # Ports at the driver end (wordlines) and the periphery end (columns)
    for column in range(COLUMNS):
        add_label(cell, f"bl{column}", MET1, bitline_x(column, "bl"), 0.400)
        add_label(cell, f"blb{column}", MET1, bitline_x(column, "blb"), 0.400)
        add_label(cell, f"vddc{column}", MET1, column * WIDTH + WIDTH / 2, 0.400)
    for row in range(ROWS):
        add_label(cell, f"wl{row}", MET2, 0.200, row * HEIGHT + HEIGHT / 2)
    add_label(cell, "vss", MET2, 1.200, 0.170)
    return cell


def write(cell, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(os.path.join(GDS_DIR, f"{name}.gds"))


# ---------------------------------------------------------------- LVS netlist
def array_netlist():
    ports = ([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)]
             + [f"wl{r}" for r in range(ROWS)] + [f"vddc{c}" for c in range(COLUMNS)] + ["vss"])
    rule = "* " + "=" * 76
    lines = [rule, "* array16x16_cells.spice  16 x 16 bitcell array for LVS", rule,
             "* Generated by layout/core.py with the layout; do not edit.", "",
             ".subckt array16x16"]
    lines += ["+ " + " ".join(ports[i:i + 8]) for i in range(0, len(ports), 8)]
    for row in range(ROWS):
        lines += ["", f"* row {row}"]
        lines += [f"xc{row}_{c} bl{c} blb{c} wl{row} vddc{c} vss bitcell" for c in range(COLUMNS)]
    lines += ["", ".ends array16x16", ""]
    with open(NETLIST, "w") as handle:
        handle.write("\n".join(lines))


def main():
    os.makedirs(GDS_DIR, exist_ok=True)
    leaf = bitcell()
    write(leaf, "bitcell")
    write(array(leaf), "array16x16")
    array_netlist()


if __name__ == "__main__":
    sys.exit(main())
