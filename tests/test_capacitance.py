import re

import pytest

from vaspread import logic, shared, simulate
from vaspread.shared import FlowError
from vaspread.stages import capacitance, prepare
from vaspread.stages.capacitance import CapacitanceError
from vaspread.spec import ROOT

from conftest import add_netlist

NAND4 = "sg13g2_nand4_1"
A221OI = "sg13g2_a221oi_1"
SUPPLY = 1.2
AGREEMENT = 0.10                # charge over swing against the small-signal average, share


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    """A run context whose build folder, run folders and cache live in a temporary folder."""
    folder = tmp_path_factory.mktemp("capacitance")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(shared, "BUILD", folder / "build")
        patch.setattr(simulate, "BUILD", folder / "build")
        patch.setattr(simulate, "CACHE", folder / "cache")
        result = shared.Context(workers=2, progress=False)
        prepare.run(result, [NAND4, A221OI])
        yield result


def state_of(**side):
    return logic.State(side)


# FAKE NGSPICE

def measure_line(name, value):
    return f"{name:<20}=  {value:.6e}"


def block_lines(rise, fall, output=(SUPPLY, 0.0, SUPPLY), drift=0.0):
    """Measurements of one charge block with the given capacitances in pF."""
    q1 = -rise * 1e-12 * SUPPLY
    q2 = q1 + fall * 1e-12 * SUPPLY
    values = {"q0": 0.0, "q1": q1, "q2": q2, "s1": q1 * (1 - drift), "s2": q2,
              "y_0": output[0], "y_1": output[1], "y_2": output[2]}
    return [measure_line(name, value) for name, value in values.items()]


def fake_run(monkeypatch, lines_of):
    """Runs no ngspice; lines_of(tag) gives the lines printed inside each block of a deck."""
    decks = []

    def run(jobs, context, workers=None, progress=True, label="decks"):
        results = []
        for job in jobs:
            decks.append(job.deck)
            stdout = ["No. of Data Rows : 1033"]
            for tag, names in re.findall(r'^echo "@@ BEGIN (\S+) (.*)"$', job.deck, re.M):
                stdout += [f"@@ BEGIN {tag} {names}", *lines_of(tag), f"@@ END {tag}"]
            try:
                results.append(simulate.parse("\n".join(stdout) + "\n"))
            except simulate.SimulationError as error:
                results.append({"blocks": {}, "parameters": {}, "error": str(error)})
        return results

    monkeypatch.setattr(simulate, "run", run)
    return decks


def uniform(rise, fall):
    return lambda tag: block_lines(rise, fall)


# STATES

def test_sensitising_states_of_a221oi_A1():
    cell = logic.cell(A221OI)
    states = capacitance.sensitising_states(cell, "A1")
    assert sorted(state.when for state in states) == ["A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"]
    assert [state.when for state in capacitance.sensitising_states(logic.cell(NAND4), "A")] == ["B&C&D"]


def test_holding_states_keep_every_output():
    cell = logic.cell(NAND4)
    states = capacitance.holding_states(cell, "A")
    assert len(states) == 7
    assert "B&C&D" not in [state.when for state in states]
    assert all(capacitance.output_levels(cell, "A", state.side)["Y"] == (1, 1) for state in states)


def test_pin_that_no_output_follows_fails(context, monkeypatch):
    # B enters no function and switches no driver. TE_B of sg13g2_ebufn_4 was such a pin until its
    # three-state arcs gave it states of its own.
    unused = logic.Cell("case_unused", ["A", "B"], {"Y": "A"}, {"VDD": "primary_power", "VSS": "primary_ground"})
    monkeypatch.setattr(context, "cell", lambda name: unused)
    with pytest.raises(CapacitanceError, match="case_unused pin B: no side-input state"):
        capacitance.measure(context, "case_unused")


def test_disabled_three_state_output_is_not_sensitising():
    cell = logic.cell("sg13g2_ebufn_4")
    assert [state.when for state in capacitance.sensitising_states(cell, "A")] == ["!TE_B"]


# DECK

