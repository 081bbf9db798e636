import ast
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

RUN_TIMEOUT_S = 300


class MeasureError(Exception):
    pass


def library(pdk_root):
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def kit_library(pdk_root):
    """The kit's combined library under PDK_ROOT, which must hold it."""
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    path = library(pdk_root)
    if not path.is_file():
        raise MeasureError(f"PDK_ROOT {pdk_root} holds no sky130A kit ({path} is missing)")
    return path


# OPERATING POINT
# The kit's corners, a supply that its 1.8 V devices can take, and the
# temperatures that its models cover.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE_V = (0.5, 1.98)
TEMP_RANGE_C = (-55.0, 150.0)


def check_operating_point(process, vdd, temp_c):
    if process not in PROCESSES:
        raise MeasureError(f"the transistor corner {process!r} is none of the kit's {', '.join(PROCESSES)}")
    if vdd is not None and not VDD_RANGE_V[0] <= vdd <= VDD_RANGE_V[1]:
        raise MeasureError(f"the supply {vdd:g} V is outside {VDD_RANGE_V[0]:g} V to {VDD_RANGE_V[1]:g} V")
    if not TEMP_RANGE_C[0] <= temp_c <= TEMP_RANGE_C[1]:
        raise MeasureError(f"the temperature {temp_c:g} C is outside the kit's {TEMP_RANGE_C[0]:g} C to "
                           f"{TEMP_RANGE_C[1]:g} C")


def hand_check_skipped(what, where):
    """The line that a bench prints where its hand check does not run."""
    return f"hand check of {what}: not run at {where}, only at tt, 27 C with res and cap nominal"


# SPICE TEXT
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9),
            ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(0))
    rest = text[match.end():].lower()
    for suffix, factor in SUFFIXES:
        if rest.startswith(suffix):
            return value * factor
    return value


def read_text(path, what="netlist", error_class=MeasureError):
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError as error:
        raise error_class(f"{path}: no such {what}") from error
    except OSError as error:
        raise error_class(f"{path}: cannot be read ({error.strerror})") from error
    if b"\0" in data:
        raise error_class(f"{path}: holds NUL bytes, so it is no text {what}")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise error_class(f"{path}: byte 0x{data[error.start]:02x} at offset {error.start} is not UTF-8 text") from error


def read_netlist(path):
    return read_text(path, "netlist")


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def evaluate(expression, names):
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MeasureError(f"unknown parameter {node.id} in {expression!r}")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div):
                return left / right
        raise MeasureError(f"cannot evaluate {expression!r}")

    text = expression.strip().strip("{}")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise MeasureError(f"cannot evaluate {expression!r}") from error
    return value(tree)


# FIGURE FILES
FIGURE_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(.*?)\s*$")


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled figure line {line!r}")
        name, value = match.groups()
        if name not in names:
            raise MeasureError(f"unexpected figure {name}")
        if name in found:
            raise MeasureError(f"figure {name} printed twice")
        if not NUMBER.fullmatch(value):
            raise MeasureError(f"figure {name} has no number: {value!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("no figure for " + ", ".join(missing))
    return {name: found[name] for name in names}


def check_log(text):
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise MeasureError(f"ngspice: {line.strip()}")


# RUNS
def run_deck(folder, deck, timeout=RUN_TIMEOUT_S):
    folder = Path(folder)
    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"ngspice ran past {timeout} s") from error
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    check_log((folder / "ngspice.log").read_text(errors="replace"))


# SIGNOFF COMMAND BENCHES
@dataclass(frozen=True)
class SignoffRun:
    header: str        # the line that includes signoff's models and options
    vdd: float
    temp_c: float
    netlist: Path      # the extracted cells
    folder: Path       # the run's own folder
    where: str         # corner and temperature, for the report lines
    typical: bool      # tt with res and cap nominal at 27 C
    process: str       # the transistor corner, tt, ss or ff


def signoff_number(environment, name):
    try:
        return float(environment[name])
    except KeyError as error:
        raise MeasureError(f"signoff left {name} unset") from error
    except ValueError as error:
        raise MeasureError(f"{name} is no number: {environment[name]!r}") from error


def signoff_header(environment):
    """The line that includes the header signoff wrote, which must exist."""
    path = environment["SIGNOFF_HEADER"]
    if not Path(path).is_file():
        raise MeasureError(f"signoff's header {path} does not exist")
    return f".include \"{path}\""


def signoff_run(environment):
    """The run that a signoff command bench is handed in its SIGNOFF_ variables."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_PROCESS"):
        if not environment.get(name):
            raise MeasureError(f"signoff left {name} unset")
    vdd, temp_c = signoff_number(environment, "SIGNOFF_VDD"), signoff_number(environment, "SIGNOFF_TEMP")
    check_operating_point(environment["SIGNOFF_PROCESS"], vdd, temp_c)
    typical = (environment.get("SIGNOFF_PROCESS") == "tt" and temp_c == 27.0
               and environment.get("SIGNOFF_RES", "typ") in ("typ", "nom")
               and environment.get("SIGNOFF_CAP", "typ") in ("typ", "nom"))
    return SignoffRun(signoff_header(environment), vdd, temp_c,
                      Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]),
                      f"{environment['SIGNOFF_CORNER']}, {temp_c:g} C", typical, environment["SIGNOFF_PROCESS"])
