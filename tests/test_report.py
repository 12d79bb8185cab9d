import json
import re
from pathlib import Path

import pytest

from retrace_rc import cli, project
from retrace_rc.cells import report

ROOT = Path(__file__).resolve().parents[1]


def _csv(tmp_path, rows, header="cell,arc,timing_type,table,index,own_ps,kit_ps"):
    path = tmp_path / "reference.tt.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_medians_by_table_and_pooled_against_hand_figures(tmp_path):
    rows = [
        "c,A-Y,combinational,cell_rise,0 0,110,100",     # 10%
        "c,A-Y,combinational,cell_rise,0 1,90,100",      # 10%
        "c,A-Y,combinational,cell_rise,0 2,130,100",     # 30%
        "c,A-Y,combinational,cell_fall,0 0,50,50",       # 0%
        "c,A-Y,combinational,cell_fall,0 1,55,50",       # 10%
    ]
    breakdown = report.reference_breakdown(_csv(tmp_path, rows))
    assert breakdown["tables"][("c", "cell_rise")] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert breakdown["tables"][("c", "cell_fall")] == pytest.approx(5.0, rel=1e-6, abs=0)
    assert breakdown["pooled_pct"] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert breakdown["entries"] == 5


@pytest.mark.parametrize("rows, header", [
    (["c,A-Y,combinational,cell_rise,0 0,abc,100"], None),
    (["c,A-Y,combinational,cell_rise,0 0,100,0"], None),
    ([], None),
    (["c,A-Y,cell_rise,100,100"], "cell,arc,table,own,kit"),
    (["c,A-Y,combinational,cell_rise,0 0,nan,100"], None),
    (["c,A-Y,combinational,cell_rise,0 0,100,nan"], None),
    (["c,A-Y,combinational,cell_rise,0 0,inf,100"], None),
    (["c,A-Y,combinational,cell_rise,0 0,100,inf"], None),
    (["c,A-Y,combinational,cell_rise,0 0,-inf,100"], None),
    (["c,A-Y,combinational,cell_rise,0 0,100,-inf"], None),
])
def test_garbled_reference_fails(tmp_path, rows, header):
    path = _csv(tmp_path, rows, header) if header else _csv(tmp_path, rows)
    with pytest.raises(report.ReportError):
        report.reference_breakdown(path)


@pytest.mark.parametrize("own, kit", [("nan", "100"), ("100", "NaN"), ("Infinity", "100"), ("100", "-inf")])
def test_value_that_is_not_finite_is_named_by_file_and_row(tmp_path, own, kit):
    rows = [
        "c,A-Y,combinational,cell_rise,0 0,110,100",
        "c,A-Y,combinational,cell_rise,0 1,90,100",
        f"c,A-Y,combinational,cell_rise,0 2,{own},{kit}",
    ]
    path = _csv(tmp_path, rows)
    with pytest.raises(report.ReportError, match=re.escape(f"{path} line 4")):
        report.reference_breakdown(path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.reference_breakdown(tmp_path / "reference.tt.csv")


def test_report_fails_without_the_median_figure(tmp_path):
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"corner": "tt", "command": "retrace-rc characterize", "commit": "abc1234", "wall_seconds": 1.0, "jobs": 2, "cells": []}))
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    _csv(signoff / "models", ["c,A-Y,combinational,cell_rise,0 0,110,100"])
    checks = _checks(tmp_path)
    with pytest.raises(report.ReportError, match="signoff report has no kit_median_error_tt_extracted_pct"):
        report.characterisation_report("tt", [summary], signoff, 10.0, checks)


def _checks(tmp_path, **changes):
    record = {"command": "retrace-rc check", "commit": "abc1234", "fragments": "lib/tt", "table": "| t |",
              "wall_seconds": 5.0, "jobs": 2, "cells": [
                  {"cell": "inv_1", "errors": [], "pins": [{"passed": True}], "outputs": [{"passed": True}]},
                  {"cell": "nand2_1", "errors": [], "pins": [{"passed": True}], "outputs": [{"passed": False}]}]}
    record.update(changes)
    path = tmp_path / "checks.json"
    path.write_text(json.dumps(record))
    return path


