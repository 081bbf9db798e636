import os
import shutil
from pathlib import Path

import pytest

from mocra import leaf_values
from mocra.benches import tile_bench
from mocra.benches.tile_bench import BENCHES
from mocra.spice import MeasureError, library

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "tiles"
FIXTURES = TESTS / "fixtures" / "tiles"
GARBLED = TESTS / "cases" / "garbled"
RES = BENCHES["res_tiles"]
CAP = BENCHES["cap_tiles"]


def case(name):
    return (CASES / name).read_text()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    return root


def tt():
    return tile_bench.Corner("tt", "tt", 27.0, "* no models\n")


# HAND CALCULATION
def test_hand_value_of_the_string():
    # 64 units at tnom, each 2000 x (8.5 - 0.0592) / 0.271152 = 62258.81 Ohm of
    # body and 2 x 188.2 / (0.271152 + 1.41) = 223.89 Ohm of heads, where
    # 0.271152 um = 0.35 - 0.056 - 0.0672 x (0.69 - 0.35)
    assert tile_bench.hand_value(RES, case("res_string_r8c8.spice"), "res") == pytest.approx(3998.8929, abs=1e-3)


def test_hand_value_of_the_plate_is_its_units_alone():
    # 64 plates of 2.00 fF/um2 on 7.15 um by 7.15 um, no wiring
    hand = tile_bench.hand_value(CAP, case("cap_plate_r8c8.spice"), "cap")
    assert hand == pytest.approx(6543.68, abs=1e-6)


def test_hand_value_takes_the_extracted_length():
    doubled = case("res_string_r8c8.spice").replace("l=8.5", "l=16.9408")
    hand = tile_bench.hand_value(RES, doubled, "res")
    assert hand / tile_bench.hand_value(RES, case("res_string_r8c8.spice"), "res") == pytest.approx(2.0, rel=0.01)


def test_a_netlist_without_the_device_has_no_hand_value():
    with pytest.raises(MeasureError, match="holds no sky130_fd_pr__cap_mim_m3_1"):
        tile_bench.hand_value(CAP, case("res_string_r8c8.spice"), "res")


# HAND TOLERANCE
@pytest.mark.parametrize("bench", [RES, CAP])
@pytest.mark.parametrize("extracted", [101.01, 98.99, 200.0, 50.0])
def test_just_past_the_hand_tolerance_fails(bench, extracted):
    with pytest.raises(MeasureError, match="by hand"):
        tile_bench.check_hand(bench, extracted, 100.0)


@pytest.mark.parametrize("extracted", [100.99, 99.01])
def test_just_inside_the_hand_tolerance_passes(extracted):
    tile_bench.check_hand(RES, extracted, 100.0)


# FIGURE FILES
def write_figures(folder, text):
    (folder / "figures.txt").write_text(text)
    return folder


def test_the_error_is_extracted_over_emitted(tmp_path):
    result = tile_bench.read_result(RES, write_figures(tmp_path, "extracted_kohm = 101\nemitted_kohm = 100\n"), None)
    assert result.error_pct == pytest.approx(1.0)
    result = tile_bench.read_result(RES, write_figures(tmp_path, "extracted_kohm = 100\nemitted_kohm = 101\n"), None)
    assert result.error_pct == pytest.approx(-0.990099, abs=1e-6)


@pytest.mark.parametrize("extracted, emitted, message", [
    (100, 90, "90 kOhm emitted against 100 kOhm by hand"), (90, 100, "90 kOhm extracted against 100 kOhm by hand")])
def test_the_hand_check_holds_both_figures_of_the_string(tmp_path, extracted, emitted, message):
    folder = write_figures(tmp_path, f"extracted_kohm = {extracted}\nemitted_kohm = {emitted}\n")
    tile_bench.read_result(RES, folder, None)
    with pytest.raises(MeasureError, match=message):
        tile_bench.read_result(RES, folder, 100.0)


def test_the_hand_check_holds_the_emitted_plate_and_leaves_its_wiring_to_the_row(tmp_path):
    folder = write_figures(tmp_path, "extracted_ff = 103\nemitted_ff = 100\n")
    assert tile_bench.read_result(CAP, folder, 100.0).error_pct == pytest.approx(3.0)
    folder = write_figures(tmp_path, "extracted_ff = 103\nemitted_ff = 98.9\n")
    with pytest.raises(MeasureError, match="98.9 fF emitted against 100 fF by hand"):
        tile_bench.read_result(CAP, folder, 100.0)


