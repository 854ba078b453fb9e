# ============================================================================
# colhead.py  column header layout, one column of the row
# ============================================================================

import math
import os

import gdstk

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
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)

# ---------------------------------------------------------------- outline
WIDTH  = 2.50
HEIGHT = 11.60

CUT     = 0.17
PITCH   = 0.34
PITCH_M = 0.36
VIA_CUT = 0.15

# ---------------------------------------------------------------- rails
# bottom and top of each met1 rail, across the whole width
RAILS = {
    "vdd":  (0.230, 0.520),
    "wa":   (3.020, 3.310),
    "vss":  (4.780, 5.070),
    "vtap": (10.290, 10.610),
}

# vddc strap on met2, left and right edges
STRAP = (0.740, 1.120)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def column(y0, y1, pitch=PITCH, size=CUT):
    count = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
    start = (y0 + y1) / 2 - ((count - 1) * pitch + size) / 2
    return [round(start + i * pitch, 3) for i in range(count)]


def contacts(cell, layer, x0, bottoms, size=CUT):
    for y in bottoms:
        box(cell, layer, x0, y, x0 + size, y + size)


def strip(cell, x0, y0, y1, metal=True):
    cuts = column(y0, y1)
    contacts(cell, LICON, x0, cuts)
    box(cell, LI, x0, cuts[0] - 0.08, x0 + CUT, cuts[-1] + CUT + 0.08)
    if metal:
        tops = column(cuts[0], cuts[-1] + CUT, pitch=PITCH_M)
        contacts(cell, MCON, x0, tops)
        box(cell, MET1, x0 - 0.03, tops[0] - 0.06, x0 + CUT + 0.03, tops[-1] + CUT + 0.06)
    return cuts


def poly_contact(cell, xc, yc):
    x0, y0 = xc - CUT / 2, yc - CUT / 2
    box(cell, POLY, x0 - 0.05, y0 - 0.08, x0 + CUT + 0.05, y0 + CUT + 0.08)
    box(cell, LICON, x0, y0, x0 + CUT, y0 + CUT)
    box(cell, NPC, x0 - 0.10, y0 - 0.10, x0 + CUT + 0.10, y0 + CUT + 0.10)


