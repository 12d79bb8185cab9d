from pathlib import Path

from retrace_rc.wires.studies import PAPER_METRICS

LABELS = {"d2m": "D2M", "elmore": "Elmore", "dm1": "DM1", "dm2": "DM2"}


def _paper(value):
    return "unread" if value is None else f"{value:.3f}"


def wires_report(results, table_1, table_2, command: str, commit: str) -> str:
    lines = [
        "# Wire metrics",
        "",
        f"Made by `{command}` at commit {commit}. Simulator figures are ngspice runs of the same trees, each node",
        "checked against the exact response. The paper's figures are AS/X runs, read from its Tables 1 and 2 by the",
        "OCR repair rules of `retrace_rc/wires/paper.py`; a cell those rules cannot read is printed as unread.",
        "",
        "## Gates",
        "",
        "| gate | result | figure |",
        "|---|---|---|",
    ]
    for gate in results["gates"]:
        lines.append(f"| {gate.name} | {'pass' if gate.passed else 'FAIL'} | {gate.figure} |")
    designs = results.get("design_trees", [])
    lines += ["", f"The moment and D2M-bound gates run on {results['trees']} trees: the seeded random trees and, "
              f"numbered after them, {len(designs)} trees of the routed nets of the datapath and the test designs at tt, "
              "one for each driver of a net."]

    # PAPER REPEAT
    lines += [
        "",
        f"## Paper repeat ({results['lines']} seeded 10-segment lines, step input)",
        "",
        "Average ratio of each metric to the simulator by node, ours beside the paper's Table 1.",
        "",
        "| node | " + " | ".join(f"{LABELS[name]} ours | {LABELS[name]} paper" for name in PAPER_METRICS) + " |",
        "|---|" + "---|---|" * len(PAPER_METRICS),
    ]
    for node, row in results["paper"].items():
        cells = [f"{row[name].mean:.3f} | {_paper(table_1[node][name])}" for name in PAPER_METRICS]
        lines.append(f"| {node} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "Minimum and maximum ratio by node, ours beside the paper's Table 2.",
        "",
        "| node | " + " | ".join(f"{LABELS[name]} min ours | paper | {LABELS[name]} max ours | paper"
                               for name in ("d2m", "elmore", "dm1")) + " |",
        "|---|" + "---|---|---|---|" * 3,
    ]
    for node, row in results["paper"].items():
        cells = [f"{row[name].minimum:.3f} | {_paper(table_2[node]['min'][name])} | "
                 f"{row[name].maximum:.3f} | {_paper(table_2[node]['max'][name])}" for name in ("d2m", "elmore", "dm1")]
        lines.append(f"| {node} | " + " | ".join(cells) + " |")

    # RAMP STUDY
    lines += [
        "",
        "## Ramp study",
        "",
        "The same lines driven by ramps of 0.1, 1 and 10 times each line's far-end Elmore delay. The ramp D2M uses",
        "the ramp moments of the paper's section 3 less half the ramp, and the slew metric is the single-pole 10-90",
        "slew of equation (12) on the ramp moments. A ramp D2M that is not above zero is a failure of the metric at",
        "that node, counted in the failures column and kept in the other figures.",
        "",
        "| ramp / Elmore | node | ramp D2M mean | min | max | failures | slew mean | min | max |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for study in results["ramps"]:
        for node, row in study["table"].items():
            delay, slew = row["ramp_d2m"], row["slew"]
            lines.append(f"| {study['multiple']} | {node} | {delay.mean:.3f} | {delay.minimum:.3f} | "
                         f"{delay.maximum:.3f} | {delay.failures} | {slew.mean:.3f} | {slew.minimum:.3f} | "
                         f"{slew.maximum:.3f} |")
    return "\n".join(lines) + "\n"


def plots(results, folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    nodes = list(results["paper"])

    figure, axis = plt.subplots(figsize=(6, 4))
    for name in PAPER_METRICS:
        axis.plot(nodes, [results["paper"][node][name].mean for node in nodes], marker="o", label=LABELS[name])
    axis.set_yscale("log")
    axis.set_xlabel("node")
    axis.set_ylabel("mean ratio to ngspice")
    axis.legend()
    path = folder / "wires_paper.png"
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)
    written.append(path)

    figure, axis = plt.subplots(figsize=(6, 4))
    for study in results["ramps"]:
        axis.plot(nodes, [study["table"][node]["ramp_d2m"].mean for node in nodes], marker="o",
                  label=f"ramp D2M, T = {study['multiple']} Elmore")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("node")
    axis.set_ylabel("mean ratio to ngspice")
    axis.legend()
    path = folder / "wires_ramp.png"
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)
    written.append(path)
    return written
