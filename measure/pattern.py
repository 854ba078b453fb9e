# ============================================================================
# pattern.py  bench sequences, stimulus and expected data
# ============================================================================
"""Cycle lists of the macro benches and the data that they must read.

Every cycle starts with a `clk` rise.  The inputs for a cycle are applied
HOLD after the rise of the cycle before, so the flip-flops see the shortest
hold and the longest setup that a register-launched driver gives them.
Cell (r, c) of the checkerboard holds (r + c) mod 2.
"""

from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
PERIOD = 20e-9
FIRST_RISE = 5e-9
HOLD = 0.3e-9
EDGE = 100e-12
SAE_DELAY = 2.6e-9
SAMPLE_BEFORE_RISE = 0.5e-9
INITIAL_ONE_V = 1.5


@dataclass(frozen=True)
class Cycle:
    write: bool
    row: int
    word: int = 0


def checkerboard_word(row, inverse=False):
    word = sum(1 << c for c in range(COLUMNS) if (row + c) % 2 == 1)
    return word ^ 0xFFFF if inverse else word


def checkerboard_image(inverse=False):
    return [checkerboard_word(row, inverse) for row in range(ROWS)]


# ---------------------------------------------------------------- sequences
def far_corner():
    """Rows 15 and 14 with inverse words, read back so every output toggles."""
    far, near = ROWS - 1, ROWS - 2
    cycles = [
        Cycle(True, far, checkerboard_word(far)),
        Cycle(True, near, checkerboard_word(near)),
        Cycle(False, near),
        Cycle(False, far),
        Cycle(True, far, checkerboard_word(far, inverse=True)),
        Cycle(True, near, checkerboard_word(near, inverse=True)),
        Cycle(False, near),
        Cycle(False, far),
        Cycle(False, near),
        Cycle(False, far),
    ]
    return cycles, checkerboard_image(inverse=True)


def checkerboard():
    """Whole array: checkerboard written and read, then its inverse."""
    cycles = []
    for inverse in (False, True):
        cycles += [Cycle(True, row, checkerboard_word(row, inverse)) for row in range(ROWS)]
        cycles += [Cycle(False, row) for row in range(ROWS)]
    return cycles, checkerboard_image(inverse=True)


def checkerboard_half(inverse):
    """One half of checkerboard(), from the cells that the other half leaves."""
    cycles, image = checkerboard()
    half = len(cycles) // 2
    if inverse:
        return cycles[half:], checkerboard_image()
    return cycles[:half], image


def checkerboard_first():
    return checkerboard_half(False)


def checkerboard_second():
    return checkerboard_half(True)


def power():
    """Alternating write and read, a new row each pair.

    Each write stores the inverse of what its row holds, so every written
    cell flips. The rows alternate in parity, so each read returns the
    inverse of the read before it and every output toggles.
    """
    image = checkerboard_image(inverse=True)
    memory = list(image)
    cycles = []
    for pair in range(6):
        row = (5 * pair) % ROWS
        memory[row] ^= 0xFFFF
        cycles += [Cycle(True, row, memory[row]), Cycle(False, row)]
    return cycles, image


def trim():
    """Far column at one assist code: inverse written and read, then the checkerboard.

    The cells start in the checkerboard, so every write of column 15 flips
    its cell, once each way, and each read checks the writes before it.
    """
    cycles = []
    for inverse in (True, False):
        cycles += [Cycle(True, row, checkerboard_word(row, inverse)) for row in range(ROWS)]
        cycles += [Cycle(False, row) for row in range(ROWS)]
    return cycles, checkerboard_image()


# ---------------------------------------------------------------- tails
@dataclass(frozen=True)
class Tail:
    """Cycles and sleep after a bench's regular sequence, on their own times.

    Each cycle has its rise and the time its inputs are applied.  Inputs are
    low from HOLD after the last regular rise, and from HOLD after the last
    tail rise they are all at `final_inputs`.  `windows` are the averaging windows of the supply
    current, by name, and `retention` the interval over which vddc is held
    to its level in sleep.
    """
    cycles: tuple
    rises: tuple
    inputs_at: tuple
    sleeps: tuple
    windows: dict
    retention: tuple
    stop: float
    final_inputs: int = 0


NS = 1e-9
SETTLE = 75 * NS
WINDOW = 10 * NS
SLEEP_ENTRY = 45 * NS
RETENTION = 100 * NS
WAKE = 20 * NS

# The settled sleep is a second transient of far_corner, from its operating
# point into a sleep raised at 1 ns, whose current is averaged over the
# last quarter of the run.
SLEEP_RUN = 40e-6
SLEEP_WINDOW = (30e-6, 40e-6)


