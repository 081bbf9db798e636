import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mocra import spice

try:
    import gdstk
except ImportError:
    gdstk = None

CHECKS = ("ring", "order", "count")
TITLES = {"ring": "guard ring", "order": "unit order", "count": "unit count"}

TOLERANCE_UM = 0.001  # well inside the 5 nm grid
RESIDUAL_TOLERANCE = 1e-6
GDS_HEADER = b"\x00\x06\x00\x02"


class ReaderError(Exception):
    pass


# KIT LAYERS
# Poly and licon are left out, so that a resistor's two heads and a
# transistor's gate and drain stay apart.
CONDUCTORS = {
    "li1": (67, 20),
    "metal1": (68, 20),
    "metal2": (69, 20),
    "metal3": (70, 20),
    "metal4": (71, 20),
    "metal5": (72, 20),
    "capm": (89, 44),
}
VIAS = (
    ((67, 44), "li1", "metal1"),
    ((68, 44), "metal1", "metal2"),
    ((69, 44), "metal2", "metal3"),
    ((70, 44), "metal3", "metal4"),
    ((71, 44), "metal4", "metal5"),
)
LABEL_LAYERS = {67: "li1", 68: "metal1", 69: "metal2", 70: "metal3", 71: "metal4", 72: "metal5"}
LABEL_TYPES = (5, 16)
BOUNDARY = (235, 4)  # prBoundary, the abutment box Magic writes into every cell
RING_TYPES = ("ptap", "ntap")
RING_CELLS = {f"{kind}_{part}" for kind in RING_TYPES for part in ("corner", "edge")}


def um(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def unit_words(count):
    return f"{count} unit{'' if count == 1 else 's'}"


def place_name(row, col):
    return f"row {row} col {col}"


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


def read_text(path, what):
    return spice.read_text(path, what, ReaderError)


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


# GDS
@contextmanager
def quiet_stderr():
    # gdstk prints its own complaint from C before it raises, so file
    # descriptor 2 is pointed at /dev/null while it reads to keep one line an error.
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 2)
            yield
    finally:
        os.dup2(saved, 2)
        os.close(saved)


@dataclass
class Instance:
    cell: str
    origin: tuple
    matrix: np.ndarray
    box: tuple  # transformed boundary, x0 y0 x1 y1 in um
    size: tuple  # boundary of the cell itself

    def point(self, x, y):
        moved = self.matrix @ np.array([x, y])
        return float(moved[0] + self.origin[0]), float(moved[1] + self.origin[1])

    @property
    def flipped(self):
        return self.matrix[0, 0] < 0

    @property
    def upright(self):
        return self.matrix[0, 1] == 0 and self.matrix[1, 1] > 0

    @property
    def where(self):
        return f"x {um(self.box[0])} um y {um(self.box[1])} um"


class Layout:
    def __init__(self, path, name):
        self.path = Path(path)
        self.name = name
        self.top = read_top(self.path, name)
        self.boundaries = {}
        self.instances = [self.instance(reference) for reference in self.top.references]
        self.network = None
        self.traced = None

    def boundary(self, cell):
        if cell.name not in self.boundaries:
            shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
            if len(shapes) != 1:
                raise ReaderError(f"{self.path}: cell {cell.name} has {len(shapes)} boundaries on "
                                  f"{BOUNDARY[0]}/{BOUNDARY[1]}, the reader places a cell by exactly one")
            (x0, y0), (x1, y1) = shapes[0].bounding_box()
            self.boundaries[cell.name] = (x0, y0, x1, y1)
        return self.boundaries[cell.name]

    def instance(self, reference):
        cell = reference.cell
        if not isinstance(cell, gdstk.Cell):
            raise ReaderError(f"{self.path}: {self.name} places cell {cell}, which the GDS does not hold")
        where = f"x {um(reference.origin[0])} um y {um(reference.origin[1])} um"
        if reference.repetition.size > 1:
            raise ReaderError(f"{self.path}: {self.name} places {cell.name} as an array at {where}, "
                              f"which the reader does not read")
        if abs(reference.magnification - 1.0) > 1e-9:
            raise ReaderError(f"{self.path}: {self.name} places {cell.name} magnified at {where}")
        quarter = round(reference.rotation / (math.pi / 2))
        if abs(reference.rotation - quarter * math.pi / 2) > 1e-9:
            raise ReaderError(f"{self.path}: {self.name} places {cell.name} turned off the right angles at {where}")
        cosine, sine = [(1, 0), (0, 1), (-1, 0), (0, -1)][quarter % 4]
        matrix = np.array([[cosine, -sine], [sine, cosine]]) @ np.diag([1, -1 if reference.x_reflection else 1])
        x0, y0, x1, y1 = self.boundary(cell)
        corners = matrix @ np.array([[x0, x1], [y0, y1]]) + np.array(reference.origin).reshape(2, 1)
        box = (float(corners[0].min()), float(corners[1].min()), float(corners[0].max()), float(corners[1].max()))
        return Instance(cell.name, tuple(reference.origin), matrix, box, (x1 - x0, y1 - y0))

    def trace(self):
        if self.network is None:
            self.network = Network(self)
        return self.network


