import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retrace_rc import project
from retrace_rc.cells import grid
from retrace_rc.cells.arcs import Function
from retrace_rc.cells.catalogue import spec
from retrace_rc.cells.characterize import MAX_STEP_S, MIN_STEP_S, START_S, STEPS_PER_RAMP
from retrace_rc.cells.checks import (
    HOLD_SWITCH,
    SETTLE_TRANSITIONS,
    CellSetup,
    CheckError,
    Plan,
    _deck,
    _level_pulse,
    _number,
    _points,
    _pulse,
    _rounded,
    _waves_path,
    crossing,
    largest,
    outside_load,
    read_waveform,
    state_text,
    transition,
    two_edge_alters,
)
from retrace_rc.cells.three_state import DISABLE, DISABLE_LEVEL, DISABLE_SHARE, ENABLE, HOLD_OPEN_LEAD_S, enable_pin
from retrace_rc.spice.decks import fill

# TABLE POINTS
# No bound of the specification seeds these draws, so the seed is the check's own. The stream of each cell
# follows from it and the cell's name.
TABLE_SEED = 1305
BETWEEN_MARGIN = 0.1               # an off-grid point keeps this share of its interval from either grid line

# DISABLE BENCH
# The bench runs at the last slew of the disable table, its slowest. Z starts at the disable level of
# characterisation, half the swing, on 20 pF, which the enabled driver of ebufn_4 at tt moves by under 3% of
# the swing before its current has fallen.
BENCH_SLEW_INDEX = -1
BENCH_LOAD_F = 20e-12
BENCH_DRIFT_PCT = 10.0             # Z must stay this close to its start until the current has fallen

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
DISABLE_TABLES = {True: "cell_fall", False: "cell_rise"}           # by Z high before the disable
RAILS = {True: ("VPWR", "i(vvpwr)", "i(vvgnd)"), False: ("VGND", "i(vvgnd)", "i(vvpwr)")}


def arc_bounds() -> tuple[float, float]:
    bounds = project.bounds()
    try:
        return float(bounds["arcs"]["error_pct"]), float(bounds["arcs"]["error_ps"])
    except KeyError as error:
        raise CheckError(f"spec/bounds.toml has no {error}") from None


# FRAGMENT TABLES
@dataclass(frozen=True)
class Table:
    arc: str                       # arc label, as characterisation names it
    name: str                      # cell_rise, cell_fall, rise_transition or fall_transition
    index_1: tuple                 # input slew, s
    index_2: tuple | None          # load, F; none for a table over input_net_transition only
    values: tuple                  # s, one row per index_1 entry, or one row for a 1-D table

    def at(self, slew: float, load: float | None = None) -> float:
        """The table's value where OpenSTA would interpolate it."""
        if self.index_2 is None:
            if not self.index_1[0] <= slew <= self.index_1[-1]:
                raise CheckError(f"{self.arc} {self.name}: slew {slew:.4e} s lies outside the table")
            return float(np.interp(slew, self.index_1, self.values[0]))
        try:
            return float(grid.bilinear(list(self.index_1), list(self.index_2), self.values, slew, load))
        except grid.GridError as error:
            raise CheckError(f"{self.arc} {self.name}: {error}") from None


def _text(value) -> str:
    return str(value).strip('"')


def _timing(setup: CellSetup, output: str, arc) -> object:
    found = []
    for timing in setup.fragment.pin(output).get_groups("timing"):
        related = [_text(value) for value in timing.get_attributes("related_pin")]
        timing_type = [_text(value) for value in timing.get_attributes("timing_type")] or ["combinational"]
        if related == [arc.related_pin] and timing_type == [getattr(arc, "timing_type", "combinational")]:
            found.append(timing)
    if len(found) != 1:
        raise CheckError(f"{setup.fragment.path}: pin {output} has {len(found)} timing groups of {arc.label}, "
                         f"not one")
    return found[0]


def _array(group, name: str, where: str) -> np.ndarray:
    try:
        values = group.get_array(name)
    except Exception as error:
        raise CheckError(f"{where}: cannot read {name} ({error})") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise CheckError(f"{where}: {name} is empty or not finite")
    return values


