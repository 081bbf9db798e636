import math
import os
import re
import shutil

import pytest

from limits import bound
from mocra.benches import search_bench
from mocra.benches.search_bench import CONSTANTS, READINGS_MOST, Result, design_from
from mocra.spice import MeasureError, spice_lines

ROOT = search_bench.ROOT

# SYNTHETIC DESIGN
# Round values, so that tau and the noise gains can be checked by eye (the resonator is 3 M)
VALUES = {"fs_hz": 2e6, "c1_f": 4e-12, "c2_f": 2e-12, "rin1_ohm": 300e3, "rdac1_ohm": 400e3, "r2_ohm": 1e6,
          "rdac2_ohm": 2e6, "bench_leak1_ohm": 1.2e6, "bench_leak2_ohm": 5e6, "bench_arm_ohm": 2e6,
          "bench_shunt_ohm": 2e6, "bench_leak1_length_um": 180.0, "bench_leak2_length_um": 680.0,
          "bench_arm_length_um": 272.0, "bench_shunt_length_um": 19.5,
          **{f"bank_trim_{tag}_nominal_code": 19.0 for tag in CONSTANTS}}
OHM = {"in1": 300e3, "dac1": 400e3, "2": 1e6, "dac2": 2e6}
FARAD = {"1": 4e-12, "2": 2e-12}


def result(scale=(), pulse=(), cap=(), label="found"):
    scale, pulse, cap = dict(scale), dict(pulse), dict(cap)
    resistance = {(label, tag, "dc"): OHM[tag] * scale.get(tag, 1.0) for tag in CONSTANTS}
    resistance |= {(label, tag, "pulse"): OHM[tag] * pulse.get(tag, 1.0) for tag in ("dac1", "dac2")}
    capacitance = {(label, side): FARAD[side] * cap.get(side, 1.0) for side in FARAD}
    return Result({tag: 19 for tag in CONSTANTS}, {tag: [(16, 1e-6)] for tag in CONSTANTS}, resistance, capacitance, {})


def test_the_design_is_read_by_hand():
    design = design_from(VALUES)
    assert design.period_s == pytest.approx(5e-7, rel=1e-12)
    assert design.tau == pytest.approx({"in1": 1.2e-6, "dac1": 1.6e-6, "2": 2e-6, "dac2": 4e-6}, rel=1e-12)
    assert design.k0 == pytest.approx({"1": 2.1, "2": 1.7}, rel=1e-12)
    assert design.lengths == {"leak1": 180.0, "leak2": 680.0, "arm": 272.0, "shunt": 19.5}


@pytest.mark.parametrize("key", ["fs_hz", "c2_f", "rdac2_ohm", "bench_shunt_ohm", "bench_leak2_length_um",
                                 "bank_trim_dac2_nominal_code"])
def test_a_missing_design_value_fails_by_name(key):
    values = {name: value for name, value in VALUES.items() if name != key}
    with pytest.raises(MeasureError, match=key):
        design_from(values)


@pytest.mark.parametrize("key, value", [("fs_hz", 0.0), ("c1_f", -4e-12), ("rdac1_ohm", 0.0), ("bench_arm_length_um", 0.0)])
def test_a_design_value_that_is_not_positive_fails(key, value):
    with pytest.raises(MeasureError, match=f"{key} is .*, not positive"):
        design_from(VALUES | {key: value})


@pytest.mark.parametrize("code, whole", [(0.0, True), (31.0, True), (19.5, False), (32.0, False), (-1.0, False),
                                         (19, True)])
def test_the_nominal_code_is_a_whole_code(code, whole):
    values = VALUES | {"bank_trim_2_nominal_code": code}
    if whole:
        assert design_from(values).nominal["2"] == code
    else:
        with pytest.raises(MeasureError, match="not a code from 0 to 31"):
            design_from(values)


# RC ERRORS
def test_the_errors_are_the_hand_figures():
    found = search_bench.errors(result({"in1": 0.99, "2": 1.05, "dac2": 0.9}, cap={"1": 1.02, "2": 0.98}),
                                design_from(VALUES), "found")
    assert found == pytest.approx({"in1": 0.98, "dac1": 2.0, "2": 2.9, "dac2": -11.8}, rel=1e-9)


@pytest.mark.parametrize("dc, pulse, expected", [(1.03, 1.01, 3.0), (1.01, 1.03, 3.0),
                                                 (0.96, 1.03, -4.0), (1.03, 0.96, -4.0)])
