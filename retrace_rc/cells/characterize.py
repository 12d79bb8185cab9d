import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from retrace_rc import project
from retrace_rc.cells import catalogue, grid, kit
from retrace_rc.cells.arcs import Arc, enumerate_arcs
from retrace_rc.cells.header import Header, load_header
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.spice.decks import fill
from retrace_rc.spice.pool import Deck


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped_lib: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "ff": Corner("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}

# START GRID
SLEW_FIRST_S = 0.01e-9
LOAD_FIRST_F = 0.5e-15
GRID_POINTS = 7

# MAX_CAPACITANCE LADDER
LADDER_FIRST_F = 1e-15
LADDER_STEPS = 13                  # 1 fF to 4.096 pF by factors of two
LADDER_SETTLE_S = 2e-9
LADDER_SETTLE_S_PER_F = 20e-9 / 1e-12

# STIMULUS TIMING
START_S = 0.1e-9
MIN_STEP_S = 1e-12
MAX_STEP_S = 5e-12                 # a slow input can still give a fast output edge
STEPS_PER_RAMP = 50
LADDER_STEPS_PER_SETTLE = 4000
PIN_CAP_SETTLE_S = 2e-9

# DECK COST
# A stage is cut into decks of about DECK_TARGET_S of estimated ngspice time, whatever the number of workers,
# so that a deck's text and cache key do not follow --jobs. The time of a transient grows with its count of
# maximum steps and with the cell's devices, as fitted to the 21 decks of the four-cell run at tt.
DECK_TARGET_S = 30.0
MODEL_LOAD_S = 0.6                 # the corner's include file, not the kit's .lib section
STEP_S = 20e-6
STEP_S_PER_DEVICE = 9.5e-6

SUPPLY_NODES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
EDGE_MEASURES = ("d1", "s1", "d2", "s2")


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise CharacterisationError(f"unknown corner {name!r}; corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacterisationError(f"{netlist}: no .subckt {subckt}")
    return match.group(1).split()


def _number(value: float) -> str:
    return f"{value:.6e}"


def ramp_charge_measures(current: str, stimulus) -> str:
    """Charge into a pin while each ramp of the stimulus moves, q1 rising and q2 falling. Charge that still flows
    after a ramp has ended is the Miller charge of a slow output, which the driving stage no longer sees."""
    rise_end = START_S + stimulus.rise_s
    fall_end = stimulus.fall_start_s + stimulus.fall_s
    return "\n".join([
        f"meas tran q1 integ {current} from={_number(START_S)} to={_number(rise_end)}",
        f"meas tran q2 integ {current} from={_number(stimulus.fall_start_s)} to={_number(fall_end)}"])


def point_cost(stop_s: float, step_s: float, devices: int) -> float:
    return (STEP_S + STEP_S_PER_DEVICE * devices) * stop_s / step_s


def device_count(netlist: Path, subckt: str) -> int:
    lines = netlist.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt.lower()} "))
    devices = 0
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return devices
        devices += line[:1].lower() in ("m", "x")
    raise CharacterisationError(f"{netlist}: .subckt {subckt} has no .ends")


@dataclass
class Stimulus:
    """Timing of one point: the related input rises, settles, falls and settles again. With fall_first it rests
    high, falls, settles, rises and settles again, so each edge has the other start."""

    rise_s: float
    fall_s: float
    settle_s: float
    coarse: bool = False
    fall_first: bool = False

    @property
    def high_s(self):
        return self.rise_s + self.settle_s

    @property
    def fall_start_s(self):
        return START_S + self.rise_s + self.high_s

    @property
    def low_s(self):
        return self.fall_s + self.settle_s

    @property
    def stop_s(self):
        if self.fall_first:
            return START_S + self.fall_s + self.low_s + self.rise_s + self.settle_s
        return self.fall_start_s + self.fall_s + self.settle_s

    @property
    def step_s(self):
        step = min(MAX_STEP_S, max(MIN_STEP_S, min(self.rise_s, self.fall_s) / STEPS_PER_RAMP))
        if self.coarse:
            step = max(step, self.settle_s / LADDER_STEPS_PER_SETTLE)
        return step


@dataclass
class CellRun:
    cell: str
    corner: Corner
    header: Header
    netlist: Path
    lef: kit.LefCell
    spec: catalogue.CellSpec
    arcs: list[Arc] = field(default_factory=list)
    bounds: dict = field(default_factory=dict)

    # results
    ladder: dict = field(default_factory=dict)
    pin_caps: dict = field(default_factory=dict)
    max_capacitance: dict = field(default_factory=dict)
    limit_search: dict = field(default_factory=dict)
    index_1: dict = field(default_factory=dict)
    index_2: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    fall_first_points: dict = field(default_factory=dict)
    start_misses: dict = field(default_factory=dict)
    done: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    rounds: int = 0
    wall_seconds: float = 0.0      # from the start of the run to the end of the cell's last stage
    decks: int = 0
    transients: int = 0
    seconds: float = 0.0
    _pending: list = field(default_factory=list)

    def __post_init__(self):
        self.full = kit.full_name(self.cell)
        self.ports = subckt_ports(self.netlist, self.full)
        self.devices = device_count(self.netlist, self.full)
        self.inputs = [pin.name for pin in self.lef.pins if pin.use == "signal" and pin.direction == "input"]
        self.outputs = [pin.name for pin in self.lef.pins if pin.use == "signal" and pin.direction == "output"]
        lef_names = {pin.name for pin in self.lef.pins}
        if set(self.ports) != lef_names:
            raise CharacterisationError(f"{self.netlist}: ports {self.ports} are not the LEF pins {sorted(lef_names)}")
        for output, function in self.spec.functions.items():
            if output not in self.outputs:
                raise CharacterisationError(f"{self.cell}: catalogue output {output} is not a LEF output")
            self.arcs.extend(self._output_arcs(output, function))
        for arc in self.arcs:
            if arc.related_pin not in self.inputs:
                raise CharacterisationError(f"{self.cell}: {arc.label} names {arc.related_pin}, not a LEF input")
        self.vdd = self.corner.vdd
        self.time_unit = self.header.time_unit_s
        self.max_transition_s = self.header.default_max_transition * self.time_unit
        self.slews = grid.geometric(SLEW_FIRST_S, self.max_transition_s, GRID_POINTS)

    # ARC HOOKS
    # A subclass for another kind of cell changes these, and the stages below stay as they are.
    TEMPLATE = "arc.sp"

    def _output_arcs(self, output, function):
        return enumerate_arcs(output, function)

    def _timing_type(self, a):
        return "combinational"

    def _timing_measures(self, a):
        return EDGE_MEASURES

    def _transition_measures(self, a):
        return ("s1", "s2")

    def _template_fields(self):
        return {}

    # THRESHOLDS
    def _level(self, pct):
        return self.vdd * pct / 100

    def _full_swing(self, slew_s, edge):
        return self.header.full_swing(slew_s, edge)

    def _transition(self, measured_s):
        return measured_s / self.header.slew_derate_from_library

    # DECK TEXT
    def _sources(self):
        return "\n".join(f"vin_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for pin in self.inputs)

    def _dut_ports(self):
        return " ".join(SUPPLY_NODES.get(port, port.lower()) for port in self.ports)

    def _loads(self):
        return "\n".join(f"cload_{pin.lower()} {pin.lower()} 0 {_number(LOAD_FIRST_F)}" for pin in self.outputs)

    def _decks(self, stage, points, may_fail=frozenset()):
        """Cuts (tag, render, cost) points into decks of about DECK_TARGET_S and remembers the tags of each."""
        self._pending = []
        chunks, chunk, cost = [], [], MODEL_LOAD_S
        for point in points:
            if chunk and cost + point[2] > DECK_TARGET_S:
                chunks.append((chunk, cost))
                chunk, cost = [], MODEL_LOAD_S
            chunk.append(point)
            cost += point[2]
        if chunk:
            chunks.append((chunk, cost))
        decks = []
        for number, (chunk, cost) in enumerate(chunks, 1):
            name = stage if len(chunks) == 1 else f"{stage}.part{number}"
            self._pending.append([tag for tag, _, _ in chunk])
            decks.append(self._deck(name, [render(k) for k, (_, render, _) in enumerate(chunk)], may_fail, cost))
        return decks

    def _deck(self, stage, points, may_fail=frozenset(), cost_s=0.0):
        text = fill(
            self.TEMPLATE, cell=self.full, stage=stage, corner=self.corner.name,
            models=ensure_corner_models(self.corner.process), netlist=self.netlist.resolve(), temp=self.corner.temp,
            vdd=self.vdd, sources=self._sources(), ports=self._dut_ports(), subckt=self.full,
            loads=self._loads(), points="\n".join(points), **self._template_fields())
        return Deck(f"{self.cell}.{self.corner.name}.{stage}", text, frozenset(may_fail), cost_s)

    def _alters(self, related, state, stimulus, load, pin):
        lines = []
        levels = dict(state)
        for name in self.inputs:
            source = f"vin_{name.lower()}"
            if name == related and stimulus.fall_first:
                pulse = [self.vdd, 0, START_S, stimulus.fall_s, stimulus.rise_s, stimulus.low_s, 1.0]
            elif name == related:
                pulse = [0, self.vdd, START_S, stimulus.rise_s, stimulus.fall_s, stimulus.high_s, 1.0]
            else:
                level = self.vdd if levels.get(name, 0) else 0.0
                pulse = [level, level, 0, 1e-12, 1e-12, 0.5, 1.0]
            lines.append(f"alter @{source}[pulse] = [ {' '.join(_number(value) for value in pulse)} ]")
        for name in self.outputs:
            lines.append(f"alter cload_{name.lower()} = {_number(load if name == pin else LOAD_FIRST_F)}")
        return "\n".join(lines)

    def _edge_measures(self, arc, stimulus):
        related, out = arc.related_pin, arc.pin
        positive = arc.timing_sense == "positive_unate"
        first_out = "rise" if positive else "fall"
        second_out = "fall" if positive else "rise"
        return "\n".join([
            self._delay_measure("d1", related, "rise", out, first_out), self._slew_measure("s1", out, first_out),
            self._delay_measure("d2", related, "fall", out, second_out), self._slew_measure("s2", out, second_out)])

    def _delay_measure(self, name, related, in_edge, out, out_edge):
        trig = self._level(getattr(self.header, f"input_threshold_pct_{in_edge}"))
        targ = self._level(getattr(self.header, f"output_threshold_pct_{out_edge}"))
        return (f"meas tran {name} trig v({related.lower()}) val={_number(trig)} {in_edge}=1 "
                f"targ v({out.lower()}) val={_number(targ)} {out_edge}=1")

    def _slew_measure(self, name, out, out_edge):
        lower = self._level(getattr(self.header, f"slew_lower_threshold_pct_{out_edge}"))
        upper = self._level(getattr(self.header, f"slew_upper_threshold_pct_{out_edge}"))
        start, end = (lower, upper) if out_edge == "rise" else (upper, lower)
        return (f"meas tran {name} trig v({out.lower()}) val={_number(start)} {out_edge}=1 "
                f"targ v({out.lower()}) val={_number(end)} {out_edge}=1")

    def _point(self, tag, related, state, stimulus, load, pin, measures, echo):
        alters = self._alters(related, state, stimulus, load, pin)
        return self._deck_point(tag, alters, stimulus.step_s, stimulus.stop_s, measures, echo)

    def _deck_point(self, tag, alters, step_s, stop_s, measures, echo):
        def render(number):
            return fill("arc_point.sp", alters=alters, step=_number(step_s), stop=_number(stop_s),
                        measures=measures, id=number, echo=echo)
        return tag, render, point_cost(stop_s, step_s, self.devices)

    def _arc_point(self, tag, a, s, stimulus, load):
        arc = self.arcs[a]
        echo = " ".join(f"{name}=$&{name}" for name in EDGE_MEASURES)
        return self._point(tag, arc.related_pin, arc.states[s], stimulus, load, arc.pin,
                           self._edge_measures(arc, stimulus), echo)

    def _stimulus(self, slew_s, settle_s, coarse=False):
        return Stimulus(self._full_swing(slew_s, "rise"), self._full_swing(slew_s, "fall"), settle_s, coarse)

    # LIMITS DECK
    def limits_decks(self) -> list[Deck]:
        return self._decks("limits", self._ladder_points() + self._pin_points(), may_fail=EDGE_MEASURES)

    def _ladder_points(self):
        points = []
        slowest = self.max_transition_s
        for a, arc in enumerate(self.arcs):
            if not self._transition_measures(a):
                continue
            for s in range(len(arc.states)):
                for k in range(LADDER_STEPS):
                    load = LADDER_FIRST_F * 2**k
                    stimulus = self._stimulus(slowest, LADDER_SETTLE_S + LADDER_SETTLE_S_PER_F * load, coarse=True)
                    points.append(self._arc_point(("ladder", a, s, load), a, s, stimulus, load))
        return points

    def _pin_points(self):
        """Pin capacitance, from the charge the input source gives over each ramp, once an arc's pins and side
        state."""
        points = []
        seen = set()
        pin_slew = self.slews[GRID_POINTS // 2]
        for a, arc in enumerate(self.arcs):
            for s, state in enumerate(arc.states):
                if (arc.pin, arc.related_pin, state) in seen:
                    continue
                seen.add((arc.pin, arc.related_pin, state))
                stimulus = self._stimulus(pin_slew, PIN_CAP_SETTLE_S)
                measures = ramp_charge_measures(f"i(vin_{arc.related_pin.lower()})", stimulus)
                points.append(self._point(("pin", a, s), arc.related_pin, state, stimulus, LOAD_FIRST_F,
                                          arc.pin, measures, "q1=$&q1 q2=$&q2"))
        return points

    def read_limits(self, results):
        pins = []
        for tag, values in self._take_points(results):
            if tag[0] == "ladder":
                self.ladder[tag[1:]] = values
            else:
                pins.append((tag, values))
        self.pin_caps = self._pin_capacitances(pins)
        for output in self.outputs:
            self.limit_search[output] = self._ladder_bracket(output)

    def _pin_capacitances(self, points):
        """Rise and fall capacitance of each input, each the largest over the side states."""
        caps = {}
        for (_, a, s), values in points:
            pin = self.arcs[a].related_pin
            q_rise, q_fall = values.get("q1"), values.get("q2")
            if q_rise is None or q_fall is None:
                raise CharacterisationError(f"{self.cell}: no charge measured on {pin} ({self.arcs[a].label}, state {s})")

            # the source current is negative while it charges the pin
            rise, fall = -q_rise / self.vdd, q_fall / self.vdd
            if not (rise > 0 and fall > 0):
                raise CharacterisationError(
                    f"{self.cell}: pin {pin} draws {rise:.3e} F rising, {fall:.3e} F falling")
            old = caps.get(pin, (0.0, 0.0))
            caps[pin] = (max(old[0], rise), max(old[1], fall))
        return caps

    def _worst_transition(self, output, points):
        """The slowest output transition over the arcs and side states of one output, where it was, and which
        point did not measure, if any."""
        worst, where = 0.0, None
        for (a, s), values in points:
            arc = self.arcs[a]
            if arc.pin != output:
                continue
            missing = [name for name in self._timing_measures(a) if values.get(name) is None]
            if missing:
                return None, None, f"{arc.label} state {s} gave no {', '.join(missing)}"
            for name in self._transition_measures(a):
                transition = self._transition(values[name])
                if transition > worst:
                    worst, where = transition, f"{arc.label} state {s} {name}"
        if where is None:
            raise CharacterisationError(f"{self.cell}/{output}: no arc drives this output")
        return worst, where, None

    def _ladder_bracket(self, output):
        """The two ladder loads about max_transition at the slowest input slew, with a first guess between them.
        Every ladder point up to the upper load must measure, because the settling times come from them."""
        loads = [LADDER_FIRST_F * 2**k for k in range(LADDER_STEPS)]
        below = None
        for load in loads:
            points = [((a, s), values) for (a, s, key_load), values in self.ladder.items() if key_load == load]
            worst, _, problem = self._worst_transition(output, points)
            if problem:
                raise CharacterisationError(
                    f"{self.cell}/{output}: {problem} at {load:.3e} F, at or below max_capacitance")
            if worst >= self.max_transition_s:
                if below is None:
                    raise CharacterisationError(
                        f"{self.cell}/{output}: the smallest ladder load already exceeds max_transition")
                search = {"low": below, "high": (load, worst), "steps": 0}
                search["candidate"] = self._aim(search)
                return search
            below = (load, worst)
        raise CharacterisationError(f"{self.cell}/{output}: no ladder load reaches max_transition")

    def _band(self):
        share = self.bounds["max_capacitance"]["transition_pct"] / 100
        return self.max_transition_s * (1 - share), self.max_transition_s

    def _aim(self, search):
        """Linear interpolation between the bracket loads towards the middle of the band."""
        (low_load, low_worst), (high_load, high_worst) = search["low"], search["high"]
        target = sum(self._band()) / 2
        share = (target - low_worst) / (high_worst - low_worst)
        return low_load + min(max(share, 0.0), 1.0) * (high_load - low_load)

    # MAX_CAPACITANCE SEARCH
    def needs_limit(self):
        return any(output not in self.max_capacitance for output in self.outputs)

    def limit_decks(self, number) -> list[Deck]:
        """One point a side state at the candidate load of each open output, at the slowest input slew."""
        points = []
        for output in self.outputs:
            if output in self.max_capacitance:
                continue
            load = self.limit_search[output]["candidate"]
            stimulus = self._stimulus(self.max_transition_s, self._settle(load, output), coarse=True)
            for a, arc in enumerate(self.arcs):
                if arc.pin != output or not self._transition_measures(a):
                    continue
                for s in range(len(arc.states)):
                    points.append(self._arc_point(("limit", output, a, s), a, s, stimulus, load))
        return self._decks(f"limit{number}", points)

    def read_limit(self, results):
        by_output = {}
        for (_, output, a, s), values in self._take_points(results):
            by_output.setdefault(output, []).append(((a, s), values))
        for output, points in by_output.items():
            search = self.limit_search[output]
            worst, _, problem = self._worst_transition(output, points)
            if problem:
                raise CharacterisationError(
                    f"{self.cell}/{output}: {problem} at {search['candidate']:.3e} F, the max_capacitance candidate")
            found = self._next_limit(output, search, worst)
            if found is not None:
                self.max_capacitance[output] = found
        if not self.needs_limit():
            self._start_grids()

    def _next_limit(self, output, search, worst):
        """Takes the candidate when its transition is inside the band, and otherwise halves the bracket."""
        low, high = self._band()
        candidate = search["candidate"]
        search["steps"] += 1
        if low <= worst <= high:
            return candidate
        if search["steps"] >= self.bounds["arcs"]["bisection_steps"]:
            raise CharacterisationError(
                f"{self.cell}/{output}: no load in {search['steps']} steps gives a transition within "
                f"{low:.4e} to {high:.4e} s; the last gave {worst:.4e} s at {candidate:.4e} F")
        side = "high" if worst > high else "low"
        search[side] = (candidate, worst)
        search["candidate"] = (search["low"][0] + search["high"][0]) / 2
        return None

    def _settle(self, load, output):
        """A settling time for a point, from the ladder at the slowest slew: twice its delay and transition."""
        rows = []
        for load_k in sorted({key[2] for key in self.ladder}):
            worst = 0.0
            for (a, _, key_load), values in self.ladder.items():
                if key_load != load_k or self.arcs[a].pin != output:
                    continue
                measures = self._timing_measures(a)
                if any(values.get(name) is None for name in measures):
                    worst = None
                    break
                worst = max(worst, *(values[name] for name in measures))
            if worst is None:
                break
            rows.append((load_k, worst))
        if not rows or load > rows[-1][0]:
            raise CharacterisationError(f"{self.cell}/{output}: the ladder does not reach {load:.3e} F")
        estimate = float(np.interp(load, [row[0] for row in rows], [row[1] for row in rows]))
        return 2 * 2 * estimate + 0.2e-9

    # GRID ROUNDS
    def _outside(self, load):
        """The load outside the output pin for a value of the load axis."""
        return load

    def _start_grids(self):
        for a, arc in enumerate(self.arcs):
            loads = grid.geometric(LOAD_FIRST_F, self.max_capacitance[arc.pin], GRID_POINTS)
            self.index_1[a] = list(self.slews)
            self.index_2[a] = loads
            self.done[a] = False

    def _wanted(self, a):
        index_1, index_2 = self.index_1[a], self.index_2[a]
        wanted = [(x, y) for x in index_1 for y in index_2]
        wanted += [(x, y) for x in grid.midpoints(index_1) for y in grid.midpoints(index_2)]
        return [(x, y) for x, y in wanted if (a, 0, x, y) not in self.points]

    def needs_round(self):
        return not all(self.done.values())

    def _two_starts(self, a):
        """A combinational arc's input both rises and falls in a point, so each edge has two starts."""
        return self._timing_type(a) == "combinational"

    def round_decks(self, number) -> list[Deck]:
        """The points with the related input rising first, and in decks of their own the same points with it
        falling first."""
        points, fall_first = [], []
        for a, arc in enumerate(self.arcs):
            if self.done[a]:
                continue
            for slew, load in self._wanted(a):
                stimulus = self._stimulus(slew, self._settle(self._outside(load), arc.pin))
                for s in range(len(arc.states)):
                    points.append(self._arc_point(("grid", a, s, slew, load), a, s, stimulus, load))
                    if self._two_starts(a):
                        fall_first.append(self._arc_point(("fall_first", a, s, slew, load), a, s,
                                                          replace(stimulus, fall_first=True), load))
        decks = self._decks(f"round{number}", points)
        pending = self._pending
        decks += self._decks(f"round{number}.fall_first", fall_first)
        self._pending = pending + self._pending
        return decks

    def read_round(self, results, number):
        for tag, values in self._take_points(results):
            kind, a, s, slew, load = tag
            missing = [name for name in self._timing_measures(a) if values.get(name) is None]
            if missing:
                raise CharacterisationError(f"{self.cell}: {self.arcs[a].label} has no {missing} at {slew:.3e} s, "
                                            f"{load:.3e} F ({kind})")
            (self.points if kind == "grid" else self.fall_first_points)[(a, s, slew, load)] = values
        self.rounds = number
        arc_bound = self.bounds["arcs"]
        last = number >= arc_bound["refine_rounds"]
        for a, arc in enumerate(self.arcs):
            if self.done[a]:
                continue
            index_1, index_2, failing = self._refine(a, arc_bound["refine_share"])
            if not failing:
                self.done[a] = True
                self.verdicts[a] = ("pass", None)
            elif last:
                _, _, final = self._refine(a, 1.0)
                self.done[a] = True
                self.verdicts[a] = ("miss", grid.worst(final)) if final else ("pass", grid.worst(failing))
            else:
                self.index_1[a], self.index_2[a] = index_1, index_2
            if self.done[a]:
                self.start_misses[a] = self._start_miss(a)

    def _refine(self, a, share):
        """New axes of an arc and its cells whose centres miss interpolation by more than share of the arc bound."""
        arc_bound = self.bounds["arcs"]
        tables = self._tables(a, self.index_1[a], self.index_2[a])
        centres = self._tables(a, grid.midpoints(self.index_1[a]), grid.midpoints(self.index_2[a]))
        return grid.refine(self.index_1[a], self.index_2[a], tables, centres, arc_bound["error_pct"],
                           arc_bound["error_ps"], share)

    def _tables(self, a, index_1, index_2):
        """The four tables of an arc on the given axes. At each point and output edge the side state with the
        slower delay is taken, and the transition is that state's, so each entry pair is one real state. An edge
        written at the middle of its two starts takes each state's means."""
        arc = self.arcs[a]
        positive = arc.timing_sense == "positive_unate"
        edges = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
        first, second = edges if positive else edges[::-1]
        middle = self._middle_edges(a)
        tables = {name: np.zeros((len(index_1), len(index_2))) for name in grid.TABLES}
        for i, slew in enumerate(index_1):
            for j, load in enumerate(index_2):
                for (delay, transition), names in ((first, ("d1", "s1")), (second, ("d2", "s2"))):
                    pairs = self._pairs(a, slew, load, names, "middle" if names in middle else "first")
                    tables[delay][i, j], tables[transition][i, j] = max(pairs, key=lambda pair: pair[0])
        return tables

    # START STATE
    # The first transient measures the rising input's edge from rest and the falling input's edge after the
    # opposite edge, and the fall_first transient the other way round.
    def _pairs(self, a, slew, load, names, start):
        """Each state's delay and transition of one output edge from the first or the fall_first transient, or
        the means of the two."""
        delay_name, transition_name = names
        pairs = []
        for s in range(len(self.arcs[a].states)):
            key = (a, s, slew, load)
            if start != "first" and key not in self.fall_first_points:
                raise CharacterisationError(f"{self.cell}: {self.arcs[a].label} state {s} has no fall_first point at "
                                            f"{slew * 1e9:.4g} ns and {load * 1e15:.4g} fF")
            if start == "first":
                taken = [self.points[key]]
            elif start == "fall_first":
                taken = [self.fall_first_points[key]]
            else:
                taken = [self.points[key], self.fall_first_points[key]]
            pairs.append((sum(values[delay_name] for values in taken) / len(taken),
                          self._transition(sum(values[transition_name] for values in taken) / len(taken))))
        return pairs

    def _places(self, a):
        return sorted({(slew, load) for (arc, _, slew, load) in self.points if arc == a})

    def _start_errors(self, a, names, start):
        """At each simulated point of the arc, the written edge of the given start against each transient, as
        (error, allowed, measure, slew, load, transient). The delay is held to the slowest state of each transient,
        and the transition to the written state's own in each, so that two states that tie on delay but not on
        transition do not count as a start's error."""
        arc_bound = self.bounds["arcs"]
        errors = []
        for slew, load in self._places(a):
            pairs = self._pairs(a, slew, load, names, start)
            state = max(range(len(pairs)), key=lambda s: pairs[s][0])
            for transient in ("first", "fall_first"):
                simulated = self._pairs(a, slew, load, names, transient)
                references = (max(pair[0] for pair in simulated), simulated[state][1])
                for name, value, reference in zip(names, pairs[state], references):
                    errors.append((value - reference, grid.allowed(reference, arc_bound["error_pct"],
                                                                   arc_bound["error_ps"]), name, slew, load,
                                   transient))
        return errors

    def _middle_edges(self, a):
        """The measure names of each output edge whose first-transient figures miss the fall_first transient's
        somewhere, which are written at the middle of the two starts."""
        if not self._two_starts(a):
            return set()
        return {names for names in (("d1", "s1"), ("d2", "s2"))
                if any(abs(error) > allowed for error, allowed, *_ in self._start_errors(a, names, "first"))}

    def _edge_name(self, a, names):
        """The Liberty tables of an edge's measures, and which transient measures it from rest."""
        first_out = "rise" if self.arcs[a].timing_sense == "positive_unate" else "fall"
        out = first_out if names[0] == "d1" else {"rise": "fall", "fall": "rise"}[first_out]
        return (f"cell_{out}", f"{out}_transition"), "first" if names[0] == "d1" else "fall_first"

    def _start_text(self, a, miss):
        error, allowed, name, slew, load, transient = miss
        names = ("d1", "s1") if name in ("d1", "s1") else ("d2", "s2")
        tables, rest = self._edge_name(a, names)
        start = "rest" if transient == rest else "an opposite edge"
        return (f"{self.arcs[a].label} {tables[names.index(name)]} at {slew * 1e9:.4g} ns and {load * 1e15:.4g} fF "
                f"off by {error * 1e12:+.2f} ps from {start}, allowed {allowed * 1e12:.2f} ps")

    def _start_miss(self, a):
        """The worst point where a written edge lies outside the arc bound of one of its starts, if any."""
        if not self._two_starts(a):
            return None
        middle = self._middle_edges(a)
        errors = [error for names in middle for error in self._start_errors(a, names, "middle")
                  if abs(error[0]) > error[1]]
        return max(errors, key=lambda error: abs(error[0]) / error[1]) if errors else None

    def _take_points(self, results):
        if len(results) != len(self._pending):
            raise CharacterisationError(f"{self.cell}: {len(results)} decks came back for {len(self._pending)} sent")
        taken = []
        for tags, result in zip(self._pending, results):
            if len(result.points) != len(tags):
                raise CharacterisationError(
                    f"{result.deck}: {len(result.points)} points came back for {len(tags)} sent")
            for k, values in enumerate(result.points):
                if values.get("id") != k:
                    raise CharacterisationError(f"{result.deck}: point {k} came back as {values.get('id')}")
                taken.append((tags[k], values))
            self.decks += 1
            self.transients += len(tags)
            if not result.cached:
                self.seconds += result.seconds
        self._pending = []
        return taken

    # MODEL
    def model(self) -> dict:
        misses = []
        arcs = []
        for a, arc in enumerate(self.arcs):
            verdict, worst = self.verdicts[a]
            if verdict == "miss":
                name, i, j, simulated, error, limit = worst
                misses.append(f"{arc.label} {name} centre of cell ({i}, {j}) off by {error * 1e12:.2f} ps "
                              f"({100 * error / simulated:+.1f}%), allowed {limit * 1e12:.2f} ps")
            if self.start_misses.get(a):
                misses.append(self._start_text(a, self.start_misses[a]))
            tables = self._tables(a, self.index_1[a], self.index_2[a])
            arcs.append({
                "pin": arc.pin, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                "timing_type": self._timing_type(a), "when": arc.when, "sdf_cond": arc.sdf_cond,
                "index_1_s": list(self.index_1[a]), "index_2_f": list(self.index_2[a]),
                **{name: table.tolist() for name, table in tables.items()},
            })
        pg_types = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        pg_pins = [{"name": pin.name, "pg_type": pg_types[pin.name]} for pin in self.lef.pins if pin.use != "signal"]
        grids = ", ".join(f"{arc.label} {len(self.index_1[a])}x{len(self.index_2[a])}" for a, arc in enumerate(self.arcs))
        notes = [f"{self.decks} decks, {self.transients} transients, {self.rounds} refinement rounds",
                 f"grids: {grids}"]
        middle = ", ".join(f"{arc.label} {' and '.join(self._edge_name(a, names)[0])}"
                           for a, arc in enumerate(self.arcs) for names in sorted(self._middle_edges(a)))
        if middle:
            notes.append(f"written at the middle of rest and an opposite edge: {middle}")
        return {
            "cell": self.full, "short": self.cell, "corner": self.corner.name, "area_um2": self.lef.area,
            "verdict": "pass" if not misses else "miss: " + "; ".join(misses),
            "pg_pins": pg_pins, "pins": self._pins(), "arcs": arcs, "notes": notes,
        }

    def _pins(self) -> list:
        pins = []
        for pin in self.lef.pins:
            if pin.use != "signal":
                continue
            if pin.direction == "input":
                if pin.name not in self.pin_caps:
                    raise CharacterisationError(f"{self.cell}: input {pin.name} has no measured capacitance")
                rise, fall = self.pin_caps[pin.name]
                pins.append({"name": pin.name, "direction": "input", "rise_capacitance_f": rise,
                             "fall_capacitance_f": fall, "max_transition_s": self.max_transition_s})
            else:
                pins.append({"name": pin.name, "direction": pin.direction,
                             "function": self.spec.functions[pin.name],
                             "max_capacitance_f": self.max_capacitance[pin.name],
                             "three_state": self.spec.three_state.get(pin.name)})
        return pins

    def summary(self) -> dict:
        return {
            "cell": self.cell, "decks": self.decks, "transients": self.transients, "seconds": self.seconds,
            "wall_seconds": self.wall_seconds,
            "rounds": self.rounds,
            "grids": {self.arcs[a].label: [len(self.index_1[a]), len(self.index_2[a])] for a in range(len(self.arcs))},
            "max_capacitance_f": self.max_capacitance,
            "max_capacitance_steps": {output: search["steps"] for output, search in self.limit_search.items()},
            "starts": self._start_summary(),
        }

    def _start_summary(self) -> dict:
        """For each delay table of a two-start arc, the transient it is written from and its worst error against
        either start as a share of the arc bound."""
        found = {}
        for a, arc in enumerate(self.arcs):
            if not self._two_starts(a):
                continue
            middle = self._middle_edges(a)
            for names in (("d1", "s1"), ("d2", "s2")):
                start = "middle" if names in middle else "first"
                worst = max(abs(error) / allowed for error, allowed, *_ in self._start_errors(a, names, start))
                found.setdefault(arc.label, {})[self._edge_name(a, names)[0][0]] = {"written": start,
                                                                                     "worst_share": worst}
        return found


def prepare(cell: str, corner_name: str, extracted: Path) -> CellRun:
    spec = catalogue.spec(cell)
    if spec.kind == "three_state":
        # the three-state run builds on CellRun, so it is imported here
        from retrace_rc.cells.three_state import ThreeStateRun
        run_class = ThreeStateRun
    elif spec.kind == "flip_flop":
        from retrace_rc.cells.flops import FlopRun
        run_class = FlopRun
    elif spec.kind == "combinational":
        run_class = CellRun
    else:
        raise CharacterisationError(f"{cell}: {spec.kind} cells are not characterised yet")
    this_corner = corner(corner_name)
    header = load_header(kit.shipped_lib(this_corner.shipped_lib))
    if header.nom_voltage != this_corner.vdd:
        raise CharacterisationError(
            f"{this_corner.shipped_lib} is at {header.nom_voltage} V, corner {corner_name} at {this_corner.vdd} V")
    netlist = extracted / f"{kit.full_name(cell)}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"no extracted netlist {netlist}; run retrace-rc extract first")
    return run_class(cell, this_corner, header, netlist, kit.read_lef_cell(cell), spec, bounds=project.bounds())


def _run_stage(pool, decks_by_cell):
    results = pool.run([deck for decks in decks_by_cell for deck in decks])
    grouped, start = [], 0
    for decks in decks_by_cell:
        grouped.append(results[start:start + len(decks)])
        start += len(decks)
    return grouped


def characterize(cells, corner_name, pool, extracted: Path, progress=print) -> list[CellRun]:
    """Characterises the cells together, one deck a cell at each stage, so the pool runs cells side by side."""
    runs = [prepare(cell, corner_name, extracted) for cell in cells]
    started = time.monotonic()

    for run, results in zip(runs, _run_stage(pool, [run.limits_decks() for run in runs])):
        run.read_limits(results)
    progress(f"limits done after {time.monotonic() - started:.0f} s")

    # each step ends or halves every open bracket, and read_limit stops a search at its step limit
    number = 0
    while any(run.needs_limit() for run in runs):
        number += 1
        active = [run for run in runs if run.needs_limit()]
        for run, results in zip(active, _run_stage(pool, [run.limit_decks(number) for run in active])):
            run.read_limit(results)
    progress(f"max_capacitance done after {time.monotonic() - started:.0f} s in {number} steps")

    for number in range(1, runs[0].bounds["arcs"]["refine_rounds"] + 1):
        active = [run for run in runs if run.needs_round()]
        if not active:
            break
        for run, results in zip(active, _run_stage(pool, [run.round_decks(number) for run in active])):
            run.read_round(results, number)
            if not run.needs_round():
                run.wall_seconds = time.monotonic() - started
        progress(f"round {number} done after {time.monotonic() - started:.0f} s")
    return runs
