import math

import numpy as np
import pytest
from scipy.optimize import brentq

from retrace_rc.project import bounds
from retrace_rc.wires.conjecture import (CONJECTURE, SEEDS, EQUALITY_RATIO, ConjectureError, Node, conjecture_section,
                                         is_below_three, is_past, largest, least_spread, node_figures, scan, search,
                                         shrink, smaller_trees, without)
from retrace_rc.wires import conjecture
from retrace_rc.wires.generators import random_trees
from retrace_rc.wires.metrics import d2m_ratios
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import RCTree, TreeError, line

LN2 = math.log(2.0)


@pytest.fixture(scope="module")
def seed_7():
    return search(seeds=(7,))


def two_sections(size: float) -> RCTree:
    """R1 = 1 kohm, C2 = 1 fF, and R2 and C1 both `size` times those."""
    return line([1e3, size * 1e3], [size * 1e-15, 1e-15])


def leaf_scaled(tree: RCTree, factor: float) -> RCTree:
    capacitance = tree.capacitance.copy()
    capacitance[-1] *= factor
    return RCTree(tree.names, tree.parent, tree.resistance, capacitance)


# SEED 7
def test_seed_7_gives_the_figure_of_the_brief(seed_7):
    assert 7 in SEEDS
    assert round(seed_7.largest.ratio, 5) == 0.80145
    assert (seed_7.largest.seed, seed_7.largest.tree, seed_7.largest.node) == (7, 477, 161)
    assert [(node.tree, node.node) for node in seed_7.past] == [(477, 161)]
    assert [(node.tree, node.node) for node in seed_7.below_three] == [(477, 161)]
    assert seed_7.trees == 500 and seed_7.nodes == 48160


def test_seed_7_agrees_with_the_d2m_and_elmore_functions(seed_7):
    setting = bounds()["moments"]
    trees = random_trees(setting["random_trees"], setting["nodes"], setting["r_ohm"], setting["c_farad"], 7)
    ratio, tree, node = max(d2m_ratios(trees))
    assert (tree, node) == (seed_7.largest.tree, seed_7.largest.node)
    assert seed_7.largest.ratio == pytest.approx(ratio, rel=1e-12, abs=0)


# HAND CALCULATIONS
def three_sections(r1, r2, r3, c1, c2, c3) -> tuple[float, float]:
    """m1 and m2 at the far node of a three-section line."""
    t1 = r1 * (c1 + c2 + c3)
    t2 = t1 + r2 * (c2 + c3)
    t3 = t2 + r3 * c3
    return -t3, r1 * (c1 * t1 + c2 * t2 + c3 * t3) + r2 * (c2 * t2 + c3 * t3) + r3 * c3 * t3


def test_shrunk_tree_by_hand(seed_7):
    shrunk = seed_7.past_shrunk
    tree = shrunk.tree
    assert tree.size == 4 and tree.parent.tolist() == [-1, 0, 1, 2] and shrunk.node == 3
    resistance, capacitance = tree.resistance[1:].tolist(), tree.capacitance[1:].tolist()
    m1, m2 = three_sections(*resistance, *capacitance)

    assert shrunk.ratio == pytest.approx(LN2 * -m1 / math.sqrt(m2), rel=1e-12, abs=0)
    assert shrunk.spread == pytest.approx((4.0 * m2 - 3.0 * m1 * m1) / (m1 * m1), rel=1e-9, abs=0)
    assert shrunk.ratio == pytest.approx(0.80734, abs=5e-6)
    assert shrunk.ratio > CONJECTURE and shrunk.spread < 0.0

    # a doubled m2 or R and C in each other's places would move the ratio far outside the tolerance
    assert abs(LN2 * -m1 / math.sqrt(2.0 * m2) / shrunk.ratio - 1.0) > 0.2
    swapped_m1, swapped_m2 = three_sections(*[value * 1e-18 for value in capacitance],
                                            *[value * 1e-18 for value in resistance])
    assert abs(LN2 * -swapped_m1 / math.sqrt(swapped_m2) / shrunk.ratio - 1.0) > 0.1


