import concurrent.futures
import logging
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
import time
from importlib import resources
from pathlib import Path
from string import Template
from typing import NoReturn

from .kit import KitError, LefCell, full_name, magicrc, read_lef_cell, short_name

MAGIC = "magic"
RECIPES = ("c", "rc")
TIMEOUT_S = 300.0  # safety only, a Magic run takes about a second
LOG_FLAGS = ("couldn't", "error")

log = logging.getLogger(__name__)


class ExtractionError(Exception):
    def __init__(self, cell: str, recipe: str, reason: str):
        super().__init__(f"{cell} ({recipe} extraction): {reason}")
        self.cell = cell
        self.recipe = recipe
        self.reason = reason

    def __reduce__(self):
        return type(self), (self.cell, self.recipe, self.reason)


# NETLIST READING

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1)) * SCALES[match.group(2).lower()] if match.group(2) else float(match.group(1))
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def _logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        else:
            lines.append((number, line))
    return lines


# CHECKS

def check_log(cell: str, recipe: str, log_text: str) -> None:
    for number, line in enumerate(log_text.splitlines(), 1):
        if any(flag in line.lower() for flag in LOG_FLAGS):
            raise ExtractionError(cell, recipe, f"Magic log line {number}: {line.strip()}")


def check_netlist(cell: str, recipe: str, netlist_text: str, lef_cell: LefCell, res_ext_written: bool) -> dict:
    def fail(reason: str) -> NoReturn:
        raise ExtractionError(cell, recipe, reason)

    try:
        lines = _logical_lines(netlist_text)
    except ValueError as error:
        fail(f"netlist: {error}")

    subckts: list[tuple[str, list[str]]] = []
    inside = False
    outside = 0
    devices = 0
    resistors: list[tuple[str, str]] = []
    capacitors = 0
    charged: set[str] = set()
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                fail(f"netlist line {number}: .subckt inside another .subckt")
            if len(words) < 2:
                fail(f"netlist line {number}: .subckt without a name")
            subckts.append((words[1], words[2:]))
            inside = True
        elif head == ".ends":
            if not inside:
                fail(f"netlist line {number}: .ends without .subckt")
            inside = False
        elif head == ".end" and not inside:
            continue
        elif not inside and head[0] in "xmdrc":
            outside += 1
        elif head[0] in "xmd" and len(words) >= 3:
            devices += 1
        elif head[0] in "rc" and len(words) >= 4:
            try:
                value = spice_number(words[3])
            except ValueError as error:
                fail(f"netlist line {number}: {error}")
            if head[0] == "r":
                if value <= 0:
                    fail(f"netlist line {number}: resistor of {words[3]} ohm")
                resistors.append((words[1], words[2]))
            else:
                if value < 0:
                    fail(f"netlist line {number}: negative capacitor {words[3]}")
                capacitors += 1
                if value > 0:
                    charged.update(words[1:3])
        else:
            fail(f"netlist line {number} not understood: {line}")
    if inside:
        fail("netlist ends inside a .subckt")

    # subckt and ports
    if not subckts:
        fail("netlist has no .subckt")
    if outside:
        fail(f"netlist has {outside} element lines outside the .subckt")
    if len(subckts) > 1:
        fail(f"netlist has {len(subckts)} .subckt, expected exactly one")
    name, ports = subckts[0]
    if name != lef_cell.name:
        fail(f".subckt is named {name}, expected {lef_cell.name}")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        fail(f"ports repeated in .subckt: {', '.join(repeated)}")
    pins = {pin.name for pin in lef_cell.pins}
    missing = sorted(pins - set(ports))
    extra = sorted(set(ports) - pins)
    if missing or extra:
        fail(f"ports differ from the LEF pins (missing: {', '.join(missing) or 'none'}; "
             f"not in LEF: {', '.join(extra) or 'none'})")
    if devices == 0:
        fail("netlist has no device")

    # parasitics on signal pins
    signal = [pin.name for pin in lef_cell.pins if pin.use == "signal"]
    bare = [pin for pin in signal if pin not in charged]
    if bare:
        fail(f"signal pins without a capacitor: {', '.join(bare)}")
    if recipe == "rc":
        if not res_ext_written:
            fail("extresist wrote no .res.ext file")
        wired = {node for pair in resistors for node in pair}
        bare = [pin for pin in signal if pin not in wired]
        if bare:
            fail(f"signal pins without a resistor: {', '.join(bare)}")
    return {"devices": devices, "resistors": len(resistors), "capacitors": capacitors}


# MAGIC RUN

def output_paths(cell: str, out_dir: Path, recipe: str) -> tuple[Path, Path]:
    stem = full_name(cell) if recipe == "c" else f"{full_name(cell)}.rc"
    return Path(out_dir) / f"{stem}.spice", Path(out_dir) / f"{stem}.magic.log"


