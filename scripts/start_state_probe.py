import re
import sys
from dataclasses import replace

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from retrace_rc import project
from retrace_rc.cells import characterize as ch, grid, kit
from retrace_rc.spice.pool import Pool

USAGE = """python scripts/start_state_probe.py bench [PIN SLEW_NS LOAD_FF]
    a222oi_1 PIN to Y (A1 at 1.438 ns and 0.634 fF) from each start, against the characterisation's deck
python scripts/start_state_probe.py ties CELL [EVERY]
    every state of each multi-state arc at the committed grid points (every EVERY-th row and column), each state
    taken from both starts where the fragment writes its edge at their middle"""

BENCH_CELL, BENCH_PIN, BENCH_RELATED = "a222oi_1", "Y", "A1"
BENCH_SLEW_S, BENCH_LOAD_F = 1.438e-9, 0.634e-15
BENCH_GAPS_S = (0.5e-9, 2.85e-9, 10e-9)
HOLD_S = 1.0                       # a level that outlasts every transient

build = project.build_dir()
pool = Pool(build / "probe" / "start_state" / "cache", build / "probe" / "start_state" / "runs", jobs=2)
arc_bound = project.bounds()["arcs"]


# COMMITTED TABLES
def _name(group):
    value = group.args[0]
    return value.value if isinstance(value, EscapedString) else str(value)


def _attribute(group, name):
    value = group.get(name)
    return None if value is None else (value.value if isinstance(value, EscapedString) else str(value))


def fragment_tables(run):
    """(pin, related pin, when) to the written tables in seconds and farads, and each output's max_capacitance."""
    cell = parse_liberty((project.root() / "lib" / run.corner.name / f"{run.cell}.lib").read_text())
    time_s, cap_f = run.header.time_unit_s, run.header.cap_unit_f
    tables, limits = {}, {}
    for pin in cell.get_groups("pin"):
        if pin.get("max_capacitance") is not None:
            limits[_name(pin)] = float(pin["max_capacitance"]) * cap_f
        for timing in pin.get_groups("timing"):
            key = (_name(pin), _attribute(timing, "related_pin"), _attribute(timing, "when"))
            entry = tables.setdefault(key, {})
            for name in grid.TABLES:
                for group in timing.get_groups(name):
                    entry[name] = ([float(x) * time_s for x in group.get_array("index_1").flatten()],
                                   [float(y) * cap_f for y in group.get_array("index_2").flatten()],
                                   group.get_array("values") * time_s)
    return tables, limits


def written(table, slew, load):
    index_1, index_2, values = table
    return grid.bilinear(index_1, index_2, values, slew, load)


# LADDER
def read_ladder(run, limits):
    """The ladder points that set the settling time of every grid point, up to the first load past each output's
    committed max_capacitance, as the limits stage runs them."""
    tops = {output: min(ch.LADDER_FIRST_F * 2**k for k in range(ch.LADDER_STEPS)
                        if ch.LADDER_FIRST_F * 2**k >= limits[output]) for output in run.outputs}
    points = [point for point in run._ladder_points() if point[0][3] <= tops[run.arcs[point[0][1]].pin]]
    for tag, values in run._take_points(pool.run(run._decks("ladder", points))):
        run.ladder[tag[1:]] = values


def simulate(run, stage, points):
    return dict(run._take_points(pool.run(run._decks(stage, points))))


def edge_names(arc, out_edge):
    """The measures of the output edge: the first edge of a point is the related input rising."""
    first = "rise" if arc.timing_sense == "positive_unate" else "fall"
    return ("d1", "s1") if out_edge == first else ("d2", "s2")


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "-"


# BENCH
def internal_nodes(run):
    lines = run.netlist.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {run.full.lower()} "))
    nodes = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return nodes
        if line[:1].lower() in ("m", "x"):
            nodes += [node for node in line.split()[1:5] if node not in run.ports and node not in nodes]
    raise SystemExit(f"{run.netlist}: .subckt {run.full} has no .ends")


def related_pulse(alters, pulse, related):
    source = f"alter @vin_{related.lower()}[pulse]"
    line = f"{source} = [ {' '.join(ch._number(value) for value in pulse)} ]"
    return "\n".join(line if text.startswith(source) else text for text in alters.splitlines())


