import re
from dataclasses import replace
from pathlib import Path

import pytest

from retrace_rc.paths.reports import ReportError, choose_arc, load_report, read_checks, read_dcalc, read_log

LOG = Path(__file__).parent / "cases" / "sta" / "datapath_tt_dmp_ceff_elmore.log"
ADDER = ("slice[0].first_bit_adder.adder/A", "slice[0].first_bit_adder.adder/SUM")
FLOP = ("slice[0].first_bit.register/CLK", "slice[0].first_bit.register/Q")
SYMBOLS = {"rise": "^", "fall": "v"}
PIN_LINE = re.compile(r".* [\^v] \S+/\S+ \(\S+\)")
ROUNDING_NS = 2e-6  # three figures printed to 1e-6 ns, and OpenSTA's single-precision sums


@pytest.fixture(scope="module")
def text():
    return load_report(LOG)


@pytest.fixture(scope="module")
def lines(text):
    return text.splitlines()


def joined(lines):
    return "\n".join(lines) + "\n"


def first(lines, pattern, start=0):
    return next(index for index in range(start, len(lines)) if re.fullmatch(pattern, lines[index]))


def changed(lines, index, line):
    return joined(lines[:index] + [line] + lines[index + 1:])


# PATHS OF THE COMMITTED LOG
def test_committed_log_is_clean(text):
    assert read_log(text) is None


def test_every_path_has_edges_and_rising_arrivals(text):
    paths = read_checks(text)
    assert paths
    for path in paths:
        arrivals = [pin.arrival_ns for pin in path.pins]
        assert {pin.edge for pin in path.pins} <= {"rise", "fall"}
        assert all(later > earlier for earlier, later in zip(arrivals, arrivals[1:]))
        assert arrivals[-1] == path.arrival_ns
        assert path.slack_ns == pytest.approx(path.required_ns - path.arrival_ns, abs=ROUNDING_NS)


def test_path_runs_from_launch_point_to_endpoint(text):
    for path in read_checks(text):
        launch, capture = path.pins[0], path.pins[-1]
        if launch.cell is None:
            assert (launch.pin, path.clock_network_ns) == (path.startpoint, 0.0)
        else:
            assert launch.pin.rpartition("/")[0] == path.startpoint
            assert path.clock_network_ns > 0
        assert path.endpoint in (capture.pin, capture.pin.rpartition("/")[0])


def test_cap_is_read_only_on_driving_pins(text):
    for path in read_checks(text):
        for pin in path.pins:
            assert pin.slew_ns is not None
            assert (pin.cap_pf is None) == (pin.net is None), pin.pin


def test_stage_delay_is_the_difference_of_arrivals(text, lines):
    path = read_checks(text)[0]
    index = next(index for index, pin in enumerate(path.pins) if pin.cell and pin.net)
    driver, load = path.pins[index], path.pins[index - 1]

    # hand check against the printed line
    printed = next(line for line in lines if line.endswith(f" {driver.pin} ({driver.cell})")).split()
    assert [float(word) for word in printed[:4]] == [driver.cap_pf, driver.slew_ns, driver.delay_ns,
                                                    driver.arrival_ns]
    assert printed[4] == SYMBOLS[driver.edge]
    assert driver.delay_ns == pytest.approx(driver.arrival_ns - load.arrival_ns, abs=ROUNDING_NS)


# DELAY CALCULATION OF THE COMMITTED LOG
def test_adder_arc_gives_four_edge_pairs_as_printed(text, lines):
    arcs = read_dcalc(text)[ADDER]
    assert [(arc.from_edge, arc.to_edge, arc.sense) for arc in arcs] == [
        ("rise", "fall", "negative_unate"), ("fall", "rise", "negative_unate"),
        ("rise", "rise", "positive_unate"), ("fall", "fall", "positive_unate")]
    assert {(arc.cell, arc.arc_type) for arc in arcs} == {("sky130_fd_sc_hd__fa_1", "combinational")}

    for arc in arcs:
        start = lines.index(f"A {SYMBOLS[arc.from_edge]} -> SUM {SYMBOLS[arc.to_edge]}")
        delay = next(line for line in lines[start:] if line.startswith("Delay = "))
        slew = next(line for line in lines[start:] if line.startswith("Slew = "))
        assert (arc.delay_ns, arc.slew_ns) == (float(delay.split()[-1]), float(slew.split()[-1]))


