import json

import pytest

from vaspread import runs, shared
from vaspread.stages import maxload

TARGET = 2.5074e-9                   # default_max_transition of the typical header, s


# MAXIMUM LOAD

def transitions(offset, resistance, load):
    rise = offset + resistance * load
    fall = offset + 0.8 * resistance * load
    return {"rise_transition": rise, "fall_transition": fall, "cell_rise": rise / 2, "cell_fall": fall / 2,
            "settle_rise": 2 * rise, "settle_fall": 2 * fall}


@pytest.mark.parametrize("steep", ["A_Y_neg", "B_Y_neg"])
def test_maximum_load_is_the_least_crossing_load(context, monkeypatch, steep):
    # The shallow arc is the slower one at small loads and crosses the target last.
    lines = {"steep": (10e-12, 12e3), "shallow": (200e-12, 8e3)}

    def run_points(context, cell, points, purpose, **options):
        results = {}
        for point in points:
            offset, resistance = lines["steep" if point.arc.name == steep else "shallow"]
            results[point.tag] = transitions(offset, resistance, point.load)
        return {None: results}, {}

    monkeypatch.setattr(runs, "run_points", run_points)
    data = maxload.run(context, "sg13g2_nand2_1")
    least = (TARGET - 10e-12) / 12e3 * 1e12
    other = (TARGET - 200e-12) / 8e3 * 1e12
    assert other > 1.3 * least
    assert data["max_capacitance"] == pytest.approx(least, rel=3e-3)
    assert data["slowest_state"] == f"{steep}|1"
    shallow = "B_Y_neg" if steep == "A_Y_neg" else "A_Y_neg"
    first = data["evaluations"][0]["states"]
    assert first[f"{shallow}|1"]["rise_transition"] > first[f"{steep}|1"]["rise_transition"]
    assert json.loads((shared.BUILD / "maxload" / "sg13g2_nand2_1.json").read_text())["max_capacitance"] == \
        data["max_capacitance"]


def test_maximum_load_with_a_failed_point_fails(context, monkeypatch):
    def run_points(context, cell, points, purpose, **options):
        results = {point.tag: transitions(10e-12, 12e3, point.load) for point in points}
        results[points[-1].tag] = {"failure": "t1: meas tran t1 failed!", "attempts": 3}
        return {None: results}, {}

    monkeypatch.setattr(runs, "run_points", run_points)
    with pytest.raises(shared.FlowError, match="maximum load search failed at 10.00 fF"):
        maxload.run(context, "sg13g2_nand2_1")
