# ============================================================================
# waves.py  edges, samples and read data from macro waveforms
# ============================================================================
"""Figures of the macro benches from the tables that their decks write.

A wave table is the output of ngspice `wrdata` with `wr_singlescale` and
`wr_vecnames` set: one header line of names, then one row per time point.
"""

from pathlib import Path

import numpy as np

from measure.curves import SweepError
from measure.pattern import COLUMNS, EDGE, PERIOD, SAMPLE_BEFORE_RISE, SLEEP_RUN, SLEEP_WINDOW, expected, rise_time


def read_waves(path):
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SweepError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise SweepError(f"{path}: the first column is not time")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SweepError(f"{path}: holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SweepError(f"{path}: rows do not match the {len(names)} names of the header")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SweepError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def wave(waves, node):
    key = f"v({node})".lower()
    if key not in waves:
        raise SweepError(f"no wave for {node}")
    return waves[key]


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop) at which values cross level in one direction."""
    above = values >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when < stop:
            return float(when)
    return None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise SweepError(f"no sample at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, values))


def clock_edge(waves, planned, vdd):
    """The clk 50% rise nearest a planned time."""
    time, clock = waves["time"], wave(waves, "clk")
    when = crossing(time, clock, vdd / 2, True, planned - 1e-9, planned + 1e-9)
    if when is None:
        raise SweepError(f"no clk rise near {planned * 1e9:.2f} ns")
    return when


def clock_rise(waves, index, vdd):
    """The clk 50% rise of a cycle, searched near its planned time."""
    return clock_edge(waves, rise_time(index), vdd)


# ---------------------------------------------------------------- read data
def read_results(waves, cycles, image, vdd, bits=range(COLUMNS)):
    """Bit errors and the slowest access over the read cycles.

    A bit is sampled just before the next rise.  Access is taken on every bit
    whose expected value differs from the one the same output held before.
    """
    reads, _ = expected(cycles, image)
    time = waves["time"]
    errors = 0
    access = []
    previous = {}
    for index, word in reads.items():
        start = clock_rise(waves, index, vdd)
        sample = rise_time(index + 1) - SAMPLE_BEFORE_RISE
        for bit in bits:
            dout = wave(waves, f"dout{bit}")
            want = (word >> bit) & 1
            got = int(value_at(time, dout, sample) > vdd / 2)
            errors += got != want
            if bit in previous and previous[bit] != want:
                edge = crossing(time, dout, vdd / 2, bool(want), start, start + PERIOD)
                access.append(PERIOD if edge is None else edge - start)
            previous[bit] = want
    return errors, (max(access) if access else None)


def read_cells(path):
    """Final cell voltages written as lines `cell ROW COLUMN Q QB`."""
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path}: no such file")
    cells = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5 or fields[0] != "cell":
            raise SweepError(f"{path}:{number}: expected 'cell ROW COLUMN Q QB'")
        try:
            row, column = int(fields[1]), int(fields[2])
            cells[row, column] = (float(fields[3]), float(fields[4]))
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number") from None
    return cells


def disturbed_cells(cells, cycles, image, rows=16, columns=range(COLUMNS)):
    """Cells whose final state is not the one the sequence leaves."""
    _, memory = expected(cycles, image)
    wrong = 0
    for row in range(rows):
        for column in columns:
            if (row, column) not in cells:
                raise SweepError(f"cell {row} {column} missing")
            q, qb = cells[row, column]
            wrong += int(q > qb) != (memory[row] >> column) & 1
    return wrong


# ---------------------------------------------------------------- far column timing
def edge_after(waves, node, level, rising, start, stop):
    when = crossing(waves["time"], wave(waves, node), level, rising, start, stop)
    if when is None:
        raise SweepError(f"{node} has no {'rise' if rising else 'fall'} through {level:.3f} V "
                         f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return when


def far_column_figures(waves, cycles, vdd, column=15):
    """Assist, flip and bitline timing of the far column, worst over cycles."""
    time = waves["time"]
    half = vdd / 2
    bl, blb = wave(waves, f"xsram.bl{column}"), wave(waves, f"xsram.blb{column}")
    vddc = wave(waves, f"xsram.vddc{column}")
    vtap = wave(waves, "xsram.vtap")
    settle, at_wordline, restore, flips, gaps, bitline, to_90 = [], [], [], [], [], [], []
    slack, lag, tap = [], [], []
    for index, cycle in enumerate(cycles):
        start = clock_rise(waves, index, vdd)
        stop = start + PERIOD
        wordline = f"xsram.wlf{cycle.row}"
        wl_rise = edge_after(waves, wordline, half, True, start, stop)
        wl_fall = edge_after(waves, wordline, half, False, wl_rise, stop)
        if cycle.write:
            level = value_at(time, vddc, wl_fall)
            at_wl = value_at(time, vddc, wl_rise)
            at_wordline.append(at_wl)
            inside = (time >= start) & (time <= wl_fall)
            tap.append(float(np.min(vtap[inside])))
            settle.append(abs(at_wl - level))
            restore.append(abs(vdd - value_at(time, vddc, rise_time(index + 1) - 0.1e-9)))
            wen_fall = edge_after(waves, "xsram.wen", half, False, start, stop)
            pch_fall = edge_after(waves, "xsram.pch_n", half, False, start, stop)
            gaps.append(pch_fall - wen_fall)
            cell = f"xsram.xarray.xc{cycle.row}_{column}"
            split = wave(waves, f"{cell}.q") - wave(waves, f"{cell}.qb")
            want = (cycle.word >> column) & 1
            # At a fast corner and a deep code the cell can flip before the far
            # wordline reaches 50%, which gives a negative flip time.
            before = value_at(time, split, start)
            if (before > 0) != bool(want):
                flip = crossing(time, split, 0.0, bool(want), start, stop)
                flips.append(PERIOD if flip is None else flip - wl_rise)
        else:
            # A read whose interlock or sense enable never fires counts as the
            # worst case of each figure, as a missing output edge does.
            enable = edge_after(waves, "sae", half, True, start, stop)
            far = crossing(time, wave(waves, "xsram.wl_ok"), half, True, start, stop)
            sense = crossing(time, wave(waves, "xsram.sae_i"), half, True, start, stop)
            slack.append(-PERIOD if far is None else enable - far)
            lag.append(PERIOD if sense is None else sense - enable)
            split = np.abs(bl - blb)
            bitline.append(0.0 if sense is None else value_at(time, split, sense))
            # A fast corner can pass 90 mV before the far wordline is at 50%.
            reached = crossing(time, split, 0.09, True, start, stop)
            to_90.append(PERIOD if reached is None else reached - wl_rise)
    if not (settle and bitline and flips and gaps and slack):
        raise SweepError("the sequence lacks a write that flips the far cell or a read")
    return {
        "vddc_at_wl_mv": 1000 * max(at_wordline),
        "vtap_low_mv": 1000 * min(tap),
        "vddc_settle_mv": 1000 * max(settle),
        "vddc_restore_mv": 1000 * max(restore),
        "flip_ns": 1e9 * max(flips),
        "wen_pch_gap_ns": 1e9 * min(gaps),
        "bitline_mv": 1000 * min(bitline),
        "t90_ns": 1e9 * max(to_90),
        "interlock_slack_ns": 1e9 * min(slack),
        "sae_lag_ns": 1e9 * max(lag),
    }


# ---------------------------------------------------------------- standby, sleep and wake
PARTS = {"core": "i_core", "ladder": "i_ref", "periphery": "i_per"}


def window_average(waves, name, start, stop):
    """Time average of one wave over [start, stop], which must lie inside the run."""
    if name not in waves:
        raise SweepError(f"no wave for {name}")
    time, values = waves["time"], waves[name]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SweepError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def part_currents(waves, name, start, stop, vdd, asleep):
    """Current of each part in one window, in uA, with sleep and clk checked.

    Every part draws from vdd through its own strap, so a part that reads
    negative means a window that has not settled or current that crosses
    between the straps, and no figure is taken from it.
    """
    if (window_average(waves, "v(sleep)", start, stop) > vdd / 2) != asleep:
        raise SweepError(f"sleep is {'low' if asleep else 'high'} in the {name} window")
    if window_average(waves, "v(clk)", start, stop) > 0.1 * vdd:
        raise SweepError(f"clk is not low in the {name} window")
    currents = {part: 1e6 * window_average(waves, wave_name, start, stop)
                for part, wave_name in PARTS.items()}
    for part, value in currents.items():
        if value < 0:
            raise SweepError(f"the {part} reads {value:.4g} uA in the {name} window")
    return currents


def part_figures(mode, states):
    """Total, per bit and by part of the state that draws most."""
    totals = {name: sum(parts.values()) for name, parts in states.items()}
    worst = max(sorted(totals), key=totals.get)
    figures = {f"{mode}_ua": totals[worst], f"{mode}_per_bit_na": 1000.0 * totals[worst] / 256}
    for part, value in states[worst].items():
        figures[f"{mode}_{part}_ua"] = value
    return figures, totals


def supply_figures(waves, tail, vdd):
    """Macro current by part in each standby window of the tail, worse state picked."""
    names = sorted(name for name in tail.windows if name.startswith("standby"))
    if not names:
        raise SweepError("the sequence has no standby window")
    states = {name: part_currents(waves, name, *tail.windows[name], vdd, asleep=False)
              for name in names}
    figures, totals = part_figures("standby", states)
    for name in names:
        figures[f"{name}_ua"] = totals[name]
    return figures


def sleep_supply_figures(waves, vdd):
    """Macro current by part in the settled sleep run."""
    if waves["time"][-1] < SLEEP_RUN - 1e-12:
        raise SweepError(f"the sleep run stopped at {waves['time'][-1] * 1e9:.2f} ns")
    states = {"sleep": part_currents(waves, "sleep", *SLEEP_WINDOW, vdd, asleep=True)}
    return part_figures("sleep", states)[0]


def settle_after(time, values, target, band, start):
    """First time after start from which values stay within band of target."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(values - target) > band))[0]
    if len(outside) == 0:
        return start
    last = outside[-1]
    if last + 1 >= len(time):
        return None
    return float(time[last + 1])


