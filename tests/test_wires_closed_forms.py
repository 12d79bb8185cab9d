import math
import re

import pytest

from retrace_rc.project import bounds
from retrace_rc.wires import closed_forms, metrics
from retrace_rc.wires.closed_forms import check_closed_forms, closed_form_cases, main

FIGURES = {"m1", "m2", "elmore", "scaled_elmore", "d2m", "dm1", "dm2", "slew", "ramp_d2m"}


def limit() -> float:
    return bounds()["closed_forms"]["relative_error"]


# CASES
def test_cases_cover_every_metric_step_and_ramp():
    cases = closed_form_cases()
    assert len(cases) == 4
    assert [case["tree"].size for case in cases] == [2, 2, 3, 3]
    assert [case["ramp_s"] > 0.0 for case in cases] == [False, True, False, True]
    for case in cases:
        for values in case["nodes"].values():
            assert FIGURES <= set(values)


def test_hand_ramp_d2m_of_the_single_rc():
    single_ramp = closed_form_cases()[1]
    assert single_ramp["ramp_s"] == pytest.approx(100e-12, rel=1e-15, abs=0)
    assert single_ramp["nodes"]["n1"]["ramp_d2m"] == pytest.approx(70.8e-12, abs=0.05e-12)
    assert single_ramp["exact"]["n1"]["delay"] == pytest.approx(100e-12 * (math.log(2 * (math.e - 1)) - 0.5),
                                                                rel=1e-14, abs=0)


# CHECK
def test_closed_forms_agree():
    assert check_closed_forms(limit()) == []


def test_main_prints_pass(capsys):
    assert main() == 0
    output = capsys.readouterr().out
    assert "single RC, ramp of tau" in output
    assert output.rstrip().endswith("closed-form check: pass")


def test_wrong_d2m_formula_fails(monkeypatch, capsys):
    monkeypatch.setattr(metrics, "d2m", lambda m1, m2: math.log(2.0) * m2 / m1)
    misses = check_closed_forms(limit())
    assert any(": n1 d2m: computed -" in miss for miss in misses)
    assert main() == 1
    assert "closed-form check: FAIL" in capsys.readouterr().out


def test_ramp_moment_without_half_ramp_fails_on_its_value(monkeypatch):
    def without_half_ramp(m1, m2, ramp):
        return m1, m2 - m1 * ramp / 2.0 + ramp * ramp / 6.0

    monkeypatch.setattr(metrics, "ramp_moments", without_half_ramp)
    misses = check_closed_forms(limit())
    wrong = [miss for miss in misses if miss.startswith("single RC, ramp of tau: n1 ramp_d2m")]
    assert len(wrong) == 1
    assert "raised" not in wrong[0]
    computed = float(re.search(r"computed (\S+),", wrong[0]).group(1))
    assert computed == pytest.approx(3.7e-12, abs=0.05e-12)


def test_d2m_of_m2_over_minus_m1_fails_on_a_positive_value(monkeypatch):
    # the planted d2m_ratio form, whose value is finite and positive, so only its size can give it away
    monkeypatch.setattr(metrics, "d2m", lambda m1, m2: math.log(2.0) * m2 / -m1)
    misses = check_closed_forms(limit())
    wrong = [miss for miss in misses if miss.startswith("two-section line, step: n2 d2m")]
    assert len(wrong) == 1
    computed = float(re.search(r"computed (\S+),", wrong[0]).group(1))
    assert computed > 0.0


@pytest.mark.parametrize("share, fails", [(2.0, True), (-2.0, True), (0.5, False), (-0.5, False)])
def test_error_just_past_the_bound_fails_both_ways(monkeypatch, share, fails):
    exact = metrics.elmore
    monkeypatch.setattr(metrics, "elmore", lambda m1: exact(m1) * (1.0 + share * limit()))
    misses = check_closed_forms(limit())
    assert bool(misses) == fails
    assert all(" elmore: " in miss for miss in misses)


def test_missing_bound_fails(monkeypatch, capsys):
    monkeypatch.setattr(closed_forms, "bounds", lambda: {"moments": {}})
    assert main() == 1
    assert "closed-form check: FAIL" in capsys.readouterr().out


def test_bad_bound_raises():
    with pytest.raises(ValueError, match="bound"):
        check_closed_forms(math.nan)
