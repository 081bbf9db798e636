import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from mocra.readers import bank_reader, layout_reader
from mocra.readers.bank_reader import BODY, ReaderError
from mocra.readers.layout import um

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
BANKS = ("trim_in1", "trim_dac1", "trim_2", "trim_dac2")
NAME = "trim_in1"


# HELPERS
def read(capsys, *argv):
    code = layout_reader.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


@pytest.fixture
def gds(tmp_path):
    for kind, suffix in (("gds", "gds"), ("place", "place")):
        source = BUILD / kind / f"{NAME}.{suffix}"
        assert source.exists(), f"{source} is missing, run make build"
        (tmp_path / kind).mkdir()
        shutil.copy(source, tmp_path / kind)
    return tmp_path / "gds" / f"{NAME}.gds"


@pytest.fixture(scope="module")
def lengths():
    values = bank_reader.read_values()
    return {label: values[f"bank_{NAME}_{label}_length_um"] for label in bank_reader.PARTS}


def edit_gds(path, cell, change):
    library = gdstk.read_gds(str(path))
    change(next(found for found in library.cells if found.name == cell), library)
    library.write_gds(str(path))


def stretch(width=0.0, length=0.0):
    def change(cell, library):
        (marker,) = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BODY]
        (x0, y0), (x1, y1) = marker.bounding_box()
        cell.remove(marker)
        cell.add(gdstk.rectangle((x0, y0), (x1 + width, y1 + length), layer=BODY[0], datatype=BODY[1]))
    return change


def reference(top, cell):
    return next(found for found in top.references if found.cell.name == cell)


# BUILT BANKS
def test_the_built_banks_pass_every_check():
    paths = [BUILD / "gds" / f"{name}.gds" for name in BANKS]
    assert all(path.exists() for path in paths), "the banks are missing, run make build"
    result = subprocess.run([sys.executable, "-m", "mocra.readers.layout_reader", *map(str, paths)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert (result.returncode, result.stderr) == (0, "")
    lines = result.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == ["guard ring", "unit order", "unit count"] * len(BANKS)
    for name, count in zip(BANKS, lines[2::3]):
        assert count.startswith(f"unit count: {name} has one device a part, as the table asks: f ")


def test_a_named_placement_file_is_read_as_a_bank(gds, capsys, tmp_path):
    place = tmp_path / "elsewhere.place"
    shutil.copy(tmp_path / "place" / f"{NAME}.place", place)
    code, out, err = read(capsys, gds, "--place", place)
    assert (code, err) == (0, [])
    assert out[1] == f"unit order: {NAME} stacks its segments from 8 LSB down to 1 LSB, nearest VG"


# UNIT COUNT
@pytest.mark.parametrize("sign,word", [(-1, "short"), (1, "long")])
def test_a_segment_one_lsb_off_fails(gds, capsys, lengths, sign, word):
    lsb = lengths["s2"] - lengths["s1"]
    edit_gds(gds, f"{NAME}_s16", stretch(length=sign * lsb))
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: unit count: {NAME}: the s16 part is {um(lengths['s16'] + sign * lsb)} "
                   f"um long, the table asks {um(lengths['s16'])} um, 1.00 LSB {word}"]
    assert [line.split(":")[0] for line in out] == ["guard ring", "unit order"]


def test_a_narrower_body_fails(gds, capsys):
    edit_gds(gds, f"{NAME}_s8", stretch(width=-0.34))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == [f"layout_reader: unit count: {NAME}: the s8 part is 0.35 um wide, the table asks 0.69 um"]


@pytest.mark.parametrize("cell,message", [
    (f"{NAME}_s2", f"{NAME}: the s2 part holds 2 resistor bodies, the table asks one"),
    (NAME, f"{NAME} holds 7 resistor bodies, the table asks 6"),
])
def test_a_second_body_fails(gds, capsys, cell, message):
    edit_gds(gds, cell, lambda found, library: found.add(gdstk.rectangle((0, 0), (0.69, 3), layer=BODY[0],
                                                                         datatype=BODY[1])))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == [f"layout_reader: unit count: {message}"]


def test_a_body_below_a_part_or_drawn_as_a_path_counts(gds, capsys):
    def nest(found, library):
        inner = gdstk.Cell("inner_body")
        inner.add(gdstk.rectangle((0, 0), (0.69, 3), layer=BODY[0], datatype=BODY[1]))
        library.add(inner)
        found.add(gdstk.Reference(inner))

    edit_gds(gds, f"{NAME}_s2", nest)
    edit_gds(gds, f"{NAME}_s4", lambda found, library: found.add(
        gdstk.FlexPath([(0, 0), (0, 3)], 0.69, layer=BODY[0], datatype=BODY[1], simple_path=True)))
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == [f"layout_reader: unit count: {NAME}: the s4 part holds 2 resistor bodies, the table asks one"]


def test_a_part_placed_twice_fails(gds, capsys):
    def repeat(top, library):
        placed = reference(top, f"{NAME}_s1")
        top.add(gdstk.Reference(placed.cell, placed.origin))

    edit_gds(gds, NAME, repeat)
    code, out, err = read(capsys, gds)
    message = f"{NAME} places its s1 cell {NAME}_s1 2 times, once is drawn"
    assert code == 1
    assert err == [f"layout_reader: unit order: {message}", f"layout_reader: unit count: {message}"]
    assert [line.split(":")[0] for line in out] == ["guard ring"]


@pytest.mark.parametrize("first,second", [("s16", "s2"), ("f", "s1")])
def test_the_first_wrong_part_along_the_chain_is_named(gds, capsys, lengths, first, second):
    lsb = lengths["s2"] - lengths["s1"]
    edit_gds(gds, f"{NAME}_{first}", stretch(length=-lsb))
    edit_gds(gds, f"{NAME}_{second}", stretch(length=lsb / 2))

    # the references go in reversed, so that the GDS order cannot decide
    def reverse(top, library):
        references = list(top.references)
        top.remove(*references)
        top.add(*reversed(references))

    edit_gds(gds, NAME, reverse)
    code, _, err = read(capsys, gds, "--check", "count")
    assert code == 1
    assert err == [f"layout_reader: unit count: {NAME}: the {first} part is "
                   f"{um(lengths[first] - lsb)} um long, the table asks {um(lengths[first])} um, "
                   f"1.00 LSB short"]


# UNIT ORDER
def test_a_segment_above_its_larger_one_fails(gds, capsys):
    def lift(top, library):
        upper = reference(top, f"{NAME}_s8")
        moved = reference(top, f"{NAME}_s4")
        moved.origin = (moved.origin[0], upper.bounding_box()[1][1] + 1.0)

    edit_gds(gds, NAME, lift)
    code, _, err = read(capsys, gds, "--check", "order")
    assert code == 1
    assert err == [f"layout_reader: unit order: {NAME}: the s8 segment is not above the s4 segment"]


# GUARD RING
def test_a_missing_edge_piece_fails(gds, capsys):
    def cut(top, library):
        far = max(found.origin[1] for found in top.references if found.cell.name == "ptap_corner")
        top.remove(next(found for found in top.references if found.cell.name == "ptap_edge"
                        and abs(found.origin[0] - 0.5) < 1e-6 and abs(found.origin[1] - far) < 1e-6))

    edit_gds(gds, NAME, cut)
    code, out, err = read(capsys, gds)
    assert code == 1
    assert err == [f"layout_reader: guard ring: {NAME} has no edge piece at x 1.0 um on the top side"]
    assert [line.split(":")[0] for line in out] == ["unit order", "unit count"]


# PLACEMENT FILE
@pytest.mark.parametrize("start,change,message", [
    ("ring ", lambda line: "ring ptap", "line {number}: not a bank placement line: 'ring ptap'"),
    ("part s16 ", lambda line: line.replace("s16", "s32", 1), "line {number}: an unknown or repeated part: {new!r}"),
    ("part s2 ", lambda line: f"{line}\n{line}", "line {after}: an unknown or repeated part: {old!r}"),
    ("part s1 ", lambda line: "", "no part s1 line"),
    ("part s4 ", lambda line: line.rsplit(" ", 1)[0] + " twelve", "line {number}: not a number: {new!r}"),
    ("bank ", lambda line: "bank trim_dac1", f"describes bank trim_dac1, the GDS's top cell is {NAME}"),
])
def test_a_garbled_placement_file_fails(gds, capsys, tmp_path, start, change, message):
    place = tmp_path / "place" / f"{NAME}.place"
    lines = place.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(start))
    old, lines[index] = lines[index], change(lines[index])
    place.write_text("\n".join(lines) + "\n")
    code, out, err = read(capsys, gds)
    assert (code, out) == (1, [])
    assert err == [f"layout_reader: {place}: " + message.format(number=index + 1, after=index + 2,
                                                                   old=old, new=lines[index])]


