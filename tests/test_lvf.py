import json
import math

import pytest

from vaspread import grid, montecarlo, shared, spec
from vaspread.stages import lvf

QUANTITIES = shared.QUANTITIES
SLEWS = [0.1, 0.4, 1.6]
LOADS = [0.001, 0.004, 0.016]


def tables(value):
    # Corners all differ; the plane a + b s + c l interpolates exactly.
    return {q: [[value + 0.001 * i + 0.0005 * j for j in range(3)] for i in range(3)] for q in QUANTITIES}


def measured_at(slew, load, value, change_ps, quantity="cell_rise"):
    from vaspread.interpolate import lookup
    base = {q: lookup(SLEWS, LOADS, tables(value)[q], slew, load) for q in QUANTITIES}
    base[quantity] += change_ps * 1e-3
    return base


@pytest.fixture
def bounds():
    return spec.load()["bounds"]


@pytest.mark.parametrize("share, misses", [(0.249, False), (0.251, True), (-0.249, False), (-0.251, True)])
def test_sigma_past_a_quarter_misses(bounds, share, misses):
    value = 0.010                                        # 10 ps sigma, so 25 % is 2.5 ps
    slew, load = 1.0, 0.01
    estimate = measured_at(slew, load, value, 0.0)["cell_rise"] * 1e3
    change = share * estimate / (1 - share)              # found - estimate = share * found
    result = lvf.lvf_miss(SLEWS, LOADS, tables(value), measured_at(slew, load, value, change), slew, load, bounds)
    assert (result is not None) == misses


@pytest.mark.parametrize("change, misses", [(0.49, False), (0.51, True), (-0.49, False), (-0.51, True)])
def test_small_sigma_past_half_a_picosecond_misses(bounds, change, misses):
    value = 0.0008                                       # 0.8 ps sigma: the 0.5 ps floor rules
    slew, load = 0.2, 0.002
    result = lvf.lvf_miss(SLEWS, LOADS, tables(value), measured_at(slew, load, value, change), slew, load, bounds)
    assert (result is not None) == misses


def test_a_miss_adds_the_geometric_midpoints_around_the_point(bounds):
    value = 0.010
    result = lvf.lvf_miss(SLEWS, LOADS, tables(value), measured_at(1.0, 0.002, value, 5.0, "fall_transition"),
                           1.0, 0.002, bounds)
    assert result["slew"] == grid.midpoints(SLEWS)[1]
    assert result["load"] == grid.midpoints(LOADS)[0]
    assert "fall_transition" in result["text"]


def test_a_miss_in_the_last_interval_adds_its_midpoint(bounds):
    value = 0.010
    result = lvf.lvf_miss(SLEWS, LOADS, tables(value), measured_at(1.5, 0.015, value, -6.0), 1.5, 0.015, bounds)
    assert result["slew"] == grid.midpoints(SLEWS)[-1]
    assert result["load"] == grid.midpoints(LOADS)[-1]


# ROUNDS OF REFINEMENT

def sigma_surface(kind):
    """Sigma in ns: a plane, plus a bump along slew or along load around the unseen point."""
    def value(slew, load):
        plane = 0.004 + 0.002 * slew + 0.05 * load
        if kind == "slew":
            return plane * (1 + 2.0 * math.exp(-((math.log(slew / 1.33)) ** 2) / 0.02))
        return plane * (1 + 2.0 * math.exp(-((math.log(load / 0.103)) ** 2) / 0.02))
    return value


def refine_with(tmp_path, monkeypatch, kind):
    build = tmp_path / "build"
    monkeypatch.setattr(shared, "BUILD", build)
    context = shared.Context(workers=1, progress=False)
    name = "sg13g2_inv_1"
    cell = context.cell(name)
    arc = cell.arcs()[0]
    state = arc.states[0]
    slews, loads = grid.geometric(0.0186, 2.5074, 5), grid.geometric(0.001, 0.2, 5)
    value = sigma_surface(kind)

    def record(s, c, kind_of_point):
        sigma = value(s, c)
        return {"arc": arc.name, "state": state.label, "slew": s, "load": c, "kind": kind_of_point,
                "seeds": [1, 2, 3], "failures": [],
                "values": {q: [0.1 - sigma, 0.1, 0.1 + sigma] for q in QUANTITIES}}

    unseen = (grid.thirds(slews)[3], grid.thirds(loads)[3])
    records = [record(s, c, "grid") for s in slews for c in loads] + [record(*unseen, "unseen")]
    shared.write_json(build / "nominal" / f"{name}.json", {"cell": name, "left_out": {}, "results": {},
                                                        "axes": {}, "sigma_axes": {"slew": slews, "load": loads}})
    shared.write_json(build / "samples" / f"{name}.tables.json", {"cell": name, "points": records, "parameters": {}})

    def run_samples(context, cell, nominal, wanted, run, run_seed, samples, merge=False):
        path = build / "samples" / f"{name}.tables.json"
        data = json.loads(path.read_text())
        data["points"] += [record(s, c, "grid") for _, _, s, c, _ in wanted]
        path.write_text(json.dumps(data))

    monkeypatch.setattr(montecarlo, "run_samples", run_samples)
    monkeypatch.setattr(lvf, "ensure_nominal", lambda context, cell, nominal, wanted: nominal)
    return lvf.run(context, name)


def test_a_bump_along_slew_costs_one_new_slew_value(tmp_path, monkeypatch):
    data = refine_with(tmp_path, monkeypatch, "slew")
    axes = data["axes"]["A_Y_neg"]
    assert data["left_out"] == {}
    assert len(axes["load"]) == 5 and len(axes["slew"]) > 5
    assert all(item["load"] == [] for item in data["history"])


def test_a_bump_along_load_is_reached_in_the_second_round(tmp_path, monkeypatch):
    data = refine_with(tmp_path, monkeypatch, "load")
    axes = data["axes"]["A_Y_neg"]
    assert data["left_out"] == {}
    assert len(axes["load"]) > 5
    assert data["history"][0]["slew"] and not data["history"][0]["load"]
    assert data["history"][1]["load"] and not data["history"][1]["slew"]