def test_flop_arc_gives_both_output_edges(text):
    arcs = read_dcalc(text)[FLOP]
    assert [(arc.from_edge, arc.to_edge, arc.sense, arc.arc_type) for arc in arcs] == [
        ("rise", "rise", "non_unate", "Reg Clk to Q"), ("rise", "fall", "non_unate", "Reg Clk to Q")]


def test_choose_arc_picks_each_edge_pair_in_either_order(text):
    arcs = read_dcalc(text)[ADDER]
    for order in (arcs, arcs[::-1]):
        for arc in arcs:
            assert choose_arc(order, arc.from_edge, arc.to_edge) == arc


def test_choose_arc_fails_for_a_pair_twice_present(text):
    arcs = read_dcalc(text)[ADDER]
    negative = choose_arc(arcs, "rise", "fall")
    twin = replace(choose_arc(arcs, "rise", "rise"), to_edge="fall")
    for order in ([negative, twin], [twin, negative]):
        with pytest.raises(ReportError, match="2 arcs"):
            choose_arc(order, "rise", "fall")


def test_choose_arc_fails_for_an_absent_pair(text):
    arcs = read_dcalc(text)[FLOP]
    for order in (arcs, arcs[::-1]):
        for edges in (("fall", "rise"), ("fall", "fall")):
            with pytest.raises(ReportError, match="0 arcs"):
                choose_arc(order, *edges)
    with pytest.raises(ReportError, match="0 arcs"):
        choose_arc([], "rise", "rise")
    with pytest.raises(ReportError, match="neither rise nor fall"):
        choose_arc(arcs, "^", "^")


# GARBLED PATHS
@pytest.mark.parametrize("garble, reason", [
    (lambda line: re.sub(r" [\^v] (\S+ \(\S+\))$", r" x \1", line), "edge cannot be read"),
    (lambda line: re.sub(r" [\^v] (\S+ \(\S+\))$", r"   \1", line), "edge cannot be read"),
    (lambda line: re.sub(r"\d( [\^v] )", r"x\1", line, count=1), "not understood, its Time column holds '[0-9.]+x'"),
    (lambda line: re.sub(r"\d\.", ".", line, count=1), "not understood, its Slew column holds"),
    (lambda line: line[11:23].strip().rjust(11) + " " * 12 + line[23:], "pin without a Slew figure"),
    (lambda line: line[8:23] + " " * 8 + line[23:], r"not understood, its Slew column holds '\d+'"),
])
def test_garbled_pin_line_fails_at_its_line(lines, garble, reason):
    index = first(lines, PIN_LINE.pattern)
    assert lines[index].startswith(" " * 12)
    garbled = garble(lines[index])
    assert garbled != lines[index]
    with pytest.raises(ReportError, match=rf"line {index + 1}: {reason}"):
        read_checks(changed(lines, index, garbled))


@pytest.mark.parametrize("inserted, reason", [
    ("stray words", "not understood"),
    ("", "no description"),
    ("Path Group: clk", "not understood"),
    ("                           0.010000    0.510195   clock uncertainty", "not understood among the path pins"),
    ("                                                  first_n[0] (net)", "net line that follows no driving pin"),
])
def test_line_inserted_inside_a_path_fails_at_its_line(lines, inserted, reason):
    index = first(lines, PIN_LINE.pattern) + 1
    assert lines[index - 1].startswith(" " * 12)  # an input pin, which drives no net
    with pytest.raises(ReportError, match=rf"line {index + 1}: {reason}"):
        read_checks(joined(lines[:index] + [inserted] + lines[index:]))


