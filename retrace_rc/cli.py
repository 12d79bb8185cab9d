import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from retrace_rc import pending, project

# OpenBLAS threads on small eigenproblems cost ten times their work here, and the pool runs a process a core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


EXTRACTED = "build/extracted"
RELEASE_TT = "build/lib/tt/retrace_tt.lib"


# Errors a user can cause, by module, that end a command with one line and exit status 2. They are looked up
# only when an error is raised, so the lazy imports of the commands stay lazy, and a module that was never
# imported cannot have raised one.
USER_ERRORS = (
    ("retrace_rc.project", "ProjectError"),
    ("retrace_rc.pending", "PendingError"),
    ("retrace_rc.cells.catalogue", "CatalogueError"),
    ("retrace_rc.cells.kit", "KitError"),
    ("retrace_rc.cells.header", "HeaderError"),
    ("retrace_rc.cells.liberty", "LibertyError"),
    ("retrace_rc.cells.extract", "ExtractionError"),
    ("retrace_rc.cells.characterize", "CharacterisationError"),
    ("retrace_rc.cells.merge", "MergeError"),
    ("retrace_rc.cells.constraints", "ConstraintError"),
    ("retrace_rc.cells.mapcheck", "MapError"),
    ("retrace_rc.cells.report", "ReportError"),
    ("retrace_rc.spice.cache", "CacheError"),
    ("retrace_rc.spice.pool", "SimulationError"),
    ("retrace_rc.wires.paper", "PaperTableError"),
    ("retrace_rc.paths.sta", "StaError"),
    ("retrace_rc.paths.sdc", "SdcError"),
    ("retrace_rc.paths.cells", "CellsError"),
    ("retrace_rc.cells.kit_models", "KitModelsError"),
)


def _user_errors():
    return tuple(getattr(sys.modules[module], name) for module, name in USER_ERRORS if module in sys.modules)


def _jobs(text):
    try:
        jobs = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if jobs < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {jobs}")
    return jobs


def _cells(text, default):
    from retrace_rc.cells import catalogue, kit

    cells = [cell for cell in text.split(",") if cell] if text else list(default)
    for cell in cells:
        catalogue.spec(kit.short_name(cell))
    return cells


def _made_by(path, what: str, command: str) -> Path:
    """A missing input stops the command with the command that writes it."""
    path = Path(path)
    if not path.exists():
        raise project.ProjectError(f"no {what} at {path}; run {command} first")
    return path


def _fragments(args) -> Path:
    if args.fragments:
        return _made_by(args.fragments, "fragment folder",
                        f"retrace-rc characterize --corner {args.corner} --out {args.fragments}")
    return _made_by(f"lib/{args.corner}", "fragment folder", f"retrace-rc characterize --corner {args.corner}")


def _extracted(args) -> Path:
    return _made_by(args.extracted, "extracted netlist folder",
                    "retrace-rc extract" + ("" if args.extracted == EXTRACTED else f" --out {args.extracted}"))


def _working_library(corner_name: str) -> Path:
    return _made_by(project.build_dir() / "work" / corner_name / f"retrace_{corner_name}_work.lib",
                    "working library", f"retrace-rc merge --corner {corner_name}")


def _datapath_spef(corner_name: str) -> Path:
    corner_flag = "" if corner_name == "tt" else f" --corner {corner_name}"
    return _made_by(project.build_dir() / "spef" / "datapath_mapped" / f"datapath_{corner_name}.spef",
                    "datapath SPEF", f"retrace-rc spef --netlist designs/datapath/datapath_mapped.v{corner_flag} "
                                     "--out build/spef/datapath_mapped")


def _known_corners(args):
    # an unknown corner is named before any file is looked for
    from retrace_rc.cells.characterize import corner

    given = getattr(args, "corner", None)
    for name in [given] if isinstance(given, str) else given or []:
        corner(name)


def _pool(args):
    from retrace_rc.spice.pool import Pool

    build = project.build_dir()
    cache = getattr(args, "cache", None)
    return Pool(Path(cache) if cache else build / "cache", build / "runs", jobs=args.jobs)


