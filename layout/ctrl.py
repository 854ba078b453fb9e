#!/usr/bin/env python3
# ============================================================================
# ctrl.py  clock buffers, timing chain and access enables
# ============================================================================
# Layout choices. The block is four gate rows in two facing pairs, each pair
# around a channel of met1 tracks. Rows A and B (clock, chain, wordline and
# precharge enables) share the lower channel, rows C and D (write, assist and
# sense enables) the upper one. Every row turns its n side to its channel.
# Gates are vertical and common to the n and p devices. A gate is fed either
# from the output just west of it, by met1 at the lower contact level, or
# from a track, dropping in met2. An input beside an output column takes its
# contact on a poly stub. Row D holds only the last wa stage, in its own
# n-well on the always-on vdd. The inputs rise from the bottom edge in a
# west margin, which also carries the three nets that change channel. The
# outputs leave on tracks to the east edge, and wlen climbs to the top edge
# east of the rows.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CUT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL,  # noqa: E402
                  POLY, PSDM, TAP, cuts, gate_contact, island, licon_column,
                  mcon_column, pin, rect, snap, via1, via_stack, write)

# ---------------------------------------------------------------- plan
RAIL = 0.24
N_BOTTOM = 0.415
TRACK_PITCH = 0.42
STRAP_VSS = (0.10, 0.40)
STRAP_VDDP = (0.60, 0.90)
RISER_X = [snap(1.25 + 0.46 * k) for k in range(10)]
CELL_X = 6.10
FED = 0.35             # diffusion gap before a cell fed by met1 from the west
STUBBED = 0.55         # before a cell whose first input drops from a track
TRACK_VIAS = {}        # x of the vias of each net on a track, by (net, y)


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


