import math
import sys

import scipy.special

from retrace_rc.project import ProjectError, bounds
from retrace_rc.wires import metrics
from retrace_rc.wires.mna import Response
from retrace_rc.wires.moments import moments
from retrace_rc.wires.tree import line

LN2 = math.log(2.0)
LN9 = math.log(9.0)

SINGLE_R = 10e3
SINGLE_C = 10e-15
LINE_R = (3e3, 11e3)
LINE_C = (7e-15, 2e-15)

STEP_FIGURES = ("elmore", "scaled_elmore", "d2m", "dm1", "dm2", "slew")


# SINGLE RC SECTION
def _single_rc_crossing(tau: float, ramp: float, level: float) -> float:
    """Time from the start of a ramp of length ramp at which one RC section reaches level."""
    if ramp == 0.0:
        return -tau * math.log(1.0 - level)

    # While the input rises, v = (t - tau (1 - exp(-t/tau))) / T, which Lambert's W inverts.
    at_end = 1.0 - tau / ramp * (1.0 - math.exp(-ramp / tau))
    if level <= at_end:
        shift = level * ramp / tau + 1.0
        branch = scipy.special.lambertw(-math.exp(-shift), 0)
        if branch.imag != 0.0:
            raise ArithmeticError(f"Lambert W of {-math.exp(-shift)!r} is not real")
        return tau * (shift + branch.real)

    # After it, v = 1 - (tau / T) (1 - exp(-T/tau)) exp(-(t - T)/tau).
    return ramp + tau * math.log(tau * (1.0 - math.exp(-ramp / tau)) / ((1.0 - level) * ramp))


def _single_rc(ramp_of_tau: float) -> dict:
    tau = SINGLE_R * SINGLE_C
    ramp = ramp_of_tau * tau
    if ramp_of_tau == 0.0:
        ramp_d2m = tau * LN2
    elif ramp_of_tau == 1.0:
        # ramp moments -3 tau / 2 and 5 tau^2 / 3
        ramp_d2m = tau * (27.0 * LN2 / (4.0 * math.sqrt(15.0)) - 0.5)
    else:
        raise ValueError(f"no hand value for a ramp of {ramp_of_tau} tau")

    values = {"m1": -tau, "m2": tau * tau,
              "elmore": tau, "scaled_elmore": tau * LN2, "d2m": tau * LN2, "dm1": tau * LN2, "dm2": tau * LN2,
              "slew": tau * LN9,
              "ramp_m1": -(tau + ramp / 2.0), "ramp_m2": tau * tau + tau * ramp / 2.0 + ramp * ramp / 6.0,
              "ramp_d2m": ramp_d2m}
    exact = {"delay": _single_rc_crossing(tau, ramp, 0.5) - ramp / 2.0,
             "slew": _single_rc_crossing(tau, ramp, 0.9) - _single_rc_crossing(tau, ramp, 0.1)}
    name = "single RC, step" if ramp == 0.0 else "single RC, ramp of tau"
    return {"name": name, "tree": line([SINGLE_R], [SINGLE_C]), "ramp_s": ramp,
            "nodes": {"n1": values}, "exact": {"n1": exact}}


# TWO-SECTION LINE
def _line_node(elmore: float, m2: float, ramp: float) -> dict:
    root = math.sqrt(4.0 * m2 - 3.0 * elmore * elmore)
    ramp_m2 = m2 + elmore * ramp / 2.0 + ramp * ramp / 6.0
    return {"m1": -elmore, "m2": m2,
            "elmore": elmore,
            "scaled_elmore": elmore * LN2,
            "d2m": LN2 * elmore * elmore / math.sqrt(m2),
            "dm1": (root + elmore) / 2.0 * math.log((root + elmore) / root),
            "dm2": math.sqrt(2.0 * m2 - elmore * elmore) * LN2,
            "slew": LN9 * elmore * elmore / math.sqrt(m2),
            "ramp_m1": -(elmore + ramp / 2.0),
            "ramp_m2": ramp_m2,
            "ramp_d2m": LN2 * (elmore + ramp / 2.0) ** 2 / math.sqrt(ramp_m2) - ramp / 2.0}


def _two_sections(with_ramp: bool) -> dict:
    (r1, r2), (c1, c2) = LINE_R, LINE_C
    near = r1 * (c1 + c2)
    far = r1 * (c1 + c2) + r2 * c2
    near_m2 = r1 * (c1 * near + c2 * far)
    far_m2 = r1 * c1 * near + (r1 + r2) * c2 * far
    ramp = far if with_ramp else 0.0
    name = "two-section line, ramp of the far-end Elmore delay" if with_ramp else "two-section line, step"
    return {"name": name, "tree": line(list(LINE_R), list(LINE_C)), "ramp_s": ramp,
            "nodes": {"n1": _line_node(near, near_m2, ramp), "n2": _line_node(far, far_m2, ramp)},
            "exact": {}}


