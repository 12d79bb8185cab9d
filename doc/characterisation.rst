Characterisation
================

Each cell is characterised from its C extraction (``build/extracted/CELL.spice``) with the kit's combined device
models at the corner's section, supply and temperature. Thresholds, slew derate, units and ``default_max_transition``
are read from the header of the corner's shipped Liberty, and nothing else of that file is used. Cells are run side
by side, stage by stage, and the decks of every cell in a stage go to the pool together, the dearest first.

Every deck includes ``build/models/sky130_CORNER.spice``, which ``retrace-rc models --corner CORNER`` writes from
the corner's section of the kit's ``sky130.lib.spice``, with the section's own ``.param`` and ``.include`` lines and
their paths made absolute. ngspice loads it in about 0.6 s, where ``.lib`` on the kit file takes 6 to 9 s, and the
measures agree in every printed digit. The file is rewritten whenever the kit's section changes, and the cache key
follows it into every model file like any other include.

A stage is cut into decks of about 30 s of estimated ngspice time. A transient is estimated at
(20 us + 9.5 us per device of the cell) for each interval of its maximum time step, a fit to the 21 decks of the
four-cell run at tt. The cut depends only on the points, never on the number of workers, so a deck's text and cache
key are the same on 2 cores, 8 cores or a Dask cluster.

.. list-table:: Stages of one cell
   :header-rows: 1

   * - stage
     - deck contents
     - result
   * - limits
     - every arc and side state at the slowest slew over a ladder of loads from 1 fF to 4.096 pF by factors of two,
       and one point a side state at the middle slew and the smallest load for pin capacitance
     - a bracket for ``max_capacitance`` of each output, rise and fall capacitance of each input, settling times
   * - max_capacitance search
     - every arc and side state of an open output at the slowest slew and the candidate load
     - ``max_capacitance`` of each output, usually after one step
   * - round 1
     - the 7 by 7 start grid and the centres of its 36 cells, for every arc and side state, and in decks of their
       own the same points with the related input falling first
     - tables, and the first refinement decision
   * - rounds 2 and 3
     - only the grid points and centres that are new after refinement
     - the final tables and the verdict of each arc

Arcs and side states
--------------------

Arcs follow from the catalogue's function. For each input we enumerate every state of the other inputs of the
function and keep those in which the input switches the output. An arc whose states all have one sense is unate and
gets one table. At each point and output edge the state with the slower delay is taken, and the transition entry
is that state's, so each delay and transition pair belongs to one real state that a path deck can tie. An edge
written at the middle of its two starts takes each state's means instead (see Start state of an arc). An
arc with both senses is split into one arc a sense, with a ``when`` and an ``sdf_cond`` naming its states. For
mux2i_2 this gives A0 and A1 negative unate over two states each, and S split into ``A0&!A1`` (positive) and
``!A0&A1`` (negative).

Stimulus and measures
---------------------

A point is a transient in which the related input is a straight ramp that rises, stays high and falls, and for a
combinational arc a second one in which it falls, stays low and rises. The ramp's full swing lasts the slew times
the slew derate divided by the share of the swing between the slew thresholds, for each edge with its own
thresholds. The other inputs are held at the side state, the measured output carries the load and any other output
carries the smallest grid load.

.. list-table:: Measures of a point
   :header-rows: 1

   * - name
     - definition
   * - ``d1``, ``d2``
     - input threshold crossing to output threshold crossing, for the input rising and falling
   * - ``s1``, ``s2``
     - output crossing of the lower to the upper slew threshold, divided by the slew derate
   * - ``q1``, ``q2``
     - charge drawn from the input source while its rising and falling ramp moves; capacitance is charge over the
       supply

Each phase lasts the ramp plus a settling time of four times the larger of the delay and transition found at the
slowest slew on the ladder for that load, plus 0.2 ns. The maximum time step is the ramp over 50, held between 1 ps
and 5 ps. A slow input can still give a fast output edge, and at a 50 ps ceiling the fall transition of mux2i_2 from
S came out 24% high. At 5 ps the same edge is within 0.3% of a run at 0.2 ps.