# EXTRACT
def cmd_extract(args):
    from retrace_rc.cells import catalogue
    from retrace_rc.cells.extract import extract_all

    cells = _cells(args.cells, catalogue.CATALOGUE)
    out = Path(args.out)
    started = time.monotonic()
    extract_all(cells, out, recipes=tuple(args.recipes.split(",")), jobs=args.jobs)
    print(f"extracted {len(cells)} cells into {out} in {time.monotonic() - started:.1f} s")


# MODELS
def cmd_models(args):
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.models import ensure_corner_models

    path = ensure_corner_models(corner(args.corner).process)
    print(f"wrote {path}")


# CHARACTERIZE
def cmd_characterize(args):
    from retrace_rc.cells import catalogue
    from retrace_rc.cells.characterize import characterize
    from retrace_rc.cells.liberty import write_fragment

    cells = _cells(args.cells, catalogue.CHARACTERISED)
    out = Path(args.out or f"lib/{args.corner}")
    commit = _commit()
    started = time.monotonic()
    runs = characterize(cells, args.corner, _pool(args), Path(args.extracted))
    wall = time.monotonic() - started

    out.mkdir(parents=True, exist_ok=True)
    summary = {"corner": args.corner, "command": args.command_line, "commit": commit, "wall_seconds": wall,
               "jobs": args.jobs or os.cpu_count(), "cells": []}
    for run in runs:
        write_fragment(run.model(), run.header, out / f"{run.cell}.lib", generator="retrace-rc characterize")
        summary["cells"].append({**run.summary(), "verdict": run.model()["verdict"]})
    summary_path = Path(args.summary or project.build_dir() / "characterise" / args.corner / "summary.json")
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary, indent=2) + "\n")

    print(f"{'cell':<10} {'decks':>5} {'transients':>10} {'ngspice s':>9} {'rounds':>6}  verdict")
    for row in summary["cells"]:
        print(f"{row['cell']:<10} {row['decks']:>5} {row['transients']:>10} {row['seconds']:>9.1f} "
              f"{row['rounds']:>6}  {row['verdict']}")
    print(f"wall time {wall:.1f} s")


# MERGE
def cmd_merge(args):
    from retrace_rc.cells import kit
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.header import load_header
    from retrace_rc.cells.liberty import read_fragment_verdict
    from retrace_rc.cells.merge import MergeError, merge

    this_corner = corner(args.corner)
    folder = _fragments(args)
    fragments = sorted(folder.glob("*.lib"))
    if not fragments:
        raise MergeError(f"no fragments (*.lib) in {folder}")
    header = load_header(kit.shipped_lib(this_corner.shipped_lib))
    build = project.build_dir()
    release = Path(args.out or build / "lib" / args.corner / f"retrace_{args.corner}.lib")
    working = Path(args.work or build / "work" / args.corner / f"retrace_{args.corner}_work.lib")
    # a cell that the sign-off command cannot judge stays out of the release library while its row stands
    listing = Path(args.pending) if args.pending is not None else project.root() / "signoff" / "pending"
    rows = pending.read(listing)
    blamed = pending.tool_cells(rows, args.corner)
    released = [fragment for fragment in fragments if kit.full_name(fragment.stem) not in blamed]
    passing = merge(args.corner, header, released, release, f"retrace_{args.corner}", include_misses=False)
    merge(args.corner, header, fragments, working, f"retrace_{args.corner}_work", include_misses=True)
    print(f"{release}: {len(passing)} of {len(fragments)} cells")
    verdicts = {kit.full_name(fragment.stem): read_fragment_verdict(fragment) for fragment in fragments}
    left_out = {cell: verdict for cell, verdict in verdicts.items() if verdict != "pass"}
    left_out.update({cell: blamed[cell] for cell in verdicts if cell in blamed and verdicts[cell] == "pass"})
    print(f"{working}: {len(fragments)} cells, {len(left_out)} of them left out of the release library")
    for cell, reason in left_out.items():
        print(f"  {cell}: {reason}")

    # committed constraint groups need a passing held-out check of the fragments as they stand
    if args.fragments is None:
        from retrace_rc.cells.constraints import unchecked

        problems = unchecked(fragments, build / "constraints" / args.corner / "constraints.json")
        for problem in problems:
            print(f"FAIL: {problem}")
        if problems:
            print(f"retrace-rc constraints --corner {args.corner} runs the held-out check")
            raise SystemExit(1)

    # Every catalogue cell left out of the release library, by a miss or for want of a fragment, needs its row
    # on the pending list. The committed fragments are checked against signoff/pending, and another folder
    # only against a list given with --pending.
    if args.pending is not None or args.fragments is None:
        problems = pending.cell_row_problems(rows, verdicts, args.corner)
        for problem in problems:
            print(f"FAIL: {args.pending or 'signoff/pending'}: {problem}")
        if problems:
            raise SystemExit(1)


