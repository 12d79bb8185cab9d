Design review
=============

Each row below is one finding of the design review of the plan. It gives the case that failed, its severity,
the fix the architecture now carries and the test or run that covers it. Where the part that covers a finding is
not built yet, the row names its entry in ``signoff/pending``, which CI prints on every run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covering test or run
   * - R1
     - A path from f1/Q through m/A0, fa/SUM and eb/Z to f2/D cannot be rebuilt as a deck. The JSON form of
       ``report_checks`` carries no edges or arcs, and ``report_dcalc`` prints four arcs for fa_1 A to SUM (0.183 to
       0.529 ns), so Q's start value, the side state and the dcalc row are unknown.
     - high
     - The full text report is parsed at ``-digits 6``. Each pin's edge is read from its ``^`` or ``v`` mark and the
       dcalc row is chosen by arc and edges. A pin whose edge cannot be read stops the step.
     - pending ``retrace_rc:sta``
   * - R2
     - A single RC section of 10 kOhm and 10 fF, driven by a ramp as long as its time constant, has a ramp D2M of
       70.8 ps. Leaving out ``-T/2`` gives 3.7 ps and ``m2/m1`` gives a negative or NaN value. Nothing gates the ramp
       D2M and the 0.9803 bound accepts low or NaN values, so two of the three planted faults would go unseen.
     - high
     - A gated check compares every metric with its hand-derived value, two-sided to 1e-9, on one section and on a
       two-section line of unequal R and C, for step and ramp. A negative, zero or non-finite metric raises, and
       each planted fault names this check (the architecture, section Wire metrics).
     - The closed-form gate of ``retrace-rc wires`` in CI, and the sign-off tool's ``faults`` check (``signoff run
       signoff/retrace.toml``, ``[[fault]]`` entries ``ramp_first_moment`` and ``d2m_ratio``), which plants each
       patch in a copy of the project and requires the closed-form check to print FAIL. The value-level tests in
       ``tests/test_wires_closed_forms.py`` hold the single section's ramp D2M to its hand value of 70.8 ps, find the
       ramp moment without ``-T/2`` missed at n1 on a computed 3.7 ps and not on an exception, report a D2M of
       ``ln 2 m2/m1`` at n1 with its negative computed value, and fail an Elmore delay off by twice the bound in
       either direction while half the bound passes.
   * - R3
     - A 20 um met1 net has an Elmore delay near 0.2 ps, but OpenSTA prints arrivals in 1 ps steps in JSON and 10 ps
       in ``report_dcalc``. Almost every short net would then be listed as a finding with an error of 100% to 400%.
     - medium
     - Every report is printed with ``-digits 6`` and path decks resolve crossings to 0.1 ps. The findings report
       gives both resolutions and counts smaller differences as unresolved.
     - pending ``retrace_rc:findings``
   * - R4
     - An a222oi_1 driving 1,500 um of met1 (127 fF) sees 1.9 times its largest table load and a 2.1 to 2.8 ns slew,
       beyond the 1.5 ns index. OpenSTA extrapolates without a warning, and the path gate would judge the
       extrapolation.
     - medium
     - Stretched nets are bounded by the driver's ``max_capacitance`` and a 1.5 ns far-end slew, and our Liberty
       writes both limits. The STA step fails on any ``report_check_types`` violation, and a stage outside its
       table is listed as a miss.
     - pending ``retrace_rc:routes``
   * - R5
     - A bus bit is driven by two ebufn_4 cells placed 5 um and 300 um from the D pin. A tree rooted at the near
       driver puts the pin at the near end with 0.05 ps, while the path through the far driver sees about 5 ps.
     - medium
     - Nets are stored unrooted and are rooted at the active driver of each path. The other drivers become loads
       of their off-state Z capacitance.
     - pending ``retrace_rc:routes``
   * - R6
     - With one deck for each arc, state and slew plus the centres, a222oi_1 alone took 702 decks and 32 min on
       2 cores, while the CI sample has 5 min.
     - high
     - Each stage of a cell (limits, the max_capacitance search, and each refinement round) is cut into decks of
       about 30 s of estimated ngspice time, so the models and netlist are loaded once a deck. The ``.control`` block has
       no loop but one group a point. In each group ``alter`` lines set every input source and output load, one
       ``tran`` runs, the point's ``meas`` lines and an ``echo`` of their values follow, and ``destroy all`` drops
       the vectors (the architecture, section Simulation jobs and cache).
     - ``tests/test_characterize.py`` (a stage cut just at and just past the target), and the decks, transients
       and wall time per cell in ``reports/characterisation_tt.md``
   * - R7
     - Counted again, the plan came to 56 CPU-min instead of 40. The 12 constraint searches of sdfxtp_1 alone need
       1,080 runs at 1.8 s each.
     - high
     - Each bisection runs inside one deck, and its transients simulate only the capture window from a start that
       is set once a search (see X1). The budgets were recomputed, and the CI sample is chosen by measured cost.
     - pending ``retrace:liberty:sky130_fd_sc_hd__sdfxtp_1/tt/present`` (runs and wall time per constraint
       search)
   * - R8
     - Every path deck carried all flops on the clock net. With 24 flops a deck took 22 s to load and 77 s to run
       at 1 ps steps.
     - high
     - Only the launch and capture flops are extracted netlists. Every other CLK pin is a capacitor of its
       characterised pin capacitance.
     - pending ``retrace_rc:paths`` (load and run time per deck)
   * - R9
     - With the counts corrected, CI took at least 53 min before Yosys, STA and the fault copies, and it had no pi
       playback although the requirements ask for one.
     - medium
     - CI plays back a fixed sample of nets in one deck and is held to 45 min on 2 cores. signoff time is measured
       in the first issue, and each stage's time is printed (the architecture, section Budgets).
     - stage times printed by ``.ci/run``, read at each review
   * - R10
     - On the failing side of a setup bisection Q does not switch. ngspice prints ``Error: measure ... out of
       interval`` and still exits with 0, and raising on every Error line would have stopped every constraint
       search.
     - high
     - Each deck lists the measures that may fail, and such a failure marks the point as failing. Any other Error
       line still raises.
     - ``tests/test_measure.py`` and ``tests/test_pool.py``
   * - R11
     - With TE_B high and 10 fF on Z, ebufn_4 leaves Z at 1.345 V (A=1) or 0.448 V (A=0). Both are already past
       0.9 V, so the enable measure finds no crossing.
     - high
     - Z is held at the opposite rail through a switch that opens before the TE_B edge.
     - pending ``retrace:liberty:sky130_fd_sc_hd__ebufn_4/tt/present``
   * - R12
     - The first Magic recipe of the plan, run on inv_1, exits with 0 and writes a netlist with no ``.subckt`` and
       no resistor. The only sign in the log is "Couldn't find def".
     - medium
     - The C and RC recipes are those tested in the architecture, section Extraction. A post-check fails on a
       missing subcircuit, pin or pin capacitor, on a ``Couldn't`` or ``Error`` line in the log, and for RC on a
       missing ``.res.ext`` or pin resistor.
     - ``tests/test_extract.py``
   * - R13
     - A kit update that changed only ``continuous/models_fet.spice``, two levels below the ``.lib`` file named in
       the deck, did not change the cache key.
     - medium
     - The key hashes every file reached through ``.include`` and ``.lib``, recursively, together with the
       ``.spiceinit`` text, the ngspice version and the parser version. Entries are written atomically.
     - ``tests/test_cache.py``
   * - R14
     - Under the default step ceiling of ngspice (a fiftieth of the run), the 50% crossing of an RC line was 4.7%
       from the exact response. A ceiling of a thousandth brought it to 0.15%.
     - medium
     - RC-only decks cap the time step at a thousandth of the run length. Building it showed that this alone
       leaves node 1 of a 10-segment line 1.2% late, because a near-end crossing of a few picoseconds falls
       between time points of a nanosecond run. Each RC deck therefore adds a 0 V source whose corners, a factor
       of 1.05 apart, put time points where the early crossings are.
     - ``tests/test_wires_rc_runs.py``: the deck's step ceiling is checked against the bound in its text, a deck at
       a fiftieth of the run without the extra time points misses on a value, and a line of 1 kOhm, 1 fF then
       20 kOhm, 20 fF misses at a thousandth without them. With the extra time points a fiftieth still passes on
       values, so the RC-run gate of ``retrace-rc wires`` does not cover the ceiling itself.
   * - R15
     - At tt the RC extraction gave kit medians of 15.8%, 21.1% and 3.6% for inv_1, nand2_1 and clkbuf_8, against
       8.6%, 9.1% and 5.5% from the C extraction. A library built from RC would miss the 10% median.
     - high
     - The signed library is characterised from the C extraction for every cell, and the RC extraction becomes a
       study of the shift per arc and per path. The median stays marginal because the pull-up of the combined
       models is about 30% weaker than the kit's rise tables imply. It is reported as measured, and a corner that
       misses is left out and listed.
     - signoff's ``reference`` check at tt in CI, and the medians in ``reports/characterisation_tt.md``

