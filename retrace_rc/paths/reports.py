import re
from dataclasses import dataclass, replace
from pathlib import Path

STAGES = ("library", "netlist", "sdc", "spef", "checks", "violators", "dcalc", "done")
SINK_STAGES = ("library", "netlist", "sdc", "spef", "wires", "done")
COLUMNS = ("Cap", "Slew", "Delay", "Time")
EDGES = {"^": "rise", "v": "fall"}
PORT_DIRECTIONS = ("in", "out")

NUMBER = re.compile(r"-?\d+(?:\.\d+)?")
STAGE = re.compile(r"retrace: stage (\S+)")
ARC = re.compile(r"retrace: arc (\S+) (\S+)")

# PATH LINES
POINT = re.compile(r"(Startpoint|Endpoint): (\S+)(?: \((.+)\))?")
REASON = re.compile(r"\s+\(.+\)")
GROUP = re.compile(r"Path Group: (\S+)")
RULE = re.compile(r"-+")
CLOCK_EDGE = re.compile(r"clock \S+ \((?:rise|fall) edge\)")
CLOCK_NETWORK = re.compile(r"clock network delay \((?:propagated|ideal)\)")
NET = re.compile(r"(\S+) \(net\)")
PIN = re.compile(r"(\S+) \((\S+)\)")
SLACK = re.compile(r"slack \((?:MET|VIOLATED)\)")
REQUIRED_TERMS = ("clock reconvergence pessimism", "clock uncertainty", "library setup time",
                  "output external delay")

# DCALC LINES
LIBRARY = re.compile(r"Library: (\S+)")
HEADER = re.compile(r"(Cell|Arc sense|Arc type): (\S.*)")
EDGE_PAIR = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
DELAY = re.compile(r"Delay = (\S+)")
SLEW = re.compile(r"Slew = (\S+)")
ANNOTATED = re.compile(r"Annotated value = ")
DOTS = re.compile(r"\.{10,}")

# SINK LINES
NET_MARKER = re.compile(r"retrace: net (\S+(?: \S+)+)")
WIRE = re.compile(r"(\S+) -> (\S+) wire")
WIRE_EDGE = re.compile(r"  ([\^v]) -> ([\^v]) (\S+):(\S+)")
PIN_SLEWS = re.compile(r"(\S+) \^ (\S+):(\S+) v (\S+):(\S+)")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class PathPin:
    pin: str
    cell: str | None  # None for a port
    edge: str  # rise or fall
    delay_ns: float
    arrival_ns: float
    slew_ns: float | None
    cap_pf: float | None
    net: str | None  # driven net of an output pin or input port


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    group: str
    pins: list[PathPin]
    clock_network_ns: float
    arrival_ns: float
    required_ns: float
    slack_ns: float


@dataclass(frozen=True)
class DcalcArc:
    from_pin: str
    to_pin: str
    cell: str
    sense: str
    arc_type: str
    from_edge: str
    to_edge: str
    delay_ns: float
    slew_ns: float


@dataclass(frozen=True)
class SinkWire:
    delay_ns: dict[str, float]  # rise and fall, each the max of OpenSTA's min:max
    driver_slew_ns: dict[str, float]
    sink_slew_ns: dict[str, float]


@dataclass(frozen=True)
class _Layout:
    ends: tuple[int, ...]
    edge: int
    description: int


@dataclass(frozen=True)
class _Row:
    values: dict[str, float | None]
    edge: str | None
    description: str


# TEXT AND STAGES
def _at(number: int, line: str, reason: str) -> ReportError:
    return ReportError(f"line {number}: {reason}: {line!r}")


def _lines(text) -> list[tuple[int, str]]:
    if text is None or not text.strip():
        raise ReportError("the STA log is empty or missing")
    return list(enumerate(text.splitlines(), start=1))


