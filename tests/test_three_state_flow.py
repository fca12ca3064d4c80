import pytest

from vaspread import decks, logic, montecarlo, runs, shared, simulate, stats, tristate
from vaspread.shared import QUANTITIES, point_key
from vaspread.stages import nominal, reduce

from conftest import add_netlist


@pytest.fixture
def ebufn(context):
    cell = add_netlist(context, "sg13g2_ebufn_4")
    arcs = {arc.timing_type: arc for arc in cell.arcs()}
    return context, cell, arcs


def tags_of(deck):
    return [line.split()[3] for line in deck.splitlines() if line.startswith('echo "@@ BEGIN')]


# TABLES A STATE MEASURES

def test_a_combinational_state_measures_every_table():
    arc = logic.cell("sg13g2_nand2_1").arcs()[0]
    assert arc.quantities(arc.states[0]) == QUANTITIES


def test_a_three_state_state_measures_the_tables_of_its_edge():
    found = {arc.timing_type: arc for arc in logic.cell("sg13g2_ebufn_4").arcs()}
    enable, disable = found["three_state_enable"], found["three_state_disable"]
    assert [enable.quantities(state) for state in enable.states] == [("cell_fall", "fall_transition"),
                                                                     ("cell_rise", "rise_transition")]
    assert [disable.quantities(state) for state in disable.states] == [("cell_rise", "rise_transition"),
                                                                       ("cell_fall", "fall_transition")]


# SHARED AXES

def test_the_two_senses_of_a_non_unate_pin_share_their_axes():
    groups = logic.axis_groups(logic.cell("sg13g2_xnor2_1").arcs())
    assert groups["A_Y_pos"] == groups["A_Y_neg"] == ("A_Y_pos", "A_Y_neg")
    assert groups["B_Y_pos"] == groups["B_Y_neg"] == ("B_Y_pos", "B_Y_neg")


def test_three_state_arcs_and_unate_arcs_stand_alone():
    groups = logic.axis_groups(logic.cell("sg13g2_ebufn_4").arcs())
    assert groups == {"A_Z_pos": ("A_Z_pos",), "TE_B_Z_enable": ("TE_B_Z_enable",),
                      "TE_B_Z_disable": ("TE_B_Z_disable",)}


@pytest.mark.parametrize("order", [("A_Y_pos", "A_Y_neg"), ("A_Y_neg", "A_Y_pos")])
def test_growth_of_a_group_keeps_the_largest_ratio_of_each_midpoint(order):
    groups = {"A_Y_pos": ("A_Y_pos", "A_Y_neg"), "A_Y_neg": ("A_Y_pos", "A_Y_neg"), "B_Y_pos": ("B_Y_pos",)}
    entries = {"A_Y_pos": {"slew": {0.1: 0.7}, "load": {0.02: 0.95}},
               "A_Y_neg": {"slew": {0.1: 0.9, 0.3: 0.6}, "load": {0.02: 0.8}},
               "B_Y_pos": {"slew": {}, "load": {0.05: 0.6}}}
    merged = nominal.merged_growth({name: entries[name] for name in (*order, "B_Y_pos")}, groups)
    assert merged == {("A_Y_pos", "A_Y_neg"): {"slew": {0.1: 0.9, 0.3: 0.6}, "load": {0.02: 0.95}},
                      ("B_Y_pos",): {"slew": {}, "load": {0.05: 0.6}}}


# DECKS OF BOTH TEMPLATES

def test_points_split_by_template_combinational_first(ebufn):
    _, cell, arcs = ebufn
    data = arcs["combinational"]
    first = tristate.Point(arcs["three_state_enable"], arcs["three_state_enable"].states[0], 1e-10, 1e-14, 1e-9)
    second = decks.Point(data, data.states[0], 1e-10, 1e-14, 1e-9, 1e-9, 2e-11)
    third = tristate.Point(arcs["three_state_disable"], arcs["three_state_disable"].states[1], 1e-10, 1e-14, 1e-9)
    assert runs.groups([first, second, third]) == [[second], [first, third]]


