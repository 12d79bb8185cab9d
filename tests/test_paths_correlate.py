import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from retrace_rc import pending
from retrace_rc.design.spef import SpefNet, read_spef
from retrace_rc.paths import correlate, flow
from retrace_rc.paths.cells import ArcView, CellView, PinView, read_cells
from retrace_rc.paths.correlate import CorrelationError, PathResult, PinResult, StageRow
from retrace_rc.paths.decks import SAMPLES, PathDeck, Probe
from retrace_rc.paths.reports import PathPin, load_report, read_checks, read_dcalc
from retrace_rc.paths.sta import stage_rows
from retrace_rc.project import bounds as project_bounds

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
VDD = 1.8


@pytest.fixture(scope="module")
def header(tt_header):
    return tt_header


def _deck(*probes):
    return PathDeck("pathX", "", list(probes), 0.2, 3.0, 0.001)


RISING = Probe(0, "u1/A", "n1", "rise", "input")
FALLING = Probe(1, "u1/Y", "n2", "fall", "output")


def _values(**changes):
    values = {"a0": 0.7e-9, "s0": 0.06e-9, "b0": 0.0, "e0": 1.8,
              "a1": 0.95e-9, "s1": 0.12e-9, "b1": 1.8, "e1": 0.0}
    values.update(changes)
    return values


# DECK RESULTS
def test_arrivals_count_from_the_clock_edge_and_slews_are_in_library_terms(header):
    first, second = correlate.read_pins(_deck(RISING, FALLING), _values(), header, VDD)
    # by hand: 0.7 ns less the 0.2 ns start, and a 20% to 80% time over a derate of 1
    assert first.arrival_ns == pytest.approx(0.5, abs=1e-12)
    assert second.arrival_ns == pytest.approx(0.75, abs=1e-12)
    assert first.slew_ns == pytest.approx(0.06, abs=1e-12)
    assert second.slew_ns == pytest.approx(0.12, abs=1e-12)


@pytest.mark.parametrize("name", ["a1", "s0", "b1", "e0"])
def test_a_missing_deck_value_fails(header, name):
    values = _values()
    del values[name]
    with pytest.raises(CorrelationError, match=f"no value for {name}"):
        correlate.read_pins(_deck(RISING, FALLING), values, header, VDD)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2e-9"])
def test_a_garbled_deck_value_fails(header, value):
    with pytest.raises(CorrelationError, match="not a finite number"):
        correlate.read_pins(_deck(RISING, FALLING), _values(a1=value), header, VDD)


@pytest.mark.parametrize("changes", [{"b0": 0.37}, {"e0": 1.43}, {"b1": 1.43}, {"e1": 0.37}])
def test_a_pin_that_does_not_make_its_whole_edge_fails(header, changes):
    # just past the 20% and 80% slew thresholds, 0.36 V and 1.44 V
    with pytest.raises(CorrelationError, match="not a full"):
        correlate.read_pins(_deck(RISING, FALLING), _values(**changes), header, VDD)


SINK = Probe(2, "u2/A", "n3", "fall", "input", net="y", driver="u1/Y")


def test_a_sink_probe_reads_as_a_path_pin_and_keeps_its_net_and_driver(header):
    deck = PathDeck("pathX", "", [RISING, FALLING], 0.2, 3.0, 0.001, sinks=[SINK])
    [sink] = correlate.read_sinks(deck, _values(a2=0.951e-9, s2=0.13e-9, b2=1.8, e2=0.0), header, VDD)
    assert (sink.net, sink.driver, sink.pin, sink.edge) == ("y", "u1/Y", "u2/A", "fall")
    assert sink.arrival_ns == pytest.approx(0.751, abs=1e-12)
    assert sink.slew_ns == pytest.approx(0.13, abs=1e-12)
    with pytest.raises(CorrelationError, match="no value for s2"):
        correlate.read_sinks(deck, _values(a2=0.951e-9, b2=1.8, e2=0.0), header, VDD)
    with pytest.raises(CorrelationError, match="not a full fall"):
        correlate.read_sinks(deck, _values(a2=0.951e-9, s2=0.13e-9, b2=1.8, e2=0.37), header, VDD)


def test_a_pin_just_inside_its_slew_thresholds_passes(header):
    correlate.read_pins(_deck(RISING, FALLING), _values(b0=0.35, e0=1.45, b1=1.45, e1=0.35), header, VDD)


