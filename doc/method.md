# Method note: local-mismatch tables of the CI cells

We characterise each combinational arc of a cell for every side-input state that sensitises it,
on the kit's own transistor netlist, once on the nominal model (`mos_tt`) and 100 times on the
local mismatch model (`mos_tt_mismatch`). The nominal runs give the delay and slew tables, the
samples give the LVF sigma tables. The Liberty holds one conditional timing group per state and,
for an arc with several states, a default group built from them. Every number comes from our own
ngspice runs; nothing is taken from the kit's Liberty apart from its header.

## Flow

The characteriser runs as thirteen stages, one module each under `vaspread/stages/`. Each stage
reads the files that earlier stages wrote under `build/` and writes its own.

| stage | decks it runs | result |
|---|---|---|
| prepare | none | the header values, each cell's netlist, area, arcs and states |
| maxload | nominal, fastest slew, every state | `max_capacitance` |
| nominal | nominal, every state at the grid, the refinement midpoints and the unseen points | nominal tables and their axes |
| capacitance | charge over swing per pin and sensitising state | pin capacitances |
| sample | 100 mismatch samples, every state at the LVF grid and one unseen point | sample values per point |
| lvf | 100 mismatch samples at the midpoints added where the unseen sigma misses | LVF axes |
| independent | 200 mismatch samples at the fixed sigma points | sample values per point |
| globalset | 100 samples of `mos_tt_stat`, fastest and slowest state of each edge, design point | global sigma beside the local one |
| reduce | none | per-state tables, default-group inputs, DD and ordering, arcs left out |
| kfactor | nominal, the fastest and slowest state of each arc and edge on a local 5 x 5 grid | the paper's equation per arc, edge and state |
| write | none | the Liberty |
| verilog | none | a Verilog model per cell with its specify triples |
| datasheet | none | a PDF per cell |

Points become decks, runs and retries in `vaspread/runs.py`, the Monte Carlo windows and sample
files come from `vaspread/montecarlo.py`, and only `vaspread/simulate.py` starts ngspice. Our gates
in `vaspread/checks/` read the stage results and compute their figures there. The reduce stage
calls the unseen-point figures of that gate to leave an arc out.

## Bench

Each state is measured at each point of the table by two transient runs in one deck, one for the
rising input edge and one for the falling. Each run starts from the DC operating point with the
related input at its starting level and the other inputs at the state's levels, and the input
then ramps once, straight, so that its slew thresholds are the table slew apart. The load is a
capacitor. Thresholds, slew derate, supply and temperature come from the header of the kit's
`sg13g2_stdcell_typ_1p20V_25C`.

| quantity | measured from | to |
|---|---|---|
| delay | input at 50 % | output at 50 % |
| transition | output at 20 % (80 % falling) | output at 80 % (20 % falling), divided by the slew derate |
| last crossing | input edge start | output at 80 % (20 % falling) |
| settling (nominal runs) | input edge start | output within 1 % of its new rail |

- Every run starts from its own DC operating point, never from the end of the other edge. In one
  transient with both edges, sg13g2_a221oi_1 A1 (A2 high) left the inner nodes of its pull-up stack
  stranded near 0.55 V after the rising input edge (0.22 V at DC), and the rising output's delay
  then followed the window: 127.8 ps to 137.3 ps for windows of 0.6 ns to 20 ns at 0.216 ns and
  1 fF in the review of this change, against 146.0 ps from a DC start in the CI run named below.
  The rising output of A1, A2, B1 and B2 with the partner input high moved by 6 to 13 % at light
  load; C1 and nand4_1 did not move (equal to 0.0001 ps on nand4_1 A and D). signoff's arcs check
  also starts from a DC operating point.
- The output at the start of each run must lie within 1 % of its rail. The other run starts at
  the rail that this run's edge ends at, so this checks, for every sample's draw, both rails of
  the static function. A failed operating point is named as such.
- A static output crosses each level once. Every run also measures the last crossing of the 50 %
  level and of the last slew threshold, and a point fails when either lies more than one time step
  after the first crossing.
- Nominal runs last until the output has settled within 1 % of its new rail, times 1.3, and never
  end inside the input ramp; the settle is checked at the end. Their settle and last-crossing times
  size the windows of the later runs at that point.
- Monte Carlo runs stop 1.1 times the nominal run's last crossing (or the input's own 50 %
  crossing if later) after the input edge, plus 20 ps. Nothing is measured after the last
  crossing, and a run from a DC start needs no settled end for the next edge. The last crossing
  spread by 1.0 to 2.3 % over 60 draws at the points we looked at, so a margin of 1.1 lies 7 sigma
  or more out.
- The time step is the only step control that matters with the kit's OSDI models at these steps:
  over a 6 ns nand4_1 run, a maximum step of 1, 2, 5 and 10 ps gave 6020, 3020, 1220 and 621
  points. Each run's maximum step is its own expected output transition divided by 12 (from the
  nominal run of the same point, or of the grid points around it), and never more than a fiftieth
  of the run. Twelve steps is where transition sigma stops moving (at a221oi_1 A1, 1.33 ns and
  7.2 fF, two neighbouring points read 1.88 and 2.58 ps at 6 steps and 2.13 and 2.17 ps at 12 and
  at 24). The step gate repeats that comparison on every CI run at fixed points.
- A point whose measurement fails is run again in a new deck, at most twice: first with twice the
  window and the same step, so that a sample whose crossing fell beyond its window keeps the step
  of its neighbours, then with four times the window and half the step. It then counts as failed,
  and an arc with a failed point is left out of the library and listed with the cause. No failed
  point gets a value.
- After each run the deck destroys its plots, so a `tran` that stops early can never hand the
  previous run's waveforms to the next `meas`.
- The path gate's own deck keeps a rising and a falling input edge in one transient, three path
  delays apart. Its stages (nand4_1 and a221oi_1 C1) have no stranded node, and its figures moved
  by less than 0.2 ps when the cell tables changed to DC starts.

## Three-state benches

sg13g2_ebufn_4 drives Z from A while TE_B is low and lets it float while TE_B is high. Its A to Z arc
(one state, TE_B low) uses the bench above. TE_B gets a `three_state_enable` arc on its falling edge
and a `three_state_disable` arc on its rising one, each with A low and A high as states. A state
switches Z one way only, and Liberty files z to 1 and 0 to z under rise, z to 0 and 1 to z under
fall. Both benches live in `decks/three_state.sp.j2` and `vaspread/tristate.py`, one run per state
and point. The cell's output reaches its load through a 0 V probe source.

| run | before the edge | edge | delay | transition |
|---|---|---|---|---|
| enable | a 1 mS pull holds Z at the rail opposite to A for the operating point and ramps off from 20 to 40 ps; TE_B moves at 100 ps | TE_B falls | TE_B at 50 % to Z at 50 % | Z from 20 % to 80 % (80 % to 20 % falling), over the slew derate |
| disable | a source holds Z 10 % of the supply short of A's rail through 1 mOhm, so the driver delivers a steady current | TE_B rises | TE_B at 50 % to the first time after the edge starts that the probe current falls through 10 % of its held value | the probe current from 80 % to 20 % of its held value (first crossings), over the slew derate |

- An enable run fails when Z is not within 1 % of the opposite rail when TE_B starts to move, so a
  run that starts enabled is refused. signoff's arcs check prepares its enable runs the same way,
  with a conductance to the opposite rail that is released before the edge.
- A disabled output floats, so a criterion that waits for a capacitor to swing would time the load's
  leakage. Holding Z with a stiff source makes the disable delay the driver's own turn-off, and it
  does not depend on the load. A pull resistor to the opposite rail was tried first, in development
  runs on this session's host at 0.216 ns and 50 fF with A high. With 5, 20 and 100 kOhm, Z sat 17 %,
  4 % and 0.9 % below its rail, and the current through the pin fell through 10 % of its held value
  0.38 ns and 1.02 ns after the start of the run and not at all within 2 ns. The node between the
  stacked p-channel devices keeps feeding Z through the device that stays on, so the fall followed
  the resistor, not the driver.
