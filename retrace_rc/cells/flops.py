import dataclasses
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retrace_rc.cells import grid
from retrace_rc.cells.arcs import Arc, Function
from retrace_rc.cells.characterize import (
    GRID_POINTS,
    LADDER_STEPS_PER_SETTLE,
    LOAD_FIRST_F,
    MAX_STEP_S,
    MIN_STEP_S,
    PIN_CAP_SETTLE_S,
    SLEW_FIRST_S,
    START_S,
    STEPS_PER_RAMP,
    CellRun,
    CharacterisationError,
    _number,
    point_cost,
    ramp_charge_measures,
)
from retrace_rc.cells.liberty import CONSTRAINT_TABLES
from retrace_rc.spice.decks import fill

CLOCK_TO_Q = "rising_edge"
SETUP = "setup_rising"
HOLD = "hold_rising"
PULSE = "min_pulse_width"
CLOCK_MEASURES = ("d1", "s1")

# CONSTRAINT SEARCH
CONSTRAINT_POINTS = 3              # start grid on each axis
# A failing cell of a constraint table is cut into at most this many equal parts a round. From the 3 by 3 start
# the first round's centres missed by up to 40 ps against 1 to 10 ps, and halving let three rounds split an
# interval only twice (see Flip-flops, Constraint searches).
CONSTRAINT_CUTS = 4
CONSTRAINT_LINES = 17              # most points on a constraint axis; past it refinement stops
# After the first round each search starts in a window about the value predicted from the last round, as wide as
# ten steps need to resolve this share of the smallest refine limit (256 ps for 0.25 ps). The whole range resolves
# only 0.5 to 2 ps, as coarse as that limit itself.
RESOLUTION_SHARE = 0.25
COARSE_SHARE = 1.5                 # a bracket this many times the resolution is searched again
# Each range is a fixed part and a share of the full swings of the clock and data ramps, so that ten steps
# resolve under a picosecond at the fastest slews. At the slowest slews the dfxtp_1 setup, hold and low pulse
# came to 0.47, -0.37 and 0.92 ns.
SEARCH_FIXED_S = {SETUP: (-0.2e-9, 0.3e-9), HOLD: (-0.3e-9, 0.2e-9), PULSE: (0.0, 0.4e-9)}
SEARCH_SHARE = {SETUP: (0.0, 0.3), HOLD: (-0.3, 0.0), PULSE: (0.0, 0.5)}
PULSE_REFERENCE_S = 1e-9           # the long low pulse of the reference is this much above the range
SEARCH_SETTLE_S = 1.5e-9           # after the last clock or data edge of a search transient
SEARCH_LOAD_F = LOAD_FIRST_F
PWL_PAIRS = 6                      # the clock source is altered with exactly this many pairs
RAIL_PAD_S = 1e-9
# A maximum step equal to the print step made ngspice stop with "timestep too small" at the end of some
# searches of sdfxtp_1 at the slowest slews. Two percent under it the same runs end, with the same results.
SEARCH_MAX_STEP_SHARE = 0.98
APEX_S = 1e-12                     # flat top of a triangular pulse about its apex, since $&vector prints six digits

# CLOCK HISTORY
HISTORY_HIGH_S = 0.5e-9            # the history's clock stays high this long after its rising ramp
# The inputs that move in a history cross this long before the search's first clock crossing. Hold rises as the
# lead shrinks towards setup, and at the slowest slews a hold search needs 4.4 ns before its first data edge.
HISTORY_LEAD_S = 5e-9
SEARCH_MARK = "* CLOCK HISTORY"
TWO_NODE_ELEMENTS = "rclbvid"      # element letters of the netlists with two nodes


# STORAGE NODES
@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    kind: str                      # nfet or pfet

    @property
    def ends(self):
        return frozenset((self.drain, self.source))


@dataclass(frozen=True)
class Storage:
    """The forward inverter (input, output) of the master and the slave latch."""

    master: tuple
    slave: tuple

    def initial(self, vdd: str, master: str, q: str) -> dict:
        """.ic expressions of the four nodes for the master's level and Q's level given as parameter names. The
        slave's inverter drives the output inverter, so its input carries Q, and the master's output reaches the
        slave's input."""
        return {self.master[0]: f"{vdd}-{master}", self.master[1]: master,
                self.slave[0]: q, self.slave[1]: f"{vdd}-{q}"}


def transistors(netlist: Path, subckt: str) -> list[Transistor]:
    lines = netlist.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt.lower()} ")]
    if len(starts) != 1:
        raise CharacterisationError(f"{netlist}: expected one .subckt {subckt}, found {len(starts)}")
    found = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return found
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        if len(words) < 6:
            raise CharacterisationError(f"{netlist}: cannot read the device line {line!r}")
        model = words[5].lower()
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        if kind is None:
            raise CharacterisationError(f"{netlist}: {words[0]} is neither an nfet nor a pfet ({words[5]})")
        found.append(Transistor(words[0], words[1], words[2], words[3], kind))
    raise CharacterisationError(f"{netlist}: .subckt {subckt} has no .ends")