# MAPCHECK
def cmd_mapcheck(args):
    from retrace_rc.cells.mapcheck import MappingMiss, mapcheck

    library = Path(args.lib)
    if args.lib == RELEASE_TT:
        library = _made_by(library, "release library", "retrace-rc merge --corner tt")
    try:
        counts = mapcheck(library, Path(args.design), project.build_dir() / "mapcheck")
    except MappingMiss as miss:
        headline, *lines = str(miss).splitlines()
        print(f"FAIL: mapcheck: {headline}")
        for line in lines[:20]:
            print(f"  {line}")
        raise SystemExit(1) from None
    for name, count in sorted(counts.items()):
        print(f"{name:<32} {count}")


# OWN CHECKS
def cmd_check(args):
    import dataclasses

    from retrace_rc.cells import catalogue
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.checks import any_missed, check_cells, format_table
    from retrace_rc.cells.three_state_checks import misses as three_state_misses

    corner(args.corner)
    cells = _cells(args.cells, catalogue.CHARACTERISED)
    fragments = _fragments(args)
    _extracted(args)
    work = project.build_dir() / "checks" / args.corner
    commit = _commit()
    started = time.monotonic()
    results = check_cells(cells, args.corner, fragments, Path(args.extracted), work, args.jobs or os.cpu_count())
    wall = time.monotonic() - started

    table = format_table(results)
    out = Path(args.out or work / "checks.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    record = {"command": args.command_line, "commit": commit, "corner": args.corner, "fragments": str(fragments),
              "wall_seconds": wall, "jobs": args.jobs or os.cpu_count(), "table": table,
              "cells": [dataclasses.asdict(result) for result in results]}
    out.write_text(json.dumps(record, indent=2, default=str) + "\n")
    print(table)
    print(f"wall time {wall:.1f} s, {sum(result.decks for result in results)} decks")

    # A check that could not run always fails; a measured miss may stand on the pending list by name.
    failed = [f"{result.cell}: {error}" for result in results for error in result.errors]
    misses = {}
    for result in results:
        for entry in result.pins:
            for edge, error in (("rise", entry.rise_error_pct), ("fall", entry.fall_error_pct)):
                if abs(error) > entry.bound_pct:
                    misses[f"retrace_rc:pin_capacitance:{result.cell}/{entry.pin}/{edge}"] = (
                        f"second method {error:+.2f}%, bound {entry.bound_pct:g}%")
            if abs(entry.split_error_pct) > entry.bound_pct:
                misses[f"retrace_rc:pin_capacitance:{result.cell}/{entry.pin}/split"] = (
                    f"rise less fall {entry.split_error_pct:+.2f}% of the written mean from the second method's, "
                    f"bound {entry.bound_pct:g}%")
        for entry in result.outputs:
            if not entry.passed:
                low, high = entry.band_s
                misses[f"retrace_rc:max_capacitance:{result.cell}/{entry.pin}"] = (
                    f"{entry.worst_transition_s * 1e9:.4f} ns at max_capacitance, band {low * 1e9:.4f} to "
                    f"{high * 1e9:.4f} ns")
        misses.update(three_state_misses(result))
    pending_path = Path(args.pending or project.root() / "signoff" / "pending")
    opened, problems = pending.check_row_problems(pending.read(pending_path), misses,
                                                  {result.cell for result in results})
    for line in opened:
        print(f"open: {line}")
    for line in failed:
        print(f"FAIL: {line}")
    for line in problems:
        print(f"FAIL: {pending_path}: {line}")
    if failed or problems or any_missed(results) and not misses:
        raise SystemExit(1)
    print(f"own checks: {'open, ' + str(len(opened)) + ' on the pending list' if opened else 'pass'}")


