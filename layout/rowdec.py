#!/usr/bin/env python3
# ============================================================================
# rowdec.py  row decoder and wordline drivers at the row pitch
# ============================================================================
# Layout choices. The rows are drawn in pairs, 4.60 um tall, each pair a
# gate row with vss along its bottom edge and vdd along its top edge, and
# every other pair mirrored so that neighbours share rails, taps and the
# n-well. Gates are vertical and common to the n and p devices, with the
# gate contacts in the band between them. In a pair the lower row's chain
# (NOR, inverter, driver) sits west of the upper row's, and both drive their
# wordline on met2 at the pin's height. The predecoded lines come down a
# met2 bus at the west edge and reach the NOR gates on li tracks across the
# band. The sleep holds of a pair share one diffusion east of the chains,
# fed by the vddp_off line in met2, which the wordlines cross in met1.
# The address complements and predecoders form two gate rows below, facing
# a channel of met1 tracks, and their outputs climb to the bus.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CUT, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP,  # noqa: E402
                  cuts, gate_contact, island, mcon_column, pin, rect, snap, via1,
                  via_stack, write)

# ---------------------------------------------------------------- pitch
ROW = 2.30
PAIR = 2 * ROW
ROWS = 16
PAIRS = ROWS // 2

# ---------------------------------------------------------------- pair bands
# Pair coordinates: vss on y = 0, vdd on y = PAIR.
RAIL = 0.24            # half a rail
N_BOTTOM = 0.415       # n diffusion, 0.27 above the p-tap strip
P_TOP = 4.185          # p diffusion, 0.27 below the n-tap strip
POLY_LOW = N_BOTTOM - 0.13
POLY_HIGH = P_TOP + 0.13
WELL_BOTTOM = 2.00
Y_SEL = 1.33           # gate contacts of the chain, sel and wlb in met1
Y_HIGH = 1.75          # high_n track and its gate contacts
Y_LOW = (1.33, 2.18)   # low_n track of the lower and the upper chain

# ---------------------------------------------------------------- x plan
ROW_Y = 21.50          # y0, bottom of the row part in the cell
STRAP_VSS = (0.10, 0.40)
STRAP_VDD = (0.60, 0.90)
BUS_X = [snap(1.25 + 0.46 * i) for i in range(8)]   # high_n0..3, low_n0..3
BUS_HALF = 0.10
CHAIN_X = (4.90, 10.40)
CHAIN_LENGTH = 5.03
CROSS_X = CHAIN_X[1] + CHAIN_LENGTH + 0.30          # lower wordline drops to met1
OFF_X = CHAIN_X[1] + CHAIN_LENGTH + 0.85            # vddp_off line
HOLD_X = CHAIN_X[1] + CHAIN_LENGTH + 1.40
WIDTH = snap(HOLD_X + 1.15 + 0.47)
TAP_X = (CHAIN_X[0] - 0.20, HOLD_X + 1.15)
WELL_X = (CHAIN_X[0] - 0.45, TAP_X[1] + 0.20)


def tap_strip(cell, kind, x0, x1, y):
    """Tap strip centred on a rail, contacted up to its rail."""
    rect(cell, TAP, x0, y - 0.145, x1, y + 0.145)
    implant = PSDM if kind == "p" else NSDM
    rect(cell, implant, x0 - 0.125, y - 0.27, x1 + 0.125, y + 0.27)
    # Cut positions are put on the grid from one snapped start, so that
    # rounding never brings two cuts closer than their pitch.
    xs = cuts(x0 + 0.12, x1 - 0.12)
    xs = [snap(xs[0] + 0.34 * k) for k in range(len(xs))]
    for x in xs:
        rect(cell, LICON, x, y - CUT / 2, x + CUT, y + CUT / 2)
    rect(cell, LI, xs[0] - 0.08, y - CUT / 2, xs[-1] + CUT + 0.08, y + CUT / 2)
    ms = cuts(xs[0], xs[-1] + CUT, pitch=0.36)
    for x in [snap(ms[0] + 0.36 * k) for k in range(len(ms))]:
        rect(cell, MCON, x, y - CUT / 2, x + CUT, y + CUT / 2)


def source(cell, x, kind):
    """Li from a source column to its tap strip."""
    if kind == "n":
        rect(cell, LI, x - 0.085, 0.0, x + 0.085, N_BOTTOM + 0.2)
    else:
        rect(cell, LI, x - 0.085, P_TOP - 0.2, x + 0.085, PAIR)


