import csv
import json
import math
import statistics
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from retrace_rc import project

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
SIGNOFF_COMMAND = "signoff run signoff/retrace.toml"
LARGEST = 10

# Delay and transition tables carry the output's edge. A constraint table carries the constrained pin's edge,
# which is the data pin for setup and hold, and the pulse's first edge for min_pulse_width.
OUTPUT_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
CONSTRAINT_EDGE = {"rise_constraint": "rise", "fall_constraint": "fall"}


class KitModelsError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: tuple[int, ...]
    own_ps: float
    kit_ps: float
    line: int
    magnitude_bounds_pct: tuple[float, float]      # |error| over the printed digits' rounding

    @property
    def constraint(self) -> bool:
        return self.table in CONSTRAINT_EDGE

    @property
    def edge(self) -> str:
        return CONSTRAINT_EDGE.get(self.table) or OUTPUT_EDGE[self.table]

    @property
    def error_pct(self) -> float:
        return 100 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)

    def bounds_off(self, error_pct: float, error_ps: float) -> float:
        """The error in arc bounds, error_pct of the kit's figure or error_ps, whichever is larger, so that an
        entry near zero does not rank by its ratio alone."""
        return abs(self.own_ps - self.kit_ps) / max(error_pct / 100 * abs(self.kit_ps), error_ps)


@dataclass(frozen=True)
class Reference:
    path: Path
    entries: tuple[Entry, ...]


@dataclass(frozen=True)
class Median:
    entries: int
    pct: float | None


@dataclass(frozen=True)
class Halves:
    both: Median
    rise: Median
    fall: Median


@dataclass(frozen=True)
class Group:
    overall: Halves
    cells: dict[str, Halves]
    largest: tuple[Entry, ...]


@dataclass(frozen=True)
class Summary:
    path: Path
    timing: Group                       # delays and transitions
    constraints: Group


@dataclass(frozen=True)
class Agreement:
    figure: str
    signoff_pct: float
    ours_pct: float
    low_pct: float
    high_pct: float

    @property
    def agrees(self) -> bool:
        return self.low_pct <= self.signoff_pct <= self.high_pct


# PATHS

def reference_path(corner: str) -> Path:
    return project.build_dir() / "signoff" / "retrace" / "models" / f"reference.{corner}.csv"


def signoff_report_path() -> Path:
    return project.build_dir() / "signoff" / "retrace" / "report.json"


# READING

