import subprocess
import sys
from pathlib import Path

import pytest

from mocra.readers import device_check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "device_check"
FIXTURES = ROOT / "tests" / "fixtures" / "device_check"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def run(capsys, *argv):
    code = device_check.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out.splitlines()


def cell(folder, lines, name="cell.spice"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f"* {name}\n.subckt cell A B G VSS\n" + "".join(line + "\n" for line in lines) + ".ends cell\n")
    return path


def passes(code, lines):
    assert code == 0, lines
    assert len(lines) == 1 and lines[0].startswith("devices: ") and "FAIL" not in lines[0]
    return lines[0]


def fails(code, lines):
    assert code == 1
    assert lines[-1].startswith("devices: FAIL")
    return lines[:-1]


# LENGTH
@pytest.mark.parametrize("model", [NFET, PFET])
@pytest.mark.parametrize("length, allowed", [
    ("0.35", True), ("0.35000000001", True), ("0.34999999999", True), ("{ 0.7 / 2 }", True),
    ("0.345", False), ("0.3499", False), ("0.15", False),
])
def test_a_mos_under_0p35_um_fails(tmp_path, capsys, model, length, allowed):
    path = cell(tmp_path, [f"XM A G B VSS {model} w=2 l={length}"])
    code, lines = run(capsys, path)
    if allowed:
        passes(code, lines)
    else:
        assert fails(code, lines) == [f"{path}: cell XM {model}: l={length} is under 0.35 um"]


@pytest.mark.parametrize("first, second", [("1", "0.5"), ("0.5", "1")])
def test_the_least_length_is_printed(tmp_path, capsys, first, second):
    cell(tmp_path, [f"XM1 A G B VSS {NFET} w=2 l={first}", f"XM2 A G B VSS {PFET} w=2 l={second}"], "one.spice")
    cell(tmp_path, [f"XM1 A G B VSS {NFET} w=2 l=2"], "two.spice")
    assert "(least 0.5 um)" in passes(*run(capsys, tmp_path))
    cell(tmp_path, [f"XM1 A G B VSS {PFET} w=2 l={first}"], "two.spice")
    assert "(least 0.5 um)" in passes(*run(capsys, tmp_path))


# MODELS
@pytest.mark.parametrize("line, reason", [
    ("XM A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5", "MOS other than nfet_01v8_lvt or pfet_01v8_lvt"),
    ("XM A G B VSS sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5", "MOS other than nfet_01v8_lvt or pfet_01v8_lvt"),
    ("XR A B VSS sky130_fd_pr__res_generic_po w=0.33 l=8", "resistor other than res_xhigh_po"),
    ("XR A B VSS sky130_fd_pr__res_high_po_0p35 l=8", "resistor other than res_xhigh_po"),
    ("XR A B VSS sky130_fd_pr__res_xhigh_po__base l=8", "resistor other than res_xhigh_po"),
    ("XC A B sky130_fd_pr__cap_mim_m4_2 w=7 l=7", "capacitor other than cap_mim_m3_1"),
    ("XD VSS A sky130_fd_pr__diode_pw2nd_05v5 area=1", "kit device outside"),
    ("XM A G B VSS sky130_fd_pr__nokit w=2 l=0.5", "kit device outside"),
])
def test_another_kit_device_fails(tmp_path, capsys, line, reason):
    path = cell(tmp_path, [line])
    offences = fails(*run(capsys, path))
    instance, model = line.split()[0], [token for token in line.split() if token.startswith("sky130")][0]
    assert len(offences) == 1 and offences[0].startswith(f"{path}: cell {instance} {model}: {reason}")


def test_every_res_xhigh_po_width_passes(tmp_path, capsys):
    path = cell(tmp_path, ["XR0 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8",
                           "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=8",
                           "XR2 A B VSS sky130_fd_pr__res_xhigh_po_1p41 l=8",
                           "XR3 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=8",
                           "XC A B sky130_fd_pr__cap_mim_m3_1 w=7 l=7"])
    summary = passes(*run(capsys, path))
    assert summary.startswith("devices: 1 netlist, 5 devices, no MOS, every resistor res_xhigh_po")


# IDEAL ELEMENTS AND PARASITICS
@pytest.mark.parametrize("line", ["R1 A B 1k", "C1 A B 1p", "Cw0 A B 7.158e-17", "L1 A B 1n", "V1 A 0 1.2",
                                  "I1 A 0 1u", "E1 A 0 G 0 10", "B1 A 0 V=1", "M1 A G B VSS nmos w=2 l=1",
                                  "D1 A B dmodel"])