def _stage(text, name: str) -> list[tuple[int, str]]:
    lines = _lines(text)
    start = None
    for index, (number, line) in enumerate(lines):
        if STAGE.fullmatch(line):
            if start is not None:
                return lines[start:index]
            if line == f"retrace: stage {name}":
                start = index + 1
    if start is None:
        raise ReportError(f"the STA log has no {name} stage")
    raise ReportError(f"the STA log is cut short in the {name} stage")


def load_report(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"STA log {path} does not exist")
    return path.read_text()


def read_log(text, stages=STAGES) -> None:
    seen = []
    for number, line in _lines(text):
        if line.lstrip().startswith(("Warning", "Error")):
            raise _at(number, line, "OpenSTA reported a problem")

        match = STAGE.fullmatch(line)
        if match:
            due = stages[len(seen)] if len(seen) < len(stages) else "none"
            if match.group(1) != due:
                raise _at(number, line, f"stage {match.group(1)} where stage {due} is due")
            seen.append(match.group(1))
            continue

        if seen and seen[-1] == "violators" and line.strip():
            raise _at(number, line, "slew or capacitance limit violated")
        if seen and seen[-1] == "done" and line.strip():
            raise _at(number, line, "output after the done stage")

    if len(seen) < len(stages):
        raise ReportError(f"the STA log is cut short before stage {stages[len(seen)]}")


# CHECKS
def _layout(number: int, line: str) -> _Layout:
    words = list(re.finditer(r"\S+", line))
    if [word.group() for word in words] != [*COLUMNS, "Description"]:
        raise _at(number, line, f"column header is not {' '.join(COLUMNS)} Description")
    ends = tuple(word.end() for word in words[:-1])
    description = words[-1].start()
    if description != ends[-1] + 3:
        raise _at(number, line, "no room for the edge between Time and Description")
    return _Layout(ends, ends[-1] + 1, description)


def _row(number: int, line: str, layout: _Layout) -> _Row:
    # Numbers are right-aligned to the end of their header word, so a blank Cap
    # and a blank Slew are told apart by position, never by counting words.
    values = {}
    start = 0
    for name, end in zip(COLUMNS, layout.ends):
        field = line[start:end]
        figure = field.strip()
        if not figure:
            values[name] = None
        elif (NUMBER.fullmatch(figure) and len(field) == end - start and field.endswith(figure)
              and (start == 0 or field[0] == " ")):
            values[name] = float(figure)
        else:
            raise _at(number, line, f"not understood, its {name} column holds {field.strip()!r}")
        start = end

    mark = line[layout.edge:layout.edge + 1]
    if line[start:layout.edge].strip() or line[layout.edge + 1:layout.description].strip():
        raise _at(number, line, "text between the Time and Description columns")
    if mark not in ("", " ", *EDGES):
        raise _at(number, line, "edge cannot be read")

    description = line[layout.description:]
    if not description or description[0] == " ":
        raise _at(number, line, "no description in its column")
    return _Row(values, EDGES.get(mark), description)


def _owner(pin: PathPin) -> str:
    return pin.pin if pin.cell is None else pin.pin.rpartition("/")[0]


class _Cursor:
    def __init__(self, lines: list[tuple[int, str]], block: str = "path"):
        self.lines = lines
        self.index = 0
        self.first = lines[0][0] if lines else 0
        self.block = block

    def more(self) -> bool:
        return self.index < len(self.lines)

    def take(self) -> tuple[int, str]:
        if not self.more():
            raise ReportError(f"the {self.block} from line {self.first} is cut short")
        self.index += 1
        return self.lines[self.index - 1]


def _time(number: int, line: str, row: _Row, name: str = "Time") -> float:
    if row.values[name] is None:
        raise _at(number, line, f"no {name} figure")
    return row.values[name]


def _expect(cursor: _Cursor, pattern: re.Pattern, reason: str) -> re.Match:
    number, line = cursor.take()
    match = pattern.fullmatch(line)
    if not match:
        raise _at(number, line, reason)
    return match


