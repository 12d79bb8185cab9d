import csv
import json
import math
import statistics
from pathlib import Path

from retrace_rc import project


class ReportError(Exception):
    pass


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
    pooled = [value for values in errors.values() for value in values]
    by_cell = {}
    for (cell, _), values in errors.items():
        by_cell.setdefault(cell, []).extend(values)
    return {
        "tables": {key: 100 * statistics.median(values) for key, values in errors.items()},
        "cells": {cell: (len(values), 100 * statistics.median(values)) for cell, values in by_cell.items()},
        "pooled_pct": 100 * statistics.median(pooled),
        "entries": len(pooled),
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
    return lines + [""]


def characterisation_report(corner: str, summary_paths: list[Path], signoff_dir: Path, signoff_seconds: float,
                            checks_path: Path) -> str:
    if not summary_paths:
        raise ReportError("no characterisation summary given")
    checks = _load_json(checks_path, "own check results")
    for key in ("command", "commit", "fragments", "table", "wall_seconds", "jobs", "cells"):
        if key not in checks:
            raise ReportError(f"{checks_path}: no {key}")
    missed = [cell["cell"] for cell in checks["cells"]
              if cell["errors"] or not all(entry["passed"] for entry in cell["pins"] + cell["outputs"])]
    signoff = _load_json(signoff_dir / "report.json", "signoff report")
    figure = f"kit_median_error_{corner}_extracted_pct"
    if figure not in signoff.get("figures", {}):
        raise ReportError(f"signoff report has no {figure}")
    breakdown = reference_breakdown(signoff_dir / "models" / f"reference.{corner}.csv")

    lines = [f"# Characterisation at {corner}", ""]
    for path in summary_paths:
        lines += _run_block(Path(path))

    lines += [
        "## Sign-off",
        "",
        f"`signoff run signoff/retrace.toml` ended with SIGNOFF {signoff['verdict']} after {signoff_seconds:.0f} s.",
        f"Its kit median error at {corner} (extracted netlists) is {signoff['figures'][figure]:.2f}% over "
        f"{breakdown['entries']} entries; the median of the same CSV computed here is {breakdown['pooled_pct']:.2f}%.",
        "",
        "The entries are the points that signoff compares, so their count follows the final grids.",
        "",
        "| cell | entries | median (%) | cell_rise | cell_fall | rise_transition | fall_transition |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell, (count, median) in sorted(breakdown["cells"].items()):
        tables = [breakdown["tables"].get((cell, table)) for table in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        columns = " | ".join("" if value is None else f"{value:.1f}" for value in tables)
        lines.append(f"| {cell} | {count} | {median:.1f} | {columns} |")
    others = sorted({table for _, table in breakdown["tables"]} -
                    {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    if others:
        lines += ["", "Other tables: " + ", ".join(others) + "."]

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
    return "\n".join(lines) + "\n"