def standby_tail(cycles):
    """Clock stopped low in both register states.

    Cycle 10 reads row 0, capturing zeros, and ones follow at the inputs, so
    every flip-flop holds 0 with 1 at d. Cycle 11 writes 0xFFFF into row 15,
    capturing ones, and zeros follow, the reverse state. The sleep current
    comes from a second transient of the same deck (SLEEP_RUN).
    """
    start = rise_time(len(cycles))
    second = start + 0.5 * PERIOD + SETTLE + WINDOW
    stop = second + 0.5 * PERIOD + SETTLE + WINDOW + 2 * NS
    windows = {
        "standby_a": (second - NS - WINDOW, second - NS),
        "standby_b": (stop - 2 * NS - WINDOW, stop - 2 * NS),
    }
    reads_zeros, writes_ones = Cycle(False, 0), Cycle(True, ROWS - 1, 0xFFFF)
    return Tail(cycles=(reads_zeros, writes_ones), rises=(start, second),
                inputs_at=(rise_time(len(cycles) - 1) + HOLD, start + HOLD),
                sleeps=(), windows=windows, retention=(), stop=stop)


TAILS = {"far_corner": standby_tail}


def tail(name, cycles):
    return TAILS[name](cycles) if name in TAILS else None


SEQUENCES = {"far_corner": far_corner,
             "checkerboard_first": checkerboard_first, "checkerboard_second": checkerboard_second,
             "power": power,
             "slice_far": far_corner, "trim": trim}

# Benches on the far-column slice, which has the cells and data of these
# columns alone
SLICE_COLUMNS = {"slice_far": [COLUMNS - 1], "trim": [COLUMNS - 1]}


def bench_columns(name):
    return SLICE_COLUMNS.get(name, list(range(COLUMNS)))


# ---------------------------------------------------------------- slice sleep run
LONG_SLEEP = 20 * NS
SHORT_SLEEP = SLEEP_ENTRY + RETENTION
LAST_SLEEP = 60 * NS
ENTRY_LEAD = 0.5 * NS
SHORTEST_LEAD = 0.1 * NS
SLEEP_COLUMN = COLUMNS - 1


@dataclass(frozen=True)
class SleepRun:
    """Cycles on their own rises, and the sleeps that block some of them.

    `sleeps` are the 50% times of each sleep rise and fall, the first rise
    at the start of the run.  `long_sleep` is the hold of that first sleep
    and `retention` the interval of the short sleep over which vddc is held
    to its level.
    """
    cycles: tuple
    rises: tuple
    inputs_at: tuple
    sleeps: tuple
    long_sleep: tuple
    retention: tuple
    stop: float
    image: tuple

    def asleep(self, when):
        return any(start <= when < stop for start, stop in self.sleeps)

    def live_cycles(self):
        """The cycles whose rise is not blocked by a sleep, by index."""
        return {index: cycle for index, cycle in enumerate(self.cycles) if not self.asleep(self.rises[index])}

    def first_reads(self):
        """Index of the first rise after each wake."""
        return [next(index for index, rise in enumerate(self.rises) if rise > stop)
                for _, stop in self.sleeps]


def slice_sleep():
    """Far column from a long sleep, then two entries with a clock edge blocked.

    The run starts asleep at the settled level of a long sleep. After each
    wake rows 15 and 14 are read, the row whose far cell holds 1 first,
    because dout is held low through sleep and wake and so the first read
    drives an edge. Each later entry has a write of the inverse data on the
    inputs and a clk rise just after the sleep rise, which must not write.
    """
    image = checkerboard_image(inverse=True)
    rows = sorted((ROWS - 1, ROWS - 2), key=lambda row: -((image[row] >> SLEEP_COLUMN) & 1))
    reads = [Cycle(False, row) for row in rows]
    cycles, rises, inputs_at, sleeps = [], [], [], []

    def wake_and_read(wake):
        for number, cycle in enumerate(reads):
            rise = wake + WAKE + number * PERIOD
            inputs_at.append(wake + NS if number == 0 else rises[-1] + HOLD)
            cycles.append(cycle)
            rises.append(rise)

    def enter(lead, row, length):
        blocked = rises[-1] + PERIOD
        cycles.append(Cycle(True, row, image[row] ^ 0xFFFF))
        inputs_at.append(rises[-1] + HOLD)
        rises.append(blocked)
        sleeps.append((blocked - lead, blocked - lead + length))
        return sleeps[-1][1]

    sleeps.append((0.0, LONG_SLEEP))
    wake_and_read(LONG_SLEEP)
    wake_and_read(enter(ENTRY_LEAD, rows[0], SHORT_SLEEP))
    wake_and_read(enter(SHORTEST_LEAD, rows[1], LAST_SLEEP))
    short_start, short_stop = sleeps[1]
    return SleepRun(cycles=tuple(cycles), rises=tuple(rises), inputs_at=tuple(inputs_at),
                    sleeps=tuple(sleeps), long_sleep=(0.0, LONG_SLEEP - NS),
                    retention=(short_start + SLEEP_ENTRY, short_stop - NS),
                    stop=rises[-1] + PERIOD + 2 * NS, image=tuple(image))


