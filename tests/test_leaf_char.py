import dataclasses
import os
import shutil
from pathlib import Path

import pytest

from mocra.spice import MeasureError
from mocra.studies import leaf_char
from mocra.studies.leaf_char import CORNERS, LEAVES

NPAIR = next(leaf for leaf in LEAVES if leaf.name == "npair")
NMIRROR = next(leaf for leaf in LEAVES if leaf.name == "nmirror")
TT = next(corner for corner in CORNERS if corner.name == "tt")
SS_COLD = next(corner for corner in CORNERS if corner.name == "ss_cold")
SS = next(corner for corner in CORNERS if corner.name == "ss")

GOOD = """vth_v = 0.550937
gm_id_per_v = 17.1854
ron_078_ohm = 4239.06
ron_054_ohm = 128104
vth_lin_v = 0.607459
"""


# FIGURE FILES
def test_a_run_without_figures_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasureError, match="no figures"):
        leaf_char.read_figures(tmp_path, NPAIR, TT)


def test_an_error_in_the_log_fails_even_with_figures(tmp_path):
    (tmp_path / "ngspice.log").write_text("Error: measure  vth  find(WHEN) : bad syntax.\n")
    (tmp_path / "figures.txt").write_text(GOOD)
    with pytest.raises(MeasureError, match="bad syntax"):
        leaf_char.read_figures(tmp_path, NPAIR, TT)


def test_a_clean_run_is_read(tmp_path):
    (tmp_path / "ngspice.log").write_text("vth = 5.509368e-01\n")
    (tmp_path / "figures.txt").write_text(GOOD)
    assert leaf_char.read_figures(tmp_path, NPAIR, SS_COLD)["vth_v"] == 0.550937


# LIMITS
@pytest.mark.parametrize("name", ["vth_v", "vth_lin_v"])
@pytest.mark.parametrize("value, good", [(1.1999, True), (1.2001, False), (0.0001, True), (-0.0001, False)])
def test_a_threshold_must_lie_inside_the_sweep(name, value, good):
    if good:
        leaf_char.check_figures({name: value}, TT)
    else:
        with pytest.raises(MeasureError, match=name):
            leaf_char.check_figures({name: value}, TT)


@pytest.mark.parametrize("corner", [TT, SS, SS_COLD])
def test_gm_over_id_may_not_pass_q_over_kt(corner):
    limit = 1.602176634e-19 / (1.380649e-23 * (corner.temp_c + 273.15))
    leaf_char.check_figures({"gm_id_per_v": limit * 0.999}, corner)
    with pytest.raises(MeasureError, match="q/kT"):
        leaf_char.check_figures({"gm_id_per_v": limit * 1.001}, corner)
    with pytest.raises(MeasureError, match="q/kT"):
        leaf_char.check_figures({"gm_id_per_v": 0.0}, corner)


def test_the_cold_limit_is_above_the_hot_one():
    hot = 1.602176634e-19 / (1.380649e-23 * (85 + 273.15))
    leaf_char.check_figures({"gm_id_per_v": hot * 1.01}, SS_COLD)
    with pytest.raises(MeasureError):
        leaf_char.check_figures({"gm_id_per_v": hot * 1.01}, SS)


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_an_on_resistance_must_be_positive(value):
    with pytest.raises(MeasureError, match="ron_078_ohm"):
        leaf_char.check_figures({"ron_078_ohm": value}, TT)


# WORST CASE
def test_the_greatest_is_picked_in_either_order():
    assert leaf_char.worst([(TT, 0.47), (SS_COLD, 0.55)], "max") == (SS_COLD, 0.55)
    assert leaf_char.worst([(SS_COLD, 0.55), (TT, 0.47)], "max") == (SS_COLD, 0.55)


def test_the_least_is_picked_in_either_order():
    assert leaf_char.worst([(TT, 15.2), (SS, 13.5)], "min") == (SS, 13.5)
    assert leaf_char.worst([(SS, 13.5), (TT, 15.2)], "min") == (SS, 13.5)


def test_a_tie_goes_to_the_first_column():
    assert leaf_char.worst([(TT, 1.0), (SS, 1.0)], "max") == (TT, 1.0)


def test_no_values_fail():
    with pytest.raises(MeasureError):
        leaf_char.worst([], "max")


def test_the_table_reports_the_worst_corner():
    threshold = {"tt": 1.0, "ss": 1.03, "ff": 0.98, "ss_cold": 1.01}
    gain = {"tt": 1.0, "ss": 1.01, "ff": 0.95, "ss_cold": 0.99}
    results = {}
    for leaf in LEAVES:
        lines = "\n".join(line for line in GOOD.splitlines() if line.split()[0] in leaf.figures)
        base = leaf_char.parse_figures(lines, leaf.figures)
        for corner in CORNERS:
            factor = {"vth_v": threshold[corner.name], "gm_id_per_v": gain[corner.name]}
            results[(leaf.name, corner.name)] = {name: value * factor.get(name, 1.0)
                                                 for name, value in base.items()}
    lines = leaf_char.table(results).splitlines()
    vth = next(line for line in lines if line.startswith("| npair_unit | threshold"))
    gm = next(line for line in lines if line.startswith("| pmirror_finger | gm/Id"))
    assert vth.endswith(f"| {0.550937 * 1.03:.3f} (ss) |")
    assert gm.endswith(f"| {17.1854 * 0.95:.1f} (ff) |")


