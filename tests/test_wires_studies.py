import numpy as np
import pytest

from retrace_rc.wires import studies
from retrace_rc.wires.mna import Response
from retrace_rc.wires.rc_runs import NodeRun
from retrace_rc.wires.tree import line


def test_statistics_count_values_not_above_zero():
    figures = studies.statistics([2.0, -1.0, 0.0, 3.0])
    assert (figures.mean, figures.minimum, figures.maximum, figures.failures) == (1.0, -1.0, 3.0, 2)
    assert figures.std == pytest.approx(np.std([2.0, -1.0, 0.0, 3.0]), rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_statistics_of_garbled_values_fail(values):
    with pytest.raises(ValueError):
        studies.statistics(values)


@pytest.mark.parametrize("worse", [0, 1])
def test_moment_gate_names_the_worse_tree_in_either_order(monkeypatch, worse):
    trees = [line([1e3, 2e3], [1e-15, 2e-15]), line([3e3, 4e3], [3e-15, 4e-15])]
    real = studies.moments_mna

    def perturbed(tree, order):
        values = real(tree, order)
        factor = 1 + (4e-9 if tree is trees[worse] else 2e-9)
        values[2, 1] *= factor
        return values

    monkeypatch.setattr(studies, "moments_mna", perturbed)
    gate = studies.moment_gate(trees, (1, 2, 3), 1e-9)
    assert not gate.passed
    assert f"tree {worse}, order 2, node 1" in gate.figure


@pytest.mark.parametrize("error, passed", [(0.99e-9, True), (1.01e-9, False)])
def test_moment_gate_just_either_side_of_the_bound(monkeypatch, error, passed):
    trees = [line([1e3, 2e3], [1e-15, 2e-15])]
    real = studies.moments_mna

    def perturbed(tree, order):
        values = real(tree, order)
        values[3, 2] *= 1 + error
        return values

    monkeypatch.setattr(studies, "moments_mna", perturbed)
    assert studies.moment_gate(trees, (1, 2, 3), 1e-9).passed == passed


def test_ramp_study_counts_negative_ramp_d2m_as_failures_and_keeps_them():
    # ten sections of R = C = 1 and a ramp of 550: the ramp D2M is negative at nodes 1 to 5
    tree = line([1.0] * 10, [1.0] * 10)
    response = Response(tree)
    runs = [NodeRun(0, node, 550.0, response.delay(node, ramp_s=550.0), response.slew(node, ramp_s=550.0), "hand")
            for node in range(1, 11)]
    table = studies.ramp_study([tree], runs, 10.0)["table"]
    assert [table[node]["ramp_d2m"].failures for node in range(1, 11)] == [1] * 5 + [0] * 5
    assert table[1]["ramp_d2m"].mean == pytest.approx(-31.7075 / response.delay(1, ramp_s=550.0), rel=1e-4, abs=0)


def test_paper_repeat_ratio_at_one_node_by_hand():
    # one RC section: D2M, DM1, DM2 and scaled Elmore are all tau ln 2, Elmore is tau
    tree = line([10e3], [10e-15])
    tau = 1e-10
    runs = [NodeRun(0, 1, 0.0, tau * np.log(2), tau * np.log(9), "hand")]
    row = studies.paper_repeat([tree], runs)[1]
    assert row["d2m"].mean == pytest.approx(1.0, rel=1e-12, abs=0)
    assert row["dm1"].mean == pytest.approx(1.0, rel=1e-12, abs=0)
    assert row["dm2"].mean == pytest.approx(1.0, rel=1e-12, abs=0)
    assert row["elmore"].mean == pytest.approx(1 / np.log(2), rel=1e-12, abs=0)
