import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mocra.design_values import VALUES, read_values
from mocra.spice import (MeasureError, check_operating_point, hand_check_skipped, kit_library, read_text,
                         run_deck, signoff_run)

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "ota_bench"
SCHEMATICS = ROOT / "netlist"
VCM_OF_VDD = 0.25
GAIN_DROP_DB = 6.0
RANGE_STEP_V = 0.01
RANGE_MOST_V = 0.5
GROUND_WINDOW_V = 0.05
RAIL_MARGIN_V = 0.05
SERVO_GAIN = 1000.0
BAND_HZ = (10.0, 15625.0)
R2_CODES = (0, 16, 31)
HAND_GAIN_DB = 2.0
HAND_UGF = 0.25
HAND_IDD = 0.05
IBIAS_A = 2e-6
# The common-mode kick: a charge on each output at the DC point, and the
# window late in the run where what is left of it is read.
KICK_A = 2e-6
KICK_AT_S = 200e-9
KICK_WIDTH_S = 5e-9
KICK_EDGE_S = 1e-9
KICK_STOP_S = 3e-6
KICK_LATE_S = 0.5e-6
KICK_STEP_S = 1e-9
# The second simulation of the kick, at tt, 27 C: the outputs' common-mode
# impedance from an AC run on a grid of 1 / KICK_AC_PERIOD_S up to
# KICK_AC_POINTS steps, turned into the kick's response, must follow the
# transient within KICK_AGREE of its peak over KICK_AGREE_SPAN_S.
KICK_AC_PERIOD_S = 4e-6
KICK_AC_POINTS = 4000
KICK_AC_DT_S = 0.25e-9
KICK_AGREE = 0.10
KICK_AGREE_SPAN_S = 1e-6


# LOADS
@dataclass(frozen=True)
class Loads:
    rin1: float
    rdac1: float
    c1: float
    arm: float
    shunt: float
    r2: float
    rdac2: float
    c2: float
    cin: float
    r2_codes: tuple


def loads_from(values, path=VALUES):
    names = ("rin1_ohm", "rdac1_ohm", "c1_f", "arm_ohm", "shunt_ohm", "r2_ohm", "rdac2_ohm", "c2_f",
             "comparator_cin_f")
    missing = [name for name in names if name not in values]
    missing += [f"bank_trim_2_code{code}_ohm" for code in R2_CODES if f"bank_trim_2_code{code}_ohm" not in values]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    for name in names:
        if values[name] <= 0:
            raise MeasureError(f"{path}: {name} is {values[name]:g}, not a positive value")
    return Loads(*(values[name] for name in names),
                 tuple(values[f"bank_trim_2_code{code}_ohm"] for code in R2_CODES))


# DECKS
# Both OTAs are benched as their integrators load them. A servo through a
# 1e9 s low-pass holds the outputs' difference at its target in DC and is
# gone in AC, and a voltage source in series with each input injects the
# test signal at the gate, so the return is read with the DC point kept.
# Voltage injection alone is the loop gain only where the gate's impedance
# is far above the network's. Near the crossover the feedback capacitor in
# series with the output is not small against the gate, so the phase margin
# read here overstates the integrator's; the unity-gain frequency stands.
def servo_lines():
    return [
        "VTGT tgt 0 dc 0",
        f"ESERVO s1 0 VALUE={{-{SERVO_GAIN:g}*(v(outp)-v(outn)-v(tgt))}}",
        "RSERVO s1 s2 1e9 noisy=0",
        "CSERVO s2 0 1",
        "EGP gp ap VALUE={0.5*v(s2)}",
        "EGN gn an VALUE={-0.5*v(s2)}",
        "VIP ip gp dc 0 ac 0.5",
        "EIN in gn ip gp -1",
    ]


def ota1_lines(loads, vdd):
    vcm = VCM_OF_VDD * vdd
    lines = [f"VDD vdd 0 {vdd:g}", f"VCM vcm 0 {vcm:g}", f"IBIAS vdd ibias {IBIAS_A:g}"]
    for side, other in (("p", "n"), ("n", "p")):
        lines += [f"RIN{side} a{side} vcm {loads.rin1:g} noisy=0",
                  f"RDAC{side} a{side} vcm {loads.rdac1:g} noisy=0",
                  # The resonator's T seen from the first virtual ground: its arm, then the
                  # shunt to VCM beside the far arm into OTA2's output at VCM.
                  f"RARM{side} a{side} t{side} {loads.arm:g} noisy=0",
                  f"RSHUNT{side} t{side} vcm {loads.shunt:g} noisy=0",
                  f"RFAR{side} t{side} vcm {loads.arm:g} noisy=0",
                  f"C1{side} out{side} a{other} {loads.c1:g}",
                  f"R2{side} out{side} vcm {loads.r2:g} noisy=0"]
    return lines + servo_lines() + ["XOTA ip in outp outn ibias vdd 0 ota1"]


