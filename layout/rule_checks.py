#!/usr/bin/env python3
# ============================================================================
# rule_checks.py  antenna, density and implant checks of the drawn cells
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
OUT_DIR = ROOT / "build" / "rule_checks"
CELLS = ("bitcell", "colhead", "array16x16", "core16x16")
LEAVES = ("rowdec", "wlsense", "colio", "sense", "ctrl", "inreg", "sleepctl", "assist_ref")
IMPLANT_CELLS = CELLS + LEAVES + ("sram16x16",)

BOUNDARY = (235, 4)
DENSITY_LAYERS = ("li1", "m1", "m2", "m3", "m4", "m5")


class CheckError(Exception):
    pass


def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(pdk_root, "sky130A", "libs.tech", *parts)
    if not path.is_file():
        raise CheckError(f"kit file {path} is missing")
    return path


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- density report
def parse_rdb(path):
    """Items of a KLayout report database, grouped by category."""
    text = read_text(path, "report")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise CheckError(f"report {path} is not valid XML ({error})") from None
    if root.tag != "report-database":
        raise CheckError(f"report {path} is not a KLayout report database")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise CheckError(f"report {path} has no categories or no items section")

    found = {}
    for category in categories.findall("category"):
        name = category.findtext("name")
        if not name:
            raise CheckError(f"report {path} has a category without a name")
        found[name] = []

    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in found:
            raise CheckError(f"report {path} has an item in undeclared category '{name}'")
        values = [value.text or "" for value in item.iter("value")]
        found[name].append((item.findtext("cell") or "", values))
    return found


# Every layer's clear-area fraction is logged by the deck.  Without a
# boundary shape the deck divides by zero and logs NaN or -Infinity yet
# still writes a clean report, so a value that is missing or not a fraction
# fails the check.
DENSITY_LINE = re.compile(r"^(\w+)_ca_density is (\S+)\s*$")


def parse_density_log(path):
    clear = {}
    for line in read_text(path, "density log").splitlines():
        match = DENSITY_LINE.match(line)
        if not match:
            continue
        layer, value = match.groups()
        try:
            fraction = float(value)
        except ValueError:
            raise CheckError(f"{path}: {layer} clear-area density '{value}' is not a number") from None
        if not math.isfinite(fraction) or not 0.0 <= fraction <= 1.0:
            raise CheckError(f"{path}: {layer} clear-area density {value} is not a fraction, "
                             "so the deck saw no boundary area")
        if layer in clear:
            raise CheckError(f"{path}: {layer} clear-area density is logged twice")
        clear[layer] = fraction

    missing = [layer for layer in DENSITY_LAYERS if layer not in clear]
    if missing:
        raise CheckError(f"{path}: no clear-area density for {', '.join(missing)}")
    return clear


# ---------------------------------------------------------------- antenna log
def rect_um(text, unit):
    numbers = [int(value) for value in re.findall(r"-?\d+", text)]
    if len(numbers) != 4:
        raise CheckError(f"cannot read a rectangle from '{text}'")
    return tuple(round(value * unit, 4) for value in numbers)


def parse_antenna_log(path):
    """Antenna violations from a Magic antennacheck run in debug mode."""
    lines = read_text(path, "antenna log").splitlines()

    unit = None
    feedback = None
    started = finished = False
    violations = []
    cell = ""
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        if line.startswith("internal_unit_um "):
            unit = float(line.split()[1])
        elif line.startswith("feedback_count "):
            feedback = int(line.split()[1])
        elif line == "Running antenna checks.":
            started = True
        elif line == "antennacheck finished.":
            finished = True
        elif line.startswith("Cell: "):
            cell = line[len("Cell: "):]
        elif line.startswith("Antenna violation detected at plane "):
            block = [text.strip() for text in lines[index + 1:index + 4]]
            expected = ("Effective antenna ratio ", "Gate rect ", "Antenna rect ")
            if len(block) < 3 or not all(text.startswith(head) for text, head in zip(block, expected)):
                raise CheckError(f"{path}: antenna violation at line {index + 1} is cut short")
            ratio = re.match(r"Effective antenna ratio (\S+) > limit (\S+)$", block[0])
            if not ratio or unit is None:
                raise CheckError(f"{path}: cannot read the antenna ratio at line {index + 2}")
            violations.append({
                "cell": cell,
                "plane": line.rsplit(" ", 1)[1],
                "ratio": float(ratio.group(1)),
                "limit": float(ratio.group(2)),
                "gate": rect_um(block[1][len("Gate rect "):], unit),
                "antenna": rect_um(block[2][len("Antenna rect "):], unit),
            })
            cell = ""
            index += 3
        index += 1

    if unit is None or not started or not finished or feedback is None:
        raise CheckError(f"{path}: antennacheck did not run to its end")

    # Magic marks every violation with feedback, so feedback without a
    # logged violation is a result this parser cannot place.
    if feedback and not violations:
        raise CheckError(f"{path}: {feedback} feedback entries but no logged antenna violation")
    return violations


