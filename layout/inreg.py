#!/usr/bin/env python3
# ============================================================================
# inreg.py  layout of the input flip-flops and clock buffer
# ============================================================================
# The flip-flop is drawn once as the cell dff and placed 21 times in a row
# that abuts, we first, then addr3 to addr0 and din15 to din0. Inside it the
# master sits in the west half and the slave in the east half, each n chain
# under a p chain with the same nets on every column. The clock has two
# tracks, clk_lo for the n gates below ckn and clk_hi for the p gates above
# it, joined between the halves, so a transmission gate and a clocked
# inverter can share columns. Both clock tracks run through the cell edge
# and join the neighbours'. d enters from the bottom edge and q leaves at
# the top edge in met2.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import MET1, MET2, NWELL, Rows, pin, rect, snap, via1, write  # noqa: E402

DFF_NETS = ["d", "s", "sb", "clk_lo", "ckn", "clk_hi", "dn", "m", "mb", "mo", "q"]
N_HEIGHT = 1.26
P_HEIGHT = 3.36
REGISTER = ["we", "addr3", "addr2", "addr1", "addr0"] + [f"din{bit}" for bit in range(15, -1, -1)]

# Clock buffer tracks, at the flip-flop's track positions: clki lies on the
# flip-flop's clk_lo and runs on into it.
BUFFER_NETS = ["clk", "slp_n", "clkb", "clki", "cb_1", "clki_p", "spare6", "spare7",
               "spare8", "spare9", "spare10"]

# ---------------------------------------------------------------- flip-flop
D_COLUMN = 4           # master's internal mfn and mfp column, free of stubs
Q_COLUMN = 4
CLOCK_LINK = 13
SLAVE = 14
DFF_COLUMNS = 27


def gate_nets(nets, kind):
    """Clock gates go to clk_lo in the n row and clk_hi in the p row."""
    clock = "clk_lo" if kind == "n" else "clk_hi"
    return [clock if (index % 2 == 1 and net == "clk") else net for index, net in enumerate(nets)]


def dff():
    cell = gdstk.Cell("dff")
    rows = Rows(cell, 0.0, 0.0, DFF_NETS, n_height=N_HEIGHT, p_height=P_HEIGHT)

    def chain(kind, column, w, l, nets):
        rows.device(kind, column, w, l, gate_nets(nets, kind))

    # master: mb inverter, clocked feedback, transmission gate, d and ckn inverters
    chain("n", 0, 0.63, 0.15, ["mb", "m", "vss"])
    chain("n", 2, 0.42, 0.15, ["vss", "mb", "mfn", "clk", "m", "ckn", "dn", "d", "vss", "clk", "ckn"])
    chain("p", 0, 1.26, 0.2, ["mb", "m", "vdd"])
    chain("p", 2, 0.42, 0.15, ["vdd", "mb", "mfp", "ckn", "m"])
    chain("p", 6, 0.42, 0.15, ["m", "clk", "dn"])
    chain("p", 8, 0.84, [0.2, 0.15], ["dn", "d", "vdd", "clk", "ckn"])

    # slave: q and mo inverters, transmission gate, clocked feedback, sb inverter
    chain("n", SLAVE, 1.26, 0.15, ["q", "s", "vss"])
    chain("n", SLAVE + 2, 0.84, 0.15, ["vss", "mb", "mo", "clk", "s"])
    chain("n", SLAVE + 6, 0.42, 0.15, ["s", "ckn", "sfn", "sb", "vss", "s", "sb"])
    chain("p", SLAVE, 3.36, 0.2, ["q", "s", "vdd"])
    chain("p", SLAVE + 2, 2.31, 0.18, ["vdd", "mb", "mo"])
    chain("p", SLAVE + 4, 1.12, 0.18, ["mo", "ckn", "s"])
    chain("p", SLAVE + 6, 0.42, [0.15, 0.25], ["s", "clk", "sfp", "sb", "vdd"])
    chain("p", SLAVE + 10, 0.42, 0.25, ["vdd", "s", "sb"])

    # clock halves joined; d in from the bottom edge, q out to the top edge
    x = rows.x(CLOCK_LINK)
    rows.via_on_track("clk_hi", x, rows.track["clk_lo"])
    via1(cell, x, rows.track["clk_lo"])
    rows.vias["clk_lo"].append(x)
    rows.pin_bottom("d", D_COLUMN)
    x_q = rows.link("q", Q_COLUMN, snap(rows.yp - 0.52))
    width = snap(rows.x(DFF_COLUMNS - 1) + 0.6)
    rect_q = (x_q - 0.13, snap(rows.yp - 0.52), x_q + 0.13, rows.top)
    pin(cell, "q", MET2, *rect_q)
    for net in ("clk_lo", "clk_hi"):
        rows.extend(net, 0.0)
        rows.extend(net, width)
    rows.finish(width, inset=0.0)

    # ports are labelled in the register, so the flip-flop keeps none
    for label in list(cell.labels):
        cell.remove(label)
    return cell, rows, width


