import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mocra.spice import NUMBER, MeasureError, evaluate, read_text, spice_lines

# ALLOWED DEVICES
MOS_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
KIT_PREFIX = "sky130_"
PINS = {"mos": 4, "resistor": 3, "capacitor": 2}
L_MIN_UM = 0.35
L_SLACK = 1e-9  # relative, for float text such as 0.34999999999

# Bench-only models are left out by name, their bodies are not read.
BENCH_ONLY = ("ota_model",)

TOP = "(top level)"
QUIET_CARDS = (".global", ".option", ".options", ".end")
TOKEN = re.compile(r"(?:[^\s{']|\{[^}]*\}|'[^']*')+")


@dataclass
class Body:
    path: Path
    name: str
    pins: int
    extracted: bool
    parameters: dict
    elements: list = field(default_factory=list)


@dataclass
class Tally:
    files: int = 0
    devices: int = 0
    parasitics: int = 0
    skipped: int = 0
    empty: int = 0
    least_l: float = math.inf
    offences: list = field(default_factory=list)

    def offence(self, path, body, what, reason):
        self.offences.append(f"{path}: {body} {what}: {reason}")


# VALUES
def value_of(text, names):
    """A plain number or a brace expression. A unit suffix is refused because the
    kit's models are read with scale 1e-6, so 0.35u would come out as 0.35e-12 m."""
    if text and text[0] in "{'":
        try:
            value = evaluate(text.strip("'{}").strip().lower(), names)
        except ZeroDivisionError as error:
            raise MeasureError(f"{text} divides by zero") from error
    elif NUMBER.fullmatch(text):
        value = float(text)
    elif NUMBER.match(text):
        raise MeasureError("unit suffix, garbled by the kit's scale of 1e-6")
    else:
        raise MeasureError("not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{text} is not finite")
    return value


def parasitic_value(text):
    match = NUMBER.match(text)
    suffix = text[match.end():] if match else None
    if suffix is None or suffix and not suffix.isalpha():
        raise MeasureError(f"{text} is not a number")


# READING
def netlist_files(path, tally):
    if path.is_file():
        return [path]
    if path.is_dir():
        files = sorted(found for found in path.rglob("*.spice") if found.is_file())
        if not files:
            tally.offences.append(f"{path}: holds no .spice file")
        return files
    tally.offences.append(f"{path}: no such file or folder")
    return []


def read_bodies(path, extracted, tally):
    try:
        text = read_text(path)
    except MeasureError as error:
        tally.offences.append(str(error))
        return []
    if not text.strip():
        tally.offences.append(f"{path}: is empty")
        return []

    top = Body(path, TOP, 0, extracted, {})
    bodies, current, skipping, subckts = [top], None, None, 0
    for line in spice_lines(text):
        line = re.sub(r"\s*=\s*", "=", re.sub(r"\s[$;].*", "", line))
        tokens = TOKEN.findall(line)
        if not tokens:
            continue
        card = tokens[0].lower()
        where = current or top

        if card == ".subckt":
            subckts += 1
            if current or skipping:
                tally.offence(path, (current or top).name, ".subckt", "a nested .subckt cannot be read")
                continue
            if len(tokens) < 2:
                tally.offence(path, TOP, ".subckt", "no subcircuit name")
                continue
            if tokens[1].lower() in BENCH_ONLY:
                skipping = tokens[1]
                tally.skipped += 1
                continue
            pins = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Body(path, tokens[1], len(pins), extracted, dict(top.parameters))
            bodies.append(current)
            read_parameters([token for token in tokens[2:] if "=" in token], current, tally)
        elif card == ".ends":
            if skipping:
                skipping = None
            elif current is None:
                tally.offence(path, TOP, ".ends", "no .subckt open")
            else:
                if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                    tally.offence(path, current.name, ".ends", f".ends {tokens[1]} closes {current.name}")
                current = None
        elif skipping:
            continue
        elif card == ".param":
            read_parameters(tokens[1:], where, tally)
        elif card in QUIET_CARDS:
            continue
        elif card.startswith("."):
            tally.offence(path, where.name, tokens[0], "card not read by the check, so the netlist cannot be checked")
        else:
            where.elements.append(tokens)

    if current or skipping:
        tally.offence(path, (current.name if current else skipping), ".subckt", "no .ends")
    if not subckts and not top.elements:
        tally.offences.append(f"{path}: holds no device")
    return bodies


