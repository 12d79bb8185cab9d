import math
from types import SimpleNamespace

import pytest

from retrace_rc.design.spef import SpefNet
from retrace_rc.paths import correlate, findings, flow
from retrace_rc.paths.cells import PinView
from retrace_rc.paths.correlate import CorrelationError, PinResult, SinkResult
from retrace_rc.wires import metrics


@pytest.fixture(scope="module")
def header(tt_header):
    return tt_header


# A NET OF TWO SINKS
# u1/Y drives 100 ohm to n1 (2 fF), then 300 ohm to u2/A (pin 1 fF rise, 3 fF fall) and 50 ohm to port out (5 fF)
CELLS = {"inv": SimpleNamespace(pins={"A": PinView("A", "input", 1e-3, 3e-3, {"rise": 1e-3, "fall": 3e-3}),
                                      "Y": PinView("Y", "output", None, None)})}
PORT_LOAD_PF = 5e-3


def _net():
    return SpefNet("y", 1, 0.0, connections={"u1:Y": "O", "u2:A": "I", "out": "I"},
                   cells={"u1:Y": "inv", "u2:A": "inv"},
                   capacitance={"u1:Y": 0.0, "y:1": 2e-15, "u2:A": 0.0, "out": 0.0},
                   edges=[("u1:Y", "y:1", 100.0), ("y:1", "u2:A", 300.0), ("y:1", "out", 50.0)])


def test_sink_moments_carry_each_pin_capacitance_of_the_edge():
    rise = correlate.pin_moments(_net(), "u1:Y", "rise", CELLS, PORT_LOAD_PF)
    fall = correlate.pin_moments(_net(), "u1:Y", "fall", CELLS, PORT_LOAD_PF)
    # by hand: 100 ohm carries 2 + 1 + 5 fF, then 300 ohm carries the pin and 50 ohm the port
    assert -rise["u2:A"][0] == pytest.approx(100 * 8e-15 + 300 * 1e-15, rel=1e-12, abs=0)
    assert -rise["out"][0] == pytest.approx(100 * 8e-15 + 50 * 5e-15, rel=1e-12, abs=0)
    assert -fall["u2:A"][0] == pytest.approx(100 * 10e-15 + 300 * 3e-15, rel=1e-12, abs=0)
    # m2 by hand: the sum over the path of R times the first moments weighted by the capacitances below
    elmore = {"y:1": 100 * 8e-15, "u2:A": 100 * 8e-15 + 300e-15, "out": 100 * 8e-15 + 250e-15}
    below_1 = 2e-15 * elmore["y:1"] + 1e-15 * elmore["u2:A"] + 5e-15 * elmore["out"]
    m2 = 100 * below_1 + 300 * 1e-15 * elmore["u2:A"]
    assert rise["u2:A"][1] == pytest.approx(m2, rel=1e-12, abs=0)
    assert set(rise) == {"u2:A", "out"}


def test_a_pin_without_its_capacitance_or_a_driver_off_the_net_fails():
    with pytest.raises(CorrelationError, match="not on it"):
        correlate.pin_moments(_net(), "u9:Y", "rise", CELLS, PORT_LOAD_PF)
    bare = {"inv": SimpleNamespace(pins={"A": PinView("A", "input", 1e-3, 1e-3), "Y": CELLS["inv"].pins["Y"]})}
    with pytest.raises(CorrelationError, match="no rise capacitance"):
        correlate.pin_moments(_net(), "u1:Y", "rise", bare, PORT_LOAD_PF)


def _result(number, driver_ns, sink_ns, pin="u2/A"):
    return SimpleNamespace(number=number, pins=[PinResult("u1/Y", driver_ns, 0.05)],
                           sinks=[SinkResult("y", "u1/Y", pin, "rise", sink_ns, 0.06)])


def test_a_sink_seen_by_two_paths_keeps_the_first_paths_figures():
    spef = SimpleNamespace(nets={"y": _net()})
    sinks = findings.collect_sinks([_result(1, 1.0, 1.002), _result(2, 2.0, 2.005)], spef, CELLS, PORT_LOAD_PF)
    [sink] = sinks
    assert (sink.path, sink.position) == (1, "far")
    assert sink.spice_delay_ns == pytest.approx(0.002, abs=1e-12)
    assert sink.elmore_ns == pytest.approx((100 * 8e-15 + 300e-15) * 1e9, rel=1e-12, abs=0)


def test_no_sink_or_an_unknown_sink_fails():
    spef = SimpleNamespace(nets={"y": _net()})
    with pytest.raises(findings.FindingsError, match="no sink"):
        findings.collect_sinks([SimpleNamespace(number=1, pins=[], sinks=[])], spef, CELLS, PORT_LOAD_PF)
    with pytest.raises(findings.FindingsError, match="not a sink of the net"):
        findings.collect_sinks([_result(1, 1.0, 1.002, pin="u3/A")], spef, CELLS, PORT_LOAD_PF)


