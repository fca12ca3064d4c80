import math
import re

from .kit import HEADER_KEYS

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
PG_VOLTAGES = {"primary_power": "VDD", "primary_ground": "VSS"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
COMBINATIONAL = "combinational"
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
EDGES = ("rise", "fall")


class LibertyError(Exception):
    pass


# ARC NAMES AND TABLES

def timing_type(arc):
    return arc.get("timing_type", COMBINATIONAL)


def arc_name(arc):
    if timing_type(arc) != COMBINATIONAL:
        return f"{arc['related_pin']}_{arc['output']}_{timing_type(arc).split('_')[-1]}"
    sense = "pos" if arc["timing_sense"] == "positive_unate" else "neg"
    return f"{arc['related_pin']}_{arc['output']}_{sense}"


def edge_of(table):
    return "rise" if table in ("cell_rise", "rise_transition") else "fall"


def edge_tables(edge):
    """Tables that a three-state state of one output edge holds: its delay and its transition."""
    return [table for table in TABLES if edge_of(table) == edge]


def held_tables(arc, state):
    if timing_type(arc) == COMBINATIONAL:
        return list(TABLES)
    return edge_tables(state["edges"][0])


def non_unate_sets(arcs):
    """Combinational arcs of both senses from one related pin to one output, in reduced order."""
    sets = {}
    for arc in arcs:
        if timing_type(arc) == COMBINATIONAL:
            sets.setdefault((arc["output"], arc["related_pin"]), []).append(arc)
    return {key: members for key, members in sets.items()
            if len({arc["timing_sense"] for arc in members}) > 1}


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


def check_edge(kind, state, where):
    """The one output edge of a three-state state, which its driven level must give."""
    edges = require(state, "edges", where)
    if edges not in (["rise"], ["fall"]):
        raise LibertyError(f"{where}: edges {edges!r} is not [\"rise\"] or [\"fall\"]")
    level = require(state, "level", where)
    if not isinstance(level, int) or isinstance(level, bool) or level not in (0, 1):
        raise LibertyError(f"{where}: level {level!r} is not 0 or 1")
    # Enabling to 1 and disabling from 0 rise; enabling to 0 and disabling from 1 fall.
    rising = level == 1 if kind == "three_state_enable" else level == 0
    expected = "rise" if rising else "fall"
    if edges[0] != expected:
        raise LibertyError(f"{where}: a {kind} state at level {level} is a {expected} edge, not {edges[0]}")
    for kind_of_table in ("nominal", "mean", "sigma"):
        tables = require(state, kind_of_table, where)
        if not isinstance(tables, dict):
            raise LibertyError(f"{where}: {kind_of_table} is not a mapping of tables")
        for table in TABLES:
            if table in tables and table not in edge_tables(edges[0]):
                raise LibertyError(f"{where}: {kind_of_table} {table} is not a table of a {edges[0]} "
                                   f"{kind} state")
    return edges[0]


def check_states(arc, where):
    states = require(arc, "states", where)
    if not isinstance(states, list) or not states:
        raise LibertyError(f"{where}: no states")
    kind = timing_type(arc)
    whens, edges = set(), []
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
        if kind != COMBINATIONAL:
            edges.append(check_edge(kind, state, state_where))
        for kind_of_table in ("nominal", "mean", "sigma"):
            tables = require(state, kind_of_table, state_where)
            index_1, index_2 = (arc["index_1"], arc["index_2"]) if kind_of_table == "nominal" else \
                (arc["sigma_index_1"], arc["sigma_index_2"])
            for table in held_tables(arc, state):
                check_table(require(tables, table, f"{state_where}, {kind_of_table}"), index_1, index_2,
                            f"{where}, table {kind_of_table} {table}, state {k}",
                            sigma=kind_of_table == "sigma")
    if kind != COMBINATIONAL:
        for edge in EDGES:
            if edges.count(edge) != 1:
                raise LibertyError(f"{where}: {edges.count(edge)} states for the {edge} edge, "
                                   f"a {kind} arc needs one")


def check_arc(cell, arc, inputs, outputs):
    for key in ("output", "related_pin", "timing_sense"):
        check_name(require(arc, key, f"cell {cell}, an arc"), f"cell {cell}, an arc, {key}")
    kind = timing_type(arc)
    if kind != COMBINATIONAL and kind not in THREE_STATE_TYPES:
        raise LibertyError(f"cell {cell}, an arc: timing_type {kind!r} is not combinational, "
                           f"{' or '.join(THREE_STATE_TYPES)}")
    name = arc_name(arc)
    where = f"cell {cell}, arc {name}"
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise LibertyError(f"{where}: timing_sense {arc['timing_sense']!r} is not unate")
    if arc["output"] not in outputs:
        raise LibertyError(f"{where}: output {arc['output']} is not an output pin")
    if arc["related_pin"] not in inputs:
        raise LibertyError(f"{where}: related_pin {arc['related_pin']} is not an input pin")
    if kind != COMBINATIONAL and "three_state" not in outputs[arc["output"]]:
        raise LibertyError(f"{where}: output {arc['output']} has no three_state condition")
    for key in ("index_1", "index_2", "sigma_index_1", "sigma_index_2"):
        check_axis(require(arc, key, where), f"{where}, {key}")
    check_states(arc, where)


def check_non_unate(cell, members):
    """A pin of both senses gets one conditional group per state, all on the axes of its default group."""
    first = members[0]
    where = f"cell {cell}, non-unate arcs from {first['related_pin']} to {first['output']}"
    whens = set()
    for arc in members:
        for key in ("index_1", "index_2", "sigma_index_1", "sigma_index_2"):
            if arc[key] != first[key]:
                raise LibertyError(f"{where}: {key} of {arc_name(arc)} differs from {arc_name(first)}; "
                                   f"the non_unate group cannot merge them")
        for k, state in enumerate(arc["states"]):
            if not state["when"] or not state["sdf_cond"]:
                raise LibertyError(f"{where}: state {k} of {arc_name(arc)} needs when and sdf_cond")
            if state["when"] in whens:
                raise LibertyError(f"{where}: when {state['when']!r} repeats")
            whens.add(state["when"])


def check_pin_capacitance(data, where):
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        check_number(require(data, key, where), f"{where}, {key}", non_negative=True)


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
        check_pin_capacitance(data, f"{where}, pin {pin}")
    outputs = require(reduced, "outputs", where)
    if not isinstance(outputs, dict) or not outputs:
        raise LibertyError(f"{where}: no output pins")
    for pin, data in outputs.items():
        check_name(pin, f"{where}, output pin")
        check_text(require(data, "function", f"{where}, pin {pin}"), f"{where}, pin {pin}, function")
        check_number(require(data, "max_capacitance", f"{where}, pin {pin}"),
                     f"{where}, pin {pin}, max_capacitance", positive=True)
        if "three_state" in data:
            condition = data["three_state"]
            check_text(condition, f"{where}, pin {pin}, three_state")
            if not condition:
                raise LibertyError(f"{where}, pin {pin}: three_state is empty")
            check_pin_capacitance(data, f"{where}, three-state pin {pin}")
    arcs = require(reduced, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"{where}: no arcs")
    names = set()
    for arc in arcs:
        check_arc(cell, arc, inputs, outputs)
        if arc_name(arc) in names:
            raise LibertyError(f"{where}: arc {arc_name(arc)} repeats")
        names.add(arc_name(arc))
    for members in non_unate_sets(arcs).values():
        check_non_unate(cell, members)
