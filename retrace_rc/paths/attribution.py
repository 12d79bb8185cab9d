from dataclasses import dataclass, field
from pathlib import Path

from retrace_rc.cells import catalogue, characterize, grid, kit
from retrace_rc.cells.arcs import Function, FunctionError
from retrace_rc.design.library import LibraryError, _text, parse_file
from retrace_rc.paths import correlate
from retrace_rc.paths.decks import DeckBuilder, DeckError, instance_of, job

LOAD_MODEL = "OpenSTA's load model"
OUR_MODEL = "our model"
BOTH_MODELS = "both models"

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
SENSE_FITS = {"positive_unate": lambda same: same, "negative_unate": lambda same: not same,
              "non_unate": lambda same: True}
NOT_STAGES = ("three_state_enable", "three_state_disable")


class AttributionError(Exception):
    pass


FIGURES = ("delay", "slew")
OURS = ("table fit", "pin capacitance")
OPENSTAS = ("OpenSTA's tables", "input", "net resistance")


@dataclass
class Attribution:
    """A cell stage that misses in its path deck, taken apart by runs of its driver alone. Each run differs from
    the one before in one thing, so each difference is one share of OpenSTA's error against the path deck:

    - the table fit, the tables against the ramp of OpenSTA's slew on OpenSTA's net capacitance (ours);
    - the input, that ramp against the path deck's own input waveform on the same load (OpenSTA's);
    - the pin capacitance, the Liberty capacitances of the net's other pins against their extracted netlists,
      with the wire's capacitance and no resistance (ours);
    - the net resistance, that run against the path deck (OpenSTA's load model);
    - OpenSTA's tables, report_dcalc against the tables at its whole net capacitance (OpenSTA's).

    Each figure maps delay and slew to ns."""

    path: int
    start: str
    end: str
    kind: str
    arc: str                       # the library arc and its two tables
    slew_ns: float                 # OpenSTA's at the input pin
    net_pf: float                  # OpenSTA's capacitance of the output net, the driver's own pin included
    own_pf: float                  # the driver's own Z taken off; zero for any other output
    lumped_pf: float               # on the output in the lumped runs
    sta: dict                      # report_dcalc
    table: dict                    # the arc's tables at OpenSTA's slew and net capacitance
    ramp: dict                     # a ramp of OpenSTA's slew on the lumped load
    wave: dict                     # the path deck's input waveform on the lumped load
    pins: dict                     # that waveform on the net's pins and capacitance, resistors shorted
    path_deck: dict
    limits: dict                   # ps, the stage's own limits in the path correlation
    fit_limits: dict               # ps, the arc bound of the ramp run
    verdict: str                   # LOAD_MODEL or OUR_MODEL
    miss: str = ""                 # the stage's miss in the path correlation
    seconds: float = 0.0
    cached: bool = False
    decks: tuple = field(default=(), repr=False)

    def shares(self, figure: str) -> dict:
        """OpenSTA's error against the path deck in ps, share by share; they add up to the whole."""
        return {"OpenSTA's tables": 1e3 * (self.sta[figure] - self.table[figure]),
                "table fit": 1e3 * (self.table[figure] - self.ramp[figure]),
                "input": 1e3 * (self.ramp[figure] - self.wave[figure]),
                "pin capacitance": 1e3 * (self.wave[figure] - self.pins[figure]),
                "net resistance": 1e3 * (self.pins[figure] - self.path_deck[figure])}

    def ours_ps(self, figure: str) -> float:
        return sum(value for name, value in self.shares(figure).items() if name in OURS)

    def openstas_ps(self, figure: str) -> float:
        return sum(value for name, value in self.shares(figure).items() if name in OPENSTAS)

    def missed(self) -> list[str]:
        return [figure for figure in FIGURES
                if abs(1e3 * (self.sta[figure] - self.path_deck[figure])) > self.limits[figure]]

    @property
    def figures(self) -> str:
        parts = []
        for figure in self.missed() or list(FIGURES):
            shares = ", ".join(f"{name} {value:+.2f} ps" for name, value in self.shares(figure).items())
            parts.append(f"{figure} {1e3 * (self.sta[figure] - self.path_deck[figure]):+.2f} ps is ours "
                         f"{self.ours_ps(figure):+.2f} ps and OpenSTA's {self.openstas_ps(figure):+.2f} ps "
                         f"({shares}), allowed {self.limits[figure]:.2f} ps")
        return "; ".join(parts)


