from retrace_rc.paths import findings

LABELS = {"elmore": "Elmore", "scaled_elmore": "scaled Elmore", "d2m": "D2M", "dm1": "DM1", "dm2": "DM2",
          "ramp_d2m": "ramp D2M", "slew": "single-pole slew, composed"}
BINS = (-50.0, -20.0, -10.0, -5.0, 0.0, 5.0, 10.0, 20.0, 50.0)    # edges of the error histogram, in %


def _ps(value_ns) -> str:
    return "n/a" if value_ns is None else f"{value_ns * 1e3:.3f}"


def _pct(value) -> str:
    return "n/a" if value is None else f"{value:+.1f}"


def histogram(comparisons) -> list[int]:
    """Resolved comparisons counted by error share, in the bins below each edge of BINS and above the last."""
    counts = [0] * (len(BINS) + 1)
    for comparison in comparisons:
        share = comparison.error_pct
        if comparison.verdict == "unresolved" or share is None:
            continue
        counts[sum(1 for edge in BINS if share >= edge)] += 1
    return counts


def _bin_labels() -> list[str]:
    labels = [f"below {BINS[0]:+g}"]
    labels += [f"{low:+g} to {high:+g}" for low, high in zip(BINS, BINS[1:])]
    return labels + [f"{BINS[-1]:+g} and above"]


def _worst(comparison) -> str:
    if comparison is None:
        return "none resolved"
    return f"{comparison.error_ps:+.3f} ps ({_pct(comparison.error_pct)}%) at {comparison.sink.pin}"