def test_a_dac_takes_its_larger_reading(dc, pulse, expected):
    found = search_bench.errors(result({"dac1": dc, "dac2": dc}, {"dac1": pulse, "dac2": pulse}),
                                design_from(VALUES), "found")
    assert (found["dac1"], found["dac2"]) == pytest.approx((expected, expected), rel=1e-9)


@pytest.mark.parametrize("factor, error, inside", [(1.0299, 2.99, True), (1.0301, 3.01, False),
                                                   (0.9701, -2.99, True), (0.9699, -3.01, False)])
def test_the_error_is_true_on_both_sides_of_the_limit(factor, error, inside):
    scale = {tag: factor for tag in CONSTANTS}
    found = search_bench.errors(result(scale, scale), design_from(VALUES), "found")
    low, high = (bound("signoff/trim.toml", "bank_rc_error", side) for side in ("min", "max"))
    for tag in CONSTANTS:
        assert found[tag] == pytest.approx(error, rel=1e-9)
        assert (low <= found[tag] <= high) is inside


@pytest.mark.parametrize("key, label, message", [
    (("found", "dac2", "pulse"), "found", "found dac2 pulse"), (("found", "in1", "dc"), "found", "found in1 dc"),
    (("found", "2"), "found", "found 2"), (None, "fixed", "no fixed"),
])
def test_a_missing_reading_fails(key, label, message):
    read = result()
    read.resistance.pop(key, None)
    read.capacitance.pop(key, None)
    with pytest.raises(MeasureError, match=message):
        search_bench.errors(read, design_from(VALUES), label)


# RESULT FILE
GOOD = """reading in1 16 1.51623E-06
reading 2 16 2.52114E-06
reading in1 24 1.18404E-06
code in1 19
code 2 19

reading dac1 16 1.50599E-06
reading dac2 16 4.03888E-06
code dac1 31
code dac2 0
resistance found in1 dc 327261
resistance found dac1 dc 327210
resistance found 2 dc 1.23997E+06
resistance found dac2 dc 1.97454E+06
resistance found dac1 pulse 327233
resistance found dac2 pulse 1.97471E+06
capacitance found 1 4.26851E-12
capacitance found 2 1.87397E-12
ground found dc 1 0.301169
ground found dc 2 0.303926
ground found high 1 0.312087
ground found high 2 0.310763
ground found low 1 0.297198
ground found low 2 0.301378
ground search 1 0.300912
ground search 2 0.301044
ground search 1 0.301377
ground search 2 0.300830
"""


def test_a_good_result_file_is_read():
    read = search_bench.read_results(GOOD)
    assert read.codes == {"in1": 19, "2": 19, "dac1": 31, "dac2": 0}
    assert read.readings["in1"] == [(16, 1.51623e-6), (24, 1.18404e-6)] and read.readings["dac2"] == [(16, 4.03888e-6)]
    assert len(read.resistance) == 6 and read.resistance[("found", "dac2", "pulse")] == 1.97471e6
    assert read.capacitance == {("found", "1"): 4.26851e-12, ("found", "2"): 1.87397e-12}
    assert len(read.grounds) == 6 and read.grounds[("found", "high", "2")] == 0.310763


@pytest.mark.parametrize("old, new", [
    ("reading in1 16 1.51623E-06", "reading in1 16"), ("reading 2 16", "reading 3 16"),
    ("code in1 19", "code in1 32"), ("code in1 19", "code in1 3.5"), ("code in1 19", "code in1 -1"),
    ("reading in1 24 1.18404E-06", "reading in1 24 fast"), ("2.52114E-06", "nan"), ("327261", "inf"),
    ("327210", "-inf"), ("dc 327261", "dc 0"), ("dc 1.97454E+06", "dc -1.97454E+06"), ("4.26851E-12", "0"),
    ("1.87397E-12", "-1.87397E-12"), ("resistance found 2 dc", "resistance drift 2 dc"),
    ("code dac2 0", "code dac2 0\ncode dac1 18"), ("code dac2 0", "code dac2 0\nvoltage found 1 0.3"),
    ("code dac2 0", "code dac2 0\nresistance found in1 dc 327000"),
    ("code dac2 0", "code dac2 0\ncapacitance found 2 1.9e-12"), ("ground found dc 1 0.301169", "ground found dc 1"),
    ("ground found dc 1 0.301169", "ground found dc 1 high"), ("ground found dc 1", "ground found ac 1"),
    ("ground found dc 2", "ground found dc 3"), ("ground found low 2 0.301378", "ground found low 2 nan"),
    ("code dac2 0", "code dac2 0\nground found low 1 0.3"),
])
def test_a_garbled_result_fails(old, new):
    assert old in GOOD
    with pytest.raises(MeasureError, match="garbled search line"):
        search_bench.read_results(GOOD.replace(old, new, 1))


