from dataclasses import dataclass, field

import numpy as np

from retrace_rc.project import bounds
from retrace_rc.wires import metrics
from retrace_rc.wires.closed_forms import check_closed_forms
from retrace_rc.wires.generators import random_lines, random_trees
from retrace_rc.wires.mna import Response, moments_mna
from retrace_rc.wires.moments import moments, worst_relative_error
from retrace_rc.wires.rc_runs import compare, run_rc

PAPER_METRICS = ("d2m", "elmore", "dm1", "dm2")


@dataclass
class Gate:
    name: str
    passed: bool
    figure: str
    misses: list = field(default_factory=list)


@dataclass
class Statistics:
    mean: float
    minimum: float
    maximum: float
    std: float
    failures: int = 0                    # values that are not above zero


def statistics(values) -> Statistics:
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("statistics need finite values")
    return Statistics(float(values.mean()), float(values.min()), float(values.max()), float(values.std()),
                      int(np.sum(values <= 0)))


# GATES
def moment_gate(trees, orders, bound) -> Gate:
    worst = (0.0, -1, 0, 0)
    for number, tree in enumerate(trees):
        traversal = moments(tree, max(orders))[list(orders)]
        solved = moments_mna(tree, max(orders))[list(orders)]
        error, row, node = worst_relative_error(traversal, solved)
        if error > worst[0] or worst[1] < 0:
            worst = (error, number, orders[row], node)
    error, number, order, node = worst
    figure = f"largest relative error {error:.2e} (tree {number}, order {order}, node {node}), bound {bound:g}"
    return Gate("moments", error <= bound, figure, [] if error <= bound else [figure])


def d2m_gate(trees, bound) -> tuple[Gate, tuple]:
    ratios = metrics.d2m_ratios(trees)
    misses = metrics.d2m_bound_misses(ratios, bound)
    largest = max(ratios)
    figure = (f"largest D2M over Elmore {largest[0]:.4f} (tree {largest[1]}, node {largest[2]}), bound {bound}; "
              f"the paper's conjectured bound is 0.8003")
    return Gate("d2m_bound", not misses, figure, [f"tree {tree}, node {node}: {ratio:.5f}"
                                                  for ratio, tree, node in misses]), largest


def rc_gate(runs, responses) -> Gate:
    misses = compare(runs, responses)
    limits = bounds()["rc_runs"]
    figure = (f"{len(runs)} nodes, {len(misses)} outside {limits['error_pct']}% or {limits['error_ps']} ps "
              f"of the exact response")
    return Gate("rc_runs", not misses, figure, [
        f"tree {miss.tree}, node {miss.node}, {miss.figure}: ngspice {miss.ngspice * 1e12:.4f} ps, "
        f"exact {miss.exact * 1e12:.4f} ps" for miss in misses])


# STUDIES
def paper_repeat(lines, runs):
    """Ratio of each step metric to the ngspice delay, by node position along the line."""
    delays = {(run.tree, run.node): run.delay for run in runs}
    table = {}
    for node in range(1, lines[0].size):
        ratios = {name: [] for name in PAPER_METRICS}
        for number, line in enumerate(lines):
            m = moments(line, 2)
            for name in PAPER_METRICS:
                value = metrics.METRICS[name](m[1, node]) if name == "elmore" else \
                    metrics.METRICS[name](m[1, node], m[2, node])
                ratios[name].append(value / delays[(number, node)])
        table[node] = {name: statistics(values) for name, values in ratios.items()}
    return table


def ramp_study(lines, runs, multiple):
    """Ratio of the ramp D2M to the ngspice delay and of the single-pole slew of the ramp moments to the
    ngspice slew, by node. A ramp D2M that is not above zero counts as a failure and stays in the figures."""
    measured = {(run.tree, run.node): run for run in runs}
    table = {}
    for node in range(1, lines[0].size):
        delay_ratios, slew_ratios = [], []
        for number, line in enumerate(lines):
            m = moments(line, 2)
            run = measured[(number, node)]
            delay_ratios.append(metrics.ramp_d2m(m[1, node], m[2, node], run.ramp_s) / run.delay)
            slew_ratios.append(metrics.slew(*metrics.ramp_moments(m[1, node], m[2, node], run.ramp_s)) / run.slew)
        table[node] = {"ramp_d2m": statistics(delay_ratios), "slew": statistics(slew_ratios)}
    return {"multiple": multiple, "table": table}


def run_all(pool, progress=print, design_trees=()) -> dict:
    """design_trees are (name, tree) pairs of routed design nets, which join the random trees in the moment and
    D2M-bound gates."""
    limits = bounds()

    # CLOSED FORMS
    closed = check_closed_forms(limits["closed_forms"]["relative_error"])
    gates = [Gate("closed_forms", not closed, f"{len(closed)} values outside "
                  f"{limits['closed_forms']['relative_error']:g} relative", closed)]
    progress(f"closed forms: {'pass' if not closed else 'FAIL'}")

    # MOMENTS AND D2M BOUND
    setting = limits["moments"]
    trees = random_trees(setting["random_trees"], setting["nodes"], setting["r_ohm"], setting["c_farad"],
                         setting["seed"])
    trees += [tree for _, tree in design_trees]
    gates.append(moment_gate(trees, tuple(setting["orders"]), setting["relative_error"]))
    progress(f"moments: {gates[-1].figure}")
    bound_gate, largest = d2m_gate(trees, limits["d2m"]["elmore_ratio_max"])
    gates.append(bound_gate)
    progress(f"d2m bound: {bound_gate.figure}")

    # NGSPICE RUNS OF THE LINES
    paper = limits["paper"]
    lines = random_lines(paper["lines"], paper["segments"], paper["r_ohm"], paper["c_farad"], paper["seed"])
    responses = [Response(line) for line in lines]
    step_runs = run_rc(pool, lines, [0.0] * len(lines), responses, name="paper")
    progress(f"paper repeat: {len(step_runs)} nodes simulated")
    far_elmore = [-moments(line, 1)[1, -1] for line in lines]
    ramp_runs = []
    for k, multiple in enumerate(paper["ramp_elmore_multiples"]):
        ramp_runs.append((multiple, run_rc(pool, lines, [multiple * value for value in far_elmore], responses,
                                           name=f"ramp{k}")))
        progress(f"ramp study at {multiple} times the far-end Elmore delay: {len(ramp_runs[-1][1])} nodes simulated")
    gates.append(rc_gate(step_runs + [run for _, runs in ramp_runs for run in runs], responses))
    progress(f"rc runs: {gates[-1].figure}")

    return {
        "gates": gates,
        "largest_d2m_ratio": largest,
        "paper": paper_repeat(lines, step_runs),
        "ramps": [ramp_study(lines, runs, multiple) for multiple, runs in ramp_runs],
        "trees": len(trees),
        "design_trees": [name for name, _ in design_trees],
        "lines": len(lines),
    }


def failed(results) -> list[Gate]:
    return [gate for gate in results["gates"] if not gate.passed]
