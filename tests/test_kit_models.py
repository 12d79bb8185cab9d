import json
import re
from pathlib import Path

import pytest

from retrace_rc.cells import kit_models

CASES = Path(__file__).resolve().parent / "cases" / "kit_models"
HEADER = ",".join(kit_models.COLUMNS)
INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"


def _csv(tmp_path, rows, header=HEADER, name="reference.tt.csv"):
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in [header, *rows] if line is not None))
    return path


def _report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return path


@pytest.fixture
def case():
    return kit_models.read_reference(CASES / "reference.tt.csv")


# EDGES AND ERRORS

def test_every_table_has_its_edge_and_kind(case):
    seen = {(entry.table, entry.timing_type): (entry.edge, entry.constraint) for entry in case.entries}
    assert seen[("cell_rise", "combinational")] == ("rise", False)
    assert seen[("rise_transition", "rising_edge")] == ("rise", False)
    assert seen[("cell_fall", "rising_edge")] == ("fall", False)
    assert seen[("fall_transition", "combinational")] == ("fall", False)
    assert seen[("rise_constraint", "setup_rising")] == ("rise", True)
    assert seen[("fall_constraint", "hold_rising")] == ("fall", True)
    assert seen[("rise_constraint", "min_pulse_width")] == ("rise", True)


def test_error_is_ours_less_the_kits_over_the_kits_magnitude(case):
    errors = {(entry.cell, entry.timing_type, entry.table, entry.index): entry.error_pct for entry in case.entries}
    assert errors[(INV, "combinational", "cell_rise", (0, 0))] == pytest.approx(10.0, rel=1e-12, abs=0)
    assert errors[(INV, "combinational", "cell_rise", (0, 1))] == pytest.approx(-20.0, rel=1e-12, abs=0)
    assert errors[(DFF, "setup_rising", "rise_constraint", (0, 1))] == pytest.approx(25.0, rel=1e-12, abs=0)
    assert errors[(DFF, "hold_rising", "rise_constraint", (0, 0))] == pytest.approx(-20.0, rel=1e-12, abs=0)
    assert errors[(DFF, "min_pulse_width", "fall_constraint", (0,))] == pytest.approx(-5.0, rel=1e-12, abs=0)


# MEDIANS

def test_medians_by_cell_and_half_against_hand_figures(case):
    summary = kit_models.summarise(case)
    timing, constraints = summary.timing, summary.constraints

    inv, dff = timing.cells[INV], timing.cells[DFF]
    assert (inv.rise.entries, inv.rise.pct) == (3, pytest.approx(20.0, rel=1e-12, abs=0))
    assert (inv.fall.entries, inv.fall.pct) == (4, pytest.approx(10.0, rel=1e-12, abs=0))
    assert (inv.both.entries, inv.both.pct) == (7, pytest.approx(10.0, rel=1e-12, abs=0))
    assert (dff.rise.entries, dff.rise.pct) == (2, pytest.approx(30.0, rel=1e-12, abs=0))
    assert (dff.fall.entries, dff.fall.pct) == (2, pytest.approx(7.5, rel=1e-12, abs=0))
    assert (dff.both.entries, dff.both.pct) == (4, pytest.approx(15.0, rel=1e-12, abs=0))

    assert timing.overall.rise.pct == pytest.approx(20.0, rel=1e-12, abs=0)
    assert timing.overall.fall.pct == pytest.approx(10.0, rel=1e-12, abs=0)
    assert (timing.overall.both.entries, timing.overall.both.pct) == (11, pytest.approx(10.0, rel=1e-12, abs=0))

    assert list(constraints.cells) == [DFF]
    assert constraints.overall.rise.pct == pytest.approx(20.0, rel=1e-12, abs=0)
    assert constraints.overall.fall.pct == pytest.approx(10.0, rel=1e-12, abs=0)
    overall = constraints.overall.both
    assert (overall.entries, overall.pct) == (7, pytest.approx(20.0, rel=1e-12, abs=0))


def test_a_file_without_constraints_has_an_empty_constraint_group(tmp_path):
    path = _csv(tmp_path, [f"{INV},A-Y,combinational,cell_rise,0 0,110,100"])
    summary = kit_models.summarise(kit_models.read_reference(path))
    assert summary.constraints.overall.both == kit_models.Median(0, None)
    assert summary.constraints.largest == ()
    assert "no constraint tables" in kit_models.kit_section(summary, "signoff run signoff/retrace.toml", "abc1234")


