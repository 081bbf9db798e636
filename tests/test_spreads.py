import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mocra.leaf_values import (BODY_TC1, BODY_TC2, HEAD_TC1, HEAD_TC2, RES_TNOM_C, hand_capacitance_ff,
                               hand_resistance_kohm)

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "design" / "spreads_gen.tcl"
OUTPUT = ROOT / "design" / "spreads.tcl"
CODES = 32
RANGES = ((0.6327, 1.5911), (0.80, 1.25))


def tclsh():
    path = shutil.which("tclsh")
    assert path, "tclsh must be on PATH"
    return path


def run_tcl(tmp_path, script, path=None):
    file = tmp_path / "script.tcl"
    file.write_text(f"source {{{GENERATOR}}}\n{script}\n")
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    return subprocess.run([tclsh(), str(file)], capture_output=True, text=True, env=env)


def tcl_values(tmp_path, script):
    result = run_tcl(tmp_path, script)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" ", 1) for line in result.stdout.splitlines())


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must hold sky130A"
    return "set kit [spreads_gen::kit $env(PDK_ROOT)]\nset units [spreads_gen::units $kit]\n"


# TRIM BANK
def bank_values(fixed, lsb):
    return fixed[..., None] + lsb[..., None] * (CODES - 1 - np.arange(CODES))


def exact_worst(p_min, p_max, fixed, lsb):
    values = np.sort(bank_values(fixed, lsb), axis=-1)
    ties = np.clip(2.0 / (values[..., :-1] + values[..., 1:]), p_min, p_max)
    ends = np.broadcast_to(np.array([p_min, p_max]), values.shape[:-1] + (2,))
    p = np.concatenate([ties, ends], axis=-1)
    error = np.abs(p[..., :, None] * values[..., None, :] - 1.0).min(axis=-1)
    return error.max(axis=-1)


def bank(tmp_path, p_min, p_max):
    values = tcl_values(tmp_path, f"""
set bank [spreads_gen::bank_size {p_min} {p_max}]
dict for {{key value}} $bank {{puts "$key $value"}}
puts "worst [spreads_gen::bank_worst_error {p_min} {p_max} [dict get $bank fixed] [dict get $bank lsb]]"
""")
    return {key: float(value) for key, value in values.items()}


@pytest.mark.parametrize("p_min, p_max", RANGES)
def test_the_bisection_matches_a_search_over_p(tmp_path, p_min, p_max):
    sized = bank(tmp_path, p_min, p_max)
    values = bank_values(np.array(sized["fixed"]), np.array(sized["lsb"]))
    p = np.linspace(p_min, p_max, 400001)
    searched = np.abs(p[:, None] * values[None, :] - 1.0).min(axis=1).max()
    assert searched == pytest.approx(sized["error"], abs=2e-5)
    assert searched <= sized["error"] + 1e-12
    assert sized["worst"] == pytest.approx(searched, abs=2e-5)
    assert sized["worst"] >= searched - 1e-12


@pytest.mark.parametrize("p_min, p_max", RANGES)
def test_no_other_fixed_part_or_lsb_does_better(tmp_path, p_min, p_max):
    sized = bank(tmp_path, p_min, p_max)
    rng = np.random.default_rng(7)
    scale = rng.uniform(0.9, 1.1, (4000, 2))
    worst = exact_worst(p_min, p_max, sized["fixed"] * scale[:, 0], sized["lsb"] * scale[:, 1])
    assert worst.min() >= sized["error"] - 1e-12


def test_the_bank_runs_from_the_fixed_part_up(tmp_path):
    values = tcl_values(tmp_path, """
puts "top [spreads_gen::bank_resistance 0 1.0 0.5]"
puts "bottom [spreads_gen::bank_resistance 31 1.0 0.5]"
""")
    assert float(values["top"]) == pytest.approx(16.5)
    assert float(values["bottom"]) == pytest.approx(1.0)


