import re

import pytest

from vaspread import decks, kit, logic

VDD = 1.2
BAND = decks.SETTLE_BAND * VDD


def installed():
    catalog = logic.load_catalog()
    return kit.Kit(catalog["kit"], catalog["library"]), catalog


def header(**changes):
    source, catalog = installed()
    return {**kit.read_header(source.liberty(catalog["header"])), **changes}


def nand4():
    source, catalog = installed()
    cell = logic.cell("sg13g2_nand4_1", catalog)
    return cell, kit.subcircuit(source.spice, cell.name)


def point(arc, load=1e-15, slew=18.6e-12):
    return decks.Point(arc, arc.states[0], slew, load, 400e-12, 300e-12, 20e-12)


def thresholds(derate=1.0):
    return decks.Thresholds(vdd=VDD, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                            lower_rise=0.2, upper_rise=0.8, lower_fall=0.1, upper_fall=0.9, derate=derate,
                            temperature=25.0)


# RENDERING

def test_seed_lines_only_with_a_seed():
    cell, netlist = nand4()
    points = [point(cell.arcs()[0])]
    plain = decks.render(cell, netlist, points, decks.Thresholds.of(header()), "case")
    seeded = decks.render(cell, netlist, points, decks.Thresholds.of(header()), "case", model="mismatch", seed=100007)
    assert "setseed" not in plain and not re.search(r"^reset$", plain, re.M)
    assert re.findall(r"^setseed .*$", seeded, re.M) == ["setseed 100007"]
    assert re.findall(r"^reset$", seeded, re.M) == ["reset"]
    assert seeded.index("setseed") < seeded.index("reset") < seeded.index("tran ")
    assert ".lib cornerMOSlv.lib mos_tt\n" in plain
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n" in seeded
    assert "set num_threads=1" in plain


def test_alter_lines_per_point():
    cell, netlist = nand4()
    arcs = {arc.name: arc for arc in cell.arcs()}
    points = [point(arcs["A_Y_neg"], 1e-15), point(arcs["C_Y_neg"], 30e-15)]
    text = decks.render(cell, netlist, points, decks.Thresholds.of(header()), "case")
    sections = text.split("\n* ")[-2:]
    for section, item, related in zip(sections, points, ("a", "c")):
        assert section.startswith(item.tag)
        alters = re.findall(r"^alter .*$", section, re.M)
        assert len(alters) == 2 * len(cell.inputs) + 1
        assert alters[0] == f"alter cload_y {item.load:.6g}"
        rising, falling = alters[1:1 + len(cell.inputs)], alters[1 + len(cell.inputs):]
        assert f"alter @v{related}[pulse] = [ 0 1.2 0 3.1e-11 3.1e-11 1 2 ]" in rising
        assert f"alter @v{related}[pulse] = [ 1.2 0 0 3.1e-11 3.1e-11 1 2 ]" in falling
        for pin in {"a", "b", "c", "d"} - {related}:
            assert f"alter @v{pin}[pulse] = [ 1.2 1.2 0 1n 1n 1n 1 ]" in rising
            assert f"alter @v{pin}[pulse] = [ 1.2 1.2 0 1n 1n 1n 1 ]" in falling
        assert len(re.findall(r"^tran ", section, re.M)) == 2
        assert len(re.findall(r"^meas tran ", section, re.M)) == 18
        assert not re.search(r"^reset", section, re.M)


def test_each_run_takes_the_step_of_its_own_edge():
    cell, netlist = nand4()
    arc = cell.arcs()[0]
    item = decks.Point(arc, arc.states[0], 18.6e-12, 1e-15, 400e-12, 300e-12, 24e-12, 60e-12, steps=12)
    text = decks.render(cell, netlist, [item], decks.Thresholds.of(header()), "case")
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert [(float(step), float(stop)) for step, stop, _ in runs] == [
        (pytest.approx(2e-12, rel=1e-9, abs=0), pytest.approx(400e-12 + 4e-12, rel=1e-9, abs=0)),
        (pytest.approx(5e-12, rel=1e-9, abs=0), pytest.approx(300e-12 + 10e-12, rel=1e-9, abs=0))]
    assert all(step == limit for step, _, limit in runs)


