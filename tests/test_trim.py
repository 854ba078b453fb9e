# ============================================================================
# test_trim.py  trim code choice, trim sequence and per-code verdict
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.curves import SweepError
from measure.pattern import PERIOD, SAMPLE_BEFORE_RISE, checkerboard_image, expected, rise_time, stop_time, trim

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.62
STEP = 20e-12
COLUMN = 15


# ---------------------------------------------------------------- code choice
@pytest.mark.parametrize("passes, code", [
    ([True], 1),
    ([False, True], 2),
    ([False, False, True], 3),
])
def test_first_passing_code_plus_one(passes, code):
    assert bench.choose_code(passes) == bench.Trim(code, False, len(passes))


def test_pass_at_the_deepest_code_saturates_without_guard_band():
    assert bench.choose_code([False, False, False, True]) == bench.Trim(3, True, 4)


def test_no_passing_code_is_a_reject():
    assert bench.choose_code([False] * 4) == bench.Trim(4, True, 4)


@pytest.mark.parametrize("passes", [
    [],
    [False] * 5,
    [True, True],
    [False, True, False],
    [False, False],
    [False, None],
    ["pass"],
    [1],
])
def test_garbled_pass_results_fail(passes):
    with pytest.raises(ValueError):
        bench.choose_code(passes)


# ---------------------------------------------------------------- sequence
def test_trim_sequence_flips_every_far_cell_both_ways():
    cycles, image = trim()
    assert len(cycles) == 64
    reads, final = expected(cycles, image)
    assert sorted(reads) == list(range(16, 32)) + list(range(48, 64))
    assert [reads[16 + row] for row in range(16)] == checkerboard_image(inverse=True)
    assert [reads[48 + row] for row in range(16)] == checkerboard_image()
    assert final == checkerboard_image()
    for row in range(16):
        written = [image[row] >> COLUMN & 1] + [cycle.word >> COLUMN & 1 for cycle in cycles
                                                if cycle.write and cycle.row == row]
        assert written in ([0, 1, 0], [1, 0, 1])


# ---------------------------------------------------------------- one code
def ramp(time, when, before, after, edge=100e-12):
    share = np.clip((time - when) / edge + 0.5, 0.0, 1.0)
    return before + (after - before) * share


def cell_table(cycles, image, missed=None, undecided=None, samples=None):
    """q - qb of column 15 at the ends of the cycles, with chosen faults."""
    memory = list(image)
    rows = []
    for sample in range((samples or len(cycles) + 1)):
        if sample:
            cycle = cycles[sample - 1]
            if cycle.write and sample - 1 != missed:
                memory[cycle.row] = cycle.word
        states = [VDD if word >> COLUMN & 1 else -VDD for word in memory]
        if undecided is not None and sample == undecided[1]:
            states[undecided[0]] = 0.2
        rows.append([rise_time(sample) - SAMPLE_BEFORE_RISE] + states)
    names = "time " + " ".join(f"d{row}" for row in range(16))
    return "\n".join([names] + [" ".join(f"{x:.6e}" for x in row) for row in rows]) + "\n"


def write_run(folder, wrong_read=None, wrong_cell=None, missed=None, stop=None):
    """Clock, dout15, cell states and final cells of a trim run, with chosen faults."""
    cycles, image = trim()
    reads, final = expected(cycles, image)
    time = np.arange(0.0, stop or stop_time(cycles), STEP)
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        clock = np.maximum(clock, ramp(time, rise_time(index), 0.0, VDD)
                           * (1 - ramp(time, rise_time(index) + PERIOD / 2, 0.0, 1.0)))
    dout = np.zeros_like(time)
    level = 0.0
    for index, word in reads.items():
        want = VDD * (word >> COLUMN & 1)
        if index == wrong_read:
            want = VDD - want
        when = rise_time(index) + 2.8e-9
        dout = np.where(time >= when - 50e-12, ramp(time, when, level, want), dout)
        level = want
    rows = np.column_stack([time, clock, dout, np.full_like(time, VDD)])
    lines = [" time v(clk) v(dout15) v(xsram.vddc15)"] + [" ".join(f"{x:.6e}" for x in row) for row in rows]
    (folder / "trim_waves.txt").write_text("\n".join(lines) + "\n")
    (folder / "trim_cells.txt").write_text(cell_table(cycles, image, missed=missed))
    cells = []
    for row in range(16):
        bit = final[row] >> COLUMN & 1
        if row == wrong_cell:
            bit ^= 1
        cells.append(f"cell {row} {COLUMN} {VDD * bit} {VDD * (1 - bit)}")
    (folder / "cells.txt").write_text("\n".join(cells) + "\n")


def test_clean_run_passes_with_two_flips_a_cell(tmp_path):
    write_run(tmp_path)
    found = bench.code_result(tmp_path, VDD)
    assert found == bench.CodeResult(0, 0, 0, 16, 16)
    assert found.passed


@pytest.mark.parametrize("index", [16, 63])
def test_wrong_read_in_either_pass_is_an_error(tmp_path, index):
    write_run(tmp_path, wrong_read=index)
    found = bench.code_result(tmp_path, VDD)
    assert (found.read_errors, found.wrong_states, found.wrong_cells) == (1, 0, 0)
    assert not found.passed