- A disable run fails when Z is not held at its level, when the held current has the wrong sign for
  the driven level, and when the current is still above 10 % of its held value at the end of the
  run. Held near the wrong rail, both disable states move (A low 97.7 ps against 110.8 ps, A high
  26.1 ps against 47.8 ps at 0.216 ns, in a development run on this session's host) and the run
  refuses the level.
- The disable run times the first crossings after TE_B starts to move, not the last ones. TE_B
  drives the gate of the upper p-channel device directly, and while it still ramps, its coupling
  into the node between the stacked devices reaches Z through the device that stays on. With A high
  at 0.126 ns (development run on this session's host) the current fell through 10 % at 248 ps, rose
  back to 10 % at 300 ps and fell again when TE_B reached the rail. The last crossing timed that
  coupling, so the A-high delay jumped from 96.0 ps at 0.126 ns to 42.6 ps at 0.131 ns. With the
  first crossing it reads 42.9 and 42.6 ps there.
- signoff's arcs check does not simulate `three_state_disable` (its note: "entry types that are not
  simulated: three_state_disable"), so our criterion has nothing in signoff to agree with. The item
  stands in `signoff/pending` with a `tool:` row, and the comparison with a hand-written deck below
  stands in.
- OpenSTA 3.1 warns on a timing group that has a delay table and no transition table, three-state
  disable groups included, so the disable group carries the current's fall time as its transition.

## Output capacitance with the driver off

The Z pin of a three-state cell gets `capacitance`, `rise_capacitance` and `fall_capacitance` from
charge over swing, as the inputs do, in every state that turns its driver off (TE_B high, A low and
high), each edge taking the larger state. A second method checks it: the small-signal capacitance at
Z, averaged over 0 V to the supply, in the same states. In a development run on this session's host
(`tests/test_capacitance.py`, `test_charge_over_swing_at_the_disabled_output_agrees_with_the_small_signal_average`)
they read:

| state | charge, rise | charge, fall | small-signal average |
|---|---|---|---|
| A low, TE_B high | 8.37 fF | 8.37 fF | 8.72 fF |
| A high, TE_B high | 10.71 fF | 9.91 fF | 10.44 fF |

The test holds every edge within 10 % of the average. With the driver left on (TE_B low) the
measurement fails, because Z no longer follows its source. TE_B itself is measured in the states of
its three-state arcs (A low and high), since it moves no output level.

### Load index of Z

Liberty's `total_output_net_capacitance` is the capacitance of the whole net, the driving pin's own
included, and OpenSTA computes it so: with `set_load 0.0023` at Z it reads the tables at 0.0130136 pF
for a rising output and 0.0122091 pF for a falling one. Our benches put the external capacitor alone at
Z, so the writer indexes every table of Z on the total.

- The `index_2` of a rising-output table (`cell_rise`, `rise_transition` and their `ocv_sigma_*`) is
  each external load of the runs plus Z's `rise_capacitance`, that of a falling-output table the same
  plus its `fall_capacitance`. Both terms are added as printed, so a reader that takes the pin's
  capacitance off `index_2` gets the printed external load back exactly. The kit's own sg13g2_ebufn_4
  tables are indexed on the total as well.
- `max_capacitance` of Z is the measured external maximum plus the larger of the two capacitances,
  because OpenSTA checks the larger of the rise and fall totals against it. On the release Liberty an
  external load of 1.2321 pF met it and 1.2322 pF violated it (OpenSTA 3.1, `report_check_types
  -max_capacitance`, a development run in this session).
- The runs, the reduced results, the Verilog models and the datasheets keep the external load. Our
  gates that read the Liberty take Z's capacitance off `index_2` before they compare with a run, and the
  instance SDF takes it off the load that OpenSTA reports. The datasheet names its loads as external
  and gives Z's capacitances and the Liberty's `max_capacitance` beside them.
- The external-load gate (`vaspread/checks/external.py`) checks the index through OpenSTA. It reads one
  instance of a cell with `set_input_transition` and `set_load`, and compares the delay and slew of
  `report_dcalc` with a direct nominal run of the kit netlist into the same capacitor, at 5 % or 2 ps.
  Its rows (`spec/checks.toml` [external_load]) are ebufn_4 A to Z with TE_B low, and inv_1 and buf_8,
  whose outputs have no capacitance of their own, each at 0.041 ns and 2.3 fF, 0.3 ns and 30 fF, and
  2.0 ns and 150 fF, and ebufn_4 at two more points below. It runs on the committed release in CI and on
  the build in `make release`.
- signoff's arcs check runs a table's `index_2` as the external capacitor, also at Z, so it counts Z's
  capacitance twice. Its ebufn_4 A to Z items stand open under a `tool:` row of `signoff/pending`, and
  the external-load gate stands in for them. Two of the gate's rows lie at the slews of signoff's
  points between the grid points, at its index less Z's capacitance.

The gate on the committed release Liberty (revision f607848), in a development run of this session,
passed all 44 values; the worst was buf_8 cell_rise at 0.3 ns and 30 fF, 0.56 of the bound. The rows
of ebufn_4 A to Z:

| slew, external load | OpenSTA's load, rise and fall | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| 0.041 ns, 2.3 fF | 13.01, 12.21 fF | 75.70 against 75.86 ps | 84.37 against 84.53 ps | 22.23 against 22.22 ps | 21.90 against 21.95 ps |
| 0.09018 ns, 3.47 fF | 14.18, 13.38 fF | 99.60 against 100.09 ps | 107.25 against 107.64 ps | 24.80 against 24.49 ps | 23.58 against 23.54 ps |
| 0.3 ns, 30 fF | 40.71, 39.91 fF | 211.14 against 213.20 ps | 211.92 against 214.48 ps | 79.31 against 78.78 ps | 62.46 against 62.32 ps |
| 1.933 ns, 24.86 fF | 35.57, 34.77 fF | 429.91 against 436.61 ps | 413.30 against 419.91 ps | 116.82 against 117.96 ps | 107.27 against 108.54 ps |
| 2.0 ns, 150 fF | 160.71, 159.91 fF | 624.14 against 627.90 ps | 564.04 against 569.49 ps | 330.30 against 326.52 ps | 241.86 against 238.04 ps |

At 14.18 fF rising and 34.77 fF falling, signoff reads the same table values (99.6 and 413.3 ps) and
compares them with ngspice runs into 14.18 and 34.77 fF external (118.3 and 435.6 ps).

## Three-state arcs in the tables

Enable and disable points go through the nominal, sample, LVF and reduce stages like every other
point, each state measuring the delay and transition of its one edge. `runs.run_points` puts
combinational points and three-state points in decks of their own templates, the three-state ones a
deck per output.

- A sampled seed runs one deck per template, each with its first point repeated at the end. Every deck
  of a seed prints its devices' parameters, and a deck whose draw differs from the seed's first deck
  fails its points without a retry, because the draw would differ again. Both templates name the same
  subcircuit in the same place, so they draw alike. `tests/test_three_state_flow.py` runs ebufn_4 under
  two seeds and checks this in ngspice.
- Windows. An enable run's window comes from the enable runs around it on the grid, else from the
  nearest larger point of the state, else from the load search of the output's combinational arcs.
  A disable run ends three input ramps and 300 ps after the edge at every load, since the held
  output charges no load. Sample runs of enable stop 1.1 times after the nominal run's last crossing,
  as combinational ones do.
- A table of a three-state arc has one state, so its early and late sigma are that state's and its
  DD is zero. The unseen-point gate compares each table with the one state that measures it, samples
  included.
- The two senses of a non-unate pin share their nominal and LVF axes (`logic.axis_groups`). A point
  that refinement adds for one sense is run for both, so that the `non_unate` group can merge them.
- A cell with an arc left out of the Liberty gets no Verilog model, because the model would switch
  that path in no time. The verilog stage says so in a line of its own.

## Benches in CI

sg13g2_xnor2_1 and sg13g2_ebufn_4 belong to the release, not to the CI set, but their benches run in
the unit tests on every landing (`tests/test_benches.py`). For each cell the tests measure its maximum
load, take the design point (index 2 of the 5-point axes), run every arc and state there with our
nominal benches, and run the hand-written deck of `tests/cases/benches/` at the same point. That deck
is written apart from our templates: its own sources, windows and fixed 0.25 ps (0.1 ps for disable)
steps, a switch and a resistor for the enable pull instead of our conductance, and the hold source's
own current for disable. Every delay and transition must agree within 5 % or 2 ps. In a development
run of `tests/test_benches.py` on this session's host the largest difference was 0.40 ps (xnor2_1
B to Y, state A low, rise transition, 183.17 ps against 182.77 ps).

| cell | design point | arcs and states | values compared |
|---|---|---|---|
| sg13g2_xnor2_1 | 0.216 ns, 17.55 fF | A and B, each positive with the other high and negative with it low | 16 |
| sg13g2_ebufn_4 | 0.216 ns, 35.25 fF | A to Z; enable and disable, A low and A high | 12 |

A swapped edge, a swapped sense, and a disable run held near the wrong rail each fail the tests.

## Grid

- Slew: 5 points, geometric from 0.0186 ns to 2.5074 ns. Load: 5 points, geometric from 1 fF to
  the cell's maximum load, the load at which the slowest state's output transition reaches
  2.5074 ns with the fastest input (secant search, at most 8 runs, to 0.2 %).
- The design point is index 2 of both axes, fixed by value.
- Nominal refinement: the geometric midpoint of every interval is run along the first, design and
  last line of the other axis. Where bilinear interpolation misses it by more than half of 5 % or
  2 ps, the midpoint joins the axis. With arithmetic midpoints nand4_1 A still missed after one
  round and would have needed 14 x 16 points; with geometric midpoints every nand4_1 arc settles
  at 9 x 7 or 9 x 8.
- When an axis would pass 9 points, the arc stays if every checked midpoint is within the whole
  bound (5 % or 2 ps) and the report prints its margin; past the whole bound it is left out.
  sg13g2_a221oi_1 C1 ends this way at 9 x 8, its worst midpoint at 0.51 of the bound.
- LVF tables start on the 5 x 5 grid. After the table run, each state's extra point a third into
  a fixed LVF interval is compared with the interpolated sigma tables (25 % or 0.5 ps). Where it
  misses, one LVF axis of the arc gains the geometric midpoint of the interval around the point,
  the slew axis first and the load axis next if the point still misses, and the new points get
  their own 100 samples. Transition sigma is the quantity that grows points: in the run below
  nand4_1 A and a221oi_1 A1 end at 6 x 6, nand4_1 C at 6 x 5 and a221oi_1 C1 at 7 x 6.
- Only the worst midpoint of each axis joins in a round of the nominal refinement. Adding every
  missing midpoint at once could fill an axis before its worst interval was split (on made-up
  delays, 1.39 of the whole bound left against 0.50).

## Monte Carlo

- One ngspice process runs one deck per cell and sample. Its control block starts with
  `setseed SEED` and `reset` and changes slew, load and side inputs with `alter` only, so every
  point of the deck sees the same draw. The first point is repeated at the end and must agree to
  0.001 ps. The seed of sample k is `run_seed * 100000 + k`: run seed 1 for the tables, 2 for the
  independent run, 4 for the path runs (`spec/checks.toml` [path]) and 5 for the global set. Run
  seed 3 is kept for the off-grid sigma run, which is not built yet. The path runs drew with run
  seed 1 until revision e1b4e58, so their samples repeated the tables' draws device for device.
- Two checks still share the table run's draws. The steps gate reruns the table run's first 25
  draws at a quarter of the step, which is its purpose: it measures the step's share of each
  draw's value. The unseen-point 100-sample point rides in the table decks, so its sigma shares
  the tables' draws; the LVF refinement reads it there, and the off-grid sigma gate under run
  seed 3 (not built) is the independent comparison.
- A later deck of the same seed (LVF points added afterwards) must read back exactly the device
  parameters that the first deck drew.
- Each deck prints the `delvto`, `factuo`, `w` and `l` that every device received. Over the 100
  samples their sigma lies between 0.87 and 1.10 of the kit's formula for that device (report,
  section "Statistical parameters as ngspice applied them").
