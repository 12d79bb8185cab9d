import math
from dataclasses import dataclass
from typing import NamedTuple, Sequence

from retrace_rc.project import bounds
from retrace_rc.spice.decks import fill
from retrace_rc.spice.pool import Deck
from retrace_rc.wires.mna import Response
from retrace_rc.wires.tree import RCTree

STEP_RAMP_SHARE = 1e-4                   # a step's ramp is at most this share of the run
STEP_DELAY_SHARE = 0.01                  # and at most this share of its tree's least step delay
RUN_DELAYS = 20                          # run length in largest 50% delays, after the largest ramp
DECK_SPREAD = 4.0                        # largest delays in one deck, greatest over least
DECK_NODES = 400                         # measured nodes in one deck
GRID_GROWTH = 1.05                       # breakpoints a twentieth of the elapsed time apart
GRID_START_SHARE = 0.05                  # first breakpoint, as a share of the deck's least ramp
GRID_PAIRS_PER_LINE = 6
FIELDS = ("id", "tree", "node", "delay", "slew")


class RCRunError(Exception):
    pass


@dataclass(frozen=True)
class NodeRun:
    tree: int                            # index into the trees given to run_rc
    node: int                            # node index in that tree
    ramp_s: float                        # input ramp as simulated, the short ramp of a step included
    delay: float                         # 50% crossing less the input's 50% time
    slew: float                          # 10% to 90%
    deck: str


class DeckPlan(NamedTuple):
    members: list[int]                   # indices into the trees given to run_rc
    ramps: list[float]                   # input ramp of each member as simulated
    stop: float


class Miss(NamedTuple):
    tree: int
    node: int
    figure: str                          # delay or slew
    ngspice: float
    exact: float
    error: float                         # ngspice less exact, in seconds


def _number(value: float) -> str:
    return f"{value:.12e}"


def step_ramp(step_delays: Sequence[float], stop_s: float) -> float:
    """Ramp that stands in for a step: a hundredth of the tree's least step delay, and no more than a
    ten-thousandth of the run."""
    if not step_delays:
        raise RCRunError("a step ramp needs the step delays of its tree")
    least = min(step_delays)
    if not (math.isfinite(least) and least > 0):
        raise RCRunError(f"least step delay {least!r} s must be finite and above zero")
    if not (math.isfinite(stop_s) and stop_s > 0):
        raise RCRunError(f"run length {stop_s!r} s must be finite and above zero")
    return min(STEP_DELAY_SHARE * least, STEP_RAMP_SHARE * stop_s)


def _check_ramps(ramps: Sequence[float], stop_s: float) -> None:
    if not (math.isfinite(stop_s) and stop_s > 0):
        raise RCRunError(f"run length {stop_s!r} s must be finite and above zero")
    for number, ramp in enumerate(ramps):
        if not (math.isfinite(ramp) and ramp > 0):
            raise RCRunError(f"tree {number}: ramp {ramp!r} s must be finite and above zero")
        if ramp >= stop_s:
            raise RCRunError(f"tree {number}: ramp {ramp!r} s does not end inside the run of {stop_s!r} s")


def _measured(tree: RCTree) -> list[int]:
    if tree.size < 2:
        raise RCRunError(f"a tree of {tree.size} node has nothing to measure")
    return list(range(1, tree.size))


# DECK WRITER
def _grid(ramp: float, stop: float) -> str:
    """Breakpoint source on a node of its own, so no tree sees it.

    A maximum step of a thousandth of the run alone left the early crossings of nodes next to the root up to 8 times
    the bound off, because meas interpolates linearly between time points. ngspice lands a time point on every
    breakpoint, so a geometric grid keeps the points within a twentieth of the elapsed time of each other.
    """
    start = ramp * GRID_START_SHARE
    count = math.ceil(math.log(stop / start) / math.log(GRID_GROWTH))
    times = [value for value in (start * GRID_GROWTH ** power for power in range(count)) if value < stop]
    rows = [" ".join(f"{_number(value)} 0" for value in times[first:first + GRID_PAIRS_PER_LINE])
            for first in range(0, len(times), GRID_PAIRS_PER_LINE)]
    return "\n".join(["vgrid grid 0 pwl(0 0"] + [f"+ {row}" for row in rows] + ["+ )"])


