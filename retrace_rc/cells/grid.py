import bisect
import math

import numpy as np


class GridError(Exception):
    pass


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def geometric(first: float, last: float, count: int) -> list[float]:
    if not (0 < first < last) or count < 2:
        raise GridError(f"no geometric axis from {first} to {last} in {count} points")
    ratio = (last / first) ** (1 / (count - 1))
    axis = [first * ratio**k for k in range(count)]
    axis[-1] = last
    return axis


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def bilinear(index_1, index_2, values, x, y):
    """Interpolate a table at (x, y) inside its indices, as OpenSTA does between grid points."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise GridError(f"table of shape {values.shape} for indices of {len(index_1)} and {len(index_2)}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise GridError(f"({x}, {y}) lies outside the table")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def allowed(value, error_pct, error_ps, share=1.0):
    return share * max(abs(value) * error_pct / 100, error_ps * 1e-12)


def _curvature(axis, column, k):
    # second difference through the three points nearest interval k, times its width squared over 8,
    # which is the error that linear interpolation makes at the interval's centre
    first = min(max(k - 1, 0), len(axis) - 3)
    x0, x1, x2 = axis[first:first + 3]
    f0, f1, f2 = column[first:first + 3]
    second = 2 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
    width = axis[k + 1] - axis[k]
    return abs(second) * width**2 / 8


def centre_errors(index_1, index_2, tables, centres):
    """Errors of bilinear interpolation at each cell centre, one dictionary a table.

    tables maps table name to a 2-D array on the grid, centres maps table name to a
    (len-1) by (len-1) array simulated at the centres."""
    errors = {}
    for name in tables:
        grid = np.asarray(tables[name], dtype=float)
        simulated = np.asarray(centres[name], dtype=float)
        interpolated = (grid[:-1, :-1] + grid[1:, :-1] + grid[:-1, 1:] + grid[1:, 1:]) / 4
        errors[name] = (simulated, simulated - interpolated)
    return errors


def _failing_cells(index_1, index_2, tables, centres, error_pct, error_ps, share):
    """Each cell whose centre misses bilinear interpolation by more than its limit, as
    (table, i, j, simulated, error, limit, part along index_1, part along index_2)."""
    if len(index_1) < 3 or len(index_2) < 3:
        raise GridError("refinement needs three points on each axis")
    for name, (simulated, error) in centre_errors(index_1, index_2, tables, centres).items():
        grid = np.asarray(tables[name], dtype=float)
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                limit = allowed(simulated[i, j], error_pct, error_ps, share)
                if not math.isfinite(error[i, j]):
                    raise GridError(f"{name} centre ({i}, {j}) is not finite")
                if abs(error[i, j]) <= limit:
                    continue
                along_1 = max(_curvature(index_1, grid[:, jj], i) for jj in (j, j + 1))
                along_2 = max(_curvature(index_2, grid[ii, :], j) for ii in (i, i + 1))
                yield name, i, j, simulated[i, j], error[i, j], limit, along_1, along_2


def refine(index_1, index_2, tables, centres, error_pct, error_ps, share):
    """Returns the new indices and the failing cells (table, i, j, simulated, error, limit).

    A failing cell gets a row (slew) or a column (load) through its centre, on the axis
    whose curvature explains more of the error."""
    new_1, new_2 = set(), set()
    failing = []
    for name, i, j, simulated, error, limit, along_1, along_2 in _failing_cells(
            index_1, index_2, tables, centres, error_pct, error_ps, share):
        failing.append((name, i, j, simulated, error, limit))
        if along_1 >= along_2:
            new_1.add((index_1[i] + index_1[i + 1]) / 2)
        else:
            new_2.add((index_2[j] + index_2[j + 1]) / 2)
    return sorted(set(index_1) | new_1), sorted(set(index_2) | new_2), failing


def refine_axis(index, tables, centres, error_pct, error_ps, share):
    """The one-axis form of refine: an interval whose centre misses linear interpolation by more than its limit
    gets a point at its centre. Failing intervals come back as (table, i, 0, simulated, error, limit)."""
    if len(index) < 3:
        raise GridError("refinement needs three points on its axis")
    new = set(index)
    failing = []
    for name in tables:
        values = np.asarray(tables[name], dtype=float)
        simulated = np.asarray(centres[name], dtype=float)
        if values.shape != (len(index),) or simulated.shape != (len(index) - 1,):
            raise GridError(f"{name}: {values.shape} values and {simulated.shape} centres on an axis of {len(index)}")
        error = simulated - (values[:-1] + values[1:]) / 2
        for i in range(len(index) - 1):
            if not math.isfinite(error[i]):
                raise GridError(f"{name} centre {i} is not finite")
            limit = allowed(simulated[i], error_pct, error_ps, share)
            if abs(error[i]) > limit:
                failing.append((name, i, 0, simulated[i], error[i], limit))
                new.add((index[i] + index[i + 1]) / 2)
    return sorted(new), failing


def cuts(part, limit, most):
    """Parts an interval is cut into so that an interpolation error of part falls to half of limit, taking the
    error to go with the square of the interval: at least 2 and at most most."""
    if not (part >= 0 and limit > 0 and most >= 2):
        raise GridError(f"no cut of an error of {part} against {limit} into at most {most} parts")
    return min(most, max(2, math.ceil(math.sqrt(2 * part / limit))))


def cut_points(low, high, parts):
    """Inner points cutting low to high into parts of equal ratio."""
    if not (0 < low < high) or parts < 2:
        raise GridError(f"no cut of {low} to {high} into {parts} parts")
    return [low * (high / low) ** (k / parts) for k in range(1, parts)]


CREASE_SAMPLES = 9                     # on each axis of a cell


def crease(corners):
    """For a table that is the larger of several cases, with corners[k] the 2 by 2 corner values of case k in one
    cell: the most by which the larger case's bilinear interpolation lies above the larger of the cases' own
    interpolations over a sample of the cell, and the change of the first two cases' difference along each axis.
    Where one case is the larger at every corner there is no crease."""
    corners = [np.asarray(case, dtype=float) for case in corners]
    if len(corners) < 2 or any(case.shape != (2, 2) for case in corners):
        raise GridError(f"a crease needs 2 by 2 corners of two cases or more, not {[c.shape for c in corners]}")
    if not all(np.isfinite(case).all() for case in corners):
        raise GridError("a case corner is not finite")
    stacked = np.stack(corners)
    larger = stacked.argmax(axis=0)
    if (larger == larger[0, 0]).all():
        return 0.0, (0.0, 0.0)
    u = np.linspace(0, 1, CREASE_SAMPLES)[:, None]
    v = np.linspace(0, 1, CREASE_SAMPLES)[None, :]

    def surface(values):
        return ((1 - u) * (1 - v) * values[0, 0] + u * (1 - v) * values[1, 0]
                + (1 - u) * v * values[0, 1] + u * v * values[1, 1])

    excess = surface(stacked.max(axis=0)) - np.max([surface(case) for case in corners], axis=0)
    difference = corners[0] - corners[1]
    change_1 = abs(difference[1, :].sum() - difference[0, :].sum()) / 2
    change_2 = abs(difference[:, 1].sum() - difference[:, 0].sum()) / 2
    return float(excess.max()), (change_1, change_2)


def refine_cut(index_1, index_2, tables, centres, error_pct, error_ps, share, most, cases=None):
    """Returns the new indices and the failing cells (table, i, j, simulated, error, limit, what), for tables
    that start coarse.

    A cell fails when its centre misses bilinear interpolation by more than the limit, or when the second
    difference along an axis puts the error of linear interpolation at the middle of its edge past it, or, for a
    table that is the larger of the cases in cases[name], when the cases cross inside the cell and interpolation
    of the larger case's corners lies above the larger of the cases by more than it. An axis whose own error
    exceeds half the limit is cut by cuts(), and so is an axis that must take the rest of a centre error that the
    second differences do not explain. A crease is cut across, along the axis in which the cases' difference
    changes more (and the other where it changes at least half as much), into parts that fall linearly with the
    interval. Each interval is cut once, by the most parts asked of it."""
    if len(index_1) < 3 or len(index_2) < 3:
        raise GridError("refinement needs three points on each axis")
    asked = ({}, {})
    failing = []
    for name, (simulated, error) in centre_errors(index_1, index_2, tables, centres).items():
        grid = np.asarray(tables[name], dtype=float)
        by_case = [np.asarray(case, dtype=float) for case in (cases or {}).get(name, [])]
        # a crease bends the larger case's table, so each case is judged on its own table and the crease apart
        smooth = by_case if len(by_case) > 1 else [grid]
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                if not math.isfinite(error[i, j]):
                    raise GridError(f"{name} centre ({i}, {j}) is not finite")
                limit = allowed(simulated[i, j], error_pct, error_ps, share)
                parts = (max(_curvature(index_1, table[:, jj], i) for table in smooth for jj in (j, j + 1)),
                         max(_curvature(index_2, table[ii, :], j) for table in smooth for ii in (i, i + 1)))
                centre = abs(error[i, j])
                creased, changes = (crease([case[i:i + 2, j:j + 2] for case in by_case]) if len(by_case) > 1
                                    else (0.0, (0.0, 0.0)))
                if max(centre, creased, *parts) <= limit:
                    continue
                if creased >= max(centre, *parts):
                    failing.append((name, i, j, simulated[i, j], creased, limit, "crease"))
                elif centre >= max(parts):
                    failing.append((name, i, j, simulated[i, j], error[i, j], limit, "centre"))
                else:
                    axis = 0 if parts[0] >= parts[1] else 1
                    failing.append((name, i, j, simulated[i, j], parts[axis], limit, f"index_{axis + 1} edge"))

                if creased > limit / 2:
                    # a kink's error falls with the interval, not with its square
                    count = min(most, max(2, math.ceil(2 * creased / limit)))
                    for axis, (interval, change) in enumerate(zip((i, j), changes)):
                        if change >= max(changes) / 2:
                            asked[axis][interval] = max(asked[axis].get(interval, 2), count)
                wanted = [part if part > limit / 2 else 0.0 for part in parts]
                rest = centre - sum(wanted) - (creased if creased > limit / 2 else 0.0)
                if centre > limit and rest > limit / 2:
                    takers = [axis for axis in (0, 1) if not wanted[axis]] or [0, 1]
                    for axis in takers:
                        wanted[axis] = max(wanted[axis], rest / len(takers))
                for axis, (interval, part) in enumerate(zip((i, j), wanted)):
                    if part > 0:
                        asked[axis][interval] = max(asked[axis].get(interval, 2), cuts(part, limit, most))

    new = []
    for axis, index in enumerate((index_1, index_2)):
        points = set(index)
        for interval, parts in asked[axis].items():
            points.update(cut_points(index[interval], index[interval + 1], parts))
        new.append(sorted(points))
    return new[0], new[1], failing


def worst(failing):
    """The failing cell with the largest error against its allowance."""
    if not failing:
        return None
    return max(failing, key=lambda item: abs(item[4]) / item[5])
