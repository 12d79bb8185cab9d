from dataclasses import dataclass, field
from pathlib import Path

from retrace_rc import project
from retrace_rc.cells.characterize import corner as find_corner
from retrace_rc.cells.header import load_header
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.design.netlist import read_netlist
from retrace_rc.design.spef import read_spef
from retrace_rc.paths import attribution, correlate, decks, states
from retrace_rc.paths.cells import read_cells
from retrace_rc.paths.sdc import read_sdc
from retrace_rc.paths.sta import DESIGN, SDC, time_design

CALCULATOR = "dmp_ceff_elmore"


@dataclass
class Standalone:
    """One stage of one path simulated again on its own, driven by the input waveform of the path deck and by a
    ramp of the slew measured there."""

    path: int
    start: str
    end: str
    sink: str
    slew_ns: float                 # measured at the input pin in the path deck
    path_delay_ns: float
    path_wire_ns: float
    pwl_delay_ns: float
    pwl_wire_ns: float
    ramp_delay_ns: float
    ramp_wire_ns: float
    samples: int = 0               # points of the PWL source
    decks: tuple = field(default=(), repr=False)    # the PWL deck and the ramp deck
    seconds: float = 0.0

    def figures(self):
        """(driving, what, pin, path deck ns, alone ns) for each delay of each deck."""
        return [("pwl", "cell delay", self.end, self.path_delay_ns, self.pwl_delay_ns),
                ("pwl", "wire delay", self.sink, self.path_wire_ns, self.pwl_wire_ns),
                ("ramp", "cell delay", self.end, self.path_delay_ns, self.ramp_delay_ns),
                ("ramp", "wire delay", self.sink, self.path_wire_ns, self.ramp_wire_ns)]


@dataclass
class Correlation:
    corner: str
    calculator: str
    liberty: Path
    spef: Path
    log: str
    paths: list
    rows: list
    choices: dict
    decks: list
    results: list
    standalone: Standalone | None = None
    step_ns: float = 0.0
    resolution: tuple = ()         # the largest move of an arrival at the resolution's ceiling, and the pins past it
    reference_seconds: float = 0.0
    reference_cached: bool = False
    notes: list = field(default_factory=list)
    attribution: list | None = None    # each cell stage miss with its driver alone; None when not run
    design: decks.Design | None = field(default=None, repr=False)


STEP_RESOLUTIONS = 2.5             # step ceiling of a path deck, in crossing resolutions


def step_ns() -> float:
    """The step ceiling of a path deck. A deck whose ceiling is the crossing resolution itself runs about three
    times as long, so only the first path is run that way, as the reference that every arrival of its deck must
    meet within the resolution."""
    return STEP_RESOLUTIONS * project.bounds()["paths"]["crossing_resolution_ps"] * 1e-3


def resolution_misses(first, second, resolution_ps) -> tuple[float, list[str]]:
    """The largest move of an arrival between two runs of one path, and every pin that moved by more than the
    resolution."""
    if [pin.pin for pin in first] != [pin.pin for pin in second]:
        raise correlate.CorrelationError("the two runs measured different pins")
    moves = [(abs(b.arrival_ns - a.arrival_ns) * 1e3, a.pin) for a, b in zip(first, second)]
    if not moves:
        raise correlate.CorrelationError("no pin to compare")
    largest = max(move for move, _ in moves)
    return largest, [f"{pin} moved {move:.4f} ps, resolution {resolution_ps} ps" for move, pin in moves
                     if move > resolution_ps]


def load_design(corner_name: str, liberty: Path, spef: Path, extracted: Path) -> decks.Design:
    this_corner = find_corner(corner_name)
    root = project.root()
    return decks.Design(
        netlist=read_netlist(root / DESIGN), spef=read_spef(spef), cells=read_cells(liberty),
        sdc=read_sdc(root / SDC), extracted=Path(extracted).resolve(),
        models=ensure_corner_models(this_corner.process), temp=this_corner.temp, vdd=this_corner.vdd,
        header=load_header(Path(liberty)))


