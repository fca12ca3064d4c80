import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from vaspread import kit, logic, opensta, simulate, spec
from vaspread.checks import path, path_sta
from vaspread.checks.path_sta import PathError
from vaspread.stages.prepare import prepare_netlist, write_netlists

CASE = Path(__file__).resolve().parent / "cases" / "path"
LIBERTY = CASE / "cells.lib"
CELLS = ["sg13g2_a221oi_1", "sg13g2_nand4_1"]
SUPPLY = 1.2


def bound_pct():
    return spec.load()["bounds"]["path_mean_pct"]


def kit_netlists(folder):
    catalog = logic.load_catalog()
    source = kit.Kit(catalog["kit"], catalog["library"])
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text(kit.subcircuit(source.spice, cell))
    return folder


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    netlists = kit_netlists(folder / "netlists")
    top, cells = path_sta.read_netlist(CASE / "path.v")
    constraints = path_sta.read_constraints(CASE / "path.sdc")
    path_sta.write_subcircuits(netlists, cells, folder / "cells.subckt")
    timing = path_sta.run_sta(LIBERTY, CASE / "path.v", top, CASE / "path.sdc", folder / "cells.subckt",
                              constraints, folder)
    return SimpleNamespace(folder=folder, netlists=netlists, constraints=constraints, timing=timing)


# NGSPICE OUTPUT

def measure_line(name, delay, trig):
    return f"{name:<20}=  {delay:.6e} targ=  {trig + delay:.6e} trig=  {trig:.6e}"


def ngspice_stdout(rise, fall, lines=None):
    body = lines if lines is not None else [measure_line("path_rise", rise, 2.5e-10),
                                            measure_line("path_fall", fall, 2.1e-9)]
    return "\n".join(["No. of Data Rows : 1186", "@@ BEGIN path path_rise path_fall", *body,
                      "@@ END path", "Note: Simulation executed from .control section"]) + "\n"


def as_result(stdout):
    """What simulate.execute hands back for this stdout."""
    try:
        return simulate.parse(stdout)
    except simulate.SimulationError as error:
        return {"blocks": {}, "parameters": {}, "error": str(error)}


def fake_simulation(monkeypatch, outputs):
    def simulate_samples(decks, tags, workers):
        assert len(decks) == len(outputs)
        return [as_result(text) for text in outputs]
    monkeypatch.setattr(path, "simulate_samples", simulate_samples)


def spread_outputs(timing, rise_factor, fall_factor, samples):
    """Samples at +-1 % around the given share of the STA delays, so the mean lands on it."""
    outputs = []
    for k in range(samples):
        offset = 0.01 if k % 2 else -0.01
        outputs.append(ngspice_stdout(timing.delay["rise"] * rise_factor * (1 + offset),
                                      timing.delay["fall"] * fall_factor * (1 + offset)))
    return outputs


def run_main(timed, tmp_path, monkeypatch, outputs):
    fake_simulation(monkeypatch, outputs)
    return path.main([str(LIBERTY), str(timed.netlists), str(tmp_path / "out")])


# MEAN BOUND

@pytest.mark.parametrize("share, inside", [(+0.999, True), (+1.001, False), (-0.999, True), (-1.001, False)])
def test_mean_bound_just_passed_and_just_missed(share, inside):
    reference = 200e-12
    mean = reference * (1 + share * bound_pct() / 100)
    assert path.mean_within(mean, reference, bound_pct()) is inside


@pytest.mark.parametrize("share, code", [(+0.999, 0), (+1.001, 1), (-0.999, 0), (-1.001, 1)])
def test_gate_exit_code_follows_the_bound(timed, tmp_path, monkeypatch, capsys, share, code):
    factor = 1 + share * bound_pct() / 100
    samples = spec.load()["samples"]["path"]
    outputs = spread_outputs(timed.timing, factor, 1.0, samples)
    assert run_main(timed, tmp_path, monkeypatch, outputs) == code
    printed = capsys.readouterr()
    assert f"{(factor - 1) * 100:+7.2f}" in printed.out
    figures = json.loads((tmp_path / "out" / "path.json").read_text())
    assert figures["samples"] == samples
    assert figures["seeds"] == [spec.seed(path.read_seed(), k) for k in range(samples)]
    assert figures["edges"]["rise"]["pass"] is (code == 0)
    assert figures["edges"]["fall"]["pass"] is True
    assert figures["comparison"] == "local mismatch: RSS"


