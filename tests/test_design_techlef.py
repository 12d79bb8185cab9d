import re

import pytest

from retrace_rc.design.techlef import TechLefError, read_corner, read_techlef, techlef_path


@pytest.fixture(scope="module")
def nominal():
    return techlef_path("tt").read_text()


def edited(tmp_path, text, old, new):
    assert old in text
    path = tmp_path / "edited.tlef"
    path.write_text(text.replace(old, new, 1))
    return path


# KIT FIGURES

def test_each_corner_reads_its_own_rc_corner():
    assert techlef_path("tt").name == "sky130_fd_sc_hd__nom.tlef"
    assert techlef_path("ss").name == "sky130_fd_sc_hd__max.tlef"
    assert techlef_path("ff").name == "sky130_fd_sc_hd__min.tlef"
    assert read_corner("ss").layers["met1"].rpersq > read_corner("tt").layers["met1"].rpersq > \
        read_corner("ff").layers["met1"].rpersq


def test_a_met1_section_matches_the_hand_calculation():
    # nom tech LEF, met1: RPERSQ 0.125, WIDTH 0.14, CPERSQDIST 25.7784E-6, EDGECAPACITANCE 40.567E-6
    resistance, capacitance = read_corner("tt").layers["met1"].section(10.0)
    assert resistance == pytest.approx(0.125 * 10.0 / 0.14, rel=1e-12, abs=0)
    assert capacitance == pytest.approx((25.7784e-6 * 0.14 * 10.0 + 2 * 40.567e-6 * 10.0) * 1e-12, rel=1e-12, abs=0)


def test_via_resistances_and_site_are_read():
    tech = read_corner("tt")
    assert tech.via_resistance == {"mcon": 9.30, "via": 4.50}
    assert (tech.site_width, tech.site_height) == (0.46, 2.72)


# GARBLED ATTRIBUTES

@pytest.mark.parametrize("old, new, message", [
    ("  RESISTANCE RPERSQ 0.125 ;\nEND met1", "END met1", "layer met1: no RESISTANCE RPERSQ"),
    ("  CAPACITANCE CPERSQDIST 16.9423E-6 ;", "  CAPACITANCE CPERSQDIST 16.9x23E-6 ;",
     "layer met2: CAPACITANCE CPERSQDIST is garbled"),
    ("  EDGECAPACITANCE 40.567E-6 ;", "", "layer met1: no EDGECAPACITANCE"),
    ("  EDGECAPACITANCE 37.759E-6 ;", "  EDGECAPACITANCE -37.759E-6 ;",
     "layer met2: EDGECAPACITANCE is -37.759E-6, which is not above zero"),
    ("  WIDTH 0.14 ;                     # Met1 1", "", "layer met1: no WIDTH"),
    ("  RESISTANCE 4.50 ;", "", "layer via: no RESISTANCE"),
    ("  RESISTANCE 9.30 ;", "  RESISTANCE 9.30 ohm ;", "layer mcon: RESISTANCE is garbled"),
    ("END met2", "END metal2", "LAYER met2 has no END met2"),
])
def test_a_missing_or_garbled_attribute_stops_with_layer_and_name(tmp_path, nominal, old, new, message):
    with pytest.raises(TechLefError, match=re.escape(message)):
        read_techlef(edited(tmp_path, nominal, old, new))


def test_a_missing_layer_stops(tmp_path, nominal):
    with pytest.raises(TechLefError, match="layer met2 not found"):
        read_techlef(edited(tmp_path, nominal.replace("END met2", "END metal2"), "LAYER met2\n", "LAYER metal2\n"))


def test_a_unit_other_than_picofarads_stops(tmp_path, nominal):
    with pytest.raises(TechLefError, match="UNITS CAPACITANCE PICOFARADS is not 1"):
        read_techlef(edited(tmp_path, nominal, "CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 1000 ;"))


def test_an_unknown_corner_and_a_missing_file_stop(tmp_path):
    with pytest.raises(TechLefError, match="corner 'typ' has no RC corner"):
        techlef_path("typ")
    with pytest.raises(TechLefError, match="cannot read tech LEF"):
        read_techlef(tmp_path / "absent.tlef")
