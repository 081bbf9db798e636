import argparse
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mocra import loop, spectrum
from mocra.spice import MeasureError, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop" / "ideal_loop.sp"
OUT = ROOT / "build" / "loop_spice"
VALUES = "values.spice"
DECISIONS = "decisions.txt"

CORNER = "tt"
AMPLITUDE_DBFS = -4.0
LIMIT_DB = 1.5
LEVEL_TOLERANCE = 1e-6      # the DAC level sits on -1 or 1 in mid-period
TIME_TOLERANCE = 1e-3       # of a period

# deck parameter and its table entry
ELEMENTS = {"rin1": "rin1_ohm", "rdac1": "rdac1_ohm", "c1": "c1_f", "arm": "arm_ohm", "shunt": "shunt_ohm",
            "r2": "r2_ohm", "rdac2": "rdac2_ohm", "c2": "c2_f"}


# INCLUDE FILE
def full_scale(table, vdd):
    return 0.5 * vdd * table["rin1_ohm"] / table["rdac1_ohm"]


def values_text(table, vdd, amplitude_dbfs, phase_deg, periods=loop.PERIODS, tone_bin=loop.TONE_BIN, values=None):
    unknown = sorted(set(values or {}) - set(ELEMENTS.values()))
    if unknown:
        raise MeasureError("the deck takes no " + ", ".join(unknown))
    element = dict(table)
    element.update(values or {})
    for name in ELEMENTS.values():
        if name not in element:
            raise MeasureError(f"the table holds no {name}")
        if not (math.isfinite(element[name]) and element[name] > 0.0):
            raise MeasureError(f"{name} = {element[name]!r} is not a positive number")

    # The input follows the table, not the changed values, so that both
    # simulations see the same drive.
    amplitude = full_scale(table, vdd) * 10 ** (amplitude_dbfs / 20)
    parameters = {"vdd": vdd, "period": 1.0 / table["fs_hz"]}
    parameters.update({parameter: element[name] for parameter, name in ELEMENTS.items()})
    parameters.update({"amplitude": amplitude, "tone_hz": spectrum.tone_frequency(tone_bin, table["fs_hz"]),
                       "phase_deg": phase_deg, "periods": periods})
    changed = ", ".join(sorted(values)) if values else "none"
    lines = [f"* design table at vdd {vdd:g} V, {amplitude_dbfs:g} dBFS, phase {phase_deg:g} deg, changed: {changed}"]
    lines += [f".param {name} = {value if isinstance(value, int) else float(value)!r}"
              for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# DECISIONS
def read_decisions(path, periods, period):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"ngspice wrote no decisions into {path}")
    bits = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            time, level = (float(field) for field in fields)
        except ValueError:
            time = level = math.nan
        if not (math.isfinite(time) and math.isfinite(level)):
            raise MeasureError(f"{path}:{number}: garbled line {line!r}")
        expected = (len(bits) + 0.5) * period
        if abs(time - expected) > TIME_TOLERANCE * period:
            raise MeasureError(f"{path}:{number}: decision at {time:.6g} s, expected at {expected:.6g} s")
        if abs(abs(level) - 1.0) > LEVEL_TOLERANCE:
            raise MeasureError(f"{path}:{number}: level {level:g} is neither -1 nor 1")
        bits.append(math.copysign(1.0, level))
    if len(bits) != periods:
        raise MeasureError(f"{path} holds {len(bits)} decisions, {periods} expected")
    return np.array(bits)


# SIMULATIONS
def simulate(folder, table, vdd, amplitude_dbfs, phase_deg, periods=loop.PERIODS, values=None, deck=DECK):
    deck = Path(deck)
    if not deck.exists():
        raise MeasureError(f"{deck} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECISIONS).unlink(missing_ok=True)
    (folder / VALUES).write_text(values_text(table, vdd, amplitude_dbfs, phase_deg, periods, values=values))
    shutil.copy(deck, folder / deck.name)
    try:
        run_deck(folder, deck.name)
        return read_decisions(folder / DECISIONS, periods, 1.0 / table["fs_hz"])
    except MeasureError as error:
        raise MeasureError(f"{deck.name}: {error}, see {folder}/ngspice.log") from error


def reference(table, vdd, amplitude_dbfs, phase_deg, periods=loop.PERIODS):
    model = loop.Loop(table, vdd)
    return model.run(amplitude_dbfs, periods=periods, phases=[math.radians(phase_deg)]).bits[0]


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    spice_db: float
    loop_db: float
    identical: int          # periods before the first decision that differs
    periods: int

    @property
    def difference_db(self):
        return self.spice_db - self.loop_db

    @property
    def passed(self):
        return abs(self.difference_db) <= LIMIT_DB


def compare(spice_bits, loop_bits, tone_bin=loop.TONE_BIN):
    spice_bits = np.asarray(spice_bits, dtype=float)
    loop_bits = np.asarray(loop_bits, dtype=float)
    if spice_bits.shape != loop_bits.shape:
        raise MeasureError(f"{spice_bits.size} decisions from ngspice against {loop_bits.size} from the model")
    differ = np.flatnonzero(spice_bits != loop_bits)
    identical = int(differ[0]) if differ.size else int(spice_bits.size)
    spice_db = float(spectrum.measure(spice_bits, tone_bin)["sndr_db"])
    loop_db = float(spectrum.measure(loop_bits, tone_bin)["sndr_db"])
    return Comparison(spice_db, loop_db, identical, int(spice_bits.size))


def run(folder, table, amplitude_dbfs=AMPLITUDE_DBFS, phase_deg=0.0, values=None, periods=loop.PERIODS):
    vdd = loop.CORNERS[CORNER]
    spice_bits = simulate(folder, table, vdd, amplitude_dbfs, phase_deg, periods, values)
    return compare(spice_bits, reference(table, vdd, amplitude_dbfs, phase_deg, periods))


def report(comparison, amplitude_dbfs, phase_deg):
    return (f"ideal loop at {CORNER}, {amplitude_dbfs:g} dBFS, input phase {phase_deg:g} deg, "
            f"{comparison.periods} periods\n"
            f"ngspice sndr {comparison.spice_db:.2f} dB, mocra.loop sndr {comparison.loop_db:.2f} dB, "
            f"difference {comparison.difference_db:+.2f} dB against {LIMIT_DB:g} dB\n"
            f"bitstreams identical for the first {comparison.identical} of {comparison.periods} periods")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.loop_spice")
    parser.add_argument("--table", type=Path, default=loop.TABLE)
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_DBFS, help="dBFS")
    parser.add_argument("--phase", type=float, default=0.0, help="input phase, degrees")
    args = parser.parse_args(argv)
    try:
        table = loop.read_table(args.table)
        comparison = run(args.out, table, args.amplitude, args.phase)
    except MeasureError as error:
        print(f"loop_spice: {error}", file=sys.stderr)
        return 1
    print(report(comparison, args.amplitude, args.phase))
    if not comparison.passed:
        print(f"loop_spice: the two simulations differ by more than {LIMIT_DB:g} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
