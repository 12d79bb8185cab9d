import re
from pathlib import Path


class PaperTableError(Exception):
    pass


UNREAD = None

NODES = 10
TABLE_1_METRICS = ("d2m", "elmore", "dm1", "dm2", "dm3", "dm4")
TABLE_2_BLOCKS = ("min", "max", "std")
TABLE_2_METRICS = ("d2m", "elmore", "dm1")

BOUNDARY = re.compile(r"([\s\[\](){}|§/;]+)")
SEPARATOR = re.compile(r"[\[\](){}|§/;]")
PRINTED = re.compile(r"-?(?:0|[1-9]\d*)\.\d+")
FOUR_DIGITS = re.compile(r"\d{4}")
BARRED = re.compile(r"1(\d{4}|\d\.\d{3}|\d\d\.\d\d|\d{3}\.\d)")
LABEL = re.compile(r"[1-9]\d?")
CAPTION = re.compile(r"\s*Table\s*([1-9lI])\b")
ELMORE = re.compile(r"E[lI1]+m(?:ore)?")
METRIC = re.compile(r"D2M|DM[1-4]")


# OCR REPAIR RULES
# A cell is read only by the rules below, and a cell that no rule reads or that two rules read differently is UNREAD.

# a separator character or a run of spaces is a cell boundary
def _split_line(line: str) -> list[tuple[str, bool]]:
    tokens = []
    bare = False
    for piece in BOUNDARY.split(line):
        if not piece:
            continue
        if BOUNDARY.fullmatch(piece):
            bare = bool(tokens) and not SEPARATOR.search(piece)
            continue
        tokens.append((piece, bare))
    return tokens


# a line of the table body without a digit holds no cells
def _holds_cells(line: str) -> bool:
    return any(character.isdigit() for character in line)


# a first token of one or two digits without a point is the row label
def _row_label(tokens: list[tuple[str, bool]]) -> tuple[int | None, list[tuple[str, bool]]]:
    if tokens and LABEL.fullmatch(tokens[0][0]):
        return int(tokens[0][0]), tokens[1:]
    return None, tokens


# a row is placed by its order in the table, and a label that was read must name that place
def _place_row(label: int | None, place: int, number: int) -> None:
    if label is not None and label != place:
        raise PaperTableError(f"Table {number}: the row labelled {label} is row {place} of the table")


# a token with one point and digits on both sides reads as printed
def _read_printed(text: str) -> float | None:
    return float(text) if PRINTED.fullmatch(text) else None


# four digits without a point get it after the first when every clean cell of the column is 0.1 to 100 with three decimals
def _restore_point(text: str, column: list[str]) -> float | None:
    if not FOUR_DIGITS.fullmatch(text) or not column:
        return None
    if all(0.1 <= float(cell) <= 100 and _decimals(cell) == 3 for cell in column):
        return float(f"{text[0]}.{text[1:]}")
    return None


# a leading 1 glued to a four-digit number with no separator before it is a bar read as 1
def _drop_bar(text: str, bare: bool) -> str | None:
    match = BARRED.fullmatch(text)
    return match.group(1) if bare and match else None


# a token with n points holds n cells, cut where each part has the decimals of its group's clean cells of its integer width
def _split_merged(text: str, formats: list[dict[int, set[int]]]) -> list[float] | None:
    cuts = _cuts(text, formats)
    return [float(part) for part in cuts[0]] if len(cuts) == 1 else None


# a cell that no rule reads, or that two rules read differently, is UNREAD
def _decide(readings: dict[str, float]) -> float | None:
    values = set(readings.values())
    return values.pop() if len(values) == 1 else UNREAD


# a run of l, I and 1 between the E and the m of Elm or Elmore is one l
def _column_name(token: str) -> str | None:
    if ELMORE.fullmatch(token):
        return "elmore"
    if METRIC.fullmatch(token):
        return token.lower()
    return None


# a caption begins with Table and the table number, where an l or I stands for 1
def _caption_number(line: str) -> int | None:
    match = CAPTION.match(line)
    if not match:
        return None
    return 1 if match.group(1) in "lI" else int(match.group(1))


# CELL FORMAT
def _decimals(text: str) -> int:
    return len(text.partition(".")[2])


def _width(text: str) -> int:
    return len(text.lstrip("-").partition(".")[0])


def _format(cells: list[str]) -> dict[int, set[int]]:
    widths: dict[int, set[int]] = {}
    for cell in cells:
        widths.setdefault(_width(cell), set()).add(_decimals(cell))
    return widths


def _fits(part: str, widths: dict[int, set[int]]) -> bool:
    decimals = widths.get(_width(part), set())
    return len(decimals) == 1 and _decimals(part) in decimals


def _cuts(text: str, formats: list[dict[int, set[int]]]) -> list[list[str]]:
    if not formats:
        return [[]] if not text else []
    found = []
    for end in range(1, len(text) + 1):
        part = text[:end]
        if PRINTED.fullmatch(part) and _fits(part, formats[0]):
            found.extend([part] + rest for rest in _cuts(text[end:], formats[1:]))
    return found


# HEADERS AND CAPTIONS
def _names(line: str) -> tuple[str, ...]:
    return tuple(name for token, _ in _split_line(line) if (name := _column_name(token)))


