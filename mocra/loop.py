import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from mocra import spectrum
from mocra.design_values import read_values
from mocra.spice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "design" / "dsm.values"
DOC = ROOT / "docs" / "loop.md"

PERIODS = spectrum.SETTLE + spectrum.POINTS
TONE_BIN = 7
SUBSTEPS = 8            # per half period
LEVEL_TOLERANCE_DB = 0.5
RECORDS = 64
SEED = 1

NEEDED = ("fs_hz", "band_hz", "vdd_sizing_v", "vdd_nominal_v", "ntf_a", "rin1_ohm", "rdac1_ohm", "c1_f",
          "r2_ohm", "rdac2_ohm", "c2_f", "rres_ohm", "arm_ohm", "shunt_ohm", "quantiser_g_v",
          "ota1_range_v", "ota2_range_v", "swing_use", "c1_units", "v2_scale", "noise_total_v")


# DESIGN TABLE
def read_table(path=TABLE):
    values = read_values(path)
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for " + ", ".join(missing))
    wrong = [name for name in NEEDED if values[name] <= 0 and name != "ntf_a"]
    if wrong:
        raise MeasureError(f"{path}: " + ", ".join(wrong) + " must be positive")
    return values


# CIRCUIT
@dataclass(frozen=True)
class Ota:
    gain: float          # open-loop DC gain, V/V
    unity_hz: float

    @property
    def pole(self):
        return 2 * math.pi * self.unity_hz / self.gain