def limit_ps(value_ns: float, bounds) -> float:
    """The arc bound, error_pct of the run's figure or error_ps, whichever is larger."""
    return max(bounds["arcs"]["error_pct"] / 100 * abs(value_ns) * 1e3, bounds["arcs"]["error_ps"])


def judge(stage: dict, runs: dict, limits: dict, bounds) -> Attribution:
    """stage holds the fields up to lumped_pf; runs maps sta, table, ramp, wave, pins and path_deck to their
    (delay, slew) in ns, and limits maps delay and slew to the stage's limits in ps. The miss is our model's when
    the tables miss the ramp run by more than the arc bound or our shares of a missed figure are past the stage's
    limit, OpenSTA's load model when OpenSTA's shares alone are past it for every missed figure, and both models'
    when neither alone is."""
    figures = {name: dict(zip(FIGURES, pair)) for name, pair in runs.items()}
    fit_limits = {figure: limit_ps(figures["ramp"][figure], bounds) for figure in FIGURES}
    attribution = Attribution(**stage, **figures, limits=dict(limits), fit_limits=fit_limits, verdict=OUR_MODEL)
    missed = attribution.missed()
    fits = all(abs(attribution.shares(figure)["table fit"]) <= fit_limits[figure] for figure in FIGURES)
    if not fits or not missed or any(abs(attribution.ours_ps(figure)) > limits[figure] for figure in missed):
        return attribution
    if all(abs(attribution.openstas_ps(figure)) > limits[figure] for figure in missed):
        attribution.verdict = LOAD_MODEL
    else:
        attribution.verdict = BOTH_MODELS
    return attribution


# TABLES
@dataclass(frozen=True)
class ArcTable:
    name: str
    index_1: tuple                 # input slew, ns
    index_2: tuple                 # load, pF
    values: tuple                  # ns

    def at(self, slew_ns: float, load_pf: float) -> float:
        try:
            return float(grid.bilinear(list(self.index_1), list(self.index_2), self.values, slew_ns, load_pf))
        except grid.GridError as error:
            raise AttributionError(f"{self.name}: {error}") from None


def _group(groups, name: str, where: str):
    found = [group for group in groups if group.args and _text(group.args[0]) == name]
    if len(found) != 1:
        raise AttributionError(f"{where}: {len(found)} groups named {name}, not one")
    return found[0]


def _table(timing, name: str, header, where: str) -> ArcTable:
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise AttributionError(f"{where}: {len(groups)} {name} tables, not one")
    time_ns, cap_pf = header.time_unit_s * 1e9, header.cap_unit_f * 1e12
    try:
        index_1 = [float(value) * time_ns for value in groups[0].get_array("index_1").flatten()]
        index_2 = [float(value) * cap_pf for value in groups[0].get_array("index_2").flatten()]
        values = groups[0].get_array("values") * time_ns
    except Exception as error:
        raise AttributionError(f"{where}: {name} does not read ({error})") from None
    if values.shape != (len(index_1), len(index_2)):
        raise AttributionError(f"{where}: {name} holds {values.shape} values for indices of {len(index_1)} and "
                               f"{len(index_2)}")
    return ArcTable(f"{where} {name}", tuple(index_1), tuple(index_2), tuple(map(tuple, values.tolist())))


