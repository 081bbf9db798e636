import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BANKS = ("trim_in1", "trim_dac1", "trim_2", "trim_dac2")


def written(folder):
    subprocess.run(["tclsh", str(ROOT / "design" / "schematics.tcl"), str(folder)], check=True, capture_output=True)
    return {name: (folder / f"{name}.spice").read_text() for name in BANKS}


def test_the_committed_schematics_are_the_tables_own(tmp_path):
    fresh = written(tmp_path)
    for name in BANKS:
        assert (ROOT / "netlist" / f"{name}.spice").read_text() == fresh[name], name


def test_each_schematic_has_six_resistors_and_five_switches(tmp_path):
    for name, text in written(tmp_path).items():
        lines = text.splitlines()
        assert sum(line.startswith("XR") for line in lines) == 6, name
        assert sum(line.startswith("XM") and "nfet_01v8_lvt" in line for line in lines) == 5, name
        assert lines[3] == f".subckt {name} FAR VG B0 B1 B2 B3 B4 VSS"


def test_a_changed_table_shows(tmp_path):
    table = tmp_path / "design"
    table.mkdir()
    for name in ("banks.tcl", "dsm.tcl", "spreads.tcl", "schematics.tcl", "ota.tcl"):
        text = (ROOT / "design" / name).read_text()
        if name == "banks.tcl":
            text = text.replace("trim_dac2 rdac2 0.35 8.0", "trim_dac2 rdac2 0.35 6.0")
        (table / name).write_text(text)
    subprocess.run(["tclsh", str(table / "schematics.tcl"), str(tmp_path)], check=True, capture_output=True)
    assert (tmp_path / "trim_dac2.spice").read_text() != (ROOT / "netlist" / "trim_dac2.spice").read_text()


def test_a_changed_ota_table_shows_in_both_otas_schematics(tmp_path):
    table = tmp_path / "design"
    table.mkdir()
    for name in ("banks.tcl", "dsm.tcl", "spreads.tcl", "schematics.tcl", "ota.tcl"):
        text = (ROOT / "design" / name).read_text()
        if name == "ota.tcl":
            text = text.replace("cap_unit      {mim 7 7}", "cap_unit      {mim 7 6}")
        (table / name).write_text(text)
    subprocess.run(["tclsh", str(table / "schematics.tcl"), str(tmp_path)], check=True, capture_output=True)
    for cell in ("ota1", "ota2"):
        written = (tmp_path / f"{cell}.spice").read_text()
        assert written != (ROOT / "netlist" / f"{cell}.spice").read_text()
        assert "w=7 l=6" in written


def test_the_otas_spare_fingers_are_left_out(tmp_path):
    subprocess.run(["tclsh", str(ROOT / "design" / "schematics.tcl"), str(tmp_path)], check=True, capture_output=True)
    ota1, ota2 = ((tmp_path / f"{cell}.spice").read_text() for cell in ("ota1", "ota2"))
    assert ota1 == (ROOT / "netlist" / "ota1.spice").read_text()
    assert ota2 == (ROOT / "netlist" / "ota2.spice").read_text()
    assert "_SP " not in ota1 + ota2