def test_charge_deck(context):
    cell = context.cell(NAND4)
    slew = context.header["default_max_transition"] * 1e-9
    deck = capacitance.render_charge(cell, context.netlist(NAND4), "A", [state_of(B=1, C=1, D=1)],
                                     context.thresholds, slew)
    lines = deck.splitlines()
    assert lines[0] == "* vaspread sg13g2_nand4_1 input capacitance of A"
    for line in [".lib cornerMOSlv.lib mos_tt", ".temp 25", "set num_threads=1", "cload_y y 0 1e-15",
                 "let pin_charge = integ(i(va))", 'echo "@@ BEGIN A.111 q0 q1 q2 s1 s2 y_0 y_1 y_2"',
                 "alter @vb[pulse] = [ 1.2 1.2 0 1n 1n 1n 1 ]"]:
        assert line in lines
    # 2.5074 ns between 20 % and 80 % is a full ramp of 4.179 ns
    ramp = re.search(r"^alter @va\[pulse\] = \[ 0 1.2 (\S+) (\S+) (\S+) (\S+) 1 \]$", deck, re.M)
    assert [float(value) for value in ramp.groups()] == pytest.approx([100e-12, 4.179e-9, 4.179e-9, 1e-9], rel=1e-9, abs=0)
    stop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", deck, re.M).group(1))
    marks = [float(value) for value in re.findall(r"find pin_charge at=(\S+)", deck)]
    assert marks[:3] == pytest.approx([50e-12, 5.229e-9, 10.458e-9], rel=1e-9, abs=0)
    assert max(marks) < stop


def test_ac_deck(context):
    cell = context.cell(NAND4)
    deck = capacitance.render_ac(cell, context.netlist(NAND4), "A", state_of(B=0, C=1, D=1), context.thresholds)
    lines = deck.splitlines()
    for line in ["va a 0 dc 0 ac 1", "vb b 0 dc 0", "vc c 0 dc 1.2", "ac lin 1 1e+06 1e+06",
                 "alter @va[dc] = 0", "alter @va[dc] = 1.2", "let current = imag(i(va))"]:
        assert line in lines
    assert deck.count("\nac lin") == capacitance.AC_LEVELS


# PLAUSIBILITY

@pytest.mark.parametrize("value, message", [
    (0.000101, None), (0.000099, "outside 0.1 fF to 1 pF"),
    (0.99, None), (1.01, "outside 0.1 fF to 1 pF"),
    (0.0, "not positive"), (-0.003, "not positive"),
])
def test_capacitance_just_inside_and_just_past_the_limits(context, monkeypatch, value, message):
    def lines_of(tag):
        return block_lines(0.003, value) if tag.startswith("C.") else block_lines(0.003, 0.003)
    fake_run(monkeypatch, lines_of)
    if message is None:
        assert capacitance.measure(context, NAND4)["C"]["fall_capacitance"] == pytest.approx(value, rel=1e-5)
    else:
        with pytest.raises(CapacitanceError, match=f"sg13g2_nand4_1 pin C when A&B&D: fall capacitance .*{message}"):
            capacitance.measure(context, NAND4)


# STATE PICK

A1_STATES = ["A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"]


@pytest.mark.parametrize("values, rise_when, fall_when, larger", [
    ({"A2&!B1&!B2&!C1": (3.1, 2.9), "A2&!B1&B2&!C1": (3.3, 2.8), "A2&B1&!B2&!C1": (3.2, 3.0)},
     "A2&!B1&B2&!C1", "A2&B1&!B2&!C1", "rise"),
    ({"A2&!B1&!B2&!C1": (3.2, 3.5), "A2&!B1&B2&!C1": (3.1, 3.4), "A2&B1&!B2&!C1": (3.3, 3.6)},
     "A2&B1&!B2&!C1", "A2&B1&!B2&!C1", "fall"),
    ({"A2&!B1&!B2&!C1": (3.3, 3.6), "A2&!B1&B2&!C1": (3.2, 3.4), "A2&B1&!B2&!C1": (3.1, 3.5)},
     "A2&!B1&!B2&!C1", "A2&!B1&!B2&!C1", "fall"),
])
def test_largest_state_is_picked_in_either_order(context, monkeypatch, values, rise_when, fall_when, larger):
    cell = context.cell(A221OI)
    labels = {state.label: state.when for state in capacitance.sensitising_states(cell, "A1")}
    assert sorted(labels.values()) == A1_STATES

    def lines_of(tag):
        pin, label = tag.split(".")
        rise, fall = values[labels[label]] if pin == "A1" else (3.0, 3.0)
        return block_lines(rise * 1e-3, fall * 1e-3)

    fake_run(monkeypatch, lines_of)
    pin = capacitance.measure(context, A221OI)["A1"]
    rise = max(item[0] for item in values.values()) * 1e-3
    fall = max(item[1] for item in values.values()) * 1e-3
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((rise, fall), rel=1e-5)
    assert pin["capacitance"] == pytest.approx(max(rise, fall), rel=1e-5)
    assert (pin["rise_when"], pin["fall_when"]) == (rise_when, fall_when)
    assert pin["when"] == (rise_when if larger == "rise" else fall_when)
    assert sorted(pin["states"]) == A1_STATES