def _point(cursor: _Cursor, key: str) -> str:
    number, line = cursor.take()
    match = POINT.fullmatch(line)
    if not match or match.group(1) != key:
        reason = "path has no endpoint" if key == "Endpoint" else "path does not begin with its startpoint"
        raise _at(number, line, reason)
    if match.group(3) is None:
        _expect(cursor, REASON, f"{key.lower()} has no reason line")
    return match.group(2)


def _path(cursor: _Cursor) -> TimingPath:
    cursor.first = cursor.lines[cursor.index][0]

    # HEADER
    startpoint = _point(cursor, "Startpoint")
    endpoint = _point(cursor, "Endpoint")
    group = _expect(cursor, GROUP, "no path group line").group(1)
    _expect(cursor, re.compile("Path Type: max"), "not a max path")
    _expect(cursor, re.compile(""), "no blank line before the column header")
    layout = _layout(*cursor.take())
    _expect(cursor, RULE, "no rule under the column header")

    # DATA ARRIVAL
    pins: list[PathPin] = []
    clock_network = None
    previous_pin = False
    while True:
        number, line = cursor.take()
        row = _row(number, line, layout)
        description = row.description
        if description == "data arrival time":
            arrival = _time(number, line, row)
            break

        net = NET.fullmatch(description)
        pin = None if net else PIN.fullmatch(description)
        if net:
            if (not previous_pin or pins[-1].cap_pf is None or row.edge
                    or any(value is not None for value in row.values.values())):
                raise _at(number, line, "net line that follows no driving pin")
            pins[-1] = replace(pins[-1], net=net.group(1))
        elif pin:
            if row.edge is None:
                raise _at(number, line, "edge cannot be read")
            if row.values["Slew"] is None:
                raise _at(number, line, "pin without a Slew figure")
            cell = None if pin.group(2) in PORT_DIRECTIONS else pin.group(2)
            if cell is not None and "/" not in pin.group(1):
                raise _at(number, line, "cell pin without an instance")
            pins.append(PathPin(pin.group(1), cell, row.edge, _time(number, line, row, "Delay"),
                                _time(number, line, row), row.values["Slew"], row.values["Cap"], None))
        elif pins:
            raise _at(number, line, "not understood among the path pins")
        elif CLOCK_NETWORK.fullmatch(description):
            clock_network = _time(number, line, row, "Delay")
        elif CLOCK_EDGE.fullmatch(description) or description == "input external delay":
            _time(number, line, row)
        else:
            raise _at(number, line, "not understood in the data arrival")
        previous_pin = pin is not None

    if not pins:
        raise _at(number, line, "path has no pin")
    if pins[-1].arrival_ns != arrival:
        raise _at(number, line, f"data arrival differs from the arrival {pins[-1].arrival_ns} at {pins[-1].pin}")
    if _owner(pins[0]) != startpoint:
        raise _at(number, line, f"path does not start at its startpoint {startpoint}")
    if _owner(pins[-1]) != endpoint:
        raise _at(number, line, f"path does not end at its endpoint {endpoint}")
    if clock_network is None:
        if pins[0].cell is not None:
            raise _at(number, line, "flop start without a clock network delay")
        clock_network = 0.0

    # DATA REQUIRED
    _expect(cursor, re.compile(""), "no blank line after the data arrival")
    while True:
        number, line = cursor.take()
        row = _row(number, line, layout)
        description = row.description
        if description == "data required time":
            required = _time(number, line, row)
            break
        known = (CLOCK_EDGE.fullmatch(description) or CLOCK_NETWORK.fullmatch(description)
                 or description in REQUIRED_TERMS)
        if PIN.fullmatch(description) and not NET.fullmatch(description):
            if row.edge is None:
                raise _at(number, line, "edge cannot be read")
        elif not known:
            raise _at(number, line, "not understood in the data required")
        _time(number, line, row)

    # SLACK
    _expect(cursor, RULE, "no rule under the data required time")
    number, line = cursor.take()
    row = _row(number, line, layout)
    if row.description != "data required time" or _time(number, line, row) != required:
        raise _at(number, line, "summary does not repeat the data required time")
    number, line = cursor.take()
    row = _row(number, line, layout)
    if row.description != "data arrival time" or _time(number, line, row) != -arrival:
        raise _at(number, line, "summary does not repeat the data arrival time")
    _expect(cursor, RULE, "no rule above the slack")
    number, line = cursor.take()
    row = _row(number, line, layout)
    if not SLACK.fullmatch(row.description):
        raise _at(number, line, "no slack line")
    slack = _time(number, line, row)

    return TimingPath(startpoint, endpoint, group, pins, clock_network, arrival, required, slack)