def _full_inputs(tmp_path):
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"corner": "tt", "command": "retrace-rc characterize", "commit": "abc1234", "wall_seconds": 1.0, "jobs": 2, "cells": []}))
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(
        json.dumps({"verdict": "OPEN", "figures": {"kit_median_error_tt_extracted_pct": 10.0}}))
    _csv(signoff / "models", ["c,A-Y,combinational,cell_rise,0 0,110,100"])
    return summary, signoff


def test_report_names_the_cells_whose_own_checks_missed(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "Made by `retrace-rc check` at commit abc1234 on the fragments of lib/tt" in text
    assert text.rstrip().endswith("Checks missed on nand2_1.")


@pytest.mark.parametrize("missing", ["table", "cells", "command"])
def test_report_fails_on_check_results_without_a_field(tmp_path, missing):
    summary, signoff = _full_inputs(tmp_path)
    checks = _checks(tmp_path)
    record = json.loads(checks.read_text())
    record.pop(missing)
    checks.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match=f"no {missing}"):
        report.characterisation_report("tt", [summary], signoff, 10.0, checks)


def test_report_fails_without_check_results(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    with pytest.raises(report.ReportError, match="no own check results"):
        report.characterisation_report("tt", [summary], signoff, 10.0, tmp_path / "absent.json")


def test_report_fails_on_a_summary_without_its_commit(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    record = json.loads(summary.read_text())
    record.pop("commit")
    summary.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="no commit"):
        report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))


