from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from retrace_rc.cells import characterize as ch
from retrace_rc.design.library import parse_file
from retrace_rc.paths import attribution, flow, summary
from retrace_rc.paths import states as side_states
from retrace_rc.paths.attribution import BOTH_MODELS, LOAD_MODEL, OUR_MODEL, AttributionError
from retrace_rc.paths.correlate import PathResult, PinResult, StageRow
from retrace_rc.paths.decks import DeckBuilder, DeckError, PathDeck, job
from retrace_rc.paths.reports import PathPin, TimingPath, load_report, read_checks
from retrace_rc.project import bounds as project_bounds
from retrace_rc.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EBUFN_4 = "sky130_fd_sc_hd__ebufn_4"
SDFXTP_1 = "sky130_fd_sc_hd__sdfxtp_1"
FA_1 = "sky130_fd_sc_hd__fa_1"

# path 1 of the OpenSTA case: slice 3's bus driver, A falling to Z falling onto bus[3]
BUS_PATH = 1
BUS_START, BUS_END = "slice[3].sum_driver/A", "slice[3].sum_driver/Z"


@pytest.fixture(scope="module")
def design(datapath_design):
    return datapath_design


@pytest.fixture(scope="module")
def paths():
    return read_checks(load_report(CASES / "sta" / "datapath_tt_dmp_ceff_elmore.log"))


@pytest.fixture(scope="module")
def library(working_library):
    return parse_file(working_library)


def _states(design, path):
    return {stage.key: side_states.allowed_states(stage)[0]
            for stage in side_states.cell_stages(path, design.netlist.instances)}


def _lumped_deck(design, paths, number, start, end, load_pf):
    path = paths[number - 1]
    chosen = _states(design, path)
    builder = DeckBuilder(design, path, number, chosen, flow.step_ns())
    slew = {pin.pin: pin for pin in path.pins}[start].slew_ns
    return builder.build_stage(start, end, None, slew, builder.build().ties, name=f"path{number}.lumped",
                               lumped_pf=load_pf)


# LUMPED LOAD
def test_the_lumped_load_of_a_bus_driver_is_the_net_less_its_own_z(design, paths):
    [z] = [pin for pin in paths[BUS_PATH - 1].pins if pin.pin == BUS_END]
    # by hand, review T2: OpenSTA's Cap of bus[3] falling is 2 x 8.50767 fF of ebufn_4 Z, 1.52043 fF of sdfxtp_1 D
    # and 16.98925 fF of wire, 35.525 fF; the run takes off the driver's own Z, the mean of 8.88783 and 8.50767 fF
    assert 2 * 8.50767 + 1.52043 + 16.98925 == pytest.approx(z.cap_pf * 1e3, abs=1e-3)
    assert z.cap_pf == pytest.approx(0.035525, abs=1e-9)
    own, lumped = attribution.lumped_load(design, EBUFN_4, "Z", z.cap_pf, "tt")
    assert own * 1e3 == pytest.approx((8.88783 + 8.50767) / 2, abs=1e-4)
    assert lumped * 1e3 == pytest.approx(35.525 - 8.69775, abs=1e-4)


def test_the_lumped_deck_holds_the_driver_alone_on_one_capacitor(design, paths):
    deck = _lumped_deck(design, paths, BUS_PATH, BUS_START, BUS_END, 0.02682725)
    assert "* bus[3], lumped" in deck.text
    [line] = [line for line in deck.text.splitlines() if line.endswith("$ lumped load")]
    assert line.split()[3] == "2.682725e-14"
    # no wire of bus[3], no other driver and no sink: the one instance and its one capacitor
    assert (deck.instances, deck.resistors, deck.capacitors) == (1, 0, 1)
    assert "slice[3].operand_driver" not in deck.text and "later_bit.register" not in deck.text
    assert deck.ties[("slice[3].sum_driver", "TE_B")] == 0
    assert [probe.pin for probe in deck.probes] == [BUS_START, BUS_END]


def test_a_driver_that_is_not_three_state_takes_the_whole_net(design, paths):
    [q] = [pin for pin in paths[6].pins if pin.pin == "slice[0].first_bit.register/Q"]
    assert attribution.lumped_load(design, SDFXTP_1, "Q", q.cap_pf, "tt") == (0.0, q.cap_pf)


def test_a_net_with_more_than_its_driver_simulated_cannot_be_lumped(design, paths):
    path = paths[BUS_PATH - 1]
    builder = DeckBuilder(design, path, BUS_PATH, _states(design, path), flow.step_ns(), lumped={"bus[3]": 1e-14})
    with pytest.raises(DeckError, match="bus\\[3\\] with 3 simulated pins cannot be lumped"):
        builder.build()


