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
    """Alternating write and read, new data and a new row each pair."""
    cycles = []
    for pair in range(6):
        row = (5 * pair) % ROWS
        word = checkerboard_word(row, inverse=pair % 2 == 1)
        cycles += [Cycle(True, row, word), Cycle(False, row)]
    return cycles, checkerboard_image(inverse=True)


def trim():
    """Far column at one assist code: checkerboard, inverse read back, checkerboard read back.

    The cells start in the inverse, so every write of column 15 flips its cell.
    """
    cycles = [Cycle(True, row, checkerboard_word(row)) for row in range(ROWS)]
    for inverse in (True, False):
        cycles += [Cycle(True, row, checkerboard_word(row, inverse)) for row in range(ROWS)]
        cycles += [Cycle(False, row) for row in range(ROWS)]
    return cycles, checkerboard_image(inverse=True)


SEQUENCES = {"far_corner": far_corner,
             "checkerboard_first": checkerboard_first, "checkerboard_second": checkerboard_second,
             "power": power,
             "slice_far": far_corner, "trim": trim}

# Benches on the far-column slice, which has the cells and data of these
# columns alone
SLICE_COLUMNS = {"slice_far": [COLUMNS - 1], "trim": [COLUMNS - 1]}


def bench_columns(name):
    return SLICE_COLUMNS.get(name, list(range(COLUMNS)))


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


# ---------------------------------------------------------------- stimulus
def input_levels(cycle, columns=range(COLUMNS)):
    levels = {"we": int(cycle.write)}
    levels.update({f"addr{bit}": (cycle.row >> bit) & 1 for bit in range(4)})
    levels.update({f"din{bit}": (cycle.word >> bit) & 1 for bit in columns})
    return levels


def pwl(points):
    text = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({text})"


def stimulus(name):
    cycles, image = SEQUENCES[name]()
    columns = bench_columns(name)
    pins = list(input_levels(cycles[0], columns))
    lines = [
        "* " + "=" * 76,
        f"* {name}.stim.spice  inputs and initial cells of the {name} bench",
        "* " + "=" * 76,
        "* Generated by measure/stimulus.py from measure/pattern.py; do not edit.",
        "",
    ]
    for pin in pins:
        points = [(0.0, input_levels(cycles[0], columns)[pin])]
        for index in range(1, len(cycles)):
            before = input_levels(cycles[index - 1], columns)[pin]
            after = input_levels(cycles[index], columns)[pin]
            if before != after:
                start = rise_time(index - 1) + HOLD
                points += [(start, before), (start + EDGE, after)]
        lines.append(f"vin_{pin} src_{pin} 0 {pwl(points)}")
        lines.append(f"rin_{pin} src_{pin} {pin} 1k")
    lines.append("vin_sleep src_sleep 0 pwl(0.0000n 0)")
    lines.append("rin_sleep src_sleep sleep 1k")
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
