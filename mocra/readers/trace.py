from dataclasses import dataclass, field

from mocra.readers.layout import RING_CELLS, TOLERANCE_UM, Instance, ReaderError, place_name, um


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


def traced(layout, place):
    if layout.traced is None or layout.traced[0] is not place:
        layout.traced = (place, trace_units(layout, place))
    return layout.traced[1]
