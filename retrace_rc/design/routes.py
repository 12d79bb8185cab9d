import math
from dataclasses import dataclass, field

import numpy as np

from retrace_rc.design.library import LibraryPin
from retrace_rc.design.netlist import Netlist
from retrace_rc.design.place import Placement
from retrace_rc.design.techlef import TechLef
from retrace_rc.wires.metrics import slew
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import RCTree, from_edges

SECTION_UM = 10.0                     # longest wire section
STRETCH_SHARE = 0.25                  # of the nets driven by cells
STRETCH_UM = (50.0, 1500.0)           # total length of a stretched net, drawn log-uniform
GRID_UM = 0.005                       # manufacturing grid
HOLD_BACK_STEPS = 60
PICOFARAD = 1e-12
NANOSECOND = 1e-9


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Piece:
    first: str
    second: str
    layer: str      # met1 or met2 for wire, mcon or via for a cut
    length: float   # um, 0 for a cut


@dataclass
class NetRoute:
    name: str
    drivers: tuple[str, ...]
    loads: tuple[str, ...]
    pieces: list[Piece]
    cells: dict[str, str] = field(default_factory=dict)   # pin node to its cell, none for a port
    detour_um: float = 0.0

    @property
    def length_um(self) -> float:
        return sum(piece.length for piece in self.pieces)


@dataclass
class NetRC:
    """An extracted net, stored unrooted: a tree is made for one driver at a time."""
    name: str
    drivers: tuple[str, ...]
    loads: tuple[str, ...]
    edges: list[tuple[str, str, float]]   # ohm
    capacitance: dict[str, float]         # farad
    cells: dict[str, str] = field(default_factory=dict)

    def tree(self, root: str | None = None) -> RCTree:
        if root is None:
            if len(self.drivers) != 1:
                raise RouteError(f"net {self.name} has {len(self.drivers)} drivers; name the active one")
            root = self.drivers[0]
        if root not in self.drivers:
            raise RouteError(f"{root} does not drive net {self.name}")
        return from_edges(self.edges, self.capacitance, root)

    def elmore(self, root: str | None = None) -> dict[str, float]:
        tree = self.tree(root)
        first = moments(tree, order=1)[1]
        return {load: float(-first[tree.index(load)]) for load in self.loads}


@dataclass(frozen=True)
class Stretch:
    net: str
    wanted_um: float        # total length drawn for the net
    routed_um: float        # length before the detour
    length_um: float        # total length kept
    held_by: str | None     # max_capacitance or max_slew when the wanted length breaks it


# EXTRACTION
def extract(route: NetRoute, tech: TechLef) -> NetRC:
    edges = []
    capacitance = {node: 0.0 for piece in route.pieces for node in (piece.first, piece.second)}
    for node in (*route.drivers, *route.loads):
        capacitance.setdefault(node, 0.0)
    for piece in route.pieces:
        if piece.layer in tech.layers:
            resistance, wire = tech.layers[piece.layer].section(piece.length)
            capacitance[piece.first] += wire / 2.0
            capacitance[piece.second] += wire / 2.0
        elif piece.layer in tech.via_resistance:
            resistance = tech.via_resistance[piece.layer]
        else:
            raise RouteError(f"net {route.name}: layer {piece.layer} is not in {tech.path}")
        edges.append((piece.first, piece.second, resistance))
    return NetRC(route.name, route.drivers, route.loads, edges, capacitance, dict(route.cells))


# GEOMETRY
class _Builder:
    def __init__(self, net: str):
        self.net = net
        self.count = 0
        self.pieces: list[Piece] = []

    def node(self) -> str:
        self.count += 1
        return f"{self.net}:{self.count}"

    def run(self, start: str, layer: str, length: float) -> str:
        """A straight run cut into equal sections of at most SECTION_UM; returns its far node."""
        sections = max(1, math.ceil(length / SECTION_UM - 1e-9))
        node = start
        for _ in range(sections):
            after = self.node()
            self.pieces.append(Piece(node, after, layer, length / sections))
            node = after
        return node

    def cut(self, start: str, layer: str, end: str | None = None) -> str:
        end = end or self.node()
        self.pieces.append(Piece(start, end, layer, 0.0))
        return end