def test_a_file_of_constraints_alone_fails(tmp_path):
    path = _csv(tmp_path, [f"{DFF},CLK-D,setup_rising,rise_constraint,0 0,60,50"])
    with pytest.raises(kit_models.KitModelsError, match="no delay or transition rows"):
        kit_models.summarise(kit_models.read_reference(path))


# TEN LARGEST

# twelve unequal errors, so the two smallest (+1% and -2%) drop out
LARGEST_ROWS = [f"{INV},A-Y,combinational,cell_rise,0 {position},{100 + error},100"
                for position, error in enumerate([1, -2, 3, -4, 5, -6, 7, -8, 9, -10, 11, -12])]


@pytest.mark.parametrize("rows", [LARGEST_ROWS, LARGEST_ROWS[::-1]], ids=["rising", "falling"])
def test_ten_largest_by_magnitude_in_either_order(tmp_path, rows):
    summary = kit_models.summarise(kit_models.read_reference(_csv(tmp_path, rows)))
    found = [round(entry.error_pct, 9) for entry in summary.timing.largest]
    assert found == [-12, 11, -10, 9, -8, 7, -6, 5, -4, 3]


TIED_ROWS = [
    f"{INV},A-Y,combinational,cell_fall,1 0,90,100",
    f"{INV},A-Y,combinational,cell_rise,0 2,110,100",
    f"{DFF},CLK-Q,rising_edge,cell_rise,0 0,110,100",
    f"{INV},A-Y,combinational,cell_rise,0 10,90,100",
]


@pytest.mark.parametrize("rows", [TIED_ROWS, TIED_ROWS[::-1]], ids=["given", "reversed"])
def test_ties_in_magnitude_fall_in_a_fixed_order(tmp_path, rows):
    summary = kit_models.summarise(kit_models.read_reference(_csv(tmp_path, rows)))
    found = [(entry.cell, entry.table, entry.index) for entry in summary.timing.largest]
    assert found == [(DFF, "cell_rise", (0, 0)), (INV, "cell_fall", (1, 0)), (INV, "cell_rise", (0, 2)),
                     (INV, "cell_rise", (0, 10))]


def test_constraints_have_a_largest_list_of_their_own(case):
    # by hand, in arc bounds: +25% is 10 ps over the 2 ps floor, +20% 10 ps over 2.5 ps, +10% (pulse width) 30 ps
    # over 15 ps and -10% 5 ps over 2.5 ps, -30% 3 ps over 2 ps, -5% 20 ps over 20 ps and -20% 2 ps over 2 ps
    summary = kit_models.summarise(case)
    assert [round(entry.error_pct, 9) for entry in summary.constraints.largest] == [25, 20, 10, -10, -30, -5, -20]
    assert all(not entry.constraint for entry in summary.timing.largest)


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_a_large_error_in_ps_ranks_above_a_large_ratio_near_zero(tmp_path, order):
    rows = [f"{INV},A-Y,combinational,cell_rise,0 0,100,100",
            f"{DFF},CLK-D,setup_rising,fall_constraint,11 2,9.547,0.001351",
            f"{DFF},CLK-CLK,min_pulse_width,rise_constraint,0,447.2,2500"]
    summary = kit_models.summarise(kit_models.read_reference(_csv(tmp_path, rows[::order])))
    # 2052.8 ps is 16.4 bounds of 125 ps, and 9.5 ps is 4.8 bounds of 2 ps, though its ratio is far larger
    assert [entry.timing_type for entry in summary.constraints.largest] == ["min_pulse_width", "setup_rising"]


# MISSING AND GARBLED FILES

def test_paths_are_signoffs_own():
    assert kit_models.reference_path("ss").parts[-5:] == ("build", "signoff", "retrace", "models", "reference.ss.csv")
    assert kit_models.signoff_report_path().parts[-4:] == ("build", "signoff", "retrace", "report.json")


def test_missing_file_names_the_command_that_writes_it(tmp_path):
    path = tmp_path / "reference.tt.csv"
    with pytest.raises(kit_models.KitModelsError,
                       match=re.escape(f"no signoff result at {path}; run signoff run signoff/retrace.toml first")):
        kit_models.read_reference(path)


GOOD = f"{INV},A-Y,combinational,cell_rise,0 0,110,100"