- Per state and point we keep the sample mean and the sample standard deviation (n - 1).

## Global statistical set

- The kit's corner library holds one global statistical section we run, `mos_tt_stat`, beside
  the local mismatch section `mos_tt_mismatch`. Its `mc_*` parameters are top-level `.param`
  lines drawn with `gauss(nominal, relative sigma, num_sigmas)` once per parse, so `setseed`
  then `reset` draws them again and every device of a deck shares the draw. The decks print
  them back (`.csparam`), and the stage checks that every transistor's model carries the draw.
  The report lists every parameter of both sections, from the kit's files and as drawn, and
  every section we do not run with the reason (the ss, ff, sf and fs corners are not
  characterised yet).
- At the design point of every arc and edge, 100 samples (run seed 5) for the fastest and the
  slowest state give the global sigma, reported beside the table run's local sigma and their
  root-sum-square. It is not written into the Liberty. LVF stands for the local, on-chip part of
  the spread; the global part moves every cell of a die together and belongs to the corners.
- In the kit's `sg13g2_moslv_stat.lib` the line of `mc_sg13g2_lv_pmos_muew` lacks the comma
  before `num_sigmas`. ngspice 45 reads it without a message and never varies that parameter;
  the reader flags it as not drawn. In a development run on the build of revision 3f4237d, one kit
  sigma of it moved nand4_1 A rise delay at the design point by 0.03 ps.
- A first-order estimate from +1 sigma runs of each global parameter agrees with the Monte
  Carlo sigma of nand4_1 A at the design point within 3 to 8 % (`tests/test_globalset.py`).

## Error histograms

The report ends with histograms of the errors of every gate that compares a value with a direct
run, per arc class: the output edge, and whether the arc has one side-input state or several
(`arc_class` in `vaspread/histograms.py`). The gates are signoff's arcs items (delay and slew,
table against ngspice), the kit median comparison, the unseen points and the independent sigma
run. Each value is the error as a share of its bound, with the bound drawn and a count table. An
empty class is reported as empty. A missing section of signoff's report fails the report. The
report runs after signoff so that its `report.json` is there.

## Models

- A conditional group holds one state: nominal tables from `mos_tt`, early and late sigma both the
  state's sigma.
- The default group takes, point by point and table by table, the largest nominal value of its
  states, the late sigma of the state with the largest sample mean and the early sigma of the
  state with the smallest.
- DD is the late state's sample mean less the early state's. The ordering
  Df <= Df+DD <= Ds-DD <= Ds holds exactly where DD is at most 3 (sigma early + sigma late); the
  report lists it per arc and edge as tracking or state-dominated. Every a221oi_1 arc is
  state-dominated on its rising output (C1: DD up to 661 ps against a limit of 151 ps).
- The default group stands for all states in late analysis only. Early analysis of an arc with
  more than one state must use the conditional groups, because the default group's early bound
  lies DD above the fastest state's.
- An input that is positive in some states and negative in others (sg13g2_xnor2_1 A and B) has
  one arc for each sense. Each of its states is a conditional group with its own `timing_sense`,
  and one unconditional group with `timing_sense : non_unate` takes the largest nominal over the
  states of both senses, point by point, and the early and late sigma of the states with the
  smallest and the largest mean. This is the form of the kit's own sg13g2_stdcell Liberty. Two
  unconditional groups of opposite sense on one pin would each stand for only half of the pin's
  states, while the one `non_unate` group lets OpenSTA time both output edges from either input
  edge when the side inputs are unknown.