# PULSE READING'S OTA TERM
# The pulse's charge lands on C plus (Gt + Gl) over the unity-gain frequency,
# so the term that the pulse reading removes is the DAC resistor times the
# conductance at its virtual ground: 2.1 x 400 / 300 and 1.7 x 2 / 1 here. The
# bench removes the input resistor's noise gain instead, a listed miss.
@pytest.mark.xfail(strict=True, reason="the pulse correction takes the input resistor's noise gain (tests/misses.md)")
@pytest.mark.parametrize("tag, gain", [("dac1", 2.1 * 400 / 300), ("dac2", 1.7 * 2.0)])
def test_the_pulse_term_takes_the_dac_resistors_noise_gain(tag, gain):
    lines = search_bench.pulse_lines(design_from(VALUES), [("dac1", "1", "in1"), ("dac2", "2", "2")], 1.2)
    line = next(line for line in lines if line.startswith(f"let taud_{tag} = raw - "))
    assert float(line.split()[5]) == pytest.approx(gain, rel=1e-9)


# VIRTUAL GROUNDS AT THE SEARCH'S READINGS
# ff sample 285 of the make mc run on the L 0.35 um switches settled the first
# reading's point with ground 1 at 3.2201 V and OTA1's output at -913 V.
@pytest.mark.parametrize("index, value, passed", [
    (0, 0.3 + 0.0499, True), (0, 0.3 + 0.0501, False), (3, 0.3 - 0.0499, True), (3, 0.3 - 0.0501, False),
    (2, 3.2201, False), (1, -0.7016, False),
])
def test_a_virtual_ground_off_vcm_at_a_search_reading_voids_the_run(index, value, passed):
    lines = GOOD.splitlines()
    searched = [number for number, line in enumerate(lines) if line.startswith("ground search")]
    tokens = lines[searched[index]].split()
    lines[searched[index]] = " ".join(tokens[:3] + [repr(value)])
    result = search_bench.read_results("\n".join(lines))
    if passed:
        search_bench.check_search_grounds(result, 0.3)
    else:
        with pytest.raises(MeasureError, match=f"virtual ground {tokens[2]} sits at"):
            search_bench.check_search_grounds(result, 0.3)


@pytest.mark.parametrize("integrator", ["1", "2"])
def test_a_search_without_its_ground_readings_fails(integrator):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"ground search {integrator}"))
    with pytest.raises(MeasureError, match=f"no virtual ground {integrator} reading at the search"):
        search_bench.check_search_grounds(search_bench.read_results(text), 0.3)


@pytest.mark.parametrize("old, new", [("ground search 1 0.300912", "ground search 1 nan"),
                                      ("ground search 2 0.301044", "ground search 3 0.301044"),
                                      ("ground search 1 0.301377", "ground search 1")])
def test_a_garbled_search_ground_fails(old, new):
    with pytest.raises(MeasureError, match="garbled search line"):
        search_bench.read_results(GOOD.replace(old, new, 1))


def test_the_leak_meets_the_virtual_ground_with_no_switch_between():
    setup = deck().split("\n.control\n", 1)[0].splitlines()
    assert ".nodeset v(vg1)=0.3 v(vg2)=0.3" in setup
    for integrator in ("1", "2"):
        leak = next(line for line in setup if line.startswith(f"xleak{integrator} "))
        assert leak.split()[1:3] == [f"out{integrator}", f"vg{integrator}"]
    assert not any(line.startswith("xswitch") for line in setup)


def test_a_gain_reading_echoes_both_grounds_after_its_analysis():
    lines = search_bench.reading("ac", design_from(VALUES), [("in1", "1", None), ("2", "2", None)], 1.2, 316.0)
    assert lines[0] == "ac lin 3 100000 300000" and lines.count("op") == 1
    assert lines.index("op") < min(index for index, line in enumerate(lines) if "ground search" in line)
    assert sum("ground search 1" in line for line in lines) == 1
    assert sum("ground search 2" in line for line in lines) == 1


def test_a_pulse_reading_echoes_both_grounds_at_its_start():
    lines = search_bench.reading("pulse", design_from(VALUES), [("dac1", "1", "in1"), ("dac2", "2", "2")], 1.2, 316.0)
    assert lines[0].startswith("tran ") and "op" not in lines
    assert "meas tran ground1 find v(vg1) at=0" in lines and "meas tran ground2 find v(vg2) at=0" in lines
    assert sum("ground search" in line for line in lines) == 2


