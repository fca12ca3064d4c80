import json
import shutil
from pathlib import Path

import pytest

from vaspread import kit, liberty, logic, spec as specification
from vaspread.checks import unseen
from vaspread.checks.unseen import UnseenError
from vaspread.grid import thirds, unseen_intervals
from vaspread.interpolate import lookup
from vaspread.shared import point_key

CASES = Path(__file__).resolve().parent / "cases" / "core" / "unseen"
CELL = "sg13g2_nand2_1"
SLEWS, LOADS = [0.02, 0.32], [0.002, 0.032]
POINT = "A_Y_neg|1|0.12|0.012"                 # a third into both intervals
NOMINAL = {                                    # ns, every corner differs
    "cell_rise": [[0.030, 0.120], [0.060, 0.180]],
    "cell_fall": [[0.010, 0.030], [0.020, 0.040]],
    "rise_transition": [[0.025, 0.200], [0.070, 0.260]],
    "fall_transition": [[0.015, 0.150], [0.050, 0.190]],
}
SIGMA = [[0.001, 0.003], [0.002, 0.005]]


def reduced(arcs=("A", "B")):
    cell = logic.cell(CELL)
    pin = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
    state = {"when": "", "sdf_cond": "", "nominal": NOMINAL, "mean": NOMINAL,
             "sigma": {table: SIGMA for table in liberty.TABLES}, "samples": 3}
    return {"cell": CELL, "area": 3.6288, "pg_pins": dict(cell.pg_pins),
            "inputs": {name: pin for name in cell.inputs},
            "outputs": {"Y": {"function": cell.outputs["Y"], "max_capacitance": 0.032}},
            "arcs": [{"output": "Y", "related_pin": related, "timing_sense": "negative_unate",
                      "index_1": SLEWS, "index_2": LOADS, "sigma_index_1": SLEWS, "sigma_index_2": LOADS,
                      "states": [state]} for related in arcs]}


@pytest.fixture
def case(tmp_path):
    """Liberty, nominal and samples folders and an empty pending list under tmp_path."""
    catalog = logic.load_catalog()
    source = kit.Kit(catalog["kit"], catalog["library"])
    header = kit.read_header(source.liberty(catalog["header"]))
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "pending").write_text("# open items\n")

    def write(arcs=("A", "B")):
        return liberty.write(header, [reduced(arcs)], tmp_path / "case.lib", "case_unseen")

    def run():
        return unseen.check(tmp_path / "case.lib", tmp_path / "nominal", tmp_path / "samples", tmp_path / "pending")

    write()
    return tmp_path, write, run


def set_direct(folder, quantity, picoseconds):
    path = folder / "nominal" / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["results"][POINT][quantity] = picoseconds * 1e-12
    path.write_text(json.dumps(data))


def estimate_ps(quantity):
    return lookup(SLEWS, LOADS, NOMINAL[quantity], 0.12, 0.012) * 1e3


def test_case_inputs_pass(case):
    _, _, run = case
    failures, summary = run()
    assert failures == []
    assert {(row["arc"], row["kind"]) for row in summary} == {
        (arc, kind) for arc in ("A_Y_neg", "B_Y_neg") for kind in ("nominal", "sample mean", "sample sigma")}


# BOUNDS

@pytest.mark.parametrize("share, passes", [(0.0495, True), (0.0505, False), (-0.0495, True), (-0.0505, False)])
def test_miss_against_five_percent(case, share, passes):
    folder, _, run = case
    estimate = estimate_ps("cell_rise")
    direct = estimate / (1 - share)
    assert abs(estimate - direct) > 2.0
    set_direct(folder, "cell_rise", direct)
    failures, _ = run()
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1
        assert failures[0].startswith(f"{CELL} A_Y_neg nominal at 0.12 ns, 0.012 pF cell_rise:")


@pytest.mark.parametrize("error, passes", [(1.98, True), (2.02, False), (-1.98, True), (-2.02, False)])
def test_miss_against_the_two_picosecond_floor(case, error, passes):
    folder, _, run = case
    direct = estimate_ps("cell_fall") + error
    assert 0.05 * direct < 2.0
    set_direct(folder, "cell_fall", direct)
    failures, _ = run()
    if passes:
        assert failures == []
    else:
        assert failures == [f"{CELL} A_Y_neg nominal at 0.12 ns, 0.012 pF cell_fall: "
                            f"{abs(error):.3f} ps against 2.000 ps"]


def test_sample_mean_miss_fails(case):
    folder, _, run = case
    path = folder / "samples" / f"{CELL}.tables.json"
    data = json.loads(path.read_text())
    data["points"][1]["values"]["cell_fall"] = [value + 0.00202 for value in data["points"][1]["values"]["cell_fall"]]
    path.write_text(json.dumps(data))
    failures, _ = run()
    assert len(failures) == 1
    assert failures[0].startswith(f"{CELL} B_Y_neg sample mean at 0.12 ns, 0.012 pF cell_fall:")


# LEFT-OUT ARCS

def test_arc_missing_and_not_pending_fails(case):
    _, write, run = case
    write(arcs=("A",))
    failures, _ = run()
    assert failures == [f"{CELL} B_Y_neg is left out of the Liberty and not listed in signoff/pending"]


