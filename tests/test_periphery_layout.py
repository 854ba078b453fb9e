# ============================================================================
# test_periphery_layout.py  drawn row decoder and control against the floorplan
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402

PIN_MET2 = (69, 16)
UPPER_METALS = {70, 71, 72, 73}       # met3 and above


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    line = text[text.index(f".subckt {cell}"):].split("\n")
    words = line[0].split()[2:]
    for more in line[1:]:
        if not more.startswith("+"):
            break
        words += more[1:].split()
    return words


def drawn(name, tmp_path, monkeypatch):
    monkeypatch.setattr(draw, "GDS_DIR", str(tmp_path))
    load(name).main()
    return gdstk.read_gds(str(tmp_path / f"{name}.gds")).top_level()[0]


def pin_boxes(cell):
    boxes = {}
    for label in cell.labels:
        for polygon in cell.get_polygons(layer=label.layer, datatype=label.texttype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                boxes[label.text] = ((label.layer, label.texttype), (x0, y0, x1, y1))
    return boxes


# ---------------------------------------------------------------- rowdec
@pytest.fixture(scope="module")
def rowdec(tmp_path_factory):
    monkeypatch = pytest.MonkeyPatch()
    cell = drawn("rowdec", tmp_path_factory.mktemp("rowdec"), monkeypatch)
    monkeypatch.undo()
    return cell


def test_rowdec_has_every_port_on_an_edge(rowdec):
    (x0, y0), (x1, y1) = rowdec.bounding_box()
    assert x1 - x0 <= 30.0
    boxes = pin_boxes(rowdec)
    assert set(ports("rowdec")) <= set(boxes)
    for name in ("addr_q3", "addr_q2", "addr_q1", "addr_q0", "wlen", "vddp_off"):
        layer, box = boxes[name]
        assert layer == PIN_MET2 and box[1] == pytest.approx(y0)


def test_rowdec_wordlines_meet_the_row_pitch(rowdec):
    module = load("rowdec")
    (_, _), (x1, _) = rowdec.bounding_box()
    boxes = pin_boxes(rowdec)
    for row in range(16):
        layer, box = boxes[f"wl{row}"]
        assert layer == PIN_MET2
        assert box[2] == pytest.approx(x1)
        assert box[3] - box[1] >= 0.30 - 1e-9
        centre = (box[1] + box[3]) / 2
        assert centre == pytest.approx(module.ROW_Y + row * 2.30 + 1.15)


def test_leaves_use_no_upper_metal(rowdec, tmp_path, monkeypatch):
    cells = [rowdec, drawn("ctrl", tmp_path, monkeypatch)]
    for cell in cells:
        assert not {polygon.layer for polygon in cell.get_polygons()} & UPPER_METALS


# ---------------------------------------------------------------- ctrl
def test_ctrl_pins_face_their_neighbours(tmp_path, monkeypatch):
    cell = drawn("ctrl", tmp_path, monkeypatch)
    (x0, y0), (x1, y1) = cell.bounding_box()
    boxes = pin_boxes(cell)
    assert set(ports("ctrl")) <= set(boxes)
    for name in ("clk", "sae", "assist_dis", "slp_n", "vddp_off", "we_q"):
        _, box = boxes[name]
        assert box[1] == pytest.approx(y0) or box[0] == pytest.approx(x0)
    for name in ("pch_n", "wen", "wa", "sae_i"):
        _, box = boxes[name]
        assert box[2] == pytest.approx(x1) or box[3] == pytest.approx(y1)
    assert boxes["wlen"][1][3] == pytest.approx(y1)
    for name in ("vss", "vddp", "vdd"):
        layer, box = boxes[name]
        assert layer == (68, 16) and box[0] == pytest.approx(x0) and box[3] - box[1] >= 0.48 - 1e-9


def test_clashes_flags_drops_that_overlap_in_a_channel():
    ctrl = load("ctrl")
    order = {"a": 0, "b": 1}
    assert ctrl.clashes([(1.0, "a")], [(1.2, "b")], order) == []
    assert ctrl.clashes([(1.0, "b")], [(1.2, "a")], order) == [("b", 1.0, "a", 1.2)]
    assert ctrl.clashes([(1.0, "b")], [(1.6, "a")], order) == []
    assert ctrl.clashes([(1.0, "a"), (1.1, "b")], [], order) == [("a", 1.0, "b", 1.1)]


# ---------------------------------------------------------------- draw
def test_island_places_contacts_between_gates():
    cell = gdstk.Cell("island")
    columns, box = draw.island(cell, [(1.0, 0.15), (1.43, 0.15)], 0.0, 0.42, [True, False, True])
    assert columns == [pytest.approx(0.785), pytest.approx(1.215), pytest.approx(1.645)]
    assert box == (pytest.approx(0.64), 0.0, pytest.approx(1.79), pytest.approx(0.42))
    licons = cell.get_polygons(layer=66, datatype=44)
    assert len(licons) == 2
