#!/usr/bin/env python3
# ============================================================================
# assist_ref.py  layout of the trimmed tap ladder
# ============================================================================
# The ladder is a row of twenty equal bars on the west side, the two outer
# ones dummies shorted to vss by a met1 strip over their length. The series
# string snakes through bars 1 to 18, joined by li at alternate ends, so the
# taps tap00 and tap10 sit at the bottom and tap01 and tap11 at the top; the
# top two come down in met2 beside the ladder. The control gates, footer,
# selector and pull-up lie in two rows east of the ladder, and the 48
# decoupling fingers fill the space above them in three rows. Each finger's
# source and drain are contacted only at the top end: full-height contact
# columns beside the gates added 45 fF of fringe to vtap, which slowed the
# tap by 3%.

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (COLUMN, LI, MCON, MET1, MET2, NWELL, POLY, Rows, licon_column, mcon, mos,  # noqa: E402
                  pin, poly_contact, rect, snap, tap, via1, hipo_bar, hipo_cover, write)

# ---------------------------------------------------------------- ladder
BARS = 20
BAR_PITCH = 0.80
BAR_X0 = 0.60
BODY = 45.0
BODY_Y = 3.28          # bottom head's poly starts 1.2 um up, clear of the vss tap
TOP_RAIL = 0.64

# Tracks from the bottom. tap11 must lie below vtap, because the footer and
# the pull-up share their drain column.
NETS = ["tap00", "tap10", "tap11", "tap01", "pair0", "pair1", "vtap", "enable",
        "trim1", "trim1_b", "trim0", "trim0_b", "assist_dis", "slp"]

# ---------------------------------------------------------------- decoupling
DECAP_ROWS = 3
DECAP_FINGERS = 16
DECAP_PITCH = 6.90


def bar_x(index):
    return snap(BAR_X0 + index * BAR_PITCH)


def ladder(cell):
    """Bars, their junctions and the dummies; returns the head boxes."""
    heads = [hipo_bar(cell, bar_x(i), BODY_Y, BODY) for i in range(BARS)]
    low = BODY_Y - 2.08
    high = BODY_Y + BODY + 2.08
    hipo_cover(cell, bar_x(0) - 0.175, low, bar_x(BARS - 1) + 0.175, high)

    # series junctions: bar k joins bar k + 1 at the bottom for odd k
    for k in range(1, BARS - 2):
        end = 0 if k % 2 == 1 else 1
        x0 = heads[k][end][0]
        x1 = heads[k + 1][end][2]
        _, y0, _, y1 = heads[k][end]
        rect(cell, LI, x0, y0, x1, y1)

    # dummies: both heads to the vss rail
    for index in (0, BARS - 1):
        x = bar_x(index)
        for _, y0, _, y1 in heads[index]:
            for y in (y0 + 0.3, y1 - 0.3):
                rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, MET1, x - 0.15, 0.0, x + 0.15, heads[index][1][3])
    return heads


def junction(cell, x, y):
    """Mcon and via on a junction's li at (x, y)."""
    mcon(cell, x, y)
    via1(cell, x, y)


