#!/usr/bin/env python3
# ============================================================================
# inreg.py  layout of the input flip-flops and clock buffer
# ============================================================================
# The flip-flop is drawn once as the cell dff and placed 21 times, seven
# to a row from the top row down: we, addr3 to addr0, then din15 to din0.
# The read path's we and addr flip-flops are in the top row, so that their
# outputs leave at the top edge without a corridor lane.
# Inside it the master sits in the west half and the slave in the east
# half, each n chain under a p chain with the same nets on every column.
# The clock has two tracks, clk_lo for the n gates below ckn and clk_hi for
# the p gates above it, joined between the halves, so that a transmission
# gate and a clocked inverter can share columns. d enters at the cell's
# bottom edge on the d inverter's gate column, and q leaves at its top edge
# from the q inverter's p drain, both in met2.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import IMPLANT, MET1, MET2, NSDM, PSDM, Rows, pin, rect, snap, via1, write  # noqa: E402

# d, dn, mo and q have all their terminals on one column each and need no
# track. clk_lo lies at the bottom beside the n gates it serves and clk_hi
# at the top beside the p gates, with ckn between them.
DFF_NETS = ["clk_lo", "m", "mb", "ckn", "s", "sb", "clk_hi"]
DFF_JOINED = ["d", "dn", "mo", "q"]
N_HEIGHT = 1.68
P_HEIGHT = 4.2
REGISTER = ["we", "addr3", "addr2", "addr1", "addr0"] + [f"din{bit}" for bit in range(15, -1, -1)]

# Clock buffer tracks, at the flip-flop's track positions: clki lies on the
# flip-flop's clk_lo and runs on into it.
BUFFER_NETS = ["clki", "clk", "slp_n", "clkb", "cb_1", "spare5", "spare6"]

# ---------------------------------------------------------------- flip-flop
D_COLUMN = 9           # the d inverter's gates
Q_COLUMN = 14          # the q inverter's drains
CLOCK_LINK = 13
SLAVE = 14
DFF_COLUMNS = 27


def gate_nets(nets, kind):
    """Clock gates go to clk_lo in the n row and clk_hi in the p row."""
    clock = "clk_lo" if kind == "n" else "clk_hi"
    return [clock if (index % 2 == 1 and net == "clk") else net for index, net in enumerate(nets)]


def dff():
    cell = gdstk.Cell("dff")
    rows = Rows(cell, 0.0, 0.0, DFF_NETS, n_height=N_HEIGHT, p_height=P_HEIGHT, joined=DFF_JOINED)

    def chain(kind, column, w, l, nets):
        rows.device(kind, column, w, l, gate_nets(nets, kind))

    # master: mb inverter, clocked feedback, transmission gate, d and ckn inverters
    chain("n", 0, 1.26, 0.15, ["mb", "m", "vss"])
    chain("n", 2, 0.42, 0.15, ["vss", "mb", "mfn", "clk", "m", "ckn", "dn", "d", "vss"])
    chain("n", 10, 1.26, 0.15, ["vss", "clk", "ckn"])
    chain("p", 0, 1.26, 0.2, ["mb", "m", "vdd"])
    chain("p", 2, 0.42, 0.15, ["vdd", "mb", "mfp", "ckn", "m"])
    chain("p", 6, 0.42, 0.15, ["m", "clk", "dn"])
    chain("p", 8, 1.26, 0.2, ["dn", "d", "vdd"])
    chain("p", 10, 0.84, 0.15, ["vdd", "clk", "ckn"])

    # slave: q and mo inverters, transmission gate, clocked feedback, sb inverter
    chain("n", SLAVE, 1.68, 0.15, ["q", "s", "vss"])
    chain("n", SLAVE + 2, 1.26, 0.15, ["vss", "mb", "mo", "clk", "s"])
    chain("n", SLAVE + 6, 0.42, 0.15, ["s", "ckn", "sfn", "sb", "vss", "s", "sb"])
    chain("p", SLAVE, 3.36, 0.2, ["q", "s", "vdd"])
    chain("p", SLAVE + 2, 3.36, 0.18, ["vdd", "mb", "mo"])
    chain("p", SLAVE + 4, 1.68, 0.18, ["mo", "ckn", "s"])
    chain("p", SLAVE + 6, 0.42, [0.15, 0.25], ["s", "clk", "sfp", "sb", "vdd"])
    chain("p", SLAVE + 10, 0.42, 0.25, ["vdd", "s", "sb"])

    # clock halves joined; d in from the bottom edge at its gate pad, q out
    # to the top edge from the q inverter's p drain
    x = rows.x(CLOCK_LINK)
    rows.via_on_track("clk_hi", x, rows.track["clk_lo"])
    via1(cell, x, rows.track["clk_lo"])
    rows.vias["clk_lo"].append(x)
    x_d, pad_y = rows.x(D_COLUMN), snap(rows.yn + 0.42 + 0.40)
    via1(cell, x_d, pad_y)
    rect(cell, MET2, x_d - 0.13, 0.0, x_d + 0.13, pad_y + 0.16)
    x_q, drain_y = rows.x(Q_COLUMN), snap(rows.yp + P_HEIGHT / 2)
    via1(cell, x_q, drain_y)
    rect(cell, MET2, x_q - 0.13, drain_y - 0.16, x_q + 0.13, rows.top)
    width = snap(rows.x(DFF_COLUMNS - 1) + 0.6)
    rows.extend("clk_lo", 0.0)
    rows.extend("clk_lo", width)
    rows.finish(width)

    return cell, rows, width


