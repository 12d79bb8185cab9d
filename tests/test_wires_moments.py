import math

import numpy as np
import pytest

from retrace_rc.project import bounds
from retrace_rc.wires.mna import Response, ResponseError, conductance, moments_mna, moments_sparse
from retrace_rc.wires.moments import moments, worst_relative_error
from retrace_rc.wires.tree import RCTree, TreeError, from_edges, line

TAU = 10e3 * 10e-15


def seeded_trees(count: int, seed: int) -> list[RCTree]:
    """Small random trees in which about a third of the nodes, the root included, carry no capacitance."""
    rng = np.random.default_rng(seed)
    trees = []
    for _ in range(count):
        size = int(rng.integers(2, 40))
        parent = np.full(size, -1)
        parent[1:] = [rng.integers(0, node) for node in range(1, size)]
        resistance = np.concatenate([[0.0], rng.uniform(1e3, 20e3, size - 1)])
        capacitance = rng.uniform(1e-15, 20e-15, size)
        capacitance[rng.random(size) < 0.33] = 0.0
        capacitance[0] = 0.0
        capacitance[-1] = 5e-15
        names = tuple(f"n{node}" for node in range(size))
        trees.append(RCTree(names=names, parent=parent, resistance=resistance, capacitance=capacitance))
    return trees


# HAND VALUES
def test_single_rc_moments():
    table = moments(line([10e3], [10e-15]))
    assert table.shape == (4, 2)
    assert table[:, 0].tolist() == [1.0, 0.0, 0.0, 0.0]
    assert table[:, 1] == pytest.approx([1.0, -TAU, TAU**2, -TAU**3], rel=1e-15, abs=0)


def test_two_section_moments():
    r1, c1, r2, c2 = 3e3, 7e-15, 11e3, 2e-15
    near, far = r1 * (c1 + c2), r1 * (c1 + c2) + r2 * c2
    table = moments(line([r1, r2], [c1, c2]), 2)
    assert table[1, 1:] == pytest.approx([-near, -far], rel=1e-15, abs=0)
    assert table[2, 1:] == pytest.approx([r1 * (c1 * near + c2 * far), r1 * c1 * near + (r1 + r2) * c2 * far],
                                         rel=1e-15, abs=0)


def test_root_capacitance_does_not_change_moments():
    edges = [("a", "b", 1e3), ("b", "c", 2e3)]
    light = moments(from_edges(edges, {"a": 0.0, "b": 1e-15, "c": 2e-15}, "a"))
    heavy = moments(from_edges(edges, {"a": 9e-12, "b": 1e-15, "c": 2e-15}, "a"))
    assert np.array_equal(light, heavy)


def test_bad_order_and_input_raise():
    with pytest.raises(ValueError, match="order"):
        moments(line([1.0], [1.0]), -1)
    with pytest.raises(ValueError, match="order"):
        moments_mna(line([1.0], [1.0]), 1.5)
    with pytest.raises(TreeError, match="RCTree"):
        moments({"names": ("a",)})


# TRAVERSAL AGAINST MNA
def test_traversal_equals_mna_on_seeded_trees():
    limit = bounds()["moments"]["relative_error"]
    orders = bounds()["moments"]["orders"]
    trees = seeded_trees(8, 41)
    assert any(np.count_nonzero(tree.capacitance[1:] == 0.0) for tree in trees)
    for tree in trees:
        traversal = moments(tree)[orders]
        for reference in (moments_mna(tree)[orders], moments_sparse(tree)[orders]):
            value, order, node = worst_relative_error(traversal, reference)
            assert value <= limit, (tree.size, order, node, value)


def test_conductance_rows_sum_to_the_root_coupling():
    tree = seeded_trees(1, 7)[0]
    g, b, c = conductance(tree)
    assert np.allclose(g.sum(axis=1), b, rtol=0, atol=1e-18)
    assert np.array_equal(g, g.T)
    assert np.array_equal(c, tree.capacitance[1:])


# COMPARISON FOR THE GATE
def test_error_just_over_and_under_the_bound():
    limit = bounds()["moments"]["relative_error"]
    reference = moments(line([10e3, 5e3], [10e-15, 3e-15]))
    over = reference.copy()
    over[2, 2] *= 1 + 1.01 * limit
    under = reference.copy()
    under[2, 2] *= 1 + 0.99 * limit
    assert worst_relative_error(over, reference)[0] > limit
    assert worst_relative_error(under, reference)[0] <= limit
    assert worst_relative_error(reference, over)[0] > limit