def test_a_load_that_leaves_nothing_outside_the_pin_fails(design):
    with pytest.raises(AttributionError, match="outside the pin"):
        attribution.lumped_load(design, EBUFN_4, "Z", 0.0086, "tt")


# VERDICT
def _stage():
    return dict(path=1, start="u1/A", end="u1/Z", kind="ebufn_4 A->Z", arc="ebufn_4 A->Z cell_fall, fall_transition",
                slew_ns=0.08, net_pf=0.0355, own_pf=0.0087, lumped_pf=0.0268)


LIMITS = {"delay": 10.0, "slew": 3.5}


def _runs(sta=0.215, table=0.2, ramp=0.2, wave=0.2, pins=0.2, path_deck=0.2, slew=0.07):
    """Delays in ns of each run; every slew is the same unless given for the path deck."""
    return {"sta": (sta, 0.07), "table": (table, 0.07), "ramp": (ramp, 0.07), "wave": (wave, 0.07),
            "pins": (pins, 0.07), "path_deck": (path_deck, slew)}


def test_the_shares_add_up_to_opensta_s_error_against_the_path_deck(bounds):
    judged = attribution.judge(_stage(), _runs(sta=0.2161, table=0.2152, ramp=0.2149, wave=0.2071, pins=0.2003),
                               LIMITS, bounds)
    shares = judged.shares("delay")
    assert shares == pytest.approx({"OpenSTA's tables": 0.9, "table fit": 0.3, "input": 7.8, "pin capacitance": 6.8,
                                    "net resistance": 0.3}, abs=1e-9)
    assert sum(shares.values()) == pytest.approx(16.1, abs=1e-9)
    assert judged.ours_ps("delay") == pytest.approx(7.1, abs=1e-9)
    assert judged.openstas_ps("delay") == pytest.approx(9.0, abs=1e-9)
    assert judged.missed() == ["delay"]


@pytest.mark.parametrize("sign", [1, -1])
def test_opensta_s_shares_just_past_the_limit_alone_are_its_load_model_and_just_inside_both_models(bounds, sign):
    # our pin capacitance share is 4.999 ps, and OpenSTA's tables take the rest of a miss of 15 ps or more
    ours = 0.2 + sign * 0.004999
    past = attribution.judge(_stage(), _runs(sta=ours + sign * 0.010001, table=ours, ramp=ours, wave=ours),
                             LIMITS, bounds)
    assert past.verdict == LOAD_MODEL
    inside = attribution.judge(_stage(), _runs(sta=ours + sign * 0.009999, table=ours, ramp=ours, wave=ours),
                               LIMITS, bounds)
    assert inside.verdict == BOTH_MODELS


@pytest.mark.parametrize("sign", [1, -1])
def test_our_shares_just_past_the_limit_are_our_model(bounds, sign):
    ours = 0.2 + sign * 0.010001
    assert attribution.judge(_stage(), _runs(sta=ours + sign * 0.011, table=ours, ramp=ours, wave=ours), LIMITS,
                             bounds).verdict == OUR_MODEL
    ours = 0.2 + sign * 0.009999
    assert attribution.judge(_stage(), _runs(sta=ours + sign * 0.011, table=ours, ramp=ours, wave=ours), LIMITS,
                             bounds).verdict == LOAD_MODEL


@pytest.mark.parametrize("sign", [1, -1])
def test_a_table_that_misses_the_ramp_run_just_past_the_arc_bound_is_our_model(bounds, sign):
    # 5% of the ramp run's 0.2 ns is 10 ps, and OpenSTA's tables alone would explain the miss
    runs = _runs(sta=0.2 + sign * 0.03, table=0.2 + sign * 0.010001)
    assert attribution.judge(_stage(), runs, LIMITS, bounds).verdict == OUR_MODEL
    runs = _runs(sta=0.2 + sign * 0.03, table=0.2 + sign * 0.009999)
    assert attribution.judge(_stage(), runs, LIMITS, bounds).verdict == LOAD_MODEL


def test_a_slew_that_misses_is_judged_on_its_own_shares(bounds):
    # the delay meets its limit, and the slew misses by 4 ps, all of it in the pin capacitance
    runs = {**_runs(sta=0.2), "wave": (0.2, 0.074), "ramp": (0.2, 0.074), "table": (0.2, 0.074), "sta": (0.2, 0.074)}
    judged = attribution.judge(_stage(), runs, LIMITS, bounds)
    assert judged.missed() == ["slew"] and judged.verdict == OUR_MODEL
    assert judged.shares("slew")["pin capacitance"] == pytest.approx(4.0, abs=1e-9)


