#!/usr/bin/env python3
# ============================================================================
# core.py  bitcell, array, column header and core layout
# ============================================================================

import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
NETLIST = os.path.join(ROOT, "netlist", "array16x16_cells.spice")
CORE_NETLIST = os.path.join(ROOT, "netlist", "core16x16_cells.spice")

# ---------------------------------------------------------------- layers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (DIFF, LABEL, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM,  # noqa: E402
                  NWELL, PIN, POLY, PSDM, TAP, VIA, VIA2)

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


# ---------------------------------------------------------------- column header
# Drawn for an even column and mirrored with the column above it. The vddc
# well has exactly the x span of the column's well, so the two merge at the
# top edge, and the vdd well stops 1.27 um below it. The sleep band at the
# bottom holds the keeper and the retention diode, and everything above it
# is drawn in its own coordinates and raised by BAND.
BAND = 3.30
HEAD_HEIGHT = BAND + 7.03
CUT = 0.17

RAILS = {
    "slp":  (0.100, 0.390),
    "vdd":  (BAND + 0.160, BAND + 0.450),
    "wa":   (BAND + 1.360, BAND + 1.650),
    "vss":  (BAND + 1.840, BAND + 2.130),
    "vtap": (BAND + 2.385, BAND + 2.675),
}

HEAD = {
    NWELL: [
        (0.000, 0.000, WIDTH, 1.400),                  # vdd
        (1.530, 2.670, 3.390, 7.030),                  # vddc, as the column well
    ],
    NSDM: [
        (0.000, -0.185, WIDTH, 0.450),
        (0.345, 2.275, 1.315, 3.525),
        (2.665, 2.725, 3.335, 7.030),
    ],
    PSDM: [
        (0.000, 0.450, WIDTH, 1.400),
        (3.300, 1.400, WIDTH, 2.315),
        (1.585, 2.725, 2.665, 7.030),
    ],
    TAP: [
        (1.000, 0.070, 4.200, 0.450),                  # vdd, butted on the header source
        (3.650, 1.820, 4.780, 2.190),                  # vss
        (2.800, 2.850, 3.210, 6.850),                  # vddc
    ],
    DIFF: [
        (1.000, 0.450, 4.200, 1.215),                  # header 3.2/0.2
        (0.470, 2.400, 1.190, 3.400),                  # switch 1/0.15
        (1.710, 2.850, 2.530, 6.850),                  # clamp 4/0.25
    ],
    POLY: [
        (0.425, 0.695, 0.905, 1.025),                  # wa contact pad
        (0.425, 0.750, 4.330, 0.950),                  # header gate
        (0.755, 0.785, 0.905, 3.530),                  # switch gate
        (1.995, 2.695, 2.245, 6.980),                  # clamp gate
        (1.985, 2.365, 2.255, 2.695),
    ],
    NPC: [
        (0.375, 0.675, 0.745, 1.045),
        (1.935, 2.345, 2.305, 2.715),
    ],
    LI: [
        (0.985, 0.170, 4.215, 0.730),                  # vdd, tap and header source
        (0.985, 1.005, 4.215, 1.190),                  # vddc, header drain
        (0.475, 0.695, 0.645, 1.670),                  # wa
        (3.690, 1.900, 4.740, 2.070),                  # vss tap
        (0.530, 1.880, 0.700, 3.405),                  # vss, switch source
        (0.960, 2.395, 1.130, 3.405),                  # switch drain
        (0.960, 3.000, 1.940, 3.300),                  # switch drain to clamp drain
        (1.770, 3.005, 1.940, 6.735),                  # clamp drain
        (2.300, 3.005, 2.470, 6.735),                  # vddc, clamp source
        (2.920, 3.005, 3.090, 6.735),                  # vddc tap
        (2.035, 2.365, 2.205, 2.695),                  # vtap
    ],
    MET1: [
        (0.970, 0.850, 4.670, 1.220),                  # vddc, header drain
        (2.270, 2.820, 3.120, 7.030),                  # vddc, clamp source to the column
    ],
    MET2: [
        (0.210, 1.825, 0.470, 7.030),                  # vss, meets the array's met2 strip
        (2.155, 0.875, 2.735, 1.195),                  # vddc strap
        (2.330, 0.875, 2.590, 3.635),
    ],
    VIA: [
        (0.265, 1.910, 0.415, 2.060),
        (2.210, 0.960, 2.360, 1.110),
        (2.530, 0.960, 2.680, 1.110),
        (2.385, 3.000, 2.535, 3.150),
        (2.385, 3.400, 2.535, 3.550),
    ],
}