def bench(related=BENCH_RELATED, slew_s=BENCH_SLEW_S, load_f=BENCH_LOAD_F):
    run = ch.prepare(BENCH_CELL, "tt", build / "extracted")
    tables, limits = fragment_tables(run)
    read_ladder(run, limits)
    [a] = [a for a, arc in enumerate(run.arcs) if (arc.pin, arc.related_pin) == (BENCH_PIN, related)]
    arc = run.arcs[a]
    table = tables[(arc.pin, arc.related_pin, arc.when)]

    # STATES AT THE POINT AND AT THE FOUR GRID POINTS ABOUT IT
    index_1, index_2 = table["cell_rise"][0], table["cell_rise"][1]
    i = max(k for k, x in enumerate(index_1) if x <= slew_s)
    j = max(k for k, y in enumerate(index_2) if y <= load_f)
    places = [(slew_s, load_f)] + [(index_1[i + di], index_2[j + dj]) for di in (0, 1) for dj in (0, 1)]
    points = []
    for slew, load in places:
        stimulus = run._stimulus(slew, run._settle(load, arc.pin))
        points += [run._arc_point(("grid", a, s, slew, load), a, s, stimulus, load) for s in range(len(arc.states))]
    taken = simulate(run, "states", points)

    print(f"{BENCH_CELL} {arc.label}, tt, {run.netlist}")
    chosen = {}
    for out_edge in ("rise", "fall"):
        delay_name, transition_name = edge_names(arc, out_edge)
        print(f"cell_{out_edge} and {out_edge}_transition: the slowest state at each place, and the committed table")
        for slew, load in places:
            values = [taken[("grid", a, s, slew, load)] for s in range(len(arc.states))]
            slowest = max(range(len(values)), key=lambda s: values[s][delay_name])
            delay, transition = values[slowest][delay_name], run._transition(values[slowest][transition_name])
            print(f"  {slew * 1e9:.6g} ns {load * 1e15:.6g} fF: state {slowest} ({state_text(arc.states[slowest])}) "
                  f"delay {delay * 1e12:.2f} ps, transition {transition * 1e12:.2f} ps; table "
                  f"{written(table[f'cell_{out_edge}'], slew, load) * 1e12:.2f} ps, "
                  f"{written(table[f'{out_edge}_transition'], slew, load) * 1e12:.2f} ps")
            if (slew, load) != places[0]:
                continue
            chosen[out_edge] = slowest
            for s, state_values in enumerate(values):
                print(f"      state {s} ({state_text(arc.states[s])}): delay "
                      f"{state_values[delay_name] * 1e12:.2f} ps, transition "
                      f"{run._transition(state_values[transition_name]) * 1e12:.2f} ps")

    # EACH START IN THE CHOSEN STATE
    # The measured edge follows the opposite edge by a gap from the end of its ramp to the start of the measured
    # ramp, or the input holds its level from the operating point at t=0.
    settle = run._settle(load_f, arc.pin)
    stimulus = run._stimulus(slew_s, settle)
    nodes = internal_nodes(run)
    points, starts = [], {}
    for out_edge, s in chosen.items():
        positive = arc.timing_sense == "positive_unate"
        in_edge = out_edge if positive else {"rise": "fall", "fall": "rise"}[out_edge]
        ramp_in, ramp_opposite = ((stimulus.fall_s, stimulus.rise_s) if in_edge == "fall"
                                  else (stimulus.rise_s, stimulus.fall_s))
        before, after = (run.vdd, 0.0) if in_edge == "fall" else (0.0, run.vdd)
        measures = [run._delay_measure("d", related, in_edge, arc.pin, out_edge),
                    run._slew_measure("s", arc.pin, out_edge)]
        alters = run._alters(related, arc.states[s], stimulus, load_f, arc.pin)

        # name, alters, start of the measured ramp, stop
        own_start = stimulus.fall_start_s if in_edge == "fall" else ch.START_S
        starts[out_edge] = [("characterisation deck, again", alters, own_start, stimulus.stop_s)]
        for gap in BENCH_GAPS_S:
            pulse = [after, before, ch.START_S, ramp_opposite, ramp_in, gap, HOLD_S]
            edge_start = ch.START_S + ramp_opposite + gap
            starts[out_edge].append((f"opposite edge {gap * 1e9:g} ns earlier", related_pulse(alters, pulse, related),
                                     edge_start, edge_start + ramp_in + settle))
        pulse = [before, after, ch.START_S, ramp_in, ramp_opposite, HOLD_S, 2 * HOLD_S]
        starts[out_edge].append(("DC (operating point)", related_pulse(alters, pulse, related), ch.START_S,
                                 ch.START_S + ramp_in + settle))
        for name, text, edge_start, stop in starts[out_edge]:
            voltages = [f"meas tran n{k} find v(xdut.{node}) at={ch._number(edge_start)}"
                        for k, node in enumerate(nodes)]
            echo = " ".join(["d=$&d s=$&s"] + [f"n{k}=$&n{k}" for k in range(len(nodes))])
            points.append(run._deck_point((out_edge, name), text, stimulus.step_s, stop,
                                          "\n".join(measures + voltages), echo))
    started = simulate(run, "starts", points)

    print()
    print(f"{slew_s * 1e9:g} ns, {load_f * 1e15:g} fF: ramp {stimulus.rise_s * 1e9:.4f} ns, settle "
          f"{settle * 1e9:.4f} ns, step {stimulus.step_s * 1e12:g} ps; a gap runs from the end of the opposite ramp "
          f"to the start of the measured one")
    for out_edge, s in chosen.items():
        delay_name, transition_name = edge_names(arc, out_edge)
        own = taken[("grid", a, s, slew_s, load_f)]
        own_delay, own_transition = own[delay_name], run._transition(own[transition_name])
        own_start = ("operating point" if delay_name == "d1" else
                     f"opposite edge {stimulus.high_s * 1e9:.4g} ns earlier")
        rows = [(f"characterisation deck ({own_start})", own_delay, own_transition, None)]
        for name, _, _, _ in starts[out_edge]:
            figures = started[(out_edge, name)]
            rows.append((name, figures["d"], run._transition(figures["s"]),
                         [figures[f"n{k}"] for k in range(len(nodes))]))
        rows.append(("table (bilinear in the committed fragment)",
                     written(table[f"cell_{out_edge}"], slew_s, load_f),
                     written(table[f"{out_edge}_transition"], slew_s, load_f), None))
        print()
        print(f"cell_{out_edge} and {out_edge}_transition in state {s} ({state_text(arc.states[s])}); internal "
              f"nodes in volts at the start of the measured ramp")
        print(f"{'start':52} {'delay ps':>9} {'trans ps':>9} {'d diff':>7} {'t diff':>7}  "
              + " ".join(f"{node:>11}" for node in nodes))
        for name, delay, transition, voltages in rows:
            print(f"{name:52} {delay * 1e12:9.2f} {transition * 1e12:9.2f} "
                  f"{(delay - own_delay) * 1e12:7.2f} {(transition - own_transition) * 1e12:7.2f}  "
                  + " ".join(f"{voltage:11.4f}" for voltage in voltages or []))
        delay_bound = grid.allowed(own_delay, arc_bound["error_pct"], arc_bound["error_ps"])
        transition_bound = grid.allowed(own_transition, arc_bound["error_pct"], arc_bound["error_ps"])
        print(f"arc bound at the deck's figures: delay {delay_bound * 1e12:.2f} ps, transition "
              f"{transition_bound * 1e12:.2f} ps")