def _next_filled(lines: list[str], index: int) -> int | None:
    for following in range(index + 1, len(lines)):
        if lines[following].strip():
            return following
    return None


def _table_1_header(lines: list[str]) -> int:
    found = [index for index, line in enumerate(lines) if _names(line) == TABLE_1_METRICS]
    if len(found) != 1:
        raise PaperTableError(f"Table 1: {len(found)} header lines naming {', '.join(TABLE_1_METRICS)}")
    return found[0]


def _table_2_header(lines: list[str]) -> int:
    found = []
    for index, line in enumerate(lines):
        if "Minimum Ratio" not in line or "Maximum Ratio" not in line:
            continue
        names = _next_filled(lines, index)
        if names is not None and _names(lines[names]) == TABLE_2_METRICS * 2:
            found.append((index, names))
    if len(found) != 1:
        raise PaperTableError(f"Table 2: {len(found)} headers of minimum and maximum ratio")
    start, names = found[0]

    # Standard deviation header
    deviation = spread = False
    for index in range(start - 1, -1, -1):
        if _caption_number(lines[index]) is not None:
            break
        deviation = deviation or "Standard Dev" in lines[index]
        spread = spread or _names(lines[index]) == TABLE_2_METRICS
    if not deviation or not spread:
        raise PaperTableError("Table 2: no standard deviation header before the minimum and maximum header")
    return names


def _body(lines: list[str], header: int, number: int) -> list[str]:
    for index in range(header + 1, len(lines)):
        caption = _caption_number(lines[index])
        if caption is None:
            continue
        if caption != number:
            raise PaperTableError(f"Table {number}: no caption before that of Table {caption}")
        return lines[header + 1:index]
    raise PaperTableError(f"Table {number}: no caption after the header")


# CELLS
def _rows(body: list[str], number: int, width: int) -> list[list[tuple[str, int, int, bool]]]:
    rows = []
    for line in filter(_holds_cells, body):
        label, tokens = _row_label(_split_line(line))
        _place_row(label, len(rows) + 1, number)
        slots = []
        for text, bare in tokens:
            parts = max(1, text.count("."))
            slots.extend((text, part, parts, bare) for part in range(parts))
        if len(slots) != width:
            place = len(rows) + 1
            raise PaperTableError(f"Table {number}: row {place} holds {len(slots)} cells, not {width}: {line!r}")
        rows.append(slots)
    if len(rows) != NODES:
        raise PaperTableError(f"Table {number}: {len(rows)} rows, not {NODES}")
    return rows


def _read_cells(text: str, number: int, groups: list[str]) -> list[list[float | None]]:
    lines = text.splitlines()
    header = _table_1_header(lines) if number == 1 else _table_2_header(lines)
    rows = _rows(_body(lines, header, number), number, len(groups))

    # Clean cells and formats
    columns: list[list[str]] = [[] for _ in groups]
    for slots in rows:
        for column, (cell, _, parts, _) in enumerate(slots):
            if parts == 1 and _read_printed(cell) is not None:
                columns[column].append(cell)
    formats = {}
    for group in set(groups):
        cells = [cell for column, found in enumerate(columns) if groups[column] == group for cell in found]
        formats[group] = _format(cells)

    # Readings
    table = []
    for slots in rows:
        values: list[float | None] = []
        for column, (cell, part, parts, bare) in enumerate(slots):
            if parts > 1:
                first = column - part
                split = _split_merged(cell, [formats[groups[first + index]] for index in range(parts)])
                values.append(split[part] if split else UNREAD)
                continue

            readings = {}
            printed = _read_printed(cell)
            if printed is not None:
                readings["printed"] = printed
            restored = _restore_point(cell, columns[column])
            if restored is not None:
                readings["point"] = restored
            rest = _drop_bar(cell, bare)
            if rest is not None:
                barred = _read_printed(rest)
                if barred is None:
                    barred = _restore_point(rest, columns[column])
                if barred is not None:
                    readings["bar"] = barred
            values.append(_decide(readings))
        table.append(values)
    return table


# TABLES
def read_table_1(text: str) -> dict[int, dict[str, float | None]]:
    cells = _read_cells(text, 1, ["ratio"] * len(TABLE_1_METRICS))
    return {node: dict(zip(TABLE_1_METRICS, row)) for node, row in enumerate(cells, start=1)}


def read_table_2(text: str) -> dict[int, dict[str, dict[str, float | None]]]:
    groups = ["std" if block == "std" else "ratio" for block in TABLE_2_BLOCKS for _ in TABLE_2_METRICS]
    cells = _read_cells(text, 2, groups)
    table = {}
    for node, row in enumerate(cells, start=1):
        blocks = [row[index:index + len(TABLE_2_METRICS)] for index in range(0, len(row), len(TABLE_2_METRICS))]
        table[node] = {block: dict(zip(TABLE_2_METRICS, values)) for block, values in zip(TABLE_2_BLOCKS, blocks)}
    return table


def load_tables(
    path: str | Path,
) -> tuple[dict[int, dict[str, float | None]], dict[int, dict[str, dict[str, float | None]]]]:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PaperTableError(f"cannot read the paper's tables from {path}: {error}") from error
    return read_table_1(text), read_table_2(text)
