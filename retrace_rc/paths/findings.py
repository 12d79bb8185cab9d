import math
from dataclasses import dataclass

from retrace_rc.paths.correlate import CorrelationError, difference_resolution_ps, pin_moments, position, spef_node
from retrace_rc.wires import metrics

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


# SINKS
def collect_sinks(results, spef, cells, port_load_pf: float) -> list[Sink]:
    """Every sink of every path net, once for each driver and edge: the first path deck that holds it gives its
    ngspice figures. Its moments and position come from the tree that OpenSTA loads, as in the path report."""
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
            try:
                if tree_key not in trees:
                    trees[tree_key] = pin_moments(spef.nets[probe.net], spef_node(probe.driver), probe.edge, cells,
                                                  port_load_pf)
                values = trees[tree_key]
                node = spef_node(probe.pin)
                place = position(values, node)
            except CorrelationError as error:
                raise FindingsError(f"path {result.number}: {error}") from None
            driver = pins[probe.driver]
            sinks.append(Sink(result.number, probe.net, probe.driver, probe.pin, probe.edge, place,
                              probe.arrival_ns - driver.arrival_ns, probe.slew_ns, driver.slew_ns, *values[node]))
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


def composed_slew(driver_ns: float, metric_ns: float) -> float:
    """The sink's slew that a step slew metric gives with the driver's ramp, by root sum of squares."""
    return math.sqrt(driver_ns * driver_ns + metric_ns * metric_ns)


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
    ngspice wire delay is resolved. The single-pole slew, composed with the column's driver slew, goes over the
    column's sink slew. runs maps a column to its figures; the ramp D2M of a run takes that run's driver slew,
    and of the ngspice column the slew of the reference run. Returns column to metric to position to Score."""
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
                delay, driver_slew, sink_slew = sink.spice_delay_ns, sink.spice_driver_slew_ns, sink.spice_slew_ns
            else:
                delay = wire.delay_ns[sink.edge]
                driver_slew, sink_slew = wire.driver_slew_ns[sink.edge], wire.sink_slew_ns[sink.edge]
            values["slew"] = composed_slew(driver_slew, values["slew"])
            for name in METRIC_NAMES:
                over = sink_slew if name == "slew" else delay
                value = values[name]
                ratio = None if value is None or over <= 0.0 else value / over
                ratios[name][sink.position].append(ratio)
        table[column] = {name: {place: score(ratios[name][place], len(ratios[name][place])) for place in POSITIONS}
                         for name in METRIC_NAMES}
    return table


def ramp_spans(sinks, header, figures: dict, resolution_ps: float) -> tuple[float, float]:
    """The least and greatest of the driver's full ramp over the sink's Elmore delay, at the sinks whose ngspice
    wire delay is resolved. For a ramp many times the Elmore delay, D2M of the ramp moments tends to
    sqrt(6)/4 ln 2 of the ramp, below the half that the ramp D2M takes off."""
    spans = [header.full_swing(figures[(sink.driver, sink.pin)].driver_slew_ns[sink.edge] * 1e-9, sink.edge) * 1e9
             / sink.elmore_ns for sink in sinks if 1e3 * sink.spice_delay_ns > resolution_ps]
    if not spans:
        raise FindingsError("no sink has a resolved ngspice wire delay")
    return min(spans), max(spans)
