import json
from pathlib import Path

from .kit import HEADER_KEYS
from .libertycheck import (COMBINATIONAL, EDGES, PG_VOLTAGES, TABLES, LibertyError, arc_name,  # noqa: F401
                           check_cell, check_header, check_name, edge_of, edge_tables, non_unate_sets,
                           timing_type)
from .stats import early_late

DELAY_TEMPLATE = "vaspread_delay"
SIGMA_TEMPLATE = "vaspread_sigma"
DECIMALS = 7                     # 0.1 fs at ns scale
COMMENT = "Vaspread characterisation from ngspice Monte Carlo runs, LVF sigma tables"


def number(value):
    text = f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def printed(value):
    return float(number(value))


def header_number(value):
    return str(int(value)) if float(value).is_integer() else repr(float(value))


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


# LOAD INDEX
# total_output_net_capacitance holds the driving pin's own capacitance too, and OpenSTA adds it. Both
# terms are printed values, so that a reader gets the printed external load back exactly.

def own_capacitance(output, table):
    """The output pin's capacitance of the table's output edge in pF, or 0 for a pin written without one."""
    if "three_state" not in output:
        return 0.0
    return printed(output[f"{edge_of(table)}_capacitance"])


def load_index(loads, output, table):
    """A table's index_2: the external loads of the runs, as total output net capacitance."""
    own = own_capacitance(output, table)
    return [printed(printed(load) + own) for load in loads]


def max_capacitance(output):
    """max_capacitance as total output net capacitance. OpenSTA checks the larger of the rise and fall
    totals against it, so the pin's larger capacitance is added to the measured external maximum."""
    return printed(printed(output["max_capacitance"]) + max(own_capacitance(output, table) for table in TABLES))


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


def write_group(out, arc, output, nominal, early, late, state=None, sense=None):
    """One timing group of the tables that nominal holds, in the order of TABLES; output is the reduced
    output pin the group belongs to."""
    tables = [table for table in TABLES if table in nominal]
    out.open("timing ()")
    out.attribute("related_pin", f'"{arc["related_pin"]}"')
    out.attribute("timing_sense", sense or arc["timing_sense"])
    out.attribute("timing_type", timing_type(arc))
    if state is not None:
        out.attribute("when", f'"{state["when"]}"')
        out.attribute("sdf_cond", f'"{state["sdf_cond"]}"')
    for table in tables:
        write_table(out, table, DELAY_TEMPLATE, arc["index_1"], load_index(arc["index_2"], output, table),
                    nominal[table])
    for table in tables:
        for sigma_type, sigma in (("early", early), ("late", late)):
            write_table(out, f"ocv_sigma_{table}", SIGMA_TEMPLATE, arc["sigma_index_1"],
                        load_index(arc["sigma_index_2"], output, table), sigma[table], sigma_type)
    out.close()


def write_default(out, arc, output, states, sense=None):
    nominal = {table: default_nominal(states, table) for table in TABLES}
    early, late = {}, {}
    for table in TABLES:
        early[table], late[table] = default_sigma(states, table)
    write_group(out, arc, output, nominal, early, late, sense=sense)


def write_arc(out, arc, output):
    states = arc["states"]
    if len(states) == 1:
        state = states[0]
        write_group(out, arc, output, state["nominal"], state["sigma"], state["sigma"])
        return
    write_default(out, arc, output, states)
    for state in states:
        write_group(out, arc, output, state["nominal"], state["sigma"], state["sigma"], state)


def write_non_unate(out, members, output):
    """The non_unate default group over the states of both senses, then every state as its own group."""
    write_default(out, members[0], output, [state for arc in members for state in arc["states"]], "non_unate")
    for arc in members:
        for state in arc["states"]:
            write_group(out, arc, output, state["nominal"], state["sigma"], state["sigma"], state)


def write_three_state(out, arc, output):
    """Each table from the state whose output edge it describes."""
    by_edge = {state["edges"][0]: state for state in arc["states"]}
    tables = [table for edge in EDGES for table in edge_tables(edge)]
    nominal = {table: by_edge[edge_of(table)]["nominal"][table] for table in tables}
    sigma = {table: by_edge[edge_of(table)]["sigma"][table] for table in tables}
    write_group(out, arc, output, nominal, sigma, sigma)


def write_cell(out, reduced):
    power = {pg_type: pin for pin, pg_type in reduced["pg_pins"].items()}
    merged = non_unate_sets(reduced["arcs"])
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
        if "three_state" in data:
            out.attribute("three_state", f'"{data["three_state"]}"')
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                out.attribute(key, number(data[key]))
        out.attribute("max_capacitance", number(max_capacitance(data)))
        out.attribute("related_power_pin", f'"{power["primary_power"]}"')
        out.attribute("related_ground_pin", f'"{power["primary_ground"]}"')
        for arc in reduced["arcs"]:
            if arc["output"] != pin:
                continue
            members = merged.get((arc["output"], arc["related_pin"]))
            if timing_type(arc) != COMBINATIONAL:
                write_three_state(out, arc, data)
            elif members is None:
                write_arc(out, arc, data)
            elif arc is members[0]:
                write_non_unate(out, members, data)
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
