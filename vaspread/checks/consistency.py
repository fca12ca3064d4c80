import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from vaspread.checks.libertyread import (SIGMA_TYPES, TABLES, THREE_STATE, LibertyReadError, arc_label, read_liberty,
                                         table_edge)
from vaspread.liberty import non_unate_sets, printed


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


def reduced_label(data):
    return arc_label(data["output"], data["related_pin"], data["timing_sense"],
                     data.get("timing_type", "combinational"))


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
        self.outputs = {}            # reduced output pins of the cell being compared

    def loads(self, data, loads, table):
        """index_2 of a table as Liberty defines it: the external loads of the runs plus the output pin's own
        capacitance of the table's output edge, where the pin has one (a three-state output), both as printed."""
        output = self.outputs[data["output"]]
        if "three_state" not in output:
            return [printed(value) for value in loads]
        own = printed(output[f"{table_edge(table)}_capacitance"])
        return [printed(printed(value) + own) for value in loads]

    def own(self, cell, arc, label, written, data, table):
        """The pin capacitance a reader takes off the written index_2 must be the reduced one."""
        output = self.outputs[data["output"]]
        edge = table_edge(table)
        expected = printed(output[f"{edge}_capacitance"]) if "three_state" in output else 0.0
        if written["own"] != expected:
            self.fail(cell, arc, f"{label} {edge}_capacitance", "pin", written["own"], expected)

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
        comparison.own(cell, arc, f"{label} {table}", group["nominal"][table], data, table)
        if comparison.axes(cell, arc, f"{label} {table}", group["nominal"][table],
                           data["index_1"], comparison.loads(data, data["index_2"], table)):
            comparison.table(cell, arc, f"{label} {table}", group["nominal"][table],
                             [[printed(value) for value in row] for row in nominal])
        sigma = state_tables(state, "sigma", table, data["sigma_index_1"], data["sigma_index_2"], where)
        for sigma_type in SIGMA_TYPES:
            name = f"{label} ocv_sigma_{table} {sigma_type}"
            if comparison.axes(cell, arc, name, group[sigma_type][table],
                               data["sigma_index_1"], comparison.loads(data, data["sigma_index_2"], table)):
                comparison.table(cell, arc, name, group[sigma_type][table],
                                 [[printed(value) for value in row] for row in sigma])


def same_axes(tables, index_1, index_2):
    return all(table["index_1"] == [printed(value) for value in index_1]
               and table["index_2"] == [printed(value) for value in index_2] for table in tables)


def compare_default(comparison, cell, arc, default, conditional, data, states, where):
    # Conditional groups on the wrong axes are already reported, and nothing is compared against them.
    for table in TABLES:
        loads = comparison.loads(data, data["index_2"], table)
        sigma_loads = comparison.loads(data, data["sigma_index_2"], table)
        comparison.own(cell, arc, f"default {table}", default["nominal"][table], data, table)
        if comparison.axes(cell, arc, f"default {table}", default["nominal"][table], data["index_1"], loads) and \
                same_axes([group["nominal"][table] for group in conditional], data["index_1"], loads):
            rows = [group["nominal"][table]["values"] for group in conditional]
            slowest = [[max(values[i][j] for values in rows) for j in range(len(rows[0][0]))]
                       for i in range(len(rows[0]))]
            comparison.table(cell, arc, f"default {table}", default["nominal"][table], slowest)

        means = [state_tables(state, "mean", table, data["sigma_index_1"], data["sigma_index_2"], where)
                 for state in states]
        for sigma_type, larger in (("late", True), ("early", False)):
            name = f"default ocv_sigma_{table} {sigma_type}"
            if not comparison.axes(cell, arc, name, default[sigma_type][table], data["sigma_index_1"], sigma_loads) or \
                    not same_axes([group[sigma_type][table] for group in conditional], data["sigma_index_1"],
                                  sigma_loads):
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
    try:
        cells = read_liberty(liberty_path)
    except LibertyReadError as error:
        raise ConsistencyError(str(error)) from error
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
            comparison.outputs = reduced[name]["outputs"]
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
