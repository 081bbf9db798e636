import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mocra import loop, spectrum
from mocra.spice import MeasureError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    path = tmp_path_factory.mktemp("design") / "dsm.values"
    text = subprocess.run(["tclsh", str(ROOT / "design" / "export.tcl")], capture_output=True, text=True,
                          check=True, timeout=60).stdout
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def values(table):
    return loop.read_table(table)


# DESIGN TABLE
def test_the_resonance_sits_on_the_ntf_zero(values):
    omega = 2 * math.pi * values["zero_hz"]
    assert values["tau2_s"] * values["taures_s"] == pytest.approx(1 / omega ** 2, rel=1e-9)
    assert values["ntf_a"] == pytest.approx(2 * math.cos(omega / values["fs_hz"]), rel=1e-12)


def test_the_zero_sits_at_the_optimum_of_the_band(values):
    assert values["zero_hz"] / values["band_hz"] == pytest.approx(1 / math.sqrt(3), rel=1e-9)


def test_the_first_resistors_hold_their_noise_share(values):
    assert values["rin1_ohm"] < values["rin1_bound_ohm"]
    four_kt = 4 * 1.380649e-23 * (85 + 273.15)
    noise = math.sqrt(4 * four_kt * values["rin1_ohm"] * values["band_hz"])
    assert noise < math.sqrt(0.6) * values["noise_total_v"]


def test_the_resonator_arm_holds_its_noise_share(values):
    assert values["arm_ohm"] >= values["arm_bound_ohm"]
    transresistance = 2 * values["arm_ohm"] + values["arm_ohm"] ** 2 / values["shunt_ohm"]
    assert transresistance == pytest.approx(values["rres_ohm"], rel=1e-9)


def test_the_capacitors_are_whole_units(values):
    for name in ("c1", "c2"):
        assert values[f"{name}_f"] / values["cap_unit_f"] == pytest.approx(values[f"{name}_units"], abs=1e-9)


def test_the_device_count_is_near_60(values):
    assert values["devices_total"] == 58


def test_the_second_integrator_keeps_1_mohm(values):
    assert min(values["r2_ohm"], values["rdac2_ohm"]) >= 1e6


# TABLE ERRORS
def garble(table, tmp_path, old, new):
    path = tmp_path / "dsm.values"
    text = table.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such design value file"):
        loop.read_table(tmp_path / "none.values")


def test_a_missing_value_fails(table, tmp_path):
    line = next(line for line in table.read_text().splitlines() if line.startswith("c2_f ="))
    with pytest.raises(MeasureError, match="no value for c2_f"):
        loop.read_table(garble(table, tmp_path, line + "\n", ""))


@pytest.mark.parametrize("new, message", [("r2_ohm = 1.2M", "no number"), ("r2_ohm 1.2e6", "garbled"),
                                          ("r2_ohm = nan", "not finite"), ("r2_ohm = -1.2e6", "positive")])
def test_a_garbled_value_fails(table, tmp_path, new, message):
    line = next(line for line in table.read_text().splitlines() if line.startswith("r2_ohm ="))
    with pytest.raises(MeasureError, match=message):
        loop.read_table(garble(table, tmp_path, line, new))


def test_a_value_given_twice_fails(table, tmp_path):
    path = tmp_path / "dsm.values"
    path.write_text(table.read_text() + "r2_ohm = 1e6\n")
    with pytest.raises(MeasureError, match="twice"):
        loop.read_table(path)


# LINEAR LOOP
@pytest.mark.parametrize("frequency", [2e3, 12e3, 15.5e3])
def test_the_linear_loop_follows_the_ntf_of_the_table(values, frequency):
    model = loop.Loop(values, 1.2)
    z = np.exp(2j * math.pi * frequency / values["fs_hz"])
    target = 1 - values["ntf_a"] / z + 1 / z ** 2
    assert model.linear_ntf([frequency])[0] == pytest.approx(target, rel=1e-6)


def test_the_linear_loop_holds_at_any_supply(values):
    frequency = 5e3
    z = np.exp(2j * math.pi * frequency / values["fs_hz"])
    target = 1 - values["ntf_a"] / z + 1 / z ** 2
    assert loop.Loop(values, 1.08).linear_ntf([frequency])[0] == pytest.approx(target, rel=1e-6)


