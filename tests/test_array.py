# ============================================================================
# test_array.py  generated array netlist
# ============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("make_array", ROOT / "netlist" / "make_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_array_is_current():
    assert (ROOT / "netlist" / "array16x16.spice").read_text() == generator().netlist()


def test_every_cell_is_placed_once():
    text = generator().netlist()
    cells = [line.split()[0] for line in text.splitlines() if line.endswith(" bitcell")]
    assert len(cells) == 256 and len(set(cells)) == 256
    assert "xc15_15 bl15_15 blb15_15 wl15_15 vddc15 vss bitcell" in text
