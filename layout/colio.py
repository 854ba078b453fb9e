#!/usr/bin/env python3
# ============================================================================
# colio.py  precharge, equalizer and write driver layout
# ============================================================================
# Drawn for an even column from the top edge down, then raised so that the
# bottom edge sits at y = 0. bl and blb run straight through on met2 where
# the core delivers them, and din comes up from the bottom edge on met2
# between the write stacks.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import LI, MET1, MET2, NSDM, NWELL, POLY, PSDM  # noqa: E402

WIDTH = 4.92
CENTRE = WIDTH / 2
BL_X, BLB_X = 0.885, 4.035
DIN_X = 2.75
DINB_X = 2.23

cell = gdstk.Cell("colio")


def box(layer, x0, y0, x1, y1):
    draw.rect(cell, layer, x0, y0, x1, y1)


def li_line(x, y0, y1):
    box(LI, x - 0.085, y0, x + 0.085, y1)


def via(x, y):
    draw.via1(cell, x, y)


# ================================================================ precharge
# [bl PBL vdd] and [vdd PBLB blb] sit under their bitlines, the equalizer
# [bl PEQ blb] between them. The three gates are joined by one poly bar
# under the pch_n rail.
TOP = 0.0
PCH_RAIL = (TOP - 0.40, TOP - 0.10)
draw.pin(cell, "pch_n", MET1, 0.0, PCH_RAIL[0], WIDTH, PCH_RAIL[1])
BAR_Y = (PCH_RAIL[0] + PCH_RAIL[1]) / 2
P_TOP = BAR_Y - 0.32

pbl = draw.mos(cell, "p", BL_X - 0.145, P_TOP - 1.0, 1.0, 0.15)
pblb = draw.mos(cell, "p", BLB_X + 0.145 - 0.72, P_TOP - 1.0, 1.0, 0.15)
peq = draw.mos(cell, "p", CENTRE - 0.36, P_TOP - 0.84, 0.84, 0.15)
gates = [pbl["gates"][0], peq["gates"][0], pblb["gates"][0]]
box(POLY, gates[0][0], BAR_Y - 0.075, gates[-1][1], BAR_Y + 0.075)
for x0, x1 in gates:
    box(POLY, x0, BAR_Y, x1, P_TOP)
draw.poly_contact(cell, CENTRE, BAR_Y, metal=True)
box(PSDM, 0.0, P_TOP - 1.125, WIDTH, P_TOP + 0.125)

# bitline contacts: the outer devices under their own lines, the
# equalizer across on met2 at mid height
mid = P_TOP - 0.42
for x in (BL_X, BLB_X):
    via(x, P_TOP - 0.5)
for x, line in ((peq["sd"][0], BL_X), (peq["sd"][1], BLB_X)):
    via(x, mid)
    box(MET2, min(x, line) - 0.1, mid - 0.1, max(x, line) + 0.1, mid + 0.1)

