import re
from pathlib import Path

import pytest

from retrace_rc import project
from retrace_rc.cells import grid, kit
from retrace_rc.cells.checks import read_fragment
from retrace_rc.cells.header import load_header
from retrace_rc.cells.models import ensure_corner_models
from retrace_rc.spice.pool import Deck, Pool

CELL = "a222oi_1"
NETLIST = Path(__file__).parent / "cases" / "paths" / "extracted" / f"{kit.full_name(CELL)}.spice"
FRAGMENT = Path(__file__).parents[1] / "lib" / "tt" / f"{CELL}.lib"
BOUND = project.bounds()["arcs"]
VDD = 1.8
SWING = 0.6                        # share of the full swing between the 20% and 80% slew thresholds
START_S = 0.1e-9
SETTLE_S = 3.101384e-9             # the settling time that the tt ladder gives Y at these loads
STOP_AFTER_S = 3e-9                # simulated time after the measured ramp ends
INPUTS = ("A1", "A2", "B1", "B2", "C1", "C2")

# (related pin, 20-80% input slew, load): three fast points of the falling input and the start-state probe's point
POINTS = {
    "A1 at 16 ps, 0.68 fF": ("A1", 0.01601e-9, 0.6816e-15),
    "A2 at 18 ps, 0.77 fF": ("A2", 0.0184e-9, 0.769e-15),
    "A2 at 243 ps, 0.66 fF": ("A2", 0.2427e-9, 0.662e-15),
    "A1 at 1.438 ns, 0.63 fF": ("A1", 1.438e-9, 0.634e-15),
}

# While A1 and A2 are high, the two nodes of the pull-up stack float, so Y rises later after a long rest than soon
# after it fell. The tables hold both starts, with the opposite edge the ramp plus the settling time earlier, and
# a shorter gap gives a faster rise.
STARTS = ("rest", "opposite edge", "opposite edge 1 ns earlier")
SHORT_GAP_S = 1e-9
SHORT_GAP_MISS = {("cell_rise", "A1 at 16 ps, 0.68 fF"): "retrace_rc:arc_gap:a222oi_1/A1->Y"}


def _cases():
    cases = []
    for table_name in ("cell_rise", "rise_transition"):
        for point in POINTS:
            for start in STARTS:
                row = SHORT_GAP_MISS.get((table_name, point)) if start == "opposite edge 1 ns earlier" else None
                marks = [pytest.mark.xfail(strict=True, raises=AssertionError,
                                           reason=f"a gap shorter than the tables' misses ({row})")] if row else []
                cases.append(pytest.param(table_name, point, start, marks=marks, id=f"{table_name}-{point}-{start}"))
    return cases


def _states(related):
    """The side states in which Y follows the related input: its partner high, and neither other pair both high."""
    partner = {"A1": "A2", "A2": "A1"}[related]
    pairs = [(level_1, level_2) for level_1 in (0, 1) for level_2 in (0, 1) if not (level_1 and level_2)]
    return [{partner: 1, "B1": b1, "B2": b2, "C1": c1, "C2": c2} for b1, b2 in pairs for c1, c2 in pairs]


def _pwl(pairs):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in pairs) + ")"


def _deck(name, related, slew, load, state, start):
    """Y rising as the related input falls: from the operating point with the input high, or with the input
    rising at START_S and falling a gap after that ramp ends, its ramp plus the settling time or a shorter one."""
    ramp = slew / SWING
    if start == "rest":
        fall = START_S
        related_wave = [(0, VDD), (fall, VDD), (fall + ramp, 0)]
    else:
        gap = SHORT_GAP_S if start == "opposite edge 1 ns earlier" else ramp + SETTLE_S
        fall = START_S + ramp + gap
        related_wave = [(0, 0), (START_S, 0), (START_S + ramp, VDD), (fall, VDD), (fall + ramp, 0)]
    stop = fall + ramp + STOP_AFTER_S
    step = min(5e-12, max(1e-12, ramp / 50))
    sources = [f"v{pin.lower()} {pin.lower()} 0 {VDD * state[pin]}" for pin in INPUTS if pin != related]
    sources.append(f"v{related.lower()} {related.lower()} 0 {_pwl(related_wave + [(stop + 1e-9, 0)])}")
    ports = re.search(rf"^\.subckt {kit.full_name(CELL)} (.*)$", NETLIST.read_text(), re.M).group(1).split()
    nodes = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
    lines = [
        f"* {CELL} {related} to Y rising from {start}",
        f'.include "{ensure_corner_models("tt")}"', f'.include "{NETLIST.resolve()}"', ".temp 25",
        f"vvpwr vpwr 0 {VDD}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {VDD}", "vvnb vnb 0 0",
        *sources,
        f"xdut {' '.join(nodes.get(port, port.lower()) for port in ports)} {kit.full_name(CELL)}",
        f"cy y 0 {load:.6e}",
        ".control", "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"meas tran d trig v({related.lower()}) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        f"meas tran s trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1",
        'echo "point id=0 d=$&d s=$&s"',
        ".endc", ".end"]
    return Deck(re.sub(r"\W+", "_", name), "\n".join(lines))


# BENCH
@pytest.fixture(scope="module")
def slowest(tmp_path_factory):
    """Every side state at each point and start, keeping the slowest as the table does."""
    folder = tmp_path_factory.mktemp("arc_start")
    pool = Pool(folder / "cache", folder / "runs", jobs=2)
    keys, decks = [], []
    for point, (related, slew, load) in POINTS.items():
        for start in STARTS:
            for s, state in enumerate(_states(related)):
                keys.append((point, start))
                decks.append(_deck(f"{point} {start} {s}", related, slew, load, state, start))
    found = {}
    for key, result in zip(keys, pool.run(decks)):
        values = result.points[0]
        if key not in found or values["d"] > found[key]["d"]:
            found[key] = values
    return found


def _written(table_name, related, slew, load):
    [timing] = [timing for timing in read_fragment(FRAGMENT, CELL, "tt").pin("Y").get_groups("timing")
                if str(timing["related_pin"]).strip('"') == related]
    [table] = timing.get_groups(table_name)
    return 1e-9 * grid.bilinear(1e-9 * table.get_array("index_1").flatten(),
                                1e-12 * table.get_array("index_2").flatten(), table.get_array("values"), slew, load)


def test_the_header_gives_the_bench_thresholds():
    header = load_header(kit.shipped_lib("sky130_fd_sc_hd__tt_025C_1v80.lib"))
    assert (header.input_threshold_pct_fall, header.output_threshold_pct_rise) == (50.0, 50.0)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == VDD


def test_the_bench_has_nine_states_with_y_following_the_input():
    for related in ("A1", "A2"):
        states = _states(related)
        assert len(states) == len({tuple(sorted(state.items())) for state in states}) == 9


@pytest.mark.parametrize(("table_name", "point", "start"), _cases())
def test_table_holds_each_start(slowest, table_name, point, start):
    related, slew, load = POINTS[point]
    simulated = slowest[(point, start)]["d" if table_name == "cell_rise" else "s"]
    written = _written(table_name, related, slew, load)
    assert written == pytest.approx(simulated, abs=grid.allowed(simulated, BOUND["error_pct"], BOUND["error_ps"]))
