# ============================================================================
# writes.py  outcome of one write trip search in the model
# ============================================================================
"""Class and margin of one mismatch sample's write trip search.

The signed-off write trip bench fails a search in which the cell flipped
with its bitline at vdd, or lost its state before the wordline rose.  At
low supplies and deep codes both are outcomes of a sample, so the failure
model takes each search as one of three classes:

    trip     the cell held at vdd and was written below a trip level,
             whose margin is that level
    written  the cell held 1 until the wordline rose and then flipped at
             every level tried, vdd included
    hold     the cell did not hold 1 until the wordline rose

A written cell passes the write.  Every access writes all 16 bits of its
row, so a cell of an assisted column never sees its wordline without
being written, and its flip with both bitlines high is a write and not a
read upset.  Its margin is taken as the highest level tried, a lower bound
that falls in the upper tail, which the model does not fit.  A hold
sample has no write margin and counts as a hold failure.
"""

import math
from dataclasses import dataclass

import numpy as np

from measure.curves import SweepError, read_columns
from measure.trip import STEP, WRITTEN_SPLIT, sorted_trials, trip_level

CLASSES = ("trip", "written", "hold")


@dataclass(frozen=True)
class WriteOutcome:
    kind: str
    margin: float

    def __post_init__(self):
        if self.kind not in CLASSES:
            raise SweepError(f"unknown write class {self.kind!r}")
        if (self.kind == "hold") != math.isnan(self.margin):
            raise SweepError(f"a {self.kind} sample with margin {self.margin}")


def write_outcome(trials, vdd, step=STEP):
    """Class and margin in volts from rows (level, held, q, qb) in any order."""
    level, held, q, qb = sorted_trials(trials)

    # The search starts at 0 V, and goes on at vdd when 0 V writes.
    flipped = qb - q > WRITTEN_SPLIT * vdd
    ground = np.nonzero(np.abs(level) < step / 2)[0]
    if not len(ground):
        raise SweepError("no write trial at 0 V")
    top = level[-1] > vdd - step / 2
    if flipped[ground[0]] and not top:
        raise SweepError(f"0 V wrote the cell but no trial at vdd ({vdd:g} V) was found")

    # A lost cell is a hold failure whatever the other trials show.
    if np.any(held <= WRITTEN_SPLIT * vdd):
        return WriteOutcome("hold", math.nan)

    if flipped[-1] and top:
        if not flipped.all():
            first_held = level[np.nonzero(~flipped)[0][0]]
            raise SweepError(f"trials are not monotonic: the cell held at {first_held:.4f} V "
                             f"but flipped at vdd ({level[-1]:.4f} V)")
        return WriteOutcome("written", float(level[-1]))

    return WriteOutcome("trip", trip_level(np.column_stack([level, held, q, qb]), vdd, step))


def outcome_from_file(path, vdd):
    return write_outcome(read_columns(path, 4), vdd)
