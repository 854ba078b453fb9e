#!/usr/bin/env python3
# ============================================================================
# model_vmin.py  lowest supply of the failure model
# ============================================================================
"""Command bench of the failure model at one corner.

At each supply it runs the read SNM, the write trip at the default code and
with the assist off, and the hold SNM at the default code, once for each
fixed seed with mismatch on.  Each write search is classed as in
model/writes.py.  The margins and classes go to margins.csv in the run
folder, the count of each class to write_classes.csv, and the model gives
the lowest supply at which the array passes.
"""

import argparse
import csv
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.curves import SweepError  # noqa: E402
from measure.snm import snm_from_files  # noqa: E402
from measure.spice import environment, run_deck, sample_header  # noqa: E402
from model.failmap import CLASS, code_table  # noqa: E402
from model.writes import CLASSES, outcome_from_file  # noqa: E402

SUPPLIES = (1.0, 1.2, 1.4, 1.62)
SAMPLES = 8
DEFAULT_CODE = 1
WORKERS = 4


# ---------------------------------------------------------------- block runs
def read_snm(folder, header, vdd):
    run = run_deck("read_snm", "benches/read_snm.sp", folder, header=header, skip_title=True)
    return snm_from_files(run / "read_snm_a.txt", run / "read_snm_b.txt", vdd)


def write_trip(folder, header, vdd, code, assist_dis=0):
    run = run_deck("write_trip", "benches/write_trip.sp", folder, header=header, skip_title=True,
                   params={"code": code, "assist_dis": assist_dis})
    return outcome_from_file(run / "write_trip.txt", vdd)


def hold_snm(folder, header, vdd, code):
    run = run_deck("hold_snm", "benches/hold_snm.sp", folder, header=header, skip_title=True,
                   params={"code": code})
    return snm_from_files(run / "hold_snm_a.txt", run / "hold_snm_b.txt", vdd)


def margins_at(folder, vdd, seed, codes):
    """Every margin of one sample at one supply, in volts, by column name."""
    header = sample_header(environment("SIGNOFF_HEADER"), folder, vdd, seed)
    read = read_snm(folder / "read", header, vdd)
    outcomes = {"write_off": write_trip(folder / "write_off", header, vdd, DEFAULT_CODE,
                                        assist_dis=1)}
    holds = {}
    for code in codes:
        outcomes[f"write{code}"] = write_trip(folder / f"write{code}", header, vdd, code)
        holds[f"hold{code}"] = hold_snm(folder / f"hold{code}", header, vdd, code)

    row = {"read": read, "write_off": outcomes["write_off"].margin}
    for code in codes:
        row[f"write{code}"] = outcomes[f"write{code}"].margin
        row[f"hold{code}"] = holds[f"hold{code}"]
    return row | {name + CLASS: outcome.kind for name, outcome in outcomes.items()}


def class_counts(rows, supplies):
    """{(supply, write column): {class: samples}}"""
    columns = [key[: -len(CLASS)] for key in rows[0] if key.endswith(CLASS)]
    counts = {}
    for vdd in supplies:
        for column in columns:
            kinds = [row[column + CLASS] for row in rows if row["vdd"] == vdd]
            counts[vdd, column] = {kind: kinds.count(kind) for kind in CLASSES}
    return counts


def write_class_table(path, counts):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["vdd", "column", *CLASSES])
        for (vdd, column), by_class in counts.items():
            writer.writerow([f"{vdd:g}", column, *(by_class[kind] for kind in CLASSES)])


def value_text(value):
    return value if isinstance(value, str) else f"{value:.4f}"


def sample(folder, vdd, seed, codes):
    """One sample at one supply, with the CPU time of its simulations."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    row = margins_at(folder / f"{vdd:g}v" / f"seed{seed}", vdd, seed, codes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return {"vdd": vdd, "seed": seed, **row}, seconds


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    parser.add_argument("--codes", type=int, nargs="+", default=[DEFAULT_CODE])
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR"))

    # Each worker runs one ngspice at a time, on one thread.
    jobs = [(vdd, seed) for vdd in args.supplies for seed in range(1, args.samples + 1)]
    # Each sample is logged as it ends, so that a failed run shows what it
    # had done.
    with ProcessPoolExecutor(args.workers) as pool, open(folder / "progress.log", "w") as log:
        futures = [pool.submit(sample, folder, vdd, seed, args.codes) for vdd, seed in jobs]
        for future in as_completed(futures):
            row, seconds = future.result()
            log.write(f"{row['vdd']:g} V seed {row['seed']}: {seconds:.1f} CPU-s, "
                      + ", ".join(f"{key} {value_text(value)}" for key, value in row.items()
                                  if key not in ("vdd", "seed")) + "\n")
            log.flush()
        rows = [future.result()[0] for future in futures]

    names = [key for key in rows[0] if key not in ("vdd", "seed")]
    with open(folder / "margins.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, ["vdd", "seed"] + names)
        writer.writeheader()
        writer.writerows(rows)

    counts = class_counts(rows, args.supplies)
    write_class_table(folder / "write_classes.csv", counts)
    print(f"model_vmin: samples of each write class in {folder / 'write_classes.csv'}")
    for (vdd, column), by_class in counts.items():
        tag = f"{vdd:g}".replace(".", "v")
        for kind in CLASSES:
            print(f"{column}_{kind}_samples_{tag} = {by_class[kind]}")

    assisted = code_table(rows, DEFAULT_CODE)
    unassisted = code_table(rows, DEFAULT_CODE, write="write_off")
    lowest, lowest_off = assisted.vmin(), unassisted.vmin()
    print(f"vmin_v = {lowest:.3f}")
    print(f"vmin_unassisted_v = {lowest_off:.3f}")
    for vdd in args.supplies:
        by_mechanism, array = assisted.failures(vdd)
        tag = f"{vdd:g}".replace(".", "v")
        print(f"array_failure_{tag} = {array:.4g}")
        print(f"write_failure_{tag} = {by_mechanism['write']:.4g}")
        print(f"write_failure_unassisted_{tag} = {unassisted.failures(vdd)[0]['write']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"model_vmin: {error}", file=sys.stderr)
        sys.exit(1)
