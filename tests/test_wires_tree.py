import math

import pytest

from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import RCTree, TreeError, from_edges, line

EDGES = [("a", "b", 100.0), ("b", "c", 200.0), ("b", "d", 300.0)]
CAPACITANCE = {"a": 1e-15, "b": 2e-15, "c": 3e-15, "d": 0.0}


# GOOD INPUT
def test_from_edges_orders_from_the_root():
    tree = from_edges(EDGES, CAPACITANCE, "a")
    assert tree.names == ("a", "b", "c", "d")
    assert tree.parent.tolist() == [-1, 0, 1, 1]
    assert tree.resistance.tolist() == [0.0, 100.0, 200.0, 300.0]
    assert tree.capacitance.tolist() == [1e-15, 2e-15, 3e-15, 0.0]
    assert tree.size == 4
    assert tree.index("c") == 2
    assert tree.children() == [[1], [2, 3], [], []]


def test_graph_carries_resistance_and_capacitance():
    graph = from_edges(EDGES, CAPACITANCE, "a").graph()
    assert graph.number_of_nodes() == 4
    assert graph.nodes["c"]["capacitance"] == 3e-15
    assert graph.edges["b", "d"]["resistance"] == 300.0
    assert graph.graph["root"] == "a"


def test_line_names_and_values():
    tree = line([1.0, 2.0, 3.0], [4.0, 5.0, 6.0])
    assert tree.names == ("in", "n1", "n2", "n3")
    assert tree.parent.tolist() == [-1, 0, 1, 2]
    assert tree.resistance.tolist() == [0.0, 1.0, 2.0, 3.0]
    assert tree.capacitance.tolist() == [0.0, 4.0, 5.0, 6.0]


def test_line_of_unequal_lengths_raises():
    with pytest.raises(TreeError, match="2 capacitances"):
        line([1.0, 2.0, 3.0], [4.0, 5.0])
    with pytest.raises(TreeError, match="at least one section"):
        line([], [])


# FAILING INPUT
@pytest.mark.parametrize("edges, capacitance, root, message", [
    ([("a", "b", 1.0), ("b", "c", 1.0), ("c", "a", 1.0)], {"a": 0.0, "b": 0.0, "c": 0.0}, "a", "c-a closes a cycle"),
    ([("a", "a", 1.0)], {"a": 0.0}, "a", "a-a joins a node to itself"),
    ([("a", "b", 1.0), ("a", "b", 2.0)], {"a": 0.0, "b": 0.0}, "a", "a-b is repeated"),
    ([("a", "b", 1.0), ("b", "a", 2.0)], {"a": 0.0, "b": 0.0}, "a", "b-a is repeated"),
    ([("a", "b", 1.0)], {"a": 0.0, "b": 0.0, "c": 0.0}, "a", "'c' names a node that is not connected"),
    ([("a", "b", 1.0), ("c", "d", 1.0)], {"a": 0.0, "b": 0.0, "c": 0.0, "d": 0.0}, "a", "node c is not connected"),
    ([("a", "b", 0.0)], {"a": 0.0, "b": 0.0}, "a", "a-b has resistance 0.0"),
    ([("a", "b", -5.0)], {"a": 0.0, "b": 0.0}, "a", "a-b has resistance -5.0"),
    ([("a", "b", math.nan)], {"a": 0.0, "b": 0.0}, "a", "a-b resistance is nan"),
    ([("a", "b", math.inf)], {"a": 0.0, "b": 0.0}, "a", "a-b resistance is inf"),
    ([("a", "b", "ten")], {"a": 0.0, "b": 0.0}, "a", "not a number"),
    ([("a", "b", 1.0)], {"a": 0.0, "b": -1e-15}, "a", "node b has capacitance -1e-15"),
    ([("a", "b", 1.0)], {"a": 0.0, "b": math.nan}, "a", "node b capacitance is nan"),
    ([], {}, "a", "no node"),
    ([("a", "b", 1.0)], {"a": 0.0, "b": 0.0}, "z", "root 'z' is not a node"),
    ([("a", "b", 1.0)], {"a": 0.0}, "a", "node b has no capacitance entry"),
    ([("a", "b")], {"a": 0.0, "b": 0.0}, "a", "not \\(node, node, resistance\\)"),
    ([], {"a": 0.0, "b": 0.0}, "a", "node b is not connected"),
])
def test_from_edges_raises(edges, capacitance, root, message):
    with pytest.raises(TreeError, match=message):
        from_edges(edges, capacitance, root)


