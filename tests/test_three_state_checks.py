import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from retrace_rc import project
from retrace_rc.cells import checks, grid, kit, liberty, three_state_checks as tsc
from retrace_rc.cells.characterize import START_S, corner
from retrace_rc.cells.header import load_header
from retrace_rc.cells.checks import CheckError
from retrace_rc.cells.three_state import DISABLE_SHARE, HOLD_OPEN_LEAD_S

CASES = Path(__file__).parent / "cases" / "checks"
FRAGMENT = CASES / "ebufn_4.lib"
NETLIST = CASES / "rc_ebufn.spice"
R_UP, R_DOWN, C_Z, R_LEAK, VDD = 10e3, 5e3, 2e-15, 1e6, 1.8
ERROR_PCT, ERROR_PS = project.bounds()["arcs"]["error_pct"], project.bounds()["arcs"]["error_ps"]
OPENED = START_S - HOLD_OPEN_LEAD_S + 0.5e-12      # the hold switch opens half way through its 1 ps edge


def _setup(path=FRAGMENT, name=None):
    return checks.prepare("ebufn_4", "tt", path, NETLIST, name=name)


def _arc(setup, timing_type):
    return next(arc for arc in setup.arcs if getattr(arc, "timing_type", "") == timing_type)


def _edited(tmp_path, old, new, count=1):
    text = FRAGMENT.read_text()
    assert text.count(old) >= count
    path = tmp_path / "ebufn_4.lib"
    path.write_text(text.replace(old, new, count))
    return path


# FRAGMENT TABLES
def test_tables_are_read_in_si_units():
    setup = _setup()
    table = tsc.read_table(setup, "Z", _arc(setup, "combinational"), "cell_fall")
    assert table.index_1 == pytest.approx((0.01e-9, 0.1e-9, 0.5e-9), rel=1e-12, abs=0)
    assert table.index_2 == pytest.approx((4e-15, 20e-15, 60e-15), rel=1e-12, abs=0)
    assert table.values[2] == pytest.approx((0.06e-9, 0.11e-9, 0.26e-9), rel=1e-12, abs=0)


def test_disable_arc_is_read_as_the_fragment_writer_writes_it(tmp_path):
    model = json.loads((Path(__file__).parent / "cases" / "liberty" / "ebufn_4.model.json").read_text())
    header = load_header(kit.shipped_lib(corner("tt").shipped_lib))
    path = tmp_path / "ebufn_4.lib"
    liberty.write_fragment(model, header, path, "retrace-rc tests")
    setup = _setup(path)
    arc = _arc(setup, "three_state_disable")
    written = next(entry for entry in model["arcs"] if entry["timing_type"] == "three_state_disable")
    for name in ("cell_rise", "cell_fall"):
        table = tsc.read_table(setup, "Z", arc, name, loads=False)
        assert table.index_1 == pytest.approx(written["index_1_s"], rel=1e-8, abs=0)
        assert table.values[0] == pytest.approx(written[name], rel=1e-8, abs=0)


def test_disable_arc_over_input_slew_alone_is_read():
    setup = _setup()
    table = tsc.read_table(setup, "Z", _arc(setup, "three_state_disable"), "cell_fall", loads=False)
    assert table.index_2 is None
    assert table.values == (pytest.approx((0.0, -0.004e-9, -0.02e-9), rel=1e-12, abs=1e-24),)
    assert table.at(0.3e-9) == pytest.approx(-0.012e-9, rel=1e-9, abs=0)


# corners 0.135, 0.17, 0.37 and 0.41 ns of the last cell; 0.03, 0.04, 0.12 and 0.135 ns of the first
@pytest.mark.parametrize("slew_ns, load_pf, hand_ns", [
    (0.055, 0.012, (0.03 + 0.04 + 0.12 + 0.135) / 4),
    (0.3, 0.04, (0.135 + 0.17 + 0.37 + 0.41) / 4),
    (0.4, 0.03, 0.25 * 0.75 * 0.135 + 0.75 * 0.75 * 0.17 + 0.25 * 0.25 * 0.37 + 0.75 * 0.25 * 0.41),
])
def test_interpolation_between_grid_points_by_hand(slew_ns, load_pf, hand_ns):
    setup = _setup()
    table = tsc.read_table(setup, "Z", _arc(setup, "combinational"), "cell_rise")
    assert table.at(slew_ns * 1e-9, load_pf * 1e-12) == pytest.approx(hand_ns * 1e-9, rel=1e-12, abs=0)