@dataclass
class Loop:
    """Both integrators as a linear system driven by the input u and the DAC
    voltage d, with v = sign(V2) taken at the start of every period and the
    DAC pulse in the period's second half (pulse = "second") or, swapped,
    in the first half of the next period."""
    table: dict
    vdd: float
    ota: Ota | None = None
    pulse: str = "second"
    substeps: int = SUBSTEPS
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.pulse not in ("first", "second"):
            raise MeasureError(f"the DAC pulse sits in the first or second half, not {self.pulse!r}")
        merged = dict(self.table)
        merged.update(self.values)
        self.element = merged
        self.period = 1.0 / merged["fs_hz"]
        self.step = self.period / (2 * self.substeps)
        self.build()
        self.discretise()

    # Each integrator's virtual ground takes, from every source, a current
    # transfer * sign * source - self * ground. The T-network's transfer is
    # 1 / (2 Ra + Ra^2 / Rb) and its self-conductance 1 / (Ra + Ra || Rb).
    def build(self):
        e = self.element
        arm, shunt = e["arm_ohm"], e["shunt_ohm"]
        resonator_self = 1.0 / (arm + arm * shunt / (arm + shunt))
        first = [("u", 1 / e["rin1_ohm"], 1 / e["rin1_ohm"], -1.0),
                 ("d", 1 / e["rdac1_ohm"], 1 / e["rdac1_ohm"], 1.0),
                 ("v2", 1 / e["rres_ohm"], resonator_self, 1.0)]
        second = [("v1", 1 / e["r2_ohm"], 1 / e["r2_ohm"], -1.0),
                  ("d", 1 / e["rdac2_ohm"], 1 / e["rdac2_ohm"], 1.0)]
        stages = ((first, e["c1_f"]), (second, e["c2_f"]))
        if self.ota is None:
            names = ["v1", "v2"]
        else:
            names = ["v1", "x1", "v2", "x2"]
        size = len(names)
        index = {name: position for position, name in enumerate(names)}
        a = np.zeros((size, size))
        bu = np.zeros(size)
        bd = np.zeros(size)
        for number, (inputs, cap) in enumerate(stages, 1):
            out = index[f"v{number}"]
            rows = np.zeros(size + 2)          # currents into the virtual ground
            for source, transfer, own, sign in inputs:
                target = size if source == "u" else size + 1 if source == "d" else index[source]
                rows[target] += transfer * sign
                if self.ota is not None:
                    rows[index[f"x{number}"]] -= own
            if self.ota is None:
                # V' = -i / C with the ground held at 0
                a[out] -= rows[:size] / cap
                bu[out] -= rows[size] / cap
                bd[out] -= rows[size + 1] / cap
            else:
                ground = index[f"x{number}"]
                a[out, out] -= self.ota.pole
                a[out, ground] -= 2 * math.pi * self.ota.unity_hz
                a[ground] = a[out] + rows[:size] / cap
                bu[ground] = bu[out] + rows[size] / cap
                bd[ground] = bd[out] + rows[size + 1] / cap
        self.names = names
        self.a, self.bu, self.bd = a, bu, bd
        self.outputs = (index["v1"], index["v2"])

    # Exact over each substep for an input that moves linearly across it and a
    # DAC voltage that holds.
    def discretise(self):
        size = self.a.shape[0]
        step = self.step
        augmented = np.zeros((size + 3, size + 3))
        augmented[:size, :size] = self.a
        augmented[:size, size] = self.bu
        augmented[size, size + 1] = 1.0 / step
        augmented[:size, size + 2] = self.bd
        exact = expm(augmented * step)
        self.transition = exact[:size, :size]
        self.from_u = exact[:size, size]
        self.from_slope = exact[:size, size + 1]
        self.from_dac = exact[:size, size + 2]

    # A pulse in the second half follows its own decision. A pulse in the
    # first half, while the comparator still resolves, follows the decision
    # of the period before.
    def pulse_steps(self):
        half = range(self.substeps, 2 * self.substeps) if self.pulse == "second" else range(self.substeps)
        return set(half)

    # LINEAR LOOP
    # The quantiser replaced by the gain 1 / G, with its error e added; the
    # NTF from e to v then follows from one period's transition, with the
    # decision of the period before as one more state for a first-half pulse.
    def linear_ntf(self, frequencies):
        size = self.a.shape[0]
        period = np.eye(size)
        dac = np.zeros(size)
        for step in range(2 * self.substeps):
            period = self.transition @ period
            dac = self.transition @ dac + (self.from_dac * self.vdd if step in self.pulse_steps() else 0)
        pick = np.zeros(size)
        pick[self.outputs[1]] = 1.0 / (self.element["quantiser_g_v"] * self.vdd / self.element["vdd_nominal_v"])
        if self.pulse == "second":
            closed = period + np.outer(dac, pick)
            into = dac
            out = pick
        else:
            closed = np.zeros((size + 1, size + 1))
            closed[:size, :size] = period
            closed[:size, size] = dac
            closed[size, :size] = pick
            into = np.zeros(size + 1)
            into[size] = 1.0
            out = np.append(pick, 0.0)
        result = []
        for frequency in frequencies:
            z = np.exp(2j * math.pi * frequency * self.period)
            result.append(1.0 + out @ np.linalg.solve(z * np.eye(closed.shape[0]) - closed, into))
        return np.array(result)

    # RECORDS
    def run(self, amplitude_dbfs, records=RECORDS, periods=PERIODS, noise_v=0.0, seed=SEED,
            tone_bin=TONE_BIN, phases=None):
        full_scale = 0.5 * self.vdd * self.element["rin1_ohm"] / self.element["rdac1_ohm"]
        amplitude = full_scale * 10 ** (amplitude_dbfs / 20)
        frequency = spectrum.tone_frequency(tone_bin, self.element["fs_hz"])
        if phases is None:
            phases = 2 * math.pi * np.arange(records) / records
        phases = np.asarray(phases, dtype=float)
        count = phases.size
        substeps = 2 * self.substeps
        times = np.arange(periods * substeps + 1) * self.step
        drive = amplitude * np.sin(2 * math.pi * frequency * times[None, :] + phases[:, None])
        if noise_v > 0:
            drive = drive + noise(count, times.size, noise_v, self.element["band_hz"], self.step, seed)

        size = self.a.shape[0]
        state = np.zeros((count, size))
        bits = np.zeros((count, periods))
        peaks = np.zeros((count, 2))
        first_kept = periods - spectrum.POINTS
        transition = self.transition.T
        pulse = self.pulse_steps()
        out1, out2 = self.outputs
        previous = np.zeros(count)
        late = self.pulse == "first"
        for number in range(periods):
            decision = np.where(state[:, out2] >= 0.0, 1.0, -1.0)
            bits[:, number] = decision
            driven = previous if late else decision
            previous = decision
            start = number * substeps
            for step in range(substeps):
                now = drive[:, start + step]
                slope = drive[:, start + step + 1] - now
                state = state @ transition + np.outer(now, self.from_u) + np.outer(slope, self.from_slope)
                if step in pulse:
                    state += np.outer(driven * self.vdd, self.from_dac)
                if number >= first_kept:
                    np.maximum(peaks, np.abs(state[:, (out1, out2)]), out=peaks)
            if not np.all(np.isfinite(state)):
                raise MeasureError(f"the loop ran away to a non-finite state in period {number}")
        return Records(bits=bits, peaks=peaks / 2, amplitude_dbfs=amplitude_dbfs, tone_bin=tone_bin)