def test_gate_misses_on_the_fall_edge_alone(timed, tmp_path, monkeypatch, capsys):
    samples = spec.load()["samples"]["path"]
    outputs = spread_outputs(timed.timing, 1.0, 1 + 1.001 * bound_pct() / 100, samples)
    assert run_main(timed, tmp_path, monkeypatch, outputs) == 1
    assert "fall" in capsys.readouterr().err


def test_sigma_figures(timed, tmp_path, monkeypatch):
    samples = spec.load()["samples"]["path"]
    outputs = spread_outputs(timed.timing, 1.0, 1.0, samples)
    assert run_main(timed, tmp_path, monkeypatch, outputs) == 0
    rise = json.loads((tmp_path / "out" / "path.json").read_text())["edges"]["rise"]
    rss = sum(arc.sigma_late ** 2 for arc in timed.timing.arcs["rise"]) ** 0.5
    assert rise["rss_sigma_late_ps"] == pytest.approx(rss * 1e12)
    spread = timed.timing.delay["rise"] * 0.01 * (samples / (samples - 1)) ** 0.5
    assert rise["sigma_ps"] == pytest.approx(spread * 1e12, rel=1e-4)
    assert rise["ratio_to_rss_late"] == pytest.approx(rise["sigma_ps"] / rise["rss_sigma_late_ps"])
    assert rise["ratio_to_sta_sigma"] == pytest.approx(rise["sigma_ps"] / rise["sta_sigma_ps"])


# NGSPICE RESULTS

def test_sample_delays_reads_both_edges():
    result = as_result(ngspice_stdout(500e-12, 200e-12))
    assert path.sample_delays(result, "s", 2e-9) == pytest.approx({"rise": 500e-12, "fall": 200e-12}, rel=1e-9, abs=0)


@pytest.mark.parametrize("line", [
    "path_rise           =  5.1583",
    "path_rise           =  5.158384e-1",
    "path_rise           =  5.158384e-10 targ=  7.65",
    "path_rise           =",
    "path_rise",
])
def test_truncated_ngspice_line_fails(line):
    lines = [line, measure_line("path_fall", 2e-10, 2.1e-9)]
    result = as_result(ngspice_stdout(0, 0, lines))
    with pytest.raises(PathError):
        path.sample_delays(result, "s", 2e-9)


def test_truncated_line_fails_the_gate(timed, tmp_path, monkeypatch, capsys):
    samples = spec.load()["samples"]["path"]
    outputs = spread_outputs(timed.timing, 1.0, 1.0, samples)
    outputs[37] = ngspice_stdout(0, 0, ["path_rise           =  5.1583", measure_line("path_fall", 2e-10, 2.1e-9)])
    assert run_main(timed, tmp_path, monkeypatch, outputs) == 1
    assert f"seed {spec.seed(path.read_seed(), 37)}" in capsys.readouterr().err
    assert not (tmp_path / "out" / "path.json").exists()


def test_failed_meas_fails_the_gate(timed, tmp_path, monkeypatch, capsys):
    samples = spec.load()["samples"]["path"]
    outputs = spread_outputs(timed.timing, 1.0, 1.0, samples)
    outputs[5] = ngspice_stdout(0, 0, [
        measure_line("path_rise", 5e-10, 2.5e-10),
        " meas tran path_fall trig v(path_in) val=0.6 td=1.9e-09 fall=1 targ v(path_out) val=0.6 "
        "td=1.9e-09 fall=1 failed!"])
    assert run_main(timed, tmp_path, monkeypatch, outputs) == 1
    assert "path_fall failed" in capsys.readouterr().err


def test_missing_meas_fails():
    result = as_result(ngspice_stdout(0, 0, [measure_line("path_rise", 5e-10, 2.5e-10)]))
    with pytest.raises(PathError, match="path_fall"):
        path.sample_delays(result, "s", 2e-9)