def _axis(group, name: str, unit: float, where: str) -> tuple:
    axis = _array(group, name, where)
    if axis.shape[0] != 1 or axis.shape[1] < 2 or np.any(np.diff(axis[0]) <= 0) or axis[0, 0] <= 0:
        raise CheckError(f"{where}: {name} is not one row rising from above zero")
    return tuple(float(value) * unit for value in axis[0])


def read_table(setup: CellSetup, output: str, arc, name: str, loads: bool = True) -> Table:
    """One table of an arc in SI units: over input slew and load, or over input slew alone when loads is
    false, which a table with a load index fails."""
    timing = _timing(setup, output, arc)
    where = f"{setup.fragment.path}: {arc.label} {name}"
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise CheckError(f"{where}: expected one table, found {len(groups)}")
    group = groups[0]
    index_1 = _axis(group, "index_1", setup.header.time_unit_s, where)
    has_loads = bool(group.get_attributes("index_2"))
    if has_loads != loads:
        shape = "over input slew and load" if loads else "over input_net_transition only"
        raise CheckError(f"{where}: the table {'has no' if loads else 'has a'} load index, not one {shape}")
    index_2 = _axis(group, "index_2", setup.header.cap_unit_f, where) if loads else None
    values = _array(group, "values", where)
    shape = (len(index_1), len(index_2)) if loads else (1, len(index_1))
    if values.shape != shape:
        raise CheckError(f"{where}: {values.shape} values for indices of {shape}")
    return Table(arc.label, name, index_1, index_2,
                 tuple(tuple(float(value) * setup.header.time_unit_s for value in row) for row in values))


# POINTS
def table_points(cell: str, axes: list[tuple]) -> list[tuple]:
    """A grid point and a point strictly inside one interval of each axis, for each arc's (index_1, index_2).
    The last interval of each axis is drawn for one arc at least."""
    generator = np.random.default_rng([TABLE_SEED, zlib.crc32(cell.encode())])
    grid_points, intervals = [], []
    for index_1, index_2 in axes:
        if len(index_1) < 2 or len(index_2) < 2:
            raise CheckError(f"{cell}: a table needs two points on each axis")
        grid_points.append((index_1[int(generator.integers(len(index_1)))],
                            index_2[int(generator.integers(len(index_2)))]))
        intervals.append([int(generator.integers(len(axis) - 1)) for axis in (index_1, index_2)])
    shares = [[float(generator.uniform(BETWEEN_MARGIN, 1 - BETWEEN_MARGIN)) for _ in range(2)] for _ in axes]
    for axis in (0, 1):
        if not any(chosen[axis] == len(index[axis]) - 2 for chosen, index in zip(intervals, axes)):
            k = int(generator.integers(len(axes)))
            intervals[k][axis] = len(axes[k][axis]) - 2

    points = []
    for index, chosen, share, grid_point in zip(axes, intervals, shares, grid_points):
        between = tuple(axis[i] + part * (axis[i + 1] - axis[i]) for axis, i, part in zip(index, chosen, share))
        points.append((grid_point, between))
    return points


# TABLE PLAN
def _table_arcs(setup: CellSetup, output: str) -> list:
    arcs = [arc for arc in setup.arcs
            if arc.pin == output and getattr(arc, "timing_type", "combinational") in ("combinational", ENABLE)]
    if not arcs:
        raise CheckError(f"{setup.cell}: no A to Z or enable arc drives {output}")
    for arc in arcs:
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise CheckError(f"{setup.cell}: {arc.label} is {arc.timing_sense}, not unate")
    return arcs


def _point_text(alters: list, step: float, stop: float, waves: Path, vectors: list, number: int) -> str:
    return fill("check_point.sp", alters="\n".join(alters), step=_number(step), stop=_number(stop), waves=waves,
                vectors=" ".join(vectors), id=number)


def _hold_alters(level: float, opens: float | None) -> list:
    """The hold switch at a level, open from the start or opening at the time opens."""
    control = _level_pulse(0.0) if opens is None else [1.0, 0.0, opens, 1e-12, 1e-12, 1.0, 2.0]
    return [f"alter @vcheck_hold[pulse] = {_pulse(_level_pulse(level))}",
            f"alter @vcheck_open[pulse] = {_pulse(control)}"]