def test_an_ideal_element_in_a_schematic_fails(tmp_path, capsys, line):
    path = cell(tmp_path, [f"XM A G B VSS {NFET} w=2 l=0.5", line])
    offences = fails(*run(capsys, path))
    assert len(offences) == 1
    assert offences[0].startswith(f"{path}: cell {line.split()[0]} ideal {line[0]}: ")


def extracted_cell(tmp_path, extra=()):
    return cell(tmp_path / "build" / "signoff" / "arrays" / "netlists",
                [f"X0 A G B VSS {NFET} ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5",
                 "Cw0 A G 7.158e-17", "Cw1 A VSS 2.0967e-16",
                 "Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m", *extra])


def test_parasitics_pass_in_an_extracted_folder_only(tmp_path, capsys):
    path = extracted_cell(tmp_path)
    summary = passes(*run(capsys, "--extracted", path.parent))
    assert "1 device" in summary and "4 parasitic R and C in extracted netlists" in summary
    offences = fails(*run(capsys, path.parent))
    assert [line.split(": ")[1] for line in offences] == [
        "cell Cw0 ideal C", "cell Cw1 ideal C", "cell Rfloat0 ideal R", "cell Rsubstrate ideal R"]


def test_a_source_fails_in_an_extracted_folder(tmp_path, capsys):
    path = extracted_cell(tmp_path, ["V1 A 0 1.2"])
    assert fails(*run(capsys, "--extracted", path.parent)) == [
        f"{path}: cell V1 ideal V: an ideal element or primitive card is no kit device"]


@pytest.mark.parametrize("folder", ["netlist", "build/signoff/arrays/logs", "other/netlists"])
def test_extracted_takes_signoff_netlists_only(tmp_path, capsys, folder):
    path = cell(tmp_path / folder, [f"XM A G B VSS {NFET} w=2 l=0.5"])
    assert fails(*run(capsys, "--extracted", path.parent)) == [
        f"{path.parent}: --extracted takes a folder named netlists under build/signoff"]


# UNREADABLE INPUT
@pytest.mark.parametrize("line, reason", [
    (f"XM A G B VSS {NFET} w=2 l=0.35u", "l=0.35u cannot be read (unit suffix"),
    (f"XM A G B VSS {NFET} w=2 l=abc", "l=abc cannot be read (not a number)"),
    (f"XM A G B VSS {NFET} w=2", "no l, so its length cannot be checked"),
    (f"XM A G B VSS {NFET} w=2 l={{lmin * 2}}", "cannot be read (unknown parameter lmin"),
    (f"XM A G B VSS {NFET} w=2 l={{1 / 0}}", "cannot be read ({1 / 0} divides by zero)"),
    (f"XM A G B VSS {NFET} w=2 l=0.5 extra", "cannot be read (extra follows the parameters)"),
    (f"XM A G B {NFET} w=2 l=0.5", "3 nodes where the device has 4"),
])
def test_a_garbled_line_fails(tmp_path, capsys, line, reason):
    path = cell(tmp_path, [line])
    offences = fails(*run(capsys, path))
    assert len(offences) == 1 and offences[0].startswith(f"{path}: cell XM ") and reason in offences[0]


@pytest.mark.parametrize("text, reason", [
    (".subckt cell A\n.include other.spice\n.ends cell\n", "cell .include: card not read by the check"),
    (f".subckt cell A B\nXR A B A sky130_fd_pr__res_xhigh_po_0p35 l=8\n", "cell .subckt: no .ends"),
    (".subckt cell A\n.subckt inner B\n.ends inner\n.ends cell\n", "cell .subckt: a nested .subckt"),
    (".ends cell\n", "(top level) .ends: no .subckt open"),
])
def test_a_garbled_card_fails(tmp_path, capsys, text, reason):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    assert f"{path}: {reason}" in "\n".join(fails(*run(capsys, path)))


@pytest.mark.parametrize("name, data, reason", [
    ("empty.spice", b"", "is empty"),
    ("blank.spice", b"\n  \n", "is empty"),
    ("comments.spice", b"* cell: nothing but a comment\n", "holds no device"),
    ("nul.spice", b".subckt cell A\n\0\n.ends cell\n", "holds NUL bytes"),
    ("latin1.spice", b"* 25 \xb0C\n.subckt cell A\n.ends cell\n", "byte 0xb0 at offset 5 is not UTF-8 text"),
])
def test_a_file_that_is_no_netlist_fails(tmp_path, capsys, name, data, reason):
    path = tmp_path / name
    path.write_bytes(data)
    offences = fails(*run(capsys, path))
    assert offences[0].startswith(f"{path}: ") and reason in offences[0]


