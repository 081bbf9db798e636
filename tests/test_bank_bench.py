import math
import os
import re
import shutil
from dataclasses import replace

import pytest

from limits import bound
from mocra.benches import bank_bench
from mocra.benches.bank_bench import CODES, DRIVES, Bank
from mocra.spice import MeasureError, library

VDD = 1.2
VCM = VDD / 4
DRIVE_V = {"ac": 0.01, "high": VDD - VCM, "low": -VCM}
PULSE = ("high", "low")

# HAND BANK
# Every switch is a quarter of its segment, so a closed segment reads a fifth
# of its value and each code takes 80 Ohm off: 13100 - 80 * code.
PARTS_OHM = (10000.0, 1600.0, 800.0, 400.0, 200.0, 100.0)   # f, s16, s8, s4, s2, s1
SEGMENT_OHM = {bit: PARTS_OHM[5 - bit] for bit in range(5)}
HAND_OHM = tuple(13100.0 - 80.0 * code for code in range(CODES))
TABLE_OHM = tuple(11700.0 if code == 16 else HAND_OHM[code] for code in range(CODES))
BANKS = [Bank("trim_in1", False, 11820.0, 16, TABLE_OHM), Bank("trim_dac1", True, 11820.0, 16, TABLE_OHM),
         Bank("trim_2", False, 11820.0, 16, TABLE_OHM), Bank("trim_dac2", True, 11820.0, 16, TABLE_OHM)]
INPUT, DAC = BANKS[0], BANKS[1]


def switches(extra=(), ohm=()):
    """extra: Ohm added to every closed switch at (code, drive); ohm: one switch's Ohm at (code, drive, bit)."""
    extra, ohm = dict(extra), dict(ohm)

    def switch(code, drive, bit):
        return ohm.get((code, drive, bit), SEGMENT_OHM[bit] / 4 + extra.get((code, drive), 0.0))
    return switch


def everywhere(ohm):
    return {(code, drive): ohm for code in range(CODES) for drive in PULSE}


def point_lines(bank, parts=PARTS_OHM, switch=switches()):
    lines = []
    for code in range(CODES):
        for drive in DRIVES:
            ohms = list(parts)
            for bit in bank_bench.closed_bits(code):
                ohms[5 - bit] = 1.0 / (1.0 / parts[5 - bit] + 1.0 / switch(code, drive, bit))
            current = DRIVE_V[drive] / sum(ohms)
            volts = " ".join(repr(current * ohm) for ohm in ohms)
            lines.append(f"point {bank.name} {code} {drive} {current!r} {volts}")
    return lines


def figures(bank=DAC, **options):
    return bank_bench.bank_figures(bank, bank_bench.read_points("\n".join(point_lines(bank, **options)), [bank]))


def printed(bank, result, name):
    text = bank_bench.report(bank, result, "tt, 27 C")
    return float(re.search(rf"^{name} = (\S+)$", text, re.MULTILINE).group(1))


# HAND FIGURES
def test_the_hand_bank_reads_its_hand_figures():
    result = figures(switch=switches(everywhere(10.0)))
    assert result.resistance_ohm == pytest.approx(HAND_OHM, rel=1e-9)
    assert result.step_min_pct == pytest.approx(100 * 80 / 13020, rel=1e-6)
    assert result.step_max_pct == pytest.approx(100 * 80 / 10620, rel=1e-6)
    assert result.nominal_error_pct == pytest.approx(100 * (11820 / 11700 - 1), rel=1e-6)
    assert result.switch_max_kohm == pytest.approx(0.41, rel=1e-6)
    assert result.pulse_excess_pct == pytest.approx(100 * 5 * 10 / 10620, rel=1e-6)
    assert result.worst_code == 31


def test_a_bank_without_the_pulse_reads_the_ac_switches_only():
    result = figures(INPUT, switch=switches(everywhere(10.0)))
    assert result.switch_max_kohm == pytest.approx(0.4, rel=1e-6)
    assert math.isnan(result.pulse_excess_pct)
    assert "pulse_excess_pct" not in bank_bench.report(INPUT, result, "tt, 27 C")


# LIMITS
def limit_options(figure, value):
    if figure == "pulse_excess_pct":
        return {"switch": switches(everywhere(value / 100 * 10620 / 5))}
    if figure == "switch_max_kohm":
        return {"switch": switches(ohm={(code, drive, 4): 1000 * value for code in range(CODES) for drive in DRIVES})}
    if figure == "step_min_pct":
        return {"parts": (8000 / value - 3020,) + PARTS_OHM[1:]}
    if figure == "step_max_pct":
        return {"parts": (8000 / value - 620,) + PARTS_OHM[1:]}
    return {"bank": replace(DAC, table_ohm=TABLE_OHM[:16] + (11820 / (1 + value / 100),) + TABLE_OHM[17:])}


