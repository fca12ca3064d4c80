import json
import re
import shutil
from pathlib import Path

import pytest

from vaspread import liberty, sdf, spec
from vaspread.checks import dcalc, dcalc_compare, dcalc_read
from vaspread.checks.libertyread import arc_label, read_liberty
from vaspread.checks.path_sta import read_netlist
from vaspread.spec import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "dcalc"
LIBERTY = ROOT / "lib" / "vaspread_typ_1p20V_25C.lib"
CAPTURE = (CASES / "nand4.txt").read_text()


def first_line(start):
    return next(line for line in CAPTURE.splitlines() if line.startswith(start))


# PARSER

def test_capture_parses_and_agrees():
    result = dcalc.parse_result(CAPTURE)
    assert len(result.reports) == 32
    comparison = dcalc.compare(result, read_liberty(LIBERTY), spec.load()["bounds"]["interpolation_ps"])
    assert comparison.failures == [] and comparison.misses == []
    assert all(comparison.count[quantity] > 0 for quantity in dcalc.QUANTITIES)


@pytest.mark.parametrize("start", ["Delay = ", "0.215957001 | "])
def test_truncated_line_fails(start):
    line = first_line(start)
    with pytest.raises(dcalc.DcalcError, match="decimals"):
        dcalc.parse_result(CAPTURE.replace(line, line[:-3], 1))


@pytest.mark.parametrize("start, unit", [(" time ", " time 1xs"), ("Delay = ", None)])
def test_unknown_unit_fails(start, unit):
    line = first_line(start)
    with pytest.raises(dcalc.DcalcError, match="unknown unit"):
        dcalc.parse_result(CAPTURE.replace(line, unit or f"{line} xs", 1))


# COMPARISON

@pytest.mark.parametrize("share, misses", [(-1.001, 1), (-0.999, 0), (0.999, 0), (1.001, 1)])
def test_bound_in_each_direction(share, misses):
    bound_ps = spec.load()["bounds"]["interpolation_ps"]
    cells = read_liberty(LIBERTY)
    result = dcalc.parse_result(CAPTURE)
    report = next(report for report in result.reports if report.mode == "scalar")
    result.reports = [report]
    arc = report.blocks[0].arcs[0]
    table = arc.tables["Delay"]
    group, = cells[report.cell][f"{report.from_pin}_{report.to_pin}_neg"]
    ours = dcalc_compare.interpolated(group["nominal"][f"cell_{arc.output_edge}"], table, result.units)
    table.value = ours + share * bound_ps * 1e-12
    comparison = dcalc.compare(result, cells, bound_ps)
    assert comparison.failures == []
    assert len(comparison.misses) == misses


# AGAINST OPENSTA

def test_two_cell_library_on_path_netlist(tmp_path):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    netlist = ROOT / "tests" / "cases" / "path" / "path.v"
    top, _ = read_netlist(netlist)
    report = tmp_path / "dcalc.json"
    assert dcalc.main([str(LIBERTY), str(netlist), top, "--folder", str(tmp_path / "sta"),
                       "--report", str(report)]) == 0
    summary = json.loads(report.read_text())
    assert summary["instances"] == 4
    assert all(summary["count"][quantity] > 0 for quantity in dcalc.QUANTITIES)
    assert summary["misses"] == [] and summary["failures"] == [] and summary["ambiguous"] == {}


# THREE-STATE AND NON_UNATE ARCS

THREE_STATE = ROOT / "tests" / "cases" / "icarus_three_state" / "case"
NON_UNATE = ROOT / "tests" / "cases" / "sdf"


def sdf_reports(text):
    """The reports of sta/sdf.tcl's timing mode, read by the dcalc reader."""
    reader = dcalc_read.Reader(text)
    reader.digits = int(reader.expect(r"digits (\d+)", "digits", skip_blank=False).group(1))
    reader.expect(r"units begin", "units begin")
    while reader.peek(skip_blank=True) != "units end":
        quantity, unit = reader.expect(r"(\w+) (\S+)", "unit").groups()
        reader.units[quantity] = dcalc_read.unit_scale(quantity, unit)
    reader.next("units end", skip_blank=True)
    reports = []
    while (line := reader.next("a report or done", skip_blank=True)) != "done":
        words = line.split()
        if words[0] == "report":
            reports.append(dcalc_read.Report("scalar", "sdf", *words[1:]))
            dcalc_read.read_report(reader, reports[-1])
        elif words[0] != "instance":
            reader.fail("line is not understood")
    return reader, reports


@pytest.fixture(scope="module")
def three_state_timing(tmp_path_factory):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    text, warnings = sdf.run_sta("timing", THREE_STATE / "case.lib", THREE_STATE / "design.v", "three_state_design",
                                 tmp_path_factory.mktemp("three_state"))
    assert warnings == []
    return text