def test_a_run_without_figures_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figures"):
        tile_bench.read_result(RES, tmp_path, None)


@pytest.mark.parametrize("text, message", [
    ("extracted_kohm = 100\n", "no figure for emitted_kohm"),
    ("extracted_kohm = 100\nemitted_kohm 100\n", "garbled"),
    ("extracted_kohm = nan\nemitted_kohm = 100\n", "has no number"),
    ("extracted_ff = 100\nemitted_ff = 100\n", "unexpected figure"),
    ("extracted_kohm = 0\nemitted_kohm = 100\n", "not positive"),
    ("extracted_kohm = 100\nemitted_kohm = -1e-3\n", "not positive"),
])
def test_a_garbled_figure_file_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        tile_bench.read_result(RES, write_figures(tmp_path, text), None)


# NETLISTS
def test_the_emitted_netlist_is_renamed_throughout():
    text = tile_bench.renamed((FIXTURES / "res_string_r8c8.spice").read_text(), "emitted", "res_string_r8c8")
    assert ".subckt emitted_res_string_r8c8 A B VSS" in text
    assert ".subckt emitted_res_unit A B SUB" in text
    assert "X0 A s1 VSS emitted_res_unit" in text
    assert "XR A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=8.5" in text
    assert " res_unit" not in text.replace("emitted_res_unit", "")


def test_an_emitted_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="holds no subcircuit res_string_r8c8"):
        tile_bench.renamed((FIXTURES / "cap_plate_r8c8.spice").read_text(), "cap", "res_string_r8c8")


def test_a_nameless_subcircuit_fails():
    with pytest.raises(MeasureError, match="names no subcircuit"):
        tile_bench.renamed((GARBLED / "lone_subckt.spice").read_text(), "lone", "res_string_r8c8")


@pytest.mark.parametrize("netlist, emitted, message", [
    ("none.spice", FIXTURES / "res_string_r8c8.spice", "none.spice is missing"),
    (CASES / "res_string_r8c8.spice", "none.spice", "none.spice is missing"),
    (CASES / "cap_plate_r8c8.spice", FIXTURES / "res_string_r8c8.spice", "holds no subcircuit res_string_r8c8"),
    (GARBLED / "binary.spice", FIXTURES / "res_string_r8c8.spice", "holds NUL bytes"),
    (CASES / "res_string_r8c8.spice", GARBLED / "latin1_comment.spice", "is not UTF-8 text"),
])
def test_a_missing_or_garbled_netlist_fails_before_ngspice(tmp_path, netlist, emitted, message):
    netlist = netlist if isinstance(netlist, Path) else tmp_path / netlist
    emitted = emitted if isinstance(emitted, Path) else tmp_path / emitted
    with pytest.raises(MeasureError, match=message):
        tile_bench.run(RES, netlist, tt(), tmp_path / "run", emitted)
    assert not (tmp_path / "run" / "ngspice.log").exists()


# SIMULATION FAILURES
def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice exited with 1"),
    ("echo 'Error: unknown subckt: xextracted'\n", "unknown subckt"),
    ("exit 0\n", "no figures"),
    ("echo 'extracted_kohm = 4000' > figures.txt\n", "no figure for emitted_kohm"),
])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(MeasureError, match=message):
        tile_bench.run(RES, CASES / "res_string_r8c8.spice", tt(), tmp_path / "run",
                       FIXTURES / "res_string_r8c8.spice")


def test_stale_figures_are_not_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    folder = write_figures(tmp_path, "extracted_kohm = 4000\nemitted_kohm = 4000\n")
    with pytest.raises(MeasureError, match="no figures"):
        tile_bench.run(RES, CASES / "res_string_r8c8.spice", tt(), folder, FIXTURES / "res_string_r8c8.spice")


# CORNERS
SIGNOFF = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85", "SIGNOFF_RES": "high",
           "SIGNOFF_CAP": "high", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "SIGNOFF_DIR": "/run"}


