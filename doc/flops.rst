Flip-flops
==========

dfxtp_1 and sdfxtp_1 are master-slave flip-flops that capture on the rising edge of CLK. sdfxtp_1 has a scan
multiplexer in front of the master, so its next state is ``(D&!SCE)|(SCD&SCE)``. Both are characterised from their
C extractions with the stages of the combinational cells (limits, max_capacitance search, rounds), and each round
also runs the constraint searches.

.. list-table:: Groups of each flip-flop
   :header-rows: 1

   * - group
     - pin and related pin
     - tables
   * - ``rising_edge``
     - Q by CLK
     - cell_rise, cell_fall, rise_transition, fall_transition over CLK slew and Q load
   * - ``setup_rising``, ``hold_rising``
     - each data input (D, and SCD and SCE on sdfxtp_1) by CLK
     - rise_constraint and fall_constraint over the CLK slew (index_1) and the data slew (index_2)
   * - ``min_pulse_width``
     - CLK by CLK
     - rise_constraint (high pulse) and fall_constraint (low pulse) over the CLK slew

The fragment carries ``ff ("IQ", "IQ_N")`` with the catalogue's ``clocked_on`` and ``next_state``, and
``clock : true`` on CLK.

Stored state
------------

A CLK to Q or pin-capacitance point starts with Q and the master set by ``.ic``, so only the capture window is
simulated. The deck declares ``.param qic`` and ``mic``, its ``.ic`` line sets the four storage nodes from them, and
each point sets both with ``alterparam`` and ``reset`` before it alters its sources. A constraint search starts from
a clocked flip-flop instead (see Clock history).

The storage nodes are found from the netlist, not named by hand. A latch loop is a static inverter (a pfet from
VPWR and an nfet from VGND sharing gate and drain) whose output gates a device from a rail to a node, from which one
more device reaches the inverter's input. A flip-flop must have exactly two loops. The slave is the loop whose
inverter drives the inverter of Q, and a transmission gate must join the master's output to the slave's input.
The slave's input then carries Q and the master's output carries the level that the next edge stores.

.. list-table:: Storage nodes of the extracted netlists
   :header-rows: 1

   * - cell
     - master (input, output)
     - slave (input, output)
   * - dfxtp_1
     - a_466_413#, a_634_159#
     - a_891_413#, a_1059_315#
   * - sdfxtp_1
     - a_933_413#, a_1092_183#
     - a_1349_413#, a_1520_315#

We compared the ``.ic`` start of dfxtp_1 with a second run that stores the other level with a first clock edge
(CLK slew 0.27 ns, 10 fF). CLK to Q came out 386.81 ps against 387.04 ps for Q rising and 370.08 ps against
369.94 ps for Q falling. With the second edge 5 ns later the run with a first edge gave 387.26 ps and 369.96 ps,
so the difference comes from nodes inside the latch stacks that keep drifting after a real edge, not from the
time step. The test allows a quarter of ``[arcs] error_ps`` between the two starts.

Clock history
-------------

Floating nodes of the scan multiplexer and of the clocked stacks keep the charge that the last clock and data edges
left on them for microseconds, and setup and hold depend on it, so a search must not start from the DC operating
point. Every search starts from the end of a clock history, which is the history that the constraint tables
assume:

- An ``op`` at data levels that store the level Q starts the search at, with the clock low and the four storage
  nodes steered there by ``.nodeset``.
- One clock pulse from 0.1 ns with the point's clock ramps, high for 0.5 ns after its rising ramp. Before a low
  pulse the clock rises and stays high.
- As the clock's last ramp ends, each data input whose level differs from the search's start moves to it with the
  point's data ramp (the clock's ramp for a pulse width). It crosses its threshold 5 ns before the first clock
  crossing of the search.

.. list-table:: Data levels of the history
   :header-rows: 1

   * - search
     - levels at the history's clock edge
     - moves in the history
   * - setup, bisection
     - the case's levels before the data edge
     - nothing
   * - setup, reference
     - the case's levels before the data edge
     - the pin to its new level
   * - hold
     - the case's levels after the data edge
     - the pin back to its level before the edge
   * - pulse widths
     - the first pin of next_state at the level that is not stored, the other data inputs low
     - that pin to the stored level

The history's transient runs one print step past its end, where every node of the cell is read with ``meas ...
find at`` and copied through ``alterparam`` into an ``.ic`` on that node. Every node means each node of the subckt
but the supply, well and input pins, which sources drive, and Q is read as its own net. The reference transient
and every step of the bisection then start from that copy, so the history is simulated once a search. The two
histories of a setup search end at the same time, and a hold or pulse-width search runs one. A history that leaves
Q further than ``[constraints] q_settle_pct`` from its rail stops the cell.