def test_thresholds_come_from_the_header():
    cell, netlist = nand4()
    arc = cell.arcs()[0]
    changed = header(input_threshold_pct_rise=40, input_threshold_pct_fall=60, output_threshold_pct_fall=45,
                     output_threshold_pct_rise=55, slew_lower_threshold_pct_fall=10,
                     slew_upper_threshold_pct_fall=90, slew_lower_threshold_pct_rise=30,
                     slew_upper_threshold_pct_rise=70)
    text = decks.render(cell, netlist, [point(arc)], decks.Thresholds.of(changed), "case")
    measures = dict(re.findall(r"^meas tran (\w+) (.*)$", text, re.M))
    assert measures["d1"] == "trig v(a) val=0.48 td=0 rise=1 targ v(y) val=0.54 td=0 fall=1"
    assert measures["t1"] == "trig v(y) val=1.08 td=0 fall=1 targ v(y) val=0.12 td=0 fall=1"
    assert measures["d2"] == "trig v(a) val=0.72 td=0 fall=1 targ v(y) val=0.66 td=0 rise=1"
    assert measures["t2"] == "trig v(y) val=0.36 td=0 rise=1 targ v(y) val=0.84 td=0 rise=1"
    assert measures["e1"] == f"when v(y)={BAND:.6g} td=0 fall=1"
    assert measures["e2"] == f"when v(y)={VDD - BAND:.6g} td=0 rise=1"
    assert measures["o1"] == measures["o2"] == "find v(y) at=0"
    assert measures["m1"] == "when v(y)=0.54 td=0 fall=1"
    assert measures["n1"] == "when v(y)=0.54 td=0 fall=LAST"
    assert measures["c1"] == "when v(y)=0.12 td=0 fall=1"
    assert measures["k1"] == "when v(y)=0.12 td=0 fall=LAST"
    assert measures["c2"] == "when v(y)=0.84 td=0 rise=1"
    assert measures["k2"] == "when v(y)=0.84 td=0 rise=LAST"
    assert measures["v1"] == "find v(y) at=4e-10"
    assert measures["v2"] == "find v(y) at=3e-10"
    rise_ramp = 18.6e-12 / 0.4
    fall_ramp = 18.6e-12 / 0.8
    assert f"alter @va[pulse] = [ 0 1.2 0 {rise_ramp:.6g} {rise_ramp:.6g} 1 2 ]" in text
    assert f"alter @va[pulse] = [ 1.2 0 0 {fall_ramp:.6g} {fall_ramp:.6g} 1 2 ]" in text


def test_ports_that_differ_from_the_catalog_fail():
    cell, netlist = nand4()
    with pytest.raises(ValueError, match="subcircuit ports"):
        decks.render(cell, netlist.replace(" D VDD VSS", " VDD VSS", 1), [point(cell.arcs()[0])],
                     thresholds(), "case")


def test_window_inside_the_ramp_fails():
    cell, netlist = nand4()
    arc = cell.arcs()[0]
    short = decks.Point(arc, arc.states[0], 1e-9, 1e-15, 1e-9, 1e-9, 20e-12)
    with pytest.raises(ValueError, match="window shorter than the input ramp"):
        decks.render(cell, netlist, [short], thresholds(), "case")


# THRESHOLDS

def test_ramp_from_slew_thresholds_and_derate():
    assert thresholds().ramp(0.6e-9, "rise") == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert thresholds().ramp(0.8e-9, "fall") == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert thresholds(derate=0.5).ramp(0.6e-9, "rise") == pytest.approx(0.5e-9, rel=1e-9, abs=0)


# RESULTS

def block(**changes):
    values = {"o1": VDD - 1e-5, "d1": 30e-12, "t1": 40e-12, "e1": 90e-12, "v1": 1e-5,
              "m1": 40e-12, "n1": 40e-12, "c1": 65e-12, "k1": 65e-12,
              "o2": 1e-5, "d2": 35e-12, "t2": 50e-12, "e2": 100e-12, "v2": VDD - 1e-5,
              "m2": 45e-12, "n2": 45e-12, "c2": 75e-12, "k2": 75e-12}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def negative_point():
    arc = logic.Arc("case_inv", "Y", "A", "negative_unate", [logic.State({})])
    return decks.Point(arc, arc.states[0], 20e-12, 1e-15, 400e-12, 300e-12, 20e-12)


