import math
import os
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from mocra.leaf_values import hand_resistance_kohm
from mocra.readers import area_report
from mocra.spice import MeasureError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "area"
GARBLED = TESTS / "cases" / "garbled"
UNIT = hand_resistance_kohm(0.35, 8.5, 27.0)


def place_text():
    return (CASES / "res_r1c3.place").read_text()


def placement(text=None):
    return area_report.parse_place(text if text is not None else place_text(), "res_r1c3.place")


def environment():
    assert os.environ.get("MAGIC") or os.environ.get("PDK_ROOT"), "MAGIC or PDK_ROOT must be set for Magic"
    return os.environ


# PLACEMENT FILES
def test_a_placement_is_read():
    read = placement()
    assert (read.cell, read.leaf, read.connect, read.ring) == ("res_r1c3", "res_unit", "series", "ptap")
    assert read.groups == (("A", 1), ("B", 2))
    assert read.units == 3


@pytest.mark.parametrize("old, new, message", [
    ("group B 2\n", "group B 2\nstrap A 1\n", "unknown line 'strap A 1'"),
    ("group B 2\n", "group B\n", "'group NAME COUNT'"),
    ("group A 1\n", "group A 0\n", "'group NAME COUNT'"),
    ("group B 2\n", "group B 2\ngroup A 1\n", "group A is given twice"),
    ("connect series\n", "", "has no connect"),
    ("connect series\n", "connect serial\n", "not series or parallel"),
    ("connect series\n", "connect series\nconnect parallel\n", "connect is given twice"),
    ("cols 3\n", "cols 4\n", "the groups hold 3 units, the array 4"),
    ("unit 0 2 B\n", "unit 0 2 A\n", "the unit lines give"),
    ("unit 0 2 B\n", "unit 0 B\n", "'unit ROW COL GROUP'"),
    ("group A 1\ngroup B 2\n", "", "has no group"),
    ("dummies 0 -\n", "dummies 1 -\n", "'dummies RINGS CELL'"),
    ("dummies 0 -\n", "dummies one res_unit\n", "'dummies RINGS CELL'"),
    ("dummies 0 -\n", "dummies 0 -\ndummies 0 -\n", "dummies is given twice"),
])
def test_a_garbled_placement_fails(old, new, message):
    assert old in place_text()
    with pytest.raises(MeasureError, match=message):
        placement(place_text().replace(old, new))


def test_a_missing_placement_fails(tmp_path):
    with pytest.raises(MeasureError, match="none.place is missing"):
        area_report.read_place(tmp_path / "none.place")


def test_a_placement_that_is_no_text_fails():
    with pytest.raises(MeasureError, match="byte 0xb0 at offset 26 is not UTF-8 text"):
        area_report.read_place(GARBLED / "latin1_comment.spice")


# VALUES
def swapped():
    return (place_text().replace("group A 1\ngroup B 2\n", "group A 2\ngroup B 1\n")
            .replace("unit 0 0 B\nunit 0 1 A\nunit 0 2 B\n", "unit 0 0 A\nunit 0 1 B\nunit 0 2 A\n"))


@pytest.mark.parametrize("text, expected", [
    (None, {"A": UNIT, "B": 2 * UNIT}),
    (swapped(), {"A": 2 * UNIT, "B": UNIT}),
])
def test_a_series_group_is_its_units_added(text, expected):
    values = area_report.group_values(placement(text), UNIT)
    assert {name: value for name, _, value in values} == pytest.approx(expected)


@pytest.mark.parametrize("text, expected", [
    (None, {"A": UNIT, "B": UNIT / 2}),
    (swapped(), {"A": UNIT / 2, "B": UNIT}),
])
def test_a_parallel_group_is_its_unit_over_the_count(text, expected):
    parallel = (text or place_text()).replace("connect series", "connect parallel")
    values = area_report.group_values(placement(parallel), UNIT)
    assert {name: value for name, _, value in values} == pytest.approx(expected)


def test_the_unit_is_read_from_the_emitted_netlist():
    text = (CASES / "res_r1c3.spice").read_text()
    assert area_report.unit_kohm(text, "res_r1c3.spice") == pytest.approx(62.18, abs=0.01)
    with pytest.raises(MeasureError, match="no w or l"):
        area_report.unit_kohm(text.replace(" l=8.5", ""), "res_r1c3.spice")


# REFERENCE LENGTH
def test_one_unit_needs_the_unit_length():
    assert area_report.reference_length(UNIT) == pytest.approx(8.5)


