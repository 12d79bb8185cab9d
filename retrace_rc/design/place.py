import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retrace_rc.cells import kit
from retrace_rc.design.netlist import Netlist
from retrace_rc.design.techlef import TechLef

UTILISATION = 0.5
PIN_LAYERS = ("li1", "met1")


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class PinShape:
    layer: str
    x: float   # um from the cell origin, centre of the pin's largest rectangle
    y: float


@dataclass(frozen=True)
class CellShape:
    name: str
    width: float
    height: float
    pins: dict[str, PinShape]


@dataclass(frozen=True)
class Site:
    x: float
    y: float
    flipped: bool   # mirrored about the row's middle, so rails of stacked rows abut


@dataclass
class Placement:
    width: float
    height: float
    cells: dict[str, CellShape]     # instance to its cell's shape
    sites: dict[str, Site]          # instance to its place
    ports: dict[str, tuple[float, float]]

    def pin(self, instance: str, pin: str) -> tuple[str, float, float]:
        shape, site = self.cells[instance], self.sites[instance]
        if pin not in shape.pins:
            raise PlaceError(f"cell {shape.name} of instance {instance} has no pin {pin} in its LEF")
        where = shape.pins[pin]
        y = shape.height - where.y if site.flipped else where.y
        return where.layer, site.x + where.x, site.y + y


# CELL LEF
def read_cell_shape(cell: str, lef: Path | None = None) -> CellShape:
    lef = Path(lef) if lef is not None else kit.lef_path()
    outline = kit.read_lef_cell(cell, lef)
    text = lef.read_text()
    name = kit.full_name(cell)
    start = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.MULTILINE)
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.MULTILINE).search(text, start.end())
    body = text[start.end():end.start()]

    pins = {}
    for pin in outline.pins:
        if pin.use != "signal":
            continue
        block = re.search(rf"^\s*PIN\s+{re.escape(pin.name)}\s*$(.*?)^\s*END\s+{re.escape(pin.name)}\s*$",
                          body, re.MULTILINE | re.DOTALL)
        best = None
        layer = None
        for line in block.group(1).splitlines():
            words = line.split("#", 1)[0].replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1] if len(words) > 1 else None
            elif words[:1] == ["RECT"] and layer in PIN_LAYERS:
                try:
                    x1, y1, x2, y2 = (float(word) for word in words[1:5])
                except ValueError:
                    raise PlaceError(f"pin {pin.name} of {name} in {lef} has a garbled RECT: {line.strip()}") \
                        from None
                area = abs(x2 - x1) * abs(y2 - y1)
                if best is None or area > best[0]:
                    best = (area, layer, (x1 + x2) / 2, (y1 + y2) / 2)
        if best is None:
            raise PlaceError(f"pin {pin.name} of {name} in {lef} has no rectangle on {' or '.join(PIN_LAYERS)}")
        pins[pin.name] = PinShape(best[1], best[2], best[3])
    return CellShape(name, outline.width_um, outline.height_um, pins)


# PLACER
def place(netlist: Netlist, tech: TechLef, seed: int, lef: Path | None = None,
          utilisation: float = UTILISATION) -> Placement:
    if not 0.0 < utilisation <= 1.0:
        raise PlaceError(f"utilisation {utilisation!r} is not in (0, 1]")
    rng = np.random.default_rng(seed)
    shapes = {cell: read_cell_shape(cell, lef) for cell in sorted({i.cell for i in netlist.instances.values()})}
    for shape in shapes.values():
        if not math.isclose(shape.height, tech.site_height, abs_tol=1e-6):
            raise PlaceError(f"{shape.name} is {shape.height} um high, not one {tech.site_height} um row")

    # ROWS
    names = sorted(netlist.instances)
    order = [names[index] for index in rng.permutation(len(names))]
    sites_wide = {name: round(shapes[netlist.instances[name].cell].width / tech.site_width) for name in names}
    area = sum(sites_wide.values()) / utilisation
    rows = max(1, round(math.sqrt(area * tech.site_width / tech.site_height)))
    row_sites = max(max(sites_wide.values()), math.ceil(area / rows))
    filled: list[list[str]] = [[]]
    used = 0
    for name in order:
        if used + sites_wide[name] > row_sites:
            filled.append([])
            used = 0
        filled[-1].append(name)
        used += sites_wide[name]

    # SITES
    sites = {}
    for row, members in enumerate(filled):
        slack = row_sites - sum(sites_wide[name] for name in members)
        gaps = rng.multinomial(slack, [1.0 / (len(members) + 1)] * (len(members) + 1))
        column = 0
        for name, gap in zip(members, gaps):
            column += int(gap)
            sites[name] = Site(column * tech.site_width, row * tech.site_height, row % 2 == 1)
            column += sites_wide[name]
    width = row_sites * tech.site_width
    height = len(filled) * tech.site_height

    # PORTS
    ports = {}
    for direction, x in (("input", 0.0), ("output", width), ("inout", width)):
        members = [port for port, kind in netlist.ports.items() if kind == direction]
        members = [members[index] for index in rng.permutation(len(members))]
        for number, port in enumerate(members):
            ports[port] = (x, round((number + 0.5) * height / len(members), 3))

    cells = {name: shapes[netlist.instances[name].cell] for name in names}
    return Placement(width, height, cells, sites, ports)