class Row:
    """A gate row; local y runs from its vss rail towards its supply rail."""

    def __init__(self, cell, vss_y, up, n_max, p_max, tracks):
        self.cell = cell
        self.vss_y = vss_y
        self.sign = 1 if up else -1
        self.tracks = tracks
        self.l0 = N_BOTTOM + n_max + 0.275      # lower contact level, local links
        self.l1 = self.l0 + 0.48
        self.p_top = self.l1 + 0.32 + p_max
        self.height = snap(self.p_top + 0.415)
        self.split = (self.l0 + self.l1) / 2
        self.well = snap((N_BOTTOM + n_max + 0.34 + self.l1 + 0.32 - 0.18) / 2)
        self.n_max, self.p_max = n_max, p_max
        self.x = CELL_X
        self.drops = []        # met2 verticals into the channel: (x, track)

    # ------------------------------------------------------------ coordinates
    def y(self, local):
        return snap(self.vss_y + self.sign * local)

    def box(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, self.y(y0), x1, self.y(y1))

    def nisland(self, gates, w, contacted, bottom=N_BOTTOM):
        y0 = min(self.y(bottom), self.y(bottom + w))
        return island(self.cell, gates, y0, w, contacted)

    def pisland(self, gates, w, contacted, bottom=None):
        top = self.p_top if bottom is None else bottom + w
        y0 = min(self.y(top), self.y(top - w))
        return island(self.cell, gates, y0, w, contacted)

    def poly(self, gx, ln, lp, p_end=None, n_start=N_BOTTOM):
        # The wider part runs through the far contact level, so that no
        # narrow neck is left between a contact and the wider part.
        if abs(ln - lp) < 0.001:
            split = self.split
        elif lp > ln:
            split = self.l0 - 0.165
        else:
            split = self.l1 + 0.165
        self.box(POLY, gx - ln / 2, n_start - 0.13, gx + ln / 2, split)
        self.box(POLY, gx - lp / 2, split, gx + lp / 2, (p_end or self.p_top) + 0.13)

    def source(self, x, kind, p_end=None, n_start=N_BOTTOM):
        if kind == "n":
            self.box(LI, x - 0.085, 0.0, x + 0.085, n_start + 0.2)
        else:
            self.box(LI, x - 0.085, (p_end or self.p_top) - 0.2, x + 0.085, self.height)

    def metal(self, x, box, low=None, high=None):
        """Mcons on a column, within [low, high] local if given; returns local ends."""
        y0, y1 = sorted((self.local(box[1]), self.local(box[3])))
        y0 = max(y0 + 0.045, 0.38) if low is None else low
        y1 = min(y1 - 0.045, self.height - 0.44) if high is None else high
        a, b = mcon_column(self.cell, x, min(self.y(y0), self.y(y1)), max(self.y(y0), self.y(y1)))
        return sorted((self.local(a), self.local(b)))

    def local(self, y):
        return snap((y - self.vss_y) * self.sign)

    def m1(self, x0, y0, x1, y1):
        self.box(MET1, x0, y0, x1, y1)

    def vbar(self, x, y0, y1):
        self.m1(x - 0.115, min(y0, y1), x + 0.115, max(y0, y1))

    def hbar(self, x0, x1, y):
        self.m1(min(x0, x1) - 0.115, y - 0.115, max(x0, x1) + 0.115, y + 0.115)

    # ------------------------------------------------------------ connections
    def contact(self, x, level, gate_x, half):
        """Gate contact at x on the given level, on a stub from the gate when apart."""
        y = self.l0 if level == 0 else self.l1
        if abs(x - gate_x) > 0.01:
            self.box(POLY, min(x, gate_x - half), y - 0.165, max(x, gate_x + half), y + 0.165)
        return y

    def pad(self, x, level, gate_x, net, half=0.075):
        """Input from a channel track."""
        y = self.contact(x, level, gate_x, half)
        gate_contact(self.cell, x, self.y(y))
        via_stack(self.cell, x, self.y(y))
        self.drop(x, self.y(y), net)

    def link_pad(self, x, level, gate_x, half=0.075):
        """Input fed by met1 from the west; returns its local y."""
        y = self.contact(x, level, gate_x, half)
        gate_contact(self.cell, x, self.y(y), metal=True)
        return y

    def drop(self, x, y, net):
        ty = self.tracks[net]
        rect(self.cell, MET2, x - 0.1, min(y, ty), x + 0.1, max(y, ty))
        self.drops.append((x, net))

        # Two drops of one net this close share the first one's via.
        for vx in TRACK_VIAS.get((net, ty), []):
            if abs(vx - x) < 0.45:
                rect(self.cell, MET2, min(x, vx) - 0.1, ty - 0.13, max(x, vx) + 0.1, ty + 0.13)
                return
        via1(self.cell, x, ty, vertical=False)
        TRACK_VIAS.setdefault((net, ty), []).append(x)

    def out(self, x, local_y, net):
        """Output column to a track, through a via on its met1."""
        y = self.y(local_y)
        via1(self.cell, x, y)
        self.drop(x, y, net)

    def link(self, x_from, x_to):
        """Met1 at the lower contact level from an output column to the next input."""
        self.hbar(x_from, x_to, self.l0)

    # ------------------------------------------------------------ gates
    def inverter(self, net_in, fingers=1, wn=0.42, wp=0.84, ln=0.15, lp=0.15, mirrored=False,
                 feed=None, out=None, later=False, close=False, low=False):
        """Inverter of fingers with common gates; returns its output column.

        feed is the x of the output that drives it by met1, else net_in is a
        track, or with later the met1 comes from a cell drawn afterwards (its
        contact is left in self.pad_x). A mirrored one has its output to the
        west and its input stub to the east. A low one has its p device at
        the foot of the p band and its n device at the top of the n band,
        which shortens its gate and output.
        """
        lmax = max(ln, lp)
        pitch = lmax + 0.28
        if mirrored:
            start = self.x + 0.30
        else:
            start = self.x + (FED if feed is not None or later else STUBBED)
        centres = [start + 0.285 + lmax / 2 + pitch * k for k in range(fingers)]
        bottom = self.l1 + 0.32 if low else None
        p_end = bottom + wp / fingers if low else None
        n_start = N_BOTTOM + self.n_max - wn / fingers if low else N_BOTTOM
        n_cols, n_box = self.nisland([(c, ln) for c in centres], wn / fingers, [True] * (fingers + 1),
                                     n_start)
        p_cols, p_box = self.pisland([(c, lp) for c in centres], wp / fingers, [True] * (fingers + 1),
                                     bottom)
        for c in centres:
            self.poly(c, ln, lp, p_end, n_start)
        outs = [k for k in range(fingers + 1) if (k % 2 == 1) != mirrored]
        sources = [k for k in range(fingers + 1) if k not in outs]
        for k in sources:
            self.source(n_cols[k], "n", n_start=n_start)
            self.source(p_cols[k], "p", p_end)
        for k in outs:
            n = self.metal(n_cols[k], n_box)
            p = self.metal(p_cols[k], p_box)
            if abs(n_cols[k] - p_cols[k]) < 0.1:
                self.vbar(n_cols[k], n[0], p[1])
            else:
                y = (p[0] + p[1]) / 2
                self.vbar(n_cols[k], n[0], y)
                self.hbar(p_cols[k], n_cols[k], y)
        if len(outs) > 1:
            self.hbar(n_cols[outs[0]], n_cols[outs[-1]], (p[0] + p[1]) / 2)

        # gate bar and contact
        left = min(n_box[0], p_box[0])
        right = max(n_box[2], p_box[2])
        if mirrored:
            x_pad = right + 0.275
            self.box(POLY, centres[0] - lmax / 2, self.l0 - 0.165, x_pad, self.l0 + 0.165)
        else:
            x_pad = left - 0.275
            self.box(POLY, x_pad, self.l0 - 0.165, centres[-1] + lmax / 2, self.l0 + 0.165)
        self.pad_x = x_pad
        if feed is not None or later:
            self.link_pad(x_pad, 0, x_pad)
            if feed is not None:
                self.link(feed, x_pad)
        else:
            gate_contact(self.cell, x_pad, self.y(self.l0))
            via_stack(self.cell, x_pad, self.y(self.l0))
            self.drop(x_pad, self.y(self.l0), net_in)
        x_out = n_cols[outs[-1]] if not mirrored else n_cols[outs[0]]
        if out is not None:
            self.out(x_out, n_start + min(wn / fingers, 0.42) / 2, out)
        if not mirrored:
            self.x = right
        else:
            # A chain stage driven from the east closes up to its driver.
            self.x = right + (0.12 if close else 0.575)
        return x_out

    def nor2(self, net_a, net_b, wn, wpa, wpb, lpa=0.15, lpb=0.15, out=None):
        """NOR2, a next to the output on the p side; returns the output column."""
        la, lb = max(0.15, lpa), max(0.15, lpb)
        start = self.x + STUBBED
        ga = start + 0.285 + la / 2
        # A wider a half steps down 0.26 past gate a, which keeps the 0.25 um
        # overhang of gate a and 0.075 um to the poly of gate b.
        gap = 0.28 if abs(wpa - wpb) < 0.001 else 0.36
        gb = ga + la / 2 + gap + lb / 2
        n_cols, n_box = self.nisland([(ga, 0.15), (gb, 0.15)], wn, [True, True, True])
        self.poly(ga, 0.15, lpa)
        self.poly(gb, 0.15, lpb)

        # p side: a series pair whose halves may differ in width
        x0 = ga - lpa / 2 - 0.285
        x1 = gb + lpb / 2 + 0.285
        mid = (ga + lpa / 2 + gb - lpb / 2) / 2 if gap < 0.3 else ga + lpa / 2 + 0.26
        for a, b, w in ((x0, mid, wpa), (mid, x1, wpb)):
            self.box(DIFF, a, self.p_top - w, b, self.p_top)
        p0 = snap(x0 + 0.145)
        p2 = snap(x1 - 0.145)
        for x, w in ((p0, wpa), (p2, wpb)):
            lo, hi = sorted((self.y(self.p_top - w + 0.06), self.y(self.p_top - 0.06)))
            licon_column(self.cell, x, lo, hi, metal=False)
        self.source(n_cols[0], "n")
        self.source(n_cols[2], "n")
        self.source(p2, "p")

        # output: n drain up into the p band, then across to the p drain
        n = self.metal(n_cols[1], n_box)
        p = self.metal(p0, (p0, self.y(self.p_top - wpa), p0, self.y(self.p_top)))
        jog = p[0] + 0.115
        self.vbar(n_cols[1], n[0], jog)
        self.hbar(p0, n_cols[1], jog)

        # inputs on stubs, a to the west and b to the east
        self.pad(x0 - 0.275, 0, ga, net_a)
        self.pad(x1 + 0.275, 1, gb, net_b)
        if out is not None:
            self.out(n_cols[1], N_BOTTOM + min(wn, 0.42) / 2, out)
        self.x = x1 + 0.275 + 0.45
        return n_cols[1]

    def nand2(self, net_a, net_b, wn, wp, la=0.15, lpa=0.15, lb=0.15, lpb=0.15, out=None):
        """NAND2, a next to the output on the n side; returns the output column."""
        lma, lmb = max(la, lpa), max(lb, lpb)
        start = self.x + STUBBED
        ga = start + 0.285 + lma / 2
        gb = ga + lma / 2 + 0.28 + lmb / 2
        n_cols, n_box = self.nisland([(ga, la), (gb, lb)], wn, [True, False, True])
        p_cols, p_box = self.pisland([(ga, lpa), (gb, lpb)], wp, [True, True, True])
        self.poly(ga, la, lpa)
        self.poly(gb, lb, lpb)
        self.source(n_cols[2], "n")
        self.source(p_cols[1], "p")
        n = self.metal(n_cols[0], n_box)
        p0 = self.metal(p_cols[0], p_box)
        self.metal(p_cols[2], p_box)
        self.vbar(n_cols[0], n[0], p0[1])
        self.hbar(p_cols[0], p_cols[2], (p0[0] + p0[1]) / 2)
        left = min(n_box[0], p_box[0])
        self.pad(left - 0.275, 0, ga, net_a)
        self.pad(gb, 1, gb, net_b)
        if out is not None:
            self.out(n_cols[0], N_BOTTOM + min(wn, 0.42) / 2, out)
        self.x = max(n_box[2], p_box[2])
        return n_cols[0]


