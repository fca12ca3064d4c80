import copy
import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

from vaspread import interpolate, sdf, spec
from vaspread.checks import annotated, sdf as gate
from vaspread.triples import triple

CASE = Path(__file__).resolve().parent / "cases" / "sdf"
CELL = "case_xnor2_1"
TOP = "case_design"
REDUCED = json.loads((CASE / "reduced" / f"{CELL}.json").read_text())
needs_sta = pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA (sta) is not on PATH")


def two_state_arc():
    """A 3 x 3 arc whose early and late states swap across the grid; nominal axes finer than the LVF ones."""
    slews, loads = [0.1, 0.2, 0.4], [0.001, 0.01, 0.1]
    fine_slews, fine_loads = [0.1, 0.15, 0.2, 0.3, 0.4], [0.001, 0.005, 0.01, 0.05, 0.1]

    def table(function, rows, columns):
        return [[function(i, j) for j in range(len(columns))] for i in range(len(rows))]

    states = []
    for k, tilt in enumerate((1.0, -1.0)):
        states.append({
            "label": str(k),
            "mean": {"cell_rise": table(lambda i, j: 0.1 + 0.01 * i + tilt * 0.004 * (j - 1), slews, loads)},
            "sigma": {"cell_rise": table(lambda i, j: 0.002 + 0.001 * k + 0.0003 * i * j, slews, loads)},
            "nominal": {"cell_rise": table(lambda i, j: 0.099 + 0.005 * i + tilt * 0.002 * (j - 2), fine_slews,
                                           fine_loads)}})
    return {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate", "index_1": fine_slews,
            "index_2": fine_loads, "sigma_index_1": slews, "sigma_index_2": loads, "states": states}


# TRIPLES OFF THE GRID

@pytest.mark.parametrize("arc", [two_state_arc(), REDUCED["arcs"][1]], ids=["two states", "case"])
def test_triple_at_a_grid_point_is_the_triple(arc):
    checked = 0
    for slew in arc["sigma_index_1"]:
        for load in arc["sigma_index_2"]:
            if slew in arc["index_1"] and load in arc["index_2"]:
                expected = triple(arc, "cell_rise", slew, load)
                assert sdf.triple_at(arc, "cell_rise", slew, load) == {key: expected[key] for key in sdf.KEYS}
                checked += 1
    assert checked == len(arc["sigma_index_1"]) * len(arc["sigma_index_2"])


def bounds_of(arc):
    states = arc["states"]

    def bound(pick, sign):
        return [[pick(s["mean"]["cell_rise"][i][j] for s in states) + sign * 3 * pick(
            states, key=lambda s: s["mean"]["cell_rise"][i][j])["sigma"]["cell_rise"][i][j] for j in range(3)]
            for i in range(3)]
    return bound(min, -1), bound(max, 1)


@pytest.mark.parametrize("slew, load, rows, columns, weights", [
    # halfway into the last slew interval, a third into the first load interval
    (0.3, 0.004, (1, 2), (0, 1), (0.5, 1 / 3)),
    # a quarter into the first slew interval, halfway into the last load interval
    (0.125, 0.055, (0, 1), (1, 2), (0.25, 0.5)),
])
def test_triple_between_points_adds_the_interpolated_offsets_to_typ(slew, load, rows, columns, weights):
    arc = two_state_arc()
    # Uneven sigmas, so that the four offsets around each point differ.
    for k, state in enumerate(arc["states"]):
        for i in range(3):
            for j in range(3):
                state["sigma"]["cell_rise"][i][j] += 0.0001 * (3 * i + j + k) ** 1.5
    low, high = bounds_of(arc)
    typical = [[max(s["nominal"]["cell_rise"][i][j] for s in arc["states"]) for j in range(5)] for i in range(5)]
    fine_slew, fine_load = {0.1: 0, 0.2: 2, 0.4: 4}, {0.001: 0, 0.01: 2, 0.1: 4}
    result = sdf.triple_at(arc, "cell_rise", slew, load)
    typ = interpolate.lookup(arc["index_1"], arc["index_2"], typical, slew, load)
    assert result["typ"] == typ
    # By hand: offsets from typ at the four LVF corners, weighted bilinearly.
    u, v = weights
    for key, bound in (("min", low), ("max", high)):
        corners = [[bound[i][j] - typical[fine_slew[arc["sigma_index_1"][i]]][fine_load[arc["sigma_index_2"][j]]]
                    for j in columns] for i in rows]
        assert len({value for row in corners for value in row}) == 4
        by_hand = ((1 - u) * ((1 - v) * corners[0][0] + v * corners[0][1])
                   + u * ((1 - v) * corners[1][0] + v * corners[1][1]))
        assert result[key] == pytest.approx(typ + by_hand, rel=1e-6)
    assert result["min"] < result["typ"] < result["max"]