def test_aborted_deck_fails():
    with pytest.raises(PathError, match="ngspice exit 1"):
        path.sample_delays({"blocks": {}, "parameters": {}, "error": "ngspice exit 1"}, "s", 2e-9)
    with pytest.raises(PathError, match="no measurement block"):
        path.sample_delays(as_result("Circuit: * path gate\n"), "s", 2e-9)


# EMITTED DECKS

def test_missing_emitted_deck_fails(tmp_path):
    with pytest.raises(PathError, match="OpenSTA wrote no deck rise_1.sp"):
        path_sta.read_emitted(tmp_path / "rise_1.sp")


def test_emitted_deck_without_stage_subckts_fails(timed, tmp_path):
    text = (timed.folder / "sta" / "rise_1.sp").read_text().replace("* Stage subckts", "* Stages")
    (tmp_path / "rise_1.sp").write_text(text)
    with pytest.raises(PathError, match="Stage subckts"):
        path_sta.read_emitted(tmp_path / "rise_1.sp")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_side_sources_match_case_analysis(timed, edge):
    deck = path_sta.read_emitted(timed.folder / "sta" / f"{edge}_1.sp")
    assert sorted(timed.timing.side.values()) == sorted(timed.constraints.case)
    path_sta.check_side_sources(deck, timed.timing.side, timed.constraints.case, SUPPLY)
    for pin, net in timed.timing.side.items():
        assert deck.sources[pin] == pytest.approx(timed.constraints.case[net] * SUPPLY)


def edited_deck(timed, tmp_path, old, new):
    text = (timed.folder / "sta" / "rise_1.sp").read_text()
    assert text.count(old) == 1
    (tmp_path / "rise_1.sp").write_text(text.replace(old, new))
    return path_sta.read_emitted(tmp_path / "rise_1.sp")


def test_side_source_at_the_wrong_level_fails(timed, tmp_path):
    deck = edited_deck(timed, tmp_path, "v3 stage2/B1 0 1.200", "v3 stage2/B1 0 0.000")
    with pytest.raises(PathError, match="stage2/B1 is driven at 0 V, case analysis holds stage2_B1 at 1"):
        path_sta.check_side_sources(deck, timed.timing.side, timed.constraints.case, SUPPLY)


def test_case_value_other_than_the_deck_fails(timed):
    deck = path_sta.read_emitted(timed.folder / "sta" / "rise_1.sp")
    case = dict(timed.constraints.case, stage4_A1=1)
    with pytest.raises(PathError, match="stage4/A1 is driven at 0 V"):
        path_sta.check_side_sources(deck, timed.timing.side, case, SUPPLY)


def test_side_input_without_source_fails(timed, tmp_path):
    deck = edited_deck(timed, tmp_path, "v2 stage3/B 0 1.200\n", "")
    with pytest.raises(PathError, match="no source on side input stage3/B"):
        path_sta.check_side_sources(deck, timed.timing.side, timed.constraints.case, SUPPLY)


def test_stray_source_fails(timed, tmp_path):
    deck = edited_deck(timed, tmp_path, "v4 stage1/VDD 0 1.200", "v4 stage1/VDD 0 1.000")
    with pytest.raises(PathError, match="stage1/VDD at 1 V"):
        path_sta.check_side_sources(deck, timed.timing.side, timed.constraints.case, SUPPLY)


@pytest.mark.parametrize("node, volts, stages, fails", [
    ("u14/A", 0.0, {"u1", "u2"}, False), ("u14/A", 1.2, {"u1", "u2"}, False),
    ("u14/A", 0.6, {"u1", "u2"}, True), ("u14/A", 0.0, {"u1", "u14"}, True), ("u14/A", 0.0, None, True)])
def test_a_load_cell_input_may_be_tied_to_a_rail(node, volts, stages, fails):
    # A cell that only loads a path net is emitted with its other inputs tied by write_path_spice.
    deck = SimpleNamespace(path=Path("rise_1.sp"), sources={"u1/A": 1.2, "u1/VDD": 1.2, node: volts})
    if fails:
        with pytest.raises(PathError, match=f"source on {node} at {volts:g} V"):
            path_sta.check_side_sources(deck, {"u1/A": "enable"}, {"enable": 1}, SUPPLY, stages)
    else:
        path_sta.check_side_sources(deck, {"u1/A": "enable"}, {"enable": 1}, SUPPLY, stages)


