#!/usr/bin/env python3
# ============================================================================
# stimulus.py  writes the macro benches' input files
# ============================================================================

import sys
from pathlib import Path

from measure.pattern import SEQUENCES, bench_columns, final_cells, sleep_stimulus, standby_cells, stimulus

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

if __name__ == "__main__":
    names = sys.argv[1:] or list(SEQUENCES)
    for name in names:
        (CASES / f"{name}.stim.spice").write_text(stimulus(name))
    (CASES / "slice_sleep.stim.spice").write_text(sleep_stimulus())
    (CASES / "cells_final.spice").write_text(final_cells())
    (CASES / "cells_final_slice.spice").write_text(final_cells(bench_columns("slice_far"), "cells_final_slice"))
    (CASES / "leakage.ic.spice").write_text(standby_cells())
