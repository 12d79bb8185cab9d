import re
import sys
from pathlib import Path

from retrace_rc.cells import catalogue, kit

# accuracy gates and checks that may never stand on the pending list; the two three-state checks stand in for
# signoff's arcs check on ebufn_4
ACCURACY = ("arcs", "reference", "closed_forms", "moments", "d2m_bound", "rc_runs", "path_arrival",
            "constraints_unseen", "three_state_tables", "three_state_disable")

TOOL = "tool:"                     # a row's reason when the sign-off command itself is at fault

_KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s:]+){1,2}$")


class PendingError(Exception):
    pass


def read(path: Path) -> list[tuple[str, str]]:
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if not _KEY.match(parts[0]) or len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: a row is a key NAME:CHECK[:ITEM] and a reason, not {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    found = []
    for key, reason in rows:
        words = set(re.split(r"[:/]", key))
        if words & set(ACCURACY):
            found.append((key, reason))
    return found


def tool_cells(rows, corner: str) -> dict[str, str]:
    """Cells kept out of the corner's release library because the sign-off command cannot judge them, by full
    name, each with its row's reason."""
    cells = {}
    for key, reason in rows:
        match = re.fullmatch(rf"retrace:liberty:(\w+)/{re.escape(corner)}/present", key)
        if match and reason.startswith(TOOL):
            cells[match.group(1)] = reason
    return cells


def cell_row_problems(rows, verdicts: dict, corner: str, cells=None) -> list[str]:
    """A cell left out of the release library must stand on the list, and a passing cell must not, unless its row
    says that the sign-off command cannot judge it. A cell whose own tables miss may not blame the command.

    A catalogue cell (or one of cells, by full name) that has no fragment is left out too.
    """
    keys = {key for key, _ in rows}
    blamed = tool_cells(rows, corner)
    expected = [kit.full_name(cell) for cell in catalogue.CATALOGUE] if cells is None else list(cells)
    problems = []
    for cell in sorted(set(verdicts) | set(expected)):
        key = f"retrace:liberty:{cell}/{corner}/present"
        verdict = verdicts.get(cell)
        if verdict is None and key not in keys:
            problems.append(f"add the row {key} (the cell has no fragment)")
        elif verdict is not None and verdict != "pass" and key not in keys:
            problems.append(f"add the row {key} (the cell is left out: {verdict})")
        elif verdict is not None and verdict != "pass" and cell in blamed:
            problems.append(f"give the row {key} the cell's own miss, not a reason starting with {TOOL!r} "
                            f"({verdict})")
        elif verdict == "pass" and key in keys and cell not in blamed:
            problems.append(f"remove the row {key} (the cell passes)")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    rows = read(path)
    print(f"{path}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:<58} {reason}")
    forbidden = accuracy_rows(rows)
    for key, _ in forbidden:
        print(f"FAIL: {key} names an accuracy check, which may never be pending")
    return 1 if forbidden else 0


if __name__ == "__main__":
    sys.exit(main())


OWN_CHECKS = ("pin_capacitance", "max_capacitance", "three_state_tables", "three_state_disable")


def _row_problems(rows, misses: dict, checks, scope, gone: str) -> tuple[list[str], list[str]]:
    """Misses against the list. misses maps a key retrace_rc:CHECK:ITEM to its figures; each needs its row, and a
    row of one of the checks whose item starts with a name in scope needs its miss."""
    keys = {key for key, _ in rows}
    opened, problems = [], []
    for key, detail in sorted(misses.items()):
        if key.split(":")[1] in ACCURACY:
            problems.append(f"{key} misses ({detail}), and an accuracy check may never be pending")
        elif key in keys:
            opened.append(f"{key}: {detail}")
        else:
            problems.append(f"add the row {key} ({detail})")
    for key in sorted(keys):
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == "retrace_rc" and parts[1] in checks \
                and parts[2].split("/")[0] in scope and key not in misses:
            problems.append(f"remove the row {key} ({gone})")
    return opened, problems


def check_row_problems(rows, misses: dict, checked_cells) -> tuple[list[str], list[str]]:
    """Own-check misses, keyed retrace_rc:CHECK:CELL/PIN[/EDGE], of the cells checked in this run. Gives the open
    misses and the problems."""
    return _row_problems(rows, misses, OWN_CHECKS, set(checked_cells), "the check passes")


PATH_CHECKS = ("path_delay", "path_stages", "path_resolution", "path_stage_alone")


def paths_row_problems(rows, misses: dict, corner: str) -> tuple[list[str], list[str]]:
    """Path correlation misses of one corner, keyed retrace_rc:CHECK:CORNER/..."""
    return _row_problems(rows, misses, PATH_CHECKS, {corner}, "nothing misses")
