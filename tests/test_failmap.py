# ============================================================================
# test_failmap.py  failure maps drawn from the margins table
# ============================================================================

import sys
from pathlib import Path

import pytest

from measure.curves import SweepError
from model import failmap

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "march"))
import march_ref  # noqa: E402

SUPPLIES = (1.2, 1.62)
SAMPLES = (-1.5, -1.0, -0.5, 0.5, 1.0, 1.5)


def table_file(tmp_path, read=0.3, write=(0.3, 0.3, 0.3, 0.3), hold=(0.3, 0.3, 0.3, 0.3),
               sigma=0.01):
    """Margins whose mean is the given value and whose sigma is `sigma`."""
    names = ["vdd", "seed", "read", "write_off"] + [f"write{c}" for c in range(4)] + \
            [f"hold{c}" for c in range(4)]
    lines = ["# test table", ",".join(names)]
    for vdd in SUPPLIES:
        for seed, step in enumerate(SAMPLES, start=1):
            values = [read, 0.0, *write, *hold]
            lines.append(",".join([f"{vdd}", f"{seed}"] + [f"{v + step * sigma}" for v in values]))
    path = tmp_path / "margins.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def draw_maps(path, vdd=1.4, seed=3):
    rows = failmap.read_margins(path)
    tables = {code: failmap.code_table(rows, code) for code in range(4)}
    return failmap.draw(tables, vdd, seed)


def cells(maps, code, letter):
    return {(row, bit) for row, tokens in enumerate(maps[code]) for bit, token in
            enumerate(tokens) if token[0] == letter}


# ---------------------------------------------------------------- known answers
def test_healthy_table_has_no_failing_cell(tmp_path):
    maps = draw_maps(table_file(tmp_path))
    assert all(count == 0 for count in failmap.failing(maps).values())


def test_negative_write_mean_fails_every_cell_at_that_code_only(tmp_path):
    maps = draw_maps(table_file(tmp_path, write=(-0.3, 0.3, 0.3, 0.3)))
    assert failmap.failing(maps) == {0: 256, 1: 0, 2: 0, 3: 0}
    assert len(cells(maps, 0, "W")) == 256


def test_zero_mean_fails_about_half(tmp_path):
    maps = draw_maps(table_file(tmp_path, hold=(0.3, 0.0, 0.3, 0.3)))
    assert 90 < len(cells(maps, 1, "H")) < 166


def test_a_cell_keeps_its_draw_across_codes(tmp_path):
    # Deeper codes write better, so the cells failing at a deeper code are a
    # subset of those failing at a shallower one.
    maps = draw_maps(table_file(tmp_path, write=(-0.005, 0.0, 0.005, 0.3)))
    zero, one, two = (cells(maps, code, "W") for code in range(3))
    assert two < one < zero
    assert not cells(maps, 3, "W")


def test_write_failure_is_kept_over_read_and_hold(tmp_path):
    maps = draw_maps(table_file(tmp_path, read=-0.3, write=(-0.3, 0.3, 0.3, 0.3),
                                hold=(-0.3, -0.3, 0.3, 0.3)))
    assert len(cells(maps, 0, "W")) == 256
    assert len(cells(maps, 1, "R")) == 256
    assert len(cells(maps, 2, "R")) == 256


def test_supply_is_interpolated(tmp_path):
    # The mean falls from +0.3 V at 1.62 V to -0.3 V at 1.2 V: half fail at 1.41 V.
    path = tmp_path / "margins.csv"
    names = "vdd,seed,read,write_off,write0,write1,write2,write3,hold0,hold1,hold2,hold3"
    lines = [names]
    for vdd, write in ((1.2, -0.3), (1.62, 0.3)):
        for seed, step in enumerate(SAMPLES, start=1):
            good = f"{0.3 + 0.01 * step}"
            lines.append(",".join([f"{vdd}", f"{seed}", good, "0", f"{write + 0.01 * step}"]
                                  + [good] * 7))
    path.write_text("\n".join(lines) + "\n")
    assert failmap.failing(draw_maps(path, vdd=1.3))[0] == 256
    assert failmap.failing(draw_maps(path, vdd=1.5))[0] == 0
    assert 90 < failmap.failing(draw_maps(path, vdd=1.41))[0] < 166


def test_same_seed_same_map_other_seed_other_map(tmp_path):
    path = table_file(tmp_path, write=(0.0, 0.3, 0.3, 0.3))
    assert draw_maps(path, seed=5) == draw_maps(path, seed=5)
    assert draw_maps(path, seed=5) != draw_maps(path, seed=6)


