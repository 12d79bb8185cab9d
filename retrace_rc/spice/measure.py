import re
from collections import Counter

PARSER_VERSION = "2"


class MeasureError(Exception):
    pass


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
POINT = re.compile(r"point(?:\s|$)")
ERROR = re.compile(r"\berrors?\b", re.IGNORECASE)
TITLE = re.compile(r"Circuit: ")
MEASURE_ERROR = re.compile(r"Error: measure\s+(\S+)\s.*")
VARIABLE_ERROR = re.compile(r"Error: &(\S+): no such variable\.")
MEASURE_FAILED = re.compile(r"meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!")
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)
# the control language takes < and > as redirection, and a file it cannot open is no error of its own
NO_FILE = re.compile(r"No such file or directory")


def _point(line: str, number: int) -> dict[str, float | None]:
    pairs = line.split()[1:]
    if not pairs:
        raise MeasureError(f"point line {number} holds no values: {line!r}")

    point: dict[str, float | None] = {}
    for pair in pairs:
        name, equals, value = pair.partition("=")
        if not equals or not NAME.fullmatch(name):
            raise MeasureError(f"point line {number}: {pair!r} is not name=value")
        if name in point:
            raise MeasureError(f"point line {number}: {name} given twice")
        if value == "":
            point[name] = None
        elif NUMBER.fullmatch(value):
            point[name] = float(value)
        else:
            raise MeasureError(f"point line {number}: {name}={value!r} is not a number")
    return point


def parse_points(log_text: str, may_fail: frozenset[str]) -> list[dict[str, float | None]]:
    listed = {name.lower() for name in may_fail}
    points = []
    failed = Counter()

    # LINES
    for number, raw in enumerate(log_text.splitlines(), start=1):
        line = raw.strip()
        if POINT.match(line):
            points.append(_point(line, number))
            continue

        if ABORTED.search(line):
            raise MeasureError(f"line {number}: simulation aborted: {line!r}")

        if NO_FILE.search(line):
            raise MeasureError(f"line {number}: ngspice could not open a file: {line!r}")

        match = MEASURE_FAILED.fullmatch(line)
        if match:
            name = match.group(1).lower()
            if name not in listed:
                raise MeasureError(f"line {number}: measure {name} failed and is not allowed to: {line!r}")
            failed[name] += 1
            continue

        # ngspice writes ERROR, Error and error in many forms, so any of them counts here.
        if ERROR.search(line) and not TITLE.match(line):
            match = MEASURE_ERROR.fullmatch(line) or VARIABLE_ERROR.fullmatch(line)
            if not match:
                raise MeasureError(f"line {number} is an error of no listed measure: {line!r}")
            name = match.group(1).lower()
            if name not in listed:
                raise MeasureError(f"line {number}: measure {name} failed and is not allowed to: {line!r}")

    if not points:
        raise MeasureError("no point line in the log")

    # EMPTY VALUES
    empty = Counter()
    for index, point in enumerate(points):
        for name, value in point.items():
            if value is None:
                if name.lower() not in listed:
                    raise MeasureError(f"point {index}: {name} is empty and not allowed to fail")
                empty[name.lower()] += 1

    # A measure that fails again in the same plot keeps its earlier value, and a misspelt echo name
    # leaves an empty value with no failed measure, so every empty value must match one failure.
    for name in sorted(set(failed) | set(empty)):
        if failed[name] != empty[name]:
            raise MeasureError(
                f"measure {name} failed {failed[name]} times but is empty in {empty[name]} points")
    return points
