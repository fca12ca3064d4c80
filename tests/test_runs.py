import pytest

from vaspread import decks, runs, shared, simulate
from vaspread.shared import QUANTITIES


# WINDOWS

@pytest.mark.parametrize("settle, ramp", [(1e-12, 500e-12), (500e-12, 1e-12), (100e-12, 100e-12)])
def test_window_is_never_inside_the_ramp(settle, ramp):
    value = runs.window(settle, ramp)
    assert value > ramp
    assert value >= 1.3 * settle
    assert value == pytest.approx(max(1.3 * settle, 1.05 * ramp) + 20e-12, rel=1e-9, abs=0)


# RETRIES

def test_deck_that_never_settles_fails_after_three_runs(context):
    cell = context.cell("sg13g2_nand4_1")
    arc = cell.arcs()[0]
    point = decks.Point(arc, arc.states[0], 18.6e-12, 1e-9, 100e-12, 100e-12, 20e-12)
    outcome, _ = runs.run_points(context, cell, [point], "case")
    value = outcome[None][point.tag]
    assert value["attempts"] == 3
    assert value["failure"].startswith("d1: meas tran d1 ") and value["failure"].endswith("failed!")
    assert "earlier" in value
    assert not set(QUANTITIES) & set(value)
    assert len(list((shared.BUILD / "cache").glob("*/*.json"))) == 3


# RUNS FROM THE DC OPERATING POINT

def test_the_rising_output_does_not_depend_on_the_window(context, a221oi):
    # A1 falling with A2 high strands the inner nodes of the pull-up stack. After a rising input
    # edge in the same transient they sat near 0.55 V and decayed slowly, so the rising output's
    # delay followed the window (127.8 to 137.3 ps over 0.6 to 20 ns). Each run now starts from
    # its own DC operating point.
    arc = [item for item in a221oi.arcs() if item.name == "A1_Y_neg"][0]
    state = [item for item in arc.states if item.label == "1000"][0]
    points = [decks.Point(arc, state, 216e-12, 1e-15, window, window, 60e-12, 60e-12, label=f"-{k}")
              for k, window in enumerate((0.6e-9, 1.2e-9, 3e-9))]
    outcome, _ = runs.run_points(context, a221oi, points, "case")
    values = [outcome[None][point.tag] for point in points]
    assert all("failure" not in value for value in values)
    for value in values[1:]:
        assert value["cell_rise"] == pytest.approx(values[0]["cell_rise"], abs=0.01e-12)
        assert value["rise_transition"] == pytest.approx(values[0]["rise_transition"], abs=0.01e-12)
    # The slower value of a DC start, not the 127.8 to 133 ps of a stranded stack.
    assert 140e-12 < values[0]["cell_rise"] < 152e-12


# SAMPLE DECKS

def test_a_sample_deck_repeats_its_first_point_at_the_end(context, monkeypatch):
    captured = []

    def run(jobs, context, workers, progress, label):
        captured.extend(job.deck for job in jobs)
        return [{"blocks": {}, "parameters": {}, "error": "not run"} for _ in jobs]

    monkeypatch.setattr(simulate, "run", run)
    monkeypatch.setattr(shared.Context, "simulation", property(lambda self: None))
    cell = context.cell("sg13g2_nand4_1")
    arc = cell.arcs()[0]
    points = [decks.Point(arc, arc.states[0], 18.6e-12, load, 1e-9, 1e-9, 20e-12) for load in (1e-15, 4e-15)]
    outcome, _ = runs.run_points(context, cell, points, "case", model="mismatch", seeds=[100003])
    tags = [line.split()[3] for line in captured[0].splitlines() if line.startswith('echo "@@ BEGIN')]
    assert tags == [f"{tag}/{edge}" for tag in (points[0].tag, points[1].tag, points[0].tag + "-repeat")
                    for edge in ("rise", "fall")]
    assert all("failure" in value for value in outcome[100003].values())


def test_a_repeat_that_moved_fails_every_point_of_the_deck(context, monkeypatch):
    cell = context.cell("sg13g2_nand4_1")
    arc = cell.arcs()[0]
    points = [decks.Point(arc, arc.states[0], 18.6e-12, load, 1e-9, 1e-9, 20e-12) for load in (1e-15, 4e-15)]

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
    monkeypatch.setattr(shared.Context, "simulation", property(lambda self: None))
    outcome, _ = runs.run_points(context, cell, points, "case", model="mismatch", seeds=[100003])
    assert all("repeated at the end moved" in value["failure"] for value in outcome[100003].values())
    assert all(value["attempts"] == 3 for value in outcome[100003].values())