def test_a_bent_delay_keeps_its_three_sigma_off_the_grid():
    # The delay bends between the LVF loads while its sigma stays 2 ps: max must stay 6 ps above typ.
    slews, loads = [0.1, 0.2, 0.4], [0.001, 0.01, 0.1]
    fine_loads = [0.001, 0.003, 0.01, 0.03, 0.1]

    def delay(load):
        return 0.05 + 0.4 * load ** 0.5

    state = {"label": "-",
             "mean": {"cell_rise": [[delay(c) for c in loads] for _ in slews]},
             "sigma": {"cell_rise": [[0.002 for _ in loads] for _ in slews]},
             "nominal": {"cell_rise": [[delay(c) for c in fine_loads] for _ in slews]}}
    arc = {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate", "index_1": slews,
           "index_2": fine_loads, "sigma_index_1": slews, "sigma_index_2": loads, "states": [state]}
    result = sdf.triple_at(arc, "cell_rise", 0.15, 0.003)
    # lookup rounds to single precision, as OpenSTA does
    assert result["max"] - result["typ"] == pytest.approx(0.006, abs=1e-9)
    assert result["typ"] - result["min"] == pytest.approx(0.006, abs=1e-9)
    # Interpolating the bound itself on the LVF loads would have left less than half of the 6 ps.
    old = interpolate.lookup(slews, loads, [[delay(c) + 0.006 for c in loads] for _ in slews], 0.15, 0.003)
    assert old - result["typ"] < 0.003


def test_triple_text_rounds_to_a_picosecond():
    assert sdf.triple_text({"min": 0.0784999, "typ": 0.0785001, "max": -0.0000004}) == "0.078:0.079:0.000"


# WRITER

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    if shutil.which("sta") is None:
        pytest.skip("OpenSTA (sta) is not on PATH")
    folder = tmp_path_factory.mktemp("sdf")
    paths, count = sdf.write_views(CASE / "case.lib", CASE / "design.v", TOP, CASE / "reduced", CASE / "nominal", folder)
    text, _ = sdf.run_sta("timing", CASE / "case.lib", CASE / "design.v", TOP, folder / "sta")
    instances, timing = sdf.read_timing(text)
    cells = sdf.load_cells(CASE / "reduced", CASE / "nominal", [CELL])
    return {"folder": folder, "paths": paths, "count": count, "instances": instances, "timing": timing,
            "cells": cells}


def test_the_writer_writes_both_files_with_edge_iopaths(written):
    assert [path.name for path in written["paths"]] == [f"{TOP}.sdf", f"{TOP}.instance.sdf"]
    assert written["count"] == 16
    for path in written["paths"]:
        text = path.read_text()
        assert "(TIMESCALE 1ns)" in text and '(SDFVERSION "3.0")' in text and "COND" not in text
        assert text.count("(IOPATH (posedge A) Y (") == 4 and text.count("(IOPATH (negedge B) Y (") == 4


