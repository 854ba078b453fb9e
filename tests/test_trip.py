# ============================================================================
# test_trip.py  write trip level extraction
# ============================================================================

import numpy as np
import pytest

from measure.curves import SweepError
from measure.trip import trip_from_file, trip_level

VDD = 1.8


def trials(levels, trip, vdd=VDD):
    """Settled cells: flipped (q = 0) at or below `trip`, held above it."""
    rows = []
    for level in levels:
        flipped = level <= trip + 1e-9
        rows.append([level, vdd, 0.0 if flipped else vdd, vdd if flipped else 0.0])
    return np.array(rows)


LEVELS = np.round(np.arange(0.0, 0.801, 0.01), 4)


def test_known_trip_level():
    assert trip_level(trials(LEVELS, 0.37), VDD) == pytest.approx(0.37, abs=1e-9)


def test_swapped_sweep_direction_gives_the_same_level():
    rows = trials(LEVELS, 0.37)
    assert trip_level(rows[::-1], VDD) == pytest.approx(0.37, abs=1e-9)


def test_coarse_then_fine_trials_in_any_order():
    levels = np.concatenate([np.arange(0.0, 0.9, 0.1), np.arange(0.305, 0.4, 0.01)])
    rows = trials(np.round(levels, 4), 0.345)
    np.random.default_rng(7).shuffle(rows)
    assert trip_level(rows, VDD) == pytest.approx(0.345, abs=1e-9)


def test_non_monotonic_trials_fail():
    rows = trials(LEVELS, 0.37)
    rows[10, 2:] = [VDD, 0.0]
    with pytest.raises(SweepError, match="not monotonic"):
        trip_level(rows, VDD)


def test_unsettled_cell_counts_as_not_written():
    # at 1.2 V a trial can leave qb only 0.28 V above q after the recovery
    rows = trials(LEVELS, 0.37, vdd=1.2)
    rows[37, 2:] = [0.46, 0.74]
    assert trip_level(rows, 1.2) == pytest.approx(0.36, abs=1e-9)


def test_unsettled_cell_below_a_written_one_fails():
    rows = trials(LEVELS, 0.37)
    rows[20, 2:] = [0.9, 0.95]
    with pytest.raises(SweepError, match="not monotonic"):
        trip_level(rows, VDD)


def test_bisection_trials():
    levels = [0.0, 1.62, 0.81, 0.40, 0.60, 0.70, 0.65, 0.67, 0.66]
    rows = trials(np.array(levels), 0.66, vdd=1.62)
    assert trip_level(rows, 1.62) == pytest.approx(0.66, abs=1e-9)


def test_negative_trip_level_below_ground():
    # 0 V does not write, the search goes below ground: 0, -0.26, then bisection
    levels = [0.0, -0.26, -0.13, -0.07, -0.04, -0.02, -0.01]
    assert trip_level(trials(levels, -0.02), 0.8) == pytest.approx(-0.02, abs=1e-9)


def test_flip_with_the_bitline_at_vdd_fails():
    # a deep collapse at 1.98 V that lets even a bitline at vdd write the
    # cell has flipped it by the collapse alone, which is no margin
    levels = [0.0, 1.98, 0.99, 1.48, 1.73, 1.85, 1.91, 1.94, 1.96, 1.97]
    with pytest.raises(SweepError, match="bitline at vdd"):
        trip_level(trials(levels, 2.5, vdd=1.98), 1.98)


def test_held_at_vdd_written_just_below():
    levels = [0.0, 1.98, 0.99, 1.48, 1.73, 1.85, 1.91, 1.94, 1.96, 1.97]
    assert trip_level(trials(levels, 1.97, vdd=1.98), 1.98) == pytest.approx(1.97, abs=1e-9)


def test_cell_lost_before_the_wordline_fails():
    # a failed initial state, or a cell flipped as vddc collapsed, before
    # the wordline rose: the trial would otherwise count as a write
    rows = trials(LEVELS, 0.37)
    rows[50, 1] = -VDD
    with pytest.raises(SweepError, match="did not hold 1 before the wordline"):
        trip_level(rows, VDD)


def test_cell_half_lost_before_the_wordline_fails():
    rows = trials(LEVELS, 0.37)
    rows[5, 1] = 0.2 * VDD
    with pytest.raises(SweepError, match="did not hold 1"):
        trip_level(rows, VDD)


def test_no_flip_fails():
    with pytest.raises(SweepError, match="no trial flipped"):
        trip_level(trials(LEVELS, -1.0), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "write_trip.txt"
    path.write_text("0.10 1.8 0.0 1.8\n0.20 1.8 0.0\n")
    with pytest.raises(SweepError, match="expected 4 columns"):
        trip_from_file(path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match="no such file"):
        trip_from_file(tmp_path / "write_trip.txt", VDD)
