import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent / "case"
GENERATED = "tests/cases/icarus_three_state/make_case.py, made-up numbers"
SLEWS = [0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5]
LOADS = [0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4]
SIGMA_SLEWS, SIGMA_LOADS = SLEWS[::2], LOADS[::2]

# Base delay in ps of each table. At the design point the 18 values of the six triples lie 3 ps or more apart.
BASES = {"A": {"cell_rise": 30, "cell_fall": 34},
         "enable": {"cell_rise": 37, "cell_fall": 40},
         "disable": {"cell_rise": 75, "cell_fall": 78}}


def delay(base, slew, load):
    return round(base / 1000 + 0.12 * slew + 1.6 * load + 0.5 * slew * load + 0.02 * math.sqrt(slew), 7)


def transition(slew, load, offset):
    return round(0.02 + offset + 0.25 * slew + 1.5 * load, 7)


def tables(function, slews, loads):
    return [[function(slew, load) for load in loads] for slew in slews]


def state(label, when, bases, transitions, extra):
    nominal, mean, sigma = {}, {}, {}
    for quantity, base in bases.items():
        nominal[quantity] = tables(lambda s, c: delay(base, s, c), SLEWS, LOADS)
        mean[quantity] = tables(lambda s, c: round(1.01 * delay(base, s, c), 7), SIGMA_SLEWS, SIGMA_LOADS)
        sigma[quantity] = tables(lambda s, c: round(0.04 * delay(base, s, c) + 0.0005, 7), SIGMA_SLEWS,
                                 SIGMA_LOADS)
    for quantity, offset in transitions.items():
        nominal[quantity] = tables(lambda s, c: transition(s, c, offset), SLEWS, LOADS)
        mean[quantity] = tables(lambda s, c: transition(s, c, offset), SIGMA_SLEWS, SIGMA_LOADS)
        sigma[quantity] = tables(lambda s, c: round(0.03 * transition(s, c, offset), 7), SIGMA_SLEWS, SIGMA_LOADS)
    pin, level = when.lstrip("!"), int(not when.startswith("!"))
    return {"label": label, "when": when, "sdf_cond": f"{pin} == 1'b{level}", "samples": 100,
            "nominal": nominal, "mean": mean, "sigma": sigma, **extra}


def arc(pin, sense, states, timing_type=None):
    found = {"related_pin": pin, "output": "Z", "timing_sense": sense, "index_1": SLEWS, "index_2": LOADS,
             "sigma_index_1": SIGMA_SLEWS, "sigma_index_2": SIGMA_LOADS, "states": states}
    if timing_type:
        found["timing_type"] = timing_type
    return found


def three_state_state(kind, level):
    # Liberty's rise is z to 1 and 0 to z, its fall z to 0 and 1 to z
    edge = "rise" if (kind == "enable") == bool(level) else "fall"
    quantity = f"cell_{edge}"
    transitions = {f"{edge}_transition": 0.001 * level if kind == "enable" else 0.004 + 0.001 * level}
    return state(str(level), "A" if level else "!A", {quantity: BASES[kind][quantity]}, transitions,
                 {"edges": [edge], "level": level})


def main():
    reduced = {
        "generated_by": GENERATED, "cell": "case_ebufn_1", "area": 12.0,
        "inputs": {"A": {"capacitance": 0.002, "fall_capacitance": 0.002, "rise_capacitance": 0.002},
                   "TE_B": {"capacitance": 0.0031, "fall_capacitance": 0.0031, "rise_capacitance": 0.0031}},
        "outputs": {"Z": {"function": "A", "three_state": "TE_B", "max_capacitance": 0.4, "capacitance": 0.0034,
                          "rise_capacitance": 0.0032, "fall_capacitance": 0.0036}},
        "pg_pins": {"VDD": "primary_power", "VSS": "primary_ground"},
        "arcs": [arc("A", "positive_unate", [state("0", "!TE_B", BASES["A"],
                                                   {"rise_transition": 0.0, "fall_transition": 0.002}, {})]),
                 arc("TE_B", "negative_unate", [three_state_state("enable", level) for level in (0, 1)],
                     "three_state_enable"),
                 arc("TE_B", "positive_unate", [three_state_state("disable", level) for level in (0, 1)],
                     "three_state_disable")],
    }
    nominal = {"generated_by": GENERATED, "cell": "case_ebufn_1",
               "sigma_axes": {"load": SIGMA_LOADS, "slew": SIGMA_SLEWS}}
    for folder, data in (("reduced", reduced), ("nominal", nominal)):
        path = HERE / folder / "case_ebufn_1.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