def test_arc_missing_and_pending_passes(case):
    folder, write, run = case
    write(arcs=("A",))
    (folder / "pending").write_text(f"# open items\ncases:{CELL}:B_Y_neg        left out by the case\n")
    failures, _ = run()
    assert failures == []


# MISSING INPUT

def test_missing_nominal_file_fails(case):
    folder, _, run = case
    (folder / "nominal" / f"{CELL}.json").unlink()
    with pytest.raises(UnseenError, match=f"{CELL}.json is missing"):
        run()


def test_missing_nominal_run_fails(case):
    folder, _, run = case
    path = folder / "nominal" / f"{CELL}.json"
    data = json.loads(path.read_text())
    del data["results"][POINT]
    path.write_text(json.dumps(data))
    with pytest.raises(UnseenError, match="A_Y_neg 1: no nominal run at 0.12 ns, 0.012 pF"):
        run()


def test_missing_pending_list_fails(case):
    folder, _, run = case
    (folder / "pending").unlink()
    with pytest.raises(UnseenError, match="pending list .* is missing"):
        run()


def test_pending_row_of_another_cell_does_not_excuse_the_arc(case):
    folder, write, run = case
    write(arcs=("A",))
    (folder / "pending").write_text(f"cases:sg13g2_nand4_1:B_Y_neg   same cause as in {CELL}\n")
    failures, _ = run()
    assert failures == [f"{CELL} B_Y_neg is left out of the Liberty and not listed in signoff/pending"]


@pytest.mark.parametrize("spread, misses", [(1.30, False), (1.40, True), (0.77, False), (0.70, True)])
def test_sample_sigma_against_the_written_sigma(case, spread, misses):
    folder, _, run = case
    path = folder / "samples" / f"{CELL}.tables.json"
    data = json.loads(path.read_text())
    values = data["points"][1]["values"]["cell_fall"]
    middle = values[1]
    data["points"][1]["values"]["cell_fall"] = [middle + spread * (value - middle) for value in values]
    path.write_text(json.dumps(data))
    failures, _ = run()
    assert bool(failures) == misses
    if misses:
        assert failures[0].startswith(f"{CELL} B_Y_neg sample sigma at 0.12 ns, 0.012 pF cell_fall:")


# THREE-STATE GROUPS

def three_state_inputs(values):
    arc = next(item for item in logic.cell("sg13g2_ebufn_4").arcs() if item.timing_type == "three_state_enable")
    # As read from a Liberty whose Z has its own capacitance: index_2 holds it, load is the external load.
    own = {"cell_rise": 0.0107, "rise_transition": 0.0107, "cell_fall": 0.0099, "fall_transition": 0.0099}
    group = {kind: {q: {"index_1": SLEWS, "index_2": [c + own[q] for c in LOADS], "load": LOADS, "own": own[q],
                        "values": values[q] if kind == "nominal" else SIGMA} for q in NOMINAL}
             for kind in ("nominal", "late")}
    slew_thirds, load_thirds = thirds(SLEWS), thirds(LOADS)
    results = {}
    for i, j in unseen_intervals(len(slew_thirds), len(load_thirds)):
        s, c = slew_thirds[i], load_thirds[j]
        for state in arc.states:
            results[point_key(arc.name, state.label, s, c)] = {
                q: lookup(SLEWS, LOADS, NOMINAL[q], s, c) * 1e-9 for q in arc.quantities(state)}
    nominal = {"axes": {arc.name: {"slew": SLEWS, "load": LOADS}}, "results": results}
    sigma = lookup(SLEWS, LOADS, SIGMA, 0.12, 0.012)
    samples = [{"arc": arc.name, "state": "1", "kind": "unseen", "slew": 0.12, "load": 0.012, "failures": [],
                "values": {q: [lookup(SLEWS, LOADS, NOMINAL[q], 0.12, 0.012) + k * sigma for k in (-1, 0, 1)]
                           for q in ("cell_rise", "rise_transition")}}]
    return arc, group, nominal, samples


def test_a_three_state_group_is_judged_by_the_state_of_each_table():
    arc, group, nominal, samples = three_state_inputs(NOMINAL)
    rows = unseen.check_group(specification.load(), group, "sg13g2_ebufn_4", arc, arc.states, nominal, samples)
    assert {row["quantity"] for row in rows if row["kind"] == "nominal"} == set(NOMINAL)
    assert {row["quantity"] for row in rows if row["kind"] != "nominal"} == {"cell_rise", "rise_transition"}
    assert max(row["error_ps"] for row in rows) < 1e-6


def test_a_three_state_group_with_its_edges_swapped_misses():
    swapped = {**NOMINAL, "cell_rise": NOMINAL["cell_fall"], "cell_fall": NOMINAL["cell_rise"]}
    arc, group, nominal, samples = three_state_inputs(swapped)
    rows = unseen.check_group(specification.load(), group, "sg13g2_ebufn_4", arc, arc.states, nominal, samples)
    assert {row["quantity"] for row in rows if row["error_ps"] > row["bound_ps"]} == {"cell_rise", "cell_fall"}
