import re
from pathlib import Path

import pytest

from retrace_rc.cells import kit
from retrace_rc.cells.characterize import corner
from retrace_rc.paths.reports import ReportError, SinkWire, load_report, read_sink_wires
from retrace_rc.paths.sta import CALCULATORS, StaError, run_sta, sink_wires

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"
LOG = CASES / "datapath_tt_sinks_dmp_ceff_elmore.log"
SPEF = CASES / "datapath_tt.spef"

SUM = "slice[1].sum_driver/Z"
OPERAND = "slice[1].operand_driver/Z"
D = "slice[1].later_bit.register/D"
SELECT = "slice[0].second_select/Y"
Q = "slice[0].first_bit.register/Q"
NETS = {
    SUM: [D],
    OPERAND: [D],
    SELECT: ["slice[0].operand_driver/A", "slice[0].first_bit_adder.adder/B"],
    Q: ["slice[1].later_bit.register/SCD", "slice[0].second_select/A1", "q[0]"],
    "a0[0]": ["slice[0].first_select/A1"],
}
TIGHT = 1e-4  # OpenSTA keeps single precision, about 1e-6 of the figure


@pytest.fixture(scope="module")
def text():
    return load_report(LOG)


def without(text, line):
    assert f"\n{line}\n" in text
    return text.replace(f"\n{line}\n", "\n", 1)


# COMMITTED LOG
def test_the_committed_log_reads_back_the_max_of_every_figure(text):
    figures = read_sink_wires(text, NETS)
    assert sorted(figures) == sorted((driver, sink) for driver, sinks in NETS.items() for sink in sinks)
    assert figures[(SUM, D)] == SinkWire(delay_ns={"rise": 0.000206854, "fall": 0.000192436},
                                         driver_slew_ns={"rise": 0.110046439, "fall": 0.052148901},
                                         sink_slew_ns={"rise": 0.110046640, "fall": 0.052154690})
    assert figures[(Q, "q[0]")].delay_ns == {"rise": 0.000605600, "fall": 0.000577873}
    assert figures[("a0[0]", "slice[0].first_select/A1")].driver_slew_ns == {"rise": 0.099999994, "fall": 0.099999994}


def test_a_subset_of_the_nets_is_read_alone(text):
    assert list(read_sink_wires(text, {Q: ["q[0]"]})) == [(Q, "q[0]")]


@pytest.mark.parametrize("old, new, reason", [
    ("0.000206809:0.000206854", "0.000206809:fast", "'fast' is not a number"),
    ("0.000206809:0.000206854", "0.000206854:0.000206809", "min above max"),
    (f"{SUM} ^ 0.000000000:0.110046439 v 0.000000000:0.052148901", f"{SUM} ^ 0.000000000:0.110046439",
     f"no rise and fall slew of {re.escape(SUM)}"),
    (f"{SUM} ^ 0.000000000:0.110046439", f"{SUM} ^ 0.000000000:0.000000000", "no positive max slew"),
    ("  ^ -> ^ 0.000206809:0.000206854", "  ^ -> v 0.000206809:0.000206854", "inverted or repeated"),
    ("retrace: stage wires\n", "", "stage done where stage wires is due"),
    ("retrace: stage wires\n", "retrace: stage wires\nWarning: inserted by the test\n", "OpenSTA reported a problem"),
])
def test_a_garbled_log_fails(text, old, new, reason):
    assert text.count(old) == 1
    with pytest.raises(ReportError, match=reason):
        read_sink_wires(text.replace(old, new), NETS)


def test_a_log_with_a_line_taken_out_or_cut_short_fails(text):
    with pytest.raises(ReportError, match="no rise and fall delay of the wire"):
        read_sink_wires(without(text, "  v -> v 0.000192323:0.000192436"), NETS)
    with pytest.raises(ReportError, match=rf"no wire from {re.escape(SUM)} to {re.escape(D)}"):
        read_sink_wires(without(text, f"{SUM} -> {D} wire"), NETS)
    with pytest.raises(ReportError, match="cut short before stage done"):
        read_sink_wires(text[:text.index("retrace: stage done")], NETS)
    with pytest.raises(ReportError, match="the net from line .* is cut short"):
        read_sink_wires(text[:text.index("q[0] ^")] + "retrace: stage done\n", NETS)


def test_a_sink_or_driver_the_log_does_not_give_fails(text):
    with pytest.raises(ReportError, match=r"gives no wire from slice\[1\].sum_driver/Z to slice\[2\]"):
        read_sink_wires(text, {SUM: [D, "slice[2].later_bit.register/D"]})
    with pytest.raises(ReportError, match="gives no wire from slice"):
        read_sink_wires(text, {"slice[2].sum_driver/Z": ["slice[2].later_bit.register/D"]})


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ReportError, match="does not exist"):
        load_report(tmp_path / "absent.log")
    for empty in ("", None):
        with pytest.raises(ReportError, match="empty or missing"):
            read_sink_wires(empty, NETS)