def drain_metal(cell, x, box):
    """Met1 on a drain column, kept 0.14 clear of the rails."""
    y0, y1 = box[1], box[3]
    return mcon_column(cell, x, max(y0 + 0.045, 0.38), min(y1 - 0.045, PAIR - 0.44))


# ---------------------------------------------------------------- one row's chain
def chain(cell, x, y_low):
    """NOR, inverter and driver of one row; returns the driver's two output columns."""
    # row NOR, shared vss in the middle of the n side, series pair on the p side
    gates = [(x + 0.36, 0.15), (x + 0.79, 0.15)]
    n_cols, n_box = island(cell, gates, N_BOTTOM, 0.42, [True, True, True])
    p_cols, p_box = island(cell, gates, P_TOP - 1.68, 1.68, [True, False, True])
    for gx, l in gates:
        rect(cell, POLY, gx - l / 2, POLY_LOW, gx + l / 2, POLY_HIGH)
    source(cell, n_cols[0], "n")
    source(cell, n_cols[2], "n")
    source(cell, p_cols[2], "p")

    # Contacts sit off the gates' centres, away from each other, for poly spacing
    gate_contact(cell, x + 0.31, y_low)
    gate_contact(cell, x + 0.84, Y_HIGH)
    rect(cell, POLY, x + 0.31, y_low - 0.165, x + 0.435, y_low + 0.165)
    rect(cell, POLY, x + 0.715, Y_HIGH - 0.165, x + 0.84, Y_HIGH + 0.165)
    low, high = min(y_low, Y_HIGH), max(y_low, Y_HIGH)
    rect(cell, NPC, x + 0.125, low - 0.185, x + 1.025, high + 0.185)

    # sel: n drain up to the p drain at the west end, and on to the inverter
    bottom, _ = drain_metal(cell, n_cols[1], n_box)
    drain_metal(cell, p_cols[0], p_box)
    rect(cell, MET1, n_cols[1] - 0.115, bottom, n_cols[1] + 0.115, 2.85)
    rect(cell, MET1, p_cols[0] - 0.115, 2.62, n_cols[1] + 0.115, 2.85)
    inverter_x = x + 1.80
    rect(cell, MET1, n_cols[1] - 0.115, Y_SEL - 0.115, inverter_x - 0.13, Y_SEL + 0.115)

    # driver input inverter
    gates = [(inverter_x + 0.36, 0.15)]
    n_cols, n_box = island(cell, gates, N_BOTTOM, 0.63, [True, True])
    p_cols, p_box = island(cell, gates, P_TOP - 1.26, 1.26, [True, True])
    rect(cell, POLY, inverter_x + 0.285, POLY_LOW, inverter_x + 0.435, POLY_HIGH)
    rect(cell, POLY, inverter_x - 0.41, Y_SEL - 0.165, inverter_x + 0.435, Y_SEL + 0.165)
    gate_contact(cell, inverter_x - 0.275, Y_SEL, metal=True)
    source(cell, n_cols[0], "n")
    source(cell, p_cols[0], "p")
    bottom, _ = drain_metal(cell, n_cols[1], n_box)
    _, top = drain_metal(cell, p_cols[1], p_box)
    rect(cell, MET1, n_cols[1] - 0.115, bottom, n_cols[1] + 0.115, top)
    driver_x = inverter_x + 1.10
    rect(cell, MET1, n_cols[1] - 0.115, Y_SEL - 0.115, driver_x - 0.13, Y_SEL + 0.115)

    # wordline driver, four fingers: p 1.26 um at 0.18 um, n 0.525 um at 0.15 um
    centres = [driver_x + 0.375 + 0.46 * k for k in range(4)]
    n_cols, n_box = island(cell, [(c, 0.15) for c in centres], N_BOTTOM, 0.525, [True] * 5)
    p_cols, p_box = island(cell, [(c, 0.18) for c in centres], P_TOP - 1.26, 1.26, [True] * 5)
    for c in centres:
        rect(cell, POLY, c - 0.075, POLY_LOW, c + 0.075, Y_SEL)
        rect(cell, POLY, c - 0.09, Y_SEL, c + 0.09, POLY_HIGH)
    rect(cell, POLY, driver_x - 0.41, Y_SEL - 0.165, centres[-1] + 0.09, Y_SEL + 0.165)
    gate_contact(cell, driver_x - 0.275, Y_SEL, metal=True)
    for k in (0, 2, 4):
        source(cell, n_cols[k], "n")
        source(cell, p_cols[k], "p")
    for k in (1, 3):
        bottom, _ = drain_metal(cell, n_cols[k], n_box)
        _, top = drain_metal(cell, p_cols[k], p_box)
        rect(cell, MET1, n_cols[k] - 0.115, bottom, n_cols[k] + 0.115, top)
    rect(cell, MET1, n_cols[1] - 0.115, 3.30, n_cols[3] + 0.115, 3.60)
    return n_cols[1], n_cols[3]