- A three-state output gets `three_state` and its capacitance with the driver off. Each
  three-state arc is one unconditional group of `timing_type : three_state_enable` or
  `three_state_disable`, its rise tables from the state that drives z to 1 (enable) or leaves 0
  for z (disable), its fall tables from the other state. Each state holds one edge only, so no
  early or late pick is needed. The written library has no three-state or non-unate cell yet: the
  writer and the consistency gate are exercised on hand-made cases (`tests/cases/liberty/`).

## Delay equations

Each arc gets the delay equation of the self-resetting CMOS timing paper (section 3.2, the k-factor
form centred on design values) for its fast and its slow delay, the paper's Df and Ds excitation
patterns:

delay = D + A (TR - TRd) + B (CL - CLd) + X (CL - CLd)^2 + Y (TR - TRd)^2

- TRd and CLd are the design point (0.216 ns and the middle load of the 5-point axis). D, A, B, X
  and Y are given in ns, ns/ns, ns/pF, ns/pF^2 and ns/ns^2.
- The Df and Ds states of an output edge are the states of the smallest and the largest nominal
  delay of that edge at the design point. A single-state arc has one state for both.
- Nominal runs cover a local 5 x 5 grid from 1/1.25 to 1.25 times TRd and CLd (geometric). The
  equation has no slew-load term, so it holds only on such a local domain (design review R4),
  and the domain is printed wherever a fit is shown.
- The fit is least squares on 17 points. Eight points are withheld by index: the four corners, the
  edge midpoints at the smallest slew, the smallest load and the largest load, and the inner
  point (3, 3). The k-factor gate judges every fit at them against the direct runs, 5 % or 2 ps
  at the worst point. A fit that misses leaves its equation off the datasheet and its arc stands
  in `signoff/pending` with its error; the gate fails when such an arc is not listed.

## Datasheet

`build/datasheet/CELL.pdf` is written for every characterised cell from the same reduced results as
the Liberty. It names the run (revision, seeds, sample counts) and gives the pins with their
capacitance, the function and the area. For each arc it gives the states, the timing sense, DD
and the ordering class, the min:typ:max triple at the design point, and the equations of Df and
Ds with their domain and worst withheld error. Its plots show delay against load at three slews
with the early and late three-sigma bands, sigma against load, and the spread of the states'
mean delays at the design slew. For every arc with more than one state it says that the default
group stands for all states in late analysis only, and that early analysis must use the
conditional groups.

The triple is (early-state sample mean less three early sigma, the default group's nominal,
late-state sample mean plus three late sigma), with the early and late states as the Liberty
writer picks them (`vaspread/triples.py`).

## Mapped design and STA

- The CI library holds five cells: sg13g2_nand4_1 and sg13g2_a221oi_1, and the mapping cells
  sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8, which ABC needs to map any design (without the
  buffer it aborts with status B, without nand2 it asserts in `&nf`). The mapping cells go
  through the same method: every state, nominal and 100-sample runs, LVF, and the consistency,
  sigma, unseen-point and k-factor gates. Their sigma points (the design point of every arc) are
  a list of their own beside the specification's 12 points of the first cells.
- `tests/cases/mapped/design.v` is mapped with Yosys onto our written library only
  (`vaspread/checks/mapping.py`: `read_liberty -lib`, `synth`, `abc -liberty` with a delay
  target of 1000 ps, an inverter as driving cell and 10 fF output loads). With these constraints
  ABC's script ends in `buffer`, which splits the strobe's fan-out of sixteen with a buf_8. The
  check fails unless every instance is one of our cells with the Liberty's pins and each of the
  five cells appears.
- ABC reads a table only through a `lu_table_template` of the table's own size, so the writer
  gives every table size its own template (`vaspread_delay_9x8`, `vaspread_sigma_5x5`, ...).
  With one template for every size ABC crashed on our Liberty.
- The `report_dcalc` gate (`vaspread/checks/dcalc.py`, `sta/dcalc.tcl`) sets input transitions
  and loads a third of the way into an interior interval and into the last interval of the
  tables, and reports every arc of every instance of the mapped netlist, first with
  `sta::set_pocv_mode normal` and then in scalar mode (switching from scalar to normal after a
  delay calculation crashed OpenSTA 3.1). Our own bilinear lookup of the same tables at the slew
  and load OpenSTA reports must agree within 0.01 ps for the delay and slew and for the late
  (max report) and early (min report) sigmas. OpenSTA prints the late table under both sigma
  labels of a max report, so each label is compared where it means its own table. Nine digits
  are printed, because with six a development run on the committed two-cell Liberty sample left
  up to 0.003 ps from the rounding of the load.

## Verilog models and SDF

- Every cell written to the Liberty gets `build/verilog/CELL.v` (`timescale 1ns/1ps`): its
  function from the catalog and a `specify` block with each arc's min:typ:max triple at the
  design point, to 1 ps. A unate input has one path, `(A => Y) = (rise triple, fall triple)`.
  An input that is positive in some states and negative in others gets edge-sensitive paths,
  `(posedge A => (Y : A))` and `(negedge A => (Y : A))`, each with its own sense's triples.
- The mapped design gets two SDF files. `mapped_design.sdf` holds each instance's arcs at their
  design-point triples. `mapped_design.instance.sdf` holds the triples at each instance's own
  input slew and output load as OpenSTA computes them (all inputs 0.1 ns, all outputs 0.01 pF).
  Off the grid, typ is the default group's nominal interpolated on the nominal axes. min and max
  are typ plus the offsets of the early and late bounds from the nominal at the LVF points,
  interpolated on the LVF axes. The offsets (three sigma and the spread of the states) change
  slowly, while the delay bends between the coarser LVF points. At instance u0 (inv_1, 0.1 ns, 10
  fF) of the cf9e266 CI run's tables this gives cell_rise 74.37:78.82:83.24 ps, where the earlier
  form, the bounds themselves interpolated on the LVF axes, wrote 0.070:0.079:0.079 ns. A direct
  100-sample run at that point (run seed 7, a development run, not in CI) read a mean of 79.68 ps
  and a sigma of 1.31 ps, so mean less and plus three sigma are 75.77 and 83.59 ps. cell_fall
  reads 67.71:73.37:79.38 ps against 68.82 and 79.67 ps direct (earlier form 0.063:0.073:0.075
  ns).
- A non-unate input gets edge-qualified IOPATHs, `(IOPATH (posedge A) Y ...)` and
  `(IOPATH (negedge A) Y ...)`, matching the edge-sensitive specify paths. The SDF holds no
  `COND`: Icarus 13 parses `COND` entries and does not apply them, while edge-qualified
  IOPATHs against edge-sensitive specify paths give each pair of input and output edge its own
  delay. None of the CI cells has a non-unate input, so a hand-made xnor-like case
  (`tests/cases/sdf/`, four distinct triples) goes through the same writers and gates.
- Gates: the typ entry of every IOPATH of the instance SDF against OpenSTA's delay of that arc
  and edge within 0.01 ps (unrounded), every written entry equal to ours rounded to 1 ps,
  OpenSTA's `read_sdf` of both files with no warning and every cell arc annotated
  (`report_annotated_delay`), and Icarus simulating every arc of every model and every
  instance of both annotated designs at `-T min`, `typ` and `max`, where each output delay
  must equal its triple entry to 1 ps. signoff's liberty check reads the models
  (`verilog` in `[library]`) and requires every specify delay to lie within its Liberty tables.
- A three-state output such as Z of sg13g2_ebufn_4 is modelled as `assign Z = TE_B ? 1'bz : A;`.
  We do not use `bufif0`, because when A switches in the same delta as TE_B, Icarus passes A
  through the primitive before TE_B's event counts.