# ---------------------------------------------------------------- clock buffer
# The NAND2 has a row of its own with a 3.6 um n row and a short p row, so
# that its 18 um series pair fits in 20 columns. Its rails match the
# flip-flops'. Each row's stage sits east of it on the usual heights, and
# clkb reaches the bottom stage by a jog and the upper two by a riser.
NAND_N = 3.6
RISER = 1.4


def nand(cell):
    rows = Rows(cell, 1.4, 0.0, BUFFER_NETS, n_height=NAND_N, p_height=N_HEIGHT + P_HEIGHT - NAND_N)
    rows.pin_bottom("clk", 0)
    rows.pin_bottom("slp_n", 1)
    rows.device("p", 5, 1.62, 0.15, ["vdd", "clk", "clkb", "clk", "vdd"])
    rows.device("p", 9, 0.42, 0.25, ["vdd", "slp_n", "clkb"])
    rows.device("p", 15, 1.62, 0.15, ["clkb", "clk", "vdd"])
    pair = ["vss", "slp_n", "cb_1", "clk", "clkb", "clk", "cb_1", "slp_n"]
    rows.device("n", 3, NAND_N, 0.15, pair * 2 + pair[:5])
    rows.extend("clkb", RISER - 0.13)
    return rows


def driver(cell, x, y, west):
    """A row's stage: 33.6 um p as eight fingers, 7.56 um n as six."""
    rows = Rows(cell, x, y, BUFFER_NETS, n_height=N_HEIGHT, p_height=P_HEIGHT)
    rows.device("p", 0, P_HEIGHT, 0.2, ["vdd", "clkb", "clki", "clkb"] * 4 + ["vdd"])
    rows.device("n", 0, 1.26, 0.15, ["vss", "clkb", "clki", "clkb"] * 3 + ["vss"])
    rows.extend("clkb", west - 0.13)
    return rows


# ---------------------------------------------------------------- register
# Three rows of seven flip-flops. Between two columns of flip-flops runs a
# corridor of four met2 lines: the q of the lower two rows of the west
# column on its west side, the d of the upper two rows of the east column
# on its east side, so that no two lines cross where they turn in the gaps
# between rows. The clock runs on each flip-flop's clk_lo and hops the
# corridors in met1. Each row has its own clock stage west of the first
# column, and clkb rises to the upper two on a met2 line at the west edge.
ROWS = 3
COLUMNS = 7
GAP = 0.60             # between a row's n-well and the next row's p tap
CORRIDOR = 3.08
HOP = 0.30             # clock via, in from a flip-flop's side
LANES = {("q", 1): 0.80, ("q", 0): 1.26, ("d", 2): 1.72, ("d", 1): 2.18}
STRAPS = (0.30, 0.90)  # vdd and vss straps that join the rows' rails


def output_name(name):
    if name == "we":
        return "we_q"
    return name.replace("din", "din_q") if name.startswith("din") else name.replace("addr", "addr_q")


def vertical(cell, x, y0, y1):
    rect(cell, MET2, x - 0.13, min(y0, y1), x + 0.13, max(y0, y1))


def horizontal(cell, y, x0, x1, half=0.13):
    rect(cell, MET2, min(x0, x1) - 0.13, y - half, max(x0, x1) + 0.13, y + half)


def hop(cell, y, x0, x1):
    """The clock across a corridor: via, met1, via."""
    via1(cell, x0, y)
    via1(cell, x1, y)
    rect(cell, MET1, x0 - 0.13, y - 0.16, x1 + 0.13, y + 0.16)


