import re
from pathlib import Path

import pytest

from retrace_rc import project
from retrace_rc.cells import catalogue, characterize as ch, kit
from retrace_rc.cells.constraints import read_tables
from retrace_rc.cells.flops import HOLD, SEARCH_MAX_STEP_SHARE, Case, Constraint, FlopRun
from retrace_rc.cells.header import load_header
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.spice.pool import Deck, Pool

CASES = Path(__file__).parent / "cases" / "flops"
VDD = 1.8
SWING = 0.6                        # share of the full swing between the 20% and 80% thresholds
LEAD_S = 5e-9                      # the history's data crossing to the capture crossing
HIGH_S = 0.5e-9                    # clock high after its rising ramp
STEPS = 12

# cell, constrained pin, levels before the edge, CLK slew, pin slew, storage nodes (master in, master out,
# slave in, slave out)
HOLD_FALL_POINTS = {
    "sdfxtp_1 SCE": ("sdfxtp_1", "SCE", {"D": 0, "SCD": 1, "SCE": 1}, 0.586238246e-9, 0.122474487e-9,
                     ("a_933_413#", "a_1092_183#", "a_1349_413#", "a_1520_315#")),
    "dfxtp_1 D": ("dfxtp_1", "D", {"D": 1}, 0.167514086e-9, 0.167514086e-9,
                  ("a_466_413#", "a_634_159#", "a_891_413#", "a_1059_315#")),
}


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_history")
    return Pool(folder / "cache", folder / "runs", jobs=2)


def _bench(cell, pin, levels, clock_slew, pin_slew, storage):
    """A hold search for the pin falling after the capture edge, with the clock history in every transient.
    Nothing is set by .ic but the storage nodes at the start, which hold 0 as Q does after the first edge."""
    full = kit.full_name(cell)
    netlist = CASES / f"{full}.spice"
    ports = re.search(rf"^\.subckt {full} (.*)$", netlist.read_text(), re.M).group(1).split()
    clock_ramp, pin_ramp = clock_slew / SWING, pin_slew / SWING
    step = min(5e-12, max(1e-12, min(clock_ramp, pin_ramp) / 50))

    # CLOCK HISTORY
    # one pulse stores 0 with the pin low, then the pin rises to its level before the edge
    fall_cross = 0.1e-9 + clock_ramp + HIGH_S + clock_ramp / 2
    pin_rise = fall_cross + clock_ramp / 2
    capture = pin_rise + pin_ramp / 2 + LEAD_S
    assert pin_rise + pin_ramp < capture - 0.2e-9
    clock = [(0, 0), (0.1e-9, 0), (0.1e-9 + clock_ramp, VDD), (fall_cross - clock_ramp / 2, VDD),
             (fall_cross + clock_ramp / 2, 0), (capture - clock_ramp / 2, 0), (capture + clock_ramp / 2, VDD)]
    stop = capture + 2e-9
    master_in, master_out, slave_in, slave_out = storage

    sources = []
    for name in levels:
        level = VDD * levels[name]
        if name != pin:
            sources.append(f"v{name.lower()} {name.lower()} 0 {level}")
    lines = [
        f"* {cell} {pin} hold fall after a clock history",
        f'.include "{ensure_corner_models("tt")}"', f'.include "{netlist.resolve()}"', ".temp 25",
        f"vvpwr vpwr 0 {VDD}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {VDD}", "vvnb vnb 0 0",
        "vclk clk 0 pwl(" + " ".join(f"{time:.6e} {value}" for time, value in clock) + ")",
        f"v{pin.lower()} {pin.lower()} 0 pulse(0 {VDD} {pin_rise:.6e} {pin_ramp:.6e} {pin_ramp:.6e} 1 2)",
        *sources,
        f"xdut {' '.join(port.lower() for port in ports)} {full}",
        "cq q 0 0.5f",
        f".ic v(xdut.{master_in})={VDD} v(xdut.{master_out})=0 v(xdut.{slave_in})=0 v(xdut.{slave_out})={VDD}",
        ".control", "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step * SEARCH_MAX_STEP_SHARE:.6e}",
        f"meas tran dref trig v(clk) val={VDD / 2} rise=2 targ v(q) val={VDD / 2} rise=1",
        'set dref_value = "$&dref"',
        "destroy all",
        "let low = -100e-12",
        "let high = 0",
        f"repeat {STEPS}",
        "  let trial = (low + high) / 2",
        f"  let width = {capture - pin_ramp / 2:.6e} + trial - {pin_rise + pin_ramp:.6e}",
        f"  alter @v{pin.lower()}[pulse] = [ 0 {VDD} {pin_rise:.6e} {pin_ramp:.6e} {pin_ramp:.6e} $&width 2 ]",
        f"  let late = {capture:.6e} + $dref_value * 1.1",
        f"  tran {step:.6e} {stop:.6e} 0 {step * SEARCH_MAX_STEP_SHARE:.6e}",
        "  meas tran qlate find v(q) at=$&late",
        f"  meas tran qend find v(q) at={stop - step:.6e}",
        '  set qlate_value = "$&qlate"',
        '  set qend_value = "$&qend"',
        "  destroy all",
        "  let qlate = $qlate_value",
        "  let qend = $qend_value",
        f"  if qlate ge {VDD / 2} and qend ge {0.9 * VDD}",
        "    let high = trial",
        "  else",
        "    let low = trial",
        "  end",
        "end",
        'echo "point id=0 value=$&high low=$&low dref=$dref_value"',
        ".endc", ".end"]
    return Deck(f"{cell}_{pin}_hold_fall_history", "\n".join(lines))