def test_interpret_a_good_block():
    result = decks.interpret(negative_point(), block(), thresholds())
    assert result["cell_fall"] == 30e-12 and result["cell_rise"] == 35e-12
    assert result["fall_transition"] == 40e-12 and result["rise_transition"] == 50e-12
    assert result["settle_fall"] == pytest.approx(90e-12, rel=1e-9, abs=0)
    assert result["settle_rise"] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert result["cross_fall"] == pytest.approx(65e-12, rel=1e-9, abs=0)
    assert result["cross_rise"] == pytest.approx(75e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, value, settled", [
    ("v1", BAND * 0.99, True), ("v1", BAND * 1.01, False), ("v1", -BAND * 1.01, False),
    ("v2", VDD - BAND * 0.99, True), ("v2", VDD - BAND * 1.01, False), ("v2", VDD + BAND * 1.01, False),
])
def test_settle_value_outside_one_percent_of_the_rail_fails(name, value, settled):
    result = decks.interpret(negative_point(), block(**{name: value}), thresholds())
    if settled:
        assert "failure" not in result
    else:
        assert result["failure"].startswith(f"{name}: output at")
        assert "not settled within 1 %" in result["failure"]


def test_positive_arc_settles_high_first():
    arc = logic.Arc("case_buf", "X", "A", "positive_unate", [logic.State({})])
    item = decks.Point(arc, arc.states[0], 20e-12, 1e-15, 400e-12, 300e-12, 20e-12)
    assert "failure" not in decks.interpret(item, block(o1=0.0, v1=VDD, o2=VDD, v2=0.0), thresholds())
    assert decks.interpret(item, block(), thresholds())["failure"].startswith("o1:")
    assert decks.interpret(item, block(o1=0.0, o2=VDD), thresholds())["failure"].startswith("v1:")


def test_missing_measurement_fails():
    assert decks.interpret(negative_point(), block(t2=None), thresholds()) == {"failure": "t2: missing"}
    assert decks.interpret(negative_point(), block(o2=None), thresholds()) == {"failure": "o2: missing"}


@pytest.mark.parametrize("name, value, starts", [
    ("o1", VDD - BAND * 0.99, True), ("o1", VDD - BAND * 1.01, False), ("o1", VDD + BAND * 1.01, False),
    ("o2", BAND * 0.99, True), ("o2", BAND * 1.01, False), ("o2", -BAND * 1.01, False),
])
def test_operating_point_off_its_rail_fails(name, value, starts):
    result = decks.interpret(negative_point(), block(**{name: value}), thresholds())
    if starts:
        assert "failure" not in result
    else:
        assert result["failure"].startswith(f"{name}: DC operating point with the output at")


def test_failed_operating_point_has_its_own_cause():
    failed = {"failure": "meas tran o2 find v(y) at=0 failed!"}
    assert decks.interpret(negative_point(), block(o2=failed), thresholds()) == {"failure": f"o2: {failed['failure']}"}


def test_runs_join_into_one_block_only_when_both_are_there():
    rise, fall = {"d1": 1.0}, {"d2": 2.0}
    assert decks.joined({"p/rise": rise, "p/fall": fall}, "p") == {"d1": 1.0, "d2": 2.0}
    assert decks.joined({"p/rise": rise}, "p") is None
    assert decks.joined({"p/fall": fall}, "p") is None
    assert decks.joined({"q/rise": rise, "q/fall": fall}, "p") is None


def test_failed_measurement_fails_with_its_text():
    failed = {"failure": "meas tran d1 trig v(a) val=0.6 failed!"}
    result = decks.interpret(negative_point(), block(d1=failed), thresholds())
    assert result == {"failure": "d1: meas tran d1 trig v(a) val=0.6 failed!"}


def test_missing_block_fails():
    assert decks.interpret(negative_point(), None, thresholds()) == {"failure": "no result block"}


def test_derate_divides_the_transition():
    result = decks.interpret(negative_point(), block(), thresholds(derate=0.5))
    assert result["fall_transition"] == pytest.approx(80e-12, rel=1e-9, abs=0)
    assert result["rise_transition"] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert result["cell_fall"] == 30e-12


def test_negative_transition_fails():
    result = decks.interpret(negative_point(), block(t2=-1e-12), thresholds())
    assert result == {"failure": "rise_transition not positive"}


def test_every_point_destroys_its_plots_after_its_measurements():
    cell, netlist = nand4()
    arcs = cell.arcs()
    points = [point(arcs[0]), point(arcs[1], 30e-15)]
    text = decks.render(cell, netlist, points, decks.Thresholds.of(header()), "case")
    lines = text.splitlines()
    ends = [number for number, line in enumerate(lines) if line.startswith('echo "@@ END ')]
    assert len(ends) == 4
    assert all(lines[number + 1] == "destroy all" for number in ends)