def test_a_clock_pin_need_not_end_high(header):
    clock = Probe(0, "f1/CLK", "n1", "rise", "clock", first=True)
    correlate.read_pins(_deck(clock), _values(e0=0.0), header, VDD)


# PATH GATE
def _result(number, sta, spice, start=0.0, first_arrival=0.0):
    pins = [PinResult("start", first_arrival, 0.1), PinResult("end", spice, 0.1)]
    return PathResult(number, "start", "end", sta, spice, pins, sta_start_ns=start)


def test_the_path_error_is_openstas_less_ngspices_over_ngspices():
    assert _result(1, 1.1, 1.0).error_pct == pytest.approx(10.0, abs=1e-9)
    assert _result(1, 0.9, 1.0).error_pct == pytest.approx(-10.0, abs=1e-9)


def test_a_path_just_inside_the_bound_passes_and_one_just_past_fails(bounds):
    bound = bounds["paths"]["arrival_error_pct"]
    inside = _result(1, 1.0 + bound / 100 - 1e-6, 1.0)
    past = _result(2, 1.0 + bound / 100 + 1e-6, 1.0)
    below = _result(3, 1.0 - bound / 100 - 1e-6, 1.0)
    assert correlate.path_misses([inside, past, below], bound) == [past, below]


def test_the_worst_path_is_named_in_either_order():
    small, large = _result(1, 1.02, 1.0), _result(2, 0.95, 1.0)
    assert correlate.worst_path([small, large]) is large
    assert correlate.worst_path([large, small]) is large
    equal = _result(3, 1.05, 1.0)
    assert correlate.worst_path([large, equal]) is large


def test_no_path_is_no_verdict():
    with pytest.raises(CorrelationError, match="no path"):
        correlate.worst_path([])


def test_the_delay_from_an_input_port_leaves_out_the_copied_input_delay(bounds):
    # 0.5 ns of input delay on both sides: 2.562 ns against 2.30 ns is 11.4% of the delay, 9.4% of the arrival
    result = _result(1, 3.062, 2.80, start=0.5, first_arrival=0.5)
    assert result.error_pct == pytest.approx(9.357, abs=1e-3)
    assert result.delay_error_pct == pytest.approx(11.391, abs=1e-3)
    assert correlate.path_misses([result], bounds["paths"]["arrival_error_pct"]) == []
    assert correlate.delay_misses([result], bounds["paths"]["arrival_error_pct"], 0.201) == [result]


def test_a_delay_difference_within_the_resolution_is_no_miss():
    # a port wired to a pin: 0.441 ps against 0.586 ps, 25% off but a difference of 0.145 ps
    result = _result(10, 0.500441, 0.500586, start=0.5, first_arrival=0.5)
    assert correlate.delay_misses([result], 10.0, correlate.difference_resolution_ps(0.1)) == []
    assert correlate.delay_misses([result], 10.0, 0.1) == [result]


# STAGES
def _row(kind, sta, spice, sta_slew=None, spice_slew=None, dcalc_slew=None):
    return StageRow(1, kind, "u1/A", "u1/Y", sta, spice, sta_slew, spice_slew, dcalc_slew_ns=dcalc_slew)


def test_a_cell_stage_is_held_to_the_arc_bound(bounds):
    resolution = correlate.difference_resolution_ps(0.1)
    inside = _row("fa_1 A->COUT", 0.4 * 1.0499, 0.4)
    past = _row("fa_1 A->COUT", 0.4 * 1.0501, 0.4)
    small = _row("fa_1 A->COUT", 0.0219, 0.020)        # 9.5% but under 2 ps
    found = correlate.stage_misses([inside, past, small], bounds, resolution)
    assert [row for row, _ in found] == [past]


def test_a_wire_stage_within_the_resolution_is_no_miss(bounds):
    resolution = correlate.difference_resolution_ps(0.1)
    short = _row("wire far end", 0.000105, 0.0002)
    long = _row("wire far end", 0.006562, 0.0080)
    found = correlate.stage_misses([short, long], bounds, resolution)
    assert [row for row, _ in found] == [long]


