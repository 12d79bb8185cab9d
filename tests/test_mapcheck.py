import shutil
from pathlib import Path

import pytest

from retrace_rc.cells.mapcheck import MapError, MappingMiss, mapcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mapcheck"
# the small design before it held a register, for the libraries of combinational cells here
DESIGN = ROOT / "tests" / "cases" / "design" / "mapcheck.v"
REGISTERED = ROOT / "designs" / "mapcheck" / "mapcheck.v"
LIBRARY_CELLS = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_8"}


def test_design_maps_to_library_cells(tmp_path):
    counts = mapcheck(CASES / "mapping.lib", DESIGN, tmp_path)

    assert set(counts) <= LIBRARY_CELLS
    assert counts["sky130_fd_sc_hd__inv_1"] > 0
    assert counts["sky130_fd_sc_hd__nand2_1"] > 0
    assert all(isinstance(count, int) and count > 0 for count in counts.values())
    assert (tmp_path / "mapcheck.ys").is_file()


def test_the_register_maps_onto_dfxtp_1(tmp_path, working_library):
    counts = mapcheck(working_library, REGISTERED, tmp_path)
    assert counts["sky130_fd_sc_hd__dfxtp_1"] == 1
    assert "sky130_fd_sc_hd__sdfxtp_1" not in counts


def test_buffer_only_library_names_unmapped_cells(tmp_path):
    with pytest.raises(MapError) as error:
        mapcheck(CASES / "buffer_only.lib", DESIGN, tmp_path)

    message = str(error.value)
    assert "cells left unmapped" in message
    assert "$_" in message


def test_one_flop_left_unmapped(tmp_path):
    with pytest.raises(MapError) as error:
        mapcheck(CASES / "mapping.lib", CASES / "one_flop.v", tmp_path)

    message = str(error.value)
    assert "$_DFF_P_ (1)" in message
    assert "nand2_1" not in message


def test_two_cell_classes_rejected_by_abc(tmp_path):
    with pytest.raises(MapError, match="only 2 cell classes"):
        mapcheck(CASES / "no_buffer.lib", DESIGN, tmp_path)


def test_garbled_library_gives_yosys_message(tmp_path):
    with pytest.raises(MapError, match="Syntax error in liberty file"):
        mapcheck(CASES / "garbled.lib", DESIGN, tmp_path)


def test_garbage_library_is_an_input_error_that_names_it(tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("garbage\n")
    with pytest.raises(MapError) as error:
        mapcheck(garbage, DESIGN, tmp_path / "work")
    assert not isinstance(error.value, MappingMiss)
    assert str(error.value).splitlines()[0] == f"Yosys read no cells from {garbage}"


def test_library_that_does_not_parse_is_an_input_error_whose_first_line_says_why(tmp_path):
    with pytest.raises(MapError) as error:
        mapcheck(CASES / "garbled.lib", DESIGN, tmp_path)
    assert not isinstance(error.value, MappingMiss)
    assert str(error.value).splitlines()[0] == \
        f"Yosys stopped on {CASES / 'garbled.lib'} with {DESIGN}: ERROR: Syntax error in liberty file on line 6."


@pytest.mark.parametrize("library, design", [
    ("buffer_only.lib", DESIGN),
    ("no_buffer.lib", DESIGN),
    ("mapping.lib", CASES / "one_flop.v"),
    ("mapping.lib", CASES / "two_drivers.v"),
])
def test_a_design_that_does_not_map_is_a_miss(tmp_path, library, design):
    with pytest.raises(MappingMiss):
        mapcheck(CASES / library, design, tmp_path)


def test_missing_library(tmp_path):
    with pytest.raises(MapError, match="missing.lib"):
        mapcheck(tmp_path / "missing.lib", DESIGN, tmp_path / "work")


def test_missing_design(tmp_path):
    with pytest.raises(MapError, match="absent.v"):
        mapcheck(CASES / "mapping.lib", tmp_path / "absent.v", tmp_path / "work")


def test_design_without_cells(tmp_path):
    with pytest.raises(MapError, match="no cells"):
        mapcheck(CASES / "mapping.lib", CASES / "wire_only.v", tmp_path)


def test_missing_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MapError, match="yosys is not on PATH"):
        mapcheck(CASES / "mapping.lib", DESIGN, tmp_path / "work")


def test_stale_netlist_not_read(tmp_path):
    mapcheck(CASES / "mapping.lib", DESIGN, tmp_path)
    with pytest.raises(MapError):
        mapcheck(CASES / "garbled.lib", DESIGN, tmp_path)
    assert not (tmp_path / "netlist.json").exists()


def test_yosys_warning_fails(tmp_path):
    with pytest.raises(MapError, match="multiple conflicting drivers"):
        mapcheck(CASES / "mapping.lib", CASES / "two_drivers.v", tmp_path)


def _fake_yosys(folder, body):
    folder.mkdir()
    program = folder / "yosys"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return folder


def test_hung_yosys_is_killed_and_fails(tmp_path, monkeypatch):
    sleep = shutil.which("sleep")
    monkeypatch.setenv("PATH", str(_fake_yosys(tmp_path / "bin", f"{sleep} 30")))
    monkeypatch.setattr("retrace_rc.cells.mapcheck.TIMEOUT_S", 1)
    with pytest.raises(MapError, match="and was killed"):
        mapcheck(CASES / "mapping.lib", DESIGN, tmp_path / "work")


def test_silent_yosys_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(_fake_yosys(tmp_path / "bin", "exit 0")))
    with pytest.raises(MapError, match="wrote no netlist.json"):
        mapcheck(CASES / "mapping.lib", DESIGN, tmp_path / "work")