def test_pick_takes_each_edge_from_its_own_largest_state():
    first, second = state_of(B=0), state_of(B=1)
    for one, other in ((first, second), (second, first)):
        measured = {one.label: {"rise": 0.004, "fall": 0.002}, other.label: {"rise": 0.003, "fall": 0.005}}
        chosen = capacitance.pick([first, second], measured)
        assert (chosen["rise_when"], chosen["fall_when"], chosen["when"]) == (one.when, other.when, other.when)
        assert chosen["capacitance"] == 0.005


# FAILED AND GARBLED OUTPUT

def test_failed_meas_fails(context, monkeypatch):
    def lines_of(tag):
        lines = block_lines(0.003, 0.003)
        if tag.startswith("B."):
            lines[1] = " meas tran q1 find pin_charge at=5.229e-09 failed!"
        return lines
    fake_run(monkeypatch, lines_of)
    with pytest.raises(CapacitanceError, match=r"sg13g2_nand4_1 pin B when A&C&D: q1: meas tran q1 .* failed!"):
        capacitance.measure(context, NAND4)


@pytest.mark.parametrize("line, message", [
    ("q1                  =  -3.6", "deck failed: .*q1"),
    ("q1                  =  -3.600000e-15 from=  5.00000e-11 to=  5.23000e-09", "deck failed: .*q1"),
    ("q1                  =", "deck failed: .*q1"),
])
def test_garbled_line_fails(context, monkeypatch, line, message):
    def lines_of(tag):
        lines = block_lines(0.003, 0.003)
        if tag.startswith("D."):
            lines[1] = line
        return lines
    fake_run(monkeypatch, lines_of)
    with pytest.raises(CapacitanceError, match=f"sg13g2_nand4_1 pin D when A&B&C: {message}"):
        capacitance.measure(context, NAND4)


def test_missing_block_fails(context, monkeypatch):
    fake_run(monkeypatch, uniform(0.003, 0.003))
    monkeypatch.setattr(capacitance, "render_charge",
                        lambda *arguments: "* no blocks\n")
    with pytest.raises(CapacitanceError, match="sg13g2_nand4_1 pin A when B&C&D: no result block"):
        capacitance.measure(context, NAND4)


def test_output_that_does_not_switch_fails(context, monkeypatch):
    def lines_of(tag):
        output = (SUPPLY, SUPPLY, SUPPLY) if tag.startswith("A.") else (SUPPLY, 0.0, SUPPLY)
        return block_lines(0.003, 0.003, output)
    fake_run(monkeypatch, lines_of)
    with pytest.raises(CapacitanceError, match="sg13g2_nand4_1 pin A when B&C&D: Y at 1.2 V at mark 1, "
                                               "not within 1 % of 0 V"):
        capacitance.measure(context, NAND4)


@pytest.mark.parametrize("drift, fails", [(0.009, False), (0.011, True)])
def test_pin_current_still_flowing_fails(context, monkeypatch, drift, fails):
    fake_run(monkeypatch, lambda tag: block_lines(0.003, 0.003, drift=drift))
    if fails:
        with pytest.raises(CapacitanceError, match="pin A when B&C&D: pin current still flows at the end of the rise"):
            capacitance.measure(context, NAND4)
    else:
        assert capacitance.measure(context, NAND4)["A"]["rise_capacitance"] == pytest.approx(0.003)


