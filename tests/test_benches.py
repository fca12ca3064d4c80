import numpy as np
import pytest

from vaspread import simulate, spec, tristate
from vaspread.checks import benches
from vaspread.stages import maxload

from conftest import add_netlist

BOUNDS = spec.load()["bounds"]
CELLS = ("sg13g2_xnor2_1", "sg13g2_ebufn_4")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Both cells at their design point: our benches and the hand-written decks, each run once."""
    monkeypatch = pytest.MonkeyPatch()
    from vaspread import shared
    from vaspread.kit import read_header
    build = tmp_path_factory.mktemp("benches") / "build"
    monkeypatch.setattr(shared, "BUILD", build)
    monkeypatch.setattr(simulate, "BUILD", build)
    monkeypatch.setattr(simulate, "CACHE", build / "cache")
    context = shared.Context(workers=4, progress=False)
    shared.write_json(build / "kit" / "header.json", read_header(context.kit.liberty(context.catalog["header"])))
    found = {}
    for name in CELLS:
        add_netlist(context, name)
        maxload.run(context, name)
        slew, load = benches.design_point(context, name)
        found[name] = {"point": (slew, load), "ours": benches.our_results(context, name, slew, load),
                       "theirs": benches.independent_results(context, name, slew, load)}
    yield context, found
    monkeypatch.undo()


EXPECTED = {
    "sg13g2_xnor2_1": {(arc, state, table) for arc, state in (("A_Y_pos", "1"), ("A_Y_neg", "0"), ("B_Y_pos", "1"),
                                                              ("B_Y_neg", "0"))
                       for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
    "sg13g2_ebufn_4": {("A_Z_pos", "0", table) for table in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")}
                      | {("TE_B_Z_enable", "1", "cell_rise"), ("TE_B_Z_enable", "1", "rise_transition"),
                         ("TE_B_Z_enable", "0", "cell_fall"), ("TE_B_Z_enable", "0", "fall_transition"),
                         ("TE_B_Z_disable", "0", "cell_rise"), ("TE_B_Z_disable", "0", "rise_transition"),
                         ("TE_B_Z_disable", "1", "cell_fall"), ("TE_B_Z_disable", "1", "fall_transition")},
}


@pytest.mark.parametrize("name", CELLS)
def test_every_arc_and_state_agrees_with_the_hand_written_deck(measured, name):
    _, found = measured
    rows, misses = benches.compare(found[name]["ours"], found[name]["theirs"], BOUNDS)
    assert misses == []
    assert {row["key"] for row in rows} == EXPECTED[name]


def swapped(results, pairs):
    return {(arc, state, pairs.get(table, table)): value for (arc, state, table), value in results.items()}


@pytest.mark.parametrize("name", CELLS)
def test_a_swapped_edge_fails(measured, name):
    _, found = measured
    pairs = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    ours = swapped({key: value for key, value in found[name]["ours"].items() if key[0].endswith(("pos", "neg"))},
                   pairs)
    theirs = {key: value for key, value in found[name]["theirs"].items() if key[0].endswith(("pos", "neg"))}
    _, misses = benches.compare(ours, theirs, BOUNDS)
    assert misses


def test_a_swapped_sense_fails(measured):
    _, found = measured
    ours = found["sg13g2_xnor2_1"]["ours"]
    sense = {"A_Y_pos": ("A_Y_neg", "0"), "A_Y_neg": ("A_Y_pos", "1")}
    moved = {(sense[arc][0], sense[arc][1], table): value for (arc, _, table), value in ours.items() if arc in sense}
    theirs = {key: value for key, value in found["sg13g2_xnor2_1"]["theirs"].items() if key[0] in sense}
    _, misses = benches.compare(moved, theirs, BOUNDS)
    assert len(misses) >= 4


def test_the_disable_criterion_on_the_wrong_rail_fails(measured):
    # A copy of our disable deck holds each output near the other rail; the run itself must refuse it.
    context, found = measured
    cell = context.cell("sg13g2_ebufn_4")
    slew, load = found["sg13g2_ebufn_4"]["point"]
    disable = next(arc for arc in cell.arcs() if arc.timing_type == "three_state_disable")
    points = [tristate.Point(disable, state, slew * 1e-9, load * 1e-12, window=1e-9) for state in disable.states]
    text = tristate.render(cell, context.netlist(cell.name), points, context.thresholds, "wrong rail")
    assert text.count("alter vhold dc = 0.12") == 1 and text.count("alter vhold dc = 1.08") == 1
    text = text.replace("alter vhold dc = 0.12", "alter vhold dc = @LOW@").replace("alter vhold dc = 1.08",
                                                                                  "alter vhold dc = 0.12")
    text = text.replace("alter vhold dc = @LOW@", "alter vhold dc = 1.08")
    result, = simulate.run([simulate.Job(text, "wrong rail")], context.simulation, 1, False, "wrong rail")
    for point in points:
        value = tristate.interpret(point, result["blocks"].get(point.tag), context.thresholds)
        assert value["failure"].startswith("o: output at")


def test_a_value_only_one_side_has_fails():
    ours = {("A_Y_pos", "1", "cell_rise"): 100e-12, ("A_Y_pos", "1", "cell_fall"): 90e-12}
    theirs = {("A_Y_pos", "1", "cell_rise"): 100e-12}
    _, misses = benches.compare(ours, theirs, BOUNDS)
    assert misses == ["A_Y_pos state 1 cell_fall: only in our benches"]
    _, misses = benches.compare(theirs, ours, BOUNDS)
    assert misses == ["A_Y_pos state 1 cell_fall: only in the hand-written deck"]


@pytest.mark.parametrize("ours_ps, theirs_ps, passes", [(104.9, 100.0, True), (105.1, 100.0, False),
                                                         (95.1, 100.0, True), (94.9, 100.0, False),
                                                         (21.9, 20.0, True), (22.1, 20.0, False),
                                                         (18.1, 20.0, True), (17.9, 20.0, False)])
def test_the_bound_is_five_percent_or_two_picoseconds(ours_ps, theirs_ps, passes):
    key = ("A_Y_pos", "1", "cell_rise")
    _, misses = benches.compare({key: ours_ps * 1e-12}, {key: theirs_ps * 1e-12}, BOUNDS)
    assert (misses == []) == passes


def test_a_missing_or_garbled_hand_written_deck_fails(measured, tmp_path):
    context, found = measured
    slew, load = found["sg13g2_xnor2_1"]["point"]
    with pytest.raises(benches.BenchError, match="is missing"):
        benches.independent_results(context, "sg13g2_xnor2_1", slew, load, tmp_path / "none.sp")
    (tmp_path / "bad.sp").write_text((benches.CASES / "sg13g2_xnor2_1.sp").read_text().replace(".include", "*"))
    with pytest.raises(benches.BenchError, match="no .include @NETLIST@"):
        benches.independent_results(context, "sg13g2_xnor2_1", slew, load, tmp_path / "bad.sp")
    (tmp_path / "failing.sp").write_text((benches.CASES / "sg13g2_xnor2_1.sp").read_text()
                                         .replace("targ v(y) val=0.6 rise=1", "targ v(y) val=5 rise=1", 1))
    with pytest.raises(benches.BenchError, match="A_Y_pos.1/rise cell_rise"):
        benches.independent_results(context, "sg13g2_xnor2_1", slew, load, tmp_path / "failing.sp")


# SAMPLES UNDER THE SAME DRAWS

SEEDS = [spec.seed(spec.load()["samples"]["tables_seed"], k) for k in range(8)]


@pytest.fixture(scope="module")
def sampled(measured):
    """ebufn_4 at its design point under eight draws of local mismatch: our benches and the hand-written
    deck with each draw's seed."""
    context, found = measured
    slew, load = found["sg13g2_ebufn_4"]["point"]
    ours = benches.our_results(context, "sg13g2_ebufn_4", slew, load, model="mismatch", seeds=SEEDS)
    theirs = {seed: benches.independent_results(context, "sg13g2_ebufn_4", slew, load, model="mismatch", seed=seed)
              for seed in SEEDS}
    return ours, theirs