max_capacitance
---------------

``max_capacitance`` of an output is the load at which its slower transition, over every arc and state driving it,
reaches ``default_max_transition`` (1.5 ns) with that slew at the input. The written value must give a transition
between ``default_max_transition`` less ``[max_capacitance] transition_pct`` and ``default_max_transition`` itself,
so that the last load of every table stays inside the slew axis.

The ladder gives the two loads that bracket the limit. The first candidate is interpolated linearly between them
towards the middle of that band, and every arc and state of the output is simulated there. A candidate inside the
band is written. Otherwise the bracket is halved about the candidate, and the search stops the cell after
``[arcs] bisection_steps`` steps. A ladder point past the limit may fail to settle within its window, and that is
the only place where a measure may fail. A missing delay or transition at or below the upper bracket load stops the
cell, because the settling times of the grid come from those points. The grid's load axis runs geometrically from
0.5 fF to ``max_capacitance``, and its slew axis from 10 ps to ``default_max_transition``.

Own checks
----------

signoff compares capacitance only roughly and does not judge ``max_capacitance``, so ``retrace-rc check``
simulates those figures of every fragment again by another route. CI runs it on the cells it rebuilds. A check that
cannot run fails. A measured miss must stand on ``signoff/pending`` with its figures, as
``retrace_rc:pin_capacitance:CELL/PIN/EDGE`` or ``retrace_rc:max_capacitance:CELL/PIN``, so that a row excuses one
edge of one check and nothing else. A row whose check passes must go, and the command exits with 1 otherwise. The
two three-state checks below stand in for signoff's arcs check on ebufn_4, so like that check they may never be
pending, and a miss exits with 1.

- **Pin capacitance by a second method.** Every input is held at one rail by a switch that opens as a constant
  current of 10 uA starts into the pin (or out of it for the fall), with the outputs loaded as in characterisation
  and the side inputs at each sensitising state. C = I t / V, where t runs from the current's start to the pin
  reaching the far rail, is compared with the written rise and fall capacitance apart, each within
  ``[pin_capacitance] second_method_pct``. The largest value over the side states is taken for each edge, as the
  charge method does. The second method's rise less fall must also agree with the written pair's within the same
  share of the written mean, so a written pair in the wrong order is caught where the two edges differ (ebufn_4 Z
  swapped is 19.5% off, as written 1.7%).
- **max_capacitance at its limit.** Each output is loaded with its written ``max_capacitance`` and driven through
  every arc and side state by a ramp of the related pin's ``max_transition``, with eight times
  ``default_max_transition`` to settle after each edge. The waveforms are written with ``wrdata`` and the
  transitions are read by our own reader, by linear interpolation between samples, not by ``meas`` lines. The worst
  transition must lie between ``default_max_transition`` less ``[max_capacitance] transition_pct`` and
  ``default_max_transition``.
- **Three-state tables.** signoff loads a three-state output with a capacitor of the index itself, while our load
  axis is the net's whole capacitance including Z's own (see Three-state arcs), so its arcs check cannot judge
  ebufn_4. Every A to Z and enable table is simulated at one grid point and at one point between grid points drawn
  from a fixed seed (1305), off the grid on both axes and at least a tenth of the interval from either grid line,
  with the last interval of each axis drawn at least once a cell. Each point is loaded with the index less Z's
  written capacitance, through the function that characterisation uses, and the waveform is read by our own reader.
  Each value must lie within the arc bound of the table's bilinear interpolation.
- **Disable against a second bench.** At the slowest slew of the disable table, each edge is run with Z released
  from half the swing onto a 20 pF capacitor and no source, and the delay runs from the TE_B threshold to the moment
  the current of the rail that stops (VPWR for 1 to Z, VGND for 0 to Z) falls to 10% of its value before the edge.
  The bench fails if that current has the wrong sign, flows mainly through the other rail, or Z drifts more than
  10% of the swing. Each written table must lie nearer its own edge's figure than the other edge's, which catches a
  swapped sense or A set to the wrong level.