# CONSTRAINTS AT HELD-OUT POINTS
def cmd_constraints(args):
    import dataclasses

    from retrace_rc.cells import kit
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.constraints import CHECK, check_fragments, format_table, fresh_pool
    from retrace_rc.cells.header import load_header

    this_corner = corner(args.corner)
    folder = _fragments(args)
    _extracted(args)
    fragments = sorted(folder.glob("*.lib"))
    header = load_header(kit.shipped_lib(this_corner.shipped_lib))
    build = project.build_dir()
    started = time.monotonic()
    results = check_fragments(fragments, args.corner, Path(args.extracted), header.time_unit_s, project.bounds(),
                              fresh_pool(build / "runs", args.jobs or os.cpu_count()))
    wall = time.monotonic() - started

    table = format_table(results)
    out = Path(args.out or build / "constraints" / args.corner / "constraints.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    record = {"command": args.command_line, "commit": _commit(), "corner": args.corner, "fragments": str(folder),
              "wall_seconds": wall, "jobs": args.jobs or os.cpu_count(), "table": table,
              "cells": [dataclasses.asdict(result) for result in results]}
    out.write_text(json.dumps(record, indent=2, default=str) + "\n")
    print(table)
    groups = sum(result.groups for result in results)
    print(f"wall time {wall:.1f} s, {sum(result.searches for result in results)} searches, "
          f"{sum(result.seconds for result in results):.1f} ngspice s, {groups} constraint groups")

    # a group that the check did not reach fails like a miss, and this gate never stands on the pending list
    failed = [f"{result.cell}: {error}" for result in results for error in result.errors]
    failed += [f"{result.cell}: {result.groups - len(result.checked)} of {result.groups} constraint groups not "
               f"checked" for result in results if len(result.checked) != result.groups]
    failed += [f"{point.table} at {point.related_slew_s * 1e12:.1f} ps"
               + ("" if point.constrained_slew_s is None else f" and {point.constrained_slew_s * 1e12:.1f} ps")
               + f": {point.error_s * 1e12:+.2f} ps, allowed {point.allowed_s * 1e12:.2f} ps"
               for result in results for point in result.points if not point.passed]
    for line in failed:
        print(f"FAIL: {CHECK}: {line}")
    if failed:
        raise SystemExit(1)
    print(f"{CHECK}: pass" if groups else f"{CHECK}: no committed fragment holds a constraint group")