def arc_tables(library, cell: str, related: str, pin: str, from_edge: str, to_edge: str, state, header):
    """The delay and transition tables of the one arc from related to pin that fits the stage's edges and whose
    `when`, if any, holds in the tied state."""
    where = f"{kit.short_name(cell)} {related}->{pin}"
    pin_group = _group(_group(library.get_groups("cell"), cell, "the library").get_groups("pin"), pin, where)
    levels = dict(state)
    found = []
    for timing in pin_group.get_groups("timing"):
        if _text(timing.get("related_pin", "")) != related:
            continue
        if _text(timing.get("timing_type", "combinational")) in NOT_STAGES:
            continue
        sense = _text(timing.get("timing_sense", "non_unate"))
        if sense not in SENSE_FITS:
            raise AttributionError(f"{where}: timing_sense {sense}")
        if not SENSE_FITS[sense](from_edge == to_edge):
            continue
        when = timing.get("when")
        if when is not None:
            try:
                function = Function(_text(when))
            except FunctionError as error:
                raise AttributionError(f"{where}: {error}") from None
            missing = [name for name in function.inputs if name not in levels]
            if missing:
                raise AttributionError(f"{where}: the tied state sets no {', '.join(missing)} of when {_text(when)}")
            if not function(levels):
                continue
        found.append(timing)
    if len(found) != 1:
        raise AttributionError(f"{where}: {len(found)} arcs fit {from_edge} to {to_edge} in the tied state, not one")
    when = found[0].get("when")
    label = f"{where}" + (f" when {_text(when)}" if when is not None else "")
    delay, transition = TABLES[to_edge]
    return _table(found[0], delay, header, label), _table(found[0], transition, header, label)


# LUMPED LOAD
def lumped_load(design, cell: str, pin: str, net_pf: float, corner_name: str) -> tuple[float, float]:
    """The driver's own capacitance taken off OpenSTA's net capacitance and the load that is left, in pF. A
    three-state output's own Z is in its extracted netlist, so it leaves the net by the characterisation's own
    rule; any other output takes the whole net."""
    short = kit.short_name(cell)
    if pin not in catalogue.spec(short).three_state:
        return 0.0, net_pf
    view = design.cells[cell].pins.get(pin)
    if view is None or view.rise_pf is None or view.fall_pf is None:
        raise AttributionError(f"{cell}/{pin}: the library gives no capacitance of the three-state output")
    try:
        run = characterize.prepare(short, corner_name, Path(design.extracted))
    except characterize.CharacterisationError as error:
        raise AttributionError(str(error)) from None
    run.pin_caps[pin] = (view.rise_pf * 1e-12, view.fall_pf * 1e-12)
    outside = run._outside(net_pf * 1e-12) * 1e12
    if not outside > 0.0:
        raise AttributionError(f"{cell}/{pin}: {net_pf:.6g} pF leaves {outside:.6g} pF outside the pin")
    return net_pf - outside, outside


# ATTRIBUTION
def cell_stage_misses(correlation, bounds) -> list:
    """(index of the path, index of the stage, row, reason) of each cell stage that misses, leaving out wires, the
    clock network and stages outside their tables, which no table describes."""
    resolution = correlate.difference_resolution_ps(bounds["paths"]["crossing_resolution_ps"])
    found = []
    for index, result in enumerate(correlation.results):
        for row, reason in correlate.stage_misses(result.stages, bounds, resolution):
            if row.kind.startswith("wire") or row.kind == "clock network" or row.outside:
                continue
            found.append((index, next(k for k, other in enumerate(result.stages) if other is row), row, reason))
    return found


