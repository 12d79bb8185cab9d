from dataclasses import dataclass, field, replace
from pathlib import Path

from retrace_rc.cells import catalogue, kit
from retrace_rc.cells.arcs import Function
from retrace_rc.cells.characterize import _number, point_cost, subckt_ports
from retrace_rc.cells.flops import storage_nodes, transistors
from retrace_rc.design.spef import Spef
from retrace_rc.paths.cells import CellView
from retrace_rc.paths.reports import TimingPath
from retrace_rc.paths.sdc import Sdc
from retrace_rc.spice.pool import Deck

SUPPLIES = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
START_NS = 0.2                     # the launch clock edge, after the operating point has settled
STOP_SHARE = 1.5                   # the run lasts this share of OpenSTA's arrival, plus STOP_PAD_NS
STOP_PAD_NS = 0.5
START_NS_STAGE = 0.5               # input crossing of a stage deck, after its start

# SAMPLED INPUTS
# Parts of the window in which the input of a cell stage is sampled, in slews of the input from its crossing: the
# lead, the core about the crossing, where the cell switches, and the trail. The tail runs on to TAIL_SLEWS slews
# of the stage's output past the output's crossing.
EDGE_PARTS = ((-2.0, -1.0, 16), (-1.0, 1.0, 96), (1.0, 3.0, 16))
TAIL_SAMPLES = 32
TAIL_SLEWS = 3.0
SAMPLES = sum(count for _, _, count in EDGE_PARTS) + TAIL_SAMPLES


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    """A path pin as the deck measures it."""

    index: int                     # position on the path
    pin: str                       # as OpenSTA names it
    node: str
    edge: str                      # rise or fall
    role: str                      # port, input, output or clock
    first: bool = False            # take the first crossing (a clock pin) rather than the last
    sampled: bool = False          # the input of a cell stage, whose waveform the deck returns
    net: str = ""                  # of a sink probe, with its active driver
    driver: str = ""


@dataclass
class PathDeck:
    name: str
    text: str
    probes: list
    start_ns: float
    stop_ns: float
    step_ns: float
    instances: int = 0
    transistors: int = 0
    resistors: int = 0
    capacitors: int = 0
    states: dict = field(default_factory=dict)      # path instance to its tied (pin, level) pairs
    ties: dict = field(default_factory=dict)        # (instance, pin) to the level of every tied pin
    sinks: list = field(default_factory=list)       # a Probe at every sink of every path net


@dataclass(frozen=True)
class Design:
    """What every deck of one design reads: the mapped netlist, the SPEF as read back, the library, the SDC and
    the extracted netlists."""

    netlist: object
    spef: Spef
    cells: dict
    sdc: Sdc
    extracted: Path
    models: str
    temp: float
    vdd: float
    header: object


def job(deck: PathDeck, corner_name: str) -> Deck:
    return Deck(f"paths.{corner_name}.{deck.name}", deck.text, frozenset(),
                point_cost(deck.stop_ns, deck.step_ns, deck.transistors))


def instance_of(pin: str) -> tuple[str, str]:
    if "/" not in pin:
        return "", pin
    instance, name = pin.rsplit("/", 1)
    return instance, name