def read_top(path, name):
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except FileNotFoundError as error:
        raise ReaderError(f"{path}: no such GDS file") from error
    except OSError as error:
        raise ReaderError(f"{path}: cannot be read ({error.strerror})") from error
    if head != GDS_HEADER:
        raise ReaderError(f"{path}: garbled GDS, it does not begin with a GDSII header record")
    try:
        with quiet_stderr():
            library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise ReaderError(f"{path}: garbled GDS, gdstk cannot read it ({error})") from error
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise ReaderError(f"{path}: holds no cell {name}")


# CONNECTIVITY
# The conductors of each layer are merged into regions, vias join the regions
# above and below them, and a net is a set of joined regions.
class Network:
    def __init__(self, layout):
        self.layout = layout
        self.regions = []  # (layer, polygon)
        self.boxes = {}
        self.members = {}
        for layer, (number, datatype) in CONDUCTORS.items():
            shapes = layout.top.get_polygons(depth=None, layer=number, datatype=datatype)
            merged = gdstk.boolean(shapes, [], "or", precision=1e-4) if shapes else []
            first = len(self.regions)
            self.regions.extend((layer, polygon) for polygon in merged)
            self.members[layer] = np.arange(first, len(self.regions))
            self.boxes[layer] = np.array([np.ravel(polygon.bounding_box()) for polygon in merged]).reshape(-1, 4)
        self.parent = list(range(len(self.regions)))

        for (number, datatype), lower, upper in VIAS:
            for via in layout.top.get_polygons(depth=None, layer=number, datatype=datatype):
                (x0, y0), (x1, y1) = via.bounding_box()
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                bottom = lower
                # A via3 inside a capm lands on the capacitor's top plate, not on
                # the metal3 bottom plate beneath it, so it must not join them.
                if lower == "metal3":
                    inside = [self.region("capm", px, py) is not None
                              for px, py in ((x0, y0), (x1, y0), (x0, y1), (x1, y1), (x, y))]
                    if all(inside):
                        bottom = "capm"
                    elif any(inside):
                        raise ReaderError(f"{layout.name}: the via3 at x {um(x)} um y {um(y)} um "
                                          f"straddles a capm edge")
                below, above = self.region(bottom, x, y), self.region(upper, x, y)
                if below is not None and above is not None:
                    self.join(below, above)

        self.labels = {}
        for label in layout.top.labels:
            if label.layer not in LABEL_LAYERS or label.texttype not in LABEL_TYPES:
                continue
            x, y = label.origin
            region = self.region(LABEL_LAYERS[label.layer], x, y)
            if region is None:
                raise ReaderError(f"{layout.name}: label {label.text} at x {um(x)} um y {um(y)} um "
                                  f"sits on no {LABEL_LAYERS[label.layer]}")
            self.labels.setdefault(label.text, set()).add(self.root(region))
        self.names = {}
        for text, roots in sorted(self.labels.items()):
            for root in roots:
                if root in self.names and self.names[root] != text:
                    raise ReaderError(f"{layout.name}: labels {self.names[root]} and {text} sit on one net")
                self.names[root] = text

    def region(self, layer, x, y):
        boxes = self.boxes[layer]
        near = np.nonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3]))[0]
        found = [int(self.members[layer][index]) for index in near
                 if self.regions[self.members[layer][index]][1].contain((x, y))]
        if len(found) > 1:
            raise ReaderError(f"{self.layout.name}: the point x {um(x)} um y {um(y)} um lies on "
                              f"{len(found)} {layer} shapes that only touch")
        return found[0] if found else None

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def net(self, layer, x, y):
        region = self.region(layer, x, y)
        return None if region is None else self.root(region)

    def label_net(self, text):
        roots = self.labels.get(text, set())
        if not roots:
            raise ReaderError(f"{self.layout.name} has no label {text}")
        if len(roots) > 1:
            raise ReaderError(f"{self.layout.name} has label {text} on {len(roots)} separate nets")
        return next(iter(roots))