# ---------------------------------------------------------------- sleep band
# The two 0.42/3.95 fingers of the retention diode lie across the band, with
# their source and drain contacts at the ends. One poly plate forms both
# gates and is contacted between them, at the drop node of the lower finger.
# The fingers meet at their left ends, the upper one takes vdd at its right
# end, and the lower one's right end goes up to the sleep switch in met2.
# The keeper sits below them with its gate pad on the slp rail.
DIODE_X = (0.200, 4.720)
DIODE_ROWS = (1.500, 2.570)
DIODE_LENGTH = 3.950
KEEPER_X = 2.330
KEEPER_DIFF = (0.580, 1.000)
DROP_X = (4.455, 4.715)


def diode_contacts():
    """x of the left and right licons of a diode finger."""
    return DIODE_X[0] + 0.060, DIODE_X[1] - 0.230


def sleep_band():
    left, right = diode_contacts()
    gate_left = DIODE_X[0] + 0.285
    lower, upper = DIODE_ROWS
    boxes = [
        (NWELL, (0.000, 0.000, WIDTH, BAND)),
        (PSDM, (0.000, 0.300, WIDTH, BAND - 0.185)),
        (POLY, (gate_left, lower - 0.130, gate_left + DIODE_LENGTH, upper + 0.550)),
    ]

    # diode fingers
    for bottom in DIODE_ROWS:
        licon_y = bottom + 0.125
        boxes.append((DIFF, (DIODE_X[0], bottom, DIODE_X[1], bottom + 0.420)))
        for x in (left, right):
            boxes += [
                (LICON, (x, licon_y, x + CUT, licon_y + CUT)),
                (LI, (x, licon_y - 0.080, x + CUT, licon_y + CUT + 0.080)),
            ]

    # mid node, left ends
    boxes.append((LI, (left, lower + 0.045, left + CUT, upper + 0.375)))

    # vdd, right end of the upper finger
    y = upper + 0.125
    boxes += [
        (MCON, (right, y, right + CUT, y + CUT)),
        (MET1, (right - 0.030, y - 0.060, right + CUT + 0.030, RAILS["vdd"][1])),
    ]

    # drop node: right end of the lower finger, gate plate and met2 up
    y = lower + 0.125
    pad = round((lower + 0.420 + upper) / 2 - CUT / 2, 3)
    boxes += [
        (LICON, (4.100, pad, 4.100 + CUT, pad + CUT)),
        (NPC, (4.000, pad - 0.100, 4.370, pad + CUT + 0.100)),
        (LI, (4.020, pad - 0.080, right + CUT, pad + CUT + 0.080)),
        (LI, (right, y - 0.080, right + CUT, pad + CUT + 0.080)),
        (MCON, (right, y, right + CUT, y + CUT)),
        (MET1, (DROP_X[0], y - 0.095, DROP_X[1], y + CUT + 0.095)),
        (VIA, (4.510, y + 0.010, 4.660, y + 0.160)),
        (MET2, (DROP_X[0], y - 0.075, DROP_X[1], BAND + SWITCH_Y + 1.120)),
    ]

    # keeper 0.42/0.8
    low, high = KEEPER_DIFF
    drain_x, source_x = KEEPER_X + 0.060, KEEPER_X + 1.140
    licon_y = low + 0.125
    boxes += [
        (DIFF, (KEEPER_X, low, KEEPER_X + 1.370, high)),
        (POLY, (KEEPER_X + 0.285, 0.110, KEEPER_X + 1.085, high + 0.130)),
        (LICON, (KEEPER_X + 0.600, 0.160, KEEPER_X + 0.770, 0.330)),
        (NPC, (KEEPER_X + 0.500, 0.060, KEEPER_X + 0.870, 0.430)),
        (LI, (KEEPER_X + 0.600, 0.080, KEEPER_X + 0.770, 0.410)),
        (MCON, (KEEPER_X + 0.600, 0.160, KEEPER_X + 0.770, 0.330)),
    ]
    for x in (drain_x, source_x):
        boxes += [
            (LICON, (x, licon_y, x + CUT, licon_y + CUT)),
            (MCON, (x, licon_y, x + CUT, licon_y + CUT)),
            (LI, (x, licon_y - 0.080, x + CUT, licon_y + CUT + 0.080)),
        ]
    boxes.append((MET1, (source_x - 0.030, licon_y - 0.060, source_x + CUT + 0.030, RAILS["vdd"][1])))
    boxes.append((MET1, (2.330, licon_y - 0.090, 2.590, licon_y + CUT + 0.090)))

    # vddc down to the keeper
    boxes += [
        (MET2, (2.330, licon_y - 0.090, 2.590, BAND + 1.000)),
        (VIA, (2.385, licon_y + 0.010, 2.535, licon_y + 0.160)),
    ]
    return boxes


