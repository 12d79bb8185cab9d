import math
from dataclasses import dataclass

from retrace_rc.paths.correlate import difference_resolution_ps, spef_node
from retrace_rc.paths.decks import instance_of
from retrace_rc.wires import metrics
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import TreeError, from_edges

NGSPICE = "ngspice"
SHIPPED = "shipped"                # the kit's shipped Liberty, timed with dmp_ceff_elmore
METRIC_NAMES = ("elmore", "scaled_elmore", "d2m", "dm1", "dm2", "ramp_d2m", "slew")
POSITIONS = ("near", "far")


class FindingsError(Exception):
    pass


@dataclass(frozen=True)
class Sink:
    """One sink of a path net as the first path deck that holds the net saw it, with the moments of its net's
    tree from the active driver."""

    path: int
    net: str
    driver: str
    pin: str
    edge: str
    position: str                  # near or far
    spice_delay_ns: float
    spice_slew_ns: float
    spice_driver_slew_ns: float
    m1: float                      # s
    m2: float                      # s^2

    @property
    def elmore_ns(self) -> float:
        return -self.m1 * 1e9

    @property
    def d2m_ns(self) -> float:
        return metrics.d2m(self.m1, self.m2) * 1e9


@dataclass(frozen=True)
class Comparison:
    """OpenSTA's wire delay to one sink from one run, against ngspice's."""

    sink: Sink
    column: str                    # a delay calculator, or shipped
    sta_delay_ns: float
    verdict: str                   # finding, agrees or unresolved
    limit_ps: float

    @property
    def error_ps(self) -> float:
        return 1e3 * (self.sta_delay_ns - self.sink.spice_delay_ns)

    @property
    def error_pct(self) -> float | None:
        if self.sink.spice_delay_ns <= 0.0:
            return None
        return 100.0 * (self.sta_delay_ns - self.sink.spice_delay_ns) / self.sink.spice_delay_ns


# SINK TREES
def pin_capacitance(pin: str, edge: str, netlist, cells, sdc) -> float:
    """The capacitance OpenSTA puts on a net at a pin for one edge, in farad: the library's capacitance of the
    edge for an instance pin, and the SDC load for an output port."""
    instance, name = instance_of(pin)
    if not instance:
        if netlist.ports.get(name) != "output":
            raise FindingsError(f"{pin} is no output port")
        return sdc.output_load_pf * 1e-12
    if instance not in netlist.instances:
        raise FindingsError(f"{pin}: no instance {instance} in the netlist")
    cell = netlist.instances[instance].cell
    if cell not in cells or name not in cells[cell].pins:
        raise FindingsError(f"{pin}: {cell} has no pin {name} in the library")
    view = cells[cell].pins[name]
    if edge not in view.edge_pf:
        raise FindingsError(f"{pin}: {cell}/{name} has no {edge} capacitance in the library")
    return view.edge_pf[edge] * 1e-12


def _pin_name(node: str) -> str:
    return node.replace(":", "/") if ":" in node else node


def net_moments(spef_net, driver: str, edge: str, netlist, cells, sdc) -> dict[str, tuple[float, float]]:
    """m1 and m2 at every sink of a net from its active driver, with every other pin's capacitance of the edge
    at its node, the other drivers of a bus too, as OpenSTA loads the net."""
    root = spef_node(driver)
    if root not in spef_net.connections:
        raise FindingsError(f"net {spef_net.name}: {driver} is not on it")
    capacitance = dict(spef_net.capacitance)
    for node in spef_net.connections:
        if node != root:
            capacitance[node] = capacitance.get(node, 0.0) + pin_capacitance(_pin_name(node), edge, netlist, cells,
                                                                             sdc)
    try:
        tree = from_edges(spef_net.edges, capacitance, root)
    except TreeError as error:
        raise FindingsError(f"net {spef_net.name}: {error}") from None
    values = moments(tree, order=2)
    return {_pin_name(node): (values[1, tree.index(node)], values[2, tree.index(node)])
            for node, direction in spef_net.connections.items() if direction == "I"}


