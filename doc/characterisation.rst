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
     - the 7 by 7 start grid and the centres of its 36 cells, for every arc and side state
     - tables, and the first refinement decision
   * - rounds 2 and 3
     - only the grid points and centres that are new after refinement
     - the final tables and the verdict of each arc

Arcs and side states
--------------------

Arcs follow from the catalogue's function. For each input we enumerate every state of the other inputs of the
function and keep those in which the input switches the output. An arc whose states all have one sense is unate and
gets one table. At each point and output edge the state with the slower delay is taken, and the transition entry
is that state's, so each delay and transition pair belongs to one real state that a path deck can tie. An
arc with both senses is split into one arc a sense, with a ``when`` and an ``sdf_cond`` naming its states. For
mux2i_2 this gives A0 and A1 negative unate over two states each, and S split into ``A0&!A1`` (positive) and
``!A0&A1`` (negative).

Stimulus and measures
---------------------

A point is one transient. The related input is a straight ramp that rises, stays high and falls. The ramp's full
swing lasts the slew times the slew derate divided by the share of the swing between the slew thresholds, for each
edge with its own thresholds. The other inputs are held at the side state, the measured output carries the load and
any other output carries the smallest grid load.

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

A point's transient starts from the operating point with the related input low. The input rises at 0.1 ns, is
held high for its ramp plus the point's settling time, and falls. So the rising input's edge (``d1``, ``s1``) starts
from the operating point, and the falling input's edge (``d2``, ``s2``) follows the opposite edge of the same input,
with a gap of the ramp plus the settling time from the end of one ramp to the start of the next. A negative unate
arc takes ``cell_fall`` from the operating point and ``cell_rise`` after a rising edge, and a positive unate arc the
other way round.

Where an internal node floats while the input holds, the second edge depends on that gap. a222oi_1 A1 to Y with Y
rising is such a case. While A1 and A2 are high, the two nodes of the pull-up stack between the A, B and C pairs
are cut off from VPWR and reach the low Y only through the side state's on devices. The rising edge leaves them
near 0.8 V, and leakage takes them towards the 0.5 V of the operating point. We ran the point at 1.438 ns and
0.634 fF in the state that the table takes there (B1 and C1 high, B2 and C2 low, the slowest of the nine states at
the point and at the four grid points about it), with the opposite edge at several gaps and from the operating
point. The stack nodes are ``a_109_297#`` and ``a_311_297#`` of the extraction at the start of the measured ramp.

.. list-table:: a222oi_1 A1 to Y, Y rising, 1.438 ns and 0.634 fF at tt
   :header-rows: 1

   * - start
     - cell_rise (ps)
     - rise_transition (ps)
     - delay from the deck's (ps)
     - transition from the deck's (ps)
     - stack nodes (V)
   * - characterisation deck, gap 5.50 ns
     - 633.80
     - 277.16
     - 0
     - 0
     - 0.79, 0.83
   * - gap 0.5 ns
     - 625.99
     - 281.62
     - -7.81
     - +4.46
     - 0.88, 0.92
   * - gap 2.85 ns
     - 630.87
     - 278.80
     - -2.94
     - +1.64
     - 0.82, 0.86
   * - gap 10 ns
     - 636.75
     - 275.55
     - +2.94
     - -1.61
     - 0.76, 0.80
   * - operating point
     - 662.79
     - 262.95
     - +28.99
     - -14.21
     - 0.51, 0.54
   * - table, bilinear
     - 633.08
     - 277.19
     - -0.72
     - +0.03
     -

From the operating point the delay is 4.6% slower and the transition 5.1% faster, just past the arc bound of
13.86 ps on the transition. The falling output of the same arc (state B1, B2, C1 and C2 low) starts from the
operating point in our decks, and an opposite edge 0.5, 2.85 or 10 ns earlier moves it by less than the printed
0.01 ps, because A2 holds the node between the two NMOS of the A pair at ground. The tables keep the deck's start.
A net that has held its level far longer than the settling time is likely to be nearer the operating point's
figures.

The figures are printed by ``.venv/bin/python scripts/start_state_probe.py bench`` at commit 798032e, with the
netlists of ``retrace-rc extract``, the tt models and one thread a run. The probe runs the ladder and the point
with the characterisation's own deck text and settling time, and its four grid points about the point reproduce the
committed fragment to the printed 0.01 ps.

Ties between side states
------------------------

At each point a unate arc takes the state with the slower delay and writes that state's transition. Where two
states tie on delay within the arc bound but their transitions differ by more than it, the written transition
follows whichever state is slower by that small margin, and it can change state from one grid point to the next.
``scripts/start_state_probe.py ties CELL`` simulates every state of each multi-state arc at the committed grid
points with the characterisation's deck and lists every such tie.

.. list-table:: Ties at the committed grid points at tt
   :header-rows: 1

   * - cell
     - arcs with a tie
     - output edges with a tie
     - closest tie on delay
     - widest split of transition
   * - a222oi_1
     - every input to Y, Y falling
     - 328 of 846
     - 0.32 ps (C1 and C2 to Y)
     - 37.7% with the delays 0.64 ps apart (C1 and C2 to Y at 0.023 ns, 0.5 fF)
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
to make there. Points between grid points, other starts of the second edge and the other corners were not scanned.
On a222oi_1 every tie is on the falling output, which starts from the operating point, so those ties come from the
side states alone. Its largest splits are at the faster input slews, where the 2 ps floor of the bound is a large
share of a delay of 30 to 60 ps.

The unit tests keep one of these points as a listed miss: fa_1 A to SUM when ``(!B&CIN)|(B&!CIN)`` with SUM rising,
at 0.651 ns and 0.5 fF, where B=0 CIN=1 gives 776.50 ps and 39.98 ps (the written pair) and B=1 CIN=0 gives
773.46 ps and 35.52 ps. The rule we want is that the written transition must not depend on which of two tied
states is slower. The same tests check that a state slower by just past the bound still writes its own transition.
Every arc with such a tie stands on the pending list as ``retrace_rc:arc_ties:CELL/ARC`` with its largest case,
until the rule is changed.

The figures of this section are printed by ``.venv/bin/python scripts/start_state_probe.py ties CELL`` at commit
952c120. Its decks were simulated at commit 798032e, whose deck text is the same, and were read from the probe's
cache. At every scanned point the slowest state reproduces the committed tables to the printed 0.001 ps.