def test_missing_netlist_fails(context, monkeypatch):
    ran = fake_run(monkeypatch, uniform(0.003, 0.003))
    monkeypatch.setattr(shared, "BUILD", ROOT / "build" / "absent")
    with pytest.raises(FlowError, match="sg13g2_nand4_1.spice is missing"):
        capacitance.measure(context, NAND4)
    assert ran == []


def test_garbled_ac_output_fails():
    cell = logic.cell(NAND4)
    state = state_of(B=0, C=1, D=1)
    result = simulate.parse("@@ BEGIN A.011.0 current\n"
                            " meas ac current failed!\n@@ END A.011.0\n")
    with pytest.raises(CapacitanceError, match=r"pin A when !B&C&D: AC current at 0 V: meas ac current failed!"):
        capacitance.ac_curve(cell, "A", state, result, SUPPLY)
    with pytest.raises(CapacitanceError, match=r"pin A when !B&C&D: no AC result at 0.05 V"):
        capacitance.ac_curve(cell, "A", state, result | {"blocks": {"A.011.0": {"current": -1.5e-8}}}, SUPPLY)


# SECOND METHOD

def test_charge_over_swing_agrees_with_the_small_signal_average(context):
    # With B low and C, D high the output stays high and only the node between the A and B
    # n-channel devices floats. For pin A we measured the fall edge 0.03 % and the rise edge 5.7 %
    # below the small-signal average (rise 2.246 fF, fall 2.381 fF, AC 2.382 fF). The rise ends
    # with that node charged through A's device to 0.80 V, short of the 1.03 V of the DC solution,
    # which only leakage reaches. A 10 % bound holds both edges and misses any factor of 2.
    holding = state_of(B=0, C=1, D=1)
    sensitising = state_of(B=1, C=1, D=1)
    charge = capacitance.charge_over_swing(context, NAND4, {"A": [holding, sensitising]})["A"]
    average = capacitance.ac_average(context, NAND4, "A", holding)

    assert len(average["curve"]) == capacitance.AC_LEVELS
    for edge in ("rise", "fall"):
        assert abs(charge[holding.label][edge] / average["capacitance"] - 1) <= AGREEMENT, edge
        # Miller charge of the switching output
        assert charge[sensitising.label][edge] > 1.3 * charge[holding.label][edge], edge


# THREE-STATE OUTPUT

def test_the_output_of_a_three_state_cell_is_measured_in_every_state_that_turns_its_driver_off():
    cell = logic.cell("sg13g2_ebufn_4")
    assert [state.side for state in capacitance.off_states(cell, "Z")] == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    assert [state.label for state in capacitance.sensitising_states(cell, "TE_B")] == ["0", "1"]
    with pytest.raises(KeyError):
        capacitance.off_states(logic.cell(NAND4), "Y")


def test_charge_over_swing_at_the_disabled_output_agrees_with_the_small_signal_average(context):
    # With TE_B high the driver is off in both states of A. In a development run the charge read 8.37 fF on
    # both edges with A low and 10.71 fF rising and 9.91 fF falling with A high, against small-signal
    # averages of 8.72 fF and 10.44 fF. A factor of 2 is far outside the bound.
    name = "sg13g2_ebufn_4"
    add_netlist(context, name)
    cell = context.cell(name)
    states = capacitance.off_states(cell, "Z")
    charge = capacitance.charge_over_swing(context, name, {"Z": states})["Z"]
    for state in states:
        average = capacitance.ac_average(context, name, "Z", state)["capacitance"]
        for edge in ("rise", "fall"):
            assert abs(charge[state.label][edge] / average - 1) <= AGREEMENT, (state.label, edge)
    picked = capacitance.pick(states, charge)
    assert picked["rise_capacitance"] == max(charge[state.label]["rise"] for state in states)


def test_the_output_with_its_driver_left_on_fails(context):
    name = "sg13g2_ebufn_4"
    add_netlist(context, name)
    on = logic.State({"A": 1, "TE_B": 0})
    with pytest.raises(CapacitanceError, match=r"pin Z when A&!TE_B: Z at 0 V at mark 0, not within 1 % of 1.2 V"):
        capacitance.charge_over_swing(context, name, {"Z": [on]})
