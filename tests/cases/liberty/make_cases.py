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
]
AREAS = {"case_a21oi_1": 3.0, "case_inv_1": 1.5, "case_xor2_1": 4.25}


# SYNTHETIC TABLES

def nominal(t, k, slew, load, i, j):
    return 0.02 + 0.011 * t + 0.15 * slew + 2.1 * load + 0.003 * (k + 1) * math.sin(1.3 * i - 0.7 * j + k + 0.9 * t)


def mean(t, k, slew, load, i, j):
    return nominal(t, k, slew, load, i, j) + 0.002 * math.cos(0.9 * i + 1.1 * j + 2 * k + 1.7 * t)


def sigma(t, k, slew, load, i, j):
    return 0.0004 + 0.0001 * t + 0.0003 * (k + 1) + 0.0002 * slew + 0.004 * load * (1 + 0.1 * k) \
        + 0.00005 * ((i * 3 + j * 5 + k * 7) % 4)


def grid(function, t, k, index_1, index_2):
    return [[function(t, k, slew, load, i, j) for j, load in enumerate(index_2)]
            for i, slew in enumerate(index_1)]


def reduced(cell):
    arcs = []
    for number, arc in enumerate(cell.arcs()):
        stretch = 1 + 0.05 * number
        index_1 = [0.0186, 0.06, 0.17, 0.45, 1.2 * stretch]
        index_2 = [0.001, 0.006, 0.018, 0.045, 0.1, 0.21 * stretch]
        sigma_index_1 = [0.0186, 0.1, 0.35, 0.8, 1.2 * stretch]
        sigma_index_2 = [0.001, 0.01, 0.04, 0.1, 0.21 * stretch]
        states = []
        for k, state in enumerate(arc.states):
            states.append({
                "when": state.when,
                "sdf_cond": state.sdf_cond,
                "nominal": {table: grid(nominal, t, k, index_1, index_2) for t, table in enumerate(TABLES)},
                "mean": {table: grid(mean, t, k, sigma_index_1, sigma_index_2) for t, table in enumerate(TABLES)},
                "sigma": {table: grid(sigma, t, k, sigma_index_1, sigma_index_2) for t, table in enumerate(TABLES)},
                "samples": 100,
            })
        arcs.append({"output": arc.output, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                     "index_1": index_1, "index_2": index_2,
                     "sigma_index_1": sigma_index_1, "sigma_index_2": sigma_index_2, "states": states})
    inputs = {pin: {"capacitance": 0.0021 + 0.0001 * n, "rise_capacitance": 0.0022 + 0.0001 * n,
                    "fall_capacitance": 0.002 + 0.0001 * n} for n, pin in enumerate(cell.inputs)}
    outputs = {pin: {"function": function, "max_capacitance": 0.21} for pin, function in cell.outputs.items()}
    return {"generated_by": "tests/cases/liberty/make_cases.py, synthetic numbers",
            "cell": cell.name, "area": AREAS[cell.name], "pg_pins": cell.pg_pins,
            "inputs": inputs, "outputs": outputs, "arcs": arcs}


def texts():
    return {f"{cell.name}.json": json.dumps(reduced(cell), indent=1) + "\n" for cell in CELLS}


if __name__ == "__main__":
    for name, text in texts().items():
        (HERE / "reduced" / name).write_text(text)