def _source(number: int, ramp: float) -> str:
    return f"vin_{number} t{number}_0 0 pwl(0 0 {_number(ramp)} 1)"


def _network(number: int, tree: RCTree) -> list[str]:
    """Every root is its own source node, so no element is added to the exact response."""
    lines = [f"* tree {number}"]
    for index in range(1, tree.size):
        parent = int(tree.parent[index])
        lines.append(f"r_{number}_{index} t{number}_{parent} t{number}_{index} "
                     f"{_number(float(tree.resistance[index]))}")
    for index in range(1, tree.size):
        capacitance = float(tree.capacitance[index])
        if capacitance > 0:
            lines.append(f"c_{number}_{index} t{number}_{index} 0 {_number(capacitance)}")
    return lines


def _measures(number: int, index: int, point: int) -> list[str]:
    node = f"v(t{number}_{index})"
    return [
        f"meas tran h{point} when {node}=0.5 rise=1",
        f"meas tran l{point} when {node}=0.1 rise=1",
        f"meas tran u{point} when {node}=0.9 rise=1",
        f"let d{point} = h{point} - input{number}",
        f"let s{point} = u{point} - l{point}",
        f'echo "point id={point} tree={number} node={index} delay=$&d{point} slew=$&s{point}"',
    ]


def rc_deck(name: str, trees: list[RCTree], ramps_s: Sequence[float], stop_s: float) -> Deck:
    """Every tree is driven by a ramp of its own, given as simulated (a step already has its short ramp)."""
    if not trees:
        raise RCRunError(f"deck {name} holds no tree")
    ramps = [float(ramp) for ramp in ramps_s]
    if len(ramps) != len(trees):
        raise RCRunError(f"deck {name}: {len(ramps)} ramps for {len(trees)} trees")
    _check_ramps(ramps, stop_s)
    step = stop_s * bounds()["rc_runs"]["max_step_share"]

    sources, networks, inputs, measures = [], [], [], []
    point = 0
    for number, (tree, ramp) in enumerate(zip(trees, ramps)):
        sources.append(_source(number, ramp))
        networks.extend(_network(number, tree))
        inputs.append(f"meas tran input{number} when v(t{number}_0)=0.5 rise=1")
        for index in _measured(tree):
            measures.extend(_measures(number, index, point))
            point += 1

    text = fill("rc.sp", title=name, sources="\n".join(sources), grid=_grid(min(ramps), stop_s),
                networks="\n".join(networks), step=_number(step), stop=_number(stop_s),
                inputs="\n".join(inputs), measures="\n".join(measures))
    return Deck(name, text)


# GROUPING
def _delays(number: int, tree: RCTree, response, ramp_s: float) -> list[float]:
    delays = [response.delay(index, ramp_s=ramp_s) for index in _measured(tree)]
    if not (all(math.isfinite(delay) for delay in delays) and max(delays) > 0):
        raise RCRunError(f"tree {number}: exact 50% delays {delays!r} s are not finite or none is above zero")
    if ramp_s == 0 and min(delays) <= 0:
        index = _measured(tree)[delays.index(min(delays))]
        raise RCRunError(f"tree {number}: node {index} has a step delay of {min(delays)!r} s, so no ramp can stand "
                         f"in for the step")
    return delays


def _groups(trees, largest) -> list[list[int]]:
    """Trees by largest delay, cut where the spread or the node count would be exceeded."""
    order = sorted(range(len(trees)), key=lambda number: (largest[number], number))
    groups, members, nodes = [], [], 0
    for number in order:
        size = trees[number].size - 1
        if members and (largest[number] > DECK_SPREAD * largest[members[0]] or nodes + size > DECK_NODES):
            groups.append(members)
            members, nodes = [], 0
        members.append(number)
        nodes += size
    groups.append(members)
    return groups


