from pathlib import Path

import pytest

from retrace_rc.wires.paper import UNREAD, PaperTableError, load_tables, read_table_1, read_table_2

FIXTURE = Path(__file__).parent / "fixtures" / "d2m_tables.txt"


def fixture_lines() -> list[str]:
    return FIXTURE.read_text(encoding="utf-8").splitlines()


def without(lines: list[str], start: str) -> str:
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept)


def replaced(lines: list[str], old: str, new: str) -> str:
    assert lines.count(old) == 1
    return "\n".join(new if line == old else line for line in lines)


def clean_row(node: int) -> list[str]:
    cells = [f"{column + 1}.{node:03d}" for column in range(6)]
    if node == 9:
        cells[1] = "12.345"
    return cells


def table_1(rows: dict[int, str] | None = None, caption: str = "Table 1 Ratio of each delay metric to AS/X") -> str:
    lines = ["Average Ratio of Delay Metric to AS/X Delays", "# | D2M | Elmore | DM1 | DM2 | DM3 | DM4"]
    for node in range(1, 11):
        lines.append((rows or {}).get(node, f"{node} |" + " | ".join(clean_row(node))))
    lines.append(caption)
    return "\n".join(lines)


def unread(table: dict) -> list[tuple]:
    found = []
    for node, row in table.items():
        for key, value in row.items():
            if isinstance(value, dict):
                found.extend((node, key, metric) for metric, cell in value.items() if cell is UNREAD)
            elif value is UNREAD:
                found.append((node, key))
    return found


# COMMITTED FIXTURE
def test_fixture_table_1():
    table, _ = load_tables(FIXTURE)
    assert table[1] == {"d2m": 3.734, "elmore": 13.128, "dm1": 7.250, "dm2": 34.853, "dm3": -298.232, "dm4": -3.417}
    assert table[2]["d2m"] == 2.152
    assert table[4]["d2m"] == 1.246
    assert table[10]["elmore"] == 1.323


def test_fixture_table_2():
    _, table = load_tables(FIXTURE)
    assert table[1]["min"]["d2m"] == 0.996
    assert table[1]["max"]["elmore"] == 121.8
    assert table[1]["std"]["elmore"] == 16.4
    assert table[2]["min"] == {"d2m": 1.217, "elmore": 2.008, "dm1": 1.283}
    assert table[2]["max"] == {"d2m": 6.664, "elmore": 19.28, "dm1": 10.86}
    assert table[10]["min"] == {"d2m": 0.985, "elmore": 1.252, "dm1": 1.014}


def test_fixture_unread_cells_as_measured():
    first, second = load_tables(FIXTURE)
    assert unread(first) == [(6, "dm3"), (10, "d2m")]
    assert unread(second) == []


def test_fixture_without_either_caption_fails():
    lines = fixture_lines()
    with pytest.raises(PaperTableError, match="Table 1"):
        read_table_1(without(lines, "Tablel "))
    with pytest.raises(PaperTableError, match="Table 2"):
        read_table_2(without(lines, "Table2 "))


def test_fixture_without_a_header_fails():
    lines = fixture_lines()
    with pytest.raises(PaperTableError, match="Table 1"):
        read_table_1(without(lines, "Bt D2M"))
    with pytest.raises(PaperTableError, match="Table 2"):
        read_table_2(without(lines, "Minimum Ratio"))
    with pytest.raises(PaperTableError, match="Table 2"):
        read_table_2(without(lines, "IrRC Standard Dev."))