# ---------------------------------------------------------------- cells
def clock_nand(row):
    """ckb = nand(clk, slp_n); the slp_n p device is its own diffusion."""
    start = row.x + STUBBED
    ga = start + 0.36
    gb = ga + 0.075 + 0.285 + 0.27 + 0.285 + 0.125
    n_cols, n_box = row.nisland([(ga, 0.15), (gb, 0.15)], 1.68, [True, False, True])
    p1_cols, p1_box = row.pisland([(ga, 0.15)], 1.68, [True, True])
    p2_cols, p2_box = row.pisland([(gb, 0.25)], 0.42, [True, True])
    row.poly(ga, 0.15, 0.15)
    row.poly(gb, 0.15, 0.25)
    row.source(n_cols[2], "n")
    row.source(p1_cols[1], "p")
    row.source(p2_cols[0], "p")
    n = row.metal(n_cols[0], n_box)
    p = row.metal(p1_cols[0], p1_box)
    row.metal(p2_cols[1], p2_box)
    row.vbar(n_cols[0], n[0], p[1])
    y = row.p_top - 0.21
    row.hbar(p1_cols[0], p2_cols[1], y)
    row.pad(n_box[0] - 0.275, 1, ga, "clk")
    row.pad(gb, 1, gb, "slp_n")
    row.x = max(n_box[2], p2_box[2])
    return n_cols[0]