# EXTREMES
POINTS = "{name a p 0.71} {name b p 0.64} {name c p 0.93} {name d p 0.88}"


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_the_least_and_greatest_are_picked_in_either_order(tmp_path, order):
    values = tcl_values(tmp_path, f"""
set points [list {POINTS}]
if {{"{order}" eq "reverse"}} {{set points [lreverse $points]}}
puts "least [dict get [spreads_gen::least $points p] name]"
puts "greatest [dict get [spreads_gen::greatest $points p] name]"
""")
    assert values == {"least": "b", "greatest": "c"}


# FIGURES
FIGURES = ("wide_ohm_1", "cap_f_1")
GOOD = "wide_ohm_1 = 6.308376904709e+04\ncap_f_1 = 1.022450000000e-13\n"


def test_a_good_figure_file_is_read(tmp_path):
    (tmp_path / "figures.txt").write_text(GOOD)
    values = tcl_values(tmp_path, f"""
dict for {{name value}} [spreads_gen::read_figures {{{tmp_path / "figures.txt"}}} {{{" ".join(FIGURES)}}}] {{
    puts "$name $value"
}}""")
    assert float(values["wide_ohm_1"]) == pytest.approx(63083.769)


@pytest.mark.parametrize("text", [
    "wide_ohm_1 = 6.3e+04x\ncap_f_1 = 1e-13\n",
    "wide_ohm_1 = nan\ncap_f_1 = 1e-13\n",
    "wide_ohm_1 = 6.3e+04\n",
    "wide_ohm_1 = 6.3e+04\nwide_ohm_1 = 6.3e+04\ncap_f_1 = 1e-13\n",
    "wide_ohm_1 = 6.3e+04\ncap_f_1 = 1e-13\nnarrow_ohm_1 = 6.2e+04\n",
    "Warning from checkvalid: vector cap_f_1 is not available\n",
    "",
    None,
], ids=["trailing", "nan", "missing", "twice", "unexpected", "warning", "empty", "no file"])
def test_a_garbled_figure_file_fails(tmp_path, text):
    path = tmp_path / "figures.txt"
    if text is not None:
        path.write_text(text)
    result = run_tcl(tmp_path, f"puts [spreads_gen::read_figures {{{path}}} {{{' '.join(FIGURES)}}}]")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spreads:" in result.stderr


# FAILED RUNS
FAKES = {
    "garbled": ("echo 'wide_ohm_1 = 6.3e+04 Ohm' > figures.txt", "garbled line"),
    "silent": ("true", "wrote no"),
    "exit": ("echo 'cap_f_1 = 1e-13' > figures.txt; exit 1", "ngspice failed"),
    "error": ("echo 'Error: unknown subckt: xwide wide 0 0'; echo 'cap_f_1 = 1e-13' > figures.txt", "unknown subckt"),
}


