#!/usr/bin/env python3
# ============================================================================
# sense.py  StrongARM sense amplifier and output latch layout
# ============================================================================
# Drawn for an even column and built downwards from the top edge, then
# raised so that the bottom edge sits at y = 0.
#
# The input pair and the NMOS latch pair are each drawn as a cross quad: two
# rows, each holding the fingers of both devices mirrored about the cell's
# centre line (one finger each for the input pair, two for the latch pair),
# with the device order swapped between the rows. Every row is closed by a
# shorted dummy (gate, source and drain on vss) at both ends, so the pair is
# common-centroid and bl and blb see mirror images of one layout. The
# crossings that the swap needs are made on met1 and li in the gaps between
# the rows, and each net's wiring mirrors its partner's except for the
# track it crosses on.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import BOUNDARY, DIFF, LI, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM  # noqa: E402

WIDTH = 4.92
CENTRE = WIDTH / 2

# ---------------------------------------------------------------- met2 tracks
BL_X  = 0.885          # bl, then la below the input pair
BLB_X = 4.035          # blb, then lb
IA_X  = 1.74
IB_X  = WIDTH - IA_X
SAE_X = CENTRE
VSS_X = 0.24           # vss between the two vss rails

cell = gdstk.Cell("sense")


def box(layer, x0, y0, x1, y1):
    draw.rect(cell, layer, x0, y0, x1, y1)


def li_line(x, y0, y1, half=0.085):
    box(LI, x - half, y0, x + half, y1)


def met1_hop(y, x0, x1, half=0.13):
    box(MET1, min(x0, x1) - 0.145, y - half, max(x0, x1) + 0.145, y + half)


def met2_line(x, y0, y1, half=0.1):
    box(MET2, x - half, y0, x + half, y1)


def via(x, y):
    draw.via1(cell, x, y, vertical=False)


def mcon(x, y):
    draw.landing(cell, x, y)


def gate_pad(gate, edge, y, metal=False):
    draw.gate_pad(cell, gate, edge, y, metal=metal)


def dummy(x, y, w, l, pad_y):
    """A shorted dummy: its gate pad and both contacts joined on li."""
    device = draw.mos(cell, "n", x, y, w, l, metal=False, implant=False)
    left, right = device["sd"]
    edge = y + w if pad_y > y else y
    inside = edge - 0.4 if pad_y > y else edge + 0.4
    gate_pad(device["gates"][0], edge, pad_y)
    for x in (left, right):
        li_line(x, min(inside, pad_y), max(inside, pad_y))
    box(LI, left - 0.085, pad_y - 0.165, right + 0.085, pad_y + 0.165)
    return device


def column_met1(x, y0, y1):
    box(MET1, x - 0.115, y0, x + 0.115, y1)


def strap(x, y0, y1, reach):
    draw.strap(cell, x, y0, y1, reach)


