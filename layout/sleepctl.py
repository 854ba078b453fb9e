#!/usr/bin/env python3
# ============================================================================
# sleepctl.py  layout of the sleep buffer and periphery switch
# ============================================================================
# The gates sit in two rows at the bottom, with the outputs leaving east on
# their tracks. The periphery switch lies above the vdd rail as 58 fingers
# of 6.9 um: its sources drop to the rail, its drains rise into the vddp bus
# along the top edge, and its gates hang from one poly bar that takes slp
# at its west end. The switch well is tapped under the vdd rail and again
# between the fingers and the bus.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (LI, MET1, MET2, NWELL, POLY, VIA, Rows, cuts, mcon, mos, pin,  # noqa: E402
                  poly_contact, rect, snap, tap, via1, write)

# slp_n sits between the N row and the quiet vddp track, away from slp,
# whose rise would slow its fall through the coupling of two long tracks.
NETS = ["slp_n", "vddp", "sleep", "late_n", "slp", "slp_late", "vddp_off"]
OUTPUTS = ["slp_n", "slp", "slp_late", "vddp_off"]

# ---------------------------------------------------------------- switch
FINGERS = 58
FINGER_W = 6.9         # 58 x 6.9 = 400.2 um
SWITCH_L = 0.25
BUS = 2.0


def main():
    cell = gdstk.Cell("sleepctl")
    rows = Rows(cell, 0.0, 0.0, NETS, n_height=2.0, p_height=2.0)
    link_y = snap(rows.yp - 0.52)

    # ---------------------------------------------------------------- input and links
    rows.pin_bottom("sleep", 0)
    x_slp = rows.link("slp", 1, link_y)
    x_vddp = rows.link("vddp", 2, link_y)

    # ---------------------------------------------------------------- gates
    # Wide devices are split in two fingers so that both rows stay 2 um high.
    column = 4
    rows.device("p", column, 0.84, 0.25, ["slp_n", "sleep", "vdd"])
    column = rows.device("n", column, 0.84, 0.15, ["vss", "sleep", "slp_n", "sleep", "vss"])
    rows.device("p", column, 2.0, 0.25, ["slp", "slp_n", "vdd", "slp_n", "slp"])
    column = rows.device("n", column, 1.0, 0.15, ["slp", "slp_n", "vss", "slp_n", "slp"])
    column = rows.device("n", column, 2.0, 0.15, ["vddp", "slp", "vss"])

    # late sleep: the long NMOS, its inverter and the MOS capacitor
    rows.device("p", column, 0.84, 0.25, ["vdd", "slp", "late_n"])
    column = rows.device("n", column, 0.42, 8.0, ["vss", "slp", "late_n"])
    rows.device("p", column, 0.84, 0.25, ["vdd", "late_n", "slp_late"])
    column = rows.device("n", column, 0.42, 0.15, ["vss", "late_n", "slp_late"])

    # output NAND; the p chain is ordered to share its gate columns with the n stack
    rows.device("p", column, 0.84, 0.25, ["vddp_off", "vddp", "vdd", "slp_n", "vddp_off"])
    column = rows.device("n", column, 0.84, 0.15, ["vddp_off", "vddp", "of_1", "slp_n", "vss"])
    rows.device("n", column, 2.0, 2.5, ["vss", "late_n", "vss", "late_n", "vss"])

    # ---------------------------------------------------------------- switch
    x_switch = snap(x_slp + 0.8)
    y_switch = snap(rows.vdd_y + 0.32 + 0.3 + 0.58)
    switch = mos(cell, "p", x_switch, y_switch, FINGER_W, SWITCH_L, fingers=FINGERS)
    right = switch["box"][2]
    bar_y = snap(y_switch - 0.355)
    rect(cell, POLY, x_slp - 0.2, y_switch - 0.58, switch["gates"][-1][1], y_switch - 0.13)
    poly_contact(cell, x_slp, bar_y, metal=True)
    via1(cell, x_slp, bar_y)
    rect(cell, MET2, x_slp - 0.13, link_y, x_slp + 0.13, bar_y + 0.16)

    tap_y = snap(y_switch + FINGER_W + 0.4)
    bus_y = snap(tap_y + 0.41 + 0.35)
    top = snap(bus_y + BUS)
    for index, x in enumerate(switch["sd"]):
        if index % 2 == 0:
            rect(cell, MET1, x - 0.115, rows.vdd_y, x + 0.115, y_switch + FINGER_W / 2)
        else:
            rect(cell, MET1, x - 0.115, y_switch + FINGER_W / 2, x + 0.115, bus_y + 0.5)

    # upper well tap, tied to the vdd rail past the east end of the gate bar
    strap = snap(right + 0.5)
    east = snap(max(rows.right(), strap + 0.8))
    tap(cell, "n", x_switch, tap_y, strap + 0.4, tap_y + 0.41, metal=False)
    rect(cell, LI, strap - 0.2, tap_y + 0.12, strap + 0.2, tap_y + 0.29)
    mcon(cell, strap, tap_y + 0.205)
    rect(cell, MET1, strap - 0.15, rows.vdd_y, strap + 0.15, tap_y + 0.35)
    rect(cell, NWELL, 0.0, rows.top - 0.2, east, tap_y + 0.41 + 0.18)

    # ---------------------------------------------------------------- vddp bus
    rect(cell, MET1, 0.0, bus_y, east, top)
    rect(cell, MET2, 0.0, bus_y, east, top)
    for y in cuts(bus_y + 0.1, top - 0.1, pitch=0.5, size=0.15):
        for x in cuts(0.3, east - 0.3, pitch=0.5, size=0.15):
            rect(cell, VIA, x, y, x + 0.15, y + 0.15)
    rect(cell, MET2, x_vddp - 0.13, link_y, x_vddp + 0.13, bus_y + 0.1)

    # ---------------------------------------------------------------- rails and ports
    for net in OUTPUTS:
        rows.extend(net, east)
    rows.finish(east)
    for net in OUTPUTS:
        y = rows.track[net]
        pin(cell, net, MET2, east - 0.5, y - 0.15, east, y + 0.15)
    pin(cell, "vss", MET1, 0.0, 0.0, east, 0.64)
    pin(cell, "vdd", MET1, 0.0, rows.vdd_y - 0.32, east, rows.vdd_y + 0.32)
    pin(cell, "vddp", MET1, 0.0, bus_y, east, top)
    pin(cell, "vddp", MET2, 0.0, bus_y, east, top)
    write(cell)
    return cell


if __name__ == "__main__":
    main()
