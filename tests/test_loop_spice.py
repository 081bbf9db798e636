import math
import re
import shutil

import numpy as np
import pytest

from mocra import loop, loop_spice
from mocra.spice import NUMBER, MeasureError, spice_number

PERIODS = loop.PERIODS
PERIOD = 5e-7


def table():
    assert loop.TABLE.exists(), "build/design/dsm.values is missing, make build writes it"
    return loop.read_table()


def ngspice():
    assert shutil.which("ngspice"), "ngspice must be on PATH"


def decisions(levels, period=PERIOD):
    return "".join(f" {(index + 0.5) * period:.8e}  {level:.8e} \n" for index, level in enumerate(levels))


def pattern(count=PERIODS):
    return np.where(np.arange(count) % 3 == 0, 1.0, -1.0)


# REAL RUNS
# About 4 s each, ngspice 3.5 s of it.
def test_the_deck_follows_the_model(tmp_path):
    ngspice()
    comparison = loop_spice.run(tmp_path, table())
    assert comparison.identical == PERIODS
    assert comparison.passed
    assert abs(comparison.difference_db) < 0.01


def test_a_doubled_r2_fails_the_comparison(tmp_path):
    ngspice()
    values = table()
    comparison = loop_spice.run(tmp_path, values, values={"r2_ohm": 2 * values["r2_ohm"]})
    assert comparison.identical < 100
    assert abs(comparison.difference_db) > loop_spice.LIMIT_DB
    assert not comparison.passed


def test_an_ngspice_error_fails_the_run(tmp_path):
    ngspice()
    broken = tmp_path / "broken.sp"
    broken.write_text(loop_spice.DECK.read_text().replace("{r2}", "{r2_missing}"))
    with pytest.raises(MeasureError, match="ngspice exited"):
        loop_spice.simulate(tmp_path / "run", table(), 1.2, -4.0, 0.0, deck=broken)
    assert not (tmp_path / "run" / loop_spice.DECISIONS).exists()


def test_no_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not on PATH"):
        loop_spice.simulate(tmp_path / "run", table(), 1.2, -4.0, 0.0)


def test_a_missing_deck_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        loop_spice.simulate(tmp_path, table(), 1.2, -4.0, 0.0, deck=tmp_path / "none.sp")


def test_a_missing_table_fails_the_driver(tmp_path, capsys):
    assert loop_spice.main(["--table", str(tmp_path / "none.values"), "--out", str(tmp_path)]) == 1
    assert "no such design value file" in capsys.readouterr().err


# DECISION FILES
def test_decisions_are_read_in_order(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text(decisions(pattern()))
    assert np.array_equal(loop_spice.read_decisions(path, PERIODS, PERIOD), pattern())


def test_a_missing_decision_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no decisions"):
        loop_spice.read_decisions(tmp_path / "decisions.txt", PERIODS, PERIOD)


@pytest.mark.parametrize("count", [0, 1, PERIODS - 1, PERIODS + 1])
def test_a_decision_file_of_the_wrong_length_fails(tmp_path, count):
    path = tmp_path / "decisions.txt"
    path.write_text(decisions(pattern(count)))
    with pytest.raises(MeasureError, match=f"holds {count} decisions, {PERIODS} expected"):
        loop_spice.read_decisions(path, PERIODS, PERIOD)


@pytest.mark.parametrize("line", ["2.5e-07", "2.5e-07 1 1", "2.5e-07 one", "time level", "2.5e-07 nan",
                                  "inf 1", "\x00\x00", "Error: timestep too small"])
def test_a_garbled_decision_line_fails(tmp_path, line):
    text = decisions(pattern()).splitlines(keepends=True)
    text[100] = line + "\n"
    path = tmp_path / "decisions.txt"
    path.write_text("".join(text))
    with pytest.raises(MeasureError, match=r":101: garbled line"):
        loop_spice.read_decisions(path, PERIODS, PERIOD)


@pytest.mark.parametrize("level", [0.0, 0.5, -0.999, 1.01])
def test_a_level_off_the_rails_fails(tmp_path, level):
    levels = pattern()
    levels[200] = level
    path = tmp_path / "decisions.txt"
    path.write_text(decisions(levels))
    with pytest.raises(MeasureError, match=":201: level .* is neither -1 nor 1"):
        loop_spice.read_decisions(path, PERIODS, PERIOD)


def test_a_decision_off_the_period_grid_fails(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text(decisions(pattern(), period=PERIOD * 1.001))
    with pytest.raises(MeasureError, match="expected at"):
        loop_spice.read_decisions(path, PERIODS, PERIOD)


# INCLUDE FILE
def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param (\w+) = (\S+)", line)
        assert match, f"unexpected include line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def test_the_include_carries_the_table_exactly():
    values = table()
    written = parameters(loop_spice.values_text(values, 1.2, -4.0, 30.0))
    for parameter, name in loop_spice.ELEMENTS.items():
        assert written[parameter] == values[name]
    assert written["period"] == 1.0 / values["fs_hz"]
    assert written["amplitude"] == pytest.approx(0.6 * 10 ** (-4 / 20), rel=1e-12)
    assert written["tone_hz"] == 7 * values["fs_hz"] / 4096
    assert written["phase_deg"] == 30.0
    assert written["periods"] == PERIODS


def test_a_changed_value_leaves_the_input_alone():
    values = table()
    plain = parameters(loop_spice.values_text(values, 1.2, -4.0, 0.0))
    changed = parameters(loop_spice.values_text(values, 1.2, -4.0, 0.0, values={"rdac1_ohm": 2 * values["rdac1_ohm"]}))
    assert changed["rdac1"] == 2 * plain["rdac1"]
    assert changed["amplitude"] == plain["amplitude"]


@pytest.mark.parametrize("values, message", [({"r2": 1e6}, "takes no r2"), ({"c1_f": 0.0}, "not a positive"),
                                             ({"arm_ohm": float("nan")}, "not a positive")])
def test_a_bad_value_is_refused(values, message):
    with pytest.raises(MeasureError, match=message):
        loop_spice.values_text(table(), 1.2, -4.0, 0.0, values=values)


def test_the_deck_retypes_no_table_value():
    values = table()
    elements = [values[name] for name in loop_spice.ELEMENTS.values()] + [values["fs_hz"], 1.0 / values["fs_hz"]]
    elements += list(loop.CORNERS.values())
    for line in loop_spice.DECK.read_text().splitlines()[1:]:
        if line.startswith("*"):
            continue
        for token in re.findall(r"(?<![\w.])" + NUMBER.pattern + r"[a-z]*", line.lower()):
            number = spice_number(token)
            assert not any(math.isclose(number, element, rel_tol=1e-6) for element in elements), \
                f"the deck retypes {token} in {line!r}"


# COMPARISON
def test_the_comparison_counts_the_identical_periods():
    bits = pattern()
    other = bits.copy()
    other[1234] = -other[1234]
    assert loop_spice.compare(bits, bits).identical == PERIODS
    assert loop_spice.compare(bits, other).identical == 1234


@pytest.mark.parametrize("difference, passed", [(1.5, True), (-1.5, True), (1.51, False), (-1.51, False)])
def test_the_limit_is_one_and_a_half_db(difference, passed):
    assert loop_spice.Comparison(70.0 + difference, 70.0, 10, PERIODS).passed is passed


def test_streams_of_different_length_are_refused():
    with pytest.raises(MeasureError, match="against"):
        loop_spice.compare(pattern(), pattern(PERIODS - 1))
