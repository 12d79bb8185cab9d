import concurrent.futures
import itertools
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from retrace_rc import project
from retrace_rc.cells import catalogue, kit
from retrace_rc.cells.arcs import Arc, Function, FunctionError, enumerate_arcs
from retrace_rc.cells.catalogue import CatalogueError
from retrace_rc.cells.characterize import (
    LOAD_FIRST_F,
    MAX_STEP_S,
    MIN_STEP_S,
    START_S,
    STEPS_PER_RAMP,
    SUPPLY_NODES,
    CharacterisationError,
    Corner,
    corner,
    subckt_ports,
)
from retrace_rc.cells.header import Header, HeaderError, load_header
from retrace_rc.cells.kit import KitError
from retrace_rc.cells.liberty import LibertyError, read_fragment_corner
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.cells.flops import next_state_pin
from retrace_rc.cells.three_state import ENABLE, ThreeStateRun, enable_pin, three_state_arcs
from retrace_rc.spice.decks import fill
from retrace_rc.spice.pool import Deck, SimulationError, simulate

# PIN CAPACITANCE STIMULUS
# One test current at every corner, not taken from the written value: 10 uA swings a few fF across the
# supply in a few hundred ps, close to the middle of the characterisation's input slews.
TEST_CURRENT_A = 10e-6
CURRENT_RAMP_S = 1e-12
PIN_RUN_SHARE = 2.0                # run for twice the swing time of the written capacitance
HOLD_SWITCH = ".model check_hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12"

# MAX_CAPACITANCE STIMULUS
SETTLE_TRANSITIONS = 8             # settle after each input edge, in default_max_transition

DECK_TIMEOUT_S = 3600
CHECKS = ("pins", "outputs", "three_state_tables", "three_state_disable")
EDGES = ("rise", "fall")


class CheckError(Exception):
    pass


# Errors that stop one cell's check; that cell fails and the others still run.
CELL_ERRORS = (CheckError, SimulationError, LibertyError, HeaderError, KitError, CharacterisationError,
               CatalogueError, FunctionError)


# WAVEFORM READER
@dataclass
class Waveform:
    path: Path
    time: np.ndarray
    vectors: dict

    def vector(self, name: str) -> np.ndarray:
        if name not in self.vectors:
            raise CheckError(f"{self.path}: no vector {name} (the file holds {', '.join(self.vectors)})")
        return self.vectors[name]


def read_waveform(path, names=()) -> Waveform:
    """Reads a wrdata file written with wr_singlescale and wr_vecnames: one line of names, then rows."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path}: no waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the waveform file ({error})") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise CheckError(f"{path}: the waveform file is empty")

    # NAMES
    header_line, header = rows[0]
    if header[0] != "time":
        raise CheckError(f"{path} line {header_line}: the first column is {header[0]!r}, not time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise CheckError(f"{path}: vector {', '.join(repeated)} is written twice")

    # SAMPLES
    samples = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise CheckError(f"{path} line {number}: {len(fields)} values for {len(header)} vectors")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise CheckError(f"{path} line {number}: {' '.join(fields)!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path} line {number}: a value is not finite")
        samples.append(row)
    if len(samples) < 2:
        raise CheckError(f"{path}: fewer than two samples")
    data = np.array(samples)
    time = data[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        number = rows[stalled[0] + 2][0]
        raise CheckError(f"{path} line {number}: time {time[stalled[0] + 1]:.9e} s does not increase")

    waveform = Waveform(path, time, {name: data[:, k] for k, name in enumerate(header) if k})
    for name in names:
        waveform.vector(name)
    return waveform


def _edge_sign(edge: str) -> int:
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    return 1 if edge == "rise" else -1


def crossing(waveform: Waveform, name: str, level: float, edge: str, start: float, stop: float) -> float:
    """The first time from start to stop at which the vector passes level in the direction of edge,
    by linear interpolation between samples. The vector must be short of the level at start."""
    sign = _edge_sign(edge)
    time, values = waveform.time, waveform.vector(name)
    if not time[0] <= start < stop <= time[-1]:
        raise CheckError(f"{waveform.path}: window {start:.4e} to {stop:.4e} s lies outside the run, "
                         f"{time[0]:.4e} to {time[-1]:.4e} s")
    first = float(np.interp(start, time, values))
    if sign * (first - level) >= 0:
        raise CheckError(f"{waveform.path}: {name} is already at {first:.4g} V at {start:.4e} s, "
                         f"not short of {level:.4g} V for a {edge}")

    low = int(np.searchsorted(time, start, side="right")) - 1
    high = int(np.searchsorted(time, stop, side="left"))
    span = time[low:high + 1]
    offset = sign * (values[low:high + 1] - level)
    for k in np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0)):
        found = span[k] - offset[k] * (span[k + 1] - span[k]) / (offset[k + 1] - offset[k])
        if start <= found <= stop:
            return float(found)
    raise CheckError(f"{waveform.path}: {name} does not {edge} through {level:.4g} V "
                     f"between {start:.4e} and {stop:.4e} s")


def transition(waveform: Waveform, name: str, edge: str, start: float, stop: float, header: Header,
               vdd: float) -> float:
    """The output transition of one edge in library terms: slew thresholds of the header, then its derate."""
    _edge_sign(edge)
    lower = vdd * getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
    upper = vdd * getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    begin = crossing(waveform, name, first, edge, start, stop)
    end = crossing(waveform, name, second, edge, begin, stop)
    return (end - begin) / header.slew_derate_from_library


def swing_capacitance(waveform: Waveform, name: str, edge: str, origin: float, stop: float, vdd: float,
                      current: float) -> float:
    """C = I t / VDD, with t from the current's effective start to the pin reaching the far rail."""
    level = vdd if edge == "rise" else 0.0
    reached = crossing(waveform, name, level, edge, origin, stop)
    return current * (reached - origin) / vdd