Pin capacitance counts the charge only while the input ramp moves. Charge that still flows after the ramp has
ended is the Miller charge of a slow output, which the driving stage no longer sees. Counted until the cell had
settled, the falling edges of a222oi_1 B2 and C2, ebufn_4 A and the flip-flops' CLK came out 10% to 14% above the
second method (2.363, 2.448 and 2.646 fF on the first three), and counted over the ramp
(``scripts/pin_window_probe.py``) they gave 2.030, 2.012 and 2.265 fF, against 2.133, 2.105 and 2.373 fF in the
kit's tables.

A unit test on a behavioural inverter with a 1 MOhm leak from its input to ground, whose rising ramp carries more
charge than its falling ramp by a known amount, checks the window and that rise and fall reach the right
attributes. A behavioural flip-flop whose D reaches its master capacitor through 10 kOhm checks that only the
master's charge during the ramp is counted.

Refinement
----------

After each round every grid cell's centre is compared with the bilinear interpolation of its corners, as OpenSTA
interpolates. A centre misses when the error of any of the four tables exceeds half of the arc bound (half of 5% of
the simulated value or of 2 ps, whichever is larger). A missing cell gets a new slew row or load column through its
centre, on the axis whose second difference explains more of the error. At most three rounds are run. An arc that
still misses the whole arc bound at a centre after the third round is written with its worst centre in the verdict,
and its cell stays out of the release library.

Three-state arcs
----------------

ebufn_4 drives Z from A while TE_B is low, which its fragment states as ``three_state : "TE_B"`` on Z. A to Z is
run as a combinational arc with TE_B held low. TE_B has a ``three_state_enable`` arc (negative unate) over the TE_B
slew and the Z load, with the same grid and refinement as any other arc, and a ``three_state_disable`` arc
(positive unate) over the TE_B slew alone. Their side states are the two levels of A, and each of their points has
one TE_B edge with the settling time of a two-edge point at the same load.

The three-state deck places two elements around Z, and every point sets the first with ``alter``:

- a switch (1 Ohm closed, 1 TOhm open) from Z to a source, which can hold Z at a rail or at half the swing,
- a 0 V source in series with the cell's Z pin, so that its current is the driver's current out of the pin and the
  load stays outside it.

.. list-table:: Three-state figures
   :header-rows: 1

   * - figure
     - definition
   * - enable delay and transition
     - Z is held at the rail opposite its final level through the switch, which opens 50 ps before TE_B starts to
       fall, and only the load is on Z. The delay runs from the TE_B threshold to the Z threshold, and the
       transition is measured as for any output. cell_rise and rise_transition come from A=1, cell_fall and
       fall_transition from A=0.
   * - enable start
     - Z at the start of the TE_B ramp must lie within ``[three_state] start_rail_pct`` of the swing from the rail
       it was held at, on every enable point, or the cell stops.
   * - disable delay
     - Z is held at half the swing through the closed switch for the whole point, so the source takes what the
       driver gives and any load drops out. The delay runs from the TE_B threshold (TE_B rising) to the moment the
       current through the 0 V source falls to 10% of its value before the edge. cell_rise is the disable from Z low
       (A=0) and cell_fall from Z high (A=1), as Liberty defines the 0 to Z and 1 to Z edges. The tables are written
       over ``input_net_transition`` only (template ``retrace_delay_N``) and refined along the slew axis by the same
       rule as any other table. Z goes to high impedance, so nothing drives a transition, and rise_transition and
       fall_transition are written as scalar zeros, which OpenSTA reads with no warning.
   * - Z capacitance with the driver off
     - TE_B is high, and Z is driven through the closed switch by the ramp of the input pin capacitance points. The
       charge through the 0 V source over each edge gives rise and fall apart, each the largest over the levels of
       A, written as rise_capacitance and fall_capacitance on Z.

OpenSTA adds the capacitance written on Z to every net that Z drives, while the extracted netlist already holds
it behind the pin. So the load axis of every Z table and ``max_capacitance`` are the net's whole capacitance, and
each point is simulated with the axis value less Z's own capacitance (the mean of its rise and fall values with the
driver off) outside the pin. The axis starts at 0.5 fF above that capacitance.

