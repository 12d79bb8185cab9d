from types import SimpleNamespace

import pytest

from retrace_rc.paths import findings, findings_report


def _sink(driver="u1/Y", pin="u2/A", elmore_ps=10.0, edge="rise"):
    return findings.Sink(1, "y", driver, pin, edge, "far", 0.01, 0.06, 0.05, -elmore_ps * 1e-12, 1e-22)


def _comparison(error_pct, verdict="finding"):
    sink = _sink()
    return findings.Comparison(sink, "arnoldi", sink.spice_delay_ns * (1 + error_pct / 100), verdict, 1.0)


def test_the_histogram_counts_each_error_in_the_bin_below_its_upper_edge():
    counts = findings_report.histogram([_comparison(-60.0), _comparison(-49.99), _comparison(-0.1),
                                        _comparison(0.0), _comparison(49.99), _comparison(50.01),
                                        _comparison(99.0, verdict="unresolved")])
    labels = findings_report._bin_labels()
    assert dict(zip(labels, counts)) == {"below -50": 1, "-50 to -20": 1, "-20 to -10": 0, "-10 to -5": 0,
                                         "-5 to +0": 1, "+0 to +5": 1, "+5 to +10": 0, "+10 to +20": 0,
                                         "+20 to +50": 1, "+50 and above": 1}


def _wire(delay_ns):
    return SimpleNamespace(delay_ns={"rise": delay_ns, "fall": delay_ns})


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_elmore_difference_is_picked_from_unequal_values_in_either_order(order):
    sinks = [_sink(pin="a"), _sink(pin="b"), _sink(driver="in", pin="c")]
    figures = {("u1/Y", "a"): _wire(0.0101), ("u1/Y", "b"): _wire(0.0097), ("in", "c"): _wire(0.0069315)}
    share, where, count = findings_report.elmore_agreement(sinks[::order], figures, ports=False)
    assert (where, count) == ("b", 2)
    assert share == pytest.approx(0.03, abs=1e-12)
    # ln 2 of 10 ps from a port
    share, where, count = findings_report.elmore_agreement(sinks, figures, ports=True)
    assert (where, count) == ("c", 1)
    assert share == pytest.approx(abs(0.0069315 - 0.01 * findings.metrics.LN2) / (0.01 * findings.metrics.LN2),
                                  abs=1e-12)


def test_two_runs_are_the_same_only_when_every_sink_agrees():
    sinks = [_sink(pin="a"), _sink(pin="b")]
    one = {("u1/Y", "a"): _wire(0.01), ("u1/Y", "b"): _wire(0.02)}
    other = {("u1/Y", "a"): _wire(0.01), ("u1/Y", "b"): _wire(0.020001)}
    assert findings_report.same_runs({"x": one, "y": dict(one), "z": other}, sinks) == [("x", "y")]


def test_a_score_cell_counts_the_sinks_where_the_ratio_cannot_be_formed():
    assert findings_report._score(findings.Score(4, 1, 0.5, 0.25, 0.75)) == "0.500 (0.250 to 0.750), 1 not formed"
    assert findings_report._score(findings.Score(4, 0, 0.5, 0.25, 0.75)) == "0.500 (0.250 to 0.750)"
    assert findings_report._score(findings.Score(2, 2, None, None, None)) == "none formed"
    assert findings_report._score(findings.Score(0, 0, None, None, None)) == "no sink"
