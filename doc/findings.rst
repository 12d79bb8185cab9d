Findings on OpenSTA
===================

``retrace-rc findings --corner tt`` answers whether OpenSTA's wire delays on sky130_fd_sc_hd can be trusted. It
takes ngspice's figures from the decks of the path correlation, which hold every path net's whole tree with its
real driver and every sink, and runs OpenSTA again on the same netlist, SDC and SPEF with each delay calculator and
with the kit's shipped Liberty. The path decks come from the simulation cache when ``retrace-rc paths`` has run, so
the command adds only the OpenSTA runs, one small deck and the tree search. It writes
``reports/findings_CORNER.md`` and keeps the OpenSTA logs in ``build/findings/CORNER/``.

Sinks
-----

Each path deck has a probe at every sink of every path net, the path's own sink too: each input pin of an
instance and each output port. Another three-state driver of a bus is a driver, not a sink. A sink probe is
measured and checked as a path pin is, so a sink that does not make its whole edge stops the command. The probes
add measures only, so the path results did not move when they were added (``retrace-rc paths --corner tt`` at
46cf7cb gave the arrivals of the committed report to the last digit), and the decks' cache keys changed once.

A sink that several paths reach keeps the figures of the first path deck that holds it. Its ngspice wire delay
runs from the active driver's crossing to its own. The moments of the sink come from the SPEF tree rooted at the
active driver, with every other pin's capacitance of the net's edge at its node (the library's
``rise_capacitance`` or ``fall_capacitance``, and the SDC load at an output port), because that is the tree that
OpenSTA loads. A sink is at the near end when its Elmore delay is under half of the largest of every pin of the net
but the active driver, the other drivers of a bus too. The path report names its wire stages by the same rule.

OpenSTA side
------------

``retrace_rc/paths/sinks.tcl`` prints, for each driver, ``report_edges -from DRIVER -to SINK -digits 9`` and
``report_slews -digits 9`` of the driver and each sink. We take the max of each min:max pair, because the paths are
setup paths. The reader fails on a missing stage, a warning, a line it cannot parse and a sink it was asked for and
did not find.

.. list-table:: Runs
   :header-rows: 1

   * - column
     - library
     - calculator
   * - dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, prima
     - the working library
     - as named
   * - shipped
     - the kit's Liberty of the corner
     - dmp_ceff_elmore

Wire findings
-------------

A sink is listed when OpenSTA's wire delay differs from ngspice's by more than ``[findings] wire_error_pct`` of
ngspice's delay. A difference within 0.201 ps, two crossings at the ``[paths] crossing_resolution_ps`` of
0.1 ps and OpenSTA's last digit, is counted as unresolved and never listed, whatever its share of a sub-picosecond
wire. Findings are not failures. The report gives the counts per run, the largest resolved error at the near and
the far end, a histogram of the resolved errors, and every listed sink with its D2M and Elmore delays.

Metric scores
-------------

At the sinks whose ngspice wire delay is above the same resolution, each metric is divided by the wire delay of
ngspice and of each OpenSTA run and summarised by position as the mean, least and greatest ratio.

.. list-table:: Metrics
   :header-rows: 1

   * - metric
     - definition
   * - Elmore, scaled Elmore, D2M, DM1, DM2
     - the step metrics of the two-moment (D2M) paper, sections 3 and 4.1
   * - ramp D2M
     - D2M of the ramp moments (section 3, equation (13)) less half the ramp, with a ramp of OpenSTA's slew at the
       driver, the run's own for an OpenSTA column and the dmp_ceff_elmore run's for the ngspice column
   * - single-pole slew
     - the time of the single-pole response between the library's slew thresholds, over the slew derate, composed
       with the column's driver slew by root sum of squares, against the column's sink slew

A metric that cannot be formed at a sink is counted there and never dropped: DM1 where ``4 m2 < 3 m1^2`` and a
ramp D2M at or below zero. Note that the ramp D2M tends to ``(sqrt(6)/4 ln 2 - 1/2)`` of the ramp, below zero, when
the ramp is long beside the wire, and the report gives the span of the driver's ramp over the Elmore delay at the
sinks. The slew is composed rather than taken apart, because OpenSTA adds a wire's slew to the driver's linearly
and a difference of two nearly equal slews is below the resolution.

The report also holds the search of the moment gate's random trees for D2M over Elmore beside the paper's 0.8003
conjecture, which the wire notes describe. The shrink gives the fewest nodes it reaches, which need not be the
fewest there are, and the report adds a line of two sections that passes 0.8003.

Stage attribution
-----------------

Every cell stage that misses in the path correlation is simulated again with its driver alone, on a lumped load
and then on the net's extracted pins, and its error against the path deck is split into OpenSTA's shares and ours,
which the path notes describe. The report repeats the tables of the path report.

Kit against models
------------------

signoff's reference check writes ``build/signoff/retrace/models/reference.CORNER.csv``, an entry of our release
library beside the kit's shipped table at the same point. The command first checks that signoff's report names the
SHA-256 of the present release library, so the CSV is made from the library that the findings see, and then gives
the median error by cell and by pull-up (a rising output) and pull-down (a falling output) half, with constraints
apart, and the ten largest errors, ranked by their difference in arc bounds (5% of the kit's figure or 2 ps,
whichever is larger) so that a constraint near zero does not lead by its ratio alone. The error is ours less the
kit's over the kit's magnitude, as signoff forms its kit median. Our median of the CSV must contain signoff's figure within the range that the CSV's printed digits
allow, or the command fails.

Checks
------

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
   * - OpenSTA's wire delay
     - from a cell driver, dmp_ceff_elmore's wire delay is the Elmore delay of our tree, and from an input port ln 2
       of it; the report gives the largest difference, and a test checks one sink by hand
   * - a sink probe
     - the slowest sink off the paths driven by a cell stage is simulated again in a deck of that stage and net
       alone, driven by the path deck's input waveform, and must agree within ``[rc_runs]``, or the command fails
   * - the lumped-load attribution run
     - the characterisation bench at the same point (the path notes); the shares must add up to OpenSTA's error
   * - the kit median
     - signoff's own figure, as above
