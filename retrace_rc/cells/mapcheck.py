import json
import os
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

TOP = "mapcheck"
TIMEOUT_S = 600  # kills a hung Yosys only
SHORT_TMP = Path("/tmp")

SCRIPT = "mapcheck.ys"
LOG = "mapcheck.yosys.log"
GENERIC = "generic.json"
NETLIST = "netlist.json"
STAT = "stat.json"


class MapError(Exception):
    pass


class MappingMiss(MapError):
    """The library was read, and the design does not map onto it without a warning."""


def mapcheck(liberty: Path, design: Path, work_dir: Path) -> dict:
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    work_dir = Path(work_dir).resolve()

    # INPUTS
    for role, path in (("library", liberty), ("design", design)):
        if not path.is_file():
            raise MapError(f"{role} {path} does not exist")
        if '"' in str(path):
            raise MapError(f"{role} path {path} holds a double quote, which a Yosys script cannot carry")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MapError("yosys is not on PATH")

    work_dir.mkdir(parents=True, exist_ok=True)
    for name in (LOG, GENERIC, NETLIST, STAT):
        (work_dir / name).unlink(missing_ok=True)
    (work_dir / SCRIPT).write_text(_script(liberty, design))

    # SYNTHESIS
    complaint = _run_yosys(yosys, work_dir)
    if complaint is not None:
        headline = next((line for line in complaint.splitlines() if line.startswith("ERROR")),
                        complaint.splitlines()[0])
        if not (work_dir / GENERIC).is_file():
            raise MapError(f"Yosys stopped on {liberty} with {design}: {headline}\n{complaint}")

        # Yosys reads a file with no library group as a library of no cells and stops only in abc.
        generic = _read_json(work_dir / GENERIC)
        if not _library_cells(generic):
            raise MapError(f"Yosys read no cells from {liberty}\n{complaint}")
        message = f"Yosys stopped or warned on {liberty} with {design}: {headline}\n{complaint}"
        if not (work_dir / NETLIST).is_file():
            message += "\ncells left unmapped: " + _listing(_top_cells(generic))
        raise MappingMiss(message)

    # CHECKS
    netlist = _read_json(work_dir / NETLIST)
    library_cells = _library_cells(netlist)
    if not library_cells:
        raise MapError(f"Yosys read no cells from {liberty}")
    counts = _top_cells(netlist)
    if not counts:
        raise MapError(f"{design.name} mapped to no cells, so the mapping was not exercised")
    unmapped = {cell: count for cell, count in counts.items() if cell not in library_cells}
    if unmapped:
        raise MappingMiss(f"unmapped cells of {TOP}, not in {liberty}: " + _listing(unmapped))

    stat_counts = _stat_counts(_read_json(work_dir / STAT))
    if stat_counts != counts:
        raise MapError(f"stat counts {stat_counts} differ from the netlist's {counts}")
    return dict(sorted(counts.items()))


def _script(liberty: Path, design: Path) -> str:
    return "\n".join([
        f'read_liberty -lib "{liberty}"',
        f'read_verilog "{design}"',
        f"synth -top {TOP} -flatten",
        f"write_json {GENERIC}",
        f'dfflibmap -liberty "{liberty}"',
        f'abc -liberty "{liberty}"',
        "opt_clean",
        f"write_json {NETLIST}",
        f'tee -q -o {STAT} stat -json -liberty "{liberty}"',
        "",
    ])


def _run_yosys(yosys: str, work_dir: Path) -> str | None:
    # Yosys's abc can hang under a long TMPDIR, so each run gets its own short
    # folder under /tmp. It is removed afterwards with whatever a failed abc left.
    temp = tempfile.mkdtemp(prefix="mapcheck-", dir=SHORT_TMP)
    environment = dict(os.environ, TMPDIR=temp)
    try:
        process = subprocess.Popen(
            [yosys, "-q", "-l", LOG, "-s", SCRIPT],
            cwd=work_dir, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            start_new_session=True,
        )
        try:
            stdout, stderr = process.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise MapError(f"Yosys hung for {TIMEOUT_S} s in {work_dir} and was killed")
    finally:
        shutil.rmtree(temp, ignore_errors=True)

    text = (stdout + stderr).strip()
    if process.returncode != 0:
        return text or f"exit status {process.returncode} with no message"

    # Any warning fails the check, because it shows the library or design was
    # read differently from how it was written.
    warnings = [line for line in text.splitlines() if line.strip()]
    if warnings:
        return "\n".join(warnings)
    return None


def _read_json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise MapError(f"Yosys wrote no {path.name} in {path.parent}") from None
    except json.JSONDecodeError as error:
        raise MapError(f"{path} is not valid JSON: {error}") from None


def _library_cells(netlist: dict) -> set[str]:
    cells = set()
    for name, module in netlist.get("modules", {}).items():
        flag = str(module.get("attributes", {}).get("blackbox", "0"))
        if flag.strip("0"):
            cells.add(name)
    return cells


def _top_cells(netlist: dict) -> dict[str, int]:
    module = netlist.get("modules", {}).get(TOP)
    if module is None:
        raise MapError(f"the Yosys netlist has no module {TOP}")
    return dict(Counter(cell["type"] for cell in module.get("cells", {}).values()))


def _stat_counts(stat: dict) -> dict[str, int]:
    module = stat.get("modules", {}).get("\\" + TOP)
    if module is None or "num_cells_by_type" not in module:
        raise MapError(f"the Yosys stat report has no cell counts for {TOP}")
    return {cell.lstrip("\\"): int(count) for cell, count in module["num_cells_by_type"].items()}


def _listing(counts: dict[str, int]) -> str:
    return ", ".join(f"{cell} ({count})" for cell, count in sorted(counts.items()))
