import math

import numpy as np
import scipy.linalg
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg

from retrace_rc.wires.tree import RCTree, TreeError

BRACKET_DOUBLINGS = 64


class ResponseError(Exception):
    pass


def _tree(tree) -> RCTree:
    if not isinstance(tree, RCTree):
        raise TreeError(f"an RCTree is needed, not {type(tree).__name__}")
    return tree


def _order(order) -> int:
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 0:
        raise ValueError(f"moment order must be a whole number of at least 0, not {order!r}")
    return int(order)


# NODAL MATRICES
def _stamps(tree: RCTree):
    """Rows, columns and values of G over the non-root nodes (index k - 1 for node k), and b."""
    size = tree.size
    rows, columns, values = [], [], []
    b = np.zeros(size - 1)
    for node in range(1, size):
        conductance = 1.0 / tree.resistance[node]
        above = int(tree.parent[node])
        rows.append(node - 1)
        columns.append(node - 1)
        values.append(conductance)
        if above == 0:
            b[node - 1] += conductance
        else:
            rows += [above - 1, node - 1, above - 1]
            columns += [above - 1, above - 1, node - 1]
            values += [conductance, -conductance, -conductance]
    return rows, columns, values, b


def conductance(tree) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    tree = _tree(tree)
    rows, columns, values, b = _stamps(tree)
    g = np.zeros((tree.size - 1, tree.size - 1))
    np.add.at(g, (np.array(rows, dtype=int), np.array(columns, dtype=int)), values)
    return g, b, tree.capacitance[1:].copy()


def _moments(tree, order, solve) -> np.ndarray:
    result = np.zeros((order + 1, tree.size))
    result[0] = 1.0
    c = tree.capacitance[1:]
    previous = np.ones(tree.size - 1)
    for row in range(1, order + 1):
        previous = solve(-c * previous)
        result[row, 1:] = previous
    return result


def moments_mna(tree, order=3) -> np.ndarray:
    tree = _tree(tree)
    order = _order(order)
    if tree.size == 1:
        return _moments(tree, order, None)
    g, _, _ = conductance(tree)
    factor = scipy.linalg.cho_factor(g)
    return _moments(tree, order, lambda right: scipy.linalg.cho_solve(factor, right))


def moments_sparse(tree, order=3) -> np.ndarray:
    tree = _tree(tree)
    order = _order(order)
    if tree.size == 1:
        return _moments(tree, order, None)
    rows, columns, values, _ = _stamps(tree)
    g = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(tree.size - 1, tree.size - 1))
    return _moments(tree, order, scipy.sparse.linalg.factorized(g))