def cell_nodes(netlist: Path, subckt: str, driven: set) -> list[str]:
    """Every node of the subckt but the ports in driven and ground, in the order first met."""
    lines = netlist.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt.lower()} ")]
    if len(starts) != 1:
        raise CharacterisationError(f"{netlist}: expected one .subckt {subckt}, found {len(starts)}")
    skipped = {name.lower() for name in driven} | {"0", "gnd"}
    found = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith(".ends"):
            return found
        letter = words[0][0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        if letter == "x":
            nodes, least = plain[:-1], 2
        elif letter == "m":
            nodes, least = plain[:4], 5
        elif letter in TWO_NODE_ELEMENTS:
            nodes, least = plain[:2], 2 if letter == "b" else 3
        else:
            raise CharacterisationError(f"{netlist}: cannot tell the nodes of {line!r}")
        # the nodes and a value or model, which a behavioural source writes as an expression
        if len(plain) < least:
            raise CharacterisationError(f"{netlist}: cannot read the element line {line!r}")
        found += [node.lower() for node in nodes if node.lower() not in skipped and node.lower() not in found]
    raise CharacterisationError(f"{netlist}: .subckt {subckt} has no .ends")


def storage_nodes(devices: list[Transistor], output: str, power="VPWR", ground="VGND") -> Storage:
    """Finds the two latch loops of a master-slave flip-flop by structure.

    A loop is a static inverter (a pfet from power and an nfet from ground sharing gate and drain) whose output
    gates a device that joins a rail to a node, from which one more device reaches the inverter's input. The
    slave loop's inverter drives the output inverter, and a transmission gate joins the master's output to the
    slave's input."""
    inverters = set()
    for pull_up in devices:
        if pull_up.kind != "pfet" or power not in pull_up.ends:
            continue
        [node] = pull_up.ends - {power} or [power]
        for pull_down in devices:
            if pull_down.kind == "nfet" and pull_down.gate == pull_up.gate and pull_down.ends == {ground, node}:
                inverters.add((pull_up.gate, node))

    loops = []
    for gate, node in sorted(inverters):
        middles = {next(iter(device.ends - {rail})) for device in devices for rail in (power, ground)
                   if device.gate == node and rail in device.ends and len(device.ends) == 2}
        if any(device.ends == {middle, gate} for device in devices for middle in middles):
            loops.append((gate, node))

    drivers = [gate for gate, node in inverters if node == output]
    slaves = [loop for loop in loops if loop[1] in drivers]
    if len(loops) != 2 or len(slaves) != 1:
        raise CharacterisationError(f"found latch loops {loops} and output drivers {drivers}; a master-slave "
                                    f"flip-flop has two loops and one of them drives {output}")
    [slave] = slaves
    [master] = [loop for loop in loops if loop != slave]
    passing = {device.kind for device in devices if device.ends == {master[1], slave[0]}}
    if passing != {"nfet", "pfet"}:
        raise CharacterisationError(f"no transmission gate joins the master output {master[1]} to the slave input "
                                    f"{slave[0]}")
    return Storage(master, slave)


# CONSTRAINT GROUPS
@dataclass(frozen=True)
class Constraint:
    timing_type: str
    pin: str                       # the constrained pin; the clock for min_pulse_width
    related_pin: str

    @property
    def label(self):
        return f"{self.related_pin}->{self.pin} {self.timing_type}"


@dataclass(frozen=True)
class Case:
    """One bench of a search: the levels of the data inputs before and after the edge and what Q must store."""

    levels: tuple                  # (pin, level) of every data input before the edge
    after: tuple                   # the same after the edge
    stored: int


def next_state_pin(next_state: str) -> str:
    match = re.match(r"\W*([A-Za-z_]\w*)", next_state)
    if not match:
        raise CharacterisationError(f"next_state {next_state!r} names no pin")
    return match.group(1)


def clock_levels(next_state: str, stored: int) -> tuple:
    """The data inputs for CLK to Q: the first pin of next_state at the stored level and the others low."""
    function = Function(next_state)
    first = next_state_pin(next_state)
    levels = tuple((pin, stored if pin == first else 0) for pin in function.inputs)
    if function(dict(levels)) != stored:
        raise CharacterisationError(f"{first} alone does not set next_state to {stored}")
    return levels


class FlopRun(CellRun):
    TEMPLATE = "flop.sp"

    def __post_init__(self):
        super().__post_init__()
        ff = self.spec.ff
        if len(self.outputs) != 1:
            raise CharacterisationError(f"{self.cell}: a flip-flop must have one output, not {self.outputs}")
        [self.output] = self.outputs
        self.clock = ff["clocked_on"]
        self.next_state = Function(ff["next_state"])
        self.data_pins = self.next_state.inputs
        if self.clock not in self.inputs or set(self.data_pins) | {self.clock} != set(self.inputs):
            raise CharacterisationError(f"{self.cell}: inputs {self.inputs} are not {self.clock} and "
                                        f"{self.data_pins}")
        self.storage = self._find_storage()
        driven = [port for port in self.ports if port not in self.outputs]
        self.nodes = [f"v({name})" if name in {pin.lower() for pin in self.outputs} else f"v(xdut.{name})"
                      for name in cell_nodes(self.netlist, self.full, set(driven))]
        self.constraints = [Constraint(kind, pin, self.clock) for pin in self.data_pins for kind in (SETUP, HOLD)]
        self.constraints.append(Constraint(PULSE, self.clock, self.clock))
        self.constraint_slews = grid.geometric(SLEW_FIRST_S, self.max_transition_s, CONSTRAINT_POINTS)
        self.constraint_axes = {}
        self.constraint_points = {}
        self.case_points = {}
        self.case_widths = {}              # of each search's last bracket
        self.searched_axes = {}
        self.constraint_done = {}
        self.constraint_verdicts = {}
        self.constraint_notes = {}
        self.search_seconds = {}
        bounds = self.bounds
        self.search_resolution_s = (RESOLUTION_SHARE * bounds["arcs"]["refine_share"]
                                    * bounds["constraints"]["error_ps"] * 1e-12)
        self.search_window_s = 2 ** bounds["arcs"]["bisection_steps"] * self.search_resolution_s
        self._costs = {}
        self._searches = []
        self._search_shares = {}
        self._searches_in_deck = False

    def _find_storage(self):
        return storage_nodes(transistors(self.netlist, self.full), self.output)

    # ARC HOOKS
    def _output_arcs(self, output, function):
        # state 0 stores 1 and state 1 stores 0
        return [Arc(output, self.spec.ff["clocked_on"], "non_unate", ((("stored", 1),), (("stored", 0),)))]

    def _timing_type(self, a):
        return CLOCK_TO_Q

    def _timing_measures(self, a):
        return CLOCK_MEASURES

    def _transition_measures(self, a):
        return ("s1",)

    def _template_fields(self):
        initial = self.storage.initial(_number(self.vdd), "mic", "qic")
        storage = " ".join(f"v(xdut.{node.lower()})={{{value}}}" for node, value in initial.items())
        if not self._searches_in_deck:
            return {"stored_state": f".param qic=0 mic=0\n.ic {storage}"}

        # a search starts every transient from every node of its clock history's end
        names = [f"node_ic{k}" for k in range(len(self.nodes))]
        return {"stored_state": "\n".join([
            ".param qic=0 mic=0", f".nodeset {storage}", ".param " + " ".join(f"{name}=0" for name in names),
            ".ic " + " ".join(f"{node}={{{name}}}" for node, name in zip(self.nodes, names))])}

    def _deck(self, stage, points, may_fail=frozenset(), cost_s=0.0):
        searches = [SEARCH_MARK in text for text in points]
        if any(searches) and not all(searches):
            raise CharacterisationError(f"{self.cell}: deck {stage} mixes searches with other points")
        self._searches_in_deck = any(searches)
        try:
            return super()._deck(stage, points, may_fail, cost_s)
        finally:
            self._searches_in_deck = False

    # DECK TEXT
    def _sources(self):
        lines = []
        for pin in self.inputs:
            if pin == self.clock:
                pairs = " ".join(f"{k}n 0" for k in range(PWL_PAIRS))
                lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({pairs})")
            else:
                lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)")
        return "\n".join(lines)

    def _clock_alter(self, pairs, stop):
        pairs = list(pairs)
        if len(pairs) > PWL_PAIRS:
            raise CharacterisationError(f"{self.cell}: a clock of {len(pairs)} pairs")
        last = pairs[-1][1]
        pairs += [(stop + RAIL_PAD_S * k, last) for k in range(1, PWL_PAIRS - len(pairs) + 1)]
        values = " ".join(f"{time if isinstance(time, str) else _number(time)} "
                          f"{level if isinstance(level, str) else _number(level)}" for time, level in pairs)
        return f"alter @vin_{self.clock.lower()}[pwl] = [ {values} ]"

    def _level_alters(self, levels):
        lines = []
        for pin, level in levels:
            value = _number(self.vdd if level else 0.0)
            lines.append(f"alter @vin_{pin.lower()}[pulse] = [ {value} {value} 0 1e-12 1e-12 1 2 ]")
        return lines

    def _load_alter(self, load):
        return f"alter cload_{self.output.lower()} = {_number(load)}"

    def _flop_point(self, tag, alters, step, stop, measures, echo, q_start, m_start):
        def render(number):
            return fill("flop_point.sp", q_start=_number(self.vdd * q_start), m_start=_number(self.vdd * m_start),
                        alters=alters, step=_number(step), stop=_number(stop), measures=measures, id=number,
                        echo=echo)
        return tag, render, point_cost(stop, step, self.devices)

    def _step(self, ramps, coarse_settle=None):
        step = min(MAX_STEP_S, max(MIN_STEP_S, min(ramps) / STEPS_PER_RAMP))
        if coarse_settle is not None:
            step = max(step, coarse_settle / LADDER_STEPS_PER_SETTLE)
        return step

    def _clock_levels(self, stored):
        try:
            return clock_levels(self.spec.ff["next_state"], stored)
        except CharacterisationError as error:
            raise CharacterisationError(f"{self.cell}: {error}") from None

    # CLK TO Q POINTS
    def _arc_point(self, tag, a, s, stimulus, load):
        """One rising clock edge with the new level already at the data inputs, Q held at the other level by .ic
        and the master already holding the new level."""
        stored = dict(self.arcs[a].states[s])["stored"]
        ramp = stimulus.rise_s
        stop = START_S + ramp + stimulus.settle_s
        step = self._step([ramp], stimulus.settle_s if stimulus.coarse else None)
        alters = self._level_alters(self._clock_levels(stored))
        alters.append(self._clock_alter([(0, 0), (START_S, 0), (START_S + ramp, self.vdd)], stop))
        alters.append(self._load_alter(load))
        edge = "rise" if stored else "fall"
        measures = "\n".join([self._delay_measure("d1", self.clock, "rise", self.output, edge),
                              self._slew_measure("s1", self.output, edge),
                              f"meas tran q0 find v({self.output.lower()}) at={_number(START_S)}"])
        return self._flop_point(tag, "\n".join(alters), step, stop, measures, "q0=$&q0 d1=$&d1 s1=$&s1",
                                1 - stored, stored)

    def _check_start(self, values, level, tag):
        start = values.get("q0")
        share = self.bounds["constraints"]["q_settle_pct"] / 100
        if start is None or abs(start - level * self.vdd) > share * self.vdd:
            raise CharacterisationError(f"{self.cell}: {tag} starts {self.output} at {start} V, not within "
                                        f"{100 * share:g}% of {level * self.vdd:g} V")

    def _tables(self, a, index_1, index_2):
        """cell_rise and rise_transition from the points that store 1, the fall tables from those that store 0."""
        tables = {name: np.zeros((len(index_1), len(index_2))) for name in grid.TABLES}
        for i, slew in enumerate(index_1):
            for j, load in enumerate(index_2):
                for s, (delay, transition) in enumerate((("cell_rise", "rise_transition"),
                                                         ("cell_fall", "fall_transition"))):
                    values = self.points[(a, s, slew, load)]
                    tables[delay][i, j] = values["d1"]
                    tables[transition][i, j] = self._transition(values["s1"])
        return tables

    # PIN CAPACITANCE
    def _pin_points(self):
        """Each input swings once up and once down at every level of the other inputs, with the flip-flop storing
        what those levels give."""
        points = []
        slew = self.slews[GRID_POINTS // 2]
        stimulus = self._stimulus(slew, PIN_CAP_SETTLE_S)
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for s, levels in enumerate(itertools.product((0, 1), repeat=len(others))):
                state = dict(zip(others, levels))
                data = tuple((name, state.get(name, 0)) for name in self.data_pins if name != pin)
                alters = self._level_alters(data)
                if pin == self.clock:
                    alters.append(self._clock_alter([
                        (0, 0), (START_S, 0), (START_S + stimulus.rise_s, self.vdd),
                        (stimulus.fall_start_s, self.vdd), (stimulus.fall_start_s + stimulus.fall_s, 0)],
                        stimulus.stop_s))
                else:
                    clock = self.vdd if state[self.clock] else 0.0
                    alters.append(self._clock_alter([(0, clock), (START_S, clock)], stimulus.stop_s))
                    pulse = [0, self.vdd, START_S, stimulus.rise_s, stimulus.fall_s, stimulus.high_s, 1.0]
                    alters.append(f"alter @vin_{pin.lower()}[pulse] = [ {' '.join(_number(v) for v in pulse)} ]")
                alters.append(self._load_alter(LOAD_FIRST_F))
                measures = ramp_charge_measures(f"i(vin_{pin.lower()})", stimulus)
                stored = self.next_state({**dict(data), pin: 0}) if pin != self.clock else self.next_state(dict(data))
                points.append(self._flop_point(("pin", pin, s), "\n".join(alters), stimulus.step_s, stimulus.stop_s,
                                               measures, "q1=$&q1 q2=$&q2", stored, stored))
        return points

    def _pin_capacitances(self, points):
        caps = {}
        for (_, pin, s), values in points:
            q_rise, q_fall = values.get("q1"), values.get("q2")
            if q_rise is None or q_fall is None:
                raise CharacterisationError(f"{self.cell}: no charge measured on {pin} (state {s})")

            # the source current is negative while it charges the pin
            rise, fall = -q_rise / self.vdd, q_fall / self.vdd
            if not (rise > 0 and fall > 0):
                raise CharacterisationError(f"{self.cell}: pin {pin} draws {rise:.3e} F rising, {fall:.3e} F falling")
            old = caps.get(pin, (0.0, 0.0))
            caps[pin] = (max(old[0], rise), max(old[1], fall))
        return caps

    # CONSTRAINT CASES
    def cases(self, constraint: Constraint, edge: str) -> list[Case]:
        """Benches of one constraint table, one for each level that the edge can make the flip-flop store."""
        if constraint.timing_type == PULSE:
            return [Case(self._clock_levels(stored), self._clock_levels(stored), stored) for stored in (1, 0)]
        pin = constraint.pin
        before, after = (0, 1) if edge == "rise" else (1, 0)
        others = [name for name in self.data_pins if name != pin]
        by_stored = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            old = self.next_state({**state, pin: before})
            new = self.next_state({**state, pin: after})
            if old == new:
                continue
            stored = new if constraint.timing_type == SETUP else old
            start = tuple((name, state.get(name, before)) for name in self.data_pins)
            end = tuple((name, state.get(name, after)) for name in self.data_pins)
            by_stored.setdefault(stored, Case(start, end, stored))
        if not by_stored:
            raise CharacterisationError(f"{self.cell}: {pin} never changes next_state")
        return [by_stored[stored] for stored in sorted(by_stored, reverse=True)]

    def search_range(self, kind, related_slew, constrained_slew, edge):
        swings = max(self._full_swing(related_slew, "rise"), self._full_swing(related_slew, "fall"))
        if kind != PULSE:
            swings += self._full_swing(constrained_slew, edge)
        return tuple(fixed + share * swings for fixed, share in zip(SEARCH_FIXED_S[kind], SEARCH_SHARE[kind]))

    def _thresholds(self):
        header = self.header
        return header.input_threshold_pct_rise / 100, header.input_threshold_pct_fall / 100

    def search_window(self, kind, related_slew, constrained_slew, edge, predicted):
        """The window of search_window_s about a predicted value, inside the whole range, or None where the window
        would be the whole range."""
        low, high = self.search_range(kind, related_slew, constrained_slew, edge)
        window = (max(low, predicted - self.search_window_s / 2), min(high, predicted + self.search_window_s / 2))
        if window[0] >= window[1]:
            raise CharacterisationError(f"{self.cell}: predicted {kind} {predicted:.4g} s lies outside "
                                        f"{low:.4g} to {high:.4g} s")
        return None if window == (low, high) else window

    def search_point(self, tag, constraint: Constraint, edge: str, case: Case, related_slew: float,
                     constrained_slew: float | None, window=None):
        """One whole bisection of a constraint at one point, inside one point of a deck. With a window, the
        bisection runs in the window first, and over the whole range where the window does not hold the limit."""
        kind = constraint.timing_type
        rise_share, fall_share = self._thresholds()
        clock_rise = self._full_swing(related_slew, "rise")
        clock_fall = self._full_swing(related_slew, "fall")
        low, high = self.search_range(kind, related_slew, constrained_slew, edge)
        if window is not None and not (low <= window[0] < window[1] <= high):
            raise CharacterisationError(f"{self.cell}: window {window} is not inside {low:.4g} to {high:.4g} s")
        window_low, window_high = window or (low, high)
        vdd = self.vdd
        stored = case.stored
        q = self.output.lower()
        lets, trial_alters = [], []
        static = self._level_alters(case.levels) + [self._load_alter(SEARCH_LOAD_F)]

        if kind in (SETUP, HOLD):
            pin = constraint.pin
            data = self._full_swing(constrained_slew, edge)
            cross = rise_share if edge == "rise" else 1 - fall_share
            before, after = dict(case.levels)[pin], dict(case.after)[pin]
            if kind == SETUP:
                clock_at = START_S + max(high + cross * data, rise_share * clock_rise)
                start = f"{_number(clock_at - cross * data)} - trial"
                stop = clock_at + (1 - rise_share) * clock_rise + SEARCH_SETTLE_S
                reference = self._level_alters(case.after)
                histories = ((case.levels, case.after), (case.levels, case.levels))
            else:
                clock_at = START_S + max(-low + cross * data, rise_share * clock_rise)
                start = f"{_number(clock_at - cross * data)} + trial"
                stop = clock_at + high + (1 - cross) * data + SEARCH_SETTLE_S
                reference = self._level_alters(case.levels)
                histories = ((case.after, case.levels), (case.after, case.levels))
            clock = self._clock_alter([(0, 0), (clock_at - rise_share * clock_rise, 0),
                                       (clock_at + (1 - rise_share) * clock_rise, vdd)], stop)
            reference = reference + [self._load_alter(SEARCH_LOAD_F), clock]
            static.append(clock)
            lets.append(f"  let edge_start = {start}")
            trial_alters.append(f"  alter @vin_{pin.lower()}[pulse] = [ {_number(before * vdd)} {_number(after * vdd)} "
                                f"$&edge_start {_number(data)} {_number(data)} 1 2 ]")
            capture = _number(clock_at)
            first_cross, moving_slew = clock_at, constrained_slew
            step = self._step([clock_rise, data])
        elif edge == "rise":
            # high pulse: the clock rises to capture and falls after the trial width
            first_at = START_S + rise_share * clock_rise
            stop = first_at + high + clock_fall + SEARCH_SETTLE_S
            ramp_start = first_at - rise_share * clock_rise
            clock = self._clock_alter([(0, 0), (ramp_start, 0), (ramp_start + clock_rise, vdd)], stop)
            reference = self._level_alters(case.levels) + [self._load_alter(SEARCH_LOAD_F), clock]
            lets += self._pulse_lets(ramp_start, clock_rise, clock_fall, 1 - fall_share, first_at)
            trial_alters.append("  " + self._clock_alter(
                [(0, 0), (_number(ramp_start), 0), ("$&corner_1", "$&peak"), ("$&corner_2", "$&peak"),
                 ("$&ramp_end", 0)], stop))
            capture = _number(first_at)
            step = self._step([clock_rise, clock_fall])
        else:
            # low pulse: the clock falls, the master takes the data, and the clock rises after the trial width
            first_at = START_S + (1 - fall_share) * clock_fall
            stop = first_at + high + PULSE_REFERENCE_S + clock_rise + SEARCH_SETTLE_S
            ramp_start = first_at - (1 - fall_share) * clock_fall
            reference_rise = first_at + high + PULSE_REFERENCE_S - rise_share * clock_rise
            clock = self._clock_alter([(0, vdd), (ramp_start, vdd), (ramp_start + clock_fall, 0),
                                       (reference_rise, 0), (reference_rise + clock_rise, vdd)], stop)
            reference = self._level_alters(case.levels) + [self._load_alter(SEARCH_LOAD_F), clock]
            lets += self._pulse_lets(ramp_start, clock_fall, clock_rise, rise_share, first_at)
            trial_alters.append("  " + self._clock_alter(
                [(0, vdd), (_number(ramp_start), vdd), ("$&corner_1", "$&trough"), ("$&corner_2", "$&trough"),
                 ("$&ramp_end", vdd)], stop))
            lets.append(f"  let trough = {_number(vdd)} - peak")
            capture = f"{_number(first_at)} + trial"
            step = self._step([clock_rise, clock_fall])

        if kind == PULSE:
            conditioning = self._clock_levels(1 - stored)
            histories = ((conditioning, case.levels), (conditioning, case.levels))
            first_cross, moving_slew = first_at, related_slew
        low_pulse = kind == PULSE and edge == "fall"
        moves = [self._move(moving_slew, old, new) for start, levels in histories
                 for (_, old), (_, new) in zip(start, levels) if old != new]
        end = self._history_end(related_slew, low_pulse, moves, first_cross)
        history_texts, history_cost = [], 0.0
        for name, (start, levels) in zip(("reference_qstart", "trials_qstart"), histories):
            if name == "trials_qstart" and histories[1] == histories[0]:
                history_texts.append(lambda longer: 'set trials_qstart = "$reference_qstart"')
                continue
            render_history, cost = self._history(name, start, levels, 1 - stored, related_slew, moving_slew,
                                                 low_pulse, end, first_cross, step)
            history_texts.append(render_history)
            history_cost += cost

        threshold = self._level(getattr(self.header, f"output_threshold_pct_{'rise' if stored else 'fall'}"))
        settle = self.bounds["constraints"]["q_settle_pct"] / 100 * vdd
        late_test = f"ge {_number(threshold)}" if stored else f"le {_number(threshold)}"
        end_test = f"ge {_number(vdd - settle)}" if stored else f"le {_number(settle)}"
        steps = self.bounds["arcs"]["bisection_steps"]

        def render(number, longer=False):
            return fill(
                "flop_search.sp", reference_history=history_texts[0](longer), trial_history=history_texts[1](longer),
                reference_alters="\n".join(reference), static_alters="\n".join(static), step=_number(step),
                stop=_number(stop + step if longer else stop), end=_number(stop - step),
                max_step=_number(step * SEARCH_MAX_STEP_SHARE),
                clock=self.clock.lower(), clock_threshold=_number(self._level(100 * rise_share)),
                q=q, q_threshold=_number(threshold), q_edge="rise" if stored else "fall",
                low=_number(low), high=_number(high), window_low=_number(window_low),
                window_high=_number(window_high), passes=1 if window is None else 2, steps=steps,
                trial_lets="\n".join(lets),
                trial_alters="\n".join(trial_alters), capture_time=capture,
                late_factor=_number(1 + self.bounds["constraints"]["push_out_pct"] / 100),
                late_test=late_test, end_test=end_test, id=number)
        return tag, render, (steps + 1) * point_cost(stop, step, self.devices) + history_cost

    def _history_clock(self, clock_slew, low_pulse):
        """The clock of a history and the end of its last ramp: one pulse from START_S that stays high
        HISTORY_HIGH_S after its rising ramp, or only the rising ramp before a low pulse."""
        vdd = self.vdd
        risen = START_S + self._full_swing(clock_slew, "rise")
        if low_pulse:
            return [(0, 0), (START_S, 0), (risen, vdd)], risen
        fallen = risen + HISTORY_HIGH_S + self._full_swing(clock_slew, "fall")
        return [(0, 0), (START_S, 0), (risen, vdd), (fallen - self._full_swing(clock_slew, "fall"), vdd),
                (fallen, 0)], fallen

    def _history_end(self, clock_slew, low_pulse, moves, first_cross):
        """When the histories of a search end: the moving inputs cross HISTORY_LEAD_S before the search's first
        clock crossing, and start their ramps after the clock's last history ramp. moves holds (ramp, share of
        the ramp at its crossing) of each input that moves."""
        _, clock_end = self._history_clock(clock_slew, low_pulse)
        end = max(clock_end + HISTORY_LEAD_S + cross * ramp - first_cross for ramp, cross in moves)
        for ramp, cross in moves:
            if HISTORY_LEAD_S < first_cross + (1 - cross) * ramp:
                raise CharacterisationError(
                    f"{self.cell}: an input that crosses {HISTORY_LEAD_S:.3g} s before the search's first clock "
                    f"edge is still moving when the search starts ({ramp:.3g} s ramp, first crossing at "
                    f"{first_cross:.3g} s)")
        return end

    def _move(self, slew, old, new):
        """(ramp, share of the ramp at its crossing) of an input moving from old to new."""
        rise_share, fall_share = self._thresholds()
        edge = "rise" if new > old else "fall"
        return self._full_swing(slew, edge), rise_share if edge == "rise" else 1 - fall_share

    def _history(self, name, conditioning, levels, level, clock_slew, moving_slew, low_pulse, end, first_cross, step):
        """The clock history before a search: a clock pulse that stores level with the data inputs at the
        conditioning levels (for a low pulse the clock stays high), then the inputs that differ move to the levels
        that the search starts at. Each node's voltage at its end is copied into that node's .ic."""
        vdd = self.vdd
        if self.next_state(dict(conditioning)) != level:
            raise CharacterisationError(f"{self.cell}: history levels {conditioning} do not store {level}")
        pairs, _ = self._history_clock(clock_slew, low_pulse)
        alters = []
        for (pin, old), (_, new) in zip(conditioning, levels):
            if old == new:
                alters += self._level_alters([(pin, new)])
                continue
            ramp, cross = self._move(moving_slew, old, new)
            pulse = [old * vdd, new * vdd, end + first_cross - HISTORY_LEAD_S - cross * ramp, ramp, ramp, 1.0, 2.0]
            alters.append(f"alter @vin_{pin.lower()}[pulse] = [ {' '.join(_number(value) for value in pulse)} ]")
        alters.append(self._load_alter(SEARCH_LOAD_F))
        alters.append(self._clock_alter(pairs, end))
        copies = [f"node_ic{k}" for k in range(len(self.nodes))]

        # the run goes a print step past the end, where every node is read
        def render(longer):
            return fill(
                "flop_history.sp", level=_number(level * vdd), alters="\n".join(alters), variable=name,
                op_copies="\n".join([f"let op{k} = {node}" for k, node in enumerate(self.nodes)]
                                    + [f"alterparam {copy}=$&op{k}" for k, copy in enumerate(copies)]),
                step=_number(step), stop=_number(end + (2 if longer else 1) * step),
                max_step=_number(step * SEARCH_MAX_STEP_SHARE),
                measures="\n".join([f"meas tran end{k} find {node} at={_number(end)}"
                                    for k, node in enumerate(self.nodes)]
                                   + [f"meas tran hq find v({self.output.lower()}) at={_number(end)}"]),
                tran_copies="\n".join(f"alterparam {copy}=$&end{k}" for k, copy in enumerate(copies)))
        return render, point_cost(end + step, step, self.devices)

    def _pulse_lets(self, ramp_start, first_ramp, second_ramp, second_cross, first_at):
        """Corners of a clock pulse whose edges cross their thresholds the trial width apart. A pulse too short for
        its ramps to reach the far rail becomes a triangle that turns where the two ramps meet."""
        vdd = _number(self.vdd)
        return [
            f"  let second_start = {_number(first_at - second_cross * second_ramp)} + trial",
            f"  let meet = (1 + {_number(ramp_start)} / {_number(first_ramp)} + second_start / {_number(second_ramp)})"
            f" / (1 / {_number(first_ramp)} + 1 / {_number(second_ramp)})",
            f"  let corner_1 = meet - {_number(APEX_S / 2)}",
            f"  let corner_2 = meet + {_number(APEX_S / 2)}",
            f"  if meet gt {_number(ramp_start + first_ramp)}",
            f"    let corner_1 = {_number(ramp_start + first_ramp)}",
            "    let corner_2 = second_start",
            "  end",
            f"  let peak = {vdd} * (corner_1 - {_number(ramp_start)}) / {_number(first_ramp)}",
            f"  let ramp_end = corner_2 + peak / {vdd} * {_number(second_ramp)}",
        ]

    def _decks(self, stage, points, may_fail=frozenset()):
        """Decks of search points carry a second text with every transient one print step longer, which the pool
        runs where ngspice aborts a transient at its last time point ("timestep too small")."""
        decks = super()._decks(stage, points, may_fail)
        if not points or points[0][0][0] != "search":
            return decks
        renders = {tag: render for tag, render, _ in points}
        return [dataclasses.replace(deck, retry_text=self._deck(
                    deck.name.split(".", 2)[2], [renders[tag](k, True) for k, tag in enumerate(tags)], may_fail,
                    deck.cost_s).text)
                for deck, tags in zip(decks, self._pending)]

    # CONSTRAINT ROUNDS
    def _start_grids(self):
        super()._start_grids()
        for c, constraint in enumerate(self.constraints):
            clock = list(self.constraint_slews)
            data = None if constraint.timing_type == PULSE else list(self.constraint_slews)
            self.constraint_axes[c] = (clock, data)
            self.constraint_done[c] = False

    def needs_round(self):
        return super().needs_round() or not all(self.constraint_done.values())

    def _constraint_wanted(self, c, number):
        """Points of this round: those never searched, and after the first round those whose last bracket is wider
        than the resolution that refinement needs."""
        clock, data = self.constraint_axes[c]
        if data is None:
            wanted = [(x, None) for x in clock + grid.midpoints(clock)]
        else:
            wanted = [(x, y) for x in clock for y in data]
            wanted += [(x, y) for x in grid.midpoints(clock) for y in grid.midpoints(data)]

        # six printed digits widen a bracket of 0.25 ps by up to a few fs
        coarse = {(x, y) for (cc, _, _, x, y), width in self.case_widths.items()
                  if cc == c and width > COARSE_SHARE * self.search_resolution_s}
        return [(x, y) for x, y in wanted
                if (c, "rise", x, y) not in self.constraint_points or (number > 1 and (x, y) in coarse)]

    def _predicted(self, c, edge, k, x, y):
        """A case's value where it was searched before, or else interpolated on the axes of the last round."""
        known = self.case_points.get((c, edge, k, x, y))
        if known is not None:
            return known
        clock, data = self.searched_axes[c]
        if data is None:
            return float(np.interp(x, clock, [self.case_points[(c, edge, k, xx, None)] for xx in clock]))
        values = [[self.case_points[(c, edge, k, xx, yy)] for yy in data] for xx in clock]
        return grid.bilinear(clock, data, values, x, y)

    def round_decks(self, number):
        decks = super().round_decks(number)
        tags = self._pending
        points = []
        for c, constraint in enumerate(self.constraints):
            if self.constraint_done[c]:
                continue
            for x, y in self._constraint_wanted(c, number):
                for edge in ("rise", "fall"):
                    for k, case in enumerate(self.cases(constraint, edge)):
                        window = None
                        if number > 1:
                            window = self.search_window(constraint.timing_type, x, y, edge,
                                                        self._predicted(c, edge, k, x, y))
                        points.append(self.search_point(("search", c, edge, k, x, y), constraint, edge, case, x, y,
                                                        window))
        decks += self._decks(f"search{number}", points)
        self._pending = tags + self._pending
        self._costs = {tag: cost for tag, _, cost in points}
        return decks

    def _take_points(self, results):
        # a deck's seconds are shared among its searches by their estimated cost
        self._search_shares = {}
        for tags, result in zip(self._pending, results):
            costs = [self._costs.get(tag, 0.0) for tag in tags]
            for tag, cost in zip(tags, costs):
                if tag[0] == "search" and not result.cached:
                    self._search_shares[tag] = result.seconds * cost / sum(costs)
        taken = super()._take_points(results)
        for tag, values in taken:
            if tag[0] in ("ladder", "limit", "grid"):
                a, s = (tag[2], tag[3]) if tag[0] == "limit" else (tag[1], tag[2])
                self._check_start(values, 1 - dict(self.arcs[a].states[s])["stored"], tag)
        self._searches = [(tag, values) for tag, values in taken if tag[0] == "search"]
        return [(tag, values) for tag, values in taken if tag[0] != "search"]

    def read_round(self, results, number):
        self._searches = []
        super().read_round(results, number)
        steps = self.bounds["arcs"]["bisection_steps"]
        touched = set()
        for tag, values in self._searches:
            _, c, edge, k, x, y = tag
            constraint = self.constraints[c]
            value = self._search_value(constraint, edge, k, values, (x, y))
            self.case_points[(c, edge, k, x, y)] = value
            self.case_widths[(c, edge, k, x, y)] = value - values["low"]
            touched.add((c, edge, x, y))
            passes = int(round(values.get("passes") or 1))
            record = self.search_seconds.setdefault(constraint.label, {"searches": 0, "transients": 0, "seconds": 0.0,
                                                                      "whole_range_again": 0})
            record["searches"] += 1
            record["transients"] += steps * passes + 1
            record["whole_range_again"] += passes - 1
            self.transients += steps * passes
            record["seconds"] += self._search_shares.get(tag, 0.0)
        for c, edge, x, y in touched:
            self.constraint_points[(c, edge, x, y)] = max(
                self.case_points[(c, edge, k, x, y)] for k in range(len(self.cases(self.constraints[c], edge))))

        last = number >= self.bounds["arcs"]["refine_rounds"]
        for c in range(len(self.constraints)):
            if not self.constraint_done[c]:
                self.searched_axes[c] = self.constraint_axes[c]
                self._refine_constraint(c, last)

    def _search_value(self, constraint, edge, k, values, tag_slews):
        """The search's passing offset, after checks that the reference stored its level and that the range
        held both a failing and a passing step."""
        where = f"{self.cell}: {constraint.label} {edge} case {k}"
        case = self.cases(constraint, edge)[k]
        low, high = self.search_range(constraint.timing_type, *tag_slews, edge)
        missing = [name for name in ("value", "low", "dref", "qref", "qstart", "qstart_trials")
                   if values.get(name) is None]
        if missing:
            raise CharacterisationError(f"{where} gave no {', '.join(missing)}")
        share = self.bounds["constraints"]["q_settle_pct"] / 100
        for name in ("qstart", "qstart_trials"):
            if abs(values[name] - (1 - case.stored) * self.vdd) > share * self.vdd:
                raise CharacterisationError(f"{where}: the clock history leaves {self.output} at {values[name]:.4g} "
                                            f"V, not within {100 * share:g}% of {(1 - case.stored) * self.vdd:g} V")
        if abs(values["qref"] - case.stored * self.vdd) > share * self.vdd:
            raise CharacterisationError(f"{where}: the reference leaves {self.output} at {values['qref']:.4g} V, "
                                        f"not within {100 * share:g}% of its rail")
        # the deck prints six digits, so an end of the range that no step left reads up to a few fs off it
        margin = (high - low) / 2 ** self.bounds["arcs"]["bisection_steps"] / 2
        if values["value"] > high - margin:
            raise CharacterisationError(f"{where}: no step passed up to {high:.3e} s")
        if values["low"] < low + margin:
            raise CharacterisationError(f"{where}: every step passed down to {low:.3e} s")
        return values["value"]

    def constraint_tables(self, c, clock, data):
        names = {}
        for edge, name in zip(("rise", "fall"), CONSTRAINT_TABLES):
            if data is None:
                names[name] = np.array([self.constraint_points[(c, edge, x, None)] for x in clock])
            else:
                names[name] = np.array([[self.constraint_points[(c, edge, x, y)] for y in data] for x in clock])
        return names

    def case_tables(self, c, clock, data):
        """Each case's own table, for the tables that are the larger of two cases or more."""
        cases = {}
        for edge, name in zip(("rise", "fall"), CONSTRAINT_TABLES):
            count = len(self.cases(self.constraints[c], edge))
            if count < 2:
                continue
            if data is None:
                cases[name] = [np.array([self.case_points[(c, edge, k, x, None)] for x in clock])
                               for k in range(count)]
            else:
                cases[name] = [np.array([[self.case_points[(c, edge, k, x, y)] for y in data] for x in clock])
                               for k in range(count)]
        return cases

    def _widest_bracket(self, c, clock, data):
        table = {(x, y) for x in clock for y in (data or [None])}
        return max((width for (cc, _, _, x, y), width in self.case_widths.items() if cc == c and (x, y) in table),
                   default=0.0)

    def _refine_constraint(self, c, last):
        bound = self.bounds["constraints"]
        share = self.bounds["arcs"]["refine_share"]
        clock, data = self.constraint_axes[c]
        tables = self.constraint_tables(c, clock, data)
        limits = (bound["error_pct"], bound["error_ps"])
        cases = self.case_tables(c, clock, data)
        if data is None:
            centres = self.constraint_tables(c, grid.midpoints(clock), None)

            def refined(part):
                new_clock, failing = refine_line(clock, tables, centres, *limits, part, CONSTRAINT_CUTS, cases)
                return new_clock, None, failing
        else:
            centres = self.constraint_tables(c, grid.midpoints(clock), grid.midpoints(data))

            def refined(part):
                return grid.refine_cut(clock, data, tables, centres, *limits, part, CONSTRAINT_CUTS, cases)

        new_clock, new_data, failing = refined(share)
        crowded = max(len(new_clock), len(new_data or [])) > CONSTRAINT_LINES
        widest = self._widest_bracket(c, clock, data)
        coarse = widest > COARSE_SHARE * self.search_resolution_s
        if not failing and coarse and not last:
            # the table stays open so its coarse points are searched again in their windows
            return
        if not failing and not coarse:
            self.constraint_done[c] = True
            self.constraint_verdicts[c] = ("pass", None)
        elif not failing:
            self.constraint_done[c] = True
            self.constraint_verdicts[c] = ("miss", (CONSTRAINT_TABLES[0], 0, 0, 0.0, widest,
                                                    COARSE_SHARE * self.search_resolution_s, "bracket"))
        elif last or crowded:
            _, _, final = refined(1.0)
            self.constraint_done[c] = True
            self.constraint_verdicts[c] = ("miss", grid.worst(final)) if final else ("pass", grid.worst(failing))
            if crowded:
                self.constraint_notes[c] = f"refinement stopped before a cut past {CONSTRAINT_LINES} points an axis"
        else:
            self.constraint_axes[c] = (new_clock, new_data)

    # MODEL
    def model(self) -> dict:
        model = super().model()
        misses = [] if model["verdict"] == "pass" else [model["verdict"][len("miss: "):]]
        for c, constraint in enumerate(self.constraints):
            verdict, worst = self.constraint_verdicts[c]
            if verdict == "miss":
                name, i, j, simulated, error, limit, what = worst
                if what == "bracket":
                    misses.append(f"{constraint.label}: a table point's last bracket is {error * 1e12:.2f} ps wide, "
                                  f"past {limit * 1e12:.2f} ps")
                    continue
                where = "centre" if what == "centre" else f"{what} estimate"
                misses.append(f"{constraint.label} {name} {where} of cell ({i}, {j}) off by {error * 1e12:.2f} ps, "
                              f"allowed {limit * 1e12:.2f} ps" + (f" ({self.constraint_notes[c]})"
                                                                  if c in self.constraint_notes else ""))
            clock, data = self.constraint_axes[c]
            arc = {"pin": constraint.pin, "related_pin": constraint.related_pin,
                   "timing_type": constraint.timing_type, "index_1_s": list(clock)}
            if data is not None:
                arc["index_2_s"] = list(data)
            arc.update({name: table.tolist() for name, table in self.constraint_tables(c, clock, data).items()})
            model["arcs"].append(arc)
        model["verdict"] = "pass" if not misses else "miss: " + "; ".join(misses)
        model["ff"] = {"state": list(self.spec.ff["state"]), "clocked_on": self.clock,
                       "next_state": self.spec.ff["next_state"]}
        for pin in model["pins"]:
            if pin["name"] == self.clock:
                pin["clock"] = True
        grids = ", ".join(f"{constraint.label} {len(self.constraint_axes[c][0])}"
                          + (f"x{len(self.constraint_axes[c][1])}" if self.constraint_axes[c][1] else "")
                          for c, constraint in enumerate(self.constraints))
        model["notes"].append(f"constraint grids: {grids}")
        return model

    def summary(self) -> dict:
        summary = super().summary()
        summary["constraint_grids"] = {constraint.label: [len(axis) for axis in self.constraint_axes[c] if axis]
                                       for c, constraint in enumerate(self.constraints)}
        summary["searches"] = self.search_seconds
        summary["widest_bracket_s"] = {constraint.label: self._widest_bracket(c, *self.constraint_axes[c])
                                       for c, constraint in enumerate(self.constraints)}
        return summary


def refine_line(axis, tables, centres, error_pct, error_ps, share, most, cases=None):
    """Refinement of one-axis tables: an interval whose centre misses linear interpolation is cut into parts of
    equal ratio, as many as grid.cuts() gives for its error. For a table that is the larger of the cases in
    cases[name], an interval where the cases cross is judged as grid.crease() judges a cell."""
    new = set(axis)
    failing = []
    asked = {}
    for name, values in tables.items():
        simulated = np.asarray(centres[name], dtype=float)
        error = simulated - (values[:-1] + values[1:]) / 2
        by_case = [np.asarray(case, dtype=float) for case in (cases or {}).get(name, [])]
        for i in range(len(axis) - 1):
            if not np.isfinite(error[i]):
                raise CharacterisationError(f"{name} centre {i} is not finite")
            limit = grid.allowed(simulated[i], error_pct, error_ps, share)
            creased = 0.0
            if len(by_case) > 1:
                # a line is a cell whose second axis does not change
                creased, _ = grid.crease([np.repeat(case[i:i + 2, None], 2, axis=1) for case in by_case])
            if max(abs(error[i]), creased) <= limit:
                continue
            if creased > abs(error[i]):
                failing.append((name, i, 0, simulated[i], creased, limit, "crease"))
            else:
                failing.append((name, i, 0, simulated[i], error[i], limit, "centre"))
            # a kink's error falls with the interval and a bend's with its square, so each asks its own count
            parts = grid.cuts(abs(error[i]), limit, most)
            if creased > limit / 2:
                parts = max(parts, min(most, max(2, math.ceil(2 * creased / limit))))
            asked[i] = max(asked.get(i, 2), parts)
    for i, parts in asked.items():
        new.update(grid.cut_points(axis[i], axis[i + 1], parts))
    return sorted(new), failing