def read_parameters(tokens, body, tally):
    for token in tokens:
        if "=" not in token:
            if token.lower() != "params:":
                tally.offence(body.path, body.name, ".param", f"{token} is no name=value pair")
            continue
        name, text = token.split("=", 1)
        try:
            body.parameters[name.lower()] = value_of(text, body.parameters)
        except MeasureError as error:
            tally.offence(body.path, body.name, ".param", f"{token} cannot be read ({error})")


# DEVICES
def kit_reason(name):
    if "fet" in name:
        return "MOS other than nfet_01v8_lvt or pfet_01v8_lvt"
    if "__res" in name:
        return "resistor other than res_xhigh_po"
    if "__cap" in name:
        return "capacitor other than cap_mim_m3_1"
    return "kit device outside nfet_01v8_lvt, pfet_01v8_lvt, res_xhigh_po and cap_mim_m3_1"


def check_element(body, tokens, defined, tally):
    instance = tokens[0]
    letter = instance[0].lower()

    def offence(what, reason):
        tally.offence(body.path, body.name, f"{instance} {what}", reason)

    # Plain R and C
    if letter in "rc" and body.extracted:
        try:
            if len(tokens) != 4:
                raise MeasureError(f"{len(tokens) - 1} fields where a parasitic has 3")
            parasitic_value(tokens[3])
        except MeasureError as error:
            offence(f"parasitic {letter.upper()}", f"cannot be read ({error})")
            return
        tally.parasitics += 1
        return
    if letter in "rc":
        offence(f"ideal {letter.upper()}", "plain R and C are allowed only as parasitics in signoff's extracted netlists")
        return
    if letter != "x":
        kind = f"ideal {letter.upper()}" if letter.isalpha() else "line"
        offence(kind, "an ideal element or primitive card is no kit device" if letter.isalpha() else "cannot be read")
        return

    # X instances
    plain, parameters = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, text = token.split("=", 1)
            parameters[key.lower()] = text
        elif parameters:
            offence("line", f"cannot be read ({token} follows the parameters)")
            return
        else:
            plain.append(token)
    if len(plain) < 2:
        offence("line", "cannot be read (no nodes or no model)")
        return
    model, nodes = plain[-1], plain[:-1]
    name = model.lower()
    kind = ("mos" if name in MOS_MODELS else "resistor" if RESISTOR.fullmatch(name)
            else "capacitor" if name == CAPACITOR else None)
    if kind is None:
        if name in BENCH_ONLY:
            offence(model, "bench-only model in a netlist")
            return
        if name.startswith(KIT_PREFIX):
            offence(model, kit_reason(name))
            return
        if name not in defined:
            offence(model, "unknown subcircuit, neither an allowed kit device nor defined in the netlists read")
            return
        if len(nodes) not in defined[name]:
            offence(model, f"{len(nodes)} nodes where the subcircuit has {' or '.join(map(str, sorted(defined[name])))}")
            return
    elif len(nodes) != PINS[kind]:
        offence(model, f"{len(nodes)} nodes where the device has {PINS[kind]}")
        return

    values = {}
    for key, text in parameters.items():
        try:
            values[key] = value_of(text, body.parameters)
        except MeasureError as error:
            offence(model, f"{key}={text} cannot be read ({error})")
            return
    if kind is None:
        return
    tally.devices += 1
    if kind != "mos":
        return
    if "l" not in values:
        offence(model, "no l, so its length cannot be checked")
        return
    tally.least_l = min(tally.least_l, values["l"])
    if values["l"] < L_MIN_UM * (1 - L_SLACK):
        offence(model, f"l={parameters['l']} is under {L_MIN_UM} um")


