# ============================================================================
# test_retention_post.py  retention butterfly through the bench post
# ============================================================================

import numpy as np
import pytest

from measure import post

VDD = 1.62


def inverter(switch, step=0.005):
    forced = np.arange(0.0, VDD + step / 2, step)
    out = np.clip((switch + 0.0005 - forced) / 0.001, 0.0, 1.0) * 0.8
    return np.column_stack([forced, out])


def write_curves(folder, curve_a, curve_b, short=0.9, long=0.8, current="4.5 4.4"):
    np.savetxt(folder / "retention_snm_a.txt", curve_a)
    np.savetxt(folder / "retention_snm_b.txt", curve_b)
    (folder / "retention_levels.txt").write_text(f"{short} {long} {min(short, long)}\n")
    cells = [(long, 0.0) if index % 2 == 0 else (0.0, long) for index in range(16)]
    (folder / "retention_cells.txt").write_text("".join(f"{q} {qb}\n" for q, qb in cells))
    (folder / "retention_current.txt").write_text(f"{current}\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post.main(["post", "retention_snm"])
    return status, capsys.readouterr()


def figure(output, name="snm_mv"):
    figures = dict(line.split(" = ") for line in output.out.strip().splitlines())
    return float(figures[name])


# ---------------------------------------------------------------- known squares
def test_cell_at_the_retention_level_gives_its_square(tmp_path, monkeypatch, capsys):
    # Both inverters swing 0 to 0.8 V and switch at 0.3 V: lobes of 0.3 and 0.5 V.
    write_curves(tmp_path, inverter(0.3), inverter(0.3))
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figure(output) == pytest.approx(300.0, abs=5.0)


def test_smaller_lobe_is_taken_in_either_order(tmp_path, monkeypatch, capsys):
    # Lobes of min(0.2, 0.8 - 0.4) and min(0.4, 0.8 - 0.2) in one order,
    # mirrored in the other, and 200 mV both ways.
    write_curves(tmp_path, inverter(0.2), inverter(0.4))
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figure(output) == pytest.approx(200.0, abs=5.0)

    write_curves(tmp_path, inverter(0.4), inverter(0.2))
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figure(output) == pytest.approx(200.0, abs=5.0)


# ---------------------------------------------------------------- bad input
def test_levels_are_printed(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path, inverter(0.3), inverter(0.3), short=0.95, long=0.8)
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figure(output, "short_sleep_mv") == pytest.approx(950.0)
    assert figure(output, "long_sleep_mv") == pytest.approx(800.0)
    assert figure(output, "column_sleep_na") == pytest.approx(4.5)


def test_larger_side_of_the_current_is_taken(tmp_path, monkeypatch, capsys):
    for current, larger in (("4.5 0.45", 4.5), ("0.45 4.5", 4.5)):
        write_curves(tmp_path, inverter(0.3), inverter(0.3), current=current)
        status, output = run(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert figure(output, "column_sleep_na") == pytest.approx(larger)


def test_negative_current_fails(tmp_path, monkeypatch, capsys):
    for current in ("-0.2 4.5", "4.5 -0.2"):
        write_curves(tmp_path, inverter(0.3), inverter(0.3), current=current)
        status, output = run(tmp_path, monkeypatch, capsys)
        assert status == 1
        assert "negative sleep current" in output.err


def test_one_sided_current_fails(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path, inverter(0.3), inverter(0.3), current="4.5")
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "2 columns" in output.err


def test_missing_current_fails(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path, inverter(0.3), inverter(0.3))
    (tmp_path / "retention_current.txt").unlink()
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "retention_current.txt" in output.err


def test_missing_levels_fail(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path, inverter(0.3), inverter(0.3))
    (tmp_path / "retention_levels.txt").unlink()
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "retention_levels.txt" in output.err


def test_missing_curve_fails(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path, inverter(0.3), inverter(0.3))
    (tmp_path / "retention_snm_b.txt").unlink()
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "retention_snm_b.txt" in output.err


def test_garbled_curve_fails(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path, inverter(0.3), inverter(0.3))
    with open(tmp_path / "retention_snm_b.txt", "a") as handle:
        handle.write("0.5 nan-ish\n")
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_truncated_sweep_fails(tmp_path, monkeypatch, capsys):
    # A sweep that stopped at the retention level instead of vdd
    short = inverter(0.3)
    short = short[short[:, 0] <= 0.8]
    write_curves(tmp_path, short, short)
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
