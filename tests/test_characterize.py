import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from retrace_rc import project
from retrace_rc.cells import catalogue, characterize as ch, kit
from retrace_rc.cells.arcs import Arc
from retrace_rc.cells.header import load_header
from retrace_rc.spice.pool import Pool

CASES = Path(__file__).parent / "cases" / "characterize"
R_UP, R_DOWN, C_IN, R_LEAK, GAIN = 10e3, 5e3, 2e-15, 1e6, 1000


def _run(netlist, cell="inv_1"):
    header = load_header(kit.shipped_lib(ch.CORNERS["tt"].shipped_lib))
    return ch.CellRun(cell, ch.CORNERS["tt"], header, netlist, kit.read_lef_cell(cell), catalogue.spec(cell),
                      bounds=project.bounds())


# HAND FIGURES FOR A LINEAR RC DRIVEN BY A RAMP
def _ramp_response(t, ramp, tau):
    """Share of the swing reached at t after the start of a ramp of length ramp through one RC."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return (ramp + tau * math.exp(-t / tau) - tau * math.exp(-(t - ramp) / tau)) / ramp


def _crossing(share, ramp, tau):
    return brentq(lambda t: _ramp_response(t, ramp, tau) - share, 0, ramp + 50 * tau, xtol=1e-18)


def _hand(slew, load, resistance):
    # the gain turns the input ramp into one a thousand times shorter about its midpoint
    ramp = slew / 0.6 / GAIN
    tau = resistance * load
    delay = _crossing(0.5, ramp, tau) - ramp / 2
    transition = _crossing(0.8, ramp, tau) - _crossing(0.2, ramp, tau)
    return delay, transition


@pytest.fixture(scope="module")
def rc_inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_inverter")
    run = _run(CASES / "rc_inverter.spice")
    pool = Pool(folder / "cache", folder / "runs", jobs=2)
    run.read_limits(pool.run(run.limits_decks()))
    number = 0
    while run.needs_limit():
        number += 1
        run.read_limit(pool.run(run.limit_decks(number)))
    run.read_round(pool.run(run.round_decks(1)), 1)
    return run


def test_pin_capacitance_rise_and_fall_apart(rc_inverter):
    # over each ramp the leak draws half the swing on average, which adds to the rising charge and takes from
    # the falling one; the charge after the ramp is not counted
    stimulus = rc_inverter._stimulus(rc_inverter.slews[ch.GRID_POINTS // 2], ch.PIN_CAP_SETTLE_S)
    rise = C_IN + stimulus.rise_s / 2 / R_LEAK
    fall = C_IN - stimulus.fall_s / 2 / R_LEAK
    assert rise - fall > 0.05 * C_IN
    assert rc_inverter.pin_caps["A"][0] == pytest.approx(rise, rel=2e-3, abs=0)
    assert rc_inverter.pin_caps["A"][1] == pytest.approx(fall, rel=2e-3, abs=0)

    pin_a = next(pin for pin in rc_inverter._pins() if pin["name"] == "A")
    assert pin_a["rise_capacitance_f"] == pytest.approx(rise, rel=2e-3, abs=0)
    assert pin_a["fall_capacitance_f"] == pytest.approx(fall, rel=2e-3, abs=0)


@pytest.mark.parametrize("transient", ["points", "fall_first_points"])
def test_grid_point_against_the_closed_form_both_edges(rc_inverter, transient):
    # input rise gives a falling output through 5 kOhm, input fall a rising one through 10 kOhm, whichever comes
    # first
    slew = rc_inverter.index_1[0][3]
    load = rc_inverter.index_2[0][3]
    values = getattr(rc_inverter, transient)[(0, 0, slew, load)]
    fall_delay, fall_transition = _hand(slew, load, R_DOWN)
    rise_delay, rise_transition = _hand(slew, load, R_UP)
    assert values["d1"] == pytest.approx(fall_delay, rel=0.01, abs=0)
    assert values["s1"] == pytest.approx(fall_transition, rel=0.01, abs=0)
    assert values["d2"] == pytest.approx(rise_delay, rel=0.01, abs=0)
    assert values["s2"] == pytest.approx(rise_transition, rel=0.01, abs=0)


def test_grid_point_tables_take_the_start_rule(rc_inverter):
    slew = rc_inverter.index_1[0][3]
    load = rc_inverter.index_2[0][3]
    tables = rc_inverter._tables(0, [slew], [load])
    middle = rc_inverter._middle_edges(0)
    for names, delay, transition in ((("d1", "s1"), "cell_fall", "fall_transition"),
                                     (("d2", "s2"), "cell_rise", "rise_transition")):
        taken = [rc_inverter.points[(0, 0, slew, load)]]
        if names in middle:
            taken.append(rc_inverter.fall_first_points[(0, 0, slew, load)])
        assert tables[delay][0, 0] == sum(values[names[0]] for values in taken) / len(taken)
        assert tables[transition][0, 0] == sum(values[names[1]] for values in taken) / len(taken)


def test_max_capacitance_against_the_closed_form(rc_inverter):
    # the slower edge is the rise through 10 kOhm, whose transition is nearly R C ln 4
    target = 1.5e-9
    exact = brentq(lambda load: _hand(target, load, R_UP)[1] - target, 1e-15, 4e-12, xtol=1e-20)
    assert exact == pytest.approx(target / (R_UP * math.log(4)), rel=1e-3, abs=0)
    written = rc_inverter.max_capacitance["Y"]
    share = project.bounds()["max_capacitance"]["transition_pct"] / 100
    assert target * (1 - share) <= _hand(target, written, R_UP)[1] <= target
    assert 1 <= rc_inverter.limit_search["Y"]["steps"] <= 2


# PIN CHARGES WITHOUT A SIMULATOR
def _charge_run():
    return SimpleNamespace(cell="nand2_1", vdd=1.8,
                           arcs=[Arc("Y", "A", "negative_unate", ((("B", 1),),)),
                                 Arc("Y", "B", "negative_unate", ((("A", 1),),))])


@pytest.mark.parametrize("order", [0, 1])
def test_pin_capacitance_takes_the_largest_state_each_edge_apart(order):
    # one state has the larger rise charge and the other the larger fall charge
    first = {"q1": -1.8 * 3e-15, "q2": 1.8 * 1e-15}
    second = {"q1": -1.8 * 2e-15, "q2": 1.8 * 4e-15}
    states = [(("pin", 0, 0), first), (("pin", 0, 1), second)]
    if order:
        states.reverse()
    caps = ch.CellRun._pin_capacitances(_charge_run(), states + [(("pin", 1, 0), second)])
    assert caps["A"] == pytest.approx((3e-15, 4e-15), rel=1e-6, abs=0)
    assert caps["B"] == pytest.approx((2e-15, 4e-15), rel=1e-6, abs=0)


@pytest.mark.parametrize("values, message", [
    ({"q1": None, "q2": 1e-15}, "no charge measured on A"),
    ({"q2": 1e-15}, "no charge measured on A"),
    ({"q1": 1e-15, "q2": 1e-15}, "pin A draws -5.556e-16 F rising"),
    ({"q1": -1e-15, "q2": -1e-15}, "-5.556e-16 F falling"),
    ({"q1": -1e-15, "q2": 0.0}, r"0\.000e\+00 F falling"),
])
def test_pin_charge_missing_or_of_the_wrong_sign_fails(values, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.CellRun._pin_capacitances(_charge_run(), [(("pin", 0, 0), values)])


# LADDER AND MAX_CAPACITANCE SEARCH WITHOUT A SIMULATOR
def _ladder_run(*states):
    """A run whose ladder gives each state's transitions in turn, and no measure past them."""
    run = _run(CASES / "rc_inverter.spice")
    run.arcs = [Arc("Y", "A", "negative_unate", tuple(((("S", s),)) for s in range(len(states))))]
    for s, transitions in enumerate(states):
        for k in range(ch.LADDER_STEPS):
            load = ch.LADDER_FIRST_F * 2**k
            value = transitions[k] if k < len(transitions) else None
            run.ladder[(0, s, load)] = {"d1": value and 1e-12, "s1": value, "d2": value and 1e-12,
                                        "s2": value and value / 2}
    return run


