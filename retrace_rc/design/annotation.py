import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path(__file__).with_name("annotation.tcl")
STAGES = ("library", "netlist", "spef", "report")
TIMEOUT_S = 300
STAGE = re.compile(r"^retrace: stage (\w+)$")
COUNT = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class AnnotationError(Exception):
    pass


@dataclass
class Annotation:
    messages: dict[str, list[str]] = field(default_factory=dict)   # stage to its warnings and errors
    unannotated: int = 0
    partial: int = 0
    drivers: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return not any(self.messages.values()) and self.unannotated == 0 and self.partial == 0


def check_annotation(liberty, netlist, top: str, spef) -> Annotation:
    """OpenSTA reads the library, the netlist and the SPEF and lists the drivers whose nets are not, or not
    wholly, annotated. Warnings and errors are kept by the stage that printed them."""
    sta = shutil.which("sta")
    if sta is None:
        raise AnnotationError("OpenSTA (sta) is not on PATH")
    for role, path in (("library", liberty), ("netlist", netlist), ("SPEF", spef)):
        if not Path(path).is_file():
            raise AnnotationError(f"{role} {path} does not exist")
    environment = dict(os.environ, RETRACE_LIB=str(Path(liberty).resolve()),
                       RETRACE_NETLIST=str(Path(netlist).resolve()), RETRACE_TOP=top,
                       RETRACE_SPEF=str(Path(spef).resolve()))
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise AnnotationError(f"OpenSTA ran past {TIMEOUT_S} s on {spef}") from None

    # STAGES
    result = Annotation(messages={stage: [] for stage in STAGES})
    stage = None
    counted = set()
    for line in (run.stdout + "\n" + run.stderr).splitlines():
        marker = STAGE.match(line.strip())
        if marker:
            stage = marker.group(1)
            continue
        count = COUNT.match(line.strip())
        if count and stage == "report":
            counted.add(count.group(2))
            if count.group(2) == "unannotated":
                result.unannotated = int(count.group(1))
            else:
                result.partial = int(count.group(1))
            continue
        if re.match(r"^\s*(Warning|Error)", line):
            result.messages.setdefault(stage or "library", []).append(line.strip())
        elif stage == "report" and line.strip():
            result.drivers.append(line.strip())

    if stage != "done" or run.returncode != 0 or counted != {"unannotated", "partially unannotated"}:
        last = next((line for line in reversed(run.stderr.splitlines() + run.stdout.splitlines()) if line.strip()),
                    f"exit status {run.returncode}")
        raise AnnotationError(f"OpenSTA stopped in stage {stage or 'start'} on {spef}: {last}")
    return result