# ---------------------------------------------------------------- sleep switch
# One NMOS of 0.42/0.15 between the vddc well and the column edge, in the
# header's own coordinates. Its bottom region is vddc and meets the vddc tap
# through li, its top region is the drop node, which reaches the diode in
# met2 along the column edge, and slp comes up in met2 from its rail. Both
# met2 lines keep clear of the core's blb feedthrough at x = 3.905.
SWITCH_X = (3.780, 4.200)
SWITCH_Y = 2.830


def switch_boxes():
    x0, x1 = SWITCH_X
    gate = SWITCH_Y + 0.285
    source_y = SWITCH_Y + 0.060
    drain_y = gate + 0.205
    top = drain_y + CUT + 0.060
    boxes = [
        (DIFF, (x0, SWITCH_Y, x1, top)),
        (NSDM, (3.335, SWITCH_Y - 0.125, WIDTH, top + 0.125)),
        (POLY, (x0 - 0.130, gate, 4.640, gate + 0.150)),
    ]

    # vddc to the tap, drop node up and across to its met2
    boxes += [
        (LICON, (3.905, source_y, 4.075, source_y + CUT)),
        (LI, (2.920, source_y, 4.155, source_y + CUT)),
        (LICON, (3.905, drain_y, 4.075, drain_y + CUT)),
        (LI, (3.905, drain_y - 0.080, 4.075, drain_y + 0.540)),
        (LI, (3.905, drain_y + 0.370, 4.715, drain_y + 0.540)),
        (MCON, (4.515, drain_y + 0.370, 4.685, drain_y + 0.540)),
        (MET1, (DROP_X[0], drain_y + 0.280, DROP_X[1], drain_y + 0.620)),
        (VIA, (4.510, drain_y + 0.380, 4.660, drain_y + 0.530)),
    ]

    # switch gate, up from the slp rail
    y = gate - 0.010
    boxes += [
        (POLY, (4.310, y - 0.050, 4.640, y + CUT + 0.050)),
        (LICON, (4.390, y, 4.560, y + CUT)),
        (NPC, (4.290, y - 0.100, 4.660, y + CUT + 0.100)),
        (LI, (4.390, y - 0.080, 4.560, y + CUT + 0.080)),
        (MCON, (4.390, y, 4.560, y + CUT)),
        (MET1, (3.350, y - 0.075, 4.640, y + CUT + 0.075)),
        (VIA, (3.435, y + 0.010, 3.585, y + 0.160)),
        (MET2, (3.365, RAILS["slp"][0] - BAND - 0.020, 3.645, y + CUT + 0.075)),
        (VIA, (3.435, RAILS["slp"][0] - BAND + 0.070, 3.585, RAILS["slp"][0] - BAND + 0.220)),
    ]
    return boxes


