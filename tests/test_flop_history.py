import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from retrace_rc import project
from retrace_rc.cells import catalogue, characterize as ch, kit
from retrace_rc.cells.constraints import read_tables
from retrace_rc.cells.flops import HOLD, PULSE, SEARCH_MAX_STEP_SHARE, SETUP, Constraint, FlopRun
from retrace_rc.cells.header import load_header
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.spice.pool import Deck, Pool

CASES = Path(__file__).parent / "cases" / "flops"
VDD = 1.8
SWING = 0.6                        # share of the full swing between the 20% and 80% thresholds
LEAD_S = 5e-9                      # the history's data crossing to the first clock crossing of the search
HIGH_S = 0.5e-9                    # clock high after its rising ramp
APEX_S = 1e-12
STEPS = 16
STORAGE = {"dfxtp_1": ("a_466_413#", "a_634_159#", "a_891_413#", "a_1059_315#"),
           "sdfxtp_1": ("a_933_413#", "a_1092_183#", "a_1349_413#", "a_1520_315#")}


@dataclass(frozen=True)
class Point:
    cell: str
    kind: str                      # setup_rising, hold_rising or min_pulse_width
    pin: str                       # the constrained pin, or CLK
    edge: str                      # of the pin; fall is the low pulse
    levels: tuple                  # (pin, level) of the data inputs before the edge
    clock_slew: float
    pin_slew: float | None
    range_s: tuple                 # of the bench's bisection
    stored: int = 1


POINTS = {
    "sdfxtp_1 SCE hold fall": Point("sdfxtp_1", HOLD, "SCE", "fall", (("D", 0), ("SCD", 1), ("SCE", 1)),
                                    0.586238246e-9, 0.122474487e-9, (-100e-12, 0.0)),
    "dfxtp_1 D hold fall": Point("dfxtp_1", HOLD, "D", "fall", (("D", 1),), 0.167514086e-9, 0.167514086e-9,
                                 (-100e-12, 0.0)),
    "dfxtp_1 D hold fall, slowest": Point("dfxtp_1", HOLD, "D", "fall", (("D", 1),), 1.5e-9, 1.5e-9,
                                          (-700e-12, 0.0)),
    "dfxtp_1 D setup rise": Point("dfxtp_1", SETUP, "D", "rise", (("D", 0),), 0.167514086e-9, 0.167514086e-9,
                                  (-100e-12, 400e-12)),
    # the reference's low pulse is 1 ns longer than the search range, 0.4 ns and half the clock's full swing
    "dfxtp_1 low pulse storing 1": Point("dfxtp_1", PULSE, "CLK", "fall", (("D", 1),), 0.167514086e-9, None,
                                         (0.0, 0.4e-9 + 0.5 * 0.167514086e-9 / SWING)),
    "dfxtp_1 low pulse storing 0": Point("dfxtp_1", PULSE, "CLK", "fall", (("D", 0),), 0.167514086e-9, None,
                                         (0.0, 0.4e-9 + 0.5 * 0.167514086e-9 / SWING), stored=0),
}


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_history")
    return Pool(folder / "cache", folder / "runs", jobs=2)


def _pulse(first, second, start, ramp, width=1):
    return " ".join(str(value) if isinstance(value, str) else f"{value:.6e}"
                    for value in (first, second, start, ramp, ramp, width, 2))