def run_correlation(corner_name: str, pool, extracted: Path, header_line: str, progress=print,
                    liberty: Path | None = None, spef: Path | None = None) -> Correlation:
    build = project.build_dir()
    liberty = Path(liberty or build / "work" / corner_name / f"retrace_{corner_name}_work.lib")
    spef = Path(spef or build / "spef" / "datapath_mapped" / f"datapath_{corner_name}.spef")
    count = project.bounds()["paths"]["worst_paths"]
    log, paths, rows = time_design(CALCULATOR, liberty, spef, count, header_line)
    progress(f"OpenSTA reported {len(paths)} paths")

    design = load_design(corner_name, liberty, spef, extracted)
    stages = [stage for path in paths for stage in states.cell_stages(path, design.netlist.instances)]
    choices = states.choose_states(stages, corner_name, Path(extracted), pool)
    chosen = {key: choice.chosen for key, choice in choices.items()}
    progress(f"side states chosen for {len(choices)} cell stages")

    step = step_ns()
    built = [decks.DeckBuilder(design, path, number, chosen, step).build() for number, path in enumerate(paths, 1)]
    resolution_ns = project.bounds()["paths"]["crossing_resolution_ps"] * 1e-3
    reference = decks.DeckBuilder(design, paths[0], 1, chosen, resolution_ns, name="path1.at_resolution").build()
    runs = pool.run([decks.job(deck, corner_name) for deck in [*built, reference]])
    reference_run = runs.pop()
    results = [path_result(design, number, path, deck, run, rows)
               for number, (path, deck, run) in enumerate(zip(paths, built, runs), 1)]
    progress(f"{len(results)} path decks simulated")

    correlation = Correlation(corner_name, CALCULATOR, liberty, spef, log, paths, rows, choices, built, results,
                              step_ns=step, design=design)
    reference_pins = correlate.read_pins(reference, _one(reference_run, reference), design.header, design.vdd)
    full_pins = correlate.read_pins(built[0], runs[0].points[0], design.header, design.vdd)
    correlation.resolution = resolution_misses(full_pins, reference_pins, resolution_ns * 1e3)
    correlation.reference_seconds = reference_run.seconds
    correlation.reference_cached = reference_run.cached
    correlation.standalone = run_standalone(design, correlation, pool, corner_name)
    try:
        correlation.attribution = attribution.attribute(design, correlation, pool, corner_name, project.bounds())
    except attribution.AttributionError as error:
        raise correlate.CorrelationError(f"stage attribution: {error}") from None
    progress(f"{len(correlation.attribution)} cell stage misses simulated with the driver alone")
    return correlation


def path_result(design, number, path, deck, run, rows) -> correlate.PathResult:
    """Arrivals, stages and sampled stage inputs of one path deck's run. rows are the STA step's table rows."""
    values = _one(run, deck)
    pins = correlate.read_pins(deck, values, design.header, design.vdd)
    result = correlate.PathResult(number, path.startpoint, path.pins[-1].pin, path.arrival_ns, pins[-1].arrival_ns,
                                  pins, seconds=run.seconds, cached=run.cached,
                                  sta_start_ns=path.pins[0].arrival_ns if path.pins[0].cell is None else 0.0,
                                  waveforms=correlate.read_waveforms(deck, values),
                                  sinks=correlate.read_sinks(deck, values, design.header, design.vdd))
    path_rows = [row for row in rows if row["path"] == number]
    result.stages = correlate.stages(number, path, pins, path_rows, design.spef, design.cells,
                                     design.sdc.output_load_pf)
    return result


def _one(run, deck) -> dict:
    if len(run.points) != 1:
        raise correlate.CorrelationError(f"{deck.name}: {len(run.points)} result lines, not one")
    return run.points[0]


# STANDALONE STAGE
def standalone_stage(correlation):
    """The slowest cell stage of the worst path by ngspice's delay, with the wire stage after it."""
    worst = correlate.worst_path(correlation.results)
    rows = worst.stages
    candidates = [(k, row) for k, row in enumerate(rows[:-1])
                  if not row.kind.startswith("wire") and row.kind != "clock network"
                  and rows[k + 1].kind.startswith("wire")]
    if not candidates:
        raise correlate.CorrelationError(f"path {worst.number} has no cell stage followed by a wire")
    k, row = max(candidates, key=lambda pair: pair[1].spice_delay_ns)
    return worst, row, rows[k + 1]


