#!/usr/bin/env python3
# ============================================================================
# wlsense.py  far-end wordline detector layout
# ============================================================================
# One pull-down per array row, at the row pitch, with its gate along the
# row so the far wordline end lands on its pad straight from the west
# edge. The precharge, keepers and output NAND sit east of the two dynamic
# nodes' met2 buses, level with the middle of the array, so both nodes
# have about the same length.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import LI, MET1, MET2, NPC, NWELL, POLY  # noqa: E402

ROWS = 16
PITCH = 2.30

# ---------------------------------------------------------------- x plan
PAD_X = 0.55           # wordline pad and via
VSS_BUS = 1.05         # met1
PULL_X, PULL_W = 1.45, 1.26
LO_BUS, HI_BUS = 3.10, 3.50
PCH_X = 3.95
EAST = 4.40            # NAND, precharge and keepers
VDD_X = 7.60

cell = gdstk.Cell("wlsense")


def box(layer, x0, y0, x1, y1):
    draw.rect(cell, layer, x0, y0, x1, y1)


def via(x, y):
    draw.via1(cell, x, y)


def hop(y, x0, x1):
    box(MET1, min(x0, x1) - 0.145, y - 0.13, max(x0, x1) + 0.145, y + 0.13)


def row_y(row):
    return row * PITCH + PITCH / 2


# ================================================================ pull-downs
for row in range(ROWS):
    y = row_y(row)
    device = draw.mos_across(cell, "n", PULL_X, y - 0.36, PULL_W, 0.15)
    low, high = device["rows"]
    box(POLY, PAD_X, y - 0.075, PULL_X, y + 0.075)
    draw.poly_contact(cell, PAD_X, y, metal=True)
    via(PAD_X, y)
    draw.pin(cell, f"wlf{row}", MET2, 0.0, y - 0.15, PAD_X + 0.13, y + 0.15)
    box(MET1, VSS_BUS - 0.115, low - 0.115, PULL_X + 0.3, low + 0.115)
    bus = LO_BUS if row < ROWS // 2 else HI_BUS
    box(MET1, PULL_X + PULL_W - 0.3, high - 0.115, bus + 0.13, high + 0.115)
    via(bus, high)

# substrate taps between rows, on the vss bus
for row in (2, 6, 10, 14):
    y = row * PITCH
    draw.tap(cell, "p", PULL_X, y - 0.205, PULL_X + PULL_W, y + 0.205)
    box(MET1, VSS_BUS - 0.115, y - 0.115, PULL_X + PULL_W - 0.05, y + 0.115)

# vss bus and the rail it meets at the bottom
VSS_RAIL = (0.08, 0.40)
box(MET1, VSS_BUS - 0.115, VSS_RAIL[0], VSS_BUS + 0.115, row_y(ROWS - 1))
box(MET1, 0.10, VSS_RAIL[0], 5.0, VSS_RAIL[1])

# ================================================================ output NAND
# [vss ON2 mid ON1 wl_ok] under [vdd OP2 wl_ok OP1 vdd] on shared gate
# columns: dyn_hi on the left column, dyn_lo on the right. Skewed high, so
# wl_ok rises while its half is still falling.
N_BOT = 15.00
nand_n = draw.mos(cell, "n", EAST, N_BOT, 0.84, 0.18, fingers=2)
P_BOT = 17.10
P_W = 5.04
nand_p = draw.mos(cell, "p", EAST, P_BOT, P_W, 0.18, fingers=2)
(h0, h1), (l0, l1) = nand_n["gates"]
for x0, x1 in ((h0, h1), (l0, l1)):
    box(POLY, x0, N_BOT + 0.84, x1, P_BOT)
Y_HI, Y_LO = 16.28, 16.73
hi_pad, lo_pad = (h0 + h1) / 2 - 0.05, (l0 + l1) / 2 + 0.05
draw.poly_contact(cell, hi_pad, Y_HI)
draw.poly_contact(cell, lo_pad, Y_LO)
box(NPC, hi_pad - 0.185, Y_HI - 0.185, lo_pad + 0.185, Y_LO + 0.185)
draw.landing(cell, hi_pad, Y_HI)
draw.landing(cell, lo_pad, Y_LO)
hop(Y_HI, HI_BUS, hi_pad)
hop(Y_LO, LO_BUS, lo_pad)
via(HI_BUS, Y_HI)
via(LO_BUS, Y_LO)

n_vss, _, n_out = nand_n["sd"]
p_vdd0, p_out, p_vdd1 = nand_p["sd"]
via(n_vss, N_BOT + 0.42)
via(n_out, N_BOT + 0.42)
via(p_out, 17.50)
box(MET2, n_out - 0.1, 0.0, n_out + 0.1, 17.60)
box(MET2, p_out - 0.1, 17.40, n_out + 0.1, 17.60)