def test_side_input_without_case_analysis_fails(timed):
    deck = path_sta.read_emitted(timed.folder / "sta" / "rise_1.sp")
    case = {port: value for port, value in timed.constraints.case.items() if port != "stage2_A2"}
    with pytest.raises(PathError, match="stage2/A2 .net stage2_A2. has no set_case_analysis"):
        path_sta.check_side_sources(deck, timed.timing.side, case, SUPPLY)


# OPENSTA

def test_sta_times_the_conditional_arc_of_the_case_state(timed):
    pins = {pin: timed.constraints.case[net] for pin, net in timed.timing.side.items()}
    for edge in path_sta.EDGES:
        arcs = timed.timing.arcs[edge]
        assert [(arc.instance, arc.from_pin) for arc in arcs] == \
            [("stage1", "A"), ("stage2", "C1"), ("stage3", "D"), ("stage4", "C1")]
        for arc in arcs:
            if arc.instance in ("stage2", "stage4"):
                values = {pin.split("/")[1]: value for pin, value in pins.items()
                          if pin.startswith(arc.instance + "/")}
                assert logic.evaluate(logic.Parser(arc.when).parse(), values)
            else:
                assert arc.when == ""
    # cell_rise of the A1&!A2&B1&!B2 group of cells.lib, not the default group
    stage2 = timed.timing.arcs["rise"][1]
    assert stage2.when == "((A1*!A2)*B1)*!B2"
    assert stage2.delay == pytest.approx(87.934e-12, abs=1e-15)


def test_arc_sigmas_come_from_their_own_tables(timed):
    # stage1 A rise to Y fall at 0.1 ns and 3 fF on the 2 x 2 cell_fall sigma tables of cells.lib
    slew_share = (0.1 - 0.02) / (0.2 - 0.02)
    load_share = (0.003 - 0.001) / (0.02 - 0.001)

    def bilinear(corners):
        (a, b), (c, d) = corners
        low = a + (b - a) * load_share
        high = c + (d - c) * load_share
        return (low + (high - low) * slew_share) * 1e-9

    stage1 = timed.timing.arcs["rise"][0]
    assert (stage1.input_edge, stage1.output_edge) == ("rise", "fall")
    assert stage1.sigma_early == pytest.approx(bilinear([(0.0012, 0.0030), (0.0018, 0.0036)]), abs=1e-15)
    assert stage1.sigma_late == pytest.approx(bilinear([(0.0013, 0.0031), (0.0019, 0.0037)]), abs=1e-15)


def test_sta_path_sigma_is_the_rss_of_arc_sigmas(timed):
    for edge in path_sta.EDGES:
        rss = sum(arc.sigma_late ** 2 for arc in timed.timing.arcs[edge]) ** 0.5
        assert timed.timing.sigma[edge] == pytest.approx(rss, rel=1e-3)


def test_no_conditional_arc_for_the_state_fails(timed, tmp_path):
    case = tmp_path / "case"
    case.mkdir()
    shutil.copy(CASE / "path.v", case / "path.v")
    text = (CASE / "path.sdc").read_text()
    old = "set_case_analysis 1 [get_ports stage2_A1]"
    assert text.count(old) == 1
    (case / "path.sdc").write_text(text.replace(old, "set_case_analysis 0 [get_ports stage2_A1]"))
    with pytest.raises(PathError, match="0 timed paths"):
        path.run_gate(LIBERTY, timed.netlists, tmp_path / "out", 1, case=case)


