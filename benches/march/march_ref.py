# ============================================================================
# march_ref.py  reference March C- and trim over a failure map
# ============================================================================
"""Expected verdicts of the sequencer, worked out from a failure map.

A failure map gives, for each trim code, one token per cell.  The tokens
and what they do to the cell are:

    .       good cell
    W0 W1   a write of its row leaves the cell at 0 / 1
    R0 R1   a read of its row sets the cell to 0 / 1 before sensing
    H0 H1   a write of any other row sets the cell to 0 / 1

Every cell holds 0 at power-up, except the W1 cells of the default code.
The map of the code at the capturing rise applies to each cycle.

Each code of a trim is on the macro's pins for a wait of read cycles, and
the cycle that launches its first write, before that write is taken.  The
first code waits longer, because after power-up or wake the tap starts
at vdd.
"""

from dataclasses import dataclass, field
from pathlib import Path

ROWS = 16
COLUMNS = 16
CODES = 4
DEFAULT_CODE = 1
DEEPEST_CODE = 3
FAR_COLUMN = 15
TOKENS = (".", "W0", "W1", "R0", "R1", "H0", "H1")

# March C-: direction, then (operation, inverse) for each row
MARCH_C_MINUS = (
    ("up",   (("w", 0),)),
    ("up",   (("r", 0), ("w", 1))),
    ("up",   (("r", 1), ("w", 0))),
    ("down", (("r", 0), ("w", 1))),
    ("down", (("r", 1), ("w", 0))),
    ("up",   (("r", 0),)),
)

# trim passes at each code, all ascending
TRIM_PASSES = (("w", 0), ("w", 1), ("r", 1), ("w", 0), ("r", 0))

# reads before the first write of each code of a trim
FIRST_WAIT = 100
CODE_WAIT = 65
LAUNCH = 1


class MapError(ValueError):
    pass


# ---------------------------------------------------------------- failure map
def checkerboard_word(row, inverse=False):
    word = sum(1 << column for column in range(COLUMNS) if (row + column) % 2 == 1)
    return word ^ 0xFFFF if inverse else word


def parse_map(text, name="failure map"):
    """Return tokens[code][row][column] from the text of a failure map."""
    tokens = [None] * CODES
    code = None
    rows = []

    def close_section(line_number):
        if code is not None and len(rows) != ROWS:
            raise MapError(f"{name}: code {code} has {len(rows)} rows, not {ROWS} (line {line_number})")

    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split()

        if words[0] == "code":
            close_section(line_number)
            if len(words) != 2 or words[1] not in ("0", "1", "2", "3"):
                raise MapError(f"{name}: line {line_number}: bad section line {stripped!r}")
            code = int(words[1])
            if tokens[code] is not None:
                raise MapError(f"{name}: line {line_number}: code {code} appears twice")
            rows = []
            tokens[code] = rows
            continue

        if code is None:
            raise MapError(f"{name}: line {line_number}: row before the first code line")
        if len(rows) == ROWS:
            raise MapError(f"{name}: line {line_number}: code {code} has more than {ROWS} rows")
        if len(words) != COLUMNS:
            raise MapError(f"{name}: line {line_number}: {len(words)} tokens, not {COLUMNS}")
        unknown = [word for word in words if word not in TOKENS]
        if unknown:
            raise MapError(f"{name}: line {line_number}: unknown token {unknown[0]!r}")

        # tokens are written from column 15 down to column 0
        rows.append(list(reversed(words)))

    close_section("end")
    missing = [code for code in range(CODES) if tokens[code] is None]
    if missing:
        raise MapError(f"{name}: no section for code {missing[0]}")
    return tokens


def read_map(path):
    path = Path(path)
    return parse_map(path.read_text(), path.name)


def masks(tokens, code, row, kind):
    """Mask and value words of one failure kind in one row."""
    mask = value = 0
    for column, token in enumerate(tokens[code][row]):
        if token[0] == kind:
            mask |= 1 << column
            value |= int(token[1]) << column
    return mask, value


def memory_image(tokens):
    """Words for the SystemVerilog model, six a row: W, R and H masks and values."""
    lines = []
    for code in range(CODES):
        lines.append(f"// code {code}")
        for row in range(ROWS):
            words = [word for kind in "WRH" for word in masks(tokens, code, row, kind)]
            lines.append(" ".join(f"{word:04x}" for word in words))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- macro
class Macro:
    def __init__(self, tokens):
        self.tokens = tokens
        self.cells = [masks(tokens, DEFAULT_CODE, row, "W")[1] for row in range(ROWS)]

    def write(self, code, row, word):
        for other in range(ROWS):
            if other == row:
                mask, value = masks(self.tokens, code, row, "W")
                self.cells[row] = (word & ~mask) | value
            else:
                mask, value = masks(self.tokens, code, other, "H")
                self.cells[other] = (self.cells[other] & ~mask) | value

    def read(self, code, row):
        mask, value = masks(self.tokens, code, row, "R")
        self.cells[row] = (self.cells[row] & ~mask) | value
        return self.cells[row]


# ---------------------------------------------------------------- procedures
@dataclass
class MarchResult:
    fail: bool = False
    address: int = 0
    bit: int = 0
    failures: list = field(default_factory=list)   # (element, address, bit) of each failing read
    writes: list = field(default_factory=list)     # (code, address, word)


@dataclass
class TrimResult:
    code: int = DEFAULT_CODE
    no_guard: bool = False
    reject: bool = False
    passed: list = field(default_factory=list)     # (code, passed) of each code tried
    waits: list = field(default_factory=list)      # reads before each code's first write
    writes: list = field(default_factory=list)


def lowest_bit(word):
    return (word & -word).bit_length() - 1


def rows_in(direction):
    return range(ROWS) if direction == "up" else range(ROWS - 1, -1, -1)


def march(macro, code):
    result = MarchResult()
    for element, (direction, operations) in enumerate(MARCH_C_MINUS):
        for row in rows_in(direction):
            for operation, inverse in operations:
                word = checkerboard_word(row, inverse)
                if operation == "w":
                    macro.write(code, row, word)
                    result.writes.append((code, row, word))
                    continue
                mismatch = macro.read(code, row) ^ word
                if mismatch:
                    result.failures.append((element, row, lowest_bit(mismatch)))
    if result.failures:
        _, result.address, result.bit = result.failures[0]
        result.fail = True
    return result


def trim_code_passes(macro, code, writes):
    passed = True
    for operation, inverse in TRIM_PASSES:
        for row in range(ROWS):
            word = checkerboard_word(row, inverse)
            if operation == "w":
                macro.write(code, row, word)
                writes.append((code, row, word))
            elif (macro.read(code, row) ^ word) >> FAR_COLUMN & 1:
                passed = False
    return passed


def trim(macro):
    result = TrimResult()
    for code in range(CODES):
        result.waits.append((CODE_WAIT if code else FIRST_WAIT) + LAUNCH)
        passed = trim_code_passes(macro, code, result.writes)
        result.passed.append((code, passed))
        if passed:
            result.code = min(code + 1, DEEPEST_CODE)
            result.no_guard = code + 1 > DEEPEST_CODE
            return result
    result.code = DEFAULT_CODE
    result.reject = True
    return result
