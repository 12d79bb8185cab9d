from dataclasses import dataclass

from retrace_rc.cells import catalogue, kit
from retrace_rc.cells.arcs import Function, enumerate_arcs
from retrace_rc.cells.characterize import LADDER_SETTLE_S, LADDER_SETTLE_S_PER_F, CharacterisationError, prepare
from retrace_rc.cells.flops import clock_levels
from retrace_rc.paths.decks import instance_of


class StateError(Exception):
    pass


@dataclass(frozen=True)
class CellStage:
    instance: str
    cell: str                      # full name
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    slew_ns: float                 # OpenSTA's slew at the input pin
    load_pf: float                 # OpenSTA's capacitance at the output pin

    @property
    def key(self):
        return self.instance, self.from_pin, self.to_pin, self.from_edge, self.to_edge


@dataclass
class Choice:
    stage: CellStage
    states: tuple                  # the states OpenSTA's arc allows
    chosen: tuple
    delays_ns: tuple = ()          # of each allowed state at the stage's slew and load, when more than one


def cell_stages(path, instances) -> list[CellStage]:
    stages = []
    for start, end in zip(path.pins, path.pins[1:]):
        instance, from_pin = instance_of(start.pin)
        if not instance or instance != instance_of(end.pin)[0]:
            continue
        if start.slew_ns is None or end.cap_pf is None:
            raise StateError(f"{start.pin} to {end.pin}: OpenSTA gave no input slew or output capacitance")
        stages.append(CellStage(instance, instances[instance].cell, from_pin, instance_of(end.pin)[1], start.edge,
                                end.edge, start.slew_ns, end.cap_pf))
    return stages


def allowed_states(stage: CellStage) -> tuple:
    """The side states of the library arc whose sense fits the stage's edges: a unate arc's every state, or the
    states of a non-unate arc's `when`. A three-state output is enabled, and a flip-flop's data inputs hold the
    level that Q takes."""
    spec = catalogue.spec(kit.short_name(stage.cell))
    if spec.kind == "flip_flop":
        if stage.from_pin != spec.ff["clocked_on"] or stage.from_edge != "rise":
            raise StateError(f"{stage.instance}: {stage.from_pin} {stage.from_edge} does not launch "
                             f"{stage.to_pin}")
        try:
            return (clock_levels(spec.ff["next_state"], 1 if stage.to_edge == "rise" else 0),)
        except CharacterisationError as error:
            raise StateError(f"{stage.instance}: {error}") from None

    if stage.to_pin not in spec.functions:
        raise StateError(f"{stage.instance}: {stage.to_pin} is not an output of {spec.name}")
    sense = "positive_unate" if stage.from_edge == stage.to_edge else "negative_unate"
    arcs = [arc for arc in enumerate_arcs(stage.to_pin, spec.functions[stage.to_pin])
            if arc.related_pin == stage.from_pin]
    if not arcs:
        raise StateError(f"{stage.instance}: no arc from {stage.from_pin} to {stage.to_pin}")
    fitting = [arc for arc in arcs if arc.timing_sense == sense]
    if len(fitting) != 1:
        raise StateError(f"{stage.instance}: {stage.from_pin} {stage.from_edge} to {stage.to_pin} "
                         f"{stage.to_edge} fits no {sense} arc")
    states = fitting[0].states
    if stage.to_pin in spec.three_state:
        enable = Function(spec.three_state[stage.to_pin])
        if len(enable.inputs) != 1:
            raise StateError(f"{spec.name}: a three-state condition of one pin is read here")
        [pin] = enable.inputs
        level = next(level for level in (0, 1) if enable({pin: level}) == 0)
        states = tuple(state + ((pin, level),) for state in states)
    return states


def slowest_state(states, delays) -> int:
    """Index of the slowest state; the first of equal ones."""
    if not states or len(states) != len(delays):
        raise StateError(f"{len(delays)} delays for {len(states)} states")
    best = 0
    for index, delay in enumerate(delays):
        if delay is None:
            raise StateError(f"state {states[index]} has no delay")
        if delay > delays[best]:
            best = index
    return best


def choose_states(stages, corner, extracted, pool) -> dict:
    """The tied state of every cell stage. A stage whose arc allows several states is simulated in each of them
    with the characterisation's own bench, at OpenSTA's input slew and lumped output capacitance, and the slowest
    state for the stage's output edge is kept."""
    choices = {}
    benches = {}
    for stage in stages:
        if stage.key in choices:
            continue
        states = allowed_states(stage)
        choices[stage.key] = Choice(stage, states, states[0])
        if len(states) > 1:
            benches.setdefault(kit.short_name(stage.cell), []).append(stage)

    for cell, cell_stages_ in sorted(benches.items()):
        run = prepare(cell, corner, extracted)
        points, wanted = [], []
        for stage in cell_stages_:
            states = choices[stage.key].states
            matching = [a for a, arc in enumerate(run.arcs)
                        if (arc.related_pin, arc.pin) == (stage.from_pin, stage.to_pin) and
                        set(arc.states) == set(states)]
            if len(matching) != 1:
                raise StateError(f"{cell}: the characterisation has no single arc for {stage.from_pin} to "
                                 f"{stage.to_pin} with states {states}")
            [a] = matching
            load_f = stage.load_pf * 1e-12
            stimulus = run._stimulus(stage.slew_ns * 1e-9, LADDER_SETTLE_S + LADDER_SETTLE_S_PER_F * load_f)
            for state in states:
                s = run.arcs[a].states.index(state)
                points.append(run._arc_point((stage.key, state), a, s, stimulus, load_f))
            wanted.append(stage)
        decks = run._decks("side_states", points)
        taken = dict(run._take_points(pool.run(decks)))
        for stage in wanted:
            choice = choices[stage.key]
            measure = "d1" if stage.from_edge == "rise" else "d2"
            delays = tuple(taken[(stage.key, state)].get(measure) for state in choice.states)
            choice.delays_ns = tuple(None if delay is None else delay * 1e9 for delay in delays)
            choice.chosen = choice.states[slowest_state(choice.states, delays)]
    return choices
