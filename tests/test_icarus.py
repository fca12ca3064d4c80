import json
import re
import shutil
from pathlib import Path

import pytest

from vaspread.checks import icarus
from vaspread.checks import sdf as sdf_gate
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


# THREE-STATE CASE

THREE_STATE = Path(__file__).resolve().parent / "cases" / "icarus_three_state" / "case"
ENTRIES = ("01", "10", "0z", "z1", "1z", "z0")


@pytest.fixture(scope="module")
def three_state(tmp_path_factory):
    """The three-state case's model, design.v and design-point SDF as the case command writes them."""
    folder = tmp_path_factory.mktemp("three_state_case")
    summary = sdf_gate.three_state_gate(THREE_STATE, folder)
    assert not sdf_gate.show(summary)
    return {"folder": folder, "model": folder / "case_ebufn_1.v", "sdf": folder / "three_state_design.sdf",
            "netlist": folder / "design.v"}


def moved(tmp_path, original, pattern, entry, picoseconds):
    """A copy of original with the typ value of one entry of the first line matching pattern moved."""
    lines = original.read_text().splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if re.search(pattern, line))
    values = re.findall(r"\d+\.\d+:\d+\.\d+:\d+\.\d+", lines[index])
    assert len(values) == 6 and len(set(values)) == 6
    low, typ, high = values[ENTRIES.index(entry)].split(":")
    lines[index] = lines[index].replace(values[ENTRIES.index(entry)],
                                        f"{low}:{float(typ) + picoseconds / 1000:.3f}:{high}", 1)
    copy = tmp_path / original.name
    copy.write_text("".join(lines))
    return copy


def test_three_state_case_applies_all_six_entries_at_each_corner(three_state, tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "FOLDER", tmp_path / "icarus")
    monkeypatch.setattr(icarus, "REPORT", tmp_path / "icarus.json")
    assert icarus.main(["--case", str(three_state["folder"]), "--three-state"]) == 0
    summary = json.loads((tmp_path / "icarus_three_state_case.json").read_text())
    assert summary["failures"] == []
    # A rise and fall, z1 and z0, 0z and 1z, 01 and 10, in the model and in each of two instances
    assert {name: [row["compared"] for row in corners.values()] for name, corners in summary["files"].items()} == \
        {"case_ebufn_1.v": [8] * 3, "three_state_design.sdf": [16] * 3}
    assert len(summary["three_state"]) == 9
    model = (three_state["model"]).read_text()
    written = re.search(r"\(TE_B => Z\) = \((.*)\);", model).group(1).split(", ")
    for row in summary["three_state"]:
        corner = icarus.CORNERS.index(row["where"].split(":")[0].split()[-1])
        assert row["delays_ps"] == {entry: [round(float(written[ENTRIES.index(entry)].split(":")[corner]) * 1000)]
                                    for entry in sorted(ENTRIES)}


def test_three_state_case_refuses_a_case_without_three_state_paths(tmp_path):
    summary = icarus.run_gate([NAND2], [], None, None, tmp_path, kind="three-state")
    assert summary["failures"] == ["the case holds no three-state path"]


@pytest.mark.parametrize("entry, picoseconds", [("01", 2), ("10", -2), ("0z", 2), ("z1", -2), ("1z", -2), ("z0", 2)])
def test_a_model_entry_moved_by_two_ps_fails(three_state, tmp_path, entry, picoseconds):
    copy = moved(tmp_path, three_state["model"], r"\(TE_B => Z\)", entry, picoseconds)
    summary = icarus.run_gate([copy], [], None, None, tmp_path / "run", reference={copy: three_state["model"]})
    assert len(summary["failures"]) == 1
    failure = summary["failures"][0]
    change = f"Z {entry} on the TE_B path (" if entry in ("01", "10") else f"Z {entry} ("
    assert failure.startswith("case_ebufn_1.v typ: m0 case_ebufn_1 ") and change in failure
    measured, given = map(int, re.search(r"measured (\d+) ps, case_ebufn_1.v line \d+ gives (\d+) ps",
                                         failure).groups())
    assert measured - given == picoseconds