# VERDICTS
def test_a_difference_just_past_the_bound_is_a_finding_and_just_inside_agrees():
    # 10% of 5 ps is 0.5 ps, and the resolution is 0.201 ps
    assert findings.verdict(0.005501, 0.005, 10.0, 0.201)[0] == "finding"
    assert findings.verdict(0.005499, 0.005, 10.0, 0.201)[0] == "agrees"
    assert findings.verdict(0.004499, 0.005, 10.0, 0.201)[0] == "finding"


def test_a_difference_just_below_the_resolution_is_unresolved_whatever_its_share():
    # 0.2 ps on a 0.5 ps wire is 40%, but within the 0.201 ps of two crossings and OpenSTA's digits
    assert findings.verdict(0.0007, 0.0005, 10.0, 0.201) == ("unresolved", pytest.approx(0.05, abs=1e-12))
    assert findings.verdict(0.000702, 0.0005, 10.0, 0.201)[0] == "finding"


def _comparison(error_ps, place="near", verdict="finding"):
    sink = findings.Sink(1, "y", "u1/Y", "u2/A", "rise", place, 0.01, 0.06, 0.05, -1e-11, 1e-22)
    return findings.Comparison(sink, "arnoldi", 0.01 + error_ps * 1e-3, verdict, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_error_is_picked_from_unequal_values_in_either_order(order):
    values = [_comparison(-3.0), _comparison(2.0), _comparison(9.0, verdict="unresolved")]
    assert findings.largest(values[::order]).error_ps == pytest.approx(-3.0, abs=1e-12)
    assert findings.largest([_comparison(0.1, verdict="unresolved")]) is None


def test_a_run_without_a_sink_fails(bounds):
    sink = _comparison(1.0).sink
    with pytest.raises(findings.FindingsError, match="no wire delay from u1/Y to u2/A"):
        findings.compare([sink], "prima", {}, bounds)


# METRICS
def test_the_single_pole_time_from_10_to_90_percent_is_the_papers_slew():
    assert findings.single_pole_time(-2e-11, 5e-22, 10.0, 90.0) == pytest.approx(metrics.slew(-2e-11, 5e-22),
                                                                                 rel=1e-12, abs=0)
    with pytest.raises(metrics.MetricError):
        findings.single_pole_time(-2e-11, 5e-22, 90.0, 10.0)


def test_a_falling_metric_slew_mirrors_the_rising_one(header):
    rise = findings.Sink(1, "y", "d", "s", "rise", "far", 0.01, 0.1, 0.05, -2e-11, 5e-22)
    fall = findings.Sink(1, "y", "d", "s", "fall", "far", 0.01, 0.1, 0.05, -2e-11, 5e-22)
    # 20% to 80% of a single pole of tau = m1^2 / sqrt(m2) is tau ln 4
    tau = 4e-22 / math.sqrt(5e-22)
    assert findings.metric_slew(rise, header) == pytest.approx(tau * math.log(4.0) * 1e9, rel=1e-12, abs=0)
    assert findings.metric_slew(fall, header) == pytest.approx(findings.metric_slew(rise, header), rel=1e-12, abs=0)


def test_the_metric_slew_is_composed_with_the_driver_slew_by_root_sum_of_squares():
    assert findings.composed_slew(0.04, 0.03) == pytest.approx(0.05, rel=1e-12, abs=0)
    assert findings.composed_slew(0.04, 0.0) == pytest.approx(0.04, rel=1e-12, abs=0)


def test_dm1_where_4_m2_is_below_3_m1_squared_is_counted_and_not_dropped(header):
    # 4 m2 - 3 m1^2 < 0 on the first sink only
    formed = findings.Sink(1, "y", "d", "a", "rise", "far", 0.02, 0.1, 0.05, -2e-11, 4e-22)
    unformed = findings.Sink(1, "y", "d", "b", "rise", "far", 0.02, 0.1, 0.05, -2e-11, 2.9e-22)
    assert findings.sink_metrics(unformed, header, 0.05)["dm1"] is None
    run = {(sink.driver, sink.pin): SimpleNamespace(delay_ns={"rise": 0.02}, driver_slew_ns={"rise": 0.05},
                                                    sink_slew_ns={"rise": 0.1}) for sink in (formed, unformed)}
    table = findings.metric_scores([unformed, formed], header, {"arnoldi": run}, "arnoldi", 0.201)
    dm1 = table[findings.NGSPICE]["dm1"]["far"]
    assert (dm1.sinks, dm1.not_formed) == (2, 1)
    assert dm1.mean == pytest.approx(metrics.dm1(-2e-11, 4e-22) * 1e9 / 0.02, rel=1e-12, abs=0)
    assert table["arnoldi"]["d2m"]["far"].not_formed == 0
    assert table[findings.NGSPICE]["elmore"]["near"].sinks == 0


def test_a_ramp_d2m_at_or_below_zero_is_not_formed(header):
    sink = findings.Sink(1, "y", "d", "a", "rise", "far", 0.02, 0.1, 0.05, -2e-11, 4e-22)
    assert findings.sink_metrics(sink, header, 0.05)["ramp_d2m"] > 0.0
    # a ramp far longer than the wire leaves D2M of the ramp moments below half the ramp
    assert findings.sink_metrics(sink, header, 50.0)["ramp_d2m"] is None


# SINK REPLAY
def _probed(number, sinks, sampled=True):
    pins = [PinResult("u1/A", 0.9, 0.05), PinResult("u1/Y", 1.0, 0.05), PinResult("u2/A", 1.001, 0.06)]
    return SimpleNamespace(number=number, pins=pins, waveforms={"u1/A": object()} if sampled else {},
                           sinks=[SinkResult("y", "u1/Y", pin, "rise", arrival, 0.06) for pin, arrival in sinks])


@pytest.mark.parametrize("order", [1, -1])
def test_the_replayed_sink_is_the_slowest_off_the_path_in_either_order(order):
    results = [_probed(1, [("u2/A", 1.009), ("u3/A", 1.002)]), _probed(2, [("u4/A", 1.004), ("u5/A", 1.003)])]
    delay, index, k, sink = flow.replay_choice(results[::order])
    assert (sink.pin, k) == ("u4/A", 1)
    assert delay == pytest.approx(0.004, abs=1e-12)


def test_a_sink_whose_driver_is_no_cell_stage_is_never_replayed():
    with pytest.raises(CorrelationError, match="no sink off the paths"):
        flow.replay_choice([_probed(1, [("u3/A", 1.002)], sampled=False)])


def test_a_replayed_sink_just_past_its_limit_misses_and_just_inside_passes():
    inside = flow.SinkReplay(6, "f/CLK", "f/Q", "u/A", 0.0215, 0.0215 + 0.1074e-3, 0.1075)
    past = flow.SinkReplay(6, "f/CLK", "f/Q", "u/A", 0.0215, 0.0215 - 0.1076e-3, 0.1075)
    assert flow.replay_miss(inside) == ""
    assert "off by -0.108 ps, allowed 0.107 ps" in flow.replay_miss(past)


def test_the_slew_score_sets_the_composed_metric_slew_against_the_sink_slew(header):
    # tau = m1^2 / sqrt(m2) = 20 ps, so 20% to 80% takes 20 ln 4 = 27.73 ps, and with a 100 ps driver
    # sqrt(100^2 + 27.73^2) = 103.77 ps against a sink slew of 105 ps
    sink = findings.Sink(1, "y", "d", "a", "rise", "far", 0.02, 0.105, 0.1, -2e-11, 4e-22)
    run = {("d", "a"): SimpleNamespace(delay_ns={"rise": 0.02}, driver_slew_ns={"rise": 0.1},
                                       sink_slew_ns={"rise": 0.101})}
    table = findings.metric_scores([sink], header, {"arnoldi": run}, "arnoldi", 0.201)
    composed = math.sqrt(100.0 ** 2 + (20.0 * math.log(4.0)) ** 2)
    assert table[findings.NGSPICE]["slew"]["far"].mean == pytest.approx(composed / 105.0, rel=1e-12, abs=0)
    assert table["arnoldi"]["slew"]["far"].mean == pytest.approx(composed / 101.0, rel=1e-12, abs=0)


def test_the_ramp_spans_count_the_resolved_sinks_alone(header):
    resolved = findings.Sink(1, "y", "d", "a", "rise", "far", 0.0005, 0.1, 0.1, -1e-12, 1e-24)
    unresolved = findings.Sink(1, "y", "d", "b", "rise", "far", 0.0002, 0.1, 0.1, -1e-13, 1e-26)
    figures = {("d", pin): SimpleNamespace(driver_slew_ns={"rise": 0.06}) for pin in "ab"}
    # a 60 ps slew between 20% and 80% is a 100 ps ramp, 100 times the 1 ps Elmore delay
    assert findings.ramp_spans([resolved, unresolved], header, figures, 0.201) == pytest.approx((100.0, 100.0),
                                                                                               rel=1e-12, abs=0)
    with pytest.raises(findings.FindingsError, match="no sink has a resolved"):
        findings.ramp_spans([unresolved], header, figures, 0.201)
