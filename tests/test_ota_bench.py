import math
import os
import subprocess

import numpy as np
import pytest

from mocra.benches import ota_bench
from mocra.benches.ota_bench import (GAIN_DROP_DB, KICK_A, KICK_AC_PERIOD_S, KICK_AC_POINTS, KICK_AT_S, KICK_LATE_S,
                                     KICK_STOP_S, KICK_WIDTH_S, OtaFigures, band_rms, check_hand, check_kick,
                                     check_point, icm_errors, kick_ac_deck_text, kick_agreement, kick_deck_text,
                                     kick_from_ac, kick_residue, linear_range, loads_from, loop_figures,
                                     printed_values, read_table, report, take)
from mocra.spice import MeasureError

ROOT = ota_bench.ROOT
VALUES = {"rin1_ohm": 330e3, "rdac1_ohm": 330e3, "c1_f": 4.23e-12, "arm_ohm": 2e6, "shunt_ohm": 144e3,
          "r2_ohm": 1.25e6, "rdac2_ohm": 1.99e6, "c2_f": 1.86e-12, "comparator_cin_f": 20e-15,
          "bank_trim_2_code0_ohm": 1.93e6, "bank_trim_2_code16_ohm": 1.35e6, "bank_trim_2_code31_ohm": 0.80e6}


def figures(gain=60.0, ugf=12.0, margin=65.0, span=0.4, idd=30.0, ground=3.0, noise=None, kick=0.01):
    return OtaFigures(gain, ugf, margin, span, idd, ground, 0.55, noise, kick)


# RANGE
STEPS = [0.0, 0.1, 0.2, 0.3, 0.4]


def test_the_range_ends_where_the_gain_falls_six_db_between_two_steps():
    assert linear_range(STEPS, [60.0, 59.0, 57.0, 56.0, 50.0]) == pytest.approx(0.3 + 0.1 * 2 / 6)


def test_a_gain_exactly_six_db_down_is_inside_and_just_past_is_outside():
    assert linear_range(STEPS, [60.0, 59.0, 54.0, 40.0, 30.0]) == pytest.approx(0.2)
    assert linear_range(STEPS, [60.0, 59.0, 53.99, 40.0, 30.0]) < 0.2


def test_the_first_fall_ends_the_range_even_where_the_gain_comes_back():
    assert linear_range(STEPS, [60.0, 50.0, 59.0, 59.0, 59.0]) < 0.1


def test_a_range_that_never_falls_is_read_as_the_sweep_end():
    assert linear_range(STEPS, [60.0] * 5) == 0.4


@pytest.mark.parametrize("steps, gains", [([0.1, 0.2], [60.0, 50.0]), (STEPS, [60.0] * 4),
                                          (STEPS, [60.0, float("nan"), 60.0, 60.0, 60.0])])
def test_a_garbled_range_sweep_fails(steps, gains):
    with pytest.raises(MeasureError):
        linear_range(steps, gains)


# LOOP GAIN
# A two-pole loop gain of known crossing: wu / (j f) / (1 + j f / p2).
def two_pole(ugf0, pole, low=1e3, high=1e9):
    freq = np.logspace(np.log10(low), np.log10(high), 1201)
    return freq, ugf0 / (1j * freq) / (1 + 1j * freq / pole)


def test_the_loop_figures_match_a_two_pole_loop_by_hand():
    freq, loop = two_pole(20e6, 30e6)
    ugf, margin = loop_figures(freq, loop)
    # |T| = 1 where f^2 (1 + f^2 / p2^2) = wu^2
    x = (-1 + math.sqrt(1 + 4 * (20e6 / 30e6) ** 2)) / 2
    exact = 30e6 * math.sqrt(x)
    assert ugf == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact / 30e6)), abs=0.2)


def test_a_swapped_sense_reads_a_margin_of_about_minus_ninety():
    freq, loop = two_pole(20e6, 1e12)
    _, margin = loop_figures(freq, -loop)
    assert margin == pytest.approx(-90, abs=1)


def test_a_loop_that_never_falls_through_one_fails():
    freq, loop = two_pole(1e2, 1e12)
    with pytest.raises(MeasureError, match="never falls"):
        loop_figures(freq, loop)


# NOISE
def test_white_noise_integrates_to_its_density_times_the_root_bandwidth():
    freq = np.logspace(1, np.log10(15625), 400)
    rms = band_rms(freq, np.full_like(freq, 20e-9))
    assert rms == pytest.approx(20e-9 * math.sqrt(15625 - 10), rel=1e-3)


