from dataclasses import replace
from pathlib import Path

import pytest

from retrace_rc import project
from retrace_rc.cells import characterize as ch, grid
from retrace_rc.cells.arcs import Arc
from retrace_rc.cells.checks import read_fragment
from retrace_rc.spice.pool import Pool

EXTRACTED = Path(__file__).parent / "cases" / "paths" / "extracted"
FRAGMENT = Path(__file__).parents[1] / "lib" / "tt" / "fa_1.lib"
BOUND = project.bounds()["arcs"]
SLEW_S, LOAD_F = 1e-9, 1e-15
TIE_MISS = ("the unate-arc rule writes the transition of the state with the slower delay, so two states that tie "
            "on delay within the arc bound write either transition")

# fa_1 A to SUM when (!B&CIN)|(B&!CIN) with SUM rising, at the sixth slew of the start grid and its first load
FA_1_ARC = ("SUM", "A", "(!B&CIN)|(B&!CIN)")
FA_1_SETTLE_S = 4.72576e-9         # the settling time that the tt ladder gives SUM at 0.5 fF


def _allowed(value):
    return grid.allowed(value, BOUND["error_pct"], BOUND["error_ps"])


def _written_transition(run, points, slew=SLEW_S, load=LOAD_F, fall_first=None):
    """The written transition, from the first transient's points and, where it is not given, a second start that
    is the same."""
    run.points = points
    run.fall_first_points = points if fall_first is None else fall_first
    return float(ch.CellRun._tables(run, 0, [slew], [load])["rise_transition"][0, 0])


def _exchanged(points, name):
    """The two states' points with their delays swapped, which moves each delay by their difference."""
    (first_key, first), (second_key, second) = points.items()
    return {first_key: {**first, name: second[name]}, second_key: {**second, name: first[name]}}


# THE RULE ON TWO STATES
def _two_states(delays, transitions):
    run = ch.prepare("fa_1", "tt", EXTRACTED)
    run.arcs = [Arc("Y", "A", "negative_unate", ((("B", 0),), (("B", 1),)))]
    run._transition = lambda measured: measured
    points = {(0, s, SLEW_S, LOAD_F): {"d1": 50e-12, "s1": 40e-12, "d2": delays[s], "s2": transitions[s]}
              for s in (0, 1)}
    return run, points


def _delays(share):
    """Two delays about 500 ps apart by the given share of the arc bound."""
    return 500e-12, 500e-12 - share * _allowed(500e-12)


def _transitions(share):
    """Two transitions about 20 ps, where the bound is its 2 ps floor, apart by the given share of it."""
    return 20e-12, 20e-12 + share * _allowed(20e-12)


def _ordered(delays, transitions, order):
    return (delays[::-1], transitions[::-1]) if order else (delays, transitions)


@pytest.mark.parametrize("order", [0, 1])
def test_a_state_slower_just_past_the_bound_writes_its_own_transition(order):
    run, points = _two_states(*_ordered(_delays(1.01), _transitions(2.0), order))
    assert _written_transition(run, points) == 20e-12


@pytest.mark.parametrize("order", [0, 1])
def test_a_tie_whose_transitions_differ_within_the_bound_may_write_either(order):
    run, points = _two_states(*_ordered(_delays(0.99), _transitions(0.99), order))
    written = _written_transition(run, points)
    other = _written_transition(run, _exchanged(points, "d2"))
    assert written != other
    assert abs(written - other) <= _allowed(max(written, other))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=TIE_MISS)
@pytest.mark.parametrize("order", [0, 1])
def test_a_tie_whose_transitions_differ_past_the_bound_writes_one_transition(order):
    run, points = _two_states(*_ordered(_delays(0.99), _transitions(1.01), order))
    written = _written_transition(run, points)
    other = _written_transition(run, _exchanged(points, "d2"))
    assert abs(written - other) <= _allowed(max(written, other))


# FA_1 A TO SUM IN NGSPICE
def _fragment_rise_transition(slew, load):
    [timing] = [timing for timing in read_fragment(FRAGMENT, "fa_1", "tt").pin("SUM").get_groups("timing")
                if (str(timing["related_pin"]).strip('"'), str(timing["when"]).strip('"')) == FA_1_ARC[1:]]
    [table] = timing.get_groups("rise_transition")
    return 1e-9 * grid.bilinear(1e-9 * table.get_array("index_1").flatten(),
                                1e-12 * table.get_array("index_2").flatten(), table.get_array("values"), slew, load)


@pytest.fixture(scope="module")
def fa_1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arc_ties")
    run = ch.prepare("fa_1", "tt", EXTRACTED)
    [a] = [a for a, arc in enumerate(run.arcs) if (arc.pin, arc.related_pin, arc.when) == FA_1_ARC]
    slew, load = run.slews[5], ch.LOAD_FIRST_F
    stimulus = run._stimulus(slew, FA_1_SETTLE_S)
    states = range(len(run.arcs[a].states))
    points = [run._arc_point(("first", s), a, s, stimulus, load) for s in states]
    points += [run._arc_point(("fall_first", s), a, s, replace(stimulus, fall_first=True), load) for s in states]
    pool = Pool(folder / "cache", folder / "runs", jobs=2)
    taken = run._take_points(pool.run(run._decks("ties", points)))
    run.arcs = [run.arcs[a]]
    run.fall_first_points = {(0, s, slew, load): values for (start, s), values in taken if start == "fall_first"}
    return run, {(0, s, slew, load): values for (start, s), values in taken if start == "first"}, slew, load


def test_fa_1_states_tie_on_delay_and_split_on_transition(fa_1):
    run, points, slew, load = fa_1
    assert run.arcs[0].states == ((("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0)))
    first, second = points[(0, 0, slew, load)], points[(0, 1, slew, load)]

    # SUM rises on the second edge of a negative unate point
    assert 0 < first["d2"] - second["d2"] <= _allowed(first["d2"])
    assert first["s2"] - second["s2"] > _allowed(first["s2"])
    assert _written_transition(run, points, slew, load, run.fall_first_points) == pytest.approx(
        _fragment_rise_transition(slew, load), rel=0, abs=0.05e-12)


FA_1_MISS = (TIE_MISS + "; fa_1 A to SUM rise_transition at 0.651 ns and 0.5 fF writes 39.98 ps from B=0 CIN=1 "
             "(776.50 ps) over 35.52 ps from B=1 CIN=0 (773.46 ps)")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=FA_1_MISS)
def test_fa_1_written_transition_does_not_follow_the_tie(fa_1):
    run, points, slew, load = fa_1
    written = _written_transition(run, points, slew, load)
    other = _written_transition(run, _exchanged(points, "d2"), slew, load)
    assert abs(written - other) <= _allowed(max(written, other))