def plan_decks(trees: Sequence[RCTree], ramps: Sequence[float], responses) -> list[DeckPlan]:
    """Delays are taken at the asked ramps, so a step tree is grouped by its exact step delays.

    A ten-thousandth of the run alone made a ramp longer than the step delay of node 1 on some lines, so a step is
    also held to a hundredth of its own least step delay.
    """
    delays = [_delays(number, tree, responses[number], ramps[number]) for number, tree in enumerate(trees)]
    largest = [max(values) for values in delays]

    plans = []
    for members in _groups(trees, largest):
        settling = RUN_DELAYS * max(largest[number] for number in members)
        asked = settling + max(ramps[number] for number in members)
        simulated = [ramps[number] if ramps[number] > 0 else step_ramp(delays[number], asked) for number in members]
        plans.append(DeckPlan(members, simulated, settling + max(simulated)))
    return plans


# POINTS
def _points(result, expected: list[tuple[int, int, int]]) -> list[tuple[int, int, float, float]]:
    points = result.points
    if len(points) != len(expected):
        raise RCRunError(f"deck {result.deck}: {len(points)} point lines for {len(expected)} measured nodes")

    values = []
    for point, (point_id, number, index) in zip(points, expected):
        missing = [field for field in FIELDS if field not in point]
        extra = sorted(set(point) - set(FIELDS))
        if missing or extra:
            raise RCRunError(f"deck {result.deck}: point {point!r} lacks {missing} or has extra {extra}")
        empty = [field for field in FIELDS if point[field] is None or not math.isfinite(point[field])]
        if empty:
            raise RCRunError(f"deck {result.deck}: point {point!r} has no finite value for {empty}")
        if (point["id"], point["tree"], point["node"]) != (point_id, number, index):
            raise RCRunError(f"deck {result.deck}: point {point!r} comes where id={point_id} tree={number} "
                             f"node={index} belongs")
        values.append((number, index, point["delay"], point["slew"]))
    return values


def run_rc(pool, trees: Sequence[RCTree], ramp_s_of_tree: Sequence[float], responses=None,
           name: str = "rc") -> list[NodeRun]:
    """Simulate every tree at its own ramp (zero for a step) and return its non-root nodes, tree by tree."""
    trees = list(trees)
    ramps = [float(ramp) for ramp in ramp_s_of_tree]
    if not trees:
        raise RCRunError("no tree to run")
    if len(ramps) != len(trees):
        raise RCRunError(f"{len(ramps)} ramps for {len(trees)} trees")
    for number, ramp in enumerate(ramps):
        if not (math.isfinite(ramp) and ramp >= 0):
            raise RCRunError(f"tree {number}: ramp {ramp!r} s must be finite and not below zero")
    if responses is None:
        responses = [Response(tree) for tree in trees]
    if len(responses) != len(trees):
        raise RCRunError(f"{len(responses)} responses for {len(trees)} trees")

    # DECKS
    decks, plans = [], []
    for deck_number, (members, simulated, stop) in enumerate(plan_decks(trees, ramps, responses)):
        decks.append(rc_deck(f"{name}.{deck_number:03d}", [trees[number] for number in members], simulated, stop))
        expected = []
        for position, number in enumerate(members):
            for index in _measured(trees[number]):
                expected.append((len(expected), position, index))
        plans.append((members, simulated, expected))

    # RUNS
    results = pool.run(decks)
    if len(results) != len(decks):
        raise RCRunError(f"{len(results)} results for {len(decks)} decks")
    runs = []
    for result, (members, simulated, expected) in zip(results, plans):
        for position, index, delay, slew in _points(result, expected):
            runs.append(NodeRun(members[position], index, simulated[position], delay, slew, result.deck))
    return sorted(runs, key=lambda run: (run.tree, run.node))


# COMPARISON
def compare(results: Sequence[NodeRun], responses) -> list[Miss]:
    """Every delay and slew further from the exact response than the larger of the two bounds."""
    if not results:
        raise RCRunError("no ngspice result to compare")
    limits = bounds()["rc_runs"]
    share = limits["error_pct"] / 100
    floor = limits["error_ps"] * 1e-12

    misses = []
    for run in results:
        response = responses[run.tree]
        exact = {"delay": response.delay(run.node, ramp_s=run.ramp_s),
                 "slew": response.slew(run.node, ramp_s=run.ramp_s)}
        for figure, value in (("delay", run.delay), ("slew", run.slew)):
            error = value - exact[figure]
            limit = max(share * abs(exact[figure]), floor)
            if not (math.isfinite(error) and abs(error) <= limit):
                misses.append(Miss(run.tree, run.node, figure, value, exact[figure], error))
    return misses
