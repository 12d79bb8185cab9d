import hashlib
import json
import re
import shutil
import tempfile
import weakref
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from retrace_rc.cells import grid, kit
from retrace_rc.cells.characterize import CharacterisationError, prepare
from retrace_rc.cells.flops import FlopRun
from retrace_rc.cells.liberty import CONSTRAINT_TABLES, CONSTRAINT_TYPES
from retrace_rc.spice.pool import Pool, SimulationError

CHECK = "constraints_unseen"
GROUP = re.compile(r"\btiming_type\s*:\s*\"?(" + "|".join(CONSTRAINT_TYPES) + r")\b")


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    cell: str                      # short name
    pin: str
    related_pin: str
    timing_type: str
    name: str                      # rise_constraint or fall_constraint
    index_1: tuple                 # clock slew, s
    index_2: tuple | None          # constrained pin slew, s; none for min_pulse_width
    values: tuple                  # s, one row per index_1 entry

    @property
    def group(self):
        return f"{self.cell}/{self.pin} {self.timing_type} by {self.related_pin}"

    @property
    def label(self):
        return f"{self.group} {self.name}"

    def at(self, x, y=None):
        """The table's value where OpenSTA would interpolate it."""
        values = np.asarray(self.values, dtype=float)
        if self.index_2 is None:
            if not self.index_1[0] <= x <= self.index_1[-1]:
                raise ConstraintError(f"{self.label}: {x} lies outside the table")
            return float(np.interp(x, self.index_1, values))
        return float(grid.bilinear(list(self.index_1), list(self.index_2), values, x, y))


@dataclass
class Point:
    table: str
    related_slew_s: float
    constrained_slew_s: float | None
    interpolated_s: float
    simulated_s: float
    error_s: float
    allowed_s: float
    passed: bool


@dataclass
class CellCheck:
    cell: str
    fragment: str
    digest: str = ""               # sha256 of the fragment as checked
    groups: int = 0                # constraint groups found in the fragment text
    checked: list = field(default_factory=list)
    points: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    searches: int = 0
    transients: int = 0
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.errors and len(set(self.checked)) == self.groups and all(point.passed for point in self.points)


# FRAGMENT TABLES
def _array(group, name, where):
    try:
        values = group.get_array(name)
    except Exception as error:
        raise ConstraintError(f"{where}: cannot read {name} ({error})") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ConstraintError(f"{where}: {name} is empty or not finite")
    return values


def _text(value) -> str:
    return str(value).strip('"')