# RUN
def extracted_folder(path):
    parts = path.absolute().parts
    return path.is_dir() and path.name == "netlists" and any(
        parts[index:index + 2] == ("build", "signoff") for index in range(len(parts) - 1))


def check(paths, extracted=()):
    tally = Tally()
    named = [(Path(path), False) for path in paths]
    for folder in map(Path, extracted):
        if extracted_folder(folder):
            named.append((folder, True))
        else:
            tally.offences.append(f"{folder}: --extracted takes a folder named netlists under build/signoff")
    if not named and not tally.offences:
        tally.offences.append("no netlist named")

    seen, bodies = set(), []
    for path, parasitics_allowed in named:
        for file in netlist_files(path, tally):
            if file.resolve() in seen:
                continue
            seen.add(file.resolve())
            tally.files += 1
            bodies += read_bodies(file, parasitics_allowed, tally)

    defined = {}
    for body in bodies:
        if body.name != TOP:
            defined.setdefault(body.name.lower(), set()).add(body.pins)
            tally.empty += not body.elements
    for body in bodies:
        for tokens in body.elements:
            check_element(body, tokens, defined, tally)

    if tally.devices == 0 and not tally.offences:
        tally.offences.append("no device in the netlists read")
    return tally


def plural(count, word, many=None):
    return f"{count} {word if count == 1 else many or word + 's'}"


def summary(tally):
    mos = (f"every MOS nfet_01v8_lvt or pfet_01v8_lvt of L {L_MIN_UM:g} um or more (least {tally.least_l:g} um)"
           if math.isfinite(tally.least_l) else "no MOS")
    parts = [plural(tally.files, "netlist"), plural(tally.devices, "device"), mos,
             "every resistor res_xhigh_po", "every capacitor cap_mim_m3_1"]
    if tally.parasitics:
        parts.append(f"{plural(tally.parasitics, 'parasitic R or C', 'parasitic R and C')} in extracted netlists")
    if tally.empty:
        parts.append(f"{plural(tally.empty, 'subcircuit')} without devices")
    parts.append(f"{plural(tally.skipped, 'bench-only body', 'bench-only bodies')} skipped ({', '.join(BENCH_ONLY)})")
    return "devices: " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mocra.readers.device_check",
        description="Reads every *.spice file under each PATH and fails on any device outside "
                    "nfet_01v8_lvt and pfet_01v8_lvt of l 0.35 um or more, res_xhigh_po (any width variant) "
                    "and cap_mim_m3_1, on any ideal element, on an X instance of a subcircuit that is neither "
                    "such a kit device nor defined in the files read, and on any line it cannot read. "
                    "A file must hold a device or a subcircuit. Lengths are plain numbers in um, a unit "
                    f"suffix fails. Bodies of the bench-only models ({', '.join(BENCH_ONLY)}) are skipped.")
    parser.add_argument("paths", nargs="*", type=Path, metavar="PATH", help="schematic netlist or folder")
    parser.add_argument("--extracted", action="append", default=[], type=Path, metavar="FOLDER",
                        help="folder of Magic's extracted netlists, named netlists under build/signoff, "
                             "where plain R and C elements (the Cw wiring capacitors, the substrate "
                             "resistors) are taken as parasitics. Everywhere else they fail. May be repeated.")
    args = parser.parse_args(argv)

    tally = check(args.paths, args.extracted)
    if tally.offences:
        for line in tally.offences:
            print(line)
        print(f"devices: FAIL, {plural(len(tally.offences), 'offence')} in {plural(tally.files, 'netlist')} read")
        return 1
    print(summary(tally))
    return 0


if __name__ == "__main__":
    sys.exit(main())
