import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ("dsm.tcl", "banks.tcl", "spreads.tcl", "export.tcl", "ota.tcl")


def tables(folder, file=None, pattern=None, value=None):
    design = folder / "design"
    design.mkdir(parents=True, exist_ok=True)
    for name in TABLES:
        shutil.copyfile(ROOT / "design" / name, design / name)
    if file:
        path = design / file
        text, count = re.subn(pattern, lambda match: match.group(1) + value, path.read_text(), count=1)
        assert count == 1, pattern
        path.write_text(text)
    return design


def export(design):
    return subprocess.run(["tclsh", str(design / "export.tcl")], capture_output=True, text=True, timeout=60)


# VALUES THAT THE TABLES REFUSE
DSM = r"(variable {} )\S+"
CASES = [(name, value) for name, value in (
    ("rin1", "0"), ("fs", "0"), ("osr", "-64"), ("c1_units", "-41"), ("v2_scale", "-7.6"), ("leak_ratio", "0"),
    ("vdd_nominal", "-1.2"), ("vdd_nominal", "0"), ("noise_total", "-27e-6"), ("swing_use", "0"),
    ("ota1_range", "0"), ("osr", "64.5"), ("rin1", "abc"), ("p_min", "0"))]


@pytest.mark.parametrize("name, value", CASES)
def test_a_value_the_table_cannot_take_is_refused_in_one_line(tmp_path, name, value):
    run = export(tables(tmp_path, "dsm.tcl", DSM.format(name), value))
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.count("\n") == 1 and f" {name} is {value}," in run.stderr


@pytest.mark.parametrize("pattern, value, message", [
    (r"(        rin1 \{[^}]*?p_min )\S+", "0", "p_min of rin1 is 0"),
    (r"(?s)(        r2 \{.*?p_max )\S+", "0.9", "p_max of r2 is 0.9"),
    (r"(        rdac2 \{[^}]*?p_min )\S+", "-0.6", "p_min of rdac2 is -0.6"),
])
def test_a_p_range_without_the_nominal_value_is_refused(tmp_path, pattern, value, message):
    run = export(tables(tmp_path, "spreads.tcl", pattern, value))
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.count("\n") == 1 and message in run.stderr


@pytest.mark.parametrize("pattern, value, passed", [
    (r"(variable switch_l )\S+", "0.345", False), (r"(variable switch_l )\S+", "0.35", True),
    (r"(trim_in1  rin1  )\S+", "0.5", False), (r"(trim_dac2 rdac2 0.35 )\S+", "0", False),
    (r"(trim_dac2 rdac2 0.35 )\S+", "8.0", True),
])
def test_the_bank_table_takes_only_the_kits_widths_and_long_switches(tmp_path, pattern, value, passed):
    run = export(tables(tmp_path, "banks.tcl", pattern, value))
    assert (run.returncode == 0) is passed, run.stderr
    if not passed:
        assert run.stdout == "" and run.stderr.startswith("export: banks: ")


@pytest.mark.parametrize("name, value", [("swing_use", "1"), ("p_min", "0.99")])
def test_a_value_at_its_bound_is_taken(tmp_path, name, value):
    assert export(tables(tmp_path, "dsm.tcl", DSM.format(name), value)).returncode == 0


def test_the_resistor_area_follows_p_min(tmp_path):
    values = dict(line.split(" = ") for line in export(tables(tmp_path)).stdout.splitlines() if " = " in line)
    halved = dict(line.split(" = ") for line in export(tables(tmp_path / "other", "dsm.tcl", DSM.format("p_min"),
                                                                  "0.315")).stdout.splitlines() if " = " in line)
    assert float(halved["res_area_um2_per_ohm"]) == pytest.approx(2 * float(values["res_area_um2_per_ohm"]))


# THE BUILD
def project(folder):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return folder


def make_build(folder, rin1, earlier):
    """make build in a copy whose Rin1 is rin1, over a file that an earlier build left."""
    path = folder / earlier[0]
    path.parent.mkdir(parents=True)
    path.write_text(earlier[1])
    dsm = folder / "design" / "dsm.tcl"
    dsm.write_text(dsm.read_text().replace("variable rin1 330e3 ", f"variable rin1 {rin1} "))
    return subprocess.run(["make", "--no-print-directory", "build"], cwd=folder, capture_output=True, text=True,
                          timeout=600)


def test_a_build_that_stops_part_way_fails_and_leaves_no_stale_view(tmp_path):
    folder = project(tmp_path)
    run = make_build(folder, "400e3", ("build/gds/c1_a.gds", "from an earlier build\n"))
    assert run.returncode != 0
    assert "build: error: banks: the arrays hold 18 units of c2 a side, design/dsm.tcl asks 20" in run.stdout
    assert not (folder / "build" / "gds" / "c1_a.gds").exists()
    assert (folder / "build" / "gds" / "trim_in1.gds").exists()


def test_a_refused_export_keeps_the_last_values_and_builds_nothing(tmp_path):
    folder = project(tmp_path)
    run = make_build(folder, "0", ("build/design/dsm.values", "fs_hz = 2000000\n"))
    assert run.returncode != 0
    assert "export: dsm: rin1 is 0, not a positive number" in run.stderr
    assert (folder / "build" / "design" / "dsm.values").read_text() == "fs_hz = 2000000\n"
    assert not (folder / "build" / "design" / "dsm.values.new").exists()
    assert not (folder / "build" / "gds").exists()


# OTA TABLE
def ota_check(design):
    return subprocess.run(["tclsh", str(design / "ota.tcl")], capture_output=True, text=True, timeout=60)


def test_the_ota_table_takes_its_own_values(tmp_path):
    assert ota_check(tables(tmp_path)).returncode == 0


@pytest.mark.parametrize("pattern, value, message", [
    (r"(ppair_long    \{pfet 2 )2", "0.3", "under the 0.35 um"),
    (r"(nmirror_long  \{nfet 2 )4", "0.34", "under the 0.35 um"),
    (r"(bias \{leaf nmirror_finger rows 1 cols )8", "9", "holds 8 units in 1x9"),
    (r"(sense_p \{leaf pmirror_long rows 1 cols 6 groups \{SA 3 SB )3", "0", "0 fingers"),
    (r"(NB_D IBIAS NB_G IBIAS NP_D )PB", "PQ", "reaches one pin only"),
    (r"(ports \{INP INN OUTP OUTN IBIAS VDD VSS)\}", " TEST}", "port TEST reaches no device"),
])
def test_an_ota_table_that_cannot_be_built_is_refused(tmp_path, pattern, value, message):
    run = ota_check(tables(tmp_path, "ota.tcl", pattern, value))
    assert run.returncode == 1 and message in run.stderr, run.stderr


def test_every_ota_device_is_a_specification_device_at_l_035_or_more():
    lines = (ROOT / "netlist" / "ota1.spice").read_text() + (ROOT / "netlist" / "ota2.spice").read_text()
    devices = re.findall(r"^X\S+ .* (sky130_fd_pr__\S+) w=(\S+) l=(\S+) m=(\d+)$", lines, re.MULTILINE)
    assert len(devices) == 72
    for model, w, l, m in devices:
        assert model in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1")
        if "fet" in model:
            assert float(l) >= 0.35
    assert "res_xhigh_po" not in lines
