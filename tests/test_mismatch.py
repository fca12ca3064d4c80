import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from vaspread import decks, kit, logic, mismatch, simulate
from vaspread.runs import REPEAT_TOLERANCE
from vaspread.shared import QUANTITIES
from vaspread.mismatch import MismatchError

CASE = Path(__file__).resolve().parent / "cases" / "mismatch"
THRESHOLDS = decks.Thresholds(vdd=1.2, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                              lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8, derate=1.0,
                              temperature=25.0)
WORKERS = 3


def case_sigmas():
    return mismatch.device_sigmas((CASE / "cell.spice").read_text(), mismatch.kit_parameters(CASE / "kit"))


def case_arc(sense="negative_unate"):
    return logic.Arc("case_nor2_2", "Y", "A", sense, [logic.State({"B": 0})])


def real_kit():
    catalog = logic.load_catalog()
    return kit.Kit(catalog["kit"], catalog["library"]), catalog


# KIT PARAMETERS

def test_parameters_come_from_the_file():
    values = mismatch.kit_parameters(CASE / "kit")
    assert values == {"nmos": {"delvto": 0.005, "factuo": 0.007, "dw": pytest.approx(3e-9), "dl": 1.5e-9},
                      "pmos": {"delvto": 0.0031, "factuo": 0.0027, "dw": 6e-9, "dl": pytest.approx(2.5e-9)}}


def test_parameters_of_the_installed_kit():
    source, _ = real_kit()
    values = mismatch.kit_parameters(source)
    for kind in mismatch.TYPES:
        assert set(values[kind]) == set(mismatch.KIT_PARAMETERS)
        assert all(value > 0 for value in values[kind].values())


def test_garbled_parameter_fails_naming_it():
    with pytest.raises(MismatchError, match="sg13g2_lv_pmos_factuo_mm is garbled"):
        mismatch.kit_parameters(CASE / "garbled")


def test_missing_parameter_fails_naming_it():
    with pytest.raises(MismatchError, match="sg13g2_lv_nmos_dl_mm is missing"):
        mismatch.kit_parameters(CASE / "missing")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="sg13g2_moslv_mismatch.lib is missing"):
        mismatch.kit_parameters(tmp_path)


def test_parameter_set_twice_fails(tmp_path):
    shutil.copytree(CASE / "kit", tmp_path, dirs_exist_ok=True)
    path = tmp_path / mismatch.PARAMETER_FILE
    path.write_text(path.read_text() + ".param sg13g2_lv_pmos_dw_mm = 5e-9\n")
    with pytest.raises(MismatchError, match="sg13g2_lv_pmos_dw_mm is set 2 times"):
        mismatch.kit_parameters(tmp_path)


def test_zero_parameter_fails(tmp_path):
    shutil.copytree(CASE / "kit", tmp_path, dirs_exist_ok=True)
    path = tmp_path / mismatch.PARAMETER_FILE
    path.write_text(path.read_text().replace("= 0.0031", "= 0"))
    with pytest.raises(MismatchError, match="sg13g2_lv_pmos_delvto_mm is garbled or not a positive number"):
        mismatch.kit_parameters(tmp_path)


