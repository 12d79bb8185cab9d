import math
from dataclasses import dataclass, field

from retrace_rc.cells import kit
from retrace_rc.paths.decks import SAMPLES, START_NS, PathDeck, instance_of
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import TreeError, from_edges


class CorrelationError(Exception):
    pass


@dataclass(frozen=True)
class PinResult:
    pin: str
    arrival_ns: float
    slew_ns: float                 # in the library's terms: threshold to threshold over slew_derate_from_library


@dataclass(frozen=True)
class SinkResult:
    net: str
    driver: str                    # the path pin that drives the net
    pin: str
    edge: str
    arrival_ns: float
    slew_ns: float


@dataclass(frozen=True)
class Waveform:
    """The input of a cell stage as sampled in its path deck, in ns from the clock edge and in volts."""

    pin: str
    edge: str
    crossing_ns: float             # the arrival measured in the path deck
    times_ns: tuple
    volts: tuple
    first: bool = False            # the crossing is the first one (a clock pin)


@dataclass
class StageRow:
    path: int
    kind: str                      # cell type and arc, wire near end, wire far end, or clock network
    start: str
    end: str
    sta_delay_ns: float
    spice_delay_ns: float
    sta_slew_ns: float | None
    spice_slew_ns: float | None
    dcalc_delay_ns: float | None = None
    dcalc_slew_ns: float | None = None
    net: str = ""
    outside: str = ""              # why the stage lies outside its cell's table

    @property
    def delay_error_ps(self) -> float:
        return 1e3 * (self.sta_delay_ns - self.spice_delay_ns)

    @property
    def reference_slew_ns(self) -> float | None:
        """report_dcalc's slew of the arc for a cell stage; report_checks prints the worst slew over every arc
        into the pin, which may come from another input."""
        return self.dcalc_slew_ns if self.dcalc_slew_ns is not None else self.sta_slew_ns

    @property
    def slew_error_ps(self) -> float | None:
        if self.reference_slew_ns is None or self.spice_slew_ns is None:
            return None
        return 1e3 * (self.reference_slew_ns - self.spice_slew_ns)


@dataclass
class PathResult:
    number: int
    startpoint: str
    endpoint: str
    sta_arrival_ns: float
    spice_arrival_ns: float
    pins: list
    stages: list = field(default_factory=list)
    seconds: float = 0.0
    cached: bool = False
    sta_start_ns: float = 0.0      # OpenSTA's arrival at an input port that starts the path
    waveforms: dict = field(default_factory=dict)   # input pin of each cell stage to its Waveform
    sinks: list = field(default_factory=list)       # SinkResult of every sink of every path net

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.sta_arrival_ns - self.spice_arrival_ns) / self.spice_arrival_ns

    @property
    def sta_delay_ns(self) -> float:
        """From the path's start (the input port, or the clock edge at clk) to its end."""
        return self.sta_arrival_ns - self.sta_start_ns

    @property
    def spice_delay_ns(self) -> float:
        return self.spice_arrival_ns - self.pins[0].arrival_ns if self.sta_start_ns else self.spice_arrival_ns

    @property
    def delay_error_pct(self) -> float:
        return 100.0 * (self.sta_delay_ns - self.spice_delay_ns) / self.spice_delay_ns


