import argparse
import os
import shlex
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk

from mocra.leaf_values import device, hand_resistance_kohm
from mocra.spice import MeasureError, read_netlist

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
OUT = BUILD / "area"
DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
WIDTH_UM = 0.35
TEMP_C = 27.0
LENGTH_GRID_UM = 0.01  # keeps the half body on the 0.005 um grid
MAGIC_TIMEOUT_S = 300
BOX_TOLERANCE = 0.01
SCRIPT = "references.tcl"
GDS = "references.gds"

# GENERATOR AND KIT RULES
# sky130::sky130_fd_pr__res_xhigh_po_0p35_draw with its defaults: one straight
# segment in a p tap guard ring.
MIN_LENGTH_UM = 0.5
RES_DIFF_SPACING_UM = 0.48
END_SPACING_UM = 0.48
RES_TO_ENDCONT_UM = 1.985
END_CONTACT_UM = 0.19
POLY_SURROUND_UM = 0.08
LENGTH_DELTA_UM = -0.08
CONTACT_UM = 0.17
PSDM_TAP_UM = 0.125  # psd.5a, added around the ring's tap in GDS output


# PLACEMENT FILES
@dataclass(frozen=True)
class Placement:
    cell: str
    leaf: str
    connect: str
    ring: str
    groups: tuple

    @property
    def units(self):
        return sum(count for _, count in self.groups)


KEYS = ("cell", "leaf", "kind", "rows", "cols", "order", "connect", "ring", "shared", "mirrored",
        "dummies", "group", "pin", "unit")
REQUIRED = ("cell", "leaf", "rows", "cols", "connect", "ring")


def positive(word):
    return word.isdigit() and int(word) > 0


def read_text(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: byte 0x{data[error.start]:02x} at offset {error.start} is not UTF-8 text") from error


def parse_place(text, path):
    fields = {}
    groups = []
    units = Counter()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, *words = line.split()
        where = f"{path}:{number}"
        if key not in KEYS:
            raise MeasureError(f"{where}: unknown line {line!r}")
        if key == "group":
            if len(words) != 2 or not positive(words[1]):
                raise MeasureError(f"{where}: a group line is 'group NAME COUNT', not {line!r}")
            if words[0] in dict(groups):
                raise MeasureError(f"{where}: group {words[0]} is given twice")
            groups.append((words[0], int(words[1])))
        elif key == "unit":
            if len(words) != 3 or not (words[0].isdigit() and words[1].isdigit()):
                raise MeasureError(f"{where}: a unit line is 'unit ROW COL GROUP', not {line!r}")
            units[words[2]] += 1
        elif key != "pin":
            if key in fields:
                raise MeasureError(f"{where}: {key} is given twice")
            fields[key] = words

    missing = [key for key in REQUIRED if not fields.get(key)]
    if missing:
        raise MeasureError(f"{path} has no " + ", ".join(missing))
    if fields["connect"] not in (["series"], ["parallel"]):
        raise MeasureError(f"{path}: connect is {' '.join(fields['connect'])}, not series or parallel")
    dummies = fields.get("dummies", ["0", "-"])
    if len(dummies) != 2 or not dummies[0].isdigit() or (dummies[0] == "0") != (dummies[1] == "-"):
        raise MeasureError(f"{path}: a dummies line is 'dummies RINGS CELL', or 'dummies 0 -', "
                           f"not 'dummies {' '.join(dummies)}'")
    if not (positive(fields["rows"][0]) and positive(fields["cols"][0])):
        raise MeasureError(f"{path}: rows and cols must be positive integers")
    if not groups:
        raise MeasureError(f"{path} has no group")
    size = int(fields["rows"][0]) * int(fields["cols"][0])
    if sum(count for _, count in groups) != size:
        raise MeasureError(f"{path}: the groups hold {sum(count for _, count in groups)} units, "
                           f"the array {size}")
    if units != Counter(dict(groups)):
        raise MeasureError(f"{path}: the unit lines give {dict(units)}, the group lines {dict(groups)}")
    return Placement(fields["cell"][0], fields["leaf"][0], fields["connect"][0], fields["ring"][0], tuple(groups))


def read_place(path):
    if not Path(path).exists():
        raise MeasureError(f"{path} is missing")
    return parse_place(read_text(path), path)


# VALUES
def unit_kohm(text, path):
    w_um, l_um = device(text, path, DEVICE)
    if abs(w_um - WIDTH_UM) > 1e-6:
        raise MeasureError(f"{path}: the unit is {w_um:g} um wide, the reference {WIDTH_UM:g} um")
    return hand_resistance_kohm(w_um, l_um, TEMP_C)


def group_values(placement, unit):
    if placement.connect == "series":
        return [(name, count, count * unit) for name, count in placement.groups]
    return [(name, count, unit / count) for name, count in placement.groups]


def reference_length(value_kohm):
    start = hand_resistance_kohm(WIDTH_UM, 1.0, TEMP_C)
    slope = hand_resistance_kohm(WIDTH_UM, 2.0, TEMP_C) - start
    length = round((1.0 + (value_kohm - start) / slope) / LENGTH_GRID_UM) * LENGTH_GRID_UM
    if length < MIN_LENGTH_UM:
        raise MeasureError(f"{value_kohm:.4g} kOhm needs l {length:.2f} um, under the generator's "
                           f"{MIN_LENGTH_UM:g} um")
    return round(length, 2)


def hand_box_um(length_um):
    width = WIDTH_UM + 2 * (RES_DIFF_SPACING_UM + CONTACT_UM + PSDM_TAP_UM)
    ends = 2 * (RES_TO_ENDCONT_UM + END_CONTACT_UM / 2 + POLY_SURROUND_UM)
    height = length_um + 2 * LENGTH_DELTA_UM + ends + 2 * (END_SPACING_UM + CONTACT_UM + PSDM_TAP_UM)
    return width, height


# LAYOUT BOXES
def area(box):
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0)