def test_two_instances_with_different_loads_get_different_triples(written):
    timing, cells = written["timing"], written["cells"]
    path = next(path for path in sdf.paths(cells[CELL]["reduced"]) if path.edge == "posedge" and path.input == "A")
    points = [sdf.instance_point(timing, instance, path, "rise") for instance in ("x1", "x2")]
    assert points[0]["slew"] == points[1]["slew"]
    assert points[0]["load"] > points[1]["load"] * 2
    triples = [sdf.triple_at(path.arcs["rise"], "cell_rise", point["slew"], point["load"]) for point in points]
    assert all(triples[0][key] > triples[1][key] for key in sdf.KEYS)
    _, iopaths = gate.read_sdf(written["paths"][1].read_text())
    rows = [row for row in iopaths if row["edge"] == "posedge" and row["input"] == "A"]
    by_instance = {row["instance"]: row["rise"] for row in rows}
    assert by_instance["x1"] != by_instance["x2"]


@needs_sta
def test_the_writer_fails_on_an_instance_whose_slew_opensta_did_not_report(tmp_path):
    netlist = tmp_path / "open.v"
    netlist.write_text((CASE / "design.v").read_text().replace(".A(c), .B(n)", ".A(c), .B()"))
    with pytest.raises(sdf.SdfError, match="OpenSTA reported no input slew and load for x4 B"):
        sdf.write_views(CASE / "case.lib", netlist, TOP, CASE / "reduced", CASE / "nominal", tmp_path)
    assert not (tmp_path / f"{TOP}.instance.sdf").exists()


def test_the_instance_view_fails_on_a_missing_report(written):
    timing = {key: value for key, value in written["timing"].items() if key[0] != "x3"}
    with pytest.raises(sdf.SdfError, match="no input slew and load for x3"):
        sdf.instance_view(written["instances"], written["cells"], timing)


# GATES

def typ_summary(written, share=None):
    """The typ gate on the written instance SDF, with the first OpenSTA delay moved share of the bound from ours."""
    bound_ps = spec.load()["bounds"]["interpolation_ps"]
    timing = copy.deepcopy(written["timing"])
    if share is not None:
        path = sdf.paths(written["cells"][CELL]["reduced"])[0]
        point = sdf.instance_point(timing, "x1", path, "rise")
        ours = sdf.triple_at(path.arcs["rise"], "cell_rise", point["slew"], point["load"])["typ"]
        point["delay"] = ours - share * bound_ps * 1e-3
    _, iopaths = gate.read_sdf(written["paths"][1].read_text())
    return gate.compare_view(iopaths, written["instances"], written["cells"], bound_ps, timing)


@pytest.mark.parametrize("share, misses", [(-1.001, 1), (-0.999, 0), (0.999, 0), (1.001, 1)])
def test_typ_gate_bound_in_each_direction(written, share, misses):
    summary = typ_summary(written, share)
    assert len(summary["misses"]) == misses and summary["failures"] == []
    assert summary["compared"] == 32


def test_typ_gate_passes_on_the_written_file(written):
    summary = typ_summary(written)
    assert summary["misses"] == [] and summary["failures"] == []
    assert abs(summary["worst"]["difference_ps"]) < 0.001


def test_typ_gate_fails_on_a_written_value_that_is_not_ours_rounded(written):
    bound_ps = spec.load()["bounds"]["interpolation_ps"]
    _, iopaths = gate.read_sdf(written["paths"][1].read_text())
    iopaths[0]["fall"]["typ"] += 0.001
    summary = gate.compare_view(iopaths, written["instances"], written["cells"], bound_ps, written["timing"])
    assert len(summary["failures"]) == 1 and "does not round" in summary["failures"][0]


def test_design_point_gate_finds_a_missing_iopath(written):
    _, iopaths = gate.read_sdf(written["paths"][0].read_text())
    summary = gate.compare_view(iopaths[1:], written["instances"], written["cells"], 0.01)
    assert summary["failures"] == ["IOPATH x1 posedge A Y is missing"]