class DeckBuilder:
    """One deck of one timed path. The nets between path pins, the clock nets and the output nets of every
    simulated instance come from the SPEF; instances on a path net are extracted netlists; every other pin on a
    simulated net is a capacitor of its library capacitance."""

    def __init__(self, design: Design, path: TimingPath, number: int, states: dict, step_ns: float,
                 preset_ties: dict | None = None, name: str | None = None, drive_start: bool = False,
                 start_wave: list | None = None, sample_inputs: bool = True, lumped: dict | None = None,
                 shorted: frozenset = frozenset()):
        self.design = design
        self.path = path
        self.number = number
        self.name = name or f"path{number}"
        self.preset_ties = dict(preset_ties or {})   # (instance, pin) to level, for pins on no simulated net
        self.drive_start = drive_start                # a ramp at the first pin, even at a flip-flop's clock
        self.start_wave = start_wave                  # (ns, V) pairs at the first pin in place of the ramp
        self.sample_inputs = sample_inputs
        self.lumped = dict(lumped or {})              # net to one capacitor (F) at its driver, for the whole net
        self.shorted = frozenset(shorted)             # nets whose resistors are shorted, every pin and C kept
        self.states = states           # (instance, from pin, to pin, from edge, to edge) to the tied side state
        self.step_ns = step_ns
        self.netlist = design.netlist
        self.pin_nets = {(name, pin): net for name, instance in self.netlist.instances.items()
                         for pin, net in instance.pins.items()}
        self.net_pins = self.netlist.nets()

    # PATH
    def _path_nets(self) -> list[str]:
        nets = []
        for start, end in zip(self.path.pins, self.path.pins[1:]):
            start_instance, start_pin = instance_of(start.pin)
            end_instance, end_pin = instance_of(end.pin)
            if start_instance and start_instance == end_instance:
                continue
            net = self._net_of(start.pin)
            if net != self._net_of(end.pin):
                raise DeckError(f"path {self.number}: {start.pin} and {end.pin} are on different nets")
            nets.append(net)
        return nets

    def _net_of(self, pin: str) -> str:
        instance, name = instance_of(pin)
        if not instance:
            if name not in self.netlist.ports:
                raise DeckError(f"path {self.number}: {pin} is neither a port nor an instance pin")
            return name
        if (instance, name) not in self.pin_nets:
            raise DeckError(f"path {self.number}: {pin} is not connected in the netlist")
        return self.pin_nets[(instance, name)]

    def _cell(self, instance: str) -> CellView:
        cell = self.netlist.instances[instance].cell
        if cell not in self.design.cells:
            raise DeckError(f"path {self.number}: {cell} of {instance} is not in the library")
        return self.design.cells[cell]

    def _spec(self, instance: str) -> catalogue.CellSpec:
        return catalogue.spec(kit.short_name(self.netlist.instances[instance].cell))

    def _direction(self, instance: str, pin: str) -> str:
        cell = self._cell(instance)
        if pin not in cell.pins:
            raise DeckError(f"path {self.number}: {cell.name} has no pin {pin}")
        return cell.pins[pin].direction

    # DECK
    def build(self) -> PathDeck:
        path = self.path
        pins = path.pins
        first_instance, first_pin = instance_of(pins[0].pin)
        launch = driven = None
        if first_instance:
            spec = self._spec(first_instance)
            if spec.kind == "flip_flop" and first_pin == spec.ff["clocked_on"]:
                launch = first_instance
            if launch is None or self.drive_start:
                driven = (first_instance, first_pin)
        path_nets = self._path_nets()
        path_instances = []
        for pin in pins:
            instance = instance_of(pin.pin)[0]
            if instance and instance not in path_instances:
                path_instances.append(instance)

        # levels of the path nets before the launch
        initial = {}
        for pin in pins[1:] if first_instance else pins:
            net = self._net_of(pin.pin)
            level = 0 if pin.edge == "rise" else 1
            if initial.get(net, level) != level:
                raise DeckError(f"path {self.number}: net {net} would start at both levels")
            initial[net] = level

        # instances: path cells, every other instance on a path net (sinks and disabled drivers)
        simulated = list(path_instances)
        for net in path_nets:
            for instance, _ in self.net_pins[net]:
                if instance in self.netlist.instances and instance not in simulated:
                    simulated.append(instance)

        # clock network: buffers from the clock port to every flip-flop, extracted when a flop is simulated
        clock_nets, clock_buffers = self._clock_network()
        flops = [name for name in simulated if self._spec(name).kind == "flip_flop"]
        if flops:
            simulated += [name for name in clock_buffers if name not in simulated]
        else:
            clock_nets = []
        simulated_nets = list(dict.fromkeys(path_nets + clock_nets))
        for net in clock_nets:
            initial.setdefault(net, 0)

        # ties: side states of path cells first, then legal levels for the rest
        ties = {}
        stage_states = {}
        for start, end in zip(pins, pins[1:]):
            instance, from_pin = instance_of(start.pin)
            if not instance or instance != instance_of(end.pin)[0]:
                continue
            to_pin = instance_of(end.pin)[1]
            key = (instance, from_pin, to_pin, start.edge, end.edge)
            if key not in self.states:
                raise DeckError(f"path {self.number}: no side state for {instance} {from_pin} {start.edge} to "
                                f"{to_pin} {end.edge}")
            state = tuple(self.states[key])
            stage_states[instance] = state
            for pin, level in state:
                net = self.pin_nets.get((instance, pin))
                if net in simulated_nets:
                    raise DeckError(f"path {self.number}: side input {instance}/{pin} is on the simulated net "
                                    f"{net}, so it cannot be tied")
                ties[(instance, pin)] = level
        end_instance, end_pin = instance_of(pins[-1].pin)
        if end_instance and self._spec(end_instance).kind == "flip_flop":
            for pin, level in self._sensitising(end_instance, end_pin):
                ties.setdefault((end_instance, pin), level)
        for (instance, pin), level in self.preset_ties.items():
            if instance in simulated and self.pin_nets.get((instance, pin)) not in simulated_nets:
                ties.setdefault((instance, pin), level)

        # outputs of simulated instances that are not yet simulated, loaded by their own trees
        load_nets = []
        for instance in simulated:
            for pin, net in self.netlist.instances[instance].pins.items():
                if self._direction(instance, pin) == "output" and net not in simulated_nets and net not in load_nets:
                    load_nets.append(net)

        nodes = _Nodes()
        counts = {"instances": 0, "transistors": 0, "resistors": 0, "capacitors": 0}
        stop_ns = START_NS + STOP_SHARE * path.arrival_ns + STOP_PAD_NS

        # SOURCES
        source_lines = []
        if clock_nets:
            source_lines.append(self._clock_source(nodes, stop_ns))
        if driven or launch is None:
            first = pins[0]
            node = nodes.pin("", *driven) if driven else nodes.port(first.pin)
            if self.start_wave is not None:
                source_lines.append(self._wave_source("vstart", node, self.start_wave))
            else:
                source_lines.append(self._ramp_source("vstart", node, first.edge, START_NS + first.arrival_ns,
                                                      first.slew_ns))

        # INSTANCES
        instance_lines, ic, stored = [], [], []
        cells_used = []
        for instance in simulated:
            cell = self.netlist.instances[instance].cell
            netlist_path = self.design.extracted / f"{cell}.spice"
            if not netlist_path.is_file():
                raise DeckError(f"no extracted netlist {netlist_path}; run retrace-rc extract first")
            if cell not in cells_used:
                cells_used.append(cell)
            ports = subckt_ports(netlist_path, cell)
            connections = []
            for port in ports:
                if port in SUPPLIES:
                    connections.append(SUPPLIES[port])
                    continue
                net = self.pin_nets.get((instance, port))
                if (instance, port) == driven:
                    connections.append(nodes.pin("", instance, port))
                elif (instance, port) in ties:
                    connections.append("vpwr" if ties[(instance, port)] else "0")
                elif net in simulated_nets or net in load_nets:
                    connections.append(nodes.pin(net, instance, port))
                elif self._direction(instance, port) == "input":
                    level = self._legal_level(instance, port)
                    ties[(instance, port)] = level
                    connections.append("vpwr" if level else "0")
                else:
                    raise DeckError(f"path {self.number}: output {instance}/{port} is on no net")
            name = nodes.instance(instance)
            instance_lines.append(f"* {instance}")
            instance_lines.append(f"{name} {' '.join(connections)} {cell}")
            counts["instances"] += 1
            counts["transistors"] += len(transistors(netlist_path, cell))
            if self._spec(instance).kind == "flip_flop":
                stored.append((instance, name, netlist_path, cell))
        levels = self._levels(simulated, ties, initial, launch)
        for instance, name, netlist_path, cell in stored:
            ic.append(self._flop_start(instance, name, netlist_path, cell, launch, levels))

        # NETS
        net_lines = []
        clock_pins = set(clock_nets)
        for net in simulated_nets + load_nets:
            net_lines += self._net(net, nodes, counts, simulated, ties, clock=net in clock_pins)

        # MEASURES
        probes = []
        for index, pin in enumerate(pins):
            instance, name = instance_of(pin.pin)
            node = nodes.port(name) if not instance else nodes.pin("", instance, name)
            if not instance:
                role = "port"
            elif instance == launch and index == 0:
                role = "clock"
            else:
                role = self._direction(instance, name)
            sampled = (self.sample_inputs and index + 1 < len(pins) and bool(instance)
                       and instance == instance_of(pins[index + 1].pin)[0])
            probes.append(Probe(index, pin.pin, node, pin.edge, role, first=role == "clock", sampled=sampled))
        sinks = self._sink_probes(nodes, len(probes))

        text = "\n".join([
            f"* path {self.number}: {path.startpoint} to {pins[-1].pin}, corner {self.design.header.library}",
            f'.include "{self.design.models}"',
            *[f'.include "{(self.design.extracted / f"{cell}.spice").resolve()}"' for cell in cells_used],
            f".temp {self.design.temp}",
            "",
            "* SUPPLIES",
            f"vvpwr vpwr 0 {self.design.vdd}",
            "",
            "* SOURCES",
            *source_lines,
            "",
            "* INSTANCES",
            *instance_lines,
            "",
            "* NETS",
            *net_lines,
            "",
            "* STORED STATE",
            *(ic or ["* no flip-flop"]),
            "",
            ".control",
            "set num_threads=1",
            f"tran {_number(self.step_ns * 1e-9)} {_number(stop_ns * 1e-9)} 0 {_number(self.step_ns * 1e-9)}",
            *self._measures(probes + sinks, stop_ns),
            *self._samples(probes, stop_ns),
            f'echo "point id=0 {" ".join(self._echo_names(probes + sinks))}"',
            ".endc",
            ".end",
            "",
        ])
        return PathDeck(self.name, text, probes, START_NS, stop_ns, self.step_ns, states=stage_states, ties=ties,
                        sinks=sinks, **counts)

    def _sink_probes(self, nodes, first_index) -> list[Probe]:
        """A probe at every sink of every path net, the path's own sink too: each input pin of an instance and
        each output port. Another three-state driver of the net is no sink."""
        probes = []
        for start, end in zip(self.path.pins, self.path.pins[1:]):
            start_instance = instance_of(start.pin)[0]
            if start_instance and start_instance == instance_of(end.pin)[0]:
                continue
            net = self._net_of(start.pin)
            for instance, pin in self.net_pins[net]:
                if instance in self.netlist.instances:
                    if self._direction(instance, pin) != "input":
                        continue
                    name, node, role = f"{instance}/{pin}", nodes.pin(net, instance, pin), "input"
                elif self.netlist.ports[instance] == "output":
                    name, node, role = instance, nodes.port(instance), "port"
                else:
                    continue
                probes.append(Probe(first_index + len(probes), name, node, start.edge, role, net=net,
                                    driver=start.pin))
        return probes

    def build_stage(self, start: str, end: str, sink: str | None, slew_ns: float, ties: dict, wave=None,
                    name: str | None = None, lumped_pf: float | None = None, shorted: bool = False) -> PathDeck:
        """A deck of one cell stage and the net after it, with every pin on no simulated net tied as in the path
        deck. The cell's input is a ramp of the given slew, or with wave, the input waveform sampled in the path
        deck as a PWL source. With lumped_pf and no sink, the output net is one capacitor; with shorted, the
        net keeps every pin and capacitance but none of its resistance."""
        by_pin = {pin.pin: pin for pin in self.path.pins}
        for pin in (start, end) if sink is None else (start, end, sink):
            if pin not in by_pin:
                raise DeckError(f"path {self.number}: {pin} is not on the path")
        if (sink is None) != (lumped_pf is not None):
            raise DeckError(f"path {self.number}: a stage deck has a sink unless its output net is lumped")
        # the crossing moves later when a slow ramp would start more than START_NS_STAGE before it
        lead = self.design.header.full_swing(slew_ns * 1e-9, by_pin[start].edge) * 1e9 * getattr(
            self.design.header, f"input_threshold_pct_{by_pin[start].edge}") / 100
        arrival = max(START_NS_STAGE, lead)
        default = f"path{self.number}.stage"
        pairs = None
        if wave is not None:
            if wave.pin != start:
                raise DeckError(f"path {self.number}: the waveform of {wave.pin} cannot drive {start}")
            # the crossing moves later when the samples start more than START_NS_STAGE before it
            arrival = max(START_NS_STAGE, wave.crossing_ns - wave.times_ns[0])
            shift = arrival - wave.crossing_ns
            pairs = [(time + shift, volts) for time, volts in zip(wave.times_ns, wave.volts)]
            default = f"path{self.number}.stage_pwl"
        first = replace(by_pin[start], arrival_ns=arrival, slew_ns=slew_ns)
        last = end if sink is None else sink
        delay = by_pin[last].arrival_ns - by_pin[start].arrival_ns
        later = [replace(by_pin[pin], arrival_ns=arrival + by_pin[pin].arrival_ns - by_pin[start].arrival_ns)
                 for pin in ((end,) if sink is None else (end, sink))]
        path = TimingPath(start, last, self.path.group, [first, *later], 0.0, arrival + delay, 0.0, 0.0)
        net = by_pin[end].net
        if net is None and (lumped_pf is not None or shorted):
            raise DeckError(f"path {self.number}: {end} drives no net")
        builder = DeckBuilder(self.design, path, self.number, self.states, self.step_ns, preset_ties=ties,
                              name=name or default, drive_start=True, start_wave=pairs, sample_inputs=False,
                              lumped=None if lumped_pf is None else {net: lumped_pf * 1e-12},
                              shorted=frozenset([net]) if shorted else frozenset())
        return builder.build()

    # CLOCK
    def _clock_network(self):
        """Nets and buffers from the clock port to the flip-flops' clock pins."""
        port = self.design.sdc.clock_port
        if port not in self.net_pins:
            raise DeckError(f"clock port {port} is not in the netlist")
        nets, buffers, queue = [], [], [port]
        while queue:
            net = queue.pop(0)
            nets.append(net)
            for instance, pin in self.net_pins[net]:
                if instance not in self.netlist.instances:
                    continue
                spec = self._spec(instance)
                if spec.kind == "flip_flop":
                    if pin != spec.ff["clocked_on"]:
                        raise DeckError(f"clock net {net} reaches {instance}/{pin}, not a clock pin")
                    continue
                if spec.kind != "combinational" or len(spec.functions) != 1:
                    raise DeckError(f"clock net {net} reaches {instance}, which is not a buffer")
                if instance not in buffers:
                    buffers.append(instance)
                    queue += [out for name, out in self.netlist.instances[instance].pins.items()
                              if name in spec.functions]
        return nets, buffers

    def _clock_source(self, nodes, stop_ns) -> str:
        sdc = self.design.sdc
        edges = []
        cycle = 0
        while cycle * sdc.period_ns + START_NS < stop_ns:
            edges += [(START_NS + cycle * sdc.period_ns + time, edge) for time, edge in sdc.clock_edges]
            cycle += 1
        pairs = [(0.0, 0.0)]
        for time, edge in edges:
            ramp = self.design.header.full_swing(sdc.clock_transition_ns * 1e-9, edge) * 1e9
            share = getattr(self.design.header, f"input_threshold_pct_{edge}") / 100
            low, high = (0.0, self.design.vdd) if edge == "rise" else (self.design.vdd, 0.0)
            start = time - (share if edge == "rise" else 1 - share) * ramp
            pairs += [(start, low), (start + ramp, high)]
        return f"vclock {nodes.port(sdc.clock_port)} 0 pwl({' '.join(f'{t:.6g}n {v:.6g}' for t, v in pairs)})"

    def _ramp_source(self, name, node, edge, cross_ns, slew_ns) -> str:
        if slew_ns is None or not slew_ns > 0.0:
            raise DeckError(f"path {self.number}: the start port has no slew")
        ramp = self.design.header.full_swing(slew_ns * 1e-9, edge) * 1e9
        share = getattr(self.design.header, f"input_threshold_pct_{edge}") / 100
        low, high = (0.0, self.design.vdd) if edge == "rise" else (self.design.vdd, 0.0)
        start = cross_ns - (share if edge == "rise" else 1 - share) * ramp
        return f"{name} {node} 0 pwl(0 {low:.6g} {start:.6g}n {low:.6g} {start + ramp:.6g}n {high:.6g})"

    def _wave_source(self, name, node, pairs) -> str:
        """A PWL source through the sampled points, in ns from the clock edge. The first level holds from time
        zero, and a sample at the time of the one before it is dropped, because the window is clipped to the run
        and PWL times must rise."""
        points = []
        for time, volts in pairs:
            if points and time <= points[-1][0]:
                continue
            points.append((time, volts))
        if not points or START_NS + points[0][0] <= 0.0:
            raise DeckError(f"path {self.number}: the sampled waveform does not start after time zero")
        text = " ".join(f"{START_NS + time:.9g}n {volts:.6g}" for time, volts in points)
        return f"{name} {node} 0 pwl(0 {points[0][1]:.6g} {text})"

    # TIES AND STATES
    def _legal_level(self, instance, pin) -> int:
        """An input off the path is low, but a three-state enable keeps its driver off."""
        spec = self._spec(instance)
        if pin in spec.three_state.values():
            return 1
        return 0

    def _sensitising(self, instance, pin):
        """Levels of a capture flop's other data inputs under which the captured pin decides the next state."""
        spec = self._spec(instance)
        function = Function(spec.ff["next_state"])
        if pin not in function.inputs:
            return ()
        others = [name for name in function.inputs if name != pin]
        for bits in range(2 ** len(others)):
            levels = {name: (bits >> k) & 1 for k, name in enumerate(others)}
            if function({**levels, pin: 0}) != function({**levels, pin: 1}):
                return tuple(levels.items())
        raise DeckError(f"{instance}/{pin} never decides the next state")

    def _levels(self, simulated, ties, initial, launch) -> dict:
        """The level of every pin of the simulated instances before the launch, where the ties and the path's
        edges decide it: a combinational output follows its function and a flip-flop other than the launch one
        holds its next state."""
        known = dict(initial)              # net to level

        def level_of(instance, pin):
            if (instance, pin) in ties:
                return ties[(instance, pin)]
            return known.get(self.pin_nets.get((instance, pin)))

        changed = True
        while changed:
            changed = False
            for instance in simulated:
                spec = self._spec(instance)
                if spec.kind == "flip_flop" and instance != launch:
                    function = Function(spec.ff["next_state"])
                    changed |= any([self._settle(instance, output, function, level_of, known)
                                    for output in spec.functions])
                elif spec.kind == "combinational":
                    changed |= any([self._settle(instance, output, Function(text), level_of, known)
                                    for output, text in spec.functions.items()])
        levels = {}
        for instance in simulated:
            for pin in self.netlist.instances[instance].pins:
                value = level_of(instance, pin)
                if value is not None:
                    levels[(instance, pin)] = value
        return levels

    def _settle(self, instance, output, function, level_of, known) -> bool:
        values = {pin: level_of(instance, pin) for pin in function.inputs}
        net = self.pin_nets.get((instance, output))
        if None in values.values() or net is None or net in known:
            return False
        known[net] = function(values)
        return True

    def _flop_start(self, instance, name, netlist_path, cell, launch, levels) -> str:
        spec = self._spec(instance)
        output = next(iter(spec.functions))
        storage = storage_nodes(transistors(netlist_path, cell), output)
        if instance == launch:
            stored = 1 if self.path.pins[1].edge == "rise" else 0
            master, q = stored, 1 - stored
        else:
            function = Function(spec.ff["next_state"])
            missing = [pin for pin in function.inputs if (instance, pin) not in levels]
            if missing:
                raise DeckError(f"{self.name}: {instance}/{missing[0]} starts at no known level")
            master = q = function({pin: levels[(instance, pin)] for pin in function.inputs})
        vdd = self.design.vdd
        values = storage.initial(str(vdd), str(master * vdd), str(q * vdd))
        return f".ic {' '.join(f'v({name}.{node.lower()})={{{value}}}' for node, value in values.items())}"

    # NETS
    def _net(self, net, nodes, counts, simulated, ties, clock) -> list[str]:
        # a lumped net is one capacitor at its only simulated pin, as the Liberty tables load an output
        if net in self.lumped:
            drivers = [(instance, pin) for instance, pin in self.net_pins[net]
                       if instance in simulated and (instance, pin) not in ties]
            farad = self.lumped[net]
            if len(drivers) != 1 or not farad > 0.0:
                raise DeckError(f"{self.name}: net {net} with {len(drivers)} simulated pins cannot be lumped into "
                                f"{farad!r} F")
            counts["capacitors"] += 1
            return [f"* {net}, lumped",
                    f"c{counts['capacitors']} {nodes.pin(net, *drivers[0])} 0 {farad:.9g}  $ lumped load"]

        spef = self.design.spef
        if net not in spef.nets:
            raise DeckError(f"net {net} is not in the SPEF")
        spef_net = spef.nets[net]
        lines = [f"* {net}" + (", resistors shorted" if net in self.shorted else "")]
        for first, second, ohm in spef_net.edges:
            counts["resistors"] += 1
            ends = f"{nodes.spef(net, first)} {nodes.spef(net, second)}"
            if net in self.shorted:
                lines.append(f"vshort{counts['resistors']} {ends} 0")
            else:
                lines.append(f"r{counts['resistors']} {ends} {ohm:.9g}")
        for node, farad in spef_net.capacitance.items():
            if farad > 0.0:
                counts["capacitors"] += 1
                lines.append(f"c{counts['capacitors']} {nodes.spef(net, node)} 0 {farad:.9g}")

        # pins of the net that no extracted netlist stands for
        for instance, pin in self.net_pins[net]:
            if instance in simulated and (instance, pin) not in ties:
                continue
            if instance not in self.netlist.instances:
                if self.netlist.ports[instance] == "output":
                    farad = self.design.sdc.output_load_pf * 1e-12
                    counts["capacitors"] += 1
                    lines.append(f"c{counts['capacitors']} {nodes.port(instance)} 0 {farad:.9g}  $ port load")
                continue
            view = self._cell(instance).pins[pin]
            if view.rise_pf is None:
                raise DeckError(f"net {net}: {instance}/{pin} drives it but is not simulated")
            farad = (view.rise_pf if clock else (view.rise_pf + view.fall_pf) / 2) * 1e-12
            counts["capacitors"] += 1
            lines.append(f"c{counts['capacitors']} {nodes.pin(net, instance, pin)} 0 {farad:.9g}  $ {instance}/{pin}")
        return lines

    # MEASURES
    def _level(self, pct):
        return self.design.vdd * pct / 100

    def _measures(self, probes, stop_ns) -> list[str]:
        header = self.design.header
        # the stop printed to six digits can lie past the last time point, so the end level is read a step before
        end = _number((stop_ns - self.step_ns) * 1e-9)
        lines = []
        for probe in probes:
            edge, node, tag = probe.edge, probe.node, probe.index
            count = "1" if probe.first else "last"
            side = "input" if probe.role in ("input", "clock") else "output"
            pct = getattr(header, f"{side}_threshold_pct_{edge}")
            lower = self._level(getattr(header, f"slew_lower_threshold_pct_{edge}"))
            upper = self._level(getattr(header, f"slew_upper_threshold_pct_{edge}"))
            first, second = (lower, upper) if edge == "rise" else (upper, lower)
            lines += [
                f"meas tran a{tag} when v({node})={_number(self._level(pct))} {edge}={count}",
                f"meas tran s{tag} trig v({node}) val={_number(first)} {edge}={count} "
                f"targ v({node}) val={_number(second)} {edge}={count}",
                f"meas tran b{tag} find v({node}) at=0",
                f"meas tran e{tag} find v({node}) at={end}",
            ]
        return lines

    def _samples(self, probes, stop_ns) -> list[str]:
        """The voltage of every sampled input at a fixed count of times, densest about its crossing. The times
        come from the deck's own crossings and slews, so they follow ngspice's edge and not OpenSTA's."""
        # ngspice prints a time to six digits, which may round past the stop, so the window ends a step before it
        last = _number((stop_ns - self.step_ns) * 1e-9)
        lines = []
        for probe in probes:
            if not probe.sampled:
                continue
            k, out = probe.index, probe.index + 1

            # WINDOW
            # gt and lt, because ngspice takes > and < on a control line for redirection
            shares = [share for share, _, _ in EDGE_PARTS] + [EDGE_PARTS[-1][1]]
            for number, share in enumerate(shares):
                lines += [f"let p{k}_{number} = a{k} {'-' if share < 0 else '+'} {abs(share):g}*s{k}",
                          f"let p{k}_{number} = p{k}_{number} gt 0 ? p{k}_{number} : 0",
                          f"let p{k}_{number} = p{k}_{number} lt {last} ? p{k}_{number} : {last}"]
            end = len(shares)
            lines += [f"let p{k}_{end} = a{out} + {TAIL_SLEWS:g}*s{out}",
                      f"let p{k}_{end} = p{k}_{end} gt p{k}_{end - 1} ? p{k}_{end} : p{k}_{end - 1}",
                      f"let p{k}_{end} = p{k}_{end} lt {last} ? p{k}_{end} : {last}"]

            # TIMES AND VOLTAGES
            times = [(part, f"{step}/{count}") for part, (_, _, count) in enumerate(EDGE_PARTS)
                     for step in range(count)]
            times += [(end - 1, f"{step}/{TAIL_SAMPLES - 1}") for step in range(TAIL_SAMPLES)]
            for j, (part, share) in enumerate(times):
                # ngspice takes no expression after at=, so each time is a vector of its own
                lines += [f"let wt{k}_{j} = p{k}_{part} + {share}*(p{k}_{part + 1} - p{k}_{part})",
                          f"meas tran wv{k}_{j} find v({probe.node}) at=$&wt{k}_{j}"]
        return lines

    def _echo_names(self, probes):
        names = [f"{kind}{probe.index}=$&{kind}{probe.index}" for probe in probes for kind in "asbe"]
        names += [f"{kind}{probe.index}_{j}=$&{kind}{probe.index}_{j}" for probe in probes if probe.sampled
                  for j in range(SAMPLES) for kind in ("wt", "wv")]
        return names


class _Nodes:
    """SPICE names for SPEF nodes, instance pins and ports."""

    def __init__(self):
        self.names = {}
        self.instances = {}

    def _name(self, key) -> str:
        if key not in self.names:
            self.names[key] = f"n{len(self.names) + 1}"
        return self.names[key]

    def spef(self, net, node) -> str:
        if ":" in node and not node.startswith(f"{net}:"):
            instance, pin = node.rsplit(":", 1)
            return self._name(("pin", instance, pin))
        if node == net:
            return self._name(("port", net))
        return self._name(("node", net, node))

    def pin(self, net, instance, pin) -> str:
        return self._name(("pin", instance, pin))

    def port(self, port) -> str:
        return self._name(("port", port))

    def instance(self, instance) -> str:
        if instance not in self.instances:
            self.instances[instance] = f"x{len(self.instances) + 1}"
        return self.instances[instance]