Second review
-------------

A second reading of the plan against the requirements gave four cases. Nothing was simulated for them, so each was
checked here by the shortest means at hand. Parts that are not built yet carry the rule in their pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - case
     - failing case
     - status
     - fix
     - covering test or pending row
   * - 1
     - The datapath instantiates six cells by name. If tt misses its kit median, or one fa_1 table is still out
       after three rounds, the release library lacks the corner or the cell. OpenSTA then cannot link, and the path
       gate, which may not be pending, can never run.
     - fixed
     - ``retrace-rc merge`` writes two libraries from the same fragments. The release library holds only passing
       cells, and the working library ``build/work/CORNER/retrace_CORNER_work.lib`` holds every characterised cell
       and prints the misses it carries. Timing and correlation use the working library.
     - ``tests/test_merge.py`` (a miss is left out of the release library and kept in the working one), pending
       ``retrace_rc:paths``
   * - 2
     - signoff checks setup and hold only roughly, and the plan's unseen-point check is run only for cells in the
       CI sample. A committed sdfxtp_1 setup table at ss that is 15% wrong would pass CI.
     - not built yet
     - CI simulates fixed off-grid points of every committed constraint table, and the gate is on the list of
       accuracy checks that may never be pending (``constraints_unseen``).
     - pending ``retrace_rc:constraints``, ``tests/test_pending.py``
   * - 3
     - The metrics are scored only against ngspice on random lines, and against OpenSTA only where the two tools
       differ by more than 10%. If every design net agrees within 9%, the release scores no metric against
       OpenSTA.
     - not built yet
     - A study gives each metric's ratio to the OpenSTA and to the ngspice wire delay at every sink of every
       correlated design net.
     - pending ``retrace_rc:metric_scores``
   * - 4
     - A 10-segment line with R = C = 1 has a far-end Elmore delay of 55, so the slowest ramp is T = 550. The ramp
       D2M less T/2 is -31.7 at the first node and negative at nodes 1 to 5, so a rule that raises on a negative
       metric stops the ramp study on valid input.
     - fixed
     - Only non-finite values or invalid moments raise for the ramp D2M. A negative value is counted as a failure
       of the metric at that node and kept in the statistics; the ramp study of ``reports/wires.md`` has a
       failures column.
     - ``tests/test_wires_metrics.py`` (this line, -31.7 at node 1, negative exactly at nodes 1 to 5)

Review of the changed plan
--------------------------

The plan with the second review's rules and the characterisation as built (the method notes
in Characterisation) was given, with the requirements of the first issue and of the second review, to a
reviewer who had no part in it. It reported six faults, each with a case worked through.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - C1
     - One fa_1 table misses after three rounds, so fa_1 is in the working library but not in the release one. The
       datapath instantiates fa_1, and Yosys's ``hierarchy -check`` against the release library stops, so the path
       gate is again never reached.
     - high
     - The datapath's Yosys script reads the working library. mapcheck and signoff keep the release library.
     - pending ``retrace_rc:designs:datapath``
   * - C2
     - a222oi_1 has 54 arc and state pairs, so its start grid is one deck of 4,590 transients. At 0.40 s a transient
       that is about 31 minutes on one core, and more cores do not help.
     - high
     - A stage is cut into decks of about 30 s of estimated ngspice time, a cost that follows the transients'
       step counts and the cell's devices and not the number of workers, and every cell's decks of a stage are
       queued together, dearest first. a222oi_1 then ran 147 decks, 8,478 transients and 4,358 s of ngspice time,
       and the six-cell run kept 6 workers 97% busy (the characterisation report at tt).
     - ``tests/test_characterize.py`` (a stage cut just at and just past the target, the same decks whatever the
       pool), ``tests/test_pool.py`` (dearest deck first, in any order given), and the run figures in
       ``reports/characterisation_tt.md``
   * - C3
     - a222oi_1 A1 to Y falling, at 1.2 ns and 5 fF: the state with the slowest delay gives 307.4 ps and 252.2 ps,
       another state gives 274.7 ps and 288.4 ps. Taking each table's maximum writes 307.4 ps with 288.4 ps, a pair
       no state has, so a path deck tied to either state shows a 12 to 14% stage error of our own making.
     - medium
     - At each point and output edge the state with the slower delay is taken, with its own transition.
     - ``tests/test_characterize.py`` (two states, one slower in delay and one in transition, in both orders)
   * - C4
     - The gates that may never be pending were named only in the reasons of rows for unbuilt parts, which the
       pending check does not read. Flip-flops merged before their unseen-point check would pass CI on signoff's
       rough constraint check alone.
     - medium
     - Rows of unbuilt parts describe only the part. The constraint work adds a CI failure for any committed
       fragment with a constraint group whose gate stage did not run.
     - pending ``retrace_rc:constraints``
   * - C5
     - A 10 um met1 net into inv_1 has an Elmore delay of 0.078 ps while path decks resolve 0.1 ps, so its metric
       ratio is infinite or 0.78, and such nets would dominate the averages.
     - low
     - A sink is scored only when its wire delay is well above the resolution of both sides, and the rest are
       counted as unresolved.
     - pending ``retrace_rc:metric_scores``
   * - C6
     - A verdict flipped from miss to pass when the stimulus changed, and no row followed it either way, so signoff
       would fail on a missing row or on a row under which nothing fails.
     - low
     - ``retrace-rc merge`` compares the committed verdicts with ``signoff/pending`` and fails on a mismatch.
     - ``tests/test_pending.py``


