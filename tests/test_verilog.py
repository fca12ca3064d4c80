import copy
import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vaspread import logic, sdf, shared
from vaspread.stages import verilog
from vaspread.triples import triple

CASE = Path(__file__).resolve().parent / "cases" / "sdf"
REDUCED = json.loads((CASE / "reduced" / "case_xnor2_1.json").read_text())
NOMINAL = json.loads((CASE / "nominal" / "case_xnor2_1.json").read_text())
DESIGN = sdf.design_point(NOMINAL)


def as_cell(name, function, senses):
    """The case's tables under a catalog cell's name: arc k of the case serves the k-th of senses."""
    reduced = copy.deepcopy(REDUCED)
    reduced["cell"] = name
    reduced["outputs"] = {"Y": {"function": function, "max_capacitance": 0.4}}
    reduced["arcs"] = [dict(arc, related_pin=pin, timing_sense=sense)
                       for arc, (pin, sense) in zip(REDUCED["arcs"], senses)]
    return reduced


def put(context, reduced, left_out=None):
    shared.write_json(shared.BUILD / "reduced" / f"{reduced['cell']}.json", reduced)
    shared.write_json(shared.BUILD / "nominal" / f"{reduced['cell']}.json", NOMINAL)
    shared.write_json(shared.BUILD / "figures" / f"{reduced['cell']}.json", {"left_out": left_out or {}})


def triples(arc):
    return ", ".join(sdf.triple_text(triple(arc, quantity, *DESIGN)) for quantity in ("cell_rise", "cell_fall"))


# FUNCTION

@pytest.mark.parametrize("function, expected", [
    ("!(A&B&C&D)", "~(A & B & C & D)"),
    ("!((A1&A2)|(B1&B2)|C1)", "~((A1 & A2) | (B1 & B2) | C1)"),
    ("!(A^B)", "~(A ^ B)"),
    ("A", "A"),
    ("A' + B*C", "~A | (B & C)"),
])
def test_function_in_verilog_operators(function, expected):
    assert sdf.expression(logic.Parser(function).parse()) == expected


def test_every_catalog_function_keeps_its_truth_table():
    # Python's ~ & ^ | bind as Verilog's do; & 1 keeps the one bit.
    for name in logic.load_catalog()["cell"]:
        cell = logic.cell(name)
        for output, function in cell.outputs.items():
            tree = logic.Parser(function).parse()
            text = sdf.expression(tree)
            for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
                values = dict(zip(cell.inputs, levels))
                assert eval(text, {}, dict(values)) & 1 == int(logic.evaluate(tree, values)), (name, levels)


# STAGE

def test_a_unate_cell_gets_one_path_per_input(fresh_flow):
    reduced = as_cell("sg13g2_nand2_1", "!(A&B)", [("A", "negative_unate"), ("B", "negative_unate")])
    put(fresh_flow, reduced)
    text = verilog.run(fresh_flow, "sg13g2_nand2_1").read_text()
    assert text.splitlines()[2] == "`timescale 1ns/1ps"
    assert "module sg13g2_nand2_1 (Y, A, B);" in text and "  assign Y = ~(A & B);" in text
    paths = re.findall(r"^    (.*);$", text.split("specify")[1], re.M)
    assert paths == [f"(A => Y) = ({triples(reduced['arcs'][0])})", f"(B => Y) = ({triples(reduced['arcs'][1])})"]


def test_a_non_unate_input_gets_edge_paths_with_four_triples(fresh_flow):
    reduced = as_cell("sg13g2_xnor2_1", "!(A^B)", [(arc["related_pin"], arc["timing_sense"])
                                                   for arc in REDUCED["arcs"]])
    put(fresh_flow, reduced)
    text = verilog.run(fresh_flow, "sg13g2_xnor2_1").read_text()
    positive, negative = reduced["arcs"][0], reduced["arcs"][1]
    rise = {arc["timing_sense"]: sdf.triple_text(triple(arc, "cell_rise", *DESIGN)) for arc in (positive, negative)}
    fall = {arc["timing_sense"]: sdf.triple_text(triple(arc, "cell_fall", *DESIGN)) for arc in (positive, negative)}
    assert f"(posedge A => (Y : A)) = ({rise['positive_unate']}, {fall['negative_unate']});" in text
    assert f"(negedge A => (Y : A)) = ({rise['negative_unate']}, {fall['positive_unate']});" in text
    assert len({*rise.values(), *fall.values()}) == 4
    assert "(A => Y)" not in text and "(B => Y)" not in text


def test_an_arc_left_out_fails(fresh_flow):
    reduced = as_cell("sg13g2_xnor2_1", "!(A^B)", [(arc["related_pin"], arc["timing_sense"])
                                                   for arc in REDUCED["arcs"]])
    del reduced["arcs"][1]
    put(fresh_flow, reduced)
    with pytest.raises(shared.FlowError, match="A_Y_neg is not in the reduced results"):
        verilog.run(fresh_flow, "sg13g2_xnor2_1")


def test_a_cell_with_an_arc_left_out_of_the_liberty_gets_no_model(fresh_flow):
    reduced = as_cell("sg13g2_xnor2_1", "!(A^B)", [(arc["related_pin"], arc["timing_sense"])
                                                   for arc in REDUCED["arcs"]])
    put(fresh_flow, reduced)
    path = verilog.run(fresh_flow, "sg13g2_xnor2_1")
    assert path.is_file()
    del reduced["arcs"][1]
    put(fresh_flow, reduced, {"A_Y_neg": "unseen point missed"})
    assert verilog.run(fresh_flow, "sg13g2_xnor2_1") is None
    assert not path.exists()
    assert verilog.left_out("sg13g2_xnor2_1") == "arcs left out of the Liberty: A_Y_neg"