- TE_B has one path with six min:typ:max triples in the order of IEEE 1364,
  `(TE_B => Z) = (01, 10, 0z, z1, 1z, z0)`. 0z and 1z come from the disable arc's states of edge
  rise and fall, z1 and z0 from the enable arc's. A three-state arc has one state per edge, so each
  triple is that state's mean less and plus three sigma around its nominal, with no early or late
  pick. Z goes from 0 to 1 or from 1 to 0 only when A switches, and Icarus uses TE_B's 01 and 10
  only when TE_B has an event in that same step, taking the smaller of the two paths' delays. We
  write A's rise and fall triples as 01 and 10, so the delay is A's whichever path wins.
- The SDF files hold the same six triples as `(IOPATH TE_B Z (01) (10) (0z) (z1) (1z) (z0))`, with no
  edge on TE_B. Measured on Icarus 13 (`tests/cases/icarus_three_state/README.md`): all six entries
  are applied from the specify block and from the SDF at min, typ and max; an edge-qualified TE_B
  IOPATH against the plain path is ignored with an `SDF ERROR` line; and vvp stops with a
  segmentation fault on 4, 5, 7 or 11 values, so the writer refuses any count but 1, 2, 3, 6 and 12.
  Off the design point each entry is interpolated from its own state's tables.
- The Icarus gate drives all six entries at min, typ and max. 01 and 10 run on copies whose A path
  is raised to the bench's step, so an entry moved either way shows. It fails on any `SDF ERROR` or
  `SDF WARNING` line. None of the CI cells has a three-state output, so a hand-made ebufn-like case
  (`tests/cases/icarus_three_state/case/`) goes through the same writers and gates in `make gates`.
  It has no Liberty yet, so OpenSTA reads neither its model nor its SDF.

## Gates

| gate | bound | what it reads |
|---|---|---|
| Liberty consistency | exact | the written Liberty against the reduced means |
| sigma, 12 fixed points against a 200-sample run (run seed 2) | 25 % or 0.5 ps; samples not identical; delay sigma at least a quarter of the hand estimate; late-to-early ratio at least 1.6 at the marked pair | `cells/sigma_points.toml` |
| unseen points: nominal runs a third into intervals (diagonal, last row and column), 100-sample mean and sigma at one point per state | 5 % or 2 ps; sigma 25 % or 0.5 ps | the written tables |
| sensitivity: each device's `delvto`, `factuo`, `w`, `l` moved by one kit sigma in nominal runs, root-sum-square against the table sigma | 30 % both ways | `spec/checks.toml` |
| steps: nine fixed points (the last buf_8 at 2.51 ns and 5.0 pF), the table run's first 25 draws against the same draws run again at a quarter of the step | mean 1 % or 0.4 ps; sigma 5 % or 0.1 ps (a fifth of the unseen-point and sigma bounds) | `spec/checks.toml` |
| path, `write_path_spice`, 100 samples (run seed 4), on three netlists: the Yosys-mapped design (select to gated_path through nand2_1, inv_1 and nand2_1), a hand-written four-stage path (nand4_1 and a221oi_1 C1), and a hand-written three-stage path whose buf_8 drives 0.5 pF | mean within 10 % of OpenSTA | `tests/cases/mapped_path/`, `tests/cases/path/`, `tests/cases/buffer_path/` |
| path on the committed release: inv_1 into xnor2_1 A (B high) into ebufn_4 A (TE_B low), into 50 fF and into 5 fF at the port, 100 samples (run seed 4) | mean within 10 % of OpenSTA | `tests/cases/release_path/` (`path.sdc`, `light.sdc`) |
| external load: one instance in OpenSTA at an input transition and `set_load`, `report_dcalc` delay and slew against a direct nominal run into the same capacitor, on the committed release | 5 % or 2 ps | `spec/checks.toml` [external_load] |
| k-factor: every arc, edge and Df or Ds state, the fit at its 8 withheld points against direct nominal runs | 5 % or 2 ps; a missed fit stands in `signoff/pending` | `vaspread/stages/kfactor.py` |
| operating points: sample 0 of every cell with a deck option, the table deck with and without it | every measured time within 0.001 ps | `cells/catalog.toml` |

signoff's checks (logic, liberty, arcs between and on grid points, kit median, capacitance
roughly) are not repeated by our own code.

## Figures of the CI run

The figures below come from `.ci/run` on a clean clone of revision bcf24f0 with an empty HOME,
pinned to 6 cores (`taskset -c 2-7`, so `make test` ran with 6 workers), on the five CI cells.
Two other runs measured the time on two cores directly (`taskset -c 0,1`, 2 workers).

| figure | value |
|---|---|
| `make test`, wall time with the set-up | 19 minutes on 6 workers |
| CPU time of the run | 78 minutes (4412 s user, 301 s system) |
| projected on two cores | 42 minutes (limit 60) |
| measured on two cores, revision 3f4237d (five cells) | 41 minutes, CPU 75 minutes (target 50) |
| measured on two cores, revision 0b8715c (first two cells) | 36 minutes, CPU 69 minutes (target 45) |
| `make bench` (2 workers, 3f4237d) | deck start 254 ms, one point 32.6 ms at 155 time points; CI table run 27.1 minutes |
| Liberty consistency | 17436 points, none differ |
| sigma against the independent run, 16 points | worst 0.649 ps against 0.952 ps (nand4_1 C fall transition, design point) |
| unseen points, nominal | worst 5.26 ps against 7.02 ps (nand2_1 A cell_rise at 1.74 ns, 2.21 fF) |
| unseen points, sample mean and sigma | worst 5.72 ps against 13.4 ps; sigma 0.454 ps against 0.500 ps (a221oi_1 C1 fall transition at 0.389 ns, 27.3 fF) |
| sensitivity | table over predicted sigma 0.94 to 1.08 (nand4_1 A), 0.89 to 1.07 (a221oi_1 C1) |
| steps, nine points | worst 0.27 of its bound (nand4_1 A rise transition mean); buf_8 at 5.0 pF 0.12 |
| k-factor fits, 52 | worst 2.23 ps against 8.71 ps (inv_1 rise) |
| path mean against OpenSTA | mapped design rise -5.24 %, fall -6.07 %; hand-written path rise -1.90 %, fall -5.51 % (bound 10 %) |
| path mean, run seed 4 (CI run of revision 087c459, 8 workers) | mapped design rise -5.20 %, fall -6.15 %; hand-written path rise -2.08 %, fall -5.71 % (bound 10 %) |
| CI run of revision ef109a6 (clean clone, empty HOME, 8 workers) | 12 minutes, CPU 70 minutes, projected 37 minutes on two cores; 646 tests; path through buf_8 rise -0.01 %, fall -1.01 % |
| path mean through buf_8 into 0.5 pF, run seed 4 (the path gate on the build of the CI run of revision 387276b, before the case joined `make gates`) | rise -0.01 %, fall -1.01 %; path sigma over the RSS of the arc sigmas 1.00 and 1.06 |
| mapping | 22 instances of all five cells |
| `report_dcalc` against our interpolation | 3216 comparisons, worst 0.00024 ps (bound 0.01 ps) |
| SDF typ against OpenSTA | 92 edges, worst 0.00015 ps; `read_sdf` annotates 67 of 67 arcs of each file |
| Icarus | every arc of the five models and of 22 instances in both SDF files at min, typ and max, all to 1 ps; the non-unate case keeps four delays apart |
| signoff | lock, rebuilt, liberty (with the Verilog models), reference, logic and arcs (285 items) pass; faults 6 of 7 caught, slow_state open as a `tool:` row |

Monte Carlo tables take most of the run's ngspice time. The machine's speed varied between
sessions: an earlier run of the first two cells took 113 CPU minutes for decks that took 69 to 73
minutes in this session, so the two-core figures are measured wall times, not projections.