# DESIGN VALUES
def test_a_missing_values_file_fails(gds, tmp_path):
    values = tmp_path / "dsm.values"
    with pytest.raises(ReaderError, match=f"^{re.escape(str(values))}: no such design value file$"):
        bank_reader.read_bank(gds, tmp_path / "place" / f"{NAME}.place", ["count"], values)


@pytest.mark.parametrize("line,message", [
    ("bank_trim_in1_width_um 0.69", "garbled line 'bank_trim_in1_width_um 0.69'"),
    ("bank_trim_in1_width_um = wide", "bank_trim_in1_width_um is no number"),
    ("bank_trim_in1_nokit_um = nan", "bank_trim_in1_nokit_um is not finite"),
    ("bank_trim_in1_width_um = 0.69", "bank_trim_in1_width_um is given twice"),
])
def test_a_garbled_values_file_fails(gds, tmp_path, line, message):
    values = tmp_path / "dsm.values"
    values.write_text((BUILD / "design" / "dsm.values").read_text() + line + "\n")
    with pytest.raises(ReaderError, match=f"^{re.escape(str(values))}:\\d+: {re.escape(message)}$"):
        bank_reader.read_bank(gds, tmp_path / "place" / f"{NAME}.place", ["count"], values)


def test_values_without_the_bank_fail_the_count_only(gds, tmp_path):
    values = tmp_path / "dsm.values"
    values.write_text("".join(line for line in (BUILD / "design" / "dsm.values").read_text().splitlines(True)
                              if not line.startswith(f"bank_{NAME}_")))
    lines, errors = bank_reader.read_bank(gds, tmp_path / "place" / f"{NAME}.place",
                                          list(layout_reader.CHECKS), values)
    assert [line.split(":")[0] for line in lines] == ["guard ring", "unit order"]
    assert errors == [f"unit count: the design values hold no bank_{NAME}_width_um; write them with make build"]
