# ============================================================================
# test_rule_checks.py  antenna, density and implant checks and their runs
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def checks():
    spec = importlib.util.spec_from_file_location("rule_checks", ROOT / "layout/rule_checks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- excerpts
RDB_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>Density Checks</description>
 <top-cell>dense</top-cell>
 <categories>
  <category>
   <name>m1.pd.1d</name>
   <description>0.4 min m1 ca pattern density</description>
  </category>
  <category>
   <name>m2.pd.1d</name>
   <description>0.4 min m2 ca pattern density</description>
  </category>
 </categories>
 <items>
"""

RDB_ITEM = """  <item>
   <tags/>
   <category>'{category}'</category>
   <cell>{cell}</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>polygon: (0,0;0,10;10,10;10,0)</value>
   </values>
  </item>
"""

RDB_TAIL = """ </items>
</report-database>
"""

DENSITY_LOG = """\
"area" in: met_min_ca_density.lydrc:79
    Elapsed: 0.010s  Memory: 376.00M
li1_ca_density is 0.8451326633389538
m1_ca_density is 0.7510202018515736
m2_ca_density is 0.6155615098245439
m3_ca_density is 0.9377120396802873
m4_ca_density is 1.0
m5_ca_density is 1.0
Writing report database: core16x16.lyrdb ..
"""

ANTENNA_LOG = """\
Extracting antbad into antbad.ext:
internal_unit_um 0.004999999888241291
Reading extract file.
Building flattened netlist.
Running antenna checks.
Cell: antbad
Antenna violation detected at plane locali
Effective antenna ratio 1687.1 > limit 400
Gate rect (85 0) to (115 84)
Antenna rect (117 197) to (20000 231)
antennacheck finished.
feedback_count 3
"""


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------- density report
def test_report_counts_each_category(checks, tmp_path):
    items = (RDB_ITEM.format(category="m2.pd.1d", cell="dense")
             + RDB_ITEM.format(category="m1.pd.1d", cell="dense")
             + RDB_ITEM.format(category="m2.pd.1d", cell="other"))
    found = checks.parse_rdb(write(tmp_path / "r.lyrdb", RDB_HEAD + items + RDB_TAIL))
    assert {name: len(entries) for name, entries in found.items()} == {"m1.pd.1d": 1, "m2.pd.1d": 2}
    assert [cell for cell, _ in found["m2.pd.1d"]] == ["dense", "other"]
    assert found["m1.pd.1d"][0][1] == ["polygon: (0,0;0,10;10,10;10,0)"]


def test_clean_report_counts_zero(checks, tmp_path):
    found = checks.parse_rdb(write(tmp_path / "r.lyrdb", RDB_HEAD + RDB_TAIL))
    assert found == {"m1.pd.1d": [], "m2.pd.1d": []}


def test_missing_report_fails(checks, tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.parse_rdb(tmp_path / "absent.lyrdb")


def test_garbled_report_fails(checks, tmp_path):
    text = RDB_HEAD + RDB_ITEM.format(category="m1.pd.1d", cell="dense")
    with pytest.raises(checks.CheckError, match="not valid XML"):
        checks.parse_rdb(write(tmp_path / "r.lyrdb", text[:-40]))


def test_report_without_items_section_fails(checks, tmp_path):
    text = RDB_HEAD.replace(" <items>\n", "") + "</report-database>\n"
    with pytest.raises(checks.CheckError, match="no categories or no items"):
        checks.parse_rdb(write(tmp_path / "r.lyrdb", text))


def test_item_in_undeclared_category_fails(checks, tmp_path):
    text = RDB_HEAD + RDB_ITEM.format(category="m3.pd.1d", cell="dense") + RDB_TAIL
    with pytest.raises(checks.CheckError, match="undeclared"):
        checks.parse_rdb(write(tmp_path / "r.lyrdb", text))


# ---------------------------------------------------------------- density log
def test_density_log_reads_every_layer(checks, tmp_path):
    clear = checks.parse_density_log(write(tmp_path / "d.log", DENSITY_LOG))
    assert clear["m1"] == pytest.approx(0.75102, abs=1e-5)
    assert clear["m2"] == pytest.approx(0.61556, abs=1e-5)
    assert clear["m5"] == 1.0


def test_density_log_without_boundary_fails(checks, tmp_path):
    text = DENSITY_LOG.replace("0.7510202018515736", "-Infinity").replace("is 1.0\nm5", "is NaN\nm5")
    with pytest.raises(checks.CheckError, match="not a fraction"):
        checks.parse_density_log(write(tmp_path / "d.log", text))


def test_density_log_missing_layer_fails(checks, tmp_path):
    text = DENSITY_LOG.replace("m3_ca_density is 0.9377120396802873\n", "")
    with pytest.raises(checks.CheckError, match="m3"):
        checks.parse_density_log(write(tmp_path / "d.log", text))


def test_missing_density_log_fails(checks, tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.parse_density_log(tmp_path / "absent.log")


# ---------------------------------------------------------------- antenna log
def test_antenna_log_reads_violation(checks, tmp_path):
    (violation,) = checks.parse_antenna_log(write(tmp_path / "a.log", ANTENNA_LOG))
    assert violation["cell"] == "antbad"
    assert violation["plane"] == "locali"
    assert (violation["ratio"], violation["limit"]) == (1687.1, 400.0)
    assert violation["gate"] == (0.425, 0.0, 0.575, 0.42)
    assert violation["antenna"] == (0.585, 0.985, 100.0, 1.155)


def test_clean_antenna_log_has_no_violation(checks, tmp_path):
    lines = ANTENNA_LOG.splitlines(keepends=True)
    text = "".join(lines[:5] + lines[10:]).replace("feedback_count 3", "feedback_count 0")
    assert checks.parse_antenna_log(write(tmp_path / "a.log", text)) == []


def test_unfinished_antenna_log_fails(checks, tmp_path):
    text = ANTENNA_LOG.replace("antennacheck finished.\n", "")
    with pytest.raises(checks.CheckError, match="did not run to its end"):
        checks.parse_antenna_log(write(tmp_path / "a.log", text))


def test_cut_antenna_violation_fails(checks, tmp_path):
    text = ANTENNA_LOG.replace("Gate rect (85 0) to (115 84)\n", "")
    with pytest.raises(checks.CheckError, match="cut short"):
        checks.parse_antenna_log(write(tmp_path / "a.log", text))


def test_unplaced_feedback_fails(checks, tmp_path):
    lines = ANTENNA_LOG.splitlines(keepends=True)
    with pytest.raises(checks.CheckError, match="feedback"):
        checks.parse_antenna_log(write(tmp_path / "a.log", "".join(lines[:5] + lines[10:])))


def test_missing_antenna_log_fails(checks, tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.parse_antenna_log(tmp_path / "absent.log")


# ---------------------------------------------------------------- kit runs
def test_density_deck_flags_dense_metal1_only(checks, tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("dense")
    cell.add(gdstk.rectangle((0, 0), (10, 7), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, 5), (10, 10), layer=69, datatype=20))
    library.write_gds(str(tmp_path / "dense.gds"))

    violations, clear = checks.density(tmp_path / "dense.gds", "dense", tmp_path / "out")
    assert [name for name, _ in violations] == ["m1.pd.1d"]
    assert 1 - clear["m1"] == pytest.approx(0.7, abs=1e-6)
    assert 1 - clear["m2"] == pytest.approx(0.5, abs=1e-6)


def antenna_cell(path, length):
    library = gdstk.Library()
    cell = library.new_cell("antbad")
    for layer, corners in [
        ((65, 20), ((0.0, 0.0), (1.0, 0.42))),          # diff
        ((93, 44), ((-0.2, -0.2), (1.2, 0.62))),        # nsdm
        ((66, 20), ((0.425, -0.5), (0.575, 1.2))),      # gate
        ((66, 20), ((0.33, 0.9), (0.67, 1.24))),        # poly pad
        ((66, 44), ((0.415, 0.985), (0.585, 1.155))),   # licon
        ((95, 20), ((0.25, 0.8), (0.75, 1.35))),        # npc
        ((67, 20), ((0.415, 0.985), (length, 1.155))),  # li1 antenna
    ]:
        cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def test_magic_flags_long_li1_on_a_bare_gate(checks, tmp_path):
    gds = antenna_cell(tmp_path / "long.gds", 100.0)
    (violation,) = checks.antenna(gds, "antbad", tmp_path / "out")
    assert violation["plane"] == "locali"
    assert violation["gate"] == (0.425, 0.0, 0.575, 0.42)


def test_magic_passes_short_li1_on_a_bare_gate(checks, tmp_path):
    gds = antenna_cell(tmp_path / "short.gds", 2.0)
    assert checks.antenna(gds, "antbad", tmp_path / "out") == []


# ---------------------------------------------------------------- implant enclosure
def implant_cell(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("imp")
    for layer, corners in shapes:
        cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def test_enclosed_diffusion_passes(checks, tmp_path):
    gds = implant_cell(tmp_path / "ok.gds", [
        (DIFF, ((0.0, 0.0), (1.0, 0.5))), (NSDM, ((-0.125, -0.125), (1.125, 0.625))),
        (DIFF, ((3.0, 0.0), (4.0, 0.5))), (PSDM, ((2.875, -0.125), (4.125, 0.625)))])
    assert checks.implant(gds, "imp") == []


def test_short_implant_is_placed_on_its_own_side(checks, tmp_path):
    # nsdm 0.124 um past the n+ diffusion's left edge, psdm 0.06 um, under
    # half the rule, past the p+ diffusion's right edge
    gds = implant_cell(tmp_path / "short.gds", [
        (DIFF, ((0.0, 0.0), (1.0, 0.5))), (NSDM, ((-0.124, -0.125), (1.125, 0.625))),
        (DIFF, ((3.0, 0.0), (4.0, 0.5))), (PSDM, ((2.875, -0.125), (4.06, 0.625)))])
    assert checks.implant(gds, "imp") == [("nsd.5a", -0.1245, 0.25), ("psd.5a", 4.0925, 0.25)]


def test_butting_edge_needs_no_enclosure(checks, tmp_path):
    # n+ diffusion butting a p+ tap: each implant stops at the shared edge
    butted = [(DIFF, ((0.0, 0.0), (1.0, 0.5))), (TAP, ((1.0, 0.0), (1.5, 0.5))),
              (NSDM, ((-0.125, -0.125), (1.0, 0.625))), (PSDM, ((1.0, -0.125), (1.625, 0.625)))]
    assert checks.implant(implant_cell(tmp_path / "butted.gds", butted), "imp") == []
    # with the tap gone the same edge is bare
    bare = [shape for shape in butted if shape[0] != TAP]
    assert checks.implant(implant_cell(tmp_path / "bare.gds", bare), "imp") == [("nsd.5a", 1.0625, 0.25)]


def test_implant_check_without_diffusion_fails(checks, tmp_path):
    gds = implant_cell(tmp_path / "empty.gds", [(NSDM, ((0.0, 0.0), (1.0, 1.0)))])
    with pytest.raises(checks.CheckError, match="no diffusion"):
        checks.implant(gds, "imp")


def test_implant_check_of_missing_or_garbled_layout_fails(checks, tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.implant(tmp_path / "absent.gds", "imp")
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.implant(write(tmp_path / "garbled.gds", "not a layout\n"), "imp")
    gds = implant_cell(tmp_path / "ok.gds", [(DIFF, ((0.0, 0.0), (1.0, 0.5))),
                                             (NSDM, ((-0.125, -0.125), (1.125, 0.625)))])
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.implant(gds, "other")


def drawn_sense(tmp_path, patch=None):
    """The sense amplifier drawn from a copy of layout/, with a patch applied."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "layout/sense.py"], cwd=tmp_path, check=True)
    return tmp_path / "build" / "gds" / "sense.gds"


def test_drawn_sense_implant_encloses_its_edge_dummies(checks, tmp_path):
    assert checks.implant(drawn_sense(tmp_path), "sense") == []


def test_planted_short_sense_implant_is_caught(checks, tmp_path):
    places = checks.implant(drawn_sense(tmp_path, "sense_implant_short.patch"), "sense")
    assert [rule for rule, _, _ in places] == ["nsd.5a"] * 4
    assert sorted({x for _, x, _ in places}) == [-0.0625, 4.9825]
