import statistics
from pathlib import Path

from retrace_rc.cells import kit
from retrace_rc.paths import attribution, correlate, flow

NGSPICE_DIGITS = 6                 # significant digits of a printed measure


def _ps(value) -> str:
    return "" if value is None else f"{value:+.2f}"


def _ns(value) -> str:
    return "" if value is None else f"{value:.6f}"


def kinds(results) -> dict[str, list]:
    grouped = {}
    for result in results:
        for row in result.stages:
            grouped.setdefault(row.kind, []).append(row)
    return dict(sorted(grouped.items()))


def spread_rows(results) -> list[str]:
    lines = ["| kind | stages | delay error min / median / max (ps) | slew error min / median / max (ps) |",
             "|---|---|---|---|"]
    for kind, rows in kinds(results).items():
        delays = [row.delay_error_ps for row in rows]
        slews = [row.slew_error_ps for row in rows if row.slew_error_ps is not None]
        slew_text = (f"{min(slews):+.2f} / {statistics.median(slews):+.2f} / {max(slews):+.2f}" if slews else "")
        lines.append(f"| {kind} | {len(rows)} | {min(delays):+.2f} / {statistics.median(delays):+.2f} / "
                     f"{max(delays):+.2f} | {slew_text} |")
    return lines


def draw_histograms(results, folder: Path, stem: str) -> list[Path]:
    """One PNG for delay errors and one for slew errors, a panel for each stage kind."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grouped = kinds(results)
    written = []
    for what, value in (("delay", lambda row: row.delay_error_ps), ("slew", lambda row: row.slew_error_ps)):
        panels = [(kind, [value(row) for row in rows if value(row) is not None]) for kind, rows in grouped.items()]
        panels = [(kind, values) for kind, values in panels if values]
        columns = 3
        lines = (len(panels) + columns - 1) // columns
        figure, axes = plt.subplots(lines, columns, figsize=(11, 2.6 * lines), squeeze=False)
        for axis, (kind, values) in zip(axes.flat, panels):
            axis.hist(values, bins=12, color="#4c72b0")
            axis.set_title(f"{kind} ({len(values)})", fontsize=9)
            axis.set_xlabel(f"OpenSTA less ngspice {what} (ps)", fontsize=8)
            axis.tick_params(labelsize=7)
        for axis in list(axes.flat)[len(panels):]:
            axis.set_visible(False)
        figure.tight_layout()
        path = folder / f"{stem}_{what}.png"
        figure.savefig(path, dpi=90, metadata={"Software": None})
        plt.close(figure)
        written.append(path)
    return written


def attribution_rows(attributed, bounds) -> list[str]:
    if attributed is None:
        return ["Not run."]
    if not attributed:
        return ["No cell stage missed, so none was simulated alone."]
    fresh = [driver for driver in attributed if not driver.cached]
    if fresh:
        spent = (f"The runs of {len(fresh)} stages simulated afresh took {sum(driver.seconds for driver in fresh):.1f} "
                 f"s of ngspice, and those of {len(attributed) - len(fresh)} came from the simulation cache.")
    else:
        spent = f"The runs of all {len(attributed)} stages came from the simulation cache."
    lines = [
        "Each cell stage that misses was simulated again with its driver alone, three times, each run differing "
        "from the one before in one thing. The first is the case that the Liberty tables describe: a ramp of "
        "OpenSTA's slew at the input pin, the side ties of the path deck, and one capacitor of OpenSTA's "
        "capacitance of the net, less a three-state driver's own Z, which its extracted netlist already holds. The "
        "second drives the same load with the path deck's own input waveform. The third keeps that waveform and "
        "loads the output with the net's wire capacitance and the extracted netlists of its other pins, with every "
        "resistor of the net shorted. So OpenSTA's error against the path deck falls into shares: OpenSTA's tables "
        "(report_dcalc against the tables at its whole net capacitance), the table fit (the tables against the "
        "first run), the input (the first run against the second), the pin capacitance (the second against the "
        "third) and the net resistance (the third against the path deck). The table fit and the pin capacitance "
        "are ours, the rest OpenSTA's. A miss is put down to "
        f"{attribution.LOAD_MODEL} (effective capacitance, slew at the pin) only when the table fit lies within the "
        f"arc bound ({bounds['arcs']['error_pct']:g}% of the first run's figure or {bounds['arcs']['error_ps']:g} "
        "ps) and, for each figure that misses, our shares lie within the stage's limit and OpenSTA's alone are past "
        f"it. It is put down to {attribution.OUR_MODEL} when the table fit misses or our shares alone are past the "
        f"limit, and to {attribution.BOTH_MODELS} when neither alone is. Both stay misses. {spent}",
        "",
        "| path | stage | input slew (ns) | net (fF) | own Z (fF) | lumped (fF) | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for driver in attributed:
        lines.append(f"| {driver.path} | {driver.kind} {driver.end} | {driver.slew_ns:.6f} | "
                     f"{driver.net_pf * 1e3:.3f} | {driver.own_pf * 1e3:.3f} | {driver.lumped_pf * 1e3:.3f} | "
                     f"{driver.verdict} |")
    names = list(attributed[0].shares("delay"))
    lines += ["", "OpenSTA's error against the path deck by share, in ps:", "",
              "| path | stage | figure | OpenSTA (ns) | path deck (ns) | error | " + " | ".join(names)
              + " | ours | OpenSTA's | allowed |",
              "|---" * (len(names) + 9) + "|"]
    for driver in attributed:
        for figure in attribution.FIGURES:
            error = 1e3 * (driver.sta[figure] - driver.path_deck[figure])
            lines.append(f"| {driver.path} | {driver.kind} {driver.end} | {figure} | {driver.sta[figure]:.6f} | "
                         f"{driver.path_deck[figure]:.6f} | {error:+.2f} | "
                         + " | ".join(f"{value:+.2f}" for value in driver.shares(figure).values())
                         + f" | {driver.ours_ps(figure):+.2f} | {driver.openstas_ps(figure):+.2f} | "
                           f"{driver.limits[figure]:.2f} |")
    return lines


def write_report(correlation, bounds, command: str, commit: str, report: Path) -> list[str]:
    """The Markdown report and its two histograms beside it. Returns the lines of every miss."""
    results = correlation.results
    bound = bounds["paths"]["arrival_error_pct"]
    resolution = bounds["paths"]["crossing_resolution_ps"]
    worst = correlate.worst_path(results)
    misses = correlate.path_misses(results, bound)
    largest_move, moved = correlation.resolution
    difference = correlate.difference_resolution_ps(resolution)
    stage_misses = [(row, reason) for result in results
                    for row, reason in correlate.stage_misses(result.stages, bounds, difference)]
    delay_misses = correlate.delay_misses(results, bound, difference)
    alone = correlation.standalone
    alone_misses = flow.standalone_misses(alone, bounds)
    stem = report.stem
    figures = draw_histograms(results, report.parent, stem)

    reference_time = ("from the simulation cache" if correlation.reference_cached
                      else f"{correlation.reference_seconds:.0f} s of ngspice")
    lines = [
        f"# Paths at {correlation.corner}",
        "",
        f"Made by `{command}` at commit {commit}. OpenSTA ({correlation.calculator}) timed the datapath with the "
        f"working library and the SPEF of its routes, and ngspice simulated each of its {len(results)} worst paths "
        "in one deck built from the same SPEF as read back, with the C-extracted cells.",
        "",
        "## Gate",
        "",
        f"`path_arrival`: {'FAIL' if misses else 'PASS'}. The largest error of a whole-path arrival is "
        f"{worst.error_pct:+.2f}% on path {worst.number}, against {bound:g}% of ngspice's arrival.",
        "",
        "## Resolution",
        "",
        f"| side | resolution |",
        "|---|---|",
        f"| OpenSTA | {correlate.OPENSTA_RESOLUTION_PS} ps (six digits in ns) |",
        f"| ngspice | step ceiling {correlation.step_ns * 1e3:g} ps; path 1 run again with a ceiling of "
        f"{resolution:g} ps moved no arrival by more than {largest_move:.3f} ps "
        f"({reference_time}); measures printed to {NGSPICE_DIGITS} digits "
        "(0.01 ps at these arrivals) |",
        "",
        f"A delay is the difference of two crossings, so a stage or path delay within {difference:g} ps of "
        "ngspice's is no miss.",
        "",
        "## Paths",
        "",
        "Arrivals are in ns from the clock edge at `clk`, and an error is OpenSTA's less ngspice's over "
        "ngspice's. The gate judges the arrival, which holds the input delay that both sides copy at an input "
        "port, so the delay from the path's start is given too. A deck's load is its instances, transistors, "
        "resistors and capacitors.",
        "",
        "| path | startpoint | endpoint pin | OpenSTA | ngspice | error (%) | delay from start error (%) | slack | "
        "deck load | ngspice (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result, path, deck in zip(results, correlation.paths, correlation.decks):
        seconds = "cached" if result.cached else f"{result.seconds:.1f}"
        lines.append(f"| {result.number} | {result.startpoint} | {result.endpoint} | {result.sta_arrival_ns:.6f} | "
                     f"{result.spice_arrival_ns:.6f} | {result.error_pct:+.2f} | {result.delay_error_pct:+.2f} | "
                     f"{path.slack_ns:.6f} | {deck.instances} / {deck.transistors} / {deck.resistors} / "
                     f"{deck.capacitors} | {seconds} |")

    first = results[0]
    lines += [
        "",
        f"## Stages of path {first.number}",
        "",
        "Arrivals at the end of each stage, delays and slews are in ns and errors in ps, OpenSTA's less ngspice's. "
        "A cell stage's slew error is "
        "taken against report_dcalc's slew of the arc, because report_checks prints the worst slew over every arc "
        "into the pin.",
        "",
        "| stage | kind | OpenSTA arrival | ngspice arrival | OpenSTA delay | report_dcalc delay | ngspice delay | "
        "error (ps) | OpenSTA slew | report_dcalc slew | ngspice slew | error (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    sta_arrivals = {pin.pin: pin.arrival_ns for pin in correlation.paths[first.number - 1].pins}
    spice_arrivals = {pin.pin: pin.arrival_ns for pin in first.pins}
    for row in first.stages:
        lines.append(f"| {row.start} to {row.end} | {row.kind} | {_ns(sta_arrivals[row.end])} | "
                     f"{_ns(spice_arrivals[row.end])} | {_ns(row.sta_delay_ns)} | {_ns(row.dcalc_delay_ns)} | "
                     f"{_ns(row.spice_delay_ns)} | {_ps(row.delay_error_ps)} | {_ns(row.sta_slew_ns)} | "
                     f"{_ns(row.dcalc_slew_ns)} | {_ns(row.spice_slew_ns)} | {_ps(row.slew_error_ps)} |")

    lines += [
        "",
        "## Stage errors by kind",
        "",
        *spread_rows(results),
        "",
        f"![delay errors]({figures[0].name})",
        "",
        f"![slew errors]({figures[1].name})",
        "",
        "## Side states",
        "",
        "Where an arc allows several states, each was simulated with the characterisation's bench at OpenSTA's input "
        "slew and output capacitance, and the slowest was tied.",
        "",
        "| instance | arc | tied state | delays of the allowed states (ns) |",
        "|---|---|---|---|",
    ]
    for (instance, from_pin, to_pin, from_edge, to_edge), choice in correlation.choices.items():
        state = " ".join(f"{pin}={level}" for pin, level in choice.chosen)
        delays = ", ".join(f"{delay:.4f}" for delay in choice.delays_ns) if choice.delays_ns else "one state"
        lines.append(f"| {instance} | {kit.short_name(choice.stage.cell)} {from_pin} {from_edge} to {to_pin} "
                     f"{to_edge} | {state} | {delays} |")

    lines += [
        "",
        "## Stage alone",
        "",
        f"Path {alone.path}: {alone.start} to {alone.end} and on to {alone.sink}, simulated again with the same "
        f"tied state and loads, driven once by the input waveform of the path deck ({alone.samples} samples as a "
        f"PWL source) and once by a ramp of the {alone.slew_ns:.6f} ns slew measured there. The PWL replay is "
        f"held to {bounds['rc_runs']['error_pct']:g}% or {bounds['rc_runs']['error_ps']:g} ps, whichever is "
        f"larger, and the ramp to the arc bound, {bounds['arcs']['error_pct']:g}% or "
        f"{bounds['arcs']['error_ps']:g} ps. The ramp's error is what the ramp input of the Liberty tables costs "
        "this stage.",
        "",
        "| figure | path deck (ns) | PWL (ns) | error (ps) | allowed (ps) | ramp (ns) | error (ps) | allowed (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for what, path_ns, pwl_ns, ramp_ns in (
            ("cell delay", alone.path_delay_ns, alone.pwl_delay_ns, alone.ramp_delay_ns),
            ("wire delay", alone.path_wire_ns, alone.pwl_wire_ns, alone.ramp_wire_ns)):
        lines.append(f"| {what} | {path_ns:.6f} | {pwl_ns:.6f} | {1e3 * (pwl_ns - path_ns):+.3f} | "
                     f"{flow.standalone_limit_ps('pwl', path_ns, bounds):.3f} | {ramp_ns:.6f} | "
                     f"{1e3 * (ramp_ns - path_ns):+.3f} | {flow.standalone_limit_ps('ramp', path_ns, bounds):.3f} |")
    lines += ["", "## Stage attribution", "", *attribution_rows(correlation.attribution, bounds), "", "## Misses", ""]
    listed = []
    listed += [f"path {result.number} ({result.startpoint} to {result.endpoint}): arrival off by "
               f"{result.error_pct:+.2f}%, bound {bound:g}%" for result in misses]
    listed += [f"path {result.number} ({result.startpoint} to {result.endpoint}): delay from the start off by "
               f"{result.delay_error_pct:+.2f}%" for result in delay_misses]
    listed += [f"resolution: {line}" for line in moved]
    listed += [f"stage alone, {'PWL' if driving == 'pwl' else 'ramp'}: {line}"
               for driving, driven in alone_misses.items() for line in driven]
    verdicts = {(driver.path, driver.end): driver.verdict for driver in correlation.attribution or []}
    listed += [f"path {row.path} {row.kind} {row.start} to {row.end}: {reason}"
               + (f"; the driver alone puts it down to {verdicts[(row.path, row.end)]}"
                  if (row.path, row.end) in verdicts else "") for row, reason in stage_misses]
    lines += [f"- {line}" for line in listed] or ["None."]
    report.write_text("\n".join(lines) + "\n")
    return listed