def cuts(start, stop, pitch):
    """Bottoms of the contacts that fit between start and stop, centred."""
    count = int(math.floor((stop - start - CUT) / pitch + 1e-6)) + 1
    first = (start + stop) / 2 - ((count - 1) * pitch + CUT) / 2
    return [round(first + i * pitch, 3) for i in range(count)]


def head_contacts():
    """Licon and mcon boxes above the band, as (layer, box)."""
    boxes = []

    # contact rows, along x
    for layer, y, x0, x1, pitch in [
        (LICON, 0.170, 1.120, 4.080, 0.340),           # vdd tap
        (MCON,  0.220, 1.000, 4.200, 0.360),
        (LICON, 0.520, 1.060, 4.140, 0.340),           # header source
        (LICON, 1.005, 1.060, 4.140, 0.340),           # header drain
        (MCON,  1.020, 1.060, 4.140, 0.360),
        (LICON, 1.900, 3.770, 4.660, 0.360),           # vss tap
        (MCON,  1.900, 3.770, 4.660, 0.360),
    ]:
        boxes += [(layer, (x, y, x + CUT, y + CUT)) for x in cuts(x0, x1, pitch)]

    # contact columns, along y
    for layer, x, y0, y1, pitch in [
        (LICON, 0.530, 2.460, 3.340, 0.340),           # switch source
        (LICON, 0.960, 2.460, 3.340, 0.340),           # switch drain
        (LICON, 1.770, 3.085, 6.655, 0.340),           # clamp drain
        (LICON, 2.300, 3.085, 6.655, 0.340),           # clamp source
        (MCON,  2.300, 3.085, 6.655, 0.360),
        (LICON, 2.920, 3.085, 6.655, 0.340),           # vddc tap
        (MCON,  2.920, 3.085, 6.655, 0.360),
    ]:
        boxes += [(layer, (x, y, x + CUT, y + CUT)) for y in cuts(y0, y1, pitch)]

    # single contacts
    for layer, x, y in [
        (LICON, 0.475, 0.775), (MCON, 0.475, 1.420),   # wa, header gate
        (MCON,  0.530, 1.900),                         # switch source
        (LICON, 2.035, 2.445), (MCON, 2.035, 2.445),   # vtap, clamp gate
    ]:
        boxes.append((layer, (x, y, x + CUT, y + CUT)))
    return boxes


def draw_colhead():
    cell = gdstk.Cell("colhead")
    for layer, boxes in HEAD.items():
        for x0, y0, x1, y1 in boxes:
            add_box(cell, layer, (x0, y0 + BAND, x1, y1 + BAND))
    for layer, (x0, y0, x1, y1) in head_contacts() + switch_boxes():
        add_box(cell, layer, (x0, y0 + BAND, x1, y1 + BAND))
    for layer, box in sleep_band():
        add_box(cell, layer, box)

    # rails and their pins
    for name, (bottom, top) in RAILS.items():
        add_box(cell, MET1, (0.0, bottom, WIDTH, top))
        add_box(cell, PIN[MET1], (0.0, bottom, WIDTH, top))
        cell.add(gdstk.Label(name, (WIDTH / 2, (bottom + top) / 2),
                             layer=PIN[MET1][0], texttype=PIN[MET1][1]))
    add_label(cell, "vddc", MET1, WIDTH / 2, HEAD_HEIGHT - 0.20)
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


