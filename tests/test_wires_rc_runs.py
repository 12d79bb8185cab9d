import copy
import math
import re

import pytest

from retrace_rc.project import bounds
from retrace_rc.spice.pool import Deck, Pool, Result, SimulationError
from retrace_rc.wires import rc_runs
from retrace_rc.wires.generators import random_lines, random_trees
from retrace_rc.wires.mna import Response
from retrace_rc.wires.moments import moments
from retrace_rc.wires.rc_runs import NodeRun, RCRunError, compare, plan_decks, rc_deck, run_rc, step_ramp
from retrace_rc.wires.tree import RCTree, from_edges, line

TAU = 10e3 * 10e-15
SINGLE = line([10e3], [10e-15])
LINE = line([5e3, 10e3], [10e-15, 5e-15])
FAST_FIRST = line([1e3, 20e3], [1e-15, 20e-15])            # node 1 crosses 50% within a picosecond
TINY = line([1e3], [1e-15])                                # every figure under the picosecond floor
ECHO = re.compile(r'echo "point id=(\d+) tree=(\d+) node=(\d+) ')
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
SOURCE = re.compile(r"^vin_(\d+) t(\d+)_0 0 pwl\(0 0 (\S+) 1\)$", re.MULTILINE)


def limit(exact):
    setting = bounds()["rc_runs"]
    return max(setting["error_pct"] / 100 * abs(exact), setting["error_ps"] * 1e-12)


def pool_in(tmp_path):
    return Pool(tmp_path / "cache", tmp_path / "run", jobs=2)


def with_share(monkeypatch, share):
    setting = copy.deepcopy(bounds())
    setting["rc_runs"]["max_step_share"] = share
    monkeypatch.setattr(rc_runs, "bounds", lambda: setting)


class EchoPool:
    """Answers every echoed point with fixed values, optionally changed, and keeps the decks it was given."""

    def __init__(self, change=None, results=None):
        self.decks = []
        self.change = change
        self.results = results

    def run(self, decks):
        self.decks.extend(decks)
        results = []
        for deck in decks:
            points = [{"id": float(point), "tree": float(tree), "node": float(node), "delay": 1e-11, "slew": 2e-11}
                      for point, tree, node in ECHO.findall(deck.text)]
            if self.change:
                points = self.change(points)
            results.append(Result(deck.name, "0" * 64, points, "", False, 0.0))
        return results if self.results is None else results[:self.results]


def tran(deck):
    step, stop, ceiling = TRAN.search(deck.text).groups()
    return float(step), float(stop), float(ceiling)


def sources(deck):
    """Ramp of every tree's own source, by the tree's number in the deck."""
    found = SOURCE.findall(deck.text)
    assert all(number == root for number, root, _ in found)
    ramps = {int(number): float(ramp) for number, _, ramp in found}
    assert len(ramps) == len(found) == len(re.findall(r"^vin", deck.text, re.MULTILINE))
    return ramps


def ceiling_over_bound(deck):
    """The tran line's maximum step over the locked share of its run, read from the project and not the module."""
    step, stop, ceiling = tran(deck)
    assert step <= ceiling
    return ceiling / (bounds()["rc_runs"]["max_step_share"] * stop)


def paper_lines():
    setting = bounds()["paper"]
    return random_lines(setting["lines"], setting["segments"], setting["r_ohm"], setting["c_farad"],
                        setting["seed"])


def step_ramps(trees):
    return [step_ramp([Response(tree).delay(index) for index in range(1, tree.size)], 1.0) for tree in trees]