# UNITS
@dataclass
class Unit:
    instance: Instance
    nets: dict  # pin to net root
    row: int = -1
    col: int = -1
    group: str = ""
    reason: str = ""  # why the group is undecided
    wiring: str = ""  # a pin on the wrong net when the group is decided otherwise

    @property
    def where(self):
        return place_name(self.row, self.col) if self.row >= 0 else self.instance.where


@dataclass
class Trace:
    units: list
    dummies: list
    grid: dict = field(default_factory=dict)
    grid_error: str = ""
    chains: dict = field(default_factory=dict)  # group to (units, break note)
    dummy_fault: str = ""


def units_of(layout, place):
    known = {place.leaf, place.dummy_leaf} | RING_CELLS
    units = []
    for instance in layout.instances:
        if instance.cell not in known:
            raise ReaderError(f"{layout.name} places {instance.cell} at {instance.where}, "
                              f"which is neither the leaf, a dummy nor a ring piece")
        if instance.cell in (place.leaf, place.dummy_leaf):
            units.append(instance)
    return units


def pin_nets(network, instance, pins):
    nets = {}
    for pin, (x, y, layer) in pins.items():
        net = network.net(layer, *instance.point(x, y))
        if net is None:
            raise ReaderError(f"{network.layout.name}: pin {pin} of the {instance.cell} at {instance.where} "
                              f"lands on no {layer}")
        nets[pin] = net
    return nets


# A dummy is a unit of the dummy leaf, or, where the dummy leaf is the leaf
# itself, a unit with every pin on the ring's net.
def trace_units(layout, place):
    network = layout.trace()
    ring_net = network.label_net(place.ring_net) if place.dummies else None
    units, dummies, dummy_fault = [], [], ""
    for instance in units_of(layout, place):
        if instance.cell != place.leaf:
            dummies.append(instance)
            for pin, net in pin_nets(network, instance, place.dummy_pins).items():
                if net != ring_net and not dummy_fault:
                    label = network.names.get(net, "an unlabelled net")
                    dummy_fault = (f"has the {instance.cell} at {instance.where} with pin {pin} on {label}, "
                                   f"not on {place.ring_net}")
            continue
        nets = pin_nets(network, instance, place.pins)
        if ring_net is not None and all(net == ring_net for net in nets.values()):
            dummies.append(instance)
            continue
        units.append(Unit(instance, nets))
    trace = Trace(units, dummies, dummy_fault=dummy_fault)
    locate(trace, place)
    if place.kind == "res" and place.connect == "series":
        group_chains(trace, place, network)
    else:
        for unit in units:
            group_by_labels(unit, place, network)
    return trace


# Index of every value on a grid, and the first value off it. The pitch is
# the step between neighbouring values that puts the most values on a grid of
# at most count places, the smaller step on a tie, so that one moved unit
# cannot set the grid.
def axis(values, count):
    ordered = sorted(values)
    distinct = [ordered[0]]
    for value in ordered[1:]:
        if value - distinct[-1] > TOLERANCE_UM:
            distinct.append(value)
    best = (0, 0.0, distinct[0])
    for pitch in sorted({round(b - a, 6) for a, b in zip(distinct, distinct[1:])}) or [0.0]:
        for base in distinct:
            fits = sum(1 for value in values if fitted(value, base, pitch, count) is not None)
            if fits > best[0]:
                best = (fits, pitch, base)
    _, pitch, base = best
    indices = [fitted(value, base, pitch, count) for value in values]
    odd = next((position for position, index in enumerate(indices) if index is None), None)
    return pitch, indices, odd


