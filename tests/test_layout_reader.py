import math
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from magic_command import magic
from mocra.readers import layout, layout_reader

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reader"

# Every array the cases need, drawn by the tiler in one Magic run. A swap
# entry exchanges two cells of the requested pattern before the layout is drawn.
ARRAYS = (
    ("res_unit -rows 3 -cols 3 -groups {A 4 B 5}", ""),
    ("res_unit -rows 2 -cols 3 -groups {A 3 B 3} -connect parallel -name res_par_r2c3", ""),
    ("cap_unit -rows 2 -cols 3 -groups {A 3 B 3}", ""),
    ("npair_unit -rows 3 -cols 3 -groups {A 4 B 5}", ""),
    ("ppair_unit -rows 2 -cols 3 -groups {A 3 B 3}", ""),
    ("nmirror_finger -rows 3 -cols 3 -groups {A 4 B 5}", ""),
    ("pmirror_finger -rows 2 -cols 3 -groups {A 3 B 3}", ""),
    ("ppair_long -rows 2 -cols 3 -groups {A 3 B 3}", ""),
    ("nmirror_long -rows 3 -cols 3 -groups {A 4 B 5}", ""),
    ("pmirror_long -rows 2 -cols 2 -groups {A B} -dummies 1", ""),
    ("res_unit -rows 8 -cols 8 -groups {A 32 B 32}", ""),
    ("res_unit -rows 2 -cols 2 -name res_one_r2c2", ""),
    ("res_unit -rows 2 -cols 2 -groups {A B} -dummies 1", ""),
    ("nmirror_finger -rows 2 -cols 2 -groups {A B} -dummies 1", ""),
    ("npair_unit -rows 3 -cols 3 -groups {A 4 B 5} -dummies 1 -shield {DA DB} -name npair_shield_r3c3d1", ""),
    ("res_unit -rows 2 -cols 4 -groups {A 3 B 5} -name res_a3b5", ""),
    ("res_unit -rows 2 -cols 4 -groups {A 5 B 3} -name res_a5b3", ""),
    ("res_unit -rows 2 -cols 4 -groups {A 3 B 5} -order row -name res_row_a3b5", ""),
    ("res_unit -rows 2 -cols 4 -groups {A 5 B 3} -order row -name res_row_a5b3", ""),
    ("res_unit -rows 3 -cols 3 -groups {A 4 B 5} -name res_swap", "0 1"),
    ("nmirror_finger -rows 3 -cols 3 -groups {A 4 B 5} -name nmirror_swap", "0 1"),
)
CORRECT = {
    "res_r3c3": "A 4 and B 5",
    "res_par_r2c3": "A 3 and B 3",
    "cap_r2c3": "A 3 and B 3",
    "npair_r3c3": "A 4 and B 5",
    "ppair_r2c3": "A 3 and B 3",
    "nmirror_r3c3": "A 4 and B 5",
    "pmirror_r2c3": "A 3 and B 3",
    "ppair_long_r2c3": "A 3 and B 3",
    "nmirror_long_r3c3": "A 4 and B 5",
    "pmirror_long_r2c2d1": "A 2 and B 2",
    "res_r8c8": "A 32 and B 32",
    "res_one_r2c2": "A 4",
    "res_r2c2d1": "A 2 and B 2",
    "nmirror_r2c2d1": "A 2 and B 2",
    "npair_shield_r3c3d1": "A 4 and B 5",
    "res_a3b5": "A 3 and B 5",
    "res_a5b3": "A 5 and B 3",
}

BUILD = """lappend auto_path {root}/tcl
package require mocra

rename ::mocra::order_cells ::mocra::order_cells_requested
proc ::mocra::order_cells {{order groups rows cols}} {{
    set cells [::mocra::order_cells_requested $order $groups $rows $cols]
    if {{$::swap ne ""}} {{
        lassign $::swap first second
        set held [lindex $cells $first]
        lset cells $first [lindex $cells $second]
        lset cells $second $held
    }}
    return $cells
}}
rename ::mocra::centroid_misses ::mocra::centroid_misses_requested
proc ::mocra::centroid_misses {{cells rows cols}} {{
    if {{$::swap ne ""}} {{
        return {{}}
    }}
    ::mocra::centroid_misses_requested $cells $rows $cols
}}

set code 0
foreach {{call swap}} {{{calls}}} {{
    set ::swap $swap
    if {{[catch {{mocra::tile {{*}}$call -out {{{out}}}}} message]}} {{
        puts "reader build: $call: $message"
        set code 1
    }}
}}
if {{$code}} {{
    exit 1
}}
quit -noprompt
"""