def test_a_point_outside_the_table_fails():
    setup = _setup()
    table = tsc.read_table(setup, "Z", _arc(setup, "combinational"), "cell_rise")
    with pytest.raises(CheckError, match="outside the table"):
        table.at(0.6e-9, 0.03e-12)


def test_missing_fragment_fails(tmp_path):
    with pytest.raises(CheckError, match="no fragment"):
        _setup(tmp_path / "ebufn_4.lib")


def test_garbled_fragment_fails(tmp_path):
    text = FRAGMENT.read_text()
    path = tmp_path / "ebufn_4.lib"
    path.write_text(text[:text.index("three_state_enable")])
    with pytest.raises(CheckError, match="does not parse"):
        _setup(path)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.03, 0.12, 0.35", ', 'values ("0.03, 0.12", ', "values"),
    ('values ("0.03, 0.12, 0.35", ', 'values ("0.03, 0.l2, 0.35", ', "values"),
    ('index_2 ("0.004, 0.02, 0.06");\n        values ("0.03', 'index_2 ("0.02, 0.004, 0.06");\n        values ("0.03',
     "index_2"),
    ("      cell_rise (retrace_delay_3x3) {\n        index_1", "      cell_rise (retrace_delay_3x3) {\n        index_9",
     "index_1"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    setup = _setup(_edited(tmp_path, old, new))
    with pytest.raises(CheckError, match=message):
        tsc.table_plan(setup, "Z", tmp_path)


def test_fragment_without_an_arc_fails(tmp_path):
    setup = _setup(_edited(tmp_path, 'related_pin : "A";', 'related_pin : "TE_B";'))
    with pytest.raises(CheckError, match="0 timing groups of A->Z"):
        tsc.table_plan(setup, "Z", tmp_path)


def test_missing_disable_arc_fails(tmp_path):
    setup = _setup(_edited(tmp_path, "timing_type : three_state_disable;", "timing_type : three_state_enable;"))
    with pytest.raises(CheckError, match="0 timing groups of TE_B->Z three_state_disable"):
        tsc.disable_plan(setup, "Z", tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.005, 0.03, 0.13");', 'values ("0.005, 0.03");', "values"),
    ('values ("0.005, 0.03, 0.13");', 'values ("0.005, 0.03, O.13");', "values"),
    ('index_1 ("0.01, 0.1, 0.5");\n        values ("0.005',
     'index_1 ("0.01, 0.1, 0.5");\n        index_2 ("0.004, 0.02, 0.06");\n        values ("0.005', "load index"),
])
def test_garbled_disable_table_fails(tmp_path, old, new, message):
    setup = _setup(_edited(tmp_path, old, new))
    with pytest.raises(CheckError, match=message):
        tsc.disable_plan(setup, "Z", tmp_path)


def test_a_table_check_that_cannot_be_planned_fails_the_cell_and_the_other_checks_still_run(tmp_path):
    setup = _setup(_edited(tmp_path, 'related_pin : "A";', 'related_pin : "TE_B";'))
    setup.checks = ("three_state_tables",)
    [result] = checks.run_checks([setup], tmp_path / "work", jobs=1)
    assert not result.passed and "three_state_tables Z" in result.errors[0]
    assert "timing groups of A->Z" in checks.format_table([result])


# POINTS
AXES = [((1e-11, 2e-11, 8e-11, 3e-10, 1.5e-9), (1e-15, 4e-15, 2e-14, 9e-14)),
        ((1e-11, 5e-11, 1.5e-9), (2e-15, 3e-14, 6e-14, 1e-13, 2e-13))]


@pytest.mark.parametrize("cell", ["ebufn_4", "ebufn_1", "einvp_1", "ebufn_2", "ebufn_8"])
@pytest.mark.parametrize("count", [1, 2])
def test_off_grid_points_lie_strictly_inside_an_interval_and_reach_the_last_ones(cell, count):
    axes = AXES[:count]
    points = tsc.table_points(cell, axes)
    assert len(points) == count
    last = [False, False]
    for (grid_point, between), index in zip(points, axes):
        for value, axis in zip(grid_point, index):
            assert value in axis
        for k, (value, axis) in enumerate(zip(between, index)):
            i = int(np.searchsorted(axis, value)) - 1
            margin = tsc.BETWEEN_MARGIN * (axis[i + 1] - axis[i])
            assert axis[i] + margin <= value <= axis[i + 1] - margin
            last[k] |= i == len(axis) - 2
    assert last == [True, True]


