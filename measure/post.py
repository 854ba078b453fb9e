# ============================================================================
# post.py  figures from the files that benches write
# ============================================================================
"""Run after a bench as `python3 -m measure.post BENCH`.

Reads the files that the deck wrote in $SIGNOFF_DIR and prints figures as
`name = number`.  Any missing or unreadable file ends it with an error.
"""

import os
import sys
from pathlib import Path

from measure.curves import SweepError
from measure.pattern import SEQUENCES, SLEEP_COLUMN, all_cycles, bench_columns, slice_sleep, tail
from measure.retention import retention_figures
from measure.snm import snm_from_files
from measure.trip import trip_from_file
from measure.waves import (disturbed_cells, far_column_figures, read_cells, read_results, read_waves,
                           sleep_figures, sleep_supply_figures, supply_figures)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SweepError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SweepError("SIGNOFF_VDD is not set")
    return float(value)


def butterfly(bench):
    folder = run_folder()
    margin = snm_from_files(folder / f"{bench}_a.txt", folder / f"{bench}_b.txt", supply())
    return {"snm_mv": 1000.0 * margin}


def retention(bench):
    return retention_figures(run_folder(), supply())


def write_trip(bench):
    return {"margin_mv": 1000.0 * trip_from_file(run_folder() / "write_trip.txt", supply())}


def macro(bench):
    folder, vdd = run_folder(), supply()
    cycles, image = SEQUENCES[bench]()
    columns = bench_columns(bench)
    waves = read_waves(folder / f"{bench}_waves.txt")
    errors, access = read_results(waves, cycles, image, vdd, columns)
    if access is None:
        raise SweepError("no output toggled, so no access time was measured")
    figures = {"bit_errors": errors, "access_ns": 1e9 * access}
    cells = folder / "cells.txt"
    every, _ = all_cycles(bench)
    figures["disturbed_bits"] = disturbed_cells(read_cells(cells), every, image, columns=columns)
    if bench in ("far_corner", "slice_far"):
        figures.update(far_column_figures(waves, cycles, vdd))
    extra = tail(bench, cycles)
    if extra and extra.windows:
        figures.update(supply_figures(waves, extra, vdd))
        figures.update(sleep_supply_figures(read_waves(folder / f"{bench}_sleep.txt"), vdd))
    return figures


def sleep_run(bench):
    folder, vdd = run_folder(), supply()
    run = slice_sleep()
    waves = read_waves(folder / f"{bench}_waves.txt")
    figures = sleep_figures(waves, run, vdd, SLEEP_COLUMN)
    figures["disturbed_bits"] = disturbed_cells(read_cells(folder / "cells.txt"), [], run.image,
                                                columns=[SLEEP_COLUMN])
    return figures


BENCHES = {
    "far_corner": macro,
    "slice_far": macro,
    "slice_sleep": sleep_run,
    "read_snm": butterfly,
    "hold_snm": butterfly,
    "retention_snm": retention,
    "write_trip": write_trip,
}


def main(argv, benches=BENCHES, module="measure.post"):
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](argv[1])
    except SweepError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
