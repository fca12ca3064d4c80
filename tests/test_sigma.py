import json
from pathlib import Path

import pytest

from vaspread import kit, liberty, logic, spec
from vaspread.checks import sigma
from vaspread.checks.sigma import SigmaError

CASES = Path(__file__).resolve().parent / "cases" / "core"
POINTS = CASES / "sigma_points.toml"
NOMINAL = CASES / "sigma" / "nominal"
CELL, ARC = "sg13g2_a221oi_1", "A1_Y_neg"
TABLES = liberty.TABLES
MEANS = {"1000": 0.050, "1010": 0.060, "1100": 0.070}          # ns at the first point
SIGMAS = {"1000": 0.002, "1010": 0.0025, "1100": 0.00322}      # ns, late over early 1.61
SHARE = {"cell_rise": 1.0, "cell_fall": 1.1, "rise_transition": 1.2, "fall_transition": 1.3}
AXES = json.loads((NOMINAL / f"{CELL}.json").read_text())["sigma_axes"]
BOUNDS = spec.load()["bounds"]


def mean(state, i, j, quantity):
    return MEANS[state] * (1 + 0.5 * i + 0.25 * j) * SHARE[quantity]


def deviation(sigmas, state, i, j, quantity):
    return sigmas[state] * (1 + 0.1 * i + 0.05 * j) * SHARE[quantity]


def arc_of_catalog():
    return next(arc for arc in logic.cell(CELL).arcs() if arc.name == ARC)


def write_samples(folder, sigmas=SIGMAS):
    folder.mkdir(parents=True, exist_ok=True)
    for run in ("tables", "independent"):
        records = []
        for state in MEANS:
            for i, slew in enumerate(AXES["slew"]):
                for j, load in enumerate(AXES["load"]):
                    values = {}
                    for quantity in TABLES:
                        m, s = mean(state, i, j, quantity), deviation(sigmas, state, i, j, quantity)
                        values[quantity] = [m - s, m, m + s]
                    records.append({"arc": ARC, "state": state, "slew": slew, "load": load, "kind": "grid",
                                    "seeds": [1, 2, 3], "values": values, "failures": []})
        (folder / f"{CELL}.{run}.json").write_text(json.dumps({"cell": CELL, "run": run, "points": records}))
    return folder


def reduced(sigmas=SIGMAS):
    cell = logic.cell(CELL)
    states = []
    for state in arc_of_catalog().states:
        def tables(value):
            return {q: [[value(state.label, i, j, q) for j in range(2)] for i in range(2)] for q in TABLES}
        states.append({"when": state.when, "sdf_cond": state.sdf_cond, "label": state.label,
                       "nominal": tables(mean), "mean": tables(mean),
                       "sigma": tables(lambda *key: deviation(sigmas, *key)), "samples": 3})
    pin = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
    return {"cell": CELL, "area": 7.2576, "pg_pins": dict(cell.pg_pins),
            "inputs": {name: pin for name in cell.inputs},
            "outputs": {"Y": {"function": cell.outputs["Y"], "max_capacitance": 0.05}},
            "arcs": [{"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate",
                      "index_1": AXES["slew"], "index_2": AXES["load"],
                      "sigma_index_1": AXES["slew"], "sigma_index_2": AXES["load"], "states": states}]}


def write_liberty(path):
    catalog = logic.load_catalog()
    source = kit.Kit(catalog["kit"], catalog["library"])
    header = kit.read_header(source.liberty(catalog["header"]))
    return liberty.write(header, [reduced()], path, "case_sigma")


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    # The case list holds the first cells' points only.
    monkeypatch.setattr(sigma, "read_settings", lambda: {"mapping_points": 0})
    return write_liberty(tmp_path / "case.lib"), write_samples(tmp_path / "samples")


# COMPARISON

@pytest.mark.parametrize("written, inside", [(12.49, True), (12.51, False), (7.51, True), (7.49, False)])
def test_compare_just_past_a_quarter_both_ways(written, inside):
    assert sigma.compare(written, 10.0, BOUNDS) is inside


@pytest.mark.parametrize("written, inside", [(1.49, True), (1.51, False), (0.51, True), (0.49, False)])
def test_compare_just_past_the_floor_both_ways(written, inside):
    assert sigma.compare(written, 1.0, BOUNDS) is inside


# WHOLE GATE

def test_consistent_inputs_pass(inputs):
    library, samples = inputs
    failures, rows = sigma.check(library, samples, NOMINAL, POINTS)
    assert failures == []
    assert len(rows) == 12 * len(TABLES) + 2
    assert {row["group"] for row in rows} == {"state", "default early", "default late"}


def test_identical_samples_fail(inputs):
    library, samples = inputs
    path = samples / f"{CELL}.tables.json"
    data = json.loads(path.read_text())
    record = next(r for r in data["points"] if r["state"] == "1010" and r["slew"] == 0.0186 and r["load"] == 0.05)
    record["values"]["cell_fall"] = [record["values"]["cell_fall"][1]] * 3
    path.write_text(json.dumps(data))
    failures, _ = sigma.check(library, samples, NOMINAL, POINTS)
    assert failures == [f"{CELL} {ARC} 1010 at 0.0186 ns, 0.05 pF cell_fall: the tables run's 3 samples are identical"]