def mixed_points(arcs):
    data = arcs["combinational"]
    enable = arcs["three_state_enable"]
    return [decks.Point(data, data.states[0], 0.216e-9, 20e-15, 1e-9, 1e-9, 40e-12),
            tristate.Point(enable, enable.states[0], 0.216e-9, 20e-15, window=1e-9, transition=40e-12),
            tristate.Point(enable, enable.states[1], 0.216e-9, 20e-15, window=1e-9, transition=40e-12)]


def test_a_sample_seed_runs_one_deck_a_template_each_with_its_repeat(ebufn, monkeypatch):
    context, cell, arcs = ebufn
    captured = []

    def run(jobs, context, workers, progress, label):
        captured.extend(job.deck for job in jobs)
        return [{"blocks": {}, "parameters": {}, "error": "not run"} for _ in jobs]

    monkeypatch.setattr(simulate, "run", run)
    points = mixed_points(arcs)
    runs.run_points(context, cell, points, "case", model="mismatch", seeds=[7], read_parameters=True)
    first, second = captured[:2]
    assert tags_of(first) == [f"{points[0].tag}{suffix}/{edge}" for suffix in ("", "-repeat")
                              for edge in ("rise", "fall")]
    assert tags_of(second) == [points[1].tag, points[2].tag, points[1].tag + "-repeat"]
    for deck in (first, second):
        assert "setseed 7" in deck and "mos_tt_mismatch" in deck and '"@@ PARAMETERS"' in deck
    assert "vprobe_z" in second and "vprobe_z" not in first


@pytest.mark.parametrize("drawn", [[{"d": {"delvto": 0.01}}, {"d": {"delvto": 0.02}}],
                                   [{"d": {"delvto": 0.02}}, {"d": {"delvto": 0.01}}]])
def test_decks_of_one_seed_that_drew_apart_fail_without_a_retry(ebufn, monkeypatch, drawn):
    context, cell, arcs = ebufn
    calls = []

    def run(jobs, context, workers, progress, label):
        calls.append(len(jobs))
        return [{"blocks": {}, "parameters": parameters} for parameters in drawn[:len(jobs)]]

    monkeypatch.setattr(simulate, "run", run)
    points = mixed_points(arcs)
    outcome, _ = runs.run_points(context, cell, points, "case", model="mismatch", seeds=[7], read_parameters=True)
    assert outcome[7][points[0].tag]["failure"] == "no result block"
    assert outcome[7][points[1].tag]["failure"] == "a later deck of this seed drew other device parameters"
    assert outcome[7][points[2].tag]["attempts"] == 1
    assert calls == [2, 1, 1]


def test_both_templates_draw_the_same_mismatch_in_ngspice(ebufn):
    context, cell, arcs = ebufn
    points = mixed_points(arcs)
    outcome, drawn = runs.run_points(context, cell, points, "case", model="mismatch", seeds=[11, 12],
                                     read_parameters=True)
    nominal_values, _ = runs.run_points(context, cell, points, "case")
    for seed in (11, 12):
        assert all("failure" not in outcome[seed][point.tag] for point in points)
        assert drawn[seed]
    assert drawn[11] != drawn[12]
    moved = [abs(outcome[11][point.tag][q] - nominal_values[None][point.tag][q])
             for point in points[1:] for q in point.arc.quantities(point.state)]
    assert min(moved) > 1e-15


# WINDOWS OF THREE-STATE POINTS

def test_a_disable_window_follows_the_ramp_alone(ebufn):
    context, _, arcs = ebufn
    arc = arcs["three_state_disable"]
    small = runs.nominal_point(context, arc, arc.states[0], 0.216, 0.001, {}, [])
    large = runs.nominal_point(context, arc, arc.states[0], 0.216, 0.2, {}, [])
    ramp = context.thresholds.ramp(0.216e-9, "rise")
    assert small.window == large.window == pytest.approx(3 * ramp + 300e-12, rel=1e-12)