@pytest.fixture(autouse=True)
def header_file(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss temp=85\n")
    monkeypatch.setitem(SIGNOFF, "SIGNOFF_HEADER", str(header))
    return header


def test_a_signoff_corner_is_read(header_file):
    corner = tile_bench.signoff_corner(SIGNOFF)
    assert (corner.name, corner.temp_c, corner.typical) == ("ss", 85.0, False)
    assert corner.text == f'.include "{header_file}"\n'
    typical = dict(SIGNOFF, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ")
    assert tile_bench.signoff_corner(typical).typical


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER unset"),
    ({"SIGNOFF_TEMP": "hot"}, "no number"),
    ({"SIGNOFF_TEMP": "-500"}, "the temperature -500 C is outside"),
    ({"SIGNOFF_PROCESS": "nokit"}, "the transistor corner 'nokit'"),
    ({"SIGNOFF_HEADER": "/nokit/header.spice"}, "does not exist"),
])
def test_a_broken_signoff_environment_fails(changes, message):
    with pytest.raises(MeasureError, match=message):
        tile_bench.signoff_corner(dict(SIGNOFF, **changes))


def test_main_ends_in_one_line_when_the_netlist_is_missing(tmp_path, capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    code = tile_bench.main(["res_tiles", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")],
                           {"PDK_ROOT": os.environ["PDK_ROOT"]})
    assert code == 1
    assert capsys.readouterr().err == f"tile_bench: {tmp_path / 'none.spice'} is missing\n"


def test_main_refuses_a_kit_root_without_the_kit_before_any_run(tmp_path, capsys):
    code = tile_bench.main(["res_tiles", "--netlist", str(CASES / "res_string_r8c8.spice"), "--out",
                            str(tmp_path / "run")], {"PDK_ROOT": str(tmp_path / "nokit")})
    assert code == 1
    assert "holds no sky130A kit" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_main_refuses_its_own_netlist_under_signoff(tmp_path, capsys):
    code = tile_bench.main(["res_tiles", "--netlist", str(CASES / "res_string_r8c8.spice")], SIGNOFF)
    assert code == 1
    assert "signoff's own" in capsys.readouterr().err


# NGSPICE RUNS
def test_the_string_at_tt_matches_the_hand_value(tmp_path):
    result = tile_bench.run(RES, CASES / "res_string_r8c8.spice", tile_bench.standalone_corner(pdk_root()),
                            tmp_path / "run", FIXTURES / "res_string_r8c8.spice")
    assert result.hand == pytest.approx(3998.9, abs=0.1)
    assert result.extracted == pytest.approx(result.hand, rel=0.001)
    assert result.error_pct == pytest.approx(0.0, abs=1e-6)


def test_a_unit_left_out_is_caught_by_the_hand_check(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(f".lib {library(pdk_root())} tt\n.temp 27\n")
    shutil.copy(CASES / "res_string_r8c8_short.spice", folder / "cells.spice")
    environment = dict(SIGNOFF, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_RES="typ",
                       SIGNOFF_CAP="typ", SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))
    code = tile_bench.main(["res_tiles", "--emitted", str(FIXTURES / "res_string_r8c8.spice")], environment)
    output = capsys.readouterr()
    assert code == 1
    assert "error_pct" not in output.out
    assert "by hand for 64 units, -1.57 % is past 1 %" in output.err


def test_the_plate_at_tt_counts_the_wiring(tmp_path):
    result = tile_bench.run(CAP, CASES / "cap_plate_r8c8.spice", tile_bench.standalone_corner(pdk_root()),
                            tmp_path / "run", FIXTURES / "cap_plate_r8c8.spice")
    assert result.extracted - result.emitted == pytest.approx(185.0, rel=0.001)
    assert result.error_pct == pytest.approx(100 * 185.0 / result.emitted, rel=0.001)


def test_a_corner_without_the_hand_check_says_so(header_file):
    corner = tile_bench.signoff_corner(SIGNOFF)
    result = tile_bench.Result(4597.08, 4597.08, 0.0, None)
    lines = tile_bench.report(BENCHES["res_tiles"], corner, result).splitlines()
    assert lines[0] == "hand check of res_string_r8c8: not run at ss, only at tt, 27 C with res and cap nominal"
    assert lines[-1] == "error_pct = 0"
