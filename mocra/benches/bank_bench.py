"""The bank bench: every trim bank of design/banks.tcl on its extracted
netlist, at all 32 codes, with the virtual-ground end held at VCM.

Three operating points a code: the far end 10 mV above VCM (the AC reading),
at VDD and at VSS (the pulse drive of a DAC bank). Each gate of a closed
switch sits at the lowest VGT that the trim_gate rows allow at the
transistor corner, VDD + 0.40 V at tt and ss and VDD + 0.25 V at ff, until
the trim_gate bench measures the pump. The deck is ngspice's; this module
writes it, reads the node voltages that it echoes and prints the figures.
"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mocra.design_values import VALUES, read_values
from mocra.leaf_values import RES_TNOM_C, hand_resistance_kohm
from mocra.spice import (MeasureError, hand_check_skipped, kit_library, read_netlist, read_text, run_deck,
                         signoff_run, spice_lines, spice_number)

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "bank"
PARTS = ("f", "s16", "s8", "s4", "s2", "s1")
NODES = ("far", "n1", "n2", "n3", "n4", "n5", "vg")
DRIVES = ("ac", "high", "low")
CODES = 32
AC_STEP_V = 0.01
VGT_OVER_VDD_V = {"tt": 0.40, "ss": 0.40, "ff": 0.25}   # by transistor corner
VCM_OF_VDD = 0.25
OPEN_RATIO = 0.999   # a closed pair at this share of its open segment is an open switch
OPEN_SWITCH_OHM = 1e12
HAND_TOLERANCE = 0.005   # a 1 LSB segment is 1.9 % of code 0
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d)p(\d\d))?$", re.IGNORECASE)


# DESIGN TABLE
@dataclass(frozen=True)
class Bank:
    name: str
    dac: bool
    value_ohm: float
    nominal_code: int
    table_ohm: tuple   # drawn resistance at every code at tt, 27 C


CODE = re.compile(r"[0-9]+")


def banks_from(values, path=VALUES):
    names = sorted({key[len("bank_"):-len("_dac")] for key in values if key.startswith("bank_") and key.endswith("_dac")})
    if not names:
        raise MeasureError(f"{path} holds no bank; write it with make build")
    banks = []
    for name in names:
        prefix = f"bank_{name}_"
        try:
            codes = tuple(values[f"{prefix}code{code}_ohm"] for code in range(CODES))
            dac, nominal, value = values[prefix + "dac"], values[prefix + "nominal_code"], values[prefix + "value_ohm"]
        except KeyError as error:
            raise MeasureError(f"{path}: {error.args[0]} is missing") from error
        if dac not in (0.0, 1.0):
            raise MeasureError(f"{path}: {prefix}dac is {dac:g}, not 0 or 1")
        if not (nominal.is_integer() and 0 <= nominal < CODES):
            raise MeasureError(f"{path}: {prefix}nominal_code is {nominal:g}, not a code from 0 to {CODES - 1}")
        if value <= 0.0 or min(codes) <= 0.0:
            raise MeasureError(f"{path}: {name} has a resistance that is not positive")
        banks.append(Bank(name, dac == 1.0, value, int(nominal), codes))
    return banks


# DECK
def gate_level(process, vdd):
    if process not in VGT_OVER_VDD_V:
        raise MeasureError(f"no VGT level for the transistor corner {process!r}, only for "
                           + ", ".join(VGT_OVER_VDD_V))
    return vdd + VGT_OVER_VDD_V[process]


def deck_text(banks, header, netlist, vdd, temp_c, vgt):
    vcm = VCM_OF_VDD * vdd
    drive = {"ac": vcm + AC_STEP_V, "high": vdd, "low": 0.0}
    lines = [f"bank bench at {temp_c:g} C, VDD {vdd:g} V, VCM {vcm:g} V, VGT {vgt:g} V",
             header.rstrip(), f".include \"{netlist}\"", f".temp {temp_c:g}"]
    for bank in banks:
        tag = bank.name
        lines.append(f"x{tag} far_{tag} vg_{tag} " + " ".join(f"b{bit}_{tag}" for bit in range(5))
                     + f" 0 {bank.name}")
        lines.append(f"vfar_{tag} far_{tag} 0 dc {drive['ac']:.6g}")
        lines.append(f"vvg_{tag} vg_{tag} 0 dc {vcm:.6g}")
        for bit in range(5):
            lines.append(f"vb{bit}_{tag} b{bit}_{tag} 0 dc 0")
    lines += [".control", "set num_threads=1"]
    for code in range(CODES):
        for bank in banks:
            for bit in range(5):
                lines.append(f"alter vb{bit}_{bank.name} dc={vgt if code >> bit & 1 else 0.0:.6g}")
        for name in DRIVES:
            for bank in banks:
                lines.append(f"alter vfar_{bank.name} dc={drive[name]:.6g}")
            lines.append("op")
            for bank in banks:
                tag = bank.name
                names = [f"far_{tag}"] + [f"x{tag}.{node}" for node in NODES[1:-1]] + [f"vg_{tag}"]
                lets = []
                for index in range(6):
                    lines.append(f"let d{index} = v({names[index]}) - v({names[index + 1]})")
                    lets.append(f"$&d{index}")
                lines.append(f"let cur = -i(vfar_{tag})")
                lines.append(f"echo \"point {tag} {code} {name} $&cur {' '.join(lets)}\" >> points.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# POINTS
def read_points(text, banks):
    """{(bank, code, drive): (current, (six voltages across the parts))}"""
    points = {}
    names = {bank.name for bank in banks}
    for line in text.splitlines():
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != 11 or tokens[0] != "point":
            raise MeasureError(f"garbled point line {line!r}")
        bank, code, drive = tokens[1], tokens[2], tokens[3]
        if bank not in names or drive not in DRIVES or not CODE.fullmatch(code) or int(code) >= CODES:
            raise MeasureError(f"point line for no bench point: {line!r}")
        try:
            numbers = [float(token) for token in tokens[4:]]
        except ValueError as error:
            raise MeasureError(f"point line with no number: {line!r}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"point line with a value that is not finite: {line!r}")
        key = (bank, int(code), drive)
        if key in points:
            raise MeasureError(f"point {bank} {code} {drive} printed twice")
        points[key] = (numbers[0], tuple(numbers[1:]))
    missing = [f"{bank.name} {code} {drive}" for bank in banks for code in range(CODES) for drive in DRIVES
               if (bank.name, code, drive) not in points]
    if missing:
        raise MeasureError(f"{len(missing)} points missing, the first {missing[0]}")
    return points


# FIGURES
@dataclass(frozen=True)
class Figures:
    resistance_ohm: tuple
    step_min_pct: float
    step_max_pct: float
    nominal_error_pct: float
    switch_max_kohm: float
    pulse_excess_pct: float
    worst_code: int


def pair_ohm(point, index):
    current, volts = point
    if current == 0.0:
        raise MeasureError("no current through the bank")
    return volts[index] / current


def switch_ohm(pair, segment):
    """The closed switch's resistance from its segment in parallel with it."""
    if pair <= 0.0 or segment <= 0.0:
        raise MeasureError(f"a part reads {pair:.6g} Ohm closed and {segment:.6g} Ohm open")
    if pair >= OPEN_RATIO * segment:
        return OPEN_SWITCH_OHM
    return 1.0 / (1.0 / pair - 1.0 / segment)