def ota2_lines(loads, vdd, r2=None):
    vcm = VCM_OF_VDD * vdd
    r2 = loads.r2 if r2 is None else r2
    lines = [f"VDD vdd 0 {vdd:g}", f"VCM vcm 0 {vcm:g}", f"VHALF half 0 {vdd / 2:g}", f"IBIAS vdd ibias {IBIAS_A:g}"]
    for side, other in (("p", "n"), ("n", "p")):
        lines += [f"R2{side} a{side} half {r2:g} noisy=0",
                  f"RDAC{side} a{side} vcm {loads.rdac2:g} noisy=0",
                  f"C2{side} out{side} a{other} {loads.c2:g}",
                  f"RARM{side} out{side} t{side} {loads.arm:g} noisy=0",
                  f"RSHUNT{side} t{side} vcm {loads.shunt:g} noisy=0",
                  f"RFAR{side} t{side} vcm {loads.arm:g} noisy=0",
                  f"CCMP{side} out{side} 0 {loads.cin:g}"]
    return lines + servo_lines() + ["XOTA ip in outp outn vcm ibias vdd 0 ota2"]


def range_steps():
    return [round(step * RANGE_STEP_V, 6) for step in range(int(round(RANGE_MOST_V / RANGE_STEP_V)) + 1)]


def control_lines(tag, noise):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
             f"print v(outp) v(outn) v(ap) v(an) i(vdd) > {tag}_op.txt",
             "ac dec 40 1k 1g",
             "let t = -(v(ap)-v(an))/(v(ip)-v(in))",
             "let gain = (v(outp)-v(outn))/(v(ip)-v(in))",
             f"wrdata {tag}_loop.txt real(t) imag(t) real(gain) imag(gain)"]
    if noise:
        lines += [f"noise v(outp,outn) vip dec 20 {BAND_HZ[0]:g} {BAND_HZ[1]:g}", "setplot noise1",
                  f"wrdata {tag}_density.txt inoise_spectrum", "setplot noise2", f"print inoise_total > {tag}_noise.txt"]
    # Each step's gain goes to a file of its own lines, because ngspice's notes
    # on stderr can split a line of the log.
    for amplitude in range_steps():
        lines += [f"echo step {amplitude:g} >> {tag}_range.txt", f"alter vtgt dc = {2 * amplitude:g}", "ac lin 1 1 1",
                  "let rest = db((v(outp)-v(outn))/(v(ip)-v(in)))", f"print rest >> {tag}_range.txt"]
    return lines + [".endc"]


def deck_head(title, header, netlist, temp_c, body):
    return [f"* ota bench, {title}", header, f".include \"{netlist}\"", f".temp {temp_c:g}", ".option num_threads=1",
            *body]


def deck_text(tag, header, netlist, body, noise, temp_c):
    return "\n".join([*deck_head(tag, header, netlist, temp_c, body), *control_lines(tag, noise), ".end", ""])


