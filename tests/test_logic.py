import pytest

from vaspread import logic
from vaspread.logic import LogicError


def arcs(name):
    return logic.cell(name).arcs()


def by_name(found):
    return {arc.name: arc for arc in found}


# ARCS AND STATES

def test_nand4_has_four_arcs_of_one_state():
    found = arcs("sg13g2_nand4_1")
    assert sorted(arc.name for arc in found) == ["A_Y_neg", "B_Y_neg", "C_Y_neg", "D_Y_neg"]
    for arc in found:
        assert len(arc.states) == 1
        assert set(arc.states[0].side.values()) == {1}


def test_a221oi_has_five_arcs_and_21_states():
    found = by_name(arcs("sg13g2_a221oi_1"))
    assert len(found) == 5
    assert sum(len(arc.states) for arc in found.values()) == 21
    assert len(found["C1_Y_neg"].states) == 9
    for name in ("A1_Y_neg", "A2_Y_neg", "B1_Y_neg", "B2_Y_neg"):
        assert len(found[name].states) == 3


def test_every_state_toggles_the_output():
    cell = logic.cell("sg13g2_a221oi_1")
    tree = logic.Parser(cell.outputs["Y"]).parse()
    for arc in cell.arcs():
        for state in arc.states:
            low = logic.evaluate(tree, {**state.side, arc.related_pin: 0})
            high = logic.evaluate(tree, {**state.side, arc.related_pin: 1})
            assert low != high
            assert high == (arc.timing_sense == "positive_unate")


def test_xnor2_gives_one_arc_per_sense():
    found = by_name(arcs("sg13g2_xnor2_1"))
    assert sorted(found) == ["A_Y_neg", "A_Y_pos", "B_Y_neg", "B_Y_pos"]
    assert found["A_Y_pos"].timing_sense == "positive_unate"
    assert found["A_Y_neg"].timing_sense == "negative_unate"
    assert [state.side for state in found["A_Y_pos"].states] == [{"B": 1}]
    assert [state.side for state in found["A_Y_neg"].states] == [{"B": 0}]


@pytest.mark.parametrize("name, sense", [
    ("sg13g2_buf_8", "positive_unate"),
    ("sg13g2_inv_1", "negative_unate"),
    ("sg13g2_nand2_1", "negative_unate"),
])
def test_unate_senses(name, sense):
    assert {arc.timing_sense for arc in arcs(name)} == {sense}


def test_mux4_select_pins_are_not_unate():
    found = by_name(arcs("sg13g2_mux4_1"))
    assert "S0_X_pos" in found and "S0_X_neg" in found
    assert "A0_X_pos" in found and "A0_X_neg" not in found


# FUNCTION PARSER

def test_unbalanced_parenthesis_fails():
    with pytest.raises(LogicError, match="unbalanced parenthesis"):
        logic.Parser("!(A&B").parse()


def test_extra_closing_parenthesis_fails():
    with pytest.raises(LogicError, match="trailing"):
        logic.Parser("!(A&B))").parse()


def test_unknown_pin_fails():
    cell = logic.Cell("case_nand2", ["A", "B"], {"Y": "!(A&C)"}, {})
    with pytest.raises(LogicError, match=r"unknown pins \['C'\]"):
        cell.arcs()


def test_junk_character_fails():
    with pytest.raises(LogicError, match="unexpected character '#'"):
        logic.Parser("A#B").parse()


def test_empty_function_fails():
    with pytest.raises(LogicError, match="empty function"):
        logic.Parser("  ").parse()


def test_operators_and_precedence():
    tree = logic.Parser("A+B*C'").parse()
    assert logic.evaluate(tree, {"A": 0, "B": 1, "C": 0})
    assert not logic.evaluate(tree, {"A": 0, "B": 1, "C": 1})
    assert logic.evaluate(logic.Parser("A^B").parse(), {"A": 1, "B": 0})


def test_cell_not_in_catalog_fails():
    with pytest.raises(LogicError, match="sg13g2_nocell_1 is not in the catalog"):
        logic.cell("sg13g2_nocell_1")


# WHEN AND SDF_COND

def test_when_and_sdf_cond_of_nand4():
    state = by_name(arcs("sg13g2_nand4_1"))["A_Y_neg"].states[0]
    assert state.when == "B&C&D"
    assert state.sdf_cond == "B == 1'b1 && C == 1'b1 && D == 1'b1"
    assert state.label == "111"


def test_when_and_sdf_cond_with_low_side_inputs():
    state = by_name(arcs("sg13g2_a221oi_1"))["A1_Y_neg"].states[0]
    assert state.when == "A2&!B1&!B2&!C1"
    assert state.sdf_cond == "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0"
    assert state.label == "1000"


def test_single_input_state_has_no_condition():
    state = arcs("sg13g2_inv_1")[0].states[0]
    assert (state.when, state.sdf_cond, state.label) == ("", "", "-")
