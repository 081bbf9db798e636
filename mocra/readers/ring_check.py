from mocra.readers.layout import RING_CELLS, TOLERANCE_UM, ReaderError, um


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