def read_tables(path: Path, time_unit_s: float) -> list[Table]:
    """Every rise_constraint and fall_constraint table of a fragment's setup, hold and pulse-width groups."""
    path = Path(path)
    try:
        cell_group = parse_liberty(path.read_text(encoding="utf-8"))
        cell = kit.short_name(_text(cell_group.args[0]))
    except Exception as error:
        raise ConstraintError(f"{path}: the fragment does not parse ({error})") from None
    tables = []
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = _text(timing["timing_type"])
            if timing_type not in CONSTRAINT_TYPES:
                continue
            where = f"{path}: {_text(pin.args[0])} {timing_type}"
            pulse = timing_type == "min_pulse_width"
            for name in CONSTRAINT_TABLES:
                groups = timing.get_groups(name)
                if len(groups) != 1:
                    raise ConstraintError(f"{where}: expected one {name}, found {len(groups)}")
                index_1 = _array(groups[0], "index_1", f"{where} {name}")
                index_2 = None if pulse else _array(groups[0], "index_2", f"{where} {name}")
                values = _array(groups[0], "values", f"{where} {name}")
                if index_1.shape[0] != 1 or (index_2 is not None and index_2.shape[0] != 1):
                    raise ConstraintError(f"{where}: {name} has an index of more than one row")
                shape = (1, index_1.shape[1]) if pulse else (index_1.shape[1], index_2.shape[1])
                if values.shape != shape:
                    raise ConstraintError(f"{where}: {name} holds {values.shape} values for indices of {shape}")
                for axis in (index_1, index_2):
                    if axis is not None and (axis.shape[1] < 2 or np.any(np.diff(axis[0]) <= 0) or axis[0, 0] <= 0):
                        raise ConstraintError(f"{where}: {name} has an index that does not rise from above zero")
                scaled = values * time_unit_s
                tables.append(Table(
                    cell, _text(pin.args[0]), _text(timing["related_pin"]), timing_type, name,
                    tuple(index_1[0] * time_unit_s),
                    None if pulse else tuple(index_2[0] * time_unit_s),
                    tuple(scaled[0]) if pulse else tuple(tuple(row) for row in scaled)))
    return tables


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def unchecked(fragments: list[Path], record_path: Path) -> list[str]:
    """Fragments holding constraint groups that the last held-out check did not pass as they stand now."""
    problems = []
    wanted = [Path(path) for path in fragments if count_groups(path)]
    if not wanted:
        return problems
    try:
        record = json.loads(Path(record_path).read_text())
        checked = {Path(cell["fragment"]).name: cell for cell in record["cells"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        return [f"{path}: no record of the held-out check ({record_path}: {error})" for path in wanted]
    for path in wanted:
        cell = checked.get(path.name)
        if cell is None or cell.get("digest") != digest(path):
            problems.append(f"{path}: {CHECK} has not run on the fragment as it stands")
        elif cell.get("errors") or len(cell.get("checked", [])) != count_groups(path) \
                or not all(point.get("passed") for point in cell.get("points", [])):
            problems.append(f"{path}: {CHECK} did not pass on the fragment")
    return problems


def count_groups(path: Path) -> int:
    """Constraint groups by a plain scan of the text, so a group that the reader missed still counts."""
    return len(GROUP.findall(Path(path).read_text(encoding="utf-8", errors="replace")))


# HELD-OUT POINTS
def held_out(table: Table, count: int, seed: int) -> list[tuple]:
    """Points drawn evenly in the logarithm of each slew inside the table, none on a grid line. The stream of
    each table follows from the seed and the table's label, so adding a cell leaves other draws unchanged."""
    generator = np.random.default_rng([seed, zlib.crc32(table.label.encode())])
    axes = [table.index_1] if table.index_2 is None else [table.index_1, table.index_2]
    points = []
    while len(points) < count:
        point = tuple(float(np.exp(generator.uniform(np.log(axis[0]), np.log(axis[-1])))) for axis in axes)
        if any(value in axis for value, axis in zip(point, axes)):
            continue
        points.append(point if len(point) == 2 else (point[0], None))
    return points


def judge(table: Table, x, y, simulated, error_pct, error_ps) -> Point:
    interpolated = table.at(x, y)
    error = interpolated - simulated
    allowed = grid.allowed(simulated, error_pct, error_ps)
    return Point(table.label, x, y, interpolated, simulated, error, allowed, abs(error) <= allowed)


# CHECK
def check_fragments(fragments: list[Path], corner_name: str, extracted: Path, time_unit_s: float, bounds: dict,
                    pool_factory) -> list[CellCheck]:
    """Simulates held-out points of every constraint table of the fragments, one direct search each."""
    limits = bounds["constraints"]
    results = []
    for fragment in fragments:
        result = CellCheck(Path(fragment).stem, str(fragment))
        results.append(result)
        try:
            result.digest = digest(fragment)
            result.groups = count_groups(fragment)
            if not result.groups:
                continue
            tables = read_tables(fragment, time_unit_s)
            run = prepare(tables[0].cell if tables else result.cell, corner_name, extracted)
        except (ConstraintError, CharacterisationError, OSError) as error:
            result.errors.append(str(error))
            continue
        if not isinstance(run, FlopRun):
            result.errors.append(f"{result.cell} holds constraint groups but is not a flip-flop of the catalogue")
            continue

        # SEARCH POINTS
        points, wanted = [], []
        try:
            for table in tables:
                [constraint] = [c for c in run.constraints
                                if (c.timing_type, c.pin, c.related_pin) == (table.timing_type, table.pin,
                                                                             table.related_pin)] or [None]
                if constraint is None:
                    raise ConstraintError(f"{table.group}: no such constraint in the run")
                edge = "rise" if table.name == "rise_constraint" else "fall"
                for x, y in held_out(table, limits["held_out_points"], limits["seed"]):
                    tags = []
                    # each search starts in a window about the table's value, as the refinement rounds do
                    window = run.search_window(constraint.timing_type, x, y, edge, table.at(x, y))
                    for k, case in enumerate(run.cases(constraint, edge)):
                        tag = ("search", table.label, k, x, y)
                        points.append(run.search_point(tag, constraint, edge, case, x, y, window))
                        tags.append((tag, constraint, edge, k))
                    wanted.append((table, x, y, tags))
        except (ConstraintError, CharacterisationError) as error:
            result.errors.append(str(error))
            continue

        # RUNS
        try:
            decks = run._decks("held_out", points)
            pending = run._pending
            outcome = pool_factory().run(decks)
        except SimulationError as error:
            result.errors.append(f"{result.cell}: {str(error).splitlines()[0]}")
            continue
        values = {}
        for tags, deck in zip(pending, outcome):
            if len(deck.points) != len(tags):
                result.errors.append(f"{deck.deck}: {len(deck.points)} points came back for {len(tags)} sent")
                continue
            for tag, point in zip(tags, deck.points):
                values[tag] = point
            result.seconds += deck.seconds
        result.searches = len(points)
        result.transients = sum(bounds["arcs"]["bisection_steps"] * int(round(point.get("passes") or 1)) + 1
                                for point in values.values())

        # FIGURES
        for table, x, y, tags in wanted:
            try:
                simulated = max(run._search_value(constraint, edge, k, values[tag], (x, y))
                                for tag, constraint, edge, k in tags)
            except (KeyError, CharacterisationError) as error:
                result.errors.append(f"{table.label} at ({x:.4e}, {y}): {error}")
                continue
            result.points.append(judge(table, x, y, simulated, limits["error_pct"], limits["error_ps"]))
        result.checked = sorted({table.group for table in tables
                                 if sum(point.table.startswith(table.group) for point in result.points)
                                 == 2 * limits["held_out_points"]})
    return results


def fresh_pool(run_dir: Path, jobs: int):
    """A pool whose cache starts empty and goes with the pool, so every held-out search is simulated again."""
    def factory():
        folder = tempfile.mkdtemp(prefix="constraints-cache-")
        pool = Pool(Path(folder), run_dir, jobs=jobs)
        weakref.finalize(pool, shutil.rmtree, folder, True)
        return pool
    return factory


def format_table(results: list[CellCheck]) -> str:
    lines = ["| table | clock slew (ps) | pin slew (ps) | interpolated (ps) | simulated (ps) | error (ps) "
             "| allowed (ps) | verdict |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for result in results:
        for point in result.points:
            pin_slew = "" if point.constrained_slew_s is None else f"{point.constrained_slew_s * 1e12:.1f}"
            lines.append(f"| {point.table} | {point.related_slew_s * 1e12:.1f} | {pin_slew} "
                         f"| {point.interpolated_s * 1e12:.2f} | {point.simulated_s * 1e12:.2f} "
                         f"| {point.error_s * 1e12:+.2f} | {point.allowed_s * 1e12:.2f} "
                         f"| {'pass' if point.passed else 'fail'} |")
    return "\n".join(lines)