# MONOTONIC OUTPUT

@pytest.mark.parametrize("late, early", [("n1", "m1"), ("k1", "c1"), ("n2", "m2"), ("k2", "c2")])
def test_a_second_crossing_more_than_a_step_later_fails(late, early):
    item = negative_point()
    edge = "rise" if late.endswith("1") else "fall"
    step = item.step(edge)
    inside = decks.interpret(item, block(**{late: block()[early] + 0.99 * step}), thresholds())
    assert "failure" not in inside
    past = decks.interpret(item, block(**{late: block()[early] + 1.01 * step}), thresholds())
    assert past["failure"].startswith(f"{late}: output crosses")


# MONTE CARLO RUNS

def sample_point(window=200e-12):
    arc = logic.Arc("case_inv", "Y", "A", "negative_unate", [logic.State({})])
    return decks.Point(arc, arc.states[0], 20e-12, 1e-15, window, window, 20e-12, settled=False)


def test_a_run_without_settling_needs_no_end_value():
    values = {name: value for name, value in block().items() if name[0] not in "ev"}
    result = decks.interpret(sample_point(), values, thresholds())
    assert "failure" not in result and "settle_rise" not in result
    assert decks.interpret(negative_point(), values, thresholds())["failure"] == "v1: missing"


def test_a_run_without_settling_measures_no_settle():
    cell, netlist = nand4()
    arc = cell.arcs()[0]
    item = decks.Point(arc, arc.states[0], 18.6e-12, 1e-15, 40e-12, 40e-12, 20e-12, settled=False)
    text = decks.render(cell, netlist, [item], decks.Thresholds.of(header()), "case")
    names = re.findall(r"^meas tran (\w+) ", text, re.M)
    assert names == [f"{letter}{number}" for number in (1, 2) for letter in "odtmnck"]


def test_a_run_may_end_inside_the_ramp_but_not_before_the_input_crossing():
    cell, netlist = nand4()
    arc = cell.arcs()[0]
    ramp = 1e-9 / 0.6
    inside = decks.Point(arc, arc.states[0], 1e-9, 1e-15, 0.6 * ramp, 0.6 * ramp, 20e-12, settled=False)
    assert "tran " in decks.render(cell, netlist, [inside], decks.Thresholds.of(header()), "case")
    before = decks.Point(arc, arc.states[0], 1e-9, 1e-15, 0.4 * ramp, 0.6 * ramp, 20e-12, settled=False)
    with pytest.raises(ValueError, match="before the input crosses its threshold"):
        decks.render(cell, netlist, [before], decks.Thresholds.of(header()), "case")


# RETRIES

def test_a_retry_doubles_the_window_and_keeps_the_step_until_the_last():
    item = decks.Point(negative_point().arc, negative_point().state, 20e-12, 1e-15, 400e-12, 300e-12,
                       24e-12, 36e-12, steps=12)
    assert (item.step("rise"), item.step("fall")) == (pytest.approx(2e-12, rel=1e-9, abs=0), pytest.approx(3e-12, rel=1e-9, abs=0))
    second = item.retried(1)
    assert (second.window_rise, second.window_fall) == (pytest.approx(800e-12, rel=1e-9, abs=0), pytest.approx(600e-12, rel=1e-9, abs=0))
    assert (second.step("rise"), second.step("fall")) == (pytest.approx(2e-12, rel=1e-9, abs=0), pytest.approx(3e-12, rel=1e-9, abs=0))
    third = item.retried(2)
    assert (third.window_rise, third.window_fall) == (pytest.approx(1600e-12, rel=1e-9, abs=0), pytest.approx(1200e-12, rel=1e-9, abs=0))
    assert (third.step("rise"), third.step("fall")) == (pytest.approx(1e-12, rel=1e-9, abs=0), pytest.approx(1.5e-12, rel=1e-9, abs=0))
    assert third.tag == item.tag


def test_the_step_follows_the_run_and_at_least_fifty_steps():
    item = decks.Point(negative_point().arc, negative_point().state, 20e-12, 1e-15, 90e-12, 400e-12,
                       240e-12, 24e-12, steps=12)
    assert item.step("rise") == pytest.approx(90e-12 / 50, rel=1e-9, abs=0)
    assert item.step("fall") == pytest.approx(2e-12, rel=1e-9, abs=0)