def sleep_figures(waves, run, vdd, column=15):
    """Far column through the sleeps of a SleepRun, and the reads after each wake.

    The image does not change, because every write of the run is blocked by
    a sleep.  A first read after wake whose output shows no edge counts a
    whole period of access.
    """
    time = waves["time"]
    vddc = wave(waves, f"xsram.vddc{column}")
    dout = wave(waves, f"dout{column}")
    sleep = wave(waves, "sleep")
    if not np.any(sleep > vdd / 2):
        raise SweepError("sleep is never high")

    # long sleep from the operating point
    hold_from, hold_to = run.long_sleep
    held = (time >= hold_from) & (time <= hold_to)
    if not np.any(held) or time[0] > hold_from:
        raise SweepError("no samples in the long sleep")
    start_level = float(vddc[0])
    long_drift = float(np.max(np.abs(vddc[held] - start_level)))

    # short sleep after an entry from operation
    hold_from, hold_to = run.retention
    held = (time >= hold_from) & (time <= hold_to)
    if not np.any(held):
        raise SweepError("no samples in the retention interval")
    level = value_at(time, vddc, hold_to)
    drift = float(np.max(np.abs(vddc[held] - level)))
    # The retention diode lifts vddc from the clamped level towards its
    # long-sleep level, which only adds hold margin, so the row holds the
    # fall below the level at the start of the interval.
    sag = float(np.max(value_at(time, vddc, hold_from) - vddc[held]))

    # every wordline while sleep is high
    asleep = sleep > vdd / 2
    wordline = max(float(np.max(wave(waves, f"xsram.wl{row}")[asleep])) for row in range(16))

    # reads, sampled before the next rise or sleep rise
    events = sorted(list(run.rises) + [start for start, _ in run.sleeps])
    errors = 0
    for index, cycle in run.live_cycles().items():
        if cycle.write:
            raise SweepError(f"cycle {index} writes outside a sleep")
        rise = run.rises[index]
        following = next((event for event in events if event > rise + EDGE), rise + PERIOD)
        want = (run.image[cycle.row] >> column) & 1
        errors += int(value_at(time, dout, following - SAMPLE_BEFORE_RISE) > vdd / 2) != want

    wake_read, wake_dout, restored, powered = [], [], [], []
    for (_, stop), index in zip(run.sleeps, run.first_reads()):
        rise = clock_edge(waves, run.rises[index], vdd)
        fall = edge_after(waves, "sleep", vdd / 2, False, stop - 1e-9, stop + 1e-9)
        want = (run.image[run.cycles[index].row] >> column) & 1
        edge = crossing(time, dout, vdd / 2, bool(want), rise, rise + PERIOD)
        wake_read.append((rise + PERIOD if edge is None else edge) - fall)
        between = (time >= fall) & (time <= rise)
        wake_dout.append(float(np.max(dout[between])))
        awake = time <= rise
        for node, found in ((f"xsram.vddc{column}", restored), ("xsram.vddp", powered)):
            settled = settle_after(time[awake], wave(waves, node)[awake], vdd, 0.05, fall)
            found.append((rise if settled is None else settled) - fall)
    return {
        "long_sleep_mv": 1000 * start_level,
        "long_sleep_drift_mv": 1000 * long_drift,
        "retention_mv": 1000 * level,
        "retention_drift_mv": 1000 * drift,
        "retention_sag_mv": 1000 * max(sag, 0.0),
        "sleep_wordline_mv": 1000 * wordline,
        "sleep_bit_errors": errors,
        "wake_dout_mv": 1000 * max(wake_dout),
        "wake_vddc_ns": 1e9 * max(restored),
        "wake_vddp_ns": 1e9 * max(powered),
        "wake_read_ns": 1e9 * max(wake_read),
    }
