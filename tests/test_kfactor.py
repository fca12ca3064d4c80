import json

import numpy as np
import pytest

from vaspread import decks, grid, runs, shared
from vaspread.checks import kfactor as gate
from vaspread.stages import kfactor

from conftest import add_netlist

DESIGN = (0.215957, 0.0154157)
SLEWS, LOADS = kfactor.local_axis(DESIGN[0]), kfactor.local_axis(DESIGN[1])
BOUNDS = {"kfactor_pct": 5, "kfactor_ps": 2.0}
KNOWN = {"D": 0.085, "A": 0.31, "B": 4.2, "X": -6.5, "Y": 0.07}


def surface(function):
    return [[function(s, c) for c in LOADS] for s in SLEWS]


def quadratic(coefficients=KNOWN):
    return lambda s, c: kfactor.evaluate(coefficients, DESIGN, s, c)


# LOCAL GRID AND FIT

def test_local_axes_are_centred_on_the_design_point():
    assert SLEWS[2] == DESIGN[0] and LOADS[2] == DESIGN[1]
    assert SLEWS[0] == pytest.approx(DESIGN[0] / 1.25, rel=1e-5) and SLEWS[-1] == pytest.approx(DESIGN[0] * 1.25, rel=1e-5)
    assert LOADS[0] == pytest.approx(DESIGN[1] / 1.25, rel=1e-5) and LOADS[-1] == pytest.approx(DESIGN[1] * 1.25, rel=1e-5)


def test_a_made_up_quadratic_is_recovered():
    found = kfactor.fit(SLEWS, LOADS, surface(quadratic()), DESIGN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, abs=1e-9)


def test_a_cross_term_shows_at_the_withheld_points():
    values = surface(lambda s, c: quadratic()(s, c) + 40.0 * (s - DESIGN[0]) * (c - DESIGN[1]))
    errors = kfactor.withheld_errors(kfactor.fit(SLEWS, LOADS, values, DESIGN), DESIGN, SLEWS, LOADS, values, BOUNDS)
    corner = next(row for row in errors if row["index"] == [4, 4])
    expected = 40.0 * (SLEWS[4] - DESIGN[0]) * (LOADS[4] - DESIGN[1]) * 1e3
    assert corner["error_ps"] == pytest.approx(abs(expected), rel=0.2)
    assert errors[0]["error_ps"] > 0.05


def test_exactly_eight_points_are_withheld_and_never_read():
    assert len(set(kfactor.WITHHELD)) == 8
    assert len(kfactor.fitted_points()) == 17
    assert not set(kfactor.WITHHELD) & set(kfactor.fitted_points())
    assert {(0, 0), (0, 4), (4, 0), (4, 4)} <= set(kfactor.WITHHELD)
    values = surface(quadratic())
    spoiled = [row[:] for row in values]
    for i, j in kfactor.WITHHELD:
        spoiled[i][j] = 1e3
    assert kfactor.fit(SLEWS, LOADS, spoiled, DESIGN) == pytest.approx(kfactor.fit(SLEWS, LOADS, values, DESIGN))


# WITHHELD ERRORS AND THE GATE

@pytest.mark.parametrize("delay, offset, passes", [
    # The bound is 5 % of the direct run, which carries the offset.
    (0.100, 0.00527, False), (0.100, 0.00526, True), (0.100, -0.00477, False), (0.100, -0.00476, True),
    (0.020, 0.002001, False), (0.020, 0.001999, True), (0.020, -0.002001, False), (0.020, -0.001999, True)])
def test_withheld_point_just_past_5_percent_and_2_ps(delay, offset, passes):
    flat = {"D": delay, "A": 0.0, "B": 0.0, "X": 0.0, "Y": 0.0}
    values = surface(lambda s, c: delay)
    values[4][4] = delay + offset
    rows = kfactor.withheld_errors(flat, DESIGN, SLEWS, LOADS, values, BOUNDS)
    assert rows[0]["index"] == [4, 4]
    assert rows[0]["bound_ps"] == pytest.approx(max(0.05 * (delay + offset) * 1e3, 2.0))
    assert (rows[0]["ratio"] <= 1) is passes


def result(tmp_path, fits, name="sg13g2_nand2_1"):
    folder = tmp_path / "kfactor"
    folder.mkdir(exist_ok=True)
    data = {"cell": name, "withheld": [list(point) for point in kfactor.WITHHELD], "fits": fits}
    (folder / f"{name}.json").write_text(json.dumps(data))
    return folder


def fit_of(arc, edge, role, ratios, state="11"):
    rows = [{"slew": 0.2, "load": 0.01 * (k + 1), "error_ps": ratio * 2.0, "bound_ps": 2.0, "ratio": ratio}
            for k, ratio in enumerate(ratios)]
    return {"arc": arc, "edge": edge, "role": role, "state": state, "withheld": rows,
            "worst": max(rows, key=lambda row: row["ratio"]), "passes": max(ratios) <= 1}


