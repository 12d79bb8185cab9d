import os
import re
from dataclasses import dataclass
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(Exception):
    pass


# NAMES

def full_name(cell: str) -> str:
    if not cell:
        raise KitError("empty cell name")
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell: str) -> str:
    name = cell.removeprefix(PREFIX)
    if not name:
        raise KitError(f"no cell name in {cell!r}")
    return name


# KIT PATHS

def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("environment variable PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"environment variable PDK_ROOT names {root}, which is not a folder")
    return root


def _existing(path: Path, what: str) -> Path:
    if not path.exists():
        raise KitError(f"{what} not found: {path}")
    return path


def _kit_root(kit: str = KIT) -> Path:
    root = pdk_root()
    if not kit or not (root / kit).is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({root})")
    return root / kit


def kit_dir(kit: str = KIT) -> Path:
    return _existing(_kit_root(kit) / "libs.ref" / LIBRARY, f"library {LIBRARY} of kit {kit}")


def mag_dir() -> Path:
    return _existing(kit_dir() / "mag", "kit mag folder")


def lef_path() -> Path:
    return _existing(kit_dir() / "lef" / f"{LIBRARY}.lef", "kit LEF")


def shipped_lib(corner_lib_name: str) -> Path:
    name = corner_lib_name if corner_lib_name.endswith(".lib") else corner_lib_name + ".lib"
    return _existing(kit_dir() / "lib" / name, "shipped Liberty")


def models_path() -> Path:
    return _existing(_kit_root() / "libs.tech" / "combined" / "sky130.lib.spice", "device models")


def magicrc() -> Path:
    return _existing(_kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc", "Magic startup file")


# LEF CELLS

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "OUTPUT TRISTATE": "output", "INOUT": "inout"}

# CLOCK pins are signal nets for every check we make, so they are read as signal.
USES = {"SIGNAL": "signal", "CLOCK": "signal", "POWER": "power", "GROUND": "ground"}


@dataclass(frozen=True)
class LefPin:
    name: str
    direction: str
    use: str


@dataclass(frozen=True)
class LefCell:
    name: str
    width_um: float
    height_um: float
    pins: tuple[LefPin, ...]

    @property
    def area(self) -> float:
        return self.width_um * self.height_um


def _macro_tokens(text: str, name: str, lef: Path) -> list[str]:
    start = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.MULTILINE)
    if start is None:
        raise KitError(f"cell {name} not found in {lef}")
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.MULTILINE).search(text, start.end())
    if end is None:
        raise KitError(f"cell {name} in {lef} has no END {name}")
    body = text[start.end():end.start()]
    return " ".join(line.split("#", 1)[0] for line in body.splitlines()).split()


def _statement(tokens: list[str], index: int, where: str) -> tuple[list[str], int]:
    try:
        stop = tokens.index(";", index)
    except ValueError:
        raise KitError(f"unterminated statement in {where}") from None
    return tokens[index:stop], stop + 1


def _skip_block(tokens: list[str], index: int, where: str) -> int:
    # PORT and OBS blocks close with a bare END and hold only ';'-terminated statements.
    while index < len(tokens):
        if tokens[index] == "END":
            return index + 1
        _, index = _statement(tokens, index, where)
    raise KitError(f"unterminated block in {where}")


def _read_pin(tokens: list[str], index: int, name: str, where: str) -> tuple[LefPin, int]:
    direction = use = None
    where = f"pin {name} of {where}"
    while index < len(tokens):
        word = tokens[index]
        if word == "END":
            if index + 1 >= len(tokens) or tokens[index + 1] != name:
                raise KitError(f"{where} closes with a wrong END")
            index += 2
            break
        if word == "PORT":
            index = _skip_block(tokens, index + 1, where)
            continue
        words, index = _statement(tokens, index, where)
        if word == "DIRECTION":
            value = " ".join(words[1:])
            if value not in DIRECTIONS:
                raise KitError(f"{where} has an unknown DIRECTION {value!r}")
            direction = DIRECTIONS[value]
        elif word == "USE":
            value = " ".join(words[1:])
            if value not in USES:
                raise KitError(f"{where} has an unknown USE {value!r}")
            use = USES[value]
    else:
        raise KitError(f"{where} has no END")
    if direction is None:
        raise KitError(f"{where} has no DIRECTION")
    return LefPin(name, direction, use or "signal"), index


def read_lef_cell(cell: str, lef: Path | None = None) -> LefCell:
    lef = Path(lef) if lef is not None else lef_path()
    name = full_name(cell)
    try:
        text = lef.read_text()
    except OSError as error:
        raise KitError(f"cannot read LEF {lef}: {error}") from None
    tokens = _macro_tokens(text, name, lef)
    where = f"cell {name} in {lef}"

    size = None
    pins: list[LefPin] = []
    index = 0
    while index < len(tokens):
        word = tokens[index]
        if word == "PIN":
            if index + 1 >= len(tokens):
                raise KitError(f"PIN without a name in {where}")
            pin, index = _read_pin(tokens, index + 2, tokens[index + 1], where)
            pins.append(pin)
        elif word == "OBS":
            index = _skip_block(tokens, index + 1, where)
        else:
            words, index = _statement(tokens, index, where)
            if word == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise KitError(f"garbled SIZE in {where}: {' '.join(words)}")
                try:
                    size = (float(words[1]), float(words[3]))
                except ValueError:
                    raise KitError(f"garbled SIZE in {where}: {' '.join(words)}") from None

    # checks
    if size is None:
        raise KitError(f"no SIZE in {where}")
    if size[0] <= 0 or size[1] <= 0:
        raise KitError(f"SIZE {size[0]} BY {size[1]} in {where} is not positive")
    if not pins:
        raise KitError(f"no PIN in {where}")
    names = [pin.name for pin in pins]
    repeated = sorted({pin for pin in names if names.count(pin) > 1})
    if repeated:
        raise KitError(f"pins {', '.join(repeated)} appear twice in {where}")
    return LefCell(name, size[0], size[1], tuple(pins))
