import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mocra.spice import (MeasureError, check_log, evaluate, library, parse_figures, read_netlist,
                         run_deck, spice_lines, spice_number)

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "leaves"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "char"
DOC = ROOT / "docs" / "leaf_characterisation.md"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON0 = 8.85418e-12  # BSIM4's own value

SWEEP_END_V = 1.2  # gate sweep of every deck, 0 to 1.2 V
HAND_TOLERANCE = 0.25
SIZE_TOLERANCE = 0.01


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    short: str

    @property
    def heading(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp_c:g} C"


CORNERS = (
    Corner("tt", "tt", 1.20, 27, "tt"),
    Corner("ss", "ss", 1.08, 85, "ss"),
    Corner("ff", "ff", 1.32, -40, "ff"),
    Corner("ss_cold", "ss", 1.08, -40, "ss -40 C"),
)


# FIGURES
@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    scale: float
    digits: int
    worst: str  # max or min


FIGURES = {
    "vth_v": Figure("vth_v", "threshold at 100 nA per square (V)", 1.0, 3, "max"),
    "gm_id_per_v": Figure("gm_id_per_v", "gm/Id at the OTA1 density (1/V)", 1.0, 1, "min"),
    "ron_078_ohm": Figure("ron_078_ohm", "on-resistance at VGS 0.78 V (kOhm)", 1e-3, 2, "max"),
    "ron_054_ohm": Figure("ron_054_ohm", "on-resistance at VGS 0.54 V (kOhm)", 1e-3, 1, "max"),
}
TABLE_FIGURES = ("vth_v", "gm_id_per_v", "ron_078_ohm", "ron_054_ohm")


# LEAVES
@dataclass(frozen=True)
class Leaf:
    name: str
    unit: str
    device: str
    w_um: float
    l_um: float
    bias_a: float
    drain: str
    figures: tuple

    @property
    def array(self):
        return f"{self.name}_r1c1"

    @property
    def squares(self):
        return self.w_um / self.l_um

    @property
    def deck(self):
        return DECKS / f"{self.name}.sp"


NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
SATURATION = ("vth_v", "gm_id_per_v")

# The pair fingers carry 6 uA each, as one input device of OTA1. The mirror
# fingers are biased at the same current per square.
LEAVES = (
    Leaf("npair", "npair_unit", NFET, 2.0, 0.5, 6e-6, "DA",
         SATURATION + ("ron_078_ohm", "ron_054_ohm", "vth_lin_v")),
    Leaf("ppair", "ppair_unit", PFET, 2.0, 0.5, 6e-6, "DA", SATURATION),
    Leaf("nmirror", "nmirror_finger", NFET, 2.0, 1.0, 3e-6, "D", SATURATION),
    Leaf("pmirror", "pmirror_finger", PFET, 2.0, 1.0, 3e-6, "D", SATURATION),
)
HAND_LEAF = "npair"
HAND_VGS = 0.78
RON_FIGURE = "ron_078_ohm"


# FIGURE CHECKS
def thermal_limit(temp_c):
    return CHARGE / (BOLTZMANN * (temp_c + 273.15))


def check_figures(figures, corner):
    for name, value in figures.items():
        if name in ("vth_v", "vth_lin_v") and not 0.0 < value < SWEEP_END_V:
            raise MeasureError(f"{name} = {value} V lies outside the gate sweep, 0 to {SWEEP_END_V} V")
        if name == "gm_id_per_v":
            limit = thermal_limit(corner.temp_c)
            if not 0.0 < value <= limit:
                raise MeasureError(f"{name} = {value} /V is not in (0, q/kT = {limit:.2f} /V]")
        if name.startswith("ron_") and not value > 0.0:
            raise MeasureError(f"{name} = {value} Ohm is not positive")


def read_figures(folder, leaf, corner):
    log = folder / "ngspice.log"
    if log.exists():
        check_log(log.read_text(errors="replace"))
    path = folder / "figures.txt"
    if not path.exists():
        raise MeasureError(f"ngspice printed no figures into {path}")
    figures = parse_figures(path.read_text(errors="replace"), leaf.figures)
    check_figures(figures, corner)
    return figures


