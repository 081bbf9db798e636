import numpy as np
import pytest

from mocra.spice import MeasureError
from mocra.studies import arrangement


def brute_force(levels, p_least, p_most):
    spread = np.linspace(p_least, p_most, 20001)
    return max(min(abs(p * level - 1) for level in levels) for p in spread[::50])


@pytest.mark.parametrize("p_least, p_most", [(0.63, 1.60), (0.75, 1.30)])
def test_the_closed_form_is_the_least_worst_error(p_least, p_most):
    error, fixed, lsb = arrangement.series_closed_form(p_least, p_most)
    levels = arrangement.series_levels(fixed, lsb)
    assert arrangement.worst_error(levels, p_least, p_most) == pytest.approx(error, abs=2e-4)
    assert brute_force(levels, p_least, p_most) == pytest.approx(error, abs=2e-4)
    # a bank a little off the closed form does worse
    assert arrangement.worst_error(arrangement.series_levels(fixed * 1.01, lsb), p_least, p_most) > error
    assert arrangement.worst_error(arrangement.series_levels(fixed, lsb * 1.02), p_least, p_most) > error


def test_the_plain_series_bank_misses_two_percent_over_the_plan_range():
    error, _, _ = arrangement.series_closed_form(0.63, 1.60)
    assert error == pytest.approx(0.0225, abs=5e-4)


def test_the_worst_end_is_found_on_either_side():
    error, fixed, lsb = arrangement.series_closed_form(0.63, 1.60)
    high = arrangement.series_levels(fixed * 0.97, lsb)       # fails at the low-p end
    low = arrangement.series_levels(fixed * 1.03, lsb)        # fails at the high-p end
    assert arrangement.worst_error(high) > error
    assert arrangement.worst_error(low) > error
    assert arrangement.worst_error(high) == pytest.approx(1 - 0.63 * high[0], abs=1e-3)
    assert arrangement.worst_error(low) == pytest.approx(1.60 * low[-1] - 1, abs=1e-3)


def test_a_bank_that_is_not_monotone_fails_completely():
    levels = arrangement.series_levels(0.64, 0.03)
    levels[10], levels[11] = levels[11], levels[10]
    assert arrangement.worst_error(levels) == 1.0


@pytest.mark.parametrize("levels, message", [(np.ones(31), "32 finite"), (np.full(32, np.nan), "32 finite")])
def test_a_garbled_bank_fails(levels, message):
    with pytest.raises(MeasureError, match=message):
        arrangement.worst_error(levels)


def test_an_empty_range_fails():
    with pytest.raises(MeasureError, match="not positive and upwards"):
        arrangement.worst_error(arrangement.series_levels(0.64, 0.03), 1.6, 0.63)


@pytest.mark.parametrize("p_least, p_most", [
    ("0", "1.6"), ("-0.6", "1.6"), ("0.63", "inf"), ("nan", "1.6"), ("1.6", "0.63"), ("0.63", "0.63"),
])
def test_a_bad_range_is_refused_before_any_output(capsys, p_least, p_most):
    assert arrangement.main(["--p-least", p_least, "--p-most", p_most]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("arrangement: the p range ") and output.err.count("\n") == 1


@pytest.mark.parametrize("p_least, p_most", [(0.0, 1.6), (1.6, 0.63), (0.63, float("inf"))])
def test_the_closed_form_refuses_a_bad_range(p_least, p_most):
    with pytest.raises(MeasureError, match="the p range"):
        arrangement.series_closed_form(p_least, p_most)


def test_the_shunts_switch_in_with_their_bits():
    levels = arrangement.shunted_levels(0.0, 1.0, 0.05, 4.0, 2.0)
    assert levels[0] == pytest.approx(1.0 + 7 * 0.05)
    assert levels[8] == pytest.approx(1.35 * 4.0 / 5.35)
    assert levels[16] == pytest.approx(1.35 * 2.0 / 3.35)