``max_capacitance`` of Z comes from the ladder and search over A to Z and the enable arc, plus Z's own
capacitance. The disable arc drives no
transition and takes no part. The own checks cover ebufn_4 as well: the second method swings Z with TE_B high at each
level of A, and Z is run again at its written ``max_capacitance`` through A to Z with TE_B low and through the
enable edge of each level. For the enable edge the driver first sets Z to the other level and lets go of it, A
changes while Z holds on its load, and TE_B falls at its ``max_transition``.

An earlier definition pulled Z to the opposite rail through 10 kOhm in parallel with the grid load and ran the
delay to the same 10% point. The output transistor that A keeps on still joins Z to the node behind it, whose charge
then drained through the resistor, so at small loads the delay followed the resistor (207 ps at 10 kOhm and 384 ps
at 20 kOhm, at 10 ps and 0.5 fF) and stepped along the load axis, where interpolation could not follow it (review
G2). With Z held at half the swing the driver's current falls with its own turn-off, and the delay depends on the
TE_B slew alone, as the kit's own tables do (flat along their load axis).

A unit test on a behavioural buffer with the ports of ebufn_4, whose pull-up and pull-down switch at different TE_B
levels and whose Z carries a 1 MOhm leak while the pull-down is off, checks the enable delay and transition and the
Z capacitance of one grid point against their closed forms for both edges. A second behavioural buffer, whose
driver turns off along the TE_B ramp, checks the disable delay of both edges and its enabled currents against
their closed forms, and that a load a hundred times larger does not move it. A buffer whose driver never turns off
must fail its disable point, and a deck test checks A's level and the current's edge for each table.

Libraries
---------

Each cell is written as a fragment ``lib/CORNER/CELL.lib``, whose first comments name the generator, the verdict
(``pass`` or ``miss`` with the worst centre) and the corner. ``retrace-rc merge`` writes two libraries from the
fragments with the corner's header facts.

.. list-table::
   :header-rows: 1

   * - library
     - holds
     - read by
   * - ``build/lib/CORNER/retrace_CORNER.lib``
     - the cells whose verdict is ``pass``
     - signoff, Yosys, users
   * - ``build/work/CORNER/retrace_CORNER_work.lib``
     - every characterised cell; merge prints the misses it carries
     - the datapath's Yosys script, STA and path correlation, so that a missed cell or corner does not stop the
       path gate

A cell that misses stands on ``signoff/pending`` by name with its measured error until it passes. When
``retrace-rc merge`` reads the committed fragments it compares their verdicts with that list and fails on a missed
cell without its row or a passing cell with one, naming the row to add or remove.

Rules added after the second review
-----------------------------------

- Setup, hold and pulse-width tables are checked in CI at fixed off-grid points of every committed table, not only
  of the rebuilt sample, and that gate may never be pending (``retrace-rc constraints``, described in the
  flip-flop notes).
- Every sink of every correlated design net gets each metric's ratio to the OpenSTA and to the ngspice wire delay,
  whether or not the two tools differ. A sink whose wire delay is not well above the stated resolution of both
  sides (0.1 ps for the decks) is counted as unresolved and not scored. This part is not built yet and stands on
  the pending list as ``retrace_rc:metric_scores``.

Start state of an arc
---------------------

Each point of a combinational arc, and of ebufn_4's A to Z, is simulated twice from the operating point. In the
first transient the related input rests low, rises at 0.1 ns, is held high for its ramp plus the point's settling
time, and falls. In the second (``fall_first``) it rests high, falls at 0.1 ns, is held low as long, and rises. So
each output edge is measured from rest and after an opposite edge whose ramp ended the ramp plus the settling time
earlier. The second transients run in decks of their own (``round1.fall_first`` and so on), and the first
transients' decks keep the text and cache keys of a run with one start. The enable, disable and CLK to Q arcs have
one start, given with those cells.

Each output edge of an arc is written by one rule.

- The edge keeps the first transient's figures (from rest for the rising input's edge, after the opposite edge for
  the falling input's) where they lie within the arc bound of the other start at every simulated point of the arc,
  grid points and centres alike.