@pytest.mark.parametrize("entry, picoseconds", [("01", -2), ("1z", 2)])
def test_an_sdf_entry_moved_by_two_ps_fails(three_state, tmp_path, entry, picoseconds):
    copy = moved(tmp_path, three_state["sdf"], r"IOPATH TE_B Z", entry, picoseconds)
    summary = icarus.run_gate([three_state["model"]], [copy], three_state["netlist"], "three_state_design",
                              tmp_path / "run", reference={copy: three_state["sdf"]})
    assert len(summary["failures"]) == 1
    failure = summary["failures"][0]
    assert failure.startswith("three_state_design.sdf typ: u0 case_ebufn_1 ") and f" Z {entry} " in failure
    measured, given = map(int, re.search(r"measured (\d+) ps, three_state_design.sdf line \d+ gives (\d+) ps",
                                         failure).groups())
    assert measured - given == picoseconds


def test_an_iopath_of_five_values_is_refused_before_vvp(three_state, tmp_path):
    original = three_state["sdf"].read_text()
    line = next(line for line in original.splitlines() if "IOPATH TE_B Z" in line)
    copy = tmp_path / "three_state_design.sdf"
    copy.write_text(original.replace(line, line.rsplit(" (", 1)[0] + ")", 1))
    with pytest.raises(IcarusError, match="5 delay values from TE_B to Z; Icarus reads 1, 2, 3, 6, 12"):
        icarus.run_gate([three_state["model"]], [copy], three_state["netlist"], "three_state_design", tmp_path)
    assert not list(tmp_path.rglob("*.vvp"))


def test_an_edge_qualified_three_state_iopath_fails_on_the_sdf_error(three_state, tmp_path):
    text = three_state["sdf"].read_text()
    line = next(line for line in text.splitlines() if "IOPATH TE_B Z" in line)
    values = re.findall(r"\([\d.:]+\)", line)
    edges = (f"    (IOPATH (posedge TE_B) Z {values[2]} {values[4]})\n"
             f"    (IOPATH (negedge TE_B) Z {values[3]} {values[5]})")
    copy = tmp_path / "three_state_design.sdf"
    copy.write_text(text.replace(line, edges, 1))
    summary = icarus.run_gate([three_state["model"]], [copy], three_state["netlist"], "three_state_design",
                              tmp_path / "run")
    assert summary["failures"][0] == ("three_state_design.sdf instance u0: 01 and 10 of TE_B to Z need a delay "
                                      "without an edge")
    for corner in icarus.CORNERS:
        told = [failure for failure in summary["failures"] if failure.startswith(f"three_state_design_sdf {corner}: ")]
        assert len(told) == 1 and "SDF ERROR: " in told[0]
        assert "Unable to match ModPath posedge TE_B -> Z in icarus_bench.dut.u0" in told[0]


@pytest.mark.parametrize("values, expected", [
    ("(0.1:0.2:0.3)", ["1"] * 6),
    ("(0.1:0.2:0.3) (0.4:0.5:0.6)", ["1", "4", "1", "1", "4", "4"]),
    ("(0.1:0.2:0.3) (0.4:0.5:0.6) (0.7:0.8:0.9)", ["1", "4", "7", "1", "7", "4"]),
    (" ".join(f"(0.{k}1:0.{k}2:0.{k}3)" for k in range(1, 7)), ["1", "2", "3", "4", "5", "6"]),
    (" ".join(f"(0.{k % 10}1:0.{k % 10}2:0.{k % 10}3)" for k in range(1, 13)), ["1", "2", "3", "4", "5", "6"]),
])
def test_iopath_values_expand_as_icarus_applies_them(tmp_path, values, expected):
    # The first digit of each min names the value an entry took, as the measured case shows Icarus taking it
    path = tmp_path / "expand.sdf"
    path.write_text(f'(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ns) (CELL (CELLTYPE "c") (INSTANCE u0) '
                    f"(DELAY (ABSOLUTE (IOPATH TE_B Z {values})))))")
    delay = icarus.read_sdf(path)["c", "u0"]["TE_B", "Z", ""]
    assert [str(round(delay.values[entry][0]))[0] for entry in ENTRIES] == expected


@pytest.mark.parametrize("count", [4, 5, 7, 11])
def test_a_count_icarus_stops_on_is_refused(tmp_path, count):
    path = tmp_path / "count.sdf"
    path.write_text(f'(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ns) (CELL (CELLTYPE "c") (INSTANCE u0) '
                    f"(DELAY (ABSOLUTE (IOPATH TE_B Z {' '.join(['(0.1:0.2:0.3)'] * count)})))))")
    with pytest.raises(IcarusError, match=f"{count} delay values"):
        icarus.read_sdf(path)