def closed_bits(code):
    return [bit for bit in range(5) if code >> bit & 1]


def part_index(bit):
    return PARTS.index(f"s{1 << bit}")


def bank_figures(bank, points):
    name = bank.name
    resistance = []
    for code in range(CODES):
        current, volts = points[(name, code, "ac")]
        if current <= 0.0:
            raise MeasureError(f"{name} code {code}: no current flows from the far end at the AC reading")
        resistance.append(sum(volts) / current)
    steps = [100.0 * (resistance[code] / resistance[code + 1] - 1.0) for code in range(CODES - 1)]

    segment = {bit: pair_ohm(points[(name, 0, "ac")], part_index(bit)) for bit in range(5)}
    pulse_drives = ("high", "low") if bank.dac else ()
    switch_max = 0.0
    excess_max = -math.inf
    worst_code = 0
    for code in range(CODES):
        bits = closed_bits(code)
        ac = {bit: switch_ohm(pair_ohm(points[(name, code, "ac")], part_index(bit)), segment[bit]) for bit in bits}
        switch_max = max([switch_max] + list(ac.values()))
        for drive in pulse_drives:
            pulse = {bit: switch_ohm(pair_ohm(points[(name, code, drive)], part_index(bit)), segment[bit])
                     for bit in bits}
            switch_max = max([switch_max] + list(pulse.values()))
            excess = 100.0 * sum(pulse[bit] - ac[bit] for bit in bits) / resistance[code]
            if excess > excess_max:
                excess_max, worst_code = excess, code
    nominal = bank.nominal_code
    return Figures(tuple(resistance), min(steps), max(steps),
                   100.0 * (resistance[nominal] / bank.table_ohm[nominal] - 1.0),
                   switch_max / 1e3, excess_max if bank.dac else math.nan, worst_code)


