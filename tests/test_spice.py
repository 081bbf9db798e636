from pathlib import Path

import pytest

from mocra import spice
from mocra.spice import MeasureError

FIGURES = ("vth_v", "gm_id_per_v", "ron_078_ohm", "ron_054_ohm", "vth_lin_v")
MIRROR_FIGURES = ("vth_v", "gm_id_per_v")

GOOD = """vth_v = 0.550937
gm_id_per_v = 17.1854
ron_078_ohm = 4239.06
ron_054_ohm = 128104
vth_lin_v = 0.607459
"""


# FIGURE FILES
def test_every_figure_is_read():
    figures = spice.parse_figures(GOOD, FIGURES)
    assert figures == {"vth_v": 0.550937, "gm_id_per_v": 17.1854, "ron_078_ohm": 4239.06,
                       "ron_054_ohm": 128104.0, "vth_lin_v": 0.607459}


@pytest.mark.parametrize("value", ["", "nan", "inf", "1_0", "0.55V", "0.5.5", "Error: &vth: no such variable."])
def test_a_value_that_is_no_number_fails(value):
    text = GOOD.replace("vth_v = 0.550937", f"vth_v = {value}")
    with pytest.raises(MeasureError, match="vth_v"):
        spice.parse_figures(text, FIGURES)


def test_a_garbled_line_fails():
    text = GOOD.replace("gm_id_per_v = 17.1854", "gm_id_per_v 17.1854")
    with pytest.raises(MeasureError, match="garbled"):
        spice.parse_figures(text, FIGURES)


def test_a_missing_figure_fails():
    text = GOOD.replace("ron_054_ohm = 128104\n", "")
    with pytest.raises(MeasureError, match="ron_054_ohm"):
        spice.parse_figures(text, FIGURES)


def test_an_empty_file_fails():
    with pytest.raises(MeasureError, match="no figure"):
        spice.parse_figures("", FIGURES)


def test_a_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        spice.parse_figures(GOOD + "vth_v = 0.5\n", FIGURES)


def test_a_figure_the_leaf_does_not_have_fails():
    with pytest.raises(MeasureError, match="unexpected"):
        spice.parse_figures(GOOD, MIRROR_FIGURES)


def test_an_unknown_parameter_fails():
    assert spice.evaluate("{1.2025E-8-sw_polycd}", {"sw_polycd": 5.5e-9}) == pytest.approx(6.525e-9)
    with pytest.raises(MeasureError, match="sw_activecd"):
        spice.evaluate("{2.6E-8+sw_activecd}", {})


def test_a_size_with_a_unit_suffix_is_read():
    assert spice.spice_number("2u") == pytest.approx(2e-6)
    assert spice.spice_number("0.5") == 0.5
    with pytest.raises(MeasureError):
        spice.spice_number("w")


# SIGNOFF COMMAND BENCHES
HANDED = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "ss",
          "SIGNOFF_DIR": "/run", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_PROCESS": "ss",
          "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}


@pytest.fixture(autouse=True)
def header_file(monkeypatch, tmp_path):
    """The header that HANDED names, as signoff writes it."""
    header = tmp_path / "header.spice"
    header.write_text("* ss temp=-40\n")
    monkeypatch.setitem(HANDED, "SIGNOFF_HEADER", str(header))
    return header


def test_a_signoff_run_is_read_from_its_variables(header_file):
    run = spice.signoff_run(HANDED)
    assert run.header == f'.include "{header_file}"'
    assert (run.vdd, run.temp_c) == (1.08, -40.0)
    assert (run.netlist, run.folder) == (Path("/run/cells.spice"), Path("/run"))
    assert run.where == "ss, -40 C" and not run.typical
    assert run.process == "ss"


@pytest.mark.parametrize("change, typical", [
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "nom", "SIGNOFF_CAP": "typ"}, True),
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27.5", "SIGNOFF_RES": "nom", "SIGNOFF_CAP": "nom"}, False),
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "nom", "SIGNOFF_CAP": "low"}, False),
    ({"SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "nom", "SIGNOFF_CAP": "nom"}, False),
])
def test_only_tt_at_27_c_with_nominal_passives_is_typical(change, typical):
    assert spice.signoff_run(HANDED | change).typical is typical


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "-1.2", "the supply -1.2 V is outside"), ("SIGNOFF_VDD", "0", "the supply 0 V is outside"),
    ("SIGNOFF_VDD", "1.99", "the supply 1.99 V is outside"), ("SIGNOFF_VDD", "nan", "the supply nan V is outside"),
    ("SIGNOFF_TEMP", "-500", "the temperature -500 C is outside"), ("SIGNOFF_TEMP", "151", "the temperature 151 C"),
    ("SIGNOFF_PROCESS", "nokit", "the transistor corner 'nokit' is none of the kit's"),
    ("SIGNOFF_HEADER", "/nokit/header.spice", "header /nokit/header.spice does not exist"),
])
def test_an_operating_point_off_the_kit_is_refused(name, value, message):
    with pytest.raises(MeasureError, match=message):
        spice.signoff_run(HANDED | {name: value})


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.98"), ("SIGNOFF_VDD", "0.5"), ("SIGNOFF_TEMP", "-55"),
                                         ("SIGNOFF_TEMP", "150"), ("SIGNOFF_PROCESS", "fs")])
def test_an_operating_point_at_the_kits_bounds_is_taken(name, value):
    assert spice.signoff_run(HANDED | {name: value}).process == (value if name == "SIGNOFF_PROCESS" else "ss")


def test_a_kit_root_without_the_kit_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="holds no sky130A kit"):
        spice.kit_library(tmp_path / "nokit")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        spice.kit_library("")


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_HEADER", None, "signoff left SIGNOFF_HEADER unset"), ("SIGNOFF_DIR", "", "signoff left SIGNOFF_DIR unset"),
    ("SIGNOFF_VDD", None, "signoff left SIGNOFF_VDD unset"), ("SIGNOFF_TEMP", "cold", "SIGNOFF_TEMP is no number"),
    ("SIGNOFF_PROCESS", None, "signoff left SIGNOFF_PROCESS unset"),
])
def test_a_missing_or_garbled_variable_fails(name, value, message):
    environment = {key: text for key, text in HANDED.items() if key != name}
    if value is not None:
        environment[name] = value
    with pytest.raises(MeasureError, match=message):
        spice.signoff_run(environment)