# NGSPICE AGAINST THE EXACT RESPONSE
def test_step_and_ramp_agree_with_the_exact_response(tmp_path):
    pool = pool_in(tmp_path)
    trees = [SINGLE, LINE]
    responses = [Response(tree) for tree in trees]
    for ramps in ((0.0, 0.0), (TAU, TAU), (0.0, 3 * TAU), (3 * TAU, 0.0)):
        runs = run_rc(pool, trees, ramps, responses, name=f"agree{ramps[0]:g}_{ramps[1]:g}")
        assert [(run.tree, run.node) for run in runs] == [(0, 1), (1, 1), (1, 2)]
        assert len({run.deck for run in runs}) == 1
        assert compare(runs, responses) == []
        for run in runs:
            exact = responses[run.tree]
            assert abs(run.delay - exact.delay(run.node, run.ramp_s)) <= limit(exact.delay(run.node, run.ramp_s))
            assert abs(run.slew - exact.slew(run.node, run.ramp_s)) <= limit(exact.slew(run.node, run.ramp_s))
            if ramps[run.tree] > 0:
                assert run.ramp_s == ramps[run.tree]
        if ramps[0] == 0.0:
            single = runs[0]
            assert 0 < single.ramp_s < TAU / 100
            assert abs(single.delay - TAU * math.log(2)) <= limit(TAU * math.log(2))
            assert abs(single.slew - TAU * math.log(9)) <= limit(TAU * math.log(9))


def test_fiftieth_step_deck_writer_misses_on_the_line(tmp_path, monkeypatch):
    # The planted fault is ngspice's own ceiling of a fiftieth with no breakpoint grid.
    with_share(monkeypatch, 1 / 50)
    monkeypatch.setattr(rc_runs, "_grid", lambda ramp, stop: "")
    responses = [Response(SINGLE), Response(LINE)]
    runs = run_rc(pool_in(tmp_path), [SINGLE, LINE], [0.0, 0.0], responses, name="fiftieth")
    misses = compare(runs, responses)
    assert any(miss.tree == 1 for miss in misses)
    assert max(abs(miss.error) / limit(miss.exact) for miss in misses) > 1.5


def test_breakpoint_grid_holds_a_fast_first_section(tmp_path, monkeypatch):
    responses = [Response(FAST_FIRST)]
    runs = run_rc(pool_in(tmp_path), [FAST_FIRST], [0.0], responses, name="grid")
    assert compare(runs, responses) == []

    monkeypatch.setattr(rc_runs, "_grid", lambda ramp, stop: "")
    runs = run_rc(pool_in(tmp_path), [FAST_FIRST], [0.0], responses, name="no_grid")
    assert [(miss.node, miss.figure) for miss in compare(runs, responses)] == [(1, "slew")]


def test_garbled_point_value_fails_the_run(tmp_path):
    pool = pool_in(tmp_path)

    class Garbling:
        def run(self, decks):
            return pool.run([Deck(deck.name, deck.text.replace("slew=$&s1", "slew=ps$&s1")) for deck in decks])

    with pytest.raises(SimulationError, match="slew"):
        run_rc(Garbling(), [SINGLE, LINE], [0.0, 0.0], name="garbled")


# COMPARISON
def planted(responses, tree, node, delay_share=0.0, slew_share=0.0, ramp=0.0):
    exact = responses[tree]
    delay, slew = exact.delay(node, ramp), exact.slew(node, ramp)
    return NodeRun(tree, node, ramp, delay + delay_share * limit(delay), slew + slew_share * limit(slew), "planted")


@pytest.mark.parametrize("tree", [SINGLE, TINY], ids=["share", "floor"])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_catches_just_over_and_passes_just_under(tree, sign):
    responses = [Response(tree)]
    assert compare([planted(responses, 0, 1, sign * 0.99, sign * 0.99)], responses) == []
    misses = compare([planted(responses, 0, 1, sign * 1.01)], responses)
    assert [(miss.tree, miss.node, miss.figure) for miss in misses] == [(0, 1, "delay")]
    assert misses[0].error == pytest.approx(sign * 1.01 * limit(misses[0].exact), rel=1e-6, abs=0)
    misses = compare([planted(responses, 0, 1, slew_share=sign * 1.01)], responses)
    assert [(miss.tree, miss.node, miss.figure) for miss in misses] == [(0, 1, "slew")]


def test_floor_and_share_regimes_are_what_the_trees_give():
    setting = bounds()["rc_runs"]
    assert setting["error_pct"] / 100 * Response(SINGLE).delay(1) > setting["error_ps"] * 1e-12
    assert setting["error_pct"] / 100 * Response(TINY).slew(1) < setting["error_ps"] * 1e-12