def write_delay(row):
    """wd1 (tap_set through a 3.0 um nmos), its MOS capacitor and the wd2 inverter."""
    wd1 = row.inverter("tap_set", wn=0.42, wp=0.42, ln=3.0, lp=0.15)

    # MOS capacitor, two fingers of 0.84/1.6 with source and drain on vss
    start = row.x + FED
    centres = [start + 0.285 + 0.8, start + 0.285 + 0.8 + 1.6 + 0.28]
    cols, box = row.nisland([(c, 1.6) for c in centres], 0.84, [True, True, True])
    for c in centres:
        row.box(POLY, c - 0.8, N_BOTTOM - 0.13, c + 0.8, N_BOTTOM + 0.84 + 0.13)
    for x in cols:
        row.source(x, "n")
    x_pad = box[0] - 0.275
    row.box(POLY, x_pad, row.l0 - 0.165, centres[-1] + 0.8, row.l0 + 0.165)
    row.box(POLY, centres[0] - 0.8, N_BOTTOM + 0.84 + 0.13, centres[-1] + 0.8, row.l0)
    row.link_pad(x_pad, 0, x_pad)
    row.link(wd1, x_pad)
    row.x = box[2]

    # wd2, its 0.18 um p device, fed along the same met1
    return row.inverter(None, wn=0.42, wp=1.0, lp=0.18, feed=x_pad, out="wd2")


def wordline_enable(row):
    """wlen_n = not(tap_wl and ck and (wr_n or wd2)); returns its output column."""
    start = row.x + STUBBED
    g = [start + 0.36]
    g.append(g[0] + 0.43)                                  # ck
    g.append(g[1] + 0.075 + 0.285 + 0.27 + 0.285 + 0.075)  # wr_n, past the p break
    g.append(g[2] + 0.43)                                  # wd2
    n_cols, n_box = row.nisland([(c, 0.15) for c in g], 1.68, [True, False, True, True, True])
    p1_cols, p1_box = row.pisland([(g[0], 0.15), (g[1], 0.15)], 0.84, [True, True, True])
    p2_cols, p2_box = row.pisland([(g[2], 0.15), (g[3], 0.15)], 1.68, [True, False, True])
    for c in g:
        row.poly(c, 0.15, 0.15)
    row.source(n_cols[3], "n")
    row.source(p1_cols[1], "p")
    row.source(p2_cols[2], "p")

    # wl_2 on both sides of the vss source, joined in the n band
    a = row.metal(n_cols[2], n_box)
    row.metal(n_cols[4], n_box)
    row.hbar(n_cols[2], n_cols[4], (a[0] + a[1]) / 2)

    # wlen_n: n drain straight up, p drains joined in the p band
    n = row.metal(n_cols[0], n_box)
    p = row.metal(p1_cols[0], p1_box)
    row.metal(p1_cols[2], p1_box)
    row.metal(p2_cols[0], p2_box)
    row.vbar(n_cols[0], n[0], p[1])
    y = row.p_top - 0.42
    row.hbar(p1_cols[0], p2_cols[0], y)

    left = min(n_box[0], p1_box[0])
    row.pad(left - 0.275, 1, g[0], "tap_wl")
    row.pad(g[1], 1, g[1], "ck")
    row.pad(g[2], 0, g[2], "wr_n")
    row.pad(g[3], 1, g[3], "wd2")
    row.x = max(n_box[2], p2_box[2])
    return n_cols[0]