def test_run_figures_and_cell_medians_against_hand_figures(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    row = {"decks": 1, "transients": 2, "rounds": 1, "grids": {"A->Y": [7, 7]}, "max_capacitance_f": {"Y": 1e-13},
           "verdict": "pass"}
    summary.write_text(json.dumps({"corner": "tt", "command": "retrace-rc characterize", "commit": "abc1234",
                                   "wall_seconds": 25.0, "jobs": 2, "cells": [
                                       dict(row, cell="inv_1", seconds=30.0, wall_seconds=25.0),
                                       dict(row, cell="nand2_1", seconds=10.0, wall_seconds=12.0)]}))
    _csv(signoff / "models", ["c,A-Y,combinational,cell_rise,0 0,110,100",      # 10%
                              "c,A-Y,combinational,cell_rise,0 1,130,100",      # 30%
                              "c,A-Y,combinational,cell_fall,0 0,80,100",       # 20%
                              "d,A-Y,combinational,cell_fall,0 0,105,100"])     # 5%
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "25 s of wall time for 40 s of ngspice time, so the decks kept the cores 80% busy" in text
    assert "(the ngspice time over the cores is 20 s)" in text
    assert "| inv_1 | 1 | 2 | 30 | 25 | 1 |" in text
    assert "| c | 3 | 20.0 | 20.0 | 20.0 |  |  |" in text
    assert "| d | 1 | 5.0 |  | 5.0 |  |  |" in text


def test_command_lines_read_from_the_project_root(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    record = json.loads(summary.read_text())
    record["command"] = f"retrace-rc characterize --out {project.root()}/lib/tt"
    summary.write_text(json.dumps(record))
    checks = _checks(tmp_path, fragments=f"{project.root()}/lib/tt")
    text = report.characterisation_report("tt", [summary], signoff, 10.0, checks)
    assert "Made by `retrace-rc characterize --out lib/tt` at commit" in text
    assert "on the fragments of lib/tt," in text
    assert str(project.root()) not in text


# CONSTRAINT SEARCHES

def _flop_row(**changes):
    row = {"cell": "dfxtp_1", "decks": 3, "transients": 40, "seconds": 50.0, "wall_seconds": 60.0, "rounds": 2,
           "grids": {"CLK->Q": [7, 7]}, "max_capacitance_f": {"Q": 1e-13}, "verdict": "pass",
           "constraint_grids": {"CLK->D setup_rising": [7, 5], "CLK->CLK min_pulse_width": [6]},
           "searches": {"CLK->D setup_rising": {"searches": 10, "transients": 110, "seconds": 25.0},
                        "CLK->CLK min_pulse_width": {"searches": 4, "transients": 44, "seconds": 2.0}}}
    row.update(changes)
    return row


def _with_rows(summary, rows):
    record = json.loads(summary.read_text())
    record["cells"] = rows
    summary.write_text(json.dumps(record))


def test_constraint_searches_by_group_with_a_total_per_cell(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    combinational = {"cell": "inv_1", "decks": 1, "transients": 2, "seconds": 3.0, "wall_seconds": 3.0, "rounds": 1,
                     "grids": {"A->Y": [7, 7]}, "max_capacitance_f": {"Y": 1e-13}, "verdict": "pass"}
    _with_rows(summary, [combinational, _flop_row()])
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "| dfxtp_1 | CLK->D setup_rising | 7x5 | 10 | 110 | 25 | 2.5 |" in text
    assert "| dfxtp_1 | CLK->CLK min_pulse_width | 6 | 4 | 44 | 2 | 0.5 |" in text
    assert "| dfxtp_1 | total |  | 14 | 154 | 27 | 1.9 |" in text
    assert "| inv_1 | total" not in text


def test_run_without_flip_flops_has_no_search_table(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    _with_rows(summary, [{"cell": "inv_1", "decks": 1, "transients": 2, "seconds": 3.0, "wall_seconds": 3.0,
                          "rounds": 1, "grids": {"A->Y": [7, 7]}, "max_capacitance_f": {"Y": 1e-13},
                          "verdict": "pass"}])
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "Constraint searches" not in text and "| group |" not in text


def test_group_without_searches_has_no_time_per_search(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    row = _flop_row()
    row["searches"]["CLK->CLK min_pulse_width"] = {"searches": 0, "transients": 0, "seconds": 0}
    _with_rows(summary, [row])
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "| dfxtp_1 | CLK->CLK min_pulse_width | 6 | 0 | 0 | 0 |  |" in text
    assert "| dfxtp_1 | total |  | 10 | 110 | 25 | 2.5 |" in text


@pytest.mark.parametrize("field, value", [
    ("searches", None), ("transients", None), ("seconds", None),
    ("searches", -1), ("transients", -1), ("seconds", -1e-9),
    ("seconds", float("nan")), ("seconds", float("inf")), ("searches", float("inf")),
    ("seconds", "12"), ("searches", 2.5), ("searches", True),
])
def test_garbled_search_record_is_named_by_file_and_cell(tmp_path, field, value):
    summary, signoff = _full_inputs(tmp_path)
    row = _flop_row()
    record = row["searches"]["CLK->D setup_rising"]
    if value is None:
        record.pop(field)
    else:
        record[field] = value
    _with_rows(summary, [row])
    with pytest.raises(report.ReportError, match=re.escape(f"{summary}: cell dfxtp_1")):
        report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))


@pytest.mark.parametrize("grids", [{}, {"CLK->D setup_rising": [7, 5]}, {"CLK->D setup_rising": [7, 5],
                                                                         "CLK->CLK min_pulse_width": [0]}, None])
def test_group_without_its_final_grid_fails(tmp_path, grids):
    summary, signoff = _full_inputs(tmp_path)
    row = _flop_row(constraint_grids=grids)
    if grids is None:
        row.pop("constraint_grids")
    _with_rows(summary, [row])
    with pytest.raises(report.ReportError, match=re.escape(f"{summary}: cell dfxtp_1")):
        report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))


# FLIP-FLOP MEDIANS

FLOP_ROWS = [
    "f,CLK-Q,rising_edge,cell_rise,0 0,110,100",             # 10%
    "f,CLK-Q,rising_edge,cell_fall,0 0,130,100",             # 30%
    "f,CLK-Q,rising_edge,rise_transition,0 0,120,100",       # 20%
    "f,D,setup_rising,rise_constraint,0 0,150,100",          # 50%
    "f,D,setup_rising,fall_constraint,0 0,60,100",           # 40%
    "f,D,hold_rising,rise_constraint,0 0,-30,-100",          # 70%
    "f,CLK,min_pulse_width,fall_constraint,0,180,100",       # 80%
    "c,A-Y,combinational,cell_rise,0 0,200,100",             # 100%, not a flip-flop
]


def test_flip_flop_medians_against_hand_figures(tmp_path):
    breakdown = report.reference_breakdown(_csv(tmp_path, FLOP_ROWS))
    count, median = breakdown["clock_to_q"]
    assert count == 3 and median == pytest.approx(20.0, rel=1e-9, abs=0)
    count, median = breakdown["constraints"]
    assert count == 4 and median == pytest.approx(60.0, rel=1e-9, abs=0)


def test_flip_flop_medians_in_the_sign_off_section(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    _csv(signoff / "models", FLOP_ROWS)
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "| CLK to Q (cell_rise, cell_fall, rise_transition, fall_transition) | 3 | 20.00 |" in text
    assert "| rise_constraint and fall_constraint | 4 | 60.00 |" in text
    # the cell row counts the delay and transition entries alone, as signoff's figure does
    assert text.index("| f | 3 |") < text.index("| flip-flop tables |") < text.index("## Own checks")


def test_no_flip_flop_medians_without_constraint_rows(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    rows = [row for row in FLOP_ROWS if "constraint" not in row]
    _csv(signoff / "models", rows)
    assert report.reference_breakdown(signoff / "models" / "reference.tt.csv")["clock_to_q"] is None
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert "flip-flop tables" not in text


def test_constraint_rows_alone_give_no_kit_median(tmp_path):
    # signoff's kit median pools delay and transition rows only, so a CSV without them cannot be reported
    summary, signoff = _full_inputs(tmp_path)
    _csv(signoff / "models", [row for row in FLOP_ROWS if "constraint" in row])
    with pytest.raises(report.ReportError, match="no delay or transition rows"):
        report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))


def test_the_pooled_median_leaves_the_constraint_rows_out(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    _csv(signoff / "models", FLOP_ROWS)
    breakdown = report.reference_breakdown(signoff / "models" / "reference.tt.csv")
    assert breakdown["entries"] == 4
    # 10, 20, 30 and 100%
    assert breakdown["pooled_pct"] == pytest.approx(25.0, rel=1e-12, abs=0)


# HELD-OUT POINTS

def _point(table="dfxtp_1/D setup_rising by CLK rise_constraint", **changes):
    point = {"table": table, "related_slew_s": 100e-12, "constrained_slew_s": 50e-12, "interpolated_s": 120e-12,
             "simulated_s": 121e-12, "error_s": -1e-12, "allowed_s": 5e-12, "passed": True}
    point.update(changes)
    return point


FRAGMENT = "lib/tt/dfxtp_1.lib"


def _held_out(tmp_path, points, **changes):
    from retrace_rc.cells.constraints import digest

    cell = {"cell": "dfxtp_1", "fragment": FRAGMENT, "digest": digest(project.root() / FRAGMENT), "groups": 1,
            "checked": ["dfxtp_1/D setup_rising by CLK"], "points": points, "errors": [], "searches": 8,
            "transients": 88, "seconds": 30.0}
    cell.update(changes)
    path = tmp_path / "constraints.json"
    path.write_text(json.dumps({"command": f"retrace-rc constraints --out {project.root()}/build/c.json",
                                "commit": "def5678", "corner": "tt", "fragments": "lib/tt", "wall_seconds": 202.7,
                                "jobs": 4, "table": "| t |", "cells": [cell]}))
    return path


def _held_out_text(tmp_path, path):
    summary, signoff = _full_inputs(tmp_path)
    return report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path), path)


