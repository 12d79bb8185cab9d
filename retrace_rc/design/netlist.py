import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict[str, str]   # pin to net; pins tied to a constant are left out


@dataclass
class Netlist:
    module: str
    ports: dict[str, str] = field(default_factory=dict)        # bit name to input, output or inout
    instances: dict[str, Instance] = field(default_factory=dict)

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """Every net with its connections as (instance, pin), and a port's own bit as (port, "")."""
        nets: dict[str, list[tuple[str, str]]] = {}
        for port in self.ports:
            nets.setdefault(port, []).append((port, ""))
        for instance in self.instances.values():
            for pin, net in instance.pins.items():
                nets.setdefault(net, []).append((instance.name, pin))
        return nets


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
RANGE = re.compile(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:(\[\s*\d+\s*:\s*\d+\s*\])\s+)?({IDENTIFIER})$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
BIT = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^\d*'[bBhHdD][0-9a-fA-FxXzZ_]+$|^\d+$")


def _clean(name: str) -> str:
    return name[1:] if name.startswith("\\") else name


def _split_connections(text: str, line: int) -> list[str]:
    parts, depth, current = [], 0, []
    for character in text:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"line {line}: unbalanced parenthesis")
        if character == "," and depth == 0:
            parts.append("".join(current).strip())
            current = []
        else:
            current.append(character)
    if depth:
        raise NetlistError(f"line {line}: unbalanced parenthesis")
    tail = "".join(current).strip()
    if tail:
        parts.append(tail)
    return parts


def read_netlist(path) -> Netlist:
    """Reads a flat gate-level module as Yosys writes it with write_verilog -noattr: declarations and instances
    with named connections. Anything else (an assign, a concatenation, a second module) stops the read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None

    # STATEMENTS
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    statements: list[tuple[int, str]] = []
    start, line = 0, 1
    for position, character in enumerate(text):
        if character == ";":
            body = text[start:position]
            leading = body[:len(body) - len(body.lstrip())]
            statements.append((line + leading.count("\n"), body.strip()))
            line += body.count("\n")
            start = position + 1
    tail = text[start:].strip()

    # MODULE
    if not statements:
        raise NetlistError(f"{path}: no module")
    first_line, header = statements[0]
    match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", header, re.DOTALL)
    if match is None:
        raise NetlistError(f"{path}: line {first_line}: expected a module header, found {header[:40]!r}")
    netlist = Netlist(_clean(match.group(1)))
    if tail.split() != ["endmodule"]:
        raise NetlistError(f"{path}: the module does not close with endmodule alone")

    # BODY
    widths: dict[str, tuple[int, int] | None] = {}
    directions: dict[str, str] = {}
    for number, statement in statements[1:]:
        where = f"{path}: line {number}"
        statement = " ".join(statement.split())
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, span, name = declaration.groups()
            name = _clean(name)
            bounds = tuple(int(value) for value in RANGE.match(span).groups()) if span else None
            if name in widths and widths[name] != bounds:
                raise NetlistError(f"{where}: {name} is declared with two widths")
            widths[name] = bounds
            if kind != "wire":
                directions[name] = kind
            continue
        if statement.startswith("assign "):
            raise NetlistError(f"{where}: assign statements are not read; map without them")
        instance = INSTANCE.match(statement)
        if instance is None:
            raise NetlistError(f"{where}: not a declaration or an instance: {statement[:60]!r}")
        cell, name, body = _clean(instance.group(1)), _clean(instance.group(2)), instance.group(3)
        if name in netlist.instances:
            raise NetlistError(f"{where}: instance {name} appears twice")
        pins = {}
        for part in _split_connections(body, number):
            connection = CONNECTION.match(part)
            if connection is None:
                raise NetlistError(f"{where}: instance {name}: {part!r} is not a named connection")
            pin, value = _clean(connection.group(1)), connection.group(2).strip()
            if pin in pins:
                raise NetlistError(f"{where}: instance {name}: pin {pin} is connected twice")
            if not value or CONSTANT.match(value):
                continue
            bit = BIT.match(value)
            if bit is None:
                raise NetlistError(f"{where}: instance {name}: pin {pin} connects {value!r}, which is not one "
                                   f"net bit")
            net, index = _clean(bit.group(1)), bit.group(2)
            if net not in widths:
                raise NetlistError(f"{where}: instance {name}: net {net} is not declared")
            if (index is None) != (widths[net] is None):
                raise NetlistError(f"{where}: instance {name}: pin {pin} connects the whole of bus {net}"
                                   if index is None else f"{where}: {net} is not a bus")
            if index is not None:
                low, high = sorted(widths[net])
                if not low <= int(index) <= high:
                    raise NetlistError(f"{where}: instance {name}: bit {index} is outside {net}[{high}:{low}]")
                net = f"{net}[{int(index)}]"
            pins[pin] = net
        netlist.instances[name] = Instance(name, cell, pins)

    # PORTS
    listed = [_clean(name.strip()) for name in match.group(2).split(",") if name.strip()]
    for name in listed:
        if name not in directions:
            raise NetlistError(f"{path}: port {name} has no direction")
        bounds = widths[name]
        if bounds is None:
            netlist.ports[name] = directions[name]
        else:
            low, high = sorted(bounds)
            for index in range(low, high + 1):
                netlist.ports[f"{name}[{index}]"] = directions[name]
    stray = sorted(set(directions) - set(listed))
    if stray:
        raise NetlistError(f"{path}: {', '.join(stray)} declared as ports but not in the port list")
    if not netlist.instances:
        raise NetlistError(f"{path}: module {netlist.module} has no instance")
    return netlist