@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    calls = " ".join(f"{{{call}}} {{{swap}}}" for call, swap in ARRAYS)
    script = out / "build.tcl"
    script.write_text(BUILD.format(root=ROOT, calls=calls, out=out))
    result = subprocess.run(f"{magic()} {script} < /dev/null", shell=True, cwd=out,
                            capture_output=True, text=True, timeout=300)
    built = sorted(path.stem for path in (out / "gds").glob("*.gds"))
    assert result.returncode == 0 and len(built) == len(ARRAYS), result.stdout[-3000:] + result.stderr[-2000:]
    return out


# HELPERS
def read(capsys, *argv):
    code = layout_reader.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def stage(arrays, folder, name, place_from=None):
    for kind in ("gds", "place"):
        (folder / kind).mkdir(parents=True, exist_ok=True)
    shutil.copy(arrays / "gds" / f"{name}.gds", folder / "gds")
    text = (arrays / "place" / f"{place_from or name}.place").read_text()
    if place_from:
        text = text.replace(place_from, name)
    (folder / "place" / f"{name}.place").write_text(text)
    return folder / "gds" / f"{name}.gds"


def edit_gds(path, change):
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == path.stem)
    change(top)
    library.write_gds(str(path))


def edit_place(path, old, new):
    place = path.parent.parent / "place" / f"{path.stem}.place"
    text = place.read_text()
    assert old in text
    place.write_text(text.replace(old, new, 1))


def requested(arrays, name):
    cells = {}
    for line in (arrays / "place" / f"{name}.place").read_text().splitlines():
        words = line.split()
        if words and words[0] == "unit":
            cells[(int(words[1]), int(words[2]))] = words[3]
    return cells


def unit_references(top, leaf):
    # Rows and columns by rank of the references' own boxes, which a mirrored
    # pair unit shares with an unmirrored one.
    references = [reference for reference in top.references if reference.cell.name == leaf]
    lefts = sorted({round(reference.bounding_box()[0][0], 3) for reference in references})
    bottoms = sorted({round(reference.bounding_box()[0][1], 3) for reference in references})
    return {(bottoms.index(round(reference.bounding_box()[0][1], 3)),
             lefts.index(round(reference.bounding_box()[0][0], 3))): reference for reference in references}


def remove_units(top, cells, bridge=False):
    found = unit_references(top, "res_unit")
    for cell in cells:
        reference = found[cell]
        x, y = reference.origin
        top.remove(reference)
        if bridge:
            # metal1 across the two heads, so that the chain closes over the gap
            top.add(gdstk.rectangle((x + 0.325, y + 0.42), (x + 0.675, y + 13.08), layer=68, datatype=20))


def flip_units(top, cells):
    found = unit_references(top, "npair_unit")
    for cell in cells:
        reference = found[cell]
        (x0, y), (x1, _) = reference.bounding_box()
        if reference.x_reflection:
            reference.origin, reference.rotation, reference.x_reflection = (x0, reference.origin[1]), 0, False
        else:
            reference.origin, reference.rotation, reference.x_reflection = (x1, reference.origin[1]), math.pi, True


def ring_piece(top, cell, x, y):
    return next(reference for reference in top.references if reference.cell.name == cell
                and abs(reference.origin[0] - x) < 1e-6 and abs(reference.origin[1] - y) < 1e-6)


def far_top(top):
    return max(reference.origin[1] for reference in top.references if reference.cell.name == "ptap_corner")


def serpentine_neighbours(cells, rows, cols, group, cell):
    walk = [(row, step if row % 2 == 0 else cols - 1 - step) for row in range(rows) for step in range(cols)]
    chain = [place for place in walk if cells[place] == group]
    index = chain.index(cell)
    return chain[index - 1], chain[index + 1]


def where(cell):
    return f"row {cell[0]} col {cell[1]}"


# CORRECT ARRAYS
@pytest.mark.parametrize("name", sorted(CORRECT))
def test_a_correct_array_passes_every_check(arrays, capsys, name):
    code, out, err = read(capsys, arrays / "gds" / f"{name}.gds")
    assert (code, err) == (0, [])
    assert [line.split(":")[0] for line in out] == ["guard ring", "unit order", "unit count"]
    assert out[0].startswith(f"guard ring: {name} ") and " ring closed, 4 corners and " in out[0]
    assert "at the least residual" in out[1] or "not gated" in out[1]
    assert out[2].startswith(f"unit count: {name} has the units requested, {CORRECT[name]}, counted ")
    dummies = 12 if name.endswith("r2c2d1") else 16 if name.endswith("r3c3d1") else 0
    assert out[2].endswith(f", {dummies} dummies left out" if dummies else ", no dummies")