# ---------------------------------------------------------------- clock buffer
def clock_buffer(cell):
    """NAND2 of clk and slp_n, then the 12x driver, west of the register."""
    rows = Rows(cell, 0.0, 0.0, BUFFER_NETS, n_height=N_HEIGHT, p_height=P_HEIGHT)
    rows.pin_bottom("clk", 0)
    rows.pin_bottom("slp_n", 1)

    # NAND2: the 4.2 um series pair as four fingers of 1.05 um each, with
    # the p pair over the first two fingers
    column = 3
    rows.device("p", column + 2, 2.52, 0.15, ["vdd", "clk", "clkb"])
    rows.device("p", column + 4, 0.42, 0.25, ["clkb", "slp_n", "vdd"])
    column = rows.device("n", column, 1.05, 0.15,
                         ["vss", "slp_n", "cb_1", "clk", "clkb", "clk", "cb_1", "slp_n", "vss",
                          "slp_n", "cb_1", "clk", "clkb", "clk", "cb_1", "slp_n", "vss"])

    # driver: 16 um p as five fingers of 3.2 um, 5.04 um n as four of 1.26 um
    rows.device("p", column, 3.2, 0.2,
                ["vdd", "clkb", "clki", "clkb", "vdd", "clkb", "clki", "clkb", "vdd",
                 "clkb", "clki"])
    column = rows.device("n", column, 1.26, 0.15,
                         ["vss", "clkb", "clki", "clkb", "vss", "clkb", "clki", "clkb", "vss"])
    return rows, column


def main():
    flop, flop_rows, width = dff()
    cell = gdstk.Cell("inreg")
    rows, column = clock_buffer(cell)
    x0 = snap(rows.x(column + 2) + 0.6)

    # register, with its d and q ports labelled on the flip-flops' met2
    x_d = flop_rows.x(D_COLUMN)
    for index, name in enumerate(REGISTER):
        x = snap(x0 + index * width)
        cell.add(gdstk.Reference(flop, (x, 0.0)))
        output = name.replace("din", "din_q") if name.startswith("din") else name.replace("addr", "addr_q")
        output = "we_q" if name == "we" else output
        pin(cell, name, MET2, x + x_d - 0.13, 0.0, x + x_d + 0.13, 0.5)
        pin(cell, output, MET2, x + x_d - 0.13, rows.top - 0.5, x + x_d + 0.13, rows.top)
    east = snap(x0 + len(REGISTER) * width)
    rows.extend("clki", x0 + 0.3)
    rows.finish(x0, inset=(0.2, 0.0))
    rect(cell, NWELL, east - 0.2, rows.yp - 0.18, east + 0.2, rows.top)
    pin(cell, "vss", MET1, 0.0, 0.0, east, 0.64)
    pin(cell, "vdd", MET1, 0.0, rows.vdd_y - 0.32, east, rows.vdd_y + 0.32)
    write(cell)
    return cell


if __name__ == "__main__":
    main()
