"""The search bench: both integrators of one side built around the extracted
banks and capacitor arrays, with the two-pole OTA model of
benches/trim/ota_model.spice, searched for each time constant's code as
the calibration will search it.

Rin1 C1 and R2 C2 come from the integrator's gain at two frequencies: the
time constant from Im(1/H), less the OTA's term, which the w^2 slope of
Re(1/H) gives (DR24). Rdac1 C1 and Rdac2 C2 come from the step of the
periodic output under an alternating decision, corrected for the leak,
whose time constant Re(1/H) gives. Each search is binary from the MSB with
a check of the next code, at most seven readings, with the trim gates
changed by alter in one ngspice session. At the codes found, R is read in
DC between the far end and the virtual ground and C in AC, and for the DAC
resistors R also from the charge of a pulse at the real drive levels.

ngspice 45 leaves the res_xhigh_po body flat over temperature, so every
body is drawn longer or shorter in the bench's copy of the netlist by the
model card's tc1 and tc2 (tests/misses.md).
"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mocra.design_values import VALUES, read_values
from mocra.spice import (MeasureError, check_operating_point, hand_check_skipped, kit_library, read_netlist,
                         read_text, run_deck, signoff_run, spice_lines)

ROOT = Path(__file__).resolve().parents[2]
OTA_MODEL = ROOT / "benches" / "trim" / "ota_model.spice"
OUT = ROOT / "build" / "search"
CELLS = ("trim_in1", "trim_dac1", "trim_2", "trim_dac2", "c1_a", "c1_b", "c2")
CONSTANTS = ("in1", "dac1", "2", "dac2")
NAMES = {"in1": "Rin1 C1", "dac1": "Rdac1 C1", "2": "R2 C2", "dac2": "Rdac2 C2"}

# TEST MODE
VCM_OF_VDD = 0.25
VGT_OVER_VDD_V = 0.45      # the plan's pump level, VDD + 0.45 V
FREQUENCIES_HZ = (100e3, 300e3)
DC_STEP_V = 0.01
EDGE_S = 2e-9
POINTS_A_PERIOD = 70
PERIODS = 10
SEARCH_TEMP_C = 27.0
READINGS_MOST = 8
GROUND_WINDOW_V = 0.05     # a virtual ground further from VCM at a reading's operating point voids it
GROUND_POINTS = ("dc", "high", "low")   # the operating points of the R readings
# Added to every divisor of the deck, so that an open path or a shorted
# integrator reads as a large but finite error and never stops the run (DR8).
TINY = 1e-30

# RESISTOR BODY OVER TEMPERATURE
# sky130_fd_pr__res_xhigh_po__base at the typical sheet, tnom 25 C
BODY_TC1 = -1.47e-3 - 5e-7 * 2000.0
BODY_TC2 = 2.7e-6
BODY_TNOM_C = 25.0
LENGTH_BIAS_UM = 0.0592
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\dp\d\d)?$", re.IGNORECASE)


# DESIGN
@dataclass(frozen=True)
class Design:
    period_s: float
    tau: dict          # design time constant of each of CONSTANTS
    k0: dict           # noise gain at each virtual ground, for the OTA term
    lengths: dict      # bench devices: leak1, leak2, arm, shunt
    nominal: dict      # each bank's nominal code, where a search starts the other banks


def design_from(values, path=VALUES):
    needed = ("fs_hz", "c1_f", "c2_f", "rin1_ohm", "rdac1_ohm", "r2_ohm", "rdac2_ohm", "bench_leak1_ohm",
              "bench_leak2_ohm", "bench_arm_ohm", "bench_shunt_ohm") + tuple(
        f"bench_{name}_length_um" for name in ("leak1", "leak2", "arm", "shunt"))
    for key in needed:
        if key in values and not values[key] > 0.0:
            raise MeasureError(f"{path}: {key} is {values[key]:g}, not positive")
    try:
        c1, c2 = values["c1_f"], values["c2_f"]
        rin1, rdac1, r2, rdac2 = (values[f"{name}_ohm"] for name in ("rin1", "rdac1", "r2", "rdac2"))
        leak1, leak2 = values["bench_leak1_ohm"], values["bench_leak2_ohm"]
        arm, shunt = values["bench_arm_ohm"], values["bench_shunt_ohm"]
        resonator = arm + arm * shunt / (arm + shunt)
        return Design(
            1.0 / values["fs_hz"],
            {"in1": rin1 * c1, "dac1": rdac1 * c1, "2": r2 * c2, "dac2": rdac2 * c2},
            {"1": 1.0 + rin1 / leak1 + rin1 / rdac1 + rin1 / resonator, "2": 1.0 + r2 / leak2 + r2 / rdac2},
            {name: values[f"bench_{name}_length_um"] for name in ("leak1", "leak2", "arm", "shunt")},
            {tag: nominal_code(values[f"bank_trim_{tag}_nominal_code"], tag) for tag in CONSTANTS})
    except KeyError as error:
        raise MeasureError(f"{path}: {error.args[0]} is missing; write it with make build") from error


def nominal_code(value, tag):
    if not (float(value).is_integer() and 0 <= value <= 31):
        raise MeasureError(f"the nominal code of {NAMES[tag]} is {value:g}, not a code from 0 to 31")
    return int(value)


# NETLIST AT TEMPERATURE
def body_factor(temp_c):
    delta = temp_c - BODY_TNOM_C
    return 1.0 + BODY_TC1 * delta + BODY_TC2 * delta * delta


def stretched_length(length_um, temp_c):
    return LENGTH_BIAS_UM + (length_um - LENGTH_BIAS_UM) * body_factor(temp_c)


def at_temperature(text, temp_c, path="netlist"):
    """The netlist with every res_xhigh_po body drawn to its value at temp_c."""
    lines = []
    bodies = 0
    for line in spice_lines(text):
        tokens = line.split()
        plain = [token for token in tokens if "=" not in token]
        if tokens[0][0].lower() == "x" and plain and RESISTOR.match(plain[-1]):
            for index, token in enumerate(tokens):
                if token.lower().startswith("l="):
                    try:
                        length = float(token[2:])
                    except ValueError as error:
                        raise MeasureError(f"{path}: {tokens[0]} has l={token[2:]}, not a number in um") from error
                    tokens[index] = f"l={stretched_length(length, temp_c):.10g}"
                    bodies += 1
                    break
            else:
                raise MeasureError(f"{path}: {tokens[0]} has no l")
        lines.append(" ".join(tokens))
    if bodies == 0:
        raise MeasureError(f"{path} holds no res_xhigh_po device")
    return "\n".join(lines) + "\n"


# DECK
def gate_lines(tag, code_text, vgt):
    """alter lines that put the code held in the shell variable code_text on the gates of tag."""
    lines = []
    for bit in range(5):
        lines.append(f"let gate = {vgt:.6g} * (floor({code_text} / {2 ** bit}) - 2 * floor({code_text} / {2 ** (bit + 1)}))")
        lines.append(f"alter vb{bit}_{tag} dc=$&gate")
    return lines


def ac_lines(design, ota_a, names):
    """One AC reading of both integrators; leaves tau_TAG, re0_TAG and cap_TAG for each."""
    f1, f2 = FREQUENCIES_HZ
    # ngspice takes lin N as N points only from 3 up, so the middle point goes unused
    lines = [f"ac lin 3 {f1:g} {f2:g}"]
    for tag, integrator in names:
        out, far, vg, sense = f"out{integrator}", f"far_{tag}", f"vg{integrator}", f"vcs{integrator}"
        k0 = design.k0[integrator]
        lines += [
            f"let inv = v({far}) / (v({out}) + {TINY})",
            f"let w1 = {2 * math.pi * f1:.10g}",
            f"let w2 = {2 * math.pi * f2:.10g}",
            "let slope = (real(inv[2]) - real(inv[0])) / (w2 * w2 - w1 * w1)",
            "let measured = -imag(inv[0]) / w1",
            f"let root = measured * measured - 4 * {k0:.10g} * slope",
            f"let tau_{tag} = (measured + sqrt(abs(root))) / 2",
            f"let re0_{tag} = real(inv[0]) - slope * w1 * w1",
            f"let slope_{tag} = slope",
            f"set tau_{tag} = \"$&tau_{tag}\"", f"set re0_{tag} = \"$&re0_{tag}\"", f"set slope_{tag} = \"$&slope_{tag}\"",
        ]
    return lines


def pulse_lines(design, names, vdd):
    """One transient of both integrators under alternating decisions; leaves taud_TAG for each."""
    period = design.period_s
    step = period / POINTS_A_PERIOD
    stop = PERIODS * period + period / 4
    lines = [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"]
    for tag, integrator, leak_tag in names:
        samples = []
        for index in range(4):
            at = (PERIODS - 3 + index) * period + period / 4 - period
            lines.append(f"meas tran x{index} find v(out{integrator}) at={at:.9g}")
            samples.append(f"x{index}")
        lines += [
            "let d1 = x1 - x0", "let d2 = x2 - x1", "let d3 = x3 - x2",
            f"let stepped = abs(d2 - (d1 + d3) / 2) / 2 + {TINY}",
            f"let leak = abs($tau_{leak_tag}) / (abs($re0_{leak_tag}) + {TINY}) + {TINY}",
            f"let decay = exp(-{period:.9g} / leak)",
            f"let gather = leak * exp(-{period / 4:.9g} / leak) * (1 - exp(-{period / 2:.9g} / leak))",
            f"let raw = {vdd:.6g} * gather / ((1 + decay) * stepped)",
            f"let taud_{tag} = raw - {design.k0[integrator]:.10g} * $slope_{leak_tag} / (abs($tau_{leak_tag}) + {TINY})",
            f"set taud_{tag} = \"$&taud_{tag}\"",
        ]
    return lines


def search_lines(design, plan, vgt, vdd, ota_a):
    """Binary search of the two codes of one kind, in step. plan is ((tag, integrator, extra), ...)."""
    lines = []
    kind = "ac" if plan[0][0] in ("in1", "2") else "pulse"
    for tag, *_ in plan:
        lines += [f"set code_{tag} = 0"]
    for bit in range(4, -1, -1):
        for tag, *_ in plan:
            lines += [f"let trial = $code_{tag} + {2 ** bit}", f"set trial_{tag} = \"$&trial\""]
            lines += gate_lines(tag, f"$trial_{tag}", vgt)
        lines += reading(kind, design, plan, vdd, ota_a)
        for tag, *_ in plan:
            value = f"$tau_{tag}" if kind == "ac" else f"$taud_{tag}"
            lines += [f"echo \"reading {tag} $trial_{tag} {value}\" >> search.txt",
                      f"if {value} >= {design.tau[tag]:.10g}", f"set code_{tag} = $trial_{tag}", "end"]
    # the code found and the next, the nearer one kept
    for step in ("found", "next"):
        for tag, *_ in plan:
            if step == "found":
                lines += [f"set trial_{tag} = $code_{tag}"]
            else:
                lines += [f"let trial = $code_{tag} + 1 - ($code_{tag} gt 30)", f"set trial_{tag} = \"$&trial\""]
            lines += gate_lines(tag, f"$trial_{tag}", vgt)
        lines += reading(kind, design, plan, vdd, ota_a)
        for tag, *_ in plan:
            value = f"$tau_{tag}" if kind == "ac" else f"$taud_{tag}"
            lines += [f"echo \"reading {tag} $trial_{tag} {value}\" >> search.txt",
                      f"let miss_{step}_{tag} = abs({value} / {design.tau[tag]:.10g} - 1)",
                      f"set miss_{step}_{tag} = \"$&miss_{step}_{tag}\""]
    for tag, *_ in plan:
        lines += [f"let keep = $code_{tag} + ($miss_next_{tag} lt $miss_found_{tag}) * ($code_{tag} lt 31)",
                  f"set code_{tag} = \"$&keep\""]
        lines += gate_lines(tag, f"$code_{tag}", vgt)
        lines += [f"echo \"code {tag} $code_{tag}\" >> search.txt"]
    # the leak's time constant for the pulse readings comes from the gain at the codes kept
    if kind == "ac":
        lines += reading(kind, design, plan, vdd, ota_a)
    lines.append("destroy all")
    return lines


def reading(kind, design, plan, vdd, ota_a):
    # Both virtual grounds are echoed at the reading's own operating point, so
    # that a point which the OTA model allows and a real OTA does not voids the
    # run instead of printing a reading. An op after the AC analysis starts
    # from its solution and lands on it again; an op before it would start the
    # next reading from another point and change the search.
    lines = []
    if kind == "ac":
        lines += ac_lines(design, ota_a, [(tag, integrator) for tag, integrator, *_ in plan]) + ["op"]
        for integrator in ("1", "2"):
            lines += [f"let ground = v(vg{integrator})",
                      f"echo \"ground search {integrator} $&ground\" >> search.txt"]
    else:
        lines += pulse_lines(design, [(tag, integrator, leak) for tag, integrator, leak in plan], vdd)
        for integrator in ("1", "2"):
            lines += [f"meas tran ground{integrator} find v(vg{integrator}) at=0",
                      f"echo \"ground search {integrator} $&ground{integrator}\" >> search.txt"]
    return lines + ["destroy all"]


def read_lines(vcm, vdd, label):
    """R of every bank at internal nodes and C of both arrays at the codes on the gates."""
    lines = [f"alter vfar_in1 dc={vcm + DC_STEP_V:.6g}", f"alter vfar_2 dc={vdd / 2 + DC_STEP_V:.6g}",
             f"alter vstatic_dac1 dc={DC_STEP_V:.6g}", f"alter vstatic_dac2 dc={DC_STEP_V:.6g}", "op"]
    lines += ground_lines(label, "dc")
    for tag, integrator in (("in1", "1"), ("dac1", "1"), ("2", "2"), ("dac2", "2")):
        lines += [f"let r = (v(far_{tag}) - v(vg{integrator})) / (abs(i(v{'far' if tag in ('in1', '2') else 'static'}_{tag})) + {TINY})",
                  f"echo \"resistance {label} {tag} dc $&r\" >> search.txt"]
    lines += [f"alter vfar_in1 dc={vcm:.6g}", f"alter vfar_2 dc={vdd / 2:.6g}"]
    for level, name in ((vdd, "high"), (0.0, "low")):
        lines += [f"alter vstatic_dac1 dc={level - vcm:.6g}", f"alter vstatic_dac2 dc={level - vcm:.6g}", "op"]
        lines += ground_lines(label, name)
        for tag, integrator in (("dac1", "1"), ("dac2", "2")):
            lines += [f"let current_{name}_{tag} = -i(vstatic_{tag})", f"let vg_{name}_{tag} = v(vg{integrator})",
                      f"set current_{name}_{tag} = \"$&current_{name}_{tag}\"", f"set vg_{name}_{tag} = \"$&vg_{name}_{tag}\""]
    for tag in ("dac1", "dac2"):
        lines += [f"let r = ({vdd:.6g} - ($vg_high_{tag} - $vg_low_{tag})) / (abs($current_high_{tag} - $current_low_{tag}) + {TINY})",
                  f"echo \"resistance {label} {tag} pulse $&r\" >> search.txt"]
    lines += ["alter vstatic_dac1 dc=0", "alter vstatic_dac2 dc=0"]
    lines += ac_lines_caps()
    lines += [f"echo \"capacitance {label} 1 $cap_1\" >> search.txt", f"echo \"capacitance {label} 2 $cap_2\" >> search.txt",
              "destroy all"]
    return lines


def ground_lines(label, point):
    """Both virtual grounds at the operating point just solved."""
    lines = []
    for integrator in ("1", "2"):
        lines += [f"let ground = v(vg{integrator})", f"echo \"ground {label} {point} {integrator} $&ground\" >> search.txt"]
    return lines


def ac_lines_caps():
    f1 = FREQUENCIES_HZ[0]
    lines = [f"ac lin 1 {f1:g} {f1:g}"]
    for integrator in ("1", "2"):
        lines += [f"let admittance = i(vcs{integrator}) / (v(vg{integrator}) - v(out{integrator}) + {TINY})",
                  f"let cap_{integrator} = abs(imag(admittance)) / {2 * math.pi * f1:.10g}",
                  f"set cap_{integrator} = \"$&cap_{integrator}\""]
    return lines


def set_codes_lines(codes, vgt):
    lines = []
    for tag, code in codes.items():
        lines += [f"set fixed_{tag} = {code}"] + gate_lines(tag, f"$fixed_{tag}", vgt)
    return lines


def deck_text(design, header, netlist, vdd, temp_c, fixed_codes=None, search=True):
    vcm = VCM_OF_VDD * vdd
    vgt = vdd + VGT_OVER_VDD_V
    period = design.period_s
    width = period / 2 - EDGE_S
    lines = [f"search bench at {temp_c:g} C, VDD {vdd:g} V, VCM {vcm:g} V, VGT {vgt:g} V",
             header.rstrip(), f".include \"{netlist}\"", f".include \"{OTA_MODEL}\"", f".temp {temp_c:g}",
             f"vvcm vcm 0 dc {vcm:.6g}", f"vvgt vgt 0 dc {vgt:.6g}", f"vhalf half 0 dc {vdd / 2:.6g}",
             # The OTA model's output has no rails, so an operating point can also
             # settle with a virtual ground above VGT or below VSS and the output
             # hundreds of volts off (four samples of the first make mc run).
             # Starting both virtual grounds at VCM keeps ngspice on the one
             # solution that a real OTA allows.
             f".nodeset v(vg1)={vcm:.6g} v(vg2)={vcm:.6g}"]
    for integrator, far_in, ocm in (("1", "in1", "half"), ("2", "2", "vcm")):
        dac = f"dac{integrator}"
        far_dc = vcm if integrator == "1" else vdd / 2
        lines += [
            f"* INTEGRATOR {integrator}",
            f"vfar_{far_in} far_{far_in} 0 dc {far_dc:.6g} ac 1",
            f"vstatic_{dac} static_{dac} 0 dc 0",
            f"vstart_{dac} start_{dac} static_{dac} pulse({vcm:.6g} 0 0 {EDGE_S:g} {EDGE_S:g} 1 2)",
            f"vpulse_{dac} far_{dac} start_{dac} pulse(0 {vdd:.6g} {period / 2:.9g} {EDGE_S:g} {EDGE_S:g} "
            f"{width:.9g} {2 * period:.9g})",
            f"xbank_{far_in} far_{far_in} vg{integrator} " + " ".join(f"b{bit}_{far_in}" for bit in range(5))
            + f" 0 trim_{far_in}",
            f"xbank_{dac} far_{dac} vg{integrator} " + " ".join(f"b{bit}_{dac}" for bit in range(5)) + f" 0 trim_{dac}",
            f"vcs{integrator} vg{integrator} plate{integrator} dc 0",
            # The leak is tied to the virtual ground without its test switch. With
            # the switch, which is 0.1 % of the leak when closed, the model OTA
            # let three mismatch runs settle with the ground above VGT, the
            # switch open and the feedback gone.
            f"xleak{integrator} out{integrator} vg{integrator} 0 sky130_fd_pr__res_xhigh_po_0p35 "
            f"l={stretched_length(design.lengths['leak' + integrator], temp_c):.10g}",
            f"xota{integrator} vg{integrator} vcm out{integrator} {ocm} ota_model",
        ]
        for bit in range(5):
            lines += [f"vb{bit}_{far_in} b{bit}_{far_in} 0 dc 0", f"vb{bit}_{dac} b{bit}_{dac} 0 dc 0"]
    lines += ["xc1a plate1 out1 vcm vcm 0 c1_a", "xc1b plate1 out1 vcm vcm 0 c1_b", "xc2 plate2 out2 vcm vcm 0 c2",
              "* the resonator's T from OTA2's output, at VCM in test mode",
              f"xarm_far vcm tee 0 sky130_fd_pr__res_xhigh_po_0p35 l={stretched_length(design.lengths['arm'], temp_c):.10g}",
              f"xarm_near tee vg1 0 sky130_fd_pr__res_xhigh_po_0p35 l={stretched_length(design.lengths['arm'], temp_c):.10g}",
              f"xshunt tee vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l={stretched_length(design.lengths['shunt'], temp_c):.10g}"]
    lines += [".control", "set num_threads=1"]
    if search:
        # the DAC banks wait at their nominal codes, so that the noise gain at
        # each virtual ground is near the design's while the gains are read
        lines += set_codes_lines({"dac1": design.nominal["dac1"], "dac2": design.nominal["dac2"]}, vgt)
        lines += search_lines(design, (("in1", "1", ""), ("2", "2", "")), vgt, vdd, None)
        lines += search_lines(design, (("dac1", "1", "in1"), ("dac2", "2", "2")), vgt, vdd, None)
        lines += read_lines(vcm, vdd, "found")
    if fixed_codes:
        lines += set_codes_lines(fixed_codes, vgt)
        lines += read_lines(vcm, vdd, "fixed")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS
@dataclass(frozen=True)
class Result:
    codes: dict
    readings: dict      # tag: [(code, value), ...] in the order read
    resistance: dict    # (label, tag, kind): Ohm
    capacitance: dict   # (label, integrator): F
    grounds: dict       # (label, point, integrator): V
    search_grounds: list = field(default_factory=list)   # (integrator, V) at every search reading


def read_results(text):
    codes, readings, resistance, capacitance, grounds = {}, {tag: [] for tag in CONSTANTS}, {}, {}, {}
    search_grounds = []
    for line in text.splitlines():
        if not line.strip():
            continue
        tokens = line.split()
        try:
            if tokens[0] == "reading" and len(tokens) == 4 and tokens[1] in CONSTANTS:
                readings[tokens[1]].append((code_of(tokens[2]), number(tokens[3])))
            elif tokens[0] == "code" and len(tokens) == 3 and tokens[1] in CONSTANTS:
                if tokens[1] in codes:
                    raise MeasureError(f"two codes for {tokens[1]}")
                codes[tokens[1]] = code_of(tokens[2])
            elif (tokens[0] == "resistance" and len(tokens) == 5 and tokens[1] in ("found", "fixed")
                  and tokens[2] in CONSTANTS and tokens[3] in ("dc", "pulse")):
                key = (tokens[1], tokens[2], tokens[3])
                if key in resistance:
                    raise MeasureError("a second reading of that resistance")
                resistance[key] = positive(tokens[4])
            elif tokens[0] == "capacitance" and len(tokens) == 4 and tokens[1] in ("found", "fixed") \
                    and tokens[2] in ("1", "2"):
                if (tokens[1], tokens[2]) in capacitance:
                    raise MeasureError("a second reading of that capacitance")
                capacitance[(tokens[1], tokens[2])] = positive(tokens[3])
            elif (tokens[0] == "ground" and len(tokens) == 5 and tokens[1] in ("found", "fixed")
                  and tokens[2] in GROUND_POINTS and tokens[3] in ("1", "2")):
                if tuple(tokens[1:4]) in grounds:
                    raise MeasureError("a second reading of that virtual ground")
                grounds[tuple(tokens[1:4])] = number(tokens[4])
            elif tokens[0] == "ground" and len(tokens) == 4 and tokens[1] == "search" and tokens[2] in ("1", "2"):
                search_grounds.append((tokens[2], number(tokens[3])))
            else:
                raise MeasureError("not a result line")
        except MeasureError as error:
            raise MeasureError(f"garbled search line {line!r}: {error}") from None
    return Result(codes, readings, resistance, capacitance, grounds, search_grounds)


def code_of(text):
    if not re.fullmatch(r"[0-9]+(\.0+)?", text) or int(float(text)) > 31:
        raise MeasureError(f"{text!r} is no code")
    return int(float(text))


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{text!r} is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def positive(text):
    value = number(text)
    if value <= 0.0:
        raise MeasureError(f"{text!r} is not positive")
    return value


def errors(result, design, label):
    """rc error of each time constant at the codes read under label, in %; a DAC
    resistor takes the larger of its DC and pulse readings."""
    found = {}
    for tag in CONSTANTS:
        integrator = "1" if tag in ("in1", "dac1") else "2"
        try:
            cap = result.capacitance[(label, integrator)]
            kinds = ("dc", "pulse") if tag.startswith("dac") else ("dc",)
            values = [100.0 * (result.resistance[(label, tag, kind)] * cap / design.tau[tag] - 1.0) for kind in kinds]
        except KeyError as error:
            raise MeasureError(f"no {' '.join(error.args[0])} reading") from None
        found[tag] = max(values, key=abs)
    return found


def check_grounds(result, label, vcm):
    """Every operating point of the R readings under label holds both virtual
    grounds within GROUND_WINDOW_V of VCM; anything else is a solution that
    the OTA model allows and a real OTA does not."""
    for point in GROUND_POINTS:
        for integrator in ("1", "2"):
            key = (label, point, integrator)
            if key not in result.grounds:
                raise MeasureError(f"no {' '.join(key)} virtual ground reading")
            if abs(result.grounds[key] - vcm) > GROUND_WINDOW_V:
                raise MeasureError(f"virtual ground {integrator} sits at {result.grounds[key]:.4g} V at the {point} "
                                   f"operating point of the {label} codes, more than {GROUND_WINDOW_V:g} V from "
                                   f"VCM ({vcm:g} V), so that point is not the circuit's")


def check_search_grounds(result, vcm):
    """Both virtual grounds within GROUND_WINDOW_V of VCM at the operating
    point of every reading of the search."""
    for integrator in ("1", "2"):
        values = [value for which, value in result.search_grounds if which == integrator]
        if not values:
            raise MeasureError(f"no virtual ground {integrator} reading at the search's operating points")
        worst = max(values, key=lambda value: abs(value - vcm))
        if abs(worst - vcm) > GROUND_WINDOW_V:
            raise MeasureError(f"virtual ground {integrator} sits at {worst:.4g} V at the operating point of a "
                               f"search reading, more than {GROUND_WINDOW_V:g} V from VCM ({vcm:g} V), so that "
                               f"point is not the circuit's")


def check_search(result):
    """Every search ends with a code after at most READINGS_MOST readings."""
    for tag in CONSTANTS:
        if tag not in result.codes:
            raise MeasureError(f"the search of {NAMES[tag]} ended without a code")
        if not result.readings[tag]:
            raise MeasureError(f"the search of {NAMES[tag]} read nothing")
        if len(result.readings[tag]) > READINGS_MOST:
            raise MeasureError(f"the search of {NAMES[tag]} read {len(result.readings[tag])} times, "
                               f"more than {READINGS_MOST}")


# HAND CALCULATION
# Rin1 C1 at the code found, from the extracted devices by the kit's model
# card: the open segments and the fixed part in series, each closed segment
# in parallel with the design's switch resistance, and C1 as its units by the
# MIM card with the arrays' own wiring between the plates.
HAND_TOLERANCE = 0.01
PARTS = ("f", "s16", "s8", "s4", "s2", "s1")


def subcircuit_text(text, cell):
    lines, inside = [], False
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    return "\n".join(lines)


def hand_tau(text, values, code, temp_c):
    try:
        return hand_tau_of(text, values, code, temp_c)
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the hand value of Rin1 C1 lacks {error}") from None


def hand_tau_of(text, values, code, temp_c):
    from mocra.leaf_values import device, hand_capacitance_ff, hand_resistance_kohm, plate_wiring_ff
    bank = subcircuit_text(text, "trim_in1")
    devices = []
    for line in bank.splitlines():
        tokens = line.split()
        plain = [token for token in tokens if "=" not in token]
        match = RESISTOR.match(plain[-1])
        if tokens[0][0].lower() == "x" and match:
            sizes = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            width = float(match.group(1)[1:].replace("p", ".")) if match.group(1) else float(sizes["w"])
            devices.append(1e3 * hand_resistance_kohm(width, float(sizes["l"]), temp_c))
    if len(devices) != len(PARTS):
        raise MeasureError(f"trim_in1 holds {len(devices)} res_xhigh_po devices, the table {len(PARTS)}")
    # the extracted devices in order of value stand for the parts in order of value
    drawn = sorted(devices, reverse=True)
    order = sorted(PARTS, key=lambda part: values[f"bank_trim_in1_{part}_ohm"], reverse=True)
    switch = values["bank_trim_in1_switch_ohm"]
    resistance = 0.0
    for part, ohm in zip(order, drawn):
        weight = int(values[f"bank_trim_in1_{part}_weight"])
        closed = weight and code & weight
        resistance += ohm * switch / (ohm + switch) if closed else ohm
    units = 0
    wiring = 0.0
    for cell in ("c1_a", "c1_b"):
        array = subcircuit_text(text, cell)
        plates = [line for line in array.splitlines() if "cap_mim_m3_1" in line and " P_TOP " in f" {line} "]
        for plate in plates:
            units += hand_capacitance_ff(*device(plate, cell, "sky130_fd_pr__cap_mim_m3_1"))
        wiring += plate_wiring_ff(array, cell, "P_TOP", "P_BOT")
    if units == 0:
        raise MeasureError("the C1 arrays hold no P unit")
    capacitance = 1e-15 * (units + wiring)
    return resistance * capacitance, resistance, capacitance


def check_hand(measured, hand):
    if not hand > 0.0:
        raise MeasureError(f"the hand value of Rin1 C1 is {hand:g} s, not positive")
    error = measured / hand - 1.0
    if not math.isfinite(error) or abs(error) > HAND_TOLERANCE:
        raise MeasureError(f"Rin1 C1 reads {measured * 1e6:.5f} us at its code against {hand * 1e6:.5f} us by hand, "
                           f"{100 * error:+.2f} % is past {100 * HAND_TOLERANCE:g} %")
    return error


# RUN
def processor_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def session(design, header, netlist_text, netlist_path, vdd, temp_c, folder, name, fixed_codes=None, search=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}_netlist.spice"
    netlist.write_text(at_temperature(netlist_text, temp_c, netlist_path))
    (folder / "search.txt").unlink(missing_ok=True)
    deck = f"{name}.sp"
    (folder / deck).write_text(deck_text(design, header, netlist.resolve(), vdd, temp_c, fixed_codes, search))
    run_deck(folder, deck)
    path = folder / "search.txt"
    if not path.exists():
        raise MeasureError(f"ngspice wrote no search results into {path}")
    text = read_text(path, "search result file")
    (folder / f"{name}_search.txt").write_text(text)
    return read_results(text)


def run(design, header, netlist_path, vdd, temp_c, folder, values=None):
    netlist_path = Path(netlist_path)
    text = read_netlist(netlist_path)
    cells = {line.split()[1] for line in spice_lines(text) if line.lower().startswith(".subckt")}
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise MeasureError(f"{netlist_path} holds no subcircuit " + ", ".join(missing))
    started = processor_seconds()
    own = session(design, header, text, netlist_path, vdd, temp_c, folder, "search")
    check_search(own)
    check_search_grounds(own, VCM_OF_VDD * vdd)
    searched = processor_seconds() - started
    check_grounds(own, "found", VCM_OF_VDD * vdd)
    error = errors(own, design, "found")
    if values is not None:
        tau, resistance, capacitance = hand_tau(text, values, own.codes["in1"], temp_c)
        measured = own.resistance[("found", "in1", "dc")] * own.capacitance[("found", "1")]
        offset = check_hand(measured, tau)
        print(f"Rin1 C1 at code {own.codes['in1']}: {measured * 1e6:.5f} us read, {tau * 1e6:.5f} us by hand "
              f"({resistance / 1e3:.2f} kOhm, {capacitance * 1e12:.4f} pF), {100 * offset:+.3f} %")
    if temp_c == SEARCH_TEMP_C:
        drift, codes27 = dict(error), dict(own.codes)
    else:
        at27 = session(design, header, text, netlist_path, vdd, SEARCH_TEMP_C, folder, "search27")
        check_search(at27)
        check_search_grounds(at27, VCM_OF_VDD * vdd)
        codes27 = dict(at27.codes)
        fixed = session(design, header, text, netlist_path, vdd, temp_c, folder, "drift", codes27, search=False)
        check_grounds(fixed, "fixed", VCM_OF_VDD * vdd)
        drift = errors(fixed, design, "fixed")
    return own, error, drift, codes27, searched, processor_seconds() - started


def report(own, error, drift, codes27, searched, total, where):
    lines = []
    for tag in CONSTANTS:
        read = ", ".join(f"{code}:{value * 1e6:.4f}" for code, value in own.readings[tag])
        lines.append(f"{NAMES[tag]} at {where}: code {own.codes[tag]} (at 27 C {codes27[tag]}), "
                     f"error {error[tag]:+.3f} %, with the codes of 27 C {drift[tag]:+.3f} %, "
                     f"{len(own.readings[tag])} readings (code:us {read})")
    lines.append(f"one search of the four codes took {searched:.1f} s of processor time, the whole run {total:.1f} s")
    lines += [f"rc_error_pct = {error[tag]:.6g}" for tag in CONSTANTS]
    lines += [f"rc_drift_pct = {drift[tag]:.6g}" for tag in CONSTANTS]
    return "\n".join(lines)


def mismatch_on(header):
    switches = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise MeasureError("the header sets MC_MM_SWITCH " + ("not at all" if not switches else "as " + " and ".join(switches)))
    return switches[0] == "1"


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python3 -m mocra.benches.search_bench",
                                     description="Inside a signoff command bench it reads the SIGNOFF_ "
                                                 "variables. Alone it runs at tt, 27 C, 1.2 V.")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--netlist", type=Path, help="extracted netlists of the banks and arrays (alone only)")
    parser.add_argument("--out", type=Path, help="run folder (alone only)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (alone only)")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        design = design_from(values, args.values)
        if environment.get("SIGNOFF_DIR"):
            if args.netlist or args.out:
                raise MeasureError("--netlist and --out are signoff's own under a signoff bench")
            handed = signoff_run(environment)
            header, vdd, temp_c, netlist, folder = (handed.header, handed.vdd, handed.temp_c, handed.netlist,
                                                    handed.folder)
            where, typical = handed.where, handed.typical
            if mismatch_on(read_text(environment["SIGNOFF_HEADER"], "header")):
                where += f", mismatch seed {environment.get('SIGNOFF_SEED', '-')}"
                typical = False
        else:
            if args.netlist is None:
                raise MeasureError("alone, give --netlist with the banks' and arrays' extracted subcircuits")
            check_operating_point("tt", 1.2, args.temp)
            header = f".lib \"{kit_library(environment.get('PDK_ROOT'))}\" tt"
            vdd, temp_c, netlist, folder = 1.2, args.temp, args.netlist, args.out or OUT
            where = f"tt, {temp_c:g} C"
            typical = temp_c == 27.0
        results = run(design, header, netlist, vdd, temp_c, folder, values if typical else None)
    except MeasureError as error:
        print(f"search_bench: {error}", file=sys.stderr)
        return 1
    if not typical:
        print(hand_check_skipped("Rin1 C1", where))
    print(report(*results, where))
    return 0


if __name__ == "__main__":
    sys.exit(main())