# ================================================================ top rails
TOP = 0.0
VSS_RAIL = (TOP - 0.58, TOP - 0.10)
draw.pin(cell, "vss", MET1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
draw.tap(cell, "p", 0.30, TOP - 0.545, WIDTH - 0.30, TOP - 0.135)
box(PSDM, 0.0, TOP - 0.67, WIDTH, TOP - 0.01)

# ================================================================ tail
# Two 0.75 um fingers round the tail node, sources out to the vss rail
TAIL_W = 0.75
TAIL_TOP = TOP - 0.93
tail = draw.mos(cell, "n", CENTRE - 0.575, TAIL_TOP - TAIL_W, TAIL_W, 0.15, fingers=2)
for x in (tail["sd"][0], tail["sd"][2]):
    column_met1(x, TAIL_TOP - TAIL_W + 0.1, VSS_RAIL[0] + 0.05)

# both gates joined below the diffusion and contacted left of it, in the rail
SAE_Y = TAIL_TOP - TAIL_W - 0.45
(g0, g1), (g2, g3) = tail["gates"]
pad_x = 1.76
box(POLY, g0, SAE_Y, g1, TAIL_TOP - TAIL_W)
box(POLY, g2, SAE_Y, g3, TAIL_TOP - TAIL_W)
box(POLY, pad_x, SAE_Y - 0.165, g3, SAE_Y + 0.165)
draw.poly_contact(cell, pad_x, SAE_Y, metal=True)
SAE_RAIL = (SAE_Y - 0.15, SAE_Y + 0.15)
draw.pin(cell, "sae", MET1, 0.0, SAE_RAIL[0], WIDTH, SAE_RAIL[1])

# ================================================================ input pair
# Row I1: bl finger left, blb finger right. Row I2 swaps them.
IN_W, IN_L = 1.5, 0.4
I1_HOP = SAE_Y - 0.55
I1_TOP = I1_HOP - 0.44
I1_BOT = I1_TOP - IN_W
I2_BLB = I1_BOT - 0.36
I2_HOP = I2_BLB - 0.40
I2_TOP = I2_HOP - 0.44
I2_BOT = I2_TOP - IN_W

ACTIVE_IN = 1.635
DUMMY_IN = (0.395, 3.555)


def input_row(top, dummy_pad):
    row = draw.mos(cell, "n", ACTIVE_IN, top - IN_W, IN_W, IN_L, fingers=2, metal=False)
    for x in DUMMY_IN:
        dummy(x, top - IN_W, IN_W, IN_L, dummy_pad)
    return row


i1 = input_row(I1_TOP, I1_TOP + 0.44)
input_row(I2_TOP, I2_BOT - 0.44)
left_gate, right_gate = i1["gates"]
ia_x, tail_x, ib_x = i1["sd"]

# I1 gates from above: bl to the left finger, blb to the right
gate_pad(left_gate, I1_TOP, I1_HOP)
gate_pad(right_gate, I1_TOP, I1_HOP)
for x in (sum(left_gate) / 2, sum(right_gate) / 2):
    mcon(x, I1_HOP)
met1_hop(I1_HOP, BL_X, sum(left_gate) / 2)
met1_hop(I1_HOP, BLB_X, sum(right_gate) / 2)
via(BL_X, I1_HOP)
via(BLB_X, I1_HOP)

# I2 gates from above: bl to the right finger on the lower track, blb to the
# left finger on the upper track, dropping to its pad on li
gate_pad(left_gate, I2_TOP, I2_HOP)
gate_pad(right_gate, I2_TOP, I2_HOP)
mcon(sum(right_gate) / 2, I2_HOP)
met1_hop(I2_HOP, BL_X, sum(right_gate) / 2)
via(BL_X, I2_HOP)
li_line(sum(left_gate) / 2, I2_HOP, I2_BLB + 0.085)
mcon(sum(left_gate) / 2, I2_BLB)
met1_hop(I2_BLB, BLB_X, sum(left_gate) / 2)
via(BLB_X, I2_BLB)

# bitlines from the top edge
box(MET2, BL_X - 0.13, I2_HOP - 0.13, BL_X + 0.13, TOP)
box(MET2, BLB_X - 0.13, I2_BLB - 0.13, BLB_X + 0.13, TOP)
draw.pin(cell, "bl", MET2, BL_X - 0.13, TOP - 0.30, BL_X + 0.13, TOP)
draw.pin(cell, "blb", MET2, BLB_X - 0.13, TOP - 0.30, BLB_X + 0.13, TOP)

# tail node: I2, I1 and the tail device on one li line
li_line(tail_x, I2_TOP - 0.4, TAIL_TOP - 0.3)

# ================================================================ latch pair
# Two fingers of each device a row, 1.5 um wide, so the rows are short.
# Row L2 (upper): [lb B ib B lb][la A ia A la]. Row L1 (lower) swaps the
# devices: [la A ia A la][lb B ib B lb]. The dummies run onto the cell
# edges, where they meet their mirror images, both on vss.
LA_W, LA_L = 1.5, 0.2
# Hop tracks above L2 run ia, la, lb, ib from the top, so that la and lb
# each lie next to their own side's input node. With la next to ib the
# extracted layout showed 4.6 mV of offset at ss_cold.
T_IA = I2_BOT - 0.36
T_LA = T_IA - 0.40
T_LB = T_LA - 0.40
T_IB = T_LB - 0.40
L2_TOP = T_IB - 0.35
L2_BOT = L2_TOP - LA_W
P2 = L2_BOT - 0.44
T_C = P2 - 0.45
P1 = T_C - 0.40
L1_TOP = P1 - 0.44
L1_BOT = L1_TOP - LA_W

SLOT_A, SLOT_B = 1.075, 2.595
DUMMY_LA = (0.035, WIDTH - 0.805)


def latch_row(top, dummy_pad):
    left = draw.mos(cell, "n", SLOT_A, top - LA_W, LA_W, LA_L, fingers=2, metal=False)
    right = draw.mos(cell, "n", SLOT_B, top - LA_W, LA_W, LA_L, fingers=2, metal=False)
    for x in DUMMY_LA:
        dummy(x, top - LA_W, LA_W, LA_L, dummy_pad)
    box(DIFF, 0.0, top - LA_W, DUMMY_LA[0], top)
    box(DIFF, WIDTH - DUMMY_LA[0], top - LA_W, WIDTH, top)
    return left, right


def gate_bar(device, edge, y, pad_x):
    """Both gates of a device joined by a poly bar at y, with one pad."""
    (a0, a1), (b0, b1) = device["gates"]
    for x0, x1 in device["gates"]:
        box(POLY, x0, edge, x1, y)
    box(POLY, a0, y - 0.165, b1, y + 0.165)
    draw.poly_contact(cell, pad_x, y)


l2_left, l2_right = latch_row(L2_TOP, L2_TOP + 0.44)
l1_left, l1_right = latch_row(L1_TOP, P1)
lb_outer, ib_l2, lb_l2 = l2_left["sd"]
la_l2, ia_l2, la_outer = l2_right["sd"]
gx_l, gx_r = ib_l2, ia_l2

# I2 to L2: ib on the left and ia on the right, straight down on li
box(LI, ib_l2 - 0.085, L2_TOP - 0.4, ia_x + 0.085, I2_BOT + 0.4)
box(LI, ib_x - 0.085, L2_TOP - 0.4, ia_l2 + 0.085, I2_BOT + 0.4)
ia_right = (ib_x + ia_l2) / 2
ib_left = (ia_x + ib_l2) / 2

# ia and ib across to their own spines
mcon(ia_right, T_IA)
met1_hop(T_IA, IA_X, ia_right)
via(IA_X, T_IA)
mcon(ib_left, T_IB)
met1_hop(T_IB, IB_X, ib_left)
via(IB_X, T_IB)

# L2's drains: outer and inner joined on met1 across the row's middle,
# then the inner one up to its spine
MIDROW = L2_TOP - LA_W / 2
for outer, inner in ((la_outer, la_l2), (lb_outer, lb_l2)):
    for x in (outer, inner):
        strap(x, MIDROW - 0.2, MIDROW + 0.2, MIDROW)
    met1_hop(MIDROW, outer, inner, half=0.115)
li_line(la_l2, L2_TOP - 0.4, T_LA + 0.085)
mcon(la_l2, T_LA)
met1_hop(T_LA, BL_X, la_l2)
via(BL_X, T_LA)
li_line(lb_l2, L2_TOP - 0.4, T_LB + 0.085)
mcon(lb_l2, T_LB)
met1_hop(T_LB, lb_l2, BLB_X)
via(BLB_X, T_LB)

# L2 gates below (la left, lb right), L1 gates above (lb left, la right)
gate_bar(l2_left, L2_BOT, P2, gx_l)
gate_bar(l2_right, L2_BOT, P2, gx_r)
mcon(gx_l, P2)
mcon(gx_r, P2)
met1_hop(P2, BL_X, gx_l)
met1_hop(P2, BLB_X, gx_r)
via(BL_X, P2)
via(BLB_X, P2)
gate_bar(l1_left, L1_TOP, P1, gx_l)
gate_bar(l1_right, L1_TOP, P1, gx_r)
mcon(gx_l, P1)
met1_hop(P1, gx_l, BLB_X)
via(BLB_X, P1)
li_line(gx_r, P1, T_C + 0.085)
mcon(gx_r, T_C)
met1_hop(T_C, BL_X, gx_r)
via(BL_X, T_C)

# L1's ia and ib sit under their spines; its outer drains join the inner
# ones on li below the row
for x in (l1_left["sd"][1], l1_right["sd"][1]):
    strap(x, L1_TOP - 0.95, L1_TOP - 0.55, L1_TOP - 0.75)
via(IA_X, L1_TOP - 0.75)
via(IB_X, L1_TOP - 0.75)
BRIDGE = L1_BOT - 0.30
for device, outer, inner in ((l1_left, 0, 2), (l1_right, 2, 0)):
    a, b = device["sd"][outer], device["sd"][inner]
    li_line(a, BRIDGE - 0.085, L1_BOT + 0.4)
    box(LI, min(a, b) - 0.085, BRIDGE - 0.085, max(a, b) + 0.085, BRIDGE + 0.085)
    li_line(b, BRIDGE - 0.085, L1_BOT + 0.4)

# ================================================================ pmos
# The latch PMOS sit right under the NMOS latch pair on the same gate
# columns, [vdd LPA la] and [lb LPB vdd], so la and lb drop straight down.
# Below them the resets and the equalizer share one diffusion with all five
# gates on sae: [ia RIA vdd RLA la EQ lb RLB vdd RIB ib].
T1 = L1_BOT - 0.37
PL_TOP = L1_BOT - 0.67
LATCH_P_W, RESET_W = 1.0, 0.42
PL_X = 1.605
PL_BOT = PL_TOP - LATCH_P_W
P_TOP = PL_BOT - 0.50
lpa = draw.mos(cell, "p", PL_X, PL_BOT, LATCH_P_W, 0.15, metal=False)
lpb = draw.mos(cell, "p", WIDTH - PL_X - 0.72, PL_BOT, LATCH_P_W, 0.15, metal=False)
for device in (lpa, lpb):
    x0, x1 = device["gates"][0]
    box(POLY, x0, PL_TOP, x1, L1_BOT)
reset = draw.mos(cell, "p", 1.24, P_TOP - RESET_W, RESET_W, 0.15, fingers=5, metal=False)
r_ia, r_vdd0, r_la, r_lb, r_vdd1, r_ib = reset["sd"]

# la, lb and vdd down on li, stepping across in the gap above the resets
MID = P_TOP + 0.25
for upper, lower in ((lpa["sd"][0], r_vdd0), (lpa["sd"][1], r_la),
                     (lpb["sd"][0], r_lb), (lpb["sd"][1], r_vdd1)):
    li_line(upper, MID - 0.085, PL_BOT + 0.3)
    li_line(lower, P_TOP - 0.3, MID + 0.085)
    box(LI, min(upper, lower) - 0.085, MID - 0.085, max(upper, lower) + 0.085, MID + 0.085)
for x in (lpa["sd"][1], lpb["sd"][0]):
    li_line(x, PL_TOP - 0.3, L1_BOT + 0.4)

# la and lb out to their spines
mcon(lpa["sd"][1], T1)
met1_hop(T1, BL_X, lpa["sd"][1])
via(BL_X, T1)
mcon(lpb["sd"][0], T1)
met1_hop(T1, BLB_X, lpb["sd"][0])
via(BLB_X, T1)

# ia and ib spines step out beside the latch PMOS to the resets
for spine, contact in ((IA_X, r_ia), (IB_X, r_ib)):
    met2_line(spine, T1, I1_BOT + 0.45)
    box(MET2, min(spine, contact) - 0.1, T1 - 0.1, max(spine, contact) + 0.1, T1 + 0.1)
    met2_line(contact, P_TOP - 0.21, T1)
    strap(contact, P_TOP - RESET_W + 0.045, P_TOP - 0.045, P_TOP - 0.21)
    via(contact, P_TOP - 0.21)

# dummies to the top vss tap on li, one line down each side
box(LI, 0.455, L1_BOT + 0.4, 0.745, TOP - 0.3)
box(LI, WIDTH - 0.745, L1_BOT + 0.4, WIDTH - 0.455, TOP - 0.3)
for x in (ia_x, ib_x):
    strap(x, I1_BOT + 0.25, I1_BOT + 0.65, I1_BOT + 0.45)
via(IA_X, I1_BOT + 0.45)
via(IB_X, I1_BOT + 0.45)

# sae to the reset gates, joined below the row
SAE_LOW = P_TOP - RESET_W - 0.43
gates = reset["gates"]
box(POLY, gates[0][0], SAE_LOW - 0.075, gates[-1][1], SAE_LOW + 0.075)
for g in gates:
    box(POLY, g[0], SAE_LOW, g[1], P_TOP - RESET_W)
draw.poly_contact(cell, SAE_X, SAE_LOW, metal=True)
via(SAE_X, SAE_LOW)
met2_line(SAE_X, SAE_LOW, SAE_RAIL[1])
via(SAE_X, SAE_Y)

# ---------------------------------------------------------------- vdd rail
VDD_TOP = SAE_LOW - 0.30
VDD_RAIL = (VDD_TOP - 0.50, VDD_TOP)
draw.pin(cell, "vdd", MET1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
draw.tap(cell, "n", 0.30, VDD_RAIL[0] + 0.045, WIDTH - 0.30, VDD_RAIL[1] - 0.045)
box(NSDM, 0.0, VDD_RAIL[0] - 0.08, WIDTH, VDD_RAIL[1] + 0.08)
for x in (r_vdd0, r_vdd1):
    strap(x, P_TOP - RESET_W + 0.045, P_TOP - 0.045, VDD_RAIL[0] + 0.1)

# ================================================================ sr latch
# PMOS under the vdd rail, then one NMOS diffusion that holds both NAND
# stacks, [q SQN1 sq SQN2 vss SBN2 sqb SBN1 qb]. Each NMOS gate shares its
# poly column with the PMOS of the same input above it. The diffusion is
# 0.84 um tall under SQN1 and SBN1 and steps down to 0.42 um in the middle
# of the uncontacted sq and sqb nodes, so both stacks keep their sizes.
PT = VDD_RAIL[0] - 0.30
BX = 3.98
DOUT_X = BX + 0.605
SR_L = 0.18
sqp2 = draw.mos(cell, "p", 0.24, PT - 0.42, 0.42, SR_L, metal=False)
sp1 = draw.mos(cell, "p", 1.26, PT - 0.84, 0.84, SR_L, fingers=2)
sbp2 = draw.mos(cell, "p", 2.74, PT - 0.42, 0.42, SR_L, metal=False)
bfp = draw.mos(cell, "p", BX, PT - 2.52, 2.52, SR_L)
for x in (sqp2["sd"][0], sbp2["sd"][1]):
    strap(x, PT - 0.42 + 0.045, PT - 0.045, VDD_RAIL[0] + 0.1)
for x in (sp1["sd"][1], bfp["sd"][0]):
    column_met1(x, PT - 0.7, VDD_RAIL[0] + 0.1)

# q and qb combs on li just below the PMOS
Y1 = PT - 0.84 - 0.30
Q_LEFT, QB_RIGHT = 0.385, 3.315
box(LI, Q_LEFT - 0.085, Y1 - 0.085, sp1["sd"][0] + 0.085, Y1 + 0.085)
box(LI, sp1["sd"][2] - 0.085, Y1 - 0.085, QB_RIGHT + 0.085, Y1 + 0.085)
li_line(sqp2["sd"][1], Y1, PT - 0.3)
li_line(sp1["sd"][0], Y1, PT - 0.5)
li_line(sp1["sd"][2], Y1, PT - 0.5)
li_line(sbp2["sd"][0], Y1, PT - 0.3)

# la and lb pads, offset apart on their columns
YA = Y1 - 0.45
LA_PAD, LB_PAD = 1.585, 2.145
(la0, la1), (lb0, lb1) = sp1["gates"]
draw.poly_contact(cell, LA_PAD, YA, metal=True)
draw.poly_contact(cell, LB_PAD, YA, metal=True)
box(NPC, LA_PAD - 0.185, YA - 0.185, LB_PAD + 0.185, YA + 0.185)
via(LA_PAD, YA)
via(LB_PAD, YA)

# nmos diffusion
# q from the left comb across to the column of SBP2 and SBN1
YQ2 = YA - 0.45
Q_TURN = 2.80
mcon(Q_LEFT, YQ2)
met1_hop(YQ2, Q_LEFT, Q_TURN)
mcon(Q_TURN, YQ2)
box(LI, Q_TURN - 0.085, YQ2 - 0.085, 3.155, YQ2 + 0.085)

ET = YQ2 - 0.45
WIDE, NARROW = 0.84, 0.42
E_VSS = 1.85
columns = [sqp2["gates"][0], (la0, la1), (lb0, lb1), sbp2["gates"][0]]
box(DIFF, 0.24, ET - WIDE, 1.11, ET)
box(DIFF, 1.11, ET - NARROW, 2.59, ET)
box(DIFF, 2.59, ET - WIDE, 3.46, ET)
box(NSDM, 0.115, ET - WIDE - 0.125, 3.585, ET + 0.125)
for x0, x1 in columns:
    box(POLY, x0, ET - WIDE - 0.13, x0 + 0.15, PT - 0.42)
box(POLY, la0, ET - NARROW - 0.13, la0 + 0.15, PT - 0.84)
box(POLY, lb0, ET - NARROW - 0.13, lb0 + 0.15, PT - 0.84)
for x, height in ((Q_LEFT, WIDE), (E_VSS, NARROW), (QB_RIGHT, WIDE)):
    draw.licon_column(cell, x, ET - height + 0.06, ET - 0.06, metal=False)
li_line(Q_LEFT, ET - 0.3, Y1)
strap(QB_RIGHT, ET - WIDE + 0.06, ET - 0.06, Y1)
mcon(QB_RIGHT, Y1)

# qb to the left NMOS column and the buffer, below the NMOS
YH = ET - WIDE - 0.45
qb_col = columns[0]
q_col = columns[3]
box(POLY, qb_col[0], YH, qb_col[0] + 0.15, ET - WIDE)
draw.poly_contact(cell, qb_col[0] + 0.075, YH, metal=True)
column_met1(QB_RIGHT, YH, ET - 0.3)
draw.poly_contact(cell, q_col[0] + 0.075, YQ2)
met1_hop(YH, qb_col[0] + 0.075, QB_RIGHT)

# the buffer's gate column is contacted between its PMOS and NMOS, level
# with the NAND diffusion, and takes qb from there
Y_BF = PT - 2.52 - 0.32
bf_gate = bfp["gates"][0]
box(POLY, bf_gate[0], Y_BF, bf_gate[1], PT - 2.52)
draw.poly_contact(cell, sum(bf_gate) / 2, Y_BF, metal=True)
met1_hop(Y_BF, QB_RIGHT, sum(bf_gate) / 2)

# q to the right NMOS column, down to the reset device
YQ = YH - 0.45
box(POLY, q_col[0], YQ, q_col[0] + 0.15, ET - WIDE)
draw.poly_contact(cell, q_col[0] + 0.075, YQ)

# output buffer NMOS under its PMOS, on the same gate
BT = Y_BF - 0.30
bfn = draw.mos(cell, "n", BX, BT - 1.26, 1.26, 0.15)
box(POLY, bfn["gates"][0][0], BT, bfn["gates"][0][1], Y_BF)

# reset and isolation
NT = min(YQ - 0.40, BT - 1.26 - 0.50)
rst = draw.mos(cell, "n", 2.58, NT - 0.42, 0.42, 0.15, metal=False)
iso = draw.mos(cell, "n", DOUT_X + 0.145 - 0.72, NT - 0.42, 0.42, 0.15, metal=False)
strap(DOUT_X, NT - 0.42 + 0.045, NT - 0.045, NT - 0.21)
li_line(q_col[0] + 0.075, NT - 0.3, YQ)
li_line(rst["sd"][1], NT - 0.3, YQ)
YR = NT - 0.42 - 0.45
# pads pushed off the vss side, whose li runs down past them
for device in (rst, iso):
    x0, x1 = device["gates"][0]
    box(POLY, x0, YR, x1, NT - 0.42)
    draw.poly_contact(cell, (x0 + x1) / 2 + 0.13, YR, metal=True)
RST_RAIL = (YR - 0.15, YR + 0.15)
draw.pin(cell, "rst", MET1, 0.0, RST_RAIL[0], WIDTH, RST_RAIL[1])

# dout down the right side
for y in (PT - 1.26, BT - 0.63, NT - 0.21):
    via(DOUT_X, y)

# vss rail and the paths into it
VSS_LOW = (RST_RAIL[0] - 0.64, RST_RAIL[0] - 0.16)
draw.pin(cell, "vss", MET1, 0.0, VSS_LOW[0], WIDTH, VSS_LOW[1])
draw.tap(cell, "p", 0.30, VSS_LOW[0] + 0.035, WIDTH - 0.30, VSS_LOW[1] - 0.035)
box(PSDM, 0.0, VSS_LOW[0] - 0.09, WIDTH, VSS_LOW[1] + 0.09)
tap_li = (VSS_LOW[0] + 0.035 + 0.205)
li_line(E_VSS, tap_li, ET - 0.3)
li_line(rst["sd"][0], tap_li, NT - 0.1)
li_line(iso["sd"][0], tap_li, NT - 0.1)
li_line(bfn["sd"][0], NT - 0.3, BT - 0.3)
BOTTOM = VSS_LOW[0] - 0.10
box(MET2, DOUT_X - 0.1, BOTTOM, DOUT_X + 0.1, PT - 0.9)
draw.pin(cell, "dout", MET2, DOUT_X - 0.1, BOTTOM, DOUT_X + 0.1, BOTTOM + 0.3)

# ---------------------------------------------------------------- spines down
# la and lb jog over their own PMOS gate columns under the vdd rail
JOG = VDD_RAIL[0] + 0.25
box(MET2, BL_X - 0.1, JOG - 0.1, BL_X + 0.1, T_LA + 0.13)
box(MET2, BLB_X - 0.1, JOG - 0.1, BLB_X + 0.1, T_LB + 0.13)
box(MET2, BL_X - 0.1, JOG - 0.1, LA_PAD + 0.1, JOG + 0.1)
box(MET2, LB_PAD - 0.1, JOG - 0.1, BLB_X + 0.1, JOG + 0.1)
met2_line(LA_PAD, YA, JOG + 0.1)
met2_line(LB_PAD, YA, JOG + 0.1)

# vss from the top rail to the bottom one
met2_line(VSS_X, VSS_LOW[0] + 0.05, VSS_RAIL[1] - 0.05)
via(VSS_X, (VSS_LOW[0] + VSS_LOW[1]) / 2)
via(VSS_X, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)

# Its mirror image from the top rail balances the load on la and lb. It
# stops at the top of the lower latch row: run down to the vdd rail it
# overloads lb, and the extracted layout then shows about 6 mV of offset,
# where this length leaves about 1 mV at tt, ss_cold and ff_hot.
met2_line(WIDTH - VSS_X, L1_TOP, VSS_RAIL[1] - 0.05)
via(WIDTH - VSS_X, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)

# ================================================================ implants
# The rows' own implant boxes leave slivers between them, so the NMOS
# regions get one box each and the sae and I1 pads one npc.
box(NSDM, 0.0, L1_BOT - 0.125, WIDTH, TAIL_TOP + 0.125)
# The latch rows' edge dummies run their diffusion onto the cell's sides, so
# the implant reaches 0.125 um past both sides (nsd.5a). In a row it lies on
# the mirrored neighbour's own implant; at a row's ends it encloses the last
# diffusion. The boundary box below keeps the cell's pitch at WIDTH.
box(NSDM, -0.125, L1_BOT - 0.125, WIDTH + 0.125, L2_TOP + 0.125)
box(NSDM, 0.0, VSS_LOW[1] + 0.09, 3.585, ET + 0.125)
box(NSDM, 0.0, VSS_LOW[1] + 0.09, WIDTH, PT - 2.52 - 0.125)
box(NPC, pad_x - 0.185, I1_HOP - 0.185, sum(left_gate) / 2 + 0.185, SAE_Y + 0.185)
box(PSDM, 0.0, P_TOP - RESET_W - 0.125, WIDTH, P_TOP + 0.125)
box(PSDM, PL_X - 0.125, P_TOP, WIDTH - PL_X + 0.125, PL_TOP + 0.125)
box(PSDM, 0.0, PT - 0.42 - 0.125, WIDTH, PT + 0.125)
box(PSDM, BX - 0.125, PT - 2.52 - 0.125, WIDTH, PT)

# ================================================================ wells
box(NWELL, 0.0, PT - 0.84 - 0.18, WIDTH, PL_TOP + 0.18)
box(NWELL, BX - 0.18, PT - 2.52 - 0.18, WIDTH, PT - 0.84)


# ================================================================ boundary
box(BOUNDARY, 0.0, BOTTOM, WIDTH, TOP)


def finish():
    draw.raise_by(cell, -BOTTOM)
    draw.write(cell)


if __name__ == "__main__":
    finish()