def run_standalone(design, correlation, pool, corner_name) -> Standalone:
    """The stage driven by its input waveform from the path deck's parsed result, so a warm cache runs no path
    deck again, and driven by a ramp of its measured slew."""
    worst, cell_row, wire_row = standalone_stage(correlation)
    index = correlation.results.index(worst)
    deck, path = correlation.decks[index], correlation.paths[index]
    by_pin = {pin.pin: pin for pin in worst.pins}
    wave = worst.waveforms.get(cell_row.start)
    if wave is None:
        raise correlate.CorrelationError(f"path {worst.number}: the deck returned no waveform of {cell_row.start}")
    resolution = project.bounds()["paths"]["crossing_resolution_ps"]
    problems = correlate.replay_problems(wave, design.header, design.vdd, resolution)
    if problems:
        raise correlate.CorrelationError(f"path {worst.number}: " + "; ".join(problems))

    builder = _stage_builder(design, correlation, index)
    slew = by_pin[cell_row.start].slew_ns
    pwl = builder.build_stage(cell_row.start, cell_row.end, wire_row.end, slew, deck.ties, wave=wave)
    ramp = builder.build_stage(cell_row.start, cell_row.end, wire_row.end, slew, deck.ties)
    runs = pool.run([decks.job(pwl, corner_name), decks.job(ramp, corner_name)])
    delays = []
    for alone, run in zip((pwl, ramp), runs):
        pins = {pin.pin: pin for pin in correlate.read_pins(alone, _one(run, alone), design.header, design.vdd)}
        delays += [pins[cell_row.end].arrival_ns - pins[cell_row.start].arrival_ns,
                   pins[wire_row.end].arrival_ns - pins[cell_row.end].arrival_ns]
    return Standalone(worst.number, cell_row.start, cell_row.end, wire_row.end, slew, cell_row.spice_delay_ns,
                      wire_row.spice_delay_ns, *delays, samples=len(set(wave.times_ns)), decks=(pwl, ramp),
                      seconds=sum(run.seconds for run in runs))


def _stage_builder(design, correlation, index) -> decks.DeckBuilder:
    chosen = {key: choice.chosen for key, choice in correlation.choices.items()}
    return decks.DeckBuilder(design, correlation.paths[index], correlation.results[index].number, chosen,
                             correlation.step_ns)


# SINK REPLAY
@dataclass
class SinkReplay:
    """A sink off the path, simulated again in a deck of its driving cell stage and net alone."""

    path: int
    start: str                     # input pin of the driving cell stage
    driver: str
    sink: str
    path_wire_ns: float
    alone_wire_ns: float
    limit_ps: float
    seconds: float = 0.0

    @property
    def error_ps(self) -> float:
        return 1e3 * (self.alone_wire_ns - self.path_wire_ns)


def replay_choice(results):
    """The sink off every path with the largest ngspice wire delay whose driver is the output of a cell stage,
    the first of equal ones, as (wire delay, result index, the driver's position on the path, SinkResult)."""
    candidates = []
    for index, result in enumerate(results):
        pins = [pin.pin for pin in result.pins]
        arrivals = {pin.pin: pin.arrival_ns for pin in result.pins}
        for sink in result.sinks:
            if sink.pin in pins:
                continue
            k = pins.index(sink.driver)
            if k == 0 or pins[k - 1] not in result.waveforms:
                continue
            candidates.append((sink.arrival_ns - arrivals[sink.driver], index, k, sink))
    if not candidates:
        raise correlate.CorrelationError("no sink off the paths is driven by a cell stage")
    return max(candidates, key=lambda candidate: candidate[0])