def test_changed_formula_fails(tmp_path):
    shutil.copytree(CASE / "kit", tmp_path, dirs_exist_ok=True)
    path = tmp_path / mismatch.FORMULA_FILE
    path.write_text(path.read_text().replace("sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                                             "sg13g2_lv_pmos_delvto_mm/sqrt(l*w*1e12)"))
    with pytest.raises(MismatchError, match="is not a formula we evaluate"):
        mismatch.kit_parameters(tmp_path)


def test_missing_formula_fails(tmp_path):
    shutil.copytree(CASE / "kit", tmp_path, dirs_exist_ok=True)
    path = tmp_path / mismatch.FORMULA_FILE
    lines = [line for line in path.read_text().splitlines() if "nmos_factuo_mm" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MismatchError, match="no draw factuo='agauss.*for nmos"):
        mismatch.kit_parameters(tmp_path)


def test_missing_formula_file_fails(tmp_path):
    shutil.copy(CASE / "kit" / mismatch.PARAMETER_FILE, tmp_path)
    with pytest.raises(MismatchError, match="sg13g2_moslv_mod_mismatch.lib is missing"):
        mismatch.kit_parameters(tmp_path)


def test_spice_values():
    assert mismatch.spice_value("740.00n") == pytest.approx(7.4e-7)
    assert mismatch.spice_value("1.12u") == pytest.approx(1.12e-6)
    assert mismatch.spice_value("2Meg") == pytest.approx(2e6)
    assert mismatch.spice_value("4e-9") == 4e-9
    assert mismatch.spice_value("4nm") is None
    assert mismatch.spice_value("{w}") is None


# DEVICES

def test_nand4_has_eight_transistors():
    source, _ = real_kit()
    netlist = kit.subcircuit(source.spice, "sg13g2_nand4_1")
    parameters = mismatch.kit_parameters(source)
    sigmas = mismatch.device_sigmas(netlist, parameters)
    assert len(sigmas) == 8
    assert list(sigmas) == decks.devices(netlist)
    assert sorted(entry["type"] for entry in sigmas.values()) == ["nmos"] * 4 + ["pmos"] * 4
    top = sigmas["n.xdut.xn0.nsg13_lv_nmos"]
    assert top["gate"] == "a"
    area = top["w"] * top["l"] * 1e12
    assert top["sigma"]["delvto"] == pytest.approx(parameters["nmos"]["delvto"] / math.sqrt(area))
    assert top["sigma"]["w"] == parameters["nmos"]["dw"]


def test_sigmas_follow_size_and_multiplier():
    sigmas = case_sigmas()
    assert list(sigmas) == ["n.xdut.xp0.nsg13_lv_pmos", "n.xdut.xp1.nsg13_lv_pmos", "n.xdut.xn0.nsg13_lv_nmos",
                            "n.xdut.xn1.nsg13_lv_nmos", "n.xdut.xn2.nsg13_lv_nmos"]
    wide = sigmas["n.xdut.xp0.nsg13_lv_pmos"]
    assert wide["sigma"]["delvto"] == pytest.approx(0.0031 / math.sqrt(2 * 2.2 * 0.15))
    assert wide["sigma"]["factuo"] == pytest.approx(0.0027 / math.sqrt(2 * 2.2 * 0.15))
    assert wide["sigma"]["l"] == pytest.approx(2.5e-9)
    continued = sigmas["n.xdut.xp1.nsg13_lv_pmos"]
    assert continued["l"] == pytest.approx(130e-9)
    assert continued["m"] == 1
    narrow = sigmas["n.xdut.xn2.nsg13_lv_nmos"]
    assert narrow["sigma"]["delvto"] == pytest.approx(0.005 / math.sqrt(0.64 * 0.13))
    assert narrow["sigma"]["w"] == pytest.approx(3e-9)


def test_unknown_netlist_line_fails():
    netlist = (CASE / "cell.spice").read_text().replace(".ends", "R1 Y VSS 1k\n.ends")
    with pytest.raises(MismatchError, match="not a transistor we know: 'R1 Y VSS 1k'"):
        mismatch.device_sigmas(netlist, mismatch.kit_parameters(CASE / "kit"))


def test_instance_without_width_fails():
    netlist = (CASE / "cell.spice").read_text().replace("w=640n ", "")
    with pytest.raises(MismatchError, match="XN2: w is missing"):
        mismatch.device_sigmas(netlist, mismatch.kit_parameters(CASE / "kit"))


def test_netlist_without_transistors_fails():
    with pytest.raises(MismatchError, match="no transistor"):
        mismatch.device_sigmas(".subckt empty A VDD VSS\n.ends\n", mismatch.kit_parameters(CASE / "kit"))


# HAND ESTIMATE

def test_hand_estimate_of_one_pmos():
    sigmas = case_sigmas()
    device = sigmas["n.xdut.xp0.nsg13_lv_pmos"]["sigma"]
    ramp = 60.0 / 0.6
    shift = device["delvto"] * (mismatch.ALPHA * 100.0 / (1.2 - mismatch.THRESHOLD["pmos"]) + ramp / 1.2)
    expected = math.hypot(shift, device["factuo"] * 100.0)
    assert mismatch.hand_estimate(sigmas, case_arc(), "rise", 100.0, 60.0, THRESHOLDS) == pytest.approx(expected)


def test_hand_estimate_averages_parallel_devices():
    sigmas = case_sigmas()
    device = sigmas["n.xdut.xn0.nsg13_lv_nmos"]["sigma"]
    shift = device["delvto"] * (mismatch.ALPHA * 80.0 / (1.2 - mismatch.THRESHOLD["nmos"]) + 0.0)
    expected = math.hypot(shift, device["factuo"] * 80.0) / math.sqrt(2)
    tiny_slew = 1e-9
    assert mismatch.hand_estimate(sigmas, case_arc(), "fall", 80.0, tiny_slew, THRESHOLDS) == \
        pytest.approx(expected, rel=1e-6)


def test_hand_estimate_picks_the_device_the_input_turns_on():
    sigmas = case_sigmas()
    falling = mismatch.hand_estimate(sigmas, case_arc(), "fall", 80.0, 60.0, THRESHOLDS)
    rising = mismatch.hand_estimate(sigmas, case_arc(), "rise", 80.0, 60.0, THRESHOLDS)
    sigmas["n.xdut.xp0.nsg13_lv_pmos"]["sigma"]["delvto"] *= 3
    assert mismatch.hand_estimate(sigmas, case_arc(), "fall", 80.0, 60.0, THRESHOLDS) == falling
    assert mismatch.hand_estimate(sigmas, case_arc(), "rise", 80.0, 60.0, THRESHOLDS) > rising
    positive = case_arc("positive_unate")
    assert mismatch.hand_estimate(sigmas, positive, "rise", 80.0, 60.0, THRESHOLDS) == falling


def test_hand_estimate_of_a_negative_delay_keeps_the_ramp():
    sigmas = case_sigmas()
    device = sigmas["n.xdut.xn0.nsg13_lv_nmos"]["sigma"]
    expected = device["delvto"] * (300.0 / 0.6) / 1.2 / math.sqrt(2)
    assert mismatch.hand_estimate(sigmas, case_arc(), "fall", -5.0, 300.0, THRESHOLDS) == pytest.approx(expected)


def test_hand_estimate_without_a_device_on_the_pin_fails():
    arc = logic.Arc("case_nor2_2", "Y", "C", "negative_unate", [logic.State({})])
    with pytest.raises(MismatchError, match="no nmos has its gate on C"):
        mismatch.hand_estimate(case_sigmas(), arc, "fall", 80.0, 60.0, THRESHOLDS)


def test_hand_estimate_of_an_unknown_edge_fails():
    with pytest.raises(MismatchError, match="edge 'up' is neither rise nor fall"):
        mismatch.hand_estimate(case_sigmas(), case_arc(), "up", 80.0, 60.0, THRESHOLDS)


# COMPARISON

def quantities(value):
    return {key: value for key in QUANTITIES}


@pytest.mark.parametrize("measured, passed", [(12.99, True), (13.01, False), (7.01, True), (6.99, False),
                                              (5.0, False), (20.0, False), (10.0, True)])
def test_bound_on_both_sides(measured, passed):
    result = mismatch.compare(quantities(10.0), quantities(measured), bound=0.30)
    assert result["passed"] is passed
    assert all(item["passed"] is passed for item in result["quantities"].values())


def test_one_quantity_out_fails_the_comparison():
    measured = quantities(10.0)
    measured["fall_transition"] = 14.0
    result = mismatch.compare(quantities(10.0), measured, bound=0.30)
    assert not result["passed"]
    assert [key for key, item in result["quantities"].items() if not item["passed"]] == ["fall_transition"]
    assert result["quantities"]["fall_transition"]["ratio"] == pytest.approx(1.4)


def test_comparison_without_a_quantity_fails():
    measured = quantities(10.0)
    del measured["cell_rise"]
    with pytest.raises(MismatchError, match="cell_rise"):
        mismatch.compare(quantities(10.0), measured, bound=0.30)


def test_comparison_with_zero_prediction_fails():
    predicted = quantities(10.0)
    predicted["cell_fall"] = 0.0
    with pytest.raises(MismatchError, match="cell_fall: predicted sigma 0.0"):
        mismatch.compare(predicted, quantities(10.0), bound=0.30)


def test_comparison_with_nan_measurement_fails():
    measured = quantities(10.0)
    measured["rise_transition"] = float("nan")
    with pytest.raises(MismatchError, match="rise_transition: measured sigma nan"):
        mismatch.compare(quantities(10.0), measured, bound=0.30)


def test_prediction_is_root_sum_square():
    changes = {"a": {"delvto": quantities(3.0), "w": quantities(-1.0)},
               "b": {"factuo": quantities(0.0), "l": quantities(4.0)}}
    assert mismatch.predict(changes) == quantities(pytest.approx(math.sqrt(26.0)))


# MONTE CARLO RESULTS

def sample(value):
    return {"cell_rise": value, "cell_fall": 2 * value, "rise_transition": 3 * value, "fall_transition": 4 * value}


def test_sample_sigmas():
    outcome = {seed: {"p": sample(value * 1e-12)} for seed, value in enumerate([1.0, 2.0, 4.0])}
    sigma = mismatch.sample_sigmas(outcome, "p")
    assert sigma["cell_rise"] == pytest.approx(math.sqrt(7 / 3))
    assert sigma["fall_transition"] == pytest.approx(4 * math.sqrt(7 / 3))


def test_failed_sample_fails():
    outcome = {1: {"p": sample(1e-12)}, 2: {"p": {"failure": "d1: no output"}}, 3: {"p": sample(2e-12)}}
    with pytest.raises(MismatchError, match="p seed 2: d1: no output"):
        mismatch.sample_sigmas(outcome, "p")


def test_one_sample_gives_no_sigma():
    with pytest.raises(MismatchError, match="1 samples give no sigma"):
        mismatch.sample_sigmas({1: {"p": sample(1e-12)}}, "p")


def test_drawn_sigmas_and_a_missing_draw():
    draws = {seed: {"n.x": {"delvto": value}} for seed, value in enumerate([0.01, -0.01, 0.0])}
    assert mismatch.drawn_sigmas(draws)["n.x"]["delvto"] == pytest.approx(0.01)
    draws[1] = {}
    with pytest.raises(MismatchError, match=r"n.x\[delvto\] is missing"):
        mismatch.drawn_sigmas(draws)


def test_design_point_is_the_middle_of_the_sigma_axes():
    context = SimpleNamespace(axes=lambda name: ([1, 2, 3, 4, 5], [10, 20, 30, 40, 50]))
    assert mismatch.design_point(context, "any") == (3, 30)


# PERTURBATION RESULTS

def case_point():
    arc = case_arc()
    return decks.Point(arc, arc.states[0], 20e-12, 2e-15, 300e-12, 300e-12, 20e-12)


def blocks_of(tag, delay, applied=None):
    """The blocks of a point's two runs: the rising input edge first, each from its DC operating point."""
    rise = {"o1": 1.199, "d1": delay, "t1": 30e-12, "e1": 90e-12, "v1": 0.001,
            "m1": 50e-12, "n1": 50e-12, "c1": 70e-12, "k1": 70e-12}
    fall = {"o2": 0.001, "d2": 40e-12, "t2": 35e-12, "e2": 80e-12, "v2": 1.199,
            "m2": 50e-12, "n2": 50e-12, "c2": 70e-12, "k2": 70e-12}
    if applied is not None:
        rise["applied"] = fall["applied"] = applied
    return {f"{tag}/rise": rise, f"{tag}/fall": fall}


def perturbation_results(point, sigmas, shift=1e-12):
    """Each parameter at +1 sigma slows cell_fall by shift; nothing else moves."""
    results = []
    for device, entry in sigmas.items():
        blocks = {**blocks_of(f"{point.tag}.base", 50e-12), **blocks_of(f"{point.tag}.repeat", 50e-12)}
        for parameter in decks.PARAMETERS:
            nominal = mismatch.NOMINAL.get(parameter, entry.get(parameter))
            blocks.update(blocks_of(f"{point.tag}.{parameter}", 50e-12 + shift, nominal + entry["sigma"][parameter]))
        read = {"delvto": 0.0, "factuo": 1.0, "w": entry["w"], "l": entry["l"]}
        results.append({"blocks": blocks, "parameters": {device: read}, "returncode": 0})
    return results


def test_perturbations_give_the_root_sum_square():
    point, sigmas = case_point(), case_sigmas()
    nominal, changes = mismatch.read_perturbations(point, sigmas, perturbation_results(point, sigmas), THRESHOLDS)
    assert nominal["cell_fall"] == 50e-12
    assert changes["n.xdut.xn2.nsg13_lv_nmos"]["l"]["cell_fall"] == pytest.approx(1.0)
    predicted = mismatch.predict(changes)
    assert predicted["cell_fall"] == pytest.approx(math.sqrt(5 * 4))
    assert predicted["cell_rise"] == 0.0


def test_perturbation_deck_error_fails():
    point, sigmas = case_point(), case_sigmas()
    results = perturbation_results(point, sigmas)
    results[3]["error"] = "ngspice exit 1"
    with pytest.raises(MismatchError, match="deck of n.xdut.xn1.nsg13_lv_nmos failed: ngspice exit 1"):
        mismatch.read_perturbations(point, sigmas, results, THRESHOLDS)


def test_perturbation_on_a_drawn_device_fails():
    point, sigmas = case_point(), case_sigmas()
    results = perturbation_results(point, sigmas)
    results[0]["parameters"]["n.xdut.xp0.nsg13_lv_pmos"]["delvto"] = 0.0042
    with pytest.raises(MismatchError, match="delvto reads 0.0042 before the runs"):
        mismatch.read_perturbations(point, sigmas, results, THRESHOLDS)


def test_perturbation_not_applied_fails():
    point, sigmas = case_point(), case_sigmas()
    results = perturbation_results(point, sigmas)
    results[2]["blocks"][f"{point.tag}.factuo/fall"]["applied"] = 1.0
    with pytest.raises(MismatchError, match="xn0.nsg13_lv_nmos: factuo was set to .* but reads 1.0"):
        mismatch.read_perturbations(point, sigmas, results, THRESHOLDS)


def test_perturbation_with_a_drifting_repeat_fails():
    point, sigmas = case_point(), case_sigmas()
    results = perturbation_results(point, sigmas)
    results[1]["blocks"][f"{point.tag}.repeat/rise"]["d1"] += 3 * REPEAT_TOLERANCE
    with pytest.raises(MismatchError, match="unperturbed run repeat moved"):
        mismatch.read_perturbations(point, sigmas, results, THRESHOLDS)


def test_perturbation_with_a_failed_measurement_fails():
    point, sigmas = case_point(), case_sigmas()
    results = perturbation_results(point, sigmas)
    results[4]["blocks"][f"{point.tag}.w/rise"]["d1"] = {"failure": "meas d1 failed!"}
    with pytest.raises(MismatchError, match="xn2.nsg13_lv_nmos w: d1: meas d1 failed!"):
        mismatch.read_perturbations(point, sigmas, results, THRESHOLDS)


# NGSPICE

def test_sensitivity_of_nand4_with_ngspice():
    source, catalog = real_kit()
    header = kit.read_header(source.liberty(catalog["header"]))
    context = SimpleNamespace(kit=source, thresholds=decks.Thresholds.of(header),
                              simulation=simulate.Context.of(source), workers=WORKERS, progress=False,
                              cell=lambda name: logic.cell(name, catalog),
                              netlist=lambda name: kit.subcircuit(source.spice, name))
    cell = logic.cell("sg13g2_nand4_1", catalog)
    arc = [item for item in cell.arcs() if item.related_pin == "A"][0]
    point = decks.Point(arc, arc.states[0], 18.6e-12, 1e-15, 400e-12, 300e-12, 20e-12)
    result = mismatch.sensitivity(context, cell, arc, arc.states[0], 0.0186, 0.001, point=point)
    assert set(result["changes"]) == set(decks.devices(context.netlist(cell.name)))
    assert all(value > 0 for value in result["predicted"].values())
    top = result["changes"]["n.xdut.xn0.nsg13_lv_nmos"]
    off = result["changes"]["n.xdut.xp3.nsg13_lv_pmos"]
    assert top["delvto"]["cell_fall"] > 0
    assert abs(off["delvto"]["cell_fall"]) < 0.01 * top["delvto"]["cell_fall"]