def test_read_sdf_gate_passes_on_both_files(written):
    for path in written["paths"]:
        result = gate.read_gate(CASE / "case.lib", CASE / "design.v", TOP, path, written["folder"])
        assert result == {"total": 16, "annotated": 16, "failures": []}


def test_read_sdf_gate_fails_on_a_misspelt_instance(written, tmp_path):
    path = tmp_path / "misspelt.sdf"
    path.write_text(written["paths"][1].read_text().replace("(INSTANCE x2)", "(INSTANCE x22)"))
    result = gate.read_gate(CASE / "case.lib", CASE / "design.v", TOP, path, tmp_path)
    assert any("instance x22 not found" in failure for failure in result["failures"])
    assert result["annotated"] == 12


def test_read_sdf_gate_fails_on_an_edge_left_out(written, tmp_path):
    path = tmp_path / "posedge.sdf"
    lines = written["paths"][1].read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "(negedge A)" not in line) + "\n")
    result = gate.read_gate(CASE / "case.lib", CASE / "design.v", TOP, path, tmp_path)
    assert result["annotated"] == 8 and "8 of 16 cell arcs not annotated" in result["failures"][0]


@needs_sta
def test_case_gate_passes(tmp_path):
    summary = gate.case_gate(CASE, tmp_path)
    assert not gate.show(summary)
    model = (tmp_path / f"{CELL}.v").read_text()
    assert "(posedge A => (Y : A)) = (" in model and "(negedge B => (Y : B)) = (" in model
    assert summary["files"][f"{TOP}.instance.sdf"]["compared"] == 32


def test_sdf_reader_reads_escaped_names_and_edges():
    text = ('(DELAYFILE (SDFVERSION "3.0") (DESIGN "t") (TIMESCALE 1ns) (CELL (CELLTYPE "c") '
            '(INSTANCE a\\.b) (DELAY (ABSOLUTE (IOPATH (negedge A) Y (0.1:0.2:0.3) (0.4:0.5:0.6))))))')
    header, iopaths = gate.read_sdf(text)
    assert gate.check_header(header, "t") == []
    assert iopaths == [{"instance": "a.b", "cell": "c", "edge": "negedge", "input": "A", "output": "Y",
                        "rise": {"min": 0.1, "typ": 0.2, "max": 0.3}, "fall": {"min": 0.4, "typ": 0.5, "max": 0.6}}]


# THREE-STATE CASE

THREE_STATE = Path(__file__).resolve().parent / "cases" / "icarus_three_state" / "case"
ENTRIES = ["01", "10", "0z", "z1", "1z", "z0"]


def three_state_cells():
    return sdf.load_cells(THREE_STATE / "reduced", THREE_STATE / "nominal", ["case_ebufn_1"])


def alone(arc, level):
    """One state of a three-state arc as a one-state combinational arc."""
    state = next(state for state in arc["states"] if state["level"] == level)
    return {**{key: value for key, value in arc.items() if key != "timing_type"}, "states": [state]}


@pytest.fixture(scope="module")
def three_state_run(tmp_path_factory):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    folder = tmp_path_factory.mktemp("three_state")
    return {"folder": folder, "summary": gate.three_state_gate(THREE_STATE, folder)}


def unread(instance, entry):
    return (f"{instance} TE_B -> Z {entry}: no OpenSTA arc, as TE_B only switches the driver; the Icarus gate "
            f"applies this entry")