def size(box):
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0


def union(boxes):
    boxes = [box for box in boxes if box is not None]
    if not boxes:
        return None
    return ((min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)),
            (max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)))


def read_gds(path):
    if not Path(path).exists():
        raise MeasureError(f"{path} is missing")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise MeasureError(f"{path}: gdstk cannot read it ({error})") from error
    return {cell.name: cell for cell in library.cells}


def cell_box(cells, name, path):
    if name not in cells:
        raise MeasureError(f"{path} holds no cell {name}")
    box = cells[name].bounding_box()
    if box is None:
        raise MeasureError(f"{path}: cell {name} is empty")
    return box


def array_boxes(path, placement):
    cells = read_gds(path)
    whole = cell_box(cells, placement.cell, path)
    top = cells[placement.cell]
    pieces = set() if placement.ring == "none" else {f"{placement.ring}_edge", f"{placement.ring}_corner"}

    def name(reference):
        return reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell

    ring = [reference for reference in top.references if name(reference) in pieces]
    if pieces and not ring:
        raise MeasureError(f"{path}: {placement.cell} places no {' or '.join(sorted(pieces))}")
    # Shapes drawn over the ring, such as the VSS port pad and the ring ties,
    # are the ring's, so only what lies off the ring pieces is kept.
    ring_area = [gdstk.rectangle(*reference.bounding_box()) for reference in ring]
    shapes = [*top.polygons, *[polygon for route in top.paths for polygon in route.to_polygons()]]
    kept = gdstk.boolean(shapes, ring_area, "not") if ring_area and shapes else shapes
    inside = [reference.bounding_box() for reference in top.references if name(reference) not in pieces]
    bare = union(inside + [polygon.bounding_box() for polygon in kept])
    if bare is None:
        raise MeasureError(f"{path}: {placement.cell} holds nothing inside its ring")
    return whole, bare


def check_box(name, length, box):
    width, height = size(box)
    hand_width, hand_height = hand_box_um(length)
    for label, found, hand in (("width", width, hand_width), ("height", height, hand_height)):
        if abs(found / hand - 1.0) > BOX_TOLERANCE:
            raise MeasureError(f"{name}: generated {label} {found:.3f} um against {hand:.3f} um by hand, "
                               f"past {100 * BOX_TOLERANCE:g} %")


# MAGIC
def magic_command(environment):
    if environment.get("MAGIC"):
        return shlex.split(environment["MAGIC"])
    if not environment.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    rcfile = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def magic_script(references):
    pairs = " ".join(f"{name} {length:.2f}" for name, length in references)
    return f"""load area_references -silent
set x 0
foreach {{name length}} {{{pairs}}} {{
    set cell [magic::gencell_makecell sky130::{DEVICE} w {WIDTH_UM} l $length]
    set drawn [cellname list property $cell parameters]
    if {{[dict get $drawn w] == {WIDTH_UM} && [dict get $drawn l] == $length}} {{
        cellname rename $cell $name
        box values ${{x}}um 0 ${{x}}um 0
        getcell $name
        set x [expr {{$x + 10}}]
        puts "area: generated $name"
    }}
}}
gds write {GDS}
quit -noprompt
"""


