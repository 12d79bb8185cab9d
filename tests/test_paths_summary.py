import pytest

from retrace_rc import cli
from retrace_rc.paths import flow, summary
from retrace_rc.paths.correlate import PathResult, PinResult, StageRow
from retrace_rc.paths.decks import PathDeck
from retrace_rc.paths.reports import PathPin, TimingPath
from retrace_rc.paths.states import CellStage, Choice
from retrace_rc.project import bounds as project_bounds

FA = "sky130_fd_sc_hd__fa_1"


def _path(number, arrival):
    pins = [PathPin("a", None, "rise", 0.0, 0.5, 0.1, 0.01, "a"), PathPin("u1/A", FA, "rise", 0.001, 0.501, 0.1,
                                                                            None, None),
            PathPin("u1/COUT", FA, "rise", arrival - 0.502, arrival - 0.001, 0.1, 0.01, "y"),
            PathPin("y", None, "rise", 0.001, arrival, 0.1, None, None)]
    return TimingPath("a", "y", "clk", pins, 0.0, arrival, 4.5, 4.5 - arrival)


def _result(number, sta, spice):
    rows = [StageRow(number, "wire near end", "a", "u1/A", 0.001, 0.001, 0.1, 0.1, net="a"),
            StageRow(number, "fa_1 A->COUT", "u1/A", "u1/COUT", sta - 0.502, spice - 0.502, 0.1, 0.1, sta - 0.502,
                     0.1),
            StageRow(number, "wire far end", "u1/COUT", "y", 0.001, 0.001, 0.1, 0.1, net="y")]
    pins = [PinResult("a", 0.5, 0.1), PinResult("u1/A", 0.501, 0.1), PinResult("u1/COUT", spice - 0.001, 0.1),
            PinResult("y", spice, 0.1)]
    return PathResult(number, "a", "y", sta, spice, pins, rows, seconds=1.5, sta_start_ns=0.5)


