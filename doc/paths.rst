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
or input port to a sink. ``--report`` writes the paths and the count of stages by kind to ``reports/paths_tt.md``.

Two figures are checked against hand calculations in the tests. The delay of a stage is the difference of two
arrivals. The wire delay of first_n[0], a two-pin net stretched to 324 um from a222oi_1 Y to fa_1 A, is the
Elmore delay of its SPEF chain with the sink's rise capacitance, summed by hand, within 20%.

Results at tt
-------------

The ten worst paths at tt (``retrace-rc sta --corner tt --report reports/paths_tt.md`` at 86eb727) start at the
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