def precharge(row, net_pch):
    """pch_pre: two mirrored series stacks with the shared vddp in the middle."""
    start = row.x + STUBBED
    g = [start + 0.36 + 0.43 * k for k in range(4)]      # tap_pch, ck, ck, tap_pch
    n_cols, n_box = row.nisland([(c, 0.15) for c in g], 0.42, [True] * 5)
    p_cols, p_box = row.pisland([(c, 0.15) for c in g], 1.68, [True] * 5)
    for c in g:
        row.poly(c, 0.15, 0.15)
    for k in (0, 2, 4):
        row.source(n_cols[k], "n")
    row.source(p_cols[2], "p")

    # pc_1 low in the p band, pch_pre high, reached by a jog from the n side
    bottom = row.p_top - 1.68
    pc = (bottom + 0.55, bottom + 0.90)
    high = (row.p_top - 0.60, row.p_top - 0.10)
    for k in (1, 3):
        row.metal(p_cols[k], p_box, *pc)
    row.hbar(p_cols[1], p_cols[3], (pc[0] + pc[1]) / 2)
    row.metal(p_cols[0], p_box, bottom + 0.10, high[1])
    row.metal(p_cols[4], p_box, *high)
    row.hbar(p_cols[0], p_cols[4], (high[0] + high[1]) / 2)
    n1 = row.metal(n_cols[1], n_box)
    row.metal(n_cols[3], n_box)
    row.hbar(n_cols[1], n_cols[3], (n1[0] + n1[1]) / 2)
    jog = bottom + 0.20
    row.vbar(n_cols[1], n1[0], jog)
    row.hbar(p_cols[0], n_cols[1], jog)

    # tap_pch on both outer gates, ck on the inner pair
    row.box(POLY, g[1], row.l1 - 0.165, g[2], row.l1 + 0.165)
    row.pad(n_box[0] - 0.275, 1, g[0], net_pch)
    row.pad((g[1] + g[2]) / 2, 1, (g[1] + g[2]) / 2, "ck")
    row.pad(g[3], 1, g[3], net_pch)
    row.x = max(n_box[2], p_box[2])
    return n_cols[1]


def sense_nand(row):
    """sae_n = nand(sae, wl_ok, win, we_qn); the n stack in two mirrored halves."""
    start = row.x + STUBBED
    g = [start + 0.36 + 0.43 * k for k in range(8)]
    nets = ["sae", "wl_ok", "win", "we_qn", "we_qn", "win", "wl_ok", "sae"]
    n_cols, n_box = row.nisland([(c, 0.15) for c in g], 3.78, [True] * 9)
    p_cols, p_box = row.pisland([(c, 0.15) for c in g], 1.26, [True] * 9)
    for c in g:
        row.poly(c, 0.15, 0.15)
    row.source(n_cols[4], "n")
    for k in (1, 3, 5, 7):
        row.source(p_cols[k], "p")

    # sa_1, sa_2, sa_3 joined at three heights, nested about the vss source
    for inner, height in ((1, 2.10), (2, 1.35), (3, 0.60)):
        y = N_BOTTOM + height
        for k in (inner, 8 - inner):
            row.metal(n_cols[k], n_box, y - 0.20, y + 0.20)
        row.hbar(n_cols[inner], n_cols[8 - inner], y)

    # sae_n: both n ends up to the p drains
    y = row.p_top - 0.63
    for k in (0, 8):
        n = row.metal(n_cols[k], n_box)
        p = row.metal(p_cols[k], p_box)
        row.vbar(n_cols[k], n[0], p[1])
    for k in (2, 4, 6):
        row.metal(p_cols[k], p_box)
    row.hbar(p_cols[0], p_cols[8], y)

    # inputs: stubs at the ends, the we_qn pair on one bar
    row.box(POLY, g[3], row.l1 - 0.165, g[4], row.l1 + 0.165)
    row.pad(n_box[0] - 0.275, 0, g[0], "sae")
    row.pad(g[1], 1, g[1], "wl_ok")
    row.pad(g[2], 0, g[2], "win")
    row.pad((g[3] + g[4]) / 2, 1, (g[3] + g[4]) / 2, "we_qn")
    row.pad(g[5], 0, g[5], "win")
    row.pad(g[6], 1, g[6], "wl_ok")
    x_pad = n_box[2] + 0.275
    row.pad(x_pad, 1, g[7], "sae")
    row.x = x_pad + 0.45
    return n_cols[8]


