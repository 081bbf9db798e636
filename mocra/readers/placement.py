import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from mocra.readers.layout import CONDUCTORS, RING_TYPES, ReaderError, place_name, read_text


# PLACEMENT FILE
@dataclass
class Placement:
    path: Path
    cell: str = ""
    leaf: str = ""
    kind: str = ""
    rows: int = 0
    cols: int = 0
    order: str = ""
    connect: str = ""
    ring_type: str = ""
    ring_net: str = ""
    shared: tuple = ()
    mirrored: str = ""
    groups: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)  # of the leaf
    cell_pins: dict = field(default_factory=dict)  # of the leaf and the dummy leaf
    units: dict = field(default_factory=dict)
    dummies: int = 0
    dummy_leaf: str = ""

    @property
    def dummy_pins(self):
        return self.cell_pins.get(self.dummy_leaf, {})

    def prefix(self, group):
        return f"{group}_" if len(self.groups) > 1 else ""

    @property
    def paired(self):
        # every pin shared, so only the mirroring tells the groups apart
        return all(pin in self.shared for pin in self.pins)

    @property
    def dummy_count(self):
        if self.dummies == 0:
            return 0
        return (self.rows + 2 * self.dummies) * (self.cols + 2 * self.dummies) - self.rows * self.cols


NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
GROUP = re.compile(r"^[A-Za-z][A-Za-z0-9]*$")
COUNT = re.compile(r"^[0-9]+$")
SINGLE = ("cell", "leaf", "kind", "rows", "cols", "order", "connect", "ring", "shared", "mirrored", "dummies")
REQUIRED = ("cell", "leaf", "kind", "rows", "cols", "order", "connect", "ring", "shared", "mirrored")
ARITY = {"cell": 1, "leaf": 1, "kind": 1, "rows": 1, "cols": 1, "order": 1, "connect": 1, "ring": 2,
         "mirrored": 1, "group": 2, "pin": 5, "unit": 3, "dummies": 2}


def parse_place(text, path):
    place = Placement(Path(path))
    seen = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        key, values = words[0], words[1:]

        def garbled(reason):
            return ReaderError(f"{path}: line {number}: {reason}: {line!r}")

        if key not in SINGLE and key not in ("group", "pin", "unit"):
            raise garbled("not a placement line")
        if key in SINGLE:
            if key in seen:
                raise garbled(f"a second {key} line")
            seen.add(key)
        if key != "shared" and len(values) != ARITY[key]:
            raise garbled(f"a {key} line takes {ARITY[key]} values, not {len(values)}")

        def count(word, least=0):
            if not COUNT.match(word) or int(word) < least:
                raise garbled(f"{word!r} is not a whole number of at least {least}")
            return int(word)

        def name(word, pattern=NAME):
            if not pattern.match(word):
                raise garbled(f"{word!r} is not a plain name")
            return word

        if key == "cell":
            place.cell = name(values[0])
        elif key == "leaf":
            place.leaf = name(values[0])
        elif key == "kind":
            if values[0] not in ("res", "cap", "mos"):
                raise garbled(f"unknown kind {values[0]!r}")
            place.kind = values[0]
        elif key in ("rows", "cols"):
            setattr(place, key, count(values[0], 1))
        elif key == "order":
            if values[0] not in ("centroid", "interleave", "row"):
                raise garbled(f"unknown order {values[0]!r}")
            place.order = values[0]
        elif key == "connect":
            if values[0] not in ("series", "parallel", "-"):
                raise garbled(f"unknown connection {values[0]!r}")
            place.connect = values[0]
        elif key == "ring":
            kind, net = values
            if kind not in RING_TYPES + ("none",):
                raise garbled(f"unknown ring type {kind!r}")
            if (kind == "none") != (net == "-"):
                raise garbled("a ring takes a net, and no ring takes -")
            place.ring_type = kind
            place.ring_net = "" if net == "-" else name(net)
        elif key == "shared":
            place.shared = tuple(name(word) for word in values)
        elif key == "mirrored":
            place.mirrored = "" if values[0] == "-" else name(values[0], GROUP)
        elif key == "group":
            group = name(values[0], GROUP)
            if group in place.groups:
                raise garbled(f"group {group} is given twice")
            place.groups[group] = count(values[1], 1)
        elif key == "pin":
            leaf, pin, x, y, layer = values
            pins = place.cell_pins.setdefault(name(leaf), {})
            if pin in pins:
                raise garbled(f"pin {pin} of {leaf} is given twice")
            if layer not in CONDUCTORS or layer == "capm":
                raise garbled(f"unknown pin layer {layer!r}")
            try:
                point = (float(x), float(y))
            except ValueError:
                raise garbled("the pin's place is not two numbers") from None
            if not all(math.isfinite(value) for value in point):
                raise garbled("the pin's place is not two numbers")
            pins[name(pin)] = (point[0], point[1], layer)
        elif key == "unit":
            row, col, group = count(values[0]), count(values[1]), values[2]
            if (row, col) in place.units:
                raise garbled(f"a second unit at {place_name(row, col)}")
            place.units[(row, col)] = name(group, GROUP)
        elif key == "dummies":
            place.dummies = count(values[0])
            if (place.dummies == 0) != (values[1] == "-"):
                raise garbled("dummies take a leaf, and no dummies take -")
            place.dummy_leaf = "" if values[1] == "-" else name(values[1])

    place.pins = place.cell_pins.get(place.leaf, {})
    missing = [key for key in REQUIRED if key not in seen]
    for key, present in (("group", place.groups), ("pin", place.pins), ("unit", place.units)):
        if not present:
            missing.append(key)
    if missing:
        raise ReaderError(f"{path}: no {', '.join(missing)} line")
    check_place(place)
    return place


