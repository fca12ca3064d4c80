import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import add_netlist
from vaspread import decks, logic, mismatch, shared, simulate, spec, statistics
from vaspread.stages import globalset

CASE = Path(__file__).resolve().parent / "cases" / "globalset"
THRESHOLDS = decks.Thresholds(vdd=1.2, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                              lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8, derate=1.0,
                              temperature=25.0)
WORKERS = 4
# Measured over the estimate; a global sigma off by a factor of two falls outside on either side.
BOUND = (0.8, 1.25)


def case_cell():
    return logic.Cell("case_nor2_2", ["A", "B"], {"Y": "!(A|B)"}, {"VDD": "primary_power", "VSS": "primary_ground"})


def case_points():
    arcs = case_cell().arcs()
    return [decks.Point(arcs[0], arcs[0].states[0], 18.6e-12, 1e-15, 400e-12, 300e-12, 20e-12),
            decks.Point(arcs[1], arcs[1].states[0], 0.2e-9, 20e-15, 600e-12, 500e-12, 40e-12, 50e-12, steps=12,
                        settled=False)]


# DECKS

def test_nominal_and_mismatch_decks_are_unchanged():
    """The decks as rendered before the global model was added, so every cache key stays as it was."""
    netlist = (CASE.parent / "mismatch" / "cell.spice").read_text()
    cell, points = case_cell(), case_points()
    assert decks.render(cell, netlist, points, THRESHOLDS, "case") == (CASE / "nominal.sp").read_text()
    assert decks.render(cell, netlist, points, THRESHOLDS, "case", model="mismatch", seed=500003,
                        read_parameters=True) == (CASE / "mismatch.sp").read_text()


def test_global_deck_reads_back_every_parameter_and_model():
    netlist = (CASE.parent / "mismatch" / "cell.spice").read_text()
    statistical = [("nmos", "ctl"), ("pmos", "ctl"), ("nmos", "vfbo")]
    text = decks.render(case_cell(), netlist, case_points(), THRESHOLDS, "case", model="global", seed=500007,
                        statistical=statistical)
    assert ".lib cornerMOSlv.lib mos_tt_stat\n" in text
    assert re.findall(r"^\.csparam .*$", text, re.M) == [".csparam nmos_ctl = {sg13g2_lv_nmos_ctl}",
                                                         ".csparam pmos_ctl = {sg13g2_lv_pmos_ctl}",
                                                         ".csparam nmos_vfbo = {sg13g2_lv_nmos_vfbo}"]
    assert text.index("setseed 500007") < text.index("reset") < text.index("@@ PARAMETERS") < text.index("tran ")
    models = re.findall(r"^print (@xdut\.\S+:\S+)\[ctl\] ", text, re.M)
    assert models == ["@xdut.xp0:sg13g2_lv_pmos_psp", "@xdut.xp1:sg13g2_lv_pmos_psp", "@xdut.xn0:sg13g2_lv_nmos_psp",
                      "@xdut.xn1:sg13g2_lv_nmos_psp", "@xdut.xn2:sg13g2_lv_nmos_psp"]
    assert 'echo "@@ BEGIN globals nmos_ctl pmos_ctl nmos_vfbo"' in text
    assert "print nmos_ctl pmos_ctl nmos_vfbo \n" in text


def test_altered_deck_resets_after_the_alterations():
    netlist = (CASE.parent / "mismatch" / "cell.spice").read_text()
    text = decks.render(case_cell(), netlist, case_points()[:1], THRESHOLDS, "case",
                        statistical=[("nmos", "ctl")], alterations=[("sg13g2_lv_nmos_ctl", 1.208 + 1e-9)])
    assert ".lib cornerMOSlv.lib mos_tt\n" in text
    assert "alterparam sg13g2_lv_nmos_ctl = 1.208000001\nreset\n" in text
    assert "setseed" not in text


# SETTINGS

