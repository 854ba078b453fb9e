# ============================================================================
# retention.py  sleep levels and the cells of the long-sleep column
# ============================================================================
"""The retention bench writes the short-sleep level, the long-sleep level
and the lower of the two, the q and qb of each cell of the long-sleep
column, that column's settled current from its supplies and from its
ground, and the butterfly at the lower level."""

from pathlib import Path

from measure.curves import SweepError, read_columns
from measure.snm import snm_from_files

CELLS = 16
HELD = 0.5


def lost_cells(cells, level):
    """Cells whose data differ from the alternating pattern, starting with q high."""
    if len(cells) != CELLS:
        raise SweepError(f"{len(cells)} cells in the long-sleep column, not {CELLS}")
    lost = []
    for index, (q, qb) in enumerate(cells):
        split = q - qb if index % 2 == 0 else qb - q
        if split < HELD * level:
            lost.append(index)
    return lost


def retention_levels(levels_path, cells_path, tolerance=1e-4):
    """Short-sleep, long-sleep and butterfly levels in volts, checked."""
    (short, long, used), = read_columns(levels_path, 3)
    for name, value in (("short-sleep", short), ("long-sleep", long)):
        if value <= 0.0:
            raise SweepError(f"no {name} level ({value:.4g} V)")
    if abs(used - min(short, long)) > tolerance:
        raise SweepError(f"butterfly taken at {used:.4f} V, not at the lower level "
                         f"{min(short, long):.4f} V")
    lost = lost_cells(read_columns(cells_path, 2), long)
    if lost:
        raise SweepError(f"cells {lost} lost their data at the long-sleep level {long:.4f} V")
    return short, long, used


def column_current(path):
    """Sleep current of the column in nA, the larger of its two sides."""
    (supply, ground), = read_columns(path, 2)
    for name, value in (("supply", supply), ("ground", ground)):
        if value < 0.0:
            raise SweepError(f"negative sleep current on the {name} side ({value:.4g} nA)")
    return max(supply, ground)


def retention_figures(folder, vdd):
    """Figures of one run from the files in its folder."""
    folder = Path(folder)
    short, long, _ = retention_levels(folder / "retention_levels.txt", folder / "retention_cells.txt")
    current = column_current(folder / "retention_current.txt")
    margin = snm_from_files(folder / "retention_snm_a.txt", folder / "retention_snm_b.txt", vdd)
    return {
        "short_sleep_mv": 1000.0 * short,
        "long_sleep_mv": 1000.0 * long,
        "column_sleep_na": current,
        "snm_mv": 1000.0 * margin,
    }
