from mocra.readers.layout import RESIDUAL_TOLERANCE, ReaderError, place_name, unit_words
from mocra.readers.trace import traced, undecided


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
