from pathlib import Path

import numpy as np
import pytest

from mocra.studies import unit_mismatch


def test_unit_sigma_against_the_kit_term():
    # 4.64 % um over the square root of 0.35 um by 8.5 um
    assert unit_mismatch.unit_sigma(0.35, 8.5) == pytest.approx(0.02690, abs=1e-5)


@pytest.mark.parametrize("lsb_per_unit", [2, 4])
def test_a_matched_bank_spans_31_lsb(lsb_per_unit):
    resistance = unit_mismatch.bank(np.random.default_rng(0), 0.0, lsb_per_unit, 5)
    assert resistance[0] - resistance[31] == pytest.approx(31 / lsb_per_unit)
    assert np.all(np.diff(resistance) < 0)


@pytest.mark.parametrize("lsb_per_unit", [2, 4])
def test_a_matched_bank_leaves_half_an_lsb_at_the_high_end(lsb_per_unit):
    # Half an LSB against the resistance that the highest p asks for.
    lsb = 1.0 / lsb_per_unit
    nominal = 31 * lsb / (1 / unit_mismatch.P_LEAST - 1 / unit_mismatch.P_MOST)
    worst = unit_mismatch.study(0.0, lsb_per_unit, 1, 0)[0]
    assert worst == pytest.approx(0.5 * lsb * unit_mismatch.P_MOST / nominal, abs=0.002)


def test_mismatch_widens_the_worst_error():
    matched = unit_mismatch.study(0.0, 4, 1, 0)[0]
    spread = unit_mismatch.study(0.05, 4, 50, 3).max()
    assert spread > matched


def test_nearest_code_by_hand():
    # Codes of 1.0 and 2.0 against a nominal of 1: at p 0.63 the code 1.0 is
    # 37 % off and 2.0 is 26 % off, at p 1.6 the code 1.0 is 60 % off.
    for order in ([1.0, 2.0], [2.0, 1.0]):
        worst = unit_mismatch.worst_error(np.array(order), 1.0, 2)
        assert worst == pytest.approx(0.60)


def test_an_unknown_unit_fails():
    with pytest.raises(ValueError, match="3 LSB"):
        unit_mismatch.bank(np.random.default_rng(0), 0.0, 3, 5)


def test_no_samples_fails():
    assert unit_mismatch.main(["--samples", "0"]) == 1


# ONE DEVICE A SEGMENT
def test_a_device_bank_holds_the_closed_form_values():
    values, lengths, sigmas = unit_mismatch.device_bank(330e3, 0.69)
    assert values[0] == pytest.approx(0.6391 * 330e3, rel=1e-3)
    assert values[1:] / values[1] == pytest.approx([1, 2, 4, 8, 16])
    # 2000 Ohm a square on 0.634 um of effective width
    assert lengths[1] == pytest.approx(values[1] / (2000 / 0.634), rel=1e-6)
    assert sigmas[1] == pytest.approx(0.0464 / np.sqrt(0.69 * lengths[1]), rel=1e-6)


def test_a_nearly_matched_device_bank_leaves_the_closed_form_error():
    # a width of 1 mm leaves about 0.01 % of mismatch on the LSB
    worst = unit_mismatch.device_study(330e3, 1000.0, 1, 0)
    assert worst[0] == pytest.approx(0.0225, abs=5e-4)


def test_a_narrower_unit_widens_the_worst_error():
    narrow = unit_mismatch.device_study(330e3, 0.35, 200, 1, held=(0.644, 1.564)).max()
    wide = unit_mismatch.device_study(330e3, 1.41, 200, 1, held=(0.644, 1.564)).max()
    assert narrow > wide


def test_a_width_inside_the_etch_bias_fails():
    with pytest.raises(ValueError, match="etch"):
        unit_mismatch.device_study(330e3, 0.05, 1, 0)


# DRAWN BANKS
PARTS_OHM = np.array([600.0, 160.0, 80.0, 40.0, 20.0, 10.0])


def sized_parts():
    from mocra.studies.arrangement import series_closed_form
    _, fixed, lsb = series_closed_form(0.65, 1.55)
    return 1000.0 * np.array([fixed, 16 * lsb, 8 * lsb, 4 * lsb, 2 * lsb, lsb])


def values_file(tmp_path, switch=5.0, parts=PARTS_OHM):
    lines = []
    for name in ("trim_a", "trim_b"):
        prefix = f"bank_{name}_"
        lines += [f"{prefix}dac = 0", f"{prefix}value_ohm = 1000", f"{prefix}switch_ohm = {switch}",
                  f"{prefix}devices = 6", f"{prefix}width_um = 0.69", f"{prefix}p_min = 0.65", f"{prefix}p_max = 1.55"]
        for part, ohm in zip(unit_mismatch.PARTS, parts):
            lines += [f"{prefix}{part}_ohm = {ohm}", f"{prefix}{part}_length_um = {ohm / 100}",
                      f"{prefix}{part}_weight = {int(ohm / 10) if part != 'f' else 0}"]
    path = tmp_path / "dsm.values"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_drawn_levels_by_hand():
    levels = unit_mismatch.drawn_levels(PARTS_OHM, 10.0)
    assert levels[0] == pytest.approx(PARTS_OHM.sum())
    # code 1 closes the 1 LSB segment, 10 Ohm in parallel with 10 Ohm
    assert levels[1] == pytest.approx(PARTS_OHM.sum() - 10.0 + 5.0)
    # code 16 closes the 16 LSB segment, 160 Ohm with 10 Ohm
    assert levels[16] == pytest.approx(PARTS_OHM.sum() - 160.0 + 160.0 * 10.0 / 170.0)


