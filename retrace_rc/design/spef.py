import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from retrace_rc.design.routes import NetRC
from retrace_rc.wires.tree import TreeError

UNITS = {"T_UNIT": {"NS": 1e-9, "PS": 1e-12}, "C_UNIT": {"PF": 1e-12, "FF": 1e-15},
         "R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}
PICOFARAD = 1e-12
PLAIN = re.compile(r"[A-Za-z0-9_]")
BIT = re.compile(r"^(.*?)(\[\d+\])$")


class SpefError(Exception):
    pass


# NAMES
def escape(name: str) -> str:
    """Characters outside letters, digits and '_' take a backslash, except a trailing bus index."""
    match = BIT.match(name)
    stem, index = (match.group(1), match.group(2)) if match else (name, "")
    return "".join(character if PLAIN.match(character) else "\\" + character for character in stem) + index


def unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def _split_pin(node: str) -> tuple[str, str]:
    # the pin delimiter is the last ':' that no backslash escapes
    for index in range(len(node) - 1, -1, -1):
        if node[index] == ":" and (index == 0 or node[index - 1] != "\\"):
            return node[:index], node[index + 1:]
    return node, ""


def _number(value: float) -> str:
    return f"{value:.12g}"


# WRITER
def write_spef(path, design: str, nets: dict[str, NetRC], ports: dict[str, str], corner: str) -> Path:
    path = Path(path)
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "retrace-rc"',
        '*PROGRAM "retrace_rc.design.spef"',
        f'*VERSION "corner {corner}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{escape(port)} {'I' if direction == 'input' else 'O'}" for port, direction in ports.items()]

    for name, net in nets.items():
        capacitance = dict(net.capacitance)
        total = sum(capacitance.values())
        lines += ["", f"*D_NET {escape(name)} {_number(total / PICOFARAD)}", "", "*CONN"]
        for node in (*net.drivers, *net.loads):
            direction = "O" if node in net.drivers else "I"
            if node in net.cells:
                instance, pin = node.rsplit(":", 1)
                lines.append(f"*I {escape(instance)}:{escape(pin)} {direction} *D {net.cells[node]}")
            else:
                lines.append(f"*P {escape(node)} {'I' if direction == 'O' else 'O'}")

        # CAPACITANCE AND RESISTANCE
        lines += ["", "*CAP"]
        for number, (node, value) in enumerate(capacitance.items(), start=1):
            lines.append(f"{number} {_node_name(node, net)} {_number(value / PICOFARAD)}")
        lines += ["", "*RES"]
        for number, (first, second, value) in enumerate(net.edges, start=1):
            lines.append(f"{number} {_node_name(first, net)} {_node_name(second, net)} {_number(value)}")
        lines += ["*END"]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _node_name(node: str, net: NetRC) -> str:
    if node in net.cells:
        instance, pin = node.rsplit(":", 1)
        return f"{escape(instance)}:{escape(pin)}"
    if node.startswith(net.name + ":"):
        return f"{escape(net.name)}:{node[len(net.name) + 1:]}"
    return escape(node)


# READER
@dataclass
class SpefNet:
    name: str
    line: int
    total: float                                            # farad, as written on the *D_NET line
    connections: dict[str, str] = field(default_factory=dict)   # node to I or O as seen by the net
    cells: dict[str, str] = field(default_factory=dict)
    capacitance: dict[str, float] = field(default_factory=dict)
    edges: list[tuple[str, str, float]] = field(default_factory=list)


@dataclass
class Spef:
    design: str
    ports: dict[str, str]
    nets: dict[str, SpefNet]


def _value(text: str, scale: float, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"{where}: {text!r} is not finite")
    if value < 0.0:
        raise SpefError(f"{where}: value {text} is negative")
    return value * scale


def read_spef(path) -> Spef:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"cannot read SPEF {path}: {error}") from None
    scale: dict[str, float] = {}
    design = None
    ports: dict[str, str] = {}
    nets: dict[str, SpefNet] = {}
    net: SpefNet | None = None
    section = None

    def where(number):
        return f"{path}: line {number}"

    for number, raw in enumerate(lines, start=1):
        words = raw.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0]

        # HEADER
        if keyword[1:] in UNITS:
            if len(words) != 3 or words[2].upper() not in UNITS[keyword[1:]]:
                raise SpefError(f"{where(number)}: {raw.strip()!r} is not a unit this reader knows")
            scale[keyword[1:]] = _value(words[1], UNITS[keyword[1:]][words[2].upper()], where(number))
            continue
        if keyword == "*DESIGN":
            design = " ".join(words[1:]).strip('"')
            continue
        if keyword in ("*NAME_MAP", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE", "*R_NET", "*D_PNET",
                       "*R_PNET"):
            raise SpefError(f"{where(number)}: {keyword} is not read")
        if keyword == "*PORTS":
            section = "ports"
            continue

        # NETS
        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{where(number)}: *D_NET before the *END of net {net.name} (line {net.line})")
            missing = [unit for unit in UNITS if unit not in scale]
            if missing:
                raise SpefError(f"{where(number)}: no *{', *'.join(missing)} before the first net")
            if len(words) != 3:
                raise SpefError(f"{where(number)}: *D_NET needs a name and a total capacitance")
            name = unescape(words[1])
            if name in nets:
                raise SpefError(f"{where(number)}: net {name} appears twice")
            net = SpefNet(name, number, _value(words[2], scale["C_UNIT"], where(number)))
            section = None
            continue
        if keyword == "*END":
            if net is None:
                raise SpefError(f"{where(number)}: *END outside a net")
            _check_net(net, path)
            nets[net.name] = net
            net = None
            section = None
            continue
        if keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SpefError(f"{where(number)}: {keyword} outside a net")
            section = keyword
            continue
        if keyword == "*INDUC":
            raise SpefError(f"{where(number)}: *INDUC is not read")

        if section == "ports":
            if keyword.startswith("*") or len(words) < 2 or words[1] not in ("I", "O", "B"):
                if keyword.startswith("*"):
                    section = None
                    continue
                raise SpefError(f"{where(number)}: garbled port line {raw.strip()!r}")
            ports[unescape(words[0])] = words[1]
            continue
        if net is None:
            if keyword.startswith("*"):
                continue
            raise SpefError(f"{where(number)}: {raw.strip()!r} outside a net")
        if section == "*CONN":
            if keyword not in ("*I", "*P") or len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise SpefError(f"{where(number)}: garbled connection {raw.strip()!r}")
            node = unescape(words[1])
            if node in net.connections:
                raise SpefError(f"{where(number)}: {node} is connected twice")
            if keyword == "*P" and node != net.name:
                raise SpefError(f"{where(number)}: port {node} is not net {net.name}")
            if keyword == "*P" and node not in ports:
                raise SpefError(f"{where(number)}: port {node} is not in *PORTS")
            # a port's direction is its own, so an input port drives the net
            net.connections[node] = {"I": "O", "O": "I", "B": "B"}[words[2]] if keyword == "*P" else words[2]
            if "*D" in words:
                position = words.index("*D")
                if position + 1 >= len(words):
                    raise SpefError(f"{where(number)}: *D without a cell")
                net.cells[node] = words[position + 1]
        elif section == "*CAP":
            if len(words) == 4:
                raise SpefError(f"{where(number)}: coupling capacitance is not read")
            if len(words) != 3:
                raise SpefError(f"{where(number)}: garbled capacitance {raw.strip()!r}")
            node = _known(words[1], net, where(number))
            if node in net.capacitance:
                raise SpefError(f"{where(number)}: node {node} has a second capacitance")
            net.capacitance[node] = _value(words[2], scale["C_UNIT"], where(number))
        elif section == "*RES":
            if len(words) != 4:
                raise SpefError(f"{where(number)}: garbled resistance {raw.strip()!r}")
            first, second = (_known(word, net, where(number)) for word in words[1:3])
            net.edges.append((first, second, _value(words[3], scale["R_UNIT"], where(number))))
        else:
            raise SpefError(f"{where(number)}: {raw.strip()!r} outside *CONN, *CAP and *RES")

    if net is not None:
        raise SpefError(f"{path}: net {net.name} (line {net.line}) has no *END")
    if not nets:
        raise SpefError(f"{path}: no net")
    return Spef(design or "", ports, nets)