def generate(references, folder, environment, timeout=MAGIC_TIMEOUT_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / GDS).unlink(missing_ok=True)
    (folder / SCRIPT).write_text(magic_script(references))
    command = magic_command(environment)
    try:
        with open(folder / "magic.log", "w") as log:
            result = subprocess.run(command + [SCRIPT], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise MeasureError(f"{command[0]} cannot be run, Magic is needed") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"magic ran past {timeout} s") from error
    if result.returncode != 0:
        raise MeasureError(f"magic exited with {result.returncode}, see {folder}/magic.log")

    # Magic goes on after an error in a script, so every reference must say it was generated.
    said = set(line.split()[-1] for line in (folder / "magic.log").read_text(errors="replace").splitlines()
               if line.startswith("area: generated "))
    missing = [name for name, _ in references if name not in said]
    if missing:
        raise MeasureError(f"magic generated no {', '.join(missing)}, see {folder}/magic.log")
    cells = read_gds(folder / GDS)
    boxes = {}
    for name, length in references:
        boxes[name] = cell_box(cells, name, folder / GDS)
        check_box(name, length, boxes[name])
    return boxes


# REPORT
@dataclass(frozen=True)
class Row:
    array: str
    group: str
    value_kohm: float
    tiled_um2: float
    bare_um2: float
    generated_um2: float

    @property
    def ratio(self):
        return self.tiled_um2 / self.generated_um2


def read_arrays(gds, place, spice):
    paths = sorted(Path(gds).glob("res_*.gds"))
    if not paths:
        raise MeasureError(f"{gds} holds no res_*.gds, build the arrays first")
    arrays, others = [], []
    for path in paths:
        name = path.stem
        placement = read_place(Path(place) / f"{name}.place")
        if placement.cell != name:
            raise MeasureError(f"{Path(place) / f'{name}.place'} is for array {placement.cell}, not {name}")
        # the reference is drawn at res_unit's width, so other resistor leaves are named and left out
        if placement.leaf != "res_unit":
            others.append(f"{name} ({placement.leaf})")
            continue
        emitted = Path(spice) / f"{name}.spice"
        if not emitted.exists():
            raise MeasureError(f"{emitted} is missing")
        unit = unit_kohm(read_netlist(emitted), emitted)
        whole, bare = array_boxes(path, placement)
        arrays.append((placement, unit, whole, bare))
    if not arrays:
        raise MeasureError(f"{gds} holds no res_unit array, build the arrays first")
    return arrays, others


def reference_name(placement, group):
    return f"ref_{placement.cell}_{group}"


def report(arrays, folder, environment):
    references = [(reference_name(placement, group), reference_length(value))
                  for placement, unit, _, _ in arrays for group, _, value in group_values(placement, unit)]
    boxes = generate(references, folder, environment)

    rows = []
    for placement, unit, whole, bare in arrays:
        for group, count, value in group_values(placement, unit):
            share = count / placement.units
            rows.append(Row(placement.cell, group, value, area(whole) * share, area(bare) * share,
                            area(boxes[reference_name(placement, group)])))
    return rows, references, boxes


def table(rows):
    lines = ["| array | group | value (kOhm) | tiled area (um2) | generated area (um2) | ratio | "
             "tiled area without ring (um2) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.array} | {row.group} | {row.value_kohm:.2f} | {row.tiled_um2:.1f} | "
                     f"{row.generated_um2:.1f} | {row.ratio:.2f} | {row.bare_um2:.1f} |")
    return "\n".join(lines)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python3 -m mocra.readers.area_report")
    parser.add_argument("--gds", type=Path, default=BUILD / "gds")
    parser.add_argument("--place", type=Path, default=BUILD / "place")
    parser.add_argument("--spice", type=Path, default=BUILD / "spice")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        arrays, others = read_arrays(args.gds, args.place, args.spice)
        rows, references, boxes = report(arrays, args.out, environment)
    except MeasureError as error:
        print(f"area_report: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print()
    print("A group's tiled area is its share, by unit count, of the array's box with the ring and any dummies. "
          "The generated "
          f"area is the box of one straight {DEVICE} with the generator's own guard ring, at the group's value "
          f"at tt, {TEMP_C:g} C.")
    name, length = references[0]
    width, height = size(boxes[name])
    hand_width, hand_height = hand_box_um(length)
    print(f"{name}, l {length:.2f} um: generated {width:.3f} um by {height:.3f} um, "
          f"by hand {hand_width:.3f} um by {hand_height:.3f} um")
    if others:
        print(f"Not in the table, as the reference is drawn {WIDTH_UM:g} um wide: {', '.join(others)}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