@pytest.mark.parametrize("value", [2 * UNIT, 64 * UNIT, UNIT / 7])
def test_the_reference_has_the_value(value):
    length = area_report.reference_length(value)
    assert hand_resistance_kohm(0.35, length, 27.0) == pytest.approx(value, rel=0.002)


def test_a_value_under_the_least_length_fails():
    assert area_report.reference_length(hand_resistance_kohm(0.35, 0.5, 27.0)) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="needs l 0.49 um, under the generator's 0.5 um"):
        area_report.reference_length(hand_resistance_kohm(0.35, 0.49, 27.0))


# HAND BOX
def test_the_hand_box_of_the_unit_length():
    # 0.35 body, 0.48 to the ring, 0.17 of tap and 0.125 of psdm on each side;
    # 8.34 of body, two 2.16 ends, then the same 0.775 to the outer edge
    width, height = area_report.hand_box_um(8.5)
    assert (width, height) == pytest.approx((1.9, 14.21))


@pytest.mark.parametrize("width, height", [(1.9 * 1.0101, 14.21), (1.9, 14.21 * 0.9899),
                                           (1.9 / 2, 14.21), (1.9, 14.21 * 2)])
def test_a_generated_box_past_the_hand_box_fails(width, height):
    with pytest.raises(MeasureError, match="by hand"):
        area_report.check_box("ref", 8.5, ((0.0, 0.0), (width, height)))


def test_a_generated_box_inside_the_tolerance_passes():
    area_report.check_box("ref", 8.5, ((0.0, 0.0), (1.9 * 1.0099, 14.21 * 0.9901)))


# ARRAY BOXES
def array_gds(path, ring=True):
    library = gdstk.Library()
    unit = library.new_cell("res_unit")
    unit.add(gdstk.rectangle((0, 0), (1.0, 13.5), layer=235, datatype=4))
    unit.add(gdstk.rectangle((-0.135, 0.22), (1.135, 13.28), layer=79, datatype=20))
    corner = library.new_cell("ptap_corner")
    corner.add(gdstk.rectangle((-0.125, -0.125), (0.625, 0.625), layer=94, datatype=20))
    edge = library.new_cell("ptap_edge")
    edge.add(gdstk.rectangle((-0.125, -0.125), (1.125, 0.625), layer=94, datatype=20))
    top = library.new_cell("res_r1c3")
    for column in range(3):
        top.add(gdstk.Reference(unit, (1.0 + column, 1.0)))
    if ring:
        for x, y in ((0, 0), (4.5, 0), (0, 15.0), (4.5, 15.0)):
            top.add(gdstk.Reference(corner, (x, y)))
        for x in (0.5, 1.5, 2.5, 3.5):
            top.add(gdstk.Reference(edge, (x, 0)), gdstk.Reference(edge, (x, 15.0)))
        for y in range(15):
            top.add(gdstk.Reference(edge, (0.5, 0.5 + y), rotation=math.pi / 2),
                    gdstk.Reference(edge, (5.0, 0.5 + y), rotation=math.pi / 2))
    top.add(gdstk.rectangle((0.15, 0.15), (0.35, 0.35), layer=68, datatype=20))  # VSS pad on the ring
    top.add(gdstk.rectangle((0.5, 0.1), (4.5, 0.4), layer=69, datatype=20))  # tie along the ring's side
    top.add(gdstk.rectangle((0.2, 14.0), (1.0, 14.1), layer=68, datatype=20))  # strap onto the ring
    top.add(gdstk.rectangle((1.0, 14.0), (4.2, 14.2), layer=68, datatype=20))
    library.write_gds(str(path))
    return path


def test_the_array_is_measured_with_and_without_its_ring(tmp_path):
    whole, bare = area_report.array_boxes(array_gds(tmp_path / "res_r1c3.gds"), placement())
    assert area_report.area(whole) == pytest.approx(5.25 * 15.75)
    assert [*bare[0], *bare[1]] == pytest.approx([0.625, 1.0, 4.2, 14.5])


def test_an_array_without_ring_pieces_fails(tmp_path):
    with pytest.raises(MeasureError, match="places no ptap_corner or ptap_edge"):
        area_report.array_boxes(array_gds(tmp_path / "res_r1c3.gds", ring=False), placement())


def test_a_gds_without_the_array_fails(tmp_path):
    renamed = placement(place_text().replace("cell res_r1c3", "cell res_r1c4"))
    with pytest.raises(MeasureError, match="holds no cell res_r1c4"):
        area_report.array_boxes(array_gds(tmp_path / "res_r1c3.gds"), renamed)