# ---------------------------------------------------------------- row pair
def row_pair():
    cell = gdstk.Cell("rowdec_pair")
    lower = chain(cell, CHAIN_X[0], Y_LOW[0])
    upper = chain(cell, CHAIN_X[1], Y_LOW[1])

    # li tracks from the bus to the NOR gates
    rect(cell, LI, BUS_X[0] - 0.2, Y_LOW[0] - 0.085, CHAIN_X[0] + 0.31, Y_LOW[0] + 0.085)
    rect(cell, LI, BUS_X[0] - 0.2, Y_HIGH - 0.085, CHAIN_X[1] + 0.84, Y_HIGH + 0.085)
    rect(cell, LI, BUS_X[0] - 0.2, Y_LOW[1] - 0.085, CHAIN_X[1] + 0.31, Y_LOW[1] + 0.085)

    # sleep holds, one diffusion for both rows
    gates = [(HOLD_X + 0.36, 0.15), (HOLD_X + 0.79, 0.15)]
    cols, box = island(cell, gates, N_BOTTOM, 0.42, [True, True, True])
    for gx, l in gates:
        rect(cell, POLY, gx - l / 2, POLY_LOW, gx + l / 2, Y_HIGH)
    rect(cell, POLY, HOLD_X + 0.285, Y_HIGH - 0.165, HOLD_X + 0.865, Y_HIGH + 0.165)
    gate_contact(cell, HOLD_X + 0.575, Y_HIGH, metal=True)
    source(cell, cols[1], "n")
    via1(cell, OFF_X, Y_HIGH)
    rect(cell, MET1, OFF_X - 0.13, Y_HIGH - 0.115, HOLD_X + 0.72, Y_HIGH + 0.115)

    # lower wordline: met2 over the upper chain, met1 under the vddp_off line
    via1(cell, lower[1], ROW / 2)
    rect(cell, MET2, lower[1] - 0.13, ROW / 2 - 0.15, CROSS_X + 0.13, ROW / 2 + 0.15)
    via1(cell, CROSS_X, ROW / 2)
    bottom, _ = drain_metal(cell, cols[0], box)
    rect(cell, MET1, cols[0] - 0.115, bottom, cols[0] + 0.115, ROW / 2 + 0.115)
    rect(cell, MET1, CROSS_X - 0.13, ROW / 2 - 0.115, cols[0] + 0.115, ROW / 2 + 0.115)
    via1(cell, cols[0], ROW / 2)
    rect(cell, MET2, cols[0] - 0.13, ROW / 2 - 0.15, WIDTH, ROW / 2 + 0.15)

    # upper wordline: met1 across to the hold, then met2 to the edge
    y = ROW * 1.5
    rect(cell, MET1, upper[1] - 0.115, y - 0.115, cols[2] + 0.115, y + 0.115)
    bottom, _ = drain_metal(cell, cols[2], box)
    rect(cell, MET1, cols[2] - 0.115, bottom, cols[2] + 0.115, y + 0.115)
    via1(cell, cols[2], y)
    rect(cell, MET2, cols[2] - 0.13, y - 0.15, WIDTH, y + 0.15)

    # implants and well
    rect(cell, NSDM, TAP_X[0], N_BOTTOM - 0.125, TAP_X[1] + 0.125, 1.17)
    rect(cell, PSDM, TAP_X[0], P_TOP - 1.68 - 0.125, TAP_X[1] + 0.125, P_TOP + 0.125)
    rect(cell, NWELL, WELL_X[0], WELL_BOTTOM, WELL_X[1], PAIR)
    return cell