# REPORT
def cmd_report(args):
    from retrace_rc.cells.report import characterisation_report

    build = project.build_dir()
    summaries = [Path(path) for path in args.summary] or [
        _made_by(build / "characterise" / args.corner / "summary.json", "characterisation summary",
                 f"retrace-rc characterize --corner {args.corner}")]
    checks = Path(args.checks) if args.checks else _made_by(
        build / "checks" / args.corner / "checks.json", "own check results", f"retrace-rc check --corner {args.corner}")
    for name in ("report.json", f"models/reference.{args.corner}.csv"):
        _made_by(build / "signoff" / "retrace" / name, "signoff result", "signoff run signoff/retrace.toml")

    # The default held-out record is read only when it exists, to allow a report before the constraints command
    # has run. A record named on the command line must exist.
    held_out = build / "constraints" / args.corner / "constraints.json"
    constraints = Path(args.constraints) if args.constraints else held_out if held_out.is_file() else None
    if constraints is None:
        print(f"no held-out constraint results at {held_out}, so the report has no held-out section", file=sys.stderr)

    text = characterisation_report(
        args.corner, summaries, build / "signoff" / "retrace", args.signoff_seconds, checks, constraints)
    out = Path(args.out or f"reports/characterisation_{args.corner}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)


# WIRES
def cmd_wires(args):
    from retrace_rc.design.trees import design_trees
    from retrace_rc.wires.paper import load_tables
    from retrace_rc.wires.report import plots, wires_report
    from retrace_rc.wires.studies import failed, run_all

    library = _working_library("tt")
    commit = _commit()
    started = time.monotonic()
    results = run_all(_pool(args), design_trees=design_trees(library_path=library))
    table_1, table_2 = load_tables(project.root() / "tests" / "fixtures" / "d2m_tables.txt")
    text = wires_report(results, table_1, table_2, args.command_line, commit)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for path in plots(results, project.build_dir() / "reports"):
        print(f"wrote {path}")
    print(f"wrote {out} in {time.monotonic() - started:.1f} s")

    misses = failed(results)
    for gate in misses:
        print(f"FAIL: {gate.name}: {gate.figure}")
        for line in gate.misses[:20]:
            print(f"  {line}")
    if misses:
        raise SystemExit(1)
    print("wire gates: pass")


# SPEF
def cmd_spef(args):
    from retrace_rc.design.spef import run

    if not args.lib:
        for corner_name in args.corner or ["tt"]:
            _working_library(corner_name)
    status = run(args)
    if status:
        raise SystemExit(status)


# STA
def cmd_sta(args):
    import csv

    from retrace_rc.cells import kit
    from retrace_rc.cells.characterize import corner
    from retrace_rc.paths.reports import ReportError
    from retrace_rc.paths.sta import CSV_FIELDS, paths_report, stage_kinds, time_design

    this_corner = corner(args.corner)
    build = project.build_dir()
    if args.liberty == "shipped":
        liberty = kit.shipped_lib(this_corner.shipped_lib)
    else:
        liberty = _working_library(args.corner)
    spef = Path(args.spef) if args.spef else _datapath_spef(args.corner)
    name = args.calculator + ("-shipped" if args.liberty == "shipped" else "")
    out = build / "sta" / args.corner / name
    commit = _commit()
    try:
        log, paths, rows = time_design(args.calculator, liberty, spef,
                                       project.bounds()["paths"]["worst_paths"],
                                       f"made by {args.command_line} at commit {commit}")
    except ReportError as error:
        print(f"sta: FAIL\n{error}")
        raise SystemExit(1) from None

    out.mkdir(parents=True, exist_ok=True)
    (out / "sta.log").write_text(log)
    with (out / "paths.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    kinds = stage_kinds(rows)

    print(f"{args.corner} {name}: {len(paths)} paths to {len({path.pins[-1].pin for path in paths})} endpoints, "
          f"rows in {out / 'paths.csv'}")
    for number, path in enumerate(paths, 1):
        print(f"  {number:2d} {path.startpoint} -> {path.pins[-1].pin}: arrival {path.arrival_ns:.6f} ns, "
              f"slack {path.slack_ns:.6f} ns")
    for kind, count in kinds.items():
        print(f"  {count:4d} {kind}")
    if args.report:
        Path(args.report).write_text(paths_report(args.corner, name, args.command_line, commit, paths, kinds))
        print(f"wrote {args.report}")


def cmd_paths(args):
    import csv
    import dataclasses

    from retrace_rc.paths import correlate, flow
    from retrace_rc.paths.decks import DeckError
    from retrace_rc.paths.reports import ReportError
    from retrace_rc.paths.states import StateError
    from retrace_rc.paths.summary import write_report

    _working_library(args.corner)
    _datapath_spef(args.corner)
    _extracted(args)
    bounds = project.bounds()
    commit = _commit()
    report = Path(args.report or project.root() / "reports" / f"paths_{args.corner}.md")
    report.parent.mkdir(parents=True, exist_ok=True)
    try:
        correlation = flow.run_correlation(args.corner, _pool(args), Path(args.extracted),
                                           f"made by {args.command_line} at commit {commit}")
        listed = write_report(correlation, bounds, args.command_line, commit, report)
    except (ReportError, DeckError, StateError, correlate.CorrelationError) as error:
        print(f"paths: FAIL\n{error}")
        raise SystemExit(1) from None

    out = project.build_dir() / "paths" / args.corner
    out.mkdir(parents=True, exist_ok=True)
    (out / "sta.log").write_text(correlation.log)
    for deck in correlation.decks:
        (out / f"{deck.name}.sp").write_text(deck.text)
    rows = [dataclasses.asdict(row) for result in correlation.results for row in result.stages]
    with (out / "stages.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    bound = bounds["paths"]["arrival_error_pct"]
    for result in correlation.results:
        print(f"  {result.number:2d} {result.startpoint} -> {result.endpoint}: OpenSTA {result.sta_arrival_ns:.6f} ns, "
              f"ngspice {result.spice_arrival_ns:.6f} ns, {result.error_pct:+.2f}%")
    print(f"wrote {report}, stages in {out / 'stages.csv'}")
    failed = correlate.path_misses(correlation.results, bound)
    for result in failed:
        print(f"FAIL: path_arrival: path {result.number} ({result.startpoint} to {result.endpoint}) is off by "
              f"{result.error_pct:+.2f}%, bound {bound:g}%")

    # Stage misses, the resolution check and the stage alone may stand on the pending list by name.
    misses = flow.open_misses(correlation, bounds)
    opened, problems = pending.paths_row_problems(pending.read(project.root() / "signoff" / "pending"), misses,
                                                  args.corner)
    for line in opened:
        print(f"  open: {line}")
    for line in problems:
        print(f"FAIL: signoff/pending: {line}")
    worst = correlate.worst_path(correlation.results)
    print(f"path_arrival: {'FAIL' if failed else 'PASS'}, worst path {worst.number} at {worst.error_pct:+.2f}%; "
          f"{len(listed)} miss lines in the report, {len(opened)} pending rows open")
    if failed or problems:
        raise SystemExit(1)


def cmd_findings(args):
    from retrace_rc.cells import kit, kit_models
    from retrace_rc.cells.characterize import corner
    from retrace_rc.paths import correlate, findings, findings_report, flow
    from retrace_rc.paths.decks import DeckError
    from retrace_rc.paths.reports import ReportError
    from retrace_rc.paths.sta import CALCULATORS, sink_wires
    from retrace_rc.paths.states import StateError
    from retrace_rc.wires.conjecture import conjecture_section, search

    this_corner = corner(args.corner)
    liberty = _working_library(args.corner)
    spef = _datapath_spef(args.corner)
    _extracted(args)
    build = project.build_dir()
    reference_csv = _made_by(kit_models.reference_path(args.corner), "reference CSV of the kit's tables",
                             kit_models.SIGNOFF_COMMAND)
    kit_models.release_digest(kit_models.signoff_report_path(),
                              build / "lib" / args.corner / f"retrace_{args.corner}.lib")
    reference = kit_models.read_reference(reference_csv)
    agreements = kit_models.against_signoff(reference, kit_models.signoff_report_path(), args.corner)
    bounds = project.bounds()
    resolution = correlate.difference_resolution_ps(bounds["paths"]["crossing_resolution_ps"])
    commit = _commit()
    made_by = f"made by {args.command_line} at commit {commit}"
    report = Path(args.report or project.root() / "reports" / f"findings_{args.corner}.md")
    out = build / "findings" / args.corner
    out.mkdir(parents=True, exist_ok=True)
    pool = _pool(args)
    try:
        correlation = flow.run_correlation(args.corner, pool, Path(args.extracted), made_by)
        design = correlation.design
        sinks = findings.collect_sinks(correlation.results, design.spef, design.cells,
                                        design.sdc.output_load_pf)
        nets = {}
        for sink in sinks:
            nets.setdefault(sink.driver, [])
            if sink.pin not in nets[sink.driver]:
                nets[sink.driver].append(sink.pin)

        # OPENSTA RUNS
        runs = {}
        for calculator in CALCULATORS:
            log, runs[calculator] = sink_wires(calculator, liberty, spef, nets, header=made_by)
            (out / f"{calculator}.log").write_text(log)
        log, runs[findings.SHIPPED] = sink_wires("dmp_ceff_elmore", kit.shipped_lib(this_corner.shipped_lib), spef,
                                                 nets, header=made_by)
        (out / f"{findings.SHIPPED}.log").write_text(log)
        print(f"OpenSTA gave {len(sinks)} sinks of {len(nets)} drivers in {len(runs)} runs")

        compared = {column: findings.compare(sinks, column, figures, bounds) for column, figures in runs.items()}
        scores = findings.metric_scores(sinks, design.header, runs, flow.CALCULATOR, resolution)
        spans = findings.ramp_spans(sinks, design.header, runs[flow.CALCULATOR], resolution)
        replay = flow.replay_sink(design, correlation, pool, args.corner, bounds)
        conjecture = search()
    except (ReportError, DeckError, StateError, correlate.CorrelationError,
            findings.FindingsError) as error:
        print(f"findings: FAIL\n{error}")
        raise SystemExit(1) from None
    replay_reason = flow.replay_miss(replay)

    text = "\n".join([
        f"# Findings on OpenSTA at {args.corner}",
        "",
        f"Made by `{args.command_line}` at commit {commit}. OpenSTA timed the datapath on its SPEF with each delay "
        f"calculator ({', '.join(CALCULATORS)}) on our working library, and with dmp_ceff_elmore on the kit's "
        f"shipped Liberty (the {findings.SHIPPED} column). ngspice's figures come from the decks of the path "
        f"correlation, which simulate OpenSTA's {len(correlation.results)} worst paths with the extracted cells and "
        f"every path net's whole tree.",
        "",
        findings_report.wire_section(sinks, compared, bounds),
        findings_report.scores_section(scores, flow.CALCULATOR, spans),
        findings_report.checks_section(sinks, runs, flow.CALCULATOR, replay, replay_reason),
        findings_report.attribution_section(correlation, bounds),
        conjecture_section(conjecture),
        kit_models.kit_section(kit_models.summarise(reference), kit_models.SIGNOFF_COMMAND, commit, agreements),
    ]).rstrip() + "\n"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)

    for column, comparisons in compared.items():
        found = findings.counts(comparisons)
        print(f"  {column}: {found['finding']} findings, {found['agrees']} agree, {found['unresolved']} unresolved")
    print(f"wrote {report}, OpenSTA logs in {out}")
    failed = False
    for agreement in agreements:
        if not agreement.agrees:
            print(f"FAIL: kit median: signoff's {agreement.figure} {agreement.signoff_pct:.4f}% lies outside "
                  f"{agreement.low_pct:.4f}% to {agreement.high_pct:.4f}%, our median of its CSV")
            failed = True
    if replay_reason:
        print(f"FAIL: sink replay: {replay_reason}")
        failed = True
    if failed:
        raise SystemExit(1)
    print(f"sink replay: PASS, {replay.error_ps:+.3f} ps against {replay.limit_ps:.3f} ps allowed")


def _commit():
    """The commit a run starts from, and whether the tree differed from it. A file that git neither ignores nor
    holds counts as a change, because a run may have read it."""
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, cwd=project.root()).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if commit != "unknown" and git("status", "--porcelain"):
        commit += " with uncommitted changes"
    return commit


def _correlation_arguments(parser, report_help: str):
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=_jobs)
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--report", help=report_help)
    parser.add_argument("--cache", help="simulation cache folder (default build/cache); an empty one times every deck")


