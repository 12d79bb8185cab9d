import argparse
import json
import re
import sys
from pathlib import Path

from retrace_rc import project
from retrace_rc.cells import checks, kit
from retrace_rc.cells.characterize import MAX_STEP_S, MIN_STEP_S, START_S, STEPS_PER_RAMP
from retrace_rc.cells.three_state_checks import TABLES, delay, read_table

# A to Z of a three-state cell at one point of its tables, simulated by a deck of the own checks with the
# external load at the index, as signoff's arcs check loads it, and at the index less Z's own capacitance, as
# characterisation does. The table's value and, when a signoff report is given, signoff's own figure for the
# same item are printed beside them.
SIGNOFF_POINT = re.compile(r"at slew ([-\d.e]+) ps .*load ([-\d.e]+) fF")


def _arguments(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("fragment", type=Path)
    parser.add_argument("--cell", default="ebufn_4")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--edge", choices=("rise", "fall"), default="rise", help="edge of Z")
    parser.add_argument("--slew-ps", type=float, default=10.0)
    parser.add_argument("--load-ff", type=float, default=51.93, help="index of the load axis")
    parser.add_argument("--extracted", type=Path, default=project.build_dir() / "extracted")
    parser.add_argument("--signoff-report", type=Path, help="report.json of a signoff run with --only arcs")
    return parser.parse_args(argv)


def _signoff(report_path: Path, cell: str, corner: str, edge: str, slew: float, load: float) -> dict:
    """signoff's table and ngspice figures of the grid item of A to Z at the edge, which must be this point."""
    report = json.loads(report_path.read_text())
    items = {item["name"]: item for item in report["checks"]["arcs"]["items"]}
    found = {}
    for kind in ("delay", "slew"):
        name = f"{kit.full_name(cell)}/{corner}/{kind}/A-Z/{edge}"
        if name not in items:
            raise SystemExit(f"{report_path}: no item {name}")
        item = items[name]
        match = SIGNOFF_POINT.search(item["text"])
        if not match or abs(float(match.group(1)) * 1e-12 / slew - 1) > 1e-3 \
                or abs(float(match.group(2)) * 1e-15 / load - 1) > 1e-3:
            raise SystemExit(f"{report_path}: {name} is at another point ({item['text']})")
        found[kind] = (item["table_ps"] * 1e-12, max(item["ngspice_ps"]) * 1e-12)
    return found


def _snapped(value: float, axis) -> float:
    nearest = min(axis, key=lambda entry: abs(entry - value))
    return nearest if abs(nearest / value - 1) < 1e-3 else value


def main(argv=None):
    args = _arguments(argv)
    netlist = args.extracted / f"{kit.full_name(args.cell)}.spice"
    setup = checks.prepare(args.cell, args.corner, args.fragment, netlist, checks=("outputs",))
    [output] = setup.driver_off
    [arc] = [arc for arc in setup.arcs if arc.pin == output and arc.timing_type == "combinational"]
    # signoff prints four digits, so a point that close to a grid line is taken on it
    table = read_table(setup, output, arc, TABLES[args.edge][0])
    slew, load = (_snapped(value, axis) for value, axis in ((args.slew_ps * 1e-12, table.index_1),
                                                            (args.load_ff * 1e-15, table.index_2)))
    own = load - checks.outside_load(setup, output, load)

    # DECK
    # the related pin rises, settles and falls with the driver on, once a load
    rise, fall = setup.header.full_swing(slew, "rise"), setup.header.full_swing(slew, "fall")
    settle = checks.SETTLE_TRANSITIONS * setup.max_transition_s
    fall_start = checks._rounded(START_S + rise + settle)
    stop = checks._rounded(fall_start + fall + settle)
    step = min(MAX_STEP_S, max(MIN_STEP_S, min(rise, fall) / STEPS_PER_RAMP))
    levels = dict(arc.states[0])
    work = project.build_dir() / "probe" / "three_state_load"
    work.mkdir(parents=True, exist_ok=True)
    name = f"{args.cell}.{args.corner}.load_probe"
    loads = {"index, as signoff loads it": load, "index less Z's own": load - own}
    points = []
    for number, external in enumerate(loads.values()):
        alters = [f"alter cload_{output.lower()} = {checks._number(external)}"]
        for pin in setup.inputs:
            pulse = ([0, setup.vdd, START_S, rise, fall, settle, 1.0] if pin == arc.related_pin
                     else checks._level_pulse(setup.vdd if levels.get(pin, 0) else 0.0))
            alters.append(f"alter @vin_{pin.lower()}[pulse] = {checks._pulse(pulse)}")
        waves = checks._waves_path(work, name, number)
        waves.unlink(missing_ok=True)
        points.append(checks._point(alters, step, stop, waves, [arc.related_pin, output], number))
    sources = [f"vin_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for pin in setup.inputs]
    deck = checks._deck(setup, name, f"{arc.label} at {args.slew_ps:g} ps and two external loads", sources,
                        {output: load}, points)
    outcome = checks.run_decks([deck], work / "runs", jobs=1)[deck.name]
    if isinstance(outcome, Exception):
        raise SystemExit(f"the probe deck did not run: {outcome}")

    # FIGURES
    positive = arc.timing_sense == "positive_unate"
    in_edge = args.edge if positive else ("fall" if args.edge == "rise" else "rise")
    window = (START_S, fall_start) if in_edge == "rise" else (fall_start, stop)
    delay_name, transition_name = TABLES[args.edge]
    rows = []
    for number, (label, external) in enumerate(loads.items()):
        waveform = checks.read_waveform(checks._waves_path(work, name, number))
        rows.append((label, external, delay(waveform, arc.related_pin, in_edge, output, args.edge, *window,
                                            setup.header, setup.vdd),
                     checks.transition(waveform, f"v({output.lower()})", args.edge, *window, setup.header,
                                       setup.vdd)))
    written = [read_table(setup, output, arc, table).at(slew, load) for table in (delay_name, transition_name)]
    rows.append(("table", None, *written))
    if args.signoff_report:
        figures = _signoff(args.signoff_report, args.cell, args.corner, args.edge, slew, load)
        rows.append(("signoff's ngspice", None, figures["delay"][1], figures["slew"][1]))
        rows.append(("signoff's table", None, figures["delay"][0], figures["slew"][0]))

    print(f"{kit.full_name(args.cell)} {args.corner} {arc.label} Z {args.edge}, input slew {slew * 1e12:.4f} ps, "
          f"index {load * 1e15:.4f} fF, Z's own capacitance {own * 1e15:.4f} fF ({args.fragment})")
    print()
    print(f"| case | external load (fF) | {delay_name} (ps) | {transition_name} (ps) |")
    print("| --- | ---: | ---: | ---: |")
    for label, external, value, slope in rows:
        shown = "" if external is None else f"{external * 1e15:.4f}"
        print(f"| {label} | {shown} | {value * 1e12:.2f} | {slope * 1e12:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