# VERDICTS
def band(max_transition_s: float, transition_pct: float) -> tuple[float, float]:
    return max_transition_s * (1 - transition_pct / 100), max_transition_s


def in_band(value: float, limits: tuple[float, float]) -> bool:
    return limits[0] <= value <= limits[1]


def largest(entries) -> tuple[float, str]:
    """The largest value of (where, value) pairs and where it was; the first of equal values."""
    entries = list(entries)
    if not entries:
        raise CheckError("no value to take the largest of")
    where, value = entries[0]
    for other_where, other in entries[1:]:
        if other > value:
            where, value = other_where, other
    return value, where


def error_pct(measured: float, written: float) -> float:
    return 100 * (measured - written) / written


def compare_pin(written_rise, written_fall, measured_rise, measured_fall, bound_pct) -> tuple[float, float, bool]:
    """Rise against rise_capacitance and fall against fall_capacitance, each within bound_pct of the written value."""
    rise_error = error_pct(measured_rise, written_rise)
    fall_error = error_pct(measured_fall, written_fall)
    return rise_error, fall_error, abs(rise_error) <= bound_pct and abs(fall_error) <= bound_pct


def compare_split(written_rise, written_fall, measured_rise, measured_fall, bound_pct) -> tuple[float, bool]:
    """Rise less fall of the second method against that of the written values, as a share of the written mean,
    within bound_pct, so a written pair in the wrong order is caught where the two edges differ."""
    if not (written_rise > 0 and written_fall > 0):
        raise CheckError(f"written capacitances {written_rise!r} and {written_fall!r} must be positive")
    split = 100 * ((measured_rise - measured_fall) - (written_rise - written_fall)) / ((written_rise + written_fall) / 2)
    return split, abs(split) <= bound_pct


# FRAGMENTS
@dataclass
class Fragment:
    path: Path
    cell: str
    pins: dict                     # pin name to its attributes as read

    def pin(self, name: str):
        if name not in self.pins:
            raise CheckError(f"{self.path}: no pin {name}")
        return self.pins[name]

    def positive(self, name: str, attribute: str, unit: float) -> float:
        values = self.pin(name).get_attributes(attribute)
        if not values:
            raise CheckError(f"{self.path}: pin {name} has no {attribute}")
        if len(values) > 1:
            raise CheckError(f"{self.path}: pin {name} gives {attribute} {len(values)} times")
        value = values[0]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"{self.path}: pin {name} {attribute} is {value!r}, not a positive number")
        return float(value) * unit


def _group_name(group) -> str | None:
    if len(group.args) != 1:
        return None
    name = group.args[0]
    name = name.value if isinstance(name, EscapedString) else name
    return name if isinstance(name, str) else None


def read_fragment(path, cell: str, corner_name: str) -> Fragment:
    path = Path(path)
    full = kit.full_name(cell)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CheckError(f"{path}: no fragment") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the fragment ({error})") from None
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"{path}: the fragment does not parse ({error})") from None
    if group.group_name != "cell" or _group_name(group) != full:
        raise CheckError(f"{path}: the fragment is not one cell group of {full}")
    written_corner = read_fragment_corner(path)
    if written_corner != corner_name:
        raise CheckError(f"{path}: the fragment is of corner {written_corner}, not {corner_name}")

    pins = {}
    for pin in group.get_groups("pin"):
        pin_name = _group_name(pin)
        if not pin_name or pin_name in pins:
            raise CheckError(f"{path}: a pin group is unnamed or given twice ({pin.args})")
        pins[pin_name] = pin
    return Fragment(path, full, pins)