def test_three_state_case_gate_writes_six_values_as_the_model(three_state_run):
    folder, summary = three_state_run["folder"], three_state_run["summary"]
    assert summary["files"]["three_state_design.sdf"]["failures"] == []
    text = (folder / "three_state_design.sdf").read_text()
    model = (folder / "case_ebufn_1.v").read_text()
    six = re.search(r"\(TE_B => Z\) = \((.*)\);", model).group(1).split(", ")
    assert len(set(six)) == 6
    assert text.count(f"(IOPATH TE_B Z {' '.join(f'({value})' for value in six)})") == 2
    assert text.count(f"(IOPATH A Z ({six[0]}) ({six[1]}))") == 2
    _, iopaths = gate.read_sdf(text)
    assert [sorted(row) for row in iopaths if row["input"] == "TE_B"][0] == sorted(
        ["instance", "cell", "edge", "input", "output", *ENTRIES])
    assert sorted(path.name for path in folder.glob("*.sdf")) == ["three_state_design.sdf"]


def test_three_state_case_gate_notes_the_entries_opensta_has_no_arc_for(three_state_run):
    # OpenSTA 3.1 has no TE_B to Z arc that rises or falls, so it reads neither the 01 nor the 10 entry.
    summary = three_state_run["summary"]
    assert not gate.show(summary)
    assert summary["case"]["failures"] == []
    assert sorted(summary["files"]) == ["three_state_design.instance.sdf", "three_state_design.sdf"]
    for figures in summary["files"].values():
        assert figures["failures"] == [] and figures["misses"] == []
        assert figures["read_sdf"] == {"total": 6, "annotated": 6, "failures": []}
        assert figures["annotated"]["compared"] == 24
        assert figures["annotated"]["failures"] == []
        assert figures["annotated"]["notes"] == [unread(instance, entry) for instance in ("u0", "u1")
                                                 for entry in ("01", "10")]
    instance_figures = summary["files"]["three_state_design.instance.sdf"]
    assert instance_figures["compared"] == 16
    assert abs(instance_figures["worst"]["difference_ps"]) < 0.001