def replay_sink(design, correlation, pool, corner_name, bounds) -> SinkReplay:
    """The chosen sink's stage is driven by the input waveform of the path deck, so its wire delay must agree
    with the path deck's within [rc_runs]."""
    delay, index, k, sink = replay_choice(correlation.results)
    result, deck = correlation.results[index], correlation.decks[index]
    pins = [pin.pin for pin in result.pins]
    start = pins[k - 1]
    alone = _stage_builder(design, correlation, index).build_stage(start, sink.driver, pins[k + 1],
                                                                  result.pins[k - 1].slew_ns, deck.ties,
                                                                  wave=result.waveforms[start],
                                                                  name=f"path{result.number}.sink_pwl")
    [run] = pool.run([decks.job(alone, corner_name)])
    values = _one(run, alone)
    driver = {pin.pin: pin for pin in correlate.read_pins(alone, values, design.header, design.vdd)}[sink.driver]
    found = [probe for probe in correlate.read_sinks(alone, values, design.header, design.vdd)
             if probe.pin == sink.pin]
    if not found:
        raise correlate.CorrelationError(f"{alone.name}: no probe at {sink.pin}")
    section = bounds["rc_runs"]
    limit = max(section["error_pct"] / 100 * abs(delay) * 1e3, section["error_ps"])
    return SinkReplay(result.number, start, sink.driver, sink.pin, delay, found[0].arrival_ns - driver.arrival_ns,
                      limit, run.seconds)


def replay_miss(replay: SinkReplay) -> str:
    """Why the replayed sink misses the path deck, or nothing."""
    if abs(replay.error_ps) <= replay.limit_ps:
        return ""
    return (f"{replay.driver} to {replay.sink}: alone {replay.alone_wire_ns:.6f} ns against {replay.path_wire_ns:.6f} "
            f"ns in path {replay.path}'s deck, off by {replay.error_ps:+.3f} ps, allowed {replay.limit_ps:.3f} ps")


BOUND_OF = {"pwl": "rc_runs", "ramp": "arcs"}    # the bounds section that holds each driving of the stage alone


def standalone_limit_ps(driving: str, path_ns: float, bounds) -> float:
    """The PWL replay is held to [rc_runs] and the ramp to the arc bound, error_pct of the path deck's delay or
    error_ps, whichever is larger."""
    section = bounds[BOUND_OF[driving]]
    return max(section["error_pct"] / 100 * abs(path_ns) * 1e3, section["error_ps"])


def standalone_misses(alone: Standalone, bounds) -> dict[str, list[str]]:
    """The stage alone against the path deck, by driving (pwl, ramp), each delay past its bound."""
    misses = {"pwl": [], "ramp": []}
    for driving, what, pin, path_ns, alone_ns in alone.figures():
        limit = standalone_limit_ps(driving, path_ns, bounds)
        error = 1e3 * (alone_ns - path_ns)
        if abs(error) > limit:
            start = alone.start if what == "cell delay" else alone.end
            misses[driving].append(f"{what} {start} to {pin}: alone {alone_ns:.6f} ns against {path_ns:.6f} ns in "
                                   f"the path deck, off by {error:+.3f} ps, allowed {limit:.3f} ps")
    return misses


def open_misses(correlation, bounds) -> dict[str, str]:
    """Every miss that may stand on the pending list, by its key."""
    corner = correlation.corner
    resolution = correlate.difference_resolution_ps(bounds["paths"]["crossing_resolution_ps"])
    misses = {}
    for result in correlate.delay_misses(correlation.results, bounds["paths"]["arrival_error_pct"], resolution):
        misses[f"retrace_rc:path_delay:{corner}/path{result.number}"] = (
            f"delay from the start off by {result.delay_error_pct:+.2f}% ({result.sta_delay_ns:.6f} ns against "
            f"{result.spice_delay_ns:.6f} ns)")
    attributed = {(driver.path, driver.end): driver for driver in correlation.attribution or []}
    for result in correlation.results:
        for row, reason in correlate.stage_misses(result.stages, bounds, resolution):
            driver = attributed.get((row.path, row.end))
            # a miss that OpenSTA's shares alone explain is a finding on OpenSTA, not a miss of ours
            if driver is not None and driver.verdict == attribution.LOAD_MODEL:
                continue
            if driver is not None:
                reason += f"; {driver.figures}, so it is put down to {driver.verdict}"
            misses[f"retrace_rc:path_stages:{corner}/path{row.path}/{row.end}"] = f"{row.kind}: {reason}"
    _, moved = correlation.resolution
    if moved:
        misses[f"retrace_rc:path_resolution:{corner}/path1"] = "; ".join(moved)
    alone = correlation.standalone
    for driving, lines in standalone_misses(alone, bounds).items():
        if lines:
            misses[f"retrace_rc:path_stage_alone:{corner}/path{alone.path}/{driving}"] = "; ".join(lines)
    return misses
