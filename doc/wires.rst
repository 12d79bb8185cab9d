Wire metrics
============

An RC tree is held as arrays of parent index, edge resistance and node capacitance in topological order from its
root, the driving node. A net with several drivers is rooted again at the active driver, with the same R and C.
Moments of orders 0 to 3 follow the recursion of the two-moment (D2M) paper, section 2, equation (3), in one upward
and one downward pass an order. An MNA solve of ``G m_j = -C m_(j-1)``, written apart from the traversal, is the
reference. The exact response removes capacitance-free nodes by a Schur complement and takes the modes of the
symmetric generalised eigenproblem, so step and ramp responses are sums of exponentials whose crossings are found
by bracketed root finding.

.. list-table:: Metrics, in seconds from the input's 50% point
   :header-rows: 1

   * - metric
     - definition
   * - Elmore, scaled Elmore
     - ``-m1`` and ``-m1 ln 2``
   * - D2M
     - ``ln 2 m1^2 / sqrt(m2)`` (section 3, equation (10))
   * - DM1
     - ``((sqrt(D) - m1) / 2) ln((sqrt(D) - m1) / sqrt(D))`` with ``D = 4 m2 - 3 m1^2``, the dominant pole and residue
       of the two-pole fit with ``v'(0) = 0`` (section 4.1, equations (14) and (15))
   * - DM2
     - ``sqrt(2 m2 - m1^2) ln 2`` (section 4.1, equation (17))
   * - slew
     - ``ln 9 m1^2 / sqrt(m2)``, the single-pole 10-90 slew (section 3, equation (12))
   * - ramp D2M
     - D2M of the ramp moments ``m1 - T/2`` and ``m2 - m1 T/2 + T^2/6`` (section 3), less ``T/2``

A metric that is negative, zero or not finite raises, except the ramp D2M. For a slow ramp it is negative near the
driver on valid input (a 10-segment line with R = C = 1 and T = 550 gives -31.7 at node 1 and negative values at
nodes 1 to 5), so the ramp study counts such a node as a failure of the metric and keeps it in the figures.

Gates and studies
-----------------

``retrace-rc wires`` runs every gate and study, writes ``reports/wires.md`` and PNG plots under ``build/reports/``,
and exits with 1 when a gate misses. CI runs it whole.

.. list-table::
   :header-rows: 1

   * - gate
     - input
     - rule
   * - closed forms
     - one RC section and a two-section line of unequal R and C, step and ramp
     - every metric, both ramp moments and the exact delay and slew within 1e-9 of hand-derived values
   * - moments
     - 500 seeded random trees of 2 to 200 nodes, and every routed net of the committed test designs at tt
       (``tests/cases/design``), one tree for each driver, until the datapath's own nets take their place
     - traversal equals MNA to 1e-9 relative at orders 1 to 3 on every node
   * - D2M bound
     - the same trees
     - D2M at most 0.9803 of Elmore on every node; the largest ratio is printed beside the paper's 0.8003
   * - RC runs
     - every ngspice run of the studies
     - delay and 10-90 slew at every node within 0.5% or 0.1 ps of the exact response

The paper repeat runs 100 seeded 10-segment lines with a step input, and the ramp study the same lines at 0.1, 1 and
10 times each line's far-end Elmore delay. The slew metric of the ramp study is equation (12) on the ramp moments.
The paper's Tables 1 and 2 are read from ``tests/fixtures/d2m_tables.txt`` by the OCR repair rules in
``retrace_rc/wires/paper.py``, and a cell that no rule reads, or that two rules read differently, is printed as
unread.

RC decks
--------

One deck holds several trees. Each tree has its own root node (``t3_0`` for tree 3), driven by its own source
(``vin_3``), a ramp from 0 to 1 V over that tree's input ramp. The root is the source node itself, so the deck adds
no element to the exact response. Every delay is counted from the 50% point of the tree's own input, which has a
measure of its own. Trees are grouped by their largest delay alone, with at most 400 measured nodes a deck and the
largest delays within a factor of 4, so trees of different ramps share a deck. The 100 paper lines take 3 decks for
the step and 3 for each ramp multiple. The run lasts 20 times the largest delay plus the largest ramp of the deck.

A step is a ramp of a hundredth of the least step delay of its own tree, and never more than a ten-thousandth of
the run. The exact response is taken with the same ramp, and on the paper lines no delay moves more than 0.1% from
its step delay. A ten-thousandth of the run alone is too long next to the root. Line 62 would get a ramp of 16 ps,
and node 1, whose step delay is 6.8 ps, would come out 18.7% late.

The maximum time step is a thousandth of the run. That alone was not enough: ``meas`` interpolates linearly between
time points, and node 1 of a 10-segment line, a few picoseconds from the driver in a run of nanoseconds, came out
1.2% late. Each deck therefore has a further source on a node of its own, held at 0 V, whose corners lie a factor of
1.05 apart from 5% of the least ramp of the deck onwards. ngspice puts a time point on every corner, so early
crossings are resolved at 90 to 370 extra points a deck. Note that these points also mask a maximum step that is
too coarse (a fiftieth of the run still passes the ngspice gate), so the tests check the step on the ``tran`` line
of the deck text against the bound.

D2M bound search
----------------

The two-moment (D2M) paper, section 3, proves D2M below Elmore and conjectures D2M at most 0.8003 of Elmore, which
would follow from ``4 m2 >= 3 m1^2`` at every node of an RC tree. ``python -m retrace_rc.wires.conjecture`` searches
the random trees of the moment gate for seeds 1 to 100 and shrinks the tree of the extreme node, merging a node into
its parent or dropping a leaf, while the property holds. At commit 5f9a8f3 it took 13.9 s for 50000 trees and
5008053 nodes. The largest D2M over Elmore is 0.80668 (seed 76, tree 372, node n115). Seven nodes lie above 0.8003,
and all seven have ``4 m2 < 3 m1^2``, so the conjecture does not hold for RC trees. Both shrinks end at the same
three-section line, at 0.80221, and three sections are the least for ``4 m2 < 3 m1^2``. A single section and the
near node of a two-section line have ``m2 >= m1^2``, and the far node of a two-section line has
``4 m2 - 3 m1^2 = (R1 C2)^2 (1 + 2c + 2r + (c - r)^2)`` with ``c = C1/C2`` and ``r = R2/R1``, which is above zero.
Note that 0.8003 is ``2 ln 2 / sqrt(3) = 0.800377`` cut short, so a two-section line can still pass 0.8003 without
reaching ``4 m2 < 3 m1^2`` (0.80031 with ``c = r = 2000``). Such ratios of element values lie far outside the
generator's ranges, and the shrink above 0.8003 stops at three sections as well.
