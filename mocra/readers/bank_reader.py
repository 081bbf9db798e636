"""Reads a trim bank's GDS against the design table: one device for the
fixed part and for each segment, each of the drawn width and body length
that design/banks.tcl gives, the segments stacked with the LSB nearest VG,
and the ring closed. LVS merges no segment here, but it does not compare
resistor bodies, so a segment drawn one LSB short passes it (DR6)."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from mocra import design_values
from mocra.readers import ring_check
from mocra.readers.layout import RING_TYPES, TITLES, TOLERANCE_UM, Layout, ReaderError, read_text, um

PARTS = ("f", "s16", "s8", "s4", "s2", "s1")
STACK = ("s8", "s4", "s2", "s1")
BODY = (66, 13)  # poly resistor marker over the body between the heads
MARKER_EXTRA_UM = 0.16  # the marker reaches 0.08 um into each head, as Magic's extracted l does
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
VALUES = design_values.VALUES


# PLACEMENT FILE
@dataclass
class BankPlace:
    path: Path
    cell: str = ""
    ring_type: str = ""
    ring_net: str = ""
    switch: tuple = ()
    parts: dict = field(default_factory=dict)  # label: (cell, weight, width, length)


def is_bank(text):
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            return line.split()[0] == "bank"
    return False


def parse_bank_place(text, path):
    place = BankPlace(Path(path))
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        key, values = words[0], words[1:]

        def garbled(reason):
            return ReaderError(f"{path}: line {number}: {reason}: {line!r}")

        def numbers(words):
            try:
                found = [float(word) for word in words]
            except ValueError:
                raise garbled("not a number") from None
            if not all(value > 0 and value < 1e4 for value in found):
                raise garbled("a size out of range")
            return found

        if key == "bank" and len(values) == 1 and NAME.match(values[0]) and not place.cell:
            place.cell = values[0]
        elif key == "ring" and len(values) == 2 and values[0] in RING_TYPES and not place.ring_type:
            place.ring_type, place.ring_net = values
        elif key == "switch" and len(values) == 2 and not place.switch:
            place.switch = tuple(numbers(values))
        elif key == "part" and len(values) == 5:
            label, cell, weight = values[0], values[1], values[2]
            if label not in PARTS or label in place.parts:
                raise garbled("an unknown or repeated part")
            if not NAME.match(cell) or not weight.isdigit():
                raise garbled("a part takes a cell name and a whole weight")
            place.parts[label] = (cell, int(weight), *numbers(values[3:]))
        else:
            raise garbled("not a bank placement line")
    missing = [what for what, present in (("bank", place.cell), ("ring", place.ring_type), ("switch", place.switch))
               if not present] + [f"part {label}" for label in PARTS if label not in place.parts]
    if missing:
        raise ReaderError(f"{path}: no {', '.join(missing)} line")
    return place


# DESIGN TABLE
def table(values, name):
    """{label: (weight, width, length)} of one bank from the design values."""
    prefix = f"bank_{name}_"
    try:
        width = values[prefix + "width_um"]
        return {label: (int(values[f"{prefix}{label}_weight"]), width, values[f"{prefix}{label}_length_um"])
                for label in PARTS}
    except KeyError as error:
        raise ReaderError(f"the design values hold no {error.args[0]}; write them with make build") from None


def read_values(path=VALUES):
    return design_values.read_values(path, ReaderError)


# BODIES
def bodies(cell):
    """The resistor bodies in a cell and all below it, paths included, as
    (width, length) in um in the cell's own frame."""
    found = []
    for polygon in cell.get_polygons(include_paths=True, depth=None, layer=BODY[0], datatype=BODY[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x1 - x0, y1 - y0))
    return found


def part_instances(layout, place):
    cells = {instance.cell: [] for instance in layout.instances}
    for instance in layout.instances:
        cells[instance.cell].append(instance)
    found = {}
    for label, (cell, *_) in place.parts.items():
        placed = cells.get(cell, [])
        if len(placed) != 1:
            raise ReaderError(f"{layout.name} places its {label} cell {cell} {len(placed)} times, once is drawn")
        found[label] = placed[0]
    return found


def check_count(layout, place, values):
    name = layout.name
    asked = table(values, name)
    instances = part_instances(layout, place)
    library = {reference.cell.name: reference.cell for reference in layout.top.references}
    # one LSB of body, free of the heads and the switch that every segment carries
    lsb = asked["s2"][2] - asked["s1"][2]
    lines = []
    for label in PARTS:
        weight, width, length = asked[label]
        found = bodies(library[instances[label].cell])
        if len(found) != 1:
            raise ReaderError(f"{name}: the {label} part holds {len(found)} resistor bodies, the table asks one")
        drawn_width, marker_length = found[0]
        drawn_length = marker_length - MARKER_EXTRA_UM
        if abs(drawn_width - width) > TOLERANCE_UM:
            raise ReaderError(f"{name}: the {label} part is {um(drawn_width)} um wide, the table asks {um(width)} um")
        if abs(drawn_length - length) > TOLERANCE_UM:
            short = (length - drawn_length) / lsb
            raise ReaderError(f"{name}: the {label} part is {um(drawn_length)} um long, the table asks "
                              f"{um(length)} um, {abs(short):.2f} LSB {'short' if short > 0 else 'long'}")
        lines.append(f"{label} {um(drawn_length)} um" + (f" ({weight} LSB)" if weight else ""))
    total = len(bodies(layout.top))
    if total != len(PARTS):
        raise ReaderError(f"{name} holds {total} resistor bodies, the table asks {len(PARTS)}")
    return f"{name} has one device a part, as the table asks: " + ", ".join(lines)


def check_order(layout, place, values):
    name = layout.name
    instances = part_instances(layout, place)
    stack = [instances[label] for label in STACK]
    for upper, lower, upper_label, lower_label in zip(stack, stack[1:], STACK, STACK[1:]):
        if upper.box[1] < lower.box[3] - TOLERANCE_UM:
            raise ReaderError(f"{name}: the {upper_label} segment is not above the {lower_label} segment")
    bottom = instances["s1"].box[1]
    for label in ("f", "s16"):
        if abs(instances[label].box[1] - bottom) > TOLERANCE_UM:
            raise ReaderError(f"{name}: the {label} part's foot is not level with the 1 LSB segment's")
    return f"{name} stacks its segments from 8 LSB down to 1 LSB, nearest VG"


def check_ring(layout, place, values):
    return ring_check.check_ring(layout, place)


RUNNERS = {"ring": check_ring, "order": check_order, "count": check_count}


def read_bank(gds, place_path, checks, values_path=VALUES):
    name = Path(gds).stem
    place = parse_bank_place(read_text(place_path, "placement file"), place_path)
    if place.cell != name:
        raise ReaderError(f"{place_path}: describes bank {place.cell}, the GDS's top cell is {name}")
    layout = Layout(gds, name)
    values = read_values(values_path)
    lines, errors = [], []
    for check in checks:
        try:
            lines.append(f"{TITLES[check]}: {RUNNERS[check](layout, place, values)}")
        except ReaderError as error:
            errors.append(f"{TITLES[check]}: {error}")
    return lines, errors