@pytest.mark.parametrize("parent, resistance, capacitance, message", [
    ([-1, 2, 0], [0.0, 1.0, 1.0], [0.0, 1.0, 1.0], "does not come before it"),
    ([0, 0, 1], [0.0, 1.0, 1.0], [0.0, 1.0, 1.0], "not -1"),
    ([-1, 0, 1], [0.0, 0.0, 1.0], [0.0, 1.0, 1.0], "a-b has resistance 0.0"),
    ([-1, 0, 1], [0.0, 1.0, 1.0], [0.0, math.nan, 1.0], "node b has capacitance nan"),
    ([-1, 0, 1.5], [0.0, 1.0, 1.0], [0.0, 1.0, 1.0], "not a node index"),
    ([-1, 0], [0.0, 1.0], [0.0, 1.0], "2 entries for 3 nodes"),
])
def test_garbled_arrays_raise(parent, resistance, capacitance, message):
    with pytest.raises(TreeError, match=message):
        RCTree(names=("a", "b", "c"), parent=parent, resistance=resistance, capacitance=capacitance)


def test_arrays_cannot_be_changed_after_checking():
    tree = line([1.0], [1.0])
    with pytest.raises(ValueError):
        tree.resistance[1] = -1.0


def test_unknown_node_raises():
    with pytest.raises(TreeError, match="'zz' is not a node"):
        line([1.0], [1.0]).index("zz")


# REROOTING
def test_reroot_keeps_resistance_and_capacitance():
    tree = from_edges(EDGES, CAPACITANCE, "a")
    moved = tree.reroot("c")
    assert moved.names[0] == "c"
    assert moved.resistance[0] == 0.0 and moved.parent[0] == -1
    assert sorted(moved.names) == sorted(tree.names)
    before, after = tree.graph(), moved.graph()
    assert dict(before.nodes(data="capacitance")) == dict(after.nodes(data="capacitance"))
    assert ({frozenset(edge[:2]): edge[2] for edge in before.edges(data="resistance")}
            == {frozenset(edge[:2]): edge[2] for edge in after.edges(data="resistance")})
    assert moved.reroot("a") == tree


def test_reroot_at_unknown_node_raises():
    with pytest.raises(TreeError, match="'q' is not a node"):
        from_edges(EDGES, CAPACITANCE, "a").reroot("q")


# TWO DRIVERS ON ONE NET
def test_sink_elmore_depends_on_the_active_driver():
    # d1 sits 5 um from the sink, d2 300 um away in 10 um sections; the off driver loads the net
    ohm_per_um, farad_per_um = 0.9, 0.15e-15
    driver_off, sink_pin = 2e-15, 1.5e-15
    section = 10.0 * farad_per_um
    wires = [f"w{number}" for number in range(1, 30)]
    path = ["s"] + wires + ["d2"]
    edges = [("d1", "s", 5.0 * ohm_per_um)]
    edges += [(path[number], path[number + 1], 10.0 * ohm_per_um) for number in range(30)]
    capacitance = {"d1": driver_off, "s": sink_pin + 5.0 * farad_per_um, "d2": driver_off}
    capacitance.update({name: section for name in wires})

    from_first = from_edges(edges, capacitance, "d1")
    from_second = from_first.reroot("d2")
    near = -moments(from_first, 1)[1, from_first.index("s")]
    far = -moments(from_second, 1)[1, from_second.index("s")]

    total = sum(capacitance.values())
    assert near == pytest.approx(5.0 * ohm_per_um * (total - driver_off), rel=1e-12, abs=0)
    hand = 10.0 * ohm_per_um * (30 * (capacitance["s"] + driver_off) + section * sum(range(30)))
    assert far == pytest.approx(hand, rel=1e-12, abs=0)
    assert far > 20 * near
    assert near == pytest.approx(0.214875e-12, rel=1e-9, abs=0)
    assert far == pytest.approx(7.02e-12, rel=1e-9, abs=0)