@pytest.mark.parametrize("behaviour", sorted(FAKES))
def test_a_bad_ngspice_run_fails(tmp_path, behaviour):
    script, message = FAKES[behaviour]
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    result = run_tcl(tmp_path, kit() + f"""
puts [spreads_gen::measure $kit $units {{{tmp_path / "runs"}}} {{{{tt nom nom}}}}]
""", path=f"{fake}:{os.environ.get('PATH', '')}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_no_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_tcl(tmp_path, kit() + f"""
puts [spreads_gen::measure $kit $units {{{tmp_path / "runs"}}} {{{{tt nom nom}}}}]
""", path=str(empty))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice" in result.stderr


# TEMPERATURE CORRECTION
def head_factor(temp):
    delta = temp - RES_TNOM_C
    return 1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2


def correction(tmp_path, body_85, heads_85):
    rows = [(62900.0, 184.2 * head_factor(-40)), (62900.0, 184.2 * head_factor(27)), (body_85, heads_85)]
    figures = []
    for index, (body, heads) in enumerate(rows, 1):
        for unit in ("wide", "narrow"):
            figures += [f"{unit}_ohm_{index} {body + heads}", f"{unit}_body_ohm_{index} {body}"]
        figures.append(f"cap_f_{index} 1.0e-13")
    return run_tcl(tmp_path, kit() + f"""
dict for {{temp values}} [spreads_gen::correct $kit {{tt nom nom}} {{{" ".join(figures)}}}] {{
    puts "$temp [dict get $values wide]"
}}""")


def test_flat_body_and_following_heads_are_corrected(tmp_path):
    result = correction(tmp_path, 62900.0, 184.2 * head_factor(85))
    assert result.returncode == 0, result.stderr
    values = dict(line.split() for line in result.stdout.splitlines())
    body = 62900.0 * (1 + BODY_TC1 * 60 + BODY_TC2 * 60 ** 2)
    assert float(values["85"]) == pytest.approx(body + 184.2 * head_factor(85), rel=1e-9)


def test_a_body_that_moves_with_temperature_stops_the_run(tmp_path):
    result = correction(tmp_path, 62900.0 * 0.86, 184.2 * head_factor(85))
    assert result.returncode != 0
    assert "now applies its tc" in result.stderr


def test_heads_that_miss_their_tc_stop_the_run(tmp_path):
    result = correction(tmp_path, 62900.0, 184.2 * head_factor(27))
    assert result.returncode != 0
    assert "heads moved" in result.stderr


# KIT
def test_the_kit_sections_follow_the_corner_rule(tmp_path):
    values = tcl_values(tmp_path, kit() + """
spreads_gen::check_sections [dict get $kit library]
foreach line [spreads_gen::corner_section [dict get $kit library] ss high nom] {
    if {[string match *parameters_* $line] || [string match *rescap* $line] || [string match *corners/* $line]} {
        puts "[file tail [lindex $line 1]] 1"
    }
}
puts "body_tc1 [spreads_gen::evaluate [dict get $kit resbody tc1] {sw_sky130_fd_pr__res_xhigh_po_rs 2000.0}]"
""")
    assert {"parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_nom.spice",
            "ss.spice", "res_typical__cap_typical.spice"} <= set(values)
    assert float(values["body_tc1"]) == pytest.approx(-2.47e-3)


def test_spice_expressions_divide_as_reals(tmp_path):
    values = tcl_values(tmp_path, 'puts "half [spreads_gen::evaluate {{1/2+corner_factor*0}} {corner_factor 1}]"')
    assert float(values["half"]) == pytest.approx(0.5)


# REAL RUN
@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    folder = tmp_path_factory.mktemp("spreads")
    return tcl_values(folder, kit() + f"""
foreach point [spreads_gen::measure $kit $units {{{folder / "runs"}}} {{{{tt nom nom}}}}] {{
    foreach key {{wide narrow cap_f}} {{puts "[dict get $point temp]_$key [dict get $point $key]"}}
}}""")


def test_the_unit_at_tt_27_c_agrees_with_the_hand_value(nominal):
    assert float(nominal["27_narrow"]) / 1e3 == pytest.approx(hand_resistance_kohm(0.35, 8.5, 27.0), rel=0.01)
    assert float(nominal["27_wide"]) / 1e3 == pytest.approx(hand_resistance_kohm(0.69, 20.0, 27.0), rel=0.01)
    assert float(nominal["27_cap_f"]) * 1e15 == pytest.approx(hand_capacitance_ff(7.0, 7.0), rel=0.01)


@pytest.mark.parametrize("temp", [-40, 85])
def test_the_corrected_unit_follows_the_body_tc(nominal, temp):
    assert float(nominal[f"{temp}_narrow"]) / 1e3 == pytest.approx(hand_resistance_kohm(0.35, 8.5, temp), rel=0.01)
    assert float(nominal[f"{temp}_wide"]) / 1e3 == pytest.approx(hand_resistance_kohm(0.69, 20.0, temp), rel=0.01)


# GENERATED TABLE
def test_the_table_names_its_generator_and_brackets_nominal(tmp_path):
    assert OUTPUT.read_text().startswith("# Generated by design/spreads_gen.tcl")
    script = tmp_path / "table.tcl"
    script.write_text(f"""source {{{OUTPUT}}}
dict for {{name row}} $spreads::table {{puts "$name [dict get $row p_min] [dict get $row p_max]"}}
""")
    result = subprocess.run([tclsh(), str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {name: (float(low), float(high)) for name, low, high in map(str.split, result.stdout.splitlines())}
    assert set(rows) == {"rin1", "rdac1", "r2", "rdac2"}
    for low, high in rows.values():
        assert 0.5 < low < 1.0 < high < 2.0
