# ============================================================================
# test_trip.py  write trip level extraction
# ============================================================================

import numpy as np
import pytest

from measure.curves import SweepError
from measure.trip import trip_from_file, trip_level
from model.writes import outcome_from_file, write_outcome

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


# ---------------------------------------------------------------- model classes
# the search at 1.62 V when 0 V writes: 0 V, vdd, then bisection upward
SEARCH = [0.0, 1.62, 0.81, 1.21, 1.41, 1.51, 1.56, 1.59, 1.60, 1.61]


def test_model_class_trip():
    outcome = write_outcome(trials(SEARCH, 0.81, vdd=1.62), 1.62)
    assert outcome.kind == "trip"
    assert outcome.margin == pytest.approx(0.81, abs=1e-9)


def test_model_class_written_takes_the_highest_level():
    outcome = write_outcome(trials(SEARCH, 2.0, vdd=1.62), 1.62)
    assert outcome.kind == "written"
    assert outcome.margin == pytest.approx(1.62, abs=1e-9)


def test_model_class_hold():
    rows = trials(SEARCH, 0.81, vdd=1.62)
    rows[3, 1] = -1.62
    outcome = write_outcome(rows, 1.62)
    assert outcome.kind == "hold"
    assert np.isnan(outcome.margin)


def test_signed_off_search_still_fails_both():
    with pytest.raises(SweepError, match="bitline at vdd"):
        trip_level(trials(SEARCH, 2.0, vdd=1.62), 1.62)
    rows = trials(SEARCH, 0.81, vdd=1.62)
    rows[3, 1] = -1.62
    with pytest.raises(SweepError, match="did not hold 1"):
        trip_level(rows, 1.62)


@pytest.mark.parametrize("lost", [0, -1])
def test_lost_and_written_in_one_search_is_hold_either_way(lost):
    # flipped at every level, vdd too, and lost before the wordline in the
    # lowest or the highest trial
    rows = trials(SEARCH, 2.0, vdd=1.62)
    order = np.argsort(rows[:, 0])
    rows[order[lost], 1] = 0.1
    assert write_outcome(rows, 1.62).kind == "hold"
    assert write_outcome(rows[::-1], 1.62).kind == "hold"


def test_written_but_held_below_vdd_fails():
    rows = trials(SEARCH, 2.0, vdd=1.62)
    rows[4, 2:] = [1.62, 0.0]
    with pytest.raises(SweepError, match="not monotonic"):
        write_outcome(rows, 1.62)


def test_model_search_without_its_vdd_trial_fails():
    rows = trials(SEARCH, 2.0, vdd=1.62)
    with pytest.raises(SweepError, match="no trial at vdd"):
        write_outcome(rows[rows[:, 0] < 1.615], 1.62)


def test_model_search_without_its_0v_trial_fails():
    rows = trials(SEARCH, 0.81, vdd=1.62)
    with pytest.raises(SweepError, match="no write trial at 0 V"):
        write_outcome(rows[rows[:, 0] > 0.005], 1.62)


def test_model_search_with_too_few_trials_fails():
    with pytest.raises(SweepError, match="too few"):
        write_outcome(trials([0.0, 1.62], 2.0, vdd=1.62), 1.62)


def test_model_search_with_a_repeated_level_fails():
    rows = trials(SEARCH, 0.81, vdd=1.62)
    with pytest.raises(SweepError, match="share one bitline level"):
        write_outcome(np.vstack([rows, rows[2]]), 1.62)


def test_model_search_with_a_value_that_is_not_finite_fails():
    rows = trials(SEARCH, 0.81, vdd=1.62)
    rows[5, 3] = np.nan
    with pytest.raises(SweepError, match="not finite"):
        write_outcome(rows, 1.62)


def test_model_garbled_file_fails(tmp_path):
    path = tmp_path / "write_trip.txt"
    rows = trials(SEARCH, 2.0, vdd=1.62)
    text = "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    assert outcome_from_file(path, 1.62).kind == "written"
    path.write_text(text + "1.615 1.62 0.0\n")
    with pytest.raises(SweepError, match="expected 4 columns"):
        outcome_from_file(path, 1.62)
    path.write_text(text.replace("0.81", "0.8l", 1))
    with pytest.raises(SweepError, match="not a number"):
        outcome_from_file(path, 1.62)


def test_model_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match="no such file"):
        outcome_from_file(tmp_path / "write_trip.txt", 1.62)