@pytest.mark.parametrize("figure, row, side", [
    ("pulse_excess_pct", "bank_pulse_excess", "max"), ("switch_max_kohm", "bank_switch", "max"),
    ("step_min_pct", "bank_monotone", "min"), ("step_max_pct", "bank_step", "max"),
    ("nominal_error_pct", "bank_nominal", "max"), ("nominal_error_pct", "bank_nominal", "min")])
@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_the_figure_is_true_on_both_sides_of_its_limit(figure, row, side, offset):
    limit = bound("signoff/trim.toml", row, side)
    value = limit + offset
    options = limit_options(figure, value)
    bank = options.pop("bank", DAC)
    result = figures(bank, **options)
    assert getattr(result, figure) == pytest.approx(value, rel=1e-6)
    assert (printed(bank, result, figure) - limit) * offset > 0


# WORST PICKS
@pytest.mark.parametrize("code, least, largest", [(3, 40 / 12900, 120 / 12780), (29, 40 / 10820, 120 / 10700)])
def test_a_raised_code_sets_the_least_and_largest_step(code, least, largest):
    # 150 Ohm across s1 reads 60 Ohm, 40 Ohm over the hand bank
    result = figures(INPUT, switch=switches(ohm={(code, "ac", 0): 150.0}))
    assert result.step_min_pct == pytest.approx(100 * least, rel=1e-6)
    assert result.step_max_pct == pytest.approx(100 * largest, rel=1e-6)


@pytest.mark.parametrize("extra, excess, worst", [
    ({(3, "high"): 12.0, (28, "high"): 6.0}, 2 * 12 / 12860, 3),
    ({(3, "high"): 6.0, (28, "high"): 12.0}, 3 * 12 / 10860, 28),
    ({(3, "low"): 12.0, (28, "low"): 6.0}, 2 * 12 / 12860, 3),
    ({(28, "high"): 12.0, (28, "low"): 6.0}, 3 * 12 / 10860, 28),
    ({(28, "high"): 6.0, (28, "low"): 12.0}, 3 * 12 / 10860, 28),
])
def test_the_worst_pulse_excess_is_picked(extra, excess, worst):
    result = figures(switch=switches(extra))
    assert result.pulse_excess_pct == pytest.approx(100 * excess, rel=1e-6)
    assert result.worst_code == worst


@pytest.mark.parametrize("ohm", [
    {(1, "ac", 0): 900.0, (31, "ac", 0): 700.0},
    {(1, "ac", 0): 700.0, (31, "ac", 0): 900.0},
    {(5, "high", 0): 900.0, (5, "low", 0): 700.0},
    {(5, "high", 0): 700.0, (5, "low", 0): 900.0},
])
def test_the_largest_switch_is_picked(ohm):
    assert figures(switch=switches(ohm=ohm)).switch_max_kohm == pytest.approx(0.9, rel=1e-6)


# OPEN SWITCH
@pytest.mark.parametrize("drive", PULSE)
def test_a_switch_open_under_the_pulse_reads_a_huge_excess(drive):
    result = figures(switch=switches(ohm={(5, drive, 0): math.inf}))
    assert math.isfinite(result.pulse_excess_pct)
    assert result.pulse_excess_pct == pytest.approx(100 * (1e12 - 25) / 12700, rel=1e-6)
    assert result.worst_code == 5
    assert result.switch_max_kohm == pytest.approx(1e9)


def test_a_switch_open_at_every_drive_reads_a_huge_switch():
    result = figures(switch=switches(ohm={(5, drive, 0): math.inf for drive in DRIVES}))
    assert result.switch_max_kohm == pytest.approx(1e9)


# GARBLED POINTS
def token(line, index, text):
    tokens = line.split()
    tokens[index] = text
    return " ".join(tokens)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + ["point trim_in1 0 ac 1e-6"], "garbled point line"),
    (lambda lines: [token(lines[0], 0, "points")] + lines[1:], "garbled point line"),
    (lambda lines: [token(lines[0], 5, "0.1V")] + lines[1:], "no number"),
    (lambda lines: [token(lines[0], 5, "nan")] + lines[1:], "not finite"),
    (lambda lines: [token(lines[0], 4, "-inf")] + lines[1:], "not finite"),
    (lambda lines: lines + [lines[7]], "printed twice"),
    (lambda lines: lines[:200] + lines[201:], "1 points missing"),
    (lambda lines: lines + [token(lines[0], 1, "trim_3")], "no bench point"),
    (lambda lines: lines + [token(lines[0], 2, "32")], "no bench point"),
    (lambda lines: lines + [token(lines[0], 3, "mid")], "no bench point"),
    (lambda lines: lines + [token(lines[0], 2, "\u00b2")], "no bench point"),
])
def test_garbled_points_fail(edit, message):
    lines = [line for bank in BANKS for line in point_lines(bank)]
    with pytest.raises(MeasureError, match=message):
        bank_bench.read_points("\n".join(edit(lines)), BANKS)