# RUNS
def test_a_name_that_cannot_be_passed_stops_before_opensta(working_library):
    for nets in ({SUM: []}, {SUM: D}, {SUM: [f"{D} extra"]}, {"": [D]}):
        with pytest.raises(StaError):
            sink_wires("dmp_ceff_elmore", working_library, SPEF, nets)
    with pytest.raises(StaError, match="script absent.tcl does not exist"):
        run_sta(working_library, SPEF, "datapath", SPEF, SPEF, "prima", script="absent.tcl")


def test_opensta_stops_on_an_unknown_pin_and_prints_nothing_for_a_pin_off_the_net(working_library):
    with pytest.raises(StaError, match="exited with status 1 .*absent/Z"):
        sink_wires("dmp_ceff_elmore", working_library, SPEF, {"absent/Z": [D]})
    with pytest.raises(ReportError, match=r"no wire from slice\[1\].sum_driver/Z to slice\[2\]"):
        sink_wires("dmp_ceff_elmore", working_library, SPEF, {SUM: ["slice[2].later_bit.register/D"]})


@pytest.mark.parametrize("calculator, shipped", [(name, False) for name in CALCULATORS] + [("dmp_ceff_elmore", True)])
def test_each_calculator_and_the_shipped_liberty_time_every_sink(working_library, calculator, shipped):
    liberty = kit.shipped_lib(corner("tt").shipped_lib) if shipped else working_library
    log, figures = sink_wires(calculator, liberty, SPEF, NETS, header="made by a test")
    assert log.startswith("retrace: made by a test\n")
    assert len(figures) == 8
    assert all(value > 0 for figure in figures.values() for value in figure.delay_ns.values())


def test_prima_falls_back_to_dmp_ceff_elmore_without_ccs_waveforms(working_library):
    assert "output_current" not in working_library.read_text()
    _, prima = sink_wires("prima", working_library, SPEF, NETS)
    _, elmore = sink_wires("dmp_ceff_elmore", working_library, SPEF, NETS)
    assert prima == elmore


# HAND FIGURES
def _pin_capacitance(library_text, cell, pin, edge):
    start = library_text.index(f'pin ("{pin}")', library_text.index(f'cell ("sky130_fd_sc_hd__{cell}")'))
    return float(re.search(rf"{edge}_capacitance : ([\d.e-]+);", library_text[start:]).group(1))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_bus_wire_delay_equals_the_elmore_delay_of_its_spef_worked_by_hand(working_library, edge):
    """bus[1] from sum_driver Z to the register's D, as the SPEF gives it:
        sum Z --9.3-- :2 --7.34375-- :5 --7.34375-- :6 --4.5-- :7 --4.91517857143-- :8 --4.5-- :3 --9.3-- D
                      :2 --5.75-- :1 --9.3-- operand Z
    OpenSTA runs live on the working library, whose pin capacitances of the edge sit at D and at the other
    driver's Z."""
    block = SPEF.read_text().split("*D_NET bus[1] ", 1)[1].split("*END", 1)[0]
    entries = {" ".join(line.split()[1:]) for line in block.splitlines()[1:] if line[:1].isdigit()}
    c1, c2, c5, c6, c7, c8 = (0.00027287238272, 0.00062137787152, 0.0006970109776, 0.0003485054888,
                              0.000214392010305, 0.000214392010305)  # pF
    assert {f"bus[1]:{node} {farads}" for node, farads in zip((1, 2, 5, 6, 7, 8), (c1, c2, c5, c6, c7, c8))} | {
        r"slice\[1\]\.sum_driver:Z bus[1]:2 9.3", "bus[1]:2 bus[1]:5 7.34375", "bus[1]:5 bus[1]:6 7.34375",
        "bus[1]:6 bus[1]:7 4.5", "bus[1]:7 bus[1]:8 4.91517857143", "bus[1]:8 bus[1]:3 4.5",
        r"slice\[1\]\.later_bit\.register:D bus[1]:3 9.3", "bus[1]:1 bus[1]:2 5.75",
        r"slice\[1\]\.operand_driver:Z bus[1]:1 9.3"} <= entries
    assert len(entries) == 10 + 9

    # ohm times pF is ps
    def elmore_ps(d, z):
        return (9.3 * (c1 + c2 + c5 + c6 + c7 + c8 + d + z)
                + 7.34375 * (c5 + c6 + c7 + c8 + d)
                + 7.34375 * (c6 + c7 + c8 + d)
                + 4.5 * (c7 + c8 + d)
                + 4.91517857143 * (c8 + d)
                + (4.5 + 9.3) * d)

    library = working_library.read_text()
    other = "fall" if edge == "rise" else "rise"
    d, d_other = (_pin_capacitance(library, "sdfxtp_1", "D", name) for name in (edge, other))
    z, z_other = (_pin_capacitance(library, "ebufn_4", "Z", name) for name in (edge, other))
    _, figures = sink_wires("dmp_ceff_elmore", working_library, SPEF, {SUM: [D]})
    assert figures[(SUM, D)].delay_ns[edge] * 1e3 == pytest.approx(elmore_ps(d, z), rel=TIGHT, abs=0)

    # the tolerance tells apart the other edge's capacitances and a dropped pin
    for wrong in (elmore_ps(d_other, z_other), elmore_ps(d, 0), elmore_ps(0, z)):
        assert abs(wrong / elmore_ps(d, z) - 1) > 100 * TIGHT