def test_a_noise_sweep_with_one_point_in_band_fails():
    with pytest.raises(MeasureError):
        band_rms(np.array([1.0, 20e3]), np.array([1e-8, 1e-8]))


# NGSPICE OUTPUT
def test_a_value_printed_fewer_times_than_asked_fails():
    found = printed_values("rest = 60\nrest = 59\n")
    assert take(found, "rest", 2) == [60.0, 59.0]
    with pytest.raises(MeasureError):
        take(found, "rest", 3)
    with pytest.raises(MeasureError):
        take(found, "v(outp)")


def test_a_line_that_is_no_number_is_not_taken():
    assert printed_values("Reference value :  0.00000e+00\nrest = nan(garbled)\nv(ap) = 3e-1") == [("v(ap)", 0.3)]


@pytest.mark.parametrize("text", ["", "freq a b\n1 2\n", "freq a b\n1 2 nan\n2 3 4\n", "freq a b\n1 x 3\n2 3 4\n"])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, 3)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", 3)


# OPERATING POINT
def point(outp=0.6, outn=0.6, ap=0.3, an=0.3):
    return printed_values(f"v(outp) = {outp}\nv(outn) = {outn}\nv(ap) = {ap}\nv(an) = {an}\n")


def test_an_output_on_a_rail_fails_the_run():
    check_point(point(outp=0.051), 1.2, 0.3, "ota1")
    with pytest.raises(MeasureError, match="OUTP"):
        check_point(point(outp=0.049), 1.2, 0.3, "ota1")
    with pytest.raises(MeasureError, match="OUTN"):
        check_point(point(outn=1.151), 1.2, 0.3, "ota1")


def test_the_ground_error_is_the_worse_side_in_either_order():
    assert check_point(point(ap=0.31, an=0.28), 1.2, 0.3, "ota1")[0] == pytest.approx(20)
    assert check_point(point(ap=0.28, an=0.31), 1.2, 0.3, "ota1")[0] == pytest.approx(20)


def test_the_icm_error_is_the_mean_of_both_grounds_against_vcm():
    text = "".join(f"v(ap) = {ap}\nv(an) = {an}\nv(outp) = 0.3\nv(outn) = 0.3\n"
                   for ap, an in ((0.31, 0.33), (0.30, 0.30), (0.28, 0.26)))
    assert icm_errors(text, 0.3, 1.2) == pytest.approx([20.0, 0.0, -30.0])
    with pytest.raises(MeasureError):
        icm_errors(text.rsplit("v(ap)", 1)[0], 0.3, 1.2)


@pytest.mark.parametrize("order", [(1, -2.0), (-2.0, 1)])
def test_the_report_takes_the_largest_errors_in_either_order(order):
    one = {"ota1": figures(ground=order[0] * 10 if order[0] > 0 else 5, noise=6.0),
           "ota2": figures(ground=5 if order[0] > 0 else 10)}
    lines = report(one, [order[0] * 7, order[1] * 7, 0.5], "tt, 27 C").splitlines()
    assert "dc_point_error_mv = 10" in lines
    assert "icm_error_mv = 14" in lines
    assert lines.count(next(line for line in lines if line.startswith("dc_gain_db"))) == 2


def test_the_report_prints_each_otas_kick_residue():
    lines = report({"ota1": figures(noise=6.0, kick=0.02), "ota2": figures(kick=40.0)}, [1, 2, 3], "tt").splitlines()
    assert [line for line in lines if line.startswith("cm_residue_pct")] == ["cm_residue_pct = 0.02",
                                                                            "cm_residue_pct = 40"]


@pytest.mark.parametrize("currents", [(38.8, 41.3), (41.3, 38.8)])
def test_the_report_adds_both_otas_currents_in_either_order(currents):
    lines = report({"ota1": figures(idd=currents[0], noise=6.0), "ota2": figures(idd=currents[1])}, [1, 2, 3],
                   "ff, -40 C").splitlines()
    assert [line for line in lines if line.startswith("otas_idd_ua")] == ["otas_idd_ua = 80.1"]