def test_a_cell_slew_is_judged_against_the_arcs_own_slew():
    # report_checks' 0.085541 ns at fa_1 SUM is the slew from another input; the arc's own is 0.065428 ns
    row = _row("fa_1 CIN->SUM", 0.4355, 0.4373, sta_slew=0.085541, spice_slew=0.06466, dcalc_slew=0.065428)
    assert row.slew_error_ps == pytest.approx(0.768, abs=1e-6)
    assert correlate.stage_misses([row], project_bounds(), 0.201) == []
    wire = _row("wire far end", 0.0001, 0.0001, sta_slew=0.085541, spice_slew=0.0647)
    assert wire.slew_error_ps == pytest.approx(20.841, abs=1e-6)


def test_a_stage_outside_its_table_is_a_miss_on_either_axis():
    cell = CellView("c", {}, (ArcView("Y", "A", "negative_unate", "combinational", None, (0.01, 1.5),
                                      (0.0005, 0.04)),))
    start = PathPin("u1/A", "c", "rise", 0.0, 0.5, 1.6, None, None)
    end = PathPin("u1/Y", "c", "fall", 0.3, 0.8, 0.5, 0.041, "n1")
    assert correlate.outside_table(cell, "A", "Y", start, end) == \
        "input slew 1.6 ns outside 0.01 to 1.5 ns; load 0.041 pF outside 0.0005 to 0.04 pF"
    inside = PathPin("u1/A", "c", "rise", 0.0, 0.5, 1.5, None, None)
    assert correlate.outside_table(cell, "A", "Y", inside, PathPin("u1/Y", "c", "fall", 0.3, 0.8, 0.5, 0.04,
                                                                      "n1")) == ""
    with pytest.raises(CorrelationError, match="no arc"):
        correlate.outside_table(cell, "B", "Y", start, end)


def test_near_and_far_end_follow_half_of_the_largest_elmore_delay():
    # driver d, 1 kOhm to a (10 fF), then 1 kOhm on to b (10 fF) and 3 kOhm on to c (10 fF), every sink a port
    # with no load; by hand: a 30 ps, b 40 ps, c 60 ps; a sits on half of the largest, which is not under it
    net = SpefNet("n", 1, 30e-15, connections={"d": "O", "a": "I", "b": "I", "c": "I"},
                  capacitance={"d": 0.0, "a": 10e-15, "b": 10e-15, "c": 10e-15},
                  edges=[("d", "a", 1000.0), ("a", "b", 1000.0), ("a", "c", 3000.0)])
    assert correlate.wire_position(net, "d", "c", "rise", {}, 0.0) == "wire far end"
    assert correlate.wire_position(net, "d", "a", "rise", {}, 0.0) == "wire far end"
    net.edges[2] = ("a", "c", 3100.0)          # c 61 ps, so a's 30 ps is under half
    assert correlate.wire_position(net, "d", "a", "rise", {}, 0.0) == "wire near end"
    with pytest.raises(CorrelationError, match="not a sink"):
        correlate.wire_position(net, "d", "x", "rise", {}, 0.0)


def test_another_driver_of_the_net_counts_for_the_largest_elmore_delay():
    # a bus: the far end of the net is a disabled driver e (10 fF of Z) 5 kOhm past a, so a sits near the driver
    net = SpefNet("n", 1, 10e-15, connections={"d:Z": "O", "a": "I", "e:Z": "O"}, cells={"d:Z": "eb", "e:Z": "eb"},
                  capacitance={"d:Z": 0.0, "a": 10e-15, "e:Z": 0.0},
                  edges=[("d:Z", "a", 1000.0), ("a", "e:Z", 5000.0)])
    cells = {"eb": SimpleNamespace(pins={"Z": PinView("Z", "output", 1e-2, 1e-2, {"rise": 1e-2, "fall": 1e-2})})}
    # by hand: a 20 ps, e 70 ps
    assert correlate.wire_position(net, "d:Z", "a", "rise", cells, 0.0) == "wire near end"
    net.edges[1] = ("a", "e:Z", 1000.0)        # e 30 ps, so a's 20 ps is past half
    assert correlate.wire_position(net, "d:Z", "a", "rise", cells, 0.0) == "wire far end"


@pytest.fixture(scope="module")
def timed():
    """The committed OpenSTA log of the datapath: its paths and the STA step's table rows."""
    log = load_report(CASES / "sta" / "datapath_tt_dmp_ceff_elmore.log")
    paths = read_checks(log)
    return paths, stage_rows(paths, read_dcalc(log))


