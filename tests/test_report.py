import json

import pytest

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
    assert breakdown["tables"][("c", "cell_rise")] == pytest.approx(10.0)
    assert breakdown["tables"][("c", "cell_fall")] == pytest.approx(5.0)
    assert breakdown["pooled_pct"] == pytest.approx(10.0)
    assert breakdown["entries"] == 5


@pytest.mark.parametrize("rows, header", [
    (["c,A-Y,combinational,cell_rise,0 0,abc,100"], None),
    (["c,A-Y,combinational,cell_rise,0 0,100,0"], None),
    ([], None),
    (["c,A-Y,cell_rise,100,100"], "cell,arc,table,own,kit"),
])
def test_garbled_reference_fails(tmp_path, rows, header):
    path = _csv(tmp_path, rows, header) if header else _csv(tmp_path, rows)
    with pytest.raises(report.ReportError):
        report.reference_breakdown(path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.reference_breakdown(tmp_path / "reference.tt.csv")


def test_report_fails_without_the_median_figure(tmp_path):
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"corner": "tt", "wall_seconds": 1.0, "jobs": 2, "cells": []}))
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    _csv(signoff / "models", ["c,A-Y,combinational,cell_rise,0 0,110,100"])
    with pytest.raises(report.ReportError):
        report.characterisation_report("tt", summary, signoff, 10.0, "make libs", "abc1234")
