import json

import pytest

from vaspread import grid, shared
from vaspread.shared import QUANTITIES, point_key
from vaspread.stages import reduce


# REDUCTION

def bilinear(quantity, s, c):
    """Made-up delay in ns that bilinear interpolation reproduces on any grid."""
    a, b, d, e = {"cell_rise": (0.010, 0.40, 5.0, 1.0), "cell_fall": (0.008, 0.30, 4.0, 0.8),
                  "rise_transition": (0.012, 0.60, 9.0, 1.5), "fall_transition": (0.009, 0.50, 7.0, 1.2)}[quantity]
    return a + b * s + d * c + e * s * c


def build_inputs(context, failed_arc):
    """Build-like inputs of sg13g2_nand2_1 for reduce; one sample of failed_arc failed."""
    name = "sg13g2_nand2_1"
    cell = context.cell(name)
    slews, loads = grid.geometric(0.0186, 2.5074, 5), grid.geometric(0.001, 0.2, 5)
    sigma = 0.002                    # ns
    results, records = {}, []
    seeds = [100000, 100001, 100002]
    slew_thirds, load_thirds = grid.thirds(slews), grid.thirds(loads)
    for index, (arc, state) in enumerate(context.states(cell)):
        points = [(s, c) for s in slews for c in loads]
        points += [(slew_thirds[i], load_thirds[j])
                   for i, j in grid.unseen_intervals(len(slew_thirds), len(load_thirds))]
        for s, c in points:
            results[point_key(arc.name, state.label, s, c)] = {q: bilinear(q, s, c) * 1e-9 for q in QUANTITIES}
        unseen = grid.sample_unseen_point(index, slews, loads)
        for (s, c), kind in [((s, c), "grid") for s in slews for c in loads] + [(unseen, "unseen")]:
            values = {q: [bilinear(q, s, c) + k * sigma for k in (-1, 0, 1)] for q in QUANTITIES}
            records.append({"arc": arc.name, "state": state.label, "slew": s, "load": c, "kind": kind,
                            "seeds": seeds, "values": values, "failures": []})
    broken = next(record for record in records if record["arc"] == failed_arc and record["kind"] == "grid")
    broken["failures"] = [{"seed": 100001, "cause": "v1: output at 0.6 V, not settled within 1 % of 0 V",
                           "attempts": 3}]
    broken["values"] = {q: values[::2] for q, values in broken["values"].items()}
    build = shared.BUILD
    shared.write_json(build / "cells" / f"{name}.json", {"cell": name, "area": 3.6288})
    shared.write_json(build / "maxload" / f"{name}.json", {"cell": name, "max_capacitance": 0.2})
    shared.write_json(build / "nominal" / f"{name}.json", {
        "cell": name, "axes": {arc.name: {"slew": slews, "load": loads} for arc in cell.arcs()},
        "left_out": {}, "results": results, "sigma_axes": {"slew": slews, "load": loads}})
    shared.write_json(build / "samples" / f"{name}.tables.json", {"cell": name, "run": "tables", "points": records})
    shared.write_json(build / "lvf" / f"{name}.json", {
        "cell": name, "axes": {arc.name: {"slew": slews, "load": loads} for arc in cell.arcs()},
        "left_out": {}, "history": []})
    pin = {"capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
    shared.write_json(build / "capacitance" / f"{name}.json", {"cell": name, "pins": {"A": pin, "B": pin}})


@pytest.mark.parametrize("failed, kept", [("A_Y_neg", "B_Y_neg"), ("B_Y_neg", "A_Y_neg")])
def test_reduce_leaves_out_an_arc_with_a_failed_sample(context, failed, kept):
    build_inputs(context, failed)
    reduced, figures = reduce.run(context, "sg13g2_nand2_1")
    assert [f"{arc['related_pin']}_Y_neg" for arc in reduced["arcs"]] == [kept]
    cause = figures["left_out"][failed]
    assert "sample seed 100001 failed after 3 runs" in cause
    assert "not settled within 1 %" in cause
    assert kept not in figures["left_out"]
    assert figures["arcs"][kept]["unseen_nominal"]["passes"]
    written = json.loads((shared.BUILD / "figures" / "sg13g2_nand2_1.json").read_text())
    assert written["left_out"] == figures["left_out"]


def test_reduce_without_unseen_samples_leaves_the_arc_out(context):
    build_inputs(context, "A_Y_neg")
    path = shared.BUILD / "samples" / "sg13g2_nand2_1.tables.json"
    data = json.loads(path.read_text())
    data["points"] = [record for record in data["points"] if record["kind"] != "unseen"]
    path.write_text(json.dumps(data))
    reduced, figures = reduce.run(context, "sg13g2_nand2_1")
    assert reduced["arcs"] == []
    assert "unseen" in figures["left_out"]["B_Y_neg"]