Review of the wire metrics
--------------------------

The wire-metric part as built (the method notes in Wire metrics) was given, with the requirements of its issue
and case 4 of the second review, to a reviewer who had no part in it. It reported four faults.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - W1
     - The planted D2M fault took the square root of ``m2/m1``, which is negative for every node, so the check
       failed on an exception and never compared a value. With the comparison switched off it still failed.
     - medium
     - The fault writes ``ln 2 m2/(-m1)``, finite and positive, which equals D2M on one RC section and misses on
       the two-section line (n1 22.10 ps against 17.22 ps).
     - The sign-off tool's ``faults`` check (``signoff run signoff/retrace.toml``, ``[[fault]]`` entries
       ``ramp_first_moment`` and ``d2m_ratio``), which requires each patched copy to fail the closed-form check
       but does not say on what. That a wrong formula misses on a value is shown in
       ``tests/test_wires_closed_forms.py``: the ramp moment without ``-T/2`` misses at n1 on a computed 3.7 ps, and
       a D2M of ``ln 2 m2/m1`` is reported at n1 with its negative computed value. The patch's own form,
       ``ln 2 m2/(-m1)``, has no value-level test.
   * - W2
     - A step deck used a ramp of a ten-thousandth of the run. Line 62 of the paper repeat has a node-1 step delay
       of 6.813 ps but 8.085 ps at the deck's 15.96 ps ramp, so the step metrics were divided by a delay 18.7% late.
     - medium
     - A step tree is simulated with a ramp of at most 1% of the least exact step delay of its nodes.
     - ``tests/test_wires_rc_runs.py`` (every node of the seeded lines within 0.1% of its exact step delay)
   * - W3
     - Each line's ramp is a multiple of its own Elmore delay and trees shared a deck only at equal ramps, so the ramp
       study wrote one deck a line (300 decks), where the issue asks for a few.
     - medium
     - Every tree in a deck has its own source on its root, and trees are grouped by their largest delay only.
     - ``tests/test_wires_rc_runs.py`` (the seeded lines at ten times their Elmore delay fit in a few decks)
   * - W4
     - With the extra time points in a deck, a step ceiling of a fiftieth of the run passes every value, so the
       RC-run gate does not cover R14 as the table first claimed.
     - low
     - R14's cover is the text check of the step ceiling, and the row says so.
     - ``tests/test_wires_rc_runs.py`` (a deck with a ceiling of a fiftieth fails the text check)


Review of the changes after the first cells
-------------------------------------------

This review read the plan's changes in five places: corners that miss the kit median, the cut of decks to a fixed
cost target, two of our own checks (pin capacitance by a second method and ``max_capacitance`` simulated again at
its limit) and the notes of the wire studies. It gave five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - F1
     - The ss and ff corners stand in ``signoff/retrace.toml`` without a ``lib``, so the sign-off tool never reads
       their libraries. No kit median and no reference CSV exist for them, and the working libraries that feed STA
       at those corners are never compared with ngspice.
     - high
     - A second configuration, ``signoff/corners.toml``, names the working libraries of ss and ff and is built in
       the corners step. ``make libs`` runs it whole for the medians and CSVs, and CI runs it with
       ``--only liberty,logic,arcs``, which must pass (the architecture, section Sign-off and CI).
     - pending ``retrace:liberty:ss/present`` and ``retrace:liberty:ff/present``
   * - F2
     - If a stage were cut into as many decks as there are workers, the text and cache key of every deck would
       follow ``--jobs``. A run at ``--jobs 4`` after one at ``--jobs 8``, or a Dask cluster of another size on a
       shared cache, would then find no cached deck.
     - medium
     - Each stage is cut into decks of a fixed target cost (transients weighted by their simulated time, plus the
       model load) that does not depend on the worker count. The decks of all cells are queued together, longest
       first.
     - ``tests/test_characterize.py`` (a stage cut just at and just past the target, the same decks whatever the
       pool) and ``tests/test_pool.py`` (dearest deck first)
   * - F3
     - The second method of pin capacitance covered one input of each cell, so the Z pin of ebufn_4, a three-state
       output whose capacitance is measured with the driver off, was never checked. Rise and fall were compared
       only together.
     - medium
     - Rise and fall are compared apart, each held to ``[pin_capacitance] second_method_pct``. Three-state output
       pins are included and measured with the driver off.
     - ``tests/test_checks.py`` (rise and fall compared apart, and the Z pin of ebufn_4 swung with TE_B high at
       each level of A), and the own-checks stage of CI, whose sample holds ebufn_4
   * - F4
     - A study that raised on a negative ramp D2M would stop on valid lines. On ten sections of R = C = 1 with a
       ramp of 550, ten times the far-end Elmore delay, the ramp D2M is -31.7 at node 1 and negative at nodes 1
       to 5.
     - high
     - None needed. Since case 4 of the second review a negative ramp D2M does not raise, and the studies count
       it as a failure of the metric at that node.
     - ``tests/test_wires_metrics.py`` (``test_ramp_d2m_goes_negative_near_the_source``: no exception, -31.7 at
       node 1, negative exactly at nodes 1 to 5), and the count in ``tests/test_wires_studies.py``
       (``test_ramp_study_counts_negative_ramp_d2m_as_failures_and_keeps_them``)
   * - F5
     - Simulating ``max_capacitance`` again with the same deck writer and ``meas`` lines would repeat any fault of
       those lines, so it proves little. A bound on both sides of ``max_transition`` would also accept a last
       table load whose transition lies past ``max_transition``, outside the slew axis.
     - low
     - Each output is simulated at its written limit, an interpolated load and so a new deck. The transition is
       read from the written waveform by our own reader and must lie in a band on one side of the limit, from
       ``max_transition`` less ``[max_capacitance] transition_pct`` up to ``max_transition``.
     - ``tests/test_checks.py``