# ---------------------------------------------------------------- expected data
def expected(cycles, image):
    """Read words by cycle index, and the array image after the last cycle."""
    memory = list(image)
    reads = {}
    for index, cycle in enumerate(cycles):
        if not 0 <= cycle.row < ROWS or not 0 <= cycle.word <= 0xFFFF:
            raise ValueError(f"cycle {index}: row or word out of range")
        if cycle.write:
            memory[cycle.row] = cycle.word
        else:
            reads[index] = memory[cycle.row]
    return reads, memory


def rise_time(index):
    return FIRST_RISE + index * PERIOD


def stop_time(cycles):
    return rise_time(len(cycles)) + 2e-9


def bench_stop(name):
    if name == "slice_sleep":
        return slice_sleep().stop
    cycles, _ = SEQUENCES[name]()
    extra = tail(name, cycles)
    return extra.stop if extra else stop_time(cycles)


def all_cycles(name):
    """The regular cycles of a bench followed by those of its tail."""
    cycles, image = SEQUENCES[name]()
    extra = tail(name, cycles)
    return cycles + list(extra.cycles if extra else ()), image


# ---------------------------------------------------------------- stimulus
def input_levels(cycle, columns=range(COLUMNS)):
    levels = {"we": int(cycle.write)}
    levels.update({f"addr{bit}": (cycle.row >> bit) & 1 for bit in range(4)})
    levels.update({f"din{bit}": (cycle.word >> bit) & 1 for bit in columns})
    return levels


def pwl(points):
    text = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({text})"


def source(pin, points):
    """A pin's PWL source behind its 1 kohm source resistance."""
    return [f"vin_{pin} src_{pin} 0 {pwl(points)}", f"rin_{pin} src_{pin} {pin} 1k"]


def clock_points(rises, delay=0.0):
    """clk (delay 0) or sae (delay SAE_DELAY) pulses that fall at each rise + PERIOD/2."""
    points = [(0.0, 0)]
    for rise in rises:
        high, low = rise + delay, rise + PERIOD / 2
        points += [(high - EDGE / 2, 0), (high + EDGE / 2, 1), (low - EDGE / 2, 1), (low + EDGE / 2, 0)]
    return points


def level_points(changes, initial):
    """Steps of one pin: `changes` are (time, level) in time order."""
    points, level = [(0.0, initial)], initial
    for when, after in changes:
        if after != level:
            points += [(when, level), (when + EDGE, after)]
            level = after
    return points


def stimulus(name):
    cycles, image = SEQUENCES[name]()
    extra = tail(name, cycles)
    columns = bench_columns(name)
    pins = list(input_levels(cycles[0], columns))
    lines = [
        "* " + "=" * 76,
        f"* {name}.stim.spice  inputs and initial cells of the {name} bench",
        "* " + "=" * 76,
        "* Generated by measure/stimulus.py from measure/pattern.py; do not edit.",
        "",
    ]

    # inputs of each cycle HOLD after the rise before it
    changes = {pin: [] for pin in pins}
    for index in range(1, len(cycles)):
        for pin, level in input_levels(cycles[index], columns).items():
            changes[pin].append((rise_time(index - 1) + HOLD, level))
    rises = [rise_time(index) for index in range(len(cycles))]
    if extra:
        for pin in pins:
            changes[pin].append((rise_time(len(cycles) - 1) + HOLD, 0))
        for cycle, when in zip(extra.cycles, extra.inputs_at):
            for pin, level in input_levels(cycle, columns).items():
                changes[pin].append((when, level))
        for pin in pins:
            changes[pin].append((extra.rises[-1] + HOLD, extra.final_inputs))
        changes = {pin: sorted(steps, key=lambda step: step[0]) for pin, steps in changes.items()}
        rises += list(extra.rises)
    else:
        rises.append(rise_time(len(cycles)))

    lines.append("* clock and sense enable, 1 kohm sources with 100 ps edges")
    for pin, points in (("clk", clock_points(rises)), ("sae", clock_points(rises, SAE_DELAY))):
        lines += source(pin, points)
    lines.append("")
    lines.append("* inputs")
    for pin in pins:
        points = level_points(changes[pin], input_levels(cycles[0], columns)[pin])
        lines += source(pin, points)
    sleep = []
    for start, stop in (extra.sleeps if extra else ()):
        sleep += [(start, 1), (stop, 0)]
    lines += source("sleep", level_points(sleep, 0))
    lines += ["", "* initial cells"] + initial_cells(image, "xsram.xarray", columns)
    lines.append("")
    return "\n".join(lines)


