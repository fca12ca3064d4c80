import dataclasses
import math

import numpy as np
import pytest

from vaspread import decks, grid, montecarlo, runs, shared, simulate, spec
from vaspread.checks import steps
from vaspread.checks.steps import StepError
from vaspread.shared import QUANTITIES, point_key

from conftest import add_netlist

SETTINGS = steps.read_settings()
CELL = "sg13g2_nand4_1"
POINT = {"cell": CELL, "arc": "A_Y_neg", "state": "111", "slew_index": 0, "load_index": 0}
SEEDS = [100000, 100001, 100002]     # first draws of table run seed 1
SPREAD = np.array([-1.5, -0.5, 0.5, 1.5]) / np.std([-1.5, -0.5, 0.5, 1.5], ddof=1)


def drawn(mean, sigma):
    return mean + sigma * SPREAD


def small(**changes):
    return {**SETTINGS, "samples": 3, "points": [{**POINT, **changes}]}


@pytest.fixture
def context(fresh_flow):
    """A run context on a fresh build folder with a nominal result of nand4_1 at the smallest slew and load."""
    add_netlist(fresh_flow, CELL)
    slews, loads = grid.geometric(0.0186, 2.5074, 5), grid.geometric(0.001, 0.05, 5)
    # Rounded from the nominal run of the point in the CI run of revision 5ab168f
    reference = {"settle_rise": 86e-12, "settle_fall": 194e-12, "cross_rise": 55e-12, "cross_fall": 108e-12,
                 "rise_transition": 21e-12, "fall_transition": 58e-12}
    shared.write_json(shared.BUILD / "nominal" / f"{CELL}.json", {
        "cell": CELL, "left_out": {}, "sigma_axes": {"slew": slews, "load": loads},
        "results": {point_key("A_Y_neg", "111", slews[0], loads[0]): reference}})
    return fresh_flow


CAUSE = "v1: output at 0.6 V, not settled within 1 % of 0 V"


