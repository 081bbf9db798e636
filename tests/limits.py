"""The rows of the signoff configurations, so that tests take each limit from
the file that signoff judges with."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows(config):
    data = tomllib.loads((ROOT / config).read_text())
    includes = data.get("include", [])
    found = {}
    for include in [includes] if isinstance(includes, str) else includes:
        found |= rows(include)
    for spec in data.get("spec", []):
        found[spec["name"]] = spec
    return found


def bound(config, row, side):
    return float(rows(config)[row][side])