def test_an_enable_window_without_runs_of_its_own_scales_the_data_arc(ebufn):
    context, _, arcs = ebufn
    arc, data = arcs["three_state_enable"], arcs["combinational"]
    key = f"{data.name}|{data.states[0].label}"
    evaluations = [{"load": load, "states": {key: {"settle_rise": 200e-12 + load * 1e4, "settle_fall": 100e-12,
                                                   "rise_transition": 40e-12, "fall_transition": 30e-12}}}
                   for load in (10e-15, 20e-15)]
    point = runs.nominal_point(context, arc, arc.states[1], 0.216, 0.04, {}, evaluations)
    ramp = context.thresholds.ramp(0.216e-9, "fall")
    # settle_rise at 40 fF: 200 ps + 400 ps, by the straight line through the two loads
    assert point.window == pytest.approx(max(1.5 * (ramp + 600e-12), 1.05 * ramp) + 20e-12, rel=1e-9)
    assert point.transition == pytest.approx(40e-12, rel=1e-9)
    with pytest.raises(shared.FlowError, match="no combinational run of Z"):
        runs.nominal_point(context, arc, arc.states[1], 0.216, 0.04, {}, [])


def test_an_enable_window_inside_the_grid_interpolates_its_corners(ebufn):
    context, _, arcs = ebufn
    arc = arcs["three_state_enable"]
    state = arc.states[0]
    axes = {"slew": [0.1, 0.3], "load": [0.01, 0.03]}
    results = {point_key(arc.name, state.label, s, c): {"settle_fall": 1e-10 * (1 + i) + 4e-10 * j,
                                                         "fall_transition": 3e-11 + 1e-11 * (i + j),
                                                         "cell_fall": 5e-11}
               for i, s in enumerate(axes["slew"]) for j, c in enumerate(axes["load"])}
    point = runs.nominal_point(context, arc, state, 0.2, 0.02, results, [], axes)
    ramp = context.thresholds.ramp(0.2e-9, "fall")
    # bilinear in each axis at its own midpoint: 100 + 50 + 200 ps
    assert point.window == pytest.approx(runs.window(ramp + 350e-12, ramp, runs.NOMINAL_MARGIN), rel=1e-9)
    assert point.transition == pytest.approx(30e-12, rel=1e-9)


def test_a_sample_window_ends_after_the_nominal_crossing(ebufn):
    context, _, arcs = ebufn
    enable, disable = arcs["three_state_enable"], arcs["three_state_disable"]
    reference = {"cross_rise": 300e-12, "rise_transition": 50e-12}
    point = montecarlo.three_state_point(context, enable, enable.states[1], 0.216, 0.02, reference)
    assert point.window == pytest.approx(montecarlo.SAMPLE_MARGIN * 300e-12 + 20e-12, rel=1e-12)
    assert not point.settled and point.transition == 50e-12
    held = montecarlo.three_state_point(context, disable, disable.states[0], 0.216, 0.02, {})
    assert held.window == pytest.approx(tristate.disable_window(context.thresholds.ramp(0.216e-9, "rise")))


def test_a_retry_doubles_the_window_and_at_the_last_halves_the_step(ebufn):
    context, _, arcs = ebufn
    arc = arcs["three_state_enable"]
    point = tristate.Point(arc, arc.states[0], 0.216e-9, 20e-15, window=1e-9, transition=60e-12)
    step = point.step(context.thresholds)
    assert step == pytest.approx(5e-12)
    once, twice = point.retried(1, context.thresholds), point.retried(2, context.thresholds)
    assert (once.window, once.step(context.thresholds)) == (pytest.approx(2e-9), pytest.approx(step))
    assert (twice.window, twice.step(context.thresholds)) == (pytest.approx(4e-9), pytest.approx(step / 2))