def _bench(point, lead=LEAD_S):
    """A search with the clock history inside every transient. Nothing is set by .ic but the four storage nodes
    at the start, at the level that the history's clock edge stores."""
    full = kit.full_name(point.cell)
    netlist = CASES / f"{full}.spice"
    ports = re.search(rf"^\.subckt {full} (.*)$", netlist.read_text(), re.M).group(1).split()
    clock_ramp = point.clock_slew / SWING
    pin_ramp = (point.pin_slew or point.clock_slew) / SWING
    step = min(5e-12, max(1e-12, min(clock_ramp, pin_ramp) / 50))
    stored, old = point.stored, 1 - point.stored
    low_pulse = point.kind == PULSE

    # CLOCK HISTORY
    # one pulse (only its rising edge before a low pulse) stores the old level, and the moving pin starts as
    # the clock's last ramp ends and crosses the lead before the search's first clock crossing
    risen = 0.1e-9 + clock_ramp
    clock_end = risen if low_pulse else risen + HIGH_S + clock_ramp
    history = [(0, 0), (0.1e-9, 0), (risen, VDD)]
    if not low_pulse:
        history += [(risen + HIGH_S, VDD), (clock_end, 0)]
    first = clock_end + pin_ramp / 2 + lead
    stop = first + (point.range_s[1] + 1e-9 if low_pulse else 0) + clock_ramp + 2e-9
    end = stop - step

    levels = dict(point.levels)
    if point.kind == PULSE:
        moving, before, conditioning = "D", levels["D"], old
    else:
        moving, before = point.pin, levels[point.pin]
        after = 1 - before
        conditioning = after if point.kind == HOLD else before
    sources = [f"v{name.lower()} {name.lower()} 0 {VDD * level}" for name, level in point.levels if name != moving]
    moving_source = f"@v{moving.lower()}[pulse]"
    master_in, master_out, slave_in, slave_out = STORAGE[point.cell]
    edge = "rise" if stored else "fall"
    threshold = f"ge {VDD / 2}" if stored else f"le {VDD / 2}"
    settled = f"ge {0.9 * VDD}" if stored else f"le {0.1 * VDD}"

    if point.kind == PULSE:
        # the clock falls across first and rises the trial width later, as a triangle with a 1 ps top where the
        # ramps meet before reaching the rail
        fall_start = first - clock_ramp / 2
        reference_rise = first + point.range_s[1] + 1e-9 - clock_ramp / 2
        pairs = " ".join(f"{time:.6e} {value}" for time, value in history)
        clock = (f"vclk clk 0 pwl({pairs} {fall_start:.6e} {VDD} {fall_start + clock_ramp:.6e} 0 "
                 f"{reference_rise:.6e} 0 {reference_rise + clock_ramp:.6e} {VDD} {stop + 1e-9:.6e} {VDD})")
        data = _pulse(VDD * conditioning, VDD * before, clock_end, pin_ramp)
        trial = [
            f"  let rise_start = {first - clock_ramp / 2:.6e} + trial",
            f"  let meet = ({clock_ramp:.6e} + {fall_start:.6e} + rise_start) / 2",
            f"  let corner_1 = meet - {APEX_S / 2:.6e}",
            f"  let corner_2 = meet + {APEX_S / 2:.6e}",
            f"  if meet gt {fall_start + clock_ramp:.6e}",
            f"    let corner_1 = {fall_start + clock_ramp:.6e}",
            "    let corner_2 = rise_start",
            "  end",
            f"  let trough = {VDD} - {VDD} * (corner_1 - {fall_start:.6e}) / {clock_ramp:.6e}",
            f"  let ramp_end = corner_2 + ({VDD} - trough) / {VDD} * {clock_ramp:.6e}",
            f"  alter @vclk[pwl] = [ {pairs} {fall_start:.6e} {VDD} $&corner_1 $&trough $&corner_2 $&trough "
            f"$&ramp_end {VDD} {stop + 1e-9:.6e} {VDD} ]",
            f"  let late = {first:.6e} + trial + $dref_value * 1.1"]
    else:
        pairs = " ".join(f"{time:.6e} {value}" for time, value in history)
        clock = (f"vclk clk 0 pwl({pairs} {first - clock_ramp / 2:.6e} 0 {first + clock_ramp / 2:.6e} {VDD} "
                 f"{stop + 1e-9:.6e} {VDD})")
        crossing = pin_ramp / 2
        if point.kind == HOLD:
            # back to the level before the edge in the history, away at the trial offset after the edge
            data = _pulse(VDD * after, VDD * before, clock_end, pin_ramp)
            away = _pulse(VDD * after, VDD * before, clock_end, pin_ramp, "$&width")
            trial = [f"  let width = {first - crossing:.6e} + trial - {clock_end + pin_ramp:.6e}",
                     f"  alter {moving_source} = [ {away} ]"]
        else:
            # the reference moves in the history, a trial the setup offset before the edge
            data = _pulse(VDD * before, VDD * after, clock_end, pin_ramp)
            trial = [f"  let moved = {first - crossing:.6e} - trial",
                     f"  alter {moving_source} = [ {_pulse(VDD * before, VDD * after, '$&moved', pin_ramp)} ]"]
        trial.append(f"  let late = {first:.6e} + $dref_value * 1.1")
    lines = [
        f"* {point.cell} {point.kind} of {point.pin} after a clock history",
        f'.include "{ensure_corner_models("tt")}"', f'.include "{netlist.resolve()}"', ".temp 25",
        f"vvpwr vpwr 0 {VDD}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {VDD}", "vvnb vnb 0 0",
        clock, f"v{moving.lower()} {moving.lower()} 0 pulse({data})", *sources,
        f"xdut {' '.join(port.lower() for port in ports)} {full}",
        "cq q 0 0.5f",
        f".ic v(xdut.{master_in})={VDD * (1 - old)} v(xdut.{master_out})={VDD * old} "
        f"v(xdut.{slave_in})={VDD * old} v(xdut.{slave_out})={VDD * (1 - old)}",
        ".control", "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step * SEARCH_MAX_STEP_SHARE:.6e}",
        f"meas tran dref trig v(clk) val={VDD / 2} rise=2 targ v(q) val={VDD / 2} {edge}=1",
        'set dref_value = "$&dref"',
        "destroy all",
        f"let low = {point.range_s[0]:.6e}",
        f"let high = {point.range_s[1]:.6e}",
        f"repeat {STEPS}",
        "  let trial = (low + high) / 2",
        *trial,
        f"  tran {step:.6e} {stop:.6e} 0 {step * SEARCH_MAX_STEP_SHARE:.6e}",
        "  meas tran qlate find v(q) at=$&late",
        f"  meas tran qend find v(q) at={end:.6e}",
        '  set qlate_value = "$&qlate"',
        '  set qend_value = "$&qend"',
        "  destroy all",
        "  let qlate = $qlate_value",
        "  let qend = $qend_value",
        f"  if qlate {threshold} and qend {settled}",
        "    let high = trial",
        "  else",
        "    let low = trial",
        "  end",
        "end",
        'echo "point id=0 value=$&high low=$&low dref=$dref_value"',
        ".endc", ".end"]
    name = f"{point.cell} {point.kind} {point.pin} {point.edge} {point.stored} {point.clock_slew} {lead}"
    return Deck(re.sub(r"\W+", "_", name), "\n".join(lines))