@pytest.mark.parametrize("drive, message", [("ac", "no current flows"), ("high", "no current through")])
def test_zero_current_fails(drive, message):
    lines = [token(line, 4, "0") if line.startswith(f"point trim_dac1 7 {drive} ") else line for line in point_lines(DAC)]
    with pytest.raises(MeasureError, match=message):
        bank_bench.bank_figures(DAC, bank_bench.read_points("\n".join(lines), [DAC]))


# DESIGN VALUES
def values_text(banks):
    lines = ["fs_hz = 1024000"]
    for bank in banks:
        prefix = f"bank_{bank.name}_"
        lines += [f"{prefix}dac = {int(bank.dac)}", f"{prefix}value_ohm = {bank.value_ohm!r}",
                  f"{prefix}nominal_code = {bank.nominal_code}"]
        lines += [f"{prefix}code{code}_ohm = {ohm!r}" for code, ohm in enumerate(bank.table_ohm)]
    return "\n".join(lines) + "\n"


def test_the_values_file_gives_the_banks(tmp_path):
    (tmp_path / "dsm.values").write_text(values_text(BANKS))
    banks = bank_bench.banks_from(bank_bench.read_values(tmp_path / "dsm.values"))
    assert sorted(banks, key=lambda bank: bank.name) == sorted(BANKS, key=lambda bank: bank.name)


@pytest.mark.parametrize("edit, message", [
    (None, "no such design value file"),
    (lambda text: text + "bank_trim_2_dac 0\n", "garbled line"),
    (lambda text: text.replace("bank_trim_2_dac = 0", "bank_trim_2_dac = no"), "no number"),
    (lambda text: text.replace("bank_trim_dac2_code31_ohm", "bank_trim_dac2_code32_ohm"), "code31_ohm is missing"),
    (lambda text: text.replace("bank_trim_in1_nominal_code", "bank_trim_in1_nominal"), "nominal_code is missing"),
    (lambda text: "fs_hz = 1024000\n", "holds no bank"),
    (lambda text: text + "fs_hz = 2000000\n", "given twice"),
    (lambda text: text.replace("bank_trim_2_value_ohm = ", "bank_trim_2_value_ohm = nan\nfoo = "), "not finite"),
    (lambda text: text.replace("bank_trim_2_dac = 0", "bank_trim_2_dac = 2"), "not 0 or 1"),
    (lambda text: text.replace("bank_trim_in1_nominal_code = 16", "bank_trim_in1_nominal_code = 40"), "not a code"),
    (lambda text: text.replace("bank_trim_in1_nominal_code = 16", "bank_trim_in1_nominal_code = 16.7"), "not a code"),
    (lambda text: text.replace("bank_trim_in1_code4_ohm = ", "bank_trim_in1_code4_ohm = -"), "not positive"),
])
def test_missing_or_garbled_values_fail(tmp_path, edit, message):
    path = tmp_path / "dsm.values"
    if edit:
        path.write_text(edit(values_text(BANKS)))
    with pytest.raises(MeasureError, match=message):
        bank_bench.banks_from(bank_bench.read_values(path), path)