def _number(text: str, column: str, where: str) -> tuple[float, float]:
    """The value and half a unit of its last printed digit."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KitModelsError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise KitModelsError(f"{where}: {column} {text!r} is not finite")
    return value, 0.5 * 10.0 ** Decimal(text.strip()).as_tuple().exponent


def _index(text: str, where: str) -> tuple[int, ...]:
    parts = (text or "").split()
    if not parts or not all(part.isdigit() for part in parts):
        raise KitModelsError(f"{where}: index {text!r} is not one to three whole numbers")
    if len(parts) > 3:
        raise KitModelsError(f"{where}: index {text!r} has more than three positions")
    return tuple(int(part) for part in parts)


def _magnitude_bounds(own: float, kit: float, own_half: float, kit_half: float) -> tuple[float, float]:
    if abs(kit) <= kit_half:
        return 0.0, math.inf

    # the signed error is monotonic in each value, so its extremes lie at the corners
    corners = [100 * (o - k) / abs(k)
               for o in (own - own_half, own + own_half) for k in (kit - kit_half, kit + kit_half)]
    low, high = min(corners), max(corners)
    if low <= 0 <= high:
        return 0.0, max(-low, high)
    return min(abs(low), abs(high)), max(abs(low), abs(high))


def read_reference(path) -> Reference:
    path = Path(path)
    if not path.is_file():
        raise KitModelsError(f"no signoff result at {path}; run {SIGNOFF_COMMAND} first")

    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames:
            raise KitModelsError(f"{path}: empty file, with no header line")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise KitModelsError(f"{path}: no column {', '.join(missing)} in {','.join(reader.fieldnames)}")

        entries, seen = [], set()
        for row in reader:
            where = f"{path} line {reader.line_num}"
            if None in row or any(row[column] is None for column in COLUMNS):
                raise KitModelsError(f"{where}: {len(COLUMNS)} columns expected")
            if row["table"] not in OUTPUT_EDGE and row["table"] not in CONSTRAINT_EDGE:
                raise KitModelsError(f"{where}: unknown table {row['table']!r}")
            for column in ("cell", "arc", "timing_type"):
                if not row[column].strip():
                    raise KitModelsError(f"{where}: empty {column}")
            index = _index(row["index"], where)
            own, own_half = _number(row["own_ps"], "own_ps", where)
            kit, kit_half = _number(row["kit_ps"], "kit_ps", where)
            if kit == 0:
                raise KitModelsError(f"{where}: kit_ps is zero, and the error is taken relative to it")

            key = (row["cell"], row["arc"], row["timing_type"], row["table"], index)
            if key in seen:
                raise KitModelsError(f"{where}: a second row for {row['cell']} {row['arc']} {row['timing_type']} "
                                     f"{row['table']} at index {row['index']}")
            seen.add(key)
            entries.append(Entry(row["cell"], row["arc"], row["timing_type"], row["table"], index, own, kit,
                                 reader.line_num, _magnitude_bounds(own, kit, own_half, kit_half)))

    if not entries:
        raise KitModelsError(f"{path}: header only, no rows")
    return Reference(path, tuple(entries))


# MEDIANS

def _median(entries) -> Median:
    values = [abs(entry.error_pct) for entry in entries]
    return Median(len(values), statistics.median(values) if values else None)


def _halves(entries) -> Halves:
    return Halves(_median(entries),
                  _median([entry for entry in entries if entry.edge == "rise"]),
                  _median([entry for entry in entries if entry.edge == "fall"]))


def largest(entries, count: int = LARGEST) -> tuple[Entry, ...]:
    """The entries furthest from the kit in arc bounds, ties in a fixed order."""
    bound = project.bounds()["arcs"]
    return tuple(sorted(entries, key=lambda entry: (-entry.bounds_off(bound["error_pct"], bound["error_ps"]),
                                                    entry.cell, entry.arc, entry.timing_type, entry.table,
                                                    entry.index, entry.line))[:count])


def _group(entries) -> Group:
    cells = sorted({entry.cell for entry in entries})
    return Group(_halves(entries),
                 {cell: _halves([entry for entry in entries if entry.cell == cell]) for cell in cells},
                 largest(entries))


def summarise(reference: Reference) -> Summary:
    """Medians of |error| by cell and edge, with delays and transitions pooled as signoff pools them.

    Constraint tables form a group of their own, split by the constrained pin's edge, because a setup or hold
    time near zero gives a relative error that says little, and signoff reports their median apart.
    """
    timing = [entry for entry in reference.entries if not entry.constraint]
    if not timing:
        raise KitModelsError(f"{reference.path}: no delay or transition rows")
    constraints = [entry for entry in reference.entries if entry.constraint]
    return Summary(reference.path, _group(timing), _group(constraints))


# SIGNOFF'S FIGURES

def signoff_figures(report_path) -> dict[str, float]:
    report_path = Path(report_path)
    if not report_path.is_file():
        raise KitModelsError(f"no signoff result at {report_path}; run {SIGNOFF_COMMAND} first")
    try:
        figures = json.loads(report_path.read_text()).get("figures")
    except (json.JSONDecodeError, AttributeError) as error:
        raise KitModelsError(f"{report_path}: cannot read the signoff report: {error}") from None
    if not isinstance(figures, dict):
        raise KitModelsError(f"{report_path}: no figures")
    return figures


def _figure(figures: dict, name: str, report_path) -> float:
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitModelsError(f"{report_path}: figure {name} is {value!r}, not a finite number")
    return float(value)


def release_digest(report_path, library) -> str:
    """The SHA-256 of the release library, which must be the one that signoff's run read, so that the CSV is
    made from the library that the findings see."""
    import hashlib

    library = Path(library)
    if not library.is_file():
        raise KitModelsError(f"no release library at {library}; run retrace-rc merge first")
    digest = hashlib.sha256(library.read_bytes()).hexdigest()
    try:
        inputs = json.loads(Path(report_path).read_text()).get("inputs")
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        raise KitModelsError(f"{report_path}: cannot read the signoff report: {error}") from None
    if not isinstance(inputs, dict):
        raise KitModelsError(f"{report_path}: no inputs")
    read = inputs.get(_shown(library))
    if read != digest:
        raise KitModelsError(f"{report_path}: signoff read {_shown(library)} with SHA-256 {read}, not the present "
                             f"{digest}; run {SIGNOFF_COMMAND} again")
    return digest


def _agreement(name: str, signoff_pct: float, entries) -> Agreement:
    ours = statistics.median([abs(entry.error_pct) for entry in entries])
    low = statistics.median([entry.magnitude_bounds_pct[0] for entry in entries])
    high = statistics.median([entry.magnitude_bounds_pct[1] for entry in entries])
    return Agreement(name, signoff_pct, ours, low, high)


def against_signoff(reference: Reference, report_path, corner: str) -> tuple[Agreement, ...]:
    """Our medians of the CSV beside signoff's kit medians of the same run.

    The CSV prints each value rounded, so our median of the exact values can lie anywhere between the medians
    of the lowest and highest errors that the printed digits allow, and signoff's figure must lie there too.
    """
    figures = signoff_figures(report_path)
    names = [name for name in (f"kit_median_error_{corner}_extracted_pct", f"kit_median_error_{corner}_plain_pct")
             if name in figures]
    if len(names) != 1:
        raise KitModelsError(f"{report_path}: {len(names)} kit median figures at {corner}, one expected "
                             f"(extracted or plain)")

    timing = [entry for entry in reference.entries if not entry.constraint]
    if not timing:
        raise KitModelsError(f"{reference.path}: no delay or transition rows")
    found = [_agreement(names[0], _figure(figures, names[0], report_path), timing)]

    constraints = [entry for entry in reference.entries if entry.constraint]
    if constraints:
        name = f"kit_median_error_{corner}_constraints_pct"
        found.append(_agreement(name, _figure(figures, name, report_path), constraints))
    return tuple(found)


# REPORT SECTION

def _shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(project.root().resolve()))
    except (project.ProjectError, ValueError):
        return str(path)


def _pct(median: Median) -> str:
    return "" if median.pct is None else f"{median.pct:.2f}"


def _median_rows(group: Group, rise: str, fall: str) -> list[str]:
    lines = [f"| cell | entries | median (%) | {rise} (%) | {fall} (%) |", "|---|---|---|---|---|"]
    for cell, halves in [*group.cells.items(), ("all cells", group.overall)]:
        lines.append(f"| {cell} | {halves.both.entries} | {_pct(halves.both)} | {_pct(halves.rise)} | "
                     f"{_pct(halves.fall)} |")
    return lines


def _largest_rows(entries) -> list[str]:
    bound = project.bounds()["arcs"]
    lines = ["| cell | arc | timing_type | table | index | ours (ps) | kit (ps) | error (%) | arc bounds |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        index = " ".join(str(position) for position in entry.index)
        lines.append(f"| {entry.cell} | {entry.arc} | {entry.timing_type} | {entry.table} | {index} | "
                     f"{entry.own_ps:.4g} | {entry.kit_ps:.4g} | {entry.error_pct:+.1f} | "
                     f"{entry.bounds_off(bound['error_pct'], bound['error_ps']):.1f} |")
    return lines


def kit_section(summary: Summary, command: str, commit: str, agreements=()) -> str:
    lines = [
        "## Kit against models",
        "",
        f"The figures are read from `{_shown(summary.path)}`, which `{command}` wrote from the release library "
        f"that merge makes at commit {commit} (signoff's report names the same SHA-256 of it). "
        "Each row sets an entry of our release library (own_ps, at our own index point, from our ngspice runs) "
        "beside the kit's shipped table at the same point (kit_ps, interpolated by signoff where the grids "
        "differ). The error of an entry is ours less the kit's, over the kit's magnitude, and the medians are of "
        "its magnitude, as signoff's kit median is. A positive error means that our figure is the larger.",
        "",
        "The pull-up half holds the tables of a rising output (cell_rise, rise_transition) and the pull-down "
        "half those of a falling output (cell_fall, fall_transition). Constraints are kept apart, by the edge "
        "of the constrained pin (the data pin for setup and hold, the pulse's first edge for min_pulse_width).",
        "",
    ]
    for agreement in agreements:
        verdict = "lies within" if agreement.agrees else "lies outside"
        lines.append(f"- signoff's {agreement.figure} is {agreement.signoff_pct:.4f}%. Our median of the same "
                     f"entries is {agreement.ours_pct:.4f}%, and the printed digits allow {agreement.low_pct:.4f}% "
                     f"to {agreement.high_pct:.4f}%, so signoff's figure {verdict} that range.")
    if agreements:
        lines.append("")

    lines += ["### Delays and transitions", "", *_median_rows(summary.timing, "pull-up", "pull-down"), ""]
    if summary.constraints.overall.both.entries:
        lines += ["### Constraints", "", *_median_rows(summary.constraints, "rising pin", "falling pin"), ""]
    else:
        lines += ["The CSV holds no constraint tables.", ""]

    bound = project.bounds()["arcs"]
    lines += [f"### The {len(summary.timing.largest)} largest delay and transition errors", "",
              f"The entries are ranked by their difference in arc bounds ({bound['error_pct']:g}% of the kit's "
              f"figure or {bound['error_ps']:g} ps, whichever is larger), so that an entry near zero does not lead "
              "by its ratio alone.", "", *_largest_rows(summary.timing.largest), ""]
    if summary.constraints.largest:
        lines += [f"### The {len(summary.constraints.largest)} largest constraint errors", "",
                  "They are ranked in the same way.", "", *_largest_rows(summary.constraints.largest), ""]
    return "\n".join(lines)