def _stages_at_openstas_arrivals(number, path, rows, working_library):
    pins = [PinResult(pin.pin, pin.arrival_ns, pin.slew_ns) for pin in path.pins]
    path_rows = [row for row in rows if row["path"] == number]
    return correlate.stages(number, path, pins, path_rows, read_spef(CASES / "sta" / "datapath_tt.spef"),
                            read_cells(working_library), 0.005)


def test_only_a_register_path_has_a_clock_network_row_ending_at_its_clk_pin(timed, working_library):
    paths, rows = timed
    for number, path in enumerate(paths, 1):
        stages = _stages_at_openstas_arrivals(number, path, rows, working_library)
        clock = [row for row in stages if row.kind == "clock network"]
        if number in (6, 7, 8, 9):
            assert path.pins[0].pin.endswith("/CLK")
            assert len(clock) == 1 and stages[0] is clock[0]
            assert clock[0].end == path.pins[0].pin
            assert clock[0].sta_delay_ns == path.clock_network_ns
            assert 0.11 < clock[0].sta_delay_ns < 0.12
            assert clock[0].spice_delay_ns == path.pins[0].arrival_ns
        else:
            assert path.pins[0].cell is None and clock == []
        assert len(stages) == len(path.pins) - 1 + len(clock)


# RESOLUTION AND THE STAGE ALONE
def _pins(*arrivals):
    return [PinResult(f"p{k}", arrival, 0.1) for k, arrival in enumerate(arrivals)]


def test_a_move_just_past_the_resolution_is_listed_in_either_order():
    largest, moved = flow.resolution_misses(_pins(1.0, 2.0), _pins(1.00005, 2.00011), 0.1)
    assert largest == pytest.approx(0.11, abs=1e-6)
    assert moved == ["p1 moved 0.1100 ps, resolution 0.1 ps"]
    largest, moved = flow.resolution_misses(_pins(1.0, 2.0), _pins(1.00011, 2.00005), 0.1)
    assert moved == ["p0 moved 0.1100 ps, resolution 0.1 ps"]
    assert flow.resolution_misses(_pins(1.0), _pins(1.00009), 0.1)[1] == []


def test_runs_of_different_pins_cannot_be_compared():
    with pytest.raises(CorrelationError, match="different pins"):
        flow.resolution_misses(_pins(1.0, 2.0), _pins(1.0), 0.1)


def _alone(path_delay=1.0, path_wire=0.001, pwl=(None, None), ramp=(None, None)):
    """A stage alone whose every figure equals the path deck's unless given."""
    pwl_delay, pwl_wire = (path_delay if pwl[0] is None else pwl[0]), (path_wire if pwl[1] is None else pwl[1])
    ramp_delay, ramp_wire = (path_delay if ramp[0] is None else ramp[0]), (path_wire if ramp[1] is None else ramp[1])
    return flow.Standalone(9, "u1/CLK", "u1/Q", "q", 0.035, path_delay, path_wire, pwl_delay, pwl_wire, ramp_delay,
                           ramp_wire)


def test_the_pwl_replay_is_held_to_the_rc_run_bound(bounds):
    # 0.5% of 1 ns is 5 ps; 0.1 ps where that is smaller, as on a 20 ps stage or a 1 ps wire
    assert flow.standalone_misses(_alone(pwl=(1.00499, None)), bounds) == {"pwl": [], "ramp": []}
    assert len(flow.standalone_misses(_alone(pwl=(1.00501, None)), bounds)["pwl"]) == 1
    assert len(flow.standalone_misses(_alone(pwl=(0.99499, None)), bounds)["pwl"]) == 1
    assert flow.standalone_misses(_alone(0.02, pwl=(0.0200999, None)), bounds)["pwl"] == []
    assert len(flow.standalone_misses(_alone(0.02, pwl=(0.0201001, None)), bounds)["pwl"]) == 1
    [line] = flow.standalone_misses(_alone(path_wire=0.001, pwl=(None, 0.0011001)), bounds)["pwl"]
    assert line.startswith("wire delay u1/Q to q:") and "allowed 0.100 ps" in line


