# ============================================================================
# test_march.py  reference March C- and trim over failure maps
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "march"))

import march_bench
import march_ref
from march_bench import BenchError
from march_ref import MapError, Macro, march, parse_map, read_map, trim

CLEAN_ROW = " ".join(["."] * 16)


def map_text(faults=(), codes=range(4)):
    """Text of a map with each (row, column, token) at the given codes."""
    grid = [[["."] * 16 for _ in range(16)] for _ in range(4)]
    for row, column, token in faults:
        for code in codes:
            grid[code][row][column] = token
    lines = []
    for code in range(4):
        lines.append(f"code {code}")
        lines += [" ".join(reversed(grid[code][row])) for row in range(16)]
    return "\n".join(lines) + "\n"


def macro_of(faults=(), codes=range(4)):
    return Macro(parse_map(map_text(faults, codes)))


def first_in_element(result, element):
    return next((row, bit) for index, row, bit in result.failures if index == element)


# ---------------------------------------------------------------- map reader
def test_tokens_run_from_column_15():
    text = map_text().replace("code 2\n. ", "code 2\nR1 ", 1)
    tokens = parse_map(text)
    assert tokens[2][0][15] == "R1"
    assert tokens[2][0][0] == "."
    assert tokens[1][0][15] == "."


def test_comments_and_blank_lines_are_skipped():
    text = "# header\n\n" + map_text().replace("code 1\n", "code 1\n# row 0 next\n")
    assert len(parse_map(text)[1]) == 16


def test_memory_image_masks():
    tokens = parse_map(map_text([(3, 15, "W1"), (3, 0, "H0")], codes=[0]))
    lines = [line for line in march_ref.memory_image(tokens).splitlines() if not line.startswith("//")]
    assert len(lines) == 64
    assert lines[3].split() == ["8000", "8000", "0000", "0000", "0001", "0000"]
    assert lines[16 + 3].split() == ["0000"] * 6


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("code 3\n", "code 4\n"),
    lambda text: text.replace("code 2\n", "code 1\n"),
    lambda text: text[:text.index("code 3")],
    lambda text: text.replace(CLEAN_ROW, CLEAN_ROW + " .", 1),
    lambda text: text.replace(CLEAN_ROW, CLEAN_ROW[2:], 1),
    lambda text: text.replace(". .", ". X1", 1),
    lambda text: text.replace(". .", ". w0", 1),
    lambda text: text.replace(f"{CLEAN_ROW}\ncode 1", "code 1", 1),
    lambda text: text.replace("code 1\n", f"{CLEAN_ROW}\ncode 1\n", 1),
    lambda text: CLEAN_ROW + "\n" + text,
    lambda text: "",
])
def test_garbled_map_fails(garble):
    with pytest.raises(MapError):
        parse_map(garble(map_text()))


def test_missing_map_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_map(tmp_path / "failmap_none.txt")


def test_committed_maps_read():
    paths = sorted((ROOT / "tests" / "cases").glob("failmap_*.txt"))
    assert len(paths) >= 10
    for path in paths:
        read_map(path)


# ---------------------------------------------------------------- March C-
def test_clean_map_passes():
    result = march(macro_of(), 1)
    assert not result.fail and result.failures == []
    assert len(result.writes) == 16 * 5


def test_stuck_cell_in_both_directions():
    # Cells (3, 6) and (12, 9) stuck at 0 both hold 1 in the checkerboard,
    # so every read of the checkerboard finds them, and the inverse none.
    result = march(macro_of([(3, 6, "W0"), (12, 9, "W0")]), 1)
    assert (result.fail, result.address, result.bit) == (True, 3, 6)
    assert first_in_element(result, 1) == (3, 6)
    assert first_in_element(result, 3) == (12, 9)
    assert first_in_element(result, 5) == (3, 6)
    assert {index for index, _, _ in result.failures} == {1, 3, 5}


def test_stuck_cell_seen_by_inverse_reads():
    # Cells (2, 15) and (10, 15) stuck at 1 hold 1 in the checkerboard, so
    # only the reads of the inverse find them.
    result = march(macro_of([(10, 15, "W1"), (2, 15, "W1")]), 1)
    assert (result.address, result.bit) == (2, 15)
    assert first_in_element(result, 2) == (2, 15)
    assert first_in_element(result, 4) == (10, 15)
    assert {index for index, _, _ in result.failures} == {2, 4}


def test_lowest_failing_bit_of_first_read():
    result = march(macro_of([(7, 12, "R0"), (7, 3, "W1"), (10, 1, "W0")]), 1)
    assert (result.address, result.bit) == (7, 3)


def test_read_fault_found_by_second_element():
    result = march(macro_of([(2, 3, "R1")]), 1)
    assert (result.address, result.bit) == (2, 3)
    assert result.failures[0][0] == 2


def test_hold_fault_of_last_row():
    result = march(macro_of([(15, 0, "H1")]), 1)
    assert (result.address, result.bit) == (15, 0)
    assert result.failures[0][0] == 2


def test_march_uses_the_map_of_its_code():
    macro = macro_of([(4, 4, "W1")], codes=[2])
    assert not march(macro, 1).fail
    assert march(macro, 2).fail


# ---------------------------------------------------------------- trim
def test_trim_clean_sets_one_code_deeper():
    result = trim(macro_of())
    assert (result.code, result.no_guard, result.reject) == (1, False, False)
    assert result.passed == [(0, True)]
    assert len(result.writes) == 48