# HAND CHECK ARITHMETIC
@pytest.mark.parametrize("error, good", [(0.249, True), (-0.249, True), (0.251, False), (-0.251, False)])
def test_the_hand_check_holds_25_percent(error, good):
    hand = 4000.0
    simulated = hand * (1 + error)
    if good:
        assert leaf_char.hand_error(simulated, hand) == pytest.approx(error)
    else:
        with pytest.raises(MeasureError, match="past 25 %"):
            leaf_char.hand_error(simulated, hand)


def test_a_factor_of_two_fails_the_hand_check_both_ways():
    with pytest.raises(MeasureError):
        leaf_char.hand_error(8000.0, 4000.0)
    with pytest.raises(MeasureError):
        leaf_char.hand_error(2000.0, 4000.0)


CARD = {"name": "n.1", "binunit": "2", "lint": "{1e-8-shift}", "wint": "2.5e-8", "u0": "0.03",
        "lu0": "-3e-9", "wu0": "0", "pu0": "0", "ute": "-1.5", "tnom": "30", "epsrox": "3.9",
        "toxe": "4e-9", "lmin": "2.5e-7", "lmax": "5e-7", "wmin": "1e-6", "wmax": "3e-6"}


def test_the_hand_resistance_follows_the_formula():
    hand = leaf_char.hand_ron(CARD, {"shift": 0.0}, 2.0, 0.5, 30.0, 0.78, 0.53)
    leff = 0.5e-6 - 2e-8
    weff = 2e-6 - 5e-8
    u0 = 0.03 - 3e-9 / leff
    cox = 3.9 * 8.85418e-12 / 4e-9
    assert hand["leff_um"] == pytest.approx(0.48)
    assert hand["u0"] == pytest.approx(u0)
    assert hand["ron_ohm"] == pytest.approx(1 / (u0 * cox * weff / leff * 0.25))


def test_the_hand_mobility_falls_with_temperature():
    cold = leaf_char.hand_ron(CARD, {"shift": 0.0}, 2.0, 0.5, -40.0, 0.78, 0.53)
    hot = leaf_char.hand_ron(CARD, {"shift": 0.0}, 2.0, 0.5, 85.0, 0.78, 0.53)
    assert cold["mobility"] / hot["mobility"] == pytest.approx((233.15 / 358.15) ** -1.5)


def test_no_overdrive_fails():
    with pytest.raises(MeasureError, match="overdrive"):
        leaf_char.hand_ron(CARD, {"shift": 0.0}, 2.0, 0.5, 27.0, 0.54, 0.6)


def test_a_bin_edge_goes_to_the_last_card():
    below = dict(CARD, name="n.29", lmin="5e-7", lmax="1e-6")
    assert leaf_char.select_bin([below, CARD], 2e-6, 0.5e-6)["name"] == "n.1"
    assert leaf_char.select_bin([CARD, below], 2e-6, 0.5e-6)["name"] == "n.29"
    assert leaf_char.select_bin([CARD, below], 2e-6, 0.7e-6)["name"] == "n.29"


def test_a_size_outside_every_bin_fails():
    with pytest.raises(MeasureError, match="no bin"):
        leaf_char.select_bin([CARD], 5e-6, 0.5e-6)


# EXTRACTED NETLISTS
PAIR_NETLIST = """* npair_r1c1, extracted by Magic
.subckt npair_r1c1 DA GA DB GB S VSS
X0 S GA DA VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt
+ ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
C0 DA VSS 1.2e-16
.ends npair_r1c1
"""


def test_the_pair_is_wired_with_finger_b_off():
    text = leaf_char.extracted_dut(NPAIR, PAIR_NETLIST, "npair_r1c1.spice")
    assert "x0 d g s s s s npair_r1c1" in text


def test_a_drain_that_is_no_port_fails():
    text = PAIR_NETLIST.replace("X0 S GA DA", "X0 S GA n1")
    with pytest.raises(MeasureError, match="0 sky130_fd_pr__nfet_01v8_lvt devices on port DA"):
        leaf_char.extracted_dut(NPAIR, text, "npair_r1c1.spice")


