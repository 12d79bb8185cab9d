import math
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

from retrace_rc.project import bounds, root
from retrace_rc.wires.generators import random_trees
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import RCTree, TreeError

CONJECTURE = 0.8003                      # the two-moment (D2M) paper, section 3
EQUALITY_RATIO = 2.0 * math.log(2.0) / math.sqrt(3.0)  # D2M over Elmore where 4 m2 = 3 m1^2
SEEDS = tuple(range(1, 101))


class ConjectureError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    seed: int
    tree: int
    node: int
    ratio: float                         # D2M over Elmore
    spread: float                        # (4 m2 - 3 m1^2) / m1^2


@dataclass(frozen=True)
class Shrunk:
    start: Node
    tree: RCTree
    node: int
    ratio: float
    spread: float
    moves: int


@dataclass(frozen=True)
class Search:
    seeds: tuple[int, ...]
    setting: dict
    bound: float
    trees: int
    nodes: int
    largest: Node
    past: tuple[Node, ...]               # ratio above the bound
    below_three: tuple[Node, ...]        # 4 m2 < 3 m1^2
    past_shrunk: Shrunk | None
    below_three_shrunk: Shrunk | None


# CHECKS
def _bound(value) -> float:
    if isinstance(value, bool):
        raise ConjectureError(f"bound is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ConjectureError(f"bound is {value!r}, not a number") from None
    if not (math.isfinite(number) and number > 0.0):
        raise ConjectureError(f"bound is {number!r}; it must be finite and above zero")
    return number


def _checked(tree) -> RCTree:
    if not isinstance(tree, RCTree):
        raise ConjectureError(f"the search needs an RCTree, not {type(tree).__name__}")

    # RCTree checks its values when built, but the arrays can still be swapped afterwards
    resistance, capacitance = np.asarray(tree.resistance[1:]), np.asarray(tree.capacitance)
    if not (np.all(np.isfinite(resistance) & (resistance > 0.0))
            and np.all(np.isfinite(capacitance) & (capacitance >= 0.0))):
        raise ConjectureError(f"the tree rooted at {tree.names[0]} has a resistance that is not above zero or a "
                              f"capacitance below zero")
    return tree


def _seeds(seeds) -> tuple[int, ...]:
    seeds = tuple(seeds)
    if not seeds:
        raise ConjectureError("no seed to search")
    for seed in seeds:
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
            raise ConjectureError(f"seed {seed!r} is not a whole number of at least 0")
    if len(set(seeds)) != len(seeds):
        raise ConjectureError("a seed is repeated")
    return tuple(int(seed) for seed in seeds)


# NODE FIGURES
def node_figures(tree: RCTree) -> tuple[np.ndarray, np.ndarray]:
    """D2M over Elmore and (4 m2 - 3 m1^2) / m1^2 at every node after the root, in tree order."""
    tree = _checked(tree)
    values = moments(tree, 2)
    m1, m2 = values[1, 1:], values[2, 1:]
    wrong = np.flatnonzero(~(np.isfinite(m1) & np.isfinite(m2) & (m1 < 0.0) & (m2 > 0.0)))
    if wrong.size:
        offset = int(wrong[0])
        raise ConjectureError(f"node {tree.names[offset + 1]} has m1 = {float(m1[offset])!r} s and m2 = "
                              f"{float(m2[offset])!r} s^2; D2M needs m1 below zero and m2 above zero")
    ratio = math.log(2.0) * -m1 / np.sqrt(m2)
    spread = (4.0 * m2 - 3.0 * m1 * m1) / (m1 * m1)
    return ratio, spread


def largest(nodes) -> Node:
    """The node of the largest ratio; of equal ratios, the first."""
    nodes = list(nodes)
    if not nodes:
        raise ConjectureError("no node to pick the largest D2M over Elmore from")
    best = nodes[0]
    for node in nodes[1:]:
        if node.ratio > best.ratio:
            best = node
    return best


def least_spread(nodes) -> Node:
    """The node of the least (4 m2 - 3 m1^2) / m1^2; of equal values, the first."""
    nodes = list(nodes)
    if not nodes:
        raise ConjectureError("no node to pick the least 4 m2 - 3 m1^2 from")
    best = nodes[0]
    for node in nodes[1:]:
        if node.spread < best.spread:
            best = node
    return best


# SHRINK
def without(tree: RCTree, node: int, merge: bool) -> RCTree:
    """The tree less one node. A merge adds the node's C to its parent and hangs its children from the parent
    through the sum of the two resistances. Otherwise the node must be a leaf and goes with its C."""
    tree = _checked(tree)
    if isinstance(node, bool) or not isinstance(node, (int, np.integer)) or not 0 < node < tree.size:
        raise ConjectureError(f"node {node!r} is not a node after the root of a tree of {tree.size} nodes")
    parent = tree.parent.tolist()
    resistance = tree.resistance.tolist()
    capacitance = tree.capacitance.tolist()
    above = parent[node]
    children = [index for index in range(node + 1, tree.size) if parent[index] == node]
    if merge:
        capacitance[above] += capacitance[node]
        for child in children:
            parent[child] = above
            resistance[child] += resistance[node]
    elif children:
        raise ConjectureError(f"node {tree.names[node]} has children, so it can only be merged into its parent")

    kept = [index for index in range(tree.size) if index != node]
    return RCTree(names=tuple(tree.names[index] for index in kept),
                  parent=np.array([parent[index] - (parent[index] > node) for index in kept]),
                  resistance=np.array([resistance[index] for index in kept]),
                  capacitance=np.array([capacitance[index] for index in kept]))


def smaller_trees(tree: RCTree):
    """Every tree one node smaller, in the order the shrink tries them: from the last node back to the first,
    the merge into the parent and then, for a leaf, the removal."""
    tree = _checked(tree)
    children = tree.children()
    for node in range(tree.size - 1, 0, -1):
        yield without(tree, node, merge=True)
        if not children[node]:
            yield without(tree, node, merge=False)


def is_past(tree: RCTree, bound) -> bool:
    bound = _bound(bound)
    ratio, _ = node_figures(tree)
    return bool(ratio.size and ratio.max() > bound)


def is_below_three(tree: RCTree) -> bool:
    _, spread = node_figures(tree)
    return bool(spread.size and spread.min() < 0.0)


def shrink(tree: RCTree, keeps) -> tuple[RCTree, int]:
    """Take the first smaller tree that keeps the property, and again, until none does. Returns the tree and
    the number of moves."""
    tree = _checked(tree)
    if not keeps(tree):
        raise ConjectureError(f"the tree rooted at {tree.names[0]} does not have the property to keep")
    moves = 0
    while True:
        for smaller in smaller_trees(tree):
            if keeps(smaller):
                tree, moves = smaller, moves + 1
                break
        else:
            return tree, moves


def _shrunk(start: Node, tree: RCTree, keeps, pick) -> Shrunk:
    small, moves = shrink(tree, keeps)
    ratio, spread = node_figures(small)
    offset = pick(ratio, spread)
    return Shrunk(start, small, offset + 1, float(ratio[offset]), float(spread[offset]), moves)


# SEARCH
def scan(groups, bound=CONJECTURE, setting=None) -> Search:
    """groups are (seed, trees) pairs, and the tree number counts within its seed. setting only names the
    generator's values in the report."""
    bound = _bound(bound)
    seeds, count, total = [], 0, 0
    every, past, below_three, held = [], [], [], {}
    for seed, trees in groups:
        seeds.append(seed)
        for number, tree in enumerate(trees):
            count += 1
            ratio, spread = node_figures(tree)
            total += ratio.size
            if not ratio.size:
                continue
            top = int(np.argmax(ratio))
            every.append(Node(seed, number, top + 1, float(ratio[top]), float(spread[top])))
            above = [Node(seed, number, offset + 1, float(ratio[offset]), float(spread[offset]))
                     for offset in np.flatnonzero(ratio > bound)]
            below = [Node(seed, number, offset + 1, float(ratio[offset]), float(spread[offset]))
                     for offset in np.flatnonzero(spread < 0.0)]
            if above or below:
                held[(seed, number)] = tree
            past += above
            below_three += below
    seeds = _seeds(seeds)
    if not every:
        raise ConjectureError("no node beyond a root in the trees, so there is no D2M over Elmore")

    # SHRINKS
    past_shrunk = below_three_shrunk = None
    if past:
        start = largest(past)
        past_shrunk = _shrunk(start, held[(start.seed, start.tree)], lambda tree: is_past(tree, bound),
                              lambda ratio, spread: int(np.argmax(ratio)))
    if below_three:
        start = least_spread(below_three)
        below_three_shrunk = _shrunk(start, held[(start.seed, start.tree)], is_below_three,
                                     lambda ratio, spread: int(np.argmin(spread)))
    return Search(seeds, dict(setting or {}), bound, count, total, largest(every), tuple(past), tuple(below_three),
                  past_shrunk, below_three_shrunk)


def search(seeds=SEEDS, bound=CONJECTURE, setting=None) -> Search:
    """Random trees of the moment gate's setting, one set a seed."""
    seeds = _seeds(seeds)
    if setting is None:
        setting = bounds()["moments"]
    try:
        values = {key: setting[key] for key in ("random_trees", "nodes", "r_ohm", "c_farad")}
    except KeyError as error:
        raise ConjectureError(f"the tree setting has no {error.args[0]}") from None
    groups = ((seed, random_trees(values["random_trees"], values["nodes"], values["r_ohm"], values["c_farad"],
                                  seed)) for seed in seeds)
    try:
        return scan(groups, bound, values)
    except (TreeError, ValueError) as error:
        raise ConjectureError(str(error)) from None


# REPORT
def _count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _tree_table(shrunk: Shrunk) -> list[str]:
    tree = shrunk.tree
    ratio, spread = node_figures(tree)
    lines = ["| node | parent | R (ohm) | C (fF) | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |",
             "|---|---|---|---|---|---|",
             f"| {tree.names[0]} | | | {tree.capacitance[0] * 1e15:.3f} | | |"]
    for index in range(1, tree.size):
        lines.append(f"| {tree.names[index]} | {tree.names[tree.parent[index]]} | {tree.resistance[index]:.1f} | "
                     f"{tree.capacitance[index] * 1e15:.3f} | {ratio[index - 1]:.5f} | {spread[index - 1]:+.5f} |")
    return lines


def _shrunk_text(shrunk: Shrunk | None, absent: str) -> list[str]:
    if shrunk is None:
        return [absent]
    start, tree = shrunk.start, shrunk.tree
    return [f"Tree {start.tree} of seed {start.seed}, the tree of node n{start.node}, shrinks in "
            f"{_count(shrunk.moves, 'move')} to {tree.size} nodes. Node {tree.names[shrunk.node]} then has D2M over "
            f"Elmore {shrunk.ratio:.5f} and (4 m2 - 3 m1^2) / m1^2 {shrunk.spread:+.5f}, and no single further "
            f"move keeps the property.", ""] + _tree_table(shrunk)


def conjecture_section(result: Search) -> str:
    setting, seeds = result.setting, result.seeds
    if seeds == tuple(range(seeds[0], seeds[-1] + 1)) and len(seeds) > 1:
        span = f"seeds {seeds[0]} to {seeds[-1]}"
    else:
        span = f"{'seed' if len(seeds) == 1 else 'seeds'} {', '.join(str(seed) for seed in seeds)}"
    if setting:
        trees = (f" of the moment gate ({setting['random_trees']} trees a seed of {setting['nodes'][0]} to "
                 f"{setting['nodes'][1]} nodes, R from {setting['r_ohm'][0]:g} to {setting['r_ohm'][1]:g} ohm, C "
                 f"from {setting['c_farad'][0] * 1e15:g} to {setting['c_farad'][1] * 1e15:g} fF)")
    else:
        trees = ""
    largest = result.largest
    lines = [
        f"## D2M over Elmore beside the paper's {CONJECTURE}",
        "",
        f"We searched the random trees{trees} of {span}, {result.trees} trees with {result.nodes} nodes after "
        f"the root. The largest D2M over Elmore is {largest.ratio:.5f}, at node n{largest.node} of tree "
        f"{largest.tree} of seed {largest.seed}. The ratio is above the paper's conjectured bound of "
        f"{result.bound:g} at {_count(len(result.past), 'node')}, and 4 m2 < 3 m1^2 holds at "
        f"{_count(len(result.below_three), 'node')}. These are two questions, because a ratio above "
        f"{result.bound:g} gives 4 m2 < 3 m1^2 only "
        f"when it is also above 2 ln 2 / sqrt(3) = {EQUALITY_RATIO:.6f}.",
        "",
        "A shrink takes the tree of the extreme node and removes one node at a time while the property holds. "
        "It tries the nodes from the last back to the first, and for each the merge into its parent (its C added "
        "to the parent's, its children hung from the parent through the sum of the two resistances) and then, "
        "for a leaf, the removal with its C. The first move that keeps the property is taken and the tries "
        "start again from the last node. The root's C does not enter the moments.",
    ]
    if result.past or result.below_three:
        lines += ["", "| seed | tree | node | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |", "|---|---|---|---|---|"]
        lines += [f"| {node.seed} | {node.tree} | n{node.node} | {node.ratio:.5f} | {node.spread:+.5f} |"
                  for node in sorted(set(result.past) | set(result.below_three),
                                     key=lambda node: (node.seed, node.tree, node.node))]
    lines += ["", f"### Fewest nodes the shrink reaches above {result.bound:g}", ""]
    lines += _shrunk_text(result.past_shrunk, f"No node lies above {result.bound:g}, so no tree was shrunk.")
    lines += ["", "### Fewest nodes the shrink reaches with 4 m2 < 3 m1^2", ""]
    lines += _shrunk_text(result.below_three_shrunk, "No node has 4 m2 < 3 m1^2, so no tree was shrunk.")
    line = two_section_line()
    ratio, spread = node_figures(line)
    lines += ["", "The shrink stops where no single move keeps the property, which need not be the fewest nodes. "
              "A line of two sections, with elements far outside the generator's ranges, passes "
              f"{result.bound:g} and keeps 4 m2 >= 3 m1^2: 10 ohm and 30 fF, then 30 kohm and 0.01 fF, give "
              f"{ratio[-1]:.5f} at the far node with (4 m2 - 3 m1^2) / m1^2 {spread[-1]:+.5f}. A single section "
              "and the near node of two sections have m2 >= m1^2, so three sections are the fewest for "
              "4 m2 < 3 m1^2."]
    return "\n".join(lines) + "\n"


def two_section_line() -> RCTree:
    """A line of two sections whose far node passes 0.8003 with 4 m2 - 3 m1^2 above zero."""
    return RCTree(["in", "n1", "n2"], [-1, 0, 1], [0.0, 10.0, 30e3], [0.0, 30e-15, 0.01e-15])


def main() -> int:
    commit = subprocess.run(["git", "-C", str(root()), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    started = time.perf_counter()
    try:
        result = search()
    except ConjectureError as error:
        print(f"retrace-rc: error: {error}", file=sys.stderr)
        return 2
    print(conjecture_section(result))
    print(f"{len(result.seeds)} seeds in {time.perf_counter() - started:.1f} s at commit {commit}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