def fitted(value, base, pitch, count):
    index = round((value - base) / pitch) if pitch else 0
    if abs(value - base - index * pitch) > TOLERANCE_UM or not 0 <= index < count:
        return None
    return index


# Rows and columns follow from the active units' own boxes, so that the
# dummies' pitch, whatever it is, does not matter.
def locate(trace, place):
    if not trace.units:
        trace.grid_error = "has no unit of its leaf"
        return
    pitch_x, cols, odd_x = axis([unit.instance.box[0] for unit in trace.units], place.cols)
    pitch_y, rows, odd_y = axis([unit.instance.box[1] for unit in trace.units], place.rows)
    if odd_x is not None or odd_y is not None:
        odd = trace.units[min(position for position in (odd_x, odd_y) if position is not None)]
        trace.grid_error = (f"has a unit at {odd.instance.where} off the {place.rows}x{place.cols} grid "
                            f"of {um(pitch_x)} um by {um(pitch_y)} um")
        return
    for unit, row, col in zip(trace.units, rows, cols):
        if (row, col) in trace.grid:
            trace.grid_error = f"has two units at {place_name(row, col)}"
            return
        trace.grid[(row, col)] = unit
    for unit, row, col in zip(trace.units, rows, cols):
        unit.row, unit.col = row, col
    trace.units.sort(key=lambda unit: (unit.row, unit.col))


def decode(label, place):
    if label is None:
        return None, None
    if len(place.groups) == 1:
        return next(iter(place.groups)), label
    group, _, port = label.partition("_")
    if group in place.groups and port in place.pins and port not in place.shared:
        return group, port
    return None, label


def group_by_labels(unit, place, network):
    if place.paired:
        if len(place.groups) == 1:
            unit.group = next(iter(place.groups))
            if unit.instance.flipped:
                unit.wiring = f"the unit at {unit.where} is mirrored, and no group is"
        else:
            other = next(group for group in place.groups if group != place.mirrored)
            unit.group = place.mirrored if unit.instance.flipped else other
    found = set()
    for pin, net in unit.nets.items():
        label = network.names.get(net)
        if pin in place.shared:
            if label != pin and not unit.wiring:
                unit.wiring = f"pin {pin} of the unit at {unit.where} reaches {label or 'an unlabelled net'}, not {pin}"
            continue
        group, port = decode(label, place)
        if group is None or port != pin:
            unit.group = ""
            unit.reason = f"pin {pin} of the unit at {unit.where} reaches {label or 'no labelled net'}"
            return
        found.add(group)
    if len(found) > 1:
        unit.group = ""
        unit.reason = f"the unit at {unit.where} has pins on groups {' and '.join(sorted(found))}"
    elif found:
        unit.group = found.pop()
    if unit.group and not unit.instance.upright:
        unit.wiring = unit.wiring or f"the unit at {unit.where} is turned or upside down"


# SERIES CHAINS
# Each group's chain is walked from its A label through the units, in at one
# head and out at the other, to its B label. A broken chain is walked from
# both ends, so that the count and the place of the break can be given.
def walk(start, stop, heads, network, limit):
    path, net, previous = [], start, None
    while len(path) <= limit:
        if net == stop and path:
            return path, ""
        if path and net in network.names:
            return path, f"runs into {network.names[net]} after {path[-1].where}"
        candidates = [unit for unit in heads.get(net, []) if unit is not previous]
        if not candidates:
            return path, "stops"
        if len(candidates) > 1:
            places = " and ".join(unit.where for unit in candidates)
            return path, f"branches to {places}"
        unit = candidates[0]
        if unit in path:
            return path, f"loops back to {unit.where}"
        path.append(unit)
        previous = unit
        net = unit.nets["B"] if unit.nets["A"] == net else unit.nets["A"]
    return path, f"runs past {limit} units"


