import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from vaspread.logic import Cell  # noqa: E402

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
CELLS = [
    Cell("case_a21oi_1", ["A1", "A2", "B1"], {"Y": "!((A1&A2)|B1)"},
         {"VDD": "primary_power", "VSS": "primary_ground"}),
    Cell("case_inv_1", ["A"], {"Y": "!A"}, {"VDD": "primary_power", "VSS": "primary_ground"}),
    Cell("case_xor2_1", ["A", "B"], {"X": "A^B"}, {"VPWR": "primary_power", "VGND": "primary_ground"}),
    Cell("case_xnor2_1", ["A", "B"], {"Y": "!(A^B)"}, {"VDD": "primary_power", "VSS": "primary_ground"}),
    Cell("case_ebufn_4", ["A", "TE_B"], {"Z": "A"}, {"VDD": "primary_power", "VSS": "primary_ground"},
         {"Z": "TE_B"}),
]
AREAS = {"case_a21oi_1": 3.0, "case_inv_1": 1.5, "case_xor2_1": 4.25, "case_xnor2_1": 4.5, "case_ebufn_4": 6.75}
OFF_CAPACITANCE = {"capacitance": 0.0117, "rise_capacitance": 0.0089, "fall_capacitance": 0.0143}


# SYNTHETIC TABLES

def nominal(t, k, slew, load, i, j):
    return 0.02 + 0.011 * t + 0.15 * slew + 2.1 * load + 0.003 * (k + 1) * math.sin(1.3 * i - 0.7 * j + k + 0.9 * t)


def mean(t, k, slew, load, i, j):
    return nominal(t, k, slew, load, i, j) + 0.002 * math.cos(0.9 * i + 1.1 * j + 2 * k + 1.7 * t)


def sigma(t, k, slew, load, i, j):
    return 0.0004 + 0.0001 * t + 0.0003 * (k + 1) + 0.0002 * slew + 0.004 * load * (1 + 0.1 * k) \
        + 0.00005 * ((i * 3 + j * 5 + k * 7) % 4) + 0.000006 * math.sin(2.3 * i + 1.9 * j + 1.1 * k + 0.7 * t)


def grid(function, t, k, index_1, index_2):
    return [[function(t, k, slew, load, i, j) for j, load in enumerate(index_2)]
            for i, slew in enumerate(index_1)]


def reduced(cell):
    # The arcs of one related pin and output share their axes, which the non_unate group needs.
    # Every state of the cell has its own number, so that no two states get the same tables.
    arcs, pairs, first = [], [], 0
    for arc in cell.arcs():
        pair = (arc.output, arc.related_pin)
        if pair not in pairs:
            pairs.append(pair)
        stretch = 1 + 0.05 * pairs.index(pair)
        index_1 = [0.0186, 0.06, 0.17, 0.45, 1.2 * stretch]
        index_2 = [0.001, 0.006, 0.018, 0.045, 0.1, 0.21 * stretch]
        sigma_index_1 = [0.0186, 0.1, 0.35, 0.8, 1.2 * stretch]
        sigma_index_2 = [0.001, 0.01, 0.04, 0.1, 0.21 * stretch]
        states = []
        for k, state in enumerate(arc.states, first):
            edges = arc.output_edges(state)
            # A three-state state holds its edge's delay and transition only.
            held = [(t, table) for t, table in enumerate(TABLES) if any(edge in table for edge in edges)]
            entry = {"when": state.when, "sdf_cond": state.sdf_cond}
            if arc.timing_type != "combinational":
                entry |= {"edges": list(edges), "level": arc.levels[state.label]}
            states.append(entry | {
                "nominal": {table: grid(nominal, t, k, index_1, index_2) for t, table in held},
                "mean": {table: grid(mean, t, k, sigma_index_1, sigma_index_2) for t, table in held},
                "sigma": {table: grid(sigma, t, k, sigma_index_1, sigma_index_2) for t, table in held},
                "samples": 100,
            })
        first += len(arc.states)
        entry = {"output": arc.output, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense}
        if arc.timing_type != "combinational":
            entry["timing_type"] = arc.timing_type
        arcs.append(entry | {"index_1": index_1, "index_2": index_2,
                             "sigma_index_1": sigma_index_1, "sigma_index_2": sigma_index_2, "states": states})
    inputs = {pin: {"capacitance": 0.0021 + 0.0001 * n, "rise_capacitance": 0.0022 + 0.0001 * n,
                    "fall_capacitance": 0.002 + 0.0001 * n} for n, pin in enumerate(cell.inputs)}
    outputs = {pin: {"function": function, "max_capacitance": 0.21} for pin, function in cell.outputs.items()}
    for pin, condition in cell.three_state.items():
        outputs[pin] |= {"three_state": condition, **OFF_CAPACITANCE}
    return {"generated_by": "tests/cases/liberty/make_cases.py, synthetic numbers",
            "cell": cell.name, "area": AREAS[cell.name], "pg_pins": cell.pg_pins,
            "inputs": inputs, "outputs": outputs, "arcs": arcs}


def texts():
    return {f"{cell.name}.json": json.dumps(reduced(cell), indent=1) + "\n" for cell in CELLS}


if __name__ == "__main__":
    for name, text in texts().items():
        (HERE / "reduced" / name).write_text(text)