### Run of xnor2_1 and ebufn_4

The two release cells ran through the whole flow in a development run on this session's host, on a
clean clone of revision 4896164: `python -m vaspread lib --cells sg13g2_xnor2_1 sg13g2_ebufn_4
--jobs 3`, then the consistency, unseen-point and k-factor gates on its build and `signoff run
signoff/release.toml`. The same clone at revision 769d074 ran it again from the deck cache, with
the same figures and the left-out causes as they read now. The
LVF axes are the 5 x 5 ones with their refinement; the pilot of `brief:lvf_pilot` has not landed.

| figure | value |
|---|---|
| nominal axes after refinement | xnor2_1 8 x 8 on every arc, both senses of a pin on one pair of axes; ebufn_4 A to Z 8 x 7 |
| LVF axes | 5 x 5 on every arc written; no LVF refinement was needed |
| arcs written | xnor2_1 A and B, both senses (four arcs, eight conditional groups and two `non_unate` groups); ebufn_4 A to Z |
| arcs left out | ebufn_4 `TE_B_Z_enable` (5.09 ps against 3.84 ps, cell_rise, A high, 2.5074 ns, 9.27 fF) and `TE_B_Z_disable` (2.71 ps against 2.15 ps, cell_fall, A high, 0.159 ns, 1 fF), each with 9 points an axis |
| Verilog models | xnor2_1 only; ebufn_4 has none while its three-state arcs are left out |
| ordering class | tracking on every arc written |
| Liberty consistency | 3160 points, none differ |
| unseen points, nominal | worst 22.6 ps against 43.1 ps (xnor2_1 B to Y negative, cell_rise at 1.74 ns, 48.5 fF) |
| unseen points, sample sigma | worst 0.241 ps against 0.500 ps (xnor2_1 B to Y positive, fall_transition at 1.33 ns, 8.64 fF) |
| k-factor fits, 20 | worst 1.22 ps against 9.10 ps (xnor2_1 B to Y negative, fall) |
| signoff | lock, liberty (xnor2_1 with its model), reference, logic and arcs (60 items) pass; SIGNOFF PASS, with the note that the library leaves out ebufn_4's TE_B arcs |
| ngspice CPU | 21.9 minutes, of which the table samples took 17.5 |

- The enable delay with A high goes negative at slow TE_B edges. TE_B drives the gate of the upper
  p-channel device of the output stack directly, so the device conducts while TE_B is still above
  its 50 % level and Z passes 50 % first. At 1 fF it reads +61 ps at 0.29 ns, -8 ps at 1.17 ns and
  -226 ps at 2.51 ns. The kit's own table holds 0.0748 ns in every row from 0.33 ns on at its
  smallest load, so it does not follow this.
- In a scratch run of the same build with 13 points an axis (over the specification's 9, not
  committed), the disable arc passed every gate and signoff's arcs check, and the enable arc passed
  the nominal refinement (0.79 of the bound on 13 x 13 axes) but missed at its unseen point, sample
  mean 3.13 ps against 2.00 ps (A high, 2.066 ns, 11.0 fF).
- Under the same draws, ebufn_4's sampled delays and transitions agree with the hand-written deck
  (`tests/test_benches.py`, eight seeds of run seed 1 at 0.216 ns and 35.25 fF). In a development
  run the largest difference of one draw was 0.217 ps and the sigmas of the 12 values agreed within
  0.974 to 1.030 of the hand-written deck's (enable A high rise transition and disable A low rise
  transition at the ends).

### Release run

