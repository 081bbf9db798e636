import numpy as np
import pytest

from mocra import unit_mismatch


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