def report(bank, figures, where):
    r = figures.resistance_ohm
    lines = [f"{bank.name} at {where}: code 0 {r[0] / 1e3:.2f} kOhm, code {bank.nominal_code} "
             f"{r[bank.nominal_code] / 1e3:.2f} kOhm (table {bank.table_ohm[bank.nominal_code] / 1e3:.2f}), "
             f"code 31 {r[31] / 1e3:.2f} kOhm, steps {figures.step_min_pct:.2f} % to {figures.step_max_pct:.2f} %, "
             f"closed switch at most {figures.switch_max_kohm * 1e3:.0f} Ohm"
             + (f", pulse excess {figures.pulse_excess_pct:.4f} % at code {figures.worst_code}" if bank.dac else ""),
             f"nominal_error_pct = {figures.nominal_error_pct:.6g}",
             f"step_min_pct = {figures.step_min_pct:.6g}",
             f"step_max_pct = {figures.step_max_pct:.6g}",
             f"switch_max_kohm = {figures.switch_max_kohm:.6g}"]
    if bank.dac:
        lines.append(f"pulse_excess_pct = {figures.pulse_excess_pct:.6g}")
    return "\n".join(lines)


def table(banks, results):
    lines = ["code " + " ".join(f"{bank.name}_kohm" for bank in banks)]
    for code in range(CODES):
        lines.append(f"{code} " + " ".join(f"{results[bank.name].resistance_ohm[code] / 1e3:.4f}" for bank in banks))
    return "\n".join(lines) + "\n"


# HAND CALCULATION
# Code 0 opens every switch, so the bank is the sum of its six devices. The
# kit's body carries its temperature term in an expression that ngspice 45
# does not evaluate (the SkyWater PDK report "ngspice does not apply tc1, tc2
# to resistors with equation for r"), so the hand value is taken at tnom, as
# the simulated body is.
def hand_code0_ohm(text, path, cell):
    inside, total, devices = False, 0.0, 0
    for line in spice_lines(text):
        line = re.sub(r"\s*=\s*", "=", line.split("$", 1)[0])
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            plain = [token for token in tokens if "=" not in token]
            match = RESISTOR.match(plain[-1])
            if not match:
                continue
            sizes = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            if "l" not in sizes or (match.group(1) is None and "w" not in sizes):
                raise MeasureError(f"{path}: {tokens[0]} in {cell} has no w or l")
            width = spice_number(sizes["w"]) if match.group(1) is None else float(f"{match.group(1)}.{match.group(2)}")
            count = spice_number(sizes.get("m", "1"))
            if count <= 0:
                raise MeasureError(f"{path}: {tokens[0]} in {cell} has m={sizes['m']}")
            total += 1e3 * hand_resistance_kohm(width, spice_number(sizes["l"]), RES_TNOM_C) / count
            devices += 1
    if devices == 0:
        raise MeasureError(f"{path}: {cell} holds no res_xhigh_po device")
    return total