def test_settings(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text("[global_set]\nsamples = 100\nrun_seed = 5\n")
    assert globalset.read_settings(path) == (100, 5)
    path.write_text("[global_set]\nsamples = 100\n")
    with pytest.raises(shared.FlowError, match="no whole number global_set.run_seed"):
        globalset.read_settings(path)
    path.write_text("[global_set]\nsamples = 1\nrun_seed = 5\n")
    with pytest.raises(shared.FlowError, match="global_set.samples 1 gives no sigma"):
        globalset.read_settings(path)
    path.write_text("[global_set]\nsamples = 100\nrun_seed = 5.5\n")
    with pytest.raises(shared.FlowError, match="no whole number global_set.run_seed"):
        globalset.read_settings(path)


# STAGE WITH A STAND-IN FOR NGSPICE

def fake_result(deck, parameters, coefficients, delay, fail=()):
    """What ngspice would print for a global deck: the nominal draw, and per point rising then falling edge."""
    draw = {key: entry["nominal"] for key, entry in parameters.items()}
    models = {}
    for model in re.findall(r"^print @(\S+?)\[", deck, re.M):
        kind = "nmos" if "_nmos_" in model else "pmos"
        models[model] = {entry["name"]: coefficients[key] * draw[key]
                         for key, entry in parameters.items() if entry["type"] == kind}
    blocks = {"globals": draw}
    for tag in re.findall(r'^echo "@@ BEGIN (\S+)/rise', deck, re.M):
        rise = {"o1": 1.199, "d1": delay, "t1": 60e-12, "m1": 90e-12, "n1": 90e-12, "c1": 120e-12, "k1": 120e-12}
        fall = {"o2": 0.001, "d2": delay + 20e-12, "t2": 70e-12, "m2": 80e-12, "n2": 80e-12, "c2": 110e-12,
                "k2": 110e-12}
        if tag.split(".")[0] in fail:
            rise["d1"] = {"failure": "meas d1 failed!"}
        blocks[f"{tag}/rise"], blocks[f"{tag}/fall"] = rise, fall
    return {"blocks": blocks, "parameters": models, "returncode": 0}


@pytest.fixture
def staged(fresh_flow, monkeypatch, tmp_path):
    add_netlist(fresh_flow, "sg13g2_nand2_1")
    (shared.BUILD / "nominal").mkdir(parents=True, exist_ok=True)
    (shared.BUILD / "samples").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASE / "sg13g2_nand2_1.nominal.json", shared.BUILD / "nominal" / "sg13g2_nand2_1.json")
    shutil.copy(CASE / "sg13g2_nand2_1.tables.json", shared.BUILD / "samples" / "sg13g2_nand2_1.tables.json")
    settings = tmp_path / "checks.toml"
    settings.write_text("[global_set]\nsamples = 4\nrun_seed = 5\n")
    monkeypatch.setattr(globalset, "CHECKS", settings)
    return fresh_flow


def stand_in(monkeypatch, context, failing=None, redraw=False):
    """ngspice replaced: each seed's delay grows by 1 ps; the failing seed fails A every time, or with redraw
    only in its first deck, its later decks drawing another nmos ctl."""
    parameters = statistics.global_parameters(context.kit)
    coefficients = statistics.model_coefficients(context.kit)
    decks_seen = []

    def run(jobs, *arguments, **options):
        results = []
        for job in jobs:
            seed = int(re.search(r"^setseed (\d+)$", job.deck, re.M).group(1))
            decks_seen.append(job.deck)
            later = "attempt 1" not in job.deck
            result = fake_result(job.deck, parameters, coefficients, 100e-12 + (seed % 100) * 1e-12,
                                 fail=("A_Y_neg",) if seed == failing and not (redraw and later) else ())
            if redraw and later:
                result["blocks"]["globals"]["nmos_ctl"] += 0.01
                for model, values in result["parameters"].items():
                    if "_nmos_" in model:
                        values["ctl"] = coefficients["nmos_ctl"] * result["blocks"]["globals"]["nmos_ctl"]
            results.append(result)
        return results

    monkeypatch.setattr(simulate, "run", run)
    return decks_seen


def entries_of(data, arc):
    return [entry for entry in data["entries"] if entry["arc"] == arc]


def test_stage_figures_beside_the_table_run(staged, monkeypatch):
    decks_seen = stand_in(monkeypatch, staged)
    data = globalset.run(staged, "sg13g2_nand2_1")
    assert len(decks_seen) == 4
    assert all(deck.count("@@ BEGIN") == 2 * 3 + 1 for deck in decks_seen)
    assert data["seeds"] == [spec.seed(5, k) for k in range(4)]
    assert [(entry["edge"], entry["role"], entry["state"]) for entry in entries_of(data, "A_Y_neg")] == \
        [("rise", "fast", "1"), ("rise", "slow", "1"), ("fall", "fast", "1"), ("fall", "slow", "1")]
    fall = entries_of(data, "A_Y_neg")[2]["delay"]
    assert fall["quantity"] == "cell_fall"
    assert fall["global_ps"] == pytest.approx(np.std([0, 1, 2, 3], ddof=1))
    assert fall["local_ps"] == pytest.approx(1.0)
    assert fall["rss_ps"] == pytest.approx(np.hypot(fall["global_ps"], 1.0))
    assert fall["nominal_ps"] == pytest.approx(100.0)
    transition = entries_of(data, "A_Y_neg")[2]["transition"]
    assert transition["quantity"] == "fall_transition" and transition["local_ps"] == pytest.approx(3.0)
    assert entries_of(data, "A_Y_neg")[0]["transition"]["local_ps"] == 0.0
    written = json.loads((shared.BUILD / "globalset" / "sg13g2_nand2_1.json").read_text())
    assert set(written["parameters"]) == {str(seed) for seed in data["seeds"]}
    assert written["parameters"][str(data["seeds"][0])]["pmos_muew"] == 1.052