def draw_colhead(library):
    cell = library.new_cell("colhead")

    # ------------------------------------------------------------ wells and implants
    # The vddc well stays 0.635 um inside both sides and 1.27 um below the top
    # edge, because the wells of the neighbouring columns and of the array are
    # other nets. The vdd well runs to the sides and joins its neighbours.
    box(cell, NWELL, 0.000, 0.000, WIDTH, 3.020)
    box(cell, NWELL, 0.635, 5.270, 1.865, 10.310)

    box(cell, NSDM, 0.0, 0.000, WIDTH, 0.700)
    box(cell, PSDM, 0.0, 0.700, WIDTH, 3.100)
    box(cell, NSDM, 0.0, 3.100, WIDTH, 4.590)
    box(cell, PSDM, 0.0, 4.590, WIDTH, 5.270)
    box(cell, NSDM, 0.0, 5.270, WIDTH, 5.990)
    box(cell, PSDM, 0.0, 5.990, WIDTH, 10.260)

    # ------------------------------------------------------------ rails
    for bottom, top in RAILS.values():
        box(cell, MET1, 0.0, bottom, WIDTH, top)

    # ------------------------------------------------------------ vdd tap
    box(cell, TAP, 0.180, 0.180, 2.320, 0.570)
    cuts = [round(0.31 + i * PITCH_M, 3) for i in range(5)]
    for x in cuts:
        box(cell, LICON, x, 0.290, x + CUT, 0.460)
        box(cell, MCON, x, 0.290, x + CUT, 0.460)
    box(cell, LI, cuts[0] - 0.08, 0.290, cuts[-1] + CUT + 0.08, 0.460)

    # ------------------------------------------------------------ header, 2/0.15
    box(cell, DIFF, 0.300, 0.840, 1.020, 2.840)
    strip(cell, 0.360, 0.840, 2.670)
    box(cell, MET1, 0.330, RAILS["vdd"][0], 0.560, 1.200)
    box(cell, LI, 0.360, 0.290, 0.530, 1.200)
    strip(cell, 0.790, 0.840, 2.670)
    box(cell, MET1, 0.745, 1.000, 1.005, 2.700)
    for y in (1.250, 1.900, 2.450):
        box(cell, VIA, 0.800, y, 0.800 + VIA_CUT, y + VIA_CUT)

    # ------------------------------------------------------------ keeper, 0.42/0.8
    box(cell, DIFF, 1.290, 0.840, 1.710, 2.210)
    box(cell, POLY, 1.160, 1.125, 2.200, 1.925)
    box(cell, LICON, 1.415, 0.900, 1.585, 1.070)
    box(cell, LI, 1.415, 0.290, 1.585, 1.150)
    box(cell, LICON, 1.415, 1.980, 1.585, 2.150)
    box(cell, LI, 0.790, 1.900, 1.585, 2.230)

    # keeper gate to vss
    box(cell, LICON, 1.950, 1.440, 2.120, 1.610)
    box(cell, NPC, 1.850, 1.340, 2.220, 1.710)
    box(cell, LI, 1.950, 1.360, 2.120, 5.010)
    box(cell, MCON, 1.950, 4.840, 2.120, 5.010)

    # ------------------------------------------------------------ wa gate, header and switch
    # Magic wants a poly contact 0.235 um from P diffusion, not the 0.19 um
    # of N diffusion, so the wa and vtap contacts sit off centre.
    box(cell, POLY, 0.585, 0.710, 0.735, 4.580)
    poly_contact(cell, 0.660, 3.165)
    box(cell, LI, 0.575, 3.000, 0.745, 3.330)
    box(cell, MCON, 0.575, 3.080, 0.745, 3.250)

    # ------------------------------------------------------------ switch, 1/0.15
    box(cell, DIFF, 0.300, 3.450, 1.020, 4.450)
    box(cell, LICON, 0.360, 3.620, 0.530, 3.790)
    box(cell, LICON, 0.360, 3.960, 0.530, 4.130)
    box(cell, LI, 0.360, 3.540, 0.530, 5.010)
    box(cell, LICON, 0.790, 3.620, 0.960, 3.790)
    box(cell, LICON, 0.790, 3.960, 0.960, 4.130)
    box(cell, LI, 0.790, 3.540, 0.960, 4.510)

    # ------------------------------------------------------------ vss tap
    box(cell, TAP, 0.150, 4.720, 1.250, 5.130)
    for x in (0.280, 0.640, 1.000):
        box(cell, LICON, x, 4.840, x + CUT, 5.010)
        box(cell, MCON, x, 4.840, x + CUT, 5.010)
    box(cell, LI, 0.200, 4.840, 1.250, 5.010)

    # ------------------------------------------------------------ drain wire, switch to clamp
    box(cell, LI, 0.790, 4.340, 1.600, 4.510)
    box(cell, LI, 1.430, 4.340, 1.600, 9.900)

    # ------------------------------------------------------------ vddc tap
    box(cell, TAP, 0.820, 5.450, 1.250, 5.860)
    box(cell, LICON, 0.900, 5.570, 1.070, 5.740)
    box(cell, LI, 0.900, 5.490, 1.070, 6.500)

    # ------------------------------------------------------------ clamp, 4/0.25
    box(cell, DIFF, 0.840, 6.130, 1.660, 10.130)
    box(cell, POLY, 1.125, 6.000, 1.375, 10.300)
    strip(cell, 0.900, 6.130, 9.980)
    strip(cell, 1.430, 6.130, 9.980, metal=False)
    box(cell, MET1, 0.820, 6.290, 1.150, 9.820)
    for y in (6.800, 7.700, 8.600, 9.500):
        box(cell, VIA, 0.910, y, 0.910 + VIA_CUT, y + VIA_CUT)

    # vtap gate
    poly_contact(cell, 1.250, 10.450)
    box(cell, LI, 1.165, 10.285, 1.335, 10.615)
    box(cell, MCON, 1.165, 10.365, 1.335, 10.535)

    # ------------------------------------------------------------ vddc strap
    box(cell, MET2, STRAP[0], 1.100, STRAP[1], HEIGHT)

    # ------------------------------------------------------------ pins
    for name, (bottom, top) in RAILS.items():
        box(cell, MET1_PIN, 0.0, bottom, WIDTH, top)
        cell.add(gdstk.Label(name, (WIDTH / 2, (bottom + top) / 2),
                             layer=MET1_PIN[0], texttype=MET1_PIN[1]))
    box(cell, MET2_PIN, STRAP[0], HEIGHT - 0.40, STRAP[1], HEIGHT)
    cell.add(gdstk.Label("vddc", ((STRAP[0] + STRAP[1]) / 2, HEIGHT - 0.20),
                         layer=MET2_PIN[0], texttype=MET2_PIN[1]))

    return cell


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)

    library = gdstk.Library("colhead", unit=1e-6, precision=1e-9)
    draw_colhead(library)
    library.write_gds(os.path.join(folder, "colhead.gds"))
