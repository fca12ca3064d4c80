import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import EscapedString

from vaspread.liberty import DECIMALS, non_unate_sets

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
SIGMA_TYPES = ["early", "late"]
SENSES = {"positive_unate": "pos", "negative_unate": "neg", "non_unate": "non"}
THREE_STATE = {"three_state_enable": "enable", "three_state_disable": "disable"}


class ConsistencyError(Exception):
    pass


@dataclass
class Failure:
    cell: str
    arc: str
    table: str
    point: str
    written: object
    expected: object

    def __str__(self):
        return (f"{self.cell} {self.arc} {self.table} {self.point}: "
                f"written {self.written}, expected {self.expected}")


def printed(value):
    return float(f"{value:.{DECIMALS}f}")


def arc_label(output, related_pin, timing_sense, timing_type="combinational"):
    if timing_type != "combinational":
        return f"{related_pin}_{output}_{THREE_STATE.get(timing_type, timing_type)}"
    return f"{related_pin}_{output}_{SENSES.get(timing_sense, timing_sense)}"


def reduced_label(data):
    return arc_label(data["output"], data["related_pin"], data["timing_sense"],
                     data.get("timing_type", "combinational"))


# LIBERTY READING

def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def attribute(group, name, where):
    found = [item.value for item in group.attributes if item.name == name]
    if len(found) != 1:
        raise ConsistencyError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def optional_attribute(group, name, where):
    found = [item.value for item in group.attributes if item.name == name]
    if len(found) > 1:
        raise ConsistencyError(f"{where}: {name} is given {len(found)} times")
    return text_of(found[0]) if found else None


def numbers(text, where):
    try:
        return [float(item) for item in text_of(text).split(",")]
    except ValueError as error:
        raise ConsistencyError(f"{where}: {error}") from error


def read_table(group, where):
    index_1 = attribute(group, "index_1", where)
    index_2 = attribute(group, "index_2", where)
    values = attribute(group, "values", where)
    if not (isinstance(index_1, list) and len(index_1) == 1 and isinstance(index_2, list)
            and len(index_2) == 1 and isinstance(values, list)):
        raise ConsistencyError(f"{where}: index_1, index_2 or values is not a quoted list")
    table = {"index_1": numbers(index_1[0], f"{where} index_1"),
             "index_2": numbers(index_2[0], f"{where} index_2"),
             "values": [numbers(row, f"{where} values") for row in values]}
    if len(table["values"]) != len(table["index_1"]) or \
            any(len(row) != len(table["index_2"]) for row in table["values"]):
        raise ConsistencyError(f"{where}: values are not {len(table['index_1'])} x {len(table['index_2'])}")
    return table


def read_group(timing, where, timing_sense):
    group = {"when": optional_attribute(timing, "when", where), "timing_sense": timing_sense,
             "nominal": {}, "early": {}, "late": {}}
    for table in timing.groups:
        name = table.group_name
        table_where = f"{where} {name}"
        if name in TABLES:
            if name in group["nominal"]:
                raise ConsistencyError(f"{table_where} is given twice")
            group["nominal"][name] = read_table(table, table_where)
        elif name.startswith("ocv_sigma_") and name[len("ocv_sigma_"):] in TABLES:
            sigma_type = optional_attribute(table, "sigma_type", table_where)
            if sigma_type not in SIGMA_TYPES:
                raise ConsistencyError(f"{table_where}: sigma_type {sigma_type!r} is not early or late")
            base = name[len("ocv_sigma_"):]
            if base in group[sigma_type]:
                raise ConsistencyError(f"{table_where} {sigma_type} is given twice")
            group[sigma_type][base] = read_table(table, f"{table_where} {sigma_type}")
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
    library = parse_library(path, ConsistencyError)
    cells = {}
    for cell in library.get_groups("cell"):
        if len(cell.args) != 1:
            raise ConsistencyError(f"Liberty {path}: a cell group has {len(cell.args)} names")
        name = text_of(cell.args[0])
        if name in cells:
            raise ConsistencyError(f"Liberty {path}: cell {name} is given twice")
        groups = {}
        for pin in cell.get_groups("pin"):
            output = text_of(pin.args[0])
            for timing in pin.get_groups("timing"):
                where = f"cell {name} pin {output} timing"
                related_pin = text_of(attribute(timing, "related_pin", where))
                timing_sense = text_of(attribute(timing, "timing_sense", where))
                timing_type = optional_attribute(timing, "timing_type", where) or "combinational"
                key = arc_label(output, related_pin, timing_sense, timing_type)
                groups.setdefault(key, []).append(read_group(timing, f"{where} {key}", timing_sense))
        cells[name] = groups
    return cells


# REDUCED DATA