# TABLES
# The interpolation is grid.bilinear, held off the grid in both axes and in the last interval of a table whose
# corners all differ by test_grid.py (test_bilinear_off_grid_in_both_axes, test_bilinear_in_last_interval_of_
# both_axes). These tests hold the reader: its units, its axes and the arc it picks.
LIBRARY = """library (case) {
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (t) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.0, 4.0, 9.0", "2.0, 7.0, 20.0", "5.0, 11.0, 40.0");
        }
        fall_transition (t) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.5, 0.6, 0.7", "0.8, 0.9, 1.0", "1.1, 1.2, 1.3");
        }
      }
    }
  }
}
"""


def test_the_reader_takes_index_1_as_slew_and_index_2_as_load(design):
    delay, transition = attribution.arc_tables(parse_liberty(LIBRARY), "sky130_fd_sc_hd__inv_1", "A", "Y", "rise",
                                               "fall", (), design.header)
    # by hand, in the last interval of both axes: u = (0.7 - 0.1) / 0.9, v = (0.08 - 0.01) / 0.09
    u, v = 0.6 / 0.9, 0.07 / 0.09
    hand = (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 11.0 + (1 - u) * v * 20.0 + u * v * 40.0
    assert delay.at(0.7, 0.08) == pytest.approx(hand, rel=1e-12, abs=0)
    assert delay.at(0.1, 0.001) == pytest.approx(2.0, rel=1e-12, abs=0)
    assert delay.at(0.01, 0.01) == pytest.approx(4.0, rel=1e-12, abs=0)
    assert transition.at(1.0, 0.001) == pytest.approx(1.1, rel=1e-12, abs=0)


def test_the_edges_pick_the_table_and_the_sense(design):
    library = parse_liberty(LIBRARY)
    with pytest.raises(AttributionError, match="0 arcs fit rise to rise"):
        attribution.arc_tables(library, "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "rise", (), design.header)
    with pytest.raises(AttributionError, match="0 cell_rise tables"):
        attribution.arc_tables(library, "sky130_fd_sc_hd__inv_1", "A", "Y", "fall", "rise", (), design.header)


@pytest.mark.parametrize("remove, message", [
    ('        fall_transition (t) {\n          index_1 ("0.01, 0.1, 1.0");\n          index_2 ("0.001, 0.01, 0.1");'
     '\n          values ("0.5, 0.6, 0.7", "0.8, 0.9, 1.0", "1.1, 1.2, 1.3");\n        }\n', "0 fall_transition"),
    ('        related_pin : "A";\n', "0 arcs fit"),
    ('          values ("1.0, 4.0, 9.0", "2.0, 7.0, 20.0", "5.0, 11.0, 40.0");\n', "cell_fall does not read"),
])
def test_a_missing_table_or_arc_fails(design, remove, message):
    assert remove in LIBRARY
    library = parse_liberty(LIBRARY.replace(remove, ""))
    with pytest.raises(AttributionError, match=message):
        attribution.arc_tables(library, "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall", (), design.header)


def test_a_missing_cell_or_pin_or_a_point_outside_the_table_fails(design):
    library = parse_liberty(LIBRARY)
    with pytest.raises(AttributionError, match="0 groups named sky130_fd_sc_hd__nand2_1"):
        attribution.arc_tables(library, "sky130_fd_sc_hd__nand2_1", "A", "Y", "rise", "fall", (), design.header)
    with pytest.raises(AttributionError, match="0 groups named Z"):
        attribution.arc_tables(library, "sky130_fd_sc_hd__inv_1", "A", "Z", "rise", "fall", (), design.header)
    delay, _ = attribution.arc_tables(library, "sky130_fd_sc_hd__inv_1", "A", "Y", "rise", "fall", (), design.header)
    with pytest.raises(AttributionError, match="outside the table"):
        delay.at(1.1, 0.05)


def test_the_tied_state_picks_the_when_of_a_non_unate_arc(design, library):
    # A rising with B low and CIN high drops SUM, the negative arc of (!B&CIN)|(B&!CIN)
    delay, transition = attribution.arc_tables(library, FA_1, "A", "SUM", "rise", "fall", (("B", 0), ("CIN", 1)),
                                               design.header)
    assert delay.name.endswith("when (!B&CIN)|(B&!CIN) cell_fall") and transition.name.endswith("fall_transition")
    with pytest.raises(AttributionError, match="0 arcs fit rise to fall"):
        attribution.arc_tables(library, FA_1, "A", "SUM", "rise", "fall", (("B", 1), ("CIN", 1)), design.header)
    with pytest.raises(AttributionError, match="sets no CIN"):
        attribution.arc_tables(library, FA_1, "A", "SUM", "rise", "fall", (("B", 0),), design.header)


def test_the_bus_driver_reads_its_fall_tables_and_not_its_enable(design, library):
    delay, transition = attribution.arc_tables(library, EBUFN_4, "A", "Z", "fall", "fall", (("TE_B", 0),),
                                               design.header)
    assert delay.name == "ebufn_4 A->Z cell_fall" and transition.name == "ebufn_4 A->Z fall_transition"
    # the load index starts at Z's own capacitance plus the first load of the grid
    assert delay.index_2[0] * 1e3 == pytest.approx(8.69775 + 0.5, abs=1e-4)


# PENDING MISSES
def _row(path, end, error_ps, kind="ebufn_4 A->Z"):
    return StageRow(path, kind, end.replace("/Z", "/A"), end, 0.2 + error_ps * 1e-3, 0.2, 0.07, 0.07, 0.2 + error_ps
                    * 1e-3, 0.07)


def _correlation(attributed):
    results = [PathResult(number, "a", "y", 1.0, 1.0, [PinResult("a", 0.5, 0.1), PinResult(f"u{number}/A", 0.6, 0.1),
                                                        PinResult(f"u{number}/Z", 0.8, 0.07)],
                          [_row(number, f"u{number}/Z", 15.0)])
               for number in (1, 2, 3)]
    alone = flow.Standalone(1, "u1/A", "u1/Z", "y", 0.1, 0.2, 0.001, 0.2, 0.001, 0.2, 0.001, samples=96)
    return flow.Correlation("tt", flow.CALCULATOR, "lib", "spef", "", [], [], {}, [], results, standalone=alone,
                            resolution=(0.0, []), attribution=attributed)


def _attributed(path, pins_delay_ns):
    """A miss of 15 ps, OpenSTA's input taking 15 ps less the pin capacitance share."""
    stage = {**_stage(), "path": path, "start": f"u{path}/A", "end": f"u{path}/Z"}
    runs = _runs(sta=0.215, table=0.215, ramp=0.215, wave=pins_delay_ns, pins=0.2)
    return attribution.judge(stage, runs, LIMITS, project_bounds())


def test_open_misses_leaves_out_a_stage_of_the_load_model_and_keeps_the_others(bounds):
    # path 1: pins 0.5 ps of ours, so OpenSTA's input alone misses; path 2: 11 ps of ours; path 3: not attributed
    attributed = [_attributed(1, 0.2005), _attributed(2, 0.211)]
    assert [driver.verdict for driver in attributed] == [LOAD_MODEL, OUR_MODEL]
    misses = flow.open_misses(_correlation(attributed), bounds)
    assert sorted(misses) == ["retrace_rc:path_stages:tt/path2/u2/Z", "retrace_rc:path_stages:tt/path3/u3/Z"]
    ours = misses["retrace_rc:path_stages:tt/path2/u2/Z"]
    assert ours.startswith("ebufn_4 A->Z: delay off by +15.00 ps, allowed 10.00 ps; delay +15.00 ps is ours "
                           "+11.00 ps and OpenSTA's +4.00 ps")
    assert "pin capacitance +11.00 ps" in ours and ours.endswith("so it is put down to our model")
    # path 3 was not attributed, so its miss stands as it was
    assert misses["retrace_rc:path_stages:tt/path3/u3/Z"] == "ebufn_4 A->Z: delay off by +15.00 ps, allowed 10.00 ps"
    assert len(flow.open_misses(_correlation(None), bounds)) == 3


def test_only_cell_stages_inside_their_tables_are_attributed(bounds):
    correlation = _correlation(None)
    rows = correlation.results[0].stages
    rows.append(StageRow(1, "wire far end", "u1/Z", "y", 0.002, 0.001, 0.07, 0.07, net="y"))
    rows.append(StageRow(1, "clock network", "clock port", "f1/CLK", 0.3, 0.2, 0.03, 0.03))
    rows.append(replace(_row(1, "u4/Z", 15.0), outside="load 0.3 pF outside 0.0092 to 0.27 pF"))
    found = attribution.cell_stage_misses(correlation, bounds)
    assert [(index, k, row.end) for index, k, row, _ in found] == [(0, 0, "u1/Z"), (1, 0, "u2/Z"), (2, 0, "u3/Z")]


def test_the_report_gives_each_attribution_and_its_verdict(tmp_path, bounds):
    correlation = _correlation([_attributed(1, 0.2005), _attributed(2, 0.211)])
    correlation.paths = [_timing_path(number) for number in (1, 2, 3)]
    correlation.decks = [PathDeck(f"path{k}", "", [], 0.2, 3.0, 0.001, 3, 60, 10, 12) for k in (1, 2, 3)]
    correlation.step_ns = 0.00025
    listed = summary.write_report(correlation, bounds, "retrace-rc paths", "abc1234", tmp_path / "paths_tt.md")
    text = (tmp_path / "paths_tt.md").read_text()
    assert "## Stage attribution" in text
    assert "| 1 | ebufn_4 A->Z u1/Z | 0.080000 | 35.500 | 8.700 | 26.800 | OpenSTA's load model |" in text
    assert ("| 2 | ebufn_4 A->Z u2/Z | delay | 0.215000 | 0.200000 | +15.00 | +0.00 | +0.00 | +4.00 | +11.00 | "
            "+0.00 | +11.00 | +4.00 | 10.00 |") in text
    assert any(line.startswith("path 1 ebufn_4 A->Z u1/A to u1/Z:") and line.endswith("OpenSTA's load model")
               for line in listed)
    assert any(line.startswith("path 2 ") and line.endswith("down to our model") for line in listed)
    assert any(line.startswith("path 3 ") and line.endswith("allowed 10.00 ps") for line in listed)


def _timing_path(number):
    pins = [PathPin("a", None, "rise", 0.0, 0.5, 0.1, 0.01, "a"),
            PathPin(f"u{number}/A", EBUFN_4, "rise", 0.1, 0.6, 0.1, None, None),
            PathPin(f"u{number}/Z", EBUFN_4, "rise", 0.2, 0.8, 0.07, 0.0355, "y")]
    return TimingPath("a", f"u{number}/Z", "clk", pins, 0.0, 0.8, 4.5, 3.7)


# SECOND SIMULATION
def test_the_driver_alone_meets_the_characterisation_bench_at_the_same_point(design, paths, library, tmp_path):
    """The lumped deck of the bus driver on path 1 against ebufn_4's own characterisation deck at OpenSTA's slew
    and net capacitance, which the bench loads with the index less Z's own capacitance by its own rule."""
    path = paths[BUS_PATH - 1]
    by_pin = {pin.pin: pin for pin in path.pins}
    slew, net = by_pin[BUS_START].slew_ns, by_pin[BUS_END].cap_pf
    _, lumped = attribution.lumped_load(design, EBUFN_4, "Z", net, "tt")
    deck = _lumped_deck(design, paths, BUS_PATH, BUS_START, BUS_END, lumped)

    bench = ch.prepare("ebufn_4", "tt", design.extracted)
    view = design.cells[EBUFN_4].pins["Z"]
    bench.pin_caps["Z"] = (view.rise_pf * 1e-12, view.fall_pf * 1e-12)
    [a] = [a for a, arc in enumerate(bench.arcs)
           if (arc.related_pin, arc.pin, arc.timing_type) == ("A", "Z", "combinational")]
    assert bench.arcs[a].states == ((("TE_B", 0),),)
    slew_s, load_f = slew * 1e-9, net * 1e-12
    stimulus = bench._stimulus(slew_s, ch.LADDER_SETTLE_S + ch.LADDER_SETTLE_S_PER_F * load_f)
    point = bench._arc_point(("grid", a, 0, slew_s, load_f), a, 0, stimulus, load_f)
    bench_decks = bench._decks("attribution_bench", [point])
    assert f"alter cload_z = {lumped * 1e-12:.6e}" in bench_decks[0].text

    pool = Pool(tmp_path / "cache", tmp_path / "runs", jobs=2)
    [run] = pool.run([job(deck, "tt")])
    [(_, values)] = bench._take_points(pool.run(bench_decks))
    pins = {pin.pin: pin for pin in flow.correlate.read_pins(deck, run.points[0], design.header, design.vdd)}
    alone_delay = pins[BUS_END].arrival_ns - pins[BUS_START].arrival_ns
    alone_slew = pins[BUS_END].slew_ns

    # A falls on the bench's second edge, and ebufn_4 is positive unate, so Z falls there too
    bench_delay = values["d2"] * 1e9
    bench_slew = values["s2"] * 1e9 / design.header.slew_derate_from_library
    rc_runs = project_bounds()["rc_runs"]
    for alone_ns, bench_ns in ((alone_delay, bench_delay), (alone_slew, bench_slew)):
        limit_ps = max(rc_runs["error_pct"] / 100 * bench_ns * 1e3, rc_runs["error_ps"])
        assert abs(alone_ns - bench_ns) * 1e3 <= limit_ps, (alone_ns, bench_ns)
