import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from limits import bound
from mocra.benches.search_bench import ROOT

FAULTS = ROOT / "tests" / "faults"
FAULT_CASES = [("search_segment_open.patch", 85.0), ("search_virtual_ground_shorted.patch", 27.0)]


# RUNS OF A COPY
def copy(folder, patch=None):
    for tree in ("mocra", "benches"):
        shutil.copytree(ROOT / tree, folder / tree, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-s", "-p1", "-i", FAULTS / patch], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, f"{patch} does not apply: {applied.stdout}{applied.stderr}"
    return folder


def errors(folder, values, netlist, temp):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    command = [sys.executable, "-m", "mocra.benches.search_bench", "--values", values, "--netlist", netlist,
               "--out", folder / "run", "--temp", str(temp)]
    run = subprocess.run(command, cwd=folder, env=os.environ | {"PYTHONPATH": str(folder)},
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"the search bench exited with {run.returncode}: {run.stderr}"
    figures = [float(value) for value in re.findall(r"^rc_error_pct = (\S+)$", run.stdout, re.MULTILINE)]
    assert len(figures) == 4, run.stdout
    assert all(math.isfinite(figure) for figure in figures), run.stdout
    return figures


# FAULTS
# About 30 s of processor time at 85 C and 13 s at 27 C each.
@pytest.mark.parametrize("patch, temp", FAULT_CASES)
def test_a_fault_throws_rin1_c1_far_off(patch, temp, design_values, seven_cells, tmp_path):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")
    rin1 = errors(copy(tmp_path, patch), design_values, seven_cells, temp)[0]
    assert abs(rin1) > 10.0


@pytest.mark.parametrize("temp", sorted({temp for _, temp in FAULT_CASES}))
def test_the_unpatched_copy_holds_rin1_c1(temp, design_values, seven_cells, tmp_path):
    rin1 = errors(copy(tmp_path), design_values, seven_cells, temp)[0]
    low, high = (bound("signoff/trim.toml", "bank_rc_error", side) for side in ("min", "max"))
    assert low <= rin1 <= high
