from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import EscapedString

from vaspread.liberty import DECIMALS

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
SIGMA_TYPES = ["early", "late"]
SENSES = {"positive_unate": "pos", "negative_unate": "neg", "non_unate": "non"}
THREE_STATE = {"three_state_enable": "enable", "three_state_disable": "disable"}


class LibertyReadError(Exception):
    pass


def arc_label(output, related_pin, timing_sense, timing_type="combinational"):
    if timing_type != "combinational":
        return f"{related_pin}_{output}_{THREE_STATE.get(timing_type, timing_type)}"
    return f"{related_pin}_{output}_{SENSES.get(timing_sense, timing_sense)}"


# LIBERTY READING

def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def attribute(group, name, where):
    found = [item.value for item in group.attributes if item.name == name]
    if len(found) != 1:
        raise LibertyReadError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def optional_attribute(group, name, where):
    found = [item.value for item in group.attributes if item.name == name]
    if len(found) > 1:
        raise LibertyReadError(f"{where}: {name} is given {len(found)} times")
    return text_of(found[0]) if found else None


def numbers(text, where):
    try:
        return [float(item) for item in text_of(text).split(",")]
    except ValueError as error:
        raise LibertyReadError(f"{where}: {error}") from error


def table_edge(table):
    return "rise" if table in ("cell_rise", "rise_transition") else "fall"


def pin_capacitance(pin, where):
    """The rise and fall capacitance of an output pin in the Liberty, or None for a pin written without one."""
    found = {edge: optional_attribute(pin, f"{edge}_capacitance", where) for edge in ("rise", "fall")}
    if all(value is None for value in found.values()):
        return None
    if any(value is None for value in found.values()):
        raise LibertyReadError(f"{where}: one of rise_capacitance and fall_capacitance is missing")
    return {edge: numbers(value, f"{where} {edge}_capacitance")[0] for edge, value in found.items()}


def external_loads(index_2, own):
    """A table's index_2 less the pin's own capacitance: the external loads, as printed."""
    return [round(value - own, DECIMALS) for value in index_2] if own else list(index_2)


def read_table(group, where, own=0.0):
    """A table with its axes and values; load is index_2 as external load, own the pin capacitance it
    holds besides."""
    index_1 = attribute(group, "index_1", where)
    index_2 = attribute(group, "index_2", where)
    values = attribute(group, "values", where)
    if not (isinstance(index_1, list) and len(index_1) == 1 and isinstance(index_2, list)
            and len(index_2) == 1 and isinstance(values, list)):
        raise LibertyReadError(f"{where}: index_1, index_2 or values is not a quoted list")
    table = {"index_1": numbers(index_1[0], f"{where} index_1"),
             "index_2": numbers(index_2[0], f"{where} index_2"),
             "values": [numbers(row, f"{where} values") for row in values]}
    table["own"] = own
    table["load"] = external_loads(table["index_2"], own)
    if len(table["values"]) != len(table["index_1"]) or \
            any(len(row) != len(table["index_2"]) for row in table["values"]):
        raise LibertyReadError(f"{where}: values are not {len(table['index_1'])} x {len(table['index_2'])}")
    return table


def read_group(timing, where, timing_sense, capacitance=None):
    """A timing group's tables; capacitance is the rise and fall capacitance of its pin, if written."""
    group = {"when": optional_attribute(timing, "when", where), "timing_sense": timing_sense,
             "nominal": {}, "early": {}, "late": {}}
    for table in timing.groups:
        name = table.group_name
        table_where = f"{where} {name}"
        base = name[len("ocv_sigma_"):] if name.startswith("ocv_sigma_") else name
        own = capacitance[table_edge(base)] if capacitance else 0.0
        if name in TABLES:
            if name in group["nominal"]:
                raise LibertyReadError(f"{table_where} is given twice")
            group["nominal"][name] = read_table(table, table_where, own)
        elif name.startswith("ocv_sigma_") and name[len("ocv_sigma_"):] in TABLES:
            sigma_type = optional_attribute(table, "sigma_type", table_where)
            if sigma_type not in SIGMA_TYPES:
                raise LibertyReadError(f"{table_where}: sigma_type {sigma_type!r} is not early or late")
            base = name[len("ocv_sigma_"):]
            if base in group[sigma_type]:
                raise LibertyReadError(f"{table_where} {sigma_type} is given twice")
            group[sigma_type][base] = read_table(table, f"{table_where} {sigma_type}", own)
    return group


def parse_library(path, error):
    """The library group of a Liberty file, parsed strictly; any fault raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"Liberty {path} is missing")
    parser = LibertyParser()
    parser.strict = True
    try:
        library = parser.parse_liberty(path.read_text())
    except Exception as failure:
        raise error(f"Liberty {path} does not parse: {failure}") from failure
    if library.group_name != "library":
        raise error(f"Liberty {path} has no library group")
    return library


def read_liberty(path):
    path = Path(path)
    library = parse_library(path, LibertyReadError)
    cells = {}
    for cell in library.get_groups("cell"):
        if len(cell.args) != 1:
            raise LibertyReadError(f"Liberty {path}: a cell group has {len(cell.args)} names")
        name = text_of(cell.args[0])
        if name in cells:
            raise LibertyReadError(f"Liberty {path}: cell {name} is given twice")
        groups = {}
        for pin in cell.get_groups("pin"):
            output = text_of(pin.args[0])
            capacitance = pin_capacitance(pin, f"cell {name} pin {output}") if pin.get_groups("timing") else None
            for timing in pin.get_groups("timing"):
                where = f"cell {name} pin {output} timing"
                related_pin = text_of(attribute(timing, "related_pin", where))
                timing_sense = text_of(attribute(timing, "timing_sense", where))
                timing_type = optional_attribute(timing, "timing_type", where) or "combinational"
                key = arc_label(output, related_pin, timing_sense, timing_type)
                groups.setdefault(key, []).append(read_group(timing, f"{where} {key}", timing_sense, capacitance))
        cells[name] = groups
    return cells