def position(elmore: dict[str, float], pin: str) -> str:
    """near when the sink's Elmore delay is under half of the net's largest"""
    return "near" if elmore[pin] < max(elmore.values()) / 2 else "far"


def collect_sinks(results, spef, netlist, cells, sdc) -> list[Sink]:
    """Every sink of every path net, once for each driver and edge: the first path deck that holds it gives its
    ngspice figures."""
    sinks, seen, trees = [], set(), {}
    for result in results:
        pins = {pin.pin: pin for pin in result.pins}
        for probe in result.sinks:
            key = (probe.driver, probe.pin, probe.edge)
            if key in seen:
                continue
            seen.add(key)
            if probe.driver not in pins:
                raise FindingsError(f"path {result.number}: the driver {probe.driver} of {probe.net} is no path pin")
            if probe.net not in spef.nets:
                raise FindingsError(f"path {result.number}: {probe.net} is not in the SPEF")
            tree_key = (probe.net, probe.driver, probe.edge)
            if tree_key not in trees:
                trees[tree_key] = net_moments(spef.nets[probe.net], probe.driver, probe.edge, netlist, cells, sdc)
            values = trees[tree_key]
            if probe.pin not in values:
                raise FindingsError(f"net {probe.net}: {probe.pin} is no sink in the SPEF")
            elmore = {pin: -m1 for pin, (m1, _) in values.items()}
            driver = pins[probe.driver]
            sinks.append(Sink(result.number, probe.net, probe.driver, probe.pin, probe.edge,
                              position(elmore, probe.pin), probe.arrival_ns - driver.arrival_ns, probe.slew_ns,
                              driver.slew_ns, *values[probe.pin]))
    if not sinks:
        raise FindingsError("the path decks probed no sink")
    return sinks


# WIRE FINDINGS
def verdict(sta_ns: float, spice_ns: float, bound_pct: float, resolution_ps: float) -> tuple[str, float]:
    """finding, agrees or unresolved, and the limit in ps. A difference within the resolution of the two sides
    is unresolved whatever its share of the delay."""
    error = 1e3 * abs(sta_ns - spice_ns)
    limit = bound_pct / 100 * abs(spice_ns) * 1e3
    if error <= resolution_ps:
        return "unresolved", limit
    return ("finding" if error > limit else "agrees"), limit


def compare(sinks, column: str, figures: dict, bounds) -> list[Comparison]:
    """Each sink against one OpenSTA run. figures maps (driver, sink) to the run's SinkWire."""
    bound = bounds["findings"]["wire_error_pct"]
    resolution = difference_resolution_ps(bounds["paths"]["crossing_resolution_ps"])
    comparisons = []
    for sink in sinks:
        wire = figures.get((sink.driver, sink.pin))
        if wire is None:
            raise FindingsError(f"{column}: OpenSTA gave no wire delay from {sink.driver} to {sink.pin}")
        sta = wire.delay_ns[sink.edge]
        comparisons.append(Comparison(sink, column, sta, *verdict(sta, sink.spice_delay_ns, bound, resolution)))
    return comparisons


def largest(comparisons) -> Comparison | None:
    """The resolved comparison with the largest error, the first of equal ones."""
    worst = None
    for comparison in comparisons:
        if comparison.verdict == "unresolved":
            continue
        if worst is None or abs(comparison.error_ps) > abs(worst.error_ps):
            worst = comparison
    return worst


def counts(comparisons) -> dict[str, int]:
    found = {"finding": 0, "agrees": 0, "unresolved": 0}
    for comparison in comparisons:
        found[comparison.verdict] += 1
    return found


# METRIC SCORES
def single_pole_time(m1, m2, start_pct: float, end_pct: float) -> float:
    """Time for the single-pole response of the D2M metric to rise from start_pct to end_pct of the swing. From
    10% to 90% it is the slew of the D2M paper, section 3, equation (12)."""
    m1, m2 = metrics._pair(m1, m2)
    if not 0.0 <= start_pct < end_pct < 100.0:
        raise metrics.MetricError(f"levels {start_pct}% to {end_pct}% are not rising within the swing")
    return m1 * m1 / math.sqrt(m2) * math.log((100.0 - start_pct) / (100.0 - end_pct))


