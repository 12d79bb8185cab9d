import math
from dataclasses import dataclass, field
from pathlib import Path

from retrace_rc.design.library import LibraryError, _text, parse_file

DELAY_TABLES = ("cell_rise", "cell_fall")


class CellsError(Exception):
    pass


@dataclass(frozen=True)
class PinView:
    name: str
    direction: str
    rise_pf: float | None          # inputs, and the capacitance of a three-state output
    fall_pf: float | None
    edge_pf: dict = field(default_factory=dict, compare=False)   # as OpenSTA loads a net of each edge


@dataclass(frozen=True)
class ArcView:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    slews_ns: tuple[float, float]  # first and last index_1 of the delay tables
    loads_pf: tuple[float, float]  # first and last index_2


@dataclass(frozen=True)
class CellView:
    name: str
    pins: dict
    arcs: tuple

    def arcs_between(self, related_pin: str, pin: str) -> list[ArcView]:
        return [arc for arc in self.arcs if (arc.related_pin, arc.pin) == (related_pin, pin)]


def _positive(value, where: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CellsError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0.0:
        raise CellsError(f"{where} is {number!r}, not a positive number")
    return number


def _axis(group, name: str, where: str) -> tuple[float, float]:
    try:
        values = [float(value) for value in group.get_array(name).flatten()]
    except Exception as error:
        raise CellsError(f"{where}: {name} does not read ({error})") from None
    if not values:
        raise CellsError(f"{where}: {name} is empty")
    return values[0], values[-1]


def read_cells(path) -> dict[str, CellView]:
    """Cell to the pins and arcs that path decks need: input capacitances and the ranges of the delay tables."""
    path = Path(path)
    try:
        library = parse_file(path)
    except LibraryError as error:
        raise CellsError(str(error)) from None

    cells = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        pins, arcs = {}, []
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            where = f"{path}: {name}/{pin_name}"
            if "direction" not in pin:
                raise CellsError(f"{where}: no direction")
            direction = _text(pin["direction"])
            rise = fall = None
            if direction == "input":
                rise = _positive(pin.get("rise_capacitance"), f"{where} rise_capacitance")
                fall = _positive(pin.get("fall_capacitance"), f"{where} fall_capacitance")
            elif pin.get("three_state") is not None:
                rise = fall = _positive(pin.get("capacitance"), f"{where} capacitance")
            edge_pf = {}
            if rise is not None:
                edge_pf = {edge: _positive(pin.get(f"{edge}_capacitance", pin.get("capacitance")),
                                           f"{where} {edge}_capacitance") for edge in ("rise", "fall")}
            pins[pin_name] = PinView(pin_name, direction, rise, fall, edge_pf)
            for timing in pin.get_groups("timing"):
                tables = [group for table in DELAY_TABLES for group in timing.get_groups(table)]
                kind = _text(timing.get("timing_type", "combinational"))
                # a disabled driver is never a stage of a path, and its delays have no load axis
                if not tables or kind == "three_state_disable":
                    continue
                related = _text(timing.get("related_pin", ""))
                when = timing.get("when")
                arc_where = f"{where} from {related} {kind}"
                ranges = {(_axis(table, "index_1", arc_where), _axis(table, "index_2", arc_where)) for table in tables}
                if len(ranges) != 1:
                    raise CellsError(f"{arc_where}: the delay tables have different axes")
                [(slews, loads)] = ranges
                arcs.append(ArcView(pin_name, related, _text(timing.get("timing_sense", "")), kind,
                                    None if when is None else _text(when), slews, loads))
        cells[name] = CellView(name, pins, tuple(arcs))
    if not cells:
        raise CellsError(f"{path}: no cell")
    return cells