def group_chains(trace, place, network):
    heads = {}
    for unit in trace.units:
        if unit.nets["A"] == unit.nets["B"]:
            raise ReaderError(f"{network.layout.name}: the unit at {unit.where} has both heads on one net")
        for pin in ("A", "B"):
            heads.setdefault(unit.nets[pin], []).append(unit)
    limit = len(trace.units)
    owner = {}
    for group in place.groups:
        prefix = place.prefix(group)
        start, stop = network.label_net(prefix + "A"), network.label_net(prefix + "B")
        if start == stop:
            raise ReaderError(f"{network.layout.name}: {prefix}A and {prefix}B sit on one net")
        forward, problem = walk(start, stop, heads, network, limit)
        note = ""
        chain = forward
        if problem:
            backward, _ = walk(stop, start, heads, network, limit)
            chain = forward + [unit for unit in backward if unit not in forward]
            after = forward[-1].where if forward else prefix + "A"
            before = backward[-1].where if backward else prefix + "B"
            if problem == "stops":
                note = f"its chain breaks between {after} and {before}"
            else:
                note = f"its chain from {prefix}A {problem}"
        for unit in chain:
            if id(unit) in owner:
                raise ReaderError(f"{network.layout.name}: the unit at {unit.where} lies on the chains of "
                                  f"{owner[id(unit)]} and {group}")
            owner[id(unit)] = group
            unit.group = group
        trace.chains[group] = (chain, note)
    for unit in trace.units:
        if not unit.group:
            unit.reason = f"the unit at {unit.where} lies on no group's chain"


def undecided(trace):
    for unit in trace.units:
        if not unit.group:
            return unit.reason
    return ""


# GUARD RING
def check_ring(layout, place):
    name = layout.name
    pieces = [instance for instance in layout.instances if instance.cell in RING_CELLS]
    if place.ring_type == "none":
        if pieces:
            raise ReaderError(f"{name} has {len(pieces)} ring pieces, and no ring was requested")
        return f"{name} has no ring, as requested"
    for piece in pieces:
        if not piece.cell.startswith(place.ring_type + "_"):
            raise ReaderError(f"{name} has a {piece.cell} at {piece.where} in its {place.ring_type} ring")
    corner_cell, edge_cell = f"{place.ring_type}_corner", f"{place.ring_type}_edge"
    corners = [piece for piece in pieces if piece.cell == corner_cell]
    edges = [piece for piece in pieces if piece.cell == edge_cell]
    if not edges:
        raise ReaderError(f"{name} has no {edge_cell} in its {place.ring_type} ring")
    length, band = max(edges[0].size), min(edges[0].size)
    for corner in corners:
        x0, y0, x1, y1 = corner.box
        if abs(x1 - x0 - band) > TOLERANCE_UM or abs(y1 - y0 - band) > TOLERANCE_UM:
            raise ReaderError(f"{name} has a {corner_cell} at {corner.where} that is not {um(band)} um square")

    # SLOTS
    left = min(piece.box[0] for piece in pieces)
    bottom = min(piece.box[1] for piece in pieces)
    right = max(piece.box[2] for piece in pieces)
    top = max(piece.box[3] for piece in pieces)
    counts = {}
    for side, span in (("bottom", right - left), ("left", top - bottom)):
        inner = span - 2 * band
        counts[side] = round(inner / length)
        if counts[side] < 1 or abs(inner - counts[side] * length) > TOLERANCE_UM:
            raise ReaderError(f"{name} has {um(inner)} um between the corners of its {side} side, "
                              f"which is no whole number of {um(length)} um edge pieces")
    across, up = counts["bottom"], counts["left"]

    def horizontal(index, y):
        x = left + band + index * length
        return (x, y, x + length, y + band), f"edge piece at x {um(x + length / 2)} um"

    def vertical(index, x):
        y = bottom + band + index * length
        return (x, y, x + band, y + length), f"edge piece at y {um(y + length / 2)} um"

    def corner(x, y, where):
        return (x, y, x + band, y + band), f"corner piece at the {where} corner"

    slots = [(corner(left, bottom, "bottom-left"), corner_cell, "")]
    slots += [(horizontal(index, bottom), edge_cell, " on the bottom side") for index in range(across)]
    slots += [(corner(right - band, bottom, "bottom-right"), corner_cell, "")]
    slots += [(vertical(index, right - band), edge_cell, " on the right side") for index in range(up)]
    slots += [(corner(right - band, top - band, "top-right"), corner_cell, "")]
    slots += [(horizontal(index, top - band), edge_cell, " on the top side") for index in reversed(range(across))]
    slots += [(corner(left, top - band, "top-left"), corner_cell, "")]
    slots += [(vertical(index, left), edge_cell, " on the left side") for index in reversed(range(up))]

    # WALK
    def same(first, second):
        return all(abs(a - b) <= TOLERANCE_UM for a, b in zip(first, second))

    used = set()
    missing = []
    for (box, what), cell, side in slots:
        found = [index for index, piece in enumerate(pieces) if piece.cell == cell and same(piece.box, box)]
        if not found:
            missing.append(f"{what}{side}")
        elif len(found) > 1:
            raise ReaderError(f"{name} has {len(found)} pieces on its {what}{side}")
        used.update(found)
    if missing:
        more = {1: "", 2: ", and 1 more piece is missing"}.get(len(missing), f", and {len(missing) - 1} more are missing")
        raise ReaderError(f"{name} has no {missing[0]}{more}")
    for index, piece in enumerate(pieces):
        if index not in used:
            raise ReaderError(f"{name} has a {piece.cell} at {piece.where} that is out of line with its ring")
    for instance in layout.instances:
        if instance.cell in RING_CELLS:
            continue
        x0, y0, x1, y1 = instance.box
        if (x0 < left + band - TOLERANCE_UM or y0 < bottom + band - TOLERANCE_UM
                or x1 > right - band + TOLERANCE_UM or y1 > top - band + TOLERANCE_UM):
            raise ReaderError(f"{name} has a {instance.cell} at {instance.where} that is not inside its ring")
    return (f"{name} {place.ring_type} ring closed, 4 corners and {2 * (across + up)} edge pieces "
            f"abut around {um(right - left)} um by {um(top - bottom)} um")