# ================================================================ precharge
# [dyn_lo PL vdd PH dyn_hi], both gates on pch_n, joined above
PRE_BOT = P_BOT + P_W + 0.78
pre = draw.mos(cell, "p", EAST, PRE_BOT, 0.84, 0.15, fingers=2)
pre_lo, pre_vdd, pre_hi = pre["sd"]
BAR = PRE_BOT + 0.84 + 0.32
box(POLY, PCH_X, BAR - 0.075, pre["gates"][1][1], BAR + 0.075)
for x0, x1 in pre["gates"]:
    box(POLY, x0, PRE_BOT + 0.84, x1, BAR)
draw.poly_contact(cell, PCH_X, BAR, metal=True)
via(PCH_X, BAR)
box(MET2, PCH_X - 0.1, 0.0, PCH_X + 0.1, BAR)

# dyn_lo from its bus onto the precharge drain
Y_PRE_LO = PRE_BOT + 0.60
hop(Y_PRE_LO, LO_BUS, pre_lo)
via(LO_BUS, Y_PRE_LO)
box(MET2, LO_BUS - 0.1, row_y(0), LO_BUS + 0.1, Y_PRE_LO)
box(MET2, HI_BUS - 0.1, Y_HI, HI_BUS + 0.1, row_y(ROWS - 1) + 0.4)

# ================================================================ keepers
# [dyn_lo KL vdd KH dyn_hi] at L = 1.0, gates on wl_ok, joined above
K_BOT = BAR + 0.45
keep = draw.mos(cell, "p", EAST, K_BOT, 0.42, 1.0, fingers=2, metal=False)
k_lo, k_vdd, k_hi = keep["sd"]
K_BAR = K_BOT + 0.42 + 0.33
box(POLY, keep["gates"][0][0], K_BAR - 0.075, keep["gates"][1][1], K_BAR + 0.075)
for x0, x1 in keep["gates"]:
    box(POLY, x0, K_BOT + 0.42, x1, K_BAR)
draw.poly_contact(cell, p_out, K_BAR, metal=True)
via(p_out, K_BAR)
box(MET2, p_out - 0.1, 17.40, p_out + 0.1, K_BAR)

# dyn_lo up from the precharge, dyn_hi across and up, dyn_hi to its bus
box(LI, k_lo - 0.085, PRE_BOT + 0.6, k_lo + 0.085, K_BOT + 0.3)
Y_JOG = PRE_BOT + 0.84 + 0.12
box(LI, pre_hi - 0.085, PRE_BOT + 0.6, pre_hi + 0.085, Y_JOG + 0.085)
box(LI, pre_hi - 0.085, Y_JOG - 0.085, k_hi + 0.085, Y_JOG + 0.085)
box(LI, k_hi - 0.085, Y_JOG - 0.085, k_hi + 0.085, K_BOT + 0.3)
Y_TOP_HI = K_BAR + 0.45
hop(Y_TOP_HI, HI_BUS, k_hi)
via(HI_BUS, Y_TOP_HI)
box(LI, k_hi - 0.085, K_BOT + 0.3, k_hi + 0.085, Y_TOP_HI)
draw.landing(cell, k_hi, Y_TOP_HI)

# ================================================================ vdd
# the well tap sits beside the NAND PMOS, on the hop from its sources
Y_VDD = (P_BOT + P_W + PRE_BOT) / 2
TAP = (6.0, 6.41)
draw.tap(cell, "n", TAP[0], P_BOT + 0.2, TAP[1], P_BOT + P_W - 0.12)
draw.strap(cell, sum(TAP) / 2, P_BOT + 0.26, P_BOT + P_W - 0.18, Y_VDD)
for x in (p_vdd0, p_vdd1):
    box(MET1, x - 0.115, P_BOT + P_W - 0.52, x + 0.115, Y_VDD)
box(MET1, pre_vdd - 0.115, Y_VDD, pre_vdd + 0.115, PRE_BOT + 0.3)
hop(Y_VDD, p_vdd0, VDD_X)
Y_KVDD = K_BOT - 0.25
draw.strap(cell, k_vdd, K_BOT + 0.06, K_BOT + 0.36, Y_KVDD)
hop(Y_KVDD, k_vdd, VDD_X)
via(VDD_X, Y_VDD)
via(VDD_X, Y_KVDD)
box(MET2, VDD_X - 0.1, 0.0, VDD_X + 0.1, K_BOT + 0.4)
box(NWELL, EAST - 0.18, P_BOT - 0.18, 7.45, K_BOT + 0.42 + 0.18)

# ================================================================ pins
for name, x in (("vss", n_vss), ("wl_ok", n_out), ("pch_n", PCH_X), ("vdd", VDD_X)):
    draw.pin(cell, name, MET2, x - 0.1, 0.0, x + 0.1, 0.30)
box(MET2, n_vss - 0.1, 0.0, n_vss + 0.1, N_BOT + 0.42)
via(n_vss, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)

if __name__ == "__main__":
    draw.write(cell)