def test_planted_doubled_m2_misses_the_hand_figure(seed_7, monkeypatch):
    tree = seed_7.past_shrunk.tree
    m1, m2 = three_sections(*tree.resistance[1:].tolist(), *tree.capacitance[1:].tolist())

    def doubled(tree, order):
        values = moments(tree, order)
        values[2] *= 2.0
        return values

    monkeypatch.setattr(conjecture, "moments", doubled)
    assert node_figures(tree)[0][-1] != pytest.approx(LN2 * -m1 / math.sqrt(m2), rel=1e-3, abs=0)


def test_two_section_line_by_hand():
    # in R1 = 1 kohm, C2 = 1 fF units, with R2 = C1 = x: m1 = -(2x + 1), m2 = (3x + 1)(x + 1)
    x = 2000.0
    unit = 1e3 * 1e-15
    ratio, spread = node_figures(two_sections(x))
    assert ratio[1] == pytest.approx(LN2 * (2 * x + 1) / math.sqrt((3 * x + 1) * (x + 1)), rel=1e-12, abs=0)
    m1, m2 = -(2 * x + 1) * unit, (3 * x + 1) * (x + 1) * unit**2
    assert spread[1] == pytest.approx((4 * m2 - 3 * m1 * m1) / (m1 * m1), rel=1e-9, abs=0)

    # 4 m2 - 3 m1^2 = (1 + 2 c + 2 r + (c - r)^2) in those units, never below zero
    assert spread[1] * (2 * x + 1) ** 2 == pytest.approx(1 + 4 * x, rel=1e-9, abs=0)
    assert ratio[1] > CONJECTURE and not is_below_three(two_sections(x))

    # and with unequal ratios, 4 m2 - 3 m1^2 = (R1 C2)^2 (1 + 2 c + 2 r + (c - r)^2)
    r1, r2, c1, c2 = 3e3, 45e3, 70e-15, 2e-15
    c, r = c1 / c2, r2 / r1
    m1 = -(r1 * (c1 + c2) + r2 * c2)
    m2 = r1 * c1 * r1 * (c1 + c2) + (r1 + r2) * c2 * -m1
    spread = node_figures(line([r1, r2], [c1, c2]))[1][1]
    assert spread * m1 * m1 == pytest.approx((r1 * c2) ** 2 * (1 + 2 * c + 2 * r + (c - r) ** 2), rel=1e-9, abs=0)
    assert spread == pytest.approx((4 * m2 - 3 * m1 * m1) / (m1 * m1), rel=1e-9, abs=0)


# MOVES
def test_merge_adds_c_to_the_parent_and_r_in_series():
    tree = RCTree(("in", "a", "b", "c"), [-1, 0, 1, 1], [0.0, 1e3, 2e3, 3e3], [1e-15, 2e-15, 3e-15, 4e-15])
    merged = without(tree, 1, merge=True)
    assert merged.names == ("in", "b", "c")
    assert merged.parent.tolist() == [-1, 0, 0]
    assert merged.resistance.tolist() == [0.0, 3e3, 4e3]
    assert merged.capacitance.tolist() == pytest.approx([3e-15, 3e-15, 4e-15], rel=1e-15, abs=0)

    removed = without(tree, 2, merge=False)
    assert removed.names == ("in", "a", "c") and removed.parent.tolist() == [-1, 0, 1]
    assert removed.capacitance.tolist() == [1e-15, 2e-15, 4e-15]
    with pytest.raises(ConjectureError, match="children"):
        without(tree, 1, merge=False)
    with pytest.raises(ConjectureError, match="not a node after the root"):
        without(tree, 0, merge=True)


def test_moves_come_in_a_fixed_order():
    tree = RCTree(("in", "a", "b"), [-1, 0, 1], [0.0, 1e3, 2e3], [0.0, 1e-15, 1e-15])
    names = [smaller.names for smaller in smaller_trees(tree)]
    assert names == [("in", "a"), ("in", "a"), ("in", "b")]
    assert [smaller.capacitance[-1] for smaller in smaller_trees(tree)][:2] == [2e-15, 1e-15]


