import json
import shutil
from pathlib import Path

import pytest

from vaspread import spec
from vaspread.checks import dcalc, dcalc_compare
from vaspread.checks.consistency import read_liberty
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