def main():
    cell = gdstk.Cell("assist_ref")
    heads = ladder(cell)
    ladder_right = bar_x(BARS - 1) + 0.6

    # ---------------------------------------------------------------- logic rows
    rows = Rows(cell, 0.0, 0.0, NETS, n_height=2.0, p_height=4.2)
    first = math.ceil((ladder_right + 1.2 - 0.5) / COLUMN)

    # met2 from the top junctions and to the decoupling gates
    col_tap01, col_tap11, col_vtap = first, first + 1, first + 2
    link_y = snap(rows.yp - 0.52)
    rows.link("tap01", col_tap01, link_y)
    rows.link("tap11", col_tap11, link_y)
    rows.link("vtap", col_vtap, link_y)

    # inputs from the bottom edge
    column = first + 3
    for net in ("trim1", "trim0", "assist_dis", "slp"):
        rows.pin_bottom(net, column)
        column += 1
    column += 1

    # control inverters and the enable NOR; n and p share columns
    for net in ("trim1", "trim0"):
        rows.device("p", column, 0.84, 0.25, ["vdd", net, net + "_b"])
        column = rows.device("n", column, 0.42, 0.15, ["vss", net, net + "_b"])
    rows.device("p", column, 0.84, 0.25, ["vdd", "assist_dis", "en_1", "slp", "enable"])
    column = rows.device("n", column, 0.42, 0.15, ["vss", "assist_dis", "enable", "slp", "vss"])

    # footer and pull-up share the enable gate column
    rows.device("p", column, 4.2, 0.25, ["vtap", "enable", "vdd"])
    column = rows.device("n", column, 2.0, 0.15, ["tap11", "enable", "vss"])

    # selector, n and p chains apart
    for kind, first_gate, second_gate in (("n", "_b", ""), ("p", "", "_b")):
        for low, high, pair in (("tap00", "tap01", "pair0"), ("tap10", "tap11", "pair1")):
            column = rows.device(kind, column, 0.42, 0.15,
                                 [low, "trim0" + first_gate, pair, "trim0" + second_gate, high])
        column = rows.device(kind, column, 0.42, 0.15,
                             ["pair0", "trim1" + first_gate, "vtap", "trim1" + second_gate, "pair1"])

    # ---------------------------------------------------------------- ladder taps
    # bottom junctions: met1 up between the bars to their tracks
    for net, k in (("tap00", 15), ("tap10", 17)):
        x = snap((bar_x(k) + bar_x(k + 1)) / 2)
        y0 = heads[k][0][1]
        mcon(cell, x, y0 + 0.4)
        rows.via_on_track(net, x, y0 + 0.25)

    # top junctions: met2 east past the ladder, then down to the logic
    top_y = {"tap01": heads[16][1][1] + 0.6, "tap11": heads[18][1][1] + 1.4}
    for net, x, column in (("tap01", (bar_x(16) + bar_x(17)) / 2, col_tap01),
                           ("tap11", bar_x(18), col_tap11)):
        x, y, xc = snap(x), top_y[net], rows.x(column)
        junction(cell, x, y)
        via1(cell, xc, y)
        rect(cell, MET2, x - 0.13, y - 0.15, xc + 0.13, y + 0.15)
        rect(cell, MET2, xc - 0.13, link_y, xc + 0.13, y + 0.15)

    # vdd to the top of bar 1
    cell_top = snap(heads[0][1][3] + 0.34 + TOP_RAIL)
    x = bar_x(1)
    y = heads[1][1][3] - 0.4
    mcon(cell, x, y)
    rect(cell, MET1, x - 0.15, y - 0.15, x + 0.15, cell_top)

    # ---------------------------------------------------------------- decoupling
    x_vtap = rows.x(col_vtap)
    x_decap = snap(x_vtap + 1.0)
    y_row = snap(rows.top + 0.9)
    right = x_decap
    bar_tops = []
    for row in range(DECAP_ROWS):
        device = mos(cell, "p", x_decap, y_row, 5.0, 1.0, fingers=DECAP_FINGERS, contacts=False)
        right = device["box"][2]
        rail_y = snap(y_row + 5.605)
        for x in device["sd"]:
            licon_column(cell, x, y_row + 4.4, y_row + 4.94)
            rect(cell, MET1, x - 0.115, y_row + 4.4, x + 0.115, rail_y)
        bar_y = snap(y_row - 0.13 - 0.225)
        rect(cell, POLY, x_vtap - 0.2, bar_y - 0.225, device["gates"][-1][1], y_row - 0.13)
        poly_contact(cell, x_vtap, bar_y, metal=True)
        via1(cell, x_vtap, bar_y)
        bar_tops.append(bar_y)
        tap(cell, "n", x_decap, y_row + 5.4, right, y_row + 5.81)
        rect(cell, MET1, x_decap - 0.3, rail_y - 0.32, right + 1.0, rail_y + 0.32)
        y_row = snap(y_row + DECAP_PITCH)
    decap_top = snap(y_row - DECAP_PITCH + 5.81 + 0.18)
    rect(cell, MET2, x_vtap - 0.13, link_y, x_vtap + 0.13, bar_tops[-1] + 0.16)

    # ---------------------------------------------------------------- rails and edges
    east = snap(max(rows.right(), right + 1.6))
    well_x0 = snap(rows.x(col_tap01) - 0.4)
    rows.extend("vtap", east)
    rows.finish(east, well_x0=well_x0)
    rect(cell, NWELL, well_x0, rows.top - 0.2, east, decap_top)

    # vdd strap from the logic rail through the decoupling rails to the top rail
    strap = snap(right + 0.5)
    rect(cell, MET1, strap, rows.vdd_y - 0.32, strap + 0.5, cell_top)
    rect(cell, MET1, 0.0, cell_top - TOP_RAIL, east, cell_top)

    # ---------------------------------------------------------------- ports
    y = rows.track["vtap"]
    pin(cell, "vtap", MET2, east - 0.5, y - 0.15, east, y + 0.15)
    pin(cell, "vss", MET1, 0.0, 0.0, east, 0.64)
    pin(cell, "vdd", MET1, 0.0, cell_top - TOP_RAIL, east, cell_top)
    write(cell)
    return cell


if __name__ == "__main__":
    main()
