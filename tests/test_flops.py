import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from retrace_rc import project
from retrace_rc.cells import catalogue, characterize as ch, grid, kit
from retrace_rc.cells.arcs import Function
from retrace_rc.cells.characterize import CharacterisationError
from retrace_rc.cells.flops import (
    HISTORY_LEAD_S,
    HOLD,
    PULSE,
    SEARCH_MAX_STEP_SHARE,
    SETUP,
    Constraint,
    FlopRun,
    Storage,
    Transistor,
    cell_nodes,
    next_state_pin,
    refine_line,
    storage_nodes,
    transistors,
)
from retrace_rc.cells.header import load_header
from retrace_rc.cells.liberty import LibertyError, cell_group
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.spice.pool import Pool

CASES = Path(__file__).parent / "cases" / "flops"
VDD = 1.8
R_MASTER, C_MASTER, R_SLAVE, C_SLAVE, R_Q, C_Q = 10e3, 10e-15, 5e3, 6e-15, 8e3, 1e-15
C_CLK, C_D = 3e-15, 2e-15


class BehaviouralRun(FlopRun):
    # the behavioural latches are switches into capacitors, so their nodes are named here
    def _find_storage(self):
        return Storage(("m_n", "m"), ("s", "s_n"))


def _header():
    return load_header(kit.shipped_lib(ch.CORNERS["tt"].shipped_lib))


def _behavioural():
    return BehaviouralRun("dfxtp_1", ch.CORNERS["tt"], _header(), CASES / "dfxtp_1.spice",
                          kit.read_lef_cell("dfxtp_1"), catalogue.spec("dfxtp_1"), bounds=project.bounds())


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flops")
    return Pool(folder / "cache", folder / "runs", jobs=2)