def test_missing_sta_fails(timed, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(opensta.shutil, "which", lambda name: None)
    fake_simulation(monkeypatch, [])
    assert path.main([str(LIBERTY), str(timed.netlists), str(tmp_path / "out")]) == 1
    assert "sta" in capsys.readouterr().err


def test_missing_cell_netlist_fails(tmp_path, capsys):
    (tmp_path / "netlists").mkdir()
    assert path.main([str(LIBERTY), str(tmp_path / "netlists"), str(tmp_path / "out")]) == 1
    assert "sg13g2_a221oi_1.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("drop", ["dcalc min begin", "sigma fall", "time_unit"])
def test_garbled_sta_result_fails(timed, drop):
    text = (timed.folder / "sta.txt").read_text()
    kept = [line for line in text.splitlines() if not line.startswith(drop)]
    assert len(kept) < len(text.splitlines())
    with pytest.raises(PathError):
        path_sta.parse_timing("\n".join(kept))


def test_dcalc_report_without_late_sigma_fails(timed):
    report = timed.timing.arcs["rise"][0].reports["max"]
    with pytest.raises(PathError, match="Delay sigma.late."):
        path_sta.read_dcalc(re.sub(r"Delay sigma\(late\) = .*", "", report), "A", "rise")


# CASE FILES AND SUBCIRCUITS

def test_constraints_of_the_case():
    constraints = path_sta.read_constraints(CASE / "path.sdc")
    assert (constraints.start, constraints.end) == ("path_in", "path_out")
    assert constraints.transition > 0 and constraints.load > 0
    assert len(constraints.case) == 14
    assert (constraints.case["stage2_A1"], constraints.case["stage2_B1"]) == (1, 1)
    assert (constraints.case["stage2_A2"], constraints.case["stage2_B2"]) == (0, 0)


@pytest.mark.parametrize("line, message", [
    ("set_load 0.02 [get_ports path_out]", "one set_load"),
    ("set_case_analysis 1 [get_ports path_in]", "path port"),
    ("set_case_analysis 2 [get_ports stage9_A]", "0 or 1"),
    ("set_case_analysis 0 [get_ports stage1_B]", "fixed twice"),
    ("set_input_delay 0.1 [get_ports path_in]", "not understood"),
])
def test_garbled_constraints_fail(tmp_path, line, message):
    (tmp_path / "path.sdc").write_text((CASE / "path.sdc").read_text() + line + "\n")
    with pytest.raises(PathError, match=message):
        path_sta.read_constraints(tmp_path / "path.sdc")


def test_subcircuit_comments_follow_every_instance_statement():
    text = "\n".join([".subckt cell Y A VDD VSS", "XP0 Y A VDD VDD pmos w=1u", "+ l=0.13u m=1",
                      "XN0 Y A VSS VSS nmos w=1u m=1", ".ends"])
    assert path_sta.annotate_subcircuits(text).splitlines() == [
        ".subckt cell Y A VDD VSS", "XP0 Y A VDD VDD pmos w=1u", "+ l=0.13u m=1", "* cell",
        "XN0 Y A VSS VSS nmos w=1u m=1", "* cell", ".ends"]


def test_subcircuit_without_ends_fails():
    with pytest.raises(PathError, match="no .ends"):
        path_sta.annotate_subcircuits(".subckt cell Y A VDD VSS\nXN0 Y A VSS VSS nmos m=1\n")


# DECK

def test_deck_carries_the_state_sta_was_given(timed):
    header = kit.read_header(LIBERTY)
    emitted = {edge: path_sta.read_emitted(timed.folder / "sta" / f"{edge}_1.sp") for edge in path_sta.EDGES}
    cells = (timed.folder / "sta" / "rise_1.subckt").read_text()
    deck = path.render_deck(path.template(), 100042, emitted, cells, header, timed.constraints, timed.timing)
    assert deck.startswith("* path gate path_in to path_out seed 100042\n")
    for line in [".lib cornerMOSlv.lib mos_tt_mismatch", ".temp 25", "set num_threads=1", "setseed 100042",
                 "reset", "cload path_out 0 1.000000e-14", "v3 stage2/B1 0 1.200", "v2 stage4/A2 0 1.200",
                 'echo "@@ BEGIN path path_rise path_fall"', 'echo "@@ END path"']:
        assert line in deck.splitlines()
    assert deck.index("\nsetseed") < deck.index("\nreset\n") < deck.index("\ntran ")
    step = float(re.search(r"^tran (\S+) \S+ 0 (\S+)$", deck, re.M).group(2))
    assert path.STEP_RANGE[0] <= step <= path.STEP_RANGE[1]
    assert re.search(r"^meas tran path_rise trig v\(path_in\) val=0.6 td=\S+ rise=1 "
                     r"targ v\(path_out\) val=0.6 td=\S+ rise=1$", deck, re.M)
    assert re.search(r"^meas tran path_fall trig v\(path_in\) val=0.6 td=\S+ fall=1 "
                     r"targ v\(path_out\) val=0.6 td=\S+ fall=1$", deck, re.M)
    assert "1.000e-04" not in deck


def test_one_sample_runs_in_ngspice(timed, tmp_path, monkeypatch):
    header = kit.read_header(LIBERTY)
    emitted = {edge: path_sta.read_emitted(timed.folder / "sta" / f"{edge}_1.sp") for edge in path_sta.EDGES}
    cells = (timed.folder / "sta" / "rise_1.subckt").read_text()
    deck = path.render_deck(path.template(), spec.seed(1, 0), emitted, cells, header, timed.constraints,
                            timed.timing)
    catalog = logic.load_catalog()
    source = kit.Kit(catalog["kit"], catalog["library"])
    monkeypatch.setattr(simulate, "_worker_folder", None)
    result = simulate.execute(deck, (), source.spiceinit.read_bytes(), str(source.root.parent), source.name,
                              str(tmp_path / "run"))
    window = path.window_of(timed.timing, emitted["rise"].ramp)
    delays = path.sample_delays(result, "seed 100000", window)
    assert delays["rise"] > delays["fall"] > 0


# RUN SEED

def test_the_path_run_draws_under_a_run_seed_of_its_own():
    samples = spec.load()["samples"]
    seed = path.read_seed()
    assert seed not in (samples["tables_seed"], samples["independent_seed"])
    assert {spec.seed(seed, k) for k in range(samples["path"])}.isdisjoint(
        spec.seed(samples["tables_seed"], k) for k in range(samples["tables"]))


@pytest.mark.parametrize("text, message", [
    ("[other]\nrun_seed = 4\n", r"has no \[path\] section"),
    ("[path]\nseed = 4\n", "no whole number path.run_seed"),
    ("[path]\nrun_seed = 4.0\n", "no whole number path.run_seed"),
    ("[path]\nrun_seed = true\n", "no whole number path.run_seed"),
    ("[path]\nrun_seed = -1\n", "no whole number path.run_seed"),
    ("[path]\nrun_seed = 1\n", "samples.tables_seed"),
    ("[path]\nrun_seed = 2\n", "samples.independent_seed"),
    ("[path\nrun_seed = 4\n", "does not parse"),
])
def test_a_missing_garbled_or_shared_path_seed_fails(tmp_path, text, message):
    settings = tmp_path / "checks.toml"
    settings.write_text(text)
    with pytest.raises(PathError, match=message):
        path.read_seed(settings)


def test_a_missing_settings_file_fails(tmp_path):
    with pytest.raises(PathError, match="missing"):
        path.read_seed(tmp_path / "checks.toml")


# BUFFER CASE

def test_the_buffer_case_times_buf_8_into_a_heavy_load():
    case = CASE.parent / "buffer_path"
    top, cells = path_sta.read_netlist(case / "path.v")
    constraints = path_sta.read_constraints(case / "path.sdc")
    assert (top, cells) == ("buffer_path", ["sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"])
    assert (constraints.start, constraints.end, constraints.case) == ("path_in", "path_out", {"stage1_A": 1})
    assert constraints.load == 0.5


# RELEASE CASE

RELEASE_CASE = CASE.parent / "release_path"
RELEASE_LIBERTY = spec.ROOT / "release" / "vaspread_typ_1p20V_25C.lib"


def test_the_light_release_case_is_the_release_case_into_5_ff():
    heavy = (RELEASE_CASE / "path.sdc").read_text().splitlines()
    light = (RELEASE_CASE / "light.sdc").read_text().splitlines()
    assert [line for line in heavy if not line.startswith("set_load")] == \
           [line for line in light if not line.startswith("set_load")]
    assert path_sta.read_constraints(RELEASE_CASE / "path.sdc").load == 0.05
    assert path_sta.read_constraints(RELEASE_CASE / "light.sdc").load == 0.005
    assert sorted(item.name for item in RELEASE_CASE.iterdir()) == ["light.sdc", "path.sdc", "path.v"]


def test_opensta_times_the_light_release_case_faster(tmp_path):
    catalog = logic.load_catalog()
    top, cells = path_sta.read_netlist(RELEASE_CASE / "path.v")
    write_netlists(kit.Kit(catalog["kit"], catalog["library"]), cells, tmp_path / "netlists")
    path_sta.write_subcircuits(tmp_path / "netlists", cells, tmp_path / "cells.subckt")
    delays = {}
    for name in ("path.sdc", "light.sdc"):
        sdc = path.constraints_path(RELEASE_CASE, name)
        timing = path_sta.run_sta(RELEASE_LIBERTY, RELEASE_CASE / "path.v", top, sdc, tmp_path / "cells.subckt",
                                  path_sta.read_constraints(sdc), tmp_path / name)
        delays[name] = timing.delay
    for edge in path_sta.EDGES:
        assert 0 < delays["light.sdc"][edge] < delays["path.sdc"][edge]


@pytest.mark.parametrize("name", ["", ".", "..", "../path/path.sdc", "/tmp/path.sdc", "sub/light.sdc"])
def test_the_constraints_must_be_named_inside_the_case_folder(name):
    with pytest.raises(PathError, match="inside the case folder"):
        path.constraints_path(RELEASE_CASE, name)


def case_copy(tmp_path, name, load):
    case = tmp_path / "case"
    case.mkdir()
    shutil.copy(CASE / "path.v", case / "path.v")
    text = (CASE / "path.sdc").read_text()
    assert text.count("set_load 0.01 ") == 1
    (case / name).write_text(text.replace("set_load 0.01 ", f"set_load {load} "))
    return case


def test_the_gate_times_the_constraints_it_is_given(timed, tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, "other.sdc", 0.02)
    samples = spec.load()["samples"]["path"]
    fake_simulation(monkeypatch, spread_outputs(timed.timing, 1.0, 1.0, samples))
    path.main([str(LIBERTY), str(timed.netlists), str(tmp_path / "out"), "--case", str(case),
               "--constraints", "other.sdc"])
    figures = json.loads((tmp_path / "out" / "path.json").read_text())
    assert figures["constraints"] == str(case / "other.sdc")
    assert "cload path_out 0 2.000000e-14" in (tmp_path / "out" / "sample.sp").read_text().splitlines()
    assert figures["edges"]["rise"]["sta_delay_ps"] > timed.timing.delay["rise"] * 1e12
    assert f"path gate: {case / 'other.sdc'}, {samples} samples" in capsys.readouterr().out


def test_missing_constraints_fail_the_gate(timed, tmp_path, monkeypatch, capsys):
    case = case_copy(tmp_path, "other.sdc", 0.02)
    fake_simulation(monkeypatch, [])
    assert path.main([str(LIBERTY), str(timed.netlists), str(tmp_path / "out"), "--case", str(case),
                      "--constraints", "light.sdc"]) == 1
    assert f"constraints {case / 'light.sdc'} are missing" in capsys.readouterr().err


def test_the_gate_writes_the_case_netlists_from_the_kit(timed, tmp_path, monkeypatch):
    samples = spec.load()["samples"]["path"]
    fake_simulation(monkeypatch, spread_outputs(timed.timing, 1.0, 1.0, samples))
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "sg13g2_nand4_1.spice").write_text("stale\n")
    assert path.main([str(LIBERTY), str(tmp_path / "netlists"), str(tmp_path / "out"), "--from-kit"]) == 0
    catalog = logic.load_catalog()
    source = kit.Kit(catalog["kit"], catalog["library"])
    for cell in CELLS:
        assert (tmp_path / "netlists" / f"{cell}.spice").read_text() == \
               prepare_netlist(kit.subcircuit(source.spice, cell))


def test_netlists_from_the_kit_replace_a_file_only_when_asked_and_a_cell_the_kit_lacks_fails(tmp_path):
    catalog = logic.load_catalog()
    source = kit.Kit(catalog["kit"], catalog["library"])
    stale = tmp_path / "sg13g2_inv_1.spice"
    stale.write_text("stale\n")
    write_netlists(source, ["sg13g2_inv_1"], tmp_path, replace=False)
    assert stale.read_text() == "stale\n"
    write_netlists(source, ["sg13g2_inv_1"], tmp_path)
    assert stale.read_text() == prepare_netlist(kit.subcircuit(source.spice, "sg13g2_inv_1"))
    with pytest.raises(kit.KitError):
        write_netlists(source, ["nokit_inv_1"], tmp_path)