def test_fixture_without_a_row_fails():
    lines = fixture_lines()
    with pytest.raises(PaperTableError, match="Table 1"):
        read_table_1(without(lines, "5 |1103|"))
    with pytest.raises(PaperTableError, match="9 rows"):
        read_table_2(without(lines, "1.001(1.386"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PaperTableError):
        load_tables(tmp_path / "absent.txt")


# CELL BOUNDARIES
@pytest.mark.parametrize("separator", list("[]{}()|§/;") + [" "])
def test_separator_is_a_boundary(separator):
    table = read_table_1(table_1({1: "1 |" + separator.join(clean_row(1))}))
    assert table[1]["dm1"] == 3.001


def test_other_character_is_no_boundary():
    table = read_table_1(table_1({1: "1 |1.001x2.001|3.001|4.001|5.001|6.001"}))
    assert (table[1]["d2m"], table[1]["elmore"], table[1]["dm1"]) == (UNREAD, UNREAD, 3.001)


# LOST POINT
@pytest.mark.parametrize(("cell", "value"), [("1002", 1.002), ("0962", 0.962), ("100", UNREAD), ("10022", UNREAD)])
def test_point_restored_for_four_digits_only(cell, value):
    table = read_table_1(table_1({2: f"2 |{cell}|2.002|3.002|4.002|5.002|6.002"}))
    assert table[2]["d2m"] == value


@pytest.mark.parametrize(
    ("neighbour", "value"),
    [("0.100", 4.222), ("0.099", UNREAD), ("100.000", 4.222), ("100.001", UNREAD), ("-1.000", UNREAD), ("1.00", UNREAD)],
)
def test_point_restored_only_in_a_column_between_0_1_and_100(neighbour, value):
    table = read_table_1(table_1({
        1: f"1 |1.001|2.001|3.001|{neighbour}|5.001|6.001",
        2: "2 |1.002|2.002|3.002|4222|5.002|6.002",
    }))
    assert table[2]["dm2"] == value


# BAR READ AS 1
@pytest.mark.parametrize(
    ("row", "value"),
    [
        ("4 11004 2.004|3.004|4.004|5.004|6.004", 1.004),
        ("4 |11004|2.004|3.004|4.004|5.004|6.004", UNREAD),
        ("4 21004 2.004|3.004|4.004|5.004|6.004", UNREAD),
        ("4 110040 2.004|3.004|4.004|5.004|6.004", UNREAD),
        ("4 1004 2.004|3.004|4.004|5.004|6.004", 1.004),
    ],
)
def test_bar_dropped_only_before_four_digits_without_separator(row, value):
    assert read_table_1(table_1({4: row}))[4]["d2m"] == value


def test_bar_needs_four_digits_after_it():
    table = read_table_1(table_1({4: "4 |1.004 121.4|3.004|4.004|5.004|6.004"}))
    assert table[4]["elmore"] == 121.4


# TWO READINGS
def test_two_rules_reading_differently_give_unread():
    assert read_table_1(table_1({10: "10 11.010|2.010|3.010|4.010|5.010|6.010"}))[10]["d2m"] is UNREAD
    assert read_table_1(table_1({10: "10 |11.010|2.010|3.010|4.010|5.010|6.010"}))[10]["d2m"] == 11.010
    assert read_table_1(table_1({4: "4 |1.004 12.004|3.004|4.004|5.004|6.004"}))[4]["elmore"] is UNREAD


# MERGED CELLS
@pytest.mark.parametrize(
    ("merged", "values"),
    [
        ("1.0012.001", (1.001, 2.001)),
        ("1.0012.01", (UNREAD, UNREAD)),
        ("1.00112.001", (1.001, 12.001)),
        ("1.001123.001", (UNREAD, UNREAD)),
    ],
)
def test_merged_cells_split_by_neighbour_decimals(merged, values):
    table = read_table_1(table_1({1: f"1 |{merged}|3.001|4.001|5.001|6.001"}))
    assert (table[1]["d2m"], table[1]["elmore"]) == values
    assert table[1]["dm1"] == 3.001


def test_merged_cells_split_by_the_standard_deviation_format():
    lines = fixture_lines()
    text = replaced(lines, "0.991|1.330|1.002]1.070(1.587|1.074] 0.01 (0.05| 0.01",
                    "0.991|1.330|1.002]1.070(1.587|1.0740.01 (0.05| 0.01")
    assert read_table_2(text)[7]["max"]["dm1"] == 1.074
    assert read_table_2(text)[7]["std"]["d2m"] == 0.01
    text = replaced(lines, "0.991|1.330|1.002]1.070(1.587|1.074] 0.01 (0.05| 0.01",
                    "0.991|1.330|1.002]1.070(1.587|1.0740.010 (0.05| 0.01")
    assert read_table_2(text)[7]["std"]["d2m"] is UNREAD


# ROWS, HEADERS AND CAPTIONS
def test_rows_without_labels_are_placed_by_order():
    rows = {node: "|".join(clean_row(node)) for node in range(1, 11)}
    assert read_table_1(table_1(rows))[3]["dm1"] == 3.003


def test_label_out_of_place_fails():
    with pytest.raises(PaperTableError, match="labelled 4"):
        read_table_1(table_1({3: "4 |" + "|".join(clean_row(4)), 4: "3 |" + "|".join(clean_row(3))}))


def test_three_digit_first_token_is_no_label():
    with pytest.raises(PaperTableError, match="7 cells"):
        read_table_1(table_1({3: "100 |" + "|".join(clean_row(3))}))


def test_line_with_a_digit_is_a_row():
    lines = fixture_lines()
    with pytest.raises(PaperTableError, match="Table 2"):
        read_table_2(replaced(lines, "Ol N[O W|N]| PP", "Ol N[O W|N]| P1"))


@pytest.mark.parametrize(("caption", "fails"), [("Table 1 Ratio", False), ("TableI Ratio", False), ("Tablex Ratio", True)])
def test_caption_number(caption, fails):
    if fails:
        with pytest.raises(PaperTableError, match="no caption"):
            read_table_1(table_1(caption=caption))
    else:
        assert read_table_1(table_1(caption=caption))[1]["d2m"] == 1.001


def test_elm_heading_read_through_l_and_i_only():
    lines = fixture_lines()
    read_table_2(replaced(lines, "D2M | ElIm (DM1]}D2M | EIm |DM1", "D2M | Elm (DM1]}D2M | E1m |DM1"))
    with pytest.raises(PaperTableError, match="Table 2"):
        read_table_2(replaced(lines, "D2M | ElIm (DM1]}D2M | EIm |DM1", "D2M | ElIm (DM1]}D2M | Eim |DM1"))
