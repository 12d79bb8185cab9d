import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from retrace_rc import project
from retrace_rc.cells import catalogue, characterize as ch, grid, kit
from retrace_rc.cells.header import load_header
from retrace_rc.cells.liberty import cell_group
from retrace_rc.cells.three_state import (
    DISABLE,
    DISABLE_LEVEL,
    DISABLE_SHARE,
    ENABLE,
    HOLD_OPEN_LEAD_S,
    ThreeStateRun,
    enable_pin,
    three_state_arcs,
)
from retrace_rc.spice.pool import Pool, SimulationError

CASES = Path(__file__).parent / "cases" / "characterize"
R_UP, R_DOWN, C_Z, R_LEAK, C_A, C_TE_B = 10e3, 5e3, 2e-15, 1e6, 2e-15, 3e-15
VDD = 1.8
ENABLE_ARC, DISABLE_ARC = 1, 2
BOUNDS = project.bounds()


def _run(netlist="rc_ebufn.spice"):
    header = load_header(kit.shipped_lib(ch.CORNERS["tt"].shipped_lib))
    return ThreeStateRun("ebufn_4", ch.CORNERS["tt"], header, CASES / netlist, kit.read_lef_cell("ebufn_4"),
                         catalogue.spec("ebufn_4"), bounds=project.bounds())


# HAND FIGURES FOR THE BEHAVIOURAL CELL
# The cell's pull-up switches at TE_B = VDD/2 and its pull-down at 3 VDD/4, so on a TE_B ramp of length
# ramp the pull-down switches a quarter ramp before the delay's trigger when TE_B falls and a quarter ramp
# after it when TE_B rises.
def _enable(ramp, load, high):
    """Enable delay and transition with Z held at the other rail until the hold switch opens."""
    capacitance = C_Z + load
    if high:
        tau = R_UP * capacitance
        return tau * math.log(2), tau * math.log(4)

    # Z falls from where the leak has brought it since the switch opened half a picosecond into its 1 ps edge
    opened = ch.START_S - HOLD_OPEN_LEAD_S + 0.5e-12
    start = VDD * math.exp(-(ch.START_S + ramp / 4 - opened) / (R_LEAK * capacitance))
    tau = R_DOWN * capacitance
    return -ramp / 4 + tau * math.log(start / (VDD / 2)), tau * math.log(4)


def _disable(ramp, high):
    """Time from the TE_B threshold to the Z current falling to 10% of its enabled value, for the buffer of
    rc_ebufn_soft.spice with Z held at half the supply. x is TE_B past half the supply, as a share of the swing,
    which is also the time past the trigger as a share of the ramp."""
    leak = (R_UP if high else R_DOWN) / R_LEAK
    if high:
        # pull-up share 0.5 - 2x, leak share of the enabled current 2x R_UP / R_LEAK
        return (0.5 - DISABLE_SHARE) / 2 / (1 + leak) * ramp
    # pull-down share 1 - 2x, and the leak joins with the rest
    down = (DISABLE_SHARE - leak) / (1 - leak)
    return (1 - down) / 2 * ramp


def _driver_off(stimulus):
    # over each ramp the leak draws half the swing on average, which adds to the rising charge and takes from the
    # falling one
    return C_Z + stimulus.rise_s / 2 / R_LEAK, C_Z - stimulus.fall_s / 2 / R_LEAK


# ONE LIMITS DECK, THE MAX_CAPACITANCE SEARCH AND ONE GRID POINT
@pytest.fixture(scope="module")
def rc_ebufn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_ebufn")
    run = _run()
    pool = Pool(folder / "cache", folder / "runs", jobs=2)
    run.read_limits(pool.run(run.limits_decks()))
    number = 0
    while run.needs_limit():
        number += 1
        run.read_limit(pool.run(run.limit_decks(number)))

    slew, load = run.index_1[ENABLE_ARC][3], run.index_2[ENABLE_ARC][2]
    stimulus = run._stimulus(slew, run._settle(load, "Z"))
    points = [run._arc_point(("grid", ENABLE_ARC, s, slew, load), ENABLE_ARC, s, stimulus, load) for s in range(2)]
    for (_, a, s, _, _), values in run._take_points(pool.run(run._decks("point", points))):
        run.points[(a, s, slew, load)] = values
    return run, slew, load


