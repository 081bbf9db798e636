"""Inputs shared by the search bench's ngspice tests: the seven extracted cells
of signoff/trim.toml in one netlist, and a copy of the design values."""
import shutil
import subprocess
import time

import pytest

from mocra.benches.search_bench import CELLS, ROOT, VALUES, design_from
from mocra.design_values import read_values
from mocra.spice import MeasureError


@pytest.fixture(scope="session")
def seven_cells(tmp_path_factory):
    assert shutil.which("signoff"), "signoff must be on PATH to extract the banks"
    folder = tmp_path_factory.mktemp("extracted")
    command = ["signoff", "extract", "signoff/trim.toml", *CELLS, "--out", folder / "logs", "--to", folder / "cells"]
    for attempt in range(2):
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if run.returncode == 0 and all((folder / "cells" / f"{cell}.spice").exists() for cell in CELLS):
            break
        assert attempt == 0, f"signoff extract failed: {run.stdout}{run.stderr}"
        time.sleep(5)   # a make build may be rewriting the layouts
    path = folder / "seven.spice"
    path.write_text("".join((folder / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    assert path.read_text().index(".subckt trim_in1") < path.read_text().index(".subckt trim_dac1")
    return path


@pytest.fixture(scope="session")
def design_values(tmp_path_factory):
    target = tmp_path_factory.mktemp("values") / "dsm.values"
    for attempt in range(2):
        try:
            shutil.copyfile(VALUES, target)
            design_from(read_values(target), target)
            return target
        except (OSError, MeasureError):
            if attempt:
                raise
            time.sleep(5)   # a make build may be rewriting the file