# COMMON-MODE KICK
# A common mode that leaves its rest by A at the kick and decays as
# exp(-t / tau) keeps exp(-(KICK_STOP_S - KICK_LATE_S - KICK_AT_S) / tau) of
# it at the start of the late window: with tau = 0.5 us that is exp(-4.6),
# 1.005 %, and with tau = 0.49 us 0.914 %.
def kicked(tau=0.5e-6, amplitude=0.01, rest=0.6, swing=None):
    time = np.arange(0.0, KICK_STOP_S + 0.5e-9, 1e-9)
    since = np.clip(time - KICK_AT_S, 0.0, None)
    if swing is None:
        offset = amplitude * np.exp(-since / tau)
    else:
        offset = amplitude * np.exp(since / tau) * np.sin(2 * np.pi * swing * since + np.pi / 2)
    return time, rest + np.where(time >= KICK_AT_S, offset, 0.0)


def test_a_decaying_kick_leaves_the_share_that_its_time_constant_gives_by_hand():
    late = KICK_STOP_S - KICK_LATE_S - KICK_AT_S
    for tau in (0.5e-6, 0.49e-6, 0.25e-6):
        assert kick_residue(*kicked(tau)) == pytest.approx(100 * math.exp(-late / tau), rel=2e-3)
    assert kick_residue(*kicked(0.5e-6)) > 1.0 > kick_residue(*kicked(0.49e-6))


def test_a_growing_common_mode_oscillation_reads_about_all_of_it():
    assert kick_residue(*kicked(2e-6, amplitude=1e-3, swing=2e6)) > 90


@pytest.mark.parametrize("sign", [1, -1])
def test_the_kick_is_read_in_either_sense(sign):
    assert kick_residue(*kicked(0.5e-6, amplitude=sign * 0.01)) == pytest.approx(kick_residue(*kicked(0.5e-6)))


def test_the_larger_excursion_after_the_kick_is_the_reference_in_either_order():
    time, common = kicked(0.25e-6)
    late = time >= KICK_STOP_S - KICK_LATE_S
    common[late] = 0.6 + 1e-4
    for first, second in ((0.01, -0.02), (-0.02, 0.01)):
        bent = common.copy()
        bent[np.searchsorted(time, 1e-6)] = 0.6 + first
        bent[np.searchsorted(time, 1.5e-6)] = 0.6 + second
        assert kick_residue(time, bent) == pytest.approx(100 * 1e-4 / 0.02)


@pytest.mark.parametrize("cut", ["short", "late start", "unordered", "flat", "lengths"])
def test_a_short_garbled_or_unkicked_run_fails(cut):
    time, common = kicked()
    if cut == "short":
        time, common = time[time < 2e-6], common[time < 2e-6]
    elif cut == "late start":
        time, common = time[time > 0.15e-6], common[time > 0.15e-6]
    elif cut == "unordered":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif cut == "flat":
        common = np.full_like(common, 0.6)
    else:
        common = common[:-1]
    with pytest.raises(MeasureError):
        kick_residue(time, common)


def test_the_kick_puts_ten_femtocoulombs_on_each_output():
    text = kick_deck_text("ota1", "* header", "/x/cells.spice", ["XOTA ip in outp outn ibias vdd 0 ota1"], 27)
    pulses = [line.split() for line in text.splitlines() if line.startswith("IKICK")]
    assert [pulse[1:3] for pulse in pulses] == [["0", "outp"], ["0", "outn"]]
    for pulse in pulses:
        amplitude, rise, fall, flat = (float(pulse[4]), float(pulse[6]), float(pulse[7]), float(pulse[8]))
        assert amplitude * (flat + (rise + fall) / 2) == pytest.approx(10e-15)
    assert "tran 1e-09 3e-06 0 1e-09" in text


# SECOND SIMULATION OF THE KICK
# On a capacitor C with a resistor R to ground, 10 fC leaves Q / C that decays
# as exp(-t / RC): 1 pF and 100 kOhm give 10 mV and 100 ns, so 3.679 mV
# 100 ns after the pulse's middle.
def rc_impedance(resistance=100e3, capacitance=1e-12):
    freq = np.arange(1, KICK_AC_POINTS + 1) / KICK_AC_PERIOD_S
    return freq, resistance / (1 + 2j * np.pi * freq * resistance * capacitance)


def test_the_kick_from_ac_matches_an_rc_by_hand():
    time, response = kick_from_ac(*rc_impedance())
    middle = KICK_AT_S + KICK_WIDTH_S / 2
    charge = KICK_A * KICK_WIDTH_S
    assert charge == pytest.approx(10e-15)
    assert np.interp(middle + 100e-9, time, response) == pytest.approx(charge / 1e-12 * math.exp(-1), rel=0.02)
    assert abs(np.interp(KICK_AT_S - 20e-9, time, response)) < 1e-3 * charge / 1e-12