# SHRINK STOPS
def test_no_move_keeps_the_shrunk_tree_above_the_bound(seed_7):
    shrunk = seed_7.past_shrunk
    assert is_past(shrunk.tree, CONJECTURE)
    smaller = list(smaller_trees(shrunk.tree))
    assert len(smaller) == 4
    for tree in smaller:
        assert node_figures(tree)[0].max() <= CONJECTURE


def test_no_move_keeps_4_m2_below_3_m1_squared(seed_7):
    shrunk = seed_7.below_three_shrunk
    assert is_below_three(shrunk.tree)
    for tree in smaller_trees(shrunk.tree):
        assert node_figures(tree)[1].min() >= 0.0


def test_shrink_of_a_tree_without_the_property_fails():
    with pytest.raises(ConjectureError, match="does not have the property"):
        shrink(two_sections(1.0), lambda tree: is_past(tree, CONJECTURE))


# JUST PAST AND JUST BELOW
def test_two_section_line_just_past_and_just_below_the_bound():
    size = brentq(lambda x: node_figures(two_sections(x))[0][1] - CONJECTURE, 100.0, 1e5, xtol=1e-9)
    above, below = two_sections(size * 1.0001), two_sections(size / 1.0001)
    assert 0.0 < node_figures(above)[0][1] - CONJECTURE < 1e-7
    assert 0.0 < CONJECTURE - node_figures(below)[0][1] < 1e-7

    past = scan([(1, [above])])
    assert [(node.tree, node.node) for node in past.past] == [(0, 2)]
    assert past.past_shrunk.tree.size == 3 and past.past_shrunk.moves == 0
    assert past.below_three == () and past.below_three_shrunk is None

    short = scan([(1, [below])])
    assert short.past == () and short.past_shrunk is None
    assert short.largest.ratio < CONJECTURE
    assert "No node lies above 0.8003" in conjecture_section(short)


def test_three_section_line_just_past_and_just_below_3_m1_squared(seed_7):
    tree = seed_7.below_three_shrunk.tree
    factor = brentq(lambda k: node_figures(leaf_scaled(tree, k))[1][-1], 0.5, 1.0, xtol=1e-12)
    inside, outside = leaf_scaled(tree, factor * (1 + 1e-6)), leaf_scaled(tree, factor * (1 - 1e-6))
    assert -1e-6 < node_figures(inside)[1][-1] < 0.0 < node_figures(outside)[1][-1] < 1e-6
    assert is_below_three(inside) and not is_below_three(outside)
    assert [node.node for node in scan([(1, [inside])]).below_three] == [3]
    assert scan([(1, [outside])]).below_three == ()

    # the same crossing seen as D2M over Elmore
    assert node_figures(inside)[0][-1] > EQUALITY_RATIO > node_figures(outside)[0][-1]


# LARGEST
def test_largest_is_picked_from_unequal_values_in_both_orders():
    low = Node(1, 0, 2, 0.7901, 0.1)
    high = Node(2, 5, 9, 0.8012, -0.01)
    assert largest([low, high]) is high and largest([high, low]) is high
    assert least_spread([low, high]) is high and least_spread([high, low]) is high
    with pytest.raises(ConjectureError, match="no node"):
        largest([])


def test_scan_picks_the_largest_tree_in_both_orders():
    low, high = two_sections(10.0), two_sections(3000.0)
    forward = scan([(1, [low, high])])
    backward = scan([(1, [high, low])])
    assert (forward.largest.tree, forward.largest.node) == (1, 2)
    assert (backward.largest.tree, backward.largest.node) == (0, 2)
    assert forward.largest.ratio == backward.largest.ratio > CONJECTURE
    across = scan([(4, [low]), (9, [high])]), scan([(9, [high]), (4, [low])])
    assert [result.largest.seed for result in across] == [9, 9]


