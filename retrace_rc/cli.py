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


def _cells(text, default):
    return [cell for cell in text.split(",") if cell] if text else list(default)


def _pool(args):
    from retrace_rc.spice.pool import Pool

    build = project.build_dir()
    return Pool(build / "cache", build / "runs", jobs=args.jobs)


# EXTRACT
def cmd_extract(args):
    from retrace_rc.cells import catalogue
    from retrace_rc.cells.extract import extract_all

    cells = _cells(args.cells, catalogue.CATALOGUE)
    out = Path(args.out)
    started = time.monotonic()
    extract_all(cells, out, recipes=tuple(args.recipes.split(",")), jobs=args.jobs)
    print(f"extracted {len(cells)} cells into {out} in {time.monotonic() - started:.1f} s")


# CHARACTERIZE
def cmd_characterize(args):
    from retrace_rc.cells import catalogue
    from retrace_rc.cells.characterize import characterize
    from retrace_rc.cells.liberty import write_fragment

    cells = _cells(args.cells, catalogue.CHARACTERISED)
    out = Path(args.out or f"lib/{args.corner}")
    started = time.monotonic()
    runs = characterize(cells, args.corner, _pool(args), Path(args.extracted))
    wall = time.monotonic() - started

    out.mkdir(parents=True, exist_ok=True)
    summary = {"corner": args.corner, "wall_seconds": wall, "jobs": args.jobs or os.cpu_count(), "cells": []}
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
    from retrace_rc.cells.merge import merge

    this_corner = corner(args.corner)
    header = load_header(kit.shipped_lib(this_corner.shipped_lib))
    fragments = sorted(Path(args.fragments or f"lib/{args.corner}").glob("*.lib"))
    if not fragments:
        raise SystemExit(f"no fragments in {args.fragments or f'lib/{args.corner}'}")
    build = project.build_dir()
    release = Path(args.out or build / "lib" / args.corner / f"retrace_{args.corner}.lib")
    working = Path(args.work or build / "work" / args.corner / f"retrace_{args.corner}_work.lib")
    passing = merge(args.corner, header, fragments, release, f"retrace_{args.corner}", include_misses=False)
    merge(args.corner, header, fragments, working, f"retrace_{args.corner}_work", include_misses=True)
    print(f"{release}: {len(passing)} of {len(fragments)} cells")
    verdicts = {kit.full_name(fragment.stem): read_fragment_verdict(fragment) for fragment in fragments}
    misses = {cell: verdict for cell, verdict in verdicts.items() if verdict != "pass"}
    print(f"{working}: {len(fragments)} cells, {len(misses)} of them left out of the release library")
    for cell, verdict in misses.items():
        print(f"  {cell}: {verdict}")

    # the committed fragments and the pending list must agree on every left-out cell
    if args.fragments is None:
        problems = pending.cell_row_problems(pending.read(project.root() / "signoff" / "pending"), verdicts,
                                             args.corner)
        for problem in problems:
            print(f"FAIL: signoff/pending: {problem}")
        if problems:
            raise SystemExit(1)


# MAPCHECK
def cmd_mapcheck(args):
    from retrace_rc.cells.mapcheck import mapcheck

    counts = mapcheck(Path(args.lib), Path(args.design), project.build_dir() / "mapcheck")
    for name, count in sorted(counts.items()):
        print(f"{name:<32} {count}")


# REPORT
def cmd_report(args):
    from retrace_rc.cells.report import characterisation_report

    build = project.build_dir()
    text = characterisation_report(
        args.corner, Path(args.summary or build / "characterise" / args.corner / "summary.json"),
        build / "signoff" / "retrace", args.signoff_seconds, args.command, _commit())
    out = Path(args.out or f"reports/characterisation_{args.corner}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)


# WIRES
def cmd_wires(args):
    from retrace_rc.wires.paper import load_tables
    from retrace_rc.wires.report import plots, wires_report
    from retrace_rc.wires.studies import failed, run_all

    started = time.monotonic()
    results = run_all(_pool(args))
    table_1, table_2 = load_tables(project.root() / "tests" / "fixtures" / "d2m_tables.txt")
    text = wires_report(results, table_1, table_2, args.command, _commit())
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


def _commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=project.root()).stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="retrace-rc")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract kit cells from their Magic layouts")
    extract.add_argument("--cells", help="comma-separated short names (default: every catalogue cell)")
    extract.add_argument("--out", default="build/extracted")
    extract.add_argument("--recipes", default="c,rc")
    extract.add_argument("--jobs", type=int)
    extract.set_defaults(run=cmd_extract)

    characterise = commands.add_parser("characterize", help="characterise cells into Liberty fragments")
    characterise.add_argument("--corner", default="tt")
    characterise.add_argument("--cells", help="comma-separated short names (default: every characterised cell)")
    characterise.add_argument("--extracted", default="build/extracted")
    characterise.add_argument("--out", help="fragment folder (default lib/CORNER)")
    characterise.add_argument("--summary", help="summary JSON (default build/characterise/CORNER/summary.json)")
    characterise.add_argument("--jobs", type=int)
    characterise.set_defaults(run=cmd_characterize)

    merge = commands.add_parser("merge", help="join fragments and the header into libraries")
    merge.add_argument("--corner", default="tt")
    merge.add_argument("--fragments", help="fragment folder (default lib/CORNER)")
    merge.add_argument("--out", help="release library (default build/lib/CORNER/retrace_CORNER.lib)")
    merge.add_argument("--work", help="working library with misses (default build/work/CORNER/retrace_CORNER_work.lib)")
    merge.set_defaults(run=cmd_merge)

    mapping = commands.add_parser("mapcheck", help="map the small RTL design with a library")
    mapping.add_argument("--lib", default="build/lib/tt/retrace_tt.lib")
    mapping.add_argument("--design", default="designs/mapcheck/mapcheck.v")
    mapping.set_defaults(run=cmd_mapcheck)

    report = commands.add_parser("report", help="write the characterisation report of a corner")
    report.add_argument("--corner", default="tt")
    report.add_argument("--summary", help="summary JSON (default build/characterise/CORNER/summary.json)")
    report.add_argument("--signoff-seconds", type=float, required=True)
    report.add_argument("--command", default="make libs")
    report.add_argument("--out", help="default reports/characterisation_CORNER.md")
    report.set_defaults(run=cmd_report)

    wires = commands.add_parser("wires", help="wire metric gates and studies, and reports/wires.md")
    wires.add_argument("--jobs", type=int)
    wires.add_argument("--out", default="reports/wires.md")
    wires.add_argument("--command", default="retrace-rc wires")
    wires.set_defaults(run=cmd_wires)

    args = parser.parse_args(argv)
    args.run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