# ---------------------------------------------------------------- implant enclosure
# The kit's rules nsd.5a and psd.5a: nsdm (psdm) reaches 0.125 um past every
# edge of an n+ (p+) diffusion or tap, except an edge that butts diffusion or
# tap of the other type. The kit's KLayout deck installed here has no such
# rule, and Magic's rules derive the implants from the device types, so
# neither sees a drawn implant that stops short.
ENCLOSURE = 0.125
IMPLANT_LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def implant(gds, cell):
    """Places where a diffusion or tap edge has less than ENCLOSURE of its own
    implant beyond it, as (rule, x, y) in um at the middle of the shortfall."""
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError("the klayout Python module is not installed") from None
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} cannot be read: {error}") from None
    if not layout.has_cell(cell):
        raise CheckError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)

    def region(name):
        index = layout.find_layer(db.LayerInfo(*IMPLANT_LAYERS[name]))
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    active = (region("diff") + region("tap")).merged()
    nsdm, psdm = region("nsdm"), region("psdm")
    if (active & (nsdm + psdm)).is_empty():
        raise CheckError(f"{cell} has no diffusion or tap under an implant")

    step = round(ENCLOSURE / layout.dbu)
    places = []
    for rule, own, other in (("nsd.5a", nsdm, psdm), ("psd.5a", psdm, nsdm)):
        doped = (active & own).merged()
        butting = (active & other).merged().edges()
        short = (doped.edges() - butting).extended_out(step) - own
        for polygon in short.merged().each():
            centre = polygon.bbox().to_dtype(layout.dbu).center()
            places.append((rule, round(centre.x, 4), round(centre.y, 4)))
    return sorted(places)


# ---------------------------------------------------------------- runs
def run(command, log, cwd=None):
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, cwd=cwd).returncode
        except FileNotFoundError:
            raise CheckError(f"{command[0]} is not installed") from None
    if status != 0:
        raise CheckError(f"{command[0]} ended with status {status}, see {log}")


def with_boundary(gds, cell, out):
    """Copy of the cell with a boundary shape over its bounding box."""
    library = gdstk.read_gds(str(gds))
    tops = [top for top in library.top_level() if top.name == cell]
    if not tops:
        raise CheckError(f"{gds} has no top cell {cell}")
    (left, bottom), (right, top) = tops[0].bounding_box()
    layer, datatype = BOUNDARY
    tops[0].add(gdstk.rectangle((left, bottom), (right, top), layer=layer, datatype=datatype))
    library.write_gds(str(out))
    return (right - left) * (top - bottom)


def density(gds, cell, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    bounded = out_dir / f"{cell}.gds"
    report = out_dir / f"{cell}.lyrdb"
    log = out_dir / f"{cell}.log"
    report.unlink(missing_ok=True)

    with_boundary(gds, cell, bounded)
    deck = kit_file("klayout", "drc", "met_min_ca_density.lydrc")
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={bounded}", "-rd", f"report={report}"], log)

    categories = parse_rdb(report)
    clear = parse_density_log(log)
    violations = [(name, item) for name, items in categories.items() for item in items]
    return violations, clear


ANTENNA_SCRIPT = """\
crashbackups stop
drc off
snap internal
gds read {gds}
load {cell} -dereference
select top cell
expand
extract do local
extract no all
extract all
puts "internal_unit_um [cif scale out]"
antennacheck debug
antennacheck
puts "feedback_count [feedback count]"
feedback save {feedback}
quit -noprompt
"""


def antenna(gds, cell, out_dir):
    work = out_dir / cell
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*.ext"):
        stale.unlink()
    log = out_dir / f"{cell}.log"
    script = work / "antenna.tcl"
    script.write_text(ANTENNA_SCRIPT.format(gds=gds, cell=cell, feedback=out_dir / f"{cell}.feedback"))

    magicrc = kit_file("magic", "sky130A.magicrc")
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)], log, cwd=work)

    # An extraction without a single device would pass every gate check.
    extracted = [path.read_text() for path in work.glob("*.ext")]
    if not any(re.search(r"^device ", text, re.M) for text in extracted):
        raise CheckError(f"Magic extracted no device from {cell}, see {log}")
    return parse_antenna_log(log)


# ---------------------------------------------------------------- report
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Kit antenna and density checks on the drawn core cells, and the implant "
                    "enclosure on every drawn cell and the macro.")
    parser.add_argument("cells", nargs="*", default=list(IMPLANT_CELLS))
    args = parser.parse_args(argv)

    failed = False
    dirty = False
    print(f"{'deck':<9}{'cell':<12}{'violations':>10}  detail")
    for cell in args.cells:
        gds = GDS_DIR / f"{cell}.gds"
        decks = ("density", "antenna", "implant") if cell in CELLS else ("implant",)
        for deck in decks:
            try:
                if not gds.is_file():
                    raise CheckError(f"{gds} is missing, run make layout first")
                if deck == "implant":
                    violations = places = [f"{rule} at ({x:g}, {y:g})" for rule, x, y in implant(gds, cell)]
                    detail = f"{ENCLOSURE} um of nsdm and psdm past every diffusion and tap edge"
                elif deck == "density":
                    violations, clear = density(gds, cell, OUT_DIR / "density")
                    detail = "metal density " + " ".join(
                        f"{layer} {1 - clear[layer]:.3f}" for layer in DENSITY_LAYERS)
                    places = [f"{name} over {values}" for name, (_, values) in violations]
                else:
                    violations = antenna(gds, cell, OUT_DIR / "antenna")
                    detail = "plane, ratio and gate (um) listed below" if violations else "every gate net"
                    places = [f"{item['cell'] or cell} plane {item['plane']} ratio {item['ratio']:g} "
                              f"over {item['limit']:g} gate {item['gate']}" for item in violations]
            except CheckError as error:
                print(f"{deck:<9}{cell:<12}{'-':>10}  cannot run: {error}")
                failed = True
                continue
            print(f"{deck:<9}{cell:<12}{len(violations):>10}  {detail}")
            for place in places:
                print(f"{'':<33}{place}")
            dirty |= bool(violations)

    if failed:
        print("rule checks: at least one check could not run", file=sys.stderr)
        return 2
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main())
