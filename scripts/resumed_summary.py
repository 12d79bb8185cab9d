"""Writes the characterisation summary of a run that was stopped and resumed from the cache, with the ngspice
seconds of every deck from the run that simulated it (see deck_seconds.py), by running the same characterisation
again from the cache."""
import argparse
import json
import sys
from pathlib import Path

from retrace_rc import project
from retrace_rc.cells.characterize import characterize
from retrace_rc.cells.liberty import write_fragment
from retrace_rc.spice.pool import Pool

sys.path.insert(0, str(Path(__file__).parent))
from deck_seconds import deck_seconds  # noqa: E402


class LoggedPool(Pool):
    def __init__(self, seconds, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.seconds = seconds

    def run(self, decks):
        results = super().run(decks)
        missing = [result.deck for result in results if not result.cached]
        if missing:
            raise SystemExit(f"{len(missing)} decks were not in the cache, the first {missing[0]}")
        for result in results:
            if result.deck not in self.seconds:
                raise SystemExit(f"no logged seconds for deck {result.deck}")
            result.seconds, result.cached = self.seconds[result.deck], False
        return results


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--summary", required=True, help="summary JSON of the last run, whose fields are kept")
    parser.add_argument("--out", required=True)
    parser.add_argument("--wall-seconds", type=float, required=True, help="wall time of the runs together")
    parser.add_argument("--resumed", required=True, help="one sentence on how the run was stopped and resumed")
    parser.add_argument("logs", nargs="+", help="progress logs of the runs, in the order they ran")
    args = parser.parse_args()

    seconds = deck_seconds([Path(path) for path in args.logs])
    build = project.build_dir()
    pool = LoggedPool(seconds, build / "cache", build / "runs", jobs=1)
    runs = characterize(args.cells.split(","), args.corner, pool, build / "extracted", progress=lambda text: None)
    last = json.loads(Path(args.summary).read_text())
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cells = []
    for run in runs:
        write_fragment(run.model(), run.header, out / f"{run.cell}.lib", generator="retrace-rc characterize")
        row = {**run.summary(), "verdict": run.model()["verdict"], "wall_seconds": args.wall_seconds}
        cells.append(row)
    summary = {**last, "wall_seconds": args.wall_seconds, "resumed": args.resumed, "cells": cells}
    (out / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