def test_a_resistor_gives_the_kick_current_times_its_value():
    freq = np.arange(1, KICK_AC_POINTS + 1) / KICK_AC_PERIOD_S
    time, response = kick_from_ac(freq, np.full(len(freq), 1e3 + 0j))
    assert np.interp(KICK_AT_S + 3e-9, time, response) == pytest.approx(KICK_A * 1e3, rel=0.02)


@pytest.mark.parametrize("cut", ["short", "shifted"])
def test_an_ac_run_off_the_asked_grid_fails(cut):
    freq, impedance = rc_impedance()
    if cut == "short":
        freq, impedance = freq[:-1], impedance[:-1]
    else:
        freq = freq + 0.3 / KICK_AC_PERIOD_S
    with pytest.raises(MeasureError, match="not the"):
        kick_from_ac(freq, impedance)


def transient_of_rc():
    time = np.arange(0.0, KICK_STOP_S + 0.5e-9, 0.5e-9)
    ac_time, ac_response = kick_from_ac(*rc_impedance())
    return time, 0.6 + np.interp(time, ac_time, ac_response), ac_time, ac_response


def test_a_transient_that_follows_the_ac_response_agrees():
    time, common, ac_time, ac_response = transient_of_rc()
    share, peak = kick_agreement(time, common, ac_time, ac_response)
    assert share < 0.01 and peak == pytest.approx(10e-3 * math.exp(-KICK_WIDTH_S / 2 / 100e-9), rel=0.05)
    assert "within" in check_kick("ota1", share, peak)


@pytest.mark.parametrize("bend", ["double", "sense", "later"])
def test_a_kick_of_twice_the_charge_the_other_sense_or_later_fails(bend):
    time, common, ac_time, ac_response = transient_of_rc()
    if bend == "double":
        common = 0.6 + 2 * (common - 0.6)
    elif bend == "sense":
        common = 0.6 - (common - 0.6)
    else:
        common = 0.6 + np.interp(time - 10e-9, ac_time, ac_response)
    share, peak = kick_agreement(time, common, ac_time, ac_response)
    with pytest.raises(MeasureError, match="more than 10%"):
        check_kick("ota1", share, peak)


def test_just_past_a_tenth_fails_and_just_inside_passes():
    check_kick("ota2", 0.0999, 5e-3)
    with pytest.raises(MeasureError):
        check_kick("ota2", 0.1001, 5e-3)
    with pytest.raises(MeasureError):
        check_kick("ota2", float("nan"), 5e-3)


def test_the_ac_deck_takes_the_loop_source_out_and_asks_the_grid():
    body = ["VIP ip gp dc 0 ac 0.5", "XOTA ip in outp outn ibias vdd 0 ota1"]
    text = kick_ac_deck_text("ota1", "* header", "/x/cells.spice", body, 27)
    assert "VIP ip gp dc 0\n" in text and "ac 0.5" not in text
    assert f"ac lin {KICK_AC_POINTS} 250000 1e+09" in text
    assert "IKACP 0 outp dc 0 ac 1" in text and "IKACN 0 outn dc 0 ac 1" in text


def test_a_missing_kick_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ota1_kick.txt", 2)


# LOADS
def test_the_loads_come_from_the_design_values():
    loads = loads_from(VALUES)
    assert loads.c1 == 4.23e-12 and loads.r2_codes == (1.93e6, 1.35e6, 0.80e6)


@pytest.mark.parametrize("name, value", [("c1_f", None), ("rdac2_ohm", -1.0), ("bank_trim_2_code31_ohm", None)])
def test_a_missing_or_negative_load_fails(name, value):
    values = dict(VALUES)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(MeasureError, match=name):
        loads_from(values)


# HAND CHECKS
def test_a_hand_gain_just_past_two_db_fails():
    check_hand("ota1", 61.99, 12.0, 30.0, figures(gain=60.0))
    with pytest.raises(MeasureError, match="DC gain"):
        check_hand("ota1", 62.01, 12.0, 30.0, figures(gain=60.0))
    with pytest.raises(MeasureError, match="DC gain"):
        check_hand("ota1", 57.99, 12.0, 30.0, figures(gain=60.0))


def test_a_hand_unity_gain_past_a_quarter_is_reported_outside():
    assert "within 25%" in check_hand("ota1", 60.0, 14.9, 30.0, figures(ugf=12.0))
    assert "outside 25%" in check_hand("ota1", 60.0, 15.1, 30.0, figures(ugf=12.0))