@pytest.mark.parametrize("over", [1, 2])
def test_compare_names_the_node_over_the_bound_in_either_order(over):
    responses = [Response(SINGLE), Response(LINE)]
    under = 3 - over
    runs = [planted(responses, 1, over, 1.01, -1.01), planted(responses, 1, under, 0.99, -0.99)]
    for order in (runs, runs[::-1]):
        misses = compare(order, responses)
        assert sorted((miss.node, miss.figure) for miss in misses) == [(over, "delay"), (over, "slew")]


def test_compare_misses_a_value_that_is_not_finite():
    responses = [Response(SINGLE)]
    run = planted(responses, 0, 1)
    misses = compare([NodeRun(0, 1, 0.0, float("nan"), run.slew, "planted")], responses)
    assert [miss.figure for miss in misses] == ["delay"]


def test_compare_without_results_fails():
    with pytest.raises(RCRunError, match="no ngspice result"):
        compare([], [Response(SINGLE)])


# DECK TEXT
def test_deck_names_are_unique_and_every_root_is_the_source_node():
    trees = [SINGLE, LINE] + random_trees(2, (5, 12), (1e3, 2e4), (1e-15, 2e-14), seed=4)
    ramps = [1e-12 * (number + 1) for number in range(len(trees))]
    deck = rc_deck("text", trees, ramps, 1e-8)
    lines = deck.text.splitlines()
    elements = [text.split() for text in lines if re.match(r"[rc]_\d+_\d+ ", text)]

    names = [element[0] for element in elements]
    assert len(names) == len(set(names)) == sum(2 * (tree.size - 1) for tree in trees)
    nodes = {node for element in elements for node in element[1:3]}
    assert nodes <= {"0"} | {f"t{number}_{index}" for number, tree in enumerate(trees)
                             for index in range(tree.size)}
    assert sources(deck) == pytest.approx(dict(enumerate(ramps)), rel=1e-12, abs=0)
    roots = {f"t{number}_0" for number in range(len(trees))}
    assert not [element for element in elements if element[0].startswith("c_") and element[1] in roots]
    for number, tree in enumerate(trees):
        for index in range(1, tree.size):
            parent = int(tree.parent[index])
            resistor = [element for element in elements if element[0] == f"r_{number}_{index}"][0]
            assert resistor[1] == f"t{number}_{parent}"
            assert float(resistor[3]) == pytest.approx(tree.resistance[index], rel=1e-12, abs=0)
            capacitor = [element for element in elements if element[0] == f"c_{number}_{index}"][0]
            assert float(capacitor[3]) == pytest.approx(tree.capacitance[index], rel=1e-12, abs=0)


def test_deck_order_step_ceiling_and_source():
    ramps = step_ramps([SINGLE, LINE])
    deck = rc_deck("order", [SINGLE, LINE], ramps, 2e-9)
    text = deck.text
    assert text.splitlines()[0].startswith("* RC networks order")
    marks = ["vin_0 t0_0 0 pwl(0 0 ", "vin_1 t1_0 0 pwl(0 0 ", "vgrid grid 0 pwl(", "r_0_1 t0_0 t0_1 ",
             "r_1_1 t1_0 t1_1 ", ".control", "tran ", "meas tran input0 when v(t0_0)=0.5 rise=1",
             "meas tran input1 when v(t1_0)=0.5 rise=1", "meas tran h0 when v(t0_1)=0.5 rise=1",
             "let d0 = h0 - input0", "let d2 = h2 - input1", 'echo "point id=2 tree=1 node=2 ', ".endc\n.end"]
    positions = [text.index(mark) for mark in marks]
    assert positions == sorted(positions)
    assert "when v(t1_2)=0.1 rise=1" in text and "when v(t1_2)=0.9 rise=1" in text
    assert "input50" not in text and " in " not in text

    step, stop, ceiling = tran(deck)
    assert stop == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert ceiling_over_bound(deck) <= 1 + 1e-12
    assert sources(deck) == pytest.approx({0: ramps[0], 1: ramps[1]}, rel=1e-12, abs=0)
    assert ramps[0] != ramps[1] and max(ramps) < stop / 1000
    assert deck.may_fail == frozenset()