def test_points_follow_the_seed():
    assert tsc.table_points("ebufn_4", AXES) == tsc.table_points("ebufn_4", AXES)


def test_three_state_load_is_the_index_less_the_written_own_capacitance_by_hand(tmp_path):
    # Z is written at 2.4 fF rising and 1.8 fF falling, so 2.1 fF comes off every index value
    setup = _setup()
    assert checks.outside_load(setup, "Z", 50e-15) == pytest.approx(47.9e-15, rel=1e-12, abs=0)
    plan = tsc.table_plan(setup, "Z", tmp_path)
    for transient, block in zip(plan.transients, plan.deck.text.split("destroy all")):
        assert transient["outside"] == pytest.approx(transient["load"] - 2.1e-15, rel=1e-12, abs=0)
        assert f"alter cload_z = {transient['outside']:.6e}" in block


def test_enable_points_hold_z_at_the_other_rail_until_just_before_the_edge(tmp_path):
    plan = tsc.table_plan(_setup(), "Z", tmp_path)
    blocks = plan.deck.text.split("destroy all")[:-1]
    assert [(transient["arc"], transient["where"], transient["state"]) for transient in plan.transients] == [
        ("A->Z", "grid", "TE_B=0"), ("A->Z", "between", "TE_B=0"),
        ("TE_B->Z three_state_enable", "grid", "A=0"), ("TE_B->Z three_state_enable", "grid", "A=1"),
        ("TE_B->Z three_state_enable", "between", "A=0"), ("TE_B->Z three_state_enable", "between", "A=1")]
    opens = f"alter @vcheck_open[pulse] = [ 1.000000e+00 0.000000e+00 {START_S - HOLD_OPEN_LEAD_S:.6e}"
    for block, transient in zip(blocks[2:], plan.transients[2:]):
        held = "1.800000e+00" if transient["state"] == "A=0" else "0.000000e+00"
        assert f"alter @vcheck_hold[pulse] = [ {held} {held}" in block and opens in block
        assert "alter @vin_te_b[pulse] = [ 1.800000e+00 0.000000e+00 1.000000e-10" in block
    for block in blocks[:2]:
        assert "alter @vcheck_open[pulse] = [ 0.000000e+00 0.000000e+00" in block


def test_bench_sets_a_for_each_disable_table_and_releases_z_from_half_the_swing(tmp_path):
    plan = tsc.disable_plan(_setup(), "Z", tmp_path)
    blocks = plan.deck.text.split("destroy all")[:-1]
    assert [(transient["state"], transient["high"]) for transient in plan.transients] == [("A=0", False),
                                                                                           ("A=1", True)]
    for block, level in zip(blocks, ("0.000000e+00", "1.800000e+00")):
        assert f"alter @vin_a[pulse] = [ {level} {level}" in block
        assert "alter @vcheck_hold[pulse] = [ 9.000000e-01 9.000000e-01" in block
        assert f"alter cload_z = {tsc.BENCH_LOAD_F:.6e}" in block
        # TE_B leaves its on level over the full swing of the last slew, 0.5 ns between 20% and 80%
        assert "alter @vin_te_b[pulse] = [ 0.000000e+00 1.800000e+00 1.000000e-10 8.333333e-10" in block
        assert "i(vvpwr) i(vvgnd)" in block


# VERDICTS
def _table():
    values = ((100e-12, 200e-12), (300e-12, 400e-12))
    return tsc.Table("A->Z", "cell_rise", (1e-11, 1e-9), (1e-15, 1e-13), values)