@pytest.mark.parametrize("hand, bench", [(31.49, 30.0), (30.0, 31.49), (28.51, 30.0)])
def test_a_vdd_current_within_five_percent_of_the_bench_passes(hand, bench):
    assert "VDD current" in check_hand("ota1", 60.0, 12.0, hand, figures(idd=bench))


@pytest.mark.parametrize("hand, bench", [(31.51, 30.0), (28.49, 30.0), (60.0, 30.0), (-30.0, 30.0), (float("nan"), 30.0)])
def test_a_vdd_current_past_five_percent_of_the_bench_fails(hand, bench):
    with pytest.raises(MeasureError, match="VDD current"):
        check_hand("ota1", 60.0, 12.0, hand, figures(idd=bench))


def test_the_hand_current_is_ibias_and_every_drain_on_vdd():
    devices = ota_bench.supply_devices("ota2")
    names = [device for device, model in devices]
    assert "feeds_ts" in names and "sources_pa" in names and "tail_tl" in names
    assert not any(name.startswith("sense_") for name in names)
    assert all(model == "pfet" for device, model in devices)
    text = "\n".join(f"{ota_bench.query(device, model, 'id')} = 1e-06" for device, model in devices)
    assert ota_bench.hand_current(text, "ota2") == pytest.approx(2.0 + len(devices))
    with pytest.raises(MeasureError, match="printed no"):
        ota_bench.hand_current(text.split("\n", 1)[1], "ota2")


# RUNS ON THE SCHEMATICS
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    both = folder / "both.spice"
    both.write_text((ROOT / "netlist" / "ota1.spice").read_text() + (ROOT / "netlist" / "ota2.spice").read_text())
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([os.environ.get("PYTHON", "python3"), "-m", "mocra.benches.ota_bench", "--netlist", str(both),
                          "--out", str(folder / "run")], cwd=ROOT, capture_output=True, text=True,
                         env=environment, timeout=600)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_the_dc_gain_and_current_by_hand_agree_with_the_bench_on_both_otas(schematic_run):
    hands = [line for line in schematic_run.splitlines() if line.startswith("hand check of")]
    assert len(hands) == 2 and all("VDD current" in line for line in hands)


def test_the_kicks_second_simulation_agrees_on_both_otas(schematic_run):
    seconds = [line for line in schematic_run.splitlines() if line.startswith("second simulation of")]
    assert len(seconds) == 2 and all("within" in line for line in seconds)


@pytest.mark.xfail(strict=True, reason="tests/misses.md: the unity-gain hand model reads 26 % to 28 % high")
def test_the_unity_gain_by_hand_is_within_a_quarter_of_the_bench(schematic_run):
    hands = [line for line in schematic_run.splitlines() if line.startswith("hand check of")]
    assert all("within 25%" in line for line in hands)


def test_a_run_without_the_ota_cells_is_refused(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text((ROOT / "netlist" / "ota1.spice").read_text())
    assert ota_bench.main(["--netlist", str(netlist), "--out", str(tmp_path / "run")], environment={}) == 1


def test_a_signoff_run_without_its_header_is_refused(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(tmp_path / "absent.spice")}
    assert ota_bench.main([], environment=environment) == 1
    del environment["SIGNOFF_HEADER"]
    assert ota_bench.main([], environment=environment) == 1


def test_the_range_drop_is_the_rows_six_db():
    assert GAIN_DROP_DB == 6.0


# RANGE SWEEP FILE
def sweep_text(gains):
    lines = []
    for step, gain in zip(ota_bench.range_steps(), gains):
        lines.append(f"step {step:g}")
        if gain is not None:
            lines.append(f"rest = {gain}")
    return "\n".join(lines) + "\n"


def test_a_step_without_a_gain_past_the_range_cuts_the_sweep():
    gains = [60.0, 59.0, 50.0] + [None] * (len(ota_bench.range_steps()) - 3)
    steps, read = ota_bench.range_sweep(sweep_text(gains))
    assert read == [60.0, 59.0, 50.0] and steps == [0.0, 0.01, 0.02]


def test_a_step_without_a_gain_inside_the_range_fails():
    gains = [60.0, None] + [59.0] * (len(ota_bench.range_steps()) - 2)
    with pytest.raises(MeasureError, match="inside the range"):
        ota_bench.range_sweep(sweep_text(gains))


@pytest.mark.parametrize("text", ["step 0\nrest = 60\nrest = 61\n", "step 0\ngarbled\n", ""])
def test_a_garbled_or_short_sweep_file_fails(text):
    with pytest.raises(MeasureError):
        ota_bench.range_sweep(text)