@pytest.mark.parametrize("source, message", [("binary.spice", "gdstk cannot read it"), (None, "is missing")])
def test_a_missing_or_garbled_gds_fails(tmp_path, source, message):
    path = tmp_path / "res_r1c3.gds"
    if source:
        shutil.copy(GARBLED / source, path)
    with pytest.raises(MeasureError, match=message):
        area_report.array_boxes(path, placement())


# MAGIC
def fake_magic(tmp_path, script):
    path = tmp_path / "magic"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return {"MAGIC": str(path)}


@pytest.mark.parametrize("script, message", [
    ("exit 0\n", "magic generated no ref_a"),
    ("echo 'area: generated ref_a'\n", "references.gds is missing"),
    ("echo 'area: generated ref_a'\nexit 3\n", "magic exited with 3"),
])
def test_a_failed_generation_fails(tmp_path, script, message):
    with pytest.raises(MeasureError, match=message):
        area_report.generate([("ref_a", 8.5)], tmp_path / "run", fake_magic(tmp_path, script))


def test_magic_that_cannot_be_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be run"):
        area_report.generate([("ref_a", 8.5)], tmp_path / "run", {"MAGIC": str(tmp_path / "none")})


def test_the_generated_boxes_match_the_hand_boxes(tmp_path):
    boxes = area_report.generate([("ref_short", 1.09), ("ref_unit", 8.5)], tmp_path / "run", environment())
    for name, length in (("ref_short", 1.09), ("ref_unit", 8.5)):
        assert area_report.size(boxes[name]) == pytest.approx(area_report.hand_box_um(length), abs=1e-6)


# REPORT
def folders(tmp_path):
    for name in ("gds", "place", "spice"):
        (tmp_path / name).mkdir()
    array_gds(tmp_path / "gds" / "res_r1c3.gds")
    shutil.copy(CASES / "res_r1c3.place", tmp_path / "place")
    shutil.copy(CASES / "res_r1c3.spice", tmp_path / "spice")
    return ["--gds", str(tmp_path / "gds"), "--place", str(tmp_path / "place"),
            "--spice", str(tmp_path / "spice"), "--out", str(tmp_path / "area")]


def test_the_report_shares_the_array_by_units(tmp_path):
    folders(tmp_path)
    arrays, others = area_report.read_arrays(tmp_path / "gds", tmp_path / "place", tmp_path / "spice")
    assert others == []
    rows, _, _ = area_report.report(arrays, tmp_path / "area", environment())
    whole = 5.25 * 15.75
    assert [row.group for row in rows] == ["A", "B"]
    assert [row.value_kohm for row in rows] == pytest.approx([UNIT, 2 * UNIT])
    assert [row.tiled_um2 for row in rows] == pytest.approx([whole / 3, 2 * whole / 3])
    assert rows[0].generated_um2 == pytest.approx(1.9 * 14.21)
    assert rows[1].generated_um2 == pytest.approx(1.9 * (area_report.reference_length(2 * UNIT) + 5.71))
    assert rows[0].ratio == pytest.approx(whole / 3 / (1.9 * 14.21))


def test_an_array_of_another_resistor_leaf_is_named_and_left_out(tmp_path, capsys):
    arguments = folders(tmp_path)
    array_gds(tmp_path / "gds" / "res_wide_r1c3.gds")
    (tmp_path / "place" / "res_wide_r1c3.place").write_text(
        (CASES / "res_r1c3.place").read_text().replace("res_r1c3", "res_wide_r1c3").replace("leaf res_unit", "leaf res_unit_wide"))
    assert area_report.main(arguments, environment()) == 0
    assert capsys.readouterr().out.splitlines()[-1] == \
        "Not in the table, as the reference is drawn 0.35 um wide: res_wide_r1c3 (res_unit_wide)."


def test_main_prints_the_table(tmp_path, capsys):
    assert area_report.main(folders(tmp_path), environment()) == 0
    output = capsys.readouterr().out
    assert "| res_r1c3 | A | 62.18 | 27.6 | 27.0 | 1.02 | 16.1 |" in output
    assert "ref_res_r1c3_A, l 8.50 um: generated 1.900 um by 14.210 um, by hand 1.900 um by 14.210 um" in output


@pytest.mark.parametrize("remove, message", [
    ("place/res_r1c3.place", "res_r1c3.place is missing"),
    ("spice/res_r1c3.spice", "res_r1c3.spice is missing"),
    ("gds/res_r1c3.gds", "holds no res_\\*.gds"),
])
def test_main_ends_in_one_line_when_an_input_is_missing(tmp_path, capsys, remove, message):
    argv = folders(tmp_path)
    (tmp_path / remove).unlink()
    assert area_report.main(argv, {"MAGIC": str(tmp_path / "none")}) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("area_report: ")
    assert re.search(message, error)