# ---------------------------------------------------------------- row part
def row_part(top, y0):
    pair = row_pair()
    for p in range(PAIRS):
        mirrored = p % 2 == 1
        origin = y0 + (p + 1) * PAIR if mirrored else y0 + p * PAIR
        top.add(gdstk.Reference(pair, (0, origin), x_reflection=mirrored))

        # Bus taps. The lower chain of a mirrored pair is its upper row.
        lower_row, upper_row = (2 * p + 1, 2 * p) if mirrored else (2 * p, 2 * p + 1)
        for line, local in [(p // 2, Y_HIGH), (4 + lower_row % 4, Y_LOW[0]), (4 + upper_row % 4, Y_LOW[1])]:
            via_stack(top, BUS_X[line], origin - local if mirrored else origin + local)

    # rails, taps and straps at every pair boundary
    for k in range(PAIRS + 1):
        y = y0 + k * PAIR
        kind = "p" if k % 2 == 0 else "n"
        tap_strip(top, kind, TAP_X[0], TAP_X[1], y)
        rect(top, MET1, 0.0, y - RAIL, WIDTH - 0.30, y + RAIL)
        strap = STRAP_VSS if kind == "p" else STRAP_VDD
        via1(top, (strap[0] + strap[1]) / 2, y, vertical=False)
    return pair


# ---------------------------------------------------------------- predecoders
# Two gate rows below the rows, with the address bits, their complements and
# wlen on met1 tracks between them. The lower row (NAND2s, then the address
# inverters) is mirrored, so both rows turn their n side to the tracks.
# Every gate input reaches its track in met2. An input next to an output
# column takes its contact on a poly stub, so that the two never meet. The
# NAND2 outputs climb past the NAND3 row west of its first gate.
PRE_HEIGHT = 5.75
PRE_P_TOP = PRE_HEIGHT - 0.415
PRE_WELL = 3.60
PRE_PAD = (3.21, 3.69)
PRE_X = 3.90
LOWER_Y = 0.80                     # vdd rail of the lower row
TRACK_PITCH = 0.42
TRACK_Y = LOWER_Y + PRE_HEIGHT + 0.65
# Ordered so that no input dropping from the NAND3 row meets a line rising
# from the lower row beside it.
TRACKS = ["q3", "n3", "q2", "n2", "q0", "n0", "q1", "n1", "wlen"]
UPPER_Y = TRACK_Y + TRACK_PITCH * (len(TRACKS) - 1) + 0.65
UPPER_X = PRE_X + 5.90
PIN_X = {"addr_q3": 1.25, "addr_q2": 1.69, "addr_q1": 2.13, "addr_q0": 2.57, "wlen": 3.01}
JOG = 0.42
JOG_Y = UPPER_Y + PRE_HEIGHT + RAIL + 0.35


def track_y(name):
    return TRACK_Y + TRACK_PITCH * TRACKS.index(name)


class Pre:
    """One predecoder gate row; y is measured from its vss rail towards vdd."""

    def __init__(self, cell, vss_y, up, inputs, outputs):
        self.cell = cell
        self.vss_y = vss_y
        self.sign = 1 if up else -1
        self.inputs = inputs          # (x, pad y, track)
        self.outputs = outputs        # (x, via y), in bus order
        self.drops = []               # met2 into the channel: (x, track)

    def y(self, local):
        return self.vss_y + self.sign * local

    def box(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, self.y(y0), x1, self.y(y1))

    def band(self, bottom, w):
        y0, y1 = sorted((self.y(bottom), self.y(bottom + w)))
        return y0

    def devices(self, gates, n_w, n_contacted, p_w):
        cell = self.cell
        n_cols, n_box = island(cell, gates, self.band(0.415, n_w), n_w, n_contacted)
        p_cols, p_box = island(cell, gates, self.band(PRE_P_TOP - p_w, p_w), p_w,
                               [True] * (len(gates) + 1))
        for gx, l in gates:
            self.box(POLY, gx - l / 2, 0.285, gx + l / 2, PRE_P_TOP + 0.13)
        return n_cols, n_box, p_cols, p_box

    def source(self, x, kind):
        if kind == "n":
            self.box(LI, x - 0.085, 0.0, x + 0.085, 0.615)
        else:
            self.box(LI, x - 0.085, PRE_P_TOP - 0.2, x + 0.085, PRE_HEIGHT)

    def metal(self, x, box):
        low = min(self.y(0.38), self.y(PRE_HEIGHT - 0.38))
        high = max(self.y(0.38), self.y(PRE_HEIGHT - 0.38))
        return mcon_column(self.cell, x, max(box[1] + 0.045, low), min(box[3] - 0.045, high))

    def pad(self, x, y, gate_x, track):
        """Gate contact at (x, y) on a stub from the gate, dropping to a track."""
        gate_contact(self.cell, x, self.y(y), metal=False)
        self.box(POLY, min(x, gate_x - 0.075), y - 0.165, max(x, gate_x + 0.075), y + 0.165)
        self.inputs.append((x, self.y(y), track))
        self.drops.append((x, track))

    def output_up(self, n_cols, n_box, p_cols, p_box, joined):
        x = n_cols[0]
        n_metal = self.metal(x, n_box)
        p_metal = [self.metal(p_cols[k], p_box) for k in joined]
        ends = list(n_metal) + list(p_metal[0])
        rect(self.cell, MET1, x - 0.115, min(ends), x + 0.115, max(ends))
        y = self.y(PRE_P_TOP - 1.26 + 0.35)
        rect(self.cell, MET1, x - 0.115, y - 0.115, p_cols[joined[-1]] + 0.115, y + 0.115)
        y = self.y(PRE_P_TOP - 0.35)
        via1(self.cell, x, y)
        self.outputs.append((x, y))

    def inverter(self, x, bit):
        """Two fingers at 0.18 um, their gates joined on the input stub."""
        gates = [(x + 0.36, 0.18), (x + 0.82, 0.18)]
        n_cols, n_box, p_cols, p_box = self.devices(gates, 0.42, [True] * 3, 1.26)
        for k in (0, 2):
            self.source(n_cols[k], "n")
            self.source(p_cols[k], "p")
        self.pad(x - 0.14, PRE_PAD[0], gates[1][0], f"q{bit}")
        n_metal = self.metal(n_cols[1], n_box)
        p_metal = self.metal(p_cols[1], p_box)
        ends = list(n_metal) + list(p_metal)
        rect(self.cell, MET1, n_cols[1] - 0.115, min(ends), n_cols[1] + 0.115, max(ends))
        y = self.y(0.625)
        via1(self.cell, n_cols[1], y)
        track = track_y(f"n{bit}")
        rect(self.cell, MET2, n_cols[1] - 0.1, min(y, track), n_cols[1] + 0.1, max(y, track))
        via1(self.cell, n_cols[1], track, vertical=False)
        self.drops.append((n_cols[1], f"n{bit}"))

    def nand2(self, x, first, second):
        gates = [(x + 0.36, 0.15), (x + 0.79, 0.15)]
        n_cols, n_box, p_cols, p_box = self.devices(gates, 1.26, [True, False, True], 1.26)
        self.source(n_cols[2], "n")
        self.source(p_cols[1], "p")
        self.pad(x - 0.355, PRE_PAD[0], gates[0][0], first)
        self.pad(gates[1][0], PRE_PAD[1], gates[1][0], second)
        self.output_up(n_cols, n_box, p_cols, p_box, [0, 2])

    def nand3(self, x, first, second):
        gates = [(x + 0.36, 0.15), (x + 0.79, 0.15), (x + 1.22, 0.15)]
        n_cols, n_box, p_cols, p_box = self.devices(gates, 2.52, [True, False, False, True], 1.26)
        self.source(n_cols[3], "n")
        self.source(p_cols[1], "p")
        self.source(p_cols[3], "p")
        self.pad(x - 0.355, PRE_PAD[1], gates[0][0], "wlen")
        self.pad(gates[1][0], PRE_PAD[0], gates[1][0], first)
        self.pad(gates[2][0], PRE_PAD[1], gates[2][0], second)
        self.output_up(n_cols, n_box, p_cols, p_box, [0, 2])

    def frame(self, x0, x1):
        """Taps, rails, well and implants of the row between x0 and x1."""
        for local, kind in ((0.0, "p"), (PRE_HEIGHT, "n")):
            y = self.y(local)
            tap_strip(self.cell, kind, x0, x1, y)
            rect(self.cell, MET1, 0.0, y - RAIL, x1 + 0.20, y + RAIL)
            strap = STRAP_VSS if kind == "p" else STRAP_VDD
            via1(self.cell, (strap[0] + strap[1]) / 2, y, vertical=False)
        self.box(NWELL, x0 - 0.30, PRE_WELL, x1 + 0.30, PRE_HEIGHT + 0.33)
        self.box(NSDM, x0 - 0.125, 0.29, x1 + 0.125, 3.06)
        self.box(PSDM, x0 - 0.125, PRE_P_TOP - 1.26 - 0.125, x1 + 0.125, PRE_P_TOP + 0.125)


def predecoders(top, y0):
    inputs, outputs = [], []
    lower = Pre(top, LOWER_Y + PRE_HEIGHT, False, inputs, outputs)
    upper = Pre(top, UPPER_Y, True, inputs, outputs)
    x = PRE_X
    for k in range(4):
        lower.nand2(x, "n2" if k in (0, 2) else "q2", "n3" if k in (0, 1) else "q3")
        x += 1.65

    # The complements sit where their drops clear the NAND3 row's pads.
    for bit, offset in zip((3, 2, 0, 1), (0.40, 1.95, 3.70, 5.35)):
        x = PRE_X + 4 * 1.65 + offset
        lower.inverter(x, bit)
    lower_end = x + 1.20
    x = UPPER_X
    for k in range(4):
        upper.nand3(x, "n0" if k in (0, 2) else "q0", "n1" if k in (0, 1) else "q1")
        x += 2.10
    upper_end = x - 0.30

    # The stub contacts sit closer than the npc spacing, so one npc strip
    # covers each row's contacts.
    lower.box(NPC, PRE_X - 0.54, PRE_PAD[0] - 0.185, PRE_X + 3 * 1.65 + 0.975, PRE_PAD[1] + 0.185)
    upper.box(NPC, UPPER_X - 0.54, PRE_PAD[0] - 0.185, UPPER_X + 3 * 2.10 + 1.405, PRE_PAD[1] + 0.185)
    lower.frame(PRE_X - 0.60, lower_end)
    upper.frame(UPPER_X - 0.60, upper_end)

    # A drop rising from the lower row and one falling from the NAND3 row
    # overlap between their tracks when they sit closer than 0.40 um.
    for xl, tl in lower.drops:
        for xu, tu in upper.drops:
            if tl != tu and abs(xl - xu) < 0.40 and TRACKS.index(tu) <= TRACKS.index(tl):
                raise SystemExit(f"drops {tl} at {xl} and {tu} at {xu} meet in the channel")

    # inputs to their tracks
    for px, py, track in inputs:
        via_stack(top, px, py)
        ty = track_y(track)
        rect(top, MET2, px - 0.1, min(ty, py), px + 0.1, max(ty, py))
        via1(top, px, ty, vertical=False)

    # tracks and pins
    end = max(lower_end, upper_end)
    for name in TRACKS:
        y = track_y(name)
        rect(top, MET1, 1.10, y - 0.085, end, y + 0.085)
    for name, px in PIN_X.items():
        track = "wlen" if name == "wlen" else "q" + name[-1]
        pin(top, name, MET2, px - 0.1, 0.0, px + 0.1, 0.5)
        rect(top, MET2, px - 0.1, 0.0, px + 0.1, track_y(track))
        via1(top, px, track_y(track), vertical=False)

    # outputs up to the bus, the westmost line turning lowest
    for line, (ox, oy) in enumerate(outputs):
        y = JOG_Y + JOG * line
        rect(top, MET2, ox - 0.1, oy, ox + 0.1, y + 0.1)
        rect(top, MET2, BUS_X[line] - BUS_HALF, y - 0.1, ox + 0.1, y + 0.1)
        rect(top, MET2, BUS_X[line] - BUS_HALF, y - 0.1, BUS_X[line] + BUS_HALF, y0 + PAIRS * PAIR - 1.0)
    return end


# ---------------------------------------------------------------- cell
def main():
    top = gdstk.Cell("rowdec")
    y0 = ROW_Y
    row_part(top, y0)
    end = predecoders(top, y0)
    top_y = y0 + PAIRS * PAIR

    # vddp_off: the hold line, across the jogs in met1 and down the east side
    east = WIDTH - 0.25
    y = y0 - 0.55
    rect(top, MET2, OFF_X - BUS_HALF, y - 0.16, OFF_X + BUS_HALF, top_y - 1.0)
    via1(top, OFF_X, y)
    rect(top, MET1, OFF_X - 0.13, y - 0.115, east + 0.13, y + 0.115)
    via1(top, east, y)
    rect(top, MET2, east - 0.1, 0.0, east + 0.1, y)
    pin(top, "vddp_off", MET2, east - 0.1, 0.0, east + 0.1, 0.5)

    # straps and their pins
    for name, (x0, x1) in (("vss", STRAP_VSS), ("vdd", STRAP_VDD)):
        rect(top, MET2, x0, 0.0, x1, top_y + RAIL)
        pin(top, name, MET2, x0, 0.0, x1, 0.5)
    for row in range(ROWS):
        y = y0 + row * ROW + ROW / 2
        pin(top, f"wl{row}", MET2, WIDTH - 0.5, y - 0.15, WIDTH, y + 0.15)
    write(top)


if __name__ == "__main__":
    sys.exit(main())