def noise(count, points, in_band_v, band_hz, step, seed):
    """White noise of in_band_v rms in the band, one seeded row per record, at
    the substep grid; the linear interpolation between samples keeps its
    density in band."""
    density = in_band_v / math.sqrt(band_hz)
    generator = np.random.default_rng(seed)
    return generator.standard_normal((count, points)) * density * math.sqrt(1.0 / (2.0 * step))


@dataclass
class Records:
    bits: np.ndarray
    peaks: np.ndarray      # V per side, both integrators, over the measured window
    amplitude_dbfs: float
    tone_bin: int

    def measurements(self):
        return [spectrum.measure(row, self.tone_bin) for row in self.bits]

    def stable(self, ranges):
        within = np.all(self.peaks <= np.asarray(ranges)[None, :], axis=1)
        levels = np.array([m["tone_dbfs"] for m in self.measurements()])
        return within & (np.abs(levels - self.amplitude_dbfs) <= LEVEL_TOLERANCE_DB)


def ranges(table, vdd):
    """OTA linear ranges per side, scaled from ss with the supply until the
    OTA's datasheet gives them."""
    scale = vdd / table["vdd_sizing_v"]
    return (table["ota1_range_v"] * scale, table["ota2_range_v"] * scale)


# CORNERS
CORNERS = {"tt": 1.2, "ss": 1.08, "ff": 1.32}


def summary(records):
    sndr = np.array([m["sndr_db"] for m in records.measurements()])
    return {"median": float(np.median(sndr)), "tenth": float(np.percentile(sndr, 10)),
            "least": float(sndr.min()), "peak1": float(records.peaks[:, 0].max()),
            "peak2": float(records.peaks[:, 1].max())}


# DOCUMENT
# The studies behind docs/loop.md, all with the records and seeds above.
AMPLITUDES = tuple(range(-10, 1))
OTAS = ((None, "ideal"), (Ota(10 ** 2.5, 10e6), "50 dB, 10 MHz"), (Ota(10 ** 2.5, 20e6), "50 dB, 20 MHz"),
        (Ota(10 ** 2.5, 40e6), "50 dB, 40 MHz"))


def studies(table):
    vdd = CORNERS["ss"]
    limits = ranges(table, vdd)
    model = Loop(table, vdd)
    floor = {}
    for label, noise_v in (("no circuit noise", 0.0), ("27 uV in band", table["noise_total_v"])):
        floor[label] = summary(model.run(-4.0, noise_v=noise_v))
    sweep = []
    for amplitude in AMPLITUDES:
        records = model.run(float(amplitude))
        stable = records.stable(limits)
        sweep.append((amplitude, summary(records), int(stable.sum())))
    stable_up_to = max((amplitude for amplitude, _, count in sweep if count == RECORDS), default=None)
    corners = {}
    for name, corner_vdd in CORNERS.items():
        corners[name] = (summary(Loop(table, corner_vdd).run(-4.0)), ranges(table, corner_vdd))
    otas = [(label, summary(Loop(table, vdd, ota).run(-4.0, noise_v=table["noise_total_v"])))
            for ota, label in OTAS]
    return floor, sweep, stable_up_to, corners, otas


