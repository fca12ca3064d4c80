import json
import math
import re
from pathlib import Path

from .kit import HEADER_KEYS
from .stats import early_late

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
DELAY_TEMPLATE = "vaspread_delay"
SIGMA_TEMPLATE = "vaspread_sigma"
DECIMALS = 7                     # 0.1 fs at ns scale
PG_VOLTAGES = {"primary_power": "VDD", "primary_ground": "VSS"}
COMMENT = "Vaspread characterisation from ngspice Monte Carlo runs, LVF sigma tables"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def header_number(value):
    return str(int(value)) if float(value).is_integer() else repr(float(value))


def arc_name(arc):
    sense = "pos" if arc["timing_sense"] == "positive_unate" else "neg"
    return f"{arc['related_pin']}_{arc['output']}_{sense}"


def load_reduced(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise LibertyError(f"reduced folder {folder} is missing")
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise LibertyError(f"reduced folder {folder} holds no JSON")
    cells = []
    for path in paths:
        try:
            cells.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path.name} does not parse: {error}") from error
    return cells


# DEFAULT GROUP SELECTION

def default_nominal(states, table):
    """Point by point the largest nominal value over the states."""
    rows = len(states[0]["nominal"][table])
    columns = len(states[0]["nominal"][table][0])
    return [[max(state["nominal"][table][i][j] for state in states) for j in range(columns)]
            for i in range(rows)]


