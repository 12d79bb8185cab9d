import hashlib
import json
import os
import re
import tempfile
from collections.abc import Iterable
from pathlib import Path

from retrace_rc.spice.measure import PARSER_VERSION

ENTRY_FIELDS = ("key", "deck", "points", "log_tail", "ngspice", "parser")
KEY = re.compile(r"[0-9a-f]{64}")
INCLUDE = re.compile(r"\s*\.inc(?:lude)?\s+(.*)", re.IGNORECASE)
LIB = re.compile(r"\s*\.lib\s+(.*)", re.IGNORECASE)
ENDL = re.compile(r"\s*\.endl\b", re.IGNORECASE)
WORD = re.compile(r'"([^"]+)"|\'([^\']+)\'|([^\s"\']+)')


class CacheError(Exception):
    pass


# REFERENCE LINES
def _words(rest: str) -> list[str]:
    if rest.count('"') % 2 or rest.count("'") % 2:
        raise CacheError(f"unclosed quote in {rest!r}")
    return [next(part for part in match if part) for match in WORD.findall(rest)]


def _items(text: str) -> list[tuple]:
    """Split SPICE text into text runs (by digest), references and .lib section marks."""
    items = []
    run = hashlib.sha256()
    in_run = False

    def close_run():
        nonlocal run, in_run
        if in_run:
            items.append(("text", run.hexdigest()))
        run = hashlib.sha256()
        in_run = False

    for line in text.splitlines():
        include = INCLUDE.match(line)
        lib = LIB.match(line)
        if include:
            words = _words(include.group(1))
            if not words:
                raise CacheError(f"include with no file: {line!r}")
            close_run()
            items.append(("include", words[0]))
        elif lib:
            words = _words(lib.group(1))
            close_run()
            if len(words) >= 2:
                items.append(("lib", words[0], words[1].lower()))
            elif len(words) == 1:
                items.append(("section", words[0].lower()))
            else:
                raise CacheError(f"lib with no file or section: {line!r}")
        elif ENDL.match(line):
            close_run()
            items.append(("endl",))
        else:
            run.update(line.encode("utf-8", "surrogateescape") + b"\n")
            in_run = True
    close_run()
    return items


# MODEL FILES
_parsed: dict[Path, tuple[int, int, list[tuple]]] = {}


def _file_items(path: Path) -> list[tuple]:
    try:
        stat = path.stat()
    except OSError as error:
        raise CacheError(f"included file {path} cannot be read: {error}") from error
    known = _parsed.get(path)
    if known and known[0] == stat.st_mtime_ns and known[1] == stat.st_size:
        return known[2]

    try:
        text = path.read_bytes().decode("utf-8", "surrogateescape")
    except OSError as error:
        raise CacheError(f"included file {path} cannot be read: {error}") from error
    items = _items(text)
    _parsed[path] = (stat.st_mtime_ns, stat.st_size, items)
    return items


def _section(items: list[tuple], section: str, path: Path) -> list[tuple]:
    start = None
    for index, item in enumerate(items):
        if start is None and item == ("section", section):
            start = index + 1
        elif start is not None and item[0] == "endl":
            return items[start:index]
    if start is None:
        raise CacheError(f"section {section} not found in {path}")
    raise CacheError(f"section {section} in {path} has no .endl")


def _resolve(name: str, folder: Path) -> Path:
    path = Path(name)
    if not path.is_absolute():
        path = folder / path
    path = path.resolve()
    if not path.is_file():
        raise CacheError(f"included file {path} not found")
    return path


def _digest(items: list[tuple], folder: Path, trail: tuple, done: dict) -> tuple[str, list[str]]:
    """Return the digest of the items with every reference replaced, and the items as key lines."""
    total = hashlib.sha256()
    lines = []
    for item in items:
        if item[0] == "include":
            path = _resolve(item[1], folder)
            line = f".include sha256:{_reference(path, None, trail, done)}"
        elif item[0] == "lib":
            path = _resolve(item[1], folder)
            line = f".lib sha256:{_reference(path, item[2], trail, done)} {item[2]}"
        elif item[0] == "section":
            line = f".lib {item[1]}"
        elif item[0] == "endl":
            line = ".endl"
        else:
            line = f"text sha256:{item[1]}"
        total.update(line.encode() + b"\n")
        lines.append(line)
    return total.hexdigest(), lines


def _reference(path: Path, section: str | None, trail: tuple, done: dict) -> str:
    if (path, section) in done:
        return done[path, section]
    if (path, section) in trail:
        raise CacheError(f"{path} includes itself")

    items = _file_items(path)
    if section is not None:
        items = _section(items, section, path)
    digest, _ = _digest(items, path.parent, trail + ((path, section),), done)
    done[path, section] = digest
    return digest


# KEY
def deck_key(deck_text: str, deck_dir: Path, spiceinit: str, ngspice_version: str,
             may_fail: Iterable[str]) -> str:
    _, lines = _digest(_items(deck_text), Path(deck_dir).resolve(), (), {})

    # The parser turns a listed measure that fails into None and raises on any other, so one deck text
    # gives different results under different lists.
    record = {
        "deck": lines,
        "may_fail": sorted(may_fail),
        "spiceinit": spiceinit,
        "ngspice": ngspice_version,
        "parser": PARSER_VERSION,
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


# CACHE
class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def _path(self, key: str) -> Path:
        if not isinstance(key, str) or not KEY.fullmatch(key):
            raise CacheError(f"not a cache key: {key!r}")
        return self.root / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self._path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        except OSError as error:
            raise CacheError(f"cache entry {path} cannot be read: {error}") from error

        try:
            entry = json.loads(text)
        except ValueError as error:
            raise CacheError(f"cache entry {path} is not JSON: {error}") from error
        problem = _problem(entry, key)
        if problem:
            raise CacheError(f"cache entry {path} {problem}")
        return entry

    def put(self, key: str, entry: dict) -> None:
        path = self._path(key)
        problem = _problem(entry, key)
        if problem:
            raise CacheError(f"entry for {path} {problem}")

        self.root.mkdir(parents=True, exist_ok=True)
        text = json.dumps(entry, indent=1, allow_nan=False)
        handle, temporary = tempfile.mkstemp(dir=self.root, prefix=f".{key}.", suffix=".tmp")
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise


def _problem(entry, key: str) -> str | None:
    if not isinstance(entry, dict):
        return "is not an object"
    missing = [field for field in ENTRY_FIELDS if field not in entry]
    if missing:
        return f"lacks {', '.join(missing)}"
    if entry["key"] != key:
        return f"holds key {entry['key']!r}"
    if entry["parser"] != PARSER_VERSION:
        return f"was written by parser {entry['parser']!r}"
    if not isinstance(entry["deck"], str) or not isinstance(entry["log_tail"], str) \
            or not isinstance(entry["ngspice"], str):
        return "has a deck, log tail or ngspice field that is not text"

    points = entry["points"]
    if not isinstance(points, list) or not points:
        return "has no points"
    for point in points:
        if not isinstance(point, dict) or not point:
            return "has a point that is not a table of values"
        for name, value in point.items():
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                return f"has a value {name}={value!r} that is not a number"
    return None