def check_place(place):
    path = place.path
    for cell in place.cell_pins:
        if cell not in (place.leaf, place.dummy_leaf):
            raise ReaderError(f"{path}: pin lines of {cell}, which is neither the leaf nor the dummy leaf")
    if place.dummies and not place.dummy_pins:
        raise ReaderError(f"{path}: no pin line of the dummy leaf {place.dummy_leaf}")
    total = place.rows * place.cols
    if sum(place.groups.values()) != total:
        raise ReaderError(f"{path}: the groups hold {sum(place.groups.values())} units, "
                          f"a {place.rows}x{place.cols} array holds {total}")
    for (row, col), group in place.units.items():
        if row >= place.rows or col >= place.cols:
            raise ReaderError(f"{path}: a unit at {place_name(row, col)} lies outside the "
                              f"{place.rows}x{place.cols} array")
        if group not in place.groups:
            raise ReaderError(f"{path}: the unit at {place_name(row, col)} is of group {group}, "
                              f"which has no group line")
    if len(place.units) != total:
        raise ReaderError(f"{path}: {len(place.units)} unit lines for a {place.rows}x{place.cols} array")
    for group, count in place.groups.items():
        listed = sum(1 for value in place.units.values() if value == group)
        if listed != count:
            raise ReaderError(f"{path}: group {group} has {listed} unit lines, its group line asks {count}")
    for pin in place.shared:
        if pin not in place.pins:
            raise ReaderError(f"{path}: shared port {pin} is no pin of {place.leaf}")
    if place.mirrored and place.mirrored not in place.groups:
        raise ReaderError(f"{path}: mirrored group {place.mirrored} has no group line")
    if place.kind == "res":
        if place.connect == "-":
            raise ReaderError(f"{path}: a res leaf takes connect series or parallel, not -")
        if set(place.pins) != {"A", "B"}:
            raise ReaderError(f"{path}: a res leaf must have pins A and B, not {' '.join(place.pins)}")
    elif place.connect != "-":
        raise ReaderError(f"{path}: connect {place.connect} applies to res leaves only")
    if place.paired and len(place.groups) > 1:
        if len(place.groups) != 2 or not place.mirrored:
            raise ReaderError(f"{path}: every pin of {place.leaf} is shared, so its groups can only be "
                              f"told apart by mirroring, which takes two groups and one mirrored")
    if place.dummies and not place.ring_net:
        raise ReaderError(f"{path}: dummies are wired to the ring's net, and there is no ring")


def read_place(path):
    return parse_place(read_text(path, "placement file"), path)
