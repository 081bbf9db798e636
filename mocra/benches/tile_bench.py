import argparse
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from mocra.leaf_values import RES_TNOM_C, device, hand_capacitance_ff, hand_resistance_kohm
from mocra.spice import (MeasureError, check_operating_point, hand_check_skipped, kit_library, parse_figures,
                         read_netlist, run_deck, signoff_header, spice_lines)

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "tiles"
EMITTED = ROOT / "build" / "spice"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "tiles"
PREFIX = "emitted_"
HAND_TOLERANCE = 0.01  # one unit of 64 is 1.56 %
UNIT_NAMES = {"kohm": "kOhm", "ff": "fF"}


# BENCHES
@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    device: str
    units: int
    unit: str

    @property
    def deck(self):
        return DECKS / f"{self.name}.sp"

    @property
    def figures(self):
        return (f"extracted_{self.unit}", f"emitted_{self.unit}")


BENCHES = {bench.name: bench for bench in (
    Bench("res_tiles", "res_string_r8c8", "sky130_fd_pr__res_xhigh_po_0p35", 64, "kohm"),
    Bench("cap_tiles", "cap_plate_r8c8", "sky130_fd_pr__cap_mim_m3_1", 64, "ff"),
)}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    text: str
    res: str = "typ"
    cap: str = "typ"

    @property
    def typical(self):
        return self.process == "tt" and self.res == "typ" and self.cap == "typ"


@dataclass(frozen=True)
class Result:
    extracted: float
    emitted: float
    error_pct: float
    hand: float | None


def standalone_corner(pdk_root, temp_c=27.0):
    return Corner("tt", "tt", temp_c, f".lib {kit_library(pdk_root)} tt\n.temp {temp_c:g}\n")


def signoff_corner(environment):
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise MeasureError("signoff left " + ", ".join(missing) + " unset")
    try:
        temp_c = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_TEMP is no number: {environment['SIGNOFF_TEMP']!r}") from error
    # The arrays have no supply pin, so only the corner and the temperature are held to the kit's.
    check_operating_point(environment["SIGNOFF_PROCESS"], None, temp_c)
    return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], temp_c,
                  signoff_header(environment) + "\n",
                  environment.get("SIGNOFF_RES", "typ"), environment.get("SIGNOFF_CAP", "typ"))


# NETLISTS
def subcircuits(text, path):
    names = set()
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{path}: a .subckt line names no subcircuit")
            names.add(tokens[1])
    return names


def renamed(text, path, cell, prefix=PREFIX):
    names = subcircuits(text, path)
    if cell not in names:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    lines = []
    for line in spice_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword in (".subckt", ".ends") and len(tokens) > 1 and tokens[1] in names:
            tokens[1] = prefix + tokens[1]
        elif keyword[0] == "x":
            plain = [index for index, token in enumerate(tokens) if "=" not in token]
            if len(plain) < 2:
                raise MeasureError(f"{path}: instance line {line!r} names no subcircuit")
            if tokens[plain[-1]] in names:
                tokens[plain[-1]] = prefix + tokens[plain[-1]]
        lines.append(" ".join(tokens))
    return "\n".join(lines) + "\n"


# HAND CALCULATION
# The hand value takes the model card and the drawn geometry of the emitted
# netlist, with no wiring. It holds the emitted figure of both benches, and
# the extracted figure of the string, which has no wiring resistance; the row
# holds the plate's extracted figure, wiring included, to the emitted one.
def hand_value(bench, text, path):
    w_um, l_um = device(text, path, bench.device)
    if bench.unit == "kohm":
        # ngspice 45 applies no tc1 or tc2 to a resistor whose value is an
        # expression of node voltages, which is how the kit writes the
        # xhigh_po body (the SkyWater PDK report "ngspice does not apply tc1,
        # tc2 to resistors with equation for r"). The simulated body stays at
        # its tnom value whatever the temperature, so the hand value is taken
        # there too.
        return bench.units * hand_resistance_kohm(w_um, l_um, RES_TNOM_C)
    return bench.units * hand_capacitance_ff(w_um, l_um)