The 5 ns lead is what the slowest hold search needs before its first data edge (4.4 ns at 1.5 ns slews). Hold rises
as the lead shrinks towards setup. At sdfxtp_1's SCE hold fall at a CLK slew of 0.5862 ns and an SCE slew of 0.1225
ns it came out as below (``scripts/hold_lead.py`` at 4b75fb9), against the table's -47.49 ps. The table holds the
bound down to a lead of 0.7 ns. Nearer setup it is optimistic past the bound, which the pending list carries.

.. list-table:: Hold by the data's lead
   :header-rows: 1

   * - lead (ns)
     - hold (ps)
     - table less hold (ps)
     - allowed (ps)
   * - 5
     - -47.60
     - +0.11
     - 2.38
   * - 2
     - -46.91
     - -0.58
     - 2.35
   * - 1
     - -46.19
     - -1.30
     - 2.31
   * - 0.7
     - -45.69
     - -1.80
     - 2.28
   * - 0.5
     - -44.94
     - -2.55
     - 2.25
   * - 0.4
     - -42.47
     - -5.02
     - 2.12
   * - 0.3
     - -26.85
     - -20.64
     - 2.00

A bench in ``tests/test_flop_history.py`` runs the history inside every transient, with only the storage nodes set
at the start and a bisection of 16 steps of its own. At six points the search from the copy agrees with it within
0.05 ps, and its reference CLK to Q within 0.01 ps. They are the SCE hold fall above, dfxtp_1's D hold fall at
0.1675 ns and at 1.5 ns slews, its D setup rise at 0.1675 ns and both cases of its low pulse at 0.1675 ns.

CLK to Q
--------

A CLK to Q point is one rising clock ramp with the data inputs already at the new level, Q at the other level and
the master holding the new level. D sets the level and every other data input is low, so sdfxtp_1 is timed
through its D path. State 0 stores 1 and gives cell_rise and rise_transition, and state 1 stores 0 and gives the
fall tables. Q must start within ``[constraints] q_settle_pct`` of its rail, or the cell stops. The ladder, the
max_capacitance search, the 7 by 7 start grid and the refinement are those of the combinational cells.

Constraint searches
-------------------

A search is one point of a deck. It runs its clock history, a reference transient and then a bisection of at most
``[arcs] bisection_steps`` steps in the deck's ``.control`` loop. A step passes when Q is past its output threshold
at the clock crossing plus ``1 + [constraints] push_out_pct / 100`` times the reference CLK to Q, and is within
``[constraints] q_settle_pct`` of its rail at the end of the run. Q carries 0.5 fF, the first load of the CLK to Q
grid, in every search and in the held-out check. Both figures are read with ``find ... at``, which a failing step
can always make, so no measure of a search is may-fail and any ngspice error stops the deck. The search reports the
passing end of its last bracket.

.. list-table:: Searches
   :header-rows: 1

   * - group
     - offset searched
     - reference
   * - setup
     - clock crossing less data crossing
     - data at the new level from the start
   * - hold
     - data crossing less clock crossing, the stored level being the old one
     - data at the old level throughout
   * - high pulse
     - CLK rising crossing to falling crossing
     - CLK stays high
   * - low pulse
     - CLK falling crossing to rising crossing, with CLK high at the start and the master holding the old level
     - a low pulse 1 ns longer than the range

Each range is a fixed part and a share of the clock and data full swings (setup -0.2 ns to 0.3 ns plus 0.3 of the
swings, hold the mirror of it, pulse 0 to 0.4 ns plus half the clock swing), so ten steps resolve 0.5 ps at the
fastest slews and 2 ps at the slowest. A search in which no step passed, or every step passed, stops the cell. A
pulse too short for its ramps to reach the far rail becomes a triangle that turns where the two ramps meet, with a
1 ps flat top about the apex because ``$&vector`` prints six digits.

A constraint table is the largest value over its cases. A case is one level stored by the edge. D and SCD store
one level for each edge, taken with the other data inputs low except SCE high for SCD. An SCE edge can store either
level, so each SCE table has two cases with D and SCD apart, and each pulse-width table has two cases, one for each
stored level.