# TIES
def middle_edges(run):
    """The (arc label, output edge) pairs that the committed fragment writes at the middle of the two starts."""
    text = (project.root() / "lib" / run.corner.name / f"{run.cell}.lib").read_text()
    note = re.search(r"^/\* written at the middle of rest and an opposite edge: (.*) \*/$", text, re.M)
    found = set()
    for item in note.group(1).split(", ") if note else []:
        label, tables = item.split(" cell_", 1)
        found.add((label, tables.split(" ", 1)[0]))
    return found


def ties(cell, every):
    run = ch.prepare(cell, "tt", build / "extracted")
    tables, limits = fragment_tables(run)
    read_ladder(run, limits)
    middle = middle_edges(run)
    places = {}
    points = []
    for a, arc in enumerate(run.arcs):
        if len(arc.states) < 2:
            continue
        table = tables[(arc.pin, arc.related_pin, arc.when)]
        index_1, index_2 = table["cell_rise"][0], table["cell_rise"][1]
        slews = [x for k, x in enumerate(index_1) if k % every == 0 or k == len(index_1) - 1]
        loads = [y for k, y in enumerate(index_2) if k % every == 0 or k == len(index_2) - 1]
        places[a] = [(slew, load) for slew in slews for load in loads]
        both = any((arc.label, edge) in middle for edge in ("rise", "fall"))
        for slew, load in places[a]:
            stimulus = run._stimulus(slew, run._settle(load, arc.pin))
            points += [run._arc_point(("grid", a, s, slew, load), a, s, stimulus, load) for s in range(len(arc.states))]
            if both:
                points += [run._arc_point(("fall_first", a, s, slew, load), a, s, replace(stimulus, fall_first=True),
                                          load) for s in range(len(arc.states))]
    simulated = simulate(run, "ties", points)

    # an edge written at the middle takes each state's means of the two starts
    taken = {}
    for (start, a, s, slew, load), values in simulated.items():
        if start != "grid":
            continue
        taken[("grid", a, s, slew, load)] = dict(values)
        for out_edge in ("rise", "fall"):
            if (run.arcs[a].label, out_edge) not in middle:
                continue
            other = simulated[("fall_first", a, s, slew, load)]
            for name in edge_names(run.arcs[a], out_edge):
                taken[("grid", a, s, slew, load)][name] = (values[name] + other[name]) / 2

    found, checked, largest_off = 0, 0, 0.0
    summary = {}
    print(f"{cell}: ties on delay within the arc bound whose transitions differ by more than it")
    for a, place_list in places.items():
        arc = run.arcs[a]
        table = tables[(arc.pin, arc.related_pin, arc.when)]
        for out_edge in ("rise", "fall"):
            delay_name, transition_name = edge_names(arc, out_edge)
            tied_points, pairs = set(), []
            for slew, load in place_list:
                values = [taken[("grid", a, s, slew, load)] for s in range(len(arc.states))]
                slowest = max(range(len(values)), key=lambda s: values[s][delay_name])
                delay = values[slowest][delay_name]
                transition = run._transition(values[slowest][transition_name])
                checked += 1
                for table_name, figure in ((f"cell_{out_edge}", delay), (f"{out_edge}_transition", transition)):
                    largest_off = max(largest_off, abs(figure - written(table[table_name], slew, load)))
                for s, other in enumerate(values):
                    if s == slowest:
                        continue
                    delay_gap = delay - other[delay_name]
                    other_transition = run._transition(other[transition_name])
                    share = (other_transition - transition) / transition
                    tie = delay_gap <= grid.allowed(delay, arc_bound["error_pct"], arc_bound["error_ps"])
                    bound = grid.allowed(transition, arc_bound["error_pct"], arc_bound["error_ps"])
                    if not (tie and abs(other_transition - transition) > bound):
                        continue
                    found += 1
                    tied_points.add((slew, load))
                    pairs.append((delay_gap, share, slew, load))
                    print(f"  {arc.label} {out_edge}_transition at {slew * 1e9:.6g} ns, {load * 1e15:.6g} fF: "
                          f"taken state {slowest} ({state_text(arc.states[slowest])}) delay "
                          f"{delay * 1e12:.2f} ps, transition {transition * 1e12:.2f} ps; state {s} "
                          f"({state_text(arc.states[s])}) delay {other[delay_name] * 1e12:.2f} ps "
                          f"({-delay_gap * 1e12:+.2f}), transition {other_transition * 1e12:.2f} ps "
                          f"({100 * share:+.1f}%, bound {bound * 1e12:.2f} ps)")
            if pairs:
                summary[(arc.label, out_edge)] = (len(place_list), len(tied_points), len(pairs),
                                                  min(pairs), max(pairs, key=lambda pair: abs(pair[1])))

    print(f"{cell}: by arc and output edge, the grid points with a tie, the closest tie and the widest split")
    for (label, out_edge), (count, tied, pair_count, closest, widest) in summary.items():
        print(f"  {label} {out_edge}_transition: {tied} of {count} points, {pair_count} pairs; closest "
              f"{closest[0] * 1e12:.2f} ps ({100 * closest[1]:+.1f}%) at {closest[2] * 1e9:.6g} ns, "
              f"{closest[3] * 1e15:.6g} fF; widest {100 * widest[1]:+.1f}% ({widest[0] * 1e12:.2f} ps) at "
              f"{widest[2] * 1e9:.6g} ns, {widest[3] * 1e15:.6g} fF")
    arcs = ", ".join(f"{run.arcs[a].label} {len(place_list)}" for a, place_list in places.items())
    print(f"{cell}: {found} tied pairs of states in {checked} output edges at the grid points of {len(places)} arcs "
          f"({arcs}), {len(points)} transients; the slowest states differ from the committed tables by "
          f"{largest_off * 1e12:.3f} ps at most")


if __name__ == "__main__":
    if sys.argv[1:2] == ["bench"] and len(sys.argv) == 2:
        bench()
    elif sys.argv[1:2] == ["bench"] and len(sys.argv) == 5:
        bench(sys.argv[2], float(sys.argv[3]) * 1e-9, float(sys.argv[4]) * 1e-15)
    elif sys.argv[1:2] == ["ties"] and len(sys.argv) in (3, 4):
        ties(kit.short_name(sys.argv[2]), int(sys.argv[3]) if len(sys.argv) == 4 else 1)
    else:
        raise SystemExit(USAGE)