- Otherwise the edge is written at the middle of its two starts. Each state's delay and transition are the means of
  its two starts, and the state with the slower mean is written. Every simulated point must then lie within the arc
  bound of both starts, or the arc misses and its verdict names the worst point.
- In both tests the delay is held to the slowest state of each start, and the transition to the written state's own
  transition from each start. Two states that tie on delay and swap between the starts therefore do not count
  against the start (review Y2).

The fragment's first comments name the edges written at the middle, and the characterisation summary gives each
edge's start and its largest error against either start as a share of the arc bound (``starts``).

Where an internal node floats while the input holds, the two starts differ. a222oi_1 A1 to Y with Y rising is such
a case. While A1 and A2 are high, the two nodes of the pull-up stack between the A, B and C pairs (``a_109_297#``
and ``a_311_297#``) are cut off from VPWR and reach the low Y only through the side state's on devices. Soon after Y
falls they are near 0.8 V, and leakage takes them towards the 0.5 V of the operating point over microseconds, so Y
rises later after a long rest. The table below is for the slowest state of the first transient (A2, B1 and C1 high,
B2 and C2 low), with its opposite edge at several gaps before the measured one.

.. list-table:: a222oi_1 A1 to Y, Y rising, at tt
   :header-rows: 1

   * - start
     - 0.01601 ns, 0.6816 fF: cell_rise (ps)
     - stack nodes (V)
     - 1.438 ns, 0.634 fF: cell_rise (ps)
     - rise_transition (ps)
     - stack nodes (V)
   * - opposite edge 0.5 ns earlier
     - 224.33
     - 0.96, 1.01
     - 625.99
     - 281.62
     - 0.88, 0.92
   * - characterisation's gap (3.13 ns and 5.50 ns)
     - 233.08
     - 0.83, 0.87
     - 633.80
     - 277.16
     - 0.79, 0.83
   * - opposite edge 10 ns earlier
     - 236.69
     - 0.77, 0.81
     - 636.75
     - 275.55
     - 0.76, 0.80
   * - operating point
     - 248.42
     - 0.51, 0.54
     - 662.79
     - 262.95
     - 0.51, 0.54
   * - table, bilinear
     - 240.75
     -
     - 647.56
     - 270.11
     -

The two starts are 6.6% apart at the fast point, and the table lies 7.67 ps from each, where the faster start
allows 11.65 ps. An opposite edge further back than the settling gap lies between the two starts. A shorter gap
gives a faster rise, which the tables do not hold everywhere. With the opposite edge 1 ns earlier, cell_rise at the
fast point is 228.42 ps, 12.33 ps from the table where 11.42 ps is allowed, and that case stands on the pending
list as ``retrace_rc:arc_gap:a222oi_1/A1->Y`` (review Y1). The falling output of the same arc starts from the
operating point in the first transient, and an opposite edge 2.85 or 10 ns earlier moves it by less than the
printed 0.01 ps, because A2 holds the node between the two NMOS of the A pair at ground.

.. list-table:: Starts of each edge at tt
   :header-rows: 1

   * - cell
     - edges written at the middle
     - largest error of a kept edge against the other start (share of the arc bound)
     - largest error of a middle edge against either start (share of the arc bound)
   * - inv_1
     - none
     - 0.02 (A to Y, cell_rise)
     -
   * - nand2_1
     - none
     - 0.78 (B to Y, cell_fall)
     -
   * - clkbuf_8
     - none
     - 0.04 (A to X, cell_rise)
     -
   * - mux2i_2
     - none
     - 0.66 (S to Y when ``!A0&A1``, cell_fall)
     -
   * - a222oi_1
     - A1 and A2 to Y rising, C1 and C2 to Y falling
     - 0.74 (B1 to Y, cell_rise)
     - 0.68 (A1 to Y, cell_rise)
   * - fa_1
     - none
     - 0.88 (CIN to SUM when ``(!A&B)|(A&!B)``, cell_fall)
     -
   * - ebufn_4
     - none
     - 0.01 (A to Z, cell_fall)
     -

The shares are the ``starts`` of the summary of ``retrace-rc characterize --corner tt --cells
inv_1,nand2_1,clkbuf_8,mux2i_2,a222oi_1,fa_1,ebufn_4 --jobs 6`` at commit 1887a67, which started with an empty cache
and wrote fragments equal to the committed ones. The second transients double the cost of the grid rounds. That run
took 17,762 s of ngspice time, where the same cells took 8,998 s with one start (at a5712b6).

The figures at the two points are printed by ``.venv/bin/python scripts/start_state_probe.py bench A1 0.01601
0.6816`` and ``scripts/start_state_probe.py bench`` at commit 1887a67, with the netlists of ``retrace-rc extract``,
the tt models and one thread a run. The probe runs the ladder and the point with the characterisation's own deck
text and settling time. ``tests/test_arc_start.py`` builds decks of its own for cell_rise and rise_transition of
A1 and A2 to Y at four points, from rest, after the characterisation's gap and after a 1 ns gap, over all nine side
states, and holds the committed tables to the arc bound. The figures of the 1 ns gap are from that test at commit
1887a67.

Ties between side states
------------------------

At each point a unate arc takes the state with the slower delay and writes that state's transition. Where two
states tie on delay within the arc bound but their transitions differ by more than it, the written transition
follows whichever state is slower by that small margin, and it can change state from one grid point to the next.
``scripts/start_state_probe.py ties CELL`` simulates every state of each multi-state arc at the committed grid
points with the characterisation's deck and lists every such tie. An edge that the fragment writes at the middle of
its two starts is scanned with each state's means, as its table takes them.

.. list-table:: Ties at the committed grid points at tt
   :header-rows: 1

   * - cell
     - arcs with a tie
     - output edges with a tie
     - closest tie on delay
     - widest split of transition
   * - a222oi_1
     - every input to Y, Y falling
     - 317 of 846
     - 0.30 ps (C1 and C2 to Y)
     - 36.0% with the delays 0.59 ps apart (C1 to Y at 0.023 ns and C2 to Y at 0.01 ns, 0.5 fF)
   * - fa_1
     - CIN to COUT, A to SUM (both arcs), B to SUM when ``(!A&CIN)|(A&!CIN)`` falling
     - 65 of 980
     - 0.24 ps with the transitions 5.6% apart (CIN to COUT rising at 1.5 ns, 8.29 fF)
     - 12.5% with the delays 6.45 ps apart (CIN to COUT rising at 1.075 ns, 0.5 fF)
   * - mux2i_2
     - none
     - 0 of 440
     -
     -

Every multi-state arc of the three cells was scanned at every grid point of its committed table. The flip-flops and
ebufn_4 have one state for each written edge, and the other cells one state for each arc, so the rule has no choice
to make there. Points between grid points and the other corners were not scanned. On a222oi_1 every tie is on the
falling output, and its largest splits are at the faster input slews, where the 2 ps floor of the bound is a large
share of a delay of 30 to 60 ps.

The unit tests keep one of these points as a listed miss: fa_1 A to SUM when ``(!B&CIN)|(B&!CIN)`` with SUM rising,
at 0.651 ns and 0.5 fF, where B=0 CIN=1 gives 776.50 ps and 39.98 ps (the written pair) and B=1 CIN=0 gives
773.46 ps and 35.52 ps. The rule we want is that the written transition must not depend on which of two tied
states is slower. The same tests check that a state slower by just past the bound still writes its own transition.
Every arc with such a tie stands on the pending list as ``retrace_rc:arc_ties:CELL/ARC`` with its largest case,
until the rule is changed.

The figures of this section are printed by ``.venv/bin/python scripts/start_state_probe.py ties CELL``, for
a222oi_1 at commit 1887a67 and for fa_1 and mux2i_2 at commit 952c120, whose decks were simulated at commit 798032e
with the same deck text. The tables of fa_1 and mux2i_2 are the same at both commits. At every scanned point the
slowest state reproduces the committed tables to the printed 0.001 ps.
