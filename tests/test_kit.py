import re
from pathlib import Path

import pytest

from retrace_rc.cells import kit
from retrace_rc.cells.kit import KitError, LefPin, read_lef_cell

CASES = Path(__file__).parent / "cases" / "kit" / "cases.lef"


# NAMES

def test_full_and_short_names():
    assert kit.full_name("inv_1") == "sky130_fd_sc_hd__inv_1"
    assert kit.full_name("sky130_fd_sc_hd__inv_1") == "sky130_fd_sc_hd__inv_1"
    assert kit.short_name("sky130_fd_sc_hd__inv_1") == "inv_1"
    assert kit.short_name("inv_1") == "inv_1"


def test_empty_names_raise():
    with pytest.raises(KitError):
        kit.full_name("")
    with pytest.raises(KitError):
        kit.short_name("sky130_fd_sc_hd__")


# KIT PATHS

def test_kit_paths_exist():
    assert kit.kit_dir().name == "sky130_fd_sc_hd"
    assert kit.mag_dir().joinpath("sky130_fd_sc_hd__inv_1.mag").is_file()
    assert kit.lef_path().is_file()
    assert kit.models_path().is_file()
    assert kit.magicrc().is_file()
    with_suffix = kit.shipped_lib("sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert with_suffix == kit.shipped_lib("sky130_fd_sc_hd__tt_025C_1v80")
    assert with_suffix.is_file()


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_dir("nokit")


def test_missing_shipped_lib_raises():
    with pytest.raises(KitError, match="shipped Liberty"):
        kit.shipped_lib("sky130_fd_sc_hd__tt_999C_9v99")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.pdk_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.lef_path()


def test_empty_pdk_root_raises(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_pdk_root_not_a_folder_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.pdk_root()


@pytest.mark.parametrize("path", [kit.kit_dir, kit.mag_dir, kit.lef_path, kit.models_path, kit.magicrc])
def test_pdk_root_without_the_kit_is_named(monkeypatch, tmp_path, path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(f"kit 'sky130A' not found under PDK_ROOT ({tmp_path})")):
        path()


# KIT LEF

def test_inv_1_from_kit_lef():
    cell = read_lef_cell("inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert (cell.width_um, cell.height_um) == (1.38, 2.72)
    assert cell.area == pytest.approx(3.7536, rel=1e-12, abs=0)
    assert {(pin.name, pin.direction, pin.use) for pin in cell.pins} == {
        ("A", "input", "signal"),
        ("Y", "output", "signal"),
        ("VPWR", "inout", "power"),
        ("VGND", "inout", "ground"),
        ("VPB", "inout", "power"),
        ("VNB", "inout", "ground"),
    }


def test_clock_pin_reads_as_signal():
    pins = {pin.name: pin for pin in read_lef_cell("dfxtp_1").pins}
    assert pins["CLK"] == LefPin("CLK", "input", "signal")
    assert pins["Q"] == LefPin("Q", "output", "signal")


def test_made_up_cell_raises():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_999"):
        read_lef_cell("inv_999")


def test_missing_lef_raises(tmp_path):
    with pytest.raises(KitError, match="cannot read LEF"):
        read_lef_cell("inv_1", tmp_path / "absent.lef")


def test_case_lef_blocks_and_defaults():
    cell = read_lef_cell("case_ok", CASES)
    assert cell.area == pytest.approx(1.84 * 2.72, rel=1e-12, abs=0)
    assert [(pin.name, pin.direction, pin.use) for pin in cell.pins] == [
        ("A", "input", "signal"),
        ("CLK", "input", "signal"),
        ("Z", "output", "signal"),
        ("VGND", "inout", "ground"),
        ("VPWR", "inout", "power"),
    ]


@pytest.mark.parametrize("cell, reason", [
    ("case_nosize", "no SIZE"),
    ("case_garbledsize", "garbled SIZE"),
    ("case_zerosize", "not positive"),
    ("case_nodirection", "no DIRECTION"),
    ("case_baduse", "unknown USE"),
    ("case_twopins", "appear twice"),
    ("case_nopins", "no PIN"),
    ("case_badpinend", "wrong END"),
    ("case_noend", "no END"),
])
def test_garbled_lef_cells_raise(cell, reason):
    with pytest.raises(KitError, match=reason):
        read_lef_cell(cell, CASES)