def test_the_drawn_study_reads_the_values_file(tmp_path, capsys):
    assert unit_mismatch.banks_table(200, 1, (0.65, 1.55), values_file(tmp_path)) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" | ")[0] for line in out[2:4]] == ["| trim_a", "| trim_b"]
    assert out[3].split(" | ")[1] == "0.6500 to 1.5500"
    assert [line.split(" | ")[0] for line in out[7:9]] == ["| trim_a", "| trim_b"]
    assert out[-1] == "res_xhigh_po devices in the 2 banks of one side: 12"


# EXACT WORST OVER THE RANGE
def test_the_exact_worst_of_two_levels_by_hand():
    # Levels 1.0 and 1.2 of a nominal 1.0 over p from 0.8 to 1.1: at p 0.8 the
    # best is 1.2 (4 % low), at p 1.1 it is 1.0 (10 % high), and where the two
    # tie, p = 2 / 2.2, both are 9.09 % off.
    worst, where = unit_mismatch.exact_worst([1.0, 1.2], 1.0, 0.8, 1.1)
    assert worst == pytest.approx(0.1) and where == pytest.approx(1.1)
    worst, where = unit_mismatch.exact_worst([1.0, 1.2], 1.0, 0.8, 1.05)
    assert worst == pytest.approx(1 - 2 / 2.2) and where == pytest.approx(2 / 2.2)


@pytest.mark.parametrize("levels", [[1.0, 1.1, 1.3], [1.3, 1.0, 1.1]])
def test_the_exact_worst_takes_the_wider_gap_in_either_order(levels):
    # the 1.1 to 1.3 gap ties at p = 2 / 2.4 with 8.3 % off; the ends give 1.4 % and 4.5 %
    worst, where = unit_mismatch.exact_worst(levels, 1.0, 0.78, 0.95)
    assert worst == pytest.approx(1 - 2 / 2.4 * 1.1) and where == pytest.approx(2 / 2.4)


def test_the_exact_worst_is_no_less_than_any_grid():
    levels = unit_mismatch.drawn_levels(sized_parts(), 5.0)
    worst, where = unit_mismatch.exact_worst(levels, 1000.0, 0.65, 1.55)
    assert unit_mismatch.worst_error(levels, 1000.0, 20001, 0.65, 1.55) <= worst + 1e-12
    assert unit_mismatch.worst_error(levels, 1000.0, 20001, 0.65, 1.55) == pytest.approx(worst, abs=2e-5)
    assert 0.65 <= where <= 1.55


@pytest.mark.parametrize("levels, nominal, p_least, p_most", [
    ([1.0, 1.2], 1.0, 1.1, 0.8), ([1.0, 1.2], 1.0, 0.0, 1.1), ([], 1.0, 0.8, 1.1), ([-1.0, 1.2], 1.0, 0.8, 1.1),
    ([1.0, 1.2], 0.0, 0.8, 1.1),
])
def test_a_bad_range_or_level_fails(levels, nominal, p_least, p_most):
    with pytest.raises(ValueError):
        unit_mismatch.exact_worst(levels, nominal, p_least, p_most)


def test_mismatch_widens_the_drawn_banks_error(tmp_path):
    bank = unit_mismatch.read_banks(values_file(tmp_path, 0.001, sized_parts()))[0]
    matched = unit_mismatch.worst_error(unit_mismatch.drawn_levels(bank["ohm"], bank["switch"]), 1000.0, 2001,
                                        0.65, 1.55)
    worst, _ = unit_mismatch.drawn_study(bank, 200, 1, (0.65, 1.55))
    assert matched == pytest.approx(0.0198, abs=0.001)
    assert worst.min() >= matched - 0.005 and worst.max() > matched + 0.001


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("bank_trim_a_switch_ohm", "bank_trim_a_switch"), "bank_trim_a_switch_ohm"),
    (lambda text: text + "bank_trim_a_devices 6\n", "garbled line"),
    (lambda text: "fs_hz = 1\n", "holds no bank"),
    (lambda text: text.replace("bank_trim_b_p_max", "bank_trim_b_pmax"), "bank_trim_b_p_max"),
])
def test_a_bad_values_file_fails(tmp_path, capsys, edit, message):
    path = values_file(tmp_path)
    path.write_text(edit(path.read_text()))
    assert unit_mismatch.main(["--banks", "--values", str(path), "--samples", "10"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("held", [("1.5", "0.6"), ("-1", "0"), ("nan", "nan"), ("0.6", "inf"), ("0.6", "0.6")])
def test_a_bad_held_range_is_refused_before_any_output(tmp_path, capsys, held):
    assert unit_mismatch.main(["--banks", "--values", str(values_file(tmp_path)), "--samples", "10",
                               "--held", *held]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("unit_mismatch: --held ") and output.err.count("\n") == 1


def test_the_default_values_file_is_the_projects_own(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert Path(unit_mismatch.VALUES) == Path(__file__).resolve().parents[1] / "build" / "design" / "dsm.values"


def test_a_missing_values_file_fails(tmp_path, capsys):
    assert unit_mismatch.main(["--banks", "--values", str(tmp_path / "none.values")]) == 1
    assert "no such design value file" in capsys.readouterr().err