# GARBLED INPUT
def test_tree_with_a_negative_resistance_fails():
    with pytest.raises(TreeError, match="resistance"):
        RCTree(("in", "a"), [-1, 0], [0.0, -1e3], [0.0, 1e-15])

    # a tree whose array is swapped after it was built
    tree = two_sections(10.0)
    object.__setattr__(tree, "resistance", np.array([0.0, 1e3, -1e4]))
    with pytest.raises(ConjectureError, match="resistance"):
        scan([(1, [tree])])
    with pytest.raises(ConjectureError, match="r_ohm starts at -1000.0"):
        search(seeds=(7,), setting={**bounds()["moments"], "r_ohm": [-1000.0, 20000.0]})


@pytest.mark.parametrize("bound", ["fast", None, True, math.nan, math.inf, 0.0, -0.8])
def test_bound_that_is_not_a_number_fails(bound):
    with pytest.raises(ConjectureError, match="bound"):
        scan([(1, [two_sections(10.0)])], bound)
    with pytest.raises(ConjectureError, match="bound"):
        is_past(two_sections(10.0), bound)


@pytest.mark.parametrize("seeds, message", [((), "no seed"), ((7, 7), "repeated"), ((-1,), "seed -1"),
                                            ((True,), "seed True"), (("7",), "seed '7'")])
def test_garbled_seeds_fail(seeds, message):
    with pytest.raises(ConjectureError, match=message):
        search(seeds=seeds)


def test_setting_without_a_value_and_a_tree_that_is_not_a_tree_fail():
    setting = dict(bounds()["moments"])
    del setting["c_farad"]
    with pytest.raises(ConjectureError, match="c_farad"):
        search(seeds=(7,), setting=setting)
    with pytest.raises(ConjectureError, match="RCTree"):
        scan([(1, [[(0, 1e3, 1e-15)]])])
    with pytest.raises(ConjectureError, match="no node beyond a root"):
        scan([(1, [RCTree(("in",), [-1], [0.0], [1e-15])])])


def test_tree_without_capacitance_fails():
    tree = line([1e3, 1e3], [0.0, 0.0])
    with pytest.raises(ConjectureError, match="m1 = 0.0"):
        node_figures(tree)


# REPORT
def test_section_holds_both_questions_apart(seed_7):
    text = conjecture_section(seed_7)
    assert text.startswith("## D2M over Elmore beside the paper's 0.8003\n")
    assert "0.80145, at node n161 of tree 477 of seed 7" in text
    assert "above the paper's conjectured bound of 0.8003 at 1 node, and 4 m2 < 3 m1^2 holds at 1 node" in text
    assert ("### Fewest nodes the shrink reaches above 0.8003" in text
            and "### Fewest nodes the shrink reaches with 4 m2 < 3 m1^2" in text)
    assert "| n133 | n26 | 65656.4 | 34.114 | 0.80734 | -0.05150 |" in text
    assert text.count("| in | | | 959.758 | | |") == 2


def test_a_two_section_line_passes_the_bound_without_4_m2_below_3_m1_squared():
    # by hand for 10 ohm, 30 fF then 30 kohm, 0.01 fF: m1 = -(10 * 30.01 fF + 30k * 0.01 fF) = -0.6001 ps,
    # m2 = 10 * (30 fF * 0.3001 ps + 0.01 fF * 0.6001 ps) + 30k * 0.01 fF * 0.6001 ps
    m1 = -(10 * 30.01e-15 + 30e3 * 0.01e-15)
    m2 = 10 * (30e-15 * 10 * 30.01e-15 + 0.01e-15 * -m1) + 30e3 * 0.01e-15 * -m1
    ratio, spread = conjecture.node_figures(conjecture.two_section_line())
    assert ratio[-1] == pytest.approx(math.log(2) * m1 * m1 / math.sqrt(m2) / -m1, rel=1e-12, abs=0)
    assert ratio[-1] > conjecture.CONJECTURE and spread[-1] > 0.0
    assert "0.80033 at the far node" in conjecture.conjecture_section(conjecture.search(seeds=(7,)))