def test_three_state_liberty_is_its_generators_output(tmp_path):
    module_spec = importlib.util.spec_from_file_location("make_liberty", THREE_STATE.parent / "make_liberty.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    committed = (THREE_STATE / "case.lib").read_text()
    assert module.write(tmp_path / "case.lib").read_text() == committed
    assert committed.startswith("/* Generated by tests/cases/icarus_three_state/make_liberty.py ")


def test_three_state_gate_fails_without_its_liberty(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(THREE_STATE, case)
    (case / "case.lib").unlink()
    with pytest.raises(sdf.SdfError, match="case.lib is missing"):
        gate.three_state_gate(case, tmp_path / "out")
    # The model and SDF for Icarus are written before the Liberty is needed.
    assert (tmp_path / "out" / "three_state_design.sdf").is_file()


# ANNOTATED DELAYS

def annotated_inputs(three_state_run, name="three_state_design.instance.sdf"):
    folder = three_state_run["folder"] / "opensta"
    arcs = annotated.read_annotated((folder / "sta" / f"annotated.{name}.txt").read_text())
    _, iopaths = gate.read_sdf((folder / name).read_text())
    # Without the entries OpenSTA cannot read, so that each test sees its own failure only.
    for row in iopaths:
        for entry in ("01", "10"):
            row.pop(entry, None)
    return iopaths, arcs


def test_annotated_delays_pass_without_the_unread_entries(three_state_run):
    iopaths, arcs = annotated_inputs(three_state_run)
    assert len(arcs) == 24
    assert annotated.compare_annotated(iopaths, arcs, []) == {"compared": 24, "failures": [], "notes": []}


def test_a_driven_entry_opensta_has_an_arc_for_is_compared(three_state_run):
    iopaths, arcs = annotated_inputs(three_state_run)
    row = next(row for row in iopaths if row["instance"] == "u1" and "0z" in row)
    row["01"] = {"min": 0.5, "typ": 0.6, "max": 0.7}
    extra = [{**arc, "output_edge": "rise", "annotated": 0.7 if arc["min_max"] == "max" else 0.5}
             for arc in arcs if (arc["instance"], arc["input"], arc["output_edge"]) == ("u1", "TE_B", "z1")]
    result = annotated.compare_annotated(iopaths, arcs + extra, [])
    assert (result["compared"], result["failures"], result["notes"]) == (26, [], [])
    extra[0]["annotated"] += 0.01
    assert len(annotated.compare_annotated(iopaths, arcs + extra, [])["failures"]) == 1


def test_a_missing_entry_of_a_two_entry_path_still_fails(three_state_run):
    iopaths, arcs = annotated_inputs(three_state_run)
    arcs = [arc for arc in arcs if not (arc["instance"] == "u1" and arc["input"] == "A"
                                        and arc["output_edge"] == "rise")]
    result = annotated.compare_annotated(iopaths, arcs, [])
    assert result["notes"] == []
    assert [failure.split(":")[0] for failure in result["failures"]] == ["u1 A -> Z rise"]


@pytest.mark.parametrize("share, fails", [(-1.001, True), (-0.999, False), (0.999, False), (1.001, True)])
@pytest.mark.parametrize("entry, min_max", [("0z", "max"), ("z0", "min"), ("rise", "max")])
def test_an_annotated_delay_off_by_its_limit(three_state_run, entry, min_max, share, fails):
    iopaths, arcs = annotated_inputs(three_state_run)
    row = next(row for row in iopaths if row["instance"] == "u1" and entry in row)
    arc = next(arc for arc in arcs if (arc["instance"], arc["input"], arc["output_edge"], arc["min_max"]) ==
               ("u1", row["input"], entry, min_max))
    written = row[entry][min_max]
    arc["annotated"] = written + share * (1e-9 + written * 2.0 ** -22)
    result = annotated.compare_annotated(iopaths, arcs, [])
    assert result["compared"] == 24
    assert len(result["failures"]) == fails
    if fails:
        assert result["failures"][0].startswith(f"u1 {row['input']} -> Z {entry}: OpenSTA annotates ")


def test_an_arc_left_unannotated_fails(three_state_run):
    iopaths, arcs = annotated_inputs(three_state_run)
    arc = next(arc for arc in arcs if arc["output_edge"] == "z1" and arc["min_max"] == "min")
    arc["annotated"] = None
    result = annotated.compare_annotated(iopaths, arcs, [])
    assert result["failures"] == [f"{arc['instance']} TE_B -> Z z1: OpenSTA arc TE_B v -> Z Z1 (min) is not annotated"]


def test_an_arc_no_entry_stands_for_fails(three_state_run):
    iopaths, arcs = annotated_inputs(three_state_run)
    iopaths = [row for row in iopaths if not (row["instance"] == "u0" and row["input"] == "A")]
    result = annotated.compare_annotated(iopaths, arcs, [])
    assert len(result["failures"]) == 4
    assert all(failure.startswith("u0 A ") and "no written entry stands for it" in failure
               for failure in result["failures"])


def test_a_warning_and_an_empty_report_fail(three_state_run):
    iopaths, arcs = annotated_inputs(three_state_run)
    assert annotated.compare_annotated(iopaths, arcs, ["Warning: x"])["failures"] == ["OpenSTA Warning: x"]
    failures = annotated.compare_annotated(iopaths, [], [])["failures"]
    assert failures[-1] == "OpenSTA reports no arc" and len(failures) == 1 + 2 * 6


@pytest.mark.parametrize("old, new", [("Annotated value = 0.", "Annotated value = x0."),
                                      ("report min u1 case_ebufn_1 TE_B Z", "report typ u1 case_ebufn_1 TE_B Z"),
                                      ("instance u1 case_ebufn_1", "instance u1 other_cell"),
                                      ("done", "done\nmore")])
def test_a_garbled_annotated_report_fails(three_state_run, old, new):
    text = (three_state_run["folder"] / "opensta" / "sta" / "annotated.three_state_design.sdf.txt").read_text()
    assert old in text
    with pytest.raises(sdf.SdfError):
        annotated.read_annotated(text.replace(old, new, 1))


def test_three_state_entries_off_the_grid_come_from_their_own_state():
    cells = three_state_cells()
    reduced = cells["case_ebufn_1"]["reduced"]
    data, enable, disable = reduced["arcs"]
    # Off both the nominal and the LVF axes, with another slew on each pin. OpenSTA's load is the total
    # output net capacitance: 9.5 fF external plus Z's 3.2 fF on a rising table (01, 0z, z1) and 3.6 fF
    # on a falling one (10, 1z, z0).
    slews, loads = {"A": 0.064, "TE_B": 0.13}, {"u0": 0.0095}
    total = {"rise": 0.0127, "fall": 0.0131, "z1": 0.0127, "0z": 0.0127, "z0": 0.0131, "1z": 0.0131}
    timing = {("u0", arc["related_pin"], "Z", arc["timing_sense"], edge): {"slew": slews[arc["related_pin"]],
                                                                         "load": total[edge], "delay": 0.0}
              for arc, edges in ((data, ("rise", "fall")), (enable, ("z1", "z0")), (disable, ("0z", "1z")))
              for edge in edges}
    _, _, entries = sdf.instance_view({"u0": "case_ebufn_1"}, cells, timing)[0]
    path, triples = entries[1]
    assert path.three_state and list(triples) == ENTRIES

    def at(arc, quantity, pin):
        triple = sdf.triple_at(arc, quantity, slews[pin], loads["u0"])
        return {key: pytest.approx(value, abs=1e-12) for key, value in triple.items()}
    assert triples == {"01": at(data, "cell_rise", "A"), "10": at(data, "cell_fall", "A"),
                       "0z": at(alone(disable, 0), "cell_rise", "TE_B"), "z1": at(alone(enable, 1), "cell_rise", "TE_B"),
                       "1z": at(alone(disable, 1), "cell_fall", "TE_B"), "z0": at(alone(enable, 0), "cell_fall", "TE_B")}
    assert len({sdf.triple_text(value) for value in triples.values()}) == 6
    assert all(value["min"] < value["typ"] < value["max"] for value in triples.values())
    del timing["u0", "TE_B", "Z", "positive_unate", "1z"]
    with pytest.raises(sdf.SdfError, match=r"no input slew and load for u0 TE_B rise -> Z 1z \(positive_unate\)"):
        sdf.instance_view({"u0": "case_ebufn_1"}, cells, timing)


def test_a_three_state_iopath_written_with_two_values_fails():
    cells = three_state_cells()
    text = sdf.sdf_text("t", "p", sdf.design_view({"u0": "case_ebufn_1"}, cells))
    _, iopaths = gate.read_sdf(text)
    row = next(row for row in iopaths if row["input"] == "TE_B")
    for entry in ENTRIES:
        row.pop(entry)
    row.update(rise={"min": 0.1, "typ": 0.2, "max": 0.3}, fall={"min": 0.1, "typ": 0.2, "max": 0.3})
    summary = gate.compare_view(iopaths, {"u0": "case_ebufn_1"}, cells, 0.01)
    assert summary["failures"] == [f"u0 TE_B -> Z: written entries ['rise', 'fall'], the path has {ENTRIES}"]


def test_an_iopath_of_five_values_is_not_read():
    text = ('(DELAYFILE (SDFVERSION "3.0") (DESIGN "t") (TIMESCALE 1ns) (CELL (CELLTYPE "c") (INSTANCE u0) '
            '(DELAY (ABSOLUTE (IOPATH TE_B Z (0.1:0.2:0.3) (0.1:0.2:0.3) (0.1:0.2:0.3) (0.1:0.2:0.3) '
            '(0.1:0.2:0.3))))))')
    with pytest.raises(sdf.SdfError, match="only ABSOLUTE IOPATHs with a rise and a fall triple, or the six"):
        gate.read_sdf(text)