# THE DISABLE POINT OF EACH STATE ON THE GRADUAL BUFFER
@pytest.fixture(scope="module")
def soft_ebufn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("soft_ebufn")
    run = _run("rc_ebufn_soft.spice")
    run.pin_caps = {"A": (C_A, C_A), "TE_B": (C_TE_B, C_TE_B), "Z": (C_Z, C_Z)}
    run.max_capacitance = {"Z": 100e-15}
    run._start_grids()
    slew, [load] = run.index_1[DISABLE_ARC][3], run.index_2[DISABLE_ARC]
    stimulus = run._stimulus(slew, 1e-9)
    points = [run._arc_point(("grid", DISABLE_ARC, s, slew, load), DISABLE_ARC, s, stimulus, load) for s in range(2)]
    pool = Pool(folder / "cache", folder / "runs", jobs=2)
    for (_, a, s, _, _), values in run._take_points(pool.run(run._decks("point", points))):
        run.points[(a, s, slew, load)] = values
    return run, slew, load


def test_arcs_of_the_three_state_buffer(rc_ebufn):
    run, _, _ = rc_ebufn
    assert [arc.label for arc in run.arcs] == [
        "A->Z", "TE_B->Z three_state_enable", "TE_B->Z three_state_disable"]
    assert [(arc.timing_sense, arc.timing_type) for arc in run.arcs] == [
        ("positive_unate", "combinational"), ("negative_unate", ENABLE), ("positive_unate", DISABLE)]
    assert run.arcs[0].states == ((("TE_B", 0),),)
    assert run.arcs[ENABLE_ARC].states == run.arcs[DISABLE_ARC].states == ((("A", 0),), (("A", 1),))


def test_enable_against_the_closed_form_both_edges(rc_ebufn):
    run, slew, load = rc_ebufn
    ramp = run.header.full_swing(slew, "fall")
    tables = run._tables(ENABLE_ARC, [slew], [load])
    rise_delay, rise_transition = _enable(ramp, run._outside(load), high=True)
    fall_delay, fall_transition = _enable(ramp, run._outside(load), high=False)
    assert fall_delay < 0 < rise_delay
    assert tables["cell_rise"][0, 0] == pytest.approx(rise_delay, rel=0.01, abs=0)
    assert tables["rise_transition"][0, 0] == pytest.approx(rise_transition, rel=0.01, abs=0)
    assert tables["cell_fall"][0, 0] == pytest.approx(fall_delay, rel=0.01, abs=0)
    assert tables["fall_transition"][0, 0] == pytest.approx(fall_transition, rel=0.01, abs=0)


def test_enable_starts_at_the_opposite_rail(rc_ebufn):
    # the leak has 49.5 ps from the switch opening to the start of the TE_B ramp on the way down
    run, slew, load = rc_ebufn
    drooped = VDD * math.exp(-(HOLD_OPEN_LEAD_S - 0.5e-12) / (R_LEAK * (C_Z + run._outside(load))))
    assert run.points[(ENABLE_ARC, 1, slew, load)]["z0"] == pytest.approx(0.0, rel=0, abs=1e-6)
    assert run.points[(ENABLE_ARC, 0, slew, load)]["z0"] == pytest.approx(drooped, rel=0, abs=1e-4)


def test_disable_against_the_closed_form_both_edges(soft_ebufn):
    # Z high is cell_fall and Z low is cell_rise, which ends later because the pull-down turns off later
    run, slew, load = soft_ebufn
    ramp = run.header.full_swing(slew, "rise")
    tables = run._tables(DISABLE_ARC, [slew], [load])
    assert list(tables) == ["cell_rise", "cell_fall"]
    assert _disable(ramp, high=False) > 2 * _disable(ramp, high=True)
    assert tables["cell_fall"][0, 0] == pytest.approx(_disable(ramp, high=True), rel=0.01, abs=0)
    assert tables["cell_rise"][0, 0] == pytest.approx(_disable(ramp, high=False), rel=0.01, abs=0)
    assert run.points[(DISABLE_ARC, 1, slew, load)]["i0"] == pytest.approx(VDD * DISABLE_LEVEL / R_UP, rel=1e-3, abs=0)
    assert run.points[(DISABLE_ARC, 0, slew, load)]["i0"] == pytest.approx(-VDD * DISABLE_LEVEL / R_DOWN, rel=1e-3,
                                                                           abs=0)


