# ============================================================================
# test_leaves.py  drawn periphery leaves against their floorplan contract
# ============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

MET1_PIN = (68, 16)
MET2_PIN = (69, 16)
UPPER_METALS = {70, 71, 72}     # met3, met4, met5

# inputs at the bottom edge, outputs at the top or east edge, supplies west
CONTRACT = {
    "assist_ref": {"bottom": ["trim1", "trim0", "assist_dis"], "out": ["vtap"],
                   "any": ["slp"], "rails": ["vdd", "vss"]},
    "sleepctl": {"bottom": ["sleep"], "out": ["slp", "slp_n", "slp_late", "vddp_off", "vddp"],
                 "any": [], "rails": ["vdd", "vss", "vddp"]},
    "inreg": {"bottom": ["clk", "we", "addr3", "addr2", "addr1", "addr0"]
                        + [f"din{bit}" for bit in range(16)],
              "out": ["we_q", "addr_q3", "addr_q2", "addr_q1", "addr_q0"]
                     + [f"din_q{bit}" for bit in range(16)],
              "any": ["slp_n"], "rails": ["vdd", "vss"]},
}
EDGE = 0.005


def subckt_ports(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE)
    return match.group(1).split()


@pytest.fixture(scope="module", params=sorted(CONTRACT))
def leaf(request):
    name = request.param
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = module.main()
    return name, cell


def pins(cell):
    """Port name to the (layer, box) of every pin shape under its label."""
    shapes = {}
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in (MET1_PIN, MET2_PIN):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault(key, []).append((x0, y0, x1, y1))
    found = {}
    for label in cell.labels:
        key = (label.layer, label.texttype)
        x, y = label.origin
        for box in shapes.get(key, []):
            if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                found.setdefault(label.text, []).append((key, box))
    return found


def test_every_port_is_labelled_on_a_pin(leaf):
    name, cell = leaf
    assert set(subckt_ports(name)) <= set(pins(cell))


def test_no_metal_above_met2(leaf):
    _, cell = leaf
    layers = {polygon.layer for polygon in cell.get_polygons(depth=None)}
    assert not layers & UPPER_METALS


def test_signal_pins_reach_their_edges(leaf):
    name, cell = leaf
    (left, bottom), (right, top) = cell.bounding_box()
    found = pins(cell)
    for port in CONTRACT[name]["bottom"]:
        assert any(key == MET2_PIN and box[1] <= bottom + EDGE for key, box in found[port]), port
    for port in CONTRACT[name]["out"]:
        assert any(key == MET2_PIN and (box[3] >= top - EDGE or box[2] >= right - EDGE)
                   for key, box in found[port]), port
    for port in CONTRACT[name]["any"]:
        assert any(key == MET2_PIN and (box[1] <= bottom + EDGE or box[3] >= top - EDGE
                                        or box[0] <= left + EDGE or box[2] >= right - EDGE)
                   for key, box in found[port]), port


def test_rails_reach_the_west_edge(leaf):
    name, cell = leaf
    (left, _), _ = cell.bounding_box()
    found = pins(cell)
    for port in CONTRACT[name]["rails"]:
        boxes = [box for key, box in found[port] if key == MET1_PIN]
        assert any(box[0] <= left + EDGE and box[3] - box[1] >= 0.48 for box in boxes), port


def test_switch_output_is_a_wide_bus():
    spec = importlib.util.spec_from_file_location("sleepctl", ROOT / "layout" / "sleepctl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    found = pins(module.main())
    for layer in (MET1_PIN, MET2_PIN):
        assert any(key == layer and box[3] - box[1] >= 2.0 for key, box in found["vddp"])
