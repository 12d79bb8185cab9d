import re
import shlex
from dataclasses import dataclass
from pathlib import Path


class SdcError(Exception):
    pass


@dataclass(frozen=True)
class Sdc:
    clock_port: str
    period_ns: float
    clock_transition_ns: float
    output_load_pf: float

    @property
    def clock_edges(self):
        """Times of the clock's edges in one period, rise first, as create_clock gives them with no waveform."""
        return ((0.0, "rise"), (self.period_ns / 2, "fall"))


PORTS = re.compile(r"\[get_ports (\S+)\]")
COMMANDS = ("create_clock", "set_propagated_clock", "set_input_transition", "set_input_delay", "set_output_delay",
            "set_load", "set")


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SdcError(f"{where}: {text!r} is not a number") from None
    if not value >= 0.0:
        raise SdcError(f"{where}: {text!r} is negative")
    return value


def read_sdc(path) -> Sdc:
    """The clock and loads of the datapath's constraints. Only the commands that the datapath uses are read, and
    any other line fails, so a new constraint is never passed over."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SdcError(f"cannot read SDC {path}: {error}") from None

    clock = period = clock_transition = load = None
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}: line {number}"
        words = shlex.split(line.replace("[", " [ ").replace("]", " ] "))
        command = words[0]
        if command not in COMMANDS:
            raise SdcError(f"{where}: {command} is not read here: {line!r}")
        port = PORTS.search(line)
        if command == "create_clock":
            if "-waveform" in words:
                raise SdcError(f"{where}: a clock waveform is not read here")
            if clock is not None:
                raise SdcError(f"{where}: a second clock")
            if port is None or "-period" not in words:
                raise SdcError(f"{where}: a clock needs -period and one port")
            clock = port.group(1)
            period = _number(words[words.index("-period") + 1], where)
        elif command == "set_input_transition" and port is not None:
            if clock is None or port.group(1) != clock:
                raise SdcError(f"{where}: input transition of {port.group(1)}, which is not the clock port")
            clock_transition = _number(words[1], where)
        elif command == "set_load":
            if "[all_outputs]" not in line.replace(" ", ""):
                raise SdcError(f"{where}: a load on other than all outputs")
            load = _number(words[1], where)

    for name, value in (("create_clock", clock), ("set_input_transition on the clock port", clock_transition),
                        ("set_load", load)):
        if value is None:
            raise SdcError(f"{path}: no {name}")
    if not period > 0.0 or not clock_transition > 0.0:
        raise SdcError(f"{path}: the clock period and transition must be positive")
    return Sdc(clock, period, clock_transition, load)