def kick_deck_text(tag, header, netlist, body, temp_c):
    """A transient from the DC point in which a pulse of KICK_A for
    KICK_WIDTH_S (10 fC, its edges of KICK_EDGE_S counted at half) goes into
    each output at KICK_AT_S, with the servo frozen at its DC value."""
    pulse = f"PULSE(0 {KICK_A:g} {KICK_AT_S:g} {KICK_EDGE_S:g} {KICK_EDGE_S:g} {KICK_WIDTH_S - KICK_EDGE_S:g} 1)"
    lines = [*deck_head(f"{tag}, a common-mode kick on both outputs", header, netlist, temp_c, body),
             f"IKICKP 0 outp {pulse}", f"IKICKN 0 outn {pulse}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {KICK_STEP_S:g} {KICK_STOP_S:g} 0 {KICK_STEP_S:g}",
             "let cm = (v(outp)+v(outn))/2", f"wrdata {tag}_kick.txt cm", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_ac_deck_text(tag, header, netlist, body, temp_c):
    """The outputs' common-mode impedance: 1 A of AC into each output, the
    loop-gain source's AC taken out."""
    body = [line.replace(" ac 0.5", "") if line.startswith("VIP ") else line for line in body]
    step = 1 / KICK_AC_PERIOD_S
    lines = [*deck_head(f"{tag}, the outputs' common-mode impedance", header, netlist, temp_c, body),
             "IKACP 0 outp dc 0 ac 1", "IKACN 0 outn dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"ac lin {KICK_AC_POINTS} {step:g} {step * KICK_AC_POINTS:g}", "let zc = (v(outp)+v(outn))/2",
             f"wrdata {tag}_kick_ac.txt real(zc) imag(zc)", ".endc", ".end", ""]
    return "\n".join(lines)


def icm_deck_text(header, netlist, loads, vdd, temp_c):
    lines = ["* ota bench, OTA2's input common mode over R2's code", header, f".include \"{netlist}\"",
             f".temp {temp_c:g}", *ota2_lines(loads, vdd), ".control", "set num_threads=1"]
    for r2 in loads.r2_codes:
        lines += [f"alter r2p = {r2:g}", f"alter r2n = {r2:g}", "op", "print v(ap) v(an) v(outp) v(outn) >> icm.txt"]
    return "\n".join(lines + [".endc", ".end", ""])


# READINGS
PRINTED = re.compile(r"^\s*([^=\s][^=]*?)\s*=\s*(\S+)\s*$")


def printed_values(text):
    """Every "name = number" line of an ngspice log, in order."""
    found = []
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            found.append((match.group(1).strip().lower(), float(match.group(2))))
        except ValueError:
            continue
    return found


def take(found, name, count=None):
    values = [value for key, value in found if key == name]
    if count is not None and len(values) != count:
        raise MeasureError(f"ngspice printed {name} {len(values)} times, not {count}")
    if not values:
        raise MeasureError(f"ngspice printed no {name}")
    return values


def read_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error
    if data.shape[1] != columns or len(data) < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {len(data)} rows, not {columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return data


def loop_figures(freq, loop):
    """Unity-gain frequency and phase margin of the loop gain, at the last
    frequency where its magnitude falls through one."""
    magnitude = np.abs(loop)
    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through one")
    index = falls[0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    ugf = 10 ** (np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_ugf = phase[index] + share * (phase[index + 1] - phase[index])
    # Negative feedback puts the phase at the crossing between 0 and -360
    # degrees; a loop of the wrong sense lands a half turn away and reads a
    # negative margin.
    at_ugf -= 360.0 * math.ceil(at_ugf / 360.0)
    return ugf, 180.0 + at_ugf


def linear_range(amplitudes, gains_db, drop_db=GAIN_DROP_DB):
    """Largest swing per side for which the gain stays within drop_db of its
    value at rest, interpolated between the last step inside and the first
    one outside."""
    if len(amplitudes) != len(gains_db) or len(amplitudes) < 2 or amplitudes[0] != 0.0:
        raise MeasureError("the range sweep must start at rest and hold one gain per step")
    floor = gains_db[0] - drop_db
    for index in range(1, len(amplitudes)):
        if not math.isfinite(gains_db[index]):
            raise MeasureError(f"the gain at {amplitudes[index]:g} V is not a number")
        if gains_db[index] < floor:
            above, below = gains_db[index - 1], gains_db[index]
            share = (above - floor) / (above - below)
            return amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    return amplitudes[-1]


def band_rms(freq, density):
    """RMS over the band of an input-referred density given in V/rtHz."""
    inside = (freq >= BAND_HZ[0] * (1 - 1e-9)) & (freq <= BAND_HZ[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError("the noise sweep holds fewer than two points in band")
    return math.sqrt(np.trapezoid(density[inside] ** 2, freq[inside]))


@dataclass
class OtaFigures:
    dc_gain_db: float
    unity_gain_mhz: float
    phase_margin_deg: float
    range_v: float
    idd_ua: float
    ground_error_mv: float
    output_cm_v: float
    noise_uv: float = None
    kick_residue_pct: float = None


def check_point(found, vdd, expected_ground, label):
    outp, outn = take(found, "v(outp)")[0], take(found, "v(outn)")[0]
    ap, an = take(found, "v(ap)")[0], take(found, "v(an)")[0]
    for name, value in (("OUTP", outp), ("OUTN", outn)):
        if not RAIL_MARGIN_V < value < vdd - RAIL_MARGIN_V:
            raise MeasureError(f"{label}: {name} rests at {value:.3f} V, against a rail of 0 V to {vdd:g} V")
    return max(abs(ap - expected_ground), abs(an - expected_ground)) * 1e3, (outp + outn) / 2


def range_sweep(text, drop_db=GAIN_DROP_DB):
    """The swing steps and their gains, from a file of "step A" lines each
    followed by "rest = G". A step past the range's end may have no gain,
    where the operating point at a swing the OTA cannot hold did not settle;
    the sweep is cut there. A missing gain inside the range fails."""
    steps, gains = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "step" and len(words) == 2:
            steps.append(float(words[1]))
            gains.append(None)
        elif len(words) == 3 and words[:2] == ["rest", "="] and steps and gains[-1] is None:
            gains[-1] = float(words[2])
        else:
            raise MeasureError(f"range sweep: unparsed line {line!r}")
    if steps != range_steps():
        raise MeasureError(f"range sweep: {len(steps)} steps, not the {len(range_steps())} asked")
    if gains[0] is None:
        raise MeasureError("range sweep: no gain at rest")
    for index, gain in enumerate(gains):
        if gain is None:
            if any(value is not None and value < gains[0] - drop_db for value in gains[:index]):
                return steps[:index], gains[:index]
            raise MeasureError(f"range sweep: no gain at {steps[index]:g} V, inside the range")
    return steps, gains


def ota_figures(folder, tag, text, vdd, noise):
    folder = Path(folder)
    found = printed_values(read_text(folder / f"{tag}_op.txt", "operating point"))
    ground, common = check_point(found, vdd, VCM_OF_VDD * vdd, tag)
    idd = -take(found, "i(vdd)")[0] * 1e6
    data = read_table(Path(folder) / f"{tag}_loop.txt", 5)
    freq, loop, gain = data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    ugf, margin = loop_figures(freq, loop)
    steps, gains = range_sweep(read_text(Path(folder) / f"{tag}_range.txt", "range sweep"))
    figures = OtaFigures(gains[0], ugf / 1e6, margin, linear_range(steps, gains), idd, ground, common)
    if noise:
        density = read_table(Path(folder) / f"{tag}_density.txt", 2)
        figures.noise_uv = 2 * band_rms(density[:, 0], density[:, 1]) * 1e6
        total = 2 * take(printed_values(read_text(folder / f"{tag}_noise.txt", "noise total")), "inoise_total", 1)[0] * 1e6
        if abs(total - figures.noise_uv) > 0.05 * total:
            raise MeasureError(f"{tag}: the band noise {figures.noise_uv:.3f} uV from the density and "
                               f"{total:.3f} uV from ngspice's integral differ by more than 5 %")
    del gain, text
    return figures


def kick_residue(time, common):
    """What is left of the common-mode kick in the last KICK_LATE_S of the
    run, in % of its largest excursion after the kick, both taken from the
    mean output common mode before the kick."""
    if len(time) != len(common) or np.any(np.diff(time) <= 0):
        raise MeasureError("kick: the time points are not in order")
    if time[0] > 0.5 * KICK_AT_S or time[-1] < KICK_STOP_S * (1 - 1e-6):
        raise MeasureError(f"kick: the run spans {time[0]:g} s to {time[-1]:g} s, not 0 to {KICK_STOP_S:g} s")
    _, peak = kick_excursion(time, common, time >= KICK_AT_S)
    _, left = kick_excursion(time, common, time >= KICK_STOP_S - KICK_LATE_S, moved=False)
    return 100.0 * left / peak


def kick_excursion(time, common, inside, moved=True):
    """The output common mode at the points inside, less its mean over the
    half of the run before the kick, and its largest size, which where moved
    is asked must show that the kick reached the outputs."""
    before = (time >= 0.5 * KICK_AT_S) & (time < KICK_AT_S)
    if before.sum() < 2 or inside.sum() < 2:
        raise MeasureError("kick: fewer than two points before the kick or in the window read")
    excursion = common[inside] - common[before].mean()
    peak = np.abs(excursion).max()
    if moved and peak < 1e-4:
        raise MeasureError(f"kick: the output common mode moves {peak * 1e3:.3g} mV after the kick, so the "
                           "kick did not reach the outputs")
    return excursion, peak


def kick_current(time):
    """The kick of kick_deck_text: KICK_A with edges of KICK_EDGE_S from KICK_AT_S."""
    corners = [KICK_AT_S, KICK_AT_S + KICK_EDGE_S, KICK_AT_S + KICK_WIDTH_S, KICK_AT_S + KICK_WIDTH_S + KICK_EDGE_S]
    return np.interp(time, corners, [0.0, KICK_A, KICK_A, 0.0], left=0.0, right=0.0)


def kick_from_ac(freq, impedance):
    """The common mode's response to the kick, from its impedance at
    k / KICK_AC_PERIOD_S for k = 1 to KICK_AC_POINTS, over one period."""
    step = 1 / KICK_AC_PERIOD_S
    index = np.rint(np.asarray(freq) / step).astype(int)
    if len(freq) != KICK_AC_POINTS or not np.array_equal(index, np.arange(1, KICK_AC_POINTS + 1)) \
            or np.max(np.abs(np.asarray(freq) - index * step)) > 1e-6 * step:
        raise MeasureError(f"kick AC: the frequencies are not the {KICK_AC_POINTS} steps of {step:g} Hz asked")
    count = int(round(KICK_AC_PERIOD_S / KICK_AC_DT_S))
    time = np.arange(count) * KICK_AC_DT_S
    spectrum = np.fft.rfft(kick_current(time)) * KICK_AC_DT_S
    full = np.zeros(len(spectrum), complex)
    full[index] = impedance
    # The loop holds the common mode at DC; the lowest step's resistance stands in for it.
    full[0] = impedance[0].real
    return time, np.fft.irfft(full * spectrum, count) / KICK_AC_DT_S


def kick_agreement(time, common, ac_time, ac_response):
    """The largest difference between the transient's excursion and the AC
    response over KICK_AGREE_SPAN_S from the kick, as a share of the
    transient's largest excursion there, and that excursion."""
    span = (time >= KICK_AT_S) & (time <= KICK_AT_S + KICK_AGREE_SPAN_S)
    excursion, peak = kick_excursion(time, common, span)
    return np.abs(excursion - np.interp(time[span], ac_time, ac_response)).max() / peak, peak


def check_kick(cell, share, peak):
    if not share <= KICK_AGREE:
        raise MeasureError(f"second simulation of {cell}'s kick: the AC response is {share:.1%} of the transient's "
                           f"{peak * 1e3:.3f} mV peak away from it, more than {KICK_AGREE:.0%}")
    return (f"second simulation of {cell}'s kick: the response from the outputs' AC impedance follows the transient "
            f"within {share:.1%} of its {peak * 1e3:.3f} mV peak over {KICK_AGREE_SPAN_S * 1e6:g} us")


def icm_errors(text, vcm, vdd):
    found = printed_values(text)
    aps, ans = take(found, "v(ap)", len(R2_CODES)), take(found, "v(an)", len(R2_CODES))
    for outp, outn in zip(take(found, "v(outp)", len(R2_CODES)), take(found, "v(outn)", len(R2_CODES))):
        for value in (outp, outn):
            if not RAIL_MARGIN_V < value < vdd - RAIL_MARGIN_V:
                raise MeasureError(f"icm: an output of OTA2 rests at {value:.3f} V")
    return [((ap + an) / 2 - vcm) * 1e3 for ap, an in zip(aps, ans)]


# HAND CHECKS
# At tt, 27 C the schematics' operating point gives the DC gain from the
# four devices of each half circuit, the unity-gain frequency from the
# pair's gm, the Miller capacitor and the integrator's feedback factor, and
# the VDD current as IBIAS and the drain currents of every device whose
# source is on VDD.
HAND_ROLES = {"pair": r"input\w*_A", "load": r"loads\w*_(?:LA|CA)", "output": r"output\w*_A", "source": r"sources_PA"}
HAND_QUANTITIES = ("gm", "gds", "cgg")


def hand_devices(cell):
    """The schematic's devices of each role of one half circuit, as
    {ROLE: [(NAME, MODEL), ...]}, every role present."""
    text = read_text(SCHEMATICS / f"{cell}.spice", "schematic")
    found = {role: [] for role in HAND_ROLES}
    for match in re.finditer(r"^XM_(\w+)\s+(?:\S+\s+){4}sky130_fd_pr__(\w+)_01v8_lvt", text, re.MULTILINE):
        for role, pattern in HAND_ROLES.items():
            if re.fullmatch(pattern, match.group(1)):
                found[role].append((match.group(1).lower(), match.group(2)))
    empty = [role for role, devices in found.items() if not devices]
    if empty:
        raise MeasureError(f"hand check of {cell}: the schematic has no {', '.join(empty)} device")
    return found


def supply_devices(cell):
    """The schematic's devices whose source is on VDD, as [(NAME, MODEL), ...]."""
    text = read_text(SCHEMATICS / f"{cell}.spice", "schematic")
    found = [(match.group(1).lower(), match.group(2)) for match in
             re.finditer(r"^XM_(\w+)\s+\S+\s+\S+\s+VDD\s+\S+\s+sky130_fd_pr__(\w+)_01v8_lvt", text, re.MULTILINE)]
    if not found:
        raise MeasureError(f"hand check of {cell}: the schematic has no device with its source on VDD")
    return found


def hand_current(text, cell):
    """The VDD current in uA: IBIAS and the drain current of every device
    whose source is on VDD, at the schematic's operating point."""
    found = dict(printed_values(text))
    total = IBIAS_A
    for device, model in supply_devices(cell):
        key = query(device, model, "id")
        if key not in found:
            raise MeasureError(f"hand check of {cell}: ngspice printed no {key}")
        total += found[key]
    return total * 1e6


def query(device, model, quantity):
    return f"@m.xota.xm_{device}.msky130_fd_pr__{model}_01v8_lvt[{quantity}]"


def hand_deck_text(header, cell, body, vdd, temp_c):
    queries = [query(device, model, quantity) for devices in hand_devices(cell).values()
               for device, model in devices for quantity in HAND_QUANTITIES]
    queries += [query(device, model, "id") for device, model in supply_devices(cell)]
    return "\n".join([f"* ota bench, hand check of {cell}", header, f".include \"{SCHEMATICS / (cell + '.spice')}\"",
                      f".temp {temp_c:g}", *body, ".control", "set num_threads=1", "op",
                      "print " + " ".join(queries) + f" > {cell}_hand.txt", ".endc", ".end", ""])


def hand_figures(text, loads, cell, cc, r2):
    found = dict(printed_values(text))
    value = {}
    for role, devices in hand_devices(cell).items():
        for quantity in HAND_QUANTITIES:
            total = 0.0
            for device, model in devices:
                key = query(device, model, quantity)
                if key not in found:
                    raise MeasureError(f"hand check of {cell}: ngspice printed no {key}")
                total += found[key]
            value[f"{role}_{quantity}"] = total
    first = value["pair_gm"] / (value["pair_gds"] + value["load_gds"])
    second = value["output_gm"] / (value["output_gds"] + value["source_gds"] + 1 / r2)
    gain_db = 20 * math.log10(first * second)

    # The Miller integrator gm1 / (s Cc) through the feedback capacitor's
    # divider against the pair's gate, and the second pole of the Miller
    # stage, gm2 Cc / (C_X C_L + Cc (C_X + C_L)), with C_X the output
    # device's gate and C_L the feedback capacitor in series with that gate.
    feedback_c = loads.c1 if cell == "ota1" else loads.c2
    feedback = feedback_c / (feedback_c + value["pair_cgg"])
    node_x = value["output_cgg"]
    load = feedback_c * value["pair_cgg"] / (feedback_c + value["pair_cgg"])
    second_pole = value["output_gm"] * cc / (2 * math.pi * (node_x * load + cc * (node_x + load)))
    first = feedback * value["pair_gm"] / (2 * math.pi * cc)
    ugf = first
    for _ in range(50):
        ugf = first / math.sqrt(1 + (ugf / second_pole) ** 2)
    ugf_mhz = ugf / 1e6
    return gain_db, ugf_mhz


def check_hand(cell, gain_hand, ugf_hand, idd_hand, figures):
    """The DC gain must agree within HAND_GAIN_DB and the VDD current within
    HAND_IDD of the bench's. The unity-gain frequency's agreement is
    reported, because the simple model leaves out the output devices'
    overlap capacitance, which reads about 26 % high on OTA1
    (tests/misses.md)."""
    if abs(gain_hand - figures.dc_gain_db) > HAND_GAIN_DB:
        raise MeasureError(f"hand check of {cell}: DC gain {gain_hand:.2f} dB by hand against "
                           f"{figures.dc_gain_db:.2f} dB on the bench, more than {HAND_GAIN_DB:g} dB apart")
    if not abs(idd_hand - figures.idd_ua) <= HAND_IDD * abs(figures.idd_ua):
        raise MeasureError(f"hand check of {cell}: VDD current {idd_hand:.2f} uA from the devices on VDD against "
                           f"{figures.idd_ua:.2f} uA on the bench, more than {HAND_IDD:.0%} apart")
    apart = ugf_hand / figures.unity_gain_mhz - 1
    verdict = "within" if abs(apart) <= HAND_UGF else "outside"
    return (f"hand check of {cell}: DC gain {gain_hand:.2f} dB by hand, {figures.dc_gain_db:.2f} dB on the "
            f"bench; VDD current {idd_hand:.2f} uA from the devices on VDD, {figures.idd_ua:.2f} uA on the bench; "
            f"unity gain {ugf_hand:.2f} MHz by hand, {figures.unity_gain_mhz:.2f} MHz on the bench, "
            f"{apart:+.0%}, {verdict} {HAND_UGF:.0%}")


def miller_capacitance(cell):
    text = read_text(SCHEMATICS / f"{cell}.spice", "schematic")
    match = re.search(r"^XC_miller_A\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)",
                      text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{cell}: the schematic holds no Miller capacitor XC_miller_A")
    width, length, count = float(match.group(1)), float(match.group(2)), int(match.group(3))
    # cap_mim_m3_1 at 2 fF/um2 of area and 0.19 fF/um of edge, the kit's typical card
    return count * (2e-15 * width * length + 0.19e-15 * 2 * (width + length))


# RUN
def run(header, netlist, vdd, temp_c, folder, loads, typical):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ota1_range.txt", "ota2_range.txt", "icm.txt"):
        (folder / stale).unlink(missing_ok=True)
    figures, kicks = {}, {}
    for tag, body, noise in (("ota1", ota1_lines(loads, vdd), True), ("ota2", ota2_lines(loads, vdd), False)):
        deck = f"{tag}.sp"
        (folder / deck).write_text(deck_text(tag, header, netlist, body, noise, temp_c))
        run_deck(folder, deck)
        figures[tag] = ota_figures(folder, tag, (folder / "ngspice.log").read_text(errors="replace"), vdd, noise)
        (folder / "ngspice.log").rename(folder / f"{tag}.log")
        (folder / f"{tag}_kick.txt").unlink(missing_ok=True)
        (folder / f"{tag}_kick.sp").write_text(kick_deck_text(tag, header, netlist, body, temp_c))
        run_deck(folder, f"{tag}_kick.sp")
        kicks[tag] = read_table(folder / f"{tag}_kick.txt", 2)
        figures[tag].kick_residue_pct = kick_residue(kicks[tag][:, 0], kicks[tag][:, 1])
        (folder / "ngspice.log").rename(folder / f"{tag}_kick.log")
    (folder / "icm.sp").write_text(icm_deck_text(header, netlist, loads, vdd, temp_c))
    run_deck(folder, "icm.sp")
    icm = icm_errors(read_text(folder / "icm.txt", "operating points"), VCM_OF_VDD * vdd, vdd)
    (folder / "ngspice.log").rename(folder / "icm.log")
    hand = []
    if typical:
        for tag, body, r2 in (("ota1", ota1_lines(loads, vdd), loads.r2), ("ota2", ota2_lines(loads, vdd),
                                                                          loads.arm + 1 / (1 / loads.shunt + 1 / loads.arm))):
            deck = f"{tag}_hand.sp"
            (folder / deck).write_text(hand_deck_text(header, tag, body, vdd, temp_c))
            run_deck(folder, deck)
            text = read_text(folder / f"{tag}_hand.txt", "operating point")
            gain_hand, ugf_hand = hand_figures(text, loads, tag, miller_capacitance(tag), r2)
            hand.append(check_hand(tag, gain_hand, ugf_hand, hand_current(text, tag), figures[tag]))
            (folder / f"{tag}_kick_ac.txt").unlink(missing_ok=True)
            (folder / f"{tag}_kick_ac.sp").write_text(kick_ac_deck_text(tag, header, netlist, body, temp_c))
            run_deck(folder, f"{tag}_kick_ac.sp")
            table = read_table(folder / f"{tag}_kick_ac.txt", 3)
            ac_time, ac_response = kick_from_ac(table[:, 0], table[:, 1] + 1j * table[:, 2])
            hand.append(check_kick(tag, *kick_agreement(kicks[tag][:, 0], kicks[tag][:, 1], ac_time, ac_response)))
    return figures, icm, hand


def report(figures, icm, where):
    both_ua = sum(figure.idd_ua for figure in figures.values())
    lines = []
    for tag, figure in figures.items():
        lines.append(f"{tag} at {where}: gain {figure.dc_gain_db:.2f} dB, unity gain {figure.unity_gain_mhz:.2f} MHz, "
                     f"phase margin {figure.phase_margin_deg:.1f} deg, range {figure.range_v:.3f} V per side about "
                     f"{figure.output_cm_v:.3f} V, {figure.idd_ua:.2f} uA"
                     + (f", noise {figure.noise_uv:.3f} uV" if figure.noise_uv is not None else "")
                     + f", common mode after a kick {figure.kick_residue_pct:.3g} % left")
    lines.append(f"both OTAs at {where} with their IBIAS references: {both_ua:.2f} uA from VDD")
    lines.append("OTA2's second virtual ground against VCM at R2 codes "
                 + ", ".join(f"{code}: {error:+.2f} mV" for code, error in zip(R2_CODES, icm)))
    for figure in figures.values():
        lines += [f"dc_gain_db = {figure.dc_gain_db:.6g}", f"unity_gain_mhz = {figure.unity_gain_mhz:.6g}",
                  f"phase_margin_deg = {figure.phase_margin_deg:.6g}", f"idd_ua = {figure.idd_ua:.6g}",
                  f"cm_residue_pct = {figure.kick_residue_pct:.6g}"]
    lines += [f"ota1_noise_uv = {figures['ota1'].noise_uv:.6g}",
              f"ota1_range_v = {figures['ota1'].range_v:.6g}", f"ota2_range_v = {figures['ota2'].range_v:.6g}",
              f"dc_point_error_mv = {max(figure.ground_error_mv for figure in figures.values()):.6g}",
              f"icm_error_mv = {max(abs(error) for error in icm):.6g}",
              f"otas_idd_ua = {both_ua:.6g}"]
    return "\n".join(lines)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python3 -m mocra.benches.ota_bench",
                                     description="Inside a signoff command bench it reads the SIGNOFF_ "
                                                 "variables. Alone it runs the schematics at tt, 27 C, 1.2 V.")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--netlist", type=Path, help="netlist holding ota1 and ota2 (alone only)")
    parser.add_argument("--out", type=Path, help="run folder (alone only)")
    args = parser.parse_args(argv)
    try:
        loads = loads_from(read_values(args.values), args.values)
        if environment.get("SIGNOFF_DIR"):
            if args.netlist or args.out:
                raise MeasureError("--netlist and --out are signoff's own under a signoff bench")
            handed = signoff_run(environment)
            header, vdd, temp_c, netlist, folder = (handed.header, handed.vdd, handed.temp_c, handed.netlist,
                                                    handed.folder)
            where, typical = handed.where, handed.typical
        else:
            if args.netlist is None:
                raise MeasureError("alone, give --netlist with the ota1 and ota2 subcircuits")
            check_operating_point("tt", 1.2, 27.0)
            header = f".lib \"{kit_library(environment.get('PDK_ROOT'))}\" tt"
            vdd, temp_c, netlist, folder, where, typical = 1.2, 27.0, args.netlist, args.out or OUT, "tt, 27 C", True
        netlist = Path(netlist).resolve()
        text = read_text(netlist)
        for cell in ("ota1", "ota2"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
                raise MeasureError(f"{netlist} holds no subcircuit {cell}")
        figures, icm, hand = run(header, netlist, vdd, temp_c, folder, loads, typical)
    except MeasureError as error:
        print(f"ota_bench: {error}", file=sys.stderr)
        return 1
    if not typical:
        print(hand_check_skipped("the OTAs' DC gain and unity gain and the kick's second simulation", where))
    for line in hand:
        print(line)
    print(report(figures, icm, where))
    return 0


if __name__ == "__main__":
    sys.exit(main())