@pytest.mark.parametrize("written, share, passed", [
    (400e-12, 1 - 1e-6, True), (400e-12, 1 + 1e-6, False),       # 5% of about 400 ps, past 2 ps
    (30e-12, 1 - 1e-6, True), (30e-12, 1 + 1e-6, False),         # 2 ps, past 5% of about 30 ps
])
@pytest.mark.parametrize("sign", [1, -1])
def test_arc_bound_just_inside_and_just_past(written, share, passed, sign):
    # the allowance is taken of the simulated value
    table = tsc.Table("A->Z", "cell_rise", (1e-11, 1e-9), (1e-15, 1e-13), ((written,) * 2,) * 2)
    if written > 100e-12:
        simulated = written / (1 + sign * share * ERROR_PCT / 100)
    else:
        simulated = written - sign * share * ERROR_PS * 1e-12
    point = tsc.judge(table, "ebufn_4/A-Z/cell_rise", "grid", 1e-11, 1e-15, 1e-15, "TE_B=0", simulated, ERROR_PCT,
                      ERROR_PS)
    assert point.passed is passed
    assert point.error_s == pytest.approx(written - simulated, rel=1e-12, abs=0)
    assert abs(point.error_s) / point.allowed_s == pytest.approx(share, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_each_table_in_either_order(order):
    table = _table()
    judged = [tsc.judge(table, "ebufn_4/A-Z/cell_rise", where, 1e-11, 1e-15, 1e-15, "TE_B=0", simulated,
                        ERROR_PCT, ERROR_PS)
              for where, simulated in (("grid", 104e-12), ("between", 93e-12))]
    judged = judged if order == 0 else judged[::-1]
    [(key, worst)] = tsc.worst_points(judged).items()
    assert key == "ebufn_4/A-Z/cell_rise" and worst.where == "between" and not worst.passed
    result = SimpleNamespace(tables=judged, disables=[])
    [(key, detail)] = tsc.misses(result).items()
    assert key == "retrace_rc:three_state_tables:ebufn_4/A-Z/cell_rise" and "between point" in detail


@pytest.mark.parametrize("written, passed", [(10e-12, True), (39e-12, True), (41e-12, False), (40e-12, False)])
def test_a_disable_table_must_lie_nearer_its_own_edge(written, passed):
    # own edge at 0 ps, the other at 80 ps; a tie is no pass
    assert tsc.nearer(written, 0.0, 80e-12) is passed


# RAIL CURRENT READER
def _bench_waves(tmp_path, high, enabled, fall_at, name="bench.txt"):
    """A TE_B ramp through half the supply at 1.35 ns, Z at half the swing, and the current of the rail that
    stops falling linearly from its enabled value to zero between fall_at and fall_at + 0.2 ns."""
    rows = []
    for k in range(401):
        t = k * 0.01e-9
        te_b = VDD * min(max((t - START_S) / 2.5e-9, 0.0), 1.0)
        share = min(max((t - fall_at) / 0.2e-9, 0.0), 1.0)
        stopping, other = enabled * (1 - share), -enabled * 1e-3
        vpwr, vgnd = (stopping, other) if high else (other, stopping)
        rows.append((t, te_b, VDD / 2, vpwr, vgnd))
    path = tmp_path / name
    path.write_text(" time v(te_b) v(z) i(vvpwr) i(vvgnd)\n"
                    + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def _transient(path, high):
    return {"waves": path, "high": high, "pin": "TE_B", "edge": "rise", "opens": START_S - HOLD_OPEN_LEAD_S,
            "stop": 4e-9}


@pytest.mark.parametrize("high, enabled", [(True, -2e-4), (False, 6e-4)])
def test_rail_delay_of_a_hand_made_bench(tmp_path, high, enabled):
    # the current reaches 10% of its value 0.18 ns after it starts to fall at 1.2 ns, 0.03 ns past the threshold
    path = _bench_waves(tmp_path, high, enabled, 1.2e-9)
    value, read = tsc.rail_delay(checks.read_waveform(path), _transient(path, high), "Z", _header(), VDD)
    assert read == pytest.approx(enabled, rel=1e-12, abs=0)
    assert value == pytest.approx(1.2e-9 + (1 - DISABLE_SHARE) * 0.2e-9 - (START_S + 1.25e-9), rel=1e-6, abs=0)


@pytest.mark.parametrize("high, enabled", [(True, 2e-4), (False, -6e-4)])
def test_rail_current_of_the_wrong_sign_fails(tmp_path, high, enabled):
    path = _bench_waves(tmp_path, high, enabled, 1.2e-9)
    with pytest.raises(CheckError, match="does not (source|sink)"):
        tsc.rail_delay(checks.read_waveform(path), _transient(path, high), "Z", _header(), VDD)


def test_current_through_the_other_rail_fails(tmp_path):
    # the driver's current comes through VGND while Z is high, as with A at the wrong level
    path = _bench_waves(tmp_path, False, 6e-4, 1.2e-9)
    with pytest.raises(CheckError, match="VPWR does not source"):
        tsc.rail_delay(checks.read_waveform(path), _transient(path, True), "Z", _header(), VDD)


@pytest.mark.parametrize("share, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_z_drifting_from_half_the_swing_fails(tmp_path, share, passes):
    path = _bench_waves(tmp_path, True, -2e-4, 1.2e-9)
    lines = path.read_text().splitlines()
    drifted = VDD / 2 + share * tsc.BENCH_DRIFT_PCT / 100 * VDD
    lines[100] = lines[100].split()[0] + " " + lines[100].split()[1] + f" {drifted:.10e} " + " ".join(
        lines[100].split()[3:])
    path.write_text("\n".join(lines) + "\n")
    waveform = checks.read_waveform(path)
    if passes:
        tsc.rail_delay(waveform, _transient(path, True), "Z", _header(), VDD)
    else:
        with pytest.raises(CheckError, match="moves"):
            tsc.rail_delay(waveform, _transient(path, True), "Z", _header(), VDD)


def _header():
    return SimpleNamespace(input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0)


# BEHAVIOURAL BUFFER IN NGSPICE
# The enable edge's delay goes with the square root of the load and the ramp where the pull-up is still
# turning on, so the grid is fine enough for bilinear interpolation of that edge to hold to the arc bound.
INDEX_1 = tuple(grid.geometric(0.01e-9, 1.5e-9, 8))
OWN_RISE, OWN_FALL = 2.4e-15, 1.8e-15
OWN = (OWN_RISE + OWN_FALL) / 2
INDEX_2 = tuple(grid.geometric(OWN + 2e-15, 100e-15, 8))

# The behavioural switches act within a picosecond, which a run places to within half of its longest time
# step, 5 ps.
HAND_PS = 2.5


def _ramp(slew):
    return slew / 0.6                  # full swing at 20% to 80%


def _onset(level, ramp):
    """Time from the TE_B threshold for the integral of the enable pull-up, rising linearly over the half of
    the ramp after the threshold, to reach level."""
    return math.sqrt(level * ramp) if level <= ramp / 4 else level + ramp / 4


def hand_tables(slew, load, subtract=True):
    """Delays and transitions of the behavioural buffer at one point, with the index less Z's own capacitance
    outside the pin, or the index itself when subtract is false."""
    capacitance = C_Z + load - (OWN if subtract else 0.0)
    up, down = R_UP * capacitance, R_DOWN * capacitance
    ramp = _ramp(slew)

    # Z falls from where the leak has brought it since the hold switch opened, once the pull-down is on
    # a quarter ramp before the threshold
    drooped = (ramp / 4 + START_S - OPENED) / (R_LEAK * capacitance)
    return {
        "A->Z": {"cell_rise": up * math.log(2), "rise_transition": up * math.log(4),
                 "cell_fall": down * math.log(2), "fall_transition": down * math.log(4)},
        "TE_B->Z three_state_enable": {
            "cell_rise": _onset(up * math.log(2), ramp),
            "rise_transition": _onset(up * math.log(5), ramp) - _onset(up * math.log(1.25), ramp),
            "cell_fall": -ramp / 4 + down * (math.log(2) - drooped),
            "fall_transition": down * math.log(4)},
    }


def hand_disable(slew):
    """The disable into an ideal source at half the swing: the pull-up's current falls to 10% when it is 10%
    on, and the pull-down's when it and the leak that replaces it together fall to 10%."""
    ramp = _ramp(slew)
    share = (DISABLE_SHARE - R_DOWN / R_LEAK) / (1 - R_DOWN / R_LEAK)
    return {"cell_fall": -DISABLE_SHARE / 2 * ramp, "cell_rise": ((0.75 + (0.5 - share) / 1000) - 0.5) * ramp}


def hand_bench(slew, high):
    """The second bench: Z on 20 pF from half the swing, released just before the TE_B edge. Gives the delay
    to the stopping rail's current falling to 10% of its value at the edge's start, and that value."""
    ramp = _ramp(slew)
    capacitance = tsc.BENCH_LOAD_F + C_Z
    if high:
        # the pull-up falls linearly to nothing at the threshold while Z climbs on the capacitor
        tau = R_UP * capacitance
        enabled = -VDD / 2 * math.exp(-(START_S - OPENED) / tau) / R_UP

        def share(t):
            return (1 - 2 * t / ramp) * math.exp(-(t - t * t / ramp) / tau)
        return brentq(lambda t: share(t) - DISABLE_SHARE, 0, ramp / 2, xtol=1e-18) - ramp / 2, enabled

    # the pull-down switches off at three quarters of the TE_B swing, and the leak takes over; C_Z on VGND
    # returns its share of the current
    tau = R_DOWN * capacitance
    enabled = (1 - C_Z / capacitance) * VDD / 2 * math.exp(-(START_S - OPENED) / tau) / R_DOWN

    def share(t):
        down = min(1.0, max(0.0, 0.5 + 1000 * (0.75 - t / ramp)))
        return (down + (1 - down) * R_DOWN / R_LEAK) * math.exp(-t / tau)
    return brentq(lambda t: share(t) - DISABLE_SHARE, 0.7 * ramp, 0.8 * ramp, xtol=1e-18) - ramp / 2, enabled


def _rows(values):
    return ", ".join(f'"{", ".join(f"{value * 1e9:.9g}" for value in row)}"' for row in values)


def _axis(values, unit):
    return ", ".join(f"{value / unit:.9g}" for value in values)


def behavioural_fragment(folder, name, subtract=True, swap=False):
    """The behavioural buffer's fragment with every table from the hand figures on INDEX_1 by INDEX_2, and
    the disable over INDEX_1, its two tables swapped when swap is set."""
    tables = {}
    for i, slew in enumerate(INDEX_1):
        for j, load in enumerate(INDEX_2):
            for arc, figures in hand_tables(slew, load, subtract).items():
                for table, value in figures.items():
                    tables.setdefault(arc, {}).setdefault(table, np.zeros((len(INDEX_1), len(INDEX_2))))[i, j] = value
    disable = {table: [hand_disable(slew)[table] for slew in INDEX_1] for table in ("cell_rise", "cell_fall")}
    if swap:
        disable = {"cell_rise": disable["cell_fall"], "cell_fall": disable["cell_rise"]}

    def timing(related, sense, timing_type, arc):
        groups = "".join(
            f"      {table} (retrace_delay_8x8) {{\n        index_1 (\"{_axis(INDEX_1, 1e-9)}\");\n"
            f"        index_2 (\"{_axis(INDEX_2, 1e-12)}\");\n        values ({_rows(values)});\n      }}\n"
            for table, values in tables[arc].items())
        return (f"    timing () {{\n      related_pin : \"{related}\";\n      timing_sense : {sense};\n"
                f"      timing_type : {timing_type};\n{groups}    }}\n")

    disable_groups = "".join(
        f"      {table} (retrace_delay_8) {{\n        index_1 (\"{_axis(INDEX_1, 1e-9)}\");\n"
        f"        values ({_rows([values])});\n      }}\n" for table, values in disable.items())
    text = (
        "/* Generated by retrace-rc tests; do not edit. */\n/* verdict: pass */\n/* corner: tt */\n"
        "cell (\"sky130_fd_sc_hd__ebufn_4\") {\n"
        "  pin (\"A\") { direction : input; rise_capacitance : 0.002; fall_capacitance : 0.002; max_transition : 1.5; }\n"
        "  pin (\"TE_B\") { direction : input; rise_capacitance : 0.003; fall_capacitance : 0.003; max_transition : 1.5; }\n"
        "  pin (\"Z\") {\n    direction : output;\n    function : \"A\";\n    three_state : \"TE_B\";\n"
        f"    rise_capacitance : {OWN_RISE * 1e12:.9g};\n    fall_capacitance : {OWN_FALL * 1e12:.9g};\n"
        f"    max_capacitance : {INDEX_2[-1] * 1e12:.9g};\n"
        + timing("A", "positive_unate", "combinational", "A->Z")
        + timing("TE_B", "negative_unate", "three_state_enable", "TE_B->Z three_state_enable")
        + "    timing () {\n      related_pin : \"TE_B\";\n      timing_sense : positive_unate;\n"
        "      timing_type : three_state_disable;\n" + disable_groups
        + "      rise_transition (scalar) { values (\"0\"); }\n      fall_transition (scalar) { values (\"0\"); }\n"
        "    }\n  }\n}\n")
    path = Path(folder) / f"{name}.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    """The table check and the disable bench on the behavioural buffer, with tables written as characterised,
    with tables written over the index itself and with the disable tables swapped."""
    folder = tmp_path_factory.mktemp("three_state_checks")
    kinds = ("three_state_tables", "three_state_disable")
    setups = [checks.prepare("ebufn_4", "tt", behavioural_fragment(folder, name, **options), NETLIST, name=name,
                             checks=kinds)
              for name, options in (("written", {}), ("unsubtracted", {"subtract": False}), ("swapped", {"swap": True}))]
    return dict(zip(("written", "unsubtracted", "swapped"), checks.run_checks(setups, folder / "work", jobs=2)))


def test_each_table_point_against_the_hand_figures(behavioural):
    result = behavioural["written"]
    assert not result.errors
    assert len(result.tables) == 16
    assert {point.where for point in result.tables} == {"grid", "between"}
    for point in result.tables:
        arc, table = point.table.rsplit(" ", 1)
        hand = hand_tables(point.slew_s, point.load_f)[arc][table]
        assert point.simulated_s == pytest.approx(hand, rel=1e-3, abs=HAND_PS * 1e-12), point.table
        assert point.outside_f == pytest.approx(point.load_f - OWN, rel=1e-12, abs=0)


def _written(arc, table):
    values = tuple(tuple(hand_tables(slew, load)[arc][table] for load in INDEX_2) for slew in INDEX_1)
    return tsc.Table(arc, table, INDEX_1, INDEX_2, values)


def test_table_verdicts_follow_the_bound(behavioural):
    result = behavioural["written"]
    for point in result.tables:
        arc, table = point.table.rsplit(" ", 1)
        assert point.interpolated_s == pytest.approx(_written(arc, table).at(point.slew_s, point.load_f),
                                                     rel=1e-8, abs=1e-20)
        assert point.passed is (abs(point.interpolated_s - point.simulated_s) <= point.allowed_s)
    grid_points = [point for point in result.tables if point.where == "grid"]
    assert all(point.passed for point in grid_points)


def test_tables_written_over_the_index_itself_fail(behavioural):
    # the tables of a load axis that does not count Z's own capacitance are slower by R C_own, which the
    # smallest grid load makes far larger than the bound
    result = behavioural["unsubtracted"]
    assert not result.errors and not result.passed
    assert any(not point.passed for point in result.tables if point.where == "grid")


def test_second_bench_against_the_hand_figures(behavioural):
    result = behavioural["written"]
    by_table = {entry.table: entry for entry in result.disables}
    for table, high in (("cell_fall", True), ("cell_rise", False)):
        entry = by_table[table]
        hand, enabled = hand_bench(INDEX_1[-1], high)
        assert entry.slew_s == pytest.approx(INDEX_1[-1], rel=1e-9, abs=0)
        assert entry.rail == ("VPWR" if high else "VGND")
        assert entry.enabled_a == pytest.approx(enabled, rel=1e-3, abs=0)
        assert entry.bench_s == pytest.approx(hand, rel=0, abs=HAND_PS * 1e-12)
        assert entry.written_s == pytest.approx(hand_disable(INDEX_1[-1])[table], rel=1e-9, abs=0)


def test_written_disable_pair_passes_and_a_swapped_pair_fails(behavioural):
    written, swapped = behavioural["written"], behavioural["swapped"]
    assert [entry.passed for entry in written.disables] == [True, True]
    assert [entry.passed for entry in swapped.disables] == [False, False]
    assert written.passed and not swapped.passed
    misses = tsc.misses(swapped)
    assert sorted(misses) == ["retrace_rc:three_state_disable:ebufn_4/TE_B-Z/cell_fall",
                              "retrace_rc:three_state_disable:ebufn_4/TE_B-Z/cell_rise"]
    report = checks.format_table([written, swapped])
    assert "| ebufn_4 | cell_rise | 0 | 1.5000 |" in report and "| VGND |" in report