def read_checks(text) -> list[TimingPath]:
    cursor = _Cursor(_stage(text, "checks"))
    paths = []
    while cursor.more():
        number, line = cursor.lines[cursor.index]
        if not line.strip():
            cursor.index += 1
            continue
        if not line.startswith("Startpoint: "):
            raise _at(number, line, "not understood between paths")
        paths.append(_path(cursor))

    if not paths:
        raise ReportError("the checks stage holds no path")
    return paths


# DELAY CALCULATION
def _figure(number: int, line: str, match: re.Match) -> float:
    if not NUMBER.fullmatch(match.group(1)):
        raise _at(number, line, "not a number")
    return float(match.group(1))


def read_dcalc(text) -> dict[tuple[str, str], list[DcalcArc]]:
    arcs: dict[tuple[str, str], list[DcalcArc]] = {}
    starts: dict[tuple[str, str], tuple[int, str]] = {}
    key = header = block = None

    for number, line in _stage(text, "dcalc"):
        # ARC BODY
        if block is not None:
            if DOTS.fullmatch(line):
                for name in ("Delay", "Slew"):
                    if block[name] is None:
                        raise _at(*block["start"], f"no {name} line for the arc")
                # OpenSTA leaves out the sense line when the sense is unknown.
                sense = header.get("Arc sense", "unknown")
                arcs[key].append(DcalcArc(key[0], key[1], header["Cell"], sense,
                                          header["Arc type"], block["from"], block["to"], block["Delay"],
                                          block["Slew"]))
                block = None
            elif ARC.fullmatch(line) or LIBRARY.fullmatch(line) or EDGE_PAIR.fullmatch(line):
                raise _at(*block["start"], "arc block has no closing dots line")
            elif ANNOTATED.match(line):
                raise _at(number, line, "annotated delay overrides the calculated one")
            else:
                for name, pattern in (("Delay", DELAY), ("Slew", SLEW)):
                    match = pattern.fullmatch(line)
                    if match:
                        if block[name] is not None:
                            raise _at(number, line, f"second {name} line for the arc")
                        block[name] = _figure(number, line, match)
            continue

        if not line.strip():
            continue

        # ARC LINES
        match = ARC.fullmatch(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in arcs:
                raise _at(number, line, "arc requested twice")
            arcs[key] = []
            starts[key] = (number, line)
            header = None
            continue
        if key is None:
            raise _at(number, line, "not understood before the first arc")

        # HEADER
        if LIBRARY.fullmatch(line):
            header = {}
            continue
        match = HEADER.fullmatch(line)
        if match and header is not None and "Arc type" not in header:
            if "Cell" not in header:
                due = ("Cell",)
            else:
                due = ("Arc type",) if "Arc sense" in header else ("Arc sense", "Arc type")
            if match.group(1) not in due:
                raise _at(number, line, "arc header out of order")
            header[match.group(1)] = match.group(2)
            continue

        # EDGE PAIR
        match = EDGE_PAIR.fullmatch(line)
        if match:
            if header is None or "Arc type" not in header:
                raise _at(number, line, "arc without a complete Library, Cell and Arc type header")
            if (match.group(1), match.group(3)) != (key[0].rpartition("/")[2], key[1].rpartition("/")[2]):
                raise _at(number, line, f"arc does not join {key[0]} and {key[1]}")
            block = {"start": (number, line), "from": EDGES[match.group(2)], "to": EDGES[match.group(4)],
                     "Delay": None, "Slew": None}
            continue
        raise _at(number, line, "not understood in the arc header")

    if block is not None:
        raise _at(*block["start"], "arc block is cut short")
    for key, found in arcs.items():
        if not found:
            raise _at(*starts[key], "no arc printed between the pins")
    return arcs


def choose_arc(arcs: list[DcalcArc], from_edge: str, to_edge: str) -> DcalcArc:
    for edge in (from_edge, to_edge):
        if edge not in EDGES.values():
            raise ReportError(f"edge {edge!r} is neither rise nor fall")
    matches = [arc for arc in arcs if (arc.from_edge, arc.to_edge) == (from_edge, to_edge)]
    if len(matches) != 1:
        pins = f" from {arcs[0].from_pin} to {arcs[0].to_pin}" if arcs else ""
        raise ReportError(f"{len(matches)} arcs{pins} for {from_edge} to {to_edge}, where exactly one is needed")
    return matches[0]


# SINK WIRES
def _late(number: int, line: str, early: str, late: str) -> float:
    for figure in (early, late):
        if not NUMBER.fullmatch(figure):
            raise _at(number, line, f"{figure!r} is not a number")
    if float(early) > float(late):
        raise _at(number, line, "min above max")
    return float(late)


def _net(cursor: _Cursor, driver: str, sinks: list[str]) -> dict[tuple[str, str], SinkWire]:
    # WIRES
    delays = {}
    for sink in sinks:
        number, line = cursor.take()
        match = WIRE.fullmatch(line)
        if not match or match.groups() != (driver, sink):
            raise _at(number, line, f"no wire from {driver} to {sink}")
        edges = {}
        for _ in EDGES:
            number, line = cursor.take()
            match = WIRE_EDGE.fullmatch(line)
            if not match:
                raise _at(number, line, f"no rise and fall delay of the wire from {driver} to {sink}")
            if match.group(1) != match.group(2) or EDGES[match.group(1)] in edges:
                raise _at(number, line, "wire edge inverted or repeated")
            edges[EDGES[match.group(1)]] = _late(number, line, match.group(3), match.group(4))
        delays[sink] = edges

    # SLEWS
    slews = {}
    for pin in (driver, *sinks):
        number, line = cursor.take()
        match = PIN_SLEWS.fullmatch(line)
        if not match or match.group(1) != pin:
            raise _at(number, line, f"no rise and fall slew of {pin}")
        slews[pin] = {"rise": _late(number, line, *match.group(2, 3)), "fall": _late(number, line, *match.group(4, 5))}
        # A pin with a driver or an input transition has a positive max slew, so a zero was never calculated.
        if min(slews[pin].values()) <= 0:
            raise _at(number, line, f"{pin} has no positive max slew")

    return {(driver, sink): SinkWire(delays[sink], slews[driver], slews[sink]) for sink in sinks}


def read_sink_wires(text, nets) -> dict[tuple[str, str], SinkWire]:
    """The max rise and fall wire delay from each driver to each of its sinks in nets, with the max slews at both
    ends, from a log of the sinks script."""
    read_log(text, SINK_STAGES)
    cursor = _Cursor([(number, line) for number, line in _stage(text, "wires") if line.strip()], "net")
    found: dict[tuple[str, str], SinkWire] = {}
    drivers = set()
    while cursor.more():
        number, line = cursor.take()
        cursor.first = number
        match = NET_MARKER.fullmatch(line)
        if not match:
            raise _at(number, line, "not understood between nets")
        driver, *sinks = match.group(1).split(" ")
        if driver in drivers or len(set(sinks)) != len(sinks):
            raise _at(number, line, "driver or sink asked twice")
        drivers.add(driver)
        found.update(_net(cursor, driver, sinks))

    asked = {}
    for driver, sinks in nets.items():
        for sink in sinks:
            if (driver, sink) not in found:
                raise ReportError(f"the STA log gives no wire from {driver} to {sink}")
            asked[(driver, sink)] = found[(driver, sink)]
    if not asked:
        raise ReportError("no sink asked for")
    return asked