def three_state_comparison(text, bound_ps=None):
    reader, reports = sdf_reports(text)
    comparison = dcalc_compare.Comparison(bound_ps or spec.load()["bounds"]["interpolation_ps"], reader.units,
                                          reader.digits, "vaspread_case_three_state")
    cells = read_liberty(THREE_STATE / "case.lib")
    for report in reports:
        comparison.report(cells, report)
    return reports, comparison


def test_three_state_edges_read_as_their_liberty_tables(three_state_timing):
    reports, comparison = three_state_comparison(three_state_timing)
    edges = {(report.instance, block.role, arc.input_edge, arc.output_edge, arc.table_edge)
             for report in reports if report.from_pin == "TE_B" for block in report.blocks for arc in block.arcs}
    assert edges == {(instance, role, input_edge, output_edge, table_edge) for instance in ("u0", "u1")
                     for role, input_edge, output_edge, table_edge in (
                         ("tristate disable", "rise", "0z", "rise"), ("tristate disable", "rise", "1z", "fall"),
                         ("tristate enable", "fall", "z1", "rise"), ("tristate enable", "fall", "z0", "fall"))}
    assert comparison.failures == [] and comparison.misses == [] and comparison.ambiguous == {}
    assert comparison.count["delay"] == comparison.count["transition"] == 12
    assert comparison.told_apart["by when"] == {"case_ebufn_1 A -> Z positive_unate when default",
                                                "case_ebufn_1 TE_B -> Z tristate enable",
                                                "case_ebufn_1 TE_B -> Z tristate disable"}


def test_three_state_edges_on_the_other_side_fail(three_state_timing, monkeypatch):
    # 0 to Z and 1 to Z read from the wrong table must not pass.
    monkeypatch.setitem(dcalc_read.TABLE_EDGES, "0z", "fall")
    monkeypatch.setitem(dcalc_read.TABLE_EDGES, "1z", "rise")
    _, comparison = three_state_comparison(three_state_timing)
    found = [re.search(r"\) TE_B rise -> Z (\w+) when default: (\w+) corners printed by OpenSTA are not the "
                       r"Liberty's", failure) for failure in comparison.failures]
    assert all(found)
    assert sorted(match.groups() for match in found) == sorted(
        2 * [("0z", "cell_fall"), ("0z", "fall_transition"), ("1z", "cell_rise"), ("1z", "rise_transition")])


@pytest.mark.parametrize("share, misses", [(-1.001, 1), (-0.999, 0), (0.999, 0), (1.001, 1)])
@pytest.mark.parametrize("output_edge, group", [("0z", "TE_B_Z_disable"), ("z0", "TE_B_Z_enable")])
def test_three_state_bound_in_each_direction(three_state_timing, output_edge, group, share, misses):
    bound_ps = spec.load()["bounds"]["interpolation_ps"]
    reader, reports = sdf_reports(three_state_timing)
    report = next(report for report in reports if report.instance == "u0" and report.from_pin == "TE_B")
    arc = next(arc for block in report.blocks for arc in block.arcs if arc.output_edge == output_edge)
    table = arc.tables["Delay"]
    liberty_group, = read_liberty(THREE_STATE / "case.lib")["case_ebufn_1"][group]
    ours = dcalc_compare.interpolated(liberty_group["nominal"][f"cell_{arc.table_edge}"], table, reader.units)
    table.value = ours + share * bound_ps * 1e-12
    comparison = dcalc_compare.Comparison(bound_ps, reader.units, reader.digits, None)
    comparison.report(read_liberty(THREE_STATE / "case.lib"), report)
    assert comparison.failures == []
    assert len(comparison.misses) == misses


@pytest.mark.parametrize("old, new", [("TE_B ^ -> Z 0Z", "TE_B ^ -> Z 0X"), ("TE_B ^ -> Z 0Z", "TE_B ^ -> Z ^"),
                                      ("A ^ -> Z ^", "A ^ -> Z Z1"), ("TE_B v -> Z Z0", "TE_B v -> Z z0")])
def test_an_unknown_or_misplaced_edge_fails(three_state_timing, old, new):
    assert old in three_state_timing
    with pytest.raises(dcalc.DcalcError):
        sdf_reports(three_state_timing.replace(old, new, 1))


def test_an_unknown_arc_type_fails(three_state_timing):
    with pytest.raises(dcalc.DcalcError, match="output edge Z1 does not belong to a tristate maybe arc"):
        sdf_reports(three_state_timing.replace("tristate enable", "tristate maybe"))
    _, comparison = three_state_comparison(three_state_timing.replace("combinational", "Reg Clk to Q"))
    assert sorted(failure.split(": ", 1)[1] for failure in comparison.failures) == [
        "OpenSTA arc type 'Reg Clk to Q' is none we compare"] * 2 + [
        "OpenSTA's 1 arc sets are not the 1 timing groups of the Liberty one for one"] * 2