Review of the three-state arcs and the own checks
-------------------------------------------------

The method notes as built after the combinational cells and ebufn_4 (the max_capacitance search, the cut of decks,
the own checks with their pending rows, the three-state arcs and the CI sample) were given, with the requirements of
the repair issue and of the combinational-cells issue, to a reviewer who had no part in them. It worked cases on the
committed fragments, OpenSTA and a few ngspice runs, and reported eight faults.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - G1
     - ebufn_4's Z tables were simulated with the load outside the pin, and the fragment also writes Z's capacitance
       with the driver off (9.754 fF), which OpenSTA adds to the net. With ebufn_4 driving one inv_1, OpenSTA took
       12.18 fF and gave 169.4 ps where the table at the real 2.42 fF gives 127.6 ps, 33% slow.
     - high
     - The load axis of a three-state output and its ``max_capacitance`` are the net's whole capacitance, and each
       point is simulated with the axis value less Z's own capacitance. The own max_capacitance check subtracts it
       too.
     - ``tests/test_three_state.py`` (a grid point of each arc is loaded with the axis less the own capacitance,
       and the axis starts above it), ``tests/test_checks.py`` (the limit deck of Z is loaded the same way)
   * - G2
     - At small loads the disable delay follows the 10 kOhm resistor, not the driver: at 10 ps and 0.5 fF it is
       207.2 and 170.7 ps at 10 kOhm and 383.9 and 353.8 ps at 20 kOhm, because the charge behind the output
       transistor that stays on drains through the resistor. This is why the disable arc misses.
     - high
     - Fixed. Z is held at half the swing through the closed hold switch for the whole point, so the source takes
       what the driver gives and the load drops out, and the delay runs to the driver's current falling to 10%.
       The tables are written over the TE_B slew alone. In ``retrace-rc characterize --corner tt --jobs 6`` at
       34e8dcd the disable arc passed after two rounds with 11 slews (124 ps and -103 ps at 1.5 ns), where the
       resistor's definition had missed after three rounds on 19 by 20 points.
     - ``tests/test_three_state.py`` (a buffer whose driver turns off along the TE_B ramp against the closed forms
       of both edges, a load a hundred times larger that moves nothing, a driver that never turns off failing its
       point), and that run
   * - G3
     - An own-check row was keyed by cell and pin, so the row of ebufn_4 A (a fall miss of -10.03%) would have
       excused a rise capacitance written at twice its value, and one row of Z would have excused both checks.
     - medium
     - Rows name the check and, for pin capacitance, the edge: ``retrace_rc:pin_capacitance:CELL/PIN/EDGE`` and
       ``retrace_rc:max_capacitance:CELL/PIN``.
     - ``tests/test_pending.py`` (a row of one edge does not cover the other, in both orders; the two checks of one
       pin are listed apart, in both orders)
   * - G4
     - The disable arc has no transition tables, and OpenSTA warns ``missing rise_transition`` and
       ``missing fall_transition`` on the working library. signoff's liberty check would fail once ebufn_4 enters
       the release library.
     - medium
     - Fixed. A disabled output is not driven, so the disable arc carries rise_transition and fall_transition as
       scalar zeros, and OpenSTA reads the working library, the mapped test designs and their SPEF with no warning.
     - ``tests/test_liberty.py`` (the disable arc's four groups and the scalar zeros),
       ``tests/test_design_annotation.py`` (OpenSTA reads library, netlist and SPEF with no warning)
   * - G5
     - The CI sample of inv_1, nand2_1, clkbuf_8 and ebufn_4 measured 908 s of ngspice time, past the plan's
       budget of 14 min of CPU for the sample.
     - medium
     - The sample is inv_1 and ebufn_4. After G1 ebufn_4 measured 1,083 s, mostly its disable grid (G2). With the
       disable held at half the swing it took 192 s and inv_1 29 s (at 59add09), well inside the plan's share.
     - ``signoff/retrace.toml`` (the sample and its cost), the stage times of the clean-clone CI run
   * - G6
     - The own max_capacitance check of Z runs A to Z only, while the enable rise set the limit (1.4613 ns against
       1.4461 ns at 263.39 fF), so a wrong enable transition would pass.
     - medium
     - Fixed. The check also runs the enable edge of each level: the driver sets Z to the other level and lets go,
       the data input changes while Z holds on its load, and TE_B falls at its max_transition. At tt the enable rise
       is now the worst, 1.4599 ns within 1.425 to 1.5 ns.
     - ``tests/test_checks.py`` (the enable points of each level, their TE_B and A sources and the window read;
       on a behavioural buffer whose enable pull-up is slower than its A to Z pull-up, a load inside the band through
       A to Z misses on the enable edge, and the worst transition at the limit is the enable edge's)
   * - G7
     - Swapping Z's written rise and fall capacitance (9.754 and 9.015 fF) passes the second method, at +7.65% and
       -9.76%.
     - low
     - Fixed. The second method's rise less fall must also agree with the written pair's within
       ``[pin_capacitance] second_method_pct`` of the written mean. The swapped pair of Z is 19.5% off, the pair
       as written 1.7%. Four pins that already miss on their fall edge miss this too, and each has its own row.
     - ``tests/test_checks.py`` (the swapped and written pairs of Z, the bound just either side, and a written pair
       that is not positive), ``tests/test_cli.py`` (a split miss needs its own row)
   * - G8
     - Row R6 still described decks of at most 400 transients.
     - low
     - R6 now describes the cut at a fixed estimated cost.
     - this document



Review of the constraint refinement
-----------------------------------

The first flip-flop run missed on constraint tables after three rounds of halving from the 3 by 3 start. The change
that cuts a failing cell into several parts was given, with the requirements of the flip-flop issue, to a reviewer
who had no part in it. It worked cases on the measured dfxtp_1 tables and on made-up tables, and reported nine
faults. The refinement as built is described under Flip-flops, Constraint searches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - H1
     - The verdict looked at centres only. In the first round's cell of CLK and data slew 122 ps to 1.5 ns of the
       dfxtp_1 setup fall table, the centre missed by +2.0 ps against 7.52 ps and passed, while the midpoint of one
       edge was 31 ps off, because the clock and data bends cancel at the centre.
     - high
     - A cell also fails when the second difference along an axis puts the error at the middle of its edge past
       the limit, and that axis is cut. The held-out check stays the gate.
     - ``tests/test_grid.py`` (an exact centre between opposite bends fails, and the edge estimate just either side
       of the limit)
   * - H2
     - A search over the whole range resolves 0.5 to 2 ps, as coarse as the 1 ps refine limit near zero values,
       so noise alone failed about one centre in ten in the reviewer's count, and the cuts would not settle.
     - high
     - After the first round every search starts in a window of 256 ps about the predicted value (0.25 ps in ten
       steps), followed in the same deck point by the whole range where the window does not hold the limit. Coarse
       points still in use are searched again in a window about their own value. The held-out check starts in a
       window about the table's value.
     - ``tests/test_flops.py`` (a window resolves 0.25 ps inside the whole range's bracket, a window 200 ps off on
       either side falls back to the whole range, the window is clipped to the range and fails outside it, and
       coarse points come back in the second round)
   * - H3
     - The plan said that a table that misses stays out. Leaving out one table of a group would leave a falling D
       without a setup check in STA.
     - medium
     - A miss keeps the whole cell out of the release library, and it is listed. The writer already refuses a group
       without both tables.
     - ``tests/test_flops.py`` (a setup group without rise_constraint or fall_constraint is not written)
   * - H4
     - The limit T of the cut count was not named. For the first round's cell (0, 1) of the setup fall table,
       T as the refine limit gives three parts and T as the bound gives two.
     - medium
     - T is the refine limit, ``[arcs] refine_share`` of the bound, in the count and in the tests.
     - ``tests/test_grid.py`` (cut counts just either side of each step)
   * - H5
     - With a third round that also cut, or no bound on lines, a table could reach 129 lines an axis. The plan
       also did not count the centres or the second SCE case in its search estimate.
     - medium
     - The third round is a verdict only, and a round whose cuts would give an axis more than 17 points ends the
       refinement of that table there. Searches and their cost are recorded per group.
     - ``tests/test_flops.py`` (15 points that become 17 go on, 16 that would become 18 stop with a note)
   * - H6
     - Equal parts on the geometric axis. For a value that goes as the logarithm of the slew over 122 ps to 1.5 ns,
       four equal parts leave 0.33 of the error in the first part against 0.0625 expected, and the measured centre
       at 295 ps was 3.7 times the prediction.
     - medium
     - Cuts are of equal ratio.
     - ``tests/test_grid.py`` (cut points of equal ratio)
   * - H7
     - The split of a centre error between the axes was undefined when both second differences are zero (a plane
       with a bumped centre) and misleading when they have opposite signs.
     - medium
     - Each axis is judged by its own edge estimate. A centre error the cut axes do not explain goes to the axes
       not yet cut, or to both.
     - ``tests/test_grid.py`` (the plane with a 30 ps centre cuts both axes, and the rest of a centre error goes to
       the other axis)
   * - H8
     - Cuts asked of one interval by different cells were joined, so asks of three and four parts of 122 ps to
       467 ps gave six unequal parts.
     - low
     - Each interval is cut once, by the most parts asked of it.
     - ``tests/test_grid.py`` (asks of three and four parts give the four, with the tables in both orders)
   * - H9
     - The 5% bound of a negative value was not stated as its size. At -67.6 ps the signed reading gives 2 ps and
       the size gives 3.38 ps.
     - low
     - The bound is 5% of the size of the value, as ``grid.allowed`` has always computed it.
     - ``tests/test_grid.py`` (the bound at -67.6 ps)

The refinement as changed after that review was given to a second reviewer, with the same requirements and the
first run's measured tables. It worked made-up tables, the deck's control loop and the window ends, and reported
six faults and two unclear points.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - H10
     - An SCE table is the larger of two cases, so it has a crease where the larger case changes. With one case a
       tilted copy of the other, crossing at a data slew of 1 ns, the refinement passed at 17 by 5 while the table
       missed by 23.6 ps against 17.3 ps next to the crease, because the error of a kink falls with the interval,
       not its square.
     - high
     - Each case keeps its own table. Where the larger case changes inside a cell, interpolation of the larger
       corners is compared with the larger of the cases' own interpolations on a 9 by 9 sample, and a cell past the
       limit is cut across the crease into parts that fall linearly with the interval. Pulse-width tables are
       judged the same way.
     - ``tests/test_grid.py`` (the crease against its hand figure with the cases in both orders, a cell with no
       crease, garbled corners, and a crease cut across into four parts), ``tests/test_flops.py`` (a pulse-width
       crease just inside and past its limit)
   * - H11
     - At a crease the centre error that the second differences did not explain went to the axis that was not cut,
       so the clock axis of the tilted case grew from 7 to 17 points while the crease ran along the data axis.
     - medium
     - A crease's error is taken out before the rest of a centre error is given to another axis.
     - ``tests/test_grid.py`` (the crease case cuts the crease axis only)
   * - H12
     - The deck prints six digits, so a range end that no step left can read a few femtoseconds inside the range.
       At 34 of 81 points of a 9 by 9 grid a search in which no step passed would have been taken as a value.
     - high
     - An end is taken as an end within half a step of the whole range.
     - ``tests/test_flops.py`` (an end read six digits inside the range fails at both ends, a value one step
       inside each end stands)
   * - H13
     - The verdict compares measured centres with the bound, but each search may pass 0.25 ps late, so a cell at
       1.99 ps may be 2.24 ps off.
     - low
     - Not changed. The held-out check is the gate and holds each interpolated value against a direct search of
       the same resolution. A margin in the verdict would only add cuts.
     - the held-out check in CI
   * - H14
     - A windowed bracket of 0.25 ps can print a few fs wider, so 29% of them would count as coarse and be searched
       again.
     - low
     - A bracket counts as coarse past 1.5 times the resolution. Coarse points still in use are searched again in
       every round after the first.
     - ``tests/test_flops.py`` (a bracket of 0.37 ps is kept and one of 0.38 ps is searched again)
   * - H15
     - The worst case of the refinement is about 14,800 transients for each case and edge of a table, and a search
       whose window misses runs a second bisection, so a deck point can hold 20 steps against the issue's ten. The
       cuts into several parts are not the delay tables' halving that the issue names.
     - medium
     - Open for the issue's owner. Each bisection keeps ten steps, the cost of each group is measured and reported,
       and the 17-point cap bounds a table.
     - the cost table of the characterisation report

A last reading of the day's changes, given to a reviewer with the method notes, found five more faults. Each fix
was run again on the committed flip-flops from the cache: every deck was found there and both fragments came out
unchanged, so the committed tables are those the fixed code makes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - H16
     - The edge estimates of a table that is the larger of two cases came from the larger case's table, whose
       second difference bends at a crease even where each case is a plane. Two planes crossing on a grid line
       failed four cells whose interpolation is exact, and at the whole bound such a cell would keep a flip-flop
       out of the library.
     - high
     - The edge estimates are the largest over the cases' own tables; the crease is judged by its own rule.
     - ``tests/test_grid.py`` (a crease on a grid line fails no cell, cases in both orders)
   * - H17
     - A table that passed while one of its points still had the whole range's bracket (0.5 to 2 ps) was done,
       and its coarse values went into the library. A plane with a 1.9 ps bracket passed this way.
     - high
     - Such a table stays open so the point is searched again, and a coarse point in the last round is a miss.
     - ``tests/test_flops.py`` (a bracket of 0.37 ps passes, 0.38 ps keeps the table open, and in the last round
       misses)
   * - H18
     - A pulse-width interval took either the crease count or the bend count, by the larger error, so a centre
       5.3 ps off beside a 5.25 ps crease asked two parts where the crease asks four.
     - medium
     - The interval takes the larger count.
     - ``tests/test_flops.py`` (the crease's four parts stand when the centre misses more)
   * - H19
     - The report printed "Every held-out point passed" for a point marked passed with an error past its
       allowance, and for a record made on another version of the fragment.
     - medium
     - A point's verdict must agree with its figures, and each cell's record must carry the digest of the fragment
       as it stands.
     - ``tests/test_report.py`` (a verdict just either side of its allowance that contradicts it, a changed digest
       and an absent fragment)
   * - H20
     - The pool ran a deck's longer text after any abort, also one in the middle of a transient, dropped the
       aborted run's seconds and kept no mark outside the cache.
     - low
     - Only an abort within one print step of the stop time of one of the deck's transients is run again. The
       result carries the seconds of both runs and a mark, also when it comes from the cache.
     - ``tests/test_pool.py`` (an abort 2 ps before and after the stop is not run again, 0.5 ps is, and an abort at
       1 ns of a 3 ns deck fails)

Review of the path correlation
------------------------------

The path correlation as planned (the Path correlation section of the OpenSTA timing notes) was given, with the
requirements of its issue, to a reviewer who had no part in it. The reviewer worked the ten paths of the committed
OpenSTA report through it and reported seven faults. Two of them (P1 and P2) were faults of the plan's wording, and
the decks as built already did what the fix asks; the wording now says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - P1
     - Read as written, a path net held only the tree between two path pins, with no SDC load at an output port.
       Path 7 ends on q[0], whose 0.015516 pF in OpenSTA's report holds the 5 fF load, and CLK to Q rises about
       7.5 ps a fF there, so ngspice would read about 0.4717 ns against 0.508987 ns.
     - high
     - A path net is its whole SPEF tree with its branches to off-path sinks and the SDC's load at every output
       port on it.
     - ``tests/test_paths_decks.py`` (the capacitors on q[0] are the SPEF total and 5 fF, and with the two
       extracted sinks' rise capacitance give OpenSTA's 0.015516 pF within 1%)
   * - P2
     - Ties were chosen pin by pin, but a tied pin can sit on a driven net (the slice 1 adder's A on first_n[1],
       driven by an off-path a222oi_1) or share a net with another tied pin (fa_1 B and the disabled
       operand_driver's A on second_n[0]), so a source could fight a driver.
     - high
     - Each tied pin is joined to a rail by itself, never through its net, and a simulated net keeps a capacitor of
       the pin in place of its gate. Only the clock and the start port are sources.
     - ``tests/test_paths_decks.py`` (in every deck of the ten paths each tied pin is on a rail and no other source
       exists)
   * - P3
     - Cell stage slews were judged against report_checks, which prints the worst slew over every arc into a pin.
       At fa_1 SUM on paths 1, 3 and 5 that is 0.085541, 0.082331 and 0.085849 ns against 0.064035, 0.061300 and
       0.064359 ns for CIN rise to SUM fall, so an exact fa_1 would miss by 17% to 33%.
     - high
     - A cell stage's slew is judged against report_dcalc's slew of the arc, and report_checks' slew is shown
       beside it.
     - ``tests/test_paths_correlate.py`` (fa_1 CIN to SUM at 0.06466 ns is no miss against the arc's 0.065428 ns)
   * - P4
     - The gate judges the whole arrival, which for a path from an input port holds the 0.5 ns input delay that
       both sides copy. Path 10 (scan_enable to SCE) passes for any wire delay up to about 55 ps, and path 1 with a
       delay 11.4% off from the port would pass at 9.4%.
     - medium
     - The gate stays as the issue defines it. Each path's delay from its start is reported beside it, and a path
       whose delay is off by more than the same bound and more than the resolution is listed and stands on the
       pending list.
     - ``tests/test_paths_correlate.py`` (the path 1 numbers above pass the gate and are listed; path 10's 0.145 ps
       difference is within the resolution)
   * - P5
     - The plan's check ran path 1 again at half its 1 ps ceiling and allowed a move of 0.1 ps, which does not bound
       the error at the ceiling, and path 1 has no launch flip-flop, so the fastest edges went unchecked.
     - medium
     - Path 1 is simulated again with the issue's own ceiling, the crossing resolution, and every arrival of its
       deck must agree with that run within the resolution. At the first ceiling of 1 ps seven arrivals were 0.11
       to 0.18 ps off, so the ceiling is now 0.25 ps, where 0.04 ps remained (``scripts/path_probes.py steps`` at 0ff68ae). Path 1 was kept as the reference
       because it is OpenSTA's worst path and its longest deck; the clock pins and CLK to Q
       are checked only through the path decks' other figures.
     - ``tests/test_paths_correlate.py`` (a move of 0.11 ps is listed in either order, 0.09 ps is not), and the
       pending row ``retrace_rc:path_resolution:tt/path1`` while the check misses
   * - P6
     - Wire stages of path 1 are 0.105 to 0.264 ps, and one crossing step on either side made a 47% miss.
     - low
     - A delay difference within twice the crossing resolution and OpenSTA's 0.001 ps is no miss.
     - ``tests/test_paths_correlate.py`` (0.105 ps against 0.2 ps is no miss, 6.562 ps against 8.0 ps is)
   * - P7
     - The plan did not name the deck load and time records, the gate's tests, the fa_1 test in both senses, that
       the gate never stands on the pending list, or the report's contents.
     - medium
     - The notes now name each.
     - ``tests/test_paths_correlate.py``, ``tests/test_paths_decks.py`` and ``tests/test_paths_summary.py``

Review of the changes after path correlation at tt
--------------------------------------------------

After the path correlation at tt landed, the plan changed in its notes on pin capacitance, the three-state load
axis and the disable definition, the constraint search, the stage-alone replay, the findings, the ss and ff corners,
``make demo`` and the budgets. A reviewer who had no part in those changes worked cases through them and reported
five faults. T1 and T4 are built with the ss and ff corners and T2's stage attribution with the findings, so their
rows name those parts of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or pending row
   * - T1
     - At ss and ff a second configuration run with ``--only liberty,logic,arcs`` would read working libraries that
       hold ebufn_4. Its A to Z and enable items fail signoff's arcs check by the Z capacitance that the command adds
       to the load (12 of 16 delay and slew items at tt, -5.6% to -38.9%), and a missed delay may never be pending,
       so CI would fail on every landing.
     - high
     - The second configuration reads each corner's release library, which leaves ebufn_4 out under its ``tool:``
       row. STA reads the working library, and our own three-state checks run on ebufn_4 at every corner in CI.
     - pending ``retrace:liberty:ss/present`` and ``retrace:liberty:ff/present``; at tt, ``tests/test_cli.py``
       (a passing cell with a ``tool:`` row stays out of the release library and in the working library) and
       ``tests/test_pending.py`` (a missed cell may not blame the command)
   * - T2
     - Stage attribution put OpenSTA's whole net capacitance (both drivers' Z, about 2 x 9.4 fF, with the wire and
       D) on the extracted ebufn_4, whose own Z is already in its netlist, so it would simulate signoff's case and
       judge every ebufn_4 stage miss a fault of our model.
     - medium
     - The lumped load of a three-state driver is OpenSTA's capacitance less the driver's own Z, through the
       function that characterisation uses. The own three-state checks already load every point through it.
     - ``tests/test_three_state_checks.py`` (the load of one point is the index less the written Z capacitance,
       by hand), ``tests/test_paths_attribution.py`` (the lumped load of bus[3] by hand, and the driver alone
       against the characterisation bench), and the attribution of the four ebufn_4 stage misses in
       ``reports/paths_tt.md``
   * - T3
     - On a rerun every path deck is a cache hit, and the cache keeps measurements, not waveforms, so the
       stage-alone replay either has no input waveform or simulates path 1's 6-minute deck again.
     - medium
     - Each path deck returns the sampled input waveform of every cell stage in its parsed result, so the cache
       keeps it.
     - ``tests/test_paths_replay.py`` (path 9's deck primes a cache, and the stage alone is then replayed from its
       samples by a pool that fails on any path deck), ``tests/test_paths_decks.py`` and
       ``tests/test_paths_correlate.py`` (the samples and both stage-alone figures against their bounds)
   * - T4
     - The ss and ff path gates never ran in CI, so a landing that broke them passed. Whole correlations at both
       corners (about 40 and 12 CPU minutes, scaled from the kit's sdfxtp_1 CLK to Q) took the 2-core CI past
       45 minutes.
     - medium
     - CI correlates three fixed paths at ss and at ff at the coarse step, and the 0.1 ps reference deck runs at tt
       only. The 2-core time is measured with them.
     - pending ``retrace_rc:paths`` (the ss and ff corners)
   * - T5
     - Nothing re-simulated the disable figure, and a deck writer that set A to the wrong level would write each
       edge's table with the other's values (the kit's tt tables are 152 ps and -94 ps apart at 1.5 ns), which
       agrees with itself.
     - medium
     - A second bench at the slowest slew of the disable table takes each edge's delay from the current of the rail
       that stops, with Z on a 20 pF capacitor and no source. Each table must lie nearer its own edge's figure than
       the other's, and a deck test checks A's level for each table.
     - ``tests/test_three_state_checks.py`` (a written pair passes and a swapped pair fails on a behavioural buffer,
       the bench against hand figures, A's level and the rail of each bench), ``tests/test_three_state.py`` (A's
       level and the current's edge in the disable point of each table), and ``retrace-rc check`` in CI on the
       rebuilt ebufn_4

Review of the findings on OpenSTA
---------------------------------

Before the findings at tt landed, a reviewer who had only the issue's requirements, the plan's section on the
findings and our notes on them worked the cases below on the committed SPEF, the path decks from the cache and
decks of its own, and reported six faults. Each is fixed in the same change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - N1
     - Path 1, ebufn_4 A to Z onto bus[3]: report_dcalc 212.26 ps, path deck 198.49 ps, driver alone on OpenSTA's
       slew and lumped capacitance 214.39 ps, table 213.84 ps. The stage was put down to OpenSTA's load model and
       its row went. Driven by the path deck's own input (64.66 ps against OpenSTA's 83.15 ps) the driver alone
       gives 206.04 ps, and with the extracted disabled driver in place of its Liberty Z 198.40 ps, so 7.6 ps of
       the miss is our Z capacitance. The driver alone is the characterisation bench (they agree within 0.005 ps),
       so the check could only test interpolation and called every stage inside its table OpenSTA's.
     - high
     - Two more runs of the driver alone, on the path deck's input waveform and then with the net's extracted pins
       and shorted resistors, split the error into shares (OpenSTA's tables, table fit, input, pin capacitance,
       net resistance). A miss is OpenSTA's only where its shares alone are past the limit and ours are within
       it. At tt the sdfxtp_1 slews and two ebufn_4 stages are now ours, path 1 both models', and path 4's slew
       OpenSTA's (its tables take -21.3 ps of -28.3 ps).
     - ``tests/test_paths_attribution.py`` (the shares add up, OpenSTA's shares and ours each just inside and
       just past the limit in both signs, a table fit just past the arc bound, a slew miss judged on its own),
       ``tests/test_paths_decks.py`` (the lumped and the shorted stage decks), and ``retrace-rc paths`` in CI
   * - N2
     - select[0] to slice[0].first_select/A2, dmp_ceff_elmore: the driver's slew 99.999994 ps and the sink's
       100.381285 ps, so OpenSTA adds the wire's 0.38 ps linearly. Taking the driver's slew out by root sum of
       squares made 8.74 ps of it and a score of 0.032. On the ngspice side the sink and driver slews differed by
       0.03 ps, under the resolution, and 15 of 30 far sinks could not be formed.
     - medium
     - The single-pole slew is composed with the column's driver slew by root sum of squares and set against the
       column's sink slew, which needs no difference of two slews.
     - ``tests/test_paths_findings.py`` (a 20 ps single pole and a 100 ps driver against a 105 ps sink, by hand)
   * - N3
     - The ramp D2M was formed at none of the 33 resolved sinks in any column. At q[3] the Elmore delay is
       21.96 ps and the ramp 1147.5 ps, and the ramp D2M is -63.6 ps, because D2M of the ramp moments tends to
       0.4245 of a long ramp, below the half that it takes off.
     - medium
     - The paper's ramp D2M stays, as the issue names it, and is counted where it cannot be formed. The report
       gives the span of ramp over Elmore delay and the reason. The reviewer's wish that the ngspice column take
       ngspice's driver slew is not taken, because the issue asks for OpenSTA's.
     - ``tests/test_paths_findings.py`` (the ramp spans of resolved sinks by hand, a long ramp not formed)
   * - N4
     - bus[0], slice[0].sum_driver/Z to the register's D: 1.67 ps against 26.70 ps to the other driver's Z. The
       path report called it near end and the findings far end, because the findings ranked sinks alone, so
       arnoldi's +0.446 ps (+23.8%) showed at the far end.
     - medium
     - One rule for both reports: the tree that OpenSTA loads, with every pin's capacitance of the edge, and the
       largest Elmore delay of every pin of the net but the active driver.
     - ``tests/test_paths_correlate.py`` (another driver counts for the largest, by hand),
       ``tests/test_paths_findings.py``
   * - N5
     - The ten largest constraint errors began at +706549% (9.547 ps against 0.001351 ps), while sdfxtp_1's
       min_pulse_width at 447.2 ps against 2500 ps (-2052.8 ps) was not listed.
     - low
     - Entries are ranked by their difference in arc bounds, 5% of the kit's figure or 2 ps, whichever is larger.
     - ``tests/test_kit_models.py`` (the 2052.8 ps entry ranks above the 9.5 ps one in both orders)
   * - N6
     - A line of two sections (10 ohm and 30 fF, then 30 kohm and 0.01 fF) gives 0.80033 with
       ``4 m2 - 3 m1^2`` above zero, so the four-node tree that the report called the smallest past 0.8003 is not.
     - low
     - The report calls the shrink's result the fewest nodes it reaches and gives the two-section line.
     - ``tests/test_wires_conjecture.py`` (the line's moments by hand)
   * - X1
     - sdfxtp_1 SCE hold fall at CLK 0.5862 ns and SCE 0.1225 ns, D = 0 and SCD = 1. With the history's SCE edge
       right after the clock's fall, hold was -46.58 ps with SCE 1.41 ns before the capture edge, and -45.69,
       -42.50 and -9.66 ps at 0.70, 0.40 and 0.25 ns, while the clock's gap moved it by 0.03 ps.
     - high
     - The history fixes the data's lead at 5 ns before the search's first clock crossing. The notes give the
       lead and hold at shorter leads, and a lead of 0.4 ns stands as a listed miss.
     - ``tests/test_flop_history.py`` (the table at leads of 5 and 1 ns, and 0.4 ns as an expected failure),
       ``scripts/hold_lead.py``
   * - X2
     - At CLK 0.5862 ns and SCE 1.5 ns the history ended on the end of its last ramp and its last time point fell
       8.3e-25 s short, so every node's ``find at`` failed and the deck stopped.
     - medium
     - The history's transient runs one print step past the time at which every node is read.
     - ``tests/test_flops.py`` (the stop one step past every read, at the fastest and slowest slews)
   * - X3
     - The held-out check builds its searches with the same code, so it would repeat any fault of the copied
       history, and no check ran a history inside the transients for setup, a pulse width or slow slews.
     - medium
     - A bench with the history inside every transient is kept beside the search.
     - ``tests/test_flop_history.py`` (six points of hold, setup and the low pulse against the search, five against
       the committed tables)
   * - X4
     - The clock's gap before the capture edge came to 2 ns at the fastest points and 6.9 ns at 1.5 ns slews, so
       "at least 2 ns" named no single history.
     - low
     - The history is fixed by the data's 5 ns lead, and the clock's pulse ends as the data ramp starts.
     - ``tests/test_flops.py`` (the lead by hand at the fastest and slowest slews, and a search start 1 ps past the
       lead that fails)
   * - X5
     - A setup search's reference and trials ended their histories at different times at slow data slews, and the
       reference CLK to Q that sets the pass limit moved from 412.07 to 408.03 ps with the data's timing.
     - low
     - Both histories of a setup search end at the same time.
     - ``tests/test_flops.py`` (two histories of one end for setup, one for hold)
   * - X6
     - On the behavioural flip-flop the history's ``op`` leaves the slave floating, fails gmin and source stepping
       and ignores ``.nodeset``, and nothing checked Q at the end of a history.
     - low
     - The history's own clock edge stores the level, and a history that leaves Q off its rail stops the cell.
     - ``tests/test_flops.py`` (Q 1 mV past the settle share at the end of either history)
   * - Y1
     - a222oi_1 A1 to Y, Y rising, at 0.01601 ns and 0.6816 fF with A1's opposite edge 1 ns before the measured
       one: cell_rise is 228.42 ps against the written 240.75 ps, 12.33 ps off where 11.42 ps is allowed. The
       second start sits at the settling gap, which does not bound shorter gaps.
     - medium
     - The tables state the histories they hold (an opposite edge at least the settling gap earlier, and a rest),
       and the shorter gap stands on the pending list as ``retrace_rc:arc_gap:a222oi_1/A1->Y``. A fixed shorter
       gap was not taken, because at 0.5 ns the spread reaches 10.7% and no single value holds it.
     - ``tests/test_arc_start.py`` (the 1 ns gap as an expected failure that names the row)
   * - Y2
     - fa_1 A to SUM when ``(!B&CIN)|(B&!CIN)``, SUM rising, at 0.6507 ns and 0.5 fF: from rest the other state is
       0.61 ps slower, so a check of each start's slowest state compared 39.98 ps with 35.60 ps of another state,
       wrote the edge at the middle and then missed it, which would have left fa_1 out of the library.
     - high
     - The delay is held to each start's slowest state, and the transition to the written state's own transition
       from each start.
     - ``tests/test_characterize.py`` (the four pairs of that point, and a tie that swaps state between the starts
       in both orders)
