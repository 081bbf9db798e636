import os
import shutil
from pathlib import Path

import pytest

from mocra import leaf_values
from mocra.spice import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "passive"


def case(name):
    return (CASES / name).read_text()


# HAND CALCULATION
def test_hand_resistance_of_the_unit():
    # docs/primitives.md works this by hand: 61.95 kOhm of body and two 112 Ohm heads
    assert leaf_values.hand_resistance_kohm(0.35, 8.5, 27.0) == pytest.approx(62.18, abs=0.01)


def test_hand_resistance_falls_with_temperature():
    assert leaf_values.hand_resistance_kohm(0.35, 8.5, 85.0) < leaf_values.hand_resistance_kohm(0.35, 8.5, 27.0)


def test_hand_capacitance_of_the_unit():
    assert leaf_values.hand_capacitance_ff(7.0, 7.0) == pytest.approx(102.245, abs=0.01)


def test_plate_wiring_is_read_in_either_order():
    text = ".subckt c TOP BOT VSS\nC1 TOP BOT 1f\nC2 BOT TOP 2f\nC3 TOP VSS 4f\n.ends c\n"
    assert leaf_values.plate_wiring_ff(text) == pytest.approx(3.0)


def test_hand_values_take_the_extracted_wiring():
    hand = leaf_values.hand_values(case("res_r1c1.spice"), case("cap_r1c1.spice"), 27.0)
    assert hand["cap_ff"] == pytest.approx(102.245 + 0.938, abs=0.01)


# NETLIST ERRORS
def test_a_netlist_without_the_device_fails():
    with pytest.raises(MeasureError, match="holds no sky130_fd_pr__cap_mim_m3_1"):
        leaf_values.hand_values(case("res_r1c1.spice"), case("res_r1c1.spice"), 27.0)


def test_a_capacitor_without_its_size_fails():
    garbled = case("cap_r1c1.spice").replace(" l=7 w=7", "")
    with pytest.raises(MeasureError, match="no w or l"):
        leaf_values.hand_values(case("res_r1c1.spice"), garbled, 27.0)


# TOLERANCE
HAND = {"res_kohm": 100.0, "cap_ff": 100.0}


@pytest.mark.parametrize("name", ["res_kohm", "cap_ff"])
@pytest.mark.parametrize("value", [102.1, 97.9])
def test_just_past_the_tolerance_fails(name, value):
    measured = dict(HAND, **{name: value})
    with pytest.raises(MeasureError, match=name):
        leaf_values.compare(measured, HAND)


@pytest.mark.parametrize("value", [101.9, 98.1])
def test_just_inside_the_tolerance_passes(value):
    leaf_values.compare({"res_kohm": value, "cap_ff": value}, HAND)


# NGSPICE RUNS
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    return root


def test_a_run_matches_the_hand_values(tmp_path):
    measured, hand = leaf_values.run(CASES / "res_r1c1.spice", CASES / "cap_r1c1.spice",
                                     pdk_root(), tmp_path / "run")
    assert measured["res_kohm"] == pytest.approx(hand["res_kohm"], rel=0.02)
    assert measured["cap_ff"] == pytest.approx(hand["cap_ff"], rel=0.02)


def test_a_resistor_of_half_the_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="res_kohm"):
        leaf_values.run(CASES / "res_r1c1_doubled.spice", CASES / "cap_r1c1.spice",
                        pdk_root(), tmp_path / "run")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        leaf_values.run(tmp_path / "none.spice", CASES / "cap_r1c1.spice", pdk_root(), tmp_path / "run")


# GARBLED NETLISTS
GARBLED = CASES.parent / "garbled"


@pytest.mark.parametrize("garbled, message", [
    ("binary.spice", "holds NUL bytes, so it is no text netlist"),
    ("latin1_comment.spice", "byte 0xb0 at offset 26 is not UTF-8 text"),
])
def test_a_garbled_netlist_ends_in_one_line_before_ngspice(garbled, message, tmp_path, capsys):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(GARBLED / garbled, folder / "res_r1c1.spice")
    shutil.copy(CASES / "cap_r1c1.spice", folder / "cap_r1c1.spice")
    code = leaf_values.main(["--netlists", str(folder), "--out", str(tmp_path / "run")])
    assert code == 1
    assert capsys.readouterr().err == f"leaf_values: {folder / 'res_r1c1.spice'}: {message}\n"
    assert not (tmp_path / "run" / "ngspice.log").exists()


def test_a_capacitor_line_without_a_value_fails():
    garbled = case("cap_r1c1.spice").replace("Cw0 BOT TOP 9.3838e-16", "Cw0 BOT TOP")
    with pytest.raises(MeasureError, match="cap_r1c1.spice: capacitor line 'Cw0 BOT TOP' has no value"):
        leaf_values.hand_values(case("res_r1c1.spice"), garbled, 27.0, "res_r1c1.spice", "cap_r1c1.spice")
