import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mocra.spice import library

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim" / "switch_ron.sp"


def table_value(name):
    text = (ROOT / "design" / "banks.tcl").read_text()
    return float(re.search(rf"variable {name} (\S+)", text).group(1))


def table_width(bank):
    text = (ROOT / "design" / "banks.tcl").read_text()
    return float(re.search(rf"^\s*{bank}\s+\S+\s+\S+\s+(\S+)$", text, re.MULTILINE).group(1))


@pytest.fixture(scope="module")
def deck_figures(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the ngspice run"
    folder = tmp_path_factory.mktemp("switch_ron")
    shutil.copyfile(DECK, folder / DECK.name)
    (folder / "corner.spice").write_text(f'.lib "{library(root)}" tt\n')
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(ron_ohm_um_w\d+) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"ron_ohm_um_w4", "ron_ohm_um_w8", "ron_ohm_um_w20"}, run.stdout
    return {name: float(value) for name, value in figures.items()}


def test_the_table_takes_the_switch_at_l_0p35_from_the_deck(deck_figures):
    assert table_value("switch_l") == 0.35
    assert "l=0.35" in DECK.read_text()
    assert table_value("ron_ohm_um") == pytest.approx(deck_figures["ron_ohm_um_w8"], rel=1e-3)


def test_every_drawn_width_is_within_three_percent_of_the_table(deck_figures):
    for width in (4, 8, 20):
        assert deck_figures[f"ron_ohm_um_w{width}"] == pytest.approx(table_value("ron_ohm_um"), rel=0.03), width
    assert sorted(table_width(bank) for bank in ("trim_in1", "trim_dac1", "trim_2", "trim_dac2")) == [4, 4, 8, 20]


def test_the_l_0p15_switch_conducts_about_twice_as_well(tmp_path, deck_figures):
    # A second simulation of one width at the old length: the term must move
    # by about the ratio of the lengths, so a deck left at L 0.15 um shows.
    text = DECK.read_text().replace("w=8 l=0.35", "w=8 l=0.15")
    (tmp_path / DECK.name).write_text(text)
    (tmp_path / "corner.spice").write_text(f'.lib "{library(os.environ["PDK_ROOT"])}" tt\n')
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    short = float(re.search(r"^ron_ohm_um_w8 = (\S+)$", run.stdout, re.MULTILINE).group(1))
    assert 1.6 < deck_figures["ron_ohm_um_w8"] / short < 2.6