def hold(row, net):
    """Nmos holding an enable low from vddp_off; drain to the enable's track."""
    start = row.x + STUBBED
    gate = start + 0.36
    cols, box = row.nisland([(gate, 0.15)], 0.42, [True, True])
    row.box(POLY, gate - 0.075, N_BOTTOM - 0.13, gate + 0.075, row.l0)
    row.source(cols[1], "n")
    row.metal(cols[0], box)
    row.pad(box[0] - 0.275, 0, gate, "vddp_off")
    row.out(cols[0], N_BOTTOM + 0.21, net)
    row.x = box[2]


def write_assist_stage(row):
    """Last wa stage: n fingers on vss, p fingers on the always-on vdd."""
    start = row.x + STUBBED
    n_g = [start + 0.36, start + 0.79]
    n_cols, n_box = row.nisland([(c, 0.15) for c in n_g], 2.10, [True] * 3)
    p_start = n_box[2] + 0.40
    p_g = [p_start + 0.385 + 0.48 * k for k in range(9)]
    p_cols, p_box = row.pisland([(c, 0.20) for c in p_g], 2.10, [True] * 10)
    for c in n_g:
        row.box(POLY, c - 0.075, N_BOTTOM - 0.13, c + 0.075, row.l0)
    for c in p_g:
        row.box(POLY, c - 0.10, row.l0, c + 0.10, row.p_top + 0.13)
    x_pad = n_box[0] - 0.275
    row.box(POLY, x_pad, row.l0 - 0.165, p_g[-1] + 0.10, row.l0 + 0.165)
    row.pad(x_pad, 0, x_pad, "wa_b")
    for k in (0, 2):
        row.source(n_cols[k], "n")
    for k in range(0, 10, 2):
        row.source(p_cols[k], "p")

    # wa: n drain up into the p band, p drains joined there
    n = row.metal(n_cols[1], n_box)
    for k in range(1, 10, 2):
        row.metal(p_cols[k], p_box)
    y = row.p_top - 2.10 + 0.30
    row.vbar(n_cols[1], n[0], y)
    row.hbar(n_cols[1], p_cols[9], y)
    row.out(n_cols[1], N_BOTTOM + 0.30, "wa")
    row.x = p_box[2]
    return p_box[2]


