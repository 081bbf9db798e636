import math
import re
from pathlib import Path

from mocra.spice import MeasureError, read_text

VALUES = Path(__file__).resolve().parents[1] / "build" / "design" / "dsm.values"
VALUE_LINE = re.compile(r"^([a-z0-9_]+)\s*=\s*(\S+)$")


def read_values(path=VALUES, error_class=MeasureError):
    """Every "name = number" of the design values that design/export.tcl
    prints, each finite and given once."""
    values = {}
    text = read_text(path, "design value file", error_class)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = VALUE_LINE.match(line.strip())
        if not match:
            raise error_class(f"{path}:{number}: garbled line {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise error_class(f"{path}:{number}: {name} is no number") from None
        if not math.isfinite(value):
            raise error_class(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise error_class(f"{path}:{number}: {name} is given twice")
        values[name] = value
    return values