# VIRTUAL GROUNDS AT THE READINGS
# The six grounds of GOOD are those of tt sample 63 of the first make mc run,
# re-run with the virtual grounds started at VCM. Without that start its dc
# point had ground 1 at 2.4749 V, and ff sample 286's at -0.7016 V.
@pytest.mark.parametrize("point, integrator, value, passed", [
    ("dc", "1", 0.3 + 0.0499, True), ("dc", "1", 0.3 + 0.0501, False), ("low", "2", 0.3 - 0.0499, True),
    ("low", "2", 0.3 - 0.0501, False), ("high", "1", 2.4749, False), ("high", "2", -0.7016, False),
])
def test_a_virtual_ground_off_vcm_voids_the_reading(point, integrator, value, passed):
    read = search_bench.read_results(GOOD)
    read.grounds[("found", point, integrator)] = value
    if passed:
        search_bench.check_grounds(read, "found", 0.3)
    else:
        with pytest.raises(MeasureError, match=f"virtual ground {integrator} sits at .* the {point} operating point"):
            search_bench.check_grounds(read, "found", 0.3)


@pytest.mark.parametrize("label, drop, message", [
    ("found", ("found", "low", "2"), "no found low 2 virtual ground"), ("fixed", None, "no fixed dc 1 virtual ground"),
])
def test_a_missing_virtual_ground_fails(label, drop, message):
    read = search_bench.read_results(GOOD)
    read.grounds.pop(drop, None)
    with pytest.raises(MeasureError, match=message):
        search_bench.check_grounds(read, label, 0.3)


def test_the_readings_echo_both_grounds_at_every_point():
    lines = search_bench.read_lines(0.3, 1.2, "found")
    echoed = [line for line in lines if line.startswith('echo "ground')]
    assert echoed == [f'echo "ground found {point} {side} $&ground" >> search.txt'
                      for point in search_bench.GROUND_POINTS for side in ("1", "2")]
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert len(ops) == 3 and all(lines[index + 1] == "let ground = v(vg1)" for index in ops)


# SEARCH CONVERGENCE
def searched(readings=7, codes=CONSTANTS):
    return Result({tag: 19 for tag in codes}, {tag: [(16, 1e-6)] * readings for tag in CONSTANTS}, {}, {}, {})


@pytest.mark.parametrize("read, message", [
    (searched(), None), (searched(READINGS_MOST), None), (searched(READINGS_MOST + 1), "read 9 times, more than 8"),
    (searched(0), "Rin1 C1 read nothing"), (searched(codes=("in1", "dac1", "2")), "Rdac2 C2 ended without a code"),
])
def test_a_search_ends_with_a_code_in_few_readings(read, message):
    if message is None:
        search_bench.check_search(read)
    else:
        with pytest.raises(MeasureError, match=message):
            search_bench.check_search(read)


# BODY OVER TEMPERATURE
# 1 - 2.47e-3 * 60 + 2.7e-6 * 3600
FACTOR_85 = 0.86152
BANK = """* a bank
.subckt bank FAR VG B0 VSS
X0 FAR n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=48.88
X1 n1 B0 VG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
X2 n1 VG VSS sky130_fd_pr__res_xhigh_po w=1.41
+ l=6.17
X3 VG VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.12
C0 FAR VSS 1e-15
.ends bank
"""


def lengths(text):
    sizes = {line.split()[0]: dict(token.lower().split("=", 1) for token in line.split() if "=" in token)
             for line in spice_lines(text)}
    return {name: float(size["l"]) for name, size in sizes.items() if "l" in size}


# The netlist is written to six digits, so the stretched lengths hold to 1e-5.
@pytest.mark.parametrize("temp, factor, tolerance", [(25.0, 1.0, 1e-12), (85.0, FACTOR_85, 1e-5)])
def test_only_resistor_bodies_stretch(temp, factor, tolerance):
    assert search_bench.body_factor(temp) == pytest.approx(factor, rel=1e-12)
    drawn, stretched = lengths(BANK), lengths(search_bench.at_temperature(BANK, temp))
    assert stretched["X1"] == 0.35
    for name in ("X0", "X2", "X3"):
        assert stretched[name] == pytest.approx(0.0592 + (drawn[name] - 0.0592) * factor, rel=tolerance)


