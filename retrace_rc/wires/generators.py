import math

import numpy as np

from retrace_rc.wires.tree import RCTree, line


def _count(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return int(value)


def _span(name: str, pair, least: float, integer: bool = False) -> tuple[float, float]:
    try:
        low, high = pair
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (low, high) pair, not {pair!r}") from None
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} holds {value!r}, which is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name} holds {value!r}, which is not finite")
        if integer and value != int(value):
            raise ValueError(f"{name} holds {value!r}, which is not a whole number")
    if low > high:
        raise ValueError(f"{name} runs from {low!r} down to {high!r}; low must not exceed high")
    if low < least:
        raise ValueError(f"{name} starts at {low!r}, below its least value {least!r}")
    return low, high


def _element_spans(r_ohm, c_farad):
    r_low, r_high = _span("r_ohm", r_ohm, 0.0)
    if r_low <= 0.0:
        raise ValueError(f"r_ohm starts at {r_low!r}; every resistance must be above zero")
    return (r_low, r_high), _span("c_farad", c_farad, 0.0)


def random_trees(count, nodes, r_ohm, c_farad, seed) -> list[RCTree]:
    count = _count("count", count)
    node_low, node_high = _span("nodes", nodes, 1, integer=True)
    (r_low, r_high), (c_low, c_high) = _element_spans(r_ohm, c_farad)

    rng = np.random.default_rng(seed)
    trees = []
    for _ in range(count):
        size = int(rng.integers(int(node_low), int(node_high) + 1))

        # node k hangs from a uniformly chosen node before it
        parent = np.full(size, -1, dtype=int)
        if size > 1:
            parent[1:] = rng.integers(0, np.arange(1, size))
        resistance = np.zeros(size)
        resistance[1:] = rng.uniform(r_low, r_high, size - 1)
        capacitance = rng.uniform(c_low, c_high, size)

        names = ("in",) + tuple(f"n{k}" for k in range(1, size))
        trees.append(RCTree(names=names, parent=parent, resistance=resistance, capacitance=capacitance))
    return trees


def random_lines(count, segments, r_ohm, c_farad, seed) -> list[RCTree]:
    count = _count("count", count)
    segments = _count("segments", segments)
    (r_low, r_high), (c_low, c_high) = _element_spans(r_ohm, c_farad)

    rng = np.random.default_rng(seed)
    lines = []
    for _ in range(count):
        resistances = rng.uniform(r_low, r_high, segments)
        capacitances = rng.uniform(c_low, c_high, segments)
        lines.append(line([float(value) for value in resistances], [float(value) for value in capacitances]))
    return lines