@pytest.fixture(scope="module")
def benches(pool):
    return dict(zip(POINTS, (result.points[0] for result in pool.run([_bench(point) for point in POINTS.values()]))))


def _run(cell):
    return FlopRun(cell, ch.CORNERS["tt"], load_header(kit.shipped_lib(ch.CORNERS["tt"].shipped_lib)),
                   CASES / f"{kit.full_name(cell)}.spice", kit.read_lef_cell(cell), catalogue.spec(cell),
                   bounds=project.bounds())


def _table_value(point):
    name = f"{point.edge}_constraint"
    [table] = [table for table in read_tables(project.root() / "lib" / "tt" / f"{point.cell}.lib", 1e-9)
               if table.pin == point.pin and table.timing_type == point.kind and table.name == name]
    return table.at(point.clock_slew, point.pin_slew)


def _allowed(value):
    bounds = project.bounds()["constraints"]
    return max(bounds["error_pct"] / 100 * abs(value), bounds["error_ps"] * 1e-12)


TABLE_POINTS = {
    "sdfxtp_1 SCE hold fall": ["sdfxtp_1 SCE hold fall"],
    "dfxtp_1 D hold fall": ["dfxtp_1 D hold fall"],
    "dfxtp_1 D hold fall, slowest": ["dfxtp_1 D hold fall, slowest"],
    "dfxtp_1 D setup rise": ["dfxtp_1 D setup rise"],
    "dfxtp_1 low pulse": ["dfxtp_1 low pulse storing 1", "dfxtp_1 low pulse storing 0"],
}


@pytest.mark.parametrize("table", TABLE_POINTS)
def test_tables_hold_for_a_clocked_flip_flop(benches, table):
    for name in TABLE_POINTS[table]:
        assert benches[name]["value"] - benches[name]["low"] < 0.05e-12
    # a table is the larger of its cases
    simulated = max(benches[name]["value"] for name in TABLE_POINTS[table])
    written = _table_value(POINTS[TABLE_POINTS[table][0]])
    assert written == pytest.approx(simulated, abs=_allowed(simulated))


@pytest.mark.parametrize("name", POINTS)
def test_search_from_the_history_end_equals_the_history_in_every_transient(pool, benches, name):
    """The characterisation's search copies every node at the end of its clock history into .ic, and the bench
    runs the history inside every transient. A window of 4 ps resolves 4 fs."""
    point, simulated = POINTS[name], benches[name]
    run = _run(point.cell)
    constraint = Constraint(point.kind, point.pin, "CLK")
    [case] = [case for case in run.cases(constraint, point.edge)
              if case.stored == point.stored and (point.kind == PULSE or case.levels == point.levels)]
    window = (simulated["value"] - 2e-12, simulated["value"] + 2e-12)
    tag, render, cost = run.search_point(("search", 0, point.edge, 0, point.clock_slew, point.pin_slew), constraint,
                                         point.edge, case, point.clock_slew, point.pin_slew, window)
    [result] = pool.run([run._deck(re.sub(r"\W+", "_", name), [render(0)], cost_s=cost)])
    searched = result.points[0]
    assert searched["dref"] == pytest.approx(simulated["dref"], abs=0.01e-12)
    assert searched["value"] == pytest.approx(simulated["value"], abs=0.05e-12)


# Hold rises as the data's lead before the capture edge shrinks towards setup. The tables assume 5 ns.
@pytest.mark.parametrize("lead", [1e-9, pytest.param(0.4e-9, marks=pytest.mark.xfail(
    strict=True, reason="0.4 ns before the capture edge the table misses (retrace_rc:hold_lead:sdfxtp_1/SCE)"))])
def test_hold_table_at_a_shorter_data_lead(pool, lead):
    point = POINTS["sdfxtp_1 SCE hold fall"]
    [result] = pool.run([_bench(point, lead)])
    simulated = result.points[0]
    assert simulated["value"] - simulated["low"] < 0.05e-12
    assert _table_value(point) == pytest.approx(simulated["value"], abs=_allowed(simulated["value"]))