def test_the_ramp_is_held_to_the_arc_bound(bounds):
    # 5% of 0.382 ns is 19.1 ps; 2 ps where that is smaller
    assert flow.standalone_misses(_alone(0.382, ramp=(0.382 - 0.019099, None)), bounds) == {"pwl": [], "ramp": []}
    [line] = flow.standalone_misses(_alone(0.382, ramp=(0.382 - 0.019101, None)), bounds)["ramp"]
    assert "off by -19.101 ps, allowed 19.100 ps" in line
    assert len(flow.standalone_misses(_alone(0.382, ramp=(0.382 + 0.019101, None)), bounds)["ramp"]) == 1
    assert flow.standalone_misses(_alone(0.02, ramp=(0.021999, None)), bounds)["ramp"] == []
    assert len(flow.standalone_misses(_alone(0.02, ramp=(0.022001, None)), bounds)["ramp"]) == 1
    # a ramp error within the arc bound misses the rc_runs bound in the PWL replay
    misses = flow.standalone_misses(_alone(0.382, pwl=(0.3775, None), ramp=(0.3775, None)), bounds)
    assert len(misses["pwl"]) == 1 and misses["ramp"] == []


def _open(alone, bounds):
    correlation = flow.Correlation("tt", "dmp_ceff_elmore", "lib", "spef", "", [], [], {}, [], [], standalone=alone,
                                   resolution=(0.0, []))
    return flow.open_misses(correlation, bounds)


def test_each_driving_of_the_stage_alone_has_its_own_pending_key(bounds):
    assert _open(_alone(0.382), bounds) == {}
    pwl = _open(_alone(0.382, pwl=(0.3775, None)), bounds)
    assert list(pwl) == ["retrace_rc:path_stage_alone:tt/path9/pwl"]
    assert "off by -4.500 ps, allowed 1.910 ps" in pwl["retrace_rc:path_stage_alone:tt/path9/pwl"]
    ramp = _open(_alone(0.382, ramp=(0.36, None)), bounds)
    assert list(ramp) == ["retrace_rc:path_stage_alone:tt/path9/ramp"]
    both = _open(_alone(0.382, pwl=(0.36, None), ramp=(0.36, None)), bounds)
    assert sorted(both) == ["retrace_rc:path_stage_alone:tt/path9/pwl", "retrace_rc:path_stage_alone:tt/path9/ramp"]


# SAMPLED INPUTS
SAMPLED = Probe(0, "u1/A", "n1", "rise", "input", sampled=True)
SAMPLED_CLOCK = Probe(0, "f1/CLK", "n1", "rise", "clock", first=True, sampled=True)


def _ramp_samples(edge="rise", crossing=0.7e-9, swing=0.1e-9, start=0.5e-9, stop=1.0e-9):
    """Samples of a rail-to-rail ramp of a full swing time, crossing half supply at crossing, in deck seconds."""
    values = {}
    for j in range(SAMPLES):
        time = start + j * (stop - start) / (SAMPLES - 1)
        share = min(max((time - crossing) / swing + 0.5, 0.0), 1.0)
        values[f"wt0_{j}"] = time
        values[f"wv0_{j}"] = VDD * (share if edge == "rise" else 1.0 - share)
    return values


def _samples_with(**changes):
    values = {**_values(), **_ramp_samples()}
    values.update(changes)
    return values


def test_a_sampled_input_is_read_in_ns_from_the_clock_edge():
    deck = _deck(SAMPLED, FALLING)
    [wave] = correlate.read_waveforms(deck, _samples_with()).values()
    assert wave.pin == "u1/A" and wave.edge == "rise" and not wave.first
    assert wave.crossing_ns == pytest.approx(0.5, abs=1e-12)
    assert len(wave.times_ns) == len(wave.volts) == SAMPLES
    assert wave.times_ns[0] == pytest.approx(0.3, abs=1e-12) and wave.times_ns[-1] == pytest.approx(0.8, abs=1e-12)
    assert correlate.read_waveforms(_deck(RISING, FALLING), _samples_with()) == {}


@pytest.mark.parametrize("name", ["wt0_0", f"wv0_{SAMPLES - 1}"])
def test_a_missing_sample_fails(name):
    values = _samples_with()
    del values[name]
    with pytest.raises(CorrelationError, match=f"no value for {name}"):
        correlate.read_waveforms(_deck(SAMPLED, FALLING), values)