def test_every_array_is_read_in_one_call(arrays, capsys):
    code, out, err = read(capsys, *[arrays / "gds" / f"{name}.gds" for name in sorted(CORRECT)])
    assert (code, err, len(out)) == (0, [], 3 * len(CORRECT))


@pytest.mark.parametrize("check,title", [("ring", "guard ring"), ("order", "unit order"), ("count", "unit count")])
def test_one_check_runs_alone(arrays, capsys, check, title):
    code, out, err = read(capsys, arrays / "gds" / "res_r8c8.gds", "--check", check)
    assert (code, err, len(out)) == (0, [], 1)
    assert out[0].startswith(f"{title}: res_r8c8 ")


def test_the_pair_groups_are_told_by_mirroring(arrays, capsys):
    code, out, _ = read(capsys, arrays / "gds" / "npair_r3c3.gds", "--check", "count")
    assert code == 0 and "by mirroring" in out[0]


def test_another_order_is_not_gated(arrays, capsys):
    code, out, err = read(capsys, arrays / "gds" / "res_row_a3b5.gds", "--check", "order")
    assert (code, err) == (0, [])
    assert out == ["unit order: res_row_a3b5 holds its row pattern of 8 units, "
                   "residual A (-0.5000, -0.5000), B (0.3000, 0.3000) pitches, not gated"]