def read_reduced(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ConsistencyError(f"reduced folder {folder} is missing")
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise ConsistencyError(f"reduced folder {folder} holds no JSON")
    cells = {}
    for path in paths:
        try:
            data = json.loads(path.read_text())
            name = data["cell"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ConsistencyError(f"reduced file {path.name} is unreadable: {error!r}") from error
        if name in cells:
            raise ConsistencyError(f"reduced folder {folder} holds cell {name} twice")
        cells[name] = data
    return cells


# COMPARISON

class Comparison:
    def __init__(self):
        self.failures = []
        self.points = 0

    def fail(self, cell, arc, table, point, written, expected):
        self.failures.append(Failure(cell, arc, table, point, written, expected))

    def axes(self, cell, arc, label, written, index_1, index_2):
        for name, expected in (("index_1", index_1), ("index_2", index_2)):
            values = [printed(value) for value in expected]
            if written[name] != values:
                self.fail(cell, arc, f"{label} {name}", "axis", written[name], values)
                return False
        return True

    def table(self, cell, arc, label, written, expected):
        for i, row in enumerate(expected):
            for j, value in enumerate(row):
                self.points += 1
                if written["values"][i][j] != value:
                    point = f"({i}, {j}) at slew {written['index_1'][i]}, load {written['index_2'][j]}"
                    self.fail(cell, arc, label, point, written["values"][i][j], value)


def state_tables(state, kind, table, index_1, index_2, where):
    try:
        values = state[kind][table]
    except (KeyError, TypeError) as error:
        raise ConsistencyError(f"{where}: reduced {kind} {table} is missing") from error
    if not isinstance(values, list) or len(values) != len(index_1) or \
            any(not isinstance(row, list) or len(row) != len(index_2) for row in values):
        raise ConsistencyError(f"{where}: reduced {kind} {table} is not {len(index_1)} x {len(index_2)}")
    for row in values:
        for value in row:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ConsistencyError(f"{where}: reduced {kind} {table} holds {value!r}")
    return values


def extreme_mean(means, i, j, larger):
    """Index of the largest or smallest mean at one point; equal means go to the lower index."""
    values = [mean[i][j] for mean in means]
    return values.index(max(values) if larger else min(values))


def complete(comparison, cell, arc, label, group):
    missing = [(kind, table) for kind in ("nominal", *SIGMA_TYPES) for table in TABLES if table not in group[kind]]
    for kind, table in missing:
        comparison.fail(cell, arc, f"{label} {kind} {table}", "table", "missing", "present")
    return not missing


def compare_state(comparison, cell, arc, label, group, data, state, where, tables=TABLES):
    for table in tables:
        nominal = state_tables(state, "nominal", table, data["index_1"], data["index_2"], where)
        if comparison.axes(cell, arc, f"{label} {table}", group["nominal"][table],
                           data["index_1"], data["index_2"]):
            comparison.table(cell, arc, f"{label} {table}", group["nominal"][table],
                             [[printed(value) for value in row] for row in nominal])
        sigma = state_tables(state, "sigma", table, data["sigma_index_1"], data["sigma_index_2"], where)
        for sigma_type in SIGMA_TYPES:
            name = f"{label} ocv_sigma_{table} {sigma_type}"
            if comparison.axes(cell, arc, name, group[sigma_type][table],
                               data["sigma_index_1"], data["sigma_index_2"]):
                comparison.table(cell, arc, name, group[sigma_type][table],
                                 [[printed(value) for value in row] for row in sigma])


def same_axes(tables, index_1, index_2):
    return all(table["index_1"] == [printed(value) for value in index_1]
               and table["index_2"] == [printed(value) for value in index_2] for table in tables)


def compare_default(comparison, cell, arc, default, conditional, data, states, where):
    # Conditional groups on the wrong axes are already reported, and nothing is compared against them.
    for table in TABLES:
        if comparison.axes(cell, arc, f"default {table}", default["nominal"][table],
                           data["index_1"], data["index_2"]) and \
                same_axes([group["nominal"][table] for group in conditional], data["index_1"], data["index_2"]):
            rows = [group["nominal"][table]["values"] for group in conditional]
            slowest = [[max(values[i][j] for values in rows) for j in range(len(rows[0][0]))]
                       for i in range(len(rows[0]))]
            comparison.table(cell, arc, f"default {table}", default["nominal"][table], slowest)

        means = [state_tables(state, "mean", table, data["sigma_index_1"], data["sigma_index_2"], where)
                 for state in states]
        for sigma_type, larger in (("late", True), ("early", False)):
            name = f"default ocv_sigma_{table} {sigma_type}"
            if not comparison.axes(cell, arc, name, default[sigma_type][table],
                                   data["sigma_index_1"], data["sigma_index_2"]) or \
                    not same_axes([group[sigma_type][table] for group in conditional],
                                  data["sigma_index_1"], data["sigma_index_2"]):
                continue
            sigmas = [group[sigma_type][table]["values"] for group in conditional]
            expected = [[sigmas[extreme_mean(means, i, j, larger)][i][j] for j in range(len(sigmas[0][0]))]
                        for i in range(len(sigmas[0]))]
            comparison.table(cell, arc, name, default[sigma_type][table], expected)


def compare_arc(comparison, cell, members, groups):
    """A unate arc, or the arcs of both senses of one pin under one non_unate default group."""
    first = members[0]
    arc = reduced_label(first) if len(members) == 1 else arc_label(first["output"], first["related_pin"], "non_unate")
    where = f"reduced {cell} arc {arc}"
    for key in ("index_1", "index_2", "sigma_index_1", "sigma_index_2"):
        if any(data[key] != first[key] for data in members):
            raise ConsistencyError(f"{where}: the arcs of both senses differ in {key}")
    found = {label: groups.pop(label, []) for label in dict.fromkeys([arc] + [reduced_label(data) for data in members])}
    for label in [label for label, written in found.items() if not written]:
        comparison.fail(cell, label, "timing groups", "-", "missing", "present")
    if not all(found.values()) or not all(complete(comparison, cell, label, group["when"] or "default", group)
                                          for label in found for group in found[label]):
        return
    states = [state for data in members for state in data["states"]]
    written = [group["when"] for label in found for group in found[label]]
    if len(members) == 1 and len(states) == 1:
        if written != [None]:
            comparison.fail(cell, arc, "timing groups", "-", written, "one group without when")
            return
        compare_state(comparison, cell, arc, "single", found[arc][0], first, states[0], where)
        return
    defaults = [group for group in found[arc] if group["when"] is None]
    by_when = {label: {group["when"]: group for group in found[label] if group["when"] is not None}
               for label in found}
    if len(defaults) != 1 or len(written) != 1 + len(states) or \
            any(sorted(by_when[reduced_label(data)]) != sorted(state["when"] for state in data["states"])
                for data in members):
        comparison.fail(cell, arc, "timing groups", "-", written, [None] + [state["when"] for state in states])
        return
    conditional = []
    for data in members:
        for state in data["states"]:
            group = by_when[reduced_label(data)][state["when"]]
            compare_state(comparison, cell, reduced_label(data), f"when {state['when']}", group, data, state, where)
            conditional.append(group)
    compare_default(comparison, cell, arc, defaults[0], conditional, first, states, where)


def compare_three_state(comparison, cell, data, groups):
    """One group; each table from the state of its output edge."""
    arc = reduced_label(data)
    where = f"reduced {cell} arc {arc}"
    by_edge = {state["edges"][0]: state for state in data["states"] if state["edges"] in (["rise"], ["fall"])}
    if data["timing_type"] not in THREE_STATE or len(by_edge) != 2 or len(data["states"]) != 2:
        raise ConsistencyError(f"{where}: a {data['timing_type']} arc with states for edges "
                               f"{[state['edges'] for state in data['states']]}; one rise and one fall state needed")
    groups = groups.pop(arc, [])
    if len(groups) != 1 or groups[0]["when"] is not None:
        comparison.fail(cell, arc, "timing groups", "-", [group["when"] for group in groups] or "missing",
                        "one group without when")
        return
    group = groups[0]
    if group["timing_sense"] != data["timing_sense"]:
        comparison.fail(cell, arc, "timing_sense", "-", group["timing_sense"], data["timing_sense"])
    if not complete(comparison, cell, arc, "single", group):
        return
    for edge in ("rise", "fall"):
        compare_state(comparison, cell, arc, "single", group, data, by_edge[edge], where,
                      [table for table in TABLES if edge in table])


def check(liberty_path, reduced_dir):
    cells = read_liberty(liberty_path)
    reduced = read_reduced(reduced_dir)
    comparison = Comparison()
    for name in sorted(cells):
        if name not in reduced:
            raise ConsistencyError(f"reduced file for cell {name} is missing from {reduced_dir}")
    for name in sorted(reduced):
        if name not in cells:
            comparison.fail(name, "-", "cell", "-", "missing", "present")
            continue
        groups = dict(cells[name])
        try:
            merged = non_unate_sets(reduced[name]["arcs"])
            for data in reduced[name]["arcs"]:
                members = merged.get((data["output"], data["related_pin"]), [data])
                if data.get("timing_type", "combinational") != "combinational":
                    compare_three_state(comparison, name, data, groups)
                elif data is members[0]:
                    compare_arc(comparison, name, members, groups)
        except (KeyError, TypeError, IndexError, AttributeError) as error:
            raise ConsistencyError(f"reduced file of cell {name} is incomplete: {error!r}") from error
        for arc in sorted(groups):
            comparison.fail(name, arc, "timing groups", "-", "present", "no reduced arc")
    return comparison.failures, comparison.points


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: consistency LIBERTY REDUCED_FOLDER")
        return 2
    try:
        failures, points = check(argv[0], argv[1])
    except ConsistencyError as error:
        print(f"consistency: {error}")
        return 1
    print(f"consistency: compared {points} points, {len(failures)} failures")
    for failure in failures:
        print(f"  {failure}")
    if points == 0:
        print("consistency: no point was compared")
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
