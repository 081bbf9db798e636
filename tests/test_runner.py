import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from magic_command import magic

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

PASSING_TCL = """package require tcltest
namespace import -force ::tcltest::*
test one "a passing test" -body {expr {1 + 1}} -result 2
test two "another passing test" -body {string length ab} -result 2
cleanupTests
"""

PASSING_PY = "def test_one():\n    assert 1 + 1 == 2\n"


# COPY OF THE PROJECT
def project(tmp_path, tcl=None, python=None, misses="", patch=None, real_tcl=()):
    root = tmp_path / "copy"
    for folder in ("tcl", "cells"):
        shutil.copytree(ROOT / folder, root / folder)
    (root / "tests" / "tcl").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "run.sh", root / "tests")
    for name in ("all.tcl", "helpers.tcl") + tuple(real_tcl):
        shutil.copy(ROOT / "tests" / "tcl" / name, root / "tests" / "tcl")
    for name, text in (tcl or {}).items():
        (root / "tests" / "tcl" / name).write_text(text)
    for name, text in (python or {}).items():
        (root / "tests" / name).write_text(text)
    (root / "tests" / "misses.md").write_text(misses)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=root, check=True)
    return root


def run(root):
    env = dict(os.environ, PYTHON=sys.executable, MAGIC=magic())
    result = subprocess.run(["bash", "tests/run.sh"], cwd=root, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, f"no summary line in:\n{output}"
    passed, failed = map(int, summary[-1])
    return result.returncode, passed, failed, output


# CONTROL
def test_a_clean_copy_passes(tmp_path):
    code, passed, failed, _ = run(project(tmp_path, {"a.test": PASSING_TCL}, {"test_a.py": PASSING_PY}))
    assert (code, passed, failed) == (0, 3, 0)


# TCL FILES THAT DO NOT FINISH
def test_a_file_without_cleanup_loses_no_failure(tmp_path):
    # the probe's case: the transistor tests without their last line and with one result changed
    text = (ROOT / "tests" / "tcl" / "transistor_1x1.test").read_text().rstrip()
    assert text.endswith("cleanupTests")
    text = text[:-len("cleanupTests")]
    assert text.count("} -result {1 1}") == 2
    text = text.replace("} -result {1 1}", "} -result {1 2}", 1)
    code, passed, failed, output = run(project(tmp_path, {"transistor_1x1.test": text},
                                               {"test_a.py": PASSING_PY}))
    assert code != 0
    assert failed == 2
    assert "transistor_1x1.test: results missing" in output
    assert "leaf-heights FAILED" in (tmp_path / "copy" / "build" / "tests" / "tcl.log").read_text()


def test_a_file_without_cleanup_fails_with_every_test_passing(tmp_path):
    text = PASSING_TCL.replace("cleanupTests\n", "")
    code, passed, failed, output = run(project(tmp_path, {"a.test": text}, {"test_a.py": PASSING_PY}))
    assert (code, passed, failed) == (1, 3, 1)
    assert "a.test: results missing" in output


def test_a_file_that_stops_early_fails(tmp_path):
    text = PASSING_TCL.replace('test two', 'error "stopped here"\ntest two')
    code, passed, failed, output = run(project(tmp_path, {"a.test": text}, {"test_a.py": PASSING_PY}))
    assert code != 0
    assert passed == 2
    assert failed >= 1
    assert "a.test could not run to its end: stopped here" in output


def test_a_failure_in_one_file_is_not_lost_behind_the_next(tmp_path):
    broken = PASSING_TCL.replace("-result 2\ntest two", "-result 3\ntest two").replace("cleanupTests\n", "")
    files = {"a.test": broken, "b.test": PASSING_TCL}
    code, passed, failed, output = run(project(tmp_path, files, {"test_a.py": PASSING_PY}))
    assert (code, passed, failed) == (1, 4, 2)


# PYTHON
def test_no_python_test_collected_fails(tmp_path):
    code, passed, failed, output = run(project(tmp_path, {"a.test": PASSING_TCL}))
    assert (code, passed, failed) == (1, 2, 1)
    assert "pytest collected no test" in output


MISS = """import pytest


@pytest.mark.xfail(strict=True, reason="a known weakness")
def test_known_miss():
    assert {body}
"""


def test_a_listed_miss_does_not_fail(tmp_path):
    files = {"test_a.py": PASSING_PY, "test_b.py": MISS.format(body="False")}
    root = project(tmp_path, {"a.test": PASSING_TCL}, files, misses="- test_known_miss: a known weakness\n")
    code, passed, failed, output = run(root)
    assert (code, passed, failed) == (0, 3, 0)
    assert "1 listed misses" in output


def test_a_miss_that_is_not_listed_fails(tmp_path):
    files = {"test_a.py": PASSING_PY, "test_b.py": MISS.format(body="False")}
    root = project(tmp_path, {"a.test": PASSING_TCL}, files, misses="- test_known_miss_other: another\n")
    code, passed, failed, output = run(root)
    assert (code, passed, failed) == (1, 3, 1)
    assert "test_known_miss is an expected failure that tests/misses.md does not name" in output


def test_a_listed_miss_that_passes_fails(tmp_path):
    files = {"test_a.py": PASSING_PY, "test_b.py": MISS.format(body="True")}
    root = project(tmp_path, {"a.test": PASSING_TCL}, files, misses="- test_known_miss: a known weakness\n")
    code, passed, failed, _ = run(root)
    assert (code, passed, failed) == (1, 3, 1)


def test_a_skipped_test_fails(tmp_path):
    skip = "import pytest\n\n\ndef test_skipped():\n    pytest.skip('no tool')\n"
    code, passed, failed, output = run(project(tmp_path, {"a.test": PASSING_TCL}, {"test_a.py": skip}))
    assert (code, passed, failed) == (1, 2, 1)
    assert "test_skipped was skipped" in output


def test_a_skipped_tcl_test_fails(tmp_path):
    text = PASSING_TCL.replace('test two "another passing test"', 'test two "another passing test" -constraints nothere')
    code, passed, failed, _ = run(project(tmp_path, {"a.test": text}, {"test_a.py": PASSING_PY}))
    assert (code, passed, failed) == (1, 2, 1)


# STALE OUTPUTS
def test_a_layout_left_by_an_earlier_run_does_not_pass(tmp_path):
    root = project(tmp_path, python={"test_a.py": PASSING_PY}, patch="tiler_leaves_gds_behind.patch",
                   real_tcl=("tiler_1x1.test",))
    for folder in ("build/tests/gds", "build/tests/tcl/tiler_1x1/gds"):
        (root / folder).mkdir(parents=True)
        for name in ("res_r1c1", "cap_r1c1"):
            (root / folder / f"{name}.gds").write_bytes(b"\0" * 64)
    code, passed, failed, _ = run(root)
    log = (root / "build" / "tests" / "tcl.log").read_text()
    assert code != 0
    assert "==== res_r1c1-gds FAILED" in log
    assert "==== cap_r1c1-gds FAILED" in log


# BODY NETS
def test_a_body_off_the_ring_is_caught(tmp_path):
    root = project(tmp_path, python={"test_a.py": PASSING_PY}, patch="body_off_the_ring.patch",
                   real_tcl=("transistor_1x1.test",))
    code, _, _, _ = run(root)
    log = (root / "build" / "tests" / "tcl.log").read_text()
    assert code != 0
    for name in ("npair", "ppair", "nmirror", "pmirror", "ppair_long", "nmirror_long", "pmirror_long",
                 "ndummy", "pdummy"):
        assert f"==== {name}_r1c1-body FAILED" in log