# EXACT RESPONSE
class Response:
    """Exact step and ramp response of an RC tree driven by an ideal source at its root, as a sum of
    exponentials: v(t) = 1 - sum_k residue[node, k] exp(-rate[k] t) for a unit step."""

    def __init__(self, tree):
        self.tree = _tree(tree)
        if tree.size < 2 or not np.any(tree.capacitance[1:] > 0.0):
            raise ResponseError(f"the tree rooted at {tree.names[0]} has no capacitance beyond its root, "
                                f"so it has no response to time")

        g, b, c = conductance(tree)
        held = np.flatnonzero(c > 0.0)
        free = np.flatnonzero(c == 0.0)

        # SCHUR COMPLEMENT OF THE NODES WITHOUT CAPACITANCE
        g_held = g[np.ix_(held, held)]
        if free.size:
            g_free = g[np.ix_(free, free)]
            g_cross = g[np.ix_(free, held)]
            coupling = scipy.linalg.solve(g_free, g_cross, assume_a="pos")
            g_held = g_held - g[np.ix_(held, free)] @ coupling
            g_held = (g_held + g_held.T) / 2

        # MODES
        rates, shapes = scipy.linalg.eigh(g_held, np.diag(c[held]))
        if not (np.all(np.isfinite(rates)) and np.all(rates > 0.0)):
            raise ResponseError(f"the tree rooted at {tree.names[0]} gives modes {rates!r}; every rate must be "
                                f"finite and above zero")
        weights = shapes.T @ c[held]
        residues = np.zeros((tree.size, rates.size))
        residues[1 + held] = shapes * weights
        if free.size:
            residues[1 + free] = -coupling @ residues[1 + held]
        self.rates = rates
        self.residues = residues

        # Every capacitance starts discharged, so the residues at those nodes sum to one.
        start = np.abs(residues[1 + held].sum(axis=1) - 1.0)
        if not np.all(start < 1e-6):
            raise ResponseError(f"the tree rooted at {tree.names[0]} gives a step response that does not start "
                                f"at zero (off by up to {start.max():.3g})")

    def _node(self, node) -> int:
        if isinstance(node, str):
            return self.tree.index(node)
        if isinstance(node, bool) or not isinstance(node, (int, np.integer)) or not 0 <= node < self.tree.size:
            raise ResponseError(f"node {node!r} is not an index of the tree of {self.tree.size} nodes")
        return int(node)

    def step(self, t, node):
        node = self._node(node)
        time = np.asarray(t, dtype=float)
        if node == 0:
            voltage = np.where(time >= 0.0, 1.0, 0.0)
        else:
            late = np.maximum(time, 0.0)[..., None]
            voltage = 1.0 - np.sum(self.residues[node] * np.exp(-self.rates * late), axis=-1)
            voltage = np.where(time >= 0.0, voltage, 0.0)
        return float(voltage) if voltage.ndim == 0 else voltage

    def ramp(self, t, node, ramp_s):
        node = self._node(node)
        ramp_s = float(ramp_s)
        if not (math.isfinite(ramp_s) and ramp_s >= 0.0):
            raise ResponseError(f"ramp {ramp_s!r} s must be finite and not below zero")
        if ramp_s == 0.0:
            return self.step(t, node)

        time = np.asarray(t, dtype=float)
        if node == 0:
            voltage = np.clip(time / ramp_s, 0.0, 1.0)
            return float(voltage) if voltage.ndim == 0 else voltage

        # The two pieces are written so that no exponential grows: the first while the input rises, the
        # second after it, where the difference of two delayed ramps becomes one decaying term.
        residues, rates = self.residues[node], self.rates
        rising = np.clip(time, 0.0, ramp_s)[..., None]
        settled = np.maximum(time - ramp_s, 0.0)[..., None]
        during = (rising[..., 0] - np.sum(residues * -np.expm1(-rates * rising) / rates, axis=-1)) / ramp_s
        after = 1.0 - np.sum(residues * np.exp(-rates * settled) * -np.expm1(-rates * ramp_s) / (rates * ramp_s),
                             axis=-1)
        voltage = np.where(time <= 0.0, 0.0, np.where(time <= ramp_s, during, after))
        return float(voltage) if voltage.ndim == 0 else voltage

    def crossing(self, node, level, ramp_s=0.0) -> float:
        """Time from the start of the input at which the node first reaches level."""
        node = self._node(node)
        level = float(level)
        if not 0.0 < level < 1.0:
            raise ResponseError(f"level {level!r} must lie between 0 and 1")

        def excess(time):
            return self.ramp(time, node, ramp_s) - level

        # A step lifts a node without capacitance at once, and it may start above the level.
        if excess(0.0) >= 0.0:
            return 0.0

        # BRACKET
        high = float(ramp_s) + 1.0 / self.rates[0]
        for _ in range(BRACKET_DOUBLINGS):
            if excess(high) >= 0.0:
                break
            high *= 2.0
        else:
            raise ResponseError(f"node {self.tree.names[node]} does not reach {level} within {high:.3g} s")

        time, result = scipy.optimize.brentq(excess, 0.0, high, xtol=high * 1e-16, rtol=4 * np.finfo(float).eps,
                                             maxiter=500, full_output=True, disp=False)
        if not result.converged:
            raise ResponseError(f"node {self.tree.names[node]}: the crossing of {level} did not converge "
                                f"({result.flag})")
        return float(time)

    def delay(self, node, ramp_s=0.0) -> float:
        return self.crossing(node, 0.5, ramp_s) - float(ramp_s) / 2

    def slew(self, node, ramp_s=0.0, low=0.1, high=0.9) -> float:
        if not 0.0 < low < high < 1.0:
            raise ResponseError(f"slew levels {low!r} and {high!r} must rise within (0, 1)")
        return self.crossing(node, high, ramp_s) - self.crossing(node, low, ramp_s)
