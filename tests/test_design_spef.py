import re
from pathlib import Path

import pytest

from retrace_rc.design import spef
from retrace_rc.design.library import read_library
from retrace_rc.design.netlist import read_netlist
from retrace_rc.design.place import place
from retrace_rc.design.routes import NetRC, extract, route_design, route_net
from retrace_rc.design.spef import SpefError, compare, escape, read_spef, unescape, write_spef
from retrace_rc.design.techlef import read_corner
from retrace_rc.project import bounds

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
BOUND = bounds()["spef"]["relative_error"]


@pytest.fixture(scope="module")
def tech():
    return read_corner("tt")


def design_nets(netlist_path, tech, library_path, seed=2):
    netlist = read_netlist(netlist_path)
    routes, _ = route_design(netlist, place(netlist, tech, seed), [(tech, read_library(library_path))], seed, 1.5)
    return netlist, {name: extract(route, tech) for name, route in routes.items()}


def two_sections(tech):
    route = route_net("n", [("driver:Y", "met1", 0.0, 0.0), ("sink:A", "met1", 20.0, 0.0)], drivers=1)
    route.cells = {"driver:Y": "sky130_fd_sc_hd__inv_1", "sink:A": "sky130_fd_sc_hd__inv_1"}
    return {"n": extract(route, tech)}


PORTS = {}


# HAND CALCULATION

def test_a_two_section_net_reads_back_as_the_hand_calculation(tech, tmp_path):
    # nom tech LEF, met1 10 um sections: R = 0.125 * 10 / 0.14, C = 25.7784e-6 * 0.14 * 10 + 2 * 40.567e-6 * 10 pF
    resistance = 0.125 * 10.0 / 0.14
    capacitance = (25.7784e-6 * 0.14 * 10.0 + 2 * 40.567e-6 * 10.0) * 1e-12
    nets = two_sections(tech)
    back = spef.as_rc(read_spef(write_spef(tmp_path / "n.spef", "n", nets, PORTS, "tt")).nets["n"])

    assert [edge[2] for edge in back.edges] == [pytest.approx(resistance, rel=BOUND, abs=0)] * 2
    assert back.capacitance == {"driver:Y": pytest.approx(capacitance / 2, rel=BOUND, abs=0),
                                "n:1": pytest.approx(capacitance, rel=BOUND, abs=0),
                                "sink:A": pytest.approx(capacitance / 2, rel=BOUND, abs=0)}

    # Elmore: R (C + C/2) + R C/2
    assert back.elmore()["sink:A"] == pytest.approx(2.0 * resistance * capacitance, rel=BOUND, abs=0)
    assert compare(nets, read_spef(tmp_path / "n.spef"), BOUND) == ([], 2 + 3 + 1 + 1)


def test_the_header_gives_the_units(tech, tmp_path):
    text = write_spef(tmp_path / "n.spef", "n", two_sections(tech), PORTS, "tt").read_text()
    for line in ("*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM"):
        assert line in text.splitlines()


def test_a_kohm_unit_reads_every_resistance_at_a_thousand_times(tech, working_library, tmp_path):
    netlist, nets = design_nets(ROOT / "designs" / "datapath" / "datapath_mapped.v", tech, working_library)
    text = write_spef(tmp_path / "ohm.spef", "datapath", nets, netlist.ports, "tt").read_text()
    assert text.count("*R_UNIT 1 OHM\n") == 1
    kohm = tmp_path / "kohm.spef"
    kohm.write_text(text.replace("*R_UNIT 1 OHM\n", "*R_UNIT 1 KOHM\n"))
    ohm_nets, kohm_nets = read_spef(tmp_path / "ohm.spef").nets, read_spef(kohm).nets
    assert sorted(kohm_nets) == sorted(ohm_nets)
    count = 0
    for name, net in ohm_nets.items():
        scaled = kohm_nets[name]
        assert [edge[:2] for edge in scaled.edges] == [edge[:2] for edge in net.edges]
        assert [edge[2] for edge in scaled.edges] == pytest.approx([1e3 * edge[2] for edge in net.edges], rel=1e-12,
                                                                  abs=0)
        assert scaled.capacitance == net.capacitance
        count += len(net.edges)
    assert count > 100


# ROUND TRIP

def test_the_mapped_design_round_trips_with_every_pin(tech, working_library, tmp_path):
    netlist, nets = design_nets(CASES / "mapcheck_mapped.v", tech, working_library)
    path = write_spef(tmp_path / "mapcheck.spef", netlist.module, nets, netlist.ports, "tt")
    read = read_spef(path)
    misses, figures = compare(nets, read, BOUND)
    assert misses == [] and figures > 1000
    assert set(read.nets) == set(netlist.nets())
    for name, connections in netlist.nets().items():
        pins = {f"{owner}:{pin}" if pin else owner for owner, pin in connections}
        assert set(read.nets[name].connections) == pins


def test_a_two_driver_net_is_compared_from_each_driver(tech, working_library, tmp_path):
    netlist, nets = design_nets(CASES / "bus.v", tech, working_library)
    read = read_spef(write_spef(tmp_path / "bus.spef", "bus", nets, netlist.ports, "tt"))
    assert compare(nets, read, BOUND)[0] == []
    back = spef.as_rc(read.nets["shared"])
    assert sorted(back.drivers) == ["first_driver:Z", "second_driver:Z"]
    assert back.elmore("first_driver:Z") != back.elmore("second_driver:Z")