def initial_cells(image, array, columns=range(COLUMNS)):
    """.ic lines that start the cells of `array` in the state of `image`."""
    one, zero = f"{INITIAL_ONE_V:g}", "0"
    lines = []
    for row in range(ROWS):
        for column in columns:
            bit = (image[row] >> column) & 1
            lines.append(f".ic v({array}.xc{row}_{column}.q)={one if bit else zero} "
                         f"v({array}.xc{row}_{column}.qb)={zero if bit else one}")
    return lines


def low_nodes(image, array, columns=range(COLUMNS)):
    """.ic lines that hold the low storage node of each cell at 0."""
    lines = []
    for row in range(ROWS):
        for column in columns:
            side = "qb" if (image[row] >> column) & 1 else "q"
            lines.append(f".ic v({array}.xc{row}_{column}.{side})=0")
    return lines


def sleep_stimulus():
    """Inputs, sleep and initial cells of the slice_sleep bench.

    The operating point holds the low node of each cell at 0 and leaves
    the high node free, so it settles at vddc and vddc at its long-sleep
    level. A high node held at a set level would drive vddc through the
    cell's pull-up, and a nodeset alone lets gmin stepping take every cell
    to its metastable point.
    """
    run = slice_sleep()
    columns = [SLEEP_COLUMN]
    pins = list(input_levels(run.cycles[0], columns))
    lines = [
        "* " + "=" * 76,
        "* slice_sleep.stim.spice  inputs, sleep and initial cells of the slice_sleep bench",
        "* " + "=" * 76,
        "* Generated by measure/stimulus.py from measure/pattern.py; do not edit.",
        "",
    ]
    changes = {pin: [] for pin in pins}
    for cycle, when in zip(run.cycles, run.inputs_at):
        for pin, level in input_levels(cycle, columns).items():
            changes[pin].append((when, level))
    for pin in pins:
        changes[pin].append((run.rises[-1] + HOLD, 0))

    lines.append("* clock and sense enable, 1 kohm sources with 100 ps edges")
    for pin, points in (("clk", clock_points(run.rises)), ("sae", clock_points(run.rises, SAE_DELAY))):
        lines += source(pin, points)
    lines += ["", "* inputs, low through the first sleep"]
    for pin in pins:
        lines += source(pin, level_points(changes[pin], 0))
    steps = []
    for start, stop in run.sleeps[1:]:
        steps.append((start - EDGE / 2, 1))
        steps.append((stop - EDGE / 2, 0))
    first_wake = run.sleeps[0][1] - EDGE / 2
    lines += ["", "* sleep, high from the start"]
    lines += source("sleep", level_points([(first_wake, 0)] + steps, 1))
    lines += ["", "* initial cells"]
    lines += low_nodes(run.image, "xsram.xarray", columns)
    lines.append("")
    return "\n".join(lines)


def standby_cells():
    """Initial cells of the leakage bench, whose array is a top-level instance."""
    lines = [
        "* " + "=" * 76,
        "* leakage.ic.spice  initial checkerboard of the leakage bench",
        "* " + "=" * 76,
        "* Generated by measure/stimulus.py from measure/pattern.py; do not edit.",
        "",
    ]
    return "\n".join(lines + initial_cells(checkerboard_image(), "xarray") + [""])


def final_cells(columns=range(COLUMNS), name="cells_final"):
    """Saves the storage nodes of `columns` and prints their last values to cells.txt."""
    lines = [
        "* " + "=" * 76,
        f"* {name}.spice  final state of the bitcells",
        "* " + "=" * 76,
        "* Generated by measure/stimulus.py from measure/pattern.py; do not edit.",
        "* Include it after the deck's own control block, which runs the transient.",
        "",
    ]
    for row in range(ROWS):
        nodes = " ".join(f"v(xsram.xarray.xc{row}_{column}.q) v(xsram.xarray.xc{row}_{column}.qb)"
                         for column in columns)
        lines.append(f".save {nodes}")
    lines += ["", ".control", "let last = length(time) - 1", "echo \"\" > cells.txt"]
    for row in range(ROWS):
        for column in columns:
            cell = f"xsram.xarray.xc{row}_{column}"
            lines.append(f"let q = v({cell}.q)[last]")
            lines.append(f"let qb = v({cell}.qb)[last]")
            lines.append(f"echo \"cell {row} {column} $&q $&qb\" >> cells.txt")
    lines += [".endc", ""]
    return "\n".join(lines)
