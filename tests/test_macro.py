# ============================================================================
# test_macro.py  macro assembly, its loads, LEF and LVS netlist
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("rowdec", "wlsense", "colio", "sense", "ctrl", "inreg", "sleepctl", "assist_ref")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def macro():
    for script in ("core",) + LEAVES:
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{script}.py")], cwd=ROOT, check=True,
                       capture_output=True)
    return load("macro", "layout/macro.py")


@pytest.fixture(scope="module")
def built(macro):
    return macro.build()


# ---------------------------------------------------------------- capacitance
def single_wire(macro, layer, box, under=None):
    top = macro.Top("probe")
    top.wire("net", layer, *box)
    flat = gdstk.Cell("flat")
    flat.add(*top.cell.polygons)
    if under:
        lower, lower_box = under
        flat.add(gdstk.rectangle(lower_box[:2], lower_box[2:], layer=lower[0], datatype=lower[1]))
    return top.capacitance(flat)["net"]


def test_wire_over_substrate_has_its_area_and_perimeter(macro):
    substrate, _ = macro.kit_capacitance()
    area, edge = substrate[macro.MET3]
    value = single_wire(macro, macro.MET3, (0.0, 0.0, 100.0, 0.3))
    assert value == pytest.approx((30.0 * area + 200.6 * edge) / 1000.0, rel=1e-6)
    assert 8.0 < value < 10.0


def test_wire_over_lower_metal_takes_the_overlap_value(macro):
    substrate, overlap = macro.kit_capacitance()
    bare = single_wire(macro, macro.MET3, (0.0, 0.0, 10.0, 2.0))
    over = single_wire(macro, macro.MET3, (0.0, 0.0, 10.0, 2.0), (macro.MET2, (-1.0, -1.0, 11.0, 3.0)))
    added = 20.0 * (overlap[(macro.MET3, macro.MET2)] - substrate[macro.MET3][0]) / 1000.0
    assert over - bare == pytest.approx(added, rel=1e-6)
    assert over > 2 * bare


def test_lower_metal_does_not_load_a_wire_below_it(macro):
    low = single_wire(macro, macro.MET2, (0.0, 0.0, 10.0, 2.0), (macro.MET3, (-1.0, -1.0, 11.0, 3.0)))
    bare = single_wire(macro, macro.MET2, (0.0, 0.0, 10.0, 2.0))
    assert low == pytest.approx(bare)


def test_missing_kit_rules_fail(macro, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit):
        macro.kit_capacitance()


# ---------------------------------------------------------------- spacing check
def test_spacing_check_finds_a_close_pair_in_either_order(macro):
    for first, second in (("a", "b"), ("b", "a")):
        wiring = macro.Wiring(macro.Top("probe"))
        wiring.vertical(first, 0.0, 0.0, 5.0)
        wiring.vertical(second, 0.59, 0.0, 5.0)
        with pytest.raises(SystemExit):
            wiring.check()
    wiring = macro.Wiring(macro.Top("probe"))
    wiring.vertical("a", 0.0, 0.0, 5.0)
    wiring.vertical("b", 0.6, 0.0, 5.0)
    wiring.check()


def test_free_ignores_the_own_net_and_reserved_boxes_count(macro):
    wiring = macro.Wiring(macro.Top("probe"))
    wiring.vertical("a", 0.0, 0.0, 5.0)
    box = [(macro.MET3, (0.2, 0.0, 0.5, 5.0))]
    assert wiring.free("a", box)
    assert not wiring.free("b", box)
    wiring.reserve("c", macro.MET3, (3.0, 0.0, 3.3, 5.0))
    assert not wiring.free("b", [(macro.MET3, (3.4, 0.0, 3.7, 5.0))])


# ---------------------------------------------------------------- assembled macro
def test_every_port_is_a_pin_on_the_macro_edge(macro, built):
    assembly, cell = built
    names = {net for net, layer, box in assembly.top.ports}
    assert names == set(macro.PORTS)
    for net, layer, (x0, y0, x1, y1) in assembly.top.ports:
        assert y0 == pytest.approx(0.0), net


def test_signal_pins_lie_on_the_met3_tracks(built):
    assembly, cell = built
    for net, layer, (x0, y0, x1, y1) in assembly.top.ports:
        if net in ("vdd", "vss"):
            continue
        centre = (x0 + x1) / 2
        assert abs((centre - 0.34) / 0.68 - round((centre - 0.34) / 0.68)) < 1e-6, net


