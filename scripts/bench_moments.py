import sys
import time

from retrace_rc.wires.mna import moments_sparse
from retrace_rc.wires.moments import moments, worst_relative_error
from retrace_rc.wires.generators import random_trees

SIZES = (10**4, 10**5, 10**6)
SEED = 2002


def main():
    print(f"{'nodes':>9} {'traversal s':>12} {'sparse MNA s':>13} {'MNA / traversal':>16} {'worst error':>12}")
    for size in SIZES:
        tree = random_trees(1, (size, size), (1e3, 20e3), (1e-15, 20e-15), SEED)[0]
        start = time.perf_counter()
        traversal = moments(tree, 3)
        middle = time.perf_counter()
        solved = moments_sparse(tree, 3)
        end = time.perf_counter()
        error, _, _ = worst_relative_error(traversal, solved)
        print(f"{size:>9} {middle - start:>12.3f} {end - middle:>13.3f} {(end - middle) / (middle - start):>16.2f} "
              f"{error:>12.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