# CELL SETUP
@dataclass
class CellSetup:
    cell: str
    name: str                      # deck and waveform names; the cell unless two setups share one
    corner: Corner
    header: Header
    netlist: Path
    fragment: Fragment
    ports: list
    inputs: list
    outputs: list
    arcs: list
    checks: tuple
    driver_off: dict = field(default_factory=dict)     # three-state output to its side states with the driver off
    ff: dict = field(default_factory=dict)             # the catalogue's ff group of a flip-flop

    @property
    def full(self):
        return kit.full_name(self.cell)

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def max_transition_s(self):
        return self.header.default_max_transition * self.header.time_unit_s


def prepare(cell: str, corner_name: str, fragment_path, netlist, name=None, checks=CHECKS) -> CellSetup:
    unknown = set(checks) - set(CHECKS)
    if unknown or not checks:
        raise ValueError(f"checks must be some of {CHECKS}, not {checks!r}")
    spec = catalogue.spec(cell)
    if spec.kind not in ("combinational", "three_state", "flip_flop"):
        raise CheckError(f"{cell}: {spec.kind} cells are not checked yet")
    this_corner = corner(corner_name)
    header = load_header(kit.shipped_lib(this_corner.shipped_lib))
    if header.nom_voltage != this_corner.vdd:
        raise CheckError(f"{this_corner.shipped_lib} is at {header.nom_voltage} V, corner {corner_name} "
                         f"at {this_corner.vdd} V")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"no extracted netlist {netlist}; run retrace-rc extract first")
    fragment = read_fragment(fragment_path, cell, corner_name)

    # pins and arcs as the characterisation has them
    full = kit.full_name(cell)
    lef = kit.read_lef_cell(cell)
    ports = subckt_ports(netlist, full)
    if set(ports) != {pin.name for pin in lef.pins}:
        raise CheckError(f"{netlist}: ports {ports} are not the LEF pins {sorted(pin.name for pin in lef.pins)}")
    inputs = [pin.name for pin in lef.pins if pin.use == "signal" and pin.direction == "input"]
    outputs = [pin.name for pin in lef.pins if pin.use == "signal" and pin.direction == "output"]
    arcs = []
    driver_off = {}
    for output, function in spec.functions.items():
        if output not in outputs:
            raise CheckError(f"{cell}: catalogue output {output} is not a LEF output")
        if spec.kind == "flip_flop":
            continue
        if spec.kind == "three_state":
            arcs.extend(three_state_arcs(output, function, spec.three_state[output]))
            pin, off_level = enable_pin(spec.three_state[output])
            driver_off[output] = [{**levels, pin: off_level} for levels in side_states(arcs, pin, inputs)]
        else:
            arcs.extend(enumerate_arcs(output, function))
    for arc in arcs:
        if arc.related_pin not in inputs:
            raise CheckError(f"{cell}: {arc.label} names {arc.related_pin}, not a LEF input")
    return CellSetup(cell, name or cell, this_corner, header, netlist, fragment, ports, inputs, outputs, arcs,
                     tuple(checks), driver_off, dict(spec.ff))


def outside_load(setup: CellSetup, output: str, load: float) -> float:
    """The load outside a three-state output for a value of its load axis, by the characterisation's own rule,
    with Z's capacitance as the fragment writes it."""
    run = ThreeStateRun(setup.cell, setup.corner, setup.header, setup.netlist, kit.read_lef_cell(setup.cell),
                        catalogue.spec(setup.cell))
    run.pin_caps[output] = tuple(setup.fragment.positive(output, f"{edge}_capacitance", setup.header.cap_unit_f)
                                 for edge in EDGES)
    return run._outside(load)


def side_states(arcs: list[Arc], pin: str, inputs: list[str]) -> list[dict]:
    """Every distinct level of the other inputs that sensitises an arc from pin, unnamed inputs low."""
    states = []
    for arc in arcs:
        if arc.related_pin != pin:
            continue
        for state in arc.states:
            levels = {name: dict(state).get(name, 0) for name in inputs if name != pin}
            if levels not in states:
                states.append(levels)
    if not states:
        raise CheckError(f"no arc has {pin} as its related pin")
    return states


def state_text(levels: dict) -> str:
    return " ".join(f"{name}={level}" for name, level in levels.items()) or "no side inputs"


# DECKS
def _number(value: float) -> str:
    return f"{value:.6e}"


def _rounded(value: float) -> float:
    # a time as the deck prints it, so a window ends where the run does
    return float(_number(value))


def _pulse(values) -> str:
    return f"[ {' '.join(_number(value) for value in values)} ]"


def _level_pulse(level: float) -> list:
    return [level, level, 0, 1e-12, 1e-12, 0.5, 1.0]


@dataclass
class Plan:
    setup: CellSetup
    kind: str                      # pins or outputs
    pin: str
    deck: Deck
    transients: list = field(default_factory=list)