def test_ladder_bracket_aims_at_the_middle_of_the_band():
    run = _ladder_run([0.1e-9, 0.2e-9, 1.0e-9, 2.0e-9])
    search = run._ladder_bracket("Y")
    assert search["low"] == (4e-15, 1.0e-9) and search["high"] == (8e-15, 2.0e-9)
    target = 1.5e-9 * (1 - run.bounds["max_capacitance"]["transition_pct"] / 200)
    assert search["candidate"] == pytest.approx(4e-15 + (target - 1.0e-9) / 1.0e-9 * 4e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_ladder_bracket_takes_the_slower_state_in_either_order(order):
    slow, fast = [0.1e-9, 0.2e-9, 1.6e-9], [0.1e-9, 0.3e-9, 1.0e-9, 2.0e-9]
    run = _ladder_run(*((slow, fast) if order == 0 else (fast, slow)))
    search = run._ladder_bracket("Y")
    assert search["low"] == (2e-15, 0.3e-9) and search["high"] == (4e-15, 1.6e-9)


@pytest.mark.parametrize("last, message", [
    (1.4999e-9, "no ladder load reaches max_transition"),
    (1.5001e-9, None),
])
def test_ladder_just_either_side_of_max_transition(last, message):
    # every load of the ladder measures, so the just-under case reaches its own message
    run = _ladder_run([0.1e-9, 0.5e-9] + [last] * (ch.LADDER_STEPS - 2))
    if message:
        with pytest.raises(ch.CharacterisationError, match=message):
            run._ladder_bracket("Y")
    else:
        assert run._ladder_bracket("Y")["high"] == (4e-15, last)


def test_ladder_whose_first_load_is_past_max_transition_fails():
    run = _ladder_run([1.6e-9, 2.0e-9])
    with pytest.raises(ch.CharacterisationError, match="the smallest ladder load already exceeds max_transition"):
        run._ladder_bracket("Y")


def test_ladder_load_below_the_limit_that_does_not_settle_fails():
    run = _ladder_run([0.1e-9])
    with pytest.raises(ch.CharacterisationError, match="state 0 gave no d1, s1, d2, s2 at 2.000e-15 F"):
        run._ladder_bracket("Y")


def test_failed_delay_below_the_limit_fails():
    # a delay that did not measure would otherwise cut the settling rows and extrapolate past them
    run = _ladder_run([0.1e-9, 0.2e-9, 1.0e-9, 2.0e-9])
    run.ladder[(0, 0, 2e-15)]["d2"] = None
    with pytest.raises(ch.CharacterisationError, match="state 0 gave no d2 at 2.000e-15 F"):
        run._ladder_bracket("Y")


def test_settling_time_past_the_measured_ladder_fails():
    run = _ladder_run([0.1e-9, 0.2e-9, 1.0e-9, 2.0e-9])
    assert run._settle(8e-15, "Y") == pytest.approx(4 * 2.0e-9 + 0.2e-9, rel=1e-6, abs=0)
    with pytest.raises(ch.CharacterisationError, match="the ladder does not reach 8.100e-15 F"):
        run._settle(8.1e-15, "Y")


def _search():
    return {"low": (4e-15, 1.0e-9), "high": (8e-15, 2.0e-9), "candidate": 6e-15, "steps": 0}


@pytest.mark.parametrize("end, factor, found", [
    (0, 1.0, True), (1, 1.0, True), (0, 1 - 1e-6, False), (1, 1 + 1e-6, False),
])
def test_limit_candidate_just_inside_and_just_past_the_band(end, factor, found):
    run = _ladder_run([0.1e-9])
    assert run._band() == pytest.approx((1.425e-9, 1.5e-9), rel=1e-6, abs=0)
    worst = run._band()[end] * factor
    search = _search()
    result = run._next_limit("Y", search, worst)
    if found:
        assert result == 6e-15
    else:
        assert result is None
        side = "high" if worst > 1.5e-9 else "low"
        assert search[side] == (6e-15, worst)
        assert search["candidate"] == pytest.approx(7e-15 if side == "low" else 5e-15, rel=1e-6, abs=0)


def test_limit_search_stops_at_its_step_limit():
    run = _ladder_run([0.1e-9])
    search = _search()
    steps = run.bounds["arcs"]["bisection_steps"]
    for _ in range(steps - 1):
        assert run._next_limit("Y", search, 2.0e-9) is None
    with pytest.raises(ch.CharacterisationError, match=f"no load in {steps} steps"):
        run._next_limit("Y", search, 2.0e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_limit_takes_the_slower_state_in_either_order(order):
    run = _ladder_run([0.1e-9])
    slow = {"d1": 1e-12, "s1": 1.55e-9, "d2": 1e-12, "s2": 0.7e-9}
    fast = {"d1": 1e-12, "s1": 1.45e-9, "d2": 1e-12, "s2": 0.7e-9}
    points = [((0, 0), slow), ((0, 1), fast)]
    worst, where, problem = run._worst_transition("Y", points if order == 0 else points[::-1])
    assert (worst, where, problem) == (1.55e-9, "A->Y state 0 s1", None)


# TABLES WITHOUT A SIMULATOR
START_METHODS = ("_two_starts", "_timing_type", "_pairs", "_places", "_start_errors", "_middle_edges", "_edge_name",
                 "_start_miss", "_start_text", "_start_summary")


def _table_run(arcs, points, fall_first=None, transition=lambda value: value):
    """A run that holds only points, with both starts alike unless fall_first gives the second transient."""
    run = SimpleNamespace(cell="nand2_1", arcs=arcs, points=points,
                          fall_first_points=points if fall_first is None else fall_first, bounds=project.bounds(),
                          _transition=transition)
    for name in START_METHODS:
        setattr(run, name, getattr(ch.CellRun, name).__get__(run))
    return run


@pytest.mark.parametrize("order", [0, 1])
def test_unate_table_takes_the_slower_side_state_in_either_order(order):
    # the slower state by delay brings its own transition, even where the other state's transition is larger
    slow = {"d1": 30e-12, "s1": 20e-12, "d2": 15e-12, "s2": 25e-12}
    fast = {"d1": 10e-12, "s1": 22e-12, "d2": 40e-12, "s2": 5e-12}
    first, second = (slow, fast) if order == 0 else (fast, slow)
    run = _table_run([Arc("Y", "A0", "negative_unate", ((("A1", 0),), (("A1", 1),)))],
                     {(0, 0, 1.0, 2.0): first, (0, 1, 1.0, 2.0): second})
    tables = ch.CellRun._tables(run, 0, [1.0], [2.0])
    assert tables["cell_fall"][0, 0] == 30e-12
    assert tables["fall_transition"][0, 0] == 20e-12
    assert tables["cell_rise"][0, 0] == 40e-12
    assert tables["rise_transition"][0, 0] == 5e-12


def test_positive_arc_maps_the_first_edge_to_the_rise_tables():
    values = {"d1": 1e-12, "s1": 2e-12, "d2": 3e-12, "s2": 4e-12}
    run = _table_run([Arc("X", "A", "positive_unate", ((),))], {(0, 0, 1.0, 2.0): values},
                     transition=lambda value: value / 0.5)
    tables = ch.CellRun._tables(run, 0, [1.0], [2.0])
    assert tables["cell_rise"][0, 0] == 1e-12
    assert tables["rise_transition"][0, 0] == 4e-12
    assert tables["cell_fall"][0, 0] == 3e-12
    assert tables["fall_transition"][0, 0] == 8e-12


# START STATE WITHOUT A SIMULATOR
# A negative unate arc's second edge (d2, cell_rise) comes after the opposite edge in the first transient and from
# rest in the fall_first one.
TWO_STATES = Arc("Y", "A", "negative_unate", ((("B", 0),), (("B", 1),)))
SLEW_S, LOAD_F = 0.5e-9, 2e-15


def _allowed(value):
    bounds = project.bounds()["arcs"]
    return max(abs(value) * bounds["error_pct"] / 100, bounds["error_ps"] * 1e-12)


def _other_start(first, share, sign):
    """The delay of the other start that lies share of its own arc bound above (sign 1) or below first."""
    return first / (1 - sign * share * project.bounds()["arcs"]["error_pct"] / 100)


def _start_run(first_d2, fall_first_d2, first_s2=(80e-12, 80e-12), fall_first_s2=(80e-12, 80e-12)):
    """Two side states at one point, whose first edge is alike from both starts."""
    def values(d2, s2):
        return {"d1": 50e-12, "s1": 40e-12, "d2": d2, "s2": s2}
    points = {(0, s, SLEW_S, LOAD_F): values(first_d2[s], first_s2[s]) for s in (0, 1)}
    fall_first = {(0, s, SLEW_S, LOAD_F): values(fall_first_d2[s], fall_first_s2[s]) for s in (0, 1)}
    return _table_run([TWO_STATES], points, fall_first)


def _written(run, name="cell_rise"):
    return float(ch.CellRun._tables(run, 0, [SLEW_S], [LOAD_F])[name][0, 0])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, middle", [(0.99, False), (1.01, True)])
def test_an_edge_keeps_the_first_transient_within_the_bound_of_the_other_start(sign, share, middle):
    other = _other_start(500e-12, share, sign)
    run = _start_run((500e-12, 300e-12), (other, 300e-12))
    assert run._middle_edges(0) == ({("d2", "s2")} if middle else set())
    assert _written(run) == pytest.approx((500e-12 + other) / 2 if middle else 500e-12, rel=1e-12, abs=0)
    assert _written(run, "cell_fall") == 50e-12
    assert run._start_miss(0) is None


@pytest.mark.parametrize("order", [0, 1])
def test_a_tie_on_delay_whose_states_keep_their_transitions_is_no_start_error(order):
    # each start takes another state by 1 ps of delay, and each state's transition is the same from both starts
    first, fall_first = [500e-12, 499e-12], [499e-12, 500e-12]
    transitions = [80e-12, 60e-12]
    if order:
        first, fall_first, transitions = first[::-1], fall_first[::-1], transitions[::-1]
    run = _start_run(first, fall_first, transitions, transitions)
    assert run._middle_edges(0) == set()
    assert _written(run, "rise_transition") == 80e-12


def test_fa_1_tie_that_changes_state_between_starts_keeps_its_table():
    # the pairs of review Y2, fa_1 A to SUM when (!B&CIN)|(B&!CIN) with SUM rising at 0.6507 ns and 0.5 fF: from
    # rest the other state is slower by 0.61 ps, and each state moves under 1% between starts
    run = _start_run((776.49e-12, 773.44e-12), (780.10e-12, 780.71e-12), (39.98e-12, 35.53e-12),
                     (40.20e-12, 35.60e-12))
    assert run._middle_edges(0) == set()
    assert run._start_miss(0) is None
    assert _written(run, "rise_transition") == 39.98e-12


def test_start_summary_names_the_written_transient_and_its_worst_share():
    other = _other_start(500e-12, 1.2, 1)
    run = _start_run((500e-12, 300e-12), (other, 300e-12))
    summary = run._start_summary()["A->Y"]
    assert summary["cell_fall"] == {"written": "first", "worst_share": 0.0}
    assert summary["cell_rise"]["written"] == "middle"
    assert summary["cell_rise"]["worst_share"] == pytest.approx((other - 500e-12) / 2 / _allowed(500e-12), rel=1e-9,
                                                                abs=0)


@pytest.mark.parametrize("share, middle", [(0.99, False), (1.01, True)])
def test_a_transition_past_the_bound_of_the_other_start_moves_the_edge_to_the_middle(share, middle):
    other = _other_start(80e-12, share, 1)
    run = _start_run((500e-12, 300e-12), (500e-12, 300e-12), fall_first_s2=(other, 80e-12))
    assert run._middle_edges(0) == ({("d2", "s2")} if middle else set())
    assert _written(run, "rise_transition") == pytest.approx((80e-12 + other) / 2 if middle else 80e-12, rel=1e-12,
                                                             abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_the_middle_takes_the_state_slower_by_its_mean_in_either_order(order):
    # state 0 is the slower by its mean and state 1 by the first transient alone
    first, fall_first, transitions = [500e-12, 520e-12], [560e-12, 530e-12], [(70e-12, 90e-12), (60e-12, 64e-12)]
    if order:
        first, fall_first, transitions = first[::-1], fall_first[::-1], transitions[::-1]
    run = _start_run(first, fall_first, [pair[0] for pair in transitions], [pair[1] for pair in transitions])
    assert run._middle_edges(0) == {("d2", "s2")}
    assert _written(run) == pytest.approx(530e-12, rel=1e-12, abs=0)
    assert _written(run, "rise_transition") == pytest.approx(80e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, misses", [(0.999, False), (1.001, True)])
def test_a_middle_just_past_the_bound_of_a_start_misses(sign, share, misses):
    # the middle lies half the spread from each start, and the smaller start has the smaller bound
    first = 400e-12
    spread = 1 + 2 * share * project.bounds()["arcs"]["error_pct"] / 100
    other = first * spread if sign > 0 else first / spread
    run = _start_run((first, 100e-12), (other, 100e-12))
    miss = run._start_miss(0)
    if not misses:
        assert miss is None
        return
    error, allowed, name, slew, load, transient = miss
    smaller = min(first, other)
    assert (name, slew, load) == ("d2", SLEW_S, LOAD_F)
    assert transient == ("first" if sign > 0 else "fall_first")
    assert abs(error) == pytest.approx(abs(other - first) / 2, rel=1e-9, abs=0)
    assert allowed == pytest.approx(_allowed(smaller), rel=1e-12, abs=0)
    start = "an opposite edge" if sign > 0 else "rest"
    assert run._start_text(0, miss) == (f"A->Y cell_rise at 0.5 ns and 2 fF off by {error * 1e12:+.2f} ps from "
                                        f"{start}, allowed {allowed * 1e12:.2f} ps")


@pytest.mark.parametrize("sense, names, tables, rest", [
    ("negative_unate", ("d1", "s1"), ("cell_fall", "fall_transition"), "first"),
    ("negative_unate", ("d2", "s2"), ("cell_rise", "rise_transition"), "fall_first"),
    ("positive_unate", ("d1", "s1"), ("cell_rise", "rise_transition"), "first"),
    ("positive_unate", ("d2", "s2"), ("cell_fall", "fall_transition"), "fall_first"),
])
def test_edge_names_and_the_transient_that_starts_each_edge_from_rest(sense, names, tables, rest):
    run = _table_run([Arc("Y", "A", sense, ((),))], {})
    assert run._edge_name(0, names) == (tables, rest)


def test_a_missing_second_start_fails():
    run = _start_run((500e-12, 300e-12), (500e-12, 300e-12))
    del run.fall_first_points[(0, 1, SLEW_S, LOAD_F)]
    with pytest.raises(ch.CharacterisationError, match="A->Y state 1 has no fall_first point at 0.5 ns and 2 fF"):
        _written(run)


def test_a_second_start_without_its_delay_fails():
    run = _bent_run()
    slew, load = run._wanted(0)[0]
    values = {"d1": 1e-11, "s1": 1e-11, "d2": 1e-11, "s2": 1e-11}
    run._pending = [[("grid", 0, 0, slew, load), ("fall_first", 0, 0, slew, load)]]
    result = SimpleNamespace(points=[{"id": 0, **values}, {"id": 1, **values, "d2": None}], deck="inv_1.tt.round1",
                             cached=True, seconds=0.0)
    with pytest.raises(ch.CharacterisationError, match=r"no \['d2'\] .*\(fall_first\)"):
        run.read_round([result], 1)


def _result(ids, deck="inv_1.tt.round1"):
    return SimpleNamespace(points=[{"id": k} for k in ids], deck=deck, cached=False, seconds=1.0)


def test_points_come_back_in_their_decks():
    run = SimpleNamespace(_pending=[["a", "b"], ["c"]], decks=0, transients=0, seconds=0.0)
    taken = ch.CellRun._take_points(run, [_result([0, 1]), _result([0])])
    assert [tag for tag, _ in taken] == ["a", "b", "c"]
    assert (run.decks, run.transients) == (2, 3)


def test_points_that_come_back_short_fail():
    run = SimpleNamespace(_pending=[["a", "b"]], decks=0, transients=0, seconds=0.0)
    with pytest.raises(ch.CharacterisationError):
        ch.CellRun._take_points(run, [_result([0])])


def test_a_deck_that_does_not_come_back_fails():
    run = SimpleNamespace(cell="inv_1", _pending=[["a"], ["b"]], decks=0, transients=0, seconds=0.0)
    with pytest.raises(ch.CharacterisationError):
        ch.CellRun._take_points(run, [_result([0])])


def test_points_out_of_order_fail():
    run = SimpleNamespace(_pending=[["a", "b"]], decks=0, transients=0, seconds=0.0)
    with pytest.raises(ch.CharacterisationError):
        ch.CellRun._take_points(run, [_result([1, 0])])


@pytest.mark.parametrize("extra", [0, 1e-6])
def test_a_stage_is_cut_at_the_cost_target(monkeypatch, extra):
    # ten points fill one deck to the target exactly, and a point a little dearer starts a second deck
    monkeypatch.setattr(ch, "DECK_TARGET_S", 32.0)
    monkeypatch.setattr(ch, "MODEL_LOAD_S", 2.0)
    run = _run(CASES / "rc_inverter.spice")
    each = 3.0
    points = [(("tag", k), lambda number: f"* point {number}", each) for k in range(10)]
    points.append((("tag", 10), lambda number: f"* point {number}", 0.0))
    points[-2] = (points[-2][0], points[-2][1], each + extra)
    decks = run._decks("round1", points)
    assert [len(tags) for tags in run._pending] == ([11] if not extra else [9, 2])
    assert decks[-1].name == ("inv_1.tt.round1" if not extra else "inv_1.tt.round1.part2")
    assert decks[0].cost_s == pytest.approx(ch.DECK_TARGET_S if not extra else ch.DECK_TARGET_S - each,
                                            rel=1e-12, abs=0)


def test_cut_does_not_follow_the_worker_count():
    # the deck texts are made before a pool is chosen, so two runs give the same decks
    first, second = _run(CASES / "rc_inverter.spice"), _run(CASES / "rc_inverter.spice")
    for run in (first, second):
        run.max_capacitance = {"Y": 100e-15}
        run.ladder = {(0, 0, ch.LADDER_FIRST_F * 2**k): {"d1": 1e-11, "s1": 1e-11, "d2": 1e-11, "s2": 1e-11}
                      for k in range(ch.LADDER_STEPS)}
        run._start_grids()
    assert [deck.text for deck in first.round_decks(1)] == [deck.text for deck in second.round_decks(1)]


def _grid_run(two_starts=True):
    run = _run(CASES / "rc_inverter.spice")
    run.max_capacitance = {"Y": 100e-15}
    run.ladder = {(0, 0, ch.LADDER_FIRST_F * 2**k): {"d1": 1e-11, "s1": 1e-11, "d2": 1e-11, "s2": 1e-11}
                  for k in range(ch.LADDER_STEPS)}
    run._start_grids()
    if not two_starts:
        run._two_starts = lambda a: False
    return run


def test_second_transients_take_decks_of_their_own():
    run = _grid_run()
    decks = run.round_decks(1)
    tags = [tag for deck_tags in run._pending for tag in deck_tags]
    assert [tag[1:] for tag in tags if tag[0] == "fall_first"] == [tag[1:] for tag in tags if tag[0] == "grid"]
    assert all(len({tag[0] for tag in deck_tags}) == 1 for deck_tags in run._pending)
    assert all(("fall_first" in deck.name) == (deck_tags[0][0] == "fall_first")
               for deck, deck_tags in zip(decks, run._pending))

    # the first transients' decks keep the text that they have with one start
    first = [deck.text for deck, deck_tags in zip(decks, run._pending) if deck_tags[0][0] == "grid"]
    assert first == [deck.text for deck in _grid_run(two_starts=False).round_decks(1)]


def test_fall_first_transient_rests_high_and_falls_first():
    run = _run(CASES / "rc_inverter.spice")
    stimulus = run._stimulus(0.3e-9, 2e-9)
    fall_first = replace(stimulus, fall_first=True)
    ramp = f"{stimulus.fall_s:.6e} {stimulus.rise_s:.6e} {stimulus.fall_s + 2e-9:.6e}"
    assert f"alter @vin_a[pulse] = [ 1.800000e+00 0.000000e+00 1.000000e-10 {ramp} 1.000000e+00 ]" in run._alters(
        "A", (), fall_first, 1e-15, "Y")
    assert fall_first.stop_s == pytest.approx(ch.START_S + 2 * stimulus.fall_s + stimulus.rise_s + 2 * 2e-9,
                                              rel=1e-12, abs=0)
    assert stimulus.stop_s == pytest.approx(ch.START_S + 2 * stimulus.rise_s + stimulus.fall_s + 2 * 2e-9,
                                            rel=1e-12, abs=0)


def test_a_dear_point_alone_still_gets_its_deck():
    run = _run(CASES / "rc_inverter.spice")
    points = [(("tag", k), lambda number: f"* point {number}", 2 * ch.DECK_TARGET_S) for k in range(2)]
    run._decks("round1", points)
    assert [len(tags) for tags in run._pending] == [1, 1]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError):
        ch.prepare("inv_1", "tt", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.corner("nokit")


def test_netlist_whose_ports_are_not_the_lef_pins_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VPWR Y\n.ends\n")
    with pytest.raises(ch.CharacterisationError):
        _run(netlist)


def test_sequential_cells_are_not_characterised_yet(tmp_path):
    with pytest.raises(ch.CharacterisationError):
        ch.prepare("dfxtp_1", "tt", tmp_path)


def test_slew_axis_runs_to_the_header_max_transition():
    run = _run(CASES / "rc_inverter.spice")
    assert run.slews[0] == ch.SLEW_FIRST_S
    assert run.slews[-1] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert len(run.slews) == ch.GRID_POINTS
    assert np.allclose(np.diff(np.log(run.slews)), np.log(150) / 6)


# REFINEMENT ROUNDS
def _fill(run, function):
    for a, arc in enumerate(run.arcs):
        for slew, load in run._wanted(a):
            value = function(slew, load)
            run.points[(a, 0, slew, load)] = {"d1": value, "s1": value, "d2": value, "s2": value}
            run.fall_first_points[(a, 0, slew, load)] = {"d1": value, "s1": value, "d2": value, "s2": value}


def _bent_run():
    run = _run(CASES / "rc_inverter.spice")
    run.max_capacitance = {"Y": 100e-15}
    run.pin_caps = {"A": (2e-15, 2e-15)}
    run._start_grids()
    run._pending = []
    return run


def test_refinement_goes_on_before_the_last_round_and_stops_at_it():
    # strong curvature along the slew axis, so the last interval misses the whole arc bound
    run = _bent_run()
    bent = lambda slew, load: 1e-9 * (slew / 1.5e-9) ** 4 + 1e-12
    _fill(run, bent)
    run.read_round([], 2)
    assert not run.done[0] and len(run.index_1[0]) > ch.GRID_POINTS

    _fill(run, bent)
    run.read_round([], 3)
    assert run.done[0] and run.verdicts[0][0] == "miss"
    assert run.model()["verdict"].startswith("miss: A->Y")


@pytest.mark.parametrize("spread, verdict", [(1.06, "pass"), (1.25, "miss")])
def test_a_cell_whose_middle_misses_a_start_misses(spread, verdict):
    # the rising output is 6% or 25% slower from rest, so it goes to the middle, which holds 3% and not 12.5%
    run = _bent_run()
    smooth = lambda slew, load: 100e-12 + 2.0 * slew + 1e3 * load
    _fill(run, smooth)
    for values in run.fall_first_points.values():
        values["d2"] *= spread
    run.read_round([], 1)
    assert run.done[0] and run.verdicts[0] == ("pass", None)
    assert run._middle_edges(0) == {("d2", "s2")}
    model = run.model()
    assert model["verdict"].startswith("miss: A->Y cell_rise at ") == (verdict == "miss")
    assert "written at the middle of rest and an opposite edge: A->Y cell_rise and rise_transition" in model["notes"]


def test_a_table_within_half_the_bound_passes_in_the_first_round():
    run = _bent_run()
    _fill(run, lambda slew, load: 10e-12 + 2.0 * slew + 1e3 * load)
    run.read_round([], 1)
    assert run.done[0] and run.verdicts[0] == ("pass", None)
    assert len(run.index_1[0]) == len(run.index_2[0]) == ch.GRID_POINTS


def test_point_cost_and_device_count(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A\nX9 a b c d nfet\n.ends\n"
                       ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       "M1 Y A VPWR VPB pmos\nC0 A VGND 1f\nR0 A B 1\n.ends\n")
    assert ch.device_count(netlist, "sky130_fd_sc_hd__inv_1") == 2
    assert ch.point_cost(4e-9, 2e-12, 2) == pytest.approx((20e-6 + 2 * 9.5e-6) * 2000, rel=1e-12, abs=0)

    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n")
    with pytest.raises(ch.CharacterisationError, match="has no .ends"):
        ch.device_count(netlist, "sky130_fd_sc_hd__inv_1")