# STATES OF AN EDGE

def enable_results(arc, rise, fall):
    low, high = arc.states
    return {point_key(arc.name, low.label, 0.2, 0.02): {"cell_fall": fall},
            point_key(arc.name, high.label, 0.2, 0.02): {"cell_rise": rise}}


def test_each_edge_of_a_three_state_arc_has_its_one_state_at_both_ends():
    arc = {item.timing_type: item for item in logic.cell("sg13g2_ebufn_4").arcs()}["three_state_enable"]
    results = enable_results(arc, 3e-11, 2e-11)
    assert shared.edge_extremes(arc, results, 0.2, 0.02, "cell_rise") == (arc.states[1], arc.states[1])
    assert shared.edge_extremes(arc, results, 0.2, 0.02, "cell_fall") == (arc.states[0], arc.states[0])


def test_ordering_of_a_three_state_arc_takes_each_edge_from_its_state():
    means = {"0": {"cell_fall": [[2.0]]}, "1": {"cell_rise": [[3.0]]}}
    sigmas = {"0": {"cell_fall": [[0.1]]}, "1": {"cell_rise": [[0.2]]}}
    table = stats.arc_ordering(["0", "1"], means, sigmas)
    assert (table["rise"][0][0]["early"], table["rise"][0][0]["late"], table["rise"][0][0]["DD"]) == ("1", "1", 0.0)
    assert table["fall"][0][0]["Df"] == pytest.approx(1.7)
    with pytest.raises(stats.StatisticsError, match="no state measures cell_rise"):
        stats.arc_ordering(["0"], means, sigmas)


# THREE-STATE OUTPUT OF THE REDUCED CELL

def test_a_three_state_output_carries_its_capacitance_with_the_driver_off():
    cell = logic.cell("sg13g2_ebufn_4")
    pins = {"pins": {"Z": {"capacitance": 0.0101, "rise_capacitance": 0.0099, "fall_capacitance": 0.0104}}}
    entry = reduce.outputs_entry(cell, "Z", pins, {"max_capacitance": 0.3})
    assert entry == {"function": "A", "three_state": "TE_B", "max_capacitance": 0.3, "capacitance": 0.0101,
                     "rise_capacitance": 0.0099, "fall_capacitance": 0.0104}
    assert reduce.outputs_entry(logic.cell("sg13g2_inv_1"), "Y", {"pins": {}}, {"max_capacitance": 0.1}) == \
        {"function": "!A", "max_capacitance": 0.1}
    with pytest.raises(shared.FlowError, match="no capacitance with the driver off"):
        reduce.outputs_entry(cell, "Z", {"pins": {}}, {"max_capacitance": 0.3})


def test_an_enable_window_off_the_grid_takes_the_nearest_larger_point_even_at_equal_distance(ebufn):
    context, _, arcs = ebufn
    arc = arcs["three_state_enable"]
    state = arc.states[1]
    results = {point_key(arc.name, state.label, 0.4, 0.02): {"settle_rise": 3e-10, "rise_transition": 4e-11},
               point_key(arc.name, state.label, 0.2, 0.04): {"settle_rise": 5e-10, "rise_transition": 6e-11},
               point_key(arc.name, state.label, 0.8, 0.08): {"settle_rise": 9e-10, "rise_transition": 9e-11},
               point_key(arc.name, state.label, 0.05, 0.005): {"settle_rise": 1e-10, "rise_transition": 2e-11}}
    point = runs.nominal_point(context, arc, state, 0.2, 0.02, results, [])
    ramp = context.thresholds.ramp(0.2e-9, "fall")
    # both points twice as far in one axis lie at equal distance; the first of them in the results is taken
    assert point.window == pytest.approx(runs.window(ramp + 3e-10, ramp, runs.NOMINAL_MARGIN), rel=1e-9)
    assert point.transition == 4e-11
