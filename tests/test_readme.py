import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
MAKEFILE = (ROOT / "Makefile").read_text()


def test_the_set_up_step_is_named_and_clean_removes_it():
    assert "make requirements" in README and "build/venv" in README
    assert re.search(r"^VENV = build/venv$", MAKEFILE, re.MULTILINE)
    assert re.search(r"^clean:\n\trm -rf build\b", MAKEFILE, re.MULTILINE)
    assert "`make clean` removes it" in README


def test_every_option_of_the_tiler_is_in_the_table():
    options = set(re.findall(r"^\| (-[a-z]+)(?:, (-[a-z]+))? \|", README, re.MULTILINE))
    named = {option for pair in options for option in pair if option}
    tiler = (ROOT / "tcl" / "tiler.tcl").read_text()
    defaults = re.search(r"tile_options \$args \[dict create (.*?)\]\]", tiler, re.DOTALL).group(1)
    assert set(re.findall(r"(-[a-z]+) ", defaults)) <= named


def test_the_bank_example_loads_the_package_first():
    example = README[README.index("## Trim banks"):]
    assert example.index("package require mocra") < example.index("mocra::bank trim_in1")


def test_the_placement_file_and_the_tile_extraction_are_named():
    assert "build/place/NAME.place" in README
    assert re.search(r"`make tiles` extracts .* with `signoff extract`", README)
    assert re.search(r"^tiles:.*\n\tsignoff extract", MAKEFILE, re.MULTILINE)