@pytest.fixture(scope="module")
def clocked_holds(pool):
    decks = [_bench(*point) for point in HOLD_FALL_POINTS.values()]
    return dict(zip(HOLD_FALL_POINTS, (result.points[0] for result in pool.run(decks))))


def _table_value(cell, pin, clock_slew, pin_slew):
    [table] = [table for table in read_tables(project.root() / "lib" / "tt" / f"{cell}.lib", 1e-9)
               if table.pin == pin and table.timing_type == HOLD and table.name == "fall_constraint"]
    return table.at(clock_slew, pin_slew)


# The committed tables were searched from the DC operating point with Q and the master set by .ic, and they miss
# (sdfxtp_1 SCE by 7.9 ps against 2.3 ps allowed, dfxtp_1 D by 3.3 ps against 3.0 ps).
@pytest.mark.xfail(strict=True, reason="hold tables searched from the DC rest state")
@pytest.mark.parametrize("point", HOLD_FALL_POINTS)
def test_hold_table_holds_for_a_clocked_flip_flop(clocked_holds, point):
    cell, pin, _, clock_slew, pin_slew, _ = HOLD_FALL_POINTS[point]
    simulated = clocked_holds[point]
    assert simulated["value"] - simulated["low"] < 0.05e-12
    bounds = project.bounds()["constraints"]
    allowed = max(bounds["error_pct"] / 100 * abs(simulated["value"]), bounds["error_ps"] * 1e-12)
    assert _table_value(cell, pin, clock_slew, pin_slew) == pytest.approx(simulated["value"], abs=allowed)


def _search(pool, point, window):
    cell, pin, levels, clock_slew, pin_slew, _ = HOLD_FALL_POINTS[point]
    run = FlopRun(cell, ch.CORNERS["tt"], load_header(kit.shipped_lib(ch.CORNERS["tt"].shipped_lib)),
                  CASES / f"{kit.full_name(cell)}.spice", kit.read_lef_cell(cell), catalogue.spec(cell),
                  bounds=project.bounds())
    after = tuple((name, 0 if name == pin else level) for name, level in levels.items())
    case = Case(tuple(levels.items()), after, 1)
    assert case in run.cases(Constraint(HOLD, pin, "CLK"), "fall")
    tag, render, cost = run.search_point(("search", 0, "fall", 0, clock_slew, pin_slew), Constraint(HOLD, pin, "CLK"),
                                         "fall", case, clock_slew, pin_slew, window)
    [result] = pool.run([run._deck(f"search_{cell}_{pin}", [render(0)], cost_s=cost)])
    return result.points[0]


@pytest.mark.parametrize("point", HOLD_FALL_POINTS)
def test_search_from_the_history_end_equals_the_history_in_every_transient(pool, clocked_holds, point):
    """The characterisation's search copies every node at the end of its clock history into .ic; the bench runs
    the history inside every transient. A window of 4 ps resolves 4 fs."""
    simulated = clocked_holds[point]
    searched = _search(pool, point, (simulated["value"] - 2e-12, simulated["value"] + 2e-12))
    assert searched["dref"] == pytest.approx(simulated["dref"], abs=0.01e-12)
    assert searched["value"] == pytest.approx(simulated["value"], abs=0.05e-12)