# MAIN
@pytest.mark.parametrize("arguments, environment, message", [
    ([], {"SIGNOFF_DIR": "/run", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "tt",
          "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}, "signoff left SIGNOFF_HEADER unset"),
    ([], {"PDK_ROOT": "/nokit"}, "PDK_ROOT /nokit holds no sky130A kit"),
    ([], {"PDK_ROOT": os.environ.get("PDK_ROOT", "")}, "alone, give --netlist"),
    ([], {"SIGNOFF_DIR": "/run", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
          "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_VDD": "-1.2", "SIGNOFF_TEMP": "27"},
     "the supply -1.2 V is outside"),
    ([], {"SIGNOFF_DIR": "/run", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "nokit",
          "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"},
     "the transistor corner 'nokit'"),
    ([], {"SIGNOFF_DIR": "/run", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
          "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "-500"},
     "the temperature -500 C is outside"),
])
def test_main_fails_in_one_line(tmp_path, capsys, arguments, environment, message):
    (tmp_path / "dsm.values").write_text(values_text(BANKS))
    assert bank_bench.main(arguments + ["--values", str(tmp_path / "dsm.values")], environment) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"bank_bench: {message}")
    assert output.err.count("\n") == 1


# DECK
def deck_states(text):
    sources, states = {}, []
    for line in text.splitlines():
        match = re.fullmatch(r"(v\S+) \S+ 0 dc (\S+)", line) or re.fullmatch(r"alter (v\S+) dc=(\S+)", line)
        if match:
            sources[match.group(1)] = float(match.group(2))
        elif line == "op":
            states.append(dict(sources))
    return states


@pytest.mark.parametrize("process, vdd, vgt", [("tt", 1.2, 1.6), ("ss", 1.08, 1.48), ("ff", 1.32, 1.57), ("ff", 1.08, 1.33)])
def test_the_gates_sit_at_the_lowest_vgt_of_the_corner(process, vdd, vgt):
    assert bank_bench.gate_level(process, vdd) == pytest.approx(vgt)


@pytest.mark.parametrize("process", ["sf", "FF", "", "nokit"])
def test_a_corner_without_a_vgt_level_fails(process):
    with pytest.raises(MeasureError, match="no VGT level"):
        bank_bench.gate_level(process, 1.2)


@pytest.mark.parametrize("vdd, vgt", [(1.08, 1.48), (1.2, 1.6), (1.32, 1.57)])
def test_the_deck_holds_every_code_and_drive(vdd, vgt):
    text = bank_bench.deck_text(BANKS, "* no models", "/run/cells.spice", vdd, 27.0, vgt)
    assert "set num_threads=1" in text.splitlines()
    states = deck_states(text)
    assert len(states) == 96
    vcm = vdd / 4
    far = {"ac": vcm + 0.01, "high": vdd, "low": 0.0}
    for index, state in enumerate(states):
        code, drive = index // 3, DRIVES[index % 3]
        for bank in BANKS:
            assert state[f"vvg_{bank.name}"] == pytest.approx(vcm)
            assert state[f"vfar_{bank.name}"] == pytest.approx(far[drive])
            for bit in range(5):
                assert state[f"vb{bit}_{bank.name}"] == pytest.approx(vgt if code >> bit & 1 else 0.0)


# NGSPICE RUN
RUN_PARTS_OHM = (20e3, 16e3, 8e3, 4e3, 2e3, 1e3)


def fake_netlist(names):
    nets = ("FAR", "n1", "n2", "n3", "n4", "n5", "VG")
    cards = []
    for name in names:
        cards.append(f".subckt {name} FAR VG B0 B1 B2 B3 B4 VSS")
        cards += [f"R{index} {nets[index]} {nets[index + 1]} {ohm:g}" for index, ohm in enumerate(RUN_PARTS_OHM)]
        cards += [f"XM{bit} {nets[5 - bit]} B{bit} {nets[6 - bit]} VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35"
                  for bit in range(5)]
        cards.append(f".ends {name}")
    return "\n".join(cards) + "\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the ngspice run"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    return root


def test_resistors_and_switches_read_back_through_ngspice(tmp_path):
    header = f'.lib "{library(pdk_root())}" tt'
    (tmp_path / "banks.spice").write_text(fake_netlist(bank.name for bank in BANKS))
    results = bank_bench.run(BANKS, tmp_path / "banks.spice", header, VDD, 27.0, tmp_path / "run", "tt")
    assert (tmp_path / "run" / "bank_table.txt").exists()
    assert (tmp_path / "run" / "bank.sp").read_text().splitlines()[0].endswith(f"VGT {VDD + 0.4:g} V")

    # Every switch sits near VCM at the AC reading, so the largest of them stands for all five at code 31.
    switch = 1000 * results["trim_in1"].switch_max_kohm
    closed = sum(ohm * switch / (ohm + switch) for ohm in RUN_PARTS_OHM[1:])
    for bank in BANKS:
        result = results[bank.name]
        assert result.resistance_ohm[0] == pytest.approx(sum(RUN_PARTS_OHM), rel=1e-4)
        assert result.resistance_ohm[31] == pytest.approx(RUN_PARTS_OHM[0] + closed, rel=1e-3)
        assert result.switch_max_kohm < 1.0
        assert math.isfinite(result.pulse_excess_pct) == bank.dac


def test_a_run_away_from_tt_says_that_the_hand_check_did_not_run(tmp_path, capsys):
    (tmp_path / "banks.spice").write_text(fake_netlist(bank.name for bank in BANKS))
    (tmp_path / "header.spice").write_text(f'.lib "{library(pdk_root())}" ss\n')
    (tmp_path / "dsm.values").write_text(values_text(BANKS))
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": str(tmp_path / "banks.spice"),
                   "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}
    assert bank_bench.main(["--values", str(tmp_path / "dsm.values")], environment) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("hand check of code 0: not run at ss, -40 C, VGT 1.48 V, only at tt, 27 C with res and cap "
                        "nominal")
