import re
from pathlib import Path

import pytest

from retrace_rc import cli
from retrace_rc.paths.reports import DcalcArc, PathPin, ReportError, TimingPath, read_checks
from retrace_rc.paths.sta import StaError, cell_arcs, run_sta, stage_kinds, stage_rows

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"


def _pin(pin, cell, edge, arrival, net=None):
    return PathPin(pin=pin, cell=cell, edge=edge, delay_ns=0.0, arrival_ns=arrival, slew_ns=0.1, cap_pf=None,
                   net=net)


FA = "sky130_fd_sc_hd__fa_1"
PATH = TimingPath(startpoint="a", endpoint="y", group="clk", pins=[
    _pin("a", None, "rise", 0.5, "a"),
    _pin("u1/A", FA, "rise", 0.51),
    _pin("u1/SUM", FA, "fall", 0.9, "n1"),
    _pin("u2/CIN", FA, "fall", 0.91),
    _pin("u2/COUT", FA, "fall", 1.2, "y"),
    _pin("y", None, "fall", 1.21),
], clock_network_ns=0.0, arrival_ns=1.21, required_ns=4.5, slack_ns=3.29)


def _arc(start, end, sense, from_edge, to_edge, delay):
    return DcalcArc(from_pin=start, to_pin=end, cell=FA, sense=sense, arc_type="combinational", from_edge=from_edge,
                    to_edge=to_edge, delay_ns=delay, slew_ns=delay / 4)


# STAGES
def test_cell_arcs_are_the_input_and_output_pins_of_one_instance():
    assert cell_arcs([PATH, PATH]) == [("u1/A", "u1/SUM"), ("u2/CIN", "u2/COUT")]


@pytest.mark.parametrize("order", [0, 1])
def test_each_cell_stage_takes_the_dcalc_arc_of_its_edges(order):
    through_sum = [_arc("u1/A", "u1/SUM", "negative_unate", "rise", "fall", 0.39),
                   _arc("u1/A", "u1/SUM", "negative_unate", "fall", "rise", 0.41),
                   _arc("u1/A", "u1/SUM", "positive_unate", "rise", "rise", 0.25),
                   _arc("u1/A", "u1/SUM", "positive_unate", "fall", "fall", 0.27)]
    if order:
        through_sum.reverse()
    dcalc = {("u1/A", "u1/SUM"): through_sum,
             ("u2/CIN", "u2/COUT"): [_arc("u2/CIN", "u2/COUT", "positive_unate", "fall", "fall", 0.29),
                                     _arc("u2/CIN", "u2/COUT", "positive_unate", "rise", "rise", 0.31)]}
    rows = stage_rows([PATH], dcalc)
    assert [row["arc"] for row in rows] == ["", "", "A->SUM", "", "CIN->COUT", ""]
    assert [row["dcalc_delay_ns"] for row in rows if row["arc"]] == [0.39, 0.29]
    assert stage_kinds(rows) == {"fa_1 A->SUM": 1, "fa_1 CIN->COUT": 1, "wire": 3}


def test_a_stage_without_its_dcalc_arc_fails():
    with pytest.raises(KeyError):
        stage_rows([PATH], {})
    dcalc = {("u1/A", "u1/SUM"): [_arc("u1/A", "u1/SUM", "positive_unate", "rise", "rise", 0.25)],
             ("u2/CIN", "u2/COUT"): [_arc("u2/CIN", "u2/COUT", "positive_unate", "fall", "fall", 0.29)]}
    with pytest.raises(ReportError):
        stage_rows([PATH], dcalc)


# RUNS
def test_an_unknown_calculator_or_a_missing_input_stops():
    with pytest.raises(StaError, match="unknown delay calculator nocalc"):
        run_sta("a.lib", "b.v", "top", "c.sdc", "d.spef", "nocalc", 10)
    with pytest.raises(StaError, match="library a.lib does not exist"):
        run_sta("a.lib", "b.v", "top", "c.sdc", "d.spef", "arnoldi", 10)