# UNIT ORDER
def residuals(trace, place):
    offsets = {}
    for group in place.groups:
        cells = [(unit.row, unit.col) for unit in trace.units if unit.group == group]
        count = len(cells)
        if count == 0:
            continue
        dx = sum(2 * col - (place.cols - 1) for _, col in cells) / (2 * count)
        dy = sum(2 * row - (place.rows - 1) for row, _ in cells) / (2 * count)
        least_x = (count * (place.cols - 1)) % 2 / (2 * count)
        least_y = (count * (place.rows - 1)) % 2 / (2 * count)
        offsets[group] = (dx, dy, least_x, least_y)
    return offsets


def shown_residuals(offsets):
    return ", ".join(f"{group} ({dx:.4f}, {dy:.4f})" for group, (dx, dy, _, _) in offsets.items())


def check_order(layout, place):
    name = layout.name
    trace = traced(layout, place)
    if trace.grid_error:
        raise ReaderError(f"{name} {trace.grid_error}")
    reason = undecided(trace)
    if reason:
        raise ReaderError(f"{name}: {reason}")

    # PATTERN
    differences = []
    for (row, col), asked in sorted(place.units.items()):
        unit = trace.grid.get((row, col))
        if unit is None:
            raise ReaderError(f"{name} has no unit at {place_name(row, col)}, where {asked} was requested")
        if unit.group != asked:
            differences.append(((row, col), asked, unit.group))
    if len(differences) == 2 and differences[0][1:] == (differences[1][2], differences[1][1]):
        (first, asked, found), (second, _, _) = differences
        raise ReaderError(f"{name} has {asked} and {found} swapped at {place_name(*first)} and {place_name(*second)}")
    if differences:
        (row, col), asked, found = differences[0]
        more = f", and {len(differences) - 1} more cells differ" if len(differences) > 1 else ""
        raise ReaderError(f"{name} has group {found} at {place_name(row, col)}, where {asked} was requested{more}")
    for unit in trace.units:
        if unit.wiring:
            raise ReaderError(f"{name}: {unit.wiring}")

    # CENTROID
    offsets = residuals(trace, place)
    residual = shown_residuals(offsets)
    if place.order != "centroid":
        return (f"{name} holds its {place.order} pattern of {unit_words(len(trace.units))}, "
                f"residual {residual} pitches, not gated")
    worst = None
    for group, (dx, dy, least_x, least_y) in offsets.items():
        for axis_name, offset, floor in (("x", dx, least_x), ("y", dy, least_y)):
            departure = abs(offset) - floor
            if abs(departure) > RESIDUAL_TOLERANCE and (worst is None or abs(departure) > abs(worst[0])):
                worst = (departure, group, axis_name, offset, floor)
    if worst:
        departure, group, axis_name, offset, floor = worst
        raise ReaderError(f"{name} has group {group} off centre in {axis_name} by {abs(offset):.4f} pitches, "
                          f"{departure:.4f} past its least of {floor:.4f}")
    return f"{name} holds its centroid pattern of {unit_words(len(trace.units))} at the least residual {residual} pitches"