@pytest.mark.parametrize("share, over", [(1.0, False), (1.01, True), (20.0, True)])
def test_step_ceiling_over_the_bound_is_seen_with_the_grid_kept(monkeypatch, share, over):
    # A fiftieth (20 times the bound) was R14; the grid source hides it from the ngspice gate, so the text must not.
    with_share(monkeypatch, share * bounds()["rc_runs"]["max_step_share"])
    deck = rc_deck("ceiling", [SINGLE, LINE], step_ramps([SINGLE, LINE]), 2e-9)
    assert "vgrid grid 0 pwl(" in deck.text
    assert ceiling_over_bound(deck) == pytest.approx(share, rel=1e-9, abs=0)
    assert (ceiling_over_bound(deck) > 1 + 1e-12) == over


def test_breakpoint_grid_is_a_twentieth_of_the_elapsed_time():
    text = rc_deck("grid", [SINGLE], [1e-11], 1e-8).text
    block = text[text.index("vgrid grid 0 pwl(") + len("vgrid grid 0 pwl("):text.index("* NETWORKS")]
    values = [float(value) for value in block.replace("+", " ").replace(")", " ").split()]
    times = values[2::2]
    assert values[:2] == [0.0, 0.0] and set(values[1::2]) == {0.0}
    assert times[0] <= 1e-11 / 10 and times[-1] < 1e-8 and len(times) > 100
    assert all(1.0 < later / earlier <= 1.05 + 1e-9 for earlier, later in zip(times, times[1:]))
    assert "grid" not in " ".join(line for line in text.splitlines() if line.startswith(("r_", "c_")))


@pytest.mark.parametrize("ramps", [[1e-11, 4e-11], [4e-11, 1e-11]])
def test_breakpoint_grid_starts_at_the_least_ramp_of_the_deck(ramps):
    text = rc_deck("grid", [SINGLE, LINE], ramps, 1e-8).text
    block = text[text.index("vgrid grid 0 pwl(") + len("vgrid grid 0 pwl("):text.index("* NETWORKS")]
    first = float(block.replace("+", " ").split()[2])
    assert first == pytest.approx(0.05 * 1e-11, rel=1e-12, abs=0)


@pytest.mark.parametrize("trees, ramps, stop, message", [
    ([], [], 1e-9, "no tree"),
    ([SINGLE], [1e-9], 1e-9, "does not end inside"),
    ([SINGLE, LINE], [1e-12, 1e-9], 1e-9, "tree 1: .* does not end inside"),
    ([SINGLE], [-1e-12], 1e-9, "above zero"),
    ([SINGLE], [0.0], 1e-9, "above zero"),
    ([SINGLE], [1e-12], 0.0, "above zero"),
    ([SINGLE], [float("nan")], 1e-9, "finite"),
    ([SINGLE, LINE], [1e-12], 1e-9, "1 ramps for 2 trees"),
    ([SINGLE], [1e-12, 1e-12], 1e-9, "2 ramps for 1 trees"),
    ([RCTree(("in",), [-1], [0.0], [1e-15])], [1e-12], 1e-9, "nothing to measure"),
])
def test_bad_deck_fails(trees, ramps, stop, message):
    with pytest.raises(RCRunError, match=message):
        rc_deck("bad", trees, ramps, stop)


# STEP RAMP
@pytest.mark.parametrize("delays", [[2e-12, 5e-11], [5e-11, 2e-12]])
def test_step_ramp_is_a_hundredth_of_the_least_delay_in_either_order(delays):
    assert step_ramp(delays, 1e-6) == pytest.approx(2e-14, rel=1e-12, abs=0)


