import math

import pytest

from retrace_rc.project import bounds
from retrace_rc.wires import metrics
from retrace_rc.wires.metrics import (METRICS, MetricError, d2m, d2m_bound_misses, d2m_bound_worst, d2m_ratios,
                                      dm1, dm2, elmore, ramp_d2m, ramp_moments, scaled_elmore, slew)
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import line

TAU = 10e3 * 10e-15
M1, M2 = -TAU, TAU**2


# SINGLE RC BY HAND
def test_single_rc_metrics():
    assert elmore(M1) == pytest.approx(TAU, rel=1e-15, abs=0)
    for metric in (scaled_elmore(M1), d2m(M1, M2), dm1(M1, M2), dm2(M1, M2)):
        assert metric == pytest.approx(TAU * math.log(2.0), rel=1e-15, abs=0)
    assert slew(M1, M2) == pytest.approx(TAU * math.log(9.0), rel=1e-15, abs=0)
    assert ramp_d2m(M1, M2, 0.0) == pytest.approx(TAU * math.log(2.0), rel=1e-15, abs=0)
    assert set(METRICS) == {"elmore", "scaled_elmore", "d2m", "dm1", "dm2"}


def test_single_rc_ramp_of_tau():
    assert ramp_moments(M1, M2, TAU) == pytest.approx((-1.5 * TAU, 5.0 / 3.0 * TAU**2), rel=1e-15, abs=0)
    assert ramp_d2m(M1, M2, TAU) == pytest.approx(70.8e-12, abs=0.05e-12)


# INVALID MOMENTS AND VALUES
@pytest.mark.parametrize("m1", [0.0, TAU, math.nan, -math.inf, "fast", None, True])
def test_invalid_first_moment_raises(m1):
    for metric in (elmore, scaled_elmore):
        with pytest.raises(MetricError, match="m1"):
            metric(m1)
    for metric in (d2m, dm1, dm2, slew):
        with pytest.raises(MetricError, match="m1"):
            metric(m1, M2)
    with pytest.raises(MetricError, match="m1"):
        ramp_d2m(m1, M2, TAU)


@pytest.mark.parametrize("m2", [0.0, -M2, math.nan, math.inf])
def test_invalid_second_moment_raises(m2):
    for metric in (d2m, dm1, dm2, slew):
        with pytest.raises(MetricError, match="m2"):
            metric(M1, m2)
    with pytest.raises(MetricError, match="m2"):
        ramp_d2m(M1, m2, TAU)


@pytest.mark.parametrize("ramp", [-1e-12, math.nan, math.inf])
def test_invalid_ramp_raises(ramp):
    with pytest.raises(MetricError, match="ramp"):
        ramp_d2m(M1, M2, ramp)
    with pytest.raises(MetricError, match="ramp"):
        ramp_moments(M1, M2, ramp)


def test_discriminants_at_and_past_zero_raise():
    # D = 4 m2 - 3 m1^2 and 2 m2 - m1^2 reach zero at m2 = 0.75 and 0.5 with m1 = -1
    with pytest.raises(MetricError, match="D = 4 m2 - 3 m1"):
        dm1(-1.0, 0.75)
    with pytest.raises(MetricError, match="D = 4 m2 - 3 m1"):
        dm1(-1.0, 0.7)
    assert dm1(-1.0, 0.76) > 0.0
    with pytest.raises(MetricError, match="2 m2 - m1"):
        dm2(-1.0, 0.5)
    with pytest.raises(MetricError, match="2 m2 - m1"):
        dm2(-1.0, 0.4)
    assert dm2(-1.0, 0.51) > 0.0


def test_zero_and_infinite_values_raise():
    with pytest.raises(MetricError, match="d2m is 0.0"):
        d2m(-1e-200, 1.0)
    with pytest.raises(MetricError, match="slew is inf"):
        slew(-1e200, 1.0)
    with pytest.raises(MetricError, match="ramp moments are .* must be finite"):
        ramp_d2m(-1e-10, 1e-20, 1e300)


def test_negative_value_raises(monkeypatch):
    monkeypatch.setattr(metrics, "LN2", -math.log(2.0))
    with pytest.raises(MetricError, match="d2m is -"):
        d2m(M1, M2)
    with pytest.raises(MetricError, match="scaled_elmore is -"):
        scaled_elmore(M1)


# RAMP D2M ON A LONG RAMP
def test_ramp_d2m_goes_negative_near_the_source():
    table = moments(line([1.0] * 10, [1.0] * 10), 2)
    assert -table[1, 10] == pytest.approx(55.0, rel=1e-15, abs=0)
    values = [ramp_d2m(table[1, node], table[2, node], 550.0) for node in range(1, 11)]
    assert values[0] == pytest.approx(-31.7, abs=0.05)
    assert [node for node, value in enumerate(values, start=1) if value < 0.0] == [1, 2, 3, 4, 5]


# D2M OVER ELMORE
def test_ratio_bound_picks_the_worst_in_either_order():
    low = line([10e3, 10e3], [10e-15, 10e-15])
    high = line([1e3, 20e3], [20e-15, 1e-15])
    first = d2m_bound_worst([low, high])
    second = d2m_bound_worst([high, low])
    assert first[1:] == (1, 2) and second[1:] == (0, 2)
    assert first[0] == second[0]
    ratios = d2m_ratios([low, high])
    assert first[0] == max(ratio for ratio, _, _ in ratios)
    assert min(ratio for ratio, _, _ in ratios) < first[0]


def test_ratio_just_past_the_bound_fails():
    limit = bounds()["d2m"]["elmore_ratio_max"]
    assert d2m_bound_misses([(0.98031, 0, 1), (0.98029, 1, 1)], limit) == [(0.98031, 0, 1)]
    assert d2m_bound_misses([(0.98029, 0, 1), (0.98031, 1, 1)], limit) == [(0.98031, 1, 1)]
    assert d2m_bound_misses([(0.98029, 0, 1)], limit) == []


def test_missing_or_garbled_ratios_fail():
    limit = bounds()["d2m"]["elmore_ratio_max"]
    misses = d2m_bound_misses([(math.nan, 0, 1), (0.0, 0, 2), (-0.5, 0, 3), (0.5, 0, 4)], limit)
    assert [record[2] for record in misses] == [1, 2, 3]
    with pytest.raises(MetricError, match="no D2M ratio"):
        d2m_bound_misses([], limit)
    with pytest.raises(MetricError, match="bound"):
        d2m_bound_misses([(0.5, 0, 1)], math.nan)
    with pytest.raises(MetricError, match="no node beyond a root"):
        d2m_bound_worst([])
    with pytest.raises(MetricError, match="tree 0, node n1"):
        d2m_bound_worst([line([1.0], [0.0])])