@pytest.mark.parametrize("rows, header, says", [
    ([], None, "empty file"),
    ([], HEADER, "no rows"),
    ([GOOD], HEADER.replace(",kit_ps", ""), "no column kit_ps"),
    ([GOOD], HEADER.replace("timing_type", "type"), "no column timing_type"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,abc,100"], HEADER, "own_ps 'abc' is not a number"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,110,"], HEADER, "kit_ps '' is not a number"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,nan,100"], HEADER, "own_ps 'nan' is not finite"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,110,inf"], HEADER, "kit_ps 'inf' is not finite"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,110,-Infinity"], HEADER, "is not finite"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,110,0"], HEADER, "kit_ps is zero"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,110,0.000"], HEADER, "kit_ps is zero"),
    ([f"{INV},A-Y,combinational,cell_rise,0 0,110"], HEADER, "7 columns expected"),
    ([GOOD + ",5"], HEADER, "7 columns expected"),
    ([f"{INV},A-Y,combinational,cell_rize,0 0,110,100"], HEADER, "unknown table 'cell_rize'"),
    ([f"{INV},A-Y,combinational,cell_rise,0 x,110,100"], HEADER, "index '0 x'"),
    ([f"{INV},A-Y,combinational,cell_rise,,110,100"], HEADER, "index ''"),
    ([f",A-Y,combinational,cell_rise,0 0,110,100"], HEADER, "empty cell"),
    ([GOOD, f"{INV},A-Y,combinational,cell_rise,0 0,111,100"], HEADER, "a second row"),
])
def test_garbled_file_fails(tmp_path, rows, header, says):
    path = _csv(tmp_path, rows, header)
    with pytest.raises(kit_models.KitModelsError, match=re.escape(says)):
        kit_models.read_reference(path)


def test_failure_names_the_line(tmp_path):
    path = _csv(tmp_path, [GOOD, f"{INV},A-Y,combinational,cell_rise,0 1,110,nan"])
    with pytest.raises(kit_models.KitModelsError, match=re.escape(f"{path} line 3")):
        kit_models.read_reference(path)


def test_zero_of_our_own_is_read_because_the_kit_is_the_divisor(tmp_path):
    path = _csv(tmp_path, [f"{DFF},CLK-D,hold_rising,rise_constraint,0 0,0,-10"])
    entry, = kit_models.read_reference(path).entries
    assert entry.error_pct == pytest.approx(100.0, rel=1e-12, abs=0)


# AGAINST SIGNOFF'S FIGURE

def test_rounding_bounds_of_one_entry_by_hand(tmp_path):
    entry, = kit_models.read_reference(_csv(tmp_path, [GOOD])).entries
    # printed as whole ps, so 109.5 to 110.5 against 99.5 to 100.5
    assert entry.magnitude_bounds_pct == (pytest.approx(100 * 9 / 100.5, rel=1e-12, abs=0),
                                          pytest.approx(100 * 11 / 99.5, rel=1e-12, abs=0))

    entry, = kit_models.read_reference(_csv(tmp_path, [GOOD.replace("110,100", "110.000,100.000")])).entries
    low, high = entry.magnitude_bounds_pct
    assert 9.998 < low < 10.0 < high < 10.002


def test_hand_figures_agree_with_the_case_report(case):
    extracted, constraints = kit_models.against_signoff(case, CASES / "report.json", "tt")
    assert extracted.figure == "kit_median_error_tt_extracted_pct"
    assert (extracted.ours_pct, extracted.agrees) == (pytest.approx(10.0, rel=1e-12, abs=0), True)
    assert constraints.figure == "kit_median_error_tt_constraints_pct"
    assert (constraints.ours_pct, constraints.agrees) == (pytest.approx(20.0, rel=1e-12, abs=0), True)


@pytest.mark.parametrize("extracted, constraints, agree", [
    (20.0, 20.0, (False, True)),          # factor of 2
    (5.0, 20.0, (False, True)),
    (10.0, 10.0, (True, False)),          # constraints and delays swapped
    (10.0, 15.0, (True, False)),          # constraints pooled with delays
    (10.0025, 20.0, (False, True)),       # just past the rounding of a thousandth of a ps
    (10.0023, 20.0, (True, True)),        # just within it
    (9.9989, 20.0, (False, True)),
    (9.9990, 20.0, (True, True)),
])
def test_figure_past_the_rounding_disagrees(tmp_path, case, extracted, constraints, agree):
    report = _report(tmp_path, {"kit_median_error_tt_extracted_pct": extracted,
                                "kit_median_error_tt_constraints_pct": constraints})
    assert tuple(item.agrees for item in kit_models.against_signoff(case, report, "tt")) == agree


