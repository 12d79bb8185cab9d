OpenSTA timing of the datapath
==============================

OpenSTA times the mapped datapath with the working library of a corner and the SPEF of its routes, and we read its
full text reports rather than its JSON form, which carries no edges and three digits. ``retrace-rc sta`` runs the
script ``retrace_rc/paths/timing.tcl`` twice in batch. The first run finds the worst paths. The second reports the
same paths again and, for every cell arc on them, ``report_dcalc -digits 6``. Both runs must report the same
startpoints, endpoints and arrivals.

.. list-table:: Commands of the script
   :header-rows: 1

   * - step
     - command
   * - design
     - ``read_liberty``, ``read_verilog``, ``link_design``, ``read_sdc``, ``read_spef``, ``set_delay_calculator``
   * - paths
     - ``report_checks -path_delay max -group_path_count N -endpoint_path_count 1 -format full -fields {slew cap
       input_pin net} -digits 6`` with N from ``[paths] worst_paths``
   * - violations
     - ``report_check_types -max_slew -max_capacitance -violators``
   * - arcs
     - ``report_dcalc -from PIN -to PIN -digits 6`` for each cell arc of the paths

The script prints a marker line before each step (``retrace: stage NAME``, and ``retrace: arc FROM TO`` before each
``report_dcalc``), and the log that the command keeps starts with a line naming the command and commit that made it.
The calculator is ``dmp_ceff_elmore`` unless ``--calculator`` names ``dmp_ceff_two_pole``, ``arnoldi`` or ``prima``,
and ``--liberty shipped`` puts the kit's Liberty of the corner in place of ours.

Readers
-------

The path reader takes the columns of each pin line at the positions of the header's words, so a missing Cap
cannot be read as a missing Slew. Each pin of a path has its edge (``^`` rise, ``v`` fall), the Delay and Time
columns, its slew, the capacitance of a driver pin and the net that follows it. A pin whose edge cannot be read, a
line inside a path that is not understood, a path with no endpoint, a last pin whose time differs from the data
arrival time and a summary that does not add up each stop the step with the line.

``report_dcalc`` prints a block for each arc set with its sense and one table pair for each edge pair. It does not
print the ``when`` of a conditional arc, so a stage takes the only block whose edges are those of the path. Through
fa_1 A to SUM that is one of four: A rise to SUM fall and A fall to SUM rise under negative_unate, and the two same
edges under positive_unate. A pair that is missing or printed twice stops the step.

Any ``Warning`` or ``Error`` line, any row of the violations step, a missing or reordered stage and a log that
stops before ``retrace: stage done`` each fail the command with exit status 1.

Output
------

``build/sta/CORNER/CALCULATOR/paths.csv`` holds a row for each pin of each path, with the path and stage numbers,
pin, cell, edge, arrival, slew, capacitance and net, and for a cell's output pin the arc and its ``report_dcalc``
delay and slew. A cell stage runs from an input pin to an output pin of one instance and a wire stage from a driver
or input port to a sink. ``--report`` writes the paths and the count of stages by kind to a Markdown file.

Two figures are checked against hand calculations in the tests. The delay of a stage is the difference of two
arrivals. The wire delay of first_n[0], a two-pin net stretched to 324 um from a222oi_1 Y to fa_1 A, is the
Elmore delay of its SPEF chain with the sink's rise capacitance, summed by hand, within 20%.

Sink wires
----------

The findings read OpenSTA's wire delay to every sink of the path nets from ``retrace_rc/paths/sinks.tcl``, run once
for each calculator and once on the kit's Liberty with ``dmp_ceff_elmore``, on the same netlist, SDC and SPEF. For
each driver it prints ``retrace: net DRIVER SINK ...``, then ``report_edges -from DRIVER -to SINK -digits 9`` for
each sink and ``report_slews -digits 9`` of the driver and of each sink. Every figure is printed as min:max in ns,
and we take the max because the paths are setup paths. OpenSTA keeps one wire delay and one slew for each pin and
edge, the worst over every arc into the driver, and ``report_checks`` uses the same figures, so at a three-state
driver the TE_B arcs count too. Names are passed to ``get_pins``, or to ``get_ports`` for a port, as values, so the
brackets of a bus bit are never substituted. ``scripts/sink_wires_log.py`` prints the log for nets given on its
command line.

The reader fails on the same log faults as the path reader, and on a sink with no wire line, a missing rise or fall
line, a figure that is not a number, a min above its max and a max slew that is not positive. Every pin of the
datapath has a driven slew or an input transition from the SDC, so a zero there means a figure that was never
calculated.