def _rectilinear_tree(points: list[tuple[float, float]]) -> list[tuple[int, int]]:
    """Prim's spanning tree by Manhattan distance from point 0; the lower index wins a tie."""
    inside = [0]
    outside = list(range(1, len(points)))
    links = []
    while outside:
        best = None
        for reached in inside:
            for candidate in outside:
                distance = (abs(points[reached][0] - points[candidate][0])
                            + abs(points[reached][1] - points[candidate][1]))
                if best is None or distance < best[0]:
                    best = (distance, reached, candidate)
        _, reached, candidate = best
        links.append((reached, candidate))
        inside.append(candidate)
        outside.remove(candidate)
    return links


def route_net(name: str, terminals: list[tuple[str, str, float, float]], drivers: int,
              detour_um: float = 0.0) -> NetRoute:
    """terminals are (node, layer, x, y), drivers first. A li1 pin lands on met1 through mcon, runs are
    horizontal on met1 and vertical on met2, and a detour on met1 follows the first driver's landing."""
    if drivers < 1 or len(terminals) < 2:
        raise RouteError(f"net {name} needs a driver and a load, not {drivers} of {len(terminals)} terminals")
    points = [(x, y) for _, _, x, y in terminals]
    if len(set(points)) != len(points):
        raise RouteError(f"net {name}: two terminals sit at the same point")
    builder = _Builder(name)

    # LANDINGS
    landing = []
    for node, layer, _, _ in terminals:
        if layer == "li1":
            landing.append(builder.cut(node, "mcon"))
        elif layer == "met1":
            landing.append(node)
        else:
            raise RouteError(f"net {name}: pin {node} is on {layer}, not li1 or met1")
    if detour_um > 0.0:
        landing[0] = builder.run(landing[0], "met1", detour_um)

    # RUNS
    for reached, candidate in _rectilinear_tree(points):
        (x1, y1), (x2, y2) = points[reached], points[candidate]
        node = landing[reached]
        dx, dy = round(abs(x2 - x1), 6), round(abs(y2 - y1), 6)
        if dx > 0.0:
            node = builder.run(node, "met1", dx)
        if dy > 0.0:
            node = builder.cut(node, "via")
            node = builder.run(node, "met2", dy)
            node = builder.cut(node, "via", landing[candidate])
        else:
            # the last met1 section ends on the landing itself
            last = builder.pieces.pop()
            builder.pieces.append(Piece(last.first, landing[candidate], last.layer, last.length))
    return NetRoute(name, tuple(terminal[0] for terminal in terminals[:drivers]),
                    tuple(terminal[0] for terminal in terminals[drivers:]), builder.pieces, detour_um=detour_um)


# DESIGN NETS
def _terminals(netlist: Netlist, placement: Placement, library: dict[str, dict[str, LibraryPin]]):
    nets = {}
    for net, connections in sorted(netlist.nets().items()):
        drivers, loads, cells = [], [], {}
        for owner, pin in connections:
            if not pin:
                x, y = placement.ports[owner]
                direction = netlist.ports[owner]
                if direction == "inout":
                    raise RouteError(f"port {owner} is inout, which routing does not take")
                (drivers if direction == "input" else loads).append((owner, "met1", x, y))
                continue
            cell = netlist.instances[owner].cell
            if cell not in library or pin not in library[cell]:
                raise RouteError(f"{cell}/{pin} of instance {owner} is not in the library")
            layer, x, y = placement.pin(owner, pin)
            node = f"{owner}:{pin}"
            cells[node] = cell
            direction = library[cell][pin].direction
            if direction not in ("input", "output"):
                raise RouteError(f"{cell}/{pin} has direction {direction}, which routing does not take")
            (drivers if direction == "output" else loads).append((node, layer, round(x, 3), round(y, 3)))
        if not drivers:
            raise RouteError(f"net {net} has no driver")
        if len(drivers) > 1:
            for node, *_ in drivers:
                if node not in cells or not library[cells[node]][node.rsplit(":", 1)[-1]].three_state:
                    raise RouteError(f"net {net} has {len(drivers)} drivers, and {node} is not three-state")
        if not loads:
            raise RouteError(f"net {net} has no load")
        nets[net] = (drivers + loads, len(drivers), cells)
    return nets


def pin_loads(rc: NetRC, library: dict[str, dict[str, LibraryPin]], root: str) -> dict[str, float]:
    """Pin capacitance in farads at every pin of the net other than the root; an idle driver loads the net
    with its off-state capacitance."""
    loads = {}
    for node in (*rc.loads, *rc.drivers):
        if node == root or node not in rc.cells:
            continue
        pin = node.rsplit(":", 1)[-1]
        loads[node] = library[rc.cells[node]][pin].capacitance * PICOFARAD
    return loads