def test_the_command_line_gives_the_exit_code(arrays, tmp_path):
    good = subprocess.run([sys.executable, "-m", "mocra.readers.layout_reader", str(arrays / "gds" / "res_r8c8.gds")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0 and len(good.stdout.splitlines()) == 3
    bad = subprocess.run([sys.executable, "-m", "mocra.readers.layout_reader", str(tmp_path / "gds" / "none.gds")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert bad.returncode == 1
    assert bad.stderr == f"layout_reader: {tmp_path}/gds/none.gds: no such GDS file\n"


def test_the_placement_file_can_be_named(arrays, capsys, tmp_path):
    place = tmp_path / "elsewhere.place"
    shutil.copy(arrays / "place" / "cap_r2c3.place", place)
    code, out, _ = read(capsys, arrays / "gds" / "cap_r2c3.gds", "--place", place)
    assert code == 0 and len(out) == 3
    code, _, err = read(capsys, arrays / "gds" / "cap_r2c3.gds", arrays / "gds" / "res_r3c3.gds", "--place", place)
    assert code == 1 and err == ["layout_reader: --place names the placement of one GDS, not of several"]


# UNIT ORDER
def test_a_swapped_pair_of_pair_units_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "npair_r3c3")
    cells = requested(arrays, "npair_r3c3")
    assert (cells[(0, 0)], cells[(0, 1)]) == ("B", "A")
    edit_gds(gds, lambda top: flip_units(top, [(0, 0), (0, 1)]))
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == ["layout_reader: unit order: npair_r3c3 has B and A swapped at row 0 col 0 and row 0 col 1"]
    assert [line.split(":")[0] for line in out] == ["guard ring", "unit count"]


def test_a_pair_drain_on_the_wrong_net_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "npair_r3c3")

    def cross(top):
        for label in top.labels:
            label.text = {"DA": "DB", "DB": "DA"}.get(label.text, label.text)

    edit_gds(gds, cross)
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == ["layout_reader: unit order: npair_r3c3: pin DA of the unit at row 0 col 0 reaches DB, not DA"]
    assert [line.split(":")[0] for line in out] == ["guard ring", "unit count"]


@pytest.mark.parametrize("name,good", [("res_swap", "res_r3c3"), ("nmirror_swap", "nmirror_r3c3")])
def test_a_swapped_pair_drawn_by_the_tiler_fails(arrays, capsys, tmp_path, name, good):
    gds = stage(arrays, tmp_path, name, place_from=good)
    code, _, err = read(capsys, gds, "--check", "order")
    assert code == 1
    assert err == [f"layout_reader: unit order: {name} has B and A swapped at row 0 col 0 and row 0 col 1"]

    # against the placement it was drawn to, the pattern holds and only its centroid misses
    code, out, err = read(capsys, arrays / "gds" / f"{name}.gds", "--check", "order", "--check", "count")
    assert code == 1 and out[0].startswith(f"unit count: {name} has the units requested, A 4 and B 5,")
    assert err == [f"layout_reader: unit order: {name} has group A off centre in x by 0.2500 pitches, "
                   f"0.2500 past its least of 0.0000"]


@pytest.mark.parametrize("name,message", [
    ("res_row_a3b5", "group A off centre in x by 0.5000 pitches, 0.3333 past its least of 0.1667"),
    ("res_row_a5b3", "group B off centre in x by 0.5000 pitches, 0.3333 past its least of 0.1667"),
])
def test_an_off_centre_group_fails_for_the_worst_group(arrays, capsys, tmp_path, name, message):
    gds = stage(arrays, tmp_path, name)
    edit_place(gds, "order row", "order centroid")
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: unit order: {name} has {message}"]
    assert len(out) == 2


def test_a_lost_label_leaves_the_order_undecided(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "nmirror_r3c3")
    edit_gds(gds, lambda top: top.remove(*[label for label in top.labels if label.text == "B_G"]))
    code, _, err = read(capsys, gds, "--check", "order")
    assert code == 1
    assert err == ["layout_reader: unit order: nmirror_r3c3: pin G of the unit at row 0 col 0 "
                   "reaches no labelled net"]


def test_a_unit_off_the_grid_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "cap_r2c3")
    moved = []

    def shift(top):
        reference = unit_references(top, "cap_unit")[(1, 1)]
        reference.origin = (reference.origin[0] + 0.3, reference.origin[1])
        moved.append(reference.origin)

    edit_gds(gds, shift)
    code, _, err = read(capsys, gds, "--check", "order")
    x, y = (layout.um(value) for value in moved[0])
    assert code == 1 and len(err) == 1
    assert err[0].startswith(f"layout_reader: unit order: cap_r2c3 has a unit at x {x} um y {y} um "
                             f"off the 2x3 grid of 8.6 um by ")


# GUARD RING
def test_a_missing_edge_piece_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r8c8")
    edit_gds(gds, lambda top: top.remove(ring_piece(top, "ptap_edge", 11.5, far_top(top))))
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == ["layout_reader: guard ring: res_r8c8 has no edge piece at x 12.0 um on the top side"]
    assert [line.split(":")[0] for line in out] == ["unit order", "unit count"]


def test_quiet_prints_only_the_failure(arrays, capsys, tmp_path):
    code, out, err = read(capsys, arrays / "gds" / "res_r8c8.gds", "--check", "ring", "--quiet")
    assert (code, out, err) == (0, [], [])
    gds = stage(arrays, tmp_path, "res_r8c8")
    edit_gds(gds, lambda top: top.remove(ring_piece(top, "ptap_edge", 11.5, far_top(top))))
    code, out, err = read(capsys, gds, "--check", "ring", "--quiet")
    assert (code, out) == (1, [])
    assert err == ["layout_reader: guard ring: res_r8c8 has no edge piece at x 12.0 um on the top side"]


def test_a_missing_side_piece_names_its_side(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "cap_r2c3")
    edit_gds(gds, lambda top: top.remove(ring_piece(top, "ptap_edge", 0.0, 3.5)))
    code, _, err = read(capsys, gds, "--check", "ring")
    assert code == 1
    assert err == ["layout_reader: guard ring: cap_r2c3 has no edge piece at y 3.0 um on the left side"]


def test_a_missing_corner_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "npair_r3c3")
    edit_gds(gds, lambda top: top.remove(ring_piece(top, "ptap_corner", 0.0, far_top(top))))
    code, _, err = read(capsys, gds, "--check", "ring")
    assert code == 1
    assert err == ["layout_reader: guard ring: npair_r3c3 has no corner piece at the top-left corner"]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_first_gap_along_the_ring_is_named(arrays, capsys, tmp_path, reverse):
    gds = stage(arrays, tmp_path, "res_r3c3")

    def cut(top):
        top.remove(ring_piece(top, "ptap_corner", 0.0, far_top(top)))
        top.remove(ring_piece(top, "ptap_edge", 2.5, 0.0))
        if reverse:
            references = list(top.references)
            top.remove(*references)
            top.add(*reversed(references))

    edit_gds(gds, cut)
    code, _, err = read(capsys, gds, "--check", "ring")
    assert code == 1
    assert err == ["layout_reader: guard ring: res_r3c3 has no edge piece at x 3.0 um on the bottom side, "
                   "and 1 more piece is missing"]