def test_stage_fails_the_point_of_a_failed_sample(staged, monkeypatch):
    failing = spec.seed(5, 2)
    decks_seen = stand_in(monkeypatch, staged, failing=failing)
    data = globalset.run(staged, "sg13g2_nand2_1")
    assert len(decks_seen) == 4 + 2
    point = [item for item in data["points"] if item["arc"] == "A_Y_neg"][0]
    assert point["failure"] == f"seed {failing}: d1: meas d1 failed!"
    assert point["failures"] == [{"seed": failing, "cause": "d1: meas d1 failed!", "attempts": 3}]
    for entry in entries_of(data, "A_Y_neg"):
        assert entry["failure"] == f"seed {failing}: d1: meas d1 failed!"
        assert "delay" not in entry and "transition" not in entry
    for entry in entries_of(data, "B_Y_neg"):
        assert entry["delay"]["global_ps"] > 0
        assert entry["delay"]["local_failure"] == "table run seed 100001: d1: meas d1 failed!"
        assert "rss_ps" not in entry["delay"]


def test_retry_that_draws_other_parameters_fails(staged, monkeypatch):
    failing = spec.seed(5, 1)
    stand_in(monkeypatch, staged, failing=failing, redraw=True)
    data = globalset.run(staged, "sg13g2_nand2_1")
    point = [item for item in data["points"] if item["arc"] == "A_Y_neg"][0]
    assert point["failures"][0]["cause"] == "a later deck of this seed drew other global parameters"


def test_model_not_carrying_the_draw_fails_the_sample(staged, monkeypatch):
    stand_in(monkeypatch, staged)
    inner = simulate.run

    def run(jobs, *arguments, **options):
        results = inner(jobs, *arguments, **options)
        results[0]["parameters"]["xdut.xn0:sg13g2_lv_nmos_psp"]["ctl"] *= 1.01
        return results

    monkeypatch.setattr(simulate, "run", run)
    data = globalset.run(staged, "sg13g2_nand2_1")
    causes = {item["arc"]: item.get("failure", "") for item in data["points"]}
    assert all(re.search(r"global parameters: model xdut.xn0:sg13g2_lv_nmos_psp: ctl reads", cause)
               for cause in causes.values())


def test_kit_without_the_corner_library_fails_the_stage(staged, monkeypatch, tmp_path):
    monkeypatch.setattr(staged, "kit", SimpleNamespace(models=tmp_path / "empty"))
    with pytest.raises(shared.FlowError, match="global set: cornerMOSlv.lib is missing from the kit's models"):
        globalset.run(staged, "sg13g2_nand2_1")


# NGSPICE

def sample_context(context):
    context.workers = WORKERS
    return context


def nand_point(context, name, pin="A", slew=215.957e-12, load=15.4157e-15):
    cell = context.cell(name)
    arc = [item for item in cell.arcs() if item.related_pin == pin][0]
    # Windows and transitions: round values above a nominal run's at this slew and load.
    return cell, decks.Point(arc, arc.states[0], slew, load, window_rise=700e-12, window_fall=500e-12,
                             transition_rise=210e-12, transition_fall=105e-12, steps=decks.STEPS_SAMPLE,
                             settled=False)


def test_seeds_draw_the_global_set_with_ngspice(context):
    context = sample_context(context)
    parameters = statistics.global_parameters(context.kit)
    cell, point = nand_point(context, "sg13g2_nand2_1", load=5e-15)
    outcome, draws, _ = globalset.sample(context, cell, [point], [11, 12], purpose="first")
    again, again_draws, _ = globalset.sample(context, cell, [point], [11], purpose="second")
    other, other_point = nand_point(context, "sg13g2_nand4_1")
    _, other_draws, _ = globalset.sample(context, other, [other_point], [11])
    assert all("failure" not in outcome[seed][point.tag] for seed in (11, 12))
    assert again_draws[11] == draws[11]
    assert other_draws[11] == draws[11]
    assert again[11][point.tag]["cell_fall"] == outcome[11][point.tag]["cell_fall"]
    for key, entry in parameters.items():
        if entry["drawn"]:
            assert draws[11][key] != draws[12][key], key
        else:
            assert draws[11][key] == draws[12][key] == entry["nominal"], key
    assert outcome[11][point.tag]["cell_fall"] != outcome[12][point.tag]["cell_fall"]


def test_global_sigma_against_the_hand_estimate(context):
    """Global sigma of nand4_1 A at the design point from 100 samples against the root-sum-square of the
    delay changes of every drawn parameter at +1 sigma."""
    context = sample_context(context)
    cell, point = nand_point(context, "sg13g2_nand4_1")
    seeds = [spec.seed(5, k) for k in range(100)]
    outcome, _, _ = globalset.sample(context, cell, [point], seeds)
    measured = mismatch.sample_sigmas(outcome, point.tag)
    estimate = statistics.sensitivity(context, cell, point)
    for quantity in ("cell_rise", "cell_fall"):
        ratio = measured[quantity] / estimate["predicted"][quantity]
        assert BOUND[0] <= ratio <= BOUND[1], (quantity, measured[quantity], estimate["predicted"][quantity])
    assert estimate["predicted"]["cell_fall"] > 2 * estimate["predicted"]["cell_rise"]
    assert set(estimate["undrawn"]) == {"pmos_muew"}
