import math
import re
from dataclasses import dataclass
from pathlib import Path

from retrace_rc.cells import kit

# The interconnect corner of each process corner, by the tech LEF file the kit ships for it.
RC_CORNERS = {"tt": "nom", "ss": "max", "ff": "min"}
ROUTING_LAYERS = ("met1", "met2")
CUT_LAYERS = ("mcon", "via")   # li1 pin to met1, met1 to met2
SITE = "unithd"

PICOFARAD = 1e-12


class TechLefError(Exception):
    pass


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    rpersq: float            # ohm per square
    cpersqdist: float        # pF per um^2
    edge_capacitance: float  # pF per um of edge
    width: float             # um

    def section(self, length_um: float) -> tuple[float, float]:
        """R in ohms and C in farads of a straight piece of default width."""
        if not (math.isfinite(length_um) and length_um > 0.0):
            raise TechLefError(f"a section on {self.name} has length {length_um!r} um, which is not above zero")
        resistance = self.rpersq * length_um / self.width
        capacitance = self.cpersqdist * self.width * length_um + 2.0 * self.edge_capacitance * length_um
        return resistance, capacitance * PICOFARAD


@dataclass(frozen=True)
class TechLef:
    path: Path
    layers: dict[str, RoutingLayer]
    via_resistance: dict[str, float]   # ohm per cut
    site_width: float
    site_height: float


def techlef_path(corner: str) -> Path:
    if corner not in RC_CORNERS:
        raise TechLefError(f"corner {corner!r} has no RC corner; known corners are {', '.join(RC_CORNERS)}")
    path = kit.kit_dir() / "techlef" / f"{kit.LIBRARY}__{RC_CORNERS[corner]}.tlef"
    if not path.is_file():
        raise TechLefError(f"tech LEF of corner {corner} not found: {path}")
    return path


# PARSING
def _blocks(text: str, keyword: str) -> dict[str, str]:
    blocks = {}
    for start in re.finditer(rf"^[ \t]*{keyword}[ \t]+(\S+)[ \t]*$", text, re.MULTILINE):
        name = start.group(1)
        end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$", re.MULTILINE).search(text, start.end())
        if end is None:
            raise TechLefError(f"{keyword} {name} has no END {name}")
        blocks.setdefault(name, text[start.end():end.start()])
    return blocks


def _statements(body: str) -> list[list[str]]:
    words = " ".join(line.split("#", 1)[0] for line in body.splitlines()).replace(";", " ; ").split()
    statements, current = [], []
    for word in words:
        if word == ";":
            statements.append(current)
            current = []
        else:
            current.append(word)
    if current:
        raise TechLefError(f"statement {' '.join(current)!r} has no closing ';'")
    return [statement for statement in statements if statement]


def _attribute(statements: list[list[str]], key: tuple[str, ...], what: str) -> float:
    found = [statement[len(key):] for statement in statements if tuple(statement[:len(key)]) == key]
    name = " ".join(key)
    if not found:
        raise TechLefError(f"{what}: no {name}")
    if len(found) > 1:
        raise TechLefError(f"{what}: {name} is given {len(found)} times")
    if len(found[0]) != 1:
        raise TechLefError(f"{what}: {name} is garbled: {' '.join(found[0])!r}")
    try:
        value = float(found[0][0])
    except ValueError:
        raise TechLefError(f"{what}: {name} is garbled: {found[0][0]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0.0):
        raise TechLefError(f"{what}: {name} is {found[0][0]}, which is not above zero")
    return value


def _units(text: str, path: Path):
    match = re.search(r"^[ \t]*UNITS[ \t]*$(.*?)^[ \t]*END[ \t]+UNITS", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise TechLefError(f"{path}: no UNITS block")
    statements = _statements(match.group(1))
    for key, unit in ((("CAPACITANCE", "PICOFARADS"), "pF"), (("RESISTANCE", "OHMS"), "ohm")):
        if _attribute(statements, key, f"{path}: UNITS") != 1.0:
            raise TechLefError(f"{path}: UNITS {' '.join(key)} is not 1, so values are not in {unit}")


def read_techlef(path) -> TechLef:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TechLefError(f"cannot read tech LEF {path}: {error}") from None

    _units(text, path)
    try:
        layers_text = _blocks(text, "LAYER")
        sites_text = _blocks(text, "SITE")
    except TechLefError as error:
        raise TechLefError(f"{path}: {error}") from None

    # ROUTING LAYERS
    layers = {}
    def layer(name):
        what = f"{path}: layer {name}"
        if name not in layers_text:
            raise TechLefError(f"{what} not found")
        try:
            return _statements(layers_text[name]), what
        except TechLefError as error:
            raise TechLefError(f"{what}: {error}") from None

    for name in ROUTING_LAYERS:
        statements, what = layer(name)
        layers[name] = RoutingLayer(
            name=name,
            rpersq=_attribute(statements, ("RESISTANCE", "RPERSQ"), what),
            cpersqdist=_attribute(statements, ("CAPACITANCE", "CPERSQDIST"), what),
            edge_capacitance=_attribute(statements, ("EDGECAPACITANCE",), what),
            width=_attribute(statements, ("WIDTH",), what))

    # CUTS
    vias = {}
    for name in CUT_LAYERS:
        statements, what = layer(name)
        vias[name] = _attribute(statements, ("RESISTANCE",), what)

    # SITE
    if SITE not in sites_text:
        raise TechLefError(f"{path}: site {SITE} not found")
    size = [statement for statement in _statements(sites_text[SITE]) if statement[0] == "SIZE"]
    try:
        (_, width, by, height), = size
        if by != "BY":
            raise ValueError
        site_width, site_height = float(width), float(height)
    except ValueError:
        raise TechLefError(f"{path}: site {SITE}: SIZE is missing or garbled") from None
    if not (site_width > 0.0 and site_height > 0.0):
        raise TechLefError(f"{path}: site {SITE}: SIZE {width} BY {height} is not positive")
    return TechLef(path, layers, vias, site_width, site_height)


def read_corner(corner: str) -> TechLef:
    return read_techlef(techlef_path(corner))