def correlation(errors, alone=None):
    """Paths whose OpenSTA arrival is off from ngspice's 1.5 ns by the given shares."""
    paths = [_path(k, 1.5 * (1 + error)) for k, error in enumerate(errors, 1)]
    results = [_result(k, 1.5 * (1 + error), 1.5) for k, error in enumerate(errors, 1)]
    decks = [PathDeck(f"path{k}", "", [], 0.2, 3.0, 0.001, 3, 60, 10, 12) for k in range(1, len(errors) + 1)]
    stage = CellStage("u1", FA, "A", "COUT", "rise", "rise", 0.1, 0.01)
    choices = {stage.key: Choice(stage, ((("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))), (("B", 1), ("CIN", 0)),
                                 (0.4, 0.41))}
    alone = alone or flow.Standalone(1, "u1/A", "u1/COUT", "y", 0.1, 0.998, 0.001, 0.998, 0.001, 0.998, 0.001,
                                     samples=96)
    return flow.Correlation("tt", "dmp_ceff_elmore", "lib", "spef", "", paths, [], choices, decks, results,
                            standalone=alone, step_ns=0.001, resolution=(0.04, []))


@pytest.mark.parametrize("errors, worst", [((0.02, -0.05), 2), ((-0.05, 0.02), 1)])
def test_the_report_names_the_worst_path_in_either_order(tmp_path, errors, worst):
    report = tmp_path / "paths_tt.md"
    listed = summary.write_report(correlation(errors), project_bounds(), "retrace-rc paths", "abc1234", report)
    text = report.read_text()
    assert f"is -5.00% on path {worst}, against 10% of ngspice's arrival" in text
    assert "`path_arrival`: PASS" in text
    assert listed == [f"path {worst} fa_1 A->COUT u1/A to u1/COUT: delay off by -75.00 ps, allowed 49.90 ps"]
    assert (tmp_path / "paths_tt_delay.png").stat().st_size > 1000
    assert (tmp_path / "paths_tt_slew.png").stat().st_size > 1000
    assert "| fa_1 A->COUT | 2 |" in text
    assert "B=1 CIN=0" in text


def test_a_path_past_the_bound_is_listed_with_its_error(tmp_path):
    listed = summary.write_report(correlation((0.02, 0.11)), project_bounds(), "retrace-rc paths", "abc1234",
                                  tmp_path / "paths_tt.md")
    assert "path 2 (a to y): arrival off by +11.00%, bound 10%" in listed
    assert "`path_arrival`: FAIL" in (tmp_path / "paths_tt.md").read_text()


def _run_cli(monkeypatch, tmp_path, built, pending_text):
    root = tmp_path / "project"
    (root / "spec").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "spec" / "bounds.toml").write_text((cli.project.root() / "spec" / "bounds.toml").read_text())
    (root / "signoff" / "pending").write_text(pending_text)
    # the inputs that the command looks for before the correlation
    for name in ("build/work/tt/retrace_tt_work.lib", "build/spef/datapath_mapped/datapath_tt.spef"):
        (root / name).parent.mkdir(parents=True)
        (root / name).write_text("")
    monkeypatch.setenv("RETRACE_ROOT", str(root))
    monkeypatch.setattr(flow, "run_correlation", lambda *args, **kwargs: built)
    return cli.main(["paths", "--corner", "tt", "--extracted", str(tmp_path), "--report",
                     str(tmp_path / "paths_tt.md")])


def test_the_command_fails_on_a_path_past_the_bound(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        _run_cli(monkeypatch, tmp_path, correlation((0.02, 0.11)), "")
    assert stop.value.code == 1
    assert "FAIL: path_arrival: path 2 (a to y) is off by +11.00%, bound 10%" in capsys.readouterr().out


def test_the_command_fails_on_a_stage_miss_that_the_list_does_not_name(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        _run_cli(monkeypatch, tmp_path, correlation((0.0, 0.09)), "")
    out = capsys.readouterr().out
    assert stop.value.code == 1
    assert "FAIL: signoff/pending: add the row retrace_rc:path_stages:tt/path2/u1/COUT" in out
    assert "path_arrival: PASS" in out


def test_the_command_passes_when_the_list_names_every_miss(monkeypatch, tmp_path, capsys):
    rows = ("retrace_rc:path_stages:tt/path2/u1/COUT  listed\n"
            "retrace_rc:path_delay:tt/path2  listed\n")
    assert _run_cli(monkeypatch, tmp_path, correlation((0.0, 0.09)), rows) == 0
    assert "2 pending rows open" in capsys.readouterr().out


def test_the_stage_alone_gives_the_pwl_replay_and_the_ramp_beside_it(tmp_path):
    # path 9's CLK to Q: the PWL replay 0.003 ps off, the ramp 4.246 ps short
    alone = flow.Standalone(9, "r/CLK", "r/Q", "q", 0.0348483, 0.381956, 0.00021, 0.381959, 0.00021, 0.37771,
                            0.00021, samples=96)
    report = tmp_path / "paths_tt.md"
    listed = summary.write_report(correlation((0.0, 0.02), alone), project_bounds(), "retrace-rc paths", "abc1234",
                                  report)
    text = report.read_text()
    assert "| cell delay | 0.381956 | 0.381959 | +0.003 | 1.910 | 0.377710 | -4.246 | 19.098 |" in text
    assert "| wire delay | 0.000210 | 0.000210 | +0.000 | 0.100 | 0.000210 | +0.000 | 2.000 |" in text
    assert "96 samples" in text and "0.034848 ns slew" in text
    assert listed == []


def test_each_driving_of_the_stage_alone_that_misses_is_listed(tmp_path):
    alone = flow.Standalone(9, "r/CLK", "r/Q", "q", 0.0348483, 0.381956, 0.00021, 0.3775, 0.00021, 0.36,
                            0.00021, samples=96)
    listed = summary.write_report(correlation((0.0, 0.02), alone), project_bounds(), "retrace-rc paths", "abc1234",
                                  tmp_path / "paths_tt.md")
    assert listed == [
        "stage alone, PWL: cell delay r/CLK to r/Q: alone 0.377500 ns against 0.381956 ns in the path deck, off by "
        "-4.456 ps, allowed 1.910 ps",
        "stage alone, ramp: cell delay r/CLK to r/Q: alone 0.360000 ns against 0.381956 ns in the path deck, off by "
        "-21.956 ps, allowed 19.098 ps"]


def test_attribution_runs_from_the_cache_are_not_counted_as_ngspice_time():
    from retrace_rc.paths import attribution

    bounds = project_bounds()

    def driver(cached):
        stage = dict(path=1, start="u1/A", end="u1/Y", kind="inv_1 A->Y", arc="inv_1 A->Y cell_fall, fall_transition",
                     slew_ns=0.1, net_pf=0.01, own_pf=0.0, lumped_pf=0.01)
        runs = {name: (0.1, 0.1) for name in ("sta", "table", "ramp", "wave", "pins", "path_deck")}
        judged = attribution.judge(stage, runs, {"delay": 2.0, "slew": 2.0}, bounds)
        judged.seconds, judged.cached = (0.0, True) if cached else (2.5, False)
        return judged

    assert "The runs of all 2 stages came from the simulation cache." in \
        summary.attribution_rows([driver(True)] * 2, bounds)[0]
    text = summary.attribution_rows([driver(True), driver(False)], bounds)[0]
    assert "The runs of 1 stages simulated afresh took 2.5 s of ngspice, and those of 1 came from the simulation " \
           "cache." in text