@pytest.mark.parametrize("old, new, message", [
    ("_0p69 l=48.88", "_0p69 w=0.69", "X0 has no l"), ("L=3.12", "l=3.12x", "X3 has l=3.12x, not a number"),
    ("sky130_fd_pr__res_xhigh_po", "nokit_res", "holds no res_xhigh_po device"),
])
def test_a_bad_resistor_fails(old, new, message):
    with pytest.raises(MeasureError, match=message):
        search_bench.at_temperature(BANK.replace(old, new), 85.0)


# MISMATCH SWITCH
@pytest.mark.parametrize("header, read", [
    (".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0", True), (".lib tt\n  .param mc_mm_switch = 0\n", False),
    (".param MC_PR_SWITCH=1", "not at all"), ("* .param MC_MM_SWITCH=1", "not at all"),
    (".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0", "as 1 and 0"), (".param MC_MM_SWITCH=yes", "as yes"),
])
def test_the_mismatch_switch_is_read_once(header, read):
    if isinstance(read, bool):
        assert search_bench.mismatch_on(header) is read
    else:
        with pytest.raises(MeasureError, match=read):
            search_bench.mismatch_on(header)


# HAND CALCULATION
SWITCH_OHM = 475.05
# Each 0.69 um device at 27 C by the model card: 2000 (l - 0.0592) / 0.634 x
# (1 - 2.47e-3 x 2 + 2.7e-6 x 4) + 2 x 188.2 / 2.044 x (1 - 4.3e-4 x 2 -
# 1.3e-5 x 4) Ohm, and each cap_unit 2.00 fF/um2 x 7.15 um x 7.15 um.
PARTS = {"f": (67.295, 211238.8114, 0, "FAR n1"), "s16": (48.88, 153433.6733, 16, "n2 n1"),
         "s8": (24.475, 76825.7778, 8, "n2 n3"), "s4": (12.27, 38513.9824, 4, "n3 n4"),
         "s2": (6.17, 19365.9323, 2, "n4 n5"), "s1": (3.12, 9791.9073, 1, "n5 VG")}
C1_BY_HAND_F = 1e-15 * (5 * 102.245 + 2.0)   # five units and 2 fF of wiring between the plates
UNIT = "sky130_fd_pr__cap_mim_m3_1 l=7 w=7"


def hand_netlist(reverse):
    order = ["s1", "s8", "s16", "f", "s4", "s2"]
    lines = [".subckt trim_dac1 FAR VG B0 B1 B2 B3 B4 VSS", "X0 FAR VG VSS sky130_fd_pr__res_xhigh_po_0p69 l=99",
             ".ends trim_dac1", ".subckt trim_in1 FAR VG B0 B1 B2 B3 B4 VSS"]
    for index, part in enumerate(reversed(order) if reverse else order):
        lines.append(f"X{index} {PARTS[part][3]} VSS sky130_fd_pr__res_xhigh_po_0p69 l={PARTS[part][0]}")
    lines += ["X9 VG B0 n5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35", "Cw0 B0 B1 1e-16", ".ends trim_in1"]
    # C1 holds five P units and 2 fF of wiring between its plates
    for cell, plates, wiring in (("c1_a", "PNPNP", ["C0 P_TOP P_BOT 1.5f", "C1 N_TOP N_BOT 2f", "C2 P_TOP VSS 3f"]),
                                 ("c1_b", "PP", ["C0 P_BOT P_TOP 0.5e-15"]), ("c2", "P", ["C0 P_TOP P_BOT 9f"])):
        units = [f"X{index} {plate}_TOP {plate}_BOT {UNIT}" for index, plate in enumerate(plates)]
        lines += [f".subckt {cell} P_TOP P_BOT N_TOP N_BOT VSS", *units, *wiring, f".ends {cell}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("code", [0, 19, 31])
def test_the_hand_tau_is_the_hand_sum(code, reverse):
    values = {"bank_trim_in1_switch_ohm": SWITCH_OHM}
    for part, (_, ohm, weight, _) in PARTS.items():
        values |= {f"bank_trim_in1_{part}_ohm": ohm, f"bank_trim_in1_{part}_weight": float(weight)}
    ohms = [(ohm, weight) for _, ohm, weight, _ in PARTS.values()]
    resistance = sum(ohm * SWITCH_OHM / (ohm + SWITCH_OHM) if code & weight else ohm for ohm, weight in ohms)
    capacitance = C1_BY_HAND_F
    read = search_bench.hand_tau(hand_netlist(reverse), values, code, 27.0)
    assert read == pytest.approx((resistance * capacitance, resistance, capacitance), rel=1e-8)


def test_a_hand_value_without_its_switch_or_of_zero_fails():
    with pytest.raises(MeasureError, match="lacks 'bank_trim_in1_f_ohm'"):
        search_bench.hand_tau(hand_netlist(False), {}, 19, 27.0)
    with pytest.raises(MeasureError, match="not positive"):
        search_bench.check_hand(1e-6, 0.0)


@pytest.mark.parametrize("factor, passed", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False),
                                            (math.nan, False)])
