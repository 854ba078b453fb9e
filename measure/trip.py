# ============================================================================
# trip.py  write trip level from a search of transient writes
# ============================================================================
"""Highest bitline level that still flips the cell.

Each trial holds the low bitline at one level through a whole write and
records the two storage nodes after a fixed recovery.  The cell held q = 1
before the write, so a trial flipped it when qb ends above q by at least a
quarter of the supply.  A cell still between its states after the recovery
is not written, as a read in the next cycle could find either value.  Each
trial also records the smallest q - qb before the wordline rose: a cell
that did not hold 1 until then lost its initial state or was flipped by the
collapse alone, and no margin can be read from the search.  A flip with the
bitline at vdd is a failure of the same kind.
"""

import numpy as np

from measure.curves import SweepError, read_columns

WRITTEN_SPLIT = 0.25
STEP = 0.01


def sorted_trials(trials):
    """Columns level, held, q and qb of the trials, by rising level."""
    trials = np.asarray(trials, float)
    if trials.ndim != 2 or trials.shape[1] != 4:
        raise SweepError("write trials must have four columns: level, held, q, qb")
    if len(trials) < 3:
        raise SweepError(f"{len(trials)} write trials are too few for a trip level")
    if not np.all(np.isfinite(trials)):
        raise SweepError("a write trial holds a value that is not finite")
    order = np.argsort(trials[:, 0], kind="stable")
    level, held, q, qb = trials[order].T
    if np.any(np.diff(level) <= 0):
        raise SweepError("two trials share one bitline level")
    return level, held, q, qb


def trip_level(trials, vdd, step=STEP):
    """Trip level in volts from rows (level, held, q, qb) in any order."""
    level, held, q, qb = sorted_trials(trials)
    lost = held <= WRITTEN_SPLIT * vdd
    if lost.any():
        raise SweepError(f"the cell did not hold 1 before the wordline rose, "
                         f"bitline at {level[np.nonzero(lost)[0][0]]:.4f} V")
    flipped = qb - q > WRITTEN_SPLIT * vdd
    if not flipped.any():
        raise SweepError(f"no trial flipped the cell, lowest level {level[0]:.4f} V")
    if flipped[-1] and level[-1] > vdd - step / 2:
        raise SweepError(f"the cell flipped with the bitline at vdd ({level[-1]:.4f} V)")
    # The search ends at vdd, so a cell written at every level it tried
    # would have flipped at vdd, which failed above.
    last = int(np.nonzero(flipped)[0][-1])
    if not flipped[: last + 1].all():
        first_held = level[np.nonzero(~flipped)[0][0]]
        raise SweepError(f"trials are not monotonic: the cell held at {first_held:.4f} V "
                         f"but flipped at {level[last]:.4f} V")
    return float(level[last])


def trip_from_file(path, vdd):
    return trip_level(read_columns(path, 4), vdd)