# UNIT COUNT
def check_count(layout, place):
    name = layout.name
    trace = traced(layout, place)
    reason = undecided(trace)
    if reason:
        raise ReaderError(f"{name}: {reason}")
    failures = []
    for position, (group, asked) in enumerate(place.groups.items()):
        if group in trace.chains:
            chain, note = trace.chains[group]
            found = len(chain)
        else:
            found, note = sum(1 for unit in trace.units if unit.group == group), ""
        if found != asked or note:
            failures.append((abs(found - asked), bool(note), -position, group, found, asked, note))
    if failures:
        _, _, _, group, found, asked, note = max(failures)
        along = " along its chain" if group in trace.chains else ""
        tail = f", and {note}" if note else ""
        raise ReaderError(f"{name} has {unit_words(found)} of group {group}{along}, {asked} requested{tail}")
    if len(trace.dummies) != place.dummy_count:
        rings = f"ring{'s' if place.dummies > 1 else ''} of {place.dummy_leaf}"
        requested = f"{place.dummy_count} requested in {place.dummies} {rings}" if place.dummies else "none requested"
        raise ReaderError(f"{name} has {len(trace.dummies)} dummy units, {requested}")
    if trace.dummy_fault:
        raise ReaderError(f"{name} {trace.dummy_fault}")
    counts = " and ".join(f"{group} {count}" for group, count in place.groups.items())
    how = {"series": "along series chains", "parallel": "between their nets"}.get(place.connect, "by their nets")
    if place.paired and len(place.groups) > 1:
        how = "by mirroring"
    dummies = f"{len(trace.dummies)} dummies left out" if trace.dummies else "no dummies"
    return f"{name} has the units requested, {counts}, counted {how}, {dummies}"


def traced(layout, place):
    if layout.traced is None or layout.traced[0] is not place:
        layout.traced = (place, trace_units(layout, place))
    return layout.traced[1]


# COMMAND LINE
RUNNERS = {"ring": check_ring, "order": check_order, "count": check_count}


def default_place(gds):
    gds = Path(gds)
    return gds.parent.parent / "place" / f"{gds.stem}.place"


def read_array(gds, place_path, checks):
    from mocra import bank_reader
    if Path(gds).exists() and Path(place_path).exists() and bank_reader.is_bank(read_text(place_path, "placement file")):
        return bank_reader.read_bank(gds, place_path, checks)
    name = Path(gds).stem
    layout = Layout(gds, name)
    place = read_place(place_path)
    if place.cell != name:
        raise ReaderError(f"{place_path}: describes cell {place.cell}, the GDS's top cell is {name}")
    lines, errors = [], []
    for check in checks:
        try:
            lines.append(f"{TITLES[check]}: {RUNNERS[check](layout, place)}")
        except ReaderError as error:
            errors.append(f"{TITLES[check]}: {error}")
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.layout_reader")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--place", type=Path, help="placement file, for one GDS only")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run this check only, may be repeated")
    parser.add_argument("--quiet", action="store_true", help="print failures only")
    args = parser.parse_args(argv)
    if gdstk is None:
        print("layout_reader: gdstk is not installed, run make requirements", file=sys.stderr)
        return 1
    if args.place and len(args.gds) > 1:
        print("layout_reader: --place names the placement of one GDS, not of several", file=sys.stderr)
        return 1
    checks = [check for check in CHECKS if check in args.check] if args.check else list(CHECKS)

    failed = 0
    for gds in args.gds:
        place = args.place or default_place(gds)
        try:
            lines, errors = read_array(gds, place, checks)
        except ReaderError as error:
            lines, errors = [], [str(error)]
        except (ValueError, IndexError, KeyError, ArithmeticError) as error:
            lines, errors = [], [f"{gds}: the reader failed ({type(error).__name__}: {error})"]
        for line in lines if not args.quiet else ():
            print(line)
        for error in errors:
            print(f"layout_reader: {error}", file=sys.stderr)
        failed += bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