def test_the_hand_check_holds_one_percent(factor, passed):
    if passed:
        assert search_bench.check_hand(1e-6 * factor, 1e-6) == pytest.approx(factor - 1, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="past 1 %"):
            search_bench.check_hand(1e-6 * factor, 1e-6)


# DECK
def control(text):
    return text.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]


def count(text, start):
    return sum(line.startswith(start) for line in text.splitlines())


def deck(vdd=1.2, **options):
    return search_bench.deck_text(design_from(VALUES), '.lib "nokit.lib" tt', "netlist.spice", vdd, 27.0, **options)


def test_each_search_runs_few_analyses():
    design, vdd = design_from(VALUES), 1.2
    ac = "\n".join(search_bench.search_lines(design, (("in1", "1", ""), ("2", "2", "")), vdd + 0.45, vdd, None))
    plan = (("dac1", "1", "in1"), ("dac2", "2", "2"))
    pulse = "\n".join(search_bench.search_lines(design, plan, vdd + 0.45, vdd, None))
    assert 0 < count(ac, "ac ") <= 8 and count(ac, "tran ") == 0
    assert 0 < count(pulse, "tran ") <= 7 and count(pulse, "ac ") == 0
    assert all(count(ac + pulse, f'echo "reading {tag} ') <= READINGS_MOST for tag in CONSTANTS)
    whole = control(deck())
    assert "set num_threads=1" in whole.splitlines()
    assert count(whole, "ac ") == count(ac, "ac ") + 1   # the C reading
    assert count(whole, "tran ") == count(pulse, "tran ")


def test_fixed_codes_run_no_search():
    codes = {"in1": 3, "dac1": 30, "2": 0, "dac2": 31}
    whole = control(deck(fixed_codes=codes, search=False))
    assert "set num_threads=1" in whole.splitlines()
    assert count(whole, "tran ") == 0 and count(whole, "ac ") == 1
    assert 'echo "reading' not in whole and 'echo "code' not in whole and "set code_" not in whole
    assert all(f"set fixed_{tag} = {code}" in whole.splitlines() for tag, code in codes.items())


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_the_sources_follow_vdd(vdd):
    lines = deck(vdd).splitlines()
    source = {line.split()[0]: float(line.split()[4]) for line in lines if line.split()[:1] in (["vvcm"], ["vvgt"])}
    assert source["vvcm"] == pytest.approx(vdd / 4, rel=1e-9)
    assert source["vvgt"] == pytest.approx(vdd + 0.45, rel=1e-9)
    nodesets = [line.split()[1:] for line in lines if line.startswith(".nodeset")]
    assert nodesets == [[f"v(vg1)={vdd / 4:.6g}", f"v(vg2)={vdd / 4:.6g}"]]
    gates = [float(line.split()[3]) for line in lines if line.startswith("let gate = ")]
    assert gates and all(gate == pytest.approx(vdd + 0.45, rel=1e-6) for gate in gates)


# NGSPICE RUN
# About 13 s of processor time.
def test_one_search_at_tt_27_c(seven_cells, design_values, tmp_path, capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    exit_code = search_bench.main(["--values", str(design_values), "--netlist", str(seven_cells),
                                   "--out", str(tmp_path / "run")])
    printed = capsys.readouterr()
    assert exit_code == 0, printed.err
    figures = [float(value) for value in re.findall(r"^rc_error_pct = (\S+)$", printed.out, re.MULTILINE)]
    assert len(figures) == 4
    high = bound("signoff/trim.toml", "bank_rc_error", "max")
    assert all(math.isfinite(figure) and abs(figure) <= high for figure in figures)
    read = search_bench.read_results((tmp_path / "run" / "search.txt").read_text())
    assert set(read.codes) == set(CONSTANTS) and all(0 <= code <= 31 for code in read.codes.values())
    assert re.search(r"^Rin1 C1 at code \d+: [0-9.]+ us read, [0-9.]+ us by hand", printed.out, re.MULTILINE)