def test_rounding_range_of_the_case_by_hand(case):
    extracted, _ = kit_models.against_signoff(case, CASES / "report.json", "tt")
    # the sixth of eleven bounds: 110 against 100 at its lowest, 36 against 40 at its highest
    assert extracted.low_pct == pytest.approx(100 * 9.999 / 100.0005, rel=1e-12, abs=0)
    assert extracted.high_pct == pytest.approx(100 * 4.001 / 40.0005, rel=1e-12, abs=0)


@pytest.mark.parametrize("figures, says", [
    ({"kit_median_error_tt_constraints_pct": 20.0}, "0 kit median figures at tt"),
    ({"kit_median_error_tt_extracted_pct": 10.0, "kit_median_error_tt_plain_pct": 10.0,
      "kit_median_error_tt_constraints_pct": 20.0}, "2 kit median figures at tt"),
    ({"kit_median_error_tt_extracted_pct": 10.0}, "kit_median_error_tt_constraints_pct is None"),
    ({"kit_median_error_tt_extracted_pct": "10", "kit_median_error_tt_constraints_pct": 20.0}, "not a finite"),
    ({"kit_median_error_tt_extracted_pct": float("nan"), "kit_median_error_tt_constraints_pct": 20.0},
     "not a finite"),
])
def test_report_without_a_usable_figure_fails(tmp_path, case, figures, says):
    with pytest.raises(kit_models.KitModelsError, match=re.escape(says)):
        kit_models.against_signoff(case, _report(tmp_path, figures), "tt")


def test_missing_or_garbled_report_fails(tmp_path, case):
    path = tmp_path / "report.json"
    with pytest.raises(kit_models.KitModelsError, match=re.escape("run signoff run signoff/retrace.toml first")):
        kit_models.against_signoff(case, path, "tt")
    path.write_text("{ not json")
    with pytest.raises(kit_models.KitModelsError, match="cannot read"):
        kit_models.against_signoff(case, path, "tt")
    path.write_text("[]")
    with pytest.raises(kit_models.KitModelsError, match="cannot read"):
        kit_models.against_signoff(case, path, "tt")


# SECTION

def test_section_names_its_source_and_carries_the_hand_figures(case):
    summary = kit_models.summarise(case)
    agreements = kit_models.against_signoff(case, CASES / "report.json", "tt")
    text = kit_models.kit_section(summary, "signoff run signoff/retrace.toml", "abc1234", agreements)

    assert ("reference.tt.csv`, which `signoff run signoff/retrace.toml` wrote from the release library that merge "
            "makes at commit abc1234") in text
    assert f"| {INV} | 7 | 10.00 | 20.00 | 10.00 |" in text
    assert f"| {DFF} | 4 | 15.00 | 30.00 | 7.50 |" in text
    assert "| all cells | 11 | 10.00 | 20.00 | 10.00 |" in text
    assert "| all cells | 7 | 20.00 | 20.00 | 10.00 |" in text
    assert f"| {DFF} | CLK-Q | rising_edge | rise_transition | 0 0 | 70 | 50 | +40.0 |" in text
    assert f"| {DFF} | CLK-D | hold_rising | fall_constraint | 0 0 | 7 | 10 | -30.0 |" in text
    assert text.count("lies within that range") == 2


def test_the_release_library_must_be_the_one_signoff_read(tmp_path):
    library = tmp_path / "retrace_tt.lib"
    library.write_text("library (retrace_tt) { }\n")
    digest = __import__("hashlib").sha256(library.read_bytes()).hexdigest()
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"inputs": {str(library): digest}}))
    assert kit_models.release_digest(report, library) == digest
    library.write_text("library (retrace_tt) { cell (x) { } }\n")
    with pytest.raises(kit_models.KitModelsError, match="run signoff run signoff/retrace.toml again"):
        kit_models.release_digest(report, library)
    report.write_text("{garbled")
    with pytest.raises(kit_models.KitModelsError, match="cannot read"):
        kit_models.release_digest(report, library)