# DEVICE UNDER TEST
def kit_dut(leaf):
    return (".subckt dut d g s\n"
            f"x0 d g s s {leaf.device} w={leaf.w_um:g} l={leaf.l_um:g}\n"
            ".ends dut\n")


def check_size(name, found, expected):
    if abs(found / expected - 1.0) > SIZE_TOLERANCE:
        raise MeasureError(f"{name} is {found:g} um, the leaf is drawn at {expected:g} um")


def extracted_dut(leaf, text, path):
    ports = None
    devices = []
    for line in spice_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) < 2:
            raise MeasureError(f"{path}: a .subckt line names no subcircuit")
        if keyword == ".subckt" and tokens[1] == leaf.array:
            ports = [token for token in tokens[2:] if "=" not in token]
        elif keyword[0] in "xm" and len(tokens) >= 6 and tokens[5] == leaf.device:
            sizes = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
            devices.append((tokens[1:5], sizes))
    if ports is None:
        raise MeasureError(f"{path} holds no subcircuit {leaf.array}")

    chosen = [device for device in devices if leaf.drain in (device[0][0], device[0][2])]
    if len(chosen) != 1:
        raise MeasureError(f"{path}: {len(chosen)} {leaf.device} devices on port {leaf.drain}, "
                        "exactly one was expected")
    (drain_a, gate, drain_b, bulk), sizes = chosen[0]
    source = drain_b if drain_a == leaf.drain else drain_a
    for role, net in (("gate", gate), ("source", source), ("bulk", bulk)):
        if net not in ports:
            raise MeasureError(f"{path}: the {role} of the device on {leaf.drain} is net {net}, not a port")
    if "w" not in sizes or "l" not in sizes:
        raise MeasureError(f"{path}: the device on {leaf.drain} has no w or l")
    check_size("W", spice_number(sizes["w"]), leaf.w_um)
    check_size("L", spice_number(sizes["l"]), leaf.l_um)

    # Every port but the measured drain and gate goes to the source, so that
    # the bulk and any second finger (gate on source) carry no current.
    nodes = ["d" if port == leaf.drain else "g" if port == gate else "s" for port in ports]
    return (f".include {path}\n"
            ".subckt dut d g s\n"
            f"x0 {' '.join(nodes)} {leaf.array}\n"
            ".ends dut\n")


def dut_text(leaf, source, netlists=EXTRACTED):
    if source == "kit":
        return kit_dut(leaf)
    path = Path(netlists) / f"{leaf.array}.spice"
    if not path.exists():
        raise MeasureError(f"{path} is missing, extract {leaf.array} first")
    return extracted_dut(leaf, read_netlist(path), path)


def dut_texts(source, netlists=EXTRACTED):
    duts = {}
    errors = []
    for leaf in LEAVES:
        try:
            duts[leaf.name] = dut_text(leaf, source, netlists)
        except MeasureError as error:
            errors.append(str(error))
    return duts, errors


# RUNS
def corner_text(corner, pdk_root):
    return (f".lib {library(pdk_root)} {corner.process}\n"
            f".temp {corner.temp_c:g}\n"
            f".param vdd = {corner.vdd:g}\n")


def run(leaf, corner, source, pdk_root, out=OUT, dut=None, netlists=EXTRACTED):
    folder = Path(out) / leaf.name / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_text(corner, pdk_root))
    (folder / "dut.spice").write_text(dut if dut is not None else dut_text(leaf, source, netlists))
    shutil.copy(leaf.deck, folder / leaf.deck.name)

    where = f"{leaf.name} at {corner.name}"
    try:
        run_deck(folder, leaf.deck.name)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from error
    try:
        return read_figures(folder, leaf, corner)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}, see {folder}/ngspice.log") from error


