import pytest

from vaspread import montecarlo, runs, shared
from vaspread.shared import point_key


def test_a_later_deck_of_a_seed_must_draw_the_same_parameters(context, monkeypatch):
    name = "sg13g2_nand4_1"
    cell = context.cell(name)
    arc = cell.arcs()[0]
    nominal = {"results": {point_key(arc.name, "111", 0.0186, 0.001): {
        "settle_rise": 1e-10, "settle_fall": 1e-10, "cross_rise": 6e-11, "cross_fall": 6e-11,
        "rise_transition": 2e-11, "fall_transition": 2e-11}}}
    drawn = {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": 0.01}}

    def run_points(context, cell, points, purpose, **options):
        values = {"cell_rise": 1e-11, "cell_fall": 1e-11, "rise_transition": 2e-11, "fall_transition": 2e-11,
                  "attempts": 1}
        return {seed: {point.tag: dict(values) for point in points} for seed in options["seeds"]}, \
            {seed: drawn for seed in options["seeds"]}

    monkeypatch.setattr(runs, "run_points", run_points)
    wanted = [(arc, arc.states[0], 0.0186, 0.001, "grid")]
    montecarlo.run_samples(context, cell, nominal, wanted, "tables", 1, [0, 1])
    montecarlo.run_samples(context, cell, nominal, wanted, "tables", 1, [0, 1], merge=True)
    drawn = {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": 0.02}}
    with pytest.raises(shared.FlowError, match="drew other device parameters"):
        montecarlo.run_samples(context, cell, nominal, wanted, "tables", 1, [0, 1], merge=True)
