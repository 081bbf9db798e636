import os
import shutil
import subprocess
from pathlib import Path

import pytest

from mocra.bank_bench import HAND_TOLERANCE, check_hand, hand_code0_ohm
from mocra.leaf_values import hand_resistance_kohm
from mocra.spice import MeasureError, library, read_netlist, run_deck, spice_lines

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "trim_in1.spice"

NETLIST = """* two banks and a switch
.subckt bank_a FAR VG B0 VSS
X0 FAR n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20.16
X1 n1 B0 VG VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.45 as=0.9 ps=4.45 w=4 l=0.35
X2 n1 VG VSS sky130_fd_pr__res_xhigh_po_0p35
+ l=5.04
.ends bank_a
.subckt bank_b FAR VG VSS
X0 FAR VG VSS sky130_fd_pr__res_xhigh_po_0p69 l=100
.ends bank_b
.subckt switch_only D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
.ends switch_only
"""
HAND_OHM = {
    "bank_a": 1e3 * (hand_resistance_kohm(0.69, 20.16, 25.0) + hand_resistance_kohm(0.35, 5.04, 25.0)),
    "bank_b": 1e3 * hand_resistance_kohm(0.69, 100.0, 25.0),
}


def written(tmp_path, text=NETLIST):
    path = tmp_path / "banks.spice"
    path.write_text(text)
    return path, read_netlist(path)


# HAND VALUE
@pytest.mark.parametrize("cell", sorted(HAND_OHM))
def test_the_hand_value_sums_the_resistors_of_its_subcircuit(tmp_path, cell):
    path, text = written(tmp_path)
    assert hand_code0_ohm(text, path, cell) == pytest.approx(HAND_OHM[cell], rel=1e-12)


def test_a_resistor_without_its_length_fails(tmp_path):
    path, text = written(tmp_path, NETLIST.replace(" l=20.16", ""))
    with pytest.raises(MeasureError, match=f"^{path}: X0 in bank_a has no w or l$"):
        hand_code0_ohm(text, path, "bank_a")


@pytest.mark.parametrize("line", [
    "X0 FAR VG VSS sky130_fd_pr__res_xhigh_po w=0.69 l=100",
    "X0 FAR VG VSS sky130_fd_pr__res_xhigh_po_0p69 l = 100 $ one long device",
    "X0 FAR VG VSS sky130_fd_pr__res_xhigh_po_0p69 l=50 m=0.5",
])
def test_other_spellings_of_a_device_read_the_same(tmp_path, line):
    text = NETLIST.replace("X0 FAR VG VSS sky130_fd_pr__res_xhigh_po_0p69 l=100", line).replace("bank_b", "BANK_B")
    path, text = written(tmp_path, text)
    assert hand_code0_ohm(text, path, "bank_b") == pytest.approx(
        HAND_OHM["bank_b"] if "m=" not in line else 2e3 * hand_resistance_kohm(0.69, 50.0, 25.0), rel=1e-12)


def test_a_nan_reading_fails_the_hand_check():
    with pytest.raises(MeasureError, match="nan"):
        check_hand("trim_in1", float("nan"), 500e3)


def test_a_subcircuit_without_a_resistor_fails(tmp_path):
    path, text = written(tmp_path)
    with pytest.raises(MeasureError, match=f"^{path}: switch_only holds no res_xhigh_po device$"):
        hand_code0_ohm(text, path, "switch_only")


# TOLERANCE
@pytest.mark.parametrize("ratio", [1.0049, 0.9951])
def test_just_inside_the_tolerance_passes(ratio):
    assert HAND_TOLERANCE == 0.005
    assert check_hand("trim_in1", ratio * 500e3, 500e3) == pytest.approx(ratio - 1.0)


@pytest.mark.parametrize("ratio,shown", [(1.0051, "+0.51"), (0.9949, "-0.51")])
def test_just_past_the_tolerance_fails(ratio, shown):
    with pytest.raises(MeasureError, match=rf"^trim_in1 reads .* kOhm at code 0 against 500\.000 kOhm by hand "
                                           rf"from its extracted devices, \{shown} % is past 0\.5 %$"):
        check_hand("trim_in1", ratio * 500e3, 500e3)


# NGSPICE RUN
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not EXTRACTED.exists():
        # signoff empties its log folder, so that goes to a temporary one
        logs = tmp_path_factory.mktemp("extract")
        result = subprocess.run(["signoff", "extract", "signoff/trim.toml", "trim_in1", "--out", str(logs)],
                                cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0 and EXTRACTED.exists(), result.stdout[-2000:] + result.stderr[-2000:]
    return read_netlist(EXTRACTED)


def code0_ohm(folder, text):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    folder.mkdir()
    (folder / "trim_in1.spice").write_text(text)
    switches = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(5))
    (folder / "code0.sp").write_text(f"""* trim_in1 at code 0
.lib "{library(root)}" tt
.include "trim_in1.spice"
xbank far vg b0 b1 b2 b3 b4 0 trim_in1
vfar far vg dc 0.1
vvg vg 0 dc 0.3
{switches}
.control
set num_threads=1
op
let current = -i(vfar)
echo "$&current" > current.txt
.endc
.end
""")
    run_deck(folder, "code0.sp")
    return 0.1 / float((folder / "current.txt").read_text())


def resistors(text):
    found = []
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0][0].lower() == "x" and "_res_xhigh_po_" in line:
            length = next(token for token in tokens if token.lower().startswith("l="))
            found.append((line, tokens[1:3], length, float(length[2:])))
    return found


def test_the_open_bank_reads_its_hand_value(tmp_path, extracted):
    hand = hand_code0_ohm(extracted, EXTRACTED, "trim_in1")
    assert code0_ohm(tmp_path / "run", extracted) == pytest.approx(hand, rel=1e-3)


def test_a_segment_one_lsb_short_fails_the_hand_check(tmp_path, extracted):
    devices = resistors(extracted)
    assert len(devices) == 6
    s16 = min(devices, key=lambda device: abs(device[3] - 48.88))
    s1 = next(device for device in devices if "VG" in device[1])
    short = extracted.replace(s16[0], s16[0].replace(f" {s16[2]}", f" l={s16[3] - s1[3]:.4f}"))
    assert short != extracted
    simulated = code0_ohm(tmp_path / "run", short)
    assert simulated == pytest.approx(hand_code0_ohm(short, EXTRACTED, "trim_in1"), rel=1e-3)
    with pytest.raises(MeasureError, match=r"^trim_in1 reads .* by hand from its extracted devices, "
                                           r"-1\.\d\d % is past 0\.5 %$"):
        check_hand("trim_in1", simulated, hand_code0_ohm(extracted, EXTRACTED, "trim_in1"))
