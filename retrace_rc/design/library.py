import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

TRANSITIONS = ("rise_transition", "fall_transition")


class LibraryError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]   # input transition, ns
    index_2: tuple[float, ...]   # load, pF
    values: tuple[tuple[float, ...], ...]

    def lookup(self, transition: float, load: float) -> float:
        """Bilinear in both axes, held at the table's edges."""
        def bracket(axis, value):
            axis = np.asarray(axis)
            if len(axis) == 1:
                return 0, 0, 0.0
            value = min(max(value, axis[0]), axis[-1])
            high = int(min(max(np.searchsorted(axis, value), 1), len(axis) - 1))
            low = high - 1
            return low, high, (value - axis[low]) / (axis[high] - axis[low])

        row_low, row_high, row_share = bracket(self.index_1, transition)
        column_low, column_high, column_share = bracket(self.index_2, load)
        values = self.values
        low = values[row_low][column_low] * (1 - column_share) + values[row_low][column_high] * column_share
        high = values[row_high][column_low] * (1 - column_share) + values[row_high][column_high] * column_share
        return low * (1 - row_share) + high * row_share


@dataclass(frozen=True)
class LibraryPin:
    name: str
    direction: str
    capacitance: float            # pF, greatest of capacitance, rise_capacitance and fall_capacitance
    max_capacitance: float | None
    three_state: bool
    transitions: tuple[Table, ...]

    def transition(self, input_transition: float, load: float) -> float:
        """Greatest output transition over every arc and edge, in ns."""
        if not self.transitions:
            raise LibraryError(f"pin {self.name} has no transition table")
        return max(table.lookup(input_transition, load) for table in self.transitions)


def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(value, where: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibraryError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(number) or number < 0.0:
        raise LibraryError(f"{where} is {number!r}, which is not finite and at least zero")
    return number


def _table(group, where: str) -> Table:
    try:
        index_1 = [float(value) for value in group.get_array("index_1").flatten()]
        index_2 = [float(value) for value in group.get_array("index_2").flatten()]
        values = group.get_array("values")
    except Exception as error:
        raise LibraryError(f"{where}: table does not read ({error})") from None
    if values.shape != (len(index_1), len(index_2)):
        raise LibraryError(f"{where}: values of shape {values.shape} for axes of {len(index_1)} and {len(index_2)}")
    if not np.all(np.isfinite(values)):
        raise LibraryError(f"{where}: a value is not finite")
    for axis in (index_1, index_2):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibraryError(f"{where}: an index does not rise")
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(float(value) for value in row) for row in values))


def parse_file(path):
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise LibraryError(f"cannot read Liberty {path}: {error}") from None
    except Exception as error:
        raise LibraryError(f"{path} does not parse as Liberty ({error})") from None


def read_library(path) -> dict[str, dict[str, LibraryPin]]:
    """Cell to pin to the figures routing needs."""
    path = Path(path)
    library = parse_file(path)

    cells = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        pins = {}
        for pin in cell.get_groups("pin"):
            name = _text(pin.args[0])
            where = f"{path}: {cell_name}/{name}"
            if "direction" not in pin:
                raise LibraryError(f"{where}: no direction")
            capacities = [_number(pin[key], f"{where} {key}") for key in
                          ("capacitance", "rise_capacitance", "fall_capacitance") if pin.get(key) is not None]
            limit = pin.get("max_capacitance")
            tables = []
            for timing in pin.get_groups("timing"):
                kind = _text(timing.get("timing_type", "combinational"))
                if kind == "three_state_disable":
                    continue
                for table_name in TRANSITIONS:
                    for group in timing.get_groups(table_name):
                        tables.append(_table(group, f"{where} {table_name}"))
            pins[name] = LibraryPin(
                name=name, direction=_text(pin["direction"]),
                capacitance=max(capacities, default=0.0),
                max_capacitance=None if limit is None else _number(limit, f"{where} max_capacitance"),
                three_state=pin.get("three_state") is not None, transitions=tuple(tables))
        cells[cell_name] = pins
    if not cells:
        raise LibraryError(f"{path}: no cell")
    return cells