def main():
    flop, flop_rows, width = dff()
    height = flop_rows.top
    pitch_y = snap(height + GAP)
    top = snap(ROWS * pitch_y - GAP)
    cell = gdstk.Cell("inreg")
    gate = nand(cell)
    gate_x = gate.right()
    gate.extend("clkb", gate_x + 0.13)
    buffers = [driver(cell, gate_x, row * pitch_y, gate_x if row == 0 else RISER) for row in range(ROWS)]
    vertical(cell, gate_x, buffers[0].track["clkb"] - 0.15, gate.track["clkb"] + 0.15)
    clock_y = flop_rows.track["clk_lo"]
    x_d, x_q = flop_rows.x(D_COLUMN), flop_rows.x(Q_COLUMN)

    # west corridor: the row clocks' hops, then the d lanes of the first column
    spine = snap(max(rows.right() for rows in buffers) + 0.5)
    first = snap(spine + CORRIDOR - LANES[("d", 2)] + 0.5)
    pitch_x = snap(width + CORRIDOR)
    east = snap(first + COLUMNS * pitch_x - CORRIDOR + LANES[("q", 0)] + 0.6)
    for rows in buffers:
        rows.extend("clki", spine)
    vertical(cell, RISER, gate.track["clkb"] - 0.15, buffers[-1].track["clkb"] + 0.15)

    for row in range(ROWS):
        y = row * pitch_y
        for slot in range(COLUMNS):
            x = snap(first + slot * pitch_x)
            name = REGISTER[(ROWS - 1 - row) * COLUMNS + slot]
            cell.add(gdstk.Reference(flop, (x, y)))

            # clock from the west: the spine or the previous flip-flop
            west = spine if slot == 0 else snap(x - CORRIDOR + HOP)
            hop(cell, y + clock_y, west, x - HOP)
            horizontal(cell, y + clock_y, x - HOP, x, half=0.16)
            horizontal(cell, y + clock_y, x + width, x + width + HOP, half=0.16)

            # d from the bottom edge, up the lane west of the column
            if row == 0:
                pin(cell, name, MET2, x + x_d - 0.13, 0.0, x + x_d + 0.13, 0.5)
            else:
                lane = snap(x - CORRIDOR + LANES[("d", row)])
                turn = snap(y - GAP / 2)
                vertical(cell, lane, 0.0, turn)
                horizontal(cell, turn, lane, x + x_d)
                vertical(cell, x + x_d, turn, y + 0.2)
                pin(cell, name, MET2, lane - 0.13, 0.0, lane + 0.13, 0.5)

            # q to the top edge, up the lane east of the column
            if row == ROWS - 1:
                pin(cell, output_name(name), MET2, x + x_q - 0.13, top - 0.5, x + x_q + 0.13, top)
            else:
                lane = snap(x + width + LANES[("q", row)])
                turn = snap(y + height + GAP / 2)
                vertical(cell, x + x_q, y + height - 0.2, turn)
                horizontal(cell, turn, x + x_q, lane)
                vertical(cell, lane, turn, top)
                pin(cell, output_name(name), MET2, lane - 0.13, top - 0.5, lane + 0.13, top)

        # rails across the corridors, joined by the straps at the west edge
        rect(cell, MET1, 0.0, y, east, y + 0.64)
        rect(cell, MET1, 0.0, y + flop_rows.vdd_y - 0.32, east, y + flop_rows.vdd_y + 0.32)
        via1(cell, STRAPS[1], y + 0.32)
        via1(cell, STRAPS[0], y + flop_rows.vdd_y)
    for x, low, high in ((STRAPS[0], flop_rows.vdd_y, (ROWS - 1) * pitch_y + flop_rows.vdd_y),
                         (STRAPS[1], 0.32, (ROWS - 1) * pitch_y + 0.32)):
        vertical(cell, x, low - 0.16, high + 0.16)

    gate.finish(gate_x)

    # tap implants joined where the NAND2's row meets the bottom stage
    rect(cell, PSDM, gate_x - 0.3, 0.125 - IMPLANT, gate_x + 0.3, 0.535 + IMPLANT)
    rect(cell, NSDM, gate_x - 0.3, gate.tap_y - IMPLANT, gate_x + 0.3, gate.tap_y + 0.41 + IMPLANT)
    for rows in buffers:
        rows.finish(rows.right())
    pin(cell, "vss", MET1, 0.0, 0.0, east, 0.64)
    pin(cell, "vdd", MET1, 0.0, flop_rows.vdd_y - 0.32, east, flop_rows.vdd_y + 0.32)
    write(cell)
    return cell


if __name__ == "__main__":
    main()