# |error| / allowed ranks the first (3), while |error| alone and the signed figures rank the second
WORSE = _point(related_slew_s=200e-12, constrained_slew_s=30e-12, interpolated_s=47e-12, simulated_s=50e-12,
               error_s=-3e-12, allowed_s=1e-12, passed=False)
MILDER = _point(related_slew_s=300e-12, error_s=6e-12, allowed_s=8e-12)


@pytest.mark.parametrize("points", [[WORSE, MILDER], [MILDER, WORSE]])
def test_worst_held_out_point_of_each_table(tmp_path, points):
    pulse = _point("dfxtp_1/CLK min_pulse_width by CLK rise_constraint", constrained_slew_s=None)
    text = _held_out_text(tmp_path, _held_out(tmp_path, points + [pulse]))
    assert "## Held-out constraint points" in text
    assert "Made by `retrace-rc constraints --out build/c.json` at commit def5678, in 203 s of wall time." in text
    assert "The record holds 3 points, and 1 of them missed." in text
    assert "| dfxtp_1/D setup_rising by CLK rise_constraint | 200.0 | 30.0 | 47.00 | 50.00 | -3.00 | 1.00 | fail |" \
        in text
    assert "| 300.0 |" not in text
    assert "| dfxtp_1/CLK min_pulse_width by CLK rise_constraint | 100.0 |  | 120.00 | 121.00 | -1.00 | 5.00 | pass |" \
        in text
    assert text.rstrip().endswith("Points missed in dfxtp_1/D setup_rising by CLK rise_constraint.")


