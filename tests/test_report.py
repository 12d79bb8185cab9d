import json
import re

import pytest

from retrace_rc import project
from retrace_rc.cells import report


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