def wire_section(sinks, compared: dict, bounds) -> str:
    """compared maps each column to its comparisons."""
    resolution = findings.difference_resolution_ps(bounds["paths"]["crossing_resolution_ps"])
    nets = len({sink.net for sink in sinks})
    lines = [
        "## Wire delays at the sinks",
        "",
        f"The path decks probe every sink of every path net, {len(sinks)} sinks on {nets} nets. A sink that several "
        f"paths reach keeps the figures of the first path deck that holds it. ngspice's wire delay runs from the "
        f"active driver's input-threshold crossing to the sink's, and OpenSTA's is the wire edge's delay that "
        f"`report_edges` prints with 9 digits. A sink is listed when the two differ by more than "
        f"{bounds['findings']['wire_error_pct']:g}% of ngspice's delay. A difference within {resolution:.3f} ps "
        f"(two crossings at {bounds['paths']['crossing_resolution_ps']:g} ps and OpenSTA's digits) is counted as "
        f"unresolved. These are findings, not failures.",
        "",
        "| OpenSTA run | findings | agree | unresolved | largest near-end error | largest far-end error |",
        "|---|---|---|---|---|---|",
    ]
    for column, comparisons in compared.items():
        found = findings.counts(comparisons)
        worst = {place: findings.largest([c for c in comparisons if c.sink.position == place])
                 for place in findings.POSITIONS}
        lines.append(f"| {column} | {found['finding']} | {found['agrees']} | {found['unresolved']} | "
                     f"{_worst(worst['near'])} | {_worst(worst['far'])} |")

    lines += ["", "### Error histogram", "",
              "Resolved sinks counted by OpenSTA's error as a share of ngspice's wire delay.", "",
              "| error (%) | " + " | ".join(compared) + " |", "|---" * (len(compared) + 1) + "|"]
    counted = {column: histogram(comparisons) for column, comparisons in compared.items()}
    for number, label in enumerate(_bin_labels()):
        lines.append(f"| {label} | " + " | ".join(str(counted[column][number]) for column in compared) + " |")

    lines += ["", "### Listed sinks", ""]
    listed = [c for comparisons in compared.values() for c in comparisons if c.verdict == "finding"]
    if not listed:
        lines.append("No sink differs by more than the bound.")
    else:
        lines += ["| OpenSTA run | net | sink | edge | position | OpenSTA (ps) | ngspice (ps) | error (ps) | "
                  "error (%) | D2M (ps) | Elmore (ps) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in listed:
            sink = c.sink
            lines.append(f"| {c.column} | {sink.net} | {sink.pin} | {sink.edge} | {sink.position} | "
                         f"{_ps(c.sta_delay_ns)} | {_ps(sink.spice_delay_ns)} | {c.error_ps:+.3f} | "
                         f"{_pct(c.error_pct)} | {_ps(sink.d2m_ns)} | {_ps(sink.elmore_ns)} |")
    return "\n".join(lines) + "\n"


def _score(score) -> str:
    if score.mean is None:
        return "none formed" if score.sinks else "no sink"
    text = f"{score.mean:.3f} ({score.least:.3f} to {score.greatest:.3f})"
    return text + (f", {score.not_formed} not formed" if score.not_formed else "")


def scores_section(table: dict, reference: str, spans: tuple[float, float]) -> str:
    """table maps a column to metric to position to Score, and spans are the least and greatest ramp over Elmore
    delay of the reference run."""
    columns = list(table)
    lines = [
        "## Metric scores",
        "",
        "Each closed-form metric at a sink, over the wire delay of ngspice and of each OpenSTA run, at the sinks "
        "whose ngspice wire delay is resolved. The metrics come from the SPEF tree with every pin's capacitance of "
        "the net's edge at its node, as OpenSTA loads the net. The ramp D2M takes a ramp of OpenSTA's slew at the "
        f"driver (the {reference} run's for the ngspice column). The single-pole slew, between the library's slew "
        "thresholds, is composed with the column's driver slew by root sum of squares and set against the "
        "column's sink slew. A metric that cannot be formed at a sink is counted there (DM1 where 4 m2 < 3 m1^2, a "
        "ramp D2M at or below zero).",
        "",
        f"The {reference} run's driver ramps are {spans[0]:.0f} to {spans[1]:.0f} times the Elmore delay of "
        "these sinks. For a ramp that long, D2M of the ramp moments tends to sqrt(6)/4 ln 2 = 0.4245 of the ramp, "
        "less than the half that the ramp D2M takes off, so the ramp D2M is formed only where the ramp is "
        "short beside the wire.",
        "",
        "Each cell gives the mean ratio with the least and the greatest in brackets, and the count of sinks where "
        "the ratio cannot be formed.",
        "",
        "| metric | position | sinks | " + " | ".join(columns) + " |",
        "|---" * (len(columns) + 3) + "|",
    ]
    for name in findings.METRIC_NAMES:
        for place in findings.POSITIONS:
            first = table[columns[0]][name][place]
            lines.append(f"| {LABELS[name]} | {place} | {first.sinks} | "
                         + " | ".join(_score(table[column][name][place]) for column in columns) + " |")
    return "\n".join(lines) + "\n"


def elmore_agreement(sinks, figures, ports: bool) -> tuple[float, str, int]:
    """The largest relative difference between OpenSTA's wire delay and our Elmore delay of the same tree, the
    sink where it lies and the count of sinks, over the nets of cell drivers or of input ports. OpenSTA takes
    ln 2 of the Elmore delay from a port, which drives the net with its input transition alone."""
    worst, where, count = 0.0, "", 0
    for sink in sinks:
        if ("/" not in sink.driver) != ports:
            continue
        count += 1
        elmore = sink.elmore_ns * (findings.metrics.LN2 if ports else 1.0)
        share = abs(figures[(sink.driver, sink.pin)].delay_ns[sink.edge] - elmore) / elmore
        if share > worst or not where:
            worst, where = share, sink.pin
    return worst, where, count


def same_runs(runs: dict, sinks) -> list[tuple[str, str]]:
    """Pairs of runs that give the same wire delay and slews at every sink."""
    names = list(runs)
    pairs = []
    for k, first in enumerate(names):
        for second in names[k + 1:]:
            if all(runs[first][(sink.driver, sink.pin)] == runs[second][(sink.driver, sink.pin)] for sink in sinks):
                pairs.append((first, second))
    return pairs


def checks_section(sinks, runs: dict, reference: str, replay, replay_reason: str) -> str:
    cells = elmore_agreement(sinks, runs[reference], ports=False)
    ports = elmore_agreement(sinks, runs[reference], ports=True)
    lines = ["## Checks and notes on the sink figures", ""]
    if cells[2]:
        lines.append(f"- From a cell driver, {reference}'s wire delay is the Elmore delay of the tree that the "
                     f"metrics use, within {cells[0] * 100:.4f}% over {cells[2]} sinks (the most at {cells[1]}), so "
                     f"our trees, pin capacitances and edges are OpenSTA's within that share.")
    if ports[2]:
        lines.append(f"- From an input port, which drives its net with the SDC's input transition alone, "
                     f"{reference}'s wire delay is ln 2 times the Elmore delay, within {ports[0] * 100:.4f}% over "
                     f"{ports[2]} sinks (the most at {ports[1]}).")
    for first, second in same_runs(runs, sinks):
        lines.append(f"- {first} and {second} give the same wire delay and slews at every sink.")
    lines += [
        "- At a three-state driver OpenSTA keeps one wire delay and slew for each pin and edge, the worst over "
        "every arc into the driver, the TE_B arcs included, and report_checks times the path with them. ngspice "
        "drives the path's A to Z arc.",
        f"- The sink off the paths with the largest ngspice wire delay whose driver is a cell stage, {replay.sink} "
        f"on path {replay.path}, was simulated again in a deck of its stage and net alone, driven by the path "
        f"deck's waveform at {replay.start}: {replay.alone_wire_ns * 1e3:.3f} ps against "
        f"{replay.path_wire_ns * 1e3:.3f} ps, {replay.error_ps:+.3f} ps, allowed {replay.limit_ps:.3f} ps "
        f"({'miss: ' + replay_reason if replay_reason else 'pass'}).",
    ]
    return "\n".join(lines) + "\n"


def attribution_section(correlation, bounds) -> str:
    """The attribution tables of the path report."""
    from retrace_rc.paths.summary import attribution_rows

    return "\n".join(["## Stage attribution", "", *attribution_rows(correlation.attribution, bounds)]) + "\n"