def test_outputs_and_data_pins_sit_under_their_columns(macro, built):
    assembly, cell = built
    pins = {net: (box[0] + box[2]) / 2 for net, layer, box in assembly.top.ports}
    for column in range(macro.COLUMNS):
        left = assembly.x0 + column * macro.PITCH
        for net in (f"din{column}", f"dout{column}"):
            assert left - 2.5 <= pins[net] <= left + macro.PITCH + 2.5, net


def test_sense_amplifiers_sit_by_their_boundary_under_the_bitlines(macro, built):
    # the sense amplifier's implant reaches past its sides, so it is placed
    # by its boundary box and its bitline pins stay under the column's stubs
    assembly, cell = built
    assert assembly.leaf["sense"].width == pytest.approx(macro.PITCH)
    for column, placed in enumerate(assembly.sense):
        for name, (a, b) in (("bl", (0.755, 1.015)), ("blb", (3.905, 4.165))):
            _, (x0, _, x1, _) = placed.pin(name, macro.MET2)
            stub = sorted((macro.column_x(assembly.x0, column, a), macro.column_x(assembly.x0, column, b)))
            assert (x0, x1) == pytest.approx(tuple(stub), abs=1e-6), (name, column)


def test_lef_gives_the_size_and_every_pin(macro, built, tmp_path):
    assembly, cell = built
    path = tmp_path / "sram16x16.lef"
    macro.write_lef(cell, assembly.top.ports, str(path))
    text = path.read_text()
    assert f"SIZE {assembly.width:.3f} BY {assembly.height:.3f} ;" in text
    for net in macro.PORTS:
        assert f"  PIN {net}\n" in text
    assert "  OBS\n" in text


def test_committed_netlists_match_the_drawn_macro(macro, built):
    assembly, cell = built
    assert (ROOT / "netlist/sram16x16_cells.spice").read_text() == macro.lvs_netlist()
    squares = macro.strap_squares(assembly)
    for path, subckt, nets in macro.tail_targets(assembly):
        text = Path(path).read_text()
        tail = text[text.index(macro.LOADS_TITLE):]
        for part in ("core", "ref", "per"):
            assert f"{{{squares[part]:.1f}*sw_sky130_fd_pr__res_generic_m3_rs}}" in tail, (path, part)
        loaded = {line.split()[1] for line in tail.splitlines() if line.startswith("cw_")}
        assert set(nets) <= loaded, path


def test_extracted_loads_take_the_leaves_share_off(macro, tmp_path):
    folder = tmp_path
    (folder / "sram16x16.spice").write_text(
        ".subckt sram16x16 a b\nC0 a vss 10f\nC1 a b 2e-15\nC2 b vss 1f\n.ends\n")
    leaf = ".subckt {cell} {ports}\nC0 {first} vss 3f\n.ends\n"
    lines = [line.split() for line in macro.lvs_netlist().replace("\n+ ", " ").splitlines()]
    for words in lines:
        if words and words[0].startswith("x"):
            ports = " ".join(f"p{i}" for i in range(len(words) - 2))
            (folder / f"{words[-1]}.spice").write_text(leaf.format(cell=words[-1], ports=ports, first="p0"))
    loads = macro.extracted_loads(str(folder))
    assert loads["b"] == pytest.approx(3.0)
    first_nets = {words[1] for words in lines if words and words[0].startswith("x")}
    assert "a" not in first_nets
    assert loads["a"] == pytest.approx(12.0)
    assert loads["sleep"] == pytest.approx(-3.0)
    assert loads["bl0"] == pytest.approx(-9.0)


def test_extracted_loads_refuse_a_garbled_capacitor(macro, tmp_path):
    (tmp_path / "sram16x16.spice").write_text(".subckt sram16x16 a\nC0 a vss ten\n.ends\n")
    with pytest.raises(SystemExit):
        macro.net_capacitance(str(tmp_path / "sram16x16.spice"))
    with pytest.raises(SystemExit):
        macro.net_capacitance(str(tmp_path / "missing.spice"))


def test_core_strap_is_longer_than_the_periphery_strap(macro, built):
    assembly, cell = built
    squares = macro.strap_squares(assembly)
    assert squares["core"] > squares["per"] > 0