# In band a pulse half a period later barely moves the linear NTF, but out of
# band it loses the target's shape.
def test_a_swapped_pulse_half_misses_the_ntf_out_of_band(values):
    model = loop.Loop(values, 1.2, pulse="first")
    z = np.exp(2j * math.pi * 500e3 / values["fs_hz"])
    target = 1 - values["ntf_a"] / z + 1 / z ** 2
    assert abs(model.linear_ntf([500e3])[0] / target - 1) > 0.5


# RECORDS
@pytest.fixture(scope="module")
def floor(values):
    return loop.Loop(values, 1.08).run(-4.0, records=16)


def test_the_floor_at_minus_4_dbfs(floor):
    sndr = [m["sndr_db"] for m in floor.measurements()]
    assert np.median(sndr) > 70.0


def test_the_tone_comes_out_at_its_level(floor):
    levels = [m["tone_dbfs"] for m in floor.measurements()]
    assert np.median(levels) == pytest.approx(-4.0, abs=0.1)


def test_the_swing_holds_85_percent_at_ss(values, floor):
    assert floor.peaks[:, 0].max() <= 0.85 * values["ota1_range_v"]
    assert floor.peaks[:, 1].max() <= 0.85 * values["ota2_range_v"]
    assert np.all(floor.stable(loop.ranges(values, 1.08)))


def test_a_swapped_pulse_half_falls_far_below_the_floor(values):
    records = loop.Loop(values, 1.08, pulse="first").run(-4.0, records=4)
    assert max(m["sndr_db"] for m in records.measurements()) < 50.0


def test_an_overloaded_loop_is_reported_unstable(values):
    records = loop.Loop(values, 1.08).run(0.0, records=4)
    assert not np.any(records.stable(loop.ranges(values, 1.08)))


def test_an_integrator_that_runs_away_is_reported_unstable(values):
    runaway = loop.Loop(values, 1.08, values={"rdac2_ohm": -values["rdac2_ohm"]})
    records = runaway.run(-4.0, records=2)
    assert records.peaks[:, 1].min() > 10 * values["ota2_range_v"]
    assert not np.any(records.stable(loop.ranges(values, 1.08)))


def test_an_unknown_pulse_half_fails(values):
    with pytest.raises(MeasureError, match="first or second half"):
        loop.Loop(values, 1.08, pulse="both")


# NOISE
def test_the_injected_noise_has_its_rms_in_band(values):
    model = loop.Loop(values, 1.08)
    points = loop.PERIODS * 2 * model.substeps
    samples = loop.noise(64, points, 27e-6, values["band_hz"], model.step, seed=3)
    spectra = np.abs(np.fft.rfft(samples, axis=1)) ** 2
    frequencies = np.fft.rfftfreq(points, model.step)
    band = (frequencies > 0) & (frequencies <= values["band_hz"])
    power = 2 * spectra[:, band].sum(axis=1) / points ** 2
    assert math.sqrt(power.mean()) == pytest.approx(27e-6, rel=0.02)


def test_noise_lowers_the_sndr(values):
    model = loop.Loop(values, 1.08)
    quiet = np.median([m["sndr_db"] for m in model.run(-4.0, records=8).measurements()])
    noisy = np.median([m["sndr_db"] for m in model.run(-4.0, records=8, noise_v=100e-6).measurements()])
    assert noisy < quiet - 3.0


def test_the_noise_repeats_under_its_seed(values):
    model = loop.Loop(values, 1.08)
    first = model.run(-4.0, records=2, periods=spectrum.SETTLE + spectrum.POINTS, noise_v=27e-6, seed=9)
    second = model.run(-4.0, records=2, periods=spectrum.SETTLE + spectrum.POINTS, noise_v=27e-6, seed=9)
    assert np.array_equal(first.bits, second.bits)


# FINITE OTA
def test_a_finite_ota_approaches_the_ideal_loop(values):
    fast = loop.Loop(values, 1.2, ota=loop.Ota(1e6, 1e12))
    z = np.exp(2j * math.pi * 5e3 / values["fs_hz"])
    target = 1 - values["ntf_a"] / z + 1 / z ** 2
    assert fast.linear_ntf([5e3])[0] == pytest.approx(target, rel=1e-3)
