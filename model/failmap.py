# ============================================================================
# failmap.py  failing cells of one array drawn from the failure model
# ============================================================================
"""Failure map of one 16 x 16 array at one supply, for the March C- bench.

Every cell gets one standard normal draw z for each mechanism, the same at
every assist code, and its margin at code c is

    m = mu_c(V) + sigma_c(V) * z,

with mu and sigma interpolated from the margins table.  A cell whose margin
is below zero fails that mechanism:

    write  W<v>  never written, holds its power-up value v
    read   R<v>  a read sets it to v, the side of its weaker lobe
    hold   H<v>  a write to another row of its column sets it to v

When a cell fails more than one, the first of that list is kept.  The value
v of each cell is one more fair draw from the same seed.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure.curves import SweepError
from model.failure import Margin, SupplyTable
from model.writes import CLASSES

ROWS = 16
COLUMNS = 16
CODES = 4
MARGINS = Path(__file__).resolve().parent / "margins_ss_100c.csv"
TOKENS = {"write": "W", "read": "R", "hold": "H"}
CLASS = "_class"
LOST_HOLD = 0.0


# ---------------------------------------------------------------- margins table
def read_margins(path):
    """Rows of the margins table, in volts, with '#' lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no margins table")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = ["vdd", "seed", "read"] + [f"{kind}{code}" for code in range(CODES)
                                        for kind in ("write", "hold")]
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        raise SweepError(f"{path}: no column {missing[0]}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise SweepError(f"{path}: line {number} does not match the header")
        classes = {name: value for name, value in row.items() if name.endswith(CLASS)}
        unknown = [value for value in classes.values() if value not in CLASSES]
        if unknown:
            raise SweepError(f"{path}: line {number} holds an unknown write class {unknown[0]!r}")
        try:
            rows.append({name: float(value) for name, value in row.items()
                         if name not in classes} | classes)
        except (TypeError, ValueError) as error:
            raise SweepError(f"{path}: line {number} is not a row of numbers") from error
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def code_table(rows, code, write=None):
    """Supply table of read, write and hold margins at one assist code.

    A sample whose write search is of class hold (model/writes.py) lost its
    cell before the wordline rose.  It gives no write margin, and its hold
    margin is taken as zero where the butterfly gave more: the cell failed,
    but how far below zero its margin lies was not measured.
    """
    write = write or f"write{code}"
    hold = f"hold{code}"
    table = {}
    for vdd in sorted({row["vdd"] for row in rows}):
        here = [row for row in rows if row["vdd"] == vdd]
        lost = [row.get(write + CLASS, "trip") == "hold" for row in here]
        writes = [row[write] for row, gone in zip(here, lost) if not gone]
        if not np.all(np.isfinite(writes)):
            raise SweepError(f"{write} at {vdd:g} V has a sample with no margin that is not "
                             f"a hold failure")
        table[vdd] = {
            "read": Margin.of([row["read"] for row in here]),
            "write": Margin.of(writes),
            "hold": Margin.of([min(row[hold], LOST_HOLD) if gone else row[hold]
                               for row, gone in zip(here, lost)]),
        }
    return SupplyTable(table)


# ---------------------------------------------------------------- map
def draw(tables, vdd, seed):
    """Token of every cell at every code: {code: [[token] * COLUMNS] * ROWS}."""
    generator = np.random.default_rng(seed)
    shape = (ROWS, COLUMNS)
    deviates = {name: generator.standard_normal(shape) for name in TOKENS}
    values = {name: generator.integers(0, 2, shape) for name in TOKENS}

    maps = {}
    for code, table in tables.items():
        tokens = [["."] * COLUMNS for _ in range(ROWS)]
        for name in reversed(list(TOKENS)):
            margin = table.margin(name, vdd)
            fails = margin.mean + margin.sigma * deviates[name] < 0
            for row, bit in zip(*np.nonzero(fails)):
                tokens[row][bit] = f"{TOKENS[name]}{values[name][row, bit]}"
        maps[code] = tokens
    return maps


def map_text(maps, vdd, seed, source):
    lines = [f"# failure map drawn by model/failmap.py from {source}",
             f"# vdd {vdd:g} V, seed {seed}; rows from 0, bits from 15 down to 0"]
    for code in sorted(maps):
        lines.append(f"code {code}")
        lines += [" ".join(f"{token:>2s}" for token in reversed(row)) for row in maps[code]]
    return "\n".join(lines) + "\n"


def failing(maps):
    return {code: sum(token != "." for row in tokens for token in row)
            for code, tokens in maps.items()}


def main(argv):
    parser = argparse.ArgumentParser(description="failure map of one array from the model")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--margins", type=Path, default=MARGINS)
    args = parser.parse_args(argv)

    rows = read_margins(args.margins)
    tables = {code: code_table(rows, code) for code in range(CODES)}
    maps = draw(tables, args.vdd, args.seed)
    args.out.write_text(map_text(maps, args.vdd, args.seed, args.margins.name))
    counts = ", ".join(f"code {code}: {count}" for code, count in failing(maps).items())
    print(f"failing cells {counts}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"failmap: {error}", file=sys.stderr)
        sys.exit(1)
