import os
import shutil
import subprocess
from pathlib import Path

from retrace_rc import project

SCRIPT = Path(__file__).with_name("timing.tcl")
SINKS_SCRIPT = Path(__file__).with_name("sinks.tcl")
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
TIMEOUT_S = 600


class StaError(Exception):
    pass


def run_sta(liberty, netlist, top: str, sdc, spef, calculator: str, paths: int = 0, arcs=(), header: str = "",
            script=SCRIPT, nets=None) -> str:
    """One OpenSTA run of a script, the timing script unless another is given. Returns its whole output, starting
    with the header line when given; arcs are (from pin, to pin) pairs for report_dcalc, and nets map a driver to
    its sinks for the sinks script."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if calculator not in CALCULATORS:
        raise StaError(f"unknown delay calculator {calculator}; use one of {', '.join(CALCULATORS)}")
    inputs = (("library", liberty), ("netlist", netlist), ("SDC", sdc), ("SPEF", spef), ("script", script))
    for role, path in inputs:
        if not Path(path).is_file():
            raise StaError(f"{role} {path} does not exist")
    nets = nets or {}
    for driver, sinks in nets.items():
        if not sinks or isinstance(sinks, str):
            raise StaError(f"the sinks of {driver} must be a list of one or more pins")
        for name in (driver, *sinks):
            if not name or len(name.split()) != 1:
                raise StaError(f"pin name {name!r} is empty or holds a space")
    environment = dict(os.environ, RETRACE_LIB=str(Path(liberty).resolve()),
                       RETRACE_NETLIST=str(Path(netlist).resolve()), RETRACE_TOP=top,
                       RETRACE_SDC=str(Path(sdc).resolve()), RETRACE_SPEF=str(Path(spef).resolve()),
                       RETRACE_CALCULATOR=calculator, RETRACE_PATHS=str(paths),
                       RETRACE_ARCS="\n".join(f"{start} {end}" for start, end in arcs),
                       RETRACE_NETS="\n".join(" ".join((driver, *sinks)) for driver, sinks in nets.items()))
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                             cwd=project.root(), stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA ran past {TIMEOUT_S} s on {spef}") from None
    text = run.stdout + run.stderr
    if run.returncode != 0:
        last = next((line for line in reversed(text.splitlines()) if line.strip()), "no output")
        raise StaError(f"OpenSTA exited with status {run.returncode} on {spef}: {last}")
    root = f"{project.root()}/"
    return (f"retrace: {header}\n" if header else "") + text.replace(root, "")


# DATAPATH
DESIGN = "designs/datapath/datapath_mapped.v"
TOP = "datapath"
SDC = "designs/datapath/datapath.sdc"
CSV_FIELDS = ("path", "stage", "pin", "cell", "edge", "arrival_ns", "slew_ns", "cap_pf", "net", "arc",
              "dcalc_delay_ns", "dcalc_slew_ns")


def instance(pin: str) -> str:
    return pin.rsplit("/", 1)[0] if "/" in pin else ""


def cell_stage(start, end) -> bool:
    """Whether two successive pins of a path are an input and an output pin of one instance."""
    return start.cell is not None and end.cell is not None and instance(start.pin) == instance(end.pin)


def cell_arcs(paths) -> list[tuple[str, str]]:
    """The (from pin, to pin) of every cell stage of the paths."""
    return sorted({(start.pin, end.pin) for path in paths for start, end in zip(path.pins, path.pins[1:])
                   if cell_stage(start, end)})


def stage_rows(paths, dcalc) -> list[dict]:
    """One row a pin of every path. An output pin of a cell carries the report_dcalc delay and slew of the arc
    whose edges the path took."""
    from retrace_rc.paths.reports import choose_arc

    rows = []
    for number, path in enumerate(paths, 1):
        previous = None
        for stage, pin in enumerate(path.pins):
            row = {"path": number, "stage": stage, "pin": pin.pin, "cell": pin.cell or "", "edge": pin.edge,
                   "arrival_ns": pin.arrival_ns, "slew_ns": pin.slew_ns, "cap_pf": pin.cap_pf, "net": pin.net or "",
                   "arc": "", "dcalc_delay_ns": None, "dcalc_slew_ns": None}
            if previous is not None and cell_stage(previous, pin):
                chosen = choose_arc(dcalc[(previous.pin, pin.pin)], previous.edge, pin.edge)
                row.update(arc=f"{previous.pin.rsplit('/', 1)[1]}->{pin.pin.rsplit('/', 1)[1]}",
                           dcalc_delay_ns=chosen.delay_ns, dcalc_slew_ns=chosen.slew_ns)
            rows.append(row)
            previous = pin
    return rows


def stage_kinds(rows) -> dict[str, int]:
    """Stages counted by kind: a cell type with its arc, or a wire from a driver to a sink."""
    kinds = {}
    for row, following in zip(rows, rows[1:]):
        if following["path"] != row["path"]:
            continue
        if following["arc"]:
            kind = f"{following['cell'].removeprefix('sky130_fd_sc_hd__')} {following['arc']}"
        else:
            kind = "wire"
        kinds[kind] = kinds.get(kind, 0) + 1
    return dict(sorted(kinds.items()))


def time_design(calculator: str, liberty, spef, paths: int, header: str):
    """Two OpenSTA runs: the first finds the worst paths, the second reports the same paths and the delay
    calculation of every cell arc on them. Returns the log of the second run, its paths and the table rows."""
    from retrace_rc.paths.reports import read_checks, read_dcalc, read_log

    first = run_sta(liberty, DESIGN, TOP, SDC, spef, calculator, paths)
    read_log(first)
    found = read_checks(first)
    log = run_sta(liberty, DESIGN, TOP, SDC, spef, calculator, paths, arcs=cell_arcs(found), header=header)
    read_log(log)
    timed = read_checks(log)
    if [(path.startpoint, path.endpoint, path.arrival_ns) for path in timed] != \
            [(path.startpoint, path.endpoint, path.arrival_ns) for path in found]:
        raise StaError("the two OpenSTA runs reported different worst paths")
    return log, timed, stage_rows(timed, read_dcalc(log))


def sink_wires(calculator: str, liberty, spef, nets, header: str = ""):
    """One OpenSTA run of the sinks script on the datapath. nets map a driver pin (a port by its bare name) to its
    sink pins. Returns the log and, for each (driver, sink), the max wire delay and slews that OpenSTA timed."""
    from retrace_rc.paths.reports import read_sink_wires

    log = run_sta(liberty, DESIGN, TOP, SDC, spef, calculator, header=header, script=SINKS_SCRIPT, nets=nets)
    return log, read_sink_wires(log, nets)


def paths_report(corner, name, command, commit, paths, kinds) -> str:
    lines = [
        f"# Paths at {corner}",
        "",
        f"Made by `{command}` at commit {commit}. OpenSTA timed the datapath with the SPEF of its routes and "
        f"reported its {len(paths)} worst paths ({name}).",
        "",
        "| path | startpoint | endpoint pin | arrival (ns) | slack (ns) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {number} | {path.startpoint} | {path.pins[-1].pin} | {path.arrival_ns:.6f} | {path.slack_ns:.6f} |"
              for number, path in enumerate(paths, 1)]
    lines += [
        "",
        "## Stages by kind",
        "",
        "A cell stage runs from an input pin to an output pin of one instance, and a wire stage from a driver or an "
        "input port to a sink.",
        "",
        "| kind | stages |",
        "|---|---|",
    ]
    lines += [f"| {kind} | {count} |" for kind, count in kinds.items()]
    return "\n".join(lines) + "\n"