@pytest.mark.parametrize("share, passes", [(0.5, True), (2.0, False)])
def test_a_figure_just_past_the_relative_error_misses(tech, tmp_path, share, passes):
    nets = two_sections(tech)
    path = write_spef(tmp_path / "n.spef", "n", nets, PORTS, "tt")
    shifted = nets["n"].capacitance | {"n:1": nets["n"].capacitance["n:1"] * (1 + share * BOUND)}
    generated = {"n": NetRC("n", nets["n"].drivers, nets["n"].loads, nets["n"].edges, shifted, nets["n"].cells)}
    misses, _ = compare(generated, read_spef(path), BOUND)
    assert any("C n:1" in miss for miss in misses) != passes


@pytest.mark.parametrize("first, second", [("n:1", "sink:A"), ("sink:A", "n:1")])
def test_swapped_capacitances_miss_on_the_values_in_either_order(tech, tmp_path, first, second):
    nets = two_sections(tech)
    capacitance = dict(nets["n"].capacitance)
    capacitance[first], capacitance[second] = capacitance[second], capacitance[first]
    written = {"n": NetRC("n", nets["n"].drivers, nets["n"].loads, nets["n"].edges, capacitance, nets["n"].cells)}
    misses, _ = compare(nets, read_spef(write_spef(tmp_path / "n.spef", "n", written, PORTS, "tt")), BOUND)
    assert any("C n:1" in miss for miss in misses) and any("C sink:A" in miss for miss in misses)
    assert any("Elmore driver:Y to sink:A" in miss for miss in misses)


def test_a_missing_net_misses(tech, tmp_path):
    nets = two_sections(tech)
    path = write_spef(tmp_path / "n.spef", "n", nets, PORTS, "tt")
    assert compare(nets | {"m": nets["n"]}, read_spef(path), BOUND)[0] == ["net m: not in the SPEF"]


# NAMES

def test_names_are_escaped_and_back():
    assert escape("slice[0].adder") == "slice\\[0\\]\\.adder"
    assert escape("a[3]") == "a[3]"
    assert unescape(escape("slice[0].first_bit.register")) == "slice[0].first_bit.register"


# GARBLED SPEF

def spef_text(tech, tmp_path):
    return write_spef(tmp_path / "n.spef", "n", two_sections(tech), PORTS, "tt").read_text()


def edited(tmp_path, text, old, new):
    assert old in text
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


@pytest.mark.parametrize("old, new, message", [
    ("*END\n", "", "net n (line {D_NET}) has no *END"),
    ("2 n:1 ", "2 n:7x ", "line {CAP2}: unknown node n:7x in net n"),
    ("2 n:1 ", "2 m:1 ", "line {CAP2}: unknown node m:1 in net n"),
    ("1 driver:Y n:1 8.92857142857", "1 driver:Y n:1 -8.92857142857", "line {RES1}: value -8.92857142857 is negative"),
    ("1 driver:Y n:1 8.92857142857", "1 driver:Y n:1 8.9x", "line {RES1}: '8.9x' is not a number"),
    ("*C_UNIT 1 PF\n", "", "no *C_UNIT before the first net"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", "is not a unit this reader knows"),
    ("2 n:1 ", "2 n:1 sink:A ", "line {CAP2}: coupling capacitance is not read"),
    ("*I sink:A I", "*I sink:A X", "line {CONN2}: garbled connection"),
])
def test_a_garbled_spef_fails_with_its_line(tech, tmp_path, old, new, message):
    text = spef_text(tech, tmp_path)
    lines = {"D_NET": line_of(text, "*D_NET"), "CAP2": line_of(text, "2 n:1 "),
             "RES1": line_of(text, "1 driver:Y n:1"), "CONN2": line_of(text, "*I sink:A")}
    with pytest.raises(SpefError, match=re.escape(message.format(**lines))):
        read_spef(edited(tmp_path, text, old, new))


def test_a_second_net_before_end_fails_with_both_lines(tech, tmp_path):
    text = spef_text(tech, tmp_path)
    doubled = text.replace("*END\n", "") + text[text.index("*D_NET"):].replace("*D_NET n", "*D_NET m")
    path = tmp_path / "doubled.spef"
    path.write_text(doubled)
    with pytest.raises(SpefError, match=r"line \d+: \*D_NET before the \*END of net n \(line \d+\)"):
        read_spef(path)


# COMMAND

def test_the_command_passes_on_the_mapped_design_and_says_so_last(working_library, tmp_path, capsys):
    status = spef.main(["--check", "--netlist", str(CASES / "mapcheck_mapped.v"), "--lib", str(working_library),
                        "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert (status, lines[-1]) == (0, "spef round trip: pass")
    assert (tmp_path / "mapcheck_tt.spef").is_file()


def test_the_command_that_cannot_run_says_so_in_one_line_and_gives_no_verdict(tmp_path, capsys):
    # a planted fault must miss on a value, so an input that cannot be read prints no FAIL line
    status = spef.main(["--netlist", str(tmp_path / "absent.v"), "--lib", str(tmp_path / "absent.lib"),
                        "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 2 and "spef round trip" not in captured.out
    assert captured.err.count("\n") == 1 and captured.err.startswith("retrace-rc: error: ")


def test_the_retrace_rc_spef_subcommand_runs_the_same_round_trip(working_library, tmp_path, capsys):
    from retrace_rc import cli

    argv = ["spef", "--netlist", str(CASES / "bus.v"), "--lib", str(working_library), "--out", str(tmp_path)]
    assert cli.main(argv) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "spef round trip: pass"
    with pytest.raises(SystemExit) as stop:
        cli.main(argv[:2] + [str(tmp_path / "absent.v")] + argv[3:])
    assert stop.value.code == 2
