import numpy as np
import pytest

from retrace_rc.project import bounds
from retrace_rc.wires.generators import random_lines, random_trees

NODES = (2, 30)
R_OHM = (1000.0, 20000.0)
C_FARAD = (1e-15, 20e-15)


def inside(values, span):
    return bool(np.all(values >= span[0]) and np.all(values <= span[1]))


# SEEDS
def test_same_seed_gives_same_trees_and_another_seed_others():
    first = random_trees(20, NODES, R_OHM, C_FARAD, seed=7)
    again = random_trees(20, NODES, R_OHM, C_FARAD, seed=7)
    other = random_trees(20, NODES, R_OHM, C_FARAD, seed=8)
    assert first == again
    assert first != other
    assert sum(tree == changed for tree, changed in zip(first, other)) == 0


def test_same_seed_gives_same_lines_and_another_seed_others():
    first = random_lines(10, 10, R_OHM, C_FARAD, seed=7)
    assert first == random_lines(10, 10, R_OHM, C_FARAD, seed=7)
    assert sum(line == changed for line, changed in zip(first, random_lines(10, 10, R_OHM, C_FARAD, seed=8))) == 0


# RANGES
def test_trees_stay_inside_their_ranges():
    trees = random_trees(200, NODES, R_OHM, C_FARAD, seed=11)
    for tree in trees:
        assert NODES[0] <= tree.size <= NODES[1]
        assert tree.parent[0] == -1 and tree.resistance[0] == 0.0
        assert all(0 <= tree.parent[index] < index for index in range(1, tree.size))
        assert inside(tree.resistance[1:], R_OHM)
        assert inside(tree.capacitance, C_FARAD)
        assert tree.names[0] == "in"


def test_sizes_reach_both_ends_of_the_moment_study_range():
    setting = bounds()["moments"]
    trees = random_trees(setting["random_trees"], setting["nodes"], setting["r_ohm"], setting["c_farad"],
                         setting["seed"])
    sizes = [tree.size for tree in trees]
    assert len(trees) == setting["random_trees"]
    assert min(sizes) == setting["nodes"][0] and max(sizes) == setting["nodes"][1]
    assert inside(np.concatenate([tree.resistance[1:] for tree in trees]), setting["r_ohm"])
    assert inside(np.concatenate([tree.capacitance for tree in trees]), setting["c_farad"])


def test_a_single_size_gives_that_size():
    assert {tree.size for tree in random_trees(5, (4, 4), R_OHM, C_FARAD, seed=3)} == {4}


def test_lines_have_exactly_their_sections():
    for segments in (1, 10):
        for line in random_lines(20, segments, R_OHM, C_FARAD, seed=5):
            assert line.size == segments + 1
            assert list(line.parent) == list(range(-1, segments))
            assert line.names == ("in",) + tuple(f"n{k}" for k in range(1, segments + 1))
            assert inside(line.resistance[1:], R_OHM)
            assert inside(line.capacitance[1:], C_FARAD)


# BAD ARGUMENTS
@pytest.mark.parametrize("nodes, r_ohm, c_farad", [
    ((31, 30), R_OHM, C_FARAD),
    (NODES, (20000.0, 19999.0), C_FARAD),
    (NODES, R_OHM, (2e-15, 1e-15)),
])
def test_range_running_downwards_fails(nodes, r_ohm, c_farad):
    with pytest.raises(ValueError, match="low must not exceed high"):
        random_trees(3, nodes, r_ohm, c_farad, seed=1)


@pytest.mark.parametrize("r_ohm, c_farad", [((2.0, 1.0), C_FARAD), (R_OHM, (2e-15, 1e-15))])
def test_line_range_running_downwards_fails(r_ohm, c_farad):
    with pytest.raises(ValueError, match="low must not exceed high"):
        random_lines(3, 10, r_ohm, c_farad, seed=1)


@pytest.mark.parametrize("count", [0, -1, 2.5, None])
def test_count_below_one_or_not_whole_fails(count):
    with pytest.raises(ValueError, match="count"):
        random_trees(count, NODES, R_OHM, C_FARAD, seed=1)
    with pytest.raises(ValueError, match="count"):
        random_lines(count, 10, R_OHM, C_FARAD, seed=1)


def test_no_section_fails():
    with pytest.raises(ValueError, match="segments"):
        random_lines(3, 0, R_OHM, C_FARAD, seed=1)


@pytest.mark.parametrize("nodes, r_ohm, c_farad", [
    ((0, 5), R_OHM, C_FARAD),
    ((2.5, 5), R_OHM, C_FARAD),
    (NODES, (0.0, 10.0), C_FARAD),
    (NODES, R_OHM, (-1e-15, 1e-15)),
    (NODES, (1000.0, float("inf")), C_FARAD),
    (NODES, R_OHM, (1e-15,)),
    (NODES, R_OHM, "low high"),
])
def test_garbled_range_fails(nodes, r_ohm, c_farad):
    with pytest.raises(ValueError):
        random_trees(3, nodes, r_ohm, c_farad, seed=1)
