Design review table
===================

This table follows each finding of the design review of the architecture (R1 to R17), each case
of the second review of the plan (C1 to C5) and each finding of our own runs (N1 onwards) from the
failing case to the fix and to the test or run that covers it. Severities are those of the design
review of the architecture, and the C and N rows carry none. A part that is not built yet says so
and names its row in ``signoff/pending``, or says that it has none.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix in the design, or reason for none
     - covered by

   * - R1
     - With the seed function patched to give every sample the same seed, the table run and the
       independent run both have sigma 0, and the sigma comparison of 0 against 0 passes. The
       unseen-point and path means move by about one sigma and pass as well.
     - serious
     - The sigma gate (``vaspread/checks/sigma.py``) also fails when a run's samples are
       identical, or when a delay sigma is under a quarter of the hand estimate from the kit's
       mismatch parameters (``hand_estimate`` in ``vaspread/mismatch.py``). The fault's build
       reruns only the design point of sg13g2_nand4_1 A (100 transients) and keeps the clean
       independent run.
     - Planted fault ``tests/faults/seed_fixed.patch``, ``[[fault]]`` seed_fixed in
       ``signoff/vaspread.toml``, built by ``make fault-seed``. The hand estimate by the
       ``test_hand_estimate_*`` tests of ``tests/test_mismatch.py``. The unit test with
       identical samples (``tests/test_sigma.py``) is not built yet and has no row in
       ``signoff/pending``. The fixed list of sigma points that the gate reads
       (``cells/sigma_points.toml``) is not built yet and has no row there either.

   * - R2
     - At the C1 rise of sg13g2_a221oi_1 the two states' sigmas differ by a ratio of only 1.30.
       After an early and late swap the late table still passes and the early table misses by
       about half a standard error, so the sigma gate catches the swap in roughly 70 % of seeds.
     - serious
     - An exact consistency gate (``vaspread/checks/consistency.py``) requires the default
       group's early sigma to equal the fastest conditional group's sigma at every point, and its
       late sigma the slowest group's. The sigma gate is aimed at the a221oi_1 point with the
       largest late-to-early ratio and requires a ratio of at least 1.6 in both runs.
     - ``tests/test_consistency.py`` (``test_default_late_and_early_swapped_fails``,
       ``test_unequal_means_in_both_orders``) and ``tests/test_liberty.py``
       (``test_default_sigma_follows_the_mean_in_both_orders``). Fault
       ``tests/faults/sigma_swapped.patch`` in two ``[[fault]]`` entries,
       sigma_swapped_consistency and sigma_swapped_sigma. The list that marks the ratio pair
       (``cells/sigma_points.toml``) is not built yet and has no row in ``signoff/pending``.

   * - R3
     - ``write_path_spice`` ties don't-care side inputs to the first cube of the Boolean
       difference, low first. For a221oi_1 C1 that is the fastest state, while STA's late path
       takes the slowest, so one stage alone is 102 ps apart.
     - serious
     - Every side input of the path is fixed by ``set_case_analysis``, and STA runs with
       ``sta::set_cond_default_arcs_enabled 0`` (``sta/path.tcl``, ``vaspread/checks/path.py``).
       The gate fails on a side input without case analysis or with a source at another level.
     - ``tests/test_path.py`` (``test_side_sources_match_case_analysis``,
       ``test_side_source_at_the_wrong_level_fails``,
       ``test_side_input_without_case_analysis_fails``,
       ``test_sta_times_the_conditional_arc_of_the_case_state``). The path gate in
       ``make gates`` on the hand-written path ``tests/cases/path/path.v``.

   * - R4
     - The paper's k-factor equation has no slew-load term. On a domain of half to twice the
       design point the best fit leaves up to 24 % at a corner, and 18 of 22 arc-edges miss
       5 % or 2 ps.
     - serious
     - The domain is 1/1.25 to 1.25 times the design slew and load, printed on the datasheet.
       The rule stands in the design.
     - Not built yet (``brief:kfactor``, and ``brief:datasheet`` for the printed domain).

   * - R5
     - With Df and Ds the early mean less and the late mean plus three sigma, the ordering holds
       exactly when DD is at most 3 (sigma early + sigma late). The verdict follows from the
       definitions. Every single-state arc passes with DD = 0, and a221oi_1 C1 rise fails.
     - serious, fixed in part
     - The definitions stay. DD uses sample means, so the equivalence is exact. The result is
       reported as a classification of arcs into tracking and state-dominated, not used as a
       gate (``ordering``, ``arc_ordering`` and ``classify`` in ``vaspread/stats.py``, report
       section "Delta delay and ordering").
     - The unit tests with one passing and one failing arc (``tests/test_stats.py``) are not
       built yet and have no row in ``signoff/pending``. The design names the state-selection
       fault (``tests/faults/slow_state.patch``) as turning C1 from failing to passing. That
       fault's build rewrites only the Liberty, and the report classifies arcs from the
       samples, so the classification does not change with the fault, and the fault does not
       cover R5. The fault is aimed at signoff's arcs check (``[[fault]]`` slow_state).

   * - R6
     - A point inserted below 0.216 ns during refinement made index 2 another slew, so the
       design point moved.
     - minor
     - The design point is index 2 of the 5-point axes, fixed by value (``design_index`` in
       ``vaspread/grid.py``). The sigma axes are kept apart from the refined nominal axes.
     - ``tests/test_mismatch.py`` ``test_design_point_is_the_middle_of_the_sigma_axes``.

   * - R7
     - With DD from nominal runs the ordering claim was not exact, and the middle value of the
       triples had no stated meaning.
     - minor
     - DD uses sample means (``vaspread/stats.py``). The middle triple value is the nominal
       table that OpenSTA uses, which LVF takes as the mean.
     - The DD part goes with R5 (``tests/test_stats.py``, not built yet, no row in
       ``signoff/pending``). Verilog and SDF triples are not built yet (``brief:verilog``,
       ``brief:sdf``).

   * - R8
     - In a three-state cell an enabled driver undoes an ``.ic`` at once, a disabled Z floats
       5 % above the rail and fails the settle rule, and the enable edge finds Z already at A's
       level. One deck per cell would fail every sample and take A to Z with it.
     - serious
     - Three-state benches of their own. The enable bench starts disabled with Z at the
       opposite rail. The disable bench uses the criterion of signoff's arcs check and is exempt
       from the settle rule while Z floats.
     - Not built yet (``brief:three_state``, ``brief:cell:sg13g2_ebufn_4``).

   * - R9
     - ABC refuses nand4_1 and a221oi_1 alone, and aborts with inv_1 and nand2_1 added. It maps
       once a buffer is present, and asserts in ``&nf`` without a two-input NAND.
     - serious
     - From the second step the CI library holds inv_1, nand2_1 and buf_8. The first step's
       path is a hand-written netlist (``tests/cases/path/path.v``).
     - Not built yet (``brief:small_design``, ``brief:cell:sg13g2_inv_1``,
       ``brief:cell:sg13g2_nand2_1``, ``brief:cell:sg13g2_buf_8``).

   * - R10
     - With one deck per cell and sample, one failed transient failed the whole deck, and the
       fixed seed repeated it on every resume. No arc could be left out and listed.
     - serious
     - Failures are recorded per state, point and sample with their cause (``run_points`` in
       ``vaspread/flow.py``, ``interpret`` in ``vaspread/decks.py``). Only the failed points are
       retried, twice, with twice the window and half the step. Then the arc is left out and
       listed with its cause.
     - The test with a deck that never settles (``tests/test_flow.py``) is not built yet and has
       no row in ``signoff/pending``.

   * - R11
     - The cache key left out the compiled OSDI files and the kit path, and remote workers would
       write caches that the client never sees.
     - minor
     - ``Context.of`` in ``vaspread/simulate.py`` hashes the ``.spiceinit``, every model
       library, every OSDI file, the kit path and version and the ngspice version. Decks carry
       the netlist inline, so workers receive only deck text and the client writes the cache.
     - The test with a changed OSDI hash (``tests/test_simulate.py``) is not built yet and has no
       row in ``signoff/pending``.

   * - R12
     - The first parse of a deck drew other mismatch values than the seeded sample.
     - minor
     - Every mismatch deck starts with ``setseed`` and ``reset`` (``decks/arcs.sp.j2``) and
       repeats its first point at the end. When the repeat moves by more than
       ``REPEAT_TOLERANCE`` (``vaspread/flow.py``), every point of the deck is recorded as
       failed.
     - ``tests/test_path.py`` ``test_deck_carries_the_state_sta_was_given`` asserts
       ``setseed``, ``reset`` and ``tran`` in that order in the path deck.
       ``tests/test_mismatch.py`` ``test_perturbation_with_a_drifting_repeat_fails`` covers
       the repeat in the sensitivity decks. A test of the repeat in the arc decks is not built
       yet and has no row in ``signoff/pending``.

   * - R13
     - The cost per transient left out ``reset``, which costs 26 ms. That made a loop step
       86 ms and CI about 64 minutes on two cores.
     - serious
     - One ``setseed`` and ``reset`` per deck and ``alter`` for every point
       (``decks/arcs.sp.j2``). ``alter`` keeps the draw.
     - ``make bench`` is a target of the ``Makefile``, but the module it runs
       (``vaspread.bench``) is not built yet and has no row in ``signoff/pending``.

   * - R14
     - Linear interpolation across nand4_1's slew intervals misses by 4.5 % to 8 %, so
       refinement would grow the tables to about 40 points and multiply the Monte Carlo cost,
       taking CI to 65 minutes.
     - serious
     - LVF tables keep the 5 x 5 sigma axes (``sigma_axes`` in ``vaspread/flow.py``) on a
       template of their own, while the nominal axes refine up to 9 points (``max_points`` in
       ``spec/vaspread.toml``).
     - ``tests/test_liberty.py`` ``test_opensta_reads_without_any_warning`` and
       ``test_opensta_pocv_prints_written_sigma``, on sigma axes other than the nominal ones.
       ``.ci/run`` prints the minutes of ``make test`` on two workers. LVF points added where
       the sigma between points needs them are not built yet (``brief:lvf_points``).

   * - R15
     - A correct 100-sample table fails one 25 % comparison against a correct 200-sample run
       with a chance of 0.5 %. Over CI's 300 comparisons that is 1.5 expected chance misses, and
       over the release's 10,200 about 51, each dropping a correct arc.
     - serious
     - CI compares a fixed list of 12 points (``ci_sigma_points`` in ``spec/vaspread.toml``,
       count enforced by ``vaspread/checks/sigma.py``). The report prints expected and observed
       chance misses (``chance_miss_probability`` in ``vaspread/stats.py``). Release tables
       use 400 samples.
     - Report section "Chance misses of the sigma gate", written by ``make report``. The list
       ``cells/sigma_points.toml`` and a unit test of ``chance_miss_probability``
       (``tests/test_stats.py``) are not built yet and have no row in ``signoff/pending``. The
       400-sample release part is not built yet (``brief:release``).

   * - R16
     - The length fault rehashed every nand4_1 deck (13,040 transients) and the seed fault
       every sample deck (80,000 transients, 40 minutes on two cores).
     - serious
     - Each fault's build remakes only what its catching check reads (``Makefile`` targets
       ``fault-seed``, ``fault-length`` and ``fault-write``).
     - The five ``[[fault]]`` entries of ``signoff/vaspread.toml``, run by ``signoff run`` in
       ``make test``. ``.ci/run`` prints the minutes of ``make test``, faults included.

   * - R17
     - CI's budget left out the mapping cells inv_1, nand2_1 and buf_8.
     - minor
     - The design counts 29 states in the CI rows, about 47 minutes on two cores in all.
     - The mapping cells are not built yet (``brief:cell:sg13g2_inv_1``,
       ``brief:cell:sg13g2_nand2_1``, ``brief:cell:sg13g2_buf_8``). The first step's figure is
       to come from the CI run named in ``doc/method.md``, which is not built yet and has no row
       in ``signoff/pending``.

   * - C1
     - SDF written at one fixed design point for every instance would ignore each instance's
       own slew and load.
     - none given
     - Each instance gets its triple at its own slew and load, and the typ value is gated
       against ``report_dcalc``. The rule stands in the pending row.
     - Not built yet (``brief:sdf``).

   * - C2
     - The sigma between grid points is never compared, so an LVF table could be right at its
       points and wrong between them.
     - none given
     - Built in part. Each state's 100-sample run also covers one point a third into an
       interval of the LVF axes, taken from a fixed list of intervals that includes the last
       one. Its sigma is compared with the interpolated LVF table at 25 % or 0.5 ps
       (``vaspread/checks/unseen.py``, kind "sample sigma"). An arc that misses is left out and
       listed.
     - The unseen-point gate in ``make gates``. A unit test of ``vaspread/checks/unseen.py`` is
       not built yet and has no row in ``signoff/pending``. Adding LVF points where the sigma
       misses is not built yet (``brief:lvf_points``).

   * - C3
     - The Icarus and ``read_sdf`` gates ran only in CI, on the CI cells. The release cells
       outside CI, with the non-unate inputs of xnor2_1 and mux4_1, would not pass through them.
     - none given
     - Both gates run in CI and in the release run on all eight cells. Each sense of a
       non-unate input is a conditional path of its own.
     - Not built yet (``brief:icarus_gate``, ``brief:read_sdf_gate``, ``brief:verilog``).

   * - C4
     - An error of a factor of 2 shared by both Monte Carlo runs passes the sigma comparison,
       because the table run and the independent run both carry it.
     - none given
     - A first-order sensitivity run moves every device's ``delvto``, ``factuo``, ``w`` and
       ``l`` by one kit sigma in separate nominal runs and takes the root-sum-square of the
       changes (``sensitivity`` in ``vaspread/mismatch.py``). The table sigma must lie within
       30 % of it both ways (``vaspread/checks/sensitivity.py``, bound in ``spec/checks.toml``)
       at the design point of sg13g2_nand4_1 A and sg13g2_a221oi_1 C1. Measured on nand4_1 A,
       table over predicted is 0.88 to 1.04.
     - ``tests/test_mismatch.py`` (``test_bound_on_both_sides``,
       ``test_prediction_is_root_sum_square``, ``test_perturbations_give_the_root_sum_square``,
       ``test_sensitivity_of_nand4_with_ngspice``) and the sensitivity gate in ``make gates``.
       The inv_1 point is not built yet (``brief:cell:sg13g2_inv_1``).

   * - C5
     - The default group of an arc with several states takes the slowest state's nominal with
       the fastest state's early sigma. Its early bound lies DD above the fastest state's, too
       late for hold analysis, even on a tracking arc.
     - none given
     - The report states that the default group stands for all states in late analysis only,
       and that early analysis of arcs with several states uses the conditional groups
       (``vaspread/report.py``, section "Delta delay and ordering").
     - ``make report`` prints the statement. No test checks its text. The datasheet part is not
       built yet (``brief:datasheet``).

   * - N1
     - Refinement with arithmetic midpoints does not converge within 9 points. On
       sg13g2_nand4_1 A, after one round of halving, an interval midpoint still missed by 1.13
       times the half bound, and the arc needed 14 x 16 points.
     - none given
     - The inserted point is the geometric midpoint of the interval, so the geometric axis stays
       geometric (``midpoints`` in ``vaspread/grid.py``). All nand4_1 arcs then converge at
       9 x 7 or 9 x 8.
     - The nominal stage of ``make lib`` and the report section "Nominal refinement", which
       prints each arc's axes and worst miss. A unit test of ``midpoints`` is not built yet and
       has no row in ``signoff/pending``.

   * - N2
     - The half-bound target of refinement cannot be reached within 9 points on
       sg13g2_a221oi_1 C1. A rise transition midpoint at 0.159 ns and 1 fF missed by 2.03 ps
       against 1.90 ps (half of 5 %) with 9 slew points.
     - none given
     - When an axis is full, the arc stays while every checked midpoint is within the whole
       bound (5 % or 2 ps, the unseen-point and signoff bound), and the report prints its
       margin. Past the whole bound the arc is left out (``Flow.nominal`` in
       ``vaspread/flow.py``). Centre points, off the grid in both axes, are judged by the
       unseen-point gate, not by refinement.
     - The report section "Nominal refinement" marks such an arc "axes full" with its share of
       the bound. The unseen-point gate in ``make gates`` judges the centre points. A unit test
       of the full-axes rule is not built yet and has no row in ``signoff/pending``.

   * - N3
     - With the OSDI PSP devices ngspice's step is limited only by the maximum step, and
       ``trtol`` has no effect. A time point costs about 0.25 ms for 8 devices, so the cost of a
       transient follows its step count.
     - none given
     - Monte Carlo decks use 6 steps across the expected output transition and a window of 1.1
       times the nominal settling time. Nominal decks use 10 steps and 1.3 times
       (``STEPS_SAMPLE`` and ``STEPS_NOMINAL`` in ``vaspread/decks.py``, ``SAMPLE_MARGIN`` and
       ``NOMINAL_MARGIN`` in ``vaspread/flow.py``). Against 40 steps on a221oi_1 C1, delay was
       within 0.4 %, transition within 1.2 % and sigma within 1 %, except a 1.2 ps
       fall-transition sigma that read 1.35 ps.
     - The comparison with 40 steps was a single run. A test or bench that repeats it is not
       built yet and has no row in ``signoff/pending``.

   * - N4
     - In OpenSTA 3.1.0 ``report_dcalc`` segfaults when ``sta::set_pocv_mode normal`` is set
       after the first delay calculation. ``report_dcalc -max`` prints the late table under both
       sigma labels. ``report_checks -format json`` crashes in POCV mode. The 0.1 mOhm net
       shorts in ``write_path_spice`` decks stopped ngspice with "timestep too small" on about
       16 of 100 seeds.
     - none given
     - ``sta/path.tcl`` sets the statistical mode before any delay calculation, reads each
       sigma from its own ``max`` or ``min`` report and uses no JSON output. Our path deck
       raises the shorts to 1 Ohm (``SHORT_OHMS`` in ``vaspread/checks/path.py``).
     - ``tests/test_path.py`` (``test_arc_sigmas_come_from_their_own_tables``,
       ``test_dcalc_report_without_late_sigma_fails``,
       ``test_deck_carries_the_state_sta_was_given``, which asserts that no 0.1 mOhm short is
       left, ``test_one_sample_runs_in_ngspice``) and ``tests/test_liberty.py``
       ``test_opensta_pocv_prints_written_sigma``.
