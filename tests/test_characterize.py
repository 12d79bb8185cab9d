import math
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
R_UP, R_DOWN, C_IN, GAIN = 10e3, 5e3, 2e-15, 1000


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
    run.read_round(pool.run(run.round_decks(1)), 1)
    return run


def test_pin_capacitance_against_the_input_capacitor(rc_inverter):
    rise, fall = rc_inverter.pin_caps["A"]
    assert rise == pytest.approx(C_IN, rel=2e-3)
    assert fall == pytest.approx(C_IN, rel=2e-3)


def test_grid_point_against_the_closed_form_both_edges(rc_inverter):
    # input rise gives a falling output through 5 kOhm, input fall a rising one through 10 kOhm
    slew = rc_inverter.index_1[0][3]
    load = rc_inverter.index_2[0][3]
    values = rc_inverter.points[(0, 0, slew, load)]
    fall_delay, fall_transition = _hand(slew, load, R_DOWN)
    rise_delay, rise_transition = _hand(slew, load, R_UP)
    assert values["d1"] == pytest.approx(fall_delay, rel=0.01)
    assert values["s1"] == pytest.approx(fall_transition, rel=0.01)
    assert values["d2"] == pytest.approx(rise_delay, rel=0.01)
    assert values["s2"] == pytest.approx(rise_transition, rel=0.01)

    tables = rc_inverter._tables(0, [slew], [load])
    assert tables["cell_fall"][0, 0] == values["d1"]
    assert tables["rise_transition"][0, 0] == values["s2"]


def test_max_capacitance_against_the_closed_form(rc_inverter):
    # the slower edge is the rise through 10 kOhm, whose transition is nearly R C ln 4
    target = 1.5e-9
    exact = brentq(lambda load: _hand(target, load, R_UP)[1] - target, 1e-15, 4e-12, xtol=1e-20)
    assert exact == pytest.approx(target / (R_UP * math.log(4)), rel=1e-3)
    assert rc_inverter.max_capacitance["Y"] == pytest.approx(exact, rel=0.01)


# LADDER AND TABLE BOOKKEEPING WITHOUT A SIMULATOR
def _ladder_run(transitions):
    run = SimpleNamespace(cell="inv_1", max_transition_s=1.5e-9,
                          arcs=[Arc("Y", "A", "negative_unate", ((),))])
    run._transition = lambda value: value
    run.ladder = {}
    for k, value in enumerate(transitions):
        load = ch.LADDER_FIRST_F * 2**k
        run.ladder[(0, 0, load)] = {"d1": 1e-12, "s1": value, "d2": 1e-12, "s2": value / 2}
    for k in range(len(transitions), ch.LADDER_STEPS):
        run.ladder[(0, 0, ch.LADDER_FIRST_F * 2**k)] = {"d1": None, "s1": None, "d2": None, "s2": None}
    return run


def test_max_capacitance_interpolates_within_the_bracket():
    run = _ladder_run([0.1e-9, 0.2e-9, 1.0e-9, 2.0e-9])
    assert ch.CellRun._max_capacitance(run, "Y") == pytest.approx(4e-15 + 0.5 * 4e-15)


@pytest.mark.parametrize("last, bracket", [(1.4999e-9, None), (1.5001e-9, 2)])
def test_max_capacitance_just_either_side_of_max_transition(last, bracket):
    transitions = [0.1e-9, 0.5e-9, last]
    run = _ladder_run(transitions)
    if bracket is None:
        with pytest.raises(ch.CharacterisationError):
            ch.CellRun._max_capacitance(run, "Y")
    else:
        value = ch.CellRun._max_capacitance(run, "Y")
        assert 2e-15 < value < 4e-15


def test_max_capacitance_fails_when_a_load_below_it_does_not_settle():
    run = _ladder_run([0.1e-9])
    with pytest.raises(ch.CharacterisationError):
        ch.CellRun._max_capacitance(run, "Y")


@pytest.mark.parametrize("order", [0, 1])
def test_unate_table_takes_the_slower_side_state_in_either_order(order):
    # the slower state by delay brings its own transition, even where the other state's transition is larger
    slow = {"d1": 30e-12, "s1": 20e-12, "d2": 15e-12, "s2": 25e-12}
    fast = {"d1": 10e-12, "s1": 22e-12, "d2": 40e-12, "s2": 5e-12}
    first, second = (slow, fast) if order == 0 else (fast, slow)
    run = SimpleNamespace(arcs=[Arc("Y", "A0", "negative_unate", ((("A1", 0),), (("A1", 1),)))],
                          points={(0, 0, 1.0, 2.0): first, (0, 1, 1.0, 2.0): second})
    run._transition = lambda value: value
    tables = ch.CellRun._tables(run, 0, [1.0], [2.0])
    assert tables["cell_fall"][0, 0] == 30e-12
    assert tables["fall_transition"][0, 0] == 20e-12
    assert tables["cell_rise"][0, 0] == 40e-12
    assert tables["rise_transition"][0, 0] == 5e-12


def test_positive_arc_maps_the_first_edge_to_the_rise_tables():
    values = {"d1": 1e-12, "s1": 2e-12, "d2": 3e-12, "s2": 4e-12}
    run = SimpleNamespace(arcs=[Arc("X", "A", "positive_unate", ((),))], points={(0, 0, 1.0, 2.0): values})
    run._transition = lambda value: value / 0.5
    tables = ch.CellRun._tables(run, 0, [1.0], [2.0])
    assert tables["cell_rise"][0, 0] == 1e-12
    assert tables["rise_transition"][0, 0] == 4e-12
    assert tables["cell_fall"][0, 0] == 3e-12
    assert tables["fall_transition"][0, 0] == 8e-12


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


@pytest.mark.parametrize("extra", [0, 1])
def test_a_round_is_cut_into_decks_of_bounded_size(extra):
    # a222oi_1 has 54 arc and state pairs, so its start grid alone is 4,590 transients
    run = _run(CASES / "rc_inverter.spice")
    count = ch.MAX_TRANSIENTS_PER_DECK + extra
    points = [(("tag", k), lambda number: f"* point {number}") for k in range(count)]
    decks = run._decks("round1", points)
    assert len(decks) == 1 + extra
    assert [len(tags) for tags in run._pending] == [ch.MAX_TRANSIENTS_PER_DECK] + [1] * extra
    assert decks[-1].name == ("inv_1.tt.round1" if not extra else "inv_1.tt.round1.part2")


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
    assert run.slews[-1] == pytest.approx(1.5e-9)
    assert len(run.slews) == ch.GRID_POINTS
    assert np.allclose(np.diff(np.log(run.slews)), np.log(150) / 6)


# REFINEMENT ROUNDS
def _fill(run, function):
    for a, arc in enumerate(run.arcs):
        for slew, load in run._wanted(a):
            value = function(slew, load)
            run.points[(a, 0, slew, load)] = {"d1": value, "s1": value, "d2": value, "s2": value}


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


def test_a_table_within_half_the_bound_passes_in_the_first_round():
    run = _bent_run()
    _fill(run, lambda slew, load: 10e-12 + 2.0 * slew + 1e3 * load)
    run.read_round([], 1)
    assert run.done[0] and run.verdicts[0] == ("pass", None)
    assert len(run.index_1[0]) == len(run.index_2[0]) == ch.GRID_POINTS