def _known(word: str, net: SpefNet, where: str) -> str:
    node = unescape(word)
    owner, suffix = _split_pin(word)
    if node in net.connections:
        return node
    if unescape(owner) == net.name and suffix.isdigit():
        return node
    raise SpefError(f"{where}: unknown node {node} in net {net.name}")


def _check_net(net: SpefNet, path: Path):
    where = f"{path}: net {net.name} (line {net.line})"
    if not net.connections:
        raise SpefError(f"{where}: no *CONN entry")
    for node in {node for edge in net.edges for node in edge[:2]}:
        net.capacitance.setdefault(node, 0.0)
    for node in net.connections:
        net.capacitance.setdefault(node, 0.0)


def as_rc(net: SpefNet) -> NetRC:
    drivers = tuple(node for node, direction in net.connections.items() if direction == "O")
    loads = tuple(node for node, direction in net.connections.items() if direction != "O")
    return NetRC(net.name, drivers, loads, list(net.edges), dict(net.capacitance), dict(net.cells))


# ROUND TRIP
def _error(first: float, second: float) -> float:
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale > 0.0 else 0.0


def compare(generated: dict[str, NetRC], spef: Spef, relative_error: float) -> tuple[list[str], int]:
    """Every R, every C, each net's total C and each sink's Elmore delay from each driver, against the
    generator's own values. Returns the misses and the number of figures compared."""
    misses: list[str] = []
    figures = 0

    def judge(what, written, read):
        nonlocal figures
        figures += 1
        error = _error(written, read)
        if not error <= relative_error:
            misses.append(f"{what}: generated {written:.12g}, read back {read:.12g}, relative error {error:.3g}")

    for name in sorted(set(spef.nets) - set(generated)):
        misses.append(f"net {name}: in the SPEF, not in the design")
    for name, net in generated.items():
        if name not in spef.nets:
            misses.append(f"net {name}: not in the SPEF")
            continue
        back = as_rc(spef.nets[name])

        # CONNECTIONS
        if set(back.drivers) != set(net.drivers) or set(back.loads) != set(net.loads):
            misses.append(f"net {name}: pins differ: drivers {sorted(back.drivers)} and loads "
                          f"{sorted(back.loads)} read back for {sorted(net.drivers)} and {sorted(net.loads)}")
            continue

        # RESISTANCE AND CAPACITANCE
        written = {frozenset(edge[:2]): edge[2] for edge in net.edges}
        read = {}
        for first, second, value in back.edges:
            if frozenset((first, second)) in read:
                misses.append(f"net {name}: resistance {first}-{second} is given twice")
            read[frozenset((first, second))] = value
        for pair in sorted(written.keys() | read.keys(), key=sorted):
            label = "-".join(sorted(pair))
            if pair not in read or pair not in written:
                misses.append(f"net {name}: resistance {label} {'missing from' if pair not in read else 'only in'} "
                              f"the SPEF")
                continue
            judge(f"net {name}: R {label} (ohm)", written[pair], read[pair])
        for node in sorted(net.capacitance.keys() | back.capacitance.keys()):
            if node not in back.capacitance or node not in net.capacitance:
                misses.append(f"net {name}: node {node} {'missing from' if node not in back.capacitance else 'only in'}"
                              f" the SPEF")
                continue
            judge(f"net {name}: C {node} (F)", net.capacitance[node], back.capacitance[node])
        judge(f"net {name}: total C (F)", sum(net.capacitance.values()), spef.nets[name].total)

        # ELMORE
        for root in net.drivers:
            try:
                delays = back.elmore(root)
            except TreeError as error:
                misses.append(f"net {name}: the read-back net is not a tree from {root}: {error}")
                continue
            for load, value in net.elmore(root).items():
                judge(f"net {name}: Elmore {root} to {load} (s)", value, delays[load])
    return misses, figures