def merge_npc(cell):
    """Join npc boxes closer than their 0.27 um spacing into one box."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == NPC:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append([x0, y0, x1, y1])
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == NPC])
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(b[0] - a[2], a[0] - b[2], 0)
                dy = max(b[1] - a[3], a[1] - b[3], 0)
                if dx < 0.27 and dy < 0.27:
                    boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    for box in boxes:
        rect(cell, NPC, *box)


# ---------------------------------------------------------------- channels
# Track levels, bottom up. Nets whose spans do not overlap share a level,
# and the order keeps every drop clear of those from the facing row.
LOWER_TRACKS = {
    "clk": 0, "ck": 0, "wd2": 0,
    "slp_n": 1, "tap_pch": 1, "tap_set": 1,
    "win_n": 2, "win": 3, "wr_n": 4, "pch_n": 5, "tap_wl": 6, "wlen": 7, "tap_late": 8,
}
UPPER_TRACKS = {
    "we_qn": 0, "we_q": 11,
    "assist_dis": 1, "assist_en": 1, "wa": 1,
    "sae": 2, "sae_i": 2,
    "wl_ok": 3, "vddp_off": 4,
    "win_n": 5, "wen": 5,
    "win": 6, "wr_n": 7, "wa_b": 7,
    "ok_n": 8, "okb": 8, "ok": 9, "okd": 9, "sae_n": 10,
}
PINS_LOWER = {"clk": 0, "slp_n": 1}
PINS_UPPER = {"we_q": 2, "assist_dis": 3, "sae": 4, "wl_ok": 5, "vddp_off": 6}
CHANGE = {"win_n": 7, "win": 8, "wr_n": 9}
EAST_PINS = {"pch_n": "lower", "wen": "upper", "sae_i": "upper", "wa": "upper"}


def clashes(below, above, levels):
    """Drops of two facing rows that would meet in their channel.

    A drop from below runs up to its track and one from above down to its
    own, so two drops of different nets closer than 0.40 um meet unless the
    upper one's track level is higher.
    """
    found = []
    for xb, nb in below:
        for xa, na in above:
            if na != nb and abs(xa - xb) < 0.40 and levels[na] <= levels[nb]:
                found.append((nb, xb, na, xa))
    for drops in (below, above):
        for i, (x0, n0) in enumerate(drops):
            for x1, n1 in drops[i + 1:]:
                if n0 != n1 and abs(x0 - x1) < 0.40:
                    found.append((n0, x0, n1, x1))
    return found


def track_table(levels, bottom):
    return {name: snap(bottom + TRACK_PITCH * k) for name, k in levels.items()}


def main():
    cell = gdstk.Cell("ctrl")
    TRACK_VIAS.clear()

    # rows and channels, bottom to top
    a_n, a_p = 1.68, 2.52
    b_n, b_p = 0.84, 2.52
    c_n, c_p = 3.78, 2.52
    d_n, d_p = 2.10, 2.10
    height = {}
    for name, n, p in (("a", a_n, a_p), ("b", b_n, b_p), ("c", c_n, c_p), ("d", d_n, d_p)):
        probe = Row(cell, 0.0, True, n, p, {})
        height[name] = probe.height
    a_supply = 0.80
    a_vss = a_supply + height["a"]
    lower = track_table(LOWER_TRACKS, a_vss + 0.65)
    b_vss = snap(max(lower.values()) + 0.65)
    bc_supply = b_vss + height["b"]
    c_vss = bc_supply + height["c"]
    upper = track_table(UPPER_TRACKS, c_vss + 0.65)
    d_vss = snap(max(upper.values()) + 0.65)
    d_supply = d_vss + height["d"]

    row_a = Row(cell, a_vss, False, a_n, a_p, lower)
    row_b = Row(cell, b_vss, True, b_n, b_p, lower)
    row_c = Row(cell, c_vss, False, c_n, c_p, upper)
    row_d = Row(cell, d_vss, True, d_n, d_p, upper)

    # Row A: clock, first half of the chain, wordline enable, write delay.
    # Row B runs the second half back west above it, so that the taps stay
    # short: tap_wl, tap_set and tap_late meet the wordline enable, the
    # write delay and the window gate near the turn, tap_pch and ck the
    # precharge gate at the west end.
    ckb = clock_nand(row_a)
    ck = row_a.inverter(None, fingers=2, wn=1.68, wp=3.36, feed=ckb, out="ck")
    x = ck
    for stage in range(1, 9):
        out = {6: "tap_set", 8: "tap_wl"}.get(stage)
        size = {"wn": 0.84, "wp": 1.68} if stage in (7, 8) else {}
        x = row_a.inverter(None, feed=x, out=out, low=True, **size)
    wlen_x = row_a.x
    row_a.x += 2.10
    wlen_n = wordline_enable(row_a)
    end_a = row_a.x
    row_a.x = wlen_x
    row_a.inverter(None, fingers=2, wn=1.68, wp=5.04, mirrored=True, feed=wlen_n, out="wlen")
    row_a.x = end_a
    write_delay(row_a)

    # row B, west to east: precharge, the chain from stage 22 back to 9,
    # then the access window
    pads, outs = [], []
    outs.append(row_b.inverter(None, fingers=6, wn=3.36, wp=12.6, lp=0.20, mirrored=True,
                               later=True, out="pch_n"))
    pads.append(row_b.pad_x)
    outs.append(precharge(row_b, "tap_pch"))
    pads.append(None)
    for stage in range(22, 9, -1):
        lp = 0.25 if stage % 2 == 0 else 0.15
        out = {10: "tap_late", 22: "tap_pch"}.get(stage)
        outs.append(row_b.inverter(None, lp=lp, mirrored=True, later=True, close=True, out=out,
                                   low=True))
        pads.append(row_b.pad_x)
    outs.append(row_b.inverter("tap_wl", mirrored=True, low=True))
    for k, pad_x in enumerate(pads):
        if pad_x is not None:
            row_b.link(outs[k + 1], pad_x)
    win_n = row_b.nor2("tap_set", "tap_late", wn=0.63, wpa=2.52, wpb=2.52, out="win_n")
    row_b.inverter(None, wn=0.84, wp=0.84, lp=0.25, feed=win_n, out="win")

    # row C: write enables, assist, sense enable
    row_c.inverter("assist_dis", wn=0.42, wp=0.84, lp=0.25, out="assist_en")
    for _ in range(2):
        row_c.nand2("we_q", "assist_en", wn=0.84, wp=2.52, lpa=0.18, lpb=0.18, out="wr_n")
    row_c.inverter("we_q", wn=0.84, wp=2.31, lp=0.18, out="we_qn")
    wa_pre = row_c.nor2("win_n", "wr_n", wn=0.42, wpa=2.31, wpb=1.68, lpa=0.18)
    row_c.inverter(None, wn=2.10, wp=2.52, feed=wa_pre, out="wa_b")
    wen_pre = row_c.nor2("win_n", "we_qn", wn=0.42, wpa=1.68, wpb=1.68, lpa=0.20)
    x = row_c.inverter(None, wn=2.10, wp=2.52, feed=wen_pre)
    row_c.inverter(None, fingers=6, wn=2.94, wp=12.6, lp=0.20, feed=x, out="wen")
    hold(row_c, "wen")
    row_c.nand2("wl_ok", "win", wn=0.84, wp=0.84, out="ok_n")
    row_c.nor2("ok_n", "we_q", wn=0.84, wpa=2.52, wpb=2.52, out="ok")
    row_c.inverter("ok", wn=0.84, wp=1.68, out="okb")
    row_c.inverter("okb", fingers=2, wn=2.52, wp=5.04, lp=0.18, out="okd")
    for _ in range(3):
        row_c.nand2("sae", "okd", wn=3.78, wp=0.84, out="sae_n")
    row_c.inverter("sae_n", fingers=12, wn=5.04, wp=26.88, lp=0.18, out="sae_i")
    hold(row_c, "sae_i")

    # row D: last wa stage
    row_d.x = 16.5
    write_assist_stage(row_d)

    rows = (row_a, row_b, row_c, row_d)
    for below, above, levels in ((row_a, row_b, LOWER_TRACKS), (row_c, row_d, UPPER_TRACKS)):
        found = clashes(below.drops, above.drops, levels)
        if found:
            raise SystemExit(f"drops meet in a channel: {found}")
    end = max(r.x for r in rows) + 0.70
    riser_x = snap(end + 0.30)
    width = snap(riser_x + 1.00)

    # rails and taps, once for each, then wells and implants of every row
    rails = {}
    for row, strap in ((row_a, STRAP_VDDP), (row_b, STRAP_VDDP), (row_c, STRAP_VDDP), (row_d, None)):
        for local, kind, s in ((0.0, "p", STRAP_VSS), (row.height, "n", strap)):
            y = row.y(local)
            x1 = max(rails.get(y, (None, 0.0, None))[1], row.x + 0.50)
            rails[y] = (kind, x1, s)
    for y, (kind, x1, s) in rails.items():
        tap_strip(cell, kind, CELL_X - 0.10, x1, y)
        rect(cell, MET1, 0.0, y - RAIL, x1 + 0.20, y + RAIL)
        if s is not None:
            via1(cell, (s[0] + s[1]) / 2, y, vertical=False)
    for row in rows:
        x1 = row.x + 0.50
        row.box(NWELL, CELL_X - 0.40, row.well, x1 + 0.30, row.height + 0.33)
        row.box(NSDM, CELL_X - 0.225, 0.29, x1 + 0.125, N_BOTTOM + row.n_max + 0.125)
        row.box(PSDM, CELL_X - 0.225, row.p_top - row.p_max - 0.125, x1 + 0.125, row.p_top + 0.125)

    # pins from the bottom, nets changing channel
    def end_via(x, y, net):
        via1(cell, x, y, vertical=False)
        TRACK_VIAS.setdefault((net, y), []).append(x)

    for name, k in list(PINS_LOWER.items()) + list(PINS_UPPER.items()):
        x = RISER_X[k]
        ty = lower[name] if name in PINS_LOWER else upper[name]
        rect(cell, MET2, x - 0.1, 0.0, x + 0.1, ty)
        end_via(x, ty, name)
        pin(cell, name, MET2, x - 0.1, 0.0, x + 0.1, 0.5)
    for name, k in CHANGE.items():
        x = RISER_X[k]
        rect(cell, MET2, x - 0.1, lower[name], x + 0.1, upper[name])
        end_via(x, lower[name], name)
        end_via(x, upper[name], name)

    # outputs to the east edge, wlen up to the top edge
    for name, side in EAST_PINS.items():
        y = (lower if side == "lower" else upper)[name]
        end_via(riser_x + 0.55, y, name)
        pin(cell, name, MET2, riser_x + 0.40, y - 0.13, width, y + 0.13)
    top = d_supply + 0.33          # the n-well's top edge
    end_via(riser_x, lower["wlen"], "wlen")
    rect(cell, MET2, riser_x - 0.1, lower["wlen"], riser_x + 0.1, top)
    pin(cell, "wlen", MET2, riser_x - 0.1, top - 0.5, riser_x + 0.1, top)

    # each net's track only between its outermost vias
    for (name, y), xs in TRACK_VIAS.items():
        rect(cell, MET1, min(xs) - 0.16, y - 0.085, max(xs) + 0.16, y + 0.085)

    # supply straps and rails as pins at the west edge
    rect(cell, MET2, STRAP_VSS[0], a_supply - RAIL, STRAP_VSS[1], d_vss + RAIL)
    rect(cell, MET2, STRAP_VDDP[0], a_supply - RAIL, STRAP_VDDP[1], bc_supply + RAIL)
    pin(cell, "vss", MET1, 0.0, a_vss - RAIL, 0.60, a_vss + RAIL)
    pin(cell, "vddp", MET1, 0.0, a_supply - RAIL, 0.60, a_supply + RAIL)
    pin(cell, "vdd", MET1, 0.0, d_supply - RAIL, 0.60, d_supply + RAIL)
    merge_npc(cell)
    write(cell)
    return rows, width


if __name__ == "__main__":
    main()
