"""Adds back the ngspice seconds of decks that a resumed characterisation took from the cache.

A run that was stopped and started again reads the decks it had finished from the cache, and a cached deck counts
no seconds. This reads the progress lines ("deck NAME: 12.34 s" or "deck NAME: cached") of the runs in the order
they ran and gives every deck the seconds of the last run that simulated it, which is the run whose result the
cache holds."""
import json
import re
import sys
from pathlib import Path

LINE = re.compile(r"^deck (\S+): (?:(\d+\.\d+) s|cached)$")


def deck_seconds(logs: list[Path]) -> dict[str, float]:
    seconds = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = LINE.match(line)
            if match and match.group(2):
                seconds[match.group(1)] = float(match.group(2))
    return seconds


def main(argv) -> int:
    *logs, last = [Path(path) for path in argv]
    seconds = deck_seconds(logs + [last])
    used = [LINE.match(line).group(1) for line in last.read_text().splitlines() if LINE.match(line)]
    missing = [name for name in used if name not in seconds]
    if missing:
        print(f"no seconds for {len(missing)} decks, the first {missing[0]}")
        return 1
    print(json.dumps({name: seconds[name] for name in used}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