# HAND FIGURES
def _chain(spef_text, net):
    """Resistances in order from the driver and the ground capacitance of each node of a two-pin net."""
    block = spef_text[spef_text.index(f"*D_NET {net} "):]
    block = block[:block.index("*END")]
    caps = {line.split()[1]: float(line.split()[2]) for line in
            block[block.index("*CAP"):block.index("*RES")].splitlines()[1:] if line.strip()}
    edges = [line.split()[1:4] for line in block[block.index("*RES"):].splitlines()[1:] if line.strip()]
    return [(start, end, float(ohm)) for start, end, ohm in edges], caps


def test_a_two_pin_wire_delay_against_the_elmore_delay_of_its_spef_worked_by_hand():
    """first_n[0] runs 324 um from a222oi_1 Y to fa_1 A, a chain of sections in the SPEF. Its Elmore delay with the
    sink's rise capacitance from our library is summed here by hand."""
    edges, caps = _chain((CASES / "datapath_tt.spef").read_text(), r"first_n[0]")
    sink = r"slice\[0\]\.first_bit_adder\.adder:A"
    pin_cap = float(re.search(r'pin \("A"\) \{.*?rise_capacitance : ([\d.]+);',
                              (ROOT / "lib" / "tt" / "fa_1.lib").read_text(), re.S).group(1))
    caps[sink] += pin_cap
    order = [edges[0][0]] + [end for _, end, _ in edges]
    assert order[-1] == sink and all(start == order[k] for k, (start, _, _) in enumerate(edges))
    elmore = sum(ohm * sum(caps[node] for node in order[k + 1:]) for k, (_, _, ohm) in enumerate(edges)) * 1e-12

    paths = read_checks((CASES / "datapath_tt_dmp_ceff_elmore.log").read_text())
    for path in paths:
        for driver, load in zip(path.pins, path.pins[1:]):
            if driver.net == "first_n[0]":
                wire = load.arrival_ns - driver.arrival_ns
                assert load.pin == "slice[0].first_bit_adder.adder/A"
                assert wire * 1e-9 == pytest.approx(elmore, rel=0.2, abs=0)
                return
    pytest.fail("first_n[0] is on none of the committed paths")


# THE DATAPATH
@pytest.fixture(scope="module")
def datapath_spef(working_library, tmp_path_factory):
    from retrace_rc.design import spef

    folder = tmp_path_factory.mktemp("spef")
    assert spef.main(["--netlist", str(ROOT / "designs" / "datapath" / "datapath_mapped.v"), "--lib",
                      str(working_library), "--out", str(folder)]) == 0
    return folder / "datapath_tt.spef"


@pytest.mark.parametrize("calculator", ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima"])
def test_the_datapath_is_timed_clean_by_each_calculator(working_library, datapath_spef, calculator):
    from retrace_rc.paths.sta import time_design

    log, paths, rows = time_design(calculator, working_library, datapath_spef, 10, "made by a test")
    assert log.startswith("retrace: made by a test\n")
    assert len(paths) == 10
    cells = [row for row in rows if row["arc"]]
    assert cells and all(row["dcalc_delay_ns"] is not None and row["dcalc_slew_ns"] > 0 for row in cells)
    assert sum(stage_kinds(rows).values()) == len(rows) - len(paths)


def test_the_command_fails_on_a_spef_that_opensta_warns_on(working_library, datapath_spef, tmp_path, capsys,
                                                          monkeypatch):
    from retrace_rc import project

    garbled = tmp_path / "garbled.spef"
    garbled.write_text(datapath_spef.read_text().replace("slice\\[0\\]\\.first_select:Y", "slice\\[0\\]\\.absent:Y"))
    monkeypatch.setattr(project, "build_dir", lambda: tmp_path / "build")
    (tmp_path / "build" / "work" / "tt").mkdir(parents=True)
    (tmp_path / "build" / "work" / "tt" / "retrace_tt_work.lib").write_text(working_library.read_text())
    with pytest.raises(SystemExit) as stop:
        cli.main(["sta", "--corner", "tt", "--spef", str(garbled)])
    assert stop.value.code == 1
    assert capsys.readouterr().out.startswith("sta: FAIL\n")


def test_the_command_stops_in_one_line_on_a_missing_spef(tmp_path, capsys):
    assert cli.main(["sta", "--corner", "tt", "--spef", str(tmp_path / "absent.spef")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("retrace-rc: error: ") and len(err.strip().splitlines()) == 1