def attribute(design, correlation, pool, corner_name: str, bounds) -> list[Attribution]:
    chosen = {key: choice.chosen for key, choice in correlation.choices.items()}
    resolution = correlate.difference_resolution_ps(bounds["paths"]["crossing_resolution_ps"])
    try:
        library = parse_file(correlation.liberty)
    except LibraryError as error:
        raise AttributionError(str(error)) from None

    stages, built = [], []
    for index, k, row, reason in cell_stage_misses(correlation, bounds):
        path, deck, result = correlation.paths[index], correlation.decks[index], correlation.results[index]
        number = result.number
        by_pin = {pin.pin: pin for pin in path.pins}
        first, last = by_pin[row.start], by_pin[row.end]
        instance, from_pin = instance_of(row.start)
        to_pin = instance_of(row.end)[1]
        if first.slew_ns is None or last.cap_pf is None:
            raise AttributionError(f"path {number}: OpenSTA gave no input slew or net capacitance of {row.end}")
        key = (instance, from_pin, to_pin, first.edge, last.edge)
        if key not in chosen:
            raise AttributionError(f"path {number}: no tied state of {row.start} to {row.end}")
        wave = result.waveforms.get(row.start)
        if wave is None:
            raise AttributionError(f"path {number}: the path deck returned no waveform of {row.start}")
        pins = [pin.pin for pin in path.pins]
        sink = pins[pins.index(row.end) + 1] if pins.index(row.end) + 1 < len(pins) else None
        if sink is None:
            raise AttributionError(f"path {number}: {row.end} ends the path, so its net has no sink on it")
        tables = arc_tables(library, last.cell, from_pin, to_pin, first.edge, last.edge, chosen[key], design.header)
        own, lumped = lumped_load(design, last.cell, to_pin, last.cap_pf, corner_name)
        builder = DeckBuilder(design, path, number, chosen, correlation.step_ns)
        try:
            decks = (builder.build_stage(row.start, row.end, None, first.slew_ns, deck.ties,
                                         name=f"path{number}.lumped{k}", lumped_pf=lumped),
                     builder.build_stage(row.start, row.end, None, first.slew_ns, deck.ties, wave=wave,
                                         name=f"path{number}.lumped{k}_pwl", lumped_pf=lumped),
                     builder.build_stage(row.start, row.end, sink, first.slew_ns, deck.ties, wave=wave,
                                         name=f"path{number}.shorted{k}", shorted=True))
        except DeckError as error:
            raise AttributionError(str(error)) from None
        stage = dict(path=number, start=row.start, end=row.end, kind=row.kind,
                     arc=f"{tables[0].name}, {tables[1].name.rsplit(' ', 1)[1]}", slew_ns=first.slew_ns,
                     net_pf=last.cap_pf, own_pf=own, lumped_pf=lumped, miss=reason)
        fixed = {"sta": (row.dcalc_delay_ns, row.dcalc_slew_ns),
                 "table": tuple(table.at(first.slew_ns, last.cap_pf) for table in tables),
                 "path_deck": (row.spice_delay_ns, row.spice_slew_ns)}
        limits = dict(zip(FIGURES, correlate.stage_limits_ps(row, bounds, resolution)))
        stages.append((stage, fixed, limits))
        built.append(decks)

    runs = pool.run([job(deck, corner_name) for decks in built for deck in decks]) if built else []
    found = []
    for number, ((stage, fixed, limits), decks) in enumerate(zip(stages, built)):
        measured = {}
        for name, deck, run in zip(("ramp", "wave", "pins"), decks, runs[3 * number:3 * number + 3]):
            if len(run.points) != 1:
                raise AttributionError(f"{deck.name}: {len(run.points)} result lines, not one")
            pins = {pin.pin: pin for pin in correlate.read_pins(deck, run.points[0], design.header, design.vdd)}
            start, end = pins[stage["start"]], pins[stage["end"]]
            measured[name] = (end.arrival_ns - start.arrival_ns, end.slew_ns)
        attribution = judge(stage, {**fixed, **measured}, limits, bounds)
        chunk = runs[3 * number:3 * number + 3]
        attribution.seconds = sum(run.seconds for run in chunk if not run.cached)
        attribution.cached = all(run.cached for run in chunk)
        attribution.decks = decks
        found.append(attribution)
    return found
