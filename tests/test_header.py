import os
import re
from pathlib import Path

import pytest

from retrace_rc.cells.header import HeaderError, load_header

LIB_DIR = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
TT = LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def header_copy(tmp_path, *edits):
    """The tt header with each (pattern, replacement) applied once, then a cell stub."""
    text = TT.read_text(encoding="utf-8")
    text = text[: re.search(r"^\s*cell \(", text, re.MULTILINE).start()]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count == 1, pattern
    path = tmp_path / "header.lib"
    path.write_text(text + '    cell ("sky130_fd_sc_hd__inv_1") {\n    }\n}\n', encoding="utf-8")
    return path


# SHIPPED HEADERS

def test_tt_header_gives_thresholds_and_units():
    header = load_header(TT)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit_s == 1e-9
    assert header.cap_unit_f == 1e-12
    assert (header.voltage_unit, header.current_unit) == ("1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1kohm")
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == 1.5
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    conditions = header.operating_conditions
    assert (conditions.name, conditions.voltage, conditions.process, conditions.temperature) == \
        ("tt_025C_1v80", 1.8, 1.0, 25.0)


@pytest.mark.parametrize("name, voltage, temperature", [
    ("sky130_fd_sc_hd__ss_100C_1v60", 1.6, 100.0),
    ("sky130_fd_sc_hd__ff_n40C_1v95", 1.95, -40.0),
])
def test_ss_and_ff_headers_load(name, voltage, temperature):
    header = load_header(LIB_DIR / f"{name}.lib")
    assert header.library == name
    assert (header.nom_voltage, header.nom_temperature) == (voltage, temperature)
    assert (header.operating_conditions.voltage, header.operating_conditions.temperature) == (voltage, temperature)


# FULL SWING

def test_full_swing_20_80():
    header = load_header(TT)
    # 1.5 ns between 20% and 80% is 0.6 of the swing, so the ramp lasts 2.5 ns
    assert header.full_swing(1.5e-9, "rise") == pytest.approx(2.5e-9, rel=1e-12, abs=0)
    assert header.full_swing(1.5e-9, "fall") == pytest.approx(2.5e-9, rel=1e-12, abs=0)


