import pytest

from vaspread import logic, simulate, tristate

from conftest import add_netlist


@pytest.fixture
def ebufn(context):
    cell = add_netlist(context, "sg13g2_ebufn_4")
    arcs = {arc.timing_type: arc for arc in cell.arcs()}
    return context, cell, arcs


def run(context, cell, points, patch=None):
    text = tristate.render(cell, context.netlist(cell.name), points, context.thresholds, "test")
    if patch:
        text = patch(text)
    result, = simulate.run([simulate.Job(text, "test")], context.simulation, 1, False, "test")
    assert "error" not in result
    return {point.tag: tristate.interpret(point, result["blocks"].get(point.tag), context.thresholds)
            for point in points}


def enable_points(arcs, window=1e-9):
    arc = arcs["three_state_enable"]
    return [tristate.Point(arc, state, 0.216e-9, 20e-15, window=window, transition=80e-12) for state in arc.states]


def disable_points(arcs, window=1e-9):
    arc = arcs["three_state_disable"]
    return [tristate.Point(arc, state, 0.216e-9, 20e-15, window=window) for state in arc.states]


def test_three_state_arcs_of_the_catalog():
    cell = logic.cell("sg13g2_ebufn_4")
    found = {arc.name: arc for arc in cell.arcs()}
    assert sorted(found) == ["A_Z_pos", "TE_B_Z_disable", "TE_B_Z_enable"]
    assert [state.when for state in found["A_Z_pos"].states] == ["!TE_B"]
    for name, sense in (("TE_B_Z_enable", "negative_unate"), ("TE_B_Z_disable", "positive_unate")):
        assert found[name].timing_sense == sense
        assert [state.when for state in found[name].states] == ["!A", "A"]
    enable, disable = found["TE_B_Z_enable"], found["TE_B_Z_disable"]
    assert [enable.output_edges(state) for state in enable.states] == [("fall",), ("rise",)]
    assert [disable.output_edges(state) for state in disable.states] == [("rise",), ("fall",)]


def test_a_non_unate_input_gets_one_arc_a_sense_with_its_own_state():
    cell = logic.cell("sg13g2_xnor2_1")
    found = {arc.name: [state.when for state in arc.states] for arc in cell.arcs()}
    assert found == {"A_Y_pos": ["B"], "A_Y_neg": ["!B"], "B_Y_pos": ["A"], "B_Y_neg": ["!A"]}


def test_an_enable_pin_that_disables_low_enables_on_its_rising_edge():
    cell = logic.Cell("case", ["A", "EN"], {"Z": "A"}, {}, {"Z": "!EN"})
    found = {arc.timing_type: arc for arc in cell.arcs()}
    assert found["three_state_enable"].timing_sense == "positive_unate"
    assert found["three_state_disable"].timing_sense == "negative_unate"
    assert [state.when for state in found["combinational"].states] == ["EN"]


def test_enable_and_disable_runs_measure_their_own_edge(ebufn):
    context, cell, arcs = ebufn
    values = run(context, cell, enable_points(arcs) + disable_points(arcs))
    assert set(values["TE_B_Z_enable.0.216.0000.20.00000"]) >= {"cell_fall", "fall_transition"}
    assert set(values["TE_B_Z_enable.1.216.0000.20.00000"]) >= {"cell_rise", "rise_transition"}
    assert set(values["TE_B_Z_disable.0.216.0000.20.00000"]) == {"cell_rise", "rise_transition"}
    assert set(values["TE_B_Z_disable.1.216.0000.20.00000"]) == {"cell_fall", "fall_transition"}
    assert all("failure" not in value for value in values.values())


def test_an_enable_run_that_starts_enabled_fails(ebufn):
    # A copy of the deck without the pull: the output sits at the level it will be driven to.
    context, cell, arcs = ebufn
    points = enable_points(arcs)

    def without_pull(text):
        assert text.count(f"0 {tristate.PULL:g} ") == 2
        return text.replace(f"0 {tristate.PULL:g} ", "0 0 ").replace(f" {tristate.PULL:g} 4e-11", " 0 4e-11")

    values = run(context, cell, points, without_pull)
    for value in values.values():
        assert value["failure"].startswith("o: output at") and "at the edge, not within 1 %" in value["failure"]


def test_a_disable_run_whose_criterion_never_triggers_fails(ebufn):
    # The run ends before the input has crossed its threshold, so the driver's current never falls.
    context, cell, arcs = ebufn
    values = run(context, cell, disable_points(arcs, window=60e-12))
    for value in values.values():
        assert "failure" in value
        assert value["failure"].startswith(("u: driver current", "q:", "s:"))


def test_a_disable_run_held_at_its_own_rail_has_no_current_to_time(ebufn):
    context, cell, arcs = ebufn
    points = disable_points(arcs)

    def at_the_rail(text):
        return text.replace("alter vhold dc = 1.08", "alter vhold dc = 1.2").replace("alter vhold dc = 0.12",
                                                                                     "alter vhold dc = 0")

    values = run(context, cell, points, at_the_rail)
    for value in values.values():
        assert value["failure"].startswith("o: output at")


def test_a_deck_of_two_outputs_or_of_a_combinational_arc_is_refused(ebufn):
    context, cell, arcs = ebufn
    combinational = arcs["combinational"]
    point = tristate.Point(combinational, combinational.states[0], 0.216e-9, 20e-15, window=1e-9, transition=8e-11)
    with pytest.raises(tristate.TristateError, match="is not a three-state arc"):
        tristate.render(cell, context.netlist(cell.name), [point], context.thresholds, "test")


def test_a_missing_block_or_a_failed_measurement_fails(ebufn):
    context, cell, arcs = ebufn
    point = enable_points(arcs)[0]
    assert tristate.interpret(point, None, context.thresholds) == {"failure": "no result block"}
    value = tristate.interpret(point, {"o": {"failure": "meas o failed!"}}, context.thresholds)
    assert value["failure"] == "o: meas o failed!"