# UNIT COUNT
def test_a_series_group_one_unit_short_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r8c8")
    cells = requested(arrays, "res_r8c8")
    cell = (2, 2)
    assert cells[cell] == "A"
    before, after = serpentine_neighbours(cells, 8, 8, "A", cell)
    edit_gds(gds, lambda top: remove_units(top, [cell]))
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: unit order: res_r8c8 has no unit at {where(cell)}, where A was requested",
                   f"layout_reader: unit count: res_r8c8 has 31 units of group A along its chain, 32 requested, "
                   f"and its chain breaks between {where(before)} and {where(after)}"]
    assert [line.split(":")[0] for line in out] == ["guard ring"]


def test_a_series_chain_that_skips_a_unit_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r8c8")
    edit_gds(gds, lambda top: remove_units(top, [(2, 2)], bridge=True))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == ["layout_reader: unit count: res_r8c8 has 31 units of group A along its chain, 32 requested"]


@pytest.mark.parametrize("short_a,short_b,message", [
    (1, 2, "30 units of group B along its chain, 32 requested"),
    (2, 1, "30 units of group A along its chain, 32 requested"),
])
def test_the_group_furthest_off_its_count_is_named(arrays, capsys, tmp_path, short_a, short_b, message):
    gds = stage(arrays, tmp_path, "res_r8c8")
    cells = requested(arrays, "res_r8c8")
    take = [cell for cell in sorted(cells) if cells[cell] == "A"][1:1 + short_a]
    take += [cell for cell in sorted(cells) if cells[cell] == "B"][1:1 + short_b]
    edit_gds(gds, lambda top: remove_units(top, take, bridge=True))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == [f"layout_reader: unit count: res_r8c8 has {message}"]


@pytest.mark.parametrize("name,group,count", [("res_a3b5", "A", 3), ("res_a5b3", "B", 3)])
def test_unequal_groups_are_counted_for_the_right_group(arrays, capsys, tmp_path, name, group, count):
    code, out, _ = read(capsys, arrays / "gds" / f"{name}.gds")
    assert code == 0 and len(out) == 3
    gds = stage(arrays, tmp_path, name)
    cells = requested(arrays, name)
    cell = next(cell for cell in sorted(cells) if cells[cell] == group)
    edit_gds(gds, lambda top: remove_units(top, [cell], bridge=True))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == [f"layout_reader: unit count: {name} has {count - 1} units of group {group} "
                   f"along its chain, {count} requested"]


def test_a_chain_without_its_label_is_undecided(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r8c8")
    edit_gds(gds, lambda top: top.remove(*[label for label in top.labels if label.text == "B_A"]))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == ["layout_reader: unit count: res_r8c8 has no label B_A"]


# DUMMIES
def test_dummies_asked_for_and_not_drawn_fail(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "nmirror_r3c3")
    edit_place(gds, "dummies 0 -", "dummies 1 ndummy\npin ndummy TIE 0.73 3.005 metal1")
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == ["layout_reader: unit count: nmirror_r3c3 has 0 dummy units, 16 requested in 1 ring of ndummy"]
    assert [line.split(":")[0] for line in out] == ["guard ring", "unit order"]


@pytest.mark.parametrize("name,leaf", [("nmirror_r2c2d1", "ndummy"), ("res_r2c2d1", "res_unit")])
def test_a_missing_dummy_fails(arrays, capsys, tmp_path, name, leaf):
    gds = stage(arrays, tmp_path, name)

    def remove_dummy(top):
        # the lowest reference of the leaf is always in the dummy ring
        references = [reference for reference in top.references if reference.cell.name == leaf]
        top.remove(min(references, key=lambda reference: reference.bounding_box()[0][1]))

    edit_gds(gds, remove_dummy)
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: unit count: {name} has 11 dummy units, 12 requested in 1 ring of {leaf}"]
    assert [line.split(":")[0] for line in out] == ["guard ring", "unit order"]


def test_a_dummy_off_the_ring_net_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "nmirror_r2c2d1")

    def cut_tie(top):
        dummy = min((reference for reference in top.references if reference.cell.name == "ndummy"),
                    key=lambda reference: reference.origin)
        x, y = dummy.origin[0] + 0.73, dummy.origin[1] + 3.005
        vias = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (68, 44)
                and polygon.contain((x, y))]
        assert len(vias) == 1
        top.remove(*vias)

    edit_gds(gds, cut_tie)
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1 and len(err) == 1
    assert err[0].startswith("layout_reader: unit count: nmirror_r2c2d1 has the ndummy at x ")
    assert err[0].endswith(" with pin TIE on an unlabelled net, not on VSS")