# ================================================================ vdd
VDD_RAIL = (P_TOP - 1.0 - 0.80, P_TOP - 1.0 - 0.30)
draw.pin(cell, "vdd", MET1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
draw.tap(cell, "n", 0.30, VDD_RAIL[0] + 0.045, WIDTH - 0.30, VDD_RAIL[1] - 0.045)
box(NSDM, 0.0, VDD_RAIL[0] - 0.08, WIDTH, VDD_RAIL[1] + 0.08)
for device in (pbl, pblb):
    x = device["sd"][1] if device is pbl else device["sd"][0]
    box(MET1, x - 0.115, VDD_RAIL[0] + 0.1, x + 0.115, P_TOP - 0.5)

# ================================================================ din inverter
# [dinb DIP vdd] over [dinb DIN vss] on one poly column. PMOS at L = 0.18
# for its leakage at ff_hot.
INV_X = DINB_X - 0.145
DIP_TOP = VDD_RAIL[0] - 0.30
dip = draw.mos(cell, "p", INV_X, DIP_TOP - 0.84, 0.84, 0.18)
DIN_PAD = DIP_TOP - 0.84 - 0.32
DIN_TOP = DIN_PAD - 0.44
din_n = draw.mos(cell, "n", INV_X, DIN_TOP - 0.42, 0.42, 0.15, metal=False)
box(MET1, dip["sd"][1] - 0.115, VDD_RAIL[0] + 0.1, dip["sd"][1] + 0.115, DIP_TOP - 0.3)
(g0, g1) = dip["gates"][0]
box(POLY, g0, DIN_TOP + 0.1, g1, DIP_TOP - 0.84)
pad_x = g0 + 0.075
draw.poly_contact(cell, pad_x, DIN_PAD)
box(LI, pad_x - 0.085, DIN_PAD - 0.085, DIN_X + 0.085, DIN_PAD + 0.085)
draw.landing(cell, DIN_X, DIN_PAD)
via(DIN_X, DIN_PAD)

# dinb: both drains joined on met1, then down on li
draw.strap(cell, DINB_X, DIN_TOP - 0.42 + 0.045, DIN_TOP - 0.045, DIP_TOP - 0.5)

# ================================================================ write stacks
# [bl WBL sbl DBL vss] under bl and [vss DBLB sblb WBLB blb] under blb,
# wen on top so a bitline carries one drain
WEN_Y = DIN_TOP - 0.42 - 0.42
WEN_RAIL = (WEN_Y - 0.15, WEN_Y + 0.15)
draw.pin(cell, "wen", MET1, 0.0, WEN_RAIL[0], WIDTH, WEN_RAIL[1])
W_TOP = WEN_Y - 0.44
wl = draw.mos(cell, "n", BL_X - 0.145, W_TOP - 1.0, 1.0, 0.15, fingers=2)
wr = draw.mos(cell, "n", BLB_X + 0.145 - 1.15, W_TOP - 1.0, 1.0, 0.15, fingers=2)
box(NSDM, 0.0, W_TOP - 1.125, WIDTH, W_TOP + 0.125)
box(NSDM, INV_X - 0.125, DIN_TOP - 0.545, INV_X + 0.845, W_TOP)
for x in (BL_X, BLB_X):
    via(x, W_TOP - 0.5)

# wen gates from above, onto the rail
for gate in (wl["gates"][0], wr["gates"][1]):
    draw.gate_pad(cell, gate, W_TOP, WEN_Y, metal=True)

# data gates from below: dinb on the left, din on the right
LOW = W_TOP - 1.0 - 0.44
draw.gate_pad(cell, wl["gates"][1], W_TOP - 1.0, LOW)
draw.gate_pad(cell, wr["gates"][0], W_TOP - 1.0, LOW)
dbl_x = sum(wl["gates"][1]) / 2
dblb_x = sum(wr["gates"][0]) / 2
li_line(DINB_X, LOW - 0.085, DIN_TOP - 0.3)
box(LI, dbl_x, LOW - 0.085, DINB_X, LOW + 0.085)
draw.landing(cell, DIN_X, LOW)
via(DIN_X, LOW)
box(LI, DIN_X, LOW - 0.085, dblb_x, LOW + 0.085)

# inverter's vss across to the right stack's source
vss_r = wr["sd"][0]
jog = W_TOP + 0.12
li_line(din_n["sd"][1], jog - 0.085, DIN_TOP - 0.3)
box(LI, din_n["sd"][1] - 0.085, jog - 0.085, vss_r + 0.085, jog + 0.085)
li_line(vss_r, W_TOP - 0.3, jog + 0.085)

# ================================================================ vss
VSS_RAIL = (LOW - 0.80, LOW - 0.32)
draw.pin(cell, "vss", MET1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
draw.tap(cell, "p", 0.30, VSS_RAIL[0] + 0.035, WIDTH - 0.30, VSS_RAIL[1] - 0.035)
box(PSDM, 0.0, VSS_RAIL[0] - 0.09, WIDTH, VSS_RAIL[1] + 0.09)
for x in (wl["sd"][2], vss_r):
    box(MET1, x - 0.115, VSS_RAIL[0] + 0.1, x + 0.115, W_TOP - 0.5)
BOTTOM = VSS_RAIL[0] - 0.10

# ================================================================ met2
box(MET2, BL_X - 0.13, BOTTOM, BL_X + 0.13, TOP)
box(MET2, BLB_X - 0.13, BOTTOM, BLB_X + 0.13, TOP)
draw.pin(cell, "bl", MET2, BL_X - 0.13, TOP - 0.30, BL_X + 0.13, TOP)
draw.pin(cell, "blb", MET2, BLB_X - 0.13, TOP - 0.30, BLB_X + 0.13, TOP)
box(MET2, DIN_X - 0.15, BOTTOM, DIN_X + 0.15, DIN_PAD + 0.13)
draw.pin(cell, "din", MET2, DIN_X - 0.15, BOTTOM, DIN_X + 0.15, BOTTOM + 0.30)

# ================================================================ well
box(NWELL, 0.0, DIP_TOP - 0.84 - 0.18, WIDTH, TOP)

if __name__ == "__main__":
    draw.raise_by(cell, -BOTTOM)
    draw.write(cell)
