import os
import shutil
from pathlib import Path

import pytest

from mocra.benches.bank_bench import HAND_TOLERANCE, check_hand, hand_code0_ohm
from mocra.spice import MeasureError, library, read_netlist, run_deck, spice_lines

ROOT = Path(__file__).resolve().parents[1]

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
# From the model card at tnom, for a device of drawn width w and model length
# l: 2000 (l - 0.0592) / weff + 2 x 188.2 / (weff + 1.41) Ohm, with weff =
# w - 0.056 - 0.0672 (0.69 - w) below 0.69 um. So 0.69 by 20.16 is
# 63593.61 Ohm, 0.35 by 5.04 is 36961.96 Ohm and 0.69 by 100 is 315454.81 Ohm.
HAND_OHM = {"bank_a": 63593.61245 + 36961.95983, "bank_b": 315454.81119}
HALF_OF_TWO_BY_50_OHM = 315452.20913   # two 0.69 by 50 devices, m=0.5


def written(tmp_path, text=NETLIST):
    path = tmp_path / "banks.spice"
    path.write_text(text)
    return path, read_netlist(path)


# HAND VALUE
@pytest.mark.parametrize("cell", sorted(HAND_OHM))
def test_the_hand_value_sums_the_resistors_of_its_subcircuit(tmp_path, cell):
    path, text = written(tmp_path)
    assert hand_code0_ohm(text, path, cell) == pytest.approx(HAND_OHM[cell], rel=1e-9)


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
        HAND_OHM["bank_b"] if "m=" not in line else HALF_OF_TWO_BY_50_OHM, rel=1e-9)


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
def extracted(seven_cells):
    """trim_in1 as signoff extracts it from the current build, never an older copy."""
    lines = read_netlist(seven_cells).splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt trim_in1 "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1]) + "\n"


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
    hand = hand_code0_ohm(extracted, "trim_in1.spice", "trim_in1")
    assert code0_ohm(tmp_path / "run", extracted) == pytest.approx(hand, rel=1e-3)


def test_a_segment_one_lsb_short_fails_the_hand_check(tmp_path, extracted):
    devices = resistors(extracted)
    assert len(devices) == 6
    s16 = min(devices, key=lambda device: abs(device[3] - 48.88))
    s1 = next(device for device in devices if "VG" in device[1])
    short = extracted.replace(s16[0], s16[0].replace(f" {s16[2]}", f" l={s16[3] - s1[3]:.4f}"))
    assert short != extracted
    simulated = code0_ohm(tmp_path / "run", short)
    assert simulated == pytest.approx(hand_code0_ohm(short, "trim_in1.spice", "trim_in1"), rel=1e-3)
    with pytest.raises(MeasureError, match=r"^trim_in1 reads .* by hand from its extracted devices, "
                                           r"-1\.\d\d % is past 0\.5 %$"):
        check_hand("trim_in1", simulated, hand_code0_ohm(extracted, "trim_in1.spice", "trim_in1"))