# HAND FIGURES
def _ramp_response(t, ramp, tau):
    """Share of the swing reached at t after the start of a ramp of length ramp through one RC."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return (ramp + tau * math.exp(-t / tau) - tau * math.exp(-(t - ramp) / tau)) / ramp


def _master_crossing(ramp):
    """From the data pin's midpoint to the master capacitor's midpoint, the window that setup and hold share."""
    tau = R_MASTER * C_MASTER
    return brentq(lambda t: _ramp_response(t, ramp, tau) - 0.5, 0, ramp + 50 * tau, xtol=1e-18) - ramp / 2


def _clock_to_q(load):
    return math.log(2) * (R_SLAVE * C_SLAVE + R_Q * (C_Q + load)), math.log(4) * R_Q * (C_Q + load)


def _search(run, pool, constraint, edge, slew, data_slew, fine_step=None, window=None, results=None):
    values = []
    for k, case in enumerate(run.cases(constraint, edge)):
        tag, render, cost = run.search_point(("search", 0, edge, k, slew, data_slew), constraint, edge, case, slew,
                                             data_slew, window)
        text = render(0)
        if fine_step:
            text = re.sub(r"tran \S+ (\S+) 0 \S+", lambda match: f"tran {fine_step:e} {match.group(1)} 0 "
                          f"{fine_step * SEARCH_MAX_STEP_SHARE:e}", text)
        [result] = pool.run([run._deck(f"search_{constraint.timing_type}_{edge}_{k}", [text], cost_s=cost)])
        if results is not None:
            results.append(result.points[0])
        values.append(run._search_value(constraint, edge, k, result.points[0], (slew, data_slew)))
    low, high = run.search_range(constraint.timing_type, slew, data_slew, edge)
    return max(values), (high - low) / 2 ** run.bounds["arcs"]["bisection_steps"]


# STORAGE NODES BY STRUCTURE
@pytest.mark.parametrize("cell, master, slave", [
    ("dfxtp_1", ("a_466_413#", "a_634_159#"), ("a_891_413#", "a_1059_315#")),
    ("sdfxtp_1", ("a_933_413#", "a_1092_183#"), ("a_1349_413#", "a_1520_315#")),
])
def test_storage_nodes_of_the_extracted_flops(cell, master, slave):
    devices = transistors(CASES / f"{kit.full_name(cell)}.spice", kit.full_name(cell))
    assert storage_nodes(devices, "Q") == Storage(master, slave)


def _latch(prefix, gate, node):
    return [Transistor(f"{prefix}1", node, gate, "VPWR", "pfet"), Transistor(f"{prefix}2", node, gate, "VGND", "nfet"),
            Transistor(f"{prefix}3", f"{prefix}_mid", node, "VPWR", "pfet"),
            Transistor(f"{prefix}4", gate, "CLK", f"{prefix}_mid", "pfet")]


def _flop(gate=True):
    devices = _latch("m", "m_in", "m_out") + _latch("s", "s_in", "s_out")
    devices += [Transistor("q1", "Q", "s_out", "VPWR", "pfet"), Transistor("q2", "Q", "s_out", "VGND", "nfet")]
    if gate:
        devices += [Transistor("t1", "m_out", "CLK", "s_in", "nfet"), Transistor("t2", "s_in", "CLKB", "m_out", "pfet")]
    return devices


def test_storage_nodes_in_either_device_order():
    assert storage_nodes(_flop(), "Q") == Storage(("m_in", "m_out"), ("s_in", "s_out"))
    assert storage_nodes(list(reversed(_flop())), "Q") == Storage(("m_in", "m_out"), ("s_in", "s_out"))


@pytest.mark.parametrize("devices", [
    _flop(gate=False),                                                   # no transmission gate between the latches
    _flop()[4:],                                                         # one loop only
    _flop() + _latch("x", "x_in", "x_out"),                              # a third loop
    [device for device in _flop() if device.name != "q2"],               # Q has no output inverter
])
def test_storage_nodes_fail_on_a_wrong_structure(devices):
    with pytest.raises(CharacterisationError):
        storage_nodes(devices, "Q")


def test_transistors_fail_on_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\nX0 Q A VGND VNB\n.ends\n")
    with pytest.raises(CharacterisationError):
        transistors(netlist, "sky130_fd_sc_hd__dfxtp_1")
    netlist.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n")
    with pytest.raises(CharacterisationError):
        transistors(netlist, "sky130_fd_sc_hd__dfxtp_1")


def test_storage_initial_levels_follow_q_and_the_master():
    storage = Storage(("m_in", "m_out"), ("s_in", "s_out"))
    assert storage.initial("1.8", "mic", "qic") == {"m_in": "1.8-mic", "m_out": "mic", "s_in": "qic",
                                                     "s_out": "1.8-qic"}


# CASES OF EACH CONSTRAINT
def test_scan_enable_cases_store_both_levels_with_d_and_scd_apart():
    run = FlopRun.__new__(FlopRun)
    run.cell, run.data_pins = "sdfxtp_1", ["D", "SCD", "SCE"]
    run.spec = catalogue.spec("sdfxtp_1")
    run.next_state = Function(run.spec.ff["next_state"])
    for edge in ("rise", "fall"):
        cases = run.cases(Constraint(SETUP, "SCE", "CLK"), edge)
        assert sorted(case.stored for case in cases) == [0, 1]
        for case in cases:
            levels = dict(case.levels)
            assert levels["D"] != levels["SCD"]
    [d_case] = run.cases(Constraint(SETUP, "D", "CLK"), "rise")
    assert dict(d_case.levels) == {"D": 0, "SCD": 0, "SCE": 0} and d_case.stored == 1
    [hold_case] = run.cases(Constraint(HOLD, "SCD", "CLK"), "fall")
    assert dict(hold_case.levels)["SCE"] == 1 and hold_case.stored == 1


def test_next_state_pin():
    assert next_state_pin("(D&!SCE)|(SCD&SCE)") == "D"
    with pytest.raises(CharacterisationError):
        next_state_pin("!()")


# BEHAVIOURAL FLIP-FLOP AGAINST ITS CLOSED FORMS
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_and_hold_against_the_master_rc(pool, edge):
    run = _behavioural()
    slew = run.constraint_slews[0]
    ramp = run._full_swing(slew, edge)
    setup, step = _search(run, pool, Constraint(SETUP, "D", "CLK"), edge, slew, slew)
    hold, _ = _search(run, pool, Constraint(HOLD, "D", "CLK"), edge, slew, slew)

    # the search reports the passing end of its last bracket
    assert setup == pytest.approx(_master_crossing(ramp) + step / 2, abs=step / 2 + 0.1e-12)
    assert hold == pytest.approx(-_master_crossing(ramp) + step / 2, abs=step / 2 + 0.1e-12)


# SEARCH WINDOWS
def test_a_window_that_holds_the_limit_resolves_a_quarter_picosecond(pool):
    run = _behavioural()
    slew = run.constraint_slews[0]
    constraint = Constraint(SETUP, "D", "CLK")
    whole, _ = _search(run, pool, constraint, "rise", slew, slew)
    results = []
    window = run.search_window(SETUP, slew, slew, "rise", whole + 30e-12)
    value, _ = _search(run, pool, constraint, "rise", slew, slew, window=window, results=results)
    assert window[1] - window[0] == pytest.approx(256e-12, rel=1e-9, abs=0)
    assert results[0]["passes"] == 1
    assert results[0]["value"] - results[0]["low"] == pytest.approx(0.25e-12, rel=1e-6, abs=0)
    # the finer bracket lies inside the whole range's last bracket
    assert whole - (run.search_range(SETUP, slew, slew, "rise")[1] - run.search_range(SETUP, slew, slew, "rise")[0]) \
        / 1024 <= value <= whole


@pytest.mark.parametrize("offset_ps", [-200.0, 200.0])
def test_a_window_that_misses_the_limit_is_followed_by_the_whole_range(pool, offset_ps):
    run = _behavioural()
    slew = run.constraint_slews[0]
    constraint = Constraint(HOLD, "D", "CLK")
    whole, _ = _search(run, pool, constraint, "fall", slew, slew)
    results = []
    window = run.search_window(HOLD, slew, slew, "fall", whole + offset_ps * 1e-12)
    value, _ = _search(run, pool, constraint, "fall", slew, slew, window=window, results=results)
    assert results[0]["passes"] == 2
    assert value == whole


def test_search_decks_carry_a_retry_one_print_step_longer():
    run = _behavioural()
    slew = run.constraint_slews[1]
    constraint = Constraint(HOLD, "D", "CLK")
    points = [run.search_point(("search", 0, "rise", k, slew, slew), constraint, "rise", case, slew, slew)
              for k, case in enumerate(run.cases(constraint, "rise"))]
    [deck] = run._decks("search1", points)
    primary, retry = deck.text.splitlines(), deck.retry_text.splitlines()
    assert len(primary) == len(retry)
    changed = [(old, new) for old, new in zip(primary, retry) if old != new]
    # the clock history, the reference and the trials
    assert len(changed) == 3 and all(old.strip().startswith("tran ") for old, _ in changed)
    for old, new in changed:
        step, stop = (float(value) for value in old.split()[1:3])
        assert float(new.split()[2]) == pytest.approx(stop + step, rel=1e-6, abs=0)        # six digits
        assert old.split()[3:] == new.split()[3:]
    # the measure at the end of the run stays where it was
    assert [line for line in primary if "at=" in line] == [line for line in retry if "at=" in line]


def test_search_window_is_clipped_to_the_range_and_fails_outside_it():
    run = _behavioural()
    slew = run.constraint_slews[1]
    low, high = run.search_range(SETUP, slew, slew, "rise")
    half = run.search_window_s / 2
    assert run.search_window_s == pytest.approx(256e-12, rel=1e-12, abs=0)
    assert run.search_window(SETUP, slew, slew, "rise", low + 10e-12) == (low, low + 10e-12 + half)
    # a prediction just inside the far reach of the window still leaves a window; just past it fails
    assert run.search_window(SETUP, slew, slew, "rise", low - half + 1e-12)[0] == low
    with pytest.raises(CharacterisationError, match="outside"):
        run.search_window(SETUP, slew, slew, "rise", low - half - 1e-12)
    with pytest.raises(CharacterisationError, match="not inside"):
        run.search_point(("search", 0, "rise", 0, slew, slew), Constraint(SETUP, "D", "CLK"), "rise",
                         run.cases(Constraint(SETUP, "D", "CLK"), "rise")[0], slew, slew, (low - 1e-12, low + 1e-10))


def _started():
    run = _behavioural()
    run.max_capacitance = {"Q": 100e-15}
    run._start_grids()
    return run


def _searched(run, values, widths):
    """A run whose D setup table (constraint 0) was searched on its 3 by 3 start, with one case a point."""
    clock, data = run.constraint_axes[0]
    for edge in ("rise", "fall"):
        for i, x in enumerate(clock):
            for j, y in enumerate(data):
                run.case_points[(0, edge, 0, x, y)] = values[i][j]
                run.case_widths[(0, edge, 0, x, y)] = widths[i][j]
                run.constraint_points[(0, edge, x, y)] = values[i][j]
    run.searched_axes[0] = (clock, data)


@pytest.mark.parametrize("end", ["high", "low"])
def test_a_range_end_printed_in_six_digits_is_still_an_end(end):
    run = _behavioural()
    constraint = Constraint(SETUP, "D", "CLK")
    slew, data_slew = run.constraint_slews[0], 18.7e-12
    low, high = run.search_range(SETUP, slew, data_slew, "rise")
    step = (high - low) / 1024
    if end == "high":
        # six digits may round an end down by up to half a unit in the sixth digit
        printed = high * (1 - 5e-6)
        with pytest.raises(CharacterisationError, match="no step passed"):
            run._search_value(constraint, "rise", 0, _values(value=printed, low=printed - step), (slew, data_slew))
    else:
        printed = low * (1 + 5e-6) if low > 0 else low * (1 - 5e-6)
        with pytest.raises(CharacterisationError, match="every step passed"):
            run._search_value(constraint, "rise", 0, _values(value=printed + step, low=printed), (slew, data_slew))
    # one step inside either end is a value
    assert run._search_value(constraint, "rise", 0, _values(value=high - step, low=high - 2 * step),
                             (slew, data_slew)) == high - step
    assert run._search_value(constraint, "rise", 0, _values(value=low + 2 * step, low=low + step),
                             (slew, data_slew)) == low + 2 * step


def test_coarse_points_are_searched_again_after_the_first_round():
    run = _started()
    clock, data = run.constraint_axes[0]
    fine, coarse = 0.37e-12, 0.38e-12
    widths = [[fine] * 3 for _ in range(3)]
    widths[2][1] = coarse
    _searched(run, [[100e-12] * 3] * 3, widths)
    assert (clock[2], data[1]) not in run._constraint_wanted(0, 1)
    wanted = run._constraint_wanted(0, 2)
    assert (clock[2], data[1]) in wanted and (clock[2], data[0]) not in wanted


def test_a_new_point_is_predicted_from_the_last_round_and_a_known_one_keeps_its_value():
    run = _started()
    clock, data = run.constraint_axes[0]
    values = [[10e-12, 20e-12, 40e-12], [15e-12, 30e-12, 70e-12], [25e-12, 50e-12, 110e-12]]
    _searched(run, values, [[1e-12] * 3] * 3)
    x, y = (clock[1] + clock[2]) / 2, 0.3 * data[1] + 0.7 * data[2]
    hand = grid.bilinear(clock, data, values, x, y)
    assert run._predicted(0, "rise", 0, x, y) == pytest.approx(hand, rel=1e-12, abs=0)
    assert run._predicted(0, "rise", 0, clock[2], data[2]) == 110e-12


@pytest.mark.parametrize("width_ps, last, done, verdict", [
    (0.37, False, True, "pass"), (0.38, False, False, None), (0.38, True, True, "miss")])
def test_a_table_with_coarse_points_stays_open_or_misses(width_ps, last, done, verdict):
    # a plane on the 3 by 3 start passes refinement; its brackets decide whether it is done
    run = _started()
    clock, data = run.constraint_axes[0]
    for edge in ("rise", "fall"):
        for x in clock + grid.midpoints(clock):
            for y in data + grid.midpoints(data):
                run.constraint_points[(0, edge, x, y)] = 10e-12 + 0.05 * x + 0.02 * y
        for x in clock:
            for y in data:
                run.case_widths[(0, edge, 0, x, y)] = 0.25e-12
    run.case_widths[(0, "fall", 0, clock[1], data[2])] = width_ps * 1e-12
    run._refine_constraint(0, last=last)
    assert run.constraint_done[0] == done
    assert run.constraint_verdicts.get(0, (None,))[0] == verdict
    if verdict == "miss":
        worst = run.constraint_verdicts[0][1]
        assert worst[6] == "bracket" and worst[4] == pytest.approx(0.38e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("lines, crowded", [(15, False), (16, True)])
def test_refinement_stops_before_a_cut_past_the_most_points_of_an_axis(lines, crowded):
    # a plane whose first cell has its centre 5 ps off, so each axis gets two more points there
    run = _started()
    clock = grid.geometric(run.constraint_slews[0], run.constraint_slews[-1], lines)
    data = list(run.constraint_slews)
    run.constraint_axes[0] = (clock, data)
    for edge in ("rise", "fall"):
        for x in clock + grid.midpoints(clock):
            for y in data + grid.midpoints(data):
                run.constraint_points[(0, edge, x, y)] = 10e-12 + 0.05 * x + 0.02 * y
        x, y = grid.midpoints(clock)[0], grid.midpoints(data)[0]
        run.constraint_points[(0, edge, x, y)] += 5e-12
    run._refine_constraint(0, last=False)
    assert run.constraint_done[0] == crowded
    assert (0 in run.constraint_notes) == crowded
    if not crowded:
        assert [len(axis) for axis in run.constraint_axes[0]] == [17, 5]


# At the 122 ps slew the pulses near the limits are triangles that turn short of the rail. The deck's 4 ps step
# places the behavioural latch's abrupt switch 1 to 1.5 ps late there, so that case runs at a 0.2 ps step.
@pytest.mark.parametrize("slew_index, fine_step", [(0, None), (1, 0.2e-12)])
def test_pulse_widths_against_the_latch_rcs(pool, slew_index, fine_step):
    run = _behavioural()
    slew = run.constraint_slews[slew_index]
    high, step = _search(run, pool, Constraint(PULSE, "CLK", "CLK"), "rise", slew, None, fine_step)
    low, _ = _search(run, pool, Constraint(PULSE, "CLK", "CLK"), "fall", slew, None, fine_step)
    assert high == pytest.approx(R_SLAVE * C_SLAVE * math.log(2) + step / 2, abs=step / 2 + 0.1e-12)
    assert low == pytest.approx(R_MASTER * C_MASTER * math.log(2) + step / 2, abs=step / 2 + 0.1e-12)


@pytest.mark.xfail(strict=True, reason="CLK to Q comes out 0.46 ps above the closed form at the deck's 1.8 ps step "
                                       "(+0.54, +0.46 and -1.03 ps at three slews) and within 0.06 ps at 0.1 ps, while "
                                       "the transition agrees to 0.003 ps")
@pytest.mark.parametrize("state", [0, 1])
def test_clock_to_q_point_against_the_slave_and_output_rc(pool, state):
    run = _behavioural()
    load = 20e-15
    stimulus = run._stimulus(run.slews[2], 2e-9)
    tag, render, cost = run._arc_point(("grid", 0, state, run.slews[2], load), 0, state, stimulus, load)
    [result] = pool.run([run._deck(f"clock_to_q_{state}", [render(0)], cost_s=cost)])
    values = result.points[0]
    delay, transition = _clock_to_q(load)
    assert values["q0"] == pytest.approx(VDD * state, abs=1e-3)
    assert values["d1"] == pytest.approx(delay, abs=0.2e-12)
    assert values["s1"] == pytest.approx(transition, abs=0.2e-12)


def test_pin_capacitance_takes_the_larger_state(pool):
    run = _behavioural()
    points = run._pin_points()
    decks = run._decks("pins", points)
    pending = run._pending
    results = pool.run(decks)
    taken = [(tag, values) for tags, result in zip(pending, results) for tag, values in zip(tags, result.points)]
    caps = run._pin_capacitances(taken)

    # D sees the master capacitor while the clock is low, through its resistor, so only the charge that the master
    # takes during the ramp counts
    stimulus = run._stimulus(run.slews[ch.GRID_POINTS // 2], ch.PIN_CAP_SETTLE_S)
    tau = R_MASTER * C_MASTER
    for edge, ramp in enumerate((stimulus.rise_s, stimulus.fall_s)):
        master = C_MASTER * (1 - tau / ramp * (1 - math.exp(-ramp / tau)))
        assert caps["CLK"][edge] == pytest.approx(C_CLK, abs=0.01e-15)
        assert caps["D"][edge] == pytest.approx(C_D + master, abs=0.05e-15)
        assert caps["D"][edge] < C_D + 0.6 * C_MASTER
    assert run._pin_capacitances(list(reversed(taken))) == caps


# SEARCH CHECKS
def _values(**changes):
    return {"id": 0, "value": 100e-12, "low": 99e-12, "dref": 300e-12, "qref": VDD, "qstart": 0.0,
            "qstart_trials": 0.0, **changes}


def test_search_value_fails_when_the_range_does_not_bracket():
    run = _behavioural()
    constraint = Constraint(SETUP, "D", "CLK")
    slew = run.constraint_slews[0]
    low, high = run.search_range(SETUP, slew, slew, "rise")
    assert run._search_value(constraint, "rise", 0, _values(), (slew, slew)) == 100e-12
    with pytest.raises(CharacterisationError, match="no step passed"):
        run._search_value(constraint, "rise", 0, _values(value=high), (slew, slew))
    with pytest.raises(CharacterisationError, match="every step passed"):
        run._search_value(constraint, "rise", 0, _values(low=low), (slew, slew))
    with pytest.raises(CharacterisationError, match="reference"):
        run._search_value(constraint, "rise", 0, _values(qref=0.9 * VDD - 1e-3), (slew, slew))
    assert run._search_value(constraint, "rise", 0, _values(qref=0.9 * VDD + 1e-3), (slew, slew)) == 100e-12
    with pytest.raises(CharacterisationError, match="gave no"):
        run._search_value(constraint, "rise", 0, _values(dref=None), (slew, slew))


@pytest.mark.parametrize("name", ["qstart", "qstart_trials"])
def test_a_history_that_leaves_q_off_its_rail_stops_the_cell(name):
    run = _behavioural()
    constraint = Constraint(SETUP, "D", "CLK")
    slew = run.constraint_slews[0]
    assert run._search_value(constraint, "rise", 0, _values(**{name: 0.1 * VDD - 1e-3}), (slew, slew)) == 100e-12
    with pytest.raises(CharacterisationError, match="clock history leaves Q"):
        run._search_value(constraint, "rise", 0, _values(**{name: 0.1 * VDD + 1e-3}), (slew, slew))
    with pytest.raises(CharacterisationError, match="gave no"):
        run._search_value(constraint, "rise", 0, _values(**{name: None}), (slew, slew))


def test_refine_line_adds_the_centre_of_a_missing_interval():
    axis = [1.0, 2.0, 3.0]
    tables = {"rise_constraint": np.array([100e-12, 200e-12, 300e-12])}
    # half of 5% of the simulated centre: 3.846 ps above 150 ps
    inside = {"rise_constraint": [150e-12 + 3.84e-12, 250e-12]}
    past = {"rise_constraint": [150e-12 + 3.85e-12, 250e-12]}
    assert refine_line(axis, tables, inside, 5.0, 2.0, 0.5, 4) == ([1.0, 2.0, 3.0], [])
    new, failing = refine_line(axis, tables, past, 5.0, 2.0, 0.5, 4)
    assert new == pytest.approx([1.0, 2 ** 0.5, 2.0, 3.0], rel=1e-12, abs=0) and len(failing) == 1


def test_refine_line_cuts_a_far_missing_interval_into_more_parts():
    axis = [1.0, 2.0, 3.0]
    tables = {"rise_constraint": np.array([100e-12, 200e-12, 300e-12])}
    # 20 ps off against a 3.8 ps limit: the square root of twice the ratio is 3.2, so four parts
    new, failing = refine_line(axis, tables, {"rise_constraint": [170e-12, 250e-12]}, 5.0, 2.0, 0.5, 4)
    quarters = [2 ** (k / 4) for k in (1, 2, 3)]
    assert new == pytest.approx([1.0, *quarters, 2.0, 3.0], rel=1e-12, abs=0) and len(failing) == 1
    # at most three parts
    new, _ = refine_line(axis, tables, {"rise_constraint": [170e-12, 250e-12]}, 5.0, 2.0, 0.5, 3)
    assert new == pytest.approx([1.0, 2 ** (1 / 3), 2 ** (2 / 3), 2.0, 3.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_refine_line_cuts_across_a_crease_of_two_cases(order):
    # pulse widths of two stored levels: one flat at 210 ps, one rising 24 ps an interval from 200 ps, crossing
    # 0.42 of the way along the first interval
    axis = [1.0, 2.0, 3.0]
    flat = np.array([210e-12, 210e-12, 210e-12])
    rising = np.array([200e-12, 224e-12, 248e-12])
    table = np.maximum(flat, rising)
    centres = {"rise_constraint": [212e-12, 236e-12]}
    cases = {"rise_constraint": [flat, rising] if order == 0 else [rising, flat]}
    # at 0.375 of the interval interpolation gives 215.25 ps against 210 ps, 5.25 ps just inside the 5.3 ps limit
    new, failing = refine_line(axis, {"rise_constraint": table}, centres, 5.0, 2.0, 0.5, 4, cases)
    assert failing == [] and new == axis
    new, failing = refine_line(axis, {"rise_constraint": table}, centres, 1.0, 2.0, 0.5, 4, cases)
    assert failing[0][6] == "crease" and failing[0][4] == pytest.approx(5.25e-12, rel=1e-9, abs=0)
    # 5.25 ps against 1.06 ps asks ten parts, so four
    assert new == pytest.approx([1.0, *[2 ** (k / 4) for k in (1, 2, 3)], 2.0, 3.0], rel=1e-12, abs=0)


def test_refine_line_cuts_a_crease_by_its_own_count_when_the_centre_misses_more():
    # the crease of 5.25 ps asks four parts against 3.0 ps; the centre, 5.3 ps off, asks only two
    axis = [1.0, 2.0, 3.0]
    flat = np.array([210e-12, 210e-12, 210e-12])
    rising = np.array([200e-12, 224e-12, 248e-12])
    cases = {"rise_constraint": [flat, rising]}
    new, failing = refine_line(axis, {"rise_constraint": np.maximum(flat, rising)},
                               {"rise_constraint": [211.7e-12, 236e-12]}, 2.83, 2.0, 0.5, 4, cases)
    assert failing[0][6] == "centre"
    assert new == pytest.approx([1.0, *[2 ** (k / 4) for k in (1, 2, 3)], 2.0, 3.0], rel=1e-12, abs=0)


def test_refine_line_rejects_a_centre_that_is_not_finite():
    tables = {"rise_constraint": np.array([100e-12, 200e-12, 300e-12])}
    with pytest.raises(CharacterisationError, match="not finite"):
        refine_line([1.0, 2.0, 3.0], tables, {"rise_constraint": [np.nan, 250e-12]}, 5.0, 2.0, 0.5, 4)


# .IC AGAINST A PRECEDING CLOCK EDGE
def test_clock_to_q_from_ic_equals_a_preceding_clock_edge(pool):
    """The .ic start of the extracted dfxtp_1 against a run that stores the old level with a clock edge first."""
    netlist = CASES / "sky130_fd_sc_hd__dfxtp_1.spice"
    run = FlopRun("dfxtp_1", ch.CORNERS["tt"], _header(), netlist, kit.read_lef_cell("dfxtp_1"),
                  catalogue.spec("dfxtp_1"), bounds=project.bounds())
    slew, load = run.slews[3], 10e-15
    stimulus = run._stimulus(slew, 2e-9)
    figures = {}
    for state in (0, 1):
        tag, render, cost = run._arc_point(("grid", 0, state, slew, load), 0, state, stimulus, load)
        [result] = pool.run([run._deck(f"ic_{state}", [render(0)], cost_s=cost)])
        figures[state] = result.points[0]

    # the same edge after a first clock edge has stored the other level, with no .ic
    ramp = stimulus.rise_s
    first, second = 0.1e-9, 3.1e-9
    for state, (old, new) in ((0, (0.0, VDD)), (1, (VDD, 0.0))):
        edge = "rise" if new else "fall"
        lower, upper = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        text = "\n".join([
            "* dfxtp_1 clock to q after a preceding edge",
            f'.include "{ensure_corner_models("tt")}"', f'.include "{netlist.resolve()}"', ".temp 25",
            f"vvpwr vpwr 0 {VDD}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {VDD}", "vvnb vnb 0 0",
            f"vin_clk clk 0 pwl(0 0 {first} 0 {first + ramp} {VDD} 1.5n {VDD} {1.5e-9 + ramp} 0 {second} 0 "
            f"{second + ramp} {VDD})",
            f"vin_d d 0 pwl(0 {old} 2n {old} 2.01n {new})",
            "xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1",
            f"cload q 0 {load}",
            ".control", "set num_threads=1",
            f"tran {stimulus.step_s} {second + ramp + 2e-9} 0 {stimulus.step_s}",
            f"meas tran d1 trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 {edge}=1",
            f"meas tran s1 trig v(q) val={lower * VDD} {edge}=1 targ v(q) val={upper * VDD} {edge}=1",
            'echo "point id=0 d1=$&d1 s1=$&s1"',
            ".endc", ".end"])
        [result] = pool.run([ch.Deck(f"edge_{state}", text)])

        # The start may take at most a quarter of the arc allowance. Nodes inside the latch stacks keep drifting
        # after a real edge, so the two starts do not agree exactly.
        allowed = project.bounds()["arcs"]["error_ps"] * 1e-12 / 4
        assert figures[state]["d1"] == pytest.approx(result.points[0]["d1"], abs=allowed)
        assert figures[state]["s1"] == pytest.approx(result.points[0]["s1"], abs=allowed)


# MODEL AND LIBERTY
def test_model_carries_the_ff_group_clock_and_constraint_tables():
    run = _behavioural()
    run.max_capacitance = {"Q": 100e-15}
    run.pin_caps = {"CLK": (3e-15, 3e-15), "D": (12e-15, 12e-15)}
    run._start_grids()
    for a in range(len(run.arcs)):
        run.verdicts[a] = ("pass", None)
        for slew in run.index_1[a]:
            for load in run.index_2[a]:
                for s in (0, 1):
                    run.points[(a, s, slew, load)] = {"d1": 100e-12 + load * 1e3, "s1": 50e-12 + load * 2e3}
    for c, constraint in enumerate(run.constraints):
        run.constraint_verdicts[c] = ("pass", None)
        clock, data = run.constraint_axes[c]
        for edge in ("rise", "fall"):
            for x in clock:
                for y in data or [None]:
                    run.constraint_points[(c, edge, x, y)] = 50e-12 + x / 10 + (y or 0) / 20
    model = run.model()
    assert model["verdict"] == "pass"
    assert model["ff"] == {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"}
    text = str(cell_group(model, _header()))
    assert re.search(r"ff \(\"IQ\", *\"IQ_N\"\)", text)
    assert re.search(r"clock : true", text)
    for timing_type in ("rising_edge", "setup_rising", "hold_rising", "min_pulse_width"):
        assert f"timing_type : {timing_type}" in text
    assert "retrace_constraint_3x3" in text and "retrace_pulse_3" in text

    # a group that lost one of its tables is not written, so no edge goes unchecked in STA
    for name in ("rise_constraint", "fall_constraint"):
        broken = run.model()
        next(arc for arc in broken["arcs"] if arc["timing_type"] == "setup_rising").pop(name)
        with pytest.raises(LibertyError, match=name):
            cell_group(broken, _header())

    run.constraint_verdicts[1] = ("miss", ("rise_constraint", 0, 1, 100e-12, 4e-12, 2e-12, "centre"))
    assert run.model()["verdict"].startswith("miss: CLK->D hold_rising rise_constraint centre of cell (0, 1) off by "
                                             "4.00 ps, allowed 2.00 ps")
    run.constraint_verdicts[1] = ("miss", ("rise_constraint", 0, 0, 0.0, 0.4e-12, 0.375e-12, "bracket"))
    assert run.model()["verdict"] == ("miss: CLK->D hold_rising: a table point's last bracket is 0.40 ps wide, "
                                      "past 0.38 ps")
    run.constraint_verdicts[1] = ("miss", ("fall_constraint", 2, 0, 100e-12, 3e-12, 2e-12, "index_2 edge"))
    run.constraint_notes[1] = "refinement stopped before a cut past 17 points an axis"
    assert run.model()["verdict"] == ("miss: CLK->D hold_rising fall_constraint index_2 edge estimate of cell (2, 0) "
                                      "off by 3.00 ps, allowed 2.00 ps (refinement stopped before a cut past 17 "
                                      "points an axis)")


# OWN CHECKS
def _fragment(tmp_path, load, clock_cap):
    from retrace_rc.cells.liberty import write_fragment

    run = _behavioural()
    run.max_capacitance = {"Q": load}
    run.pin_caps = {"CLK": (clock_cap, clock_cap), "D": (C_D + C_MASTER, C_D + C_MASTER)}
    run._start_grids()
    for a in range(len(run.arcs)):
        run.verdicts[a] = ("pass", None)
        for slew in run.index_1[a]:
            for grid_load in run.index_2[a]:
                for s in (0, 1):
                    run.points[(a, s, slew, grid_load)] = {"d1": 100e-12, "s1": 50e-12}
    for c in range(len(run.constraints)):
        run.constraint_verdicts[c] = ("pass", None)
        clock, data = run.constraint_axes[c]
        for edge in ("rise", "fall"):
            for x in clock:
                for y in data or [None]:
                    run.constraint_points[(c, edge, x, y)] = 50e-12
    fragment = tmp_path / "dfxtp_1.lib"
    write_fragment(run.model(), _header(), fragment, generator="test")
    return fragment


@pytest.mark.parametrize("transition_ns, passes", [(1.46, True), (1.51, False), (1.42, False)])
def test_max_capacitance_check_of_q_after_a_preceding_edge(tmp_path, transition_ns, passes):
    from retrace_rc.cells import checks

    fragment = _fragment(tmp_path, transition_ns * 1e-9 / (R_Q * math.log(4)) - C_Q, C_CLK)
    setup = checks.prepare("dfxtp_1", "tt", fragment, CASES / "dfxtp_1.spice", checks=("outputs",))
    [result] = checks.run_checks([setup], tmp_path / "work", jobs=2)
    assert not result.errors
    [output] = result.outputs
    assert output.worst_transition_s == pytest.approx(transition_ns * 1e-9, abs=2e-12)
    assert output.passed == passes


# MAPPING
def test_a_register_maps_onto_the_flip_flop_with_dfflibmap(tmp_path):
    from retrace_rc.cells.mapcheck import MappingMiss, mapcheck

    mapping = Path(__file__).parent / "cases" / "mapcheck"
    counts = mapcheck(mapping / "mapping_flop.lib", mapping / "one_flop.v", tmp_path)
    assert counts == {"sky130_fd_sc_hd__dfxtp_1": 1, "sky130_fd_sc_hd__nand2_1": 1}
    with pytest.raises(MappingMiss, match=r"\$_DFF_P_"):
        mapcheck(mapping / "mapping.lib", mapping / "one_flop.v", tmp_path)


@pytest.mark.parametrize("written, passes", [(C_CLK / 1.099, True), (C_CLK / 1.101, False), (C_CLK / 0.901, True),
                                             (C_CLK / 0.899, False)])
def test_pin_capacitance_check_of_the_clock(tmp_path, written, passes):
    from retrace_rc.cells import checks

    fragment = _fragment(tmp_path, 100e-15, written)
    setup = checks.prepare("dfxtp_1", "tt", fragment, CASES / "dfxtp_1.spice", checks=("pins",))
    [result] = checks.run_checks([setup], tmp_path / "work", jobs=2)
    assert not result.errors
    clock = next(entry for entry in result.pins if entry.pin == "CLK")
    assert clock.measured_rise_f == pytest.approx(C_CLK, abs=0.001e-15)
    assert clock.measured_fall_f == pytest.approx(C_CLK, abs=0.001e-15)
    assert clock.passed == passes


def test_merge_declares_the_constraint_templates(tmp_path):
    from liberty.parser import parse_liberty

    from retrace_rc.cells.merge import merge

    fragment = _fragment(tmp_path, 100e-15, C_CLK)
    out = tmp_path / "merged.lib"
    assert merge("tt", _header(), [fragment], out, "flops", include_misses=False) == ["sky130_fd_sc_hd__dfxtp_1"]
    library = parse_liberty(out.read_text())
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}
    assert templates["retrace_constraint_3x3"]["variable_1"] == "related_pin_transition"
    assert templates["retrace_constraint_3x3"]["variable_2"] == "constrained_pin_transition"
    assert templates["retrace_pulse_3"]["variable_1"] == "related_pin_transition"
    assert "variable_2" not in [attribute.name for attribute in templates["retrace_pulse_3"].attributes]


def _constraint_model():
    return {
        "cell": "sky130_fd_sc_hd__dfxtp_1", "short": "dfxtp_1", "corner": "tt", "area_um2": 20.0, "verdict": "pass",
        "pg_pins": [{"name": "VPWR", "pg_type": "primary_power"}, {"name": "VGND", "pg_type": "primary_ground"}],
        "pins": [
            {"name": "CLK", "direction": "input", "rise_capacitance_f": 2e-15, "fall_capacitance_f": 2e-15,
             "max_transition_s": 1.5e-9, "clock": True},
            {"name": "D", "direction": "input", "rise_capacitance_f": 2e-15, "fall_capacitance_f": 2e-15,
             "max_transition_s": 1.5e-9},
            {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance_f": 1e-13},
        ],
        "arcs": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "index_1_s": [1e-11, 1e-10],
                  "index_2_s": [1e-11, 1e-10], "rise_constraint": [[1e-10, 2e-10], [3e-10, 4e-10]],
                  "fall_constraint": [[1e-10, 2e-10], [3e-10, 4e-10]]}],
        "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
    }


def test_constraint_group_is_written_on_the_constrained_pin():
    from retrace_rc.cells.liberty import LibertyError, cell_group

    text = str(cell_group(_constraint_model(), _header()))
    assert re.search(r'pin \("D"\) \{[^}]*timing \(\) \{\s*related_pin : "CLK";\s*timing_type : setup_rising;', text)
    assert 'rise_constraint (retrace_constraint_2x2)' in text


@pytest.mark.parametrize("change", [
    lambda model: model["arcs"][0].pop("fall_constraint"),
    lambda model: model["arcs"][0].update(rise_constraint=[[1e-10, 2e-10]]),
    lambda model: model["arcs"][0].update(index_2_s=[1e-10, 1e-11]),
    lambda model: model["arcs"][0].update(pin="Q"),
    lambda model: model["arcs"][0].update(timing_type="min_pulse_width"),
    lambda model: model["pins"][0].update(clock="yes"),
    lambda model: model["ff"].update(clocked_on="Q"),
    lambda model: model["ff"].update(state=["IQ"]),
])
def test_a_garbled_constraint_or_ff_model_fails(change):
    from retrace_rc.cells.liberty import LibertyError, cell_group

    model = _constraint_model()
    change(model)
    with pytest.raises(LibertyError):
        cell_group(model, _header())


def test_a_clock_to_q_point_that_starts_off_its_rail_stops_the_cell():
    run = _behavioural()
    run._pending = [[("grid", 0, 0, 1e-11, 1e-15)]]
    good = {"id": 0, "q0": 0.17, "d1": 1e-10, "s1": 1e-10}
    result = type("Result", (), {"points": [good], "cached": True, "seconds": 0.0, "deck": "d"})
    assert run._take_points([result]) == [(("grid", 0, 0, 1e-11, 1e-15), good)]
    run._pending = [[("grid", 0, 0, 1e-11, 1e-15)]]
    result.points = [{**good, "q0": 0.19}]
    with pytest.raises(CharacterisationError, match="starts Q"):
        run._take_points([result])
    run._pending = [[("grid", 0, 1, 1e-11, 1e-15)]]
    result.points = [{**good, "q0": VDD - 0.19}]
    with pytest.raises(CharacterisationError, match="starts Q"):
        run._take_points([result])


# CLOCK HISTORY
def test_cell_nodes_of_the_behavioural_and_extracted_flops():
    run = _behavioural()
    assert run.nodes == ["v(xdut.m)", "v(xdut.master_out)", "v(xdut.m_n)", "v(xdut.s)", "v(xdut.s_n)",
                         "v(xdut.q_drive)", "v(q)"]
    nodes = cell_nodes(CASES / "sky130_fd_sc_hd__sdfxtp_1.spice", "sky130_fd_sc_hd__sdfxtp_1",
                       {"CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR"})
    assert len(nodes) == 17 and "q" in nodes
    assert {"a_933_413#", "a_1092_183#", "a_1349_413#", "a_1520_315#"} <= set(nodes)
    assert not {"clk", "d", "scd", "sce", "vgnd", "vnb", "vpb", "vpwr"} & set(nodes)


@pytest.mark.parametrize("text", [
    ".subckt cell A Y\nq1 A Y 0 npn\n.ends\n",
    ".subckt cell A Y\nc1 A 1f\n.ends\n",
    ".subckt cell A Y\nc1 A Y 1f\n",
    ".subckt other A Y\nc1 A Y 1f\n.ends\n",
])
def test_cell_nodes_fail_on_a_garbled_netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        cell_nodes(path, "cell", {"A"})


def _history_lines(text):
    blocks = text.split("* CLOCK HISTORY")[1:]
    return [block.split("destroy all")[0] for block in blocks]


@pytest.mark.parametrize("slew_index", [0, -1])
def test_the_moving_input_crosses_the_lead_before_the_search_edge(slew_index):
    run = _behavioural()
    slew = run.constraint_slews[slew_index]
    constraint = Constraint(HOLD, "D", "CLK")
    [case] = run.cases(constraint, "fall")
    tag, render, cost = run.search_point(("search", 0, "fall", 0, slew, slew), constraint, "fall", case, slew, slew)
    text = render(0)
    [history] = _history_lines(text)
    data = [float(value) for value in re.search(r"alter @vin_d\[pulse\] = \[ (.*) \]", history).group(1).split()]
    clock = [float(value) for value in re.search(r"alter @vin_clk\[pwl\] = \[ (.*) \]", history).group(1).split()]
    step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+)", history, re.M).groups())
    at = {float(value) for value in re.findall(r"find \S+ at=(\S+)", history)}

    # D goes back to 1 as the clock's fall ramp ends and crosses the lead before the capture crossing
    ramp = run._full_swing(slew, "rise")
    assert data[:2] == [0.0, VDD] and data[3] == pytest.approx(ramp, rel=1e-6, abs=0)
    assert data[2] == pytest.approx(clock[8], rel=1e-6, abs=0) and clock[9] == 0.0
    search_clock = [float(value) for value in
                    re.search(r"^alter @vin_clk\[pwl\] = \[ (.*) \]", text.split("destroy all", 1)[1], re.M)
                    .group(1).split()]
    capture = (search_clock[2] + search_clock[4]) / 2
    [end] = at
    assert end + capture - (data[2] + ramp / 2) == pytest.approx(HISTORY_LEAD_S, rel=1e-6, abs=0)

    # every node is read at the end, one print step before the run stops
    assert stop == pytest.approx(end + step, rel=1e-6, abs=0)
    assert len(re.findall(r"meas tran end\d+ find", history)) == len(run.nodes)


def test_history_end_fails_where_the_input_would_still_move_at_the_search_start():
    run = _behavioural()
    slew = run.constraint_slews[0]
    ramp = 1e-9
    run._history_end(slew, False, [(ramp, 0.5)], HISTORY_LEAD_S - ramp / 2)
    with pytest.raises(CharacterisationError, match="still moving"):
        run._history_end(slew, False, [(ramp, 0.5)], HISTORY_LEAD_S - ramp / 2 + 1e-12)


def test_setup_runs_two_histories_that_end_together_and_hold_one():
    run = _behavioural()
    slew = run.constraint_slews[1]
    for kind, count in ((SETUP, 2), (HOLD, 1)):
        constraint = Constraint(kind, "D", "CLK")
        [case] = run.cases(constraint, "rise")
        _, render, _ = run.search_point(("search", 0, "rise", 0, slew, slew), constraint, "rise", case, slew, slew)
        histories = _history_lines(render(0))
        assert len(histories) == count
        assert len({re.search(r"^tran .*$", history, re.M).group(0) for history in histories}) == 1


def test_search_decks_copy_every_node_and_clock_to_q_decks_keep_the_storage_nodes():
    run = _behavioural()
    slew = run.constraint_slews[0]
    constraint = Constraint(HOLD, "D", "CLK")
    [case] = run.cases(constraint, "rise")
    _, render, _ = run.search_point(("search", 0, "rise", 0, slew, slew), constraint, "rise", case, slew, slew)
    search = run._deck("search1", [render(0)]).text
    assert re.search(r"^\.ic v\(xdut\.m\)=\{node_ic0\} .* v\(q\)=\{node_ic6\}$", search, re.M)
    assert re.search(r"^\.nodeset v\(xdut\.m_n\)=\{1\.8\S*-mic\}", search, re.M)
    stimulus = run._stimulus(slew, 2e-9)
    _, render_arc, _ = run._arc_point(("grid", 0, 0, slew, 1e-15), 0, 0, stimulus, 1e-15)
    arc = run._deck("grid", [render_arc(0)]).text
    assert "node_ic" not in arc and ".nodeset" not in arc
    assert re.search(r"^\.ic v\(xdut\.m_n\)=\{1\.8\S*-mic\} v\(xdut\.m\)=\{mic\}", arc, re.M)
    with pytest.raises(CharacterisationError, match="mixes"):
        run._deck("mixed", [render(0), render_arc(1)])