def test_cell_left_wrong_is_counted(tmp_path):
    write_run(tmp_path, wrong_cell=7)
    found = bench.code_result(tmp_path, VDD)
    assert (found.read_errors, found.wrong_cells) == (0, 1)
    assert not found.passed


# ---------------------------------------------------------------- cell states
def states_of(tmp_path, text):
    cycles, image = trim()
    (tmp_path / "trim_cells.txt").write_text(text)
    return bench.cell_states(tmp_path / "trim_cells.txt", cycles, image, VDD, COLUMN)


@pytest.mark.parametrize("row", [0, 1])
def test_first_write_missed_is_seen_only_in_the_cell_states(tmp_path, row):
    # The fixture's reads are right, so only the cell states show the missed
    # flip, wrong from the cell's first write to its second.
    write_run(tmp_path, missed=row)
    found = bench.code_result(tmp_path, VDD)
    assert found == bench.CodeResult(0, 32, 0, 15, 15)
    assert not found.passed


def test_undecided_state_is_wrong(tmp_path):
    cycles, image = trim()
    assert states_of(tmp_path, cell_table(cycles, image, undecided=(5, 40)))[0] == 1


def test_short_or_garbled_cell_table_fails(tmp_path):
    cycles, image = trim()
    with pytest.raises(SweepError, match="65 samples"):
        states_of(tmp_path, cell_table(cycles, image, samples=64))
    text = cell_table(cycles, image)
    with pytest.raises(SweepError, match="d0 to d15"):
        states_of(tmp_path, text.replace(" d15", " q15", 1))
    with pytest.raises(SweepError, match="not numbers"):
        states_of(tmp_path, text.replace("1.620000e+00", "x", 1))


def test_short_transient_fails(tmp_path):
    write_run(tmp_path, stop=1200e-9)
    with pytest.raises(SweepError, match="stopped"):
        bench.code_result(tmp_path, VDD)


def test_missing_or_garbled_cells_fail(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "cells.txt").read_text()
    (tmp_path / "cells.txt").write_text(text.replace("cell 3 15", "cell 3 x"))
    with pytest.raises(SweepError, match="not a number"):
        bench.code_result(tmp_path, VDD)
    (tmp_path / "cells.txt").unlink()
    with pytest.raises(SweepError, match="no such file"):
        bench.code_result(tmp_path, VDD)


@pytest.mark.parametrize("name", ["trim_waves.txt", "trim_cells.txt"])
def test_missing_waves_fail(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SweepError, match="no such file"):
        bench.code_result(tmp_path, VDD)


# ---------------------------------------------------------------- run deck
def test_run_deck_sets_the_code_and_anchors_includes():
    text = bench.deck_text(ROOT / "benches" / "trim.sp", 2, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].endswith("(code 10)")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [line for line in lines if line.startswith(".param code")] == [".param code = 2"]
    assert f".include {ROOT / 'netlist' / 'slice15.spice'}" in lines


def test_deck_without_one_code_setting_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text("title\n.param code = 1\n.param code = 3\n.end\n")
    with pytest.raises(bench.TrimError, match="found 2"):
        bench.deck_text(deck, 1, "h", "n")
    with pytest.raises(bench.TrimError, match="no such file"):
        bench.deck_text(tmp_path / "missing.sp", 1, "h", "n")


def test_deck_matches_the_sequence():
    cycles, _ = trim()
    text = (ROOT / "benches" / "trim.sp").read_text()
    assert f"tran 20p {stop_time(cycles) * 1e9:.0f}n 0 250p" in text
    assert f"while sample <= {len(cycles)}" in text
    assert "echo \"time " + " ".join(f"d{row}" for row in range(16)) + "\" > trim_cells.txt" in text


# ---------------------------------------------------------------- search
@pytest.fixture
def search(tmp_path, monkeypatch):
    """Runs the search with each code's run replaced by a written one."""
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", str(VDD))]:
        monkeypatch.setenv(name, value)
    margins = []

    def run(first_pass):
        def simulate(folder, text, outputs):
            code = int(folder.name[-2:], 2)
            folder.mkdir(parents=True)
            write_run(folder, wrong_read=None if first_pass is not None and code >= first_pass else 20)
            return 1.0

        def write_margin(folder, code, header, netlist):
            margins.append(code)
            return 600.0 + code, 2.0

        monkeypatch.setattr(bench, "simulate", simulate)
        monkeypatch.setattr(bench, "write_margin", write_margin)
        assert bench.main() == 0
        return (tmp_path / "trim.txt").read_text().splitlines(), margins

    return run


@pytest.mark.parametrize("first_pass, figures, margin_code", [
    (1, ["code = 2", "margin_mv = 602", "no_guard = 0", "codes_tried = 2"], 2),
    (3, ["code = 3", "margin_mv = 603", "no_guard = 1", "codes_tried = 4"], 3),
    (None, ["code = 4", "margin_mv = 603", "no_guard = 1", "codes_tried = 4"], 3),
])
def test_search_stops_at_the_first_pass(search, capsys, first_pass, figures, margin_code):
    table, margins = search(first_pass)
    assert capsys.readouterr().out.splitlines() == figures
    assert margins == [margin_code]
    results = [line.split()[6] for line in table[1:] if line[:2] in ("00", "01", "10", "11")]
    tried = 4 if first_pass is None else first_pass + 1
    assert results == ["fail"] * (tried - 1) + (["pass"] if first_pass is not None else ["fail"])