def test_map_text_reads_back_in_the_march_bench(tmp_path):
    maps = draw_maps(table_file(tmp_path, write=(0.0, 0.3, 0.3, 0.3), hold=(0.3, 0.0, 0.3, 0.3)))
    tokens = march_ref.parse_map(failmap.map_text(maps, 1.4, 3, "margins.csv"))
    for code in range(4):
        for row in range(16):
            assert tokens[code][row] == maps[code][row]


def class_rows(kinds, hold=0.3):
    """Eight samples at each of two supplies, write1 of the given classes."""
    rows = []
    for vdd in SUPPLIES:
        for seed, kind in enumerate(kinds, start=1):
            step = 0.01 * (seed - 4.5)
            write = {"trip": 0.3 + step, "written": vdd, "hold": float("nan")}[kind]
            rows.append({"vdd": vdd, "seed": seed, "read": 0.3 + step, "write1": write,
                         "hold1": hold + step, "write1_class": kind})
    return rows


def test_written_samples_stand_in_the_upper_tail():
    trips = failmap.code_table(class_rows(["trip"] * 8), 1)
    written = failmap.code_table(class_rows(["trip"] * 6 + ["written"] * 2), 1)
    assert written.margin("write", 1.2) == trips.margin("write", 1.2)


@pytest.mark.parametrize("kinds", [["hold"] + ["trip"] * 7, ["trip"] * 7 + ["hold"]])
def test_hold_sample_counts_as_a_hold_failure_only(kinds):
    table = failmap.code_table(class_rows(kinds), 1)
    others = [0.3 + 0.01 * (seed - 4.5) for seed in range(1, 9) if kinds[seed - 1] != "hold"]
    assert table.margin("write", 1.2) == failmap.Margin.of(others)
    # the lost sample's 0.3 V butterfly is taken as 0 V
    holds = [0.0 if kind == "hold" else 0.3 + 0.01 * (seed - 4.5)
             for seed, kind in enumerate(kinds, start=1)]
    assert table.margin("hold", 1.2) == failmap.Margin.of(holds)
    assert table.failures(1.2)[0]["hold"] > 0.01


def test_hold_sample_keeps_a_failing_butterfly():
    # a butterfly below zero is kept, not raised to 0 V
    table = failmap.code_table(class_rows(["hold"] + ["trip"] * 7, hold=-0.2), 1)
    holds = [-0.2 + 0.01 * (seed - 4.5) for seed in range(1, 9)]
    assert table.margin("hold", 1.2) == failmap.Margin.of(holds)


def test_margin_missing_outside_a_hold_sample_fails():
    rows = class_rows(["trip"] * 8)
    rows[2]["write1"] = float("nan")
    with pytest.raises(SweepError, match="not a hold failure"):
        failmap.code_table(rows, 1)


def test_class_columns_are_read(tmp_path):
    path = table_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[1] += ",write1_class"
    lines[2:] = [line + ",written" for line in lines[2:]]
    lines[3] = lines[3].rsplit(",", 1)[0] + ",hold"
    path.write_text("\n".join(lines) + "\n")
    rows = failmap.read_margins(path)
    assert [row["write1_class"] for row in rows[:3]] == ["written", "hold", "written"]
    assert rows[0]["write1"] == pytest.approx(0.3 - 0.015)


# ---------------------------------------------------------------- bad input
def test_unknown_class_fails(tmp_path):
    path = table_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[1] += ",write1_class"
    lines[2:] = [line + ",trip" for line in lines[2:]]
    lines[4] = lines[4].rsplit(",", 1)[0] + ",flipped"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match="unknown write class 'flipped'"):
        failmap.read_margins(path)


def test_short_row_fails(tmp_path):
    path = table_file(tmp_path)
    path.write_text(path.read_text() + "1.4,1,0.3\n")
    with pytest.raises(SweepError, match="does not match the header"):
        failmap.read_margins(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SweepError):
        failmap.read_margins(tmp_path / "none.csv")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "margins.csv"
    path.write_text("vdd,seed,read\n1.2,1,0.3\n")
    with pytest.raises(SweepError, match="no column"):
        failmap.read_margins(path)


def test_garbled_row_fails(tmp_path):
    path = table_file(tmp_path)
    path.write_text(path.read_text() + "1.4,1,abc,0,0,0,0,0,0,0,0,0\n")
    with pytest.raises(SweepError, match="not a row"):
        failmap.read_margins(path)


def test_supply_outside_the_table_fails(tmp_path):
    with pytest.raises(SweepError, match="outside"):
        draw_maps(table_file(tmp_path), vdd=1.0)


def test_command_writes_the_map(tmp_path):
    out = tmp_path / "map.txt"
    assert failmap.main(["--vdd", "1.4", "--seed", "1", "--out", str(out),
                         "--margins", str(table_file(tmp_path))]) == 0
    assert march_ref.parse_map(out.read_text())