def spreads(by_seed):
    keys = by_seed[SEEDS[0]].keys()
    return {key: float(np.std([by_seed[seed][key] for seed in SEEDS], ddof=1)) for key in keys}


def test_every_draw_agrees_with_the_hand_written_deck_under_its_seed(sampled):
    ours, theirs = sampled
    for seed in SEEDS:
        rows, misses = benches.compare(ours[seed], theirs[seed], BOUNDS)
        assert misses == []
        assert {row["key"] for row in rows} == EXPECTED["sg13g2_ebufn_4"]


def test_three_state_sigma_agrees_with_the_hand_written_deck(sampled):
    ours, theirs = sampled
    found, written = spreads(ours), spreads(theirs)
    three_state = [key for key in written if not key[0].endswith("pos")]
    assert len(three_state) == 8
    for key in written:
        assert written[key] > 0.05e-12, key
        assert found[key] == pytest.approx(written[key], rel=0.05, abs=0), key
    # twice the spread, or the other edge's spread, is caught at this tightness
    for key in three_state:
        assert 2 * found[key] != pytest.approx(written[key], rel=0.05, abs=0)
    edges = {("TE_B_Z_enable", "1", "cell_rise"): ("TE_B_Z_enable", "0", "cell_fall"),
             ("TE_B_Z_disable", "0", "cell_rise"): ("TE_B_Z_disable", "1", "cell_fall")}
    assert any(found[other] != pytest.approx(written[key], rel=0.05, abs=0) for key, other in edges.items())


def test_a_hand_written_deck_without_its_model_line_cannot_be_sampled(measured, tmp_path):
    context, found = measured
    slew, load = found["sg13g2_ebufn_4"]["point"]
    (tmp_path / "bad.sp").write_text((benches.CASES / "sg13g2_ebufn_4.sp").read_text()
                                     .replace(".lib cornerMOSlv.lib mos_tt\n", ".lib cornerMOSlv.lib mos_ff\n"))
    with pytest.raises(benches.BenchError, match="to draw a sample from"):
        benches.independent_deck(context, "sg13g2_ebufn_4", slew, load, tmp_path / "bad.sp", "mismatch", 3)
