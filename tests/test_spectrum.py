import math

import numpy as np
import pytest

from mocra import spectrum
from mocra.spice import MeasureError

POINTS = spectrum.POINTS
LENGTH = spectrum.SETTLE + POINTS
BIN = 7


def tone(amplitude, tone_bin=BIN, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * math.pi * tone_bin * n / POINTS + phase)


def white(sigma, seed):
    return np.random.default_rng(seed).standard_normal(LENGTH) * sigma


def expected_sndr(amplitude, sigma):
    # white noise of variance sigma^2 puts 33 of 2048 one-sided bins in band
    in_band = sigma ** 2 * 2 * spectrum.BAND_BINS / POINTS
    return 10 * math.log10(amplitude ** 2 / 2 / in_band)


# The noise over signal ratio is averaged, because the tone is the same in
# every record and the mean of the inverse would read high.
def mean_sndr(amplitude, sigma, seeds=range(256)):
    ratios = [10 ** (-spectrum.measure(tone(amplitude) + white(sigma, seed), BIN)["sndr_db"] / 10)
              for seed in seeds]
    return -10 * math.log10(np.mean(ratios))


# KNOWN POWER
def test_a_tone_in_white_noise_of_known_power():
    assert mean_sndr(0.5, 1e-3) == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.2)


def test_twice_the_noise_power_reads_3_db_lower():
    sigma = 1e-3
    difference = mean_sndr(0.5, sigma) - mean_sndr(0.5, sigma * math.sqrt(2))
    assert difference == pytest.approx(10 * math.log10(2), abs=0.2)


def test_the_tone_level_is_read_in_dbfs():
    level = spectrum.measure(tone(10 ** (-4 / 20)) + white(1e-4, 1), BIN)["tone_dbfs"]
    assert level == pytest.approx(-4.0, abs=0.01)


def test_the_noise_floor_is_read_against_full_scale():
    sigma = 1e-3
    floors = [spectrum.measure(tone(0.5) + white(sigma, seed), BIN)["noise_dbfs"] for seed in range(256)]
    power = np.mean([10 ** (floor / 10) for floor in floors])
    in_band = sigma ** 2 * 2 * spectrum.BAND_BINS / POINTS
    assert 10 * math.log10(power) == pytest.approx(10 * math.log10(in_band / 0.5), abs=0.2)


def test_a_dc_offset_of_minus_40_dbfs_leaves_the_sndr():
    record = tone(10 ** (-4 / 20)) + white(3e-4, 5)
    plain = spectrum.measure(record, BIN)["sndr_db"]
    offset = spectrum.measure(record + 10 ** (-40 / 20), BIN)["sndr_db"]
    assert offset == pytest.approx(plain, abs=0.1)


def test_a_tone_one_bin_away_is_caught():
    record = tone(0.5, tone_bin=9) + white(1e-3, 2)
    moved = spectrum.measure(record, BIN)
    assert moved["sndr_db"] < 0
    assert moved["tone_dbfs"] < 20 * math.log10(0.5) - 6


def test_harmonics_count_as_distortion():
    record = tone(0.5) + white(1e-4, 3)
    clean = spectrum.measure(record, BIN)["sndr_db"]
    third = record + 1e-3 * np.sin(2 * math.pi * 3 * BIN * np.arange(LENGTH) / POINTS)
    assert spectrum.measure(third, BIN)["sndr_db"] < clean - 10


# REFUSED RECORDS
def test_a_short_record_is_refused():
    with pytest.raises(MeasureError, match="too short"):
        spectrum.measure(tone(0.5)[:LENGTH - 1], BIN)


def test_a_record_with_a_nan_is_refused():
    record = tone(0.5)
    record[-10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spectrum.measure(record, BIN)


def test_a_two_dimensional_record_is_refused():
    with pytest.raises(MeasureError, match="one-dimensional"):
        spectrum.measure(np.vstack([tone(0.5), tone(0.5)]), BIN)


@pytest.mark.parametrize("tone_bin, message", [(3, "odd bin of at least 5"), (6, "odd bin of at least 5"),
                                               (11, "third harmonic"), (7.0, "integer"), (True, "integer")])
def test_a_tone_bin_that_breaks_the_rules_is_refused(tone_bin, message):
    with pytest.raises(MeasureError, match=message):
        spectrum.measure(tone(0.5), tone_bin)


@pytest.mark.parametrize("tone_bin", [5, 7, 9])
def test_every_allowed_bin_is_taken(tone_bin):
    ratios = [10 ** (-spectrum.measure(tone(0.5, tone_bin=tone_bin) + white(1e-3, seed), tone_bin)["sndr_db"] / 10)
              for seed in range(64)]
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.3)


def test_a_record_with_no_noise_is_refused():
    with pytest.raises(MeasureError, match="no noise"):
        spectrum.measure(np.zeros(LENGTH), BIN)
