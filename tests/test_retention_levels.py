# ============================================================================
# test_retention_levels.py  sleep levels and the long-sleep cells
# ============================================================================

import numpy as np
import pytest

from measure.curves import SweepError
from measure.retention import lost_cells, retention_levels


def alternating(level, cells=16):
    rows = []
    for index in range(cells):
        rows.append((level, 0.0) if index % 2 == 0 else (0.0, level))
    return rows


def write(folder, short, long, used, cells):
    levels = folder / "retention_levels.txt"
    states = folder / "retention_cells.txt"
    levels.write_text(f"{short} {long} {used}\n")
    states.write_text("* q qb of each cell of the long-sleep column\n"
                      + "".join(f"{q} {qb}\n" for q, qb in cells))
    return levels, states


# ---------------------------------------------------------------- known levels
def test_long_sleep_lower(tmp_path):
    files = write(tmp_path, 0.72, 0.55, 0.55, alternating(0.55))
    assert retention_levels(*files) == pytest.approx((0.72, 0.55, 0.55))


def test_short_sleep_lower(tmp_path):
    files = write(tmp_path, 0.61, 0.94, 0.61, alternating(0.94))
    assert retention_levels(*files) == pytest.approx((0.61, 0.94, 0.61))


def test_butterfly_at_the_higher_level_fails(tmp_path):
    files = write(tmp_path, 0.61, 0.94, 0.94, alternating(0.94))
    with pytest.raises(SweepError, match="lower level"):
        retention_levels(*files)

    files = write(tmp_path, 0.94, 0.61, 0.94, alternating(0.61))
    with pytest.raises(SweepError, match="lower level"):
        retention_levels(*files)


# ---------------------------------------------------------------- held data
def test_flipped_cell_is_named():
    cells = alternating(0.6)
    cells[5] = (0.6, 0.0)
    assert lost_cells(np.array(cells), 0.6) == [5]


def test_metastable_column_loses_every_cell():
    # sf_hot before the floor: vddc at 85 mV with q and qb both at 45 mV
    cells = np.full((16, 2), 0.045)
    assert lost_cells(cells, 0.085) == list(range(16))


def test_lost_data_fails(tmp_path):
    cells = alternating(0.085)
    cells[0] = (0.045, 0.045)
    files = write(tmp_path, 0.7, 0.085, 0.085, cells)
    with pytest.raises(SweepError, match=r"cells \[0\]"):
        retention_levels(*files)


# ---------------------------------------------------------------- bad input
def test_missing_cells_file_fails(tmp_path):
    levels, states = write(tmp_path, 0.7, 0.6, 0.6, alternating(0.6))
    states.unlink()
    with pytest.raises(SweepError, match="no such file"):
        retention_levels(levels, states)


def test_short_cell_list_fails(tmp_path):
    files = write(tmp_path, 0.7, 0.6, 0.6, alternating(0.6, cells=15))
    with pytest.raises(SweepError, match="15 cells"):
        retention_levels(*files)


def test_garbled_levels_fail(tmp_path):
    levels, states = write(tmp_path, 0.7, 0.6, 0.6, alternating(0.6))
    levels.write_text("0.7 0.6\n")
    with pytest.raises(SweepError, match="3 columns"):
        retention_levels(levels, states)
    levels.write_text("0.7 nan 0.6\n")
    with pytest.raises(SweepError):
        retention_levels(levels, states)


def test_missing_level_fails(tmp_path):
    files = write(tmp_path, 0.0, 0.6, 0.0, alternating(0.6))
    with pytest.raises(SweepError, match="short-sleep"):
        retention_levels(*files)