def metric_slew(sink: Sink, header) -> float:
    """The single-pole slew between the library's slew thresholds, in its terms, in ns."""
    lower = getattr(header, f"slew_lower_threshold_pct_{sink.edge}")
    upper = getattr(header, f"slew_upper_threshold_pct_{sink.edge}")
    # a falling response mirrors a rising one
    start, end = (lower, upper) if sink.edge == "rise" else (100.0 - upper, 100.0 - lower)
    return single_pole_time(sink.m1, sink.m2, start, end) * 1e9 / header.slew_derate_from_library


def wire_slew(sink_ns: float, driver_ns: float) -> float | None:
    """The slew the wire adds, with the driver's taken out by root sum of squares; none where the sink's slew is
    not above the driver's."""
    if not sink_ns > driver_ns:
        return None
    return math.sqrt(sink_ns * sink_ns - driver_ns * driver_ns)


def sink_metrics(sink: Sink, header, driver_slew_ns: float) -> dict[str, float | None]:
    """Every metric at a sink in ns, None where it cannot be formed. The ramp D2M counts from the 50% point of a
    ramp of the given driver slew and cannot be formed at or below zero."""
    values = {}
    for name in ("elmore", "scaled_elmore"):
        values[name] = metrics.METRICS[name](sink.m1) * 1e9
    for name in ("d2m", "dm1", "dm2"):
        try:
            values[name] = metrics.METRICS[name](sink.m1, sink.m2) * 1e9
        except metrics.MetricError:
            values[name] = None
    ramp = header.full_swing(driver_slew_ns * 1e-9, sink.edge)
    ramp_value = metrics.ramp_d2m(sink.m1, sink.m2, ramp) * 1e9
    values["ramp_d2m"] = ramp_value if ramp_value > 0.0 else None
    values["slew"] = metric_slew(sink, header)
    return values


@dataclass(frozen=True)
class Score:
    sinks: int                     # resolved sinks of the position
    not_formed: int                # of them, where the metric or the slew the wire adds cannot be formed
    mean: float | None
    least: float | None
    greatest: float | None


def score(ratios, sinks: int) -> Score:
    formed = [ratio for ratio in ratios if ratio is not None]
    if not formed:
        return Score(sinks, sinks, None, None, None)
    return Score(sinks, sinks - len(formed), sum(formed) / len(formed), min(formed), max(formed))


def metric_scores(sinks, header, runs: dict, reference: str, resolution_ps: float) -> dict:
    """Each metric over ngspice's wire delay and over each run's, summarised by position, at the sinks whose
    ngspice wire delay is resolved. runs maps a column to its figures; the ramp D2M of a run takes that run's
    driver slew, and of the ngspice column the slew of the reference run. Returns column to metric to position
    to Score."""
    resolved = [sink for sink in sinks if 1e3 * sink.spice_delay_ns > resolution_ps]
    table = {}
    for column in [NGSPICE, *runs]:
        slews = runs[reference if column == NGSPICE else column]
        ratios = {name: {place: [] for place in POSITIONS} for name in METRIC_NAMES}
        for sink in resolved:
            wire = slews.get((sink.driver, sink.pin))
            if wire is None:
                raise FindingsError(f"{column}: OpenSTA gave no figures from {sink.driver} to {sink.pin}")
            values = sink_metrics(sink, header, wire.driver_slew_ns[sink.edge])
            if column == NGSPICE:
                delay, added = sink.spice_delay_ns, wire_slew(sink.spice_slew_ns, sink.spice_driver_slew_ns)
            else:
                delay = wire.delay_ns[sink.edge]
                added = wire_slew(wire.sink_slew_ns[sink.edge], wire.driver_slew_ns[sink.edge])
            for name in METRIC_NAMES:
                over = added if name == "slew" else delay
                value = values[name]
                ratio = None if value is None or over is None or over <= 0.0 else value / over
                ratios[name][sink.position].append(ratio)
        table[column] = {name: {place: score(ratios[name][place], len(ratios[name][place])) for place in POSITIONS}
                         for name in METRIC_NAMES}
    return table