def made_up_runs(context, monkeypatch, failed=None, other_draw=False):
    """A table run and fine runs without ngspice: the table reads 0.05 ps slow, a seed can fail or draw apart."""
    calls = []
    table_seeds = [spec.seed(1, k) for k in range(30)]
    slews, loads = grid.geometric(0.0186, 2.5074, 5), grid.geometric(0.001, 0.05, 5)
    record = {"arc": "A_Y_neg", "state": "111", "slew": slews[0], "load": loads[0], "kind": "grid",
              "seeds": table_seeds, "values": {quantity: [] for quantity in QUANTITIES}, "failures": []}
    for seed in table_seeds:
        if failed == (12, seed):
            record["failures"].append({"seed": seed, "cause": CAUSE, "attempts": 3})
            continue
        for quantity in QUANTITIES:
            record["values"][quantity].append((20 + seed % 10 + 0.05) * 1e-3)
    parameters = {str(seed): {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": seed * 1e-6}} for seed in table_seeds}
    shared.write_json(shared.BUILD / "samples" / f"{CELL}.tables.json",
                    {"cell": CELL, "run": "tables", "run_seed": 1, "points": [record], "parameters": parameters})

    def run_points(context, cell, points, purpose, **options):
        calls.append((points, options))
        outcome = {}
        for seed in options["seeds"]:
            outcome[seed] = {}
            for point in points:
                value = {quantity: (20 + seed % 10) * 1e-12 for quantity in QUANTITIES}
                outcome[seed][point.tag] = {**value, "attempts": 1}
                if failed == (48, seed):
                    outcome[seed][point.tag] = {"failure": CAUSE, "attempts": 3}
        offset = 7 if other_draw else 0
        return outcome, {seed: {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": (seed + offset) * 1e-6}}
                         for seed in options["seeds"]}

    monkeypatch.setattr(runs, "run_points", run_points)
    return calls


# BOUNDS

@pytest.mark.parametrize("mean, shift, passed", [
    (100.0, 0.99, True), (100.0, 1.01, False), (100.0, -0.99, True), (100.0, -1.01, False),
    (20.0, 0.39, True), (20.0, 0.41, False), (20.0, -0.39, True), (20.0, -0.41, False)])
def test_mean_shift_against_the_larger_of_one_percent_and_0p4_ps(mean, shift, passed):
    fine = drawn(mean, 2.0)
    figures = steps.compare(fine + shift, fine, SETTINGS)
    assert figures["shift_ps"] == pytest.approx(shift)
    assert figures["rms_ps"] == pytest.approx(abs(shift))
    assert figures["mean_bound_ps"] == pytest.approx(max(mean / 100, 0.4))
    assert figures["passed"] is passed


@pytest.mark.parametrize("fine_sigma, deck_sigma, passed", [
    (4.0, 4.19, True), (4.0, 4.21, False), (4.0, 3.81, True), (4.0, 3.79, False),
    (1.0, 1.09, True), (1.0, 1.11, False), (1.0, 0.91, True), (1.0, 0.89, False)])
def test_sigma_against_the_larger_of_five_percent_and_0p1_ps(fine_sigma, deck_sigma, passed):
    figures = steps.compare(drawn(50.0, deck_sigma), drawn(50.0, fine_sigma), SETTINGS)
    assert figures["shift_ps"] == pytest.approx(0.0, abs=1e-12)
    assert figures["sigma_ps"] == pytest.approx(deck_sigma)
    assert figures["sigma_bound_ps"] == pytest.approx(max(fine_sigma / 20, 0.1))
    assert figures["passed"] is passed


@pytest.mark.parametrize("shift, deck_sigma, worst, ratio", [(0.2, 1.08, "sigma", 0.8), (0.32, 1.05, "mean", 0.8)])
def test_the_worse_of_mean_and_sigma_is_reported(shift, deck_sigma, worst, ratio):
    figures = steps.compare(drawn(20.0 + shift, deck_sigma), drawn(20.0, 1.0), SETTINGS)
    assert figures["worst"] == worst
    assert figures["ratio"] == pytest.approx(ratio)
    assert figures["passed"]


@pytest.mark.parametrize("ratios", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_row_in_either_order(ratios):
    rows = [{"where": f"point {k}", "ratio": ratio} for k, ratio in enumerate(ratios)]
    assert steps.worst_of(rows)["ratio"] == 0.7


@pytest.mark.parametrize("deck, fine, message", [([1.0, 2.0], [1.0, 2.0, 3.0], "2 draws .* against 3"),
                                                 ([1.0], [1.0], "1 draws, at least two"),
                                                 ([1.0, math.nan], [1.0, 2.0], "not finite")])
def test_unusable_draws_fail(deck, fine, message):
    with pytest.raises(StepError, match=message):
        steps.compare(deck, fine, SETTINGS)


# SETTINGS

def test_the_list_holds_nine_points_of_the_catalog(context):
    assert (SETTINGS["factor"], SETTINGS["samples"]) == (4, 25)
    assert len(SETTINGS["points"]) == 9
    for entry in SETTINGS["points"]:
        steps.find(context.cell(entry["cell"]), entry["arc"], entry["state"])


def test_missing_section_fails(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text("[sensitivity]\nsigma_pct = 30\n")
    with pytest.raises(StepError, match=r"has no \[steps\] section"):
        steps.read_settings(path)


@pytest.mark.parametrize("key", steps.KEYS)
def test_missing_key_fails(tmp_path, key):
    path = tmp_path / "checks.toml"
    text = steps.CHECKS.read_text()
    section = text[text.index("[steps]"):]
    lines = section.split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith(f"{key} ="))
    end = start + 1 if key != "points" else lines.index("]") + 1
    path.write_text("\n".join(lines[:start] + lines[end:]))
    with pytest.raises(StepError, match=f"has no steps.{key}$"):
        steps.read_settings(path)


def test_point_without_a_load_index_fails(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text(steps.CHECKS.read_text().replace(", load_index = 2 }", " }", 1))
    with pytest.raises(StepError, match="steps point 1 has no load_index"):
        steps.read_settings(path)


def test_missing_section_fails_the_command(tmp_path, monkeypatch, capsys):
    path = tmp_path / "checks.toml"
    path.write_text("")
    monkeypatch.setattr(steps, "CHECKS", path)
    assert steps.main([]) == 1
    assert capsys.readouterr().out == f"steps: FAIL {path} has no [steps] section\n"


# POINTS

@pytest.mark.parametrize("changes, message", [
    ({"arc": "E_Y_neg"}, "sg13g2_nand4_1 has no arc E_Y_neg (it has A_Y_neg, B_Y_neg, C_Y_neg, D_Y_neg)"),
    ({"state": "110"}, "arc A_Y_neg of sg13g2_nand4_1 has no state 110 (it has 111)"),
    ({"load_index": 5}, "outside the 5 by 5 LVF axes"),
    ({"slew_index": 1}, "no nominal run at 0.0633783 ns, 0.001 pF")])
def test_a_point_that_cannot_be_built_fails_by_name(context, monkeypatch, changes, message):
    calls = made_up_runs(context, monkeypatch)
    rows, failures, _ = steps.check(context, small(**changes))
    entry = {**POINT, **changes}
    assert rows == [] and calls == []
    assert len(failures) == 1
    assert failures[0].startswith(f"{CELL} {entry['arc']} {entry['state']} at slew index {entry['slew_index']}, "
                                  f"load index {entry['load_index']}: ")
    assert failures[0].endswith(message)
    assert not steps.verdict(rows, failures)[1]


def test_missing_nominal_result_fails(context, monkeypatch):
    (shared.BUILD / "nominal" / f"{CELL}.json").unlink()
    made_up_runs(context, monkeypatch)
    _, failures, _ = steps.check(context, small())
    assert len(failures) == 1
    assert failures[0].endswith(f"{CELL}.json is missing; run the nominal stage first")


def test_only_the_fine_copy_runs_and_it_takes_the_table_seeds(context, monkeypatch):
    calls = made_up_runs(context, monkeypatch)
    rows, failures, notes = steps.check(context, small())
    (fine, options), = calls
    planned, _ = steps.plan(context, small())
    deck = [point for point, _ in planned[CELL][1]]
    assert fine == [dataclasses.replace(deck[0], steps=4 * decks.STEPS_SAMPLE,
                                        step_rise=deck[0].step("rise") / 4, step_fall=deck[0].step("fall") / 4)]
    assert fine[0].step("rise") == deck[0].step("rise") / 4 and fine[0].step("fall") == deck[0].step("fall") / 4
    assert options["seeds"] == SEEDS and options["model"] == "mismatch"
    assert failures == [] and notes == []
    assert [row["quantity"] for row in rows] == list(QUANTITIES)
    assert all(row["shift_ps"] == pytest.approx(0.05) and row["passed"] for row in rows)


def test_another_draw_at_the_fine_steps_fails(context, monkeypatch):
    made_up_runs(context, monkeypatch, other_draw=True)
    _, failures, _ = steps.check(context, small())
    assert failures == [f"{CELL} seed {seed}: the fine decks did not read back the table run's device parameters"
                        for seed in SEEDS]


def test_missing_table_run_fails(context, monkeypatch):
    made_up_runs(context, monkeypatch)
    (shared.BUILD / "samples" / f"{CELL}.tables.json").unlink()
    rows, failures, _ = steps.check(context, small())
    assert rows == [] and len(failures) == 1
    assert failures[0].endswith(f"{CELL}.tables.json is missing; run the sample stage first")


def test_table_run_with_other_seeds_fails(context, monkeypatch):
    made_up_runs(context, monkeypatch)
    path = shared.BUILD / "samples" / f"{CELL}.tables.json"
    data = shared.read_json(path, "sample")
    data["points"][0]["seeds"] = [seed + 1 for seed in data["points"][0]["seeds"]]
    shared.write_json(path, data)
    _, failures, _ = steps.check(context, small())
    assert failures == [f"{CELL} A_Y_neg 111 at 0.0186 ns, 0.001 pF: the table run's first seeds are not "
                        f"100000 to 100002"]


@pytest.mark.parametrize("failed_steps", [12, 48])
def test_a_failed_draw_fails_the_command_by_name(context, monkeypatch, tmp_path, capsys, failed_steps):
    path = tmp_path / "checks.toml"
    path.write_text(steps.CHECKS.read_text().split("# Design points")[0] +
                    'points = [{ cell = "sg13g2_nand4_1", arc = "A_Y_neg", state = "111", '
                    'slew_index = 0, load_index = 0 }]\n')
    monkeypatch.setattr(steps, "CHECKS", path)
    made_up_runs(context, monkeypatch)
    assert steps.main(["--jobs", "1"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("steps: PASS, 4 comparisons within bound")
    made_up_runs(context, monkeypatch, failed=(failed_steps, 100013))
    assert steps.main(["--jobs", "1"]) == 1
    output = capsys.readouterr().out.splitlines()
    where = f"{CELL} A_Y_neg 111 at 0.0186 ns, 0.001 pF"
    if failed_steps == 12:
        assert f"steps: FAIL {where}: table seed 100013 failed: {CAUSE}" in output
    else:
        assert f"steps: FAIL {where} at 48 steps: seed 100013 failed after 3 runs: {CAUSE}" in output
    assert output[-1] == "steps: FAIL, nothing compared, 1 other failure"


def test_a_table_failure_after_the_checked_seeds_leaves_them_in_line(context, monkeypatch):
    made_up_runs(context, monkeypatch, failed=(12, 100003))
    rows, failures, _ = steps.check(context, small())
    assert failures == [] and len(rows) == 4
    assert all(row["shift_ps"] == pytest.approx(0.05) for row in rows)


# NGSPICE

def test_nand4_at_the_smallest_slew_and_load_with_ngspice(context, monkeypatch):
    cell = context.cell(CELL)
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{CELL}.json", "nominal")
    arc = [item for item in cell.arcs() if item.name == "A_Y_neg"][0]
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    montecarlo.run_samples(context, cell, nominal, [(arc, arc.states[0], slews[0], loads[0], "grid")], "tables", 1, range(3))
    rows_of_runs = []
    original = simulate.run

    def counted(jobs, *arguments, **options):
        results = original(jobs, *arguments, **options)
        rows_of_runs.append([result["rows"] for result in results])
        return results

    monkeypatch.setattr(simulate, "run", counted)
    rows, failures, notes = steps.check(context, small())
    print("\n".join(steps.lines(small(), rows, failures, notes)))
    assert failures == [] and notes == []
    assert len(rows) == 4
    assert all(math.isfinite(value) for row in rows for value in row.values() if isinstance(value, float))
    fine, = rows_of_runs
    assert len(fine) == 3 and all(rows > 200 for rows in fine)
    assert any(row["rms_ps"] > 0 for row in rows)
