import math
import os
import sys
from contextlib import contextmanager
from dataclasses import dataclass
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


def read_text(path, what):
    return spice.read_text(path, what, ReaderError)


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