class _Parser(argparse.ArgumentParser):
    # one line for a wrong argument too, as for every other user error
    def error(self, message):
        self.exit(2, f"retrace-rc: error: {self.prog}: {message}\n")


def main(argv=None):
    parser = _Parser(prog="retrace-rc")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract kit cells from their Magic layouts")
    extract.add_argument("--cells", help="comma-separated short names (default: every catalogue cell)")
    extract.add_argument("--out", default=EXTRACTED)
    extract.add_argument("--recipes", default="c,rc")
    extract.add_argument("--jobs", type=_jobs)
    extract.set_defaults(run=cmd_extract)

    models = commands.add_parser("models", help="the corner's device-model include file from the kit's sections")
    models.add_argument("--corner", default="tt")
    models.set_defaults(run=cmd_models)

    characterise = commands.add_parser("characterize", help="characterise cells into Liberty fragments")
    characterise.add_argument("--corner", default="tt")
    characterise.add_argument("--cells", help="comma-separated short names (default: every characterised cell)")
    characterise.add_argument("--extracted", default=EXTRACTED)
    characterise.add_argument("--out", help="fragment folder (default lib/CORNER)")
    characterise.add_argument("--summary", help="summary JSON (default build/characterise/CORNER/summary.json)")
    characterise.add_argument("--jobs", type=_jobs)
    characterise.set_defaults(run=cmd_characterize)

    merge = commands.add_parser("merge", help="join fragments and the header into libraries")
    merge.add_argument("--corner", default="tt")
    merge.add_argument("--fragments", help="fragment folder (default lib/CORNER)")
    merge.add_argument("--out", help="release library (default build/lib/CORNER/retrace_CORNER.lib)")
    merge.add_argument("--work", help="working library with misses (default build/work/CORNER/retrace_CORNER_work.lib)")
    merge.add_argument("--pending", help="pending list whose 'tool:' rows keep cells out of the release library and "
                                         "against which the fragments are checked (default signoff/pending; the "
                                         "check is left out when --fragments is given without --pending)")
    merge.set_defaults(run=cmd_merge)

    mapping = commands.add_parser("mapcheck", help="map the small RTL design with a library")
    mapping.add_argument("--lib", default=RELEASE_TT)
    mapping.add_argument("--design", default=str(project.root() / "designs" / "mapcheck" / "mapcheck.v"))
    mapping.set_defaults(run=cmd_mapcheck)

    check = commands.add_parser("check", help="pin capacitance by a second method, max_capacitance at its limit, "
                                "and the three-state tables and disable")
    check.add_argument("--corner", default="tt")
    check.add_argument("--cells", help="comma-separated short names (default: every characterised cell)")
    check.add_argument("--fragments", help="fragment folder (default lib/CORNER)")
    check.add_argument("--extracted", default=EXTRACTED)
    check.add_argument("--out", help="results JSON (default build/checks/CORNER/checks.json)")
    check.add_argument("--pending", help="pending list that may name a miss (default signoff/pending)")
    check.add_argument("--jobs", type=_jobs)
    check.set_defaults(run=cmd_check)

    held_out = commands.add_parser("constraints", help="setup, hold and pulse-width tables at held-out points")
    held_out.add_argument("--corner", default="tt")
    held_out.add_argument("--fragments", help="fragment folder (default lib/CORNER)")
    held_out.add_argument("--extracted", default=EXTRACTED)
    held_out.add_argument("--out", help="results JSON (default build/constraints/CORNER/constraints.json)")
    held_out.add_argument("--jobs", type=_jobs)
    held_out.set_defaults(run=cmd_constraints)

    report = commands.add_parser("report", help="write the characterisation report of a corner")
    report.add_argument("--corner", default="tt")
    report.add_argument("--summary", action="append", default=[],
                        help="summary JSON of a run, once for each run (default build/characterise/CORNER/summary.json)")
    report.add_argument("--signoff-seconds", type=float, required=True)
    report.add_argument("--checks", help="own check results (default build/checks/CORNER/checks.json)")
    report.add_argument("--constraints", help="held-out constraint results "
                        "(default build/constraints/CORNER/constraints.json when it exists)")
    report.add_argument("--out", help="default reports/characterisation_CORNER.md")
    report.set_defaults(run=cmd_report)

    wires = commands.add_parser("wires", help="wire metric gates and studies, and reports/wires.md")
    wires.add_argument("--jobs", type=_jobs)
    wires.add_argument("--out", default="reports/wires.md")
    wires.set_defaults(run=cmd_wires)

    sta = commands.add_parser("sta", help="OpenSTA's worst paths of the datapath, with the delay calculation of "
                                          "every cell arc on them")
    sta.add_argument("--corner", default="tt")
    sta.add_argument("--calculator", default="dmp_ceff_elmore",
                     choices=("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima"))
    sta.add_argument("--liberty", default="ours", choices=("ours", "shipped"),
                     help="our working library of the corner, or the kit's shipped Liberty")
    sta.add_argument("--spef", help="default build/spef/datapath_mapped/datapath_CORNER.spef")
    sta.add_argument("--report", help="write the stage counts to this Markdown report")
    sta.set_defaults(run=cmd_sta)

    paths = commands.add_parser("paths", help="simulate OpenSTA's worst paths in ngspice, one deck a path, and "
                                              "write reports/paths_CORNER.md")
    _correlation_arguments(paths, "default reports/paths_CORNER.md; the histograms go beside it")
    paths.set_defaults(run=cmd_paths)

    findings = commands.add_parser("findings", help="OpenSTA's wire delays against the path decks' sinks for each "
                                                    "calculator and the shipped Liberty, metric scores, stage "
                                                    "attribution and the kit against our models; writes "
                                                    "reports/findings_CORNER.md")
    _correlation_arguments(findings, "default reports/findings_CORNER.md")
    findings.set_defaults(run=cmd_findings)

    from retrace_rc.design.spef import add_arguments as spef_arguments

    spef = commands.add_parser("spef", help="place, route and write the SPEF of a mapped netlist, and read it back")
    spef_arguments(spef)
    spef.set_defaults(run=cmd_spef)

    args = parser.parse_args(argv)
    args.command_line = " ".join(["retrace-rc", *(sys.argv[1:] if argv is None else argv)])
    try:
        _known_corners(args)
        args.run(args)
    except (*_user_errors(), OSError) as error:
        # Only the first line is shown, because a failed deck or a Yosys stop carries its log below it.
        lines = str(error).splitlines() or [type(error).__name__]
        print(f"retrace-rc: error: {lines[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