def _sources(setup: CellSetup, output: str) -> list:
    sources = [f"vin_{name.lower()} {name.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for name in setup.inputs]
    return sources + [
        HOLD_SWITCH,
        "vcheck_hold check_hold 0 pulse(0 0 0 1p 1p 0.5 1)",
        "vcheck_open check_open 0 pulse(0 0 0 1p 1p 0.5 1)",
        f"scheck_hold {output.lower()} check_hold check_open 0 check_hold_switch",
    ]


def table_plan(setup: CellSetup, output: str, waves_dir: Path) -> Plan:
    """Each A to Z and enable arc of a three-state output at a grid point and a point between grid points,
    loaded with the index less Z's own capacitance. The A to Z arc rises and falls its related pin; the enable
    arc starts Z at the other rail through the hold switch, which opens just before the edge, as characterised."""
    arcs = _table_arcs(setup, output)
    pin, off_level = enable_pin(spec(setup.cell).three_state[output])
    function = Function(spec(setup.cell).functions[output])
    tables = {arc.label: {name: read_table(setup, output, arc, name) for pair in TABLES.values() for name in pair}
              for arc in arcs}
    axes = []
    for arc in arcs:
        first = tables[arc.label]["cell_rise"]
        if any((table.index_1, table.index_2) != (first.index_1, first.index_2)
               for table in tables[arc.label].values()):
            raise CheckError(f"{setup.fragment.path}: the tables of {arc.label} have different indices")
        axes.append((first.index_1, first.index_2))
    settle = SETTLE_TRANSITIONS * setup.max_transition_s
    node = output.lower()

    name = f"{setup.name}.{setup.corner.name}.tables.{output}"
    points, transients = [], []
    for arc, (grid_point, between) in zip(arcs, table_points(setup.cell, axes)):
        for where, (slew, load) in (("grid", grid_point), ("between", between)):
            outside = outside_load(setup, output, load)
            if not outside > 0:
                raise CheckError(f"{setup.cell}: load {load:.4e} F leaves {outside:.4e} F outside {output}")
            rise = setup.header.full_swing(slew, "rise")
            fall = setup.header.full_swing(slew, "fall")
            for state in arc.states:
                levels = dict(state)
                alters = [f"alter cload_{node} = {_number(outside)}"]
                if arc.timing_type == "combinational":
                    # the related pin rises, settles and falls, with the driver on
                    fall_start = _rounded(START_S + rise + settle)
                    stop = _rounded(fall_start + fall + settle)
                    step = min(MAX_STEP_S, max(MIN_STEP_S, min(rise, fall) / STEPS_PER_RAMP))
                    first = "rise" if arc.timing_sense == "positive_unate" else "fall"
                    second = "fall" if first == "rise" else "rise"
                    edges = [(first, "rise", START_S, fall_start), (second, "fall", fall_start, stop)]
                    alters += two_edge_alters(setup, arc.related_pin, levels, rise, fall, settle)
                    alters += _hold_alters(0.0, None)
                else:
                    # one enable edge, with Z held at the other rail until just before it
                    in_edge = "fall" if off_level else "rise"
                    ramp = fall if off_level else rise
                    stop = _rounded(START_S + ramp + settle)
                    step = min(MAX_STEP_S, max(MIN_STEP_S, ramp / STEPS_PER_RAMP))
                    high = bool(function(levels))
                    edges = [("rise" if high else "fall", in_edge, START_S, stop)]
                    for name_in in setup.inputs:
                        if name_in == pin:
                            on = setup.vdd * (1 - off_level)
                            pulse = [setup.vdd * off_level, on, START_S, ramp, 1e-12, 1.0, 2.0]
                        else:
                            pulse = _level_pulse(setup.vdd if levels.get(name_in, 0) else 0.0)
                        alters.append(f"alter @vin_{name_in.lower()}[pulse] = {_pulse(pulse)}")
                    alters += _hold_alters(0.0 if high else setup.vdd, START_S - HOLD_OPEN_LEAD_S)
                waves = _waves_path(waves_dir, name, len(points))
                vectors = [f"v({arc.related_pin.lower()})", f"v({node})"]
                points.append(_point_text(alters, step, stop, waves, vectors, len(points)))
                transients.append({"waves": waves, "arc": arc.label, "related": arc.related_pin, "where": where,
                                   "slew": slew, "load": load, "outside": outside, "state": state_text(levels),
                                   "edges": edges, "tables": tables[arc.label]})

    check = "three-state tables at a grid point and between grid points"
    deck = _deck(setup, name, check, _sources(setup, output), {output: setup.fragment.positive(
        output, "max_capacitance", setup.header.cap_unit_f)}, points)
    return Plan(setup, "three_state_tables", output, deck, transients)


# TABLE RESULTS
@dataclass
class TablePoint:
    table: str                     # arc label and table name
    key: str                       # pending item, CELL/RELATED-PIN/TABLE
    where: str                     # grid or between
    slew_s: float
    load_f: float                  # the index, Z's own capacitance included
    outside_f: float               # the load simulated outside Z
    state: str                     # side state of the slowest delay
    interpolated_s: float
    simulated_s: float
    error_s: float                 # interpolated less simulated
    allowed_s: float
    passed: bool


def judge(table: Table, key: str, where: str, slew: float, load: float, outside: float, state: str,
          simulated: float, error_pct: float, error_ps: float) -> TablePoint:
    interpolated = table.at(slew, load)
    error = interpolated - simulated
    allowed = grid.allowed(simulated, error_pct, error_ps)
    return TablePoint(f"{table.arc} {table.name}", key, where, slew, load, outside, state, interpolated, simulated,
                      error, allowed, abs(error) <= allowed)


def delay(waveform, related: str, in_edge: str, output: str, out_edge: str, start: float, stop: float, header,
          vdd: float) -> float:
    """From the related pin's input threshold to the output's output threshold, each first crossed after start."""
    trig = crossing(waveform, f"v({related.lower()})", vdd * getattr(header, f"input_threshold_pct_{in_edge}") / 100,
                    in_edge, start, stop)
    targ = crossing(waveform, f"v({output.lower()})", vdd * getattr(header, f"output_threshold_pct_{out_edge}") / 100,
                    out_edge, start, stop)
    return targ - trig


def read_table_plan(plan: Plan, outcome, error_pct: float, error_ps: float) -> list[TablePoint]:
    """Every table at each of its points, from the slowest side state's delay and that state's transition."""
    _points(plan, outcome)
    setup = plan.setup
    measured = {}
    for transient in plan.transients:
        related, output = transient["related"], plan.pin
        waveform = read_waveform(transient["waves"], [f"v({related.lower()})", f"v({output.lower()})"])
        for out_edge, in_edge, start, stop in transient["edges"]:
            value = delay(waveform, related, in_edge, output, out_edge, start, stop, setup.header, setup.vdd)
            slope = transition(waveform, f"v({output.lower()})", out_edge, start, stop, setup.header, setup.vdd)
            group = measured.setdefault((transient["arc"], transient["where"], out_edge), {"transient": transient,
                                                                                          "states": []})
            group["states"].append((transient["state"], value, slope))

    entries = []
    for (arc, where, out_edge), group in measured.items():
        transient = group["transient"]
        by_delay = [((state, slope), value) for state, value, slope in group["states"]]
        value, (state, slope) = largest(by_delay)
        for name, simulated in zip(TABLES[out_edge], (value, slope)):
            key = f"{setup.cell}/{transient['related']}-{plan.pin}/{name}"
            entries.append(judge(transient["tables"][name], key, where, transient["slew"], transient["load"],
                                 transient["outside"], state, simulated, error_pct, error_ps))
    return entries


def worst_points(entries: list[TablePoint]) -> dict:
    """Each pending item's point furthest past its allowance, the first of equal ratios."""
    worst = {}
    for entry in entries:
        kept = worst.get(entry.key)
        if kept is None or abs(entry.error_s) / entry.allowed_s > abs(kept.error_s) / kept.allowed_s:
            worst[entry.key] = entry
    return worst


# DISABLE BENCH
def disable_plan(setup: CellSetup, output: str, waves_dir: Path) -> Plan:
    """Each edge of the disable at one slew with Z on a load capacitor alone, starting at the disable level,
    released by the hold switch just before the enable pin leaves its on level."""
    arcs = [arc for arc in setup.arcs if arc.pin == output and getattr(arc, "timing_type", "") == DISABLE]
    if len(arcs) != 1:
        raise CheckError(f"{setup.cell}: {len(arcs)} disable arcs drive {output}, not one")
    [arc] = arcs
    tables = {name: read_table(setup, output, arc, name, loads=False) for name in DISABLE_TABLES.values()}
    slew = tables["cell_rise"].index_1[BENCH_SLEW_INDEX]
    pin, off_level = enable_pin(spec(setup.cell).three_state[output])
    function = Function(spec(setup.cell).functions[output])
    edge = "rise" if off_level else "fall"
    ramp = setup.header.full_swing(slew, edge)
    opens = START_S - HOLD_OPEN_LEAD_S
    stop = _rounded(START_S + ramp + SETTLE_TRANSITIONS * setup.max_transition_s)
    step = min(MAX_STEP_S, max(MIN_STEP_S, ramp / STEPS_PER_RAMP))
    node = output.lower()

    name = f"{setup.name}.{setup.corner.name}.disable.{output}"
    points, transients = [], []
    for state in arc.states:
        levels = dict(state)
        high = bool(function(levels))
        alters = [f"alter cload_{node} = {_number(BENCH_LOAD_F)}"]
        for name_in in setup.inputs:
            if name_in == pin:
                pulse = [setup.vdd * (1 - off_level), setup.vdd * off_level, START_S, ramp, 1e-12, 1.0, 2.0]
            else:
                pulse = _level_pulse(setup.vdd if levels.get(name_in, 0) else 0.0)
            alters.append(f"alter @vin_{name_in.lower()}[pulse] = {_pulse(pulse)}")
        alters += _hold_alters(setup.vdd * DISABLE_LEVEL, opens)
        waves = _waves_path(waves_dir, name, len(points))
        vectors = [f"v({pin.lower()})", f"v({node})", "i(vvpwr)", "i(vvgnd)"]
        points.append(_point_text(alters, step, stop, waves, vectors, len(points)))
        transients.append({"waves": waves, "state": state_text(levels), "high": high, "pin": pin, "edge": edge,
                           "opens": opens, "stop": stop, "slew": slew, "tables": tables})

    check = f"{DISABLE} at one slew with Z on {BENCH_LOAD_F * 1e12:g} pF alone"
    deck = _deck(setup, name, check, _sources(setup, output), {output: BENCH_LOAD_F}, points)
    return Plan(setup, "three_state_disable", output, deck, transients)


def rail_delay(waveform, transient: dict, output: str, header, vdd: float) -> tuple[float, float]:
    """Delay from the enable pin's threshold to the current of the rail that stops falling to DISABLE_SHARE of
    its value at the edge's start, and that value. A source delivers current as a negative i(vvpwr), and VGND
    takes it as a positive i(vvgnd)."""
    high = transient["high"]
    rail, name, other_name = RAILS[high]
    current = waveform.vector(name)
    enabled = float(np.interp(START_S, waveform.time, current))
    other = float(np.interp(START_S, waveform.time, waveform.vector(other_name)))
    if (enabled < 0) != high or enabled == 0 or abs(enabled) <= abs(other):
        raise CheckError(f"{waveform.path}: with Z {'high' if high else 'low'} the enabled current is "
                         f"{enabled:.4g} A through {rail} and {other:.4g} A through the other rail, so {rail} "
                         f"does not {'source' if high else 'sink'} the driver's current")
    stopped = crossing(waveform, name, DISABLE_SHARE * enabled, "rise" if high else "fall", START_S,
                       transient["stop"])
    trig = crossing(waveform, f"v({transient['pin'].lower()})",
                    vdd * getattr(header, f"input_threshold_pct_{transient['edge']}") / 100, transient["edge"],
                    START_S, transient["stop"])

    # the bench stands for a source at the disable level only while Z stays near it
    window = (waveform.time >= transient["opens"]) & (waveform.time <= stopped)
    level = vdd * DISABLE_LEVEL
    drift = float(np.max(np.abs(waveform.vector(f"v({output.lower()})")[window] - level))) if window.any() else 0.0
    if drift > BENCH_DRIFT_PCT / 100 * vdd:
        raise CheckError(f"{waveform.path}: Z moves {drift:.4g} V from {level:.4g} V before the current falls, "
                         f"more than {BENCH_DRIFT_PCT:g}% of {vdd:g} V")
    return stopped - trig, enabled


@dataclass
class DisableResult:
    table: str                     # cell_rise (Z low before) or cell_fall (Z high before)
    key: str                       # pending item, CELL/PIN-OUTPUT/TABLE
    z_before: int
    slew_s: float
    written_s: float               # the table at the bench slew
    bench_s: float                 # this edge's bench figure
    other_s: float                 # the other edge's bench figure
    rail: str
    enabled_a: float               # rail current at the start of the edge
    state: str
    passed: bool


def nearer(written: float, own: float, other: float) -> bool:
    return abs(written - own) < abs(written - other)


def read_disable_plan(plan: Plan, outcome) -> list[DisableResult]:
    """Each disable table at the bench slew against its own edge's bench figure and the other edge's."""
    _points(plan, outcome)
    setup = plan.setup
    node = f"v({plan.pin.lower()})"
    figures = {True: [], False: []}
    for transient in plan.transients:
        waveform = read_waveform(transient["waves"], [f"v({transient['pin'].lower()})", node, "i(vvpwr)",
                                                      "i(vvgnd)"])
        value, enabled = rail_delay(waveform, transient, plan.pin, setup.header, setup.vdd)
        figures[transient["high"]].append(((transient["state"], enabled, transient["pin"]), value))
    if not figures[True] or not figures[False]:
        raise CheckError(f"{plan.deck.name}: the bench needs a state of each level of {plan.pin}")

    benches = {high: largest(found) for high, found in figures.items()}
    tables, slew = plan.transients[0]["tables"], plan.transients[0]["slew"]
    results = []
    for high, name in DISABLE_TABLES.items():
        bench, (state, enabled, pin) = benches[high]
        other = benches[not high][0]
        written = tables[name].at(slew)
        results.append(DisableResult(name, f"{setup.cell}/{pin}-{plan.pin}/{name}", int(high), slew, written,
                                     bench, other, RAILS[high][0], enabled, state, nearer(written, bench, other)))
    return results


PLANNERS = {"three_state_tables": table_plan, "three_state_disable": disable_plan}


# REPORT TABLES
def format_tables(results: list) -> str:
    lines = ["| cell | table | point | slew (ns) | load (fF) | outside Z (fF) | table (ns) | ngspice (ns) "
             "| error (ps) | allowed (ps) | verdict |",
             "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for result in results:
        for point in result.tables:
            lines.append(
                f"| {result.cell} | {point.table} | {point.where} | {point.slew_s * 1e9:.4f} "
                f"| {point.load_f * 1e15:.3f} | {point.outside_f * 1e15:.3f} | {point.interpolated_s * 1e9:.4f} "
                f"| {point.simulated_s * 1e9:.4f} | {point.error_s * 1e12:+.2f} | {point.allowed_s * 1e12:.2f} "
                f"| {'pass' if point.passed else 'fail'} |")
    lines += ["", f"| cell | {DISABLE} | Z before | slew (ns) | table (ns) | bench, this edge (ns) "
              "| bench, other edge (ns) | rail | enabled current (mA) | verdict |",
              "| --- | --- | ---: | ---: | ---: | ---: | ---: | --- | ---: | --- |"]
    for result in results:
        for entry in result.disables:
            lines.append(
                f"| {result.cell} | {entry.table} | {entry.z_before} | {entry.slew_s * 1e9:.4f} "
                f"| {entry.written_s * 1e9:.4f} | {entry.bench_s * 1e9:.4f} | {entry.other_s * 1e9:.4f} "
                f"| {entry.rail} | {entry.enabled_a * 1e3:+.4f} | {'pass' if entry.passed else 'fail'} |")
    return "\n".join(lines) + "\n"


def misses(result) -> dict:
    """Pending items of one cell's misses, keyed retrace_rc:CHECK:CELL/PIN-OUTPUT/TABLE."""
    found = {}
    for key, point in worst_points(result.tables).items():
        if not point.passed:
            found[f"retrace_rc:three_state_tables:{key}"] = (
                f"{point.where} point at {point.slew_s * 1e9:.4g} ns and {point.load_f * 1e15:.4g} fF: table "
                f"{point.interpolated_s * 1e12:.2f} ps, ngspice {point.simulated_s * 1e12:.2f} ps, off by "
                f"{point.error_s * 1e12:+.2f} ps where {point.allowed_s * 1e12:.2f} ps is allowed")
    for entry in result.disables:
        if not entry.passed:
            found[f"retrace_rc:three_state_disable:{entry.key}"] = (
                f"table {entry.written_s * 1e12:.2f} ps at {entry.slew_s * 1e9:.4g} ns, bench {entry.bench_s * 1e12:.2f} "
                f"ps for Z {entry.z_before} and {entry.other_s * 1e12:.2f} ps for the other edge")
    return found