def test_a_gate_that_is_no_port_fails():
    text = PAIR_NETLIST.replace("X0 S GA DA", "X0 S n7 DA")
    with pytest.raises(MeasureError, match="gate"):
        leaf_char.extracted_dut(NPAIR, text, "npair_r1c1.spice")


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        leaf_char.extracted_dut(NMIRROR, PAIR_NETLIST, "npair_r1c1.spice")


@pytest.mark.parametrize("width, good", [("2.019", True), ("2.021", False), ("1.981", True), ("1.979", False)])
def test_a_drawn_size_off_by_more_than_1_percent_fails(width, good):
    text = PAIR_NETLIST.replace("ps=2.29 w=2 l=0.5\nX1", f"ps=2.29 w={width} l=0.5\nX1")
    if good:
        leaf_char.extracted_dut(NPAIR, text, "npair_r1c1.spice")
    else:
        with pytest.raises(MeasureError, match="W is"):
            leaf_char.extracted_dut(NPAIR, text, "npair_r1c1.spice")


# NGSPICE RUNS
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the ngspice runs"
    return root


@pytest.mark.parametrize("corner", [TT, SS_COLD], ids=lambda corner: corner.name)
def test_the_simulated_on_resistance_matches_the_hand_figure(corner, tmp_path):
    figures = leaf_char.run(NPAIR, corner, "kit", pdk_root(), out=tmp_path)
    hand = leaf_char.hand_row(NPAIR, corner, figures, pdk_root())
    error = leaf_char.hand_error(figures["ron_078_ohm"], hand["ron_ohm"])
    assert abs(error) <= 0.25
    assert hand["bin"].endswith(".30")


def test_a_doubled_finger_is_caught_by_the_hand_check(tmp_path):
    double = dataclasses.replace(NPAIR, w_um=4.0)
    figures = leaf_char.run(NPAIR, TT, "kit", pdk_root(), out=tmp_path,
                            dut=leaf_char.kit_dut(double))
    hand = leaf_char.hand_row(NPAIR, TT, figures, pdk_root())
    with pytest.raises(MeasureError, match="past 25 %"):
        leaf_char.hand_error(figures["ron_078_ohm"], hand["ron_ohm"])


def test_a_run_with_no_transistor_fails(tmp_path):
    dut = ".subckt dut d g s\nr0 d s 1meg\n.ends dut\n"
    with pytest.raises(MeasureError, match="npair at tt"):
        leaf_char.run(NPAIR, TT, "kit", pdk_root(), out=tmp_path, dut=dut)


# NETLIST FOLDERS AND GARBLED NETLISTS
CASES = Path(__file__).resolve().parent / "cases"


def netlist_folder(tmp_path, garbled=None):
    folder = tmp_path / "netlists"
    shutil.copytree(CASES / "char", folder)
    if garbled:
        shutil.copy(CASES / "garbled" / garbled, folder / "npair_r1c1.spice")
    return folder


def test_a_netlist_folder_is_read(tmp_path):
    duts, errors = leaf_char.dut_texts("extracted", netlist_folder(tmp_path))
    assert errors == []
    assert sorted(duts) == ["nmirror", "npair", "pmirror", "ppair"]
    assert "x0 d g s s s s npair_r1c1" in duts["npair"]
    assert "x0 d g s s pmirror_r1c1" in duts["pmirror"]


@pytest.mark.parametrize("garbled, message", [
    ("binary.spice", "holds NUL bytes, so it is no text netlist"),
    ("lone_subckt.spice", "a .subckt line names no subcircuit"),
    ("latin1_comment.spice", "byte 0xb0 at offset 26 is not UTF-8 text"),
])
def test_a_garbled_netlist_ends_in_one_line(garbled, message, tmp_path, capsys):
    folder = netlist_folder(tmp_path, garbled)
    doc = tmp_path / "doc.md"
    code = leaf_char.main(["--netlists", str(folder), "--out", str(tmp_path / "out"), "--doc", str(doc)])
    error = capsys.readouterr().err
    assert code == 1
    assert error == f"leaf_char: {folder / 'npair_r1c1.spice'}: {message}\n"
    assert not doc.exists()
    assert not (tmp_path / "out").exists()


def test_a_missing_netlist_folder_names_every_array(tmp_path, capsys):
    code = leaf_char.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                           "--doc", str(tmp_path / "doc.md")])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1
    assert [line.split("/")[-1] for line in lines] == [
        f"{leaf.array}.spice is missing, extract {leaf.array} first" for leaf in LEAVES]


def test_a_case_netlist_is_simulated(tmp_path):
    duts, _ = leaf_char.dut_texts("extracted", netlist_folder(tmp_path))
    figures = leaf_char.run(NPAIR, TT, "extracted", pdk_root(), out=tmp_path / "out", dut=duts["npair"])
    kit = leaf_char.run(NPAIR, TT, "kit", pdk_root(), out=tmp_path / "kit")
    assert figures["ron_078_ohm"] == pytest.approx(kit["ron_078_ohm"], rel=0.01)
