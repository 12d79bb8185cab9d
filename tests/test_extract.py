import pickle
from pathlib import Path

import pytest

from retrace_rc.cells.extract import (ExtractionError, check_log, check_netlist, extract, extract_all,
                                      spice_number)
from retrace_rc.cells.kit import read_lef_cell

CASES = Path(__file__).parent / "cases" / "extract"
INV_PORTS = {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}


@pytest.fixture(scope="module")
def inv_1():
    return read_lef_cell("inv_1")


def subckt_line(path: Path) -> list[str]:
    return next(line.split() for line in path.read_text().splitlines() if line.startswith(".subckt"))


# MAGIC RUNS

def test_inv_1_both_recipes(tmp_path, inv_1):
    netlists = extract_all(["inv_1"], tmp_path, jobs=2)
    assert netlists == {("inv_1", "c"): tmp_path / "sky130_fd_sc_hd__inv_1.spice", ("inv_1", "rc"): tmp_path / "sky130_fd_sc_hd__inv_1.rc.spice"}
    assert (tmp_path / "sky130_fd_sc_hd__inv_1.magic.log").is_file()
    assert (tmp_path / "sky130_fd_sc_hd__inv_1.rc.magic.log").is_file()

    for recipe, netlist in (("c", tmp_path / "sky130_fd_sc_hd__inv_1.spice"), ("rc", tmp_path / "sky130_fd_sc_hd__inv_1.rc.spice")):
        words = subckt_line(netlist)
        assert words[1] == "sky130_fd_sc_hd__inv_1"
        assert set(words[2:]) == INV_PORTS
        counts = check_netlist("inv_1", recipe, netlist.read_text(), inv_1, res_ext_written=True)
        assert counts["devices"] == 2
        assert counts["capacitors"] > 0
        if recipe == "c":
            assert counts["resistors"] == 0
        else:
            assert counts["resistors"] > 0

    # Only the netlists and logs are left in the output folder.
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "sky130_fd_sc_hd__inv_1.magic.log", "sky130_fd_sc_hd__inv_1.rc.magic.log", "sky130_fd_sc_hd__inv_1.rc.spice", "sky130_fd_sc_hd__inv_1.spice"]


def test_unknown_cell_fails_and_clears_old_netlist(tmp_path):
    stale = tmp_path / "sky130_fd_sc_hd__nocell_1.rc.spice"
    stale.write_text("* left from an earlier run\n")
    with pytest.raises(ExtractionError) as caught:
        extract("nocell_1", tmp_path, "rc")
    assert caught.value.cell == "nocell_1"
    assert caught.value.recipe == "rc"
    assert "couldn't" in caught.value.reason.lower()
    assert not stale.exists()
    assert (tmp_path / "sky130_fd_sc_hd__nocell_1.rc.magic.log").is_file()


def test_extract_all_names_every_failure(tmp_path):
    with pytest.raises(ExtractionError, match="1 of 1 extractions failed") as caught:
        extract_all(["nocell_1"], tmp_path, recipes=("c",), jobs=1)
    assert "nocell_1 (c extraction)" in str(caught.value)
    first = str(caught.value).splitlines()[0]
    assert "first nocell_1 (c extraction): " in first and "couldn't" in first.lower()


def test_safety_time_out_fails(tmp_path):
    with pytest.raises(ExtractionError, match="time-out"):
        extract("inv_1", tmp_path, "c", timeout_s=0.001)
    assert not (tmp_path / "sky130_fd_sc_hd__inv_1.spice").exists()


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="not found on PATH"):
        extract("inv_1", tmp_path, "c")


def test_unknown_recipe_fails(tmp_path):
    with pytest.raises(ExtractionError, match="unknown recipe"):
        extract("inv_1", tmp_path, "lc")


def test_bad_job_counts_raise(tmp_path):
    with pytest.raises(ValueError, match="jobs"):
        extract_all(["inv_1"], tmp_path, jobs=0)
    with pytest.raises(ValueError, match="no cell"):
        extract_all([], tmp_path)


def test_error_survives_process_pool():
    error = pickle.loads(pickle.dumps(ExtractionError("inv_1", "rc", "no .subckt")))
    assert (error.cell, error.recipe, error.reason) == ("inv_1", "rc", "no .subckt")
    assert str(error) == "inv_1 (rc extraction): no .subckt"


# POST-CHECKS