def _keep(source: Path, target: Path) -> None:
    # Copy beside the target and rename, so a reader never sees half a file.
    partial = target.with_name(f".{target.name}.partial")
    shutil.copyfile(source, partial)
    os.replace(partial, target)


def _run(command: list[str], run_dir: Path, log_path: Path, timeout_s: float) -> int | None:
    # Magic runs in its own session, so the safety time-out kills its whole process group.
    with log_path.open("w") as handle:
        process = subprocess.Popen(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            return None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()


def canonical(text: str) -> str:
    """The netlist with the parasitic R and C lines of each subcircuit sorted and numbered again.

    Magic writes them in an order that changes from run to run, which would change the deck cache keys and the
    element order that ngspice sees, so every extraction of one layout must give the same file."""
    out, elements = [], []
    inside = False
    for line in text.splitlines():
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            for letter in ("R", "C"):
                group = sorted(element for element in elements if element[0] == letter)
                out += [f"{letter}{number} {body}" for number, (_, body) in enumerate(group)]
            elements, inside = [], False
        elif inside and word[:1] in ("r", "c") and len(line.split()) >= 4:
            elements.append((word[0].upper(), " ".join(line.split()[1:])))
            continue
        out.append(line)
    if inside:
        raise ValueError("netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def extract(cell: str, out_dir: Path, recipe: str, *, timeout_s: float = TIMEOUT_S) -> Path:
    short = short_name(cell)
    name = full_name(cell)
    if recipe not in RECIPES:
        raise ExtractionError(short, recipe, f"unknown recipe, expected one of {', '.join(RECIPES)}")

    def fail(reason: str) -> NoReturn:
        raise ExtractionError(short, recipe, reason)

    try:
        rcfile = magicrc()
    except KitError as error:
        fail(str(error))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist, log_path = output_paths(short, out_dir, recipe)

    # A failed run must not leave an older netlist behind under the same name.
    netlist.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)

    template = Template(resources.files(__package__).joinpath("magic", f"extract_{recipe}.tcl").read_text())
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f"extract-{netlist.stem}-") as folder:
        run_dir = Path(folder)
        run_netlist = run_dir / netlist.name
        run_log = run_dir / "magic.log"
        script = run_dir / "extract.tcl"
        script.write_text(template.substitute(cell=name, run_dir=run_dir, netlist=run_netlist))

        # run
        command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
        try:
            status = _run(command, run_dir, run_log, timeout_s)
        except FileNotFoundError:
            fail(f"{MAGIC} not found on PATH")
        _keep(run_log, log_path)
        if status is None:
            fail(f"Magic killed after the safety time-out of {timeout_s:g} s, log in {log_path}")
        if status != 0:
            fail(f"Magic exit status {status}, log in {log_path}")

        # post-checks
        check_log(short, recipe, log_path.read_text(errors="replace"))
        if not run_netlist.is_file():
            fail(f"Magic wrote no netlist, log in {log_path}")
        try:
            lef_cell = read_lef_cell(name)
        except KitError as error:
            fail(str(error))
        res_ext = run_dir / f"{name}.res.ext"
        counts = check_netlist(short, recipe, run_netlist.read_text(errors="replace"), lef_cell,
                               res_ext.is_file() and res_ext.stat().st_size > 0)
        run_netlist.write_text(canonical(run_netlist.read_text(errors="replace")))
        _keep(run_netlist, netlist)
    log.info("%s %s: %d devices, %d resistors, %d capacitors, %.2f s", short, recipe, counts["devices"],
             counts["resistors"], counts["capacitors"], time.monotonic() - started)
    return netlist


def extract_all(cells, out_dir, recipes=RECIPES, jobs: int | None = None) -> dict:
    tasks = list(dict.fromkeys((short_name(cell), recipe) for cell in cells for recipe in recipes))
    if not tasks:
        raise ValueError("no cell or no recipe given")
    if jobs is None:
        jobs = os.cpu_count() or 1
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")

    results: dict[tuple[str, str], Path] = {}
    errors: list[str] = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        futures = {pool.submit(extract, cell, Path(out_dir), recipe): (cell, recipe) for cell, recipe in tasks}
        for future in concurrent.futures.as_completed(futures):
            cell, recipe = futures[future]
            try:
                results[cell, recipe] = future.result()
            except Exception as error:
                errors.append(str(error) if isinstance(error, ExtractionError)
                              else str(ExtractionError(cell, recipe, repr(error))))
    if errors:
        failed = [task for task in tasks if task not in results]
        raise ExtractionError(", ".join(dict.fromkeys(cell for cell, _ in failed)),
                              ", ".join(dict.fromkeys(recipe for _, recipe in failed)),
                              f"{len(errors)} of {len(tasks)} extractions failed, first "
                              f"{sorted(errors)[0].splitlines()[0]}\n" + "\n".join(sorted(errors)))
    return {task: results[task] for task in tasks}