def closed_form_cases() -> list[dict]:
    return [_single_rc(0.0), _single_rc(1.0), _two_sections(False), _two_sections(True)]


# COMPARISON
def _computed(case: dict, node: str, figure: str, table) -> float:
    tree = case["tree"]
    index = tree.index(node)
    m1, m2 = table[1, index], table[2, index]
    ramp = case["ramp_s"]
    if figure == "m1":
        return m1
    if figure == "m2":
        return m2
    if figure in ("elmore", "scaled_elmore"):
        return getattr(metrics, figure)(m1)
    if figure in ("d2m", "dm1", "dm2", "slew"):
        return getattr(metrics, figure)(m1, m2)
    if figure == "ramp_m1":
        return metrics.ramp_moments(m1, m2, ramp)[0]
    if figure == "ramp_m2":
        return metrics.ramp_moments(m1, m2, ramp)[1]
    if figure == "ramp_d2m":
        return metrics.ramp_d2m(m1, m2, ramp)
    raise KeyError(f"no computation for figure {figure}")


def _exact(case: dict, node: str, figure: str, response: Response) -> float:
    index = case["tree"].index(node)
    if figure == "delay":
        return response.delay(index, ramp_s=case["ramp_s"])
    return response.slew(index, ramp_s=case["ramp_s"])


def comparisons(relative_error: float) -> list[dict]:
    """Every hand value beside its computed value, with the relative error and whether it lies within bound."""
    bound = float(relative_error)
    if not (math.isfinite(bound) and bound > 0.0):
        raise ValueError(f"relative error bound {relative_error!r} must be finite and above zero")

    rows = []
    for case in closed_form_cases():
        try:
            table = moments(case["tree"], 2)
            response = Response(case["tree"]) if case["exact"] else None
        except Exception as error:
            rows.append({"case": case["name"], "node": "-", "figure": "moments", "hand": math.nan,
                         "computed": math.nan, "error": math.inf, "within": False,
                         "note": f"raised {type(error).__name__}: {error}"})
            continue

        jobs = [(node, figure, "metric") for node, values in case["nodes"].items() for figure in values]
        jobs += [(node, figure, "exact") for node, values in case["exact"].items() for figure in values]
        for node, figure, kind in jobs:
            hand = case["nodes" if kind == "metric" else "exact"][node][figure]
            label = figure if kind == "metric" else f"exact {figure}"
            note = ""
            # A wrong formula can fail in any way, so every exception counts as a miss of this value.
            try:
                if kind == "metric":
                    computed = float(_computed(case, node, figure, table))
                else:
                    computed = float(_exact(case, node, figure, response))
                error = abs(computed - hand) / abs(hand) if hand != 0.0 else abs(computed)
            except Exception as failure:
                computed, error = math.nan, math.inf
                note = f"raised {type(failure).__name__}: {failure}"
            if not math.isfinite(error):
                error = math.inf
            rows.append({"case": case["name"], "node": node, "figure": label, "hand": hand, "computed": computed,
                         "error": error, "within": error <= bound, "note": note})
    return rows


def _line(row: dict) -> str:
    text = (f"{row['case']}: {row['node']} {row['figure']}: computed {row['computed']:.12g}, "
            f"hand {row['hand']:.12g}, relative error {row['error']:.3g}")
    return f"{text} ({row['note']})" if row["note"] else text


def check_closed_forms(relative_error: float) -> list[str]:
    return [_line(row) for row in comparisons(relative_error) if not row["within"]]


def main() -> int:
    try:
        bound = bounds()["closed_forms"]["relative_error"]
    except (ProjectError, KeyError, OSError, ValueError) as error:
        print(f"closed-form check: FAIL\nno bound: {error}")
        return 1

    rows = comparisons(bound)
    case = None
    for row in rows:
        if row["case"] != case:
            case = row["case"]
            print(case)
        print(f"  {row['node']:<3} {row['figure']:<14} hand {row['hand']:<20.12g} computed {row['computed']:<20.12g} "
              f"error {row['error']:.3g}{'' if row['within'] else '  MISS'}")

    misses = [_line(row) for row in rows if not row["within"]]
    if misses:
        print("closed-form check: FAIL")
        for miss in misses:
            print(miss)
        return 1
    print("closed-form check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