def bound_check(rc: NetRC, library: dict[str, dict[str, LibraryPin]], max_slew_ns: float) -> str | None:
    """The first bound the net breaks, from every driver: max_capacitance of the driver with its sinks, or
    the estimated far-end slew. The estimate adds the driver's greatest transition at the net's load, for an
    input at max_slew_ns, to the wire's step slew by root sum of squares."""
    for root in rc.drivers:
        if root not in rc.cells:
            continue
        driver = library[rc.cells[root]][root.rsplit(":", 1)[-1]]
        loaded = dict(rc.capacitance)
        for node, value in pin_loads(rc, library, root).items():
            loaded[node] += value
        total_pf = sum(loaded.values()) / PICOFARAD
        if driver.max_capacitance is None:
            raise RouteError(f"{rc.cells[root]}/{driver.name} has no max_capacitance")
        if total_pf > driver.max_capacitance:
            return "max_capacitance"
        tree = from_edges(rc.edges, loaded, root)
        first, second = moments(tree, order=2)[1:3]
        driven = driver.transition(max_slew_ns, total_pf)
        for load in rc.loads:
            index = tree.index(load)
            wire = slew(first[index], second[index]) / NANOSECOND
            if math.hypot(driven, wire) > max_slew_ns:
                return "max_slew"
    return None


def hold_back(name, terminals, drivers, cells, wanted_um, corners, max_slew_ns) -> Stretch:
    """The longest detour, up to the wanted total length, that breaks no bound at any corner."""
    routed = route_net(name, terminals, drivers)

    def breaks(detour):
        route = route_net(name, terminals, drivers, detour)
        route.cells = cells
        for tech, library in corners:
            verdict = bound_check(extract(route, tech), library, max_slew_ns)
            if verdict:
                return verdict
        return None

    wanted_detour = wanted_um - routed.length_um
    if wanted_detour <= 0.0:
        return Stretch(name, wanted_um, routed.length_um, routed.length_um, None)
    held_by = breaks(wanted_detour)
    if held_by is None:
        return Stretch(name, wanted_um, routed.length_um, wanted_um, None)
    if breaks(GRID_UM):
        return Stretch(name, wanted_um, routed.length_um, routed.length_um, held_by)
    low, high = GRID_UM, wanted_detour
    for _ in range(HOLD_BACK_STEPS):
        middle = (low + high) / 2.0
        if breaks(middle):
            high = middle
        else:
            low = middle
    detour = math.floor(low / GRID_UM) * GRID_UM
    return Stretch(name, wanted_um, routed.length_um, routed.length_um + detour, held_by)


def route_design(netlist: Netlist, placement: Placement, corners, seed: int, max_slew_ns: float,
                 library: dict[str, dict[str, LibraryPin]] | None = None):
    """corners is a list of (tech LEF, library) pairs that every stretch must meet; library names the pins'
    directions and defaults to the first corner's."""
    if not corners:
        raise RouteError("routing needs at least one corner to hold stretched nets to their bounds")
    library = library or corners[0][1]
    rng = np.random.default_rng(seed)
    nets = _terminals(netlist, placement, library)

    # STRETCHED NETS
    eligible = [name for name, (terminals, drivers, cells) in nets.items()
                if all(terminal[0] in cells for terminal in terminals[:drivers])]
    count = round(STRETCH_SHARE * len(eligible))
    chosen = sorted(eligible[index] for index in rng.choice(len(eligible), size=count, replace=False))
    low, high = STRETCH_UM
    stretches = {}
    for name in chosen:
        wanted = round(math.exp(rng.uniform(math.log(low), math.log(high))), 3)
        terminals, drivers, cells = nets[name]
        stretches[name] = hold_back(name, terminals, drivers, cells, wanted, corners, max_slew_ns)

    # ROUTES
    routes = {}
    for name, (terminals, drivers, cells) in nets.items():
        stretch = stretches.get(name)
        detour = 0.0
        if stretch is not None and stretch.length_um >= low and stretch.length_um > stretch.routed_um:
            detour = round(stretch.length_um - stretch.routed_um, 6)
        routes[name] = route_net(name, terminals, drivers, detour)
        routes[name].cells = cells
    return routes, stretches