def test_trim_no_guard_band():
    result = trim(macro_of([(0, 15, "W1")], codes=[0, 1, 2]))
    assert (result.code, result.no_guard, result.reject) == (3, True, False)
    assert result.passed == [(0, False), (1, False), (2, False), (3, True)]


def test_trim_reject_keeps_default_code():
    result = trim(macro_of([(8, 15, "W0")]))
    assert (result.code, result.no_guard, result.reject) == (1, False, True)
    assert len(result.writes) == 4 * 48


def test_trim_reads_only_the_far_column():
    assert trim(macro_of([(11, 14, "H1"), (1, 0, "W0")])).code == 1


def test_trim_last_read_counts():
    result = trim(macro_of([(15, 15, "W1")], codes=[0]))
    assert (result.code, result.no_guard, result.reject) == (2, False, False)


def test_trim_waits_longer_for_its_first_code():
    assert trim(macro_of()).waits == [101]
    assert trim(macro_of([(8, 15, "W0")])).waits == [101, 66, 66, 66]


def test_trim_after_reset_skips_the_default_march():
    tokens = parse_map(map_text([(3, 15, "W0")], codes=[0]))
    results, traces = march_bench.expected(tokens, abort=False, trim_first=True)
    assert list(results) == ["reset", "trim", "march_trimmed"]
    assert results["trim"] == {"code": 2, "no_guard": 0, "reject": 0, "waits": "101,66"}
    assert traces["trim"][0] == "w 0 0 aaaa"


def test_trim_after_reset_case_is_committed():
    tokens = read_map(ROOT / "tests" / "cases" / f"{march_bench.TRIM_FIRST_CASE}.txt")
    results, _ = march_bench.expected(tokens, abort=False, trim_first=True)
    assert results["trim"]["code"] == 3
    assert results["trim"]["waits"] == "101,66,66"


# ---------------------------------------------------------------- bench output

def write_log(tmp_path, lines):
    path = tmp_path / "case.log"
    path.write_text("\n".join(lines) + "\n")
    return path


COUNTS = ["unknown_bits 0", "unknown_reads 0", "model_violations 0", "end"]


def test_results_read_from_log(tmp_path):
    log = write_log(tmp_path, ["result trim code=2 no_guard=0 reject=0 cycles=232",
                               "error trim: busy high with done"] + COUNTS)
    results, counts, errors = march_bench.read_results(log)
    assert results["trim"] == {"code": "2", "no_guard": "0", "reject": "0", "cycles": "232"}
    assert counts == {"unknown_bits": 0, "unknown_reads": 0, "model_violations": 0}
    assert errors == ["error trim: busy high with done"]


@pytest.mark.parametrize("lines", [
    ["result trim code=2", "unknown_bits 0", "unknown_reads 0", "model_violations 0"],
    ["result trim code=2", "unknown_bits 0", "model_violations 0", "end"],
    [],
])
def test_log_without_end_or_counts_fails(tmp_path, lines):
    with pytest.raises(BenchError):
        march_bench.read_results(write_log(tmp_path, lines))


def test_watchdog_error_is_named(tmp_path):
    log = write_log(tmp_path, ["result reset trim=1",
                               "error watchdog: the testbench is still running after 5000 cycles"])
    with pytest.raises(BenchError, match="watchdog"):
        march_bench.read_results(log)


def test_trace_sections(tmp_path):
    path = tmp_path / "case.trace"
    path.write_text("begin trim\nw 0 0 aaaa\nw 0 1 5555\nbegin march\nw 1 0 aaaa\nend\n")
    assert march_bench.read_trace(path) == {"trim": ["w 0 0 aaaa", "w 0 1 5555"],
                                            "march": ["w 1 0 aaaa"]}


@pytest.mark.parametrize("text", ["begin trim\nw 0 0 aaaa\n", "w 0 0 aaaa\nend\n", ""])
def test_cut_or_headless_trace_fails(tmp_path, text):
    path = tmp_path / "case.trace"
    path.write_text(text)
    with pytest.raises(BenchError):
        march_bench.read_trace(path)


def test_compare_finds_verdict_and_writes():
    want = {"trim": {"code": 2, "reject": 0}, "march": {"fail": 0}}
    traces = {"trim": ["w 0 0 aaaa"], "march": ["w 2 0 aaaa"]}
    got = {"trim": {"code": "1", "reject": "0"}, "march": {"fail": "0"}}
    rows = march_bench.compare("case", want, got, traces, {"trim": ["w 0 0 aaaa"], "march": []})
    assert [(name, verdict) for name, verdict, *_ in rows] == [
        ("trim", "verdict differs"), ("march", "writes differ")]

    got["trim"]["code"] = "2"
    rows = march_bench.compare("case", want, got, traces, traces)
    assert [verdict for _, verdict, *_ in rows] == ["ok", "ok"]


def test_compare_needs_every_result():
    with pytest.raises(BenchError):
        march_bench.compare("case", {"trim": {"code": 2}}, {}, {}, {})
    with pytest.raises(BenchError):
        march_bench.compare("case", {"trim": {"code": 2}}, {"trim": {"reject": "0"}}, {}, {})


def test_missing_failure_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(march_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="failmap"):
        march_bench.model_maps(tmp_path)


@pytest.mark.parametrize("source, message", [
    ("", "wrote no"),
    ("raise SystemExit(1)", "exited with status 1"),
])
def test_failure_model_that_writes_no_map_fails(tmp_path, monkeypatch, source, message):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "__init__.py").write_text("")
    (tmp_path / "model" / "failmap.py").write_text(source)
    monkeypatch.setattr(march_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match=message):
        march_bench.model_maps(tmp_path)
