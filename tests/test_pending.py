import pytest

from retrace_rc import pending
from retrace_rc.cells import catalogue, kit


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    path = _write(tmp_path, "# comment\n\nretrace:liberty:ss/present  corner ss not characterised yet\n")
    assert pending.read(path) == [("retrace:liberty:ss/present", "corner ss not characterised yet")]


@pytest.mark.parametrize("key", ["retrace:arcs", "retrace:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise",
                                 "retrace:reference:tt/extracted", "retrace_rc:wires:moments",
                                 "retrace_rc:paths:path_arrival", "retrace_rc:constraints_unseen"])
def test_an_accuracy_row_is_found(tmp_path, key):
    path = _write(tmp_path, f"{key}  not met\n")
    assert pending.accuracy_rows(pending.read(path)) == [(key, "not met")]
    assert pending.main([str(path)]) == 1


@pytest.mark.parametrize("key", ["retrace:liberty:sky130_fd_sc_hd__fa_1/tt/present", "retrace_rc:wires",
                                 "retrace_rc:sdf", "retrace_rc:momentsplot"])
def test_a_part_not_built_is_allowed(tmp_path, key):
    path = _write(tmp_path, f"{key}  not built yet\n")
    assert pending.accuracy_rows(pending.read(path)) == []
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("line", ["retrace_rc:wires", "wires  no check named", "retrace:liberty:a:b:c  too deep"])
def test_a_garbled_row_fails(tmp_path, line):
    with pytest.raises(pending.PendingError):
        pending.read(_write(tmp_path, line + "\n"))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")


CELL = "sky130_fd_sc_hd__clkbuf_8"
ROW = f"retrace:liberty:{CELL}/tt/present"


def test_a_missed_cell_without_its_row_is_a_problem():
    problems = pending.cell_row_problems([], {CELL: "miss: A->X fall_transition off by 6.7%"}, "tt", cells=[CELL])
    assert len(problems) == 1 and ROW in problems[0] and problems[0].startswith("add")


def test_a_passing_cell_with_a_stale_row_is_a_problem():
    problems = pending.cell_row_problems([(ROW, "left out")], {CELL: "pass"}, "tt", cells=[CELL])
    assert len(problems) == 1 and problems[0].startswith("remove")


def test_a_passing_cell_that_the_command_cannot_judge_keeps_its_row():
    rows = [(ROW, "tool: the arcs check loads the output with the index itself")]
    assert pending.cell_row_problems(rows, {CELL: "pass"}, "tt", cells=[CELL]) == []
    assert pending.tool_cells(rows, "tt") == {CELL: rows[0][1]}
    assert pending.tool_cells(rows, "ss") == {}


def test_a_missed_cell_may_not_blame_the_command():
    rows = [(ROW, "tool: the arcs check loads the output with the index itself")]
    problems = pending.cell_row_problems(rows, {CELL: "miss: A->X cell_rise off by 6.7%"}, "tt", cells=[CELL])
    assert len(problems) == 1 and problems[0].startswith(f"give the row {ROW} the cell's own miss")


@pytest.mark.parametrize("reason", ["left out; tool: later", " tool:", "Tool: arcs"])
def test_only_a_reason_that_starts_with_the_word_blames_the_command(reason):
    rows = [(ROW, reason.strip() if reason == " tool:" else reason)]
    if reason == " tool:":
        # the list reader strips the reason, so a leading blank changes nothing
        assert pending.tool_cells(rows, "tt") == {CELL: "tool:"}
    else:
        assert pending.tool_cells(rows, "tt") == {}
        assert pending.cell_row_problems(rows, {CELL: "pass"}, "tt", cells=[CELL])[0].startswith("remove")


def test_rows_that_agree_with_the_verdicts_are_no_problem():
    rows = [(ROW, "left out: 6.7%")]
    assert pending.cell_row_problems(rows, {CELL: "miss: 6.7%", "sky130_fd_sc_hd__inv_1": "pass"}, "tt",
                                     cells=[CELL]) == []
    assert pending.cell_row_problems(rows, {CELL: "miss: 6.7%"}, "ss", cells=[CELL]) == [
        f"add the row retrace:liberty:{CELL}/ss/present (the cell is left out: miss: 6.7%)"]


# CATALOGUE CELLS WITHOUT A FRAGMENT
def present(cell, corner="tt"):
    return (f"retrace:liberty:{kit.full_name(cell)}/{corner}/present", "not characterised yet")


UNBUILT = [present(cell) for cell in catalogue.CATALOGUE if cell not in catalogue.CHARACTERISED]
BUILT_BUT_INVERTER = {kit.full_name(cell): "pass" for cell in catalogue.CHARACTERISED if cell != "inv_1"}


