import ast
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# READER ERRORS UNDER python -m
def copy(folder, values=True):
    shutil.copytree(ROOT / "mocra", folder / "mocra", ignore=shutil.ignore_patterns("__pycache__"))
    for kind, suffix in (("gds", "gds"), ("place", "place")):
        (folder / "build" / kind).mkdir(parents=True)
        shutil.copyfile(ROOT / "build" / kind / f"trim_in1.{suffix}", folder / "build" / kind / f"trim_in1.{suffix}")
    if values:
        (folder / "build" / "design").mkdir(parents=True)
        shutil.copyfile(ROOT / "build" / "design" / "dsm.values", folder / "build" / "design" / "dsm.values")
    return folder


def reader(folder):
    return subprocess.run([sys.executable, "-m", "mocra.readers.layout_reader", "build/gds/trim_in1.gds"], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def fails_in_one_line(run, words):
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("layout_reader: ") and words in lines[0], run.stderr


def test_a_truncated_bank_gds_fails_in_one_line(tmp_path):
    folder = copy(tmp_path)
    gds = folder / "build" / "gds" / "trim_in1.gds"
    gds.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])
    fails_in_one_line(reader(folder), "trim_in1.gds")


def test_a_placement_of_another_bank_fails_in_one_line(tmp_path):
    folder = copy(tmp_path)
    place = folder / "build" / "place" / "trim_in1.place"
    place.write_text(place.read_text().replace("bank trim_in1", "bank trim_dac1"))
    fails_in_one_line(reader(folder), "trim_dac1")


@pytest.mark.parametrize("text, words", [(None, "no such design value file"), ("fs_hz 2e6\n", "garbled line")])
def test_missing_or_garbled_design_values_fail_in_one_line(tmp_path, text, words):
    folder = copy(tmp_path, values=text is not None)
    if text is not None:
        (folder / "build" / "design" / "dsm.values").write_text(text)
    fails_in_one_line(reader(folder), words)


def test_the_unchanged_bank_passes(tmp_path):
    run = reader(copy(tmp_path))
    assert run.returncode == 0, run.stderr


# NO IMPORT CIRCLE
PACKAGE = ROOT / "mocra"


def module_name(path, package=PACKAGE):
    return ".".join(path.relative_to(package).with_suffix("").parts)


def imports(path, package=PACKAGE):
    """The modules of the package that a module imports, by dotted name under mocra."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "mocra":
            base = node.module.split(".")[1:]
            for alias in node.names:
                inner = base + [alias.name]
                found.add(".".join(inner) if (package.joinpath(*inner).with_suffix(".py")).exists() else ".".join(base))
        elif isinstance(node, ast.Import):
            found |= {".".join(alias.name.split(".")[1:]) for alias in node.names if alias.name.startswith("mocra.")}
    return {name for name in found if name}


def circles(graph):
    found = []
    for start in graph:
        seen, stack = set(), [(start, (start,))]
        while stack:
            name, trail = stack.pop()
            for following in graph.get(name, ()):
                if following == start:
                    found.append(" -> ".join(trail + (start,)))
                elif following not in seen:
                    seen.add(following)
                    stack.append((following, trail + (following,)))
    return found


def test_no_module_of_mocra_imports_itself_through_others():
    graph = {module_name(path): imports(path) for path in PACKAGE.rglob("*.py") if path.name != "__init__.py"}
    assert "readers.layout_reader" in graph and "readers.bank_reader" in graph["readers.layout_reader"]
    assert circles(graph) == []


def test_the_circle_finder_finds_one(tmp_path):
    (tmp_path / "readers").mkdir()
    (tmp_path / "readers" / "a.py").write_text("from mocra.readers import b\n")
    (tmp_path / "readers" / "b.py").write_text("def f():\n    from mocra.readers.a import g\n")
    graph = {module_name(path, tmp_path): imports(path, tmp_path) for path in tmp_path.rglob("*.py")}
    assert graph == {"readers.a": {"readers.b"}, "readers.b": {"readers.a"}}
    assert len(circles(graph)) == 2