# DECK RESULTS
def _value(values: dict, name: str, deck: str) -> float:
    if name not in values or values[name] is None:
        raise CorrelationError(f"{deck}: no value for {name}")
    value = values[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise CorrelationError(f"{deck}: {name} is {value!r}, not a finite number")
    return value


def _read_probe(deck: PathDeck, probe, values: dict, header, vdd: float) -> tuple[float, float]:
    """Arrival and slew of one probe, in ns from the clock edge and in the library's terms."""
    tag = str(probe.index)
    crossing = _value(values, f"a{tag}", deck.name)
    slew = _value(values, f"s{tag}", deck.name)
    start = _value(values, f"b{tag}", deck.name)
    end = _value(values, f"e{tag}", deck.name)
    lower = vdd * getattr(header, f"slew_lower_threshold_pct_{probe.edge}") / 100
    upper = vdd * getattr(header, f"slew_upper_threshold_pct_{probe.edge}") / 100
    low, high = (start, end) if probe.edge == "rise" else (end, start)
    if low > lower or (high < upper and probe.role != "clock"):
        raise CorrelationError(f"{deck.name}: {probe.pin} goes from {start:.4g} V to {end:.4g} V, which is not a "
                               f"full {probe.edge}")
    if slew <= 0.0:
        raise CorrelationError(f"{deck.name}: {probe.pin} has a slew of {slew:.4g} s")
    return crossing * 1e9 - START_NS, slew * 1e9 / header.slew_derate_from_library


def read_pins(deck: PathDeck, values: dict, header, vdd: float) -> list[PinResult]:
    """Arrival and slew of every path pin. Each pin must start on the side of its slew thresholds that its edge
    leaves and end on the side it reaches, or its crossing is not the transition that OpenSTA timed."""
    return [PinResult(probe.pin, *_read_probe(deck, probe, values, header, vdd)) for probe in deck.probes]


def read_sinks(deck: PathDeck, values: dict, header, vdd: float) -> list["SinkResult"]:
    """Arrival and slew of every sink of every path net, with the same checks as a path pin."""
    return [SinkResult(probe.net, probe.driver, probe.pin, probe.edge, *_read_probe(deck, probe, values, header, vdd))
            for probe in deck.sinks]


def read_waveforms(deck: PathDeck, values: dict) -> dict[str, Waveform]:
    """The sampled input of every cell stage of a deck, with its times in order."""
    waveforms = {}
    for probe in deck.probes:
        if not probe.sampled:
            continue
        tag = str(probe.index)
        crossing = _value(values, f"a{tag}", deck.name) * 1e9 - START_NS
        times = [_value(values, f"wt{tag}_{j}", deck.name) * 1e9 - START_NS for j in range(SAMPLES)]
        volts = [_value(values, f"wv{tag}_{j}", deck.name) for j in range(SAMPLES)]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise CorrelationError(f"{deck.name}: the samples of {probe.pin} are not in time order")
        waveforms[probe.pin] = Waveform(probe.pin, probe.edge, crossing, tuple(times), tuple(volts), probe.first)
    return waveforms


def sampled_crossing(wave: Waveform, level: float) -> float:
    """Where the samples, joined by straight lines, cross a level in the waveform's edge: the first such crossing
    of a clock pin and the last of any other pin, as the deck measures them."""
    sense = 1 if wave.edge == "rise" else -1
    found = []
    for (t0, v0), (t1, v1) in zip(zip(wave.times_ns, wave.volts), zip(wave.times_ns[1:], wave.volts[1:])):
        if sense * (v0 - level) < 0 <= sense * (v1 - level) and t1 > t0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    if not found:
        raise CorrelationError(f"the samples of {wave.pin} never {wave.edge} through {level:.4g} V")
    return found[0] if wave.first else found[-1]


def replay_problems(wave: Waveform, header, vdd: float, resolution_ps: float) -> list[str]:
    """Why a sampled waveform cannot stand for its pin: its samples must start before the pin leaves the near
    slew threshold, end past the far one, and cross the input threshold within the crossing resolution of the
    deck's own measure."""
    lower = vdd * getattr(header, f"slew_lower_threshold_pct_{wave.edge}") / 100
    upper = vdd * getattr(header, f"slew_upper_threshold_pct_{wave.edge}") / 100
    near, far = (lower, upper) if wave.edge == "rise" else (upper, lower)
    sense = 1 if wave.edge == "rise" else -1
    problems = []
    if sense * (wave.volts[0] - near) >= 0:
        problems.append(f"{wave.pin}: the first sample, {wave.volts[0]:.4g} V, is past {near:.4g} V")
    if sense * (wave.volts[-1] - far) <= 0:
        problems.append(f"{wave.pin}: the last sample, {wave.volts[-1]:.4g} V, is short of {far:.4g} V")
    level = vdd * getattr(header, f"input_threshold_pct_{wave.edge}") / 100
    try:
        moved = 1e3 * (sampled_crossing(wave, level) - wave.crossing_ns)
    except CorrelationError as error:
        return [*problems, str(error)]
    if abs(moved) > resolution_ps:
        problems.append(f"{wave.pin}: the samples cross {level:.4g} V {moved:+.3f} ps from the measured arrival, "
                        f"resolution {resolution_ps:g} ps")
    return problems


# STAGES
def pin_capacitance_f(spef_net, node: str, edge: str, cells, port_load_pf: float) -> float:
    """The capacitance that OpenSTA puts on a net at a pin for one edge: the library's capacitance of the edge at
    an instance pin, and the SDC load at an output port."""
    if node in spef_net.cells:
        cell, pin = spef_net.cells[node], node.rsplit(":", 1)[1]
        if cell not in cells or pin not in cells[cell].pins:
            raise CorrelationError(f"net {spef_net.name}: {cell} has no pin {pin} in the library")
        view = cells[cell].pins[pin]
        if edge not in view.edge_pf:
            raise CorrelationError(f"net {spef_net.name}: {cell}/{pin} has no {edge} capacitance in the library")
        return view.edge_pf[edge] * 1e-12
    if spef_net.connections.get(node) == "I" and ":" not in node:
        return port_load_pf * 1e-12
    raise CorrelationError(f"net {spef_net.name}: {node} is neither a pin of a known cell nor an output port")


def pin_moments(spef_net, driver: str, edge: str, cells, port_load_pf: float) -> dict[str, tuple[float, float]]:
    """m1 and m2 at every pin of a net but its active driver, the other drivers of a bus too, with every such pin's
    capacitance of the edge at its node, as OpenSTA loads the net. Pins are SPEF nodes."""
    if driver not in spef_net.connections:
        raise CorrelationError(f"net {spef_net.name}: {driver} is not on it")
    capacitance = dict(spef_net.capacitance)
    for node in spef_net.connections:
        if node != driver:
            capacitance[node] = capacitance.get(node, 0.0) + pin_capacitance_f(spef_net, node, edge, cells,
                                                                               port_load_pf)
    try:
        tree = from_edges(spef_net.edges, capacitance, driver)
    except TreeError as error:
        raise CorrelationError(f"net {spef_net.name}: {error}") from None
    values = moments(tree, order=2)
    return {node: (values[1, tree.index(node)], values[2, tree.index(node)])
            for node in spef_net.connections if node != driver}


def position(moments_of_pins: dict, node: str) -> str:
    """near when the pin's Elmore delay is under half of the largest of every pin of the net but the driver"""
    if node not in moments_of_pins:
        raise CorrelationError(f"{node} is not a sink of the net")
    elmore = {name: -m1 for name, (m1, _) in moments_of_pins.items()}
    return "near" if elmore[node] < max(elmore.values()) / 2 else "far"


def wire_position(spef_net, driver: str, sink: str, edge: str, cells, port_load_pf: float) -> str:
    return f"wire {position(pin_moments(spef_net, driver, edge, cells, port_load_pf), sink)} end"


def spef_node(pin: str) -> str:
    instance, name = instance_of(pin)
    return f"{instance}:{name}" if instance else name


def stages(number, path, pins, dcalc_rows, spef, cells, port_load_pf: float) -> list[StageRow]:
    """The stage table of one path. dcalc_rows are the CSV rows of the path from the STA step, and port_load_pf
    is the SDC's load on an output port."""
    by_pin = {result.pin: result for result in pins}
    rows = []
    first = path.pins[0]
    if first.cell is not None:
        clock_pin = by_pin[first.pin]
        rows.append(StageRow(number, "clock network", "clock port", first.pin, path.clock_network_ns,
                             clock_pin.arrival_ns, first.slew_ns, clock_pin.slew_ns))
    dcalc = {row["pin"]: row for row in dcalc_rows}
    for start, end in zip(path.pins, path.pins[1:]):
        spice_delay = by_pin[end.pin].arrival_ns - by_pin[start.pin].arrival_ns
        start_instance, from_pin = instance_of(start.pin)
        end_instance, to_pin = instance_of(end.pin)
        if start_instance and start_instance == end_instance:
            cell = cells[end.cell]
            row = dcalc.get(end.pin)
            if row is None or row["dcalc_delay_ns"] is None:
                raise CorrelationError(f"path {number}: no report_dcalc row for {start.pin} to {end.pin}")
            rows.append(StageRow(number, f"{kit.short_name(end.cell)} {from_pin}->{to_pin}", start.pin, end.pin,
                                 end.delay_ns, spice_delay, end.slew_ns, by_pin[end.pin].slew_ns,
                                 row["dcalc_delay_ns"], row["dcalc_slew_ns"],
                                 outside=outside_table(cell, from_pin, to_pin, start, end)))
        else:
            net = start.net
            if net is None or net not in spef.nets:
                raise CorrelationError(f"path {number}: {start.pin} drives no net of the SPEF")
            kind = wire_position(spef.nets[net], spef_node(start.pin), spef_node(end.pin), start.edge, cells,
                                 port_load_pf)
            rows.append(StageRow(number, kind, start.pin, end.pin, end.delay_ns, spice_delay, end.slew_ns,
                                 by_pin[end.pin].slew_ns, net=net))
    return rows


def outside_table(cell, from_pin, to_pin, start, end) -> str:
    """Why OpenSTA's input slew or output capacitance of a cell stage lies outside the arc's delay tables."""
    arcs = cell.arcs_between(from_pin, to_pin)
    if not arcs:
        raise CorrelationError(f"{cell.name}: no arc from {from_pin} to {to_pin} in the library")
    reasons = []
    for arc in arcs[:1]:
        for what, value, (low, high), unit in (("input slew", start.slew_ns, arc.slews_ns, "ns"),
                                               ("load", end.cap_pf, arc.loads_pf, "pF")):
            if value is None:
                raise CorrelationError(f"{cell.name} {from_pin}->{to_pin}: OpenSTA gave no {what}")
            if not low <= value <= high:
                reasons.append(f"{what} {value:.6g} {unit} outside {low:.6g} to {high:.6g} {unit}")
    return "; ".join(reasons)


# BOUNDS
def worst_path(results):
    """The path whose arrival is furthest from ngspice's, the first of equal ones."""
    if not results:
        raise CorrelationError("no path was correlated")
    worst = results[0]
    for result in results[1:]:
        if abs(result.error_pct) > abs(worst.error_pct):
            worst = result
    return worst


def path_misses(results, bound_pct) -> list:
    return [result for result in results if abs(result.error_pct) > bound_pct]


def difference_resolution_ps(crossing_resolution_ps: float) -> float:
    """A delay is two crossings of each side apart, so it is resolved to twice the crossing resolution and to
    twice OpenSTA's printed half digit."""
    return 2 * crossing_resolution_ps + OPENSTA_RESOLUTION_PS


def delay_misses(results, bound_pct, resolution_ps) -> list:
    """Paths whose delay from their start, without the input delay that both sides copy, is off by more than the
    path bound and by more than the resolution."""
    return [result for result in results if abs(result.delay_error_pct) > bound_pct
            and 1e3 * abs(result.sta_delay_ns - result.spice_delay_ns) > resolution_ps]


def stage_bound_ps(row: StageRow, bounds) -> float:
    """A cell stage or the clock network is held to the arc bound, a wire to the findings threshold."""
    if row.kind.startswith("wire"):
        return bounds["findings"]["wire_error_pct"] / 100 * abs(row.spice_delay_ns) * 1e3
    return max(bounds["arcs"]["error_pct"] / 100 * abs(row.spice_delay_ns) * 1e3, bounds["arcs"]["error_ps"])


def stage_limits_ps(row: StageRow, bounds, resolution_ps) -> tuple[float, float | None]:
    """The delay and slew limits of a stage, never within the resolution; a wire has no slew limit."""
    delay = max(stage_bound_ps(row, bounds), resolution_ps)
    if row.kind.startswith("wire") or row.spice_slew_ns is None:
        return delay, None
    return delay, max(bounds["arcs"]["error_pct"] / 100 * abs(row.spice_slew_ns) * 1e3, bounds["arcs"]["error_ps"],
                      resolution_ps)


OPENSTA_RESOLUTION_PS = 0.001      # -digits 6 in ns


def stage_misses(rows, bounds, resolution_ps) -> list:
    """Stages whose delay or slew is off by more than their bound, and stages outside their table. A difference
    within resolution_ps, the resolution of a difference of two crossings on both sides, is not a miss."""
    misses = []
    for row in rows:
        limit, slew_limit = stage_limits_ps(row, bounds, resolution_ps)
        reasons = []
        if abs(row.delay_error_ps) > limit:
            reasons.append(f"delay off by {row.delay_error_ps:+.2f} ps, allowed {limit:.2f} ps")
        if row.slew_error_ps is not None and not row.kind.startswith("wire"):
            if abs(row.slew_error_ps) > slew_limit:
                reasons.append(f"slew off by {row.slew_error_ps:+.2f} ps, allowed {slew_limit:.2f} ps")
        if row.outside:
            reasons.append(row.outside)
        if reasons:
            misses.append((row, "; ".join(reasons)))
    return misses