def test_a_missing_path_or_an_empty_folder_fails(tmp_path, capsys):
    assert fails(*run(capsys, tmp_path / "none")) == [f"{tmp_path / 'none'}: no such file or folder"]
    assert fails(*run(capsys, tmp_path)) == [f"{tmp_path}: holds no .spice file"]
    (tmp_path / "notes.txt").write_text("no netlist\n")
    assert fails(*run(capsys, tmp_path)) == [f"{tmp_path}: holds no .spice file"]
    assert fails(*run(capsys)) == ["no netlist named"]


def test_subcircuits_without_any_device_fail(tmp_path, capsys):
    path = tmp_path / "ring.spice"
    path.write_text("* ring: guard ring, no devices\n.subckt ring VSS\n.ends ring\n")
    assert fails(*run(capsys, path)) == ["no device in the netlists read"]


# HIERARCHY
def test_an_unknown_subcircuit_fails(tmp_path, capsys):
    path = cell(tmp_path, [f"XM A G B VSS {NFET} w=2 l=0.5", "XU A B VSS mystery"])
    assert fails(*run(capsys, path)) == [
        f"{path}: cell XU mystery: unknown subcircuit, neither an allowed kit device nor defined in the netlists read"]


def test_a_clean_hierarchy_passes():
    code = device_check.main([str(CASES / "stage_clean.spice")])
    assert code == 0


def test_a_hierarchy_fails_on_its_inner_body(capsys):
    path = CASES / "stage_dirty.spice"
    assert fails(*run(capsys, path)) == [f"{path}: pair XB {NFET}: l=0.15 is under 0.35 um"]


def test_a_subcircuit_with_other_pins_fails(tmp_path, capsys):
    path = tmp_path / "stage.spice"
    path.write_text((CASES / "stage_clean.spice").read_text().replace("XP2 OUTB INB OUTA INA TAIL VSS", "XP2 OUTB INB"))
    assert fails(*run(capsys, path)) == [f"{path}: stage XP2 pair: 2 nodes where the subcircuit has 6"]


# BENCH-ONLY MODELS
def test_the_ota_model_body_is_skipped(capsys):
    summary = passes(*run(capsys, FIXTURES / "ota_model.spice", CASES / "clean.spice"))
    assert summary.startswith("devices: 2 netlists, 4 devices, ")
    assert summary.endswith(", 1 bench-only body skipped (ota_model)")


def test_an_ota_model_instance_fails(tmp_path, capsys):
    path = cell(tmp_path, [f"XM A G B VSS {NFET} w=2 l=0.5", "XO A B G VSS ota_model"])
    assert fails(*run(capsys, path, FIXTURES / "ota_model.spice")) == [
        f"{path}: cell XO ota_model: bench-only model in a netlist"]


# DESIGN NETLISTS
def test_the_old_banks_fail_on_their_switches(capsys):
    offences = fails(*run(capsys, FIXTURES / "old_banks"))
    assert offences == [f"{FIXTURES / 'old_banks' / bank}.spice: {bank} XM{bit} {NFET}: l=0.15 is under 0.35 um"
                        for bank in ("trim_2", "trim_dac1", "trim_dac2", "trim_in1") for bit in (4, 3, 2, 1, 0)]


def test_the_leaf_schematics_pass(capsys):
    summary = passes(*run(capsys, ROOT / "cells"))
    assert summary.startswith("devices: 16 netlists, 15 devices, every MOS nfet_01v8_lvt or pfet_01v8_lvt of "
                              "L 0.35 um or more (least 0.5 um), ")


def test_the_command_exits_with_1_on_a_failure():
    command = [sys.executable, "-m", "mocra.readers.device_check", "tests/fixtures/device_check/old_banks"]
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1 and failed.stdout.splitlines()[-1] == "devices: FAIL, 20 offences in 4 netlists read"
    clean = subprocess.run(command[:3] + ["tests/cases/device_check/clean.spice"], cwd=ROOT, capture_output=True, text=True)
    assert clean.returncode == 0 and clean.stdout.startswith("devices: 1 netlist, 4 devices, ")