def default_sigma(states, table):
    """Early and late sigma: the sigma of the state with the smallest and the largest mean.

    Equal means go to the lower state index.
    """
    rows = len(states[0]["mean"][table])
    columns = len(states[0]["mean"][table][0])
    early = [[0.0] * columns for _ in range(rows)]
    late = [[0.0] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            smallest, largest = early_late([state["mean"][table][i][j] for state in states])
            early[i][j] = states[smallest]["sigma"][table][i][j]
            late[i][j] = states[largest]["sigma"][table][i][j]
    return early, late


# VALIDATION

def require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, found {type(mapping).__name__}")
    if key not in mapping:
        raise LibertyError(f"{where}: {key} is missing")
    return mapping[key]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_number(value, where, positive=False, non_negative=False):
    if not is_number(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {value!r} is not positive")
    if non_negative and value < 0:
        raise LibertyError(f"{where}: {value!r} is negative")


def check_name(name, where):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LibertyError(f"{where}: {name!r} is not a Liberty name")


def check_text(text, where):
    if not isinstance(text, str) or '"' in text or "\n" in text or "\\" in text:
        raise LibertyError(f"{where}: {text!r} cannot be written as a quoted Liberty string")


def check_axis(axis, where):
    if not isinstance(axis, list) or len(axis) < 2:
        raise LibertyError(f"{where}: axis needs at least two points")
    for value in axis:
        check_number(value, where)
    for low, high in zip(axis, axis[1:]):
        if not high > low:
            raise LibertyError(f"{where}: axis is not increasing at {low} -> {high}")


def check_table(table, index_1, index_2, where, sigma=False):
    if not isinstance(table, list) or len(table) != len(index_1):
        raise LibertyError(f"{where}: expected {len(index_1)} rows for index_1")
    for i, row in enumerate(table):
        if not isinstance(row, list) or len(row) != len(index_2):
            raise LibertyError(f"{where}: row {i} does not have {len(index_2)} columns for index_2")
        for j, value in enumerate(row):
            if not is_number(value):
                raise LibertyError(f"{where}: point ({i}, {j}) is {value!r}, not a finite number")
            if sigma and value < 0:
                raise LibertyError(f"{where}: point ({i}, {j}) is a negative sigma {value!r}")


def check_header(header):
    for key in HEADER_KEYS:
        check_number(require(header, key, "header"), f"header {key}")
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                "pulling_resistance_unit"):
        check_text(require(header, key, "header"), f"header {key}")
    if require(header, "time_unit", "header") != "1ns":
        raise LibertyError(f"header time_unit is {header['time_unit']!r}; reduced tables are in ns")
    if list(require(header, "capacitive_load_unit", "header")) != [1.0, "pf"]:
        raise LibertyError("header capacitive_load_unit must be (1,pf); reduced tables are in pF")
    conditions = require(header, "operating_conditions", "header")
    check_name(require(conditions, "name", "header operating_conditions"),
               "header operating_conditions name")
    for key in ("process", "temperature", "voltage"):
        check_number(require(conditions, key, "header operating_conditions"),
                     f"header operating_conditions {key}")


def check_arc(cell, arc, inputs, outputs):
    for key in ("output", "related_pin", "timing_sense"):
        check_name(require(arc, key, f"cell {cell}, an arc"), f"cell {cell}, an arc, {key}")
    name = arc_name(arc)
    where = f"cell {cell}, arc {name}"
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise LibertyError(f"{where}: timing_sense {arc['timing_sense']!r} is not unate")
    if arc["output"] not in outputs:
        raise LibertyError(f"{where}: output {arc['output']} is not an output pin")
    if arc["related_pin"] not in inputs:
        raise LibertyError(f"{where}: related_pin {arc['related_pin']} is not an input pin")
    for key in ("index_1", "index_2", "sigma_index_1", "sigma_index_2"):
        check_axis(require(arc, key, where), f"{where}, {key}")
    states = require(arc, "states", where)
    if not isinstance(states, list) or not states:
        raise LibertyError(f"{where}: no states")
    whens = set()
    for k, state in enumerate(states):
        state_where = f"{where}, state {k}"
        when = require(state, "when", state_where)
        sdf_cond = require(state, "sdf_cond", state_where)
        check_text(when, f"{state_where}, when")
        check_text(sdf_cond, f"{state_where}, sdf_cond")
        if len(states) > 1:
            if not when or not sdf_cond:
                raise LibertyError(f"{state_where}: a conditional state needs when and sdf_cond")
            if when in whens:
                raise LibertyError(f"{state_where}: when {when!r} repeats")
            whens.add(when)
        samples = require(state, "samples", state_where)
        if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
            raise LibertyError(f"{state_where}: samples {samples!r} is not an integer of at least 2")
        for kind in ("nominal", "mean", "sigma"):
            tables = require(state, kind, state_where)
            index_1, index_2 = (arc["index_1"], arc["index_2"]) if kind == "nominal" else \
                (arc["sigma_index_1"], arc["sigma_index_2"])
            for table in TABLES:
                check_table(require(tables, table, f"{state_where}, {kind}"), index_1, index_2,
                            f"{where}, table {kind} {table}, state {k}", sigma=kind == "sigma")


def check_cell(reduced):
    cell = require(reduced, "cell", "reduced cell")
    check_name(cell, "reduced cell")
    where = f"cell {cell}"
    check_number(require(reduced, "area", where), f"{where}, area", positive=True)
    pg_pins = require(reduced, "pg_pins", where)
    if not isinstance(pg_pins, dict) or sorted(pg_pins.values()) != sorted(PG_VOLTAGES):
        raise LibertyError(f"{where}: pg_pins must hold one primary_power and one primary_ground")
    for pin in pg_pins:
        check_name(pin, f"{where}, pg_pin")
    inputs = require(reduced, "inputs", where)
    if not isinstance(inputs, dict) or not inputs:
        raise LibertyError(f"{where}: no input pins")
    for pin, data in inputs.items():
        check_name(pin, f"{where}, input pin")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            check_number(require(data, key, f"{where}, pin {pin}"), f"{where}, pin {pin}, {key}",
                         non_negative=True)
    outputs = require(reduced, "outputs", where)
    if not isinstance(outputs, dict) or not outputs:
        raise LibertyError(f"{where}: no output pins")
    for pin, data in outputs.items():
        check_name(pin, f"{where}, output pin")
        check_text(require(data, "function", f"{where}, pin {pin}"), f"{where}, pin {pin}, function")
        check_number(require(data, "max_capacitance", f"{where}, pin {pin}"),
                     f"{where}, pin {pin}, max_capacitance", positive=True)
    arcs = require(reduced, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"{where}: no arcs")
    names = set()
    for arc in arcs:
        check_arc(cell, arc, inputs, outputs)
        if arc_name(arc) in names:
            raise LibertyError(f"{where}: arc {arc_name(arc)} repeats")
        names.add(arc_name(arc))


# WRITER

class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def write_table(out, name, kind, index_1, index_2, table, sigma_type=None):
    out.open(f"{name} ({kind}_{len(index_1)}x{len(index_2)})")
    if sigma_type:
        out.attribute("sigma_type", sigma_type)
    out.line(f"index_1 ({quoted(index_1)});")
    out.line(f"index_2 ({quoted(index_2)});")
    out.line("values ( \\")
    for i, row in enumerate(table):
        end = ", \\" if i < len(table) - 1 else " \\"
        out.line("  " + quoted(row) + end)
    out.line(");")
    out.close()


def write_group(out, arc, nominal, early, late, state=None):
    out.open("timing ()")
    out.attribute("related_pin", f'"{arc["related_pin"]}"')
    out.attribute("timing_sense", arc["timing_sense"])
    out.attribute("timing_type", "combinational")
    if state is not None:
        out.attribute("when", f'"{state["when"]}"')
        out.attribute("sdf_cond", f'"{state["sdf_cond"]}"')
    for table in TABLES:
        write_table(out, table, DELAY_TEMPLATE, arc["index_1"], arc["index_2"], nominal[table])
    for table in TABLES:
        for sigma_type, sigma in (("early", early), ("late", late)):
            write_table(out, f"ocv_sigma_{table}", SIGMA_TEMPLATE, arc["sigma_index_1"],
                        arc["sigma_index_2"], sigma[table], sigma_type)
    out.close()


def write_arc(out, arc):
    states = arc["states"]
    if len(states) == 1:
        state = states[0]
        write_group(out, arc, state["nominal"], state["sigma"], state["sigma"])
        return
    nominal = {table: default_nominal(states, table) for table in TABLES}
    early, late = {}, {}
    for table in TABLES:
        early[table], late[table] = default_sigma(states, table)
    write_group(out, arc, nominal, early, late)
    for state in states:
        write_group(out, arc, state["nominal"], state["sigma"], state["sigma"], state)


def write_cell(out, reduced):
    power = {pg_type: pin for pin, pg_type in reduced["pg_pins"].items()}
    out.open(f"cell ({reduced['cell']})")
    out.attribute("area", number(reduced["area"]))
    for pin, pg_type in reduced["pg_pins"].items():
        out.open(f"pg_pin ({pin})")
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", f'"{PG_VOLTAGES[pg_type]}"')
        out.close()
    for pin, data in reduced["inputs"].items():
        out.open(f"pin ({pin})")
        out.attribute("direction", "input")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            out.attribute(key, number(data[key]))
        out.attribute("related_power_pin", f'"{power["primary_power"]}"')
        out.attribute("related_ground_pin", f'"{power["primary_ground"]}"')
        out.close()
    for pin, data in reduced["outputs"].items():
        out.open(f"pin ({pin})")
        out.attribute("direction", "output")
        out.attribute("function", f'"{data["function"]}"')
        out.attribute("max_capacitance", number(data["max_capacitance"]))
        out.attribute("related_power_pin", f'"{power["primary_power"]}"')
        out.attribute("related_ground_pin", f'"{power["primary_ground"]}"')
        for arc in reduced["arcs"]:
            if arc["output"] == pin:
                write_arc(out, arc)
        out.close()
    out.close()


def write_header(out, header, library_name, sizes):
    conditions = header["operating_conditions"]
    out.open(f"library ({library_name})")
    out.attribute("comment", f'"{COMMENT}"')
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", f'"{header["time_unit"]}"')
    out.attribute("voltage_unit", f'"{header["voltage_unit"]}"')
    out.attribute("current_unit", f'"{header["current_unit"]}"')
    out.attribute("leakage_power_unit", f'"{header["leakage_power_unit"]}"')
    out.attribute("pulling_resistance_unit", f'"{header["pulling_resistance_unit"]}"')
    scale, unit = header["capacitive_load_unit"]
    out.line(f"capacitive_load_unit ({header_number(scale)},{unit});")
    for key in HEADER_KEYS:
        if key != "default_max_transition":
            out.attribute(key, header_number(header[key]))
    out.line(f"voltage_map (VDD, {header_number(header['nom_voltage'])});")
    out.line("voltage_map (VSS, 0);")
    out.open(f"operating_conditions ({conditions['name']})")
    for key in ("process", "temperature", "voltage"):
        out.attribute(key, header_number(conditions[key]))
    out.close()
    out.attribute("default_operating_conditions", conditions["name"])
    out.attribute("default_max_transition", header_number(header["default_max_transition"]))
    # ABC reads a table only through a template of the table's own size, so every size gets one.
    for kind, rows, columns in sorted(sizes):
        out.open(f"lu_table_template ({kind}_{rows}x{columns})")
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{", ".join(str(k + 1) for k in range(rows))}");')
        out.line(f'index_2 ("{", ".join(str(k + 1) for k in range(columns))}");')
        out.close()


def render(header, reduced_cells, library_name):
    check_name(library_name, "library name")
    check_header(header)
    if not reduced_cells:
        raise LibertyError("no reduced cells to write")
    by_name = {}
    for reduced in reduced_cells:
        check_cell(reduced)
        if reduced["cell"] in by_name:
            raise LibertyError(f"cell {reduced['cell']} is given twice")
        by_name[reduced["cell"]] = reduced
    sizes = {(kind, len(arc[f"{prefix}index_1"]), len(arc[f"{prefix}index_2"]))
             for reduced in by_name.values() for arc in reduced["arcs"]
             for kind, prefix in ((DELAY_TEMPLATE, ""), (SIGMA_TEMPLATE, "sigma_"))}
    out = Writer()
    write_header(out, header, library_name, sizes)
    for name in sorted(by_name):
        write_cell(out, by_name[name])
    out.close()
    return out.text()


def write(header, reduced_cells, path, library_name):
    text = render(header, reduced_cells, library_name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