def test_a_catalogue_cell_with_no_fragment_and_no_row_is_a_problem():
    assert pending.cell_row_problems(UNBUILT, BUILT_BUT_INVERTER, "tt") == [
        "add the row retrace:liberty:sky130_fd_sc_hd__inv_1/tt/present (the cell has no fragment)"]


def test_a_catalogue_cell_with_no_fragment_and_its_row_is_no_problem():
    assert pending.cell_row_problems(UNBUILT + [present("inv_1")], BUILT_BUT_INVERTER, "tt") == []


def test_a_row_of_another_corner_does_not_stand_for_the_cell():
    problems = pending.cell_row_problems(UNBUILT + [present("inv_1", "ss")], BUILT_BUT_INVERTER, "tt")
    assert problems == ["add the row retrace:liberty:sky130_fd_sc_hd__inv_1/tt/present (the cell has no fragment)"]


def test_every_catalogue_cell_is_checked_when_there_are_no_fragments():
    problems = pending.cell_row_problems([], {}, "tt")
    assert len(problems) == len(catalogue.CATALOGUE)
    assert all(problem.endswith("(the cell has no fragment)") for problem in problems)


def test_a_missed_fragment_still_needs_its_row_beside_a_cell_without_fragment():
    verdicts = dict(BUILT_BUT_INVERTER, **{CELL: "miss: 6.7%"})
    assert pending.cell_row_problems(UNBUILT, verdicts, "tt") == [
        f"add the row {ROW} (the cell is left out: miss: 6.7%)",
        "add the row retrace:liberty:sky130_fd_sc_hd__inv_1/tt/present (the cell has no fragment)"]


# OWN CHECK ROWS

def test_a_listed_check_miss_is_open_and_an_unlisted_one_is_a_problem():
    rows = [("retrace_rc:pin_capacitance:ebufn_4/A/fall", "-10.03%")]
    misses = {"retrace_rc:pin_capacitance:ebufn_4/A/fall": "-10.03%",
              "retrace_rc:max_capacitance:fa_1/SUM": "1.51 ns"}
    opened, problems = pending.check_row_problems(rows, misses, {"ebufn_4", "fa_1"})
    assert opened == ["retrace_rc:pin_capacitance:ebufn_4/A/fall: -10.03%"]
    assert problems == ["add the row retrace_rc:max_capacitance:fa_1/SUM (1.51 ns)"]


@pytest.mark.parametrize("listed, missed", [("fall", "rise"), ("rise", "fall")])
def test_a_row_of_one_edge_does_not_cover_the_other(listed, missed):
    rows = [(f"retrace_rc:pin_capacitance:ebufn_4/A/{listed}", "listed")]
    misses = {f"retrace_rc:pin_capacitance:ebufn_4/A/{missed}": "-50.2%"}
    opened, problems = pending.check_row_problems(rows, misses, {"ebufn_4"})
    assert opened == []
    assert problems == [f"add the row retrace_rc:pin_capacitance:ebufn_4/A/{missed} (-50.2%)",
                        f"remove the row retrace_rc:pin_capacitance:ebufn_4/A/{listed} (the check passes)"]


@pytest.mark.parametrize("listed, missed", [("pin_capacitance:ebufn_4/Z/rise", "max_capacitance:ebufn_4/Z"),
                                            ("max_capacitance:ebufn_4/Z", "pin_capacitance:ebufn_4/Z/rise")])
def test_the_two_checks_of_one_pin_are_listed_apart(listed, missed):
    rows = [(f"retrace_rc:{listed}", "listed")]
    opened, problems = pending.check_row_problems(rows, {f"retrace_rc:{missed}": "miss"}, {"ebufn_4"})
    assert opened == [] and len(problems) == 2


def test_a_check_row_without_its_miss_is_a_problem_only_for_a_checked_cell():
    rows = [("retrace_rc:pin_capacitance:ebufn_4/A/fall", "old"), ("retrace_rc:pin_capacitance:fa_1/A/fall", "old")]
    opened, problems = pending.check_row_problems(rows, {}, {"ebufn_4"})
    assert opened == []
    assert problems == ["remove the row retrace_rc:pin_capacitance:ebufn_4/A/fall (the check passes)"]


@pytest.mark.parametrize("check", ["three_state_tables", "three_state_disable"])
def test_a_three_state_check_that_misses_fails_with_or_without_a_row(check):
    key = f"retrace_rc:{check}:ebufn_4/A-Z/cell_rise"
    for rows in ([], [(key, "a row that may not stand")]):
        opened, problems = pending.check_row_problems(rows, {key: "off by 3.1 ps, allowed 2.0 ps"}, ["ebufn_4"])
        assert opened == [] and problems == [f"{key} misses (off by 3.1 ps, allowed 2.0 ps), and an accuracy "
                                             "check may never be pending"]
    assert pending.accuracy_rows([(key, "a row")]) == [(key, "a row")]
