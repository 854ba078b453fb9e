#!/usr/bin/env python3
# ============================================================================
# march_bench.py  March C- sequencer in Icarus against the reference
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import march_ref

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/march_seq.sv", "benches/march/sram_model.sv", "benches/march/march_tb.sv"]
CASES = "tests/cases/failmap_*.txt"

MODEL_SUPPLIES = (0.8, 0.85, 1.0, 1.8)
MODEL_SEED = 1

# One case also takes a reset 251 cycles into its trim, two writes into
# the second code.
ABORT_CASE = "failmap_trim_to_10"
ABORT_CYCLES = 251

# One case trims straight after reset, before any march.
TRIM_FIRST_CASE = "failmap_trim_after_reset"

RESET_STATE = {"trim": 1, "busy": 0, "done": 0, "fail": 0, "addr": 0, "bit": 0,
               "no_guard": 0, "reject": 0}
RESULT = re.compile(r"^result (\w+) (.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- tools
def run(command, log, name=None):
    name = name or command[0]
    with open(log, "w") as out:
        try:
            finished = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise BenchError(f"{name} cannot be run ({error.strerror})") from error
    if finished.returncode != 0:
        raise BenchError(f"{name} exited with status {finished.returncode}, see {log}")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "march" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ---------------------------------------------------------------- cases
def model_maps(work):
    """Failure maps from the cell failure model at ss and 100 C, one a supply."""
    if not (ROOT / "model" / "failmap.py").is_file():
        raise BenchError("model/failmap.py is missing, so the model maps cannot be drawn")
    maps = []
    for vdd in MODEL_SUPPLIES:
        path = work / f"failmap_model_{vdd:g}v.txt"
        path.unlink(missing_ok=True)
        run([sys.executable, "-m", "model.failmap", "--vdd", f"{vdd}", "--seed", f"{MODEL_SEED}",
             "--out", str(path)], work / f"failmap_model_{vdd:g}v.log", "model.failmap")
        if not path.is_file():
            raise BenchError(f"model.failmap wrote no {path}")
        maps.append(path)
    return maps


def cases(work):
    paths = sorted(ROOT.glob(CASES)) + model_maps(work)
    if not paths:
        raise BenchError(f"no failure maps match {CASES}")
    return paths


# ---------------------------------------------------------------- reference
def march_fields(result, code):
    return {"fail": int(result.fail), "addr": result.address, "bit": result.bit, "trim": code}


def trim_fields(result):
    return {"code": result.code, "no_guard": int(result.no_guard), "reject": int(result.reject),
            "waits": ",".join(f"{wait}" for wait in result.waits)}


def trace_lines(writes):
    return [f"w {code} {row} {word:04x}" for code, row, word in writes]


def expected(tokens, abort, trim_first=False):
    """Result fields and write traces, in the order of the testbench."""
    macro = march_ref.Macro(tokens)
    results = {"reset": RESET_STATE}
    traces = {}

    def march(name, code):
        result = march_ref.march(macro, code)
        results[name] = march_fields(result, code)
        traces[name] = trace_lines(result.writes)

    def trim(name):
        result = march_ref.trim(macro)
        results[name] = trim_fields(result)
        traces[name] = trace_lines(result.writes)
        return result.code

    if not trim_first:
        march("march_default", march_ref.DEFAULT_CODE)
    march("march_trimmed", trim("trim"))

    # The writes of the aborted trim are not modelled. Every procedure
    # begins by writing all 16 rows, so the state that it left is overwritten.
    if abort:
        results["reset_midway"] = RESET_STATE
        march("march_after_reset", march_ref.DEFAULT_CODE)
        trim("trim_again")
    return results, traces


# ---------------------------------------------------------------- testbench output
def read_results(log):
    results = {}
    counts = {}
    errors = []
    ended = False
    for line in log.read_text().splitlines():
        match = RESULT.match(line)
        if match:
            results[match.group(1)] = {key: value for key, value in FIELD.findall(match.group(2))}
        elif line.startswith("error "):
            errors.append(line)
        elif line == "end":
            ended = True
        else:
            words = line.split()
            if len(words) == 2 and words[0] in ("unknown_bits", "unknown_reads", "model_violations"):
                counts[words[0]] = int(words[1])
    if not ended or len(counts) != 3:
        reason = f", after {errors[0]!r}" if errors else ""
        raise BenchError(f"{log} ends early or lacks its counts{reason}")
    return results, counts, errors


def read_trace(path):
    traces = {}
    section = None
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise BenchError(f"{path} ends early")
    for line in lines[:-1]:
        if line.startswith("begin "):
            section = line.split()[1]
            traces[section] = []
        elif section is None:
            raise BenchError(f"{path}: write before the first operation")
        else:
            traces[section].append(line)
    return traces


def compare(name, want, got_results, want_traces, got_traces):
    """One row for each operation: its name, whether it matches, and both verdicts."""
    rows = []
    for operation, fields in want.items():
        got = got_results.get(operation)
        if got is None:
            raise BenchError(f"{name}: no result line for {operation}")
        missing = [key for key in fields if key not in got]
        if missing:
            raise BenchError(f"{name}: result line for {operation} lacks {missing[0]}")
        if any(got[key] != str(value) for key, value in fields.items()):
            verdict = "verdict differs"
        elif operation in want_traces and got_traces.get(operation) != want_traces[operation]:
            verdict = "writes differ"
        else:
            verdict = "ok"
        expected_text = " ".join(f"{key}={value}" for key, value in fields.items())
        got_text = " ".join(f"{key}={got[key]}" for key in fields)
        rows.append((operation, verdict, expected_text, got_text, got.get("cycles", "")))
    return rows


# ---------------------------------------------------------------- bench
def bench():
    work = work_folder()
    binary = work / "march_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(binary)] + SOURCES, work / "compile.log")

    paths = cases(work)
    for needed in (ABORT_CASE, TRIM_FIRST_CASE):
        if needed not in [path.stem for path in paths]:
            raise BenchError(f"the case {needed} is missing")

    failures = 0
    unknown_outputs = 0
    summary = []
    for seed, path in enumerate(paths, start=1):
        name = path.stem
        try:
            tokens = march_ref.read_map(path)
        except march_ref.MapError as error:
            raise BenchError(str(error)) from error
        image = work / f"{name}.hex"
        image.write_text(march_ref.memory_image(tokens))

        abort = name == ABORT_CASE
        trim_first = name == TRIM_FIRST_CASE
        trace = work / f"{name}.trace"
        log = work / f"{name}.log"
        command = ["vvp", "-n", str(binary), f"+map={image}", f"+trace={trace}", f"+seed={seed}"]
        if abort:
            command.append(f"+abort={ABORT_CYCLES}")
        if trim_first:
            command.append("+trim_first")
        run(command, log)

        want, want_traces = expected(tokens, abort, trim_first)
        got, counts, errors = read_results(log)
        rows = compare(name, want, got, want_traces, read_trace(trace))
        if counts["unknown_reads"] or counts["model_violations"] or errors:
            rows.append(("protocol", "errors in the log", "", "", ""))
        failures += sum(verdict != "ok" for _, verdict, _, _, _ in rows)
        unknown_outputs += counts["unknown_bits"]

        summary.append(f"{name}  unknown output bits {counts['unknown_bits']}")
        for operation, verdict, expected_text, got_text, cycles in rows:
            summary.append(f"    {operation:18s} {verdict:16s} {cycles:>4s}  expected {expected_text}")
            if verdict != "ok":
                summary.append(f"    {'':18s} {'':16s} {'':>4s}  got      {got_text}")

    (work / "summary.txt").write_text("\n".join(summary) + "\n")
    return failures, unknown_outputs


def main():
    try:
        failures, unknown_outputs = bench()
    except (BenchError, OSError) as error:
        print(f"march_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