def test_held_out_points_that_all_passed(tmp_path):
    text = _held_out_text(tmp_path, _held_out(tmp_path, [_point(), _point(error_s=5e-12)]))
    assert "The record holds 2 points, and 0 of them missed." in text
    assert text.rstrip().endswith("Every held-out point passed.")


def test_held_out_check_that_stopped_or_skipped_groups_is_no_pass(tmp_path):
    path = _held_out(tmp_path, [_point()], errors=["dfxtp_1: deck failed"], groups=2)
    text = _held_out_text(tmp_path, path)
    assert "The check stopped on dfxtp_1 (dfxtp_1: deck failed)." in text
    assert "Groups were left unchecked on dfxtp_1 (1 of 2 groups)." in text
    assert "Every held-out point passed." not in text


def test_held_out_record_without_points_is_no_pass(tmp_path):
    text = _held_out_text(tmp_path, _held_out(tmp_path, [], groups=0, checked=[]))
    assert "The record holds 0 points" in text and "| table |" not in text
    assert text.rstrip().endswith("No held-out point was checked.")


def test_report_without_a_held_out_record_has_no_section(tmp_path):
    assert "Held-out" not in _held_out_text(tmp_path, None)


@pytest.mark.parametrize("missing", report.HELD_OUT_FIELDS)
def test_held_out_point_without_a_field_fails(tmp_path, missing):
    point = _point()
    point.pop(missing)
    path = _held_out(tmp_path, [_point(), point])
    with pytest.raises(report.ReportError, match=re.escape(f"{path}: cell dfxtp_1, point 1: no {missing}")):
        _held_out_text(tmp_path, path)


@pytest.mark.parametrize("changes", [
    {"error_s": "abc"}, {"error_s": None}, {"interpolated_s": float("nan")}, {"simulated_s": float("inf")},
    {"related_slew_s": "1e-10"}, {"constrained_slew_s": None}, {"constrained_slew_s": "5e-11"},
    {"allowed_s": 0.0}, {"allowed_s": -1e-12}, {"passed": "yes"}, {"passed": 1}, {"table": 7},
])
def test_held_out_point_that_does_not_parse_fails(tmp_path, changes):
    path = _held_out(tmp_path, [_point(**changes)])
    with pytest.raises(report.ReportError, match=re.escape(f"{path}: cell dfxtp_1, point 0")):
        _held_out_text(tmp_path, path)


def test_smallest_allowed_error_above_zero_is_read(tmp_path):
    text = _held_out_text(tmp_path, _held_out(tmp_path, [_point(allowed_s=5e-324, error_s=0.0)]))
    assert "The record holds 1 point, and 0 of them missed." in text


@pytest.mark.parametrize("missing", ["command", "commit", "wall_seconds", "cells"])
def test_held_out_record_without_a_field_fails(tmp_path, missing):
    path = _held_out(tmp_path, [_point()])
    record = json.loads(path.read_text())
    record.pop(missing)
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match=f"no {missing}"):
        _held_out_text(tmp_path, path)