def test_a_function_other_than_the_catalog_fails(fresh_flow):
    put(fresh_flow, as_cell("sg13g2_nand2_1", "!(A|B)", [("A", "negative_unate"), ("B", "negative_unate")]))
    with pytest.raises(shared.FlowError, match="catalog"):
        verilog.run(fresh_flow, "sg13g2_nand2_1")


# THREE-STATE OUTPUT

THREE_STATE = json.loads((CASE.parent / "icarus_three_state" / "case" / "reduced" / "case_ebufn_1.json").read_text())


def as_ebufn(order=(0, 1)):
    """The three-state case under sg13g2_ebufn_4, the states of each three-state arc in the given order."""
    reduced = copy.deepcopy(THREE_STATE)
    reduced["cell"] = "sg13g2_ebufn_4"
    for arc in reduced["arcs"][1:]:
        arc["states"] = [arc["states"][k] for k in order]
    return reduced


def single(arc, level, quantity):
    """The triple of one state taken alone, as a one-state combinational arc gives it."""
    state = next(state for state in arc["states"] if state["level"] == level)
    plain = {key: value for key, value in arc.items() if key != "timing_type"}
    return sdf.triple_text(triple({**plain, "states": [state]}, quantity, *DESIGN))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_three_state_output_gets_six_triples_in_verilog_order(fresh_flow, order):
    reduced = as_ebufn(order)
    put(fresh_flow, reduced)
    text = verilog.run(fresh_flow, "sg13g2_ebufn_4").read_text()
    data, enable, disable = (next(arc for arc in reduced["arcs"] if arc.get("timing_type", "combinational") == kind)
                             for kind in ("combinational", "three_state_enable", "three_state_disable"))
    six = [sdf.triple_text(triple(data, "cell_rise", *DESIGN)), sdf.triple_text(triple(data, "cell_fall", *DESIGN)),
           single(disable, 0, "cell_rise"), single(enable, 1, "cell_rise"),
           single(disable, 1, "cell_fall"), single(enable, 0, "cell_fall")]
    assert len(set(six)) == 6
    assert "  assign Z = TE_B ? 1'bz : A;" in text
    paths = re.findall(r"^    (.*);$", text.split("specify")[1], re.M)
    assert paths == [f"(A => Z) = ({six[0]}, {six[1]})", f"(TE_B => Z) = ({', '.join(six)})"]


@pytest.mark.parametrize("kind, level, message", [
    ("three_state_enable", 1, "TE_B to Z three_state_enable cell_rise: 0 states of edge rise"),
    ("three_state_disable", 1, "TE_B to Z three_state_disable cell_fall: 0 states of edge fall"),
])
def test_a_three_state_arc_without_a_state_of_an_edge_fails(fresh_flow, kind, level, message):
    reduced = as_ebufn()
    arc = next(arc for arc in reduced["arcs"] if arc.get("timing_type") == kind)
    arc["states"] = [state for state in arc["states"] if state["level"] != level]
    put(fresh_flow, reduced)
    with pytest.raises(shared.FlowError, match=re.escape(message)):
        verilog.run(fresh_flow, "sg13g2_ebufn_4")


def test_a_three_state_arc_left_out_fails(fresh_flow):
    reduced = as_ebufn()
    reduced["arcs"] = [arc for arc in reduced["arcs"] if arc.get("timing_type") != "three_state_disable"]
    put(fresh_flow, reduced)
    with pytest.raises(shared.FlowError, match="TE_B_Z_disable is not in the reduced results"):
        verilog.run(fresh_flow, "sg13g2_ebufn_4")


def test_a_three_state_condition_other_than_the_catalog_fails(fresh_flow):
    reduced = as_ebufn()
    del reduced["outputs"]["Z"]["three_state"]
    put(fresh_flow, reduced)
    with pytest.raises(shared.FlowError, match="three-state conditions {}, the catalog {'Z': 'TE_B'}"):
        verilog.run(fresh_flow, "sg13g2_ebufn_4")


# ICARUS

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not on PATH")
def test_icarus_takes_each_edge_path_delay(tmp_path):
    model = tmp_path / "case_xnor2_1.v"
    model.write_text(sdf.model(REDUCED, DESIGN, {"Y": "!(A^B)"}))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg a = 0, b = 1;
  wire y;
  case_xnor2_1 dut (.A(a), .B(b), .Y(y));
  initial begin
    #5 a = 1;
    #5 a = 0;
    #5 b = 0;
    #5 a = 1;
    #5 a = 0;
    #5 $finish;
  end
  always @(y) if ($realtime > 1) $display("%0d %b", $realtime * 1000, y);
endmodule
""")
    run = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    output = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True).stdout
    typ = {(edge, pin): [text.split(":")[1] for text in (rise, fall)]
           for edge, pin, _, _, rise, fall in re.findall(
               r"\((posedge|negedge) (\w+) => \((\w+) : (\w+)\)\) = \(([\d.:]+), ([\d.:]+)\);", model.read_text())}
    expected = [(5, typ["posedge", "A"][0], 1), (10, typ["negedge", "A"][1], 0), (15, typ["negedge", "B"][0], 1),
                (20, typ["posedge", "A"][1], 0), (25, typ["negedge", "A"][0], 1)]
    lines = [line for line in output.splitlines() if re.fullmatch(r"\d+ [01]", line)]
    assert lines == [f"{round((start + float(delay)) * 1000)} {level}" for start, delay, level in expected]