def test_full_swing_10_90_derate_half(tmp_path):
    path = header_copy(
        tmp_path,
        (r"slew_lower_threshold_pct_rise : 20\.0+;", "slew_lower_threshold_pct_rise : 10.0;"),
        (r"slew_upper_threshold_pct_rise : +80\.0+;", "slew_upper_threshold_pct_rise : 90.0;"),
        (r"slew_derate_from_library : 1\.0+;", "slew_derate_from_library : 0.5;"),
    )
    header = load_header(path)
    # 1.5 ns * 0.5 / 0.8
    assert header.full_swing(1.5e-9, "rise") == pytest.approx(0.9375e-9, rel=1e-12, abs=0)
    assert header.full_swing(1.5e-9, "fall") == pytest.approx(2.5e-9 * 0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, edge", [(1.5e-9, "both"), (0.0, "rise"), (-1e-12, "fall"), (float("nan"), "rise")])
def test_full_swing_rejects_bad_input(slew, edge):
    with pytest.raises(ValueError):
        load_header(TT).full_swing(slew, edge)


# MISSING AND GARBLED ATTRIBUTES

@pytest.mark.parametrize("name", [
    "slew_derate_from_library", "slew_upper_threshold_pct_fall", "input_threshold_pct_rise",
    "nom_voltage", "default_max_transition", "time_unit", "capacitive_load_unit", "pulling_resistance_unit",
])
def test_missing_attribute_is_named(tmp_path, name):
    path = header_copy(tmp_path, (rf"^\s*{name}\b.*\n", ""))
    with pytest.raises(HeaderError, match=rf"{re.escape(str(path))}: {name} is missing"):
        load_header(path)


def test_missing_operating_conditions_is_named(tmp_path):
    path = header_copy(tmp_path, (r'operating_conditions \("tt_025C_1v80"\)', 'operating_conditions ("tt_100C_1v80")'))
    with pytest.raises(HeaderError, match="operating_conditions has no group named 'tt_025C_1v80'"):
        load_header(path)


def test_missing_operating_voltage_is_named(tmp_path):
    path = header_copy(tmp_path, (r"^\s*voltage : 1\.80*;\n", ""))
    with pytest.raises(HeaderError, match="voltage is missing"):
        load_header(path)


@pytest.mark.parametrize("value", ["1.8x0", "1.8.0", "high", '"1.8"'])
def test_garbled_number_is_named(tmp_path, value):
    path = header_copy(tmp_path, (r"nom_voltage : 1\.80*;", f"nom_voltage : {value};"))
    with pytest.raises(HeaderError, match=rf"{re.escape(str(path))}: nom_voltage is not a number"):
        load_header(path)


def test_repeated_attribute_is_named(tmp_path):
    path = header_copy(tmp_path, (r"(nom_process : 1\.0+;)", r"\1\n    nom_process : 1.1;"))
    with pytest.raises(HeaderError, match="nom_process is given 2 times"):
        load_header(path)


def test_truncated_header_fails(tmp_path):
    text = TT.read_text(encoding="utf-8")
    path = tmp_path / "cut.lib"
    path.write_text(text[: text.index("nom_process")], encoding="utf-8")
    with pytest.raises(HeaderError, match="does not parse"):
        load_header(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(HeaderError, match="nokit"):
        load_header(tmp_path / "nokit.lib")


# UNITS

@pytest.mark.parametrize("text, seconds", [("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1ns", 1e-9)])
def test_time_units(tmp_path, text, seconds):
    path = header_copy(tmp_path, (r'time_unit : "1ns";', f'time_unit : "{text}";'))
    assert load_header(path).time_unit_s == seconds


@pytest.mark.parametrize("text", ["1xs", "2ns", "1us", "ns"])
def test_unknown_time_unit_fails(tmp_path, text):
    path = header_copy(tmp_path, (r'time_unit : "1ns";', f'time_unit : "{text}";'))
    with pytest.raises(HeaderError, match="time_unit has an unknown unit"):
        load_header(path)


def test_capacitance_unit_in_femtofarads(tmp_path):
    path = header_copy(tmp_path, (r'capacitive_load_unit\(1\.0+, "pf"\);', 'capacitive_load_unit(1, "ff");'))
    assert load_header(path).cap_unit_f == 1e-15


@pytest.mark.parametrize("value", ['1.0, "nf"', '0, "pf"', '"pf"'])
def test_bad_capacitance_unit_fails(tmp_path, value):
    path = header_copy(tmp_path, (r'capacitive_load_unit\(1\.0+, "pf"\);', f"capacitive_load_unit({value});"))
    with pytest.raises(HeaderError, match="capacitive_load_unit"):
        load_header(path)


def test_garbled_text_unit_fails(tmp_path):
    path = header_copy(tmp_path, (r'voltage_unit : "1V";', 'voltage_unit : "1mA";'))
    with pytest.raises(HeaderError, match="voltage_unit is not a valid unit"):
        load_header(path)


# THRESHOLD LIMITS

def test_slew_thresholds_just_apart_load(tmp_path):
    path = header_copy(
        tmp_path,
        (r"slew_lower_threshold_pct_fall : 20\.0+;", "slew_lower_threshold_pct_fall : 79.99;"),
    )
    assert load_header(path).full_swing(1e-9, "fall") == pytest.approx(1e-9 / 0.0001, rel=1e-6, abs=0)


@pytest.mark.parametrize("lower, upper", [(80.0, 80.0), (80.01, 80.0)])
def test_slew_thresholds_crossed_fail(tmp_path, lower, upper):
    path = header_copy(
        tmp_path,
        (r"slew_lower_threshold_pct_fall : 20\.0+;", f"slew_lower_threshold_pct_fall : {lower};"),
        (r"slew_upper_threshold_pct_fall : +80\.0+;", f"slew_upper_threshold_pct_fall : {upper};"),
    )
    with pytest.raises(HeaderError, match="slew_lower_threshold_pct_fall is not below"):
        load_header(path)


@pytest.mark.parametrize("value, good", [(100.0, True), (100.01, False), (0.0, True), (-0.01, False)])
def test_threshold_percent_range(tmp_path, value, good):
    path = header_copy(tmp_path, (r"input_threshold_pct_rise : 50\.0+;", f"input_threshold_pct_rise : {value};"))
    if good:
        assert load_header(path).input_threshold_pct_rise == value
    else:
        with pytest.raises(HeaderError, match="input_threshold_pct_rise is outside 0 to 100"):
            load_header(path)


@pytest.mark.parametrize("value, good", [(1e-6, True), (0.0, False), (-0.5, False)])
def test_derate_must_be_positive(tmp_path, value, good):
    path = header_copy(tmp_path, (r"slew_derate_from_library : 1\.0+;", f"slew_derate_from_library : {value};"))
    if good:
        assert load_header(path).slew_derate_from_library == value
    else:
        with pytest.raises(HeaderError, match="slew_derate_from_library is not positive"):
            load_header(path)