# FILES
def test_a_missing_gdstk_fails(arrays, capsys, monkeypatch):
    monkeypatch.setattr(layout_reader, "gdstk", None)
    code, out, err = read(capsys, arrays / "gds" / "res_r3c3.gds")
    assert (code, out) == (1, [])
    assert err == ["layout_reader: gdstk is not installed, run make requirements"]


def test_a_missing_gds_fails(capsys, tmp_path):
    code, out, err = read(capsys, tmp_path / "gds" / "res_r2c2.gds")
    assert (code, out) == (1, [])
    assert err == [f"layout_reader: {tmp_path}/gds/res_r2c2.gds: no such GDS file"]


def test_a_missing_placement_file_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r3c3")
    (tmp_path / "place" / "res_r3c3.place").unlink()
    code, _, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: {tmp_path}/place/res_r3c3.place: no such placement file"]


def test_a_gds_without_the_cell_fails(arrays, capsys, tmp_path):
    (tmp_path / "gds").mkdir()
    shutil.copy(arrays / "gds" / "res_r3c3.gds", tmp_path / "gds" / "res_r4c4.gds")
    code, _, err = read(capsys, tmp_path / "gds" / "res_r4c4.gds")
    assert code == 1
    assert err == [f"layout_reader: {tmp_path}/gds/res_r4c4.gds: holds no cell res_r4c4"]


def test_a_garbled_gds_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r3c3")
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    code, _, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: {gds}: garbled GDS, gdstk cannot read it (Error reading input file.)"]
    gds.write_text("res_r3c3\n")
    code, _, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: {gds}: garbled GDS, it does not begin with a GDSII header record"]


@pytest.mark.parametrize("case,message", [
    ("unknown_line.place", "line 9: not a placement line: 'colour red'"),
    ("bad_rows.place", "line 5: 'three' is not a whole number of at least 1: 'rows three'"),
    ("short_pin.place", "line 15: a pin line takes 5 values, not 4: 'pin res_unit B 0.5 metal1'"),
    ("twice.place", "line 7: a second order line: 'order row'"),
    ("no_units.place", "no unit line"),
    ("wrong_total.place", "the groups hold 8 units, a 3x3 array holds 9"),
    ("unit_outside.place", "a unit at row 3 col 0 lies outside the 3x3 array"),
    ("other_cell.place", "describes cell res_r2c2, the GDS's top cell is res_r3c3"),
])
def test_a_garbled_placement_file_fails(arrays, capsys, tmp_path, case, message):
    gds = stage(arrays, tmp_path, "res_r3c3")
    place = tmp_path / "place" / "res_r3c3.place"
    shutil.copy(CASES / case, place)
    code, out, err = read(capsys, gds)
    assert (code, out) == (1, [])
    assert err == [f"layout_reader: {place}: {message}"]


def test_a_binary_placement_file_fails(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "res_r3c3")
    place = tmp_path / "place" / "res_r3c3.place"
    place.write_bytes(b"cell res_r3c3\n\0\1\2")
    code, _, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: {place}: holds NUL bytes, so it is no text placement file"]


@pytest.mark.parametrize("line,message", [
    ("dummies one ndummy", "'one' is not a whole number of at least 0"),
    ("dummies 1 -", "dummies take a leaf, and no dummies take -"),
])
def test_a_garbled_dummies_line_fails(arrays, capsys, tmp_path, line, message):
    gds = stage(arrays, tmp_path, "nmirror_r3c3")
    edit_place(gds, "dummies 0 -", line)
    code, _, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: {tmp_path}/place/nmirror_r3c3.place: line 12: {message}: '{line}'"]


def test_dummies_without_the_pins_of_their_leaf_fail(arrays, capsys, tmp_path):
    gds = stage(arrays, tmp_path, "nmirror_r2c2d1")
    place = tmp_path / "place" / "nmirror_r2c2d1.place"
    place.write_text("".join(line for line in place.read_text().splitlines(keepends=True)
                             if not line.startswith("pin ndummy ")))
    code, _, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: {place}: no pin line of the dummy leaf ndummy"]