def run_all(duts, pdk_root, jobs, out=OUT):
    tasks = [(leaf, corner) for leaf in LEAVES for corner in CORNERS]
    results = {}
    errors = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run, leaf, corner, None, pdk_root, out, duts[leaf.name]): (leaf, corner)
                   for leaf, corner in tasks}
        for future, (leaf, corner) in futures.items():
            try:
                results[(leaf.name, corner.name)] = future.result()
            except MeasureError as error:
                errors.append(str(error))
    return results, errors


# WORST CASE
def worst(values, pick):
    if not values:
        raise MeasureError("no values to pick from")
    choose = max if pick == "max" else min
    best = choose(value for _, value in values)
    for corner, value in values:
        if value == best:
            return corner, value
    raise MeasureError("no worst value")


# HAND CHECK
def read_parameters(path, names=None):
    # Outside the mc section the Monte Carlo term after the braces is zero,
    # so only the braced part of each parameter is read.
    names = dict(names or {"corner_factor": 1.0})
    pattern = re.compile(r"^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
    for line in spice_lines(Path(path).read_text()):
        match = pattern.match(line)
        if match:
            try:
                names[match.group(1)] = evaluate(match.group(2), names)
            except MeasureError:
                continue
    return names


def read_bins(path, device):
    lines = spice_lines(Path(path).read_text())
    base = None
    inside = False
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == device:
            inside = True
        elif inside and tokens[0].lower() == ".ends":
            break
        elif inside and tokens[0].lower().startswith("m"):
            base = tokens[5]
            break
    if base is None:
        raise MeasureError(f"{path} has no subcircuit {device} with a transistor")

    pair = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
    bins = []
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".model" and re.fullmatch(re.escape(base) + r"\.\d+", tokens[1]):
            card = {key.lower(): value for key, value in pair.findall(" ".join(tokens[3:]))}
            card["name"] = tokens[1]
            bins.append(card)
    if not bins:
        raise MeasureError(f"{path} has no bins of {base}")
    return bins


def select_bin(bins, w_m, l_m, names=None):
    # Bounds count within 1 nm and the last card that holds the size wins, as
    # ngspice 45 bins (L 0.5 um takes the bin that ends there).
    def inside(value, low, high):
        return abs(value - low) < 1e-9 or abs(value - high) < 1e-9 or low < value < high

    chosen = None
    for card in bins:
        bounds = [evaluate(card[key], names or {}) for key in ("lmin", "lmax", "wmin", "wmax")]
        if inside(l_m, bounds[0], bounds[1]) and inside(w_m, bounds[2], bounds[3]):
            chosen = card
    if chosen is None:
        raise MeasureError(f"no bin holds W {w_m} m, L {l_m} m")
    return chosen


def binned(card, name, leff, weff, names):
    scale = 1e-6 if evaluate(card.get("binunit", "1"), names) == 1 else 1.0
    inverse_l = scale / leff
    inverse_w = scale / weff
    value = evaluate(card.get(name, "0"), names)
    value += evaluate(card.get("l" + name, "0"), names) * inverse_l
    value += evaluate(card.get("w" + name, "0"), names) * inverse_w
    value += evaluate(card.get("p" + name, "0"), names) * inverse_l * inverse_w
    return value


def hand_ron(card, names, w_um, l_um, temp_c, vgs, vth):
    # Deep triode with no mobility degradation and no series resistance.
    if vgs <= vth:
        raise MeasureError(f"no overdrive: VGS {vgs} V against a threshold of {vth} V")
    leff = l_um * 1e-6 - 2.0 * evaluate(card.get("lint", "0"), names)
    weff = w_um * 1e-6 - 2.0 * evaluate(card.get("wint", "0"), names)
    u0 = binned(card, "u0", leff, weff, names)
    if u0 > 1.0:
        u0 *= 1e-4
    ute = binned(card, "ute", leff, weff, names)
    tnom = evaluate(card.get("tnom", "27"), names)
    mobility = u0 * ((temp_c + 273.15) / (tnom + 273.15)) ** ute
    cox = evaluate(card.get("epsrox", "3.9"), names) * EPSILON0 / evaluate(card["toxe"], names)
    ron = 1.0 / (mobility * cox * weff / leff * (vgs - vth))
    return {"bin": card["name"], "leff_um": leff * 1e6, "weff_um": weff * 1e6, "u0": u0,
            "mobility": mobility, "cox": cox, "overdrive_v": vgs - vth, "ron_ohm": ron}


def hand_error(simulated, hand):
    error = simulated / hand - 1.0
    if abs(error) > HAND_TOLERANCE:
        raise MeasureError(f"simulated {simulated:.4g} Ohm against {hand:.4g} Ohm by hand, "
                        f"{100 * error:+.1f} % is past {100 * HAND_TOLERANCE:.0f} %")
    return error


def model_files(pdk_root, process):
    folder = library(pdk_root).parent / "continuous"
    return folder / "models_fet.spice", folder / f"parameters_fet_{process}.spice"


def hand_row(leaf, corner, figures, pdk_root):
    models, parameters = model_files(pdk_root, corner.process)
    names = read_parameters(parameters)
    card = select_bin(read_bins(models, leaf.device), leaf.w_um * 1e-6, leaf.l_um * 1e-6, names)
    return hand_ron(card, names, leaf.w_um, leaf.l_um, corner.temp_c, HAND_VGS, figures["vth_lin_v"])


def hand_checks(results, pdk_root):
    leaf = next(leaf for leaf in LEAVES if leaf.name == HAND_LEAF)
    rows = []
    errors = []
    for corner in CORNERS:
        figures = results[(leaf.name, corner.name)]
        hand = hand_row(leaf, corner, figures, pdk_root)
        rows.append((corner, figures["vth_lin_v"], hand, figures[RON_FIGURE]))
        try:
            hand_error(figures[RON_FIGURE], hand["ron_ohm"])
        except MeasureError as error:
            errors.append(f"hand check at {corner.name}: {error}")
    return rows, errors


# DOCUMENT
def number(value, figure):
    return f"{value * figure.scale:.{figure.digits}f}"


def table(results):
    heading = ["leaf", "figure"] + [corner.heading for corner in CORNERS] + ["worst"]
    lines = ["| " + " | ".join(heading) + " |", "| " + " | ".join("---" for _ in heading) + " |"]
    for leaf in LEAVES:
        for name in TABLE_FIGURES:
            if name not in leaf.figures:
                continue
            figure = FIGURES[name]
            values = [(corner, results[(leaf.name, corner.name)][name]) for corner in CORNERS]
            corner, value = worst(values, figure.worst)
            cells = [leaf.unit, figure.label] + [number(v, figure) for _, v in values]
            cells.append(f"{number(value, figure)} ({corner.short})")
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def hand_table(rows):
    lines = ["| corner | bin | W/L effective | mu (cm2/Vs) | Cox (fF/um2) | extrapolated threshold (V) "
             "| by hand (kOhm) | simulated (kOhm) | error |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner, vth, hand, simulated in rows:
        error = simulated / hand["ron_ohm"] - 1.0
        lines.append(
            f"| {corner.heading} | {hand['bin']} | {hand['weff_um']:.3f}/{hand['leff_um']:.3f} "
            f"| {hand['mobility'] * 1e4:.0f} | {hand['cox'] * 1e3:.2f} | {vth:.3f} "
            f"| {hand['ron_ohm'] / 1e3:.2f} | {simulated / 1e3:.2f} | {100 * error:+.1f} % |")
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def document(results, rows, command, source, netlists=EXTRACTED):
    if source == "kit":
        origin = "the kit's devices at the leaves' drawn sizes, not on extracted netlists"
    else:
        origin = f"the extracted netlists {shown(netlists)}/NAME_r1c1.spice"
    by_leaf = {leaf.name: leaf for leaf in LEAVES}
    pair, mirror = by_leaf["npair"], by_leaf["nmirror"]
    cold = {name: results[(name, "ss_cold")] for name in by_leaf}
    ratio = cold["npair"]["ron_054_ohm"] / cold["npair"]["ron_078_ohm"]
    side = "below" if 0.54 < cold["npair"]["vth_v"] else "above"
    return f"""# Leaf transistor characterisation

Generated by `{command}` from {origin}. Do not edit by hand.

Each transistor leaf is simulated in its 1x1 array with ngspice and the kit's combined models, one run per leaf and corner under build/char/LEAF/CORNER. The decks are in benches/leaves. The last corner column is the informative crossing of DR1 (ss at -40 C and 1.08 V). The worst column is taken over all four, as the highest threshold and on-resistance and the lowest gm/Id.

{table(results)}

At the DR1 crossing the nfet pair finger reaches 100 nA per square at {cold["npair"]["vth_v"]:.3f} V and the pfet pair finger at {cold["ppair"]["vth_v"]:.3f} V. With 0.54 V on its gate the nfet finger sits {side} that threshold, and its on-resistance is {ratio:.0f} times the value at 0.78 V.

## Conditions

- The bulk is tied to the source. The pfet leaves have their source at the corner's supply, the nfet leaves at ground.
- The threshold is the gate-source voltage magnitude at which the drain current is 100 nA times the drawn W/L ({pair.squares:g} for the pairs, {mirror.squares:g} for the mirrors), at 0.6 V of drain-source magnitude.
- gm/Id is taken from the same sweep at 0.6 V, at the current density of one OTA1 input device of 6 uA in one pair finger, which is 1.5 uA per square. The pair fingers run at {pair.bias_a * 1e6:g} uA and the mirror fingers at {mirror.bias_a * 1e6:g} uA. If an OTA1 input device takes several fingers, its density and its gm/Id change.
- The on-resistance is VDS / ID at 10 mV of drain-source voltage, with the gate-source voltage itself at 0.78 V and at 0.54 V, as DR1 uses it. It is given for the nfet pair finger only.
- In the pair, finger A is measured while finger B has its gate and drain on the shared source.

## Hand check

The on-resistance of the npair finger at 0.78 V is held against the deep-triode formula

    Ron = 1 / (mu Cox (Weff / Leff) (VGS - Vth))

with mu = u0 (T / Tnom)^ute from the binned model card, Cox = epsrox eps0 / toxe, Weff and Leff from wint and lint at each corner's process shift, and Vth extrapolated from the point of greatest gm of the same 10 mV sweep. Mobility degradation and series resistance are left out, so the hand figure comes out a little high. The driver fails when the simulated figure departs from the hand figure by more than {100 * HAND_TOLERANCE:.0f} %, so a factor of 2 in W/L or in mobility is caught. tests/test_leaf_char.py repeats the check at tt and at ss -40 C on the kit's device, and shows that a finger of twice the width fails it.

{hand_table(rows)}
"""


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.studies.leaf_char")
    parser.add_argument("--source", choices=("extracted", "kit"), default="extracted")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED,
                        help="folder of the extracted NAME_r1c1.spice netlists")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("leaf_char: PDK_ROOT is not set", file=sys.stderr)
        return 1
    command = "python3 -m mocra.studies.leaf_char"
    if args.source == "kit":
        command += " --source kit"
    elif args.netlists.resolve() != EXTRACTED:
        command += f" --netlists {shown(args.netlists)}"

    # Every netlist is read before any run, so that a bad one gives one line.
    duts, errors = dut_texts(args.source, args.netlists)
    if errors:
        for error in errors:
            print(f"leaf_char: {error}", file=sys.stderr)
        return 1

    results, errors = run_all(duts, pdk_root, max(1, args.jobs), args.out)
    rows = []
    if not errors:
        try:
            rows, errors = hand_checks(results, pdk_root)
        except MeasureError as error:
            errors = [f"hand check: {error}"]
    if errors:
        for error in errors:
            print(f"leaf_char: {error}", file=sys.stderr)
        print(f"leaf_char: {len(errors)} failures, {args.doc} left as it was", file=sys.stderr)
        return 1

    text = document(results, rows, command, args.source, args.netlists)
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    print(table(results))
    print(hand_table(rows))
    print(f"leaf_char: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