def _deck(setup: CellSetup, name: str, check: str, sources: list, loads: dict, points: list) -> Deck:
    text = fill(
        "check.sp", cell=setup.full, check=check, corner=setup.corner.name,
        models=ensure_corner_models(setup.corner.process), netlist=setup.netlist.resolve(), temp=setup.corner.temp,
        vdd=setup.vdd,
        sources="\n".join(sources), ports=" ".join(SUPPLY_NODES.get(port, port.lower()) for port in setup.ports),
        subckt=setup.full,
        loads="\n".join(f"cload_{pin.lower()} {pin.lower()} 0 {_number(load)}" for pin, load in loads.items()),
        points="\n".join(points))
    return Deck(name, text)


def _waves_path(waves_dir: Path, deck_name: str, number: int) -> Path:
    path = (waves_dir / f"{deck_name}.{number}.txt").resolve()
    if any(character.isspace() for character in str(path)):
        raise CheckError(f"{path}: ngspice wrdata cannot take a path with white space")
    return path


def _point(alters: list, step: float, stop: float, waves: Path, vectors: list, number: int) -> str:
    return fill("check_point.sp", alters="\n".join(alters), step=_number(step), stop=_number(stop), waves=waves,
                vectors=" ".join(f"v({name.lower()})" for name in vectors), id=number)


def pin_plan(setup: CellSetup, pin: str, states: list[dict], waves_dir: Path) -> Plan:
    """Constant-current swings of one pin, rising and then falling, at each given level of the other inputs.
    A switch holds the pin at its starting rail and opens just before the current starts."""
    node = pin.lower()
    written = max(setup.fragment.positive(pin, f"{edge}_capacitance", setup.header.cap_unit_f) for edge in EDGES)
    # The current rises linearly, so the charge it gives from the middle of its rise is I times the time since.
    start = START_S
    origin = start + CURRENT_RAMP_S / 2
    stop = _rounded(origin + PIN_RUN_SHARE * written * setup.vdd / TEST_CURRENT_A)
    others = [name for name in setup.inputs if name != pin]

    # STIMULUS
    sources = [
        HOLD_SWITCH,
        "vcheck_hold check_hold 0 pulse(0 0 0 1p 1p 0.5 1)",
        f"vcheck_open check_open 0 pulse(1 0 {_number(start - CURRENT_RAMP_S)} {_number(CURRENT_RAMP_S)} "
        f"{_number(CURRENT_RAMP_S)} 1 2)",
        f"scheck_hold {node} check_hold check_open 0 check_hold_switch",
        f"icheck 0 {node} pulse(0 0 0 1p 1p 0.5 1)",
    ]
    sources += [f"vin_{name.lower()} {name.lower()} 0 pulse(0 0 0 1p 1p 0.5 1)" for name in others]
    loads = {name: LOAD_FIRST_F for name in setup.outputs if name != pin}

    name = f"{setup.name}.{setup.corner.name}.pin.{pin}"
    points, transients = [], []
    for levels in states:
        if set(levels) != set(others):
            raise CheckError(f"{setup.cell}: state {levels} does not set exactly the inputs {others}")
        for edge in EDGES:
            hold = 0.0 if edge == "rise" else setup.vdd
            current = TEST_CURRENT_A if edge == "rise" else -TEST_CURRENT_A
            alters = [f"alter @vcheck_hold[pulse] = {_pulse(_level_pulse(hold))}",
                      f"alter @icheck[pulse] = {_pulse([0, current, start, CURRENT_RAMP_S, CURRENT_RAMP_S, 1, 2])}"]
            alters += [f"alter @vin_{other.lower()}[pulse] = {_pulse(_level_pulse(setup.vdd if levels[other] else 0.0))}"
                       for other in others]
            waves = _waves_path(waves_dir, name, len(points))
            vectors = [pin, *(output for output in setup.outputs if output != pin)]
            points.append(_point(alters, MIN_STEP_S, stop, waves, vectors, len(points)))
            transients.append({"waves": waves, "edge": edge, "state": state_text(levels), "origin": origin,
                               "stop": stop})
    deck = _deck(setup, name, f"pin {pin} capacitance by constant current", sources, loads, points)
    return Plan(setup, "pins", pin, deck, transients)


def two_edge_alters(setup: CellSetup, related: str, levels: dict, rise: float, fall: float, settle: float) -> list:
    """The related input rises, settles, falls and settles again, and every other input holds its level."""
    alters = []
    for pin in setup.inputs:
        if pin == related:
            pulse = [0, setup.vdd, START_S, rise, fall, settle, 1.0]
        else:
            pulse = _level_pulse(setup.vdd if levels.get(pin, 0) else 0.0)
        alters.append(f"alter @vin_{pin.lower()}[pulse] = {_pulse(pulse)}")
    return alters