`make release` (`vaspread/release.py`) builds the release set of `cells/catalog.toml` at release
settings in `build/`: 400 table samples a state and point under run seed 1, and the independent
200-sample run under run seed 2 at the fixed sigma points and at the design point of every arc and
state. It then runs the consistency, unseen-point, sigma (`--release`), k-factor, path (the release
path case into 50 fF) and external-load gates and the release path case into 5 fF on that build,
copies the Liberty, the models, the datasheets, the reduced results, the figures and the nominal
stage's LVF axes into `release/`, writes `release/README.md`, and runs `signoff run
signoff/release.toml` on the copied views. A step that exits non-zero stops it, and so does a signoff
verdict other than PASS or OPEN. It refuses a tree with uncommitted changes outside `release/`.

The committed views come from the release run at revision f607848, on seven workers of this session's
host, which other runs shared. It started from an empty deck cache. The first invocation was stopped
after 24 minutes to take that revision, and the second resumed from its cache.

| figure | value |
|---|---|
| wall time | 85 minutes in both invocations; the second took 60.7, of which the flow took 59.8 |
| ngspice CPU | 449 minutes for 7018 decks: a221oi_1 tables 272, xnor2_1 57, nand4_1 49, ebufn_4 15, nand2_1 11, buf_8 10.5, inv_1 5, independent runs 13, path gate 2 (both cases) |
| arcs written | every arc of the seven cells but ebufn_4's enable and disable, left out as in the run of both cells above |
| Liberty consistency | 20596 points, none differ |
| sigma against the independent run | 152 comparisons at 36 points, worst 0.282 ps against 0.601 ps (nand4_1 B cell_rise, design point) |
| unseen points, nominal | worst 5.26 ps against 7.02 ps (nand2_1 A cell_rise at 1.74 ns, 2.21 fF) |
| unseen points, sample mean and sigma | mean worst 5.79 ps against 13.4 ps (nand4_1 C rise transition); sigma worst 0.461 ps against 0.500 ps (a221oi_1 C1 fall transition at 0.389 ns, 27.3 fF) |
| k-factor fits, 72 | worst 2.22 ps against 8.71 ps (inv_1 rise) |
| path, release case into 50 fF, against OpenSTA | rise -1.55 %, fall -4.98 % (bound 10 %) |
| path, release case into 5 fF, against OpenSTA | rise -2.07 %, fall -6.35 % (bound 10 %) |
| external load, 36 values of its nine rows | worst 0.56 of the bound (buf_8 cell_rise at 0.3 ns, 30 fF, -4.19 ps against 7.52 ps); ebufn_4 worst 0.32 (fall transition at 2.0 ns, 150 fF, +3.82 ps against 11.90 ps) |
| signoff on `release/` | lock, liberty (with six models), reference and logic pass; arcs OPEN, 340 of 345 items, the five open ones ebufn_4 A to Z under the `tool:` row of its load index (section Load index of Z); noting ebufn_4's TE_B arcs as left out |

- The reduced results, figures, LVF axes and models of this run equal, byte for byte, those committed
  before from the first release run (revision 3508b78, views written again at 9a6035b), so no table
  value moved. Only the Liberty's A to Z index and `max_capacitance` of ebufn_4 and the datasheets
  changed.
- OpenSTA times xnor2_1 from its `non_unate` group, the larger of both senses, while the path samples
  see B high only, so the path case's falling input stays the one nearer the bound.
- On every landing `vaspread.checks.release` writes the Liberty and each model again from
  `release/reduced` and `release/nominal` and compares them with the committed files, line by line.
  A difference fails and names `make release`. A cell of the release set with no reduced result fails
  unless `signoff/pending` names it, and a cell with an arc left out must have no model. CI also runs
  `signoff run signoff/release.toml`, which must end at PASS or OPEN, the external-load gate and the
  release path case into 50 fF and 5 fF on the committed Liberty.
- mux4_1, projected from a221oi_1, whose tables took 272 CPU minutes here. mux4_1 has 64 states
  against 21 and 26 transistors against 10, so its tables alone would take about 830 CPU minutes if a
  point cost the same, and up to about 1650 if a point cost twice as much. That is 2 to 3.5 hours on
  eight workers, before its own LVF refinement, which may differ.
- Not built yet (`brief:release`): the pilot and the same-draw gate in the release run, the deck
  fingerprints in CI, the SDF of a small release design with its Yosys, `read_sdf` and Icarus gates,
  and the report's chance-miss and per-stage figures.

### Time limit and the reference deck

A projection from raw CPU seconds passes or fails with the host's speed, so `.ci/run` now judges
the limit of 60 minutes on its own elapsed time, from its first line to its end. It still prints
the run's CPU time and the two-core projection, but scaled to a reference speed and for reading
only.

- `make bench` measures that speed on `decks/reference.sp`, a frozen deck of our own. It holds
  a chain of eight inverters into a four-high nmos stack of `sg13_lv_nmos` and `sg13_lv_pmos`
  instances on `mos_tt_mismatch` with a fixed seed, and six transients with `alter` between them.
  Like the table decks, it spends its time on PSP device evaluation, operating points and
  transients, but it never changes with the flow.
- `spec/checks.toml` [bench] holds the deck's SHA-256, the reference CPU seconds of one run, how
  they were measured and the number of runs. The bench refuses a deck whose text differs from the
  fingerprint, so it measures the host and never a changed deck.
- The bench runs the deck one run at a time and takes the least of the ngspice CPU seconds. Other
  work on the host only adds CPU time to a run (shared caches, a busy sibling thread, a lower
  clock), so the least run is the nearest to the host's own speed. The reference is a least as
  well.
- The speed factor is the reference over the measured seconds. `.ci/run` multiplies the CPU time
  of `make test` and its two-core projection by it. A failed bench or a missing or garbled
  `build/bench.json` fails the run.

The `make bench` row in the table above comes from the earlier bench, which timed the table decks
themselves and so would have hidden a change in their cost.

## Operating points

Every run of a table deck starts from its own DC operating point. A cell may choose ngspice's
`.option noopiter` (`options` in `cells/catalog.toml`, written into every arcs deck of the cell),
which goes to gmin stepping at once, where it saves measured analysis time and keeps every measured
time within 0.001 ps. We measured it in a development run on 2026-12-20 on this session's host
(not in CI), on one table sample deck per cell and sample as the sample stage builds it (every state
at the 25 points of the sigma axes and the repeated first point), without and with the option, one
ngspice thread per deck and four decks at a time. Every pair ran two to four times in alternating
order. The host was loaded by other runs, so the CPU seconds spread by up to 30 % between repeats,
while iteration counts and measured values repeated exactly. Operating-point time is ngspice's total
analysis time less its transient time, both from `rusage`.

| cell | samples | CPU s without | CPU s with | operating point s without | with | iterations per operating point without | with | largest difference |
|---|---|---|---|---|---|---|---|---|
| sg13g2_nand4_1 | 6 | 5.87 | 5.20 | 1.15 | 0.75 | 32 to 87 | 37 | 0.030 ps |
| sg13g2_a221oi_1 | 6 | 30.77 | 33.53 | 2.71 | 5.86 | 16 to 22 | 45 to 46 | 0.011 ps |
| sg13g2_inv_1 | 6 | 0.67 | 0.71 | 0.02 | 0.06 | 8 | 29 | 0.001 ps |
| sg13g2_nand2_1 | 10 | 1.61 | 1.67 | 0.19 | 0.20 | 15 to 71 | 34 | 0.0023 ps |
| sg13g2_buf_8 | 6 | 1.43 | 1.43 | 0.04 | 0.11 | 10 | 34 | 0 ps |

- No CI cell takes the option. It moves nand4_1 arcs C and D and every arc of a221oi_1 by more
  than 0.001 ps, and three of ten nand2_1 samples as well (0.0016, 0.0020 and 0.0023 ps), and it
  makes a221oi_1, inv_1 and buf_8 spend longer in their operating points.
- The saving seen in the design review holds for nand4_1 arc A alone. Before A's rising input edge
  the direct Newton iteration runs out at 100 iterations and takes 132 in all, against 31 with the
  option, and A's values do not move. Over the whole deck 26 of 202 operating points run out.
- Transient iterations and time points are the same with and without the option.
- Every point of one state and input edge solves the same DC problem, because load and slew do not
  enter it, so a table deck computes the same operating point once a point. We have not changed
  that.
- The operating-point gate (`vaspread/checks/operating.py`) runs sample 0 of every cell that has an
  option both ways and fails past 0.001 ps, a failed deck, a missing value or another device draw.
  With no cell taking the option it lists each cell as having none.

## Known limits

- Between grid points the LVF transition sigma can be far off. The section below gives the
  misses and why the pilot that would cure them has not landed: its rule leaves out three arcs
  that the CI library needs.
- signoff's arcs check passes the default group of a221oi_1 C1 when it holds the fastest state's
  tables (it judges the range over the states). The fault that plants this stays open in
  `signoff/pending` with a `tool:` row; our consistency gate catches it instead.
- The hand estimate behind the sigma floor is about twice the measured sigma on falling edges of
  series stacks (measured over hand 0.35 to 0.74 at the design points), so it serves as a floor
  only.
- The tables hold each edge from its DC operating point. An a221oi_1 A1, A2, B1 or B2 arc with
  the partner input high, switched again soon after the opposite edge, starts with its pull-up
  stack nodes still charged and rises up to about 13 % faster at light load. At A1 with A2 high,
  0.216 ns and 1 fF the table of the CI run named above holds 146.0 ps, and a nominal run of the
  earlier two-edge decks at 12 steps (1.3 times the settling window) read 128.4 ps. Early analysis
  that must bound such a history is not covered by the tables.

## LVF between grid points

These figures come from development runs of the branch `issue-8-pilot` (revision 68fd48f), which
holds the same-draw pilot on cell centres, one deck per table sample and the off-grid sigma run.
None of it is on main.

- **The landed tables miss off the grid.** 200 samples (run seed 3) at the off-grid points of the
  first two cells (0.4 of the way, geometrically, into the LVF interval after the design point and
  into the last one, for the fastest and the slowest state) and at the two review points, against
  the state tables of the CI run of revision cf9e266, miss 25 % or 0.5 ps at 11 of 120
  comparisons. Ten are nand4_1 rise transition sigma and a221oi_1 A1 and B1 fall transition
  sigma, the worst nand4_1 B at 1.20 ns and 104.6 fF (9.04 ps written, 5.85 ps measured, 2.19 of
  the bound). The eleventh is the review point of a221oi_1 C1 state 0000 at 0.283 ns and 24.9 fF
  (fall transition sigma 1.32 ps written, 0.79 ps measured). Every miss is written above measured.
- **Transition sigma has a valley across the table.** In the development run's 100-sample tables
  of nand4_1 B (state 111), rise transition sigma at 119.9 fF reads 13.5 ps at 0.063 ns, 10.7 ps at
  0.736 ns, 7.4 ps at 1.358 ns, 6.9 ps at 1.846 ns and 8.3 ps at 2.507 ns. The minimum over slew
  moves to slower slews as the load grows (3.8 ps at 0.736 ns and 60.5 fF, 9.6 ps at 2.507 ns and
  168.8 fF), so the valley runs diagonally through the cells of the 5 x 5 grid and bilinear
  interpolation lifts its floor towards the cell corners. First-order runs (each device's
  `delvto`, `factuo`, `w` and `l` moved by one kit sigma in nominal decks, the sensitivity code of
  main) show every term of the B-gated pmos shrinking in the valley, its channel length the
  largest, while the `delvto` term of the B-gated nmos that turns off grows with slew. No term
  changes sign. The predicted root-sum-square is 75 to 94 % of the Monte Carlo sigma at the 14
  points run.
- **The pilot fills the axes.** With the split at half of the sigma bound, the pilot's worst
  same-draw miss stays between 0.6 and 0.9 of the bound from 7 x 7 on, so most axes reach 9
  points. Repeating the comparison on draws 26 to 50 moved it by an RMS of 0.05 to 0.07 of the
  bound, at most 0.53. The table below replays the pilot's own history on the development run's
  100-sample tables. The off-grid points settled nothing; the last column only shows where along
  that history they would first have passed.

| arc | axes the pilot settled | pilot's worst at the end | first axes of its history that pass the off-grid points |
|---|---|---|---|
| nand4_1 A | 9 x 9 | 0.68 | 8 x 7 (0.84) |
| nand4_1 B | 9 x 9 | 0.58 | 7 x 7 (0.95) |
| nand4_1 C | 9 x 9 | 0.84 | 7 x 7 (0.75) |
| nand4_1 D | 9 x 9 | 0.68 | 7 x 6 (0.98) |
| a221oi_1 A1 | 9 x 9 | 0.74 | 7 x 6 (0.77) |
| a221oi_1 A2 | 6 x 7 | 0.45 | 5 x 5 (0.88) |
| a221oi_1 B1 | 9 x 8 | 0.49 | 5 x 6 (0.92) |
| a221oi_1 B2 | 7 x 7 | 0.35 | 5 x 5 (0.42) |
| a221oi_1 C1 | 9 x 9 | 1.04 | 8 x 8 (0.51) |

- **On the settled axes the tables hold.** The pilot left a221oi_1 C1 out at 1.04 of the bound. A
  table run with C1 kept on its 9 x 9 axes (100 samples, run seed 1, all nine states) passes all
  44 comparisons of C1 at its off-grid and review points, with the state tables and the default
  group's early and late tables where they stand for the state. State 0000 fall transition sigma
  at 0.283 ns and 24.9 fF reads 1.00 ps written against 0.79 ps measured (0.41 of the bound), and
  state 1010 rise transition sigma at 0.511 ns and 16.6 fF reads 3.27 ps against 2.90 ps (0.51).
  The other arcs on their settled axes passed with a worst of 0.80.
- **It does not fit the CI limit.** The development run's pilot ran 55,625 point-samples and its
  tables on the settled axes, C1 included, 180,100. The CI run of cf9e266 spent 49 CPU minutes on
  85,800 point-samples of the same two cells (32.8 ms a point on a221oi_1, 44.0 ms on nand4_1). At
  those rates the pilot takes 34 CPU minutes and the tables 105, about 90 more than today. The
  whole CI run would take about 170 CPU minutes, 85 to 90 minutes on two cores by the projection
  of `.ci/run`, before the mapping cells' axes grow and the off-grid run is added. The limit is 60.
  Even the smallest axes of the last column of the table, which only the off-grid points could
  have named, would need 113,800 point-samples of tables (66 CPU minutes, 17 more than today)
  and leave about 18 CPU minutes for the pilot and the off-grid run together before the two-core
  projection reaches 60 minutes. The off-grid run takes about 9 of them, and a pilot of 25 draws
  on two states at those grid points and one point inside each interval takes about 10. The pilot, the one-deck tables and the off-grid sigma gate therefore stay in
  `signoff/pending` (`brief:lvf_pilot`, `brief:offgrid_sigma_gate`).

### The 50-draw pilot outside CI

A second development, on the branch `issue-16-pilot` (revision 1b14a06), built the pilot as a stage
of its own outside CI (`make pilot`, writing `cells/lvf_axes.toml` with the fingerprints of its
decks, which the sample stage builds again and compares before the table run), LVF axes per
output edge, one deck per table sample holding every point and the same-draw points, the
same-draw gate between grid points, and the independent score under run seed 3. None of it is on
main. Its rule: the first 50 draws of run seed 1 on the fastest and the slowest state of each
edge at the design point, the centre of every cell against the interpolation of its corners, a
split at half of the sigma bound on the axis that the cell's edge probes choose (the worst cell
of an arc and edge a round), at most 9 points an axis, and the comparison repeated on draws 51 to
100 at the worst cell of each state and table. An arc is kept when its worst difference plus the
largest change of those repeats stays within the bound.

| cell | arc | edge | axes | worst | noise | |
|---|---|---|---|---|---|---|
| nand4_1 | A, B, C, D | rise | 9 x 9 each | 0.54 to 0.68 | 0.06 to 0.17 | kept |
| nand4_1 | A, B, C, D | fall | 9 x 9, 7 x 7, 6 x 6, 6 x 6 | 0.47 to 0.61 | 0.07 to 0.11 | kept |
| a221oi_1 | A1, A2, B1, B2 | both | 6 x 5 to 9 x 9 | 0.33 to 0.57 | 0.09 to 0.27 | kept |
| a221oi_1 | C1 | rise | 9 x 9 | 0.84 | 0.09 | kept |
| a221oi_1 | C1 | fall | 9 x 9 | 0.89 | 0.26 | left out |
| inv_1 | A | rise | 9 x 9 | 0.90 | 0.08 | kept |
| inv_1 | A | fall | 9 x 9 | 0.86 | 0.18 | left out |
| nand2_1 | A | rise, fall | 9 x 9 | 0.58, 0.85 | 0.04, 0.14 | kept |
| nand2_1 | B | rise | 9 x 9 | 0.87 | 0.19 | left out |
| nand2_1 | B | fall | 6 x 7 | 0.47 | 0.03 | kept |
| buf_8 | A | rise, fall | 5 x 6 | 0.46, 0.39 | 0.26, 0.09 | kept |

- **The diagonal valley is where the axes run out.** On the settled 9 x 9 axes the cells that stay
  past half the bound lie along the diagonal of the table (inv_1 A fall transition: 0.78, 0.86,
  0.71, 0.67, 0.65, 0.78 and 0.64 in the cells from 0.06 ns and 5 fF to 1.8 ns and 0.28 pF), and
  every interpolated value there is written above the direct sigma (inv_1 A fall at 0.293 ns and
  37.4 fF: 2.174 ps interpolated, 1.741 ps direct). Nine points an axis cannot follow a valley that
  runs across two decades of slew and of load.
- **The noise is mostly the regression of the worst pick.** At C1 fall the worst cell read 0.89 on
  draws 1 to 50 and 0.90 on draws 51 to 100; the noise of 0.26 came from another cell and state
  (0.84 then 0.58). At inv_1 A fall the worst cell read 0.86 then 0.68.
- **The three arcs left out break the CI set.** Without inv_1 A the library has no inverter and
  ABC cannot map the design; without a221oi_1 C1 the hand-written path gate, the sigma gate's
  late-to-early pair and the planted faults on C1 have no arc. So this rule cannot land with the
  CI set as it is, and the rows `brief:lvf_pilot` and `brief:offgrid_sigma_gate` stay open.
- **Kept, those arcs hold.** A development run of the whole flow on that branch with the three
  arcs kept (everything else as the pilot settled it) passed the same-draw gate on every written
  table of the five cells: 521 comparisons at 105 off-grid points, worst 0.88 of the bound
  (a221oi_1 C1 rise transition, state 0000, 0.940 ns and 43.9 fF: 4.018 ps written against 3.295
  ps direct), C1 fall 0.79, nand2_1 B rise 0.82, inv_1 A fall 0.69. The independent score (200
  samples, run seed 3) missed 8 of the 521 comparisons against 12.2 expected from sampling and the
  measured same-draw errors, every miss a rise transition written above measured. Every other
  gate of `make gates` passed on it.
- **Cost.** The pilot's decks took 134 CPU minutes of ngspice on the five cells (a221oi_1 76,
  nand4_1 37, nand2_1 12, inv_1 6, buf_8 3), about 20 minutes of wall time for a221oi_1, nand2_1
  and buf_8 together on eight cores. The tables
  on its axes took 175 CPU minutes of ngspice (a221oi_1 135, its 21 states on up to 9 x 9 points
  per edge), against about 50 for the 5 x 5-based tables, and 31 minutes of wall time on eight
  cores with other runs beside them. The sample stage also spends about 4 minutes building the
  pilot's decks again for their fingerprints. A CI run on those axes would take about 50 minutes on
  this host's eight cores and about two hours on two.
