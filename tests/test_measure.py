from pathlib import Path

import pytest

from retrace_rc.spice.measure import MeasureError, parse_points

CASES = Path(__file__).parent / "cases"


def log(name: str) -> str:
    return (CASES / f"measure_{name}.out").read_text()


# LOGS OF REAL RUNS
def test_good_log_gives_every_point():
    points = parse_points(log("good"), frozenset())
    assert points == [
        {"id": 0.0, "delay": 6.93564e-10, "slew": 2.19722e-09},
        {"id": 1.0, "delay": 1.3865e-09, "slew": 4.39445e-09},
    ]


def test_listed_failure_is_none():
    points = parse_points(log("listed"), frozenset({"late"}))
    assert points[0] == {"id": 0.0, "delay": 6.93564e-10, "late": None}
    assert points[1]["late"] == 9.16707e-10


def test_unlisted_failure_raises():
    with pytest.raises(MeasureError, match="late"):
        parse_points(log("listed"), frozenset())


def test_second_unlisted_failure_raises_in_either_order():
    text = log("two_failing")
    with pytest.raises(MeasureError, match="early"):
        parse_points(text, frozenset({"late"}))
    with pytest.raises(MeasureError, match="late"):
        parse_points(text, frozenset({"early"}))
    points = parse_points(text, frozenset({"late", "early"}))
    assert points == [{"id": 0.0, "delay": 6.93564e-10, "late": None, "early": None}]


def test_other_error_line_raises():
    with pytest.raises(MeasureError, match="RHS"):
        parse_points(log("other_error"), frozenset({"delay", "swing", "missing"}))


def test_garbled_number_raises():
    with pytest.raises(MeasureError, match="1.38.65E-09"):
        parse_points(log("garbled"), frozenset())


def test_no_point_line_raises():
    with pytest.raises(MeasureError, match="no point line"):
        parse_points(log("no_point"), frozenset({"delay"}))


def test_stale_value_after_failure_raises():
    with pytest.raises(MeasureError, match="late failed 1 times but is empty in 0"):
        parse_points(log("stale"), frozenset({"late"}))


# ORDER OF THE TWO STREAMS
def test_error_lines_after_point_line_give_the_same_points():
    lines = log("listed").splitlines()
    errors = [line for line in lines if "Error" in line or "failed!" in line]
    others = [line for line in lines if line not in errors]
    moved = "\n".join(others + errors)
    assert parse_points(moved, frozenset({"late"})) == parse_points(log("listed"), frozenset({"late"}))


# SHORT INPUTS
def test_point_without_pairs_raises():
    with pytest.raises(MeasureError, match="no values"):
        parse_points("point\n", frozenset())


def test_word_without_value_raises():
    with pytest.raises(MeasureError, match="name=value"):
        parse_points("point id=0 6.9e-10\n", frozenset())


def test_repeated_name_raises():
    with pytest.raises(MeasureError, match="twice"):
        parse_points("point id=0 id=1\n", frozenset())


def test_empty_value_without_failure_raises():
    text = "Error: &dealy: no such variable.\npoint id=0 dealy=\n"
    with pytest.raises(MeasureError, match="dealy failed 0 times but is empty in 1"):
        parse_points(text, frozenset({"dealy"}))


def test_aborted_transient_raises():
    text = "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\npoint id=0 delay=1e-10\n"
    with pytest.raises(MeasureError, match="aborted"):
        parse_points(text, frozenset())


def test_infinite_value_raises():
    with pytest.raises(MeasureError, match="not a number"):
        parse_points("point id=0 delay=inf\n", frozenset())


def test_upper_case_error_raises():
    with pytest.raises(MeasureError, match="ERROR parsing dff"):
        parse_points("ERROR parsing dff\npoint id=0 delay=1e-10\n", frozenset({"delay"}))


def test_title_naming_errors_is_read():
    text = "Circuit: setup error search\npoint id=0 delay=1e-10\n"
    assert parse_points(text, frozenset()) == [{"id": 0.0, "delay": 1e-10}]


def test_a_control_line_that_opens_a_missing_file_raises():
    with pytest.raises(MeasureError, match="line 22: ngspice could not open a file: 'limit: No such file"):
        parse_points(log("redirected"), frozenset())