def output_plan(setup: CellSetup, output: str, waves_dir: Path) -> Plan:
    """Every arc and side state of one output at the written max_capacitance, each input ramp that of the
    written max_transition of its pin, rising and then falling."""
    load = setup.fragment.positive(output, "max_capacitance", setup.header.cap_unit_f)
    settle = SETTLE_TRANSITIONS * setup.max_transition_s

    # A three-state output's limit counts its own capacitance, which the netlist holds inside the pin.
    if output in setup.driver_off:
        load = outside_load(setup, output, load)

    # the disable arc drives no transition; the enable arc is run below
    arcs = [arc for arc in setup.arcs
            if arc.pin == output and getattr(arc, "timing_type", "combinational") == "combinational"]
    if not arcs:
        raise CheckError(f"{setup.cell}: no arc drives {output}")

    sources = [f"vin_{name.lower()} {name.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for name in setup.inputs]
    loads = {name: load if name == output else LOAD_FIRST_F for name in setup.outputs}

    name = f"{setup.name}.{setup.corner.name}.limit.{output}"
    points, transients = [], []
    for arc in arcs:
        slowest = setup.fragment.positive(arc.related_pin, "max_transition", setup.header.time_unit_s)
        rise = setup.header.full_swing(slowest, "rise")
        fall = setup.header.full_swing(slowest, "fall")
        fall_start = _rounded(START_S + rise + settle)
        stop = _rounded(fall_start + fall + settle)
        step = min(MAX_STEP_S, max(MIN_STEP_S, min(rise, fall) / STEPS_PER_RAMP))
        first = "rise" if arc.timing_sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        for state in arc.states:
            levels = dict(state)
            alters = two_edge_alters(setup, arc.related_pin, levels, rise, fall, settle)
            waves = _waves_path(waves_dir, name, len(points))
            points.append(_point(alters, step, stop, waves, [arc.related_pin, output], len(points)))
            where = f"{arc.label}, {state_text({pin: level for pin, level in state})}"
            transients.append({"waves": waves, "where": where,
                               "edges": [(first, START_S, fall_start), (second, fall_start, stop)]})
    # ENABLE
    # The driver sets Z to the other level, lets go of it, the data inputs change while Z holds on its load, and
    # the enable edge drives Z to the new level, so the enable transition is swung rail to rail as characterised.
    for arc in setup.arcs:
        if arc.pin != output or getattr(arc, "timing_type", "") != ENABLE:
            continue
        function = Function(catalogue.spec(setup.cell).functions[output])
        pin, off_level = enable_pin(catalogue.spec(setup.cell).three_state[output])
        slowest = setup.fragment.positive(pin, "max_transition", setup.header.time_unit_s)
        leave = setup.header.full_swing(slowest, "rise" if off_level else "fall")
        enter = setup.header.full_swing(slowest, "fall" if off_level else "rise")
        enable_start = _rounded(START_S + leave + settle)
        stop = _rounded(enable_start + enter + settle)
        step = min(MAX_STEP_S, max(MIN_STEP_S, min(leave, enter) / STEPS_PER_RAMP))
        for state in arc.states:
            levels = dict(state)
            final = function(levels)
            start = next(dict(other) for other in arc.states if function(dict(other)) != final)
            alters = []
            for name_in in setup.inputs:
                if name_in == pin:
                    on = setup.vdd * (1 - off_level)
                    pulse = [on, setup.vdd * off_level, START_S, leave, enter, settle, 1.0]
                else:
                    before = setup.vdd if start.get(name_in, 0) else 0.0
                    after = setup.vdd if levels.get(name_in, 0) else 0.0
                    pulse = [before, after, _rounded(START_S + leave + settle / 2), 1e-12, 1e-12, 1.0, 2.0]
                alters.append(f"alter @vin_{name_in.lower()}[pulse] = {_pulse(pulse)}")
            waves = _waves_path(waves_dir, name, len(points))
            points.append(_point(alters, step, stop, waves, [pin, output], len(points)))
            edge = "rise" if final else "fall"
            transients.append({"waves": waves, "where": f"{arc.label}, {state_text(levels)}",
                               "edges": [(edge, enable_start, stop)]})

    check = f"{output} at max_capacitance, settle {SETTLE_TRANSITIONS} x max_transition an edge"
    deck = _deck(setup, name, check, sources, loads, points)
    return Plan(setup, "outputs", output, deck, transients)


def flop_states(pin: str, inputs: list[str]) -> list[dict]:
    """Every level of the other inputs of a flip-flop, the clock among them, as its characterisation has them."""
    others = [name for name in inputs if name != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def flop_output_plan(setup: CellSetup, output: str, waves_dir: Path) -> Plan:
    """The output at the written max_capacitance through CLK to Q, each stored level taken by a second clock
    edge after a first edge has stored the other level, with the clock ramp of its written max_transition."""
    load = setup.fragment.positive(output, "max_capacitance", setup.header.cap_unit_f)
    settle = SETTLE_TRANSITIONS * setup.max_transition_s
    clock = setup.ff["clocked_on"]
    data = Function(setup.ff["next_state"])
    first_pin = next_state_pin(setup.ff["next_state"])
    slowest = setup.fragment.positive(clock, "max_transition", setup.header.time_unit_s)
    rise = setup.header.full_swing(slowest, "rise")
    fall = setup.header.full_swing(slowest, "fall")
    period = _rounded(rise + settle + fall + settle)
    second = _rounded(START_S + period)
    change = _rounded(START_S + rise + settle + fall + settle / 2)
    stop = _rounded(second + rise + settle)
    step = min(MAX_STEP_S, max(MIN_STEP_S, min(rise, fall) / STEPS_PER_RAMP))

    sources = [f"vin_{name.lower()} {name.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for name in setup.inputs]
    loads = {name: load if name == output else LOAD_FIRST_F for name in setup.outputs}
    name = f"{setup.name}.{setup.corner.name}.limit.{output}"
    points, transients = [], []
    for stored in (1, 0):
        levels = {pin: stored if pin == first_pin else 0 for pin in data.inputs}
        if data(levels) != stored:
            raise CheckError(f"{setup.cell}: {first_pin} alone does not store {stored}")
        alters = [f"alter @vin_{clock.lower()}[pulse] = {_pulse([0, setup.vdd, START_S, rise, fall, settle, period])}"]
        for pin in data.inputs:
            new = setup.vdd if levels[pin] else 0.0
            old = setup.vdd - new if pin == first_pin else new
            alters.append(f"alter @vin_{pin.lower()}[pulse] = {_pulse([old, new, change, 1e-12, 1e-12, 1.0, 2.0])}")
        waves = _waves_path(waves_dir, name, len(points))
        points.append(_point(alters, step, stop, waves, [clock, output], len(points)))
        transients.append({"waves": waves, "where": f"{clock}->{output} storing {stored}",
                           "edges": [("rise" if stored else "fall", second, stop)]})
    check = f"{output} at max_capacitance after a second clock edge, settle {SETTLE_TRANSITIONS} x max_transition"
    deck = _deck(setup, name, check, sources, loads, points)
    return Plan(setup, "outputs", output, deck, transients)


def plans(setup: CellSetup, waves_dir: Path) -> list[Plan]:
    found = []
    if setup.ff:
        if "pins" in setup.checks:
            found += [pin_plan(setup, pin, flop_states(pin, setup.inputs), waves_dir) for pin in setup.inputs]
        if "outputs" in setup.checks:
            found += [flop_output_plan(setup, output, waves_dir) for output in setup.outputs]
        return found
    if "pins" in setup.checks:
        for pin in setup.inputs:
            found.append(pin_plan(setup, pin, side_states(setup.arcs, pin, setup.inputs), waves_dir))
        for output, states in setup.driver_off.items():
            found.append(pin_plan(setup, output, states, waves_dir))
    if "outputs" in setup.checks:
        for output in setup.outputs:
            found.append(output_plan(setup, output, waves_dir))
    return found


# RUNS
def run_decks(decks: list[Deck], run_dir: Path, jobs: int, timeout_s: float = DECK_TIMEOUT_S) -> dict:
    """Runs the decks without the cache, one run folder a worker, and gives each deck name its outcome or
    the exception that stopped it."""
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, not {jobs}")
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise CheckError(f"deck names repeat: {sorted({name for name in names if names.count(name) > 1})}")
    run_dir = Path(run_dir).resolve()
    folders = [str(run_dir / f"{os.getpid()}-worker-{number}") for number in range(jobs)]
    made = jobs
    outcomes = {}
    queue = list(decks)
    running = {}
    with concurrent.futures.ProcessPoolExecutor(jobs) as executor:
        while queue or running:
            while queue and folders:
                deck = queue.pop(0)
                folder = folders.pop(0)
                future = executor.submit(simulate, deck.name, deck.text, deck.may_fail, folder, timeout_s)
                running[future] = (deck, folder)
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                deck, folder = running.pop(future)
                try:
                    outcomes[deck.name] = future.result()
                except SimulationError as error:
                    outcomes[deck.name] = error
                except Exception as error:
                    outcomes[deck.name] = SimulationError(deck.name, folder, "", f"worker crashed: {error!r}")

                # a failed deck keeps its folder for inspection, and the worker gets a new one
                if isinstance(outcomes[deck.name], Exception):
                    folder = str(run_dir / f"{os.getpid()}-worker-{made}")
                    made += 1
                folders.append(folder)
    return outcomes


def _points(plan: Plan, outcome) -> None:
    if isinstance(outcome, Exception):
        raise outcome
    ids = [point.get("id") for point in outcome["points"]]
    if ids != list(range(len(plan.transients))):
        raise CheckError(f"deck {plan.deck.name}: points {ids} came back for {len(plan.transients)} transients")


# RESULTS
@dataclass
class PinResult:
    pin: str
    written_rise_f: float
    written_fall_f: float
    measured_rise_f: float
    measured_fall_f: float
    rise_error_pct: float
    fall_error_pct: float
    rise_state: str                # side state of the largest rise
    fall_state: str
    bound_pct: float
    passed: bool
    split_error_pct: float = 0.0   # rise less fall against the written pair's, in % of its mean


@dataclass
class OutputResult:
    pin: str
    max_capacitance_f: float
    worst_transition_s: float
    band_s: tuple
    worst_at: str                  # arc, side state and output edge of the worst transition
    passed: bool


@dataclass
class CellResult:
    cell: str
    corner: str
    fragment: str
    pins: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    tables: list = field(default_factory=list)         # three-state table points
    disables: list = field(default_factory=list)       # three-state disable tables against the second bench
    errors: list = field(default_factory=list)
    decks: int = 0
    seconds: float = 0.0           # ngspice time summed over the decks

    @property
    def entries(self) -> list:
        return self.pins + self.outputs + self.tables + self.disables

    @property
    def passed(self) -> bool:
        return bool(self.entries) and not self.errors and all(entry.passed for entry in self.entries)


def read_pin_plan(plan: Plan, outcome, bound_pct: float) -> PinResult:
    _points(plan, outcome)
    setup = plan.setup
    measured = {edge: [] for edge in EDGES}
    for transient in plan.transients:
        waveform = read_waveform(transient["waves"], [f"v({plan.pin.lower()})"])
        value = swing_capacitance(waveform, f"v({plan.pin.lower()})", transient["edge"], transient["origin"],
                                  transient["stop"], setup.vdd, TEST_CURRENT_A)
        measured[transient["edge"]].append((transient["state"], value))
    rise, rise_state = largest(measured["rise"])
    fall, fall_state = largest(measured["fall"])
    written_rise = setup.fragment.positive(plan.pin, "rise_capacitance", setup.header.cap_unit_f)
    written_fall = setup.fragment.positive(plan.pin, "fall_capacitance", setup.header.cap_unit_f)
    rise_error, fall_error, passed = compare_pin(written_rise, written_fall, rise, fall, bound_pct)
    split_error, split_passed = compare_split(written_rise, written_fall, rise, fall, bound_pct)
    passed = passed and split_passed
    return PinResult(plan.pin, written_rise, written_fall, rise, fall, rise_error, fall_error, rise_state,
                     fall_state, bound_pct, passed, split_error)


def read_output_plan(plan: Plan, outcome, transition_pct: float) -> OutputResult:
    _points(plan, outcome)
    setup = plan.setup
    node = f"v({plan.pin.lower()})"
    entries = []
    for transient in plan.transients:
        waveform = read_waveform(transient["waves"], [node])
        for edge, start, stop in transient["edges"]:
            value = transition(waveform, node, edge, start, stop, setup.header, setup.vdd)
            entries.append((f"{transient['where']}, {plan.pin} {edge}", value))
    worst, where = largest(entries)
    limits = band(setup.max_transition_s, transition_pct)
    load = setup.fragment.positive(plan.pin, "max_capacitance", setup.header.cap_unit_f)
    return OutputResult(plan.pin, load, worst, limits, where, in_band(worst, limits))


def _bounds() -> tuple[float, float]:
    bounds = project.bounds()
    try:
        return (float(bounds["pin_capacitance"]["second_method_pct"]),
                float(bounds["max_capacitance"]["transition_pct"]))
    except KeyError as error:
        raise CheckError(f"spec/bounds.toml has no {error}") from None


def run_checks(setups: list[CellSetup], work_dir: Path, jobs: int, timeout_s: float = DECK_TIMEOUT_S,
               failed: list | None = None) -> list[CellResult]:
    """The checks of each prepared cell, every deck of every cell in one executor. Waveforms go to
    work_dir/waves and run folders to work_dir/runs."""
    from retrace_rc.cells import three_state_checks

    second_method_pct, transition_pct = _bounds()
    arc_bounds = three_state_checks.arc_bounds()
    work_dir = Path(work_dir)
    waves_dir = work_dir / "waves"
    waves_dir.mkdir(parents=True, exist_ok=True)
    results = list(failed or [])

    # PLANS
    planned = []
    for setup in setups:
        result = CellResult(setup.cell, setup.corner.name, str(setup.fragment.path))
        try:
            cell_plans = plans(setup, waves_dir)
        except CELL_ERRORS as error:
            result.errors.append(str(error))
            cell_plans = []

        # a three-state check that cannot be planned fails on its own, and the others still run
        for kind, planner in three_state_checks.PLANNERS.items():
            if kind not in setup.checks:
                continue
            for output in setup.driver_off:
                try:
                    cell_plans.append(planner(setup, output, waves_dir))
                except CELL_ERRORS as error:
                    result.errors.append(f"{kind} {output}: {error}")
        planned.append((result, cell_plans))

    # Waveforms of an earlier run are removed first, so a deck that writes none cannot pass on them.
    for _, cell_plans in planned:
        for plan in cell_plans:
            for transient in plan.transients:
                transient["waves"].unlink(missing_ok=True)

    outcomes = run_decks([plan.deck for _, cell_plans in planned for plan in cell_plans], work_dir / "runs",
                         jobs, timeout_s)

    # READ BACK
    for result, cell_plans in planned:
        for plan in cell_plans:
            outcome = outcomes[plan.deck.name]
            result.decks += 1
            if not isinstance(outcome, Exception):
                result.seconds += outcome["seconds"]
            try:
                if plan.kind == "pins":
                    result.pins.append(read_pin_plan(plan, outcome, second_method_pct))
                elif plan.kind == "outputs":
                    result.outputs.append(read_output_plan(plan, outcome, transition_pct))
                elif plan.kind == "three_state_tables":
                    result.tables.extend(three_state_checks.read_table_plan(plan, outcome, *arc_bounds))
                else:
                    result.disables.extend(three_state_checks.read_disable_plan(plan, outcome))
            except CELL_ERRORS as error:
                result.errors.append(f"{plan.kind} {plan.pin}: {error}")
        results.append(result)
    return results


def check_cells(cells: list[str], corner_name: str, fragment_dir: Path, extracted_dir: Path, work_dir: Path,
                jobs: int, timeout_s: float = DECK_TIMEOUT_S) -> list[CellResult]:
    """Every check on lib fragments fragment_dir/CELL.lib against the extracted netlists."""
    setups, failed = [], []
    for cell in cells:
        fragment = Path(fragment_dir) / f"{cell}.lib"
        try:
            netlist = Path(extracted_dir) / f"{kit.full_name(cell)}.spice"
            setups.append(prepare(cell, corner_name, fragment, netlist))
        except CELL_ERRORS as error:
            failed.append(CellResult(cell, corner_name, str(fragment), errors=[str(error)]))
    results = run_checks(setups, work_dir, jobs, timeout_s, failed)
    order = {cell: k for k, cell in enumerate(cells)}
    return sorted(results, key=lambda result: order[result.cell])


def check_cell(cell: str, corner_name: str, fragment_path: Path, extracted_dir: Path, work_dir: Path,
               jobs: int, timeout_s: float = DECK_TIMEOUT_S) -> CellResult:
    fragment_path = Path(fragment_path)
    try:
        setup = prepare(cell, corner_name, fragment_path, Path(extracted_dir) / f"{kit.full_name(cell)}.spice")
    except CELL_ERRORS as error:
        return CellResult(cell, corner_name, str(fragment_path), errors=[str(error)])
    return run_checks([setup], work_dir, jobs, timeout_s)[0]


def any_missed(results: list[CellResult]) -> bool:
    return not results or not all(result.passed for result in results)


# REPORT TABLES
def format_table(results: list[CellResult]) -> str:
    lines = ["| cell | pin | rise written (fF) | rise measured (fF) | rise error (%) | fall written (fF) "
             "| fall measured (fF) | fall error (%) | split error (%) | bound (%) | verdict |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for result in results:
        for pin in result.pins:
            lines.append(
                f"| {result.cell} | {pin.pin} | {pin.written_rise_f * 1e15:.4f} | {pin.measured_rise_f * 1e15:.4f} "
                f"| {pin.rise_error_pct:+.2f} | {pin.written_fall_f * 1e15:.4f} | {pin.measured_fall_f * 1e15:.4f} "
                f"| {pin.fall_error_pct:+.2f} | {pin.split_error_pct:+.2f} | {pin.bound_pct:g} "
                f"| {'pass' if pin.passed else 'fail'} |")
    lines += ["", "| cell | output | max_capacitance (fF) | worst transition (ns) | band (ns) | worst at | verdict |",
              "| --- | --- | ---: | ---: | --- | --- | --- |"]
    for result in results:
        for output in result.outputs:
            low, high = output.band_s
            lines.append(
                f"| {result.cell} | {output.pin} | {output.max_capacitance_f * 1e15:.2f} "
                f"| {output.worst_transition_s * 1e9:.4f} | {low * 1e9:.4f} to {high * 1e9:.4f} "
                f"| {output.worst_at} | {'pass' if output.passed else 'fail'} |")
    if any(result.tables or result.disables for result in results):
        from retrace_rc.cells import three_state_checks

        lines += ["", three_state_checks.format_tables(results).rstrip()]
    failures = [(result.cell, error) for result in results for error in result.errors]
    if failures:
        lines += ["", "Checks that could not run, each a failure:", ""]
        for cell, error in failures:
            first_line = error.split("\n", 1)[0]
            lines.append(f"- {cell}: {first_line}")
    return "\n".join(lines) + "\n"