def check_hand(bench, figure, hand, which="emitted"):
    error = figure / hand - 1.0
    if abs(error) > HAND_TOLERANCE:
        unit = UNIT_NAMES[bench.unit]
        raise MeasureError(f"{bench.cell} is {figure:.6g} {unit} {which} against {hand:.6g} {unit} by hand "
                           f"for {bench.units} units, {100 * error:+.2f} % is past {100 * HAND_TOLERANCE:g} %")


# FIGURES
def read_result(bench, folder, hand):
    path = Path(folder) / "figures.txt"
    if not path.exists():
        raise MeasureError(f"ngspice printed no figures into {path}")
    figures = parse_figures(path.read_text(errors="replace"), bench.figures)
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0.0):
            raise MeasureError(f"{name} = {value:g} is not positive")
    extracted, emitted = (figures[name] for name in bench.figures)
    if hand is not None:
        check_hand(bench, emitted, hand)
        if bench.unit == "kohm":
            check_hand(bench, extracted, hand, "extracted")
    return Result(extracted, emitted, 100.0 * (extracted / emitted - 1.0), hand)


# RUN
def run(bench, netlist, corner, folder, emitted=None):
    netlist = Path(netlist)
    emitted = Path(emitted) if emitted else EMITTED / f"{bench.cell}.spice"
    for path in (netlist, emitted):
        if not path.exists():
            raise MeasureError(f"{path} is missing")
    extracted_text = read_netlist(netlist)
    if bench.cell not in subcircuits(extracted_text, netlist):
        raise MeasureError(f"{netlist} holds no subcircuit {bench.cell}")
    emitted_text = renamed(read_netlist(emitted), emitted, bench.cell)
    hand = hand_value(bench, emitted_text, emitted) if corner.typical else None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").unlink(missing_ok=True)
    (folder / "corner.spice").write_text(corner.text)
    (folder / "extracted.spice").write_text(f".include \"{netlist.resolve()}\"\n")
    (folder / "emitted.spice").write_text(f"* {emitted}, renamed\n" + emitted_text)
    shutil.copy(bench.deck, folder / bench.deck.name)

    where = f"{bench.name} at {corner.name}"
    try:
        run_deck(folder, bench.deck.name)
        return read_result(bench, folder, hand)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}, see {folder}/ngspice.log") from error


def report(bench, corner, result):
    unit = UNIT_NAMES[bench.unit]
    hand = f", by hand {result.hand:.2f} {unit}" if result.hand is not None else ""
    skipped = "" if result.hand is not None else hand_check_skipped(bench.cell, corner.name) + "\n"
    return (f"{skipped}{bench.name} at {corner.name}: extracted {result.extracted:.2f} {unit}, "
            f"emitted {result.emitted:.2f} {unit}{hand}\n"
            f"error_pct = {result.error_pct:.6g}")


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python3 -m mocra.benches.tile_bench",
                                     description="Inside a signoff command bench it reads the SIGNOFF_ "
                                                 "variables. Alone it runs at tt, 27 C.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", type=Path, help="extracted netlist (alone only)")
    parser.add_argument("--emitted", type=Path)
    parser.add_argument("--out", type=Path, help="run folder (alone only)")
    args = parser.parse_args(argv)
    bench = BENCHES[args.bench]
    try:
        if environment.get("SIGNOFF_DIR"):
            if args.netlist or args.out:
                raise MeasureError("--netlist and --out are signoff's own under a signoff bench")
            corner = signoff_corner(environment)
            netlist, folder = Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"])
        else:
            corner = standalone_corner(environment.get("PDK_ROOT"))
            netlist = args.netlist or EXTRACTED / f"{bench.cell}.spice"
            folder = args.out or OUT / bench.name
            shutil.rmtree(folder, ignore_errors=True)
        result = run(bench, netlist, corner, folder, args.emitted)
    except MeasureError as error:
        print(f"tile_bench: {error}", file=sys.stderr)
        return 1
    print(report(bench, corner, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
