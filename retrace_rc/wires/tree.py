import math
from collections import deque
from dataclasses import dataclass

import networkx
import numpy as np


class TreeError(Exception):
    pass


def _value(what: str, value) -> float:
    if isinstance(value, bool):
        raise TreeError(f"{what} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TreeError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise TreeError(f"{what} is {value!r}, which is not finite")
    return number


def _array(what: str, values, dtype) -> np.ndarray:
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise TreeError(f"{what} holds a value that is not a number") from None
    if array.ndim != 1:
        raise TreeError(f"{what} must be one row of numbers, not an array of shape {array.shape}")
    if dtype is int:
        whole = np.isfinite(array) & (array == np.round(array))
        if not whole.all():
            raise TreeError(f"{what} holds {float(array[~whole][0])!r}, which is not a node index")
        array = array.astype(np.int64)
    array.setflags(write=False)
    return array


@dataclass(frozen=True)
class RCTree:
    names: tuple[str, ...]
    parent: np.ndarray
    resistance: np.ndarray
    capacitance: np.ndarray

    def __post_init__(self):
        names = tuple(self.names)
        parent = _array("parent", self.parent, int)
        resistance = _array("resistance", self.resistance, float)
        capacitance = _array("capacitance", self.capacitance, float)

        # SHAPE
        if not names:
            raise TreeError("the tree has no node")
        for name in names:
            if not isinstance(name, str) or not name:
                raise TreeError(f"node name {name!r} is not a non-empty string")
        if len(set(names)) != len(names):
            repeated = sorted({name for name in names if names.count(name) > 1})
            raise TreeError(f"node names repeat: {', '.join(repeated)}")
        for what, array in (("parent", parent), ("resistance", resistance), ("capacitance", capacitance)):
            if len(array) != len(names):
                raise TreeError(f"{what} has {len(array)} entries for {len(names)} nodes")

        # ORDER AND VALUES
        parent_list, resistance_list, capacitance_list = parent.tolist(), resistance.tolist(), capacitance.tolist()
        if parent[0] != -1:
            raise TreeError(f"root {names[0]} has parent index {parent_list[0]}, not -1")
        if resistance[0] != 0.0:
            raise TreeError(f"root {names[0]} has resistance {resistance_list[0]!r}, not 0")
        for index in range(1, len(names)):
            above, value = parent_list[index], resistance_list[index]
            if not 0 <= above < index:
                raise TreeError(f"node {names[index]} has parent index {above}, which does not come "
                                f"before it in topological order")
            if not (math.isfinite(value) and value > 0.0):
                raise TreeError(f"edge {names[above]}-{names[index]} has resistance {value!r}, which is not "
                                f"finite and above zero")
        for index, value in enumerate(capacitance_list):
            if not (math.isfinite(value) and value >= 0.0):
                raise TreeError(f"node {names[index]} has capacitance {value!r}, which is not finite and "
                                f"at least zero")

        object.__setattr__(self, "names", names)
        object.__setattr__(self, "parent", parent)
        object.__setattr__(self, "resistance", resistance)
        object.__setattr__(self, "capacitance", capacitance)

    # The arrays make the generated comparison ambiguous, so equality is defined on their values.
    def __eq__(self, other):
        if not isinstance(other, RCTree):
            return NotImplemented
        return (self.names == other.names and np.array_equal(self.parent, other.parent)
                and np.array_equal(self.resistance, other.resistance)
                and np.array_equal(self.capacitance, other.capacitance))

    def __hash__(self):
        return hash((self.names, self.parent.tobytes(), self.resistance.tobytes(), self.capacitance.tobytes()))

    @property
    def size(self) -> int:
        return len(self.names)

    def index(self, name) -> int:
        try:
            return self.names.index(name)
        except ValueError:
            raise TreeError(f"{name!r} is not a node of the tree rooted at {self.names[0]}") from None

    def children(self) -> list[list[int]]:
        children = [[] for _ in self.names]
        for index in range(1, self.size):
            children[self.parent[index]].append(index)
        return children

    def graph(self) -> networkx.Graph:
        graph = networkx.Graph(root=self.names[0])
        for name, capacitance in zip(self.names, self.capacitance):
            graph.add_node(name, capacitance=float(capacitance))
        for index in range(1, self.size):
            graph.add_edge(self.names[self.parent[index]], self.names[index],
                           resistance=float(self.resistance[index]))
        return graph

    def reroot(self, name) -> "RCTree":
        self.index(name)
        edges = [(self.names[self.parent[index]], self.names[index], float(self.resistance[index]))
                 for index in range(1, self.size)]
        capacitance = {node: float(value) for node, value in zip(self.names, self.capacitance)}
        return from_edges(edges, capacitance, name)


def from_edges(edges: list[tuple[str, str, float]], capacitance: dict[str, float], root: str) -> RCTree:
    edges = list(edges)
    capacitance = dict(capacitance)
    if not edges and not capacitance:
        raise TreeError("no node: the net has no edge and no capacitance")

    # EDGES
    nodes: dict[str, None] = {}
    neighbours: dict[str, list[tuple[str, float]]] = {}
    seen: set[frozenset] = set()
    group: dict[str, str] = {}

    def find(node: str) -> str:
        while group[node] != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    for number, edge in enumerate(edges):
        try:
            first, second, resistance = edge
        except (TypeError, ValueError):
            raise TreeError(f"edge {number} is {edge!r}, not (node, node, resistance)") from None
        for name in (first, second):
            if not isinstance(name, str) or not name:
                raise TreeError(f"edge {number} names node {name!r}, which is not a non-empty string")
        label = f"{first}-{second}"
        resistance = _value(f"edge {label} resistance", resistance)
        if resistance <= 0.0:
            raise TreeError(f"edge {label} has resistance {resistance!r}, which is not above zero")
        if first == second:
            raise TreeError(f"edge {label} joins a node to itself, which makes a cycle")
        if frozenset((first, second)) in seen:
            raise TreeError(f"edge {label} is repeated")
        seen.add(frozenset((first, second)))

        for name in (first, second):
            if name not in nodes:
                nodes[name] = None
                neighbours[name] = []
                group[name] = name
        if find(first) == find(second):
            raise TreeError(f"edge {label} closes a cycle")
        group[find(first)] = find(second)
        neighbours[first].append((second, resistance))
        neighbours[second].append((first, resistance))

    # A net of one node has no edge, so its only capacitance entry names it.
    if not edges:
        if list(capacitance) != [root]:
            stray = [name for name in capacitance if name != root] or list(capacitance)
            raise TreeError(f"node {stray[0]} is not connected: the net has no edge")
        nodes[root] = None
        neighbours[root] = []

    # CAPACITANCE
    values = {}
    for name in nodes:
        if name not in capacitance:
            raise TreeError(f"node {name} has no capacitance entry")
        values[name] = _value(f"node {name} capacitance", capacitance[name])
        if values[name] < 0.0:
            raise TreeError(f"node {name} has capacitance {values[name]!r}, which is below zero")
    for name in capacitance:
        if name not in nodes:
            raise TreeError(f"capacitance entry {name!r} names a node that is not connected by any edge")

    # ORDER FROM THE ROOT
    if root not in nodes:
        raise TreeError(f"root {root!r} is not a node of the net")
    order = [root]
    parent = {root: -1}
    resistance = {root: 0.0}
    position = {root: 0}
    queue = deque([root])
    while queue:
        node = queue.popleft()
        for neighbour, value in neighbours[node]:
            if neighbour not in position:
                position[neighbour] = len(order)
                order.append(neighbour)
                parent[neighbour] = position[node]
                resistance[neighbour] = value
                queue.append(neighbour)
    missing = [name for name in nodes if name not in position]
    if missing:
        raise TreeError(f"node {missing[0]} is not connected to root {root}")

    return RCTree(names=tuple(order),
                  parent=np.array([parent[name] for name in order], dtype=np.int64),
                  resistance=np.array([resistance[name] for name in order]),
                  capacitance=np.array([values[name] for name in order]))


def line(resistances: list[float], capacitances: list[float]) -> RCTree:
    resistances = list(resistances)
    capacitances = list(capacitances)
    if not resistances:
        raise TreeError("a line needs at least one section")
    if len(resistances) != len(capacitances):
        raise TreeError(f"a line of {len(resistances)} resistances has {len(capacitances)} capacitances")

    names = ["in"] + [f"n{number}" for number in range(1, len(resistances) + 1)]
    edges = [(names[number], names[number + 1], resistances[number]) for number in range(len(resistances))]
    capacitance = {"in": 0.0}
    capacitance.update(zip(names[1:], capacitances))
    return from_edges(edges, capacitance, "in")