@pytest.mark.parametrize("estimate_ps, passes", [(7.9, True), (8.1, False)])
def test_sigma_under_a_quarter_of_the_hand_estimate_fails(inputs, estimate_ps, passes):
    library, samples = inputs
    failures, rows = sigma.check(library, samples, NOMINAL, POINTS, hand=lambda *point: estimate_ps)
    if passes:
        assert failures == []
    else:
        assert failures and all("under a quarter of the hand estimate" in item for item in failures)
        assert all(f"{ARC} 1000 at 0.0186 ns, 0.001 pF cell_rise" in item for item in failures)
    assert rows[0]["floor_ps"] == pytest.approx(estimate_ps / 4)


def test_default_role_compares_the_default_group(inputs, tmp_path, monkeypatch):
    library, samples = inputs
    assert sigma.check(library, samples, NOMINAL, POINTS)[0] == []
    chosen = liberty.default_sigma
    monkeypatch.setattr(liberty, "default_sigma", lambda states, table: chosen(states, table)[::-1])
    swapped = write_liberty(tmp_path / "swapped.lib")
    failures, _ = sigma.check(swapped, samples, NOMINAL, POINTS)
    assert len(failures) == 2
    assert f"{ARC} 1000 at 0.5 ns, 0.05 pF cell_rise default early" in failures[0]
    assert f"{ARC} 1100 at 0.5 ns, 0.05 pF cell_rise default late" in failures[1]


# LATE-TO-EARLY RATIO

@pytest.mark.parametrize("ratio, passes", [(1.59, False), (1.61, True)])
def test_late_to_early_ratio(tmp_path, ratio, passes):
    samples = write_samples(tmp_path, {**SIGMAS, "1100": SIGMAS["1000"] * ratio})
    cache = {(CELL, run): sigma.read_samples(samples, CELL, run) for run in ("tables", "independent")}
    failures = sigma.ratio_failures(sigma.read_points(POINTS), cache, NOMINAL)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 2
        assert "late-to-early sigma ratio 1.59 in the tables run, under 1.6" in failures[0]
        assert "in the independent run" in failures[1]


def test_no_ratio_pair_fails(tmp_path):
    points = [{**entry, "ratio": False} for entry in sigma.read_points(POINTS)]
    assert sigma.ratio_failures(points, {}, NOMINAL) == ["no early and late pair is marked for the late-to-early ratio"]


# MISSING AND GARBLED INPUT

def test_missing_samples_file_fails(inputs):
    library, samples = inputs
    (samples / f"{CELL}.independent.json").unlink()
    with pytest.raises(SigmaError, match=f"samples .*{CELL}.independent.json are missing"):
        sigma.check(library, samples, NOMINAL, POINTS)


def test_garbled_points_list_fails(inputs):
    library, samples = inputs
    with pytest.raises(SigmaError, match="sigma_points_garbled.toml does not parse"):
        sigma.check(library, samples, NOMINAL, CASES / "sigma_points_garbled.toml")


def test_point_without_edge_fails(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(POINTS.read_text().replace('edge = "rise"\n', "", 1))
    with pytest.raises(SigmaError, match="an early point needs edge rise or fall"):
        sigma.read_points(path)


def test_missing_points_list_fails(tmp_path):
    with pytest.raises(SigmaError, match="is missing"):
        sigma.read_points(tmp_path / "points.toml")


def test_short_points_list_fails(inputs, tmp_path):
    library, samples = inputs
    path = tmp_path / "points.toml"
    path.write_text(POINTS.read_text().split("\n\n", 1)[1])
    with pytest.raises(SigmaError, match="11 points listed for the first cells, 12 are asked for"):
        sigma.check(library, samples, NOMINAL, path)


def test_arc_missing_from_the_liberty_fails(inputs, tmp_path):
    library, samples = inputs
    path = tmp_path / "points.toml"
    path.write_text(POINTS.read_text().replace(f'arc = "{ARC}"', 'arc = "A2_Y_neg"', 1))
    failures, _ = sigma.check(library, samples, NOMINAL, path)
    assert failures == [f"{CELL} A2_Y_neg 1000 at 0.0186 ns, 0.001 pF: arc is not in the written Liberty"]


# COUNTS OF THE TWO LISTS

MAPPING_POINT = """
[[point]]
cell = "sg13g2_inv_1"
arc = "A_Y_neg"
state = "-"
slew_index = 2
load_index = 2
role = "state"
list = "mapping cells"
"""


@pytest.mark.parametrize("mapping, asked, message", [
    (1, 1, None), (0, 1, "0 points listed for the mapping cells, 1 are asked for"),
    (2, 1, "2 points listed for the mapping cells, 1 are asked for")])
def test_the_mapping_cells_count_of_their_own(tmp_path, mapping, asked, message):
    path = tmp_path / "points.toml"
    path.write_text(POINTS.read_text() + MAPPING_POINT * mapping)
    points = sigma.read_points(path)
    spec = {"samples": {"ci_sigma_points": 12}}
    if message is None:
        sigma.counted(points, spec, {"mapping_points": asked})
    else:
        with pytest.raises(SigmaError, match=message):
            sigma.counted(points, spec, {"mapping_points": asked})


def test_an_unknown_list_fails(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(POINTS.read_text() + MAPPING_POINT.replace("mapping cells", "other cells"))
    with pytest.raises(SigmaError, match="list 'other cells' is not one of first cells, mapping cells"):
        sigma.read_points(path)


def test_settings_without_the_mapping_count_fail(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text("[sigma]\n")
    with pytest.raises(SigmaError, match="has no sigma.mapping_points"):
        sigma.read_settings(path)