@pytest.mark.parametrize("name", ["inv_1.spice", "ports_reordered.spice", "y_one_cap.spice", "continued.spice"])
def test_good_c_netlists_pass(name, inv_1):
    counts = check_netlist("inv_1", "c", (CASES / name).read_text(), inv_1, res_ext_written=False)
    assert counts["devices"] == 2


def test_good_rc_netlist_passes(inv_1):
    counts = check_netlist("inv_1", "rc", (CASES / "inv_1.rc.spice").read_text(), inv_1, res_ext_written=True)
    assert counts == {"devices": 2, "resistors": 11, "capacitors": 24}


@pytest.mark.parametrize("name, recipe, reason", [
    ("no_subckt.spice", "c", "no .subckt"),
    ("empty.spice", "c", "no .subckt"),
    ("two_subckts.spice", "c", "2 .subckt"),
    ("wrong_name.spice", "c", "named sky130_fd_sc_hd__inv_2"),
    ("port_missing.spice", "c", "missing: Y"),
    ("port_extra.spice", "c", "not in LEF: W"),
    ("port_repeated.spice", "c", "repeated"),
    ("y_without_cap.spice", "c", "without a capacitor: Y"),
    ("y_zero_cap.spice", "c", "without a capacitor: Y"),
    ("garbled_value.spice", "c", "not a SPICE number"),
    ("negative_cap.spice", "c", "negative capacitor"),
    ("unknown_element.spice", "c", "not understood"),
    ("no_ends.spice", "c", "inside a .subckt"),
    ("no_device.spice", "c", "no device"),
    ("rc_a_without_res.spice", "rc", "without a resistor: A"),
    ("rc_zero_res.spice", "rc", "resistor of 0 ohm"),
])
def test_bad_netlists_fail(name, recipe, reason, inv_1):
    with pytest.raises(ExtractionError, match=reason) as caught:
        check_netlist("inv_1", recipe, (CASES / name).read_text(), inv_1, res_ext_written=True)
    assert str(caught.value).startswith(f"inv_1 ({recipe} extraction): ")


def test_rc_without_res_ext_fails(inv_1):
    with pytest.raises(ExtractionError, match=r"\.res\.ext"):
        check_netlist("inv_1", "rc", (CASES / "inv_1.rc.spice").read_text(), inv_1, res_ext_written=False)


def test_c_netlist_fails_the_rc_check(inv_1):
    with pytest.raises(ExtractionError, match="without a resistor: A, Y"):
        check_netlist("inv_1", "rc", (CASES / "inv_1.spice").read_text(), inv_1, res_ext_written=True)


def test_clean_log_passes():
    check_log("inv_1", "c", (CASES / "clean.magic.txt").read_text())


@pytest.mark.parametrize("name, line", [
    ("error.magic.txt", "Error while reading"),
    ("couldnt_find.magic.txt", "Couldn't find def"),
    ("couldnt_read.magic.txt", "couldn't be read"),
])
def test_bad_logs_fail(name, line):
    with pytest.raises(ExtractionError, match=line):
        check_log("inv_1", "rc", (CASES / name).read_text())


# NUMBERS

def test_spice_numbers():
    assert spice_number("0.01774f") == pytest.approx(1.774e-17, rel=1e-12, abs=0)
    assert spice_number("1.5meg") == pytest.approx(1.5e6, rel=1e-12, abs=0)
    assert spice_number("158.667") == pytest.approx(158.667, rel=1e-12, abs=0)
    assert spice_number("2e-3k") == pytest.approx(2.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "0.13x01f", "1e999", "nan"])
def test_garbled_spice_numbers_raise(text):
    with pytest.raises(ValueError):
        spice_number(text)


# CANONICAL ORDER
def test_two_orders_of_the_same_parasitics_give_one_netlist():
    from retrace_rc.cells.extract import canonical

    head = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    first = head + "C0 Y VPB 0.01774f\nC1 A VPB 0.04506f\nR0 A A.n0 12.5\n.ends\n"
    second = head + "R7 A A.n0 12.5\nC5 A VPB 0.04506f\nC9 Y VPB 0.01774f\n.ends\n"
    assert canonical(first) == canonical(second)
    lines = canonical(first).splitlines()
    assert lines[:2] == head.splitlines()
    assert lines[2:] == ["R0 A A.n0 12.5", "C0 A VPB 0.04506f", "C1 Y VPB 0.01774f", ".ends"]


def test_an_unclosed_subcircuit_fails_the_canonical_order():
    from retrace_rc.cells.extract import canonical

    with pytest.raises(ValueError):
        canonical(".subckt sky130_fd_sc_hd__inv_1 A Y\nC0 A Y 1f\n")
