import json

import pytest

from vaspread import flow, grid, simulate
from vaspread.flow import QUANTITIES, point_key

from conftest import add_netlist

TARGET = 2.5074e-9                   # default_max_transition of the typical header, s


@pytest.fixture
def runner(fresh_flow):
    for name in ("sg13g2_nand4_1", "sg13g2_nand2_1"):
        add_netlist(fresh_flow, name)
    return fresh_flow


@pytest.fixture
def a221oi(runner):
    return add_netlist(runner, "sg13g2_a221oi_1")


# MAXIMUM LOAD

def transitions(offset, resistance, load):
    rise = offset + resistance * load
    fall = offset + 0.8 * resistance * load
    return {"rise_transition": rise, "fall_transition": fall, "cell_rise": rise / 2, "cell_fall": fall / 2,
            "settle_rise": 2 * rise, "settle_fall": 2 * fall}


@pytest.mark.parametrize("steep", ["A_Y_neg", "B_Y_neg"])
def test_maximum_load_is_the_least_crossing_load(runner, monkeypatch, steep):
    # The shallow arc is the slower one at small loads and crosses the target last.
    lines = {"steep": (10e-12, 12e3), "shallow": (200e-12, 8e3)}

    def run_points(cell, points, purpose, **options):
        results = {}
        for point in points:
            offset, resistance = lines["steep" if point.arc.name == steep else "shallow"]
            results[point.tag] = transitions(offset, resistance, point.load)
        return {None: results}, {}

    monkeypatch.setattr(runner, "run_points", run_points)
    data = runner.maxload("sg13g2_nand2_1")
    least = (TARGET - 10e-12) / 12e3 * 1e12
    other = (TARGET - 200e-12) / 8e3 * 1e12
    assert other > 1.3 * least
    assert data["max_capacitance"] == pytest.approx(least, rel=3e-3)
    assert data["slowest_state"] == f"{steep}|1"
    shallow = "B_Y_neg" if steep == "A_Y_neg" else "A_Y_neg"
    first = data["evaluations"][0]["states"]
    assert first[f"{shallow}|1"]["rise_transition"] > first[f"{steep}|1"]["rise_transition"]
    assert json.loads((flow.BUILD / "maxload" / "sg13g2_nand2_1.json").read_text())["max_capacitance"] == \
        data["max_capacitance"]


def test_maximum_load_with_a_failed_point_fails(runner, monkeypatch):
    def run_points(cell, points, purpose, **options):
        results = {point.tag: transitions(10e-12, 12e3, point.load) for point in points}
        results[points[-1].tag] = {"failure": "t1: meas tran t1 failed!", "attempts": 3}
        return {None: results}, {}

    monkeypatch.setattr(runner, "run_points", run_points)
    with pytest.raises(flow.FlowError, match="maximum load search failed at 10.00 fF"):
        runner.maxload("sg13g2_nand2_1")


# WINDOWS AND UNSEEN INTERVALS