def test_worst_error_is_picked_in_either_order():
    reference = moments(line([10e3, 5e3, 1e3], [10e-15, 3e-15, 8e-15]))
    first = reference.copy()
    first[1, 1] *= 1 + 3e-9
    first[3, 3] *= 1 + 7e-9
    assert worst_relative_error(first, reference)[1:] == (3, 3)
    second = reference.copy()
    second[1, 1] *= 1 + 7e-9
    second[3, 3] *= 1 + 3e-9
    assert worst_relative_error(second, reference)[1:] == (1, 1)
    assert worst_relative_error(second, reference)[0] == pytest.approx(7e-9, rel=1e-3, abs=0)


def test_missing_or_garbled_moments_fail():
    reference = moments(line([10e3], [10e-15]))
    broken = reference.copy()
    broken[2, 1] = math.nan
    assert worst_relative_error(broken, reference) == (math.inf, 2, 1)
    with pytest.raises(ValueError, match="shape"):
        worst_relative_error(reference[:, :1], reference)
    with pytest.raises(ValueError, match="not empty"):
        worst_relative_error(np.zeros((0, 0)), np.zeros((0, 0)))


# EXACT RESPONSE
def test_single_rc_step_crossings():
    response = Response(line([10e3], [10e-15]))
    assert response.delay(1) == pytest.approx(TAU * math.log(2.0), rel=1e-12, abs=0)
    assert response.slew(1) == pytest.approx(TAU * math.log(9.0), rel=1e-12, abs=0)
    assert response.step(TAU, 1) == pytest.approx(1.0 - math.exp(-1.0), rel=1e-14, abs=0)


def test_single_rc_ramp_against_its_closed_form():
    ramp = 2.5 * TAU
    times = np.linspace(-TAU, 8.0 * TAU, 181)

    def hand(t):
        rising = np.clip(t, 0.0, ramp)
        value = (rising - TAU * (1.0 - np.exp(-rising / TAU))) / ramp
        later = 1.0 - TAU / ramp * (1.0 - np.exp(-ramp / TAU)) * np.exp(-(t - ramp) / TAU)
        return np.where(t <= ramp, value, later)

    response = Response(line([10e3], [10e-15]))
    assert np.allclose(response.ramp(times, 1, ramp), hand(times), rtol=0.0, atol=1e-14)

    # the crossing of 0.5 comes before the ramp ends here
    crossing = response.delay(1, ramp_s=ramp) + ramp / 2
    assert crossing < ramp
    assert hand(np.array(crossing)) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_capacitance_free_node_follows_its_divider():
    tau = (3e3 + 1e3) * 10e-15
    tree = from_edges([("in", "z", 3e3), ("z", "a", 1e3)], {"in": 0.0, "z": 0.0, "a": 10e-15}, "in")
    response = Response(tree)
    assert response.delay("a") == pytest.approx(tau * math.log(2.0), rel=1e-12, abs=0)
    assert response.delay("z") == pytest.approx(tau * math.log(1.5), rel=1e-12, abs=0)
    assert response.step(2 * tau, "z") == pytest.approx(1.0 - 0.75 * math.exp(-2.0), rel=1e-14, abs=0)

    # a node close to the source is lifted past 50% by the step itself
    lifted = Response(from_edges([("in", "z", 1e3), ("z", "a", 3e3)], {"in": 0.0, "z": 0.0, "a": 10e-15}, "in"))
    assert lifted.delay("z") == 0.0
    assert lifted.delay("z", ramp_s=tau) > 0.0


def test_exact_response_has_the_traversal_moments():
    for tree in seeded_trees(4, 5):
        response = Response(tree)
        table = moments(tree, 2)
        for order in (1, 2):
            exact = (-1) ** order * np.sum(response.residues / response.rates**order, axis=1)
            assert worst_relative_error(exact[None, 1:], table[order:order + 1, 1:])[0] < 1e-8


def test_garbled_tree_fails_the_exact_response():
    with pytest.raises(TreeError, match="does not come before it"):
        Response(RCTree(names=("a", "b", "c"), parent=[-1, 2, 0], resistance=[0.0, 1.0, 1.0],
                        capacitance=[0.0, 1.0, 1.0]))
    with pytest.raises(ResponseError, match="no capacitance"):
        Response(from_edges([("a", "b", 1.0)], {"a": 1e-15, "b": 0.0}, "a"))
    with pytest.raises(TreeError, match="RCTree"):
        Response("in n1 1k")
    response = Response(line([1.0], [1.0]))
    with pytest.raises(ResponseError, match="level"):
        response.crossing(1, 1.0)
    with pytest.raises(ResponseError, match="ramp"):
        response.delay(1, ramp_s=-1.0)
    with pytest.raises(ResponseError, match="not an index"):
        response.delay(5)
