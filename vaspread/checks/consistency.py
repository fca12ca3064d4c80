import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import EscapedString

from vaspread.liberty import DECIMALS

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
SIGMA_TYPES = ["early", "late"]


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


def arc_label(output, related_pin, timing_sense):
    sense = "pos" if timing_sense == "positive_unate" else "neg"
    return f"{related_pin}_{output}_{sense}"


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


def read_group(timing, where):
    group = {"when": optional_attribute(timing, "when", where), "nominal": {}, "early": {}, "late": {}}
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
                key = arc_label(output, related_pin, timing_sense)
                groups.setdefault(key, []).append(read_group(timing, f"{where} {key}"))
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


def largest_mean(means, i, j):
    chosen = 0
    for k, mean in enumerate(means):
        if mean[i][j] > means[chosen][i][j]:
            chosen = k
    return chosen


def smallest_mean(means, i, j):
    chosen = 0
    for k, mean in enumerate(means):
        if mean[i][j] < means[chosen][i][j]:
            chosen = k
    return chosen


def complete(comparison, cell, arc, label, group):
    missing = [f"{kind} {table}" for kind in ("nominal", "early", "late") for table in TABLES
               if table not in group[kind]]
    for name in missing:
        comparison.fail(cell, arc, f"{label} {name}", "table", "missing", "present")
    return not missing


def compare_state(comparison, cell, arc, label, group, data, state, where):
    for table in TABLES:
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
        for sigma_type, pick in (("late", largest_mean), ("early", smallest_mean)):
            name = f"default ocv_sigma_{table} {sigma_type}"
            if not comparison.axes(cell, arc, name, default[sigma_type][table],
                                   data["sigma_index_1"], data["sigma_index_2"]) or \
                    not same_axes([group[sigma_type][table] for group in conditional],
                                  data["sigma_index_1"], data["sigma_index_2"]):
                continue
            sigmas = [group[sigma_type][table]["values"] for group in conditional]
            expected = [[sigmas[pick(means, i, j)][i][j] for j in range(len(sigmas[0][0]))]
                        for i in range(len(sigmas[0]))]
            comparison.table(cell, arc, name, default[sigma_type][table], expected)


def compare_arc(comparison, cell, data, groups):
    arc = arc_label(data["output"], data["related_pin"], data["timing_sense"])
    where = f"reduced {cell} arc {arc}"
    states = data["states"]
    for group in groups:
        if not complete(comparison, cell, arc, group["when"] or "default", group):
            return
    if len(states) == 1:
        if len(groups) != 1 or groups[0]["when"] is not None:
            comparison.fail(cell, arc, "timing groups", "-", [group["when"] for group in groups],
                            "one group without when")
            return
        compare_state(comparison, cell, arc, "single", groups[0], data, states[0], where)
        return

    defaults = [group for group in groups if group["when"] is None]
    by_when = {group["when"]: group for group in groups if group["when"] is not None}
    whens = [state["when"] for state in states]
    if len(defaults) != 1 or len(by_when) != len(groups) - 1 or sorted(by_when) != sorted(whens):
        comparison.fail(cell, arc, "timing groups", "-", [group["when"] for group in groups],
                        [None] + whens)
        return
    conditional = [by_when[when] for when in whens]
    for state, group in zip(states, conditional):
        compare_state(comparison, cell, arc, f"when {state['when']}", group, data, state, where)
    compare_default(comparison, cell, arc, defaults[0], conditional, data, states, where)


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
            arcs = reduced[name]["arcs"]
            for data in arcs:
                arc = arc_label(data["output"], data["related_pin"], data["timing_sense"])
                if arc not in groups:
                    comparison.fail(name, arc, "timing groups", "-", "missing", "present")
                    continue
                compare_arc(comparison, name, data, groups.pop(arc))
        except (KeyError, TypeError, IndexError) as error:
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