def test_a_garbled_or_reordered_sample_fails():
    with pytest.raises(CorrelationError, match="not a finite number"):
        correlate.read_waveforms(_deck(SAMPLED, FALLING), _samples_with(wv0_5=math.nan))
    values = _samples_with(wt0_5=_ramp_samples()["wt0_4"] - 1e-15)
    with pytest.raises(CorrelationError, match="not in time order"):
        correlate.read_waveforms(_deck(SAMPLED, FALLING), values)


def _wave(edge="rise", crossing_ns=0.5, first=False, **ramp):
    deck_crossing = (crossing_ns + 0.2) * 1e-9
    values = {"a0": deck_crossing, **_ramp_samples(edge, **ramp)}
    probe = Probe(0, "u1/A", "n1", edge, "clock" if first else "input", first=first, sampled=True)
    [wave] = correlate.read_waveforms(_deck(probe), values).values()
    return wave


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_sampled_ramp_replays_its_crossing(header, edge):
    wave = _wave(edge)
    # by hand: half supply of a ramp that crosses at 0.7 ns in the deck, 0.5 ns from the clock edge
    assert correlate.sampled_crossing(wave, 0.9) == pytest.approx(0.5, abs=1e-9)
    assert correlate.replay_problems(wave, header, VDD, 0.1) == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_samples_that_start_late_or_end_early_cannot_replay(header, edge):
    # a 0.1 ns swing centred on 0.7 ns passes its near 20% threshold at 0.67 ns and its far 80% one at 0.73 ns
    late = correlate.replay_problems(_wave(edge, start=0.671e-9), header, VDD, 0.1)
    assert len(late) == 1 and "first sample" in late[0]
    assert correlate.replay_problems(_wave(edge, start=0.669e-9), header, VDD, 0.1) == []
    early = correlate.replay_problems(_wave(edge, stop=0.729e-9), header, VDD, 0.1)
    assert len(early) == 1 and "last sample" in early[0]
    assert correlate.replay_problems(_wave(edge, stop=0.731e-9), header, VDD, 0.1) == []


def test_samples_that_cross_past_the_resolution_from_the_measure_cannot_replay(header):
    assert correlate.replay_problems(_wave(crossing_ns=0.5 + 0.099e-3), header, VDD, 0.1) == []
    [problem] = correlate.replay_problems(_wave(crossing_ns=0.5 + 0.101e-3), header, VDD, 0.1)
    assert "-0.101 ps from the measured arrival" in problem
    [problem] = correlate.replay_problems(_wave(crossing_ns=0.5 - 0.101e-3), header, VDD, 0.1)
    assert "+0.101 ps from the measured arrival" in problem


def test_a_clock_pin_replays_its_first_crossing_and_any_other_pin_its_last():
    # two rising edges through half supply, at 0.5 ns and 0.8 ns from the clock edge
    times = (0.3, 0.45, 0.55, 0.6, 0.75, 0.85)
    volts = (0.0, 0.0, 1.8, 0.0, 0.0, 1.8)
    clock = correlate.Waveform("f1/CLK", "rise", 0.5, times, volts, first=True)
    data = correlate.Waveform("u1/A", "rise", 0.8, times, volts)
    assert correlate.sampled_crossing(clock, 0.9) == pytest.approx(0.5, abs=1e-12)
    assert correlate.sampled_crossing(data, 0.9) == pytest.approx(0.8, abs=1e-12)
    rising = correlate.Waveform("u1/A", "fall", 0.5, (0.3, 0.45, 0.55), (0.0, 0.0, 1.8))
    with pytest.raises(CorrelationError, match="never fall"):
        correlate.sampled_crossing(rising, 0.9)


# PENDING ROWS
def test_a_path_miss_needs_its_row_and_a_row_needs_its_miss():
    key = "retrace_rc:path_stages:tt/path1/u1/Y"
    opened, problems = pending.paths_row_problems([(key, "reason")], {key: "ebufn_4 A->Z: off"}, "tt")
    assert opened == [f"{key}: ebufn_4 A->Z: off"] and problems == []
    opened, problems = pending.paths_row_problems([], {key: "off"}, "tt")
    assert problems == [f"add the row {key} (off)"]
    opened, problems = pending.paths_row_problems([(key, "reason")], {}, "tt")
    assert problems == [f"remove the row {key} (nothing misses)"]
    assert pending.paths_row_problems([(key, "reason")], {}, "ss") == ([], [])