def document(table, command, results, comparison=""):
    floor, sweep, stable_up_to, corners, otas = results
    t = table
    rows = [
        ("NTF", f"(1 - a z^-1 + z^-2), a = {t['ntf_a']:.6f}, zeros at {t['zero_hz'] / 1e3:.2f} kHz",
         "the optimum zero of a second-order loop, 1/sqrt(3) of the band edge"),
        ("Rin1, Rdac1", f"{t['rin1_ohm'] / 1e3:.0f} kOhm", f"60 % of the noise power, at most "
         f"{t['rin1_bound_ohm'] / 1e3:.0f} kOhm at 85 C"),
        ("C1", f"{t['c1_f'] * 1e12:.3f} pF, {t['c1_units']:.0f} cap_unit", "OTA1 within 85 % of 0.35 V per side at ss"),
        ("R2, Rdac2", f"{t['r2_ohm'] / 1e6:.3f} MOhm, {t['rdac2_ohm'] / 1e6:.3f} MOhm",
         "the NTF's second coefficient and OTA2's swing"),
        ("C2", f"{t['c2_f'] * 1e12:.3f} pF, {t['c2_units']:.0f} cap_unit",
         "least area of R2, Rdac2 and C2 at the tiled areas per value"),
        ("second-integrator scale", f"{t['v2_scale']:g}", "OTA2 within 85 % of 0.15 V per side at ss"),
        ("resonator", f"{t['rres_ohm'] / 1e6:.2f} MOhm, arms {t['arm_ohm'] / 1e6:.1f} MOhm, shunt "
         f"{t['shunt_ohm'] / 1e3:.1f} kOhm", f"the NTF zeros, with each arm at least {t['arm_bound_ohm'] / 1e6:.2f} "
         "MOhm for 5 % of the noise power"),
        ("leak resistors", f"{t['leak1_ohm'] / 1e6:.2f} MOhm, {t['leak2_ohm'] / 1e6:.2f} MOhm",
         "four times Rin1 and R2, test mode only"),
        ("res_xhigh_po devices", f"{t['devices_total']:.0f}", "six a trimmed resistor, three a T-network, one a leak, "
         "both sides"),
    ]
    lines = ["| value | chosen | sized from |", "| --- | --- | --- |"]
    lines += [f"| {name} | {value} | {reason} |" for name, value, reason in rows]
    design = "\n".join(lines)

    lines = ["| circuit noise | median (dB) | 10th percentile (dB) | least (dB) | OTA1 peak (V per side) "
             "| OTA2 peak (V per side) |", "| --- | --- | --- | --- | --- | --- |"]
    for label, result in floor.items():
        lines.append(f"| {label} | {result['median']:.2f} | {result['tenth']:.2f} | {result['least']:.2f} "
                     f"| {result['peak1']:.3f} | {result['peak2']:.3f} |")
    floor_table = "\n".join(lines)

    lines = ["| amplitude (dBFS) | median SNDR (dB) | least (dB) | OTA1 peak | OTA2 peak | stable records |",
             "| --- | --- | --- | --- | --- | --- |"]
    for amplitude, result, count in sweep:
        lines.append(f"| {amplitude} | {result['median']:.2f} | {result['least']:.2f} | {result['peak1']:.3f} "
                     f"| {result['peak2']:.3f} | {count} of {RECORDS} |")
    sweep_table = "\n".join(lines)

    lines = ["| corner | supply (V) | OTA1 peak (V per side) | OTA1 range | OTA2 peak | OTA2 range |",
             "| --- | --- | --- | --- | --- | --- |"]
    for name, (result, limits) in corners.items():
        lines.append(f"| {name} | {CORNERS[name]:.2f} | {result['peak1']:.3f} | {limits[0]:.3f} "
                     f"| {result['peak2']:.3f} | {limits[1]:.3f} |")
    corner_table = "\n".join(lines)

    lines = ["| OTA | median SNDR (dB) | 10th percentile (dB) | least (dB) |", "| --- | --- | --- | --- |"]
    lines += [f"| {label} | {result['median']:.2f} | {result['tenth']:.2f} | {result['least']:.2f} |"
              for label, result in otas]
    ota_table = "\n".join(lines)
    highest = "none" if stable_up_to is None else f"{stable_up_to} dBFS"

    return f"""# Loop

Generated by `{command}` from design/dsm.tcl (through build/design/dsm.values). Do not edit by hand.

The modulator is a fully differential loop of two active-RC integrators with distributed feedback and a resonator. The comparator decides on the rising clock edge, and the return-to-zero DAC drives both virtual grounds in the CLK-low half that follows. Between pulses both DAC outputs rest at VSS, so that their mean over alternating decisions is VCM. Resting them at VCM lifts the first virtual ground's common mode, and at ss, -40 C OTA1 then stops integrating. design/dsm.tcl maps the target NTF to continuous time in closed form for that half-period pulse and sizes every element from noise, swing and area.

{design}

The loop bench's figures below come from mocra/loop.py, which updates the integrators exactly over {2 * SUBSTEPS} substeps a period for an input that moves linearly across each substep, and measures every record with mocra/spectrum.py. Each study runs {RECORDS} records of {PERIODS} periods with the tone on bin {TONE_BIN}, their input phases spread evenly over a cycle, and seed {SEED} for the injected noise. The OTA linear ranges are the plan's 0.35 V and 0.15 V per side at ss, scaled with the supply at the other corners until the OTA's datasheet gives them. A record is stable when both integrators stay inside those ranges and the tone comes out within {LEVEL_TOLERANCE_DB} dB of its level.

## Floor at ss, -4 dBFS, ideal OTAs

{floor_table}

## SNDR against amplitude at ss, ideal OTAs, no circuit noise

{sweep_table}

The highest amplitude at which every record is stable is {highest}.

## Swing at each corner, -4 dBFS

The trimmed time constants hold the states to the supply, so every swing goes with VDD.

{corner_table}

## OTA bandwidth at ss, -4 dBFS, 27 uV in band

{ota_table}
{comparison}"""


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.loop")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    parser.add_argument("--amplitude", type=float, default=-4.0, help="dBFS")
    parser.add_argument("--records", type=int, default=RECORDS)
    parser.add_argument("--noise", type=float, default=0.0, help="V rms in band, input-referred")
    parser.add_argument("--ota-gain-db", type=float)
    parser.add_argument("--ota-unity-hz", type=float)
    parser.add_argument("--size", action="store_true",
                        help="print the C1 count and second-integrator scale that meet the swing rule at ss")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        ota = None
        if (args.ota_gain_db is None) != (args.ota_unity_hz is None):
            raise MeasureError("give both --ota-gain-db and --ota-unity-hz, or neither")
        if args.ota_gain_db is not None:
            ota = Ota(10 ** (args.ota_gain_db / 20), args.ota_unity_hz)
        vdd = CORNERS["ss" if args.size else args.corner]
        loop = Loop(table, vdd, ota)
        records = loop.run(args.amplitude, args.records, noise_v=args.noise)
        result = summary(records)
        limits = ranges(table, vdd)
        if args.size:
            return print_sizes(table, result)
        stable = records.stable(limits)
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner}, {args.amplitude:g} dBFS, {args.records} records, noise {args.noise * 1e6:g} uV")
    print(f"sndr median {result['median']:.2f} dB, 10th percentile {result['tenth']:.2f} dB, "
          f"least {result['least']:.2f} dB")
    levels = [m["tone_dbfs"] for m in records.measurements()]
    print(f"tone level {np.median(levels):.2f} dBFS")
    print(f"OTA1 peak {result['peak1']:.3f} V per side against {limits[0]:.3f} V, "
          f"OTA2 peak {result['peak2']:.3f} V per side against {limits[1]:.3f} V")
    print(f"stable in {int(stable.sum())} of {stable.size} records")
    return 0 if stable.all() else 1


def print_sizes(table, result):
    target1 = table["swing_use"] * table["ota1_range_v"]
    target2 = table["swing_use"] * table["ota2_range_v"]
    # The second integrator's swing goes with v2_scale / C1.
    units = math.ceil(table["c1_units"] * result["peak1"] / target1)
    scale = table["v2_scale"] * target2 / result["peak2"] * units / table["c1_units"]
    print(f"worst OTA1 peak {result['peak1']:.4f} V per side with {table['c1_units']:g} units, "
          f"target {target1:.4f} V")
    print(f"worst OTA2 peak {result['peak2']:.4f} V per side at scale {table['v2_scale']:g}, "
          f"target {target2:.4f} V")
    print(f"c1_units = {units}")
    print(f"v2_scale = {math.floor(scale * 10) / 10:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