def check_hand(name, simulated, hand):
    error = simulated / hand - 1.0
    if not math.isfinite(error) or abs(error) > HAND_TOLERANCE:
        raise MeasureError(f"{name} reads {simulated / 1e3:.3f} kOhm at code 0 against {hand / 1e3:.3f} kOhm by hand "
                           f"from its extracted devices, {100 * error:+.2f} % is past {100 * HAND_TOLERANCE:g} %")
    return error


# RUN
def netlist_cells(text):
    return {line.split()[1] for line in spice_lines(text) if line.lower().startswith(".subckt") and len(line.split()) > 1}


def run(banks, netlist, header, vdd, temp_c, folder, process, typical=False):
    netlist = Path(netlist)
    text = read_netlist(netlist)
    cells = netlist_cells(text)
    missing = [bank.name for bank in banks if bank.name not in cells]
    if missing:
        raise MeasureError(f"{netlist} holds no subcircuit " + ", ".join(missing))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.txt").unlink(missing_ok=True)
    (folder / "bank.sp").write_text(deck_text(banks, header, netlist.resolve(), vdd, temp_c, gate_level(process, vdd)))
    run_deck(folder, "bank.sp")
    path = folder / "points.txt"
    if not path.exists():
        raise MeasureError(f"ngspice wrote no points into {path}")
    points = read_points(read_text(path, "point file"), banks)
    results = {bank.name: bank_figures(bank, points) for bank in banks}
    (folder / "bank_table.txt").write_text(table(banks, results))
    if typical:
        for bank in banks:
            hand = hand_code0_ohm(text, netlist, bank.name)
            error = check_hand(bank.name, results[bank.name].resistance_ohm[0], hand)
            print(f"{bank.name} at code 0: {results[bank.name].resistance_ohm[0] / 1e3:.3f} kOhm simulated, "
                  f"{hand / 1e3:.3f} kOhm by hand, {100 * error:+.3f} %")
    return results


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python3 -m mocra.benches.bank_bench",
                                     description="Inside a signoff command bench it reads the SIGNOFF_ "
                                                 "variables. Alone it runs at tt, 27 C, 1.2 V.")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--netlist", type=Path, help="extracted netlists of the banks (alone only)")
    parser.add_argument("--out", type=Path, help="run folder (alone only)")
    args = parser.parse_args(argv)
    try:
        banks = banks_from(read_values(args.values), args.values)
        if environment.get("SIGNOFF_DIR"):
            if args.netlist or args.out:
                raise MeasureError("--netlist and --out are signoff's own under a signoff bench")
            handed = signoff_run(environment)
            header, vdd, temp_c, netlist, folder = (handed.header, handed.vdd, handed.temp_c, handed.netlist,
                                                    handed.folder)
            where, typical, process = handed.where, handed.typical, handed.process
        else:
            header = f".lib \"{kit_library(environment.get('PDK_ROOT'))}\" tt"
            vdd, temp_c = 1.2, 27.0
            if args.netlist is None:
                raise MeasureError("alone, give --netlist with the four banks' extracted subcircuits")
            netlist = args.netlist
            folder = args.out or OUT
            where = "tt, 27 C"
            typical, process = True, "tt"
        where = f"{where}, VGT {gate_level(process, vdd):.3g} V"
        results = run(banks, netlist, header, vdd, temp_c, folder, process, typical)
    except MeasureError as error:
        print(f"bank_bench: {error}", file=sys.stderr)
        return 1
    if not typical:
        print(hand_check_skipped("code 0", where))
    for bank in banks:
        print(report(bank, results[bank.name], where))
    return 0


if __name__ == "__main__":
    sys.exit(main())
