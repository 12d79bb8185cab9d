import pytest

from retrace_rc import pending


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
    problems = pending.cell_row_problems([], {CELL: "miss: A->X fall_transition off by 6.7%"}, "tt")
    assert len(problems) == 1 and ROW in problems[0] and problems[0].startswith("add")


def test_a_passing_cell_with_a_stale_row_is_a_problem():
    problems = pending.cell_row_problems([(ROW, "left out")], {CELL: "pass"}, "tt")
    assert len(problems) == 1 and problems[0].startswith("remove")


def test_rows_that_agree_with_the_verdicts_are_no_problem():
    rows = [(ROW, "left out: 6.7%")]
    assert pending.cell_row_problems(rows, {CELL: "miss: 6.7%", "sky130_fd_sc_hd__inv_1": "pass"}, "tt") == []
    assert pending.cell_row_problems(rows, {CELL: "miss: 6.7%"}, "ss") == [
        f"add the row retrace:liberty:{CELL}/ss/present (the cell is left out: miss: 6.7%)"]
