import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.optimize import brentq

from retrace_rc import project
from retrace_rc.cells import checks
from retrace_rc.cells.arcs import Arc
from retrace_rc.cells.checks import CheckError
from retrace_rc.spice.pool import Deck, SimulationError

CASES = Path(__file__).parent / "cases" / "checks"
R_UP, C_IN = 10e3, 2e-15
MAX_TRANSITION = 1.5e-9
BOUNDS = project.bounds()
SECOND_METHOD_PCT = BOUNDS["pin_capacitance"]["second_method_pct"]
TRANSITION_PCT = BOUNDS["max_capacitance"]["transition_pct"]


def _waves(tmp_path, rows, names=("v(a)", "v(y)"), name="waves.txt"):
    path = tmp_path / name
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _ramp(start, stop, first, last, step=0.1e-9, end=8e-9):
    """Samples of a linear ramp from first at start to last at stop, flat either side."""
    rows = []
    count = round(end / step)
    for k in range(count + 1):
        t = k * step
        share = min(max((t - start) / (stop - start), 0.0), 1.0)
        rows.append((t, first + share * (last - first)))
    return rows


# WAVEFORM READER
def test_missing_waveform_file_fails_naming_it(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(CheckError, match="absent.txt: no waveform file"):
        checks.read_waveform(path, ["v(y)"])


def test_garbled_line_fails_naming_the_file(tmp_path):
    path = _waves(tmp_path, [(0.0, 0.0, 1.8), (1e-9, 0.9, 0.9)])
    path.write_text(path.read_text() + " 2.0e-09 1.8O 0.0\n")
    with pytest.raises(CheckError, match=r"waves.txt line 4"):
        checks.read_waveform(path, ["v(y)"])


def test_short_row_fails(tmp_path):
    path = _waves(tmp_path, [(0.0, 0.0, 1.8), (1e-9, 0.9, 0.9)])
    path.write_text(path.read_text() + " 2.0e-09 1.8\n")
    with pytest.raises(CheckError, match="waves.txt line 4"):
        checks.read_waveform(path, ["v(y)"])


def test_time_that_does_not_increase_fails(tmp_path):
    path = _waves(tmp_path, [(0.0, 0.0, 1.8), (1e-9, 0.9, 0.9), (1e-9, 1.8, 0.0)])
    with pytest.raises(CheckError, match="waves.txt line 4.*does not increase"):
        checks.read_waveform(path, ["v(y)"])


def test_missing_vector_fails_naming_it(tmp_path):
    path = _waves(tmp_path, [(0.0, 0.0, 1.8), (1e-9, 0.9, 0.9)])
    with pytest.raises(CheckError, match=r"no vector v\(x\)"):
        checks.read_waveform(path, ["v(y)", "v(x)"])


def test_waveform_that_never_crosses_fails_naming_the_vector(tmp_path):
    path = _waves(tmp_path, [(0.0, 0.0, 0.1), (1e-9, 0.9, 0.5), (2e-9, 1.8, 0.8)])
    waveform = checks.read_waveform(path, ["v(y)"])
    with pytest.raises(CheckError, match=r"v\(y\) does not rise through 0.9"):
        checks.crossing(waveform, "v(y)", 0.9, "rise", 0.0, 2e-9)


def test_crossing_between_samples_is_interpolated_exactly(tmp_path):
    path = _waves(tmp_path, [(0.0, 0.0, 1.8), (1e-9, 0.4, 1.7), (2e-9, 1.2, 0.2), (3e-9, 1.8, 0.0)])
    waveform = checks.read_waveform(path, ["v(a)", "v(y)"])
    assert checks.crossing(waveform, "v(a)", 0.9, "rise", 0.0, 3e-9) == pytest.approx(1.625e-9, rel=1e-12, abs=0)
    assert checks.crossing(waveform, "v(y)", 0.9, "fall", 0.0, 3e-9) == pytest.approx(1.5333333333e-9, rel=1e-9, abs=0)


def test_vector_already_past_the_level_at_the_window_start_fails(tmp_path):
    # an output that has not settled from the edge before
    path = _waves(tmp_path, [(0.0, 0.0, 0.5), (1e-9, 0.0, 1.0), (2e-9, 0.0, 1.8)])
    waveform = checks.read_waveform(path, ["v(y)"])
    with pytest.raises(CheckError, match=r"v\(y\) is already at"):
        checks.transition(waveform, "v(y)", "rise", 0.0, 2e-9, _header(), 1.8)


def _header():
    return SimpleNamespace(slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                           slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0,
                           slew_derate_from_library=0.5)


def test_transitions_of_a_hand_made_ramp(tmp_path):
    # rise over 2 ns with 10/90 thresholds gives 1.6 ns, fall over 1 ns with 30/70 gives 0.4 ns,
    # each divided by the derate of 0.5
    rows = [(t, v, 0.0) for t, v in _ramp(1e-9, 3e-9, 0.0, 1.8)]
    falling = _ramp(5e-9, 6e-9, 1.8, 0.0)
    rows = [(t, v, w) for (t, v, _), (_, w) in zip(rows, falling)]
    waveform = checks.read_waveform(_waves(tmp_path, rows, ("v(a)", "v(y)")), ["v(a)", "v(y)"])
    assert checks.transition(waveform, "v(a)", "rise", 0.5e-9, 4e-9, _header(), 1.8) == pytest.approx(3.2e-9, rel=1e-6, abs=0)
    assert checks.transition(waveform, "v(y)", "fall", 4.5e-9, 8e-9, _header(), 1.8) == pytest.approx(0.8e-9, rel=1e-6, abs=0)


def test_swing_capacitance_of_a_hand_made_pin(tmp_path):
    # 10 uA from 0.1 ns brings 2 fF to 1.8 V after 360 ps, and the pin goes on past the rail
    rows = _ramp(0.1e-9, 0.82e-9, 0.0, 3.6, step=7e-12, end=0.9e-9)
    waveform = checks.read_waveform(_waves(tmp_path, rows, ("v(a)",)), ["v(a)"])
    assert checks.swing_capacitance(waveform, "v(a)", "rise", 0.1e-9, 0.9e-9, 1.8, 10e-6) == \
        pytest.approx(2e-15, rel=1e-6, abs=0)

    rows = _ramp(0.1e-9, 0.82e-9, 1.8, -1.8, step=7e-12, end=0.9e-9)
    waveform = checks.read_waveform(_waves(tmp_path, rows, ("v(a)",)), ["v(a)"])
    assert checks.swing_capacitance(waveform, "v(a)", "fall", 0.1e-9, 0.9e-9, 1.8, 10e-6) == \
        pytest.approx(2e-15, rel=1e-6, abs=0)


# BAND
@pytest.mark.parametrize("value, passed", [
    (MAX_TRANSITION * (1 - TRANSITION_PCT / 100), True),
    (MAX_TRANSITION, True),
    (MAX_TRANSITION * (1 - TRANSITION_PCT / 100) * (1 + 1e-9), True),
    (MAX_TRANSITION * (1 - 1e-9), True),
    (MAX_TRANSITION * (1 - TRANSITION_PCT / 100) * (1 - 1e-6), False),
    (MAX_TRANSITION * (1 + 1e-6), False),
])
def test_band_ends(value, passed):
    limits = checks.band(MAX_TRANSITION, TRANSITION_PCT)
    assert limits == pytest.approx((MAX_TRANSITION * (1 - TRANSITION_PCT / 100), MAX_TRANSITION), rel=1e-12, abs=0)
    assert checks.in_band(value, limits) is passed


@pytest.mark.parametrize("order", [0, 1])
def test_largest_of_two_in_either_order(order):
    entries = [("A->Y state 0 rise", 1.2e-9), ("A->Y state 1 fall", 1.4e-9)]
    entries = entries if order == 0 else entries[::-1]
    assert checks.largest(entries) == (1.4e-9, "A->Y state 1 fall")


def test_largest_of_nothing_fails():
    with pytest.raises(CheckError):
        checks.largest([])


def _output_plan(tmp_path, fall_slow, order):
    """An output plan of two side states whose waveform files are made by hand; the slow state's rising
    output is 1.2 or 1.4 ns and its falling output 1.0 or 1.45 ns."""
    transients = []
    for number, (rise_s, fall_s) in enumerate([(1.2e-9, 1.0e-9), (1.4e-9, 1.45e-9 if fall_slow else 1.0e-9)]):
        ramp_rise, ramp_fall = rise_s / 0.6, fall_s / 0.6
        rising = _ramp(1e-9, 1e-9 + ramp_rise, 0.0, 1.8, step=0.01e-9, end=12e-9)
        falling = _ramp(6e-9, 6e-9 + ramp_fall, 1.8, 0.0, step=0.01e-9, end=12e-9)
        rows = [(t, v if t < 5e-9 else w) for (t, v), (_, w) in zip(rising, falling)]
        path = _waves(tmp_path, rows, ("v(y)",), name=f"state{number}.txt")
        transients.append({"waves": path, "where": f"A->Y, state {number}",
                           "edges": [("rise", 0.5e-9, 5e-9), ("fall", 5e-9, 12e-9)]})
    transients = transients if order == 0 else transients[::-1]
    header = SimpleNamespace(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                             slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
                             slew_derate_from_library=1.0, cap_unit_f=1e-12)
    fragment = SimpleNamespace(positive=lambda pin, attribute, unit: 0.1 * unit)
    setup = SimpleNamespace(vdd=1.8, header=header, max_transition_s=MAX_TRANSITION, fragment=fragment)
    outcome = {"points": [{"id": k} for k in range(len(transients))], "seconds": 1.0}
    deck = SimpleNamespace(name="inv_1.tt.limit.Y")
    return checks.Plan(setup, "outputs", "Y", deck, transients), outcome


@pytest.mark.parametrize("order", [0, 1])
def test_output_worst_over_states_and_edges_in_either_order(tmp_path, order):
    plan, outcome = _output_plan(tmp_path, fall_slow=False, order=order)
    result = checks.read_output_plan(plan, outcome, TRANSITION_PCT)
    assert result.worst_transition_s == pytest.approx(1.4e-9, rel=1e-6, abs=0)
    assert result.worst_at == "A->Y, state 1, Y rise"
    assert result.passed is False

    plan, outcome = _output_plan(tmp_path, fall_slow=True, order=order)
    result = checks.read_output_plan(plan, outcome, TRANSITION_PCT)
    assert result.worst_transition_s == pytest.approx(1.45e-9, rel=1e-6, abs=0)
    assert result.worst_at == "A->Y, state 1, Y fall"
    assert result.passed is True


def test_output_plan_with_points_missing_fails(tmp_path):
    plan, outcome = _output_plan(tmp_path, fall_slow=True, order=0)
    outcome["points"] = outcome["points"][:1]
    with pytest.raises(CheckError, match="points"):
        checks.read_output_plan(plan, outcome, TRANSITION_PCT)


# PIN COMPARISON
def test_rise_and_fall_are_compared_apart():
    written_rise, written_fall = 2.0e-15, 2.5e-15
    assert checks.compare_pin(written_rise, written_fall, 2.0e-15, 2.5e-15, SECOND_METHOD_PCT)[2] is True
    assert checks.compare_pin(written_rise, written_fall, 2.5e-15, 2.0e-15, SECOND_METHOD_PCT)[2] is False


@pytest.mark.parametrize("order", [0, 1])
def test_a_written_pair_in_the_wrong_order_misses_the_split(order):
    # ebufn_4 Z as written (9.754 and 9.015 fF) and as measured (9.705 and 8.803 fF): each edge is within 10%
    # when the written pair is swapped, and only the split catches it
    written = (9.754e-15, 9.015e-15) if order == 0 else (9.015e-15, 9.754e-15)
    measured = (9.705e-15, 8.803e-15)
    assert checks.compare_pin(*written, *measured, SECOND_METHOD_PCT)[2] is True
    split, passed = checks.compare_split(*written, *measured, SECOND_METHOD_PCT)
    hand = 100 * ((9.705 - 8.803) - (written[0] - written[1]) * 1e15) / ((9.754 + 9.015) / 2)
    assert split == pytest.approx(hand, rel=1e-9, abs=0)
    assert passed is (order == 0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_split_bound_just_inside_and_just_past(sign, share, passed):
    written = 2.0e-15
    split = written * sign * SECOND_METHOD_PCT / 100 * share
    error, verdict = checks.compare_split(written, written, written + split, written, SECOND_METHOD_PCT)
    assert verdict is passed
    assert error == pytest.approx(sign * SECOND_METHOD_PCT * share, rel=1e-9, abs=0)


@pytest.mark.parametrize("written", [(0.0, 2e-15), (2e-15, -1e-15)])
def test_split_of_a_written_pair_that_is_not_positive_fails(written):
    with pytest.raises(CheckError):
        checks.compare_split(*written, 2e-15, 2e-15, SECOND_METHOD_PCT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_pin_bound_just_inside_and_just_past(edge, sign, share, passed):
    written = 2.0e-15
    off = written * (1 + sign * SECOND_METHOD_PCT / 100 * share)
    measured = (off, written) if edge == "rise" else (written, off)
    rise_error, fall_error, verdict = checks.compare_pin(written, written, *measured, SECOND_METHOD_PCT)
    assert verdict is passed
    assert (rise_error if edge == "rise" else fall_error) == pytest.approx(sign * SECOND_METHOD_PCT * share, rel=1e-9, abs=0)


# FRAGMENTS
FRAGMENT = """/* Generated by retrace-rc tests; do not edit. */
/* verdict: pass */
/* corner: tt */
cell ("sky130_fd_sc_hd__inv_1") {
  area : 3.7536;
  pin ("A") {
    direction : input;
    capacitance : 0.002;
    rise_capacitance : RISE;
    fall_capacitance : 0.002;
    max_transition : 1.5;
  }
  pin ("Y") {
    direction : output;
    function : "!A";
    max_capacitance : LOAD;
  }
}
"""


def _fragment(folder, rise_pf=0.002, load_pf=0.1, name="inv_1.lib", text=FRAGMENT):
    path = Path(folder) / name
    path.write_text(text.replace("RISE", repr(rise_pf)).replace("LOAD", repr(load_pf)))
    return path


def test_fragment_values_in_si_units(tmp_path):
    fragment = checks.read_fragment(_fragment(tmp_path, rise_pf=0.0021), "inv_1", "tt")
    assert fragment.positive("A", "rise_capacitance", 1e-12) == pytest.approx(2.1e-15, rel=1e-9, abs=0)
    assert fragment.positive("A", "max_transition", 1e-9) == pytest.approx(1.5e-9, rel=1e-9, abs=0)
    assert fragment.positive("Y", "max_capacitance", 1e-12) == pytest.approx(0.1e-12, rel=1e-9, abs=0)


def test_missing_fragment_fails(tmp_path):
    with pytest.raises(CheckError, match="no fragment"):
        checks.read_fragment(tmp_path / "inv_1.lib", "inv_1", "tt")


def test_garbled_fragment_fails(tmp_path):
    # a fragment cut short while it was written
    path = _fragment(tmp_path, text=FRAGMENT[:FRAGMENT.index('  pin ("Y")')])
    with pytest.raises(CheckError, match="does not parse"):
        checks.read_fragment(path, "inv_1", "tt")


def test_fragment_of_another_cell_or_corner_fails(tmp_path):
    with pytest.raises(CheckError, match="not one cell group"):
        checks.read_fragment(_fragment(tmp_path), "nand2_1", "tt")
    with pytest.raises(CheckError, match="corner tt, not ss"):
        checks.read_fragment(_fragment(tmp_path), "inv_1", "ss")


def test_fragment_without_the_pin_fails(tmp_path):
    text = FRAGMENT.replace('pin ("A")', 'pin ("B")')
    fragment = checks.read_fragment(_fragment(tmp_path, text=text), "inv_1", "tt")
    with pytest.raises(CheckError, match="no pin A"):
        fragment.positive("A", "rise_capacitance", 1e-12)


@pytest.mark.parametrize("value", [0.0, -0.002])
def test_non_positive_capacitance_fails(tmp_path, value):
    fragment = checks.read_fragment(_fragment(tmp_path, rise_pf=value), "inv_1", "tt")
    with pytest.raises(CheckError, match="rise_capacitance"):
        fragment.positive("A", "rise_capacitance", 1e-12)


def test_fragment_without_the_attribute_fails(tmp_path):
    text = FRAGMENT.replace("    max_capacitance : LOAD;\n", "")
    fragment = checks.read_fragment(_fragment(tmp_path, text=text), "inv_1", "tt")
    with pytest.raises(CheckError, match="no max_capacitance"):
        fragment.positive("Y", "max_capacitance", 1e-12)


def test_cell_with_a_missing_fragment_fails_without_a_run(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "sky130_fd_sc_hd__inv_1.spice").write_text((CASES / "rc_inverter.spice").read_text())
    results = checks.check_cells(["inv_1"], "tt", tmp_path / "lib", extracted, tmp_path / "work", jobs=1)
    assert len(results) == 1 and not results[0].passed
    assert "no fragment" in results[0].errors[0]
    assert checks.any_missed(results)
    assert "no fragment" in checks.format_table(results)


def test_cell_whose_fragment_lacks_an_input_fails(tmp_path):
    text = FRAGMENT.replace('pin ("A")', 'pin ("B")')
    setup = checks.prepare("inv_1", "tt", _fragment(tmp_path, text=text), CASES / "rc_inverter.spice",
                           checks=("pins",))
    results = checks.run_checks([setup], tmp_path / "work", jobs=1)
    assert not results[0].passed and "no pin A" in results[0].errors[0]


def test_a_deck_that_cannot_run_is_a_failure(tmp_path):
    quiet = Deck("inv_1.tt.limit.Y", "* a deck with no point line\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    outcomes = checks.run_decks([quiet], tmp_path / "runs", jobs=1)
    assert isinstance(outcomes[quiet.name], SimulationError)
    plan, _ = _output_plan(tmp_path, fall_slow=True, order=0)
    with pytest.raises(SimulationError, match="no point line"):
        checks.read_output_plan(plan, outcomes[quiet.name], TRANSITION_PCT)


def test_no_result_is_a_miss():
    assert checks.any_missed([])


def test_a_cell_with_an_error_fails_whatever_else_passed():
    pin = checks.PinResult("A", 2e-15, 2e-15, 2e-15, 2e-15, 0.0, 0.0, "", "", SECOND_METHOD_PCT, True)
    result = checks.CellResult("nand2_1", "tt", "lib/tt/nand2_1.lib", pins=[pin])
    assert result.passed
    result.errors.append("pins B: no fragment")
    assert not result.passed and checks.any_missed([result])


# DECKS
MUX_FRAGMENT = """/* Generated by retrace-rc tests; do not edit. */
/* verdict: pass */
/* corner: tt */
cell ("sky130_fd_sc_hd__mux2i_2") {
  pin ("A0") { direction : input; rise_capacitance : 0.0048; fall_capacitance : 0.0048; max_transition : 1.5; }
  pin ("A1") { direction : input; rise_capacitance : 0.0047; fall_capacitance : 0.0047; max_transition : 1.5; }
  pin ("S") { direction : input; rise_capacitance : 0.007; fall_capacitance : 0.0069; max_transition : 1.5; }
  pin ("Y") { direction : output; function : "!((A0&!S)|(A1&S))"; max_capacitance : 0.134; }
}
"""


@pytest.fixture
def mux(tmp_path):
    # only the ports of the netlist are read before a run
    netlist = tmp_path / "mux2i_2.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y\n.ends\n")
    return checks.prepare("mux2i_2", "tt", _fragment(tmp_path, text=MUX_FRAGMENT, name="mux2i_2.lib"), netlist)


def test_side_states_of_each_input(mux):
    assert checks.side_states(mux.arcs, "A0", mux.inputs) == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert checks.side_states(mux.arcs, "S", mux.inputs) == [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]


def test_side_inputs_outside_the_function_are_held_low_and_a_pin_without_arcs_fails():
    arcs = [Arc("Y", "A", "negative_unate", ((),))]
    assert checks.side_states(arcs, "A", ["A", "B"]) == [{"B": 0}]
    with pytest.raises(CheckError, match="no arc has B"):
        checks.side_states(arcs, "B", ["A", "B"])


def test_pin_deck_swings_the_pin_by_a_current_at_each_side_state(mux, tmp_path):
    plan = checks.pin_plan(mux, "S", checks.side_states(mux.arcs, "S", mux.inputs), tmp_path)
    text = plan.deck.text
    assert "vin_s " not in text and "scheck_hold s check_hold check_open 0" in text
    assert "cload_y y 0 5.000000e-16" in text
    assert [(transient["state"], transient["edge"]) for transient in plan.transients] == [
        ("A0=1 A1=0", "rise"), ("A0=1 A1=0", "fall"), ("A0=0 A1=1", "rise"), ("A0=0 A1=1", "fall")]

    # each transient: hold level, test current, then the side inputs
    blocks = text.split("destroy all")[:-1]
    assert len(blocks) == 4
    for block, hold, current, a0 in zip(blocks, ("0.0", "1.8", "0.0", "1.8"), ("1", "-1", "1", "-1"),
                                        ("1.8", "1.8", "0.0", "0.0")):
        levels = {
            line.split()[1]: line.split("[ ")[1].split()
            for line in block.splitlines() if line.startswith("alter @")}
        assert float(levels["@vcheck_hold[pulse]"][0]) == float(hold)
        assert float(levels["@icheck[pulse]"][1]) == float(current) * checks.TEST_CURRENT_A
        assert float(levels["@vin_a0[pulse]"][0]) == float(a0)

    # the run lasts twice the swing time of the larger written value, 7 fF
    assert plan.transients[0]["stop"] == pytest.approx(
        checks.START_S + checks.CURRENT_RAMP_S / 2 + 2 * 7e-15 * 1.8 / checks.TEST_CURRENT_A, rel=1e-6, abs=0)


def test_output_deck_drives_the_full_swing_of_the_written_max_transition(tmp_path):
    # 1.2 ns between 20% and 80% is a ramp of 2 ns over the full swing
    text = FRAGMENT.replace("max_transition : 1.5;", "max_transition : 1.2;")
    setup = checks.prepare("inv_1", "tt", _fragment(tmp_path, text=text), CASES / "rc_inverter.spice")
    plan = checks.output_plan(setup, "Y", tmp_path)
    assert "cload_y y 0 1.000000e-13" in plan.deck.text
    assert ("alter @vin_a[pulse] = [ 0.000000e+00 1.800000e+00 1.000000e-10 2.000000e-09 2.000000e-09 "
            "1.200000e-08 1.000000e+00 ]") in plan.deck.text
    assert plan.deck.text.startswith("* sky130_fd_sc_hd__inv_1 Y at max_capacitance, settle 8 x max_transition")
    [transient] = plan.transients
    assert [edge for edge, _, _ in transient["edges"]] == ["fall", "rise"]
    assert transient["edges"][1][1] == pytest.approx(0.1e-9 + 2e-9 + 12e-9, rel=1e-9, abs=0)


# BEHAVIOURAL CELL IN NGSPICE
@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    """The behavioural inverter at a load in the middle of the band and at 1.1 times the load that gives
    max_transition on the rising output; the second setup checks its output only."""
    folder = tmp_path_factory.mktemp("checks")
    exact = MAX_TRANSITION / (R_UP * math.log(4))
    middle = exact * (1 - TRANSITION_PCT / 200)
    netlist = CASES / "rc_inverter.spice"
    inside = checks.prepare("inv_1", "tt", _fragment(folder, load_pf=middle / 1e-12, name="middle.lib"), netlist)
    over = checks.prepare("inv_1", "tt", _fragment(folder, load_pf=1.1 * exact / 1e-12, name="over.lib"), netlist,
                          name="inv_1_over", checks=("outputs",))
    results = checks.run_checks([inside, over], folder / "work", jobs=3)
    return middle, results


def test_second_method_gives_the_input_capacitor(behavioural):
    _, (inside, _) = behavioural
    assert not inside.errors
    [pin] = inside.pins
    assert pin.measured_rise_f == pytest.approx(C_IN, rel=1e-3, abs=0)
    assert pin.measured_fall_f == pytest.approx(C_IN, rel=1e-3, abs=0)
    assert pin.passed


def test_rising_transition_at_the_limit_against_r_c_ln4(behavioural):
    middle, (inside, over) = behavioural
    [output] = inside.outputs
    assert output.worst_transition_s == pytest.approx(R_UP * middle * math.log(4), rel=1e-3, abs=0)
    assert output.worst_at.endswith("Y rise")
    assert output.passed and inside.passed

    [output] = over.outputs
    assert output.worst_transition_s == pytest.approx(1.1 * MAX_TRANSITION, rel=1e-3, abs=0)
    assert not output.passed and not over.passed
    assert checks.any_missed([inside, over])


# THREE-STATE BUFFER
EBUFN_CASE = CASES / "rc_ebufn.spice"
EBUFN_FRAGMENT = """/* Generated by retrace-rc tests; do not edit. */
/* verdict: pass */
/* corner: tt */
cell ("sky130_fd_sc_hd__ebufn_4") {
  pin ("A") { direction : input; rise_capacitance : 0.002; fall_capacitance : 0.002; max_transition : 1.5; }
  pin ("TE_B") { direction : input; rise_capacitance : 0.003; fall_capacitance : 0.003; max_transition : 1.5; }
  pin ("Z") {
    direction : output;
    function : "A";
    three_state : "TE_B";
    rise_capacitance : RISE;
    fall_capacitance : FALL;
    max_capacitance : LOAD;
  }
}
"""
R_EBUFN_UP, C_Z, R_LEAK, VDD = 10e3, 2e-15, 1e6, 1.8


def _ebufn(folder, rise_pf=0.002, fall_pf=0.002, load_pf=0.1, name=None, checks_run=checks.CHECKS):
    text = EBUFN_FRAGMENT.replace("RISE", repr(rise_pf)).replace("FALL", repr(fall_pf)).replace("LOAD", repr(load_pf))
    path = Path(folder) / f"{name or 'ebufn_4'}.lib"
    path.write_text(text)
    return checks.prepare("ebufn_4", "tt", path, EBUFN_CASE, name=name, checks=checks_run)


def test_three_state_output_is_checked_with_the_driver_off(tmp_path):
    setup = _ebufn(tmp_path)
    assert setup.driver_off == {"Z": [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]}
    plans = checks.plans(setup, tmp_path)
    assert [(plan.kind, plan.pin) for plan in plans] == [("pins", "A"), ("pins", "TE_B"), ("pins", "Z"),
                                                           ("outputs", "Z")]
    assert [transient["state"] for transient in plans[1].transients] == ["A=0", "A=0", "A=1", "A=1"]

    # Z is swung by the current with no load of its own, and each vector is written once
    text = plans[2].deck.text
    assert "scheck_hold z check_hold check_open 0" in text and "icheck 0 z " in text
    assert "cload_z" not in text and "vin_z" not in text
    assert "wrdata" in text and "v(z) v(z)" not in text
    blocks = text.split("destroy all")[:-1]
    assert all("alter @vin_te_b[pulse] = [ 1.800000e+00 1.800000e+00" in block for block in blocks)


def test_three_state_output_limit_is_checked_through_a_to_z_with_the_driver_on(tmp_path):
    plan = checks.output_plan(_ebufn(tmp_path), "Z", tmp_path)
    through_a = plan.transients[0]
    assert through_a["where"] == "A->Z, TE_B=0"
    assert "alter @vin_te_b[pulse] = [ 0.000000e+00 0.000000e+00" in plan.deck.text


def test_three_state_output_limit_is_checked_through_the_enable_edge_of_each_level(tmp_path):
    # the driver holds Z at the other level, lets go, A changes while Z holds, and TE_B falls to drive Z
    plan = checks.output_plan(_ebufn(tmp_path), "Z", tmp_path)
    enables = plan.transients[1:]
    assert [transient["where"] for transient in enables] == ["TE_B->Z three_state_enable, A=0",
                                                             "TE_B->Z three_state_enable, A=1"]
    assert [transient["edges"][0][0] for transient in enables] == ["fall", "rise"]
    blocks = plan.deck.text.split("destroy all")[1:3]
    te_b = "alter @vin_te_b[pulse] = [ 0.000000e+00 1.800000e+00 1.000000e-10"
    assert all(te_b in block for block in blocks)
    assert "alter @vin_a[pulse] = [ 1.800000e+00 0.000000e+00" in blocks[0]
    assert "alter @vin_a[pulse] = [ 0.000000e+00 1.800000e+00" in blocks[1]
    # A changes while the driver is off, and the enable edge is read after TE_B has been high for the settle
    leave, _, pulse_width = (float(value) for value in blocks[0].split(te_b)[1].split()[0:3])
    switch = float(blocks[0].split("alter @vin_a[pulse] = [ ")[1].split()[2])
    assert 1e-10 + leave < switch < 1e-10 + leave + pulse_width
    assert enables[0]["edges"][0][1] == pytest.approx(1e-10 + leave + pulse_width, rel=1e-9, abs=0)


def test_three_state_output_limit_is_simulated_less_its_own_capacitance(tmp_path):
    # the written limit is the net's whole capacitance, Z's own 3 fF (the mean of 4 and 2 fF) included
    plan = checks.output_plan(_ebufn(tmp_path, rise_pf=0.004, fall_pf=0.002, load_pf=0.1), "Z", tmp_path)
    assert "cload_z z 0 9.700000e-14" in plan.deck.text


def test_fragment_of_a_three_state_cell_without_the_output_capacitance_fails(tmp_path):
    text = EBUFN_FRAGMENT.replace("    rise_capacitance : RISE;\n", "")
    path = tmp_path / "ebufn_4.lib"
    path.write_text(text.replace("FALL", "0.002").replace("LOAD", "0.1"))
    setup = checks.prepare("ebufn_4", "tt", path, EBUFN_CASE, checks=("pins",))
    results = checks.run_checks([setup], tmp_path / "work", jobs=1)
    assert not results[0].passed and "pin Z has no rise_capacitance" in results[0].errors[0]


def _enable_rise(capacitance):
    """The enable edge's transition at max_transition: the pull-up turns on in proportion as TE_B falls from
    half the supply, so its conductance integrates to I(s) = s^2 / ramp over the half ramp s after the TE_B
    threshold, and to s - ramp / 4 after it."""
    ramp = MAX_TRANSITION / 0.6
    tau = R_EBUFN_UP * capacitance

    def onset(level):
        return math.sqrt(level * ramp) if level <= ramp / 4 else level + ramp / 4
    return onset(tau * math.log(5)) - onset(tau * math.log(1.25))


@pytest.fixture(scope="module")
def behavioural_ebufn(tmp_path_factory):
    """The behavioural three-state buffer with Z written at its own closed-form capacitance, once with a
    max_capacitance in the middle of the band of its enable edge, the slower edge, and once in the middle of
    the band of its rising A to Z edge."""
    folder = tmp_path_factory.mktemp("checks_ebufn")
    rise, fall = _constant_current_swing()
    target = MAX_TRANSITION * (1 - TRANSITION_PCT / 200)
    loads = {"enable": brentq(lambda load: _enable_rise(C_Z + load) - target, 1e-15, 1e-12, xtol=1e-21),
             "a_to_z": target / (R_EBUFN_UP * math.log(4)) - C_Z}

    # the written limit is the net's whole capacitance, so it holds Z's own capacitance on top
    setups = [_ebufn(folder, rise_pf=rise / 1e-12, fall_pf=fall / 1e-12, load_pf=(load + (rise + fall) / 2) / 1e-12,
                     name=name, checks_run=("pins", "outputs"))
              for name, load in loads.items()]
    results = checks.run_checks(setups, folder / "work", jobs=3)
    return rise, fall, loads, dict(zip(loads, results))


def _constant_current_swing():
    # with the driver off the 10 uA meets the 2 fF and, on Z, a 1 MOhm leak to ground
    current, tau = checks.TEST_CURRENT_A, R_LEAK * C_Z
    rise_time = -tau * math.log(1 - VDD / (current * R_LEAK))
    fall_time = tau * math.log((VDD + current * R_LEAK) / (current * R_LEAK))
    return current * rise_time / VDD, current * fall_time / VDD



def test_second_method_gives_the_output_capacitance_with_the_driver_off(behavioural_ebufn):
    rise, fall, _, results = behavioural_ebufn
    result = results["enable"]
    assert not result.errors
    pin_z = next(pin for pin in result.pins if pin.pin == "Z")
    assert rise > fall * 1.1
    assert pin_z.measured_rise_f == pytest.approx(rise, rel=1e-3, abs=0)
    assert pin_z.measured_fall_f == pytest.approx(fall, rel=1e-3, abs=0)
    assert pin_z.passed


def test_three_state_output_at_its_limit_against_the_enable_edge(behavioural_ebufn):
    _, _, loads, results = behavioural_ebufn
    result = results["enable"]
    [output] = result.outputs
    assert _enable_rise(C_Z + loads["enable"]) > 1.04 * R_EBUFN_UP * (C_Z + loads["enable"]) * math.log(4)
    assert output.worst_transition_s == pytest.approx(_enable_rise(C_Z + loads["enable"]), rel=1e-3, abs=0)
    assert output.worst_at == "TE_B->Z three_state_enable, A=1, Z rise"
    assert output.passed and result.passed


def test_three_state_output_in_the_band_through_a_to_z_misses_on_the_enable_edge(behavioural_ebufn):
    # the A to Z edge alone would pass at this limit
    _, _, loads, results = behavioural_ebufn
    result = results["a_to_z"]
    [output] = result.outputs
    assert checks.in_band(R_EBUFN_UP * (C_Z + loads["a_to_z"]) * math.log(4), output.band_s)
    assert output.worst_transition_s == pytest.approx(_enable_rise(C_Z + loads["a_to_z"]), rel=1e-3, abs=0)
    assert output.worst_at == "TE_B->Z three_state_enable, A=1, Z rise"
    assert not output.passed and not result.passed