@pytest.fixture(scope="module")
def non_unate_liberty(tmp_path_factory):
    header = json.loads((ROOT / "tests" / "cases" / "liberty" / "header.json").read_text())
    return liberty.write(header, liberty.load_reduced(NON_UNATE / "reduced"),
                         tmp_path_factory.mktemp("non_unate") / "case.lib", "vaspread_case_sdf")


def test_non_unate_default_group_is_compared(non_unate_liberty, tmp_path):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    summary = dcalc.run_gate(non_unate_liberty, NON_UNATE / "design.v", "case_design", tmp_path)
    assert summary["failures"] == [] and summary["misses"] == [] and summary["ambiguous"] == {}
    assert {key for key in summary["told_apart"]["by when"] if "non_unate" in key} == {
        "case_xnor2_1 A -> Y non_unate when default", "case_xnor2_1 B -> Y non_unate when default"}
    assert summary["count"]["delay"] == 512


def test_non_unate_group_left_out_of_the_pin_pair_fails(non_unate_liberty, tmp_path, monkeypatch):
    def unate_only(cells, report):
        return [group for sense in ("positive_unate", "negative_unate")
                for group in cells[report.cell].get(arc_label(report.to_pin, report.from_pin, sense), [])]

    monkeypatch.setattr(dcalc_compare, "pin_pair_groups", unate_only)
    summary = dcalc.run_gate(non_unate_liberty, NON_UNATE / "design.v", "case_design", tmp_path)
    assert len(summary["failures"]) == summary["reports"] == 64
    assert all("arc sets are not the 2 timing groups of the Liberty one for one" in failure
               for failure in summary["failures"])


def test_a_liberty_without_the_non_unate_group_fails(non_unate_liberty, tmp_path, monkeypatch):
    cells = read_liberty(non_unate_liberty)
    del cells["case_xnor2_1"]["A_Y_non"]
    monkeypatch.setattr(dcalc, "read_liberty", lambda path: cells)
    summary = dcalc.run_gate(non_unate_liberty, NON_UNATE / "design.v", "case_design", tmp_path)
    failures = summary["failures"]
    assert failures and all(" A -> Y: no Liberty timing group is non_unate combinational with when default"
                            in failure for failure in failures)
    assert len(failures) == 32


# THREE-STATE OUTPUTS

THREE_STATE = Path(__file__).resolve().parent / "cases" / "icarus_three_state" / "case"


def test_the_gate_compares_the_enable_and_disable_arcs_of_a_three_state_output(tmp_path):
    summary = dcalc.run_gate(THREE_STATE / "case.lib", THREE_STATE / "design.v", "three_state_design", tmp_path)
    assert summary["failures"] == [] and summary["misses"] == [] and summary["warnings"] == []
    text = (tmp_path / "sta.txt").read_text()
    for edge in ("0Z", "1Z", "Z0", "Z1"):
        assert f"-> Z {edge}" in text, edge


def test_a_script_that_lists_outputs_only_misses_the_three_state_cell(tmp_path, monkeypatch):
    script = (ROOT / "sta" / "dcalc.tcl").read_text()
    assert script.count("{output tristate}") == 1
    (tmp_path / "sta").mkdir()
    for path in (ROOT / "sta").glob("*.tcl"):
        (tmp_path / "sta" / path.name).write_text(path.read_text())
    (tmp_path / "sta" / "dcalc.tcl").write_text(script.replace("{output tristate}", "output"))
    monkeypatch.setattr(dcalc, "TCL", tmp_path / "sta" / "dcalc.tcl")
    # The case holds three-state cells only, so the result has no report at all and cannot be read.
    with pytest.raises(dcalc.DcalcError, match="same pins in every mode"):
        dcalc.run_gate(THREE_STATE / "case.lib", THREE_STATE / "design.v", "three_state_design", tmp_path / "run")


def test_a_cell_with_no_report_fails():
    reports = [dcalc_read.Report("normal", "interior", "max", "u0", "case_inv_1", "A", "Y")]
    assert dcalc.unreported({"case_inv_1"}, reports) == []
    assert dcalc.unreported({"case_inv_1", "case_ebufn_1"}, reports) == \
        ["case_ebufn_1 is instantiated, but OpenSTA reports none of its arcs"]
    assert dcalc.unreported({"case_inv_1"}, []) == ["case_inv_1 is instantiated, but OpenSTA reports none of its arcs"]
