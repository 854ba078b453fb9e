# ============================================================================
# test_column_layout.py  drawn column and detector leaves against the floorplan
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402

PITCH = 4.92
ROW = 2.30
BL = (0.755, 1.015)
BLB = (3.905, 4.165)

# half of each layer's spacing, kept from a mirrored edge
HALF = {
    draw.DIFF: 0.135, draw.TAP: 0.135, draw.POLY: 0.105, draw.LI: 0.085,
    draw.MET1: 0.07, draw.MET2: 0.07, draw.NWELL: 0.64, draw.NSDM: 0.19,
    draw.PSDM: 0.19, draw.NPC: 0.135,
}
# layers that may run onto an edge, where they meet their own mirror image
# (the sense amplifier's vss dummies are diffusion)
SHARED = {draw.NWELL, draw.NSDM, draw.PSDM, draw.DIFF}
# implants may reach their enclosure of diffusion past an edge, onto the
# mirror image's own implant (the sense amplifier's latch rows do)
PAST = {draw.NSDM: 0.125, draw.PSDM: 0.125}


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def extent(cell):
    """The cell's boundary box where it draws one, else its shapes' extent."""
    outline = [polygon for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == draw.BOUNDARY]
    assert len(outline) <= 1
    (x0, y0), (x1, y1) = (outline[0] if outline else cell).bounding_box()
    return x0, y0, x1, y1


def pins(cell):
    found = {}
    for text in cell.labels:
        for layer, purpose in draw.PIN.items():
            if (text.layer, text.texttype) == purpose:
                x, y = text.origin
                shapes = [b for b in boxes(cell, purpose)
                          if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]
                assert shapes, f"pin {text.text} has no pin shape under its label"
                found.setdefault(text.text, []).append((layer, shapes[0]))
    return found


@pytest.fixture(scope="module", params=["colio", "sense"])
def column_cell(request):
    return request.param, load(request.param).cell


@pytest.fixture(scope="module")
def colio():
    return load("colio").cell


@pytest.fixture(scope="module")
def sense():
    return load("sense").cell


@pytest.fixture(scope="module")
def wlsense():
    return load("wlsense").cell


def merged(cell, layer):
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return gdstk.boolean(shapes, [], "or")


def test_column_cells_keep_clear_of_their_mirrored_edges(column_cell):
    name, cell = column_cell
    x0, _, x1, _ = extent(cell)
    assert (x0, x1) == pytest.approx((0.0, PITCH), abs=1e-6)
    for layer, half in HALF.items():
        for shape in merged(cell, layer):
            (left, _), (right, _) = shape.bounding_box()
            reach = PAST.get(layer, 0.0)
            assert left >= -reach - 1e-6 and right <= PITCH + reach + 1e-6, \
                f"{name}: {layer} at x {left:.3f}..{right:.3f} runs past an edge"
            if left < 1e-6 or right > PITCH - 1e-6:
                rail = right - left > PITCH - 1e-6
                assert layer in SHARED or (layer == draw.MET1 and rail), \
                    f"{name}: {layer} at x {left:.3f}..{right:.3f} runs onto an edge"
            for x, _ in shape.points:
                gap = min(x, PITCH - x)
                assert gap < 1e-6 or gap >= half - 1e-6, \
                    f"{name}: {layer} {gap:.3f} um from an edge"


def test_column_cells_use_no_met3(column_cell):
    _, cell = column_cell
    assert not boxes(cell, draw.MET3)


def reaches(cell, span, y):
    return any(abs(b[0][0] - span[0]) < 1e-6 and abs(b[1][0] - span[1]) < 1e-6
               and b[0][1] <= y + 1e-6 and b[1][1] >= y - 1e-6
               for b in boxes(cell, draw.MET2))


def test_colio_bitlines_run_through_and_din_leaves_at_the_bottom(colio):
    _, bottom, _, top = extent(colio)
    for span in (BL, BLB):
        assert reaches(colio, span, top) and reaches(colio, span, bottom)
    layer, ((x0, y0), (x1, _)) = pins(colio)["din"][0]
    assert layer == draw.MET2 and y0 == pytest.approx(bottom)
    assert x1 - x0 >= 0.30 - 1e-6
    assert BL[1] + 0.14 <= x0 and x1 <= BLB[0] - 0.14
    assert top - bottom <= 8.0


def test_sense_takes_the_bitlines_at_its_top_and_gives_dout_at_its_bottom(sense):
    _, bottom, _, top = extent(sense)
    for span in (BL, BLB):
        assert reaches(sense, span, top)
    layer, ((_, y0), _) = pins(sense)["dout"][0]
    assert layer == draw.MET2 and y0 == pytest.approx(bottom)


@pytest.mark.parametrize("name, ports", [
    ("colio", {"pch_n", "wen", "vdd", "vss"}),
    ("sense", {"sae", "rst", "vdd", "vss"}),
])
def test_column_rails_span_the_pitch(name, ports):
    cell = load(name).cell
    found = pins(cell)
    for port in ports:
        for layer, ((x0, y0), (x1, y1)) in found[port]:
            assert layer == draw.MET1
            assert (x0, x1) == pytest.approx((0.0, PITCH))
            if port in ("vdd", "vss"):
                assert y1 - y0 >= 0.48 - 1e-6


def test_wlsense_inputs_meet_the_rows_at_its_west_edge(wlsense):
    x0, bottom, x1, _ = extent(wlsense)
    assert x0 == pytest.approx(0.0) and bottom == pytest.approx(0.0)
    assert x1 <= 8.0
    found = pins(wlsense)
    for row in range(16):
        layer, ((left, y0), (_, y1)) = found[f"wlf{row}"][0]
        assert layer == draw.MET2 and left == pytest.approx(0.0)
        assert (y0 + y1) / 2 == pytest.approx(row * ROW + ROW / 2)
        assert y1 - y0 >= 0.30 - 1e-6
    for port in ("pch_n", "wl_ok", "vdd", "vss"):
        layer, ((_, y0), _) = found[port][0]
        assert layer == draw.MET2 and y0 == pytest.approx(0.0)
    assert not boxes(wlsense, draw.MET3)
