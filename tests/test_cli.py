import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from retrace_rc import cli
from retrace_rc.cells import catalogue, kit
from retrace_rc.cells.liberty import read_fragment_verdict
from retrace_rc.spice.cache import Cache
from retrace_rc.spice.pool import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "mapcheck" / "mapcheck.v"
UNBUILT = [cell for cell in catalogue.CATALOGUE if cell not in catalogue.CHARACTERISED]
# cells that need a row with the committed fragments: not built, or built with a miss
LISTED = UNBUILT + [path.stem for path in sorted((ROOT / "lib" / "tt").glob("*.lib"))
                    if read_fragment_verdict(path) != "pass"]


@pytest.fixture
def root(tmp_path, monkeypatch):
    # a project root of its own, so build/ and the default paths stay out of the checkout
    folder = tmp_path / "root"
    folder.mkdir()
    (folder / "spec").symlink_to(ROOT / "spec")
    (folder / "signoff").symlink_to(ROOT / "signoff")
    monkeypatch.setenv("RETRACE_ROOT", str(folder))
    monkeypatch.chdir(folder)
    return folder


def error_line(capsys, argv):
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.err.count("\n") == 1 and captured.err.startswith("retrace-rc: error: "), captured.err
    return captured.err.rstrip("\n")


# CORNERS AND CELLS

def test_unknown_corner(root, capsys):
    assert error_line(capsys, ["characterize", "--corner", "xx"]) == \
        "retrace-rc: error: unknown corner 'xx'; corners are tt, ss, ff"


