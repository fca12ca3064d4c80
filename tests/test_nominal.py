from vaspread import grid, runs, shared
from vaspread.stages import nominal


# NOMINAL REFINEMENT

def surface(curvature):
    """Delays in s of a made-up arc: linear in load, curved in slew by the given share."""
    def value(slew_ns, load_pf):
        base = 50e-12 + 300e-12 * slew_ns + 8e-9 * load_pf
        return base * (1 + curvature * (slew_ns / 2.5074) * (1 - slew_ns / 2.5074))
    return value


def nominal_with(context, monkeypatch, curvature):
    shared.write_json(shared.BUILD / "maxload" / "sg13g2_nand2_1.json",
                    {"cell": "sg13g2_nand2_1", "max_capacitance": 0.2, "evaluations": []})
    value = surface(curvature)

    def run_points(context, cell, points, purpose, **options):
        results = {}
        for point in points:
            delay = value(point.slew * 1e9, point.load * 1e12)
            results[point.tag] = {"cell_rise": delay, "cell_fall": delay, "rise_transition": delay,
                                  "fall_transition": delay, "settle_rise": 3 * delay, "settle_fall": 3 * delay,
                                  "attempts": 1}
        return {None: results}, {}

    monkeypatch.setattr(runs, "run_points", run_points)
    return nominal.run(context, "sg13g2_nand2_1")


def test_a_plane_needs_no_refinement(context, monkeypatch):
    data = nominal_with(context, monkeypatch, 0.0)
    assert data["left_out"] == {}
    assert all(len(axes["slew"]) == 5 and len(axes["load"]) == 5 for axes in data["axes"].values())


def test_a_curved_slew_axis_gains_points_and_stays(context, monkeypatch):
    data = nominal_with(context, monkeypatch, 0.4)
    assert data["left_out"] == {}
    for axes in data["axes"].values():
        assert 5 < len(axes["slew"]) <= 9
        assert len(axes["load"]) == 5
        assert all(value in axes["slew"] for value in grid.geometric(0.0186, 2.5074, 5))


def test_an_axis_that_cannot_reach_the_bound_in_nine_points_leaves_the_arc_out(context, monkeypatch):
    data = nominal_with(context, monkeypatch, 40.0)
    assert set(data["left_out"]) == {"A_Y_neg", "B_Y_neg"}
    for arc, cause in data["left_out"].items():
        margin = data["margins"][arc]
        assert margin["ratio"] > 1
        assert cause.startswith(f"bilinear interpolation misses a direct run by {margin['error_ps']:.2f} ps against "
                                f"{margin['error_ps'] / margin['ratio']:.2f} ps ({margin['quantity']}, state "
                                f"{margin['state']}, ")


def test_a_full_axis_within_the_whole_bound_keeps_the_arc(context, monkeypatch):
    data = nominal_with(context, monkeypatch, 5.0)
    assert data["left_out"] == {}
    assert set(data["full"]) == {"A_Y_neg", "B_Y_neg"}
    assert all(0.5 < margin["ratio"] <= 1 for margin in data["margins"].values())
    assert all(len(axes["slew"]) == 9 for axes in data["axes"].values())