With ``dmp_ceff_elmore`` the wire delay is the Elmore delay of the SPEF tree from the active driver, with the pin
capacitance of the edge at each sink and at the other driver of a bus. A test runs OpenSTA on the working library
and holds bus[1] from sum_driver Z to the register's D to that sum, worked by hand, within 0.01% on both edges. Note
that ``prima`` needs the CCS output waveforms that neither our Liberty nor the kit's carries, so OpenSTA falls back
to ``dmp_ceff_elmore`` for every driver. A test holds its figures equal to the last digit on the nets of the
committed log.

Path correlation
----------------

``retrace-rc paths --corner tt`` times the datapath with ``dmp_ceff_elmore`` as above and then simulates each of
the worst paths in one ngspice deck, built from the SPEF as read back, so that both tools see the same trees.

.. list-table:: What a path deck holds
   :header-rows: 1

   * - part
     - in the deck
   * - path nets
     - the whole SPEF tree of every net between two path pins, with its branches to off-path sinks and the SDC's
       load at each output port on it
   * - instances
     - the C-extracted netlist of every path instance and of every other instance on a path net (off-path sinks
       and the disabled ebufn_4 driver of a bus bit)
   * - clock
     - when a flip-flop is simulated: the port ``clk`` as a ramp of the SDC's input transition, clkbuf_8 and the
       clock nets; a simulated flip-flop's CLK is its extracted pin, and every other CLK pin a capacitor of its
       rise capacitance
   * - other outputs
     - an output of a simulated instance that drives no path net is loaded by its own net's SPEF tree, with a
       capacitor at each pin of the mean of its rise and fall capacitance (a three-state output's capacitance) and
       the SDC's load at an output port
   * - inputs
     - a path cell's side inputs are tied to the arc's state; every other input on no simulated net is tied low,
       except a three-state enable, which is tied off
   * - start
     - an input port is a ramp whose crossing and slew are OpenSTA's at the port; a launch flip-flop starts from
       ``.ic`` on its two latches with Q at the old level and the master at the new one, and the clock edge at
       ``clk`` launches it

A tied pin is joined to a supply rail by itself, never through its net. Where that net is simulated too, as when a
path adder's A sits on the output net of an off-path a222oi_1, the net keeps a capacitor of the pin's capacitance
in place of the gate. The deck therefore has no source but the clock and the start port, and no tie fights a
driver. It also means that the tied levels need not agree with the logic of the off-path cells, as in OpenSTA's own
view of an arc.

The tied state of a cell stage comes from OpenSTA's edges. They give the arc's sense, and so the states of a unate
arc or of the ``when`` of a non-unate one (through fa_1 A to SUM, B and CIN equal for the positive arc and unequal
for the negative one). An enabled three-state output has TE_B low, and a launch flip-flop has D at Q's new level
with SCD and SCE low. Where an arc allows more than one state, the characterisation's own bench simulates the cell
in each of them at OpenSTA's input slew and lumped output capacitance of the stage, and the slowest state for the
stage's output edge is tied, because the library's table holds the slowest state at each point. Through a222oi_1 A2
falling the nine states span 0.74 to 1.10 ns, so the state matters. A capture flip-flop's other data inputs are tied
so that the captured pin decides the next state, and every other flip-flop starts holding the state that its tied
inputs give.

Arrivals are crossings of the input or output threshold of the Liberty header, and slews are taken between its slew
thresholds and divided by ``slew_derate_from_library``. Every pin must start on the far side of its slew thresholds
and end past them, so a glitch that leaves a pin stuck fails the deck. The clock edge at ``clk`` is time zero. A
cell stage's delay is its output arrival less its input arrival, and a wire stage's is the sink's arrival less the
driver's. A wire stage is near end when its sink's Elmore delay from the driver is under half of the net's largest.

Each path deck also samples the input pin of every cell stage, so that a stage can be simulated again without the
path deck, also from the cache. After the measures, the deck's control block sets a window from the pin's own
crossing and slew and takes the voltage at a fixed count of times in it, 160 in all. The times are densest about
the crossing, where the driven cell switches and where the corners of a ramp fall.

.. list-table:: Samples of a cell stage's input
   :header-rows: 1

   * - part
     - samples
     - from
     - to
   * - lead
     - 16
     - two input slews before the crossing
     - one input slew before it
   * - core
     - 96
     - one input slew before the crossing
     - one input slew after it
   * - trail
     - 16
     - one input slew after the crossing
     - three input slews after it
   * - tail
     - 32
     - three input slews after the crossing
     - three slews of the stage's output after the output's crossing

The times are equally spaced within each part and clipped to the run, where ngspice's six printed digits need the
window to end one step before the stop. The comparisons that clip it are written ``gt`` and ``lt``, because
ngspice takes ``>`` and ``<`` on a control line for redirection. ngspice prints each time and voltage on the deck's
result line, so they are part of the parsed result that the cache keeps, while the deck's raw files are deleted as
usual.

The step ceiling of a path deck is 2.5 times ``[paths] crossing_resolution_ps``, 0.25 ps. Path 1 is simulated
again with the resolution itself as its ceiling, and every arrival of its deck must agree with that reference
within the resolution. A move past it stands on the pending list. The arrivals do not settle steadily as the
ceiling falls. Against the run at 0.1 ps, ceilings of 2, 1, 0.5 and 0.25 ps moved path 1's arrivals by up to 0.12,
0.18, 0.15 and 0.04 ps (``scripts/path_probes.py steps 1 0.1 0.25 0.5 1 2`` at 0ff68ae). The report gives the ngspice time of each deck and of the reference. ngspice
prints six digits, which is 0.01 ps at the arrivals of the datapath, and OpenSTA prints 0.001 ps.

Bounds and checks
-----------------

The whole-path arrival at the capture pin is the gate ``path_arrival``: OpenSTA's must agree with ngspice's within
``[paths] arrival_error_pct`` of ngspice's. A path past it fails the command and CI with every such path named, and
the gate never stands on the pending list. Because the arrival of a path from an input port holds the 0.5 ns input
delay that both sides copy, the delay from the path's start is given too and a path whose delay misses the same
bound is listed.

Stages are listed, not gated. A cell stage or the clock network misses when its delay is off by more than
``[arcs] error_pct`` or ``error_ps``, whichever is larger, or its slew is off by as much from report_dcalc's slew of
the arc. report_checks prints the worst slew over every arc into a pin (0.085541 ns at fa_1 SUM on path 1, where
the arc's own is 0.065428 ns), so that slew is shown beside and not judged. A wire stage misses when its delay is
off by more than ``[findings] wire_error_pct`` of ngspice's. A delay is the difference of two crossings, so a
difference within twice the crossing resolution and OpenSTA's 0.001 ps is no miss. A cell stage whose input slew or
output capacitance in OpenSTA's report lies outside its arc's tables is a miss too. Each listed miss stands on the
pending list by name, and the command fails on a miss that the list does not name or a row whose miss is gone.

The slowest cell stage of the path with the largest error is simulated again in two decks of its own. Each holds
the driver with its tied state, its output net's tree and the sinks, as in the path deck, and the two differ only in
what drives the input pin.

.. list-table:: The stage alone
   :header-rows: 1

   * - input
     - bound on the cell delay and the wire delay to the next path pin, against the path deck
     - pending key when past it
   * - the sampled waveform of the path deck as a PWL source
     - ``[rc_runs] error_pct`` or ``error_ps``, whichever is larger
     - ``retrace_rc:path_stage_alone:CORNER/pathN/pwl``
   * - a ramp of the slew measured in the path deck, also at a clock pin
     - ``[arcs] error_pct`` or ``error_ps``, whichever is larger
     - ``retrace_rc:path_stage_alone:CORNER/pathN/ramp``

The PWL replay checks that the stage can be taken out of its path at all. The ramp is the input that the Liberty
tables assume, so its error shows what that assumption costs the stage. Before the replay runs, the samples must
start before the pin leaves its near slew threshold, end past the far one, and cross the input threshold within
``[paths] crossing_resolution_ps`` of the deck's measured arrival, or the command fails.

Stage attribution
-----------------

Every cell stage that misses, other than one outside its table, is simulated again three times with its driver
alone, each run differing from the one before in one thing. The decks are built as the stage alone is, from the
stage's pins with the ties of its path deck.

.. list-table:: Runs of the driver alone
   :header-rows: 1

   * - run
     - input
     - output load
   * - ramp
     - a ramp of OpenSTA's slew at the input pin
     - one capacitor of OpenSTA's capacitance of the net, the Cap column of report_checks, less a three-state
       driver's own Z by the rule of characterisation, because its extracted netlist already holds it (bus[3]
       falling on path 1: 35.525 fF less 8.698 fF leaves 26.827 fF)
   * - wave
     - the path deck's own input waveform, sampled there
     - the same capacitor
   * - pins
     - the same waveform
     - the net's SPEF capacitances with every resistor shorted, and its other pins as their extracted netlists

OpenSTA's error against the path deck then falls into shares that add up to it.

.. list-table:: Shares of a stage's error
   :header-rows: 1

   * - share
     - difference
     - whose
   * - OpenSTA's tables
     - report_dcalc less the arc's tables at OpenSTA's slew and whole net capacitance
     - OpenSTA's (effective capacitance)
   * - table fit
     - the tables less the ramp run
     - ours
   * - input
     - the ramp run less the wave run
     - OpenSTA's (slew at the pin)
   * - pin capacitance
     - the wave run less the pins run
     - ours (the Liberty's pin capacitances)
   * - net resistance
     - the pins run less the path deck
     - OpenSTA's (load model of the net)

A miss is put down to OpenSTA's load model only when the table fit lies within the arc bound of the ramp run and,
for each of delay and slew that misses, our shares lie within the stage's limit and OpenSTA's alone are past it.
Then it is a finding and its pending row must go. It is put down to our model when the table fit misses or our
shares alone are past the limit, and to both models when neither alone is. Both stay on the pending list, and the
reason of the row gives every share. The first form of the attribution ran only the ramp run and called every
stage inside its table OpenSTA's, which the design review (N1) showed cannot tell our pin capacitances from
OpenSTA's load model.

A test runs the lumped deck of path 1's bus driver beside ebufn_4's own characterisation deck at the same slew, load
and state, and holds the two to ``[rc_runs]``. At a4572b9 they gave 0.214394 and 0.214389 ns of delay and 0.073478
and 0.073517 ns of slew.

The report ``reports/paths_tt.md`` gives the command and commit that made it, each path's arrival from both tools
with its error, each deck's load and ngspice time, the stage table of path 1, the spread of stage errors by kind,
the tied side states, the stage alone, the stage attribution and every miss. Its histograms of delay and slew error
by stage kind are PNG files beside it. The tests hold a path just inside and one just past the bound, two paths with unequal errors in
both orders with the worst named, missing and garbled deck values, and decks through fa_1 A to SUM in both senses.
A test primes a cache with the deck of path 9 and then replays its CLK to Q stage with a pool that fails on any path
deck.

Results at tt
-------------

The ten worst paths at tt (``retrace-rc sta --corner tt`` at 86eb727, the log of the committed STA case) start at the
select ports and at the scan registers. The slowest arrives at 3.062101 ns through a222oi_1, the carry chain, fa_1
SUM and the bus, with 1.835738 ns of slack. Their 70 pins hold 33 wire stages and 27 cell stages, and nothing warns or
violates.

.. list-table:: Worst arrival of the ten paths at tt by calculator
   :header-rows: 1

   * - run
     - worst arrival (ns)
   * - dmp_ceff_elmore
     - 3.062101
   * - dmp_ceff_two_pole
     - 3.062505
   * - arnoldi
     - 2.643052
   * - prima
     - 3.062101
   * - dmp_ceff_elmore with the shipped Liberty
     - 2.867912

Under arnoldi the path from select[0] to the slice 3 register no longer leads the list. Why is for the findings
study, which compares each calculator's stages with ngspice.

ngspice against OpenSTA at tt
-----------------------------

``retrace-rc paths --corner tt --jobs 8 --cache build/paths_fresh_cache`` at 09d4ad6 simulated every deck afresh
(``reports/paths_tt.md``). All ten paths pass the gate. The largest error is +0.75% on path 9, from the slice 2
register to q[2], and the three register paths to the q outputs read 0.72% to 0.75% high in OpenSTA. The paths
from select[0] are within -0.24% and +0.39%, and the scan_enable path within -0.03%.

A deck held 3 to 12 instances, 70 to 252 transistors and 62 to 291 resistors. With eight decks at a time on the
eight cores, a deck took 10 to 172 s of ngspice at the 0.25 ps ceiling and the reference of path 1 took 367 s. The
command took 6.8 minutes of wall time and 18.7 minutes of processor time.

.. list-table:: Stage errors at tt, OpenSTA less ngspice, in ps, over the stages of the ten paths
   :header-rows: 1

   * - kind
     - stages
     - delay, least to greatest
     - slew, least to greatest
   * - a222oi_1 A2->Y
     - 5
     - -2.27 to +4.98
     - -25.32 to -1.38
   * - ebufn_4 A->Z
     - 4
     - +7.71 to +18.57
     - -27.64 to -2.77
   * - fa_1 A->COUT, A->SUM, CIN->COUT, CIN->SUM
     - 14
     - -16.19 to +3.41
     - -2.13 to +0.80
   * - sdfxtp_1 CLK->Q
     - 4
     - +0.91 to +3.28
     - -11.27 to +15.80
   * - clock network
     - 4
     - -0.04 to +0.42
     - -0.82 to -0.44
   * - wire, near and far end
     - 33
     - -0.44 to +0.37
     - -46.80 to +25.97

Seven stages miss their bound. OpenSTA's ebufn_4 A to Z is 7.7 to 18.6 ps slower
than ngspice on all four bus stages, and report_dcalc's CLK to Q slew is about 15 ps above ngspice's on the three
register paths to an output. The wire slews follow their drivers' slews, and report_checks carries the worst slew
over every arc into a pin onto the wire after it (+20.9 ps after fa_1 SUM on path 1).

``retrace-rc paths --corner tt --jobs 2 --cache build/cache_h2`` at b219e70 simulated every deck afresh with the
stage inputs sampled. Every delay and slew of the 64 stages was the same to the last printed digit as in a fresh
run at 1b0586f, before the sampling, because the samples are taken after the transient. The run took 3.3
minutes of wall time and 6.1 minutes of processor time, against 3.3 and 6.0 before. The slowest stage of path 9,
CLK to Q, was simulated alone in both ways.

.. list-table:: The stage alone at tt, path 9, sdfxtp_1 CLK to Q (path deck 0.381956 ns)
   :header-rows: 1

   * - input at CLK
     - alone (ns)
     - error (ps)
     - allowed (ps)
   * - sampled waveform, 160 points as PWL
     - 0.381950
     - -0.006
     - 1.91 (``[rc_runs]``)
   * - ramp of the measured 0.0348 ns slew
     - 0.377710
     - -4.25
     - 19.10 (``[arcs]``)

Both pass, and the ramp's -4.25 ps is what the ramp input costs this stage. The sampled CLK dips to -0.066 V about
48 ps before its crossing, which a ramp from 0 V does not. ``scripts/path_probes.py stage 1 N`` at b219e70 replayed
the five cell stages of path 1 the same way. The PWL replay was within 0.06 ps of the path deck on each of them,
while the ramp gave +0.07 ps through a222oi_1 A2 to Y, whose input is the port's own ramp, -0.61 ps through ebufn_4,
-1.88 ps through fa_1 A to COUT and -6.64 ps through fa_1 CIN to COUT and CIN to SUM.

``retrace-rc paths --corner tt --jobs 8 --cache build/cache_fresh`` at 7caa9c8 took the seven cell stage misses
apart. In every one the tables meet the ramp run within 0.74 ps of delay and 0.14 ps of slew. Only path 4's slew is
OpenSTA's alone, where its tables give -21.29 ps of the -28.31 ps on bus[0], the net with 89 fF, because its
effective capacitance lowers the slew. The sdfxtp_1 slews are ours. Their pin capacitance share is +14.1 ps, so the
Liberty capacitances of the pins on q[0] to q[2] load the register more than those pins' transistors do. On the bus
stages, OpenSTA's input slew (the worst over every arc into fa_1 SUM) takes +7.5 to +7.9 ps and our pin
capacitance, the disabled driver's Z, +7.1 to +9.4 ps, so paths 3 and 5 are ours and path 1 both models'.

.. list-table:: Stage attribution at tt, shares of OpenSTA's error against the path deck in ps
   :header-rows: 1

   * - stage
     - figure, error
     - OpenSTA's tables, table fit, input, pin capacitance, net resistance
     - verdict
   * - path 1, ebufn_4 A to Z onto bus[3]
     - delay +13.77, slew -4.39
     - delay -1.58, -0.56, +7.77, +7.06, +1.08; slew -1.63, +0.07, -0.20, -3.00, +0.37
     - both models
   * - path 3, ebufn_4 A to Z onto bus[2]
     - delay +15.96, slew -3.80
     - delay -0.34, -0.73, +7.49, +9.43, +0.11; slew -0.28, -0.03, -0.21, -3.82, +0.55
     - our model
   * - path 4, ebufn_4 A to Z onto bus[0]
     - slew -28.31
     - -21.29, +0.10, -0.49, -2.45, -4.18
     - OpenSTA's load model
   * - path 5, ebufn_4 A to Z onto bus[1]
     - delay +16.38, slew -3.96
     - delay -0.14, -0.74, +7.91, +9.32, +0.03; slew -0.12, -0.03, -0.21, -3.77, +0.17
     - our model
   * - path 7, sdfxtp_1 CLK to Q onto q[0]
     - slew +13.41
     - -0.51, +0.12, +0.00, +14.11, -0.32
     - our model
   * - path 8, sdfxtp_1 CLK to Q onto q[1]
     - slew +13.36
     - -0.53, +0.13, +0.00, +14.10, -0.34
     - our model
   * - path 9, sdfxtp_1 CLK to Q onto q[2]
     - slew +13.81
     - -0.26, +0.14, +0.00, +14.09, -0.16
     - our model