def test_disable_does_not_follow_the_load(soft_ebufn, tmp_path):
    # the source at half the swing takes the load's place, so a load a hundred times larger moves nothing
    run, slew, load = soft_ebufn
    big = 100 * load
    stimulus = run._stimulus(slew, 1e-9)
    points = [run._arc_point(("probe", DISABLE_ARC, s), DISABLE_ARC, s, stimulus, big) for s in range(2)]
    pool = Pool(tmp_path / "cache", tmp_path / "runs", jobs=2)
    for (_, a, s), values in run._take_points(pool.run(run._decks("point", points))):
        assert values["d1"] == pytest.approx(run.points[(a, s, slew, load)]["d1"], rel=1e-3, abs=0)


def test_output_capacitance_with_the_driver_off_rise_and_fall_apart(rc_ebufn):
    run, _, _ = rc_ebufn
    rise, fall = _driver_off(run._stimulus(run.slews[ch.GRID_POINTS // 2], ch.PIN_CAP_SETTLE_S))
    assert rise - fall > 0.05 * C_Z
    assert run.pin_caps["Z"][0] == pytest.approx(rise, rel=2e-3, abs=0)
    assert run.pin_caps["Z"][1] == pytest.approx(fall, rel=2e-3, abs=0)
    assert run.pin_caps["A"] == pytest.approx((C_A, C_A), rel=2e-3, abs=0)
    assert run.pin_caps["TE_B"] == pytest.approx((C_TE_B, C_TE_B), rel=2e-3, abs=0)


def test_max_capacitance_from_the_slower_rise(rc_ebufn):
    # A to Z and the enable rise through the same 10 kOhm, so either sets the limit
    run, _, _ = rc_ebufn
    target = 1.5e-9
    # the written limit counts Z's own capacitance with the driver off, which the netlist already holds
    written = run.max_capacitance["Z"]
    share = BOUNDS["max_capacitance"]["transition_pct"] / 100
    assert target * (1 - share) <= R_UP * (C_Z + run._outside(written)) * math.log(4) <= target * (1 + 1e-3)
    assert run.index_2[ENABLE_ARC][0] == pytest.approx(ch.LOAD_FIRST_F + run._own_capacitance(), rel=1e-12, abs=0)
    assert run.index_2[ENABLE_ARC][-1] == written


# POINT CHECKS WITHOUT A SIMULATOR
@pytest.fixture
def run():
    return _run()


@pytest.mark.parametrize("state, rail", [(1, 0.0), (0, VDD)])
@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_enable_start_just_inside_and_just_past_the_bound(run, state, rail, share, passed):
    # state 1 (A=1) drives Z high, so it starts from ground
    off = BOUNDS["three_state"]["start_rail_pct"] / 100 * VDD * share
    start = rail + off if rail == 0.0 else rail - off
    if passed:
        run._check_point(ENABLE_ARC, state, {"z0": start, "d1": 1e-11, "s1": 1e-11})
    else:
        with pytest.raises(ch.CharacterisationError, match=f"starts Z at .* from {rail:g} V"):
            run._check_point(ENABLE_ARC, state, {"z0": start, "d1": 1e-11, "s1": 1e-11})


@pytest.mark.parametrize("values, message", [
    ({"d1": 1e-11, "s1": 1e-11}, "three_state_enable state 0 gave no start level z0"),
    ({"z0": None, "d1": 1e-11, "s1": 1e-11}, "gave no start level z0"),
])
def test_enable_without_its_start_fails(run, values, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        run._check_point(ENABLE_ARC, 0, values)


@pytest.mark.parametrize("state, current, message", [
    (0, -1e-4, None),
    (1, 1e-4, None),
    (0, 1e-4, "enabled Z current of 0.0001 A, which does not sink"),
    (1, -1e-4, "which does not source"),
    (1, 0.0, "enabled Z current of 0 A"),
    (1, None, "gave no enabled current i0"),
])
def test_disable_needs_its_enabled_current_in_the_right_direction(run, state, current, message):
    if message is None:
        run._check_point(DISABLE_ARC, state, {"i0": current, "d1": 1e-11})
    else:
        with pytest.raises(ch.CharacterisationError, match=message):
            run._check_point(DISABLE_ARC, state, {"i0": current, "d1": 1e-11})


def test_disable_point_whose_driver_stays_on_fails(tmp_path):
    run = _run("rc_ebufn_stuck.spice")
    stimulus = run._stimulus(0.1e-9, 1e-9)
    point = run._arc_point(("probe", DISABLE_ARC, 0), DISABLE_ARC, 0, stimulus, 1e-15)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", jobs=1)
    with pytest.raises(SimulationError, match="measure d1 failed and is not allowed to"):
        pool.run(run._decks("point", [point]))


def _filled(run, function):
    """A run whose every grid point and centre of every arc holds function(slew, load) in each measure."""
    run.max_capacitance = {"Z": 100e-15}
    run.pin_caps = {"A": (2e-15, 2e-15), "TE_B": (3e-15, 3e-15), "Z": (4e-15, 2e-15)}
    run._start_grids()
    for a in range(len(run.arcs)):
        for slew, load in run._wanted(a):
            value = function(slew, load)
            for s in range(len(run.arcs[a].states)):
                run.points[(a, s, slew, load)] = {name: value for name in ("d1", "s1", "d2", "s2")}
                run.fall_first_points[(a, s, slew, load)] = {name: value for name in ("d1", "s1", "d2", "s2")}
    return run


def test_only_the_data_arc_has_a_second_start(run):
    run = _filled(run, lambda slew, load: 10e-12 + slew + 1e3 * load)
    assert [run._two_starts(a) for a in range(len(run.arcs))] == [True, False, False]
    run.ladder = {(a, s, ch.LADDER_FIRST_F * 2**k): {"d1": 1e-11, "s1": 1e-11, "d2": 1e-11, "s2": 1e-11}
                  for a, arc in enumerate(run.arcs) for s in range(len(arc.states)) for k in range(ch.LADDER_STEPS)}
    run.done = {a: False for a in run.done}
    run.points = {}
    decks = run.round_decks(1)
    tags = [tag for deck_tags in run._pending for tag in deck_tags]
    assert {tag[1] for tag in tags if tag[0] == "fall_first"} == {0}
    assert {tag[1] for tag in tags if tag[0] == "grid"} == {0, ENABLE_ARC, DISABLE_ARC}

    # both transients load Z with the axis value less Z's own capacitance
    loads = {start: {line for deck, deck_tags in zip(decks, run._pending) if deck_tags[0][0] == start
                     for line in deck.text.splitlines() if line.startswith("alter cload_z")}
             for start in ("grid", "fall_first")}
    assert loads["fall_first"] and loads["fall_first"] <= loads["grid"]


def test_a_disable_point_without_its_delay_fails_with_its_message(run):
    run = _filled(run, lambda slew, load: 10e-12 + slew + 1e3 * load)
    slew, [load] = run.index_1[DISABLE_ARC][2], run.index_2[DISABLE_ARC]
    run._pending = [[("grid", DISABLE_ARC, 1, slew, load)]]
    result = type("Result", (), {"points": [{"id": 0, "i0": 1e-4, "d1": None}], "deck": "ebufn_4.tt.round1",
                                 "cached": True, "seconds": 0.0})
    with pytest.raises(ch.CharacterisationError, match=r"three_state_disable has no \['d1'\] at"):
        run.read_round([result], 1)


def test_disable_arc_has_one_load(run):
    run = _filled(run, lambda slew, load: 10e-12 + slew + 1e3 * load)
    assert run.index_2[DISABLE_ARC] == [ch.LOAD_FIRST_F + run._own_capacitance()]
    assert len(run.index_2[ENABLE_ARC]) == ch.GRID_POINTS
    # grid slews and the centres between them, at that load
    assert sorted({slew for (a, _, slew, _) in run.points if a == DISABLE_ARC}) == sorted(
        run.index_1[DISABLE_ARC] + grid.midpoints(run.index_1[DISABLE_ARC]))


def test_refinement_of_a_disable_arc_along_the_slew(run):
    # a step along the slew axis, which interpolation cannot follow, only in the disable arc's tables
    run = _filled(run, lambda slew, load: 10e-12 + slew + 1e3 * load)
    step = run.index_1[DISABLE_ARC][3]
    for (a, s, slew, load), values in run.points.items():
        if a == DISABLE_ARC and slew > step:
            values["d1"] = values["d1"] + 100e-12
    run.read_round([], 1)
    assert run.done[0] and run.done[ENABLE_ARC] and not run.done[DISABLE_ARC]
    assert len(run.index_1[DISABLE_ARC]) == ch.GRID_POINTS + 1
    assert len(run.index_2[DISABLE_ARC]) == 1

    for number in (2, 3):
        for slew, load in run._wanted(DISABLE_ARC):
            for s in range(2):
                run.points[(DISABLE_ARC, s, slew, load)] = {
                    "d1": 10e-12 + slew + 1e3 * load + (100e-12 if slew > step else 0.0)}
        run.read_round([], number)
    assert run.verdicts[DISABLE_ARC][0] == "miss"
    assert run.model()["verdict"].startswith("miss: TE_B->Z three_state_disable cell_")


def test_smooth_disable_arc_passes_in_the_first_round(run):
    run = _filled(run, lambda slew, load: 10e-12 + slew + 1e3 * load)
    run.read_round([], 1)
    assert run.done[DISABLE_ARC] and run.verdicts[DISABLE_ARC] == ("pass", None)


def test_model_of_the_three_state_buffer_is_written(run):
    run = _filled(run, lambda slew, load: 10e-12 + slew + 1e3 * load)
    run.read_round([], 1)
    model = run.model()
    assert [(arc["timing_type"], sorted(name for name in grid.TABLES if name in arc)) for arc in model["arcs"]] == [
        ("combinational", sorted(grid.TABLES)), (ENABLE, sorted(grid.TABLES)), (DISABLE, ["cell_fall", "cell_rise"])]
    pin_z = next(pin for pin in model["pins"] if pin["name"] == "Z")
    assert (pin_z["three_state"], pin_z["rise_capacitance_f"], pin_z["fall_capacitance_f"]) == ("TE_B", 4e-15, 2e-15)

    group = cell_group(model, run.header).get_group("pin", "Z")
    assert group["three_state"].value == "TE_B"
    assert group["rise_capacitance"] == pytest.approx(0.004, rel=1e-9, abs=0)
    disable = next(timing for timing in group.get_groups("timing") if timing["timing_type"] == DISABLE)
    assert disable["timing_sense"] == "positive_unate"
    assert [table.group_name for table in disable.groups] == ["cell_rise", "cell_fall", "rise_transition",
                                                              "fall_transition"]

    # delays over the input slew alone, transitions scalar zeros
    slews = len(run.index_1[DISABLE_ARC])
    for table in disable.groups[:2]:
        assert table.args == [f"retrace_delay_{slews}"]
        assert "index_2" not in table and table.get_array("values").shape == (1, slews)
    assert [table.args for table in disable.groups[2:]] == [["scalar"], ["scalar"]]
    arc = next(arc for arc in model["arcs"] if arc["timing_type"] == DISABLE)
    assert "index_2_f" not in arc and len(arc["cell_rise"]) == slews


def test_enable_tables_take_each_edge_from_its_own_state(run):
    # A=1 (state 1) gives the rise tables and A=0 (state 0) the fall tables, and the disable takes Z high
    # (state 1) for cell_fall
    run.points = {(ENABLE_ARC, 0, 1.0, 2.0): {"d1": 30e-12, "s1": 20e-12},
                  (ENABLE_ARC, 1, 1.0, 2.0): {"d1": 10e-12, "s1": 40e-12},
                  (DISABLE_ARC, 0, 1.0, 2.0): {"d1": 50e-12},
                  (DISABLE_ARC, 1, 1.0, 2.0): {"d1": 60e-12}}
    enable = run._tables(ENABLE_ARC, [1.0], [2.0])
    assert (enable["cell_rise"][0, 0], enable["rise_transition"][0, 0]) == (10e-12, 40e-12)
    assert (enable["cell_fall"][0, 0], enable["fall_transition"][0, 0]) == (30e-12, 20e-12)
    disable = run._tables(DISABLE_ARC, [1.0], [2.0])
    assert (disable["cell_rise"][0, 0], disable["cell_fall"][0, 0]) == (50e-12, 60e-12)


# DECKS
@pytest.mark.parametrize("a", [0, ENABLE_ARC, DISABLE_ARC])
def test_a_grid_point_is_loaded_with_the_axis_less_the_own_capacitance(run, a):
    # the axis is the net's whole capacitance, as OpenSTA adds Z's own capacitance to the net
    run.pin_caps = {"A": (2e-15, 2e-15), "TE_B": (3e-15, 3e-15), "Z": (5e-15, 3e-15)}
    stimulus = run._stimulus(0.1e-9, 1e-9)
    _, render, _ = run._arc_point(("grid", a, 0, 0.1e-9, 24e-15), a, 0, stimulus, 24e-15)
    assert "alter cload_z = 2.000000e-14" in render(0)


def test_enable_point_holds_z_at_the_other_rail_until_just_before_the_edge(run):
    run.max_capacitance = {"Z": 100e-15}
    stimulus = run._stimulus(0.1e-9, 1e-9)
    tag, render, _ = run._arc_point(("probe", ENABLE_ARC, 1), ENABLE_ARC, 1, stimulus, 1e-15)
    text = render(0)
    assert "alter @vhold[pulse] = [ 0.000000e+00 0.000000e+00" in text
    assert f"alter @vhold_closed[pulse] = [ 1.000000e+00 0.000000e+00 {ch.START_S - HOLD_OPEN_LEAD_S:.6e}" in text
    assert f"meas tran z0 find v(z) at={ch.START_S:.6e}" in text


@pytest.mark.parametrize("state, level, current_edge", [(0, 0.0, "rise"), (1, VDD, "fall")])
def test_disable_point_holds_z_at_half_the_swing(run, state, level, current_edge):
    # state 0 (A low) drives Z low and gives cell_rise, state 1 (A high) drives it high and gives cell_fall
    stimulus = run._stimulus(0.1e-9, 1e-9)
    _, render, _ = run._arc_point(("probe", DISABLE_ARC, state), DISABLE_ARC, state, stimulus, 1e-15)
    text = render(0)
    assert f"alter @vin_a[pulse] = [ {level:.6e} {level:.6e}" in text
    assert "alter @vin_te_b[pulse] = [ 0.000000e+00 1.800000e+00" in text
    assert "alter @vhold[pulse] = [ 9.000000e-01 9.000000e-01" in text
    assert "alter @vhold_closed[pulse] = [ 1.000000e+00 1.000000e+00" in text
    assert f"targ i(vmeter) val=$&i_off {current_edge}=1" in text
    assert run._driven_high(run.arcs[DISABLE_ARC], state) == bool(level)


def test_deck_puts_the_ammeter_between_the_pin_and_its_load(run):
    deck = run._deck("limits", [])
    assert "xdut a te_b vgnd vnb vpb vpwr z_pin sky130_fd_sc_hd__ebufn_4" in deck.text
    assert "vmeter z_pin z 0" in deck.text
    assert "cload_z z 0" in deck.text and "shold z hold hold_closed 0 hold_switch" in deck.text


# ARCS OF A THREE_STATE FUNCTION
@pytest.mark.parametrize("text, found", [("TE_B", ("TE_B", 1)), ("!OE", ("OE", 0)), ("(TE_B)", ("TE_B", 1))])
def test_enable_pin_and_its_off_level(text, found):
    assert enable_pin(text) == found


@pytest.mark.parametrize("text, message", [
    ("A&B", "must name exactly one pin"),
    ("1", "must name exactly one pin"),
    ("TE_B&!TE_B", "does not switch the driver"),
])
def test_three_state_function_that_is_not_one_pin_fails(text, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        enable_pin(text)


def test_active_high_enable_flips_the_senses():
    arcs = three_state_arcs("Z", "A", "!OE")
    assert arcs[0].states == ((("OE", 1),),)
    assert [(arc.timing_type, arc.timing_sense) for arc in arcs[1:]] == [
        (ENABLE, "positive_unate"), (DISABLE, "negative_unate")]


def test_enable_pin_inside_the_function_fails():
    with pytest.raises(ch.CharacterisationError, match="also in the function"):
        three_state_arcs("Z", "A&TE_B", "TE_B")


def test_three_state_cell_is_prepared_as_one(tmp_path):
    for cell, case in (("ebufn_4", "rc_ebufn.spice"), ("inv_1", "rc_inverter.spice")):
        (tmp_path / f"{kit.full_name(cell)}.spice").write_text((CASES / case).read_text())
    assert isinstance(ch.prepare("ebufn_4", "tt", tmp_path), ThreeStateRun)
    assert type(ch.prepare("inv_1", "tt", tmp_path)) is ch.CellRun
