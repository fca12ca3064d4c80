import json
import re
import shutil
from pathlib import Path

import pytest

from vaspread.checks import icarus
from vaspread.checks.icarus import IcarusError

CASE = Path(__file__).resolve().parent / "cases" / "icarus"
NAND2, XNOR2, SDF = CASE / "sg13g2_nand2_1.v", CASE / "sg13g2_xnor2_1.v", CASE / "design.sdf"
A221OI = """`timescale 1ns/1ps
module aoi_like (A1, A2, B1, B2, C1, Y);
  input A1, A2, B1, B2, C1;
  output Y;
  assign Y = ~((A1 & A2) | (B1 & B2) | C1);
  specify
    (A1 => Y) = (0.031:0.035:0.041, 0.021:0.024:0.029);
    (A2 => Y) = (0.032:0.036:0.042, 0.022:0.025:0.030);
    (B1 => Y) = (0.033:0.037:0.043, 0.023:0.026:0.031);
    (B2 => Y) = (0.034:0.038:0.044, 0.024:0.027:0.032);
    (C1 => Y) = (0.035:0.039:0.045, 0.025:0.028:0.033);
  endspecify
endmodule
"""


@pytest.fixture(autouse=True)
def icarus_on_path():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"


def edited(tmp_path, original, old, new):
    text = original.read_text()
    assert old in text
    copy = tmp_path / original.name
    copy.write_text(text.replace(old, new))
    return copy


def test_non_unate_case_keeps_four_delays_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "FOLDER", tmp_path / "icarus")
    monkeypatch.setattr(icarus, "REPORT", tmp_path / "icarus.json")
    assert icarus.main(["--case", str(CASE)]) == 0
    summary = json.loads((tmp_path / "icarus_case.json").read_text())
    assert {name: [row["compared"] for row in corners.values()] for name, corners in summary["files"].items()} == \
        {"sg13g2_nand2_1.v": [4] * 3, "sg13g2_xnor2_1.v": [8] * 3, "design.sdf": [12] * 3}
    assert len(summary["non_unate"]) == 12
    for row in summary["non_unate"]:
        assert len({value for values in row["delays_ps"].values() for value in values}) == 4
    design = {row["where"]: row["delays_ps"] for row in summary["non_unate"]}["design.sdf typ: u1 A to Y"]
    assert design == {"A fall Y fall": [86], "A fall Y rise": [108], "A rise Y fall": [94], "A rise Y rise": [118]}


def test_typ_delay_off_by_one_ps_fails(tmp_path):
    copy = edited(tmp_path, NAND2, "(A => Y) = (0.021:0.025:0.031", "(A => Y) = (0.021:0.026:0.031")
    summary = icarus.run_gate([copy], [], None, None, tmp_path, reference={copy: NAND2})
    assert summary["failures"] == ["sg13g2_nand2_1.v typ: m0 sg13g2_nand2_1 A fall Y rise (B=1): measured 26 ps, "
                                   "sg13g2_nand2_1.v line 8 gives 25 ps"]


@pytest.mark.parametrize("original, old, new", [
    (NAND2, "(0.021:0.025:0.031, 0.017:0.019:0.024)", "(0.017:0.019:0.024, 0.021:0.025:0.031)"),
    (SDF, "(posedge A) Y (0.102:0.118:0.137) (0.081:0.094:0.109)", "(posedge A) Y (0.081:0.094:0.109) "
     "(0.102:0.118:0.137)"),
])
def test_swapped_rise_and_fall_fails(tmp_path, original, old, new):
    copy = edited(tmp_path, original, old, new)
    models = [copy if original == NAND2 else NAND2, XNOR2]
    summary = icarus.run_gate(models, [copy if original == SDF else SDF], CASE / "design.v", "icarus_case",
                              tmp_path, reference={copy: original})
    assert len(summary["failures"]) == 6
    assert all(" A " in failure and " measured " in failure for failure in summary["failures"])


def test_bench_line_not_understood_fails(tmp_path, monkeypatch):
    simulate = icarus.simulate
    monkeypatch.setattr(icarus, "simulate", lambda *given: simulate(*given).replace("DONE 2\n", "DONE 2\nDONE\n"))
    summary = icarus.run_gate([NAND2], [], None, None, tmp_path)
    assert summary["failures"] == [f"models {corner}: bench output line 11 not understood: 'DONE'"
                                   for corner in icarus.CORNERS]


def test_every_arc_of_nand2_and_a221oi_like_is_sensitised(tmp_path):
    aoi = tmp_path / "aoi_like.v"
    aoi.write_text(A221OI)
    model = icarus.read_model(aoi)
    probes = icarus.probes_of(model, "aoi_like.v", "m0", model.paths, "aoi_like.v")
    states = {pin: sum(probe.pin == pin for probe in probes) for pin in model.inputs}
    assert states == {"A1": 6, "A2": 6, "B1": 6, "B2": 6, "C1": 18}
    summary = icarus.run_gate([NAND2, aoi], [], None, None, tmp_path)
    assert summary["failures"] == []
    assert [row["compared"] for corners in summary["files"].values() for row in corners.values()] == [4] * 3 + [42] * 3


@pytest.mark.parametrize("original, old, new, message", [
    (NAND2, "  input B;", "  input B;\n  specparam t = 1;", "sg13g2_nand2_1.v line 5: line not understood"),
    (NAND2, "~(A & B)", "~(A & 1'b1)", "line 6: line not understood"),
    (NAND2, "~(A & B)", "~(A | B)", "not the catalog's"),
    (SDF, "(IOPATH A Y (0.061:0.072:0.085) (0.047:0.056:0.066))",
     "(COND B (IOPATH A Y (0.061:0.072:0.085) (0.047:0.056:0.066)))", "design.sdf line 13: (COND B"),
    (SDF, "(TIMESCALE 1ns)", "(TIMESCALE 1ps)", "design.sdf line 7: (TIMESCALE 1ps) is not understood"),
    (SDF, "(0.064:0.075:0.089)", "(0.075)", "design.sdf line 14: (IOPATH B Y (0.075)"),
])
def test_strict_parsers_fail_on_a_line_they_do_not_read(tmp_path, original, old, new, message):
    copy = edited(tmp_path, original, old, new)
    with pytest.raises(IcarusError, match=re.escape(message)):
        icarus.read_model(copy) if original == NAND2 else icarus.read_sdf(copy)