# COMMAND
def add_arguments(parser):
    parser.add_argument("--check", action="store_true", help="read every SPEF back and compare it (always done)")
    parser.add_argument("--netlist", required=True, help="mapped gate-level Verilog")
    parser.add_argument("--corner", action="append", help="tt, ss or ff, once each (default tt)")
    parser.add_argument("--lib", action="append", default=[],
                        help="working library of each corner in order (default build/work/CORNER/retrace_CORNER_work.lib)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="SPEF folder (default build/spef)")
    parser.add_argument("--sta", action="store_true",
                        help="also have OpenSTA read each SPEF, failing on any warning or unannotated net")


def run(args) -> int:
    from retrace_rc import project
    from retrace_rc.cells.kit import KitError
    from retrace_rc.design import annotation, library as liberty, netlist as verilog, place, routes, techlef

    corners = args.corner or ["tt"]

    try:
        bounds = project.bounds()
        relative_error = bounds["spef"]["relative_error"]
        max_slew_ns = bounds["paths"]["max_slew_ns"]
        if args.lib and len(args.lib) != len(corners):
            raise SpefError(f"{len(args.lib)} libraries for {len(corners)} corners")
        libraries = [Path(path) for path in args.lib] or [
            project.build_dir() / "work" / corner / f"retrace_{corner}_work.lib" for corner in corners]
        techs = [techlef.read_corner(corner) for corner in corners]
        pairs = [(tech, liberty.read_library(path)) for tech, path in zip(techs, libraries)]
        design = verilog.read_netlist(args.netlist)
        placement = place.place(design, techs[0], seed=args.seed)
        routed, stretches = routes.route_design(design, placement, pairs, seed=args.seed, max_slew_ns=max_slew_ns)
    except (SpefError, project.ProjectError, KeyError, OSError, KitError, techlef.TechLefError,
            liberty.LibraryError, verilog.NetlistError, place.PlaceError, routes.RouteError, TreeError) as error:
        # an input that cannot be read is a user error, never a verdict, so a planted fault must miss on a value
        print(f"retrace-rc: error: {str(error).splitlines()[0] if str(error) else type(error).__name__}",
              file=sys.stderr)
        return 2

    out = Path(args.out or project.build_dir() / "spef")
    stretched = [route for route in routed.values() if route.detour_um > 0.0]
    held = [stretch for stretch in stretches.values() if stretch.held_by]
    print(f"{design.module}: {len(design.instances)} instances, {len(routed)} nets, {len(stretches)} drawn for a "
          f"stretch, {len(stretched)} stretched, {len(held)} held back by a bound")
    failed = unread = False
    for corner, tech, library_path in zip(corners, techs, libraries):
        nets = {name: routes.extract(route, tech) for name, route in routed.items()}
        path = write_spef(out / f"{design.module}_{corner}.spef", design.module, nets, design.ports, corner)
        try:
            misses, figures = compare(nets, read_spef(path), relative_error)
        except SpefError as error:
            misses, figures = [f"the SPEF does not read back: {error}"], 0
        print(f"{corner}: {path}: {figures} figures compared, {len(misses)} beyond {relative_error:g}")
        for miss in misses[:20]:
            print(f"  {miss}")
        failed = failed or bool(misses) or figures == 0

        # OPENSTA
        if args.sta:
            try:
                result = annotation.check_annotation(library_path, args.netlist, design.module, path)
            except annotation.AnnotationError as error:
                print(f"  OpenSTA: {error}")
                unread = True
                continue
            for stage, messages in result.messages.items():
                for message in messages:
                    print(f"  OpenSTA {stage}: {message}")
            print(f"  OpenSTA: {result.unannotated} unannotated and {result.partial} partly annotated drivers")
            unread = unread or not result.clean
    print(f"spef round trip: {'FAIL' if failed else 'pass'}")
    if args.sta:
        print(f"spef annotation: {'FAIL' if unread else 'pass'}")
    return 1 if failed or unread else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m retrace_rc.design.spef")
    add_arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