def test_step_ramp_keeps_to_a_ten_thousandth_of_the_run():
    assert step_ramp([1e-9], 1e-6) == pytest.approx(1e-11, rel=1e-12, abs=0)
    assert step_ramp([1e-9], 1e-8) == pytest.approx(1e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("delays, stop, message", [
    ([], 1e-9, "needs the step delays"),
    ([1e-12, 0.0], 1e-9, "above zero"),
    ([float("nan")], 1e-9, "finite"),
    ([1e-12], 0.0, "above zero"),
    ([1e-12], float("inf"), "finite"),
])
def test_bad_step_ramp_fails(delays, stop, message):
    with pytest.raises(RCRunError, match=message):
        step_ramp(delays, stop)


def test_paper_step_runs_measure_every_node_within_a_thousandth_of_its_step_delay():
    lines = paper_lines()
    responses = [Response(tree) for tree in lines]
    pool = EchoPool()
    runs = run_rc(pool, lines, [0.0] * len(lines), responses, name="paper")
    assert len(runs) == sum(tree.size - 1 for tree in lines)

    decks = {deck.name: deck for deck in pool.decks}
    for run in runs:
        exact = responses[run.tree]
        step = exact.delay(run.node)
        assert abs(exact.delay(run.node, run.ramp_s) - step) <= 1e-3 * step
        assert 0 < run.ramp_s <= 1e-4 * tran(decks[run.deck])[1] * (1 + 1e-12)
    for deck in pool.decks:
        simulated = {run.tree: run.ramp_s for run in runs if run.deck == deck.name}
        assert sorted(sources(deck).values()) == pytest.approx(sorted(simulated.values()), rel=1e-12, abs=0)

    # The share of the run alone, as before, puts node 1 of line 62 far over the thousandth.
    old = 1e-4 * tran(decks[[run for run in runs if run.tree == 62][0].deck])[1]
    assert old == pytest.approx(15.96e-12, rel=1e-3, abs=0)
    assert responses[62].delay(1, old) / responses[62].delay(1) - 1 == pytest.approx(0.187, abs=1e-3)


def test_zero_step_delay_fails_the_step_and_not_the_ramp():
    # Node a has no capacitance and takes three quarters of a step at once.
    tree = from_edges([("in", "a", 1e3), ("a", "b", 3e3)], {"in": 0.0, "a": 0.0, "b": 10e-15}, "in")
    assert Response(tree).delay(tree.index("a")) == 0.0
    with pytest.raises(RCRunError, match="tree 1: node 1 has a step delay of 0.0 s"):
        run_rc(EchoPool(), [SINGLE, tree], [0.0, 0.0])
    pool = EchoPool()
    run_rc(pool, [SINGLE, tree], [0.0, TAU])
    assert len(pool.decks) == 1


# GROUPING
@pytest.mark.parametrize("factor, decks", [(3.98, 1), (4.02, 2)])
def test_decks_split_just_past_a_fourfold_spread(factor, decks):
    pool = EchoPool()
    runs = run_rc(pool, [SINGLE, line([10e3], [10e-15 * factor])], [0.0, 0.0])
    assert len(pool.decks) == decks
    assert len({run.deck for run in runs}) == decks


def test_decks_hold_at_most_four_hundred_measured_nodes():
    long = line([100.0] * 200, [1e-15] * 200)
    delay = Response(long).delay(200)
    short = line([10e3], [delay / (10e3 * math.log(2))])

    pool = EchoPool()
    run_rc(pool, [long, long], [0.0, 0.0])
    assert len(pool.decks) == 1

    pool = EchoPool()
    runs = run_rc(pool, [long, short, long], [0.0, 0.0, 0.0])
    assert len(pool.decks) == 2
    counts = [len(ECHO.findall(deck.text)) for deck in pool.decks]
    assert max(counts) <= 400 and sum(counts) == 401 == len(runs)


def test_run_length_ramps_and_tree_order_come_back():
    trees = [LINE, SINGLE, LINE]
    ramps = [0.0, 0.0, 3e-11]
    responses = [Response(tree) for tree in trees]
    pool = EchoPool()
    runs = run_rc(pool, trees, ramps, responses)

    assert [(run.tree, run.node) for run in runs] == [(0, 1), (0, 2), (1, 1), (2, 1), (2, 2)]
    assert len(pool.decks) == 1
    step, stop, ceiling = tran(pool.decks[0])
    largest = max(responses[number].delay(index, ramps[number]) for number, tree in enumerate(trees)
                  for index in range(1, tree.size))
    assert stop == pytest.approx(20 * largest + max(run.ramp_s for run in runs), rel=1e-9, abs=0)
    for run in runs:
        if ramps[run.tree] > 0:
            assert run.ramp_s == ramps[run.tree]
        else:
            least = min(responses[run.tree].delay(index) for index in range(1, trees[run.tree].size))
            assert run.ramp_s == pytest.approx(min(0.01 * least, 1e-4 * stop), rel=1e-12, abs=0)

    [(members, simulated, planned_stop)] = plan_decks(trees, ramps, responses)
    assert sorted(members) == [0, 1, 2] and planned_stop == pytest.approx(stop, rel=1e-12, abs=0)
    assert sources(pool.decks[0]) == pytest.approx(dict(enumerate(simulated)), rel=1e-12, abs=0)
    assert [run.ramp_s for run in runs] == [simulated[members.index(run.tree)] for run in runs]


def test_paper_ramp_study_takes_a_few_decks():
    lines = paper_lines()
    responses = [Response(tree) for tree in lines]
    ramps = [10 * -moments(tree, 1)[1, -1] for tree in lines]
    pool = EchoPool()
    runs = run_rc(pool, lines, ramps, responses, name="ramp")

    nodes = sum(tree.size - 1 for tree in lines)
    assert nodes == 1000 and len(runs) == nodes
    assert len(pool.decks) <= math.ceil(nodes / 400) + 2
    assert all(run.ramp_s == ramps[run.tree] for run in runs)
    for deck in pool.decks:
        members = sorted({run.tree for run in runs if run.deck == deck.name})
        assert len(ECHO.findall(deck.text)) <= 400
        largest = [max(responses[number].delay(index, ramps[number]) for index in range(1, lines[number].size))
                   for number in members]
        assert max(largest) <= 4 * min(largest)
        assert tran(deck)[1] == pytest.approx(20 * max(largest) + max(ramps[number] for number in members),
                                              rel=1e-9, abs=0)
        assert sorted(sources(deck).values()) == pytest.approx(sorted(ramps[number] for number in members),
                                                               rel=1e-12, abs=0)


@pytest.mark.parametrize("ramps, responses, message", [
    ([0.0], None, "1 ramps for 2 trees"),
    ([0.0, -1e-12], None, "not below zero"),
    ([0.0, float("inf")], None, "finite"),
    ([0.0, 0.0], [Response(SINGLE)], "1 responses for 2 trees"),
])
def test_bad_run_request_fails(ramps, responses, message):
    with pytest.raises(RCRunError, match=message):
        run_rc(EchoPool(), [SINGLE, LINE], ramps, responses)


def test_no_tree_fails():
    with pytest.raises(RCRunError, match="no tree"):
        run_rc(EchoPool(), [], [])


# POINTS
def drop_slew(points):
    del points[0]["slew"]
    return points


def empty_delay(points):
    points[1]["delay"] = None
    return points


def not_finite(points):
    points[2]["slew"] = float("nan")
    return points


def extra_field(points):
    points[0]["late"] = 1e-12
    return points


def wrong_node(points):
    points[2]["node"] = 5.0
    return points


@pytest.mark.parametrize("change, message", [
    (drop_slew, "lacks"),
    (empty_delay, "no finite value"),
    (not_finite, "no finite value"),
    (extra_field, "extra"),
    (wrong_node, "belongs"),
    (lambda points: points[::-1], "belongs"),
    (lambda points: points[:-1], "2 point lines for 3"),
    (lambda points: points + points[:1], "4 point lines for 3"),
])
def test_garbled_points_fail(change, message):
    with pytest.raises(RCRunError, match=message):
        run_rc(EchoPool(change), [SINGLE, LINE], [0.0, 0.0])


def test_missing_deck_result_fails():
    with pytest.raises(RCRunError, match="0 results for 1 decks"):
        run_rc(EchoPool(results=0), [SINGLE, LINE], [0.0, 0.0])
