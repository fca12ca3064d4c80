Design review table
===================

This table follows each finding of the design review of the architecture (R1 to R27), each case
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
       reruns only the table samples at the design point of sg13g2_nand4_1 A (100 sample
       decks) and keeps the clean independent run.
     - Planted fault ``tests/faults/seed_fixed.patch``, ``[[fault]]`` seed_fixed in
       ``signoff/vaspread.toml``, built by ``make fault-seed``. ``tests/test_sigma.py``
       ``test_identical_samples_fail`` (a point whose table samples are all equal fails and
       names the run) and ``test_sigma_under_a_quarter_of_the_hand_estimate_fails`` (a sigma of
       2 ps passes against a hand estimate of 7.9 ps and fails against 8.1 ps). The hand
       estimate by the ``test_hand_estimate_*`` tests of ``tests/test_mismatch.py``. The gate
       reads its 12 points from ``cells/sigma_points.toml``.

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
       (``test_default_sigma_follows_the_mean_in_both_orders``). ``tests/test_sigma.py``
       ``test_late_to_early_ratio`` (a ratio of 1.59 fails in both runs and 1.61 passes) and
       ``test_default_role_compares_the_default_group`` (a default group with early and late
       swapped fails at its early and its late point). Fault ``tests/faults/sigma_swapped.patch``
       in two ``[[fault]]`` entries, sigma_swapped_consistency and sigma_swapped_sigma.
       ``cells/sigma_points.toml`` marks the ratio pair. It is sg13g2_a221oi_1 C1 rise at the
       smallest slew and load, 1.56 ps against 0.72 ps (2.17) in the 100-sample table run.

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
       ``make gates`` on the written-out path ``tests/cases/path/path.v``.

   * - R4
     - The paper's k-factor equation has no slew-load term. On a domain of half to twice the
       design point the best fit leaves up to 24 % at a corner, and 18 of 22 arc-edges miss
       5 % or 2 ps.
     - serious
     - The domain is 1/1.25 to 1.25 times the design slew and load (``vaspread/stages/kfactor.py``),
       printed on the datasheet with every fit. Eight points of the local 5 x 5 grid are withheld
       and judged at 5 % or 2 ps by the k-factor gate; a missed fit is left off the datasheet and
       its arc listed.
     - ``make gates`` (``vaspread.checks.kfactor``). ``tests/test_kfactor.py`` (a made-up
       quadratic recovered to 1e-9, a cross term that shows at the withheld corners, exactly
       eight points withheld and never read, the bound just past 5 % and 2 ps, the worst point in
       either order, a missing grid run, and ``test_load_coefficient_against_a_hand_finite_difference``
       against two direct ngspice runs). ``tests/test_datasheet.py`` for the printed domain.

   * - R5
     - With Df and Ds the early mean less and the late mean plus three sigma, the ordering holds
       exactly when DD is at most 3 (sigma early + sigma late). The verdict follows from the
       definitions. Every single-state arc passes with DD = 0, and a221oi_1 C1 rise fails.
     - serious, fixed in part
     - The definitions stay. DD uses sample means, so the equivalence is exact. The result is
       reported as a classification of arcs into tracking and state-dominated, not used as a
       gate (``ordering``, ``arc_ordering`` and ``classify`` in ``vaspread/stats.py``, report
       section "Delta delay and ordering").
     - ``tests/test_stats.py`` works DD and the ordering out from two means and sigmas. 177 ps and 2.3 ps against
       279 ps and 3.0 ps fails (DD 102 ps, limit 15.9 ps), against 192 ps and 3.0 ps it holds,
       and a DD exactly at the limit holds while 1 fs past it fails. ``early_late`` is tested
       with unequal means in both orders and with ties, and ``arc_ordering`` per point with
       ``classify`` giving state-dominated. No test classifies a whole arc as tracking. The
       design names the state-selection fault (``tests/faults/slow_state.patch``) as turning
       C1 from failing to passing. That fault's build rewrites only the Liberty, and the report
       classifies arcs from the samples, so the classification does not change with the fault,
       and the fault does not cover R5. The fault is aimed at signoff's arcs check
       (``[[fault]]`` slow_state), which passes it (N7).

   * - R6
     - A point inserted below 0.216 ns during refinement made index 2 another slew, so the
       design point moved.
     - minor
     - The design point is index 2 of the 5-point axes, fixed by value (``design_index`` in
       ``vaspread/grid.py``). The sigma axes are kept apart from the refined nominal axes.
       LVF refinement (C2) grows a copy of them per arc and leaves ``sigma_axes`` as drawn, so
       every check takes the design point from the 5-point axes.
     - ``tests/test_mismatch.py`` ``test_design_point_is_the_middle_of_the_sigma_axes`` and
       ``tests/test_grid.py`` ``test_design_index``.

   * - R7
     - With DD from nominal runs the ordering claim was not exact, and the middle value of the
       triples had no stated meaning.
     - minor
     - DD uses sample means (``vaspread/stats.py``). The middle triple value is the nominal
       table that OpenSTA uses, which LVF takes as the mean.
     - The DD part goes with R5 (``tests/test_stats.py``). The triple is one function
       (``vaspread/triples.py``, off the grid ``triple_at`` in ``vaspread/sdf.py``) used by the
       Verilog and SDF writers and their gates: ``tests/test_triples.py`` (a hand calculation with
       the early and late states in both orders), ``tests/test_sdf.py``
       ``test_triple_at_a_grid_point_is_the_triple`` and
       ``test_triple_between_points_adds_the_interpolated_offsets_to_typ``.

   * - R8
     - In a three-state cell an enabled driver undoes an ``.ic`` at once, a disabled Z floats
       5 % above the rail and fails the settle rule, and the enable edge finds Z already at A's
       level. One deck per cell would fail every sample and take A to Z with it.
     - serious
     - Three-state benches of their own (``decks/three_state.sp.j2``, ``vaspread/tristate.py``).
       The enable run holds Z at the opposite rail with a pull that lets go before TE_B moves, as
       signoff's arcs check does, and fails when Z is not there at the edge. signoff does not
       simulate disable arcs, so the disable run is our own: Z held by a source 10 % of the supply
       short of its driven rail, delay to the driver's current falling through 10 % of its held
       value; it never waits for a floating node.
     - On the real sg13g2_ebufn_4 at its design point, nominal: ``tests/test_benches.py``
       ``test_every_arc_and_state_agrees_with_the_hand_written_deck`` (enable and disable, A low
       and high, against ``tests/cases/benches/sg13g2_ebufn_4.sp``) and
       ``test_the_disable_criterion_on_the_wrong_rail_fails``; ``tests/test_tristate.py``
       ``test_an_enable_run_that_starts_enabled_fails`` and
       ``test_a_disable_run_whose_criterion_never_triggers_fails``. Sampled, under eight draws:
       ``tests/test_benches.py`` ``test_every_draw_agrees_with_the_hand_written_deck_under_its_seed``
       and ``test_three_state_sigma_agrees_with_the_hand_written_deck``. Through the flow: the run
       of xnor2_1 and ebufn_4 (method note, Run of xnor2_1 and ebufn_4) refined both three-state
       arcs' nominal grids and left them out of the Liberty on interpolation misses
       (``brief:sg13g2_ebufn_4/TE_B_Z_enable``, ``brief:sg13g2_ebufn_4/TE_B_Z_disable``). In a
       scratch run with 13 points an axis their samples went through the LVF, reduce and write
       stages, and the disable arc was written.

   * - R9
     - ABC refuses nand4_1 and a221oi_1 alone, and aborts with inv_1 and nand2_1 added. It maps
       once a buffer is present, and asserts in ``&nf`` without a two-input NAND.
     - serious
     - The CI library holds inv_1, nand2_1 and buf_8 beside the first cells. A small design
       (``tests/cases/mapped/design.v``) is mapped by Yosys and ABC onto our written library only,
       with a delay target and output loads so that ABC's ``buffer`` places a buf_8. The
       Liberty gives each table size its own ``lu_table_template``, without which ABC crashed
       while reading it.
     - ``make gates`` (``vaspread.checks.mapping``: every instance one of our cells, all five
       present). ``tests/test_mapping.py`` (a kit cell outside our library, a missing cell, a
       wrong pin and garbled netlists fail; the design maps onto all five cells).
       ``tests/test_liberty.py`` ``test_templates_and_pins`` (a template per table size).

   * - R10
     - With one deck per cell and sample, one failed transient failed the whole deck, and the
       fixed seed repeated it on every resume. No arc could be left out and listed.
     - serious
     - Failures are recorded per state, point and sample with their cause (``run_points`` in
       ``vaspread/runs.py``, ``interpret`` in ``vaspread/decks.py``). Only the failed points are
       retried, twice, with twice and then four times the window and a half and then a quarter
       of the step. Then the arc is left out and listed with its cause.
     - ``tests/test_runs.py`` ``test_deck_that_never_settles_fails_after_three_runs`` runs a
       nand4_1 point with a 1 nF load in ngspice. It ends after three runs with the cause of
       the last failure and the one before, and no value.
       ``test_reduce_leaves_out_an_arc_with_a_failed_sample`` leaves out the arc with a failed
       sample and keeps the other, with A and B in both roles.
       ``tests/test_simulate.py`` holds the parse of ngspice output. A truncated output,
       measurement or parameter line fails, and a failed ``meas`` keeps its text. Every value
       must have ngspice's printed form (mantissa and an exponent of two or three digits), and a
       trig and targ measurement, named by the deck's own ``meas`` lines, must end with ``targ=``
       and ``trig=``, so a value cut inside its exponent or before ``targ=`` fails
       (``test_value_cut_before_its_end_fails``, ``test_span_names_come_from_the_deck``).

   * - R11
     - The cache key left out the compiled OSDI files and the kit path, and remote workers would
       write caches that the client never sees.
     - minor
     - ``Context.of`` in ``vaspread/simulate.py`` hashes the ``.spiceinit``, every model
       library, every OSDI file, the kit path and version and the ngspice version. Decks carry
       the netlist inline, so workers receive only deck text and the client writes the cache.
     - ``tests/test_simulate.py``. ``test_context_digest_follows_the_osdi_file`` and
       ``test_context_digest_follows_the_models`` change a file of a made-up kit and get another
       job key. ``test_job_key_follows_deck_files_and_context`` covers the deck, its files and
       the context, and ``test_missing_osdi_file_fails`` an OSDI file that ``.spiceinit`` names
       but the kit lacks.

   * - R12
     - The first parse of a deck drew other mismatch values than the seeded sample.
     - minor
     - Every mismatch deck starts with ``setseed`` and ``reset`` (``decks/arcs.sp.j2``) and
       repeats its first point at the end. When the repeat moves by more than
       ``REPEAT_TOLERANCE`` (``vaspread/runs.py``), every point of the deck is recorded as
       failed.
     - ``tests/test_decks.py`` ``test_seed_lines_only_with_a_seed`` asserts one ``setseed``
       and one ``reset`` before the first ``tran`` of a seeded arc deck, and neither without a
       seed. ``tests/test_path.py`` ``test_deck_carries_the_state_sta_was_given`` asserts
       ``setseed``, ``reset`` and ``tran`` in that order in the path deck.
       ``tests/test_mismatch.py`` ``test_perturbation_with_a_drifting_repeat_fails`` covers
       the repeat in the sensitivity decks. ``tests/test_runs.py``
       ``test_a_sample_deck_repeats_its_first_point_at_the_end`` and
       ``test_a_repeat_that_moved_fails_every_point_of_the_deck`` cover it in the arc decks.

   * - R13
     - The cost per transient left out ``reset``, which costs 26 ms. That made a loop step
       86 ms and CI about 64 minutes on two cores.
     - serious
     - One ``setseed`` and ``reset`` per deck and ``alter`` for every point
       (``decks/arcs.sp.j2``). ``alter`` keeps the draw.
     - ``tests/test_decks.py`` ``test_seed_lines_only_with_a_seed`` (one ``setseed`` and one
       ``reset`` a deck) and ``test_alter_lines_per_point`` (the ``alter`` lines, one ``tran``
       and eight ``meas`` lines for each point). The report's section "Run time" sums the ngspice
       CPU of every table deck of the run (``build/ngspice_cpu.jsonl``).

   * - R14
     - Linear interpolation across nand4_1's slew intervals misses by 4.5 % to 8 %, so
       refinement would grow the tables to about 40 points and multiply the Monte Carlo cost,
       taking CI to 65 minutes.
     - serious
     - LVF tables start from the 5 x 5 sigma axes (``sigma_axes`` in ``vaspread/stages/nominal.py``) on a
       template of their own, while the nominal axes refine up to 9 points (``max_points`` in
       ``spec/vaspread.toml``). An arc's LVF axes grow only where its sigma between points
       misses (C2), also to 9 points at most. In our run four arcs grew, to 6 x 6 or 7 x 7.
     - ``tests/test_liberty.py`` ``test_opensta_reads_without_any_warning`` and
       ``test_opensta_pocv_prints_written_sigma``, on sigma axes other than the nominal ones.
       ``.ci/run`` prints the minutes of ``make test`` on two workers. The committed
       ``lib/vaspread_typ_1p20V_25C.lib`` holds sigma tables of 5, 6 and 7 points an axis.

   * - R15
     - A correct 100-sample table fails one 25 % comparison against a correct 200-sample run
       with a chance of 0.5 %. Over CI's 300 comparisons that is 1.5 expected chance misses, and
       over the release's 10,200 about 51, each dropping a correct arc.
     - serious
     - CI compares a fixed list of 12 points (``ci_sigma_points`` in ``spec/vaspread.toml``,
       count enforced by ``vaspread/checks/sigma.py``). The report prints expected and observed
       chance misses (``chance_miss_probability`` in ``vaspread/stats.py``). Release tables
       use 400 samples.
     - Report section "Chance misses of the sigma gate", written by ``make report``.
       ``cells/sigma_points.toml`` lists the 12 points, 56 comparisons with those of the
       default group. ``tests/test_sigma.py`` ``test_short_points_list_fails`` (11 points
       against 12). ``tests/test_stats.py``
       ``test_chance_miss_probability_against_a_simulation`` compares
       ``chance_miss_probability`` with 20,000 simulated pairs at shares of 10 % and 15 %, not
       at the gate's 25 %. The 400-sample release part is not built yet (``brief:release``).

   * - R16
     - The length fault rehashed every nand4_1 deck (13,040 transients) and the seed fault
       every sample deck (80,000 transients, 40 minutes on two cores).
     - serious
     - Each fault's build remakes only what its catching check reads (``Makefile`` targets
       ``fault-seed``, ``fault-length`` and ``fault-write``).
     - The seven ``[[fault]]`` entries of ``signoff/vaspread.toml`` (sigma_swapped_consistency,
       sigma_swapped_sigma, seed_fixed, slow_state, slow_state_group, slow_state_consistency and
       length_doubled), run by ``signoff run`` in ``make test``. slow_state stays open (N7).
       ``tests/test_faults.py`` checks that every patch applies to the tree without fuzz, says
       in its first line that it is a deliberate test bug and is named by a ``[[fault]]``, and
       that every fault names a patch that exists. ``.ci/run`` prints the minutes of
       ``make test``, faults included.

   * - R17
     - CI's budget left out the mapping cells inv_1, nand2_1 and buf_8.
     - minor
     - The design counts 29 states in the CI rows, about 47 minutes on two cores in all.
     - The mapping cells are not built yet (``brief:cell:sg13g2_inv_1``,
       ``brief:cell:sg13g2_nand2_1``, ``brief:cell:sg13g2_buf_8``). The first step's figure
       comes from the CI run that the method note names.

   * - R18
     - An off-grid sigma gate at every interval of every state would add 17 to 22 minutes on two
       cores to CI.
     - serious
     - The design searches the intervals with a 25-draw same-draw pilot on the fastest and the
       slowest state, and gates a fixed, counted list of points under run seed 3. Today the LVF
       axes grow after the table run from one off-grid sample point per state (C2).
     - Not built yet (``brief:lvf_pilot``, ``brief:offgrid_sigma_gate``). A development run of
       the pilot held the off-grid points on every arc, but it filled most axes to 9 x 9 and would
       take CI to 85 to 90 minutes on two cores (method note, section "LVF between grid points").

   * - R19
     - A 100-sample gate against 100-sample tables splits on noise, and a split point drawn with
       the tables' own seeds shares their error, so splitting never cures a noise miss.
     - serious
     - The pilot compares an interval point with the interpolation of the grid sigmas of the same
       draws, and the accuracy gate compares with 200 samples of its own seed, with the expected
       chance misses printed.
     - Not built yet (``brief:lvf_pilot``, ``brief:offgrid_sigma_gate``). Today's off-grid
       sample point of each state is compared at 25 % or 0.5 ps by the unseen-point gate.

   * - R20
     - One SDF triple for both senses of a non-unate input: xnor2_1 A to Y rise comes from A
       rising with B high and A falling with B low, and Icarus ignores ``COND``.
     - serious
     - Edge-sensitive specify paths and edge-qualified IOPATHs, with no ``COND``.
     - ``tests/test_verilog.py`` ``test_a_non_unate_input_gets_edge_paths_with_four_triples``,
       ``tests/test_icarus.py`` ``test_non_unate_case_keeps_four_delays_apart``, and the
       hand-made xnor-like case of ``tests/cases/sdf/`` through ``vaspread.checks.sdf case`` and
       the Icarus gate in ``make gates``. On the real sg13g2_xnor2_1 only its benches run so far:
       ``tests/test_benches.py`` compares each sense of A and B at the design point with a
       hand-written deck, and a swapped sense fails (``test_a_swapped_sense_fails``). In the run of
       xnor2_1 and ebufn_4 (method note, Run of xnor2_1 and ebufn_4) its model was written with
       edge paths from its own tables, and signoff's liberty check read it against the Liberty. An
       SDF of a design with xnor2_1 is not written yet (``brief:release_views``).

   * - R21
     - Points added in later decks of the same seed parse sample k again, and adding them to the
       cell's deck changes every hash.
     - minor
     - The design settles the LVF axes by the pilot before the table run, so each table sample
       is one deck with all its points. Until the pilot is built, the LVF points added after the
       table run are run in later decks of the same seeds, and such a deck must read back
       exactly the device parameters of the seed's first deck or the stage stops.
     - ``tests/test_montecarlo.py`` ``test_a_later_deck_of_a_seed_must_draw_the_same_parameters``. The
       one-deck rule waits for the pilot (``brief:lvf_pilot``).

   * - R22
     - A per-instance SDF is not the triple at the design point that the brief defines.
     - minor
     - ``mapped_design.sdf`` holds the design-point triples and ``mapped_design.instance.sdf``
       each instance's own.
     - ``tests/test_sdf.py`` ``test_the_writer_writes_both_files_with_edge_iopaths``.

   * - R23
     - An off-grid gate against independent runs fails correct tables by chance: about 150
       comparisons of 100-sample tables against 200-sample runs expect 0.7 chance misses, and at
       half the bound of interpolation error a comparison misses about 7 % of the time.
     - serious
     - The gate between grid points compares with the tables' own draws, and the independent run
       off the grid is a printed score with its expected misses.
     - Not built on main (``brief:offgrid_sigma_gate``). Built and run on the branch
       ``issue-16-pilot``; it does not land while the pilot's keep rule leaves CI arcs out (method
       note, section "LVF between grid points").

   * - R24
     - A bench of the current decks cancels a change in their cost, so a deck that became twice
       as costly would still pass the budget.
     - serious
     - ``make bench`` times the frozen reference deck ``decks/reference.sp``, whose SHA-256
       stands in ``spec/checks.toml`` [bench], and refuses a deck whose text differs.
     - ``tests/test_bench.py`` ``test_one_changed_character_fails``,
       ``test_the_bench_refuses_a_changed_deck_in_one_line`` and
       ``test_projection_and_scaling_against_a_hand_calculation``.

   * - R25
     - Committed release outputs go stale while CI stays green.
     - serious
     - ``release/`` holds the reduced results, and on every landing ``vaspread.checks.release``
       writes the Liberty and the models again from them and compares each with the committed
       file, and signoff judges the committed views (``signoff/release.toml``). The fingerprints of
       the decks are not built yet, so a changed deck template is not caught until the next
       ``make release``.
     - ``tests/test_release.py`` (``test_a_writer_that_drops_three_state_fails_the_liberty``,
       ``test_an_edited_model_fails``, ``test_a_missing_file_fails_naming_it``,
       ``test_a_cell_left_out_of_the_release_is_reported_not_passed``). The fingerprints stand in
       ``brief:release``.

   * - R26
     - The pilot keeps arcs up to the whole bound on a noisy estimate.
     - serious
     - An arc is kept only when its worst same-draw difference plus the pilot's measured noise
       stays within the bound, and every kept arc's worst interval is on the gate's list.
     - Not built on main (``brief:lvf_pilot``). On the branch ``issue-16-pilot`` the rule leaves
       out a221oi_1 C1, inv_1 A and nand2_1 B, which the CI library needs (method note, section
       "LVF between grid points").

   * - R27
     - The CI budget does not close on two cores, and a limit judged on raw CPU seconds passes
       or fails with the host.
     - serious
     - ``.ci/run`` fails when its own elapsed time passes 60 minutes and prints the CPU and the
       two-core projection scaled to the reference speed, for reading only.
     - ``tests/test_bench.py`` ``test_elapsed_time_against_sixty_minutes`` and
       ``test_the_command_fails_past_sixty_minutes``; ``.ci/run`` on every landing.

   * - C1
     - SDF written at one fixed design point for every instance would ignore each instance's
       own slew and load.
     - none given
     - Each instance gets its triple at its own slew and load in ``mapped_design.instance.sdf``,
       and every typ entry is gated against OpenSTA's ``report_dcalc`` delay of the same arc and
       edge within 0.01 ps (``vaspread.checks.sdf design`` in ``make gates``).
     - ``tests/test_sdf.py`` ``test_two_instances_with_different_loads_get_different_triples``,
       ``test_typ_gate_bound_in_each_direction``,
       ``test_the_writer_fails_on_an_instance_whose_slew_opensta_did_not_report``.

   * - C2
     - The sigma between grid points is never compared, so an LVF table could be right at its
       points and wrong between them.
     - none given
     - Each state's 100-sample run also covers one point a third into an interval of the LVF
       axes, taken from a fixed list of intervals that includes the last one
       (``SAMPLE_INTERVALS`` in ``vaspread/grid.py``). After the table run its sigma is
       compared with the interpolated sigma tables at 25 % or 0.5 ps. Where it misses, one LVF
       axis of that arc gains the geometric midpoint of the interval around the point, the slew
       axis first and the other one in turn if the point still misses, and the new points get
       100 samples with the same seeds. The drawn device parameters of each seed must equal those
       of its first deck, or the stage stops. An axis takes up to 9 points, after which the arc is
       left out and listed (``vaspread/stages/lvf.py``, stage ``lvf``). The
       unseen-point gate compares the same point with the written Liberty
       (``vaspread/checks/unseen.py``, kind "sample sigma"). In our run the LVF axes grew to
       6 x 6 on sg13g2_nand4_1 A and sg13g2_a221oi_1 A1, 6 x 5 on nand4_1 C and 7 x 6 on
       a221oi_1 C1, and no arc was left out.
     - The unseen-point gate in ``make gates``, with its "sample sigma" row in the report
       section "Gates", and the report section "LVF refinement". ``tests/test_unseen.py``
       ``test_sample_sigma_against_the_written_sigma`` (a sigma just inside and just past
       25 % and the 0.5 ps floor, both directions). ``tests/test_lvf.py`` tests ``lvf_miss``
       (just past 25 % and 0.5 ps in both directions, the midpoints named, the last interval
       too) and the rounds of the lvf stage (a bump along slew costs one new slew value, a
       bump along load is reached in the second round). ``tests/test_montecarlo.py``
       ``test_a_later_deck_of_a_seed_must_draw_the_same_parameters``.

   * - C3
     - The Icarus and ``read_sdf`` gates ran only in CI, on the CI cells. The release cells
       outside CI, with the non-unate inputs of xnor2_1 and mux4_1, would not pass through them.
     - none given
     - Both gates run in CI on the five CI cells, both SDF files of the mapped design and the
       hand-made non-unate case, and are to run in the release run on all eight cells. Each
       sense of a non-unate input gets edge-sensitive specify paths and edge-qualified IOPATHs,
       which Icarus 13 keeps apart, and no SDF holds ``COND``, which Icarus ignores (R20).
     - ``make gates`` (``vaspread.checks.icarus`` on the models and both SDF files, and on the
       case; ``vaspread.checks.sdf`` for ``read_sdf``). ``tests/test_icarus.py``
       ``test_typ_delay_off_by_one_ps_fails``, ``test_swapped_rise_and_fall_fails``,
       ``test_bench_line_not_understood_fails``; ``tests/test_sdf.py``
       ``test_read_sdf_gate_fails_on_a_misspelt_instance``. The release part stands in
       ``brief:release_views``.

   * - C4
     - An error of a factor of 2 shared by both Monte Carlo runs passes the sigma comparison,
       because the table run and the independent run both carry it.
     - none given
     - A first-order sensitivity run moves every device's ``delvto``, ``factuo``, ``w`` and
       ``l`` by one kit sigma in separate nominal runs and takes the root-sum-square of the
       changes (``sensitivity`` in ``vaspread/mismatch.py``). The table sigma must lie within
       30 % of it both ways (``vaspread/checks/sensitivity.py``, bound in ``spec/checks.toml``)
       at the design point of sg13g2_nand4_1 A and sg13g2_a221oi_1 C1. Measured at the design
       point, table over predicted is 0.88 to 1.04 on nand4_1 A and 0.94 to 1.09 on a221oi_1 C1
       (state A1 and B1 high).
     - ``tests/test_mismatch.py`` (``test_bound_on_both_sides``,
       ``test_prediction_is_root_sum_square``, ``test_perturbations_give_the_root_sum_square``,
       ``test_sensitivity_of_nand4_with_ngspice``) and the sensitivity gate in ``make gates``.
       The inv_1 point is not built yet (``brief:cell:sg13g2_inv_1``).

   * - C5
     - The default group of an arc with several states takes the slowest state's nominal with
       the fastest state's early sigma. Its early bound lies DD above the fastest state's, too
       late for hold analysis, even on a tracking arc.
     - none given
     - The report and every datasheet state that the default group stands for all states in late
       analysis only, and that early analysis of arcs with several states uses the conditional
       groups (``vaspread/report.py``, section "Delta delay and ordering";
       ``vaspread/stages/datasheet.py``).
     - ``make report`` prints the statement; ``tests/test_report.py``
       ``test_ordering_section_says_the_default_group_is_for_late_analysis_only``. Every
       datasheet prints it for each arc with more than one state (``tests/test_datasheet.py``).

   * - N1
     - Refinement with arithmetic midpoints does not converge within 9 points. On
       sg13g2_nand4_1 A, after one round of halving, an interval midpoint still missed by 1.13
       times the half bound, and the arc needed 14 x 16 points. Adding every missing midpoint in
       one round can also spend the points on the wrong intervals: on made-up delays curved along
       slew (``tests/test_nominal.py``), a curvature of 3.1 filled the axis and left the last
       interval at 1.39 times the whole bound.
     - none given
     - The inserted point is the geometric midpoint of the interval, so the geometric axis stays
       geometric (``midpoints`` in ``vaspread/grid.py``), and only the worst midpoint of each axis
       joins in a round. On the made-up delays the same case then ends at 0.50 of the whole
       bound. All nand4_1 arcs converge at 9 x 7 or 9 x 8.
     - The nominal stage of ``make lib`` and the report section "Nominal refinement", which
       prints each arc's axes and worst miss. ``tests/test_grid.py``
       ``test_geometric_midpoints``. ``tests/test_nominal.py`` ``test_a_plane_needs_no_refinement``,
       ``test_a_curved_slew_axis_gains_points_and_stays``,
       ``test_a_full_axis_within_the_whole_bound_keeps_the_arc`` and
       ``test_an_axis_that_cannot_reach_the_bound_in_nine_points_leaves_the_arc_out`` run
       the nominal stage on made-up delays.

   * - N2
     - The half-bound target of refinement cannot be reached within 9 points on
       sg13g2_a221oi_1 C1. A rise transition midpoint at 0.159 ns and 1 fF missed by 2.03 ps
       against 1.90 ps (half of 5 %) with 9 slew points.
     - none given
     - When an axis is full, the arc stays while every checked midpoint is within the whole
       bound (5 % or 2 ps, the unseen-point and signoff bound), and the report prints its
       margin. Past the whole bound the arc is left out (the nominal stage,
       ``vaspread/stages/nominal.py``). Centre points, off the grid in both axes, are judged by the
       unseen-point gate, not by refinement.
     - The report section "Nominal refinement" marks such an arc "axes full" with its share of
       the bound. The unseen-point gate in ``make gates`` judges the centre points.
       ``tests/test_nominal.py`` ``test_a_full_axis_within_the_whole_bound_keeps_the_arc`` (9 slew
       points, margin between half and the whole bound, arc kept) and
       ``test_an_axis_that_cannot_reach_the_bound_in_nine_points_leaves_the_arc_out``.

   * - N3
     - With the OSDI PSP devices and a maximum step near a twelfth of the output transition, ngspice
       steps at the maximum step almost everywhere: over a 6 ns nand4_1 run a maximum step of 1, 2,
       5 and 10 ps gave 6020, 3020, 1220 and 621 points. Its truncation-error control does act at
       larger steps (``trtol`` 0.02 with a 1 ns maximum: 124 points), but placed its points where
       the charge changes fastest, and the transitions read 0.6 to 0.9 ps off with about three
       times the scatter of a fixed 8.3 ps step. A time point costs about 0.35 ms on a221oi_1
       (2.2 Newton iterations of device evaluation), so a run's cost follows its point count.
     - none given
     - The maximum step of each run is set from its own expected output transition (N8), and no
       tolerance option is changed.
     - The step gate (N11) and the report's section "Run time", which sums the CPU of every deck.

   * - N4
     - In OpenSTA 3.1.0 ``report_dcalc`` segfaults when ``sta::set_pocv_mode normal`` is set
       after the first delay calculation. ``report_dcalc -max`` prints the late table under both
       sigma labels. ``report_checks -format json`` crashes in POCV mode. The 0.1 mOhm net
       shorts in ``write_path_spice`` decks stopped ngspice with "timestep too small" on about
       16 of 100 seeds.
     - none given
     - ``sta/path.tcl`` sets the statistical mode before any delay calculation, reads each
       sigma from its own ``max`` or ``min`` report and uses no JSON output. Our path deck
       raises the shorts to 1 Ohm (``SHORT_OHMS`` in ``vaspread/checks/path_sta.py``).
     - ``tests/test_path.py`` (``test_arc_sigmas_come_from_their_own_tables``,
       ``test_dcalc_report_without_late_sigma_fails``,
       ``test_deck_carries_the_state_sta_was_given``, which asserts that no 0.1 mOhm short is
       left, ``test_one_sample_runs_in_ngspice``) and ``tests/test_liberty.py``
       ``test_opensta_pocv_prints_written_sigma``.

   * - N5
     - With 6 steps across the output transition, transition sigmas are noisy. At
       sg13g2_a221oi_1 A1 (state A2 and B1 high), 1.33 ns and 7.2 fF, the rise-transition
       samples of two neighbouring points correlate only 0.80, and their sigmas read 1.88 ps and
       2.58 ps. With 12 or 24 steps they read 2.13 ps and 2.17 ps, with a correlation of 0.9999;
       with 8 steps 2.31 ps and 2.10 ps (correlation 0.947), with 10 steps 2.21 ps and 2.10 ps.
       Delay sigmas did not move. Two later commits lowered the count to 8 and then 7 so that CI
       fitted its budget, against the rule that no deck is made coarser to fit a budget.
     - none given
     - Every run takes 12 steps across its own expected output transition again, in nominal and
       Monte Carlo decks (``STEPS_NOMINAL`` and ``STEPS_SAMPLE`` in ``vaspread/decks.py``). The
       budget is met by the per-edge runs (N8) and the shorter Monte Carlo windows (N9), not by
       fewer steps.
     - The step gate (N11), on every CI run.

   * - N6
     - Without ``destroy all`` after each point, a failed ``tran`` could leave the previous
       point's plot current, so the next ``meas`` lines would read stale values. Plots piling up
       also made a 200-point deck 16 % slower.
     - none given
     - Every point of ``decks/arcs.sp.j2`` ends with ``destroy all``.
     - ``tests/test_decks.py`` ``test_every_point_destroys_its_plots_after_its_measurements``.

   * - N7
     - signoff's arcs check passes the default timing group of sg13g2_a221oi_1 C1 when it holds
       the fastest side state's tables (C1-Y/rise: table 114.5 ps, ngspice 114.5 to 172.1 ps
       over the states, judged pass). Its help asks for the slowest state that the group
       allows.
     - none given
     - None in our code, since the check is signoff's. The fault slow_state stays open with the
       row ``vaspread:faults:slow_state`` in ``signoff/pending``, which starts with ``tool:``.
       The Liberty consistency gate stands in for it (fault slow_state_consistency, same
       patch). A second fault, slow_state_group, writes the conditional group of the slowest C1
       state (A1 and B1 high) with the fastest state's tables, and signoff's arcs check catches
       it.
     - ``[[fault]]`` entries slow_state, slow_state_consistency and slow_state_group in
       ``signoff/vaspread.toml``, with ``tests/faults/slow_state.patch`` and
       ``tests/faults/slow_state_group.patch``. In our run signoff's verdict was SIGNOFF OPEN
       for this row only, and ``make signoff`` reports it as not signed off.

   * - N8
     - One transient per point held the rising and then the falling input edge. On
       sg13g2_a221oi_1 the rising output of A1, A2, B1 and B2 with the partner input high starts
       with inner nodes of the pull-up stack stranded near 0.55 V after the first edge (0.22 V at
       DC), so its delay followed the window: 127.8 to 137.3 ps for 0.6 to 20 ns at A1 (A2 high),
       0.216 ns and 1 fF, against 146.0 ps from a DC start, and the nominal, Monte Carlo and retry
       windows each measured another value. The faster edge's transition also set the step of the
       slower edge, which took up to twice the steps it needed. Found by a review of the change
       to one run per edge, which had been planned for the step alone.
     - none given
     - Each point is two runs in one deck and one draw, one per input edge, each from its own DC
       operating point and with the step of its own output transition (``transients`` and
       ``Point.step`` in ``vaspread/decks.py``). This departs from the architecture's single
       transient with two edges. The output at each DC start must lie within 1 % of its rail,
       and a failed operating point is named. The rising output of those a221oi_1 arcs moves by
       6 to 13 % at light load; C1 and nand4_1 do not move.
     - ``tests/test_runs.py`` ``test_the_rising_output_does_not_depend_on_the_window`` (a221oi_1
       A1, state 1000, 0.216 ns, 1 fF: windows of 0.6, 1.2 and 3 ns agree to 0.01 ps, and the
       delay lies between 140 and 152 ps). ``tests/test_decks.py``
       ``test_each_run_takes_the_step_of_its_own_edge``, ``test_operating_point_off_its_rail_fails``,
       ``test_failed_operating_point_has_its_own_cause``,
       ``test_runs_join_into_one_block_only_when_both_are_there``.

   * - N9
     - With each run starting from DC, no measurement uses the settle tail of a Monte Carlo run,
       which took 26 to 57 % of its time at the points a review measured, and the rule that a
       window never ends inside the input ramp made the large-slew, light-load points the most
       expensive (sg13g2_buf_8 at 2.5 ns and 1 fF: 689 points, 430 when the run ends after its
       last crossing). The settle check had never tested that the output is monotonic either.
     - none given
     - Nominal runs keep the settle rule and measure the last crossing (the 80 % point of a rising
       output, 20 % of a falling one). Monte Carlo runs stop 1.1 times that crossing (or the
       input's own 50 % crossing if later) after the input edge, plus 20 ps (``sample_points`` in
       ``vaspread/montecarlo.py``). Their rails are checked at the DC starts. Every run measures the
       first and last crossing of the 50 % level and of the last slew threshold, and fails when
       they lie more than a step apart. The DC pairing holds for combinational benches; the
       three-state benches will check the enable edge's end rail at the disable bench's start and
       keep the disable criterion at the end of their own window (row ``brief:three_state``).
     - ``tests/test_decks.py`` ``test_a_second_crossing_more_than_a_step_later_fails`` (just inside
       and just past one step, both runs, both levels), ``test_a_run_without_settling_needs_no_end_value``,
       ``test_a_run_without_settling_measures_no_settle``,
       ``test_a_run_may_end_inside_the_ramp_but_not_before_the_input_crossing``.

   * - N10
     - A retry doubled the window and halved the step, so a sample whose crossing fell just beyond
       its window was measured with another step than its neighbours: 5.8 ps on a delay at
       0.216 ns and 202 fF where the step was set by the run's length.
     - none given
     - The first retry doubles the window and keeps each run's step; the second takes four times
       the window and half the step, for runs that did not converge (``Point.retried``).
     - ``tests/test_decks.py`` ``test_a_retry_doubles_the_window_and_keeps_the_step_until_the_last``
       and ``test_the_step_follows_the_run_and_at_least_fifty_steps``.

   * - N11
     - The step counts of the method note came from single comparisons, so nothing would notice a
       deck that became too coarse.
     - none given
     - The step gate (``vaspread/checks/steps.py``, bounds and its nine fixed points in
       ``spec/checks.toml``) takes the table run's first 25 draws at each point, runs the same
       draws again with a quarter of the step (the device parameters read back must equal the
       table run's), and fails when a mean moves by more than 1 %
       or 0.4 ps or a sigma by more than 5 % or 0.1 ps, a fifth of the unseen-point and sigma
       bounds. The points cover the design point, a rise to fall ratio near 2, a large slew on a
       small load and both last intervals.
     - ``tests/test_steps.py`` (each bound just inside and just past, both signs; worst picks in
       both orders; missing settings, points, table run and draws, a table run of other seeds; one
       nand4_1 point in ngspice, its table samples from the flow's own sample run) and the step
       gate in ``make gates``. The gate first ran the decks' own step as well, which only repeated
       the table run; it now reads those values from the table run.

   * - N12
     - Back at 12 steps a transition, CI projected to about 79 minutes on two cores. Runs that start
       from DC and stop after the last crossing are short, so the floor of 50 steps a run, not the
       12 steps a transition, sets the step of most Monte Carlo runs: about 52 of the 70 points of
       a run, the rest following breakpoints. Without the floor a221oi_1 decks took 14 % fewer
       points, but the worst figure of the step gate rose from 0.28 to 0.49 of its bound
       (a221oi_1 B1 fall transition sigma at 2.5 ns and 202 fF, 2.5 % under the fine run).
     - none given
     - The floor stays, since dropping it would make the decks coarser to fit the budget. The
       input edge starts at the DC operating point instead of 10 ps later, which saves the points
       that followed that breakpoint (6 % of a221oi_1's, with the step unchanged or finer).
       ``.ci/run`` uses every core and fails when the run's CPU seconds project to more than
       60 minutes on two cores.
     - The projection that ``.ci/run`` prints, and the figures of the CI run in the method note.

   * - N13
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told otherwise, so tests that
       compared times in seconds passed values up to 1 ps off: a step of 1.8 ps passed as 2 ps.
     - none given
     - Tests of times in seconds give ``rel`` and ``abs=0`` (``tests/test_decks.py``,
       ``tests/test_capacitance.py``, ``tests/test_path.py``, ``tests/test_runs.py``).
     - The tests named.

   * - N14
     - Off the grid, the instance SDF interpolated min and max on the LVF axes and typ on the
       finer nominal axes. Where the delay bends between LVF points the bounds fell towards typ
       (inv_1 u0 rise 0.070:0.079:0.079 ns at 0.1 ns and 10 fF in the CI run of cf9e266, where a
       direct 100-sample run under run seed 7 gave a mean less and plus three sigma of 75.8 and
       83.6 ps).
     - none given
     - min and max are typ plus the early and late bounds' offsets from the nominal, interpolated
       on the LVF axes (``triple_at`` in ``vaspread/sdf.py``). On the tables of the CI run of
       cf9e266, u0 rise now reads 74.37:78.82:83.24 ps.
     - ``tests/test_sdf.py`` ``test_triple_between_points_adds_the_interpolated_offsets_to_typ``
       (the expected bounds weighted from the four corner offsets in the test itself, off the
       grid in both axes and in the last interval of each) and
       ``test_a_bent_delay_keeps_its_three_sigma_off_the_grid``.

   * - N15
     - No path gate timed a buf_8 arc. ABC puts the buffer on the strobe's fan-out of the mapped
       design, but the path with ports of its own (select to gated_path) stays on the inverter's
       side of the fan-out.
     - none given
     - A third path case, ``tests/cases/buffer_path/``: nand2_1 and inv_1 drive the input of a
       buf_8, which drives 0.5 pF at the output port (``make gates``, build folder
       ``build/path_buffer``, report section "Path through the netlist with the buffer").
     - The path gate in ``make gates``; ``tests/test_path.py``
       ``test_the_buffer_case_times_buf_8_into_a_heavy_load``.

   * - N16
     - sg13g2_ebufn_4's A to Z tables omitted Z's own capacitance, so OpenSTA read them 10 fF too
       far out.
     - none given
     - Indexed on external load plus Z's capacitance per edge.
     - External-load gate; 5 fF release path case.
