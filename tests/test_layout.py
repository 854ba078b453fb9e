# ============================================================================
# test_layout.py  drawn core against its netlists and computed loads
# ============================================================================

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def core():
    return load("core", "layout/core.py")


@pytest.fixture(scope="module")
def generator():
    return load("make_array", "netlist/make_array.py")


def test_committed_lvs_netlists_are_current(core, tmp_path, monkeypatch):
    monkeypatch.setattr(core, "NETLIST", str(tmp_path / "array.spice"))
    monkeypatch.setattr(core, "CORE_NETLIST", str(tmp_path / "core.spice"))
    core.array_netlist()
    core.core_netlist()
    assert (tmp_path / "array.spice").read_text() == (ROOT / "netlist/array16x16_cells.spice").read_text()
    assert (tmp_path / "core.spice").read_text() == (ROOT / "netlist/core16x16_cells.spice").read_text()


def test_committed_slice_array_is_current(generator):
    assert (ROOT / "netlist/array_slice.spice").read_text() == generator.slice_netlist()


def test_wire_resistance_follows_the_cell_pitch(core, generator):
    (left, bottom), (right, top) = core.bitcell().bounding_box()
    width, height = right - left, top - bottom
    assert (width, height) == pytest.approx((4.92, 2.30), abs=1e-6)
    # met1 and met2 at 0.125 ohm/sq: a 0.30 um wordline strap, 0.23 um bitlines
    assert generator.WL_OHM == pytest.approx(0.125 * width / 0.30, rel=0.01)
    assert generator.BL_OHM == pytest.approx(0.125 * height / 0.23, rel=0.01)


def test_column_well_matches_the_netlist(core, generator):
    block = core.array(core.bitcell()).copy("flat").flatten()
    layer, datatype = core.NWELL
    wells = [polygon for polygon in block.polygons
             if polygon.layer == layer and polygon.datatype == datatype]
    merged = gdstk.boolean(wells, [], "or", layer=layer, datatype=datatype)
    assert len(merged) == 16
    for well in merged:
        assert well.area() == pytest.approx(generator.WELL_AREA_UM2, rel=0.005)
        assert well.perimeter() == pytest.approx(generator.WELL_PERIM_UM, rel=0.005)