@pytest.mark.parametrize("pattern, replacement, reason", [
    (r"Path Type: max", "Path Type: min", "not a max path"),
    (r" +Cap +Slew +Delay +Time +Description", None, "column header is not Cap Slew Delay Time"),
    (r"( +)Cap( +Slew +Delay +Time +Description)", r"\1   \2", "column header is not Cap Slew Delay Time"),
    (r"        Cap        Slew(.*)", r"       Slew         Cap\1", "column header is not Cap Slew Delay Time"),
    (r"Endpoint: (.*)", r"Startpoint: \1", "path has no endpoint"),
    (r"Startpoint: (\S+)(.*)", r"Startpoint: \1x\2", "path does not start at its startpoint"),
    (r"Endpoint: (\S+)(.*)", r"Endpoint: \1x\2", "path does not end at its endpoint"),
    (r"(.*   )library setup time", r"\1library hold time", "not understood in the data required"),
    (r"(.*   )slack \((?:MET|VIOLATED)\)", r"\1slack", "no slack line"),
])
def test_garbled_path_frame_fails_at_its_line(lines, pattern, replacement, reason):
    index = first(lines, pattern)
    kept = lines[:index] + ([re.sub(pattern, replacement, lines[index])] if replacement else []) + lines[index + 1:]
    with pytest.raises(ReportError, match=rf"line \d+: {reason}"):
        read_checks(joined(kept))


def test_edge_on_a_net_line_fails(lines):
    index = first(lines, r" +\S+ \(net\)")
    edge = len(lines[index]) - len(lines[index].lstrip()) - 2
    with pytest.raises(ReportError, match=rf"line {index + 1}: edge cannot be read"):
        read_checks(changed(lines, index, lines[index][:edge] + "x" + lines[index][edge + 1:]))


def test_path_without_endpoint_fails(lines):
    index = first(lines, r"Endpoint: .*")
    kept = [line for number, line in enumerate(lines) if number != index and not (
        number == index + 1 and line.lstrip().startswith("("))]
    with pytest.raises(ReportError, match=rf"line {index + 1}: path has no endpoint"):
        read_checks(joined(kept))


def test_data_arrival_other_than_the_last_pin_fails(lines):
    index = first(lines, r" +\S+   data arrival time")
    figure = lines[index].split()[0]
    later = f"{float(figure) + 1e-6:.6f}".rjust(len(figure))
    with pytest.raises(ReportError, match=rf"line {index + 1}: data arrival differs"):
        read_checks(changed(lines, index, lines[index].replace(figure, later, 1)))


def test_path_without_pins_fails(lines):
    end = first(lines, r" +\S+   data arrival time")
    start = first(lines, r"-+") + 1
    kept = [line for number, line in enumerate(lines)
            if not start <= number < end or not (PIN_LINE.fullmatch(line) or line.endswith(" (net)")
                                                or re.search(r" [\^v] \S+ \((in|out)\)$", line))]
    with pytest.raises(ReportError, match="path has no pin"):
        read_checks(joined(kept))


def test_report_cut_mid_path_fails(text, lines):
    cut = text[:text.index(" data arrival time")]
    with pytest.raises(ReportError, match="cut short"):
        read_checks(cut)
    with pytest.raises(ReportError, match="cut short"):
        read_log(cut)

    # the path is cut, and the stages after it are whole
    index = first(lines, r" +\S+   data arrival time")
    violators = lines.index("retrace: stage violators")
    with pytest.raises(ReportError, match=r"path from line \d+ is cut short"):
        read_checks(joined(lines[:index] + lines[violators:]))


def test_missing_checks_stage_fails(lines):
    with pytest.raises(ReportError, match="no checks stage"):
        read_checks(joined([line for line in lines if line != "retrace: stage checks"]))
    start, end = lines.index("retrace: stage checks"), lines.index("retrace: stage violators")
    with pytest.raises(ReportError, match="holds no path"):
        read_checks(joined(lines[:start + 1] + lines[end:]))


# GARBLED DELAY CALCULATION
@pytest.mark.parametrize("pattern, replacement, reason", [
    (r"Delay = \S+", None, "no Delay line"),
    (r"Slew = \S+", None, "no Slew line"),
    (r"Delay = \S+", "Delay = 0.49x378", "not a number"),
    (r"Cell: \S+", "Cel: sky130_fd_sc_hd__fa_1", "not understood in the arc header"),
    (r"Arc type: .+", None, "complete Library, Cell and Arc type header"),
    (r"\.+", None, "no closing dots line"),
    (r"Delay = \S+", "Annotated value = 0.499378", "annotated delay"),
])
def test_malformed_dcalc_block_fails(lines, pattern, replacement, reason):
    index = first(lines, pattern, lines.index("retrace: stage dcalc"))
    kept = lines[:index] + ([replacement] if replacement else []) + lines[index + 1:]
    with pytest.raises(ReportError, match=reason):
        read_dcalc(joined(kept))