def test_unknown_corner_from_the_installed_command(root):
    command = Path(sys.executable).parent / "retrace-rc"
    done = subprocess.run([str(command), "characterize", "--corner", "xx"], cwd=root, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 2
    assert done.stderr == "retrace-rc: error: unknown corner 'xx'; corners are tt, ss, ff\n"


def test_unknown_cell_to_characterize(root, capsys):
    assert error_line(capsys, ["characterize", "--cells", "inv_1,nokit_cell"]) == \
        "retrace-rc: error: nokit_cell is not in the cell catalogue"


def test_unknown_cell_to_extract_starts_no_magic_run(root, capsys):
    out = root / "extracted"
    assert error_line(capsys, ["extract", "--cells", "nokit_cell", "--out", str(out)]) == \
        "retrace-rc: error: nokit_cell is not in the cell catalogue"
    assert not out.exists()


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_below_one_or_not_a_number(root, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterize", "--jobs", jobs])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("retrace-rc: error: retrace-rc characterize: argument --jobs"), err


def test_unknown_command_is_one_line(root, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["nokit"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("retrace-rc: error: retrace-rc: argument command"), err


def test_unwritable_output_is_one_line(root, capsys):
    blocker = root / "file"
    blocker.write_text("")
    line = error_line(capsys, ["merge", "--fragments", str(ROOT / "lib" / "tt"), "--out", str(blocker / "x.lib")])
    assert str(blocker) in line


# PDK_ROOT

def test_pdk_root_not_set(root, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert error_line(capsys, ["characterize"]) == "retrace-rc: error: environment variable PDK_ROOT is not set"
    assert error_line(capsys, ["merge", "--fragments", str(ROOT / "lib" / "tt")]) == \
        "retrace-rc: error: environment variable PDK_ROOT is not set"


def test_pdk_root_without_the_kit(root, capsys, monkeypatch, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert error_line(capsys, ["characterize"]) == \
        f"retrace-rc: error: kit 'sky130A' not found under PDK_ROOT ({empty})"


# MAPCHECK

def test_garbage_library_to_mapcheck(root, capsys, tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("garbage\n")
    assert error_line(capsys, ["mapcheck", "--lib", str(garbage), "--design", str(DESIGN)]) == \
        f"retrace-rc: error: Yosys read no cells from {garbage}"


def test_library_that_does_not_parse_to_mapcheck(root, capsys):
    library = CASES / "mapcheck" / "garbled.lib"
    line = error_line(capsys, ["mapcheck", "--lib", str(library), "--design", str(DESIGN)])
    assert line == f"retrace-rc: error: Yosys stopped on {library} with {DESIGN}: " \
        "ERROR: Syntax error in liberty file on line 6."


def test_missing_library_to_mapcheck(root, capsys, tmp_path):
    missing = tmp_path / "missing.lib"
    assert error_line(capsys, ["mapcheck", "--lib", str(missing), "--design", str(DESIGN)]) == \
        f"retrace-rc: error: library {missing} does not exist"


def test_library_that_leaves_cells_unmapped_is_a_miss(root, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["mapcheck", "--lib", str(CASES / "mapcheck" / "buffer_only.lib"), "--design", str(DESIGN)])
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out.startswith("FAIL: mapcheck: Yosys stopped or warned on ")
    assert "  cells left unmapped: $_" in captured.out


# SIMULATION CACHE AND RUNS

class Stop(Exception):
    pass


def test_garbled_cache_entry_stops_before_any_run(root, capsys, tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "characterize" / "rc_inverter.spice", extracted / "sky130_fd_sc_hd__inv_1.spice")
    argv = ["characterize", "--cells", "inv_1", "--extracted", str(extracted), "--out", str(tmp_path / "lib"),
            "--summary", str(tmp_path / "summary.json"), "--jobs", "1"]

    # the first entry the pool asks for
    asked = []

    def first_lookup(cache, key):
        asked.append(cache.root / f"{key}.json")
        raise Stop

    with monkeypatch.context() as patch:
        patch.setattr(Cache, "get", first_lookup)
        with pytest.raises(Stop):
            cli.main(argv)
    entry = asked[0]
    entry.parent.mkdir(parents=True)
    entry.write_text('{"key": "')

    line = error_line(capsys, argv)
    assert line.startswith(f"retrace-rc: error: cache entry {entry} is not JSON: ")
    assert not (root / "build" / "runs").exists()
    assert not (tmp_path / "lib").exists()


def test_failed_deck_gives_the_first_line_of_its_error(root, capsys, monkeypatch, tmp_path):
    folder = tmp_path / "runs" / "worker-0"

    def failing(args):
        raise SimulationError("rc_tree_7", str(folder), "line one of the log\nline two of the log",
                              "ngspice exited with status 1")

    monkeypatch.setattr(cli, "cmd_wires", failing)
    assert error_line(capsys, ["wires"]) == \
        f"retrace-rc: error: deck rc_tree_7 in {folder}: ngspice exited with status 1"


def test_a_bug_still_shows_its_traceback(root, monkeypatch):
    def broken(args):
        return 1 / 0

    monkeypatch.setattr(cli, "cmd_wires", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["wires"])


def test_every_listed_error_class_exists():
    for module, name in cli.USER_ERRORS:
        assert issubclass(getattr(importlib.import_module(module), name), Exception)


# MERGE

def fragments(tmp_path, leave_out=()):
    folder = tmp_path / "fragments"
    folder.mkdir()
    for path in sorted((ROOT / "lib" / "tt").glob("*.lib")):
        if path.stem not in leave_out:
            shutil.copy(path, folder)
    return folder


def pending_list(tmp_path, cells):
    path = tmp_path / "pending"
    path.write_text("".join(f"retrace:liberty:{kit.full_name(cell)}/tt/present  not characterised yet\n"
                            for cell in cells))
    return path


def merge_argv(tmp_path, folder, pending):
    return ["merge", "--corner", "tt", "--fragments", str(folder), "--pending", str(pending),
            "--out", str(tmp_path / "retrace_tt.lib"), "--work", str(tmp_path / "retrace_tt_work.lib")]


def test_merge_fails_on_a_catalogue_cell_with_no_fragment_and_no_row(root, capsys, tmp_path):
    pending = pending_list(tmp_path, LISTED)
    with pytest.raises(SystemExit) as stop:
        cli.main(merge_argv(tmp_path, fragments(tmp_path, {"inv_1"}), pending))
    assert stop.value.code == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("FAIL")] == [
        f"FAIL: {pending}: add the row retrace:liberty:sky130_fd_sc_hd__inv_1/tt/present (the cell has no fragment)"]


def test_merge_passes_when_the_cell_without_fragment_has_its_row(root, capsys, tmp_path):
    pending = pending_list(tmp_path, LISTED + ["inv_1"])
    assert cli.main(merge_argv(tmp_path, fragments(tmp_path, {"inv_1"}), pending)) == 0
    assert "FAIL" not in capsys.readouterr().out


def test_merge_fails_on_a_row_of_a_passing_fragment(root, capsys, tmp_path):
    pending = pending_list(tmp_path, LISTED + ["inv_1"])
    with pytest.raises(SystemExit) as stop:
        cli.main(merge_argv(tmp_path, fragments(tmp_path), pending))
    assert stop.value.code == 1
    assert "remove the row retrace:liberty:sky130_fd_sc_hd__inv_1/tt/present" in capsys.readouterr().out


def test_merge_keeps_a_cell_that_the_command_cannot_judge_out_of_the_release_library(root, capsys, tmp_path):
    pending = pending_list(tmp_path, LISTED)
    with pending.open("a") as listing:
        listing.write("retrace:liberty:sky130_fd_sc_hd__inv_1/tt/present  tool: a made-up fault of the command\n")
    assert cli.main(merge_argv(tmp_path, fragments(tmp_path), pending)) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out
    assert "  sky130_fd_sc_hd__inv_1: tool: a made-up fault of the command" in out
    release = (tmp_path / "retrace_tt.lib").read_text()
    work = (tmp_path / "retrace_tt_work.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' not in release and 'cell ("sky130_fd_sc_hd__nand2_1")' in release
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in work


def test_merge_of_a_missing_fragment_folder(root, capsys):
    assert error_line(capsys, ["merge", "--fragments", "/nonexistent"]) == \
        "retrace-rc: error: no fragment folder at /nonexistent; run retrace-rc characterize --corner tt " \
        "--out /nonexistent first"


def test_merge_of_a_fragment_with_garbage_in_a_table(root, capsys, tmp_path):
    folder = fragments(tmp_path)
    path = folder / "inv_1.lib"
    lines = path.read_text().splitlines(keepends=True)
    number = next(number for number, line in enumerate(lines, 1) if line.strip().startswith('"0.')
                  and "values (" in lines[number - 2])
    lines[number - 1] = lines[number - 1].replace("0.", "garbage", 1)
    path.write_text("".join(lines))
    line = error_line(capsys, merge_argv(tmp_path, folder, pending_list(tmp_path, LISTED)))
    assert line.startswith(f"retrace-rc: error: {path}:{number}: pin Y, related_pin A, ")
    assert line.endswith("is not a number")
    assert not (tmp_path / "retrace_tt.lib").exists()


def test_merge_of_the_committed_fragments_names_the_held_out_check(root, capsys):
    (root / "lib").symlink_to(ROOT / "lib")
    with pytest.raises(SystemExit) as stop:
        cli.main(["merge", "--corner", "tt"])
    assert stop.value.code == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("FAIL: lib/tt/dfxtp_1.lib: no record of the held-out check") for line in lines)
    assert lines[-1] == "retrace-rc constraints --corner tt runs the held-out check"


def test_merge_of_a_folder_without_fragments(root, capsys, tmp_path):
    assert error_line(capsys, ["merge", "--fragments", str(tmp_path)]) == \
        f"retrace-rc: error: no fragments (*.lib) in {tmp_path}"


def test_merge_with_a_missing_pending_list(root, capsys, tmp_path):
    missing = tmp_path / "absent"
    assert error_line(capsys, merge_argv(tmp_path, fragments(tmp_path), missing)) == \
        f"retrace-rc: error: no pending list at {missing}"


# MISSING INPUTS
def made(root, *names):
    for name in names:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if path.suffix:
            path.write_text("")
        else:
            path.mkdir()


WORK_TT = "build/work/tt/retrace_tt_work.lib"
SPEF_TT = "build/spef/datapath_mapped/datapath_tt.spef"
MERGE_TT = "run retrace-rc merge --corner tt first"
SPEF_COMMAND = "run retrace-rc spef --netlist designs/datapath/datapath_mapped.v{} --out build/spef/datapath_mapped first"
EXTRACT = "no extracted netlist folder at build/extracted; run retrace-rc extract first"
MISSING = [
    ("wires", [], ["wires", "--jobs", "1"], f"no working library at {{root}}/{WORK_TT}; {MERGE_TT}"),
    ("sta library", [], ["sta"], f"no working library at {{root}}/{WORK_TT}; {MERGE_TT}"),
    ("sta spef", [WORK_TT], ["sta"], f"no datapath SPEF at {{root}}/{SPEF_TT}; {SPEF_COMMAND.format('')}"),
    ("sta spef at ss", ["build/work/ss/retrace_ss_work.lib"], ["sta", "--corner", "ss"],
     "no datapath SPEF at {root}/build/spef/datapath_mapped/datapath_ss.spef; "
     f"{SPEF_COMMAND.format(' --corner ss')}"),
    ("paths library", [], ["paths"], f"no working library at {{root}}/{WORK_TT}; {MERGE_TT}"),
    ("paths spef", [WORK_TT], ["paths"], f"no datapath SPEF at {{root}}/{SPEF_TT}; {SPEF_COMMAND.format('')}"),
    ("paths extracted", [WORK_TT, SPEF_TT], ["paths"], EXTRACT),
    ("spef", [], ["spef", "--netlist", "x.v"], f"no working library at {{root}}/{WORK_TT}; {MERGE_TT}"),
    ("spef at ss", [WORK_TT], ["spef", "--netlist", "x.v", "--corner", "tt", "--corner", "ss"],
     "no working library at {root}/build/work/ss/retrace_ss_work.lib; run retrace-rc merge --corner ss first"),
    ("check fragments", [], ["check"], "no fragment folder at lib/tt; run retrace-rc characterize --corner tt first"),
    ("check extracted", ["lib/tt"], ["check"], EXTRACT),
    ("constraints fragments", [], ["constraints", "--corner", "ss"],
     "no fragment folder at lib/ss; run retrace-rc characterize --corner ss first"),
    ("constraints extracted", ["lib/tt"], ["constraints", "--extracted", "other"],
     "no extracted netlist folder at other; run retrace-rc extract --out other first"),
    ("report summary", [], ["report", "--signoff-seconds", "1"],
     "no characterisation summary at {root}/build/characterise/tt/summary.json; run retrace-rc characterize "
     "--corner tt first"),
    ("report checks", ["build/characterise/tt/summary.json"], ["report", "--signoff-seconds", "1"],
     "no own check results at {root}/build/checks/tt/checks.json; run retrace-rc check --corner tt first"),
    ("report signoff", ["build/characterise/tt/summary.json", "build/checks/tt/checks.json"],
     ["report", "--signoff-seconds", "1"],
     "no signoff result at {root}/build/signoff/retrace/report.json; run signoff run signoff/retrace.toml first"),
    ("report reference", ["build/characterise/tt/summary.json", "build/checks/tt/checks.json",
                          "build/signoff/retrace/report.json"], ["report", "--signoff-seconds", "1"],
     "no signoff result at {root}/build/signoff/retrace/models/reference.tt.csv; run signoff run "
     "signoff/retrace.toml first"),
    ("mapcheck", [], ["mapcheck"], f"no release library at build/lib/tt/retrace_tt.lib; {MERGE_TT}"),
    ("findings library", [], ["findings"], f"no working library at {{root}}/{WORK_TT}; {MERGE_TT}"),
    ("findings spef", [WORK_TT], ["findings"], f"no datapath SPEF at {{root}}/{SPEF_TT}; {SPEF_COMMAND.format('')}"),
    ("findings extracted", [WORK_TT, SPEF_TT], ["findings"], EXTRACT),
    ("findings reference", [WORK_TT, SPEF_TT, "build/extracted"], ["findings"],
     "no reference CSV of the kit's tables at {root}/build/signoff/retrace/models/reference.tt.csv; run signoff run "
     "signoff/retrace.toml first"),
    ("merge", [], ["merge"], "no fragment folder at lib/tt; run retrace-rc characterize --corner tt first"),
]


@pytest.mark.parametrize("present, argv, says", [case[1:] for case in MISSING], ids=[case[0] for case in MISSING])
def test_missing_input_names_the_command_that_writes_it(root, capsys, present, argv, says):
    made(root, *present)
    assert error_line(capsys, argv) == f"retrace-rc: error: {says.format(root=root)}"


# UNKNOWN CORNER
CORNER_COMMANDS = [
    ["models"], ["characterize"], ["check"], ["constraints"], ["merge"], ["report", "--signoff-seconds", "1"],
    ["sta"], ["paths"], ["findings"], ["spef", "--netlist", "x.v"],
]


@pytest.mark.parametrize("argv", CORNER_COMMANDS, ids=[argv[0] for argv in CORNER_COMMANDS])
def test_unknown_corner_is_named_before_any_file_is_looked_for(root, capsys, monkeypatch, argv):
    # with no kit and no inputs, a message about anything but the corner would come first
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert error_line(capsys, [*argv, "--corner", "nokit"]) == \
        "retrace-rc: error: unknown corner 'nokit'; corners are tt, ss, ff"
    assert not (root / "build").exists()


def test_unknown_second_corner_of_spef_is_named(root, capsys):
    made(root, WORK_TT)
    assert error_line(capsys, ["spef", "--netlist", "x.v", "--corner", "tt", "--corner", "nokit"]) == \
        "retrace-rc: error: unknown corner 'nokit'; corners are tt, ss, ff"


# OWN CHECKS

def test_check_without_its_fragment_folder(root, capsys):
    line = error_line(capsys, ["check", "--fragments", str(root / "absent")])
    assert str(root / "absent") in line


def test_check_of_a_cell_without_a_fragment_fails_the_gate(root, capsys):
    # a check that cannot run fails even when the list names the cell
    folder = root / "fragments"
    folder.mkdir()
    made(root, "build/extracted")
    listed = root / "pending"
    listed.write_text("retrace_rc:pin_capacitance:inv_1/A/fall  listed\n")
    with pytest.raises(SystemExit) as stop:
        cli.main(["check", "--cells", "inv_1", "--fragments", str(folder), "--pending", str(listed), "--jobs", "1"])
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert "FAIL: inv_1: " in out and "own checks:" not in out


def test_check_without_its_pending_list(root, capsys):
    folder = root / "fragments"
    folder.mkdir()
    made(root, "build/extracted")
    line = error_line(capsys, ["check", "--cells", "inv_1", "--fragments", str(folder), "--pending",
                               str(root / "absent")])
    assert line == f"retrace-rc: error: no pending list at {root / 'absent'}"


# COMMIT OF A RUN

def test_commit_names_uncommitted_changes(root):
    def git(*words):
        subprocess.run(["git", *words], cwd=root, check=True, capture_output=True,
                       env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                            "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(root), "PATH": os.environ["PATH"]})

    tracked = root / "tracked.txt"
    tracked.write_text("one\n")
    git("init", "-q")
    git("add", "--all")
    git("commit", "-q", "-m", "first")
    clean = cli._commit()
    assert len(clean) >= 7 and " " not in clean

    tracked.write_text("two\n")
    assert cli._commit() == f"{clean} with uncommitted changes"

    # a new file that git does not hold yet is a change too
    tracked.write_text("one\n")
    assert cli._commit() == clean
    (root / "new.py").write_text("")
    assert cli._commit() == f"{clean} with uncommitted changes"


def _fake_results(passed):
    from retrace_rc.cells import checks

    fall = 1.9e-15 if passed else 1.79e-15
    pin = checks.PinResult("A", 2e-15, 2e-15, 2e-15, fall, 0.0, 100 * (fall - 2e-15) / 2e-15, "", "", 10.0, passed)
    output = checks.OutputResult("Z", 1e-13, 1.45e-9, (1.425e-9, 1.5e-9), "A->Z", True)
    return lambda *args, **kwargs: [checks.CellResult("ebufn_4", "tt", "lib/tt/ebufn_4.lib", [pin], [output])]


@pytest.mark.parametrize("listed, passed, code, last", [
    (True, False, 0, "own checks: open, 1 on the pending list"),
    (False, False, 1, None),
    (True, True, 1, None),
    (False, True, 0, "own checks: pass"),
])
def test_check_misses_against_the_pending_list(root, capsys, monkeypatch, listed, passed, code, last):
    from retrace_rc.cells import checks

    monkeypatch.setattr(checks, "check_cells", _fake_results(passed))
    folder = root / "fragments"
    folder.mkdir()
    made(root, "build/extracted")
    rows = root / "pending"
    rows.write_text("retrace_rc:pin_capacitance:ebufn_4/A/fall  second method -10.5%\n" if listed else "# none\n")
    argv = ["check", "--cells", "ebufn_4", "--fragments", str(folder), "--pending", str(rows), "--jobs", "1"]
    if code:
        with pytest.raises(SystemExit) as stop:
            cli.main(argv)
        assert stop.value.code == code
    else:
        assert cli.main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    if last:
        assert out[-1] == last
    else:
        assert any(line.startswith("FAIL: ") for line in out)


def test_a_split_miss_needs_its_own_row(root, capsys, monkeypatch):
    from retrace_rc.cells import checks

    # both edges within 10%, while rise less fall is 19.5% of the mean away from the written pair's
    pin = checks.PinResult("Z", 9.015e-15, 9.754e-15, 9.705e-15, 8.803e-15, 7.65, -9.75, "", "", 10.0, False,
                           checks.compare_split(9.015e-15, 9.754e-15, 9.705e-15, 8.803e-15, 10.0)[0])
    output = checks.OutputResult("Z", 1e-13, 1.45e-9, (1.425e-9, 1.5e-9), "A->Z", True)
    monkeypatch.setattr(checks, "check_cells", lambda *args, **kwargs: [
        checks.CellResult("ebufn_4", "tt", "lib/tt/ebufn_4.lib", [pin], [output])])
    folder = root / "fragments"
    folder.mkdir()
    made(root, "build/extracted")
    rows = root / "pending"
    rows.write_text("# none\n")
    argv = ["check", "--cells", "ebufn_4", "--fragments", str(folder), "--pending", str(rows), "--jobs", "1"]
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 1
    assert "add the row retrace_rc:pin_capacitance:ebufn_4/Z/split" in capsys.readouterr().out
    rows.write_text("retrace_rc:pin_capacitance:ebufn_4/Z/split  split miss\n")
    assert cli.main(argv) == 0