def all_fits(ratios_of=lambda arc, edge, role: [0.1] * 8):
    return [fit_of(arc, edge, role, ratios_of(arc, edge, role)) for arc in ("A_Y_neg", "B_Y_neg")
            for edge in ("rise", "fall") for role in ("fast", "slow")]


@pytest.mark.parametrize("ratios", [[0.2, 1.3, 0.5, 0.1, 0.1, 0.1, 0.1, 0.1], [1.3, 0.2, 0.1, 0.5, 0.1, 0.1, 0.1, 0.1]])
def test_the_gate_takes_the_worst_withheld_point_in_either_order(tmp_path, ratios):
    fits = all_fits(lambda arc, edge, role: ratios if (arc, edge, role) == ("B_Y_neg", "fall", "slow") else [0.1] * 8)
    failures, rows = gate.check(["sg13g2_nand2_1"], result(tmp_path, fits), [])
    assert len(failures) == 1 and "B_Y_neg fall slow" in failures[0] and "2.600 ps against 2.000 ps" in failures[0]
    assert max(row["ratio"] for row in rows) == 1.3


def test_a_missed_fit_listed_in_pending_passes_the_gate(tmp_path):
    fits = all_fits(lambda arc, edge, role: [1.3] + [0.1] * 7 if arc == "A_Y_neg" else [0.1] * 8)
    pending = ["brief:kfactor:sg13g2_nand2_1/A_Y_neg  k-factor fit misses by 2.6 ps"]
    failures, _ = gate.check(["sg13g2_nand2_1"], result(tmp_path, fits), pending)
    assert failures == []


def test_a_missing_grid_run_fails(tmp_path):
    fits = all_fits()
    fits[3] = {"arc": "A_Y_neg", "edge": "fall", "role": "slow", "state": "11",
               "failure": "nominal run at 0.2 ns, 0.01 pF failed: d1: meas tran d1 failed!"}
    failures, _ = gate.check(["sg13g2_nand2_1"], result(tmp_path, fits), [])
    assert failures == ["sg13g2_nand2_1 A_Y_neg fall slow (11): nominal run at 0.2 ns, 0.01 pF failed: "
                        "d1: meas tran d1 failed!"]


def test_a_missing_fit_or_result_fails(tmp_path):
    failures, _ = gate.check(["sg13g2_nand2_1"], result(tmp_path, all_fits()[1:]), [])
    assert failures == ["sg13g2_nand2_1 A_Y_neg rise fast: no fit, and the arc is not listed in signoff/pending"]
    with pytest.raises(gate.KfactorError, match="sg13g2_nand4_1.json is missing"):
        gate.check(["sg13g2_nand4_1"], tmp_path / "kfactor", [])


# NGSPICE

def test_load_coefficient_against_a_hand_finite_difference(fresh_flow):
    # B of nand4_1 A at both edges against two direct runs 5 % either side of the design load.
    context = fresh_flow
    cell = add_netlist(context, "sg13g2_nand4_1")
    base = {"slew": grid.geometric(0.0186, 2.5074, 5), "load": grid.geometric(0.001, 0.0607, 5)}
    arcs = cell.arcs()
    design = (base["slew"][2], base["load"][2])
    rough = {"cell_rise": 1e-10, "cell_fall": 1e-10, "rise_transition": 8e-11, "fall_transition": 8e-11,
             "settle_rise": 4e-10, "settle_fall": 4e-10}
    results = {shared.point_key(arc.name, state.label, *design): rough for arc in arcs for state in arc.states}
    shared.write_json(shared.BUILD / "nominal" / f"{cell.name}.json", {
        "cell": cell.name, "left_out": {arc.name: "not asked" for arc in arcs[1:]}, "sigma_axes": base,
        "axes": {arc.name: base for arc in arcs}, "results": results})
    data = kfactor.run(context, cell.name)
    arc = arcs[0]
    step = 0.05 * design[1]
    probes = [runs.estimated_point(context, arc, arc.states[0], design[0] * 1e-9, (design[1] + sign * step) * 1e-12, [])
              for sign in (-1, 1)]
    outcome, _ = runs.run_points(context, cell, probes, "finite difference")
    low, high = (outcome[None][point.tag] for point in probes)
    for edge, quantity in kfactor.EDGES.items():
        hand = (high[quantity] - low[quantity]) * 1e9 / (2 * step)
        fitted = next(fit for fit in data["fits"] if fit["arc"] == arc.name and fit["edge"] == edge
                      and fit["role"] == "slow")["coefficients"]["B"]
        assert fitted == pytest.approx(hand, rel=0.05)
    rise = next(fit for fit in data["fits"] if fit["edge"] == "rise")["coefficients"]["B"]
    fall = next(fit for fit in data["fits"] if fit["edge"] == "fall")["coefficients"]["B"]
    assert abs(rise - fall) > 0.2 * max(rise, fall)