@pytest.mark.parametrize("settle, ramp", [(1e-12, 500e-12), (500e-12, 1e-12), (100e-12, 100e-12)])
def test_window_is_never_inside_the_ramp(settle, ramp):
    value = flow.window(settle, ramp)
    assert value > ramp
    assert value >= 1.3 * settle
    assert value == pytest.approx(max(1.3 * settle, 1.05 * ramp) + 20e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("slew_intervals, load_intervals", [(4, 4), (4, 6), (6, 4), (8, 8)])
def test_unseen_intervals_hold_both_last_intervals_and_the_diagonal(slew_intervals, load_intervals):
    chosen = set(flow.unseen_intervals(slew_intervals, load_intervals))
    last_slew, last_load = slew_intervals - 1, load_intervals - 1
    assert {(last_slew, j) for j in range(load_intervals)} <= chosen
    assert {(i, last_load) for i in range(slew_intervals)} <= chosen
    assert {(0, last_load), (last_slew, 0), (0, 0)} <= chosen
    if slew_intervals >= load_intervals:
        diagonal = {(i, round(i * last_load / last_slew)) for i in range(slew_intervals)}
    else:
        diagonal = {(round(j * last_slew / last_load), j) for j in range(load_intervals)}
    assert diagonal <= chosen
    assert len(chosen) < slew_intervals * load_intervals
    slews = {i for i, _ in chosen}
    loads = {j for _, j in chosen}
    assert slews == set(range(slew_intervals)) and loads == set(range(load_intervals))
    assert all(0 <= i < slew_intervals and 0 <= j < load_intervals for i, j in chosen)


# RETRIES

def test_deck_that_never_settles_fails_after_three_runs(runner):
    cell = runner.cell("sg13g2_nand4_1")
    arc = cell.arcs()[0]
    point = flow.decks.Point(arc, arc.states[0], 18.6e-12, 1e-9, 100e-12, 100e-12, 20e-12)
    outcome, _ = runner.run_points(cell, [point], "case")
    value = outcome[None][point.tag]
    assert value["attempts"] == 3
    assert value["failure"].startswith("d1: meas tran d1 ") and value["failure"].endswith("failed!")
    assert "earlier" in value
    assert not set(QUANTITIES) & set(value)
    assert len(list((flow.BUILD / "cache").glob("*/*.json"))) == 3


# RUNS FROM THE DC OPERATING POINT

def test_the_rising_output_does_not_depend_on_the_window(runner, a221oi):
    # A1 falling with A2 high strands the inner nodes of the pull-up stack. After a rising input
    # edge in the same transient they sat near 0.55 V and decayed slowly, so the rising output's
    # delay followed the window (127.8 to 137.3 ps over 0.6 to 20 ns). Each run now starts from
    # its own DC operating point.
    arc = [item for item in a221oi.arcs() if item.name == "A1_Y_neg"][0]
    state = [item for item in arc.states if item.label == "1000"][0]
    points = [flow.decks.Point(arc, state, 216e-12, 1e-15, window, window, 60e-12, 60e-12, label=f"-{k}")
              for k, window in enumerate((0.6e-9, 1.2e-9, 3e-9))]
    outcome, _ = runner.run_points(a221oi, points, "case")
    values = [outcome[None][point.tag] for point in points]
    assert all("failure" not in value for value in values)
    for value in values[1:]:
        assert value["cell_rise"] == pytest.approx(values[0]["cell_rise"], abs=0.01e-12)
        assert value["rise_transition"] == pytest.approx(values[0]["rise_transition"], abs=0.01e-12)
    # The slower value of a DC start, not the 127.8 to 133 ps of a stranded stack.
    assert 140e-12 < values[0]["cell_rise"] < 152e-12


# REDUCTION

def bilinear(quantity, s, c):
    """Made-up delay in ns that bilinear interpolation reproduces on any grid."""
    a, b, d, e = {"cell_rise": (0.010, 0.40, 5.0, 1.0), "cell_fall": (0.008, 0.30, 4.0, 0.8),
                  "rise_transition": (0.012, 0.60, 9.0, 1.5), "fall_transition": (0.009, 0.50, 7.0, 1.2)}[quantity]
    return a + b * s + d * c + e * s * c


def build_inputs(runner, failed_arc):
    """Build-like inputs of sg13g2_nand2_1 for reduce; one sample of failed_arc failed."""
    name = "sg13g2_nand2_1"
    cell = runner.cell(name)
    slews, loads = grid.geometric(0.0186, 2.5074, 5), grid.geometric(0.001, 0.2, 5)
    sigma = 0.002                    # ns
    results, records = {}, []
    seeds = [100000, 100001, 100002]
    slew_thirds, load_thirds = grid.thirds(slews), grid.thirds(loads)
    for index, (arc, state) in enumerate(runner.states(cell)):
        points = [(s, c) for s in slews for c in loads]
        points += [(slew_thirds[i], load_thirds[j])
                   for i, j in flow.unseen_intervals(len(slew_thirds), len(load_thirds))]
        for s, c in points:
            results[point_key(arc.name, state.label, s, c)] = {q: bilinear(q, s, c) * 1e-9 for q in QUANTITIES}
        unseen = flow.sample_unseen_point(index, slews, loads)
        for (s, c), kind in [((s, c), "grid") for s in slews for c in loads] + [(unseen, "unseen")]:
            values = {q: [bilinear(q, s, c) + k * sigma for k in (-1, 0, 1)] for q in QUANTITIES}
            records.append({"arc": arc.name, "state": state.label, "slew": s, "load": c, "kind": kind,
                            "seeds": seeds, "values": values, "failures": []})
    broken = next(record for record in records if record["arc"] == failed_arc and record["kind"] == "grid")
    broken["failures"] = [{"seed": 100001, "cause": "v1: output at 0.6 V, not settled within 1 % of 0 V",
                           "attempts": 3}]
    broken["values"] = {q: values[::2] for q, values in broken["values"].items()}
    build = flow.BUILD
    flow.write_json(build / "cells" / f"{name}.json", {"cell": name, "area": 3.6288})
    flow.write_json(build / "maxload" / f"{name}.json", {"cell": name, "max_capacitance": 0.2})
    flow.write_json(build / "nominal" / f"{name}.json", {
        "cell": name, "axes": {arc.name: {"slew": slews, "load": loads} for arc in cell.arcs()},
        "left_out": {}, "results": results, "sigma_axes": {"slew": slews, "load": loads}})
    flow.write_json(build / "samples" / f"{name}.tables.json", {"cell": name, "run": "tables", "points": records})
    flow.write_json(build / "lvf" / f"{name}.json", {
        "cell": name, "axes": {arc.name: {"slew": slews, "load": loads} for arc in cell.arcs()},
        "left_out": {}, "history": []})
    pin = {"capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
    flow.write_json(build / "capacitance" / f"{name}.json", {"cell": name, "pins": {"A": pin, "B": pin}})


@pytest.mark.parametrize("failed, kept", [("A_Y_neg", "B_Y_neg"), ("B_Y_neg", "A_Y_neg")])
def test_reduce_leaves_out_an_arc_with_a_failed_sample(runner, failed, kept):
    build_inputs(runner, failed)
    reduced, figures = runner.reduce("sg13g2_nand2_1")
    assert [f"{arc['related_pin']}_Y_neg" for arc in reduced["arcs"]] == [kept]
    cause = figures["left_out"][failed]
    assert "sample seed 100001 failed after 3 runs" in cause
    assert "not settled within 1 %" in cause
    assert kept not in figures["left_out"]
    assert figures["arcs"][kept]["unseen_nominal"]["passes"]
    written = json.loads((flow.BUILD / "figures" / "sg13g2_nand2_1.json").read_text())
    assert written["left_out"] == figures["left_out"]


def test_reduce_without_unseen_samples_leaves_the_arc_out(runner):
    build_inputs(runner, "A_Y_neg")
    path = flow.BUILD / "samples" / "sg13g2_nand2_1.tables.json"
    data = json.loads(path.read_text())
    data["points"] = [record for record in data["points"] if record["kind"] != "unseen"]
    path.write_text(json.dumps(data))
    reduced, figures = runner.reduce("sg13g2_nand2_1")
    assert reduced["arcs"] == []
    assert "unseen" in figures["left_out"]["B_Y_neg"]


# NOMINAL REFINEMENT

def surface(curvature):
    """Delays in s of a made-up arc: linear in load, curved in slew by the given share."""
    def value(slew_ns, load_pf):
        base = 50e-12 + 300e-12 * slew_ns + 8e-9 * load_pf
        return base * (1 + curvature * (slew_ns / 2.5074) * (1 - slew_ns / 2.5074))
    return value


def nominal_with(runner, monkeypatch, curvature):
    flow.write_json(flow.BUILD / "maxload" / "sg13g2_nand2_1.json",
                    {"cell": "sg13g2_nand2_1", "max_capacitance": 0.2, "evaluations": []})
    value = surface(curvature)

    def run_points(cell, points, purpose, **options):
        results = {}
        for point in points:
            delay = value(point.slew * 1e9, point.load * 1e12)
            results[point.tag] = {"cell_rise": delay, "cell_fall": delay, "rise_transition": delay,
                                  "fall_transition": delay, "settle_rise": 3 * delay, "settle_fall": 3 * delay,
                                  "attempts": 1}
        return {None: results}, {}

    monkeypatch.setattr(runner, "run_points", run_points)
    return runner.nominal("sg13g2_nand2_1")


def test_a_plane_needs_no_refinement(runner, monkeypatch):
    data = nominal_with(runner, monkeypatch, 0.0)
    assert data["left_out"] == {}
    assert all(len(axes["slew"]) == 5 and len(axes["load"]) == 5 for axes in data["axes"].values())


def test_a_curved_slew_axis_gains_points_and_stays(runner, monkeypatch):
    data = nominal_with(runner, monkeypatch, 0.4)
    assert data["left_out"] == {}
    for axes in data["axes"].values():
        assert 5 < len(axes["slew"]) <= 9
        assert len(axes["load"]) == 5
        assert all(value in axes["slew"] for value in grid.geometric(0.0186, 2.5074, 5))


def test_an_axis_that_cannot_reach_the_bound_in_nine_points_leaves_the_arc_out(runner, monkeypatch):
    data = nominal_with(runner, monkeypatch, 40.0)
    assert set(data["left_out"]) == {"A_Y_neg", "B_Y_neg"}
    assert all("misses a direct run" in cause for cause in data["left_out"].values())


def test_a_full_axis_within_the_whole_bound_keeps_the_arc(runner, monkeypatch):
    data = nominal_with(runner, monkeypatch, 5.0)
    assert data["left_out"] == {}
    assert set(data["full"]) == {"A_Y_neg", "B_Y_neg"}
    assert all(0.5 < margin["ratio"] <= 1 for margin in data["margins"].values())
    assert all(len(axes["slew"]) == 9 for axes in data["axes"].values())


# MONTE CARLO DECKS

def test_a_sample_deck_repeats_its_first_point_at_the_end(runner, monkeypatch):
    captured = []

    def run(jobs, context, workers, progress, label):
        captured.extend(job.deck for job in jobs)
        return [{"blocks": {}, "parameters": {}, "error": "not run"} for _ in jobs]

    monkeypatch.setattr(simulate, "run", run)
    monkeypatch.setattr(flow.Flow, "context", property(lambda self: None))
    cell = runner.cell("sg13g2_nand4_1")
    arc = cell.arcs()[0]
    points = [flow.decks.Point(arc, arc.states[0], 18.6e-12, load, 1e-9, 1e-9, 20e-12) for load in (1e-15, 4e-15)]
    outcome, _ = runner.run_points(cell, points, "case", model="mismatch", seeds=[100003])
    tags = [line.split()[3] for line in captured[0].splitlines() if line.startswith('echo "@@ BEGIN')]
    assert tags == [f"{tag}/{edge}" for tag in (points[0].tag, points[1].tag, points[0].tag + "-repeat")
                    for edge in ("rise", "fall")]
    assert all("failure" in value for value in outcome[100003].values())


def test_a_later_deck_of_a_seed_must_draw_the_same_parameters(runner, monkeypatch):
    name = "sg13g2_nand4_1"
    cell = runner.cell(name)
    arc = cell.arcs()[0]
    nominal = {"results": {point_key(arc.name, "111", 0.0186, 0.001): {
        "settle_rise": 1e-10, "settle_fall": 1e-10, "cross_rise": 6e-11, "cross_fall": 6e-11,
        "rise_transition": 2e-11, "fall_transition": 2e-11}}}
    drawn = {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": 0.01}}

    def run_points(cell, points, purpose, **options):
        values = {"cell_rise": 1e-11, "cell_fall": 1e-11, "rise_transition": 2e-11, "fall_transition": 2e-11,
                  "attempts": 1}
        return {seed: {point.tag: dict(values) for point in points} for seed in options["seeds"]}, \
            {seed: drawn for seed in options["seeds"]}

    monkeypatch.setattr(runner, "run_points", run_points)
    wanted = [(arc, arc.states[0], 0.0186, 0.001, "grid")]
    runner.run_samples(cell, nominal, wanted, "tables", 1, [0, 1])
    runner.run_samples(cell, nominal, wanted, "tables", 1, [0, 1], merge=True)
    drawn = {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": 0.02}}
    with pytest.raises(flow.FlowError, match="drew other device parameters"):
        runner.run_samples(cell, nominal, wanted, "tables", 1, [0, 1], merge=True)


def test_a_repeat_that_moved_fails_every_point_of_the_deck(runner, monkeypatch):
    cell = runner.cell("sg13g2_nand4_1")
    arc = cell.arcs()[0]
    points = [flow.decks.Point(arc, arc.states[0], 18.6e-12, load, 1e-9, 1e-9, 20e-12) for load in (1e-15, 4e-15)]

    def block(tag, delay):
        if tag.endswith("/rise"):
            return {"o1": 1.2, "d1": delay, "t1": 2e-11, "e1": 1e-10, "v1": 1e-6,
                    "m1": 3e-11, "n1": 3e-11, "c1": 4e-11, "k1": 4e-11}
        return {"o2": 1e-6, "d2": delay, "t2": 2e-11, "e2": 1.1e-9, "v2": 1.2,
                "m2": 3e-11, "n2": 3e-11, "c2": 4e-11, "k2": 4e-11}

    def run(jobs, context, workers, progress, label):
        tags = [line.split()[3] for line in jobs[0].deck.splitlines() if line.startswith('echo "@@ BEGIN')]
        blocks = {tag: block(tag, 1e-11) for tag in tags}
        blocks[tags[-1]] = block(tags[-1], 1e-11 + 2e-15)
        return [{"blocks": blocks, "parameters": {}} for _ in jobs]

    monkeypatch.setattr(simulate, "run", run)
    monkeypatch.setattr(flow.Flow, "context", property(lambda self: None))
    outcome, _ = runner.run_points(cell, points, "case", model="mismatch", seeds=[100003])
    assert all("repeated at the end moved" in value["failure"] for value in outcome[100003].values())
    assert all(value["attempts"] == 3 for value in outcome[100003].values())
