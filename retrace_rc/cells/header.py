import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

# Liberty unit spellings and their SI values
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
TEXT_UNITS = {
    "voltage_unit": re.compile(r"(1|10|100)m?V"),
    "current_unit": re.compile(r"(1|10|100)[mun]?A"),
    "leakage_power_unit": re.compile(r"(1|10|100)[munpf]?W"),
    "pulling_resistance_unit": re.compile(r"(1|10|100)k?ohm"),
}
PERCENTAGES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
CELL_START = re.compile(r"^\s*cell\s*\(")


class HeaderError(Exception):
    pass


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float


@dataclass(frozen=True)
class Header:
    library: str
    time_unit_s: float
    cap_unit_f: float
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: OperatingConditions

    def full_swing(self, slew_s: float, edge: str) -> float:
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge must be rise or fall, not {edge!r}")
        if not (math.isfinite(slew_s) and slew_s > 0):
            raise ValueError(f"slew must be a positive finite time, not {slew_s!r}")
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
        return slew_s * self.slew_derate_from_library / ((upper - lower) / 100.0)


def load_header(path: Path) -> Header:
    path = Path(path)
    library = _parse(path)

    def fail(name, reason):
        raise HeaderError(f"{path}: {name} {reason}")

    def single(group, name):
        values = group.get_attributes(name)
        if not values:
            fail(name, "is missing")
        if len(values) > 1:
            fail(name, f"is given {len(values)} times")
        return values[0]

    def number(group, name):
        value = single(group, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(name, f"is not a number ({value})")
        return float(value)

    def text(group, name):
        value = single(group, name)
        if isinstance(value, EscapedString):
            value = value.value
        elif isinstance(value, WithUnit):
            value = f"{value.value:g}{value.unit}"
        if not isinstance(value, str) or not value.strip():
            fail(name, f"is not a string ({value})")
        return value.strip()

    # units
    time_text = text(library, "time_unit")
    if time_text not in TIME_UNITS:
        fail("time_unit", f"has an unknown unit {time_text!r}")
    cap = single(library, "capacitive_load_unit")
    if not (isinstance(cap, list) and len(cap) == 2):
        fail("capacitive_load_unit", f"is not a (value, unit) pair ({cap})")
    cap_value, cap_name = cap
    cap_name = cap_name.value if isinstance(cap_name, EscapedString) else cap_name
    if isinstance(cap_value, bool) or not isinstance(cap_value, (int, float)) \
            or not (math.isfinite(cap_value) and cap_value > 0):
        fail("capacitive_load_unit", f"has no positive value ({cap_value})")
    if not isinstance(cap_name, str) or cap_name.lower() not in CAP_UNITS:
        fail("capacitive_load_unit", f"has an unknown unit {cap_name!r}")
    units = {}
    for name, pattern in TEXT_UNITS.items():
        units[name] = text(library, name)
        if not pattern.fullmatch(units[name]):
            fail(name, f"is not a valid unit ({units[name]!r})")

    # thresholds
    percent = {}
    for name in PERCENTAGES:
        percent[name] = number(library, name)
        if not 0 <= percent[name] <= 100:
            fail(name, f"is outside 0 to 100 ({percent[name]})")
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if percent[lower] >= percent[upper]:
            fail(lower, f"is not below {upper} ({percent[lower]} >= {percent[upper]})")
    derate = number(library, "slew_derate_from_library")
    if derate <= 0:
        fail("slew_derate_from_library", f"is not positive ({derate})")
    max_transition = number(library, "default_max_transition")
    if max_transition <= 0:
        fail("default_max_transition", f"is not positive ({max_transition})")

    # operating conditions
    groups = library.get_groups("operating_conditions")
    if "default_operating_conditions" in library:
        wanted = text(library, "default_operating_conditions")
        groups = [group for group in groups if _name(group) == wanted]
        if not groups:
            fail("operating_conditions", f"has no group named {wanted!r}")
    if len(groups) != 1:
        fail("operating_conditions", f"must be one group, found {len(groups)}")
    conditions = groups[0]
    if not _name(conditions):
        fail("operating_conditions", "has no name")

    return Header(
        library=_name(library),
        time_unit_s=TIME_UNITS[time_text],
        cap_unit_f=float(cap_value) * CAP_UNITS[cap_name.lower()],
        **units,
        **percent,
        slew_derate_from_library=derate,
        default_max_transition=max_transition,
        nom_process=number(library, "nom_process"),
        nom_voltage=number(library, "nom_voltage"),
        nom_temperature=number(library, "nom_temperature"),
        operating_conditions=OperatingConditions(
            name=_name(conditions),
            voltage=number(conditions, "voltage"),
            process=number(conditions, "process"),
            temperature=number(conditions, "temperature"),
        ),
    )


def _parse(path: Path) -> Group:
    # read up to the first cell only
    lines = []
    closed = False
    try:
        with path.open(encoding="utf-8") as stream:
            for line in stream:
                if CELL_START.match(line):
                    closed = True
                    break
                lines.append(line)
    except (OSError, UnicodeDecodeError) as error:
        raise HeaderError(f"{path}: cannot read the Liberty header ({error})") from error
    text = "".join(lines) + ("}\n" if closed else "")

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{path}: the Liberty header does not parse ({error})") from error
    if library.group_name != "library" or len(library.args) != 1 or not _name(library):
        raise HeaderError(f"{path}: the file does not start with a named library group")
    return library


def _name(group: Group) -> str:
    if len(group.args) != 1:
        return ""
    name = group.args[0]
    name = name.value if isinstance(name, EscapedString) else name
    return name if isinstance(name, str) else ""
