import math

from retrace_rc.wires.moments import moments

LN2 = math.log(2.0)
LN9 = math.log(9.0)


class MetricError(Exception):
    pass


# CHECKS
def _number(name: str, value) -> float:
    if isinstance(value, bool):
        raise MetricError(f"{name} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MetricError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MetricError(f"{name} is {number!r}, which is not finite")
    return number


def _first(m1) -> float:
    m1 = _number("m1", m1)
    if m1 >= 0.0:
        raise MetricError(f"m1 is {m1!r} s; a first moment must be below zero")
    return m1


def _pair(m1, m2) -> tuple[float, float]:
    m1 = _first(m1)
    m2 = _number("m2", m2)
    if m2 <= 0.0:
        raise MetricError(f"m2 is {m2!r} s^2; a second moment must be above zero")
    return m1, m2


def _positive(metric: str, value: float, m1: float, m2: float | None = None) -> float:
    if not (math.isfinite(value) and value > 0.0):
        moments_text = f"m1={m1!r}" if m2 is None else f"m1={m1!r}, m2={m2!r}"
        raise MetricError(f"{metric} is {value!r} s for {moments_text}; a delay must be finite and above zero")
    return value


# STEP METRICS
def elmore(m1) -> float:
    m1 = _first(m1)
    return _positive("elmore", -m1, m1)


def scaled_elmore(m1) -> float:
    m1 = _first(m1)
    return _positive("scaled_elmore", -m1 * LN2, m1)


def d2m(m1, m2) -> float:
    # the two-moment (D2M) paper, section 3, equation (10)
    m1, m2 = _pair(m1, m2)
    return _positive("d2m", LN2 * m1 * m1 / math.sqrt(m2), m1, m2)


def dm1(m1, m2) -> float:
    # the two-moment (D2M) paper, section 4.1, equation (15)
    m1, m2 = _pair(m1, m2)
    discriminant = 4.0 * m2 - 3.0 * m1 * m1
    if not discriminant > 0.0:
        raise MetricError(f"dm1: D = 4 m2 - 3 m1^2 is {discriminant!r} for m1={m1!r}, m2={m2!r}; it must be "
                          f"above zero")
    root = math.sqrt(discriminant)
    return _positive("dm1", (root - m1) / 2.0 * math.log1p(-m1 / root), m1, m2)


def dm2(m1, m2) -> float:
    # the two-moment (D2M) paper, section 4.1, equation (17)
    m1, m2 = _pair(m1, m2)
    spread = 2.0 * m2 - m1 * m1
    if not spread > 0.0:
        raise MetricError(f"dm2: 2 m2 - m1^2 is {spread!r} for m1={m1!r}, m2={m2!r}; it must be above zero")
    return _positive("dm2", math.sqrt(spread) * LN2, m1, m2)


def slew(m1, m2) -> float:
    # the two-moment (D2M) paper, section 3, equation (12)
    m1, m2 = _pair(m1, m2)
    return _positive("slew", LN9 * m1 * m1 / math.sqrt(m2), m1, m2)


# RAMP INPUT
def ramp_moments(m1, m2, ramp) -> tuple[float, float]:
    # the two-moment (D2M) paper, section 3, equation (13); these count from the start of the ramp
    m1, m2 = _pair(m1, m2)
    ramp = _number("ramp", ramp)
    if ramp < 0.0:
        raise MetricError(f"ramp is {ramp!r} s; it must not be below zero")
    first, second = m1 - ramp / 2.0, m2 - m1 * ramp / 2.0 + ramp * ramp / 6.0
    if not (math.isfinite(first) and math.isfinite(second)):
        raise MetricError(f"ramp moments are {first!r} and {second!r} for m1={m1!r}, m2={m2!r}, ramp={ramp!r}; "
                          f"they must be finite")
    return first, second


def ramp_d2m(m1, m2, ramp) -> float:
    """D2M of the ramp moments, counted from the input's 50% point. It may be negative, and the studies count
    a negative value as a failure of the metric at that node."""
    ramp = _number("ramp", ramp)
    value = d2m(*ramp_moments(m1, m2, ramp)) - ramp / 2.0
    if not math.isfinite(value):
        raise MetricError(f"ramp_d2m is {value!r} s for m1={m1!r}, m2={m2!r}, ramp={ramp!r}")
    return value


METRICS = {"elmore": elmore, "scaled_elmore": scaled_elmore, "d2m": d2m, "dm1": dm1, "dm2": dm2}


# D2M BOUND
def d2m_ratios(trees) -> list[tuple[float, int, int]]:
    """D2M over Elmore at every non-root node, as (ratio, tree index, node index)."""
    ratios = []
    for number, tree in enumerate(trees):
        values = moments(tree, 2)
        for node in range(1, tree.size):
            m1, m2 = values[1, node], values[2, node]
            try:
                ratios.append((d2m(m1, m2) / elmore(m1), number, node))
            except MetricError as error:
                raise MetricError(f"tree {number}, node {tree.names[node]}: {error}") from None
    return ratios


def d2m_bound_worst(trees) -> tuple[float, int, int]:
    ratios = d2m_ratios(trees)
    if not ratios:
        raise MetricError("no node beyond a root in the trees, so there is no D2M ratio to bound")
    return max(ratios, key=lambda record: record[0])


def d2m_bound_misses(ratios, bound) -> list[tuple[float, int, int]]:
    """Every (ratio, tree, node) whose ratio is above the bound, not above zero or not finite."""
    ratios = list(ratios)
    if not ratios:
        raise MetricError("no D2M ratio to check against the bound")
    bound = _number("bound", bound)
    misses = []
    for record in ratios:
        ratio = float(record[0])
        if not (math.isfinite(ratio) and 0.0 < ratio <= bound):
            misses.append(record)
    return misses