# ---------------------------------------------------------------- core
def column_box(column, box):
    """Column-local box to core coordinates, mirrored in odd columns."""
    x0, y0, x1, y1 = box
    if column % 2 == 1:
        x0, x1 = WIDTH - x1, WIDTH - x0
    return (column * WIDTH + x0, y0, column * WIDTH + x1, y1)


# Bitlines drop from the array's met1 to met2 at the top of the header row and
# run on met2 to its bottom edge. The met2 stops 0.14 um short of the array,
# because the bottom cells carry their vss strip on met2 along that edge.
BITLINE_DROP = {
    MET1: (0.755, HEAD_HEIGHT - 0.460, 1.015, HEAD_HEIGHT),
    VIA:  (0.810, HEAD_HEIGHT - 0.375, 0.960, HEAD_HEIGHT - 0.225),
    MET2: (0.755, 0.000, 1.015, HEAD_HEIGHT - 0.140),
}


def core(block, header):
    cell = gdstk.Cell("core16x16")
    cell.add(gdstk.Reference(block, (0, HEAD_HEIGHT)))
    for column in range(COLUMNS):
        if column % 2 == 1:
            cell.add(gdstk.Reference(header, ((column + 1) * WIDTH, 0),
                                     rotation=math.pi, x_reflection=True))
        else:
            cell.add(gdstk.Reference(header, (column * WIDTH, 0)))

    # bitline feedthroughs
    for column in range(COLUMNS):
        for layer, (x0, y0, x1, y1) in BITLINE_DROP.items():
            add_box(cell, layer, column_box(column, (x0, y0, x1, y1)))
            add_box(cell, layer, column_box(column, (WIDTH - x1, y0, WIDTH - x0, y1)))

    # ports
    for column in range(COLUMNS):
        add_label(cell, f"bl{column}", MET2, bitline_x(column, "bl"), 0.300)
        add_label(cell, f"blb{column}", MET2, bitline_x(column, "blb"), 0.300)
        add_label(cell, f"vddc{column}", MET1, column * WIDTH + WIDTH / 2, HEAD_HEIGHT - 0.200)
    for row in range(ROWS):
        add_label(cell, f"wl{row}", MET2, 0.200, HEAD_HEIGHT + row * HEIGHT + HEIGHT / 2)
    for name, (bottom, top) in RAILS.items():
        add_label(cell, name, MET1, 1.500, (bottom + top) / 2)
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


def core_netlist():
    ports = ([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)]
             + [f"wl{r}" for r in range(ROWS)] + [f"vddc{c}" for c in range(COLUMNS)]
             + ["wa", "vtap", "slp", "vdd", "vss"])
    block_ports = ports[:-5] + ["vss"]
    rule = "* " + "=" * 76
    lines = [rule, "* core16x16_cells.spice  array and column headers for LVS", rule,
             "* Generated by layout/core.py with the layout; do not edit.", "",
             ".subckt core16x16"]
    lines += ["+ " + " ".join(ports[i:i + 8]) for i in range(0, len(ports), 8)]
    lines += ["", "* array", "xarray"]
    lines += ["+ " + " ".join(block_ports[i:i + 8]) for i in range(0, len(block_ports), 8)]
    lines += ["+ array16x16", "", "* column headers"]
    lines += [f"xhead{c} vddc{c} wa vtap slp vdd vss colhead" for c in range(COLUMNS)]
    lines += ["", ".ends core16x16", ""]
    with open(CORE_NETLIST, "w") as handle:
        handle.write("\n".join(lines))


def main():
    os.makedirs(GDS_DIR, exist_ok=True)
    leaf = bitcell()
    block = array(leaf)
    header = draw_colhead()
    write(leaf, "bitcell")
    write(block, "array16x16")
    write(header, "colhead")
    write(core(block, header), "core16x16")
    array_netlist()
    core_netlist()


if __name__ == "__main__":
    sys.exit(main())