@pytest.mark.parametrize("missing", ["cell", "groups", "checked", "points", "errors"])
def test_held_out_cell_without_a_field_fails(tmp_path, missing):
    path = _held_out(tmp_path, [_point()])
    record = json.loads(path.read_text())
    record["cells"][0].pop(missing)
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match=f"no {missing}"):
        _held_out_text(tmp_path, path)


# COMMAND LINE

@pytest.fixture
def report_root(tmp_path, monkeypatch):
    # a project root of its own with the default inputs of the report command under build/
    folder = tmp_path / "root"
    folder.mkdir()
    (folder / "spec").symlink_to(ROOT / "spec")
    monkeypatch.setenv("RETRACE_ROOT", str(folder))
    monkeypatch.chdir(folder)
    build = folder / "build"
    for part in ("characterise/tt", "checks/tt", "signoff/retrace/models", "constraints/tt"):
        (build / part).mkdir(parents=True)
    summary, signoff = _full_inputs(tmp_path)
    (build / "characterise" / "tt" / "summary.json").write_text(summary.read_text())
    (build / "signoff" / "retrace" / "report.json").write_text((signoff / "report.json").read_text())
    _csv(build / "signoff" / "retrace" / "models", ["c,A-Y,combinational,cell_rise,0 0,110,100"])
    (build / "checks" / "tt" / "checks.json").write_text(_checks(tmp_path).read_text())
    return folder


def test_command_reads_the_default_held_out_record_when_it_exists(report_root, tmp_path, capsys):
    (report_root / "lib" / "tt").mkdir(parents=True, exist_ok=True)
    (report_root / FRAGMENT).write_bytes((ROOT / FRAGMENT).read_bytes())
    held_out = _held_out(tmp_path, [_point()])
    (report_root / "build" / "constraints" / "tt" / "constraints.json").write_text(held_out.read_text())
    assert cli.main(["report", "--signoff-seconds", "10", "--out", "out.md"]) == 0
    assert "## Held-out constraint points" in (report_root / "out.md").read_text()


def test_command_goes_without_a_default_held_out_record(report_root, capsys):
    assert cli.main(["report", "--signoff-seconds", "10", "--out", "out.md"]) == 0
    assert "Held-out" not in (report_root / "out.md").read_text()
    assert "no held-out constraint results at" in capsys.readouterr().err


def test_command_fails_on_a_named_held_out_record_that_is_absent(report_root, capsys):
    assert cli.main(["report", "--signoff-seconds", "10", "--out", "out.md", "--constraints", "absent.json"]) == 2
    assert "retrace-rc: error: no held-out constraint results at absent.json" in capsys.readouterr().err
    assert not (report_root / "out.md").exists()


def test_a_resumed_run_says_how(tmp_path):
    summary, signoff = _full_inputs(tmp_path)
    data = json.loads(summary.read_text())
    sentence = "The run was stopped twice and resumed from the cache."
    summary.write_text(json.dumps({**data, "resumed": sentence}))
    text = report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))
    assert sentence in text
    summary.write_text(json.dumps(data))
    assert "resumed" not in report.characterisation_report("tt", [summary], signoff, 10.0, _checks(tmp_path))


@pytest.mark.parametrize("error_ps, passed", [(5.01, True), (4.99, False)])
def test_a_held_out_verdict_that_its_figures_contradict_fails(tmp_path, error_ps, passed):
    path = _held_out(tmp_path, [_point(error_s=error_ps * 1e-12, passed=passed)])
    with pytest.raises(report.ReportError, match="passed is"):
        _held_out_text(tmp_path, path)


@pytest.mark.parametrize("changes", [{"digest": "0" * 64}, {"fragment": "lib/tt/absent.lib"}])
def test_a_held_out_record_of_another_fragment_fails(tmp_path, changes):
    path = _held_out(tmp_path, [_point()], **changes)
    with pytest.raises(report.ReportError, match="another version"):
        _held_out_text(tmp_path, path)