Constraint tables start 3 by 3 (3 for the pulse width) on the geometric slew axis (10 ps, 122.5 ps and 1.5 ns) and
are refined with the test of the delay tables. Every cell's centre is simulated and compared with bilinear
interpolation of its corners. The limit T of a cell is ``[arcs] refine_share`` of the bound, which is
``[constraints] error_pct`` of the size of the simulated centre or ``error_ps``, whichever is larger. A constraint
table also checks each axis on its own, because a surface that bends one way along the clock slew and the other
way along the data slew can leave the centre exact while both edges miss. The error of linear interpolation at the
middle of an edge is estimated from the second difference through the three grid points nearest the interval
(the larger over the cell's two grid lines), and a cell fails when its centre error or either edge estimate
exceeds T.

A failing cell of a constraint table is cut into several parts rather than halved, because the 3 by 3 start
leaves the first round's centres up to 40 ps off against limits of 1 to 10 ps, and halving lets three rounds split
an interval only twice. The error of linear interpolation goes with the square of the interval, so an axis that
must lose an error E is cut into the smallest n with n² at least 2E/T, between 2 and 4 parts. An axis is cut when
its edge estimate exceeds T/2. Where the centre error exceeds T and the cut axes do not explain all but T/2 of it,
the rest goes to the axes not yet cut (to both, if neither is). An interval is cut once, by the most parts that any
cell or table asks of it, and into parts of equal ratio, since these tables bend most at the fast slews. A
pulse-width interval is cut the same way by its centre error. The cuts are rows and columns of the whole table,
shared by rise_constraint and fall_constraint.

A table that is the larger of two cases (the SCE tables and the pulse widths) has a crease where the larger case
changes, and the error of a kink falls only with the interval. Each case therefore keeps its own table, and the edge
estimates of such a table are the largest over the cases' own tables, so a crease next to a cell does not read as a
bend. In a cell
where the larger case changes between corners, interpolation of the table is compared with the larger of the two
cases' own interpolations on a 9 by 9 sample of the cell, and the cell fails where the difference exceeds T. Such a
cell is cut across the crease, along the axis in which the difference of the cases changes more (and along the
other where it changes at least half as much), into the smallest n with n at least 2E/T, between 2 and 4 parts.
The crease's error is taken out of the centre error before the rest is given to another axis. A pulse-width
interval with both a crease and a bend takes the larger of the two counts.

At most ``[arcs] refine_rounds`` rounds are simulated. The third is a verdict only. A round whose cuts would give
an axis more than 17 points ends the refinement of that table there, which bounds a table at 17 by 17 points and
16 by 16 centres. A table whose cells still miss the whole bound (T with a share of 1) keeps its cell out of the
release library, and the cell is listed with its worst cell.

The whole range of a search is resolved to 0.5 to 2 ps, as coarse as T itself, so after the first round every
search starts in a window of 256 ps about the value that the last round's table predicts, which ten steps resolve to
0.25 ps, a quarter of the smallest T. Each case is predicted from its own table. A window that does not hold the
limit (no step passed, or every step passed) is followed in the same deck point by the bisection over the whole
range. In every round after the first, each point that is still needed and whose last bracket is wider than 1.5
times 0.25 ps is searched again in a window about its own value (the deck prints six digits, which can widen a
bracket of 0.25 ps by a few fs). For the same reason a value within half a step of an end of the whole range is
taken as that end, and the search stops the cell. A table whose cells pass stays open while one of its points has
a bracket past 1.5 times 0.25 ps, so that point is searched again, and such a point in the last round is a miss.
The held-out check starts each search in a window about the table's value.

Held-out check
--------------

``retrace-rc constraints --corner tt`` reads every fragment of ``lib/CORNER``, draws ``[constraints]
held_out_points`` points inside each rise_constraint and fall_constraint table with ``[constraints] seed`` and the
table's name, evenly in the logarithm of each slew and never on a grid line, and runs a direct search at each point
with an empty cache, from the same clock history. The table's interpolated value must be within ``[constraints]
error_pct`` of the simulated one, or ``error_ps`` where that is larger. The command exits with 1 on a miss, on a
table it cannot read or simulate, and when the number of constraint groups in a fragment's text differs from the
number checked. Its record (``build/constraints/CORNER/constraints.json``) holds the sha256 of each fragment it
checked, and ``retrace-rc merge`` of the committed fragments fails on a fragment with a constraint group that the
record does not show passing as the fragment stands, so CI fails when the check did not run. This gate never stands
on the pending list.

A unit test on a behavioural flip-flop (``tests/cases/flops/dfxtp_1.spice``) checks the searches against closed
forms. Each latch is a resistor into a capacitor that the clock connects at half the supply, read by a comparator,
so setup and hold are the master RC's crossing after the data midpoint, the high pulse is ln 2 times the slave RC,
the low pulse ln 2 times the master RC, and CLK to Q is ln 2 times the slave RC plus ln 2 times the output RC.
Setup, hold and both pulse widths agree within half a search step at the fastest slews. CLK to Q comes out 0.54,
0.46 and -1.03 ps off at the deck's steps of three slews and within 0.06 ps at a 0.1 ps step, so ngspice does not
place the behavioural latch's abrupt switching to better than a picosecond at the deck's step. That test stands as
an expected failure. For the same reason the triangular pulses at the 122 ps slew come out 1.0 ps (high) and 1.5 ps
(low) long at the deck's 4 ps step, and their test runs the same deck at a 0.2 ps step, where both agree within
half a search step.

A search runs with a maximum step 2% under its print step. With the two equal, ngspice stopped with "timestep too
small" at the end of some sdfxtp_1 searches at the slowest slews, and 2% under it the same runs ended with the same
results. In the third round of the
tt run one sdfxtp_1 reference transient still stopped that way at its last time point
(``time = 4.92433e-09, timestep = 1.225e-24``), and the same deck run with the stop time 0.7 ps or 0.07 ps later
ended cleanly with the same result. So a deck of searches carries a second text in which every transient runs one
print step past its stop, with every measure where it was, and the pool runs that text once where ngspice aborts a
transient within one print step of the stop time of one of the deck's transients. An abort anywhere else still
stops the deck. The deck's seconds include the aborted run. The cache keeps the result under the first text's key and notes that the longer run made it.

Results at tt
-------------

Both cells were run together with ``retrace-rc characterize --corner tt --cells dfxtp_1,sdfxtp_1 --jobs 7`` at
9668608, with an empty cache, in 6,408 s of wall time and 44,204 s of ngspice time. Both pass after three rounds,
and no table reached the 17-point cap in a round that cut it. A search took 5.1 s (dfxtp_1) and 6.8 s (sdfxtp_1) of
ngspice time on average, where the DC start of the same decks had taken 3.0 and 3.9 s, because the history runs
5 ns and more at the step of the search. No search needed the whole range after its window, and the widest last
bracket of a final grid point is 0.251 ps. The report's transient counts take the reference and the bisection steps
of a search, not its one or two history runs.

.. list-table:: Constraint tables at tt
   :header-rows: 1

   * - cell
     - group
     - final grid
     - searches
     - ngspice s
   * - dfxtp_1
     - D setup_rising
     - 17 x 12
     - 856
     - 4,706
   * - dfxtp_1
     - D hold_rising
     - 16 x 15
     - 996
     - 4,779
   * - dfxtp_1
     - min_pulse_width
     - 7
     - 72
     - 366
   * - sdfxtp_1
     - D setup_rising
     - 12 x 8
     - 420
     - 3,077
   * - sdfxtp_1
     - D hold_rising
     - 14 x 11
     - 658
     - 4,628
   * - sdfxtp_1
     - SCD setup_rising
     - 9 x 6
     - 244
     - 1,754
   * - sdfxtp_1
     - SCD hold_rising
     - 10 x 7
     - 308
     - 2,155
   * - sdfxtp_1
     - SCE setup_rising
     - 11 x 14
     - 1,280
     - 9,002
   * - sdfxtp_1
     - SCE hold_rising
     - 15 x 16
     - 1,988
     - 12,953
   * - sdfxtp_1
     - min_pulse_width
     - 8
     - 84
     - 538

The CLK to Q tables pass at their 7 by 7 start grid, and ``max_capacitance`` of Q is 137.96 fF (dfxtp_1) and
137.98 fF (sdfxtp_1). Both, and every pin capacitance, came out as the DC start had given them, since their decks
did not change.

The held-out check (``retrace-rc constraints --corner tt --jobs 8`` at 3215935) ran 80 points, 4 for each of the
20 tables, with 112 searches and 873 s of ngspice time in 128 s of wall time. Every point passed. The largest error
against its allowance is +3.75 ps against 8.63 ps on the high pulse of dfxtp_1 at a clock slew of 81.8 ps, and on
the setup and hold tables it is +1.50 ps against 7.37 ps (sdfxtp_1 D setup fall). The worst point of each table is
in the characterisation report.

The bench of ``tests/test_flop_history.py`` holds the committed tables to their bound at five points: sdfxtp_1's
SCE hold fall at 0.5862 ns and 0.1225 ns (-47.60 ps against the table's -47.49 ps), dfxtp_1's D hold fall at
0.1675 ns and at 1.5 ns, its D setup rise at 0.1675 ns and its low pulse at 0.1675 ns.

Against the kit's tables at tt, as signoff's reference check reads them, the CLK to Q tables of both cells are 5.06%
off at the median. The constraint tables are 14.03% off, a figure that signoff reports and does not judge.

The own checks (``retrace-rc check --corner tt --jobs 6`` at 3215935) pass ``max_capacitance`` of Q on both cells
(1.4625 ns within 1.425 to 1.5 ns, Q rising). The second method misses on SCE of sdfxtp_1 falling (+13.56%), and
so on its rise less fall (-10.26%), and both stand on the pending list.
