import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# An outside issue or pull request named by its number, as in "skywater-pdk issue 169".
BY_NUMBER = re.compile(r"(?i)(github|skywater|google|pdk)[\w/ .-]{0,30}\b(issue|pull request)\s*#?\d+")


def tracked_text():
    names = subprocess.run(["git", "ls-files", "*.md", "*.py", "*.tcl", "*.test", "*.spice", "*.sp", "Makefile"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    return [ROOT / name for name in names if not name.startswith(("tests/fixtures/", "tests/cases/"))]


def test_no_outside_issue_is_cited_by_its_number():
    found = [f"{path.relative_to(ROOT)}:{number}: {line.strip()[:80]}"
             for path in tracked_text() for number, line in enumerate(path.read_text().splitlines(), 1)
             if BY_NUMBER.search(line) and path.name != "test_citations.py"]
    assert found == []


def test_the_pattern_finds_a_number_and_passes_a_title():
    assert BY_NUMBER.search("ngspice 45 leaves it flat (google/skywater-pdk issue 169)")
    assert BY_NUMBER.search("see skywater-pdk issue #169")
    assert not BY_NUMBER.search('the SkyWater PDK report "ngspice does not apply tc1, tc2 to resistors with equation for r"')
