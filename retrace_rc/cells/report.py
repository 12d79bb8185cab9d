import csv
import json
import math
import statistics
from pathlib import Path

from retrace_rc import project
from retrace_rc.cells.constraints import digest


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
HELD_OUT_FIELDS = ("table", "related_slew_s", "constrained_slew_s", "interpolated_s", "simulated_s", "error_s",
                   "allowed_s", "passed")


class ReportError(Exception):
    pass


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _in_project(text: str) -> str:
    """A command line or path with the project root left out, as it reads from the root."""
    return text.replace(f"{project.root()}/", "")


def _load_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise ReportError(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: cannot read {what}: {error}") from None


def reference_breakdown(csv_path: Path) -> dict:
    """Median of |ours - kit| / kit for each cell and table, from signoff's reference CSV."""
    if not csv_path.is_file():
        raise ReportError(f"no reference table at {csv_path}")
    errors = {}
    with csv_path.open() as handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "table", "own_ps", "kit_ps"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise ReportError(f"{csv_path}: columns {reader.fieldnames} lack {sorted(needed)}")
        for row in reader:
            try:
                own, reference = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{csv_path}: unreadable row {row}") from None
            if not (math.isfinite(own) and math.isfinite(reference)):
                raise ReportError(f"{csv_path} line {reader.line_num}: own_ps {row['own_ps']!r} and kit_ps "
                                  f"{row['kit_ps']!r} must both be finite, in {row}")
            if reference == 0:
                raise ReportError(f"{csv_path}: kit entry of zero in {row}")
            errors.setdefault((row["cell"], row["table"]), []).append(abs(own - reference) / abs(reference))
    if not errors:
        raise ReportError(f"{csv_path}: no rows")
    # signoff's kit median pools the delay and transition tables, and gives the constraint tables a figure apart
    pooled = [value for (_, table), values in errors.items() if table not in CONSTRAINT_TABLES for value in values]
    if not pooled:
        raise ReportError(f"{csv_path}: no delay or transition rows")
    # a cell's median is of its delay and transition entries, as signoff's is; constraints have a row apart
    by_cell = {}
    for (cell, table), values in errors.items():
        if table not in CONSTRAINT_TABLES:
            by_cell.setdefault(cell, []).extend(values)

    # FLIP-FLOPS
    flops = {cell for cell, table in errors if table in CONSTRAINT_TABLES}
    clock_to_q = [value for (cell, table), values in errors.items() if cell in flops and table in DELAY_TABLES
                  for value in values]
    constraints = [value for (_, table), values in errors.items() if table in CONSTRAINT_TABLES for value in values]

    return {
        "tables": {key: 100 * statistics.median(values) for key, values in errors.items()},
        "cells": {cell: (len(values), 100 * statistics.median(values)) for cell, values in by_cell.items()},
        "pooled_pct": 100 * statistics.median(pooled),
        "entries": len(pooled),
        "clock_to_q": (len(clock_to_q), 100 * statistics.median(clock_to_q)) if clock_to_q else None,
        "constraints": (len(constraints), 100 * statistics.median(constraints)) if constraints else None,
    }


def _run_block(summary_path: Path) -> list[str]:
    summary = _load_json(summary_path, "characterisation summary")
    for key in ("command", "commit", "jobs", "wall_seconds", "cells"):
        if key not in summary:
            raise ReportError(f"{summary_path}: no {key}")
    cpu = sum(row["seconds"] for row in summary["cells"])
    ideal = cpu / summary["jobs"]
    lines = [
        f"Made by `{_in_project(summary['command'])}` at commit {summary['commit']}, with {summary['jobs']} workers. The run took "
        f"{summary['wall_seconds']:.0f} s of wall time for {cpu:.0f} s of ngspice time, so the decks kept the cores "
        f"{100 * ideal / summary['wall_seconds']:.0f}% busy (the ngspice time over the cores is {ideal:.0f} s). "
        "The ngspice time of a cell is the sum of its decks, each on one core, and its wall time runs from the start "
        "of the run to the end of its last stage.",
        *([summary["resumed"]] if summary.get("resumed") else []),
        "",
        "| cell | decks | transients | ngspice s | wall s | rounds | final grids (slews x loads) "
        "| max_capacitance (fF) | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in summary["cells"]:
        grids = ", ".join(f"{arc} {size[0]}x{size[1]}" for arc, size in row["grids"].items())
        caps = ", ".join(f"{pin} {value * 1e15:.1f}" for pin, value in row["max_capacitance_f"].items())
        lines.append(f"| {row['cell']} | {row['decks']} | {row['transients']} | {row['seconds']:.0f} | "
                     f"{row['wall_seconds']:.0f} | {row['rounds']} | {grids} | {caps} | {row['verdict']} |")
    lines.append("")

    # CONSTRAINT SEARCHES
    searched = [row for row in summary["cells"] if "searches" in row]
    if searched:
        lines += [
            "Constraint searches are counted by group below. A search is one bisection at one grid point, edge and "
            "side case. Its ngspice time is its share of its deck by estimated cost. "
            "A final grid is clock slews by data slews, or clock slews alone for a pulse width.",
            "",
            "| cell | group | final grid | searches | transients | ngspice s | ngspice s per search |",
            "|---|---|---|---|---|---|---|",
        ]
        for row in searched:
            lines += _search_rows(summary_path, row)
        lines.append("")
    return lines


def _per_search(seconds: float, searches: int) -> str:
    return f"{seconds / searches:.1f}" if searches else ""


def _search_rows(summary_path: Path, row: dict) -> list[str]:
    where = f"{summary_path}: cell {row.get('cell')}"
    records, grids = row["searches"], row.get("constraint_grids")
    if not isinstance(records, dict) or not records:
        raise ReportError(f"{where}: searches {records!r} name no group")
    if not isinstance(grids, dict):
        raise ReportError(f"{where}: searches without constraint_grids")

    lines, totals = [], [0, 0, 0.0]
    for label, record in records.items():
        if not isinstance(record, dict):
            raise ReportError(f"{where}: searches of {label} are {record!r}")
        for key in ("searches", "transients", "seconds"):
            value = record.get(key)
            whole = key != "seconds"
            if not _finite(value) or value < 0 or (whole and not isinstance(value, int)):
                raise ReportError(f"{where}: searches of {label} give {key} {value!r}, which must be a finite "
                                  f"{'whole ' if whole else ''}number of at least zero")
        grid = grids.get(label)
        if not (isinstance(grid, list) and len(grid) in (1, 2)
                and all(isinstance(size, int) and not isinstance(size, bool) and size > 0 for size in grid)):
            raise ReportError(f"{where}: constraint_grids gives {grid!r} for {label}")
        searches, transients, seconds = record["searches"], record["transients"], record["seconds"]
        totals = [totals[0] + searches, totals[1] + transients, totals[2] + seconds]
        lines.append(f"| {row['cell']} | {label} | {'x'.join(str(size) for size in grid)} | {searches} | "
                     f"{transients} | {seconds:.0f} | {_per_search(seconds, searches)} |")

    searches, transients, seconds = totals
    lines.append(f"| {row['cell']} | total |  | {searches} | {transients} | {seconds:.0f} | "
                 f"{_per_search(seconds, searches)} |")
    return lines


def _held_out_point(path: Path, cell: str, index: int, point) -> dict:
    where = f"{path}: cell {cell}, point {index}"
    if not isinstance(point, dict):
        raise ReportError(f"{where} is {point!r}")
    missing = [key for key in HELD_OUT_FIELDS if key not in point]
    if missing:
        raise ReportError(f"{where}: no {', '.join(missing)}")
    table = point["table"]
    if not isinstance(table, str) or not table:
        raise ReportError(f"{where}: table {table!r}")
    for key in ("related_slew_s", "interpolated_s", "simulated_s", "error_s", "allowed_s"):
        if not _finite(point[key]):
            raise ReportError(f"{where} ({table}): {key} {point[key]!r} is not a finite number")
    if point["allowed_s"] <= 0:
        raise ReportError(f"{where} ({table}): allowed_s {point['allowed_s']!r} is not above zero")

    # a pulse width has one slew, and every other table has two
    constrained = point["constrained_slew_s"]
    if not (_finite(constrained) or (constrained is None and "min_pulse_width" in table)):
        raise ReportError(f"{where} ({table}): constrained_slew_s {constrained!r} is not a finite number")
    if not isinstance(point["passed"], bool):
        raise ReportError(f"{where} ({table}): passed {point['passed']!r} is not true or false")
    if point["passed"] != (abs(point["error_s"]) <= point["allowed_s"]):
        raise ReportError(f"{where} ({table}): passed is {point['passed']} for an error of {point['error_s']!r} s "
                          f"against {point['allowed_s']!r} s")
    return point


def _share(point: dict) -> float:
    return abs(point["error_s"]) / point["allowed_s"]


def _held_out_section(path: Path) -> list[str]:
    record = _load_json(path, "held-out constraint results")
    for key in ("command", "commit", "wall_seconds", "cells"):
        if key not in record:
            raise ReportError(f"{path}: no {key}")
    points, stopped, unchecked = [], [], []
    for cell in record["cells"]:
        for key in ("cell", "fragment", "digest", "groups", "checked", "points", "errors"):
            if key not in cell:
                raise ReportError(f"{path}: a cell record has no {key}")
        fragment = project.root() / cell["fragment"]
        if not fragment.is_file() or digest(fragment) != cell["digest"]:
            raise ReportError(f"{path}: the record of {cell['cell']} was made on another version of "
                              f"{cell['fragment']}, or on none")
        points += [_held_out_point(path, cell["cell"], index, point) for index, point in enumerate(cell["points"])]
        stopped += [f"{cell['cell']} ({error})" for error in cell["errors"]]
        if len(set(cell["checked"])) != cell["groups"]:
            unchecked.append(f"{cell['cell']} ({len(set(cell['checked']))} of {cell['groups']} groups)")

    # WORST POINT OF EACH TABLE
    worst = {}
    for point in points:
        current = worst.get(point["table"])
        if current is None or _share(point) > _share(current):
            worst[point["table"]] = point

    misses = [point for point in points if not point["passed"]]
    lines = [
        "## Held-out constraint points",
        "",
        f"Made by `{_in_project(record['command'])}` at commit {record['commit']}, in "
        f"{record['wall_seconds']:.0f} s of wall time.",
        "Every constraint table of the flip-flop fragments is simulated by a direct search at slews drawn inside the "
        "table and off its grid lines, and the interpolated value is held against the simulated one.",
        f"The record holds {len(points)} point{'' if len(points) == 1 else 's'}, and {len(misses)} of them missed.",
    ]
    if worst:
        lines += [
            "",
            "The worst point of each table is the one with the largest error over its allowed error.",
            "",
            "| table | clock slew (ps) | pin slew (ps) | interpolated (ps) | simulated (ps) | error (ps) "
            "| allowed (ps) | verdict |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for table, point in sorted(worst.items()):
            pin_slew = "" if point["constrained_slew_s"] is None else f"{point['constrained_slew_s'] * 1e12:.1f}"
            lines.append(f"| {table} | {point['related_slew_s'] * 1e12:.1f} | {pin_slew} "
                         f"| {point['interpolated_s'] * 1e12:.2f} | {point['simulated_s'] * 1e12:.2f} "
                         f"| {point['error_s'] * 1e12:+.2f} | {point['allowed_s'] * 1e12:.2f} "
                         f"| {'pass' if point['passed'] else 'fail'} |")
    lines.append("")
    if stopped:
        lines.append(f"The check stopped on {'; '.join(stopped)}.")
    if unchecked:
        lines.append(f"Groups were left unchecked on {', '.join(unchecked)}.")
    if misses:
        lines.append(f"Points missed in {', '.join(sorted({point['table'] for point in misses}))}.")
    if not points:
        lines.append("No held-out point was checked.")
    elif not (stopped or unchecked or misses):
        lines.append("Every held-out point passed.")
    return lines


def characterisation_report(corner: str, summary_paths: list[Path], signoff_dir: Path, signoff_seconds: float,
                            checks_path: Path, constraints_path: Path | None = None) -> str:
    if not summary_paths:
        raise ReportError("no characterisation summary given")
    checks = _load_json(checks_path, "own check results")
    for key in ("command", "commit", "fragments", "table", "wall_seconds", "jobs", "cells"):
        if key not in checks:
            raise ReportError(f"{checks_path}: no {key}")
    missed = [cell["cell"] for cell in checks["cells"]
              if cell["errors"] or not all(entry["passed"] for entry in cell["pins"] + cell["outputs"]
                                           + cell.get("tables", []) + cell.get("disables", []))]
    signoff = _load_json(signoff_dir / "report.json", "signoff report")
    figure = f"kit_median_error_{corner}_extracted_pct"
    if figure not in signoff.get("figures", {}):
        raise ReportError(f"signoff report has no {figure}")
    breakdown = reference_breakdown(signoff_dir / "models" / f"reference.{corner}.csv")
    held_out = [] if constraints_path is None else _held_out_section(Path(constraints_path))

    lines = [f"# Characterisation at {corner}", ""]
    for path in summary_paths:
        lines += _run_block(Path(path))

    lines += [
        "## Sign-off",
        "",
        f"`signoff run signoff/retrace.toml` ended with SIGNOFF {signoff['verdict']} after {signoff_seconds:.0f} s.",
        f"Its kit median error at {corner} (extracted netlists) is {signoff['figures'][figure]:.2f}%, and the "
        f"median of the {breakdown['entries']} delay and transition entries of the same CSV computed here is "
        f"{breakdown['pooled_pct']:.2f}%.",
        "",
        "The entries are the points that signoff compares, so their count follows the final grids.",
        "",
        "| cell | entries | median (%) | cell_rise | cell_fall | rise_transition | fall_transition |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell, (count, median) in sorted(breakdown["cells"].items()):
        tables = [breakdown["tables"].get((cell, table)) for table in DELAY_TABLES]
        columns = " | ".join("" if value is None else f"{value:.1f}" for value in tables)
        lines.append(f"| {cell} | {count} | {median:.1f} | {columns} |")
    others = sorted({table for _, table in breakdown["tables"]} - set(DELAY_TABLES))
    if others:
        lines += ["", "Other tables: " + ", ".join(others) + "."]

    # FLIP-FLOP MEDIANS
    figures = [(name, figure) for name, figure in (
        ("CLK to Q (" + ", ".join(DELAY_TABLES) + ")", breakdown["clock_to_q"]),
        (" and ".join(CONSTRAINT_TABLES), breakdown["constraints"])) if figure]
    if figures:
        lines += [
            "",
            "The flip-flops are the cells with constraint rows, and their entries are pooled by kind of table.",
            "",
            "| flip-flop tables | entries | median (%) |",
            "|---|---|---|",
        ]
        lines += [f"| {name} | {count} | {median:.2f} |" for name, (count, median) in figures]

    lines += [
        "",
        "## Own checks",
        "",
        f"Made by `{_in_project(checks['command'])}` at commit {checks['commit']} on the fragments of "
        f"{_in_project(checks['fragments'])}, "
        f"in {checks['wall_seconds']:.0f} s of wall time with {checks['jobs']} workers.",
        "Each input is swung by a constant current and C = I t / V is compared with the written rise and fall",
        "capacitance apart. Each output is simulated at its written `max_capacitance` with the slowest input ramp,",
        "every arc and side state, and the worst transition is read from the waveform and held in the band.",
        "",
        checks["table"].rstrip(),
        "",
        "Every check passed." if not missed else f"Checks missed on {', '.join(missed)}.",
    ]
    if held_out:
        lines += [""] + held_out
    return "\n".join(lines) + "\n"