def test_dcalc_block_out_of_shape_fails(lines):
    arc = lines.index(f"retrace: arc {ADDER[0]} {ADDER[1]}")
    cell = first(lines, r"Cell: .*", arc)
    pair = first(lines, r"A \^ -> SUM v", arc)
    delay = first(lines, r"Delay = .*", arc)
    cases = [
        (lines[:arc] + [lines[arc]] + lines[arc:], "arc requested twice"),
        (lines[:cell] + [lines[cell + 1], lines[cell]] + lines[cell + 2:], "arc header out of order"),
        (lines[:pair] + ["A ^ -> COUT v"] + lines[pair + 1:], "arc does not join"),
        (lines[:delay] + [lines[delay]] + lines[delay:], "second Delay line"),
    ]
    for garbled, reason in cases:
        with pytest.raises(ReportError, match=reason):
            read_dcalc(joined(garbled))


def test_dcalc_arc_with_nothing_printed_fails(lines):
    index = lines.index(f"retrace: arc {FLOP[0]} {FLOP[1]}")
    with pytest.raises(ReportError, match=rf"line {index + 1}: no arc printed"):
        read_dcalc(joined(lines[:index] + [f"retrace: arc {ADDER[1]} {FLOP[1]}"] + lines[index:]))


def test_dcalc_cut_before_stage_done_fails(text, lines):
    with pytest.raises(ReportError, match="cut short"):
        read_dcalc(text[:text.index("retrace: stage done")])
    dots = first(lines, r"\.+", lines.index("retrace: stage dcalc"))
    with pytest.raises(ReportError, match="cut short"):
        read_dcalc(joined(lines[:dots + 1]))


# LOG
@pytest.mark.parametrize("marker", ["retrace: stage spef", "retrace: stage dcalc", "retrace: stage done"])
def test_log_with_a_problem_line_fails(lines, marker):
    index = lines.index(marker)
    for problem in ("Warning: inserted by the test", "Error: inserted by the test"):
        with pytest.raises(ReportError, match=rf"line {index + 1}: OpenSTA reported a problem"):
            read_log(joined(lines[:index] + [problem] + lines[index:]))


def test_log_with_a_violator_fails(lines):
    index = lines.index("retrace: stage violators") + 1

    # as OpenSTA printed it for this design with a 0.5 ns max_transition
    violation = ["max slew", "", "Pin                                    Limit    Slew   Slack",
                 "-" * 60, "slice[0].first_select/Y                 0.50    1.26   -0.76 (VIOLATED)"]
    with pytest.raises(ReportError, match=rf"line {index + 1}: slew or capacitance limit violated"):
        read_log(joined(lines[:index] + violation + lines[index:]))


def test_log_with_a_missing_or_swapped_stage_fails(lines):
    with pytest.raises(ReportError, match="stage checks where stage spef is due"):
        read_log(joined([line for line in lines if line != "retrace: stage spef"]))
    netlist, sdc = lines.index("retrace: stage netlist"), lines.index("retrace: stage sdc")
    swapped = list(lines)
    swapped[netlist], swapped[sdc] = swapped[sdc], swapped[netlist]
    with pytest.raises(ReportError, match="stage sdc where stage netlist is due"):
        read_log(joined(swapped))


def test_log_cut_before_stage_done_fails(lines):
    with pytest.raises(ReportError, match="cut short before stage done"):
        read_log(joined(lines[:lines.index("retrace: stage done")]))
    with pytest.raises(ReportError, match="output after the done stage"):
        read_log(joined(lines + ["stray words"]))


def test_missing_report_fails(tmp_path):
    for reader in (read_log, read_checks, read_dcalc):
        for empty in ("", "\n\n", None):
            with pytest.raises(ReportError, match="empty or missing"):
                reader(empty)
    with pytest.raises(ReportError, match="does not exist"):
        load_report(tmp_path / "absent.log")
