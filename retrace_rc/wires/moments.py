import numpy as np

from retrace_rc.wires.tree import RCTree, TreeError


def _order(order) -> int:
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 0:
        raise ValueError(f"moment order must be a whole number of at least 0, not {order!r}")
    return int(order)


def moments(tree: RCTree, order: int = 3) -> np.ndarray:
    """Moments of the impulse response at every node, by the recursion of the two-moment (D2M) paper,
    section 2, equation (3)."""
    if not isinstance(tree, RCTree):
        raise TreeError(f"moments need an RCTree, not {type(tree).__name__}")
    order = _order(order)
    parent = tree.parent.tolist()
    resistance = tree.resistance.tolist()
    capacitance = tree.capacitance.tolist()
    size = tree.size

    result = np.zeros((order + 1, size))
    result[0] = 1.0
    previous = [1.0] * size
    for row in range(1, order + 1):
        # UPWARD PASS: charge of each subtree
        charge = [capacitance[node] * previous[node] for node in range(size)]
        for node in range(size - 1, 0, -1):
            charge[parent[node]] += charge[node]

        # DOWNWARD PASS: drops along the path from the root
        current = [0.0] * size
        for node in range(1, size):
            current[node] = current[parent[node]] - resistance[node] * charge[node]
        result[row] = current
        previous = current
    return result


def worst_relative_error(a, b) -> tuple[float, int, int]:
    """Largest of |a - b| / max(|a|, |b|) over every order and node, with its order and node; two zeros agree,
    and a value that is not finite on either side counts as an infinite error."""
    first = np.asarray(a, dtype=float)
    second = np.asarray(b, dtype=float)
    if first.shape != second.shape:
        raise ValueError(f"moment arrays differ in shape: {first.shape} and {second.shape}")
    if first.ndim != 2 or first.size == 0:
        raise ValueError(f"moment arrays must be (order, node) and not empty, not of shape {first.shape}")

    scale = np.maximum(np.abs(first), np.abs(second))
    difference = np.abs(first - second)
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.where(scale > 0.0, difference / scale, 0.0)
    error[~(np.isfinite(first) & np.isfinite(second))] = np.inf
    order, node = np.unravel_index(int(np.argmax(error)), error.shape)
    return float(error[order, node]), int(order), int(node)
