import itertools
import re

from vaspread.checks.libertyread import SENSES, THREE_STATE, arc_label
from vaspread.checks.dcalc_read import LABELS, QUANTITIES, ROLES, DcalcError
from vaspread.interpolate import InterpolationError, axis_index, lookup


# WHEN

def when_function(text):
    """Pin names of a Liberty when or an OpenSTA cond, and a function of their states that holds where it does."""
    tokens = re.findall(r"[A-Za-z_][\w\[\].]*|[01]|[!'&*|+^()]|\S", text)
    names = sorted({token for token in tokens if re.fullmatch(r"[A-Za-z_][\w\[\].]*", token)})
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        terms = [exclusive()]
        while peek() in ("|", "+"):
            take()
            terms.append(exclusive())
        return lambda state: any(term(state) for term in terms)

    def exclusive():
        terms = [product()]
        while peek() == "^":
            take()
            terms.append(product())
        return lambda state: sum(term(state) for term in terms) % 2 == 1

    def product():
        terms = [factor()]
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            terms.append(factor())
        return lambda state: all(term(state) for term in terms)

    def factor():
        if peek() is None:
            raise DcalcError(f"when {text!r} ends early")
        token = take()
        if token == "!":
            inner = factor()
            result = lambda state: not inner(state)
        elif token == "(":
            result = either()
            if peek() != ")":
                raise DcalcError(f"when {text!r} has an unclosed parenthesis")
            take()
        elif token in ("0", "1"):
            result = lambda state, constant=token == "1": constant
        elif token in names:
            result = lambda state, name=token: state[name]
        else:
            raise DcalcError(f"when {text!r} does not parse at {token!r}")
        while peek() == "'":
            take()
            result = (lambda inner: lambda state: not inner(state))(result)
        return result

    function = either()
    if position != len(tokens):
        raise DcalcError(f"when {text!r} does not parse at {tokens[position]!r}")
    return names, function


def same_when(liberty_when, cond):
    if not liberty_when or not cond:
        return not liberty_when and not cond
    names_1, function_1 = when_function(liberty_when)
    names_2, function_2 = when_function(cond)
    names = sorted(set(names_1) | set(names_2))
    for bits in itertools.product((False, True), repeat=len(names)):
        state = dict(zip(names, bits))
        if function_1(state) != function_2(state):
            return False
    return True


# COMPARISON

def difference_ps(opensta, ours):
    return (opensta - ours) * 1e12


def within(opensta, ours, bound_ps):
    return abs(difference_ps(opensta, ours)) <= bound_ps


def interpolated(liberty_table, table, units):
    """Our lookup of a Liberty table at the slew and load OpenSTA reports, in seconds."""
    time, capacitance = units["time"], units["capacitance"]
    return lookup(liberty_table["index_1"], liberty_table["index_2"], liberty_table["values"],
                  table.slew / time, table.load / capacitance) * time


def table_name(template, edge):
    return template.format(edge=edge)


def corner_problems(table, liberty_table, units, digits):
    """Where the axis values and table corners OpenSTA printed differ from the Liberty table's."""
    time, capacitance = units["time"], units["capacitance"]
    index_1, index_2 = liberty_table["index_1"], liberty_table["index_2"]
    i = axis_index(index_1, table.slew / time)
    j = axis_index(index_2, table.load / capacitance)
    printed = [(table.index_1[k], index_1[i + k], time) for k in range(2)] + \
              [(table.index_2[k], index_2[j + k], capacitance) for k in range(2)] + \
              [(table.values[k][m], liberty_table["values"][i + k][j + m], time) for k in range(2) for m in range(2)]
    problems = []
    for shown, expected, unit in printed:
        # OpenSTA holds the table in float and prints it rounded to digits decimals
        if abs(shown - expected * unit) > (10.0 ** -digits + abs(expected) * 2.0 ** -21) * unit:
            problems.append((shown / unit, expected))
    return problems


def candidate_groups(cells, report, block):
    label = arc_label(report.to_pin, report.from_pin, block.sense, ROLES[block.role.strip()])
    groups = cells[report.cell].get(label, [])
    return [group for group in groups if group["timing_sense"] == block.sense and same_when(group["when"], block.cond)]


def pin_pair_groups(cells, report):
    """Every timing group from one pin to another: either unate sense, non_unate, three-state enable and disable."""
    labels = [arc_label(report.to_pin, report.from_pin, sense) for sense in SENSES]
    labels += [arc_label(report.to_pin, report.from_pin, "", timing_type) for timing_type in THREE_STATE]
    return [group for label in labels for group in cells[report.cell].get(label, [])]


def matches_corners(group, report, block, units, digits):
    for arc in block.arcs:
        for label, table in arc.tables.items():
            _, kind, template, min_max = LABELS[label]
            if min_max is not None and min_max != report.min_max:
                continue
            liberty_table = group[kind].get(table_name(template, arc.table_edge))
            if liberty_table is None or corner_problems(table, liberty_table, units, digits):
                return False
    return True


class Comparison:
    def __init__(self, bound_ps, units, digits, library):
        self.bound_ps = bound_ps
        self.library = library
        self.units = units
        self.digits = digits
        self.count = {quantity: 0 for quantity in QUANTITIES}
        self.worst = {quantity: None for quantity in QUANTITIES}
        self.misses = []
        self.failures = []
        self.ambiguous = {}
        self.told_apart = {"by when": set(), "by tables": set()}

    def fail(self, report, message):
        self.failures.append(f"{report.mode} {report.case} {report.min_max} {report.instance} "
                             f"({report.cell}) {report.from_pin} -> {report.to_pin}: {message}")

    def resolve(self, cells, report, block):
        """The timing group of an arc set, and whether others could not be told from it."""
        role = block.role.strip()
        if role not in ROLES:
            self.fail(report, f"OpenSTA arc type {role!r} is none we compare")
            return None, False
        candidates = candidate_groups(cells, report, block)
        pins = f"{report.cell} {report.from_pin} -> {report.to_pin}"
        key = f"{pins} {block.sense} when {block.cond or 'default'}" if role == "combinational" else f"{pins} {role}"
        if not candidates:
            self.fail(report, f"no Liberty timing group is {block.sense} {role} with when {block.cond or 'default'}")
            return None, False
        if len(candidates) == 1:
            self.told_apart["by when"].add(key)
            return candidates[0], False
        fitting = [group for group in candidates if matches_corners(group, report, block, self.units, self.digits)]
        if len(fitting) == 1:
            self.told_apart["by tables"].add(key)
            return fitting[0], False
        self.ambiguous[key] = len(candidates)
        return (fitting or candidates)[0], True

    def report(self, cells, report):
        if report.cell not in cells:
            self.fail(report, f"cell {report.cell} is not in the Liberty")
            return
        chosen, ambiguous = [], False
        for block in report.blocks:
            if block.annotated:
                self.fail(report, "OpenSTA reports an annotated delay")
            if self.library is not None and block.library != self.library:
                self.fail(report, f"OpenSTA reports library {block.library}, not {self.library}")
            group, unsure = self.resolve(cells, report, block)
            ambiguous |= unsure
            if group is None:
                continue
            chosen.append(id(group))
            for arc in block.arcs:
                for label, table in arc.tables.items():
                    self.table(report, block, arc, label, table, group)
        expected = sorted(id(group) for group in pin_pair_groups(cells, report))
        if not ambiguous and sorted(chosen) != expected:
            self.fail(report, f"OpenSTA's {len(report.blocks)} arc sets are not the {len(expected)} timing groups "
                              f"of the Liberty one for one")

    def table(self, report, block, arc, label, table, group):
        quantity, kind, template, min_max = LABELS[label]
        if min_max is not None and min_max != report.min_max:
            return
        name = table_name(template, arc.table_edge)
        liberty_table = group[kind].get(name)
        where = (f"{report.mode} {report.case} {report.min_max} {report.instance} ({report.cell}) "
                 f"{arc.from_pin} {arc.input_edge} -> {arc.to_pin} {arc.output_edge} when {group['when'] or 'default'}")
        full_name = name if kind == "nominal" else f"ocv_sigma_{name} {kind}"
        if liberty_table is None:
            self.failures.append(f"{where}: the timing group has no {full_name}")
            return
        problems = corner_problems(table, liberty_table, self.units, self.digits)
        if problems:
            self.failures.append(f"{where}: {full_name} corners printed by OpenSTA are not the Liberty's: "
                                 + ", ".join(f"{shown:.6e} for {expected:.6e}" for shown, expected in problems))
        try:
            ours = interpolated(liberty_table, table, self.units)
        except InterpolationError as error:
            self.failures.append(f"{where}: {full_name}: {error}")
            return
        row = {"quantity": quantity, "table": full_name, "where": where, "slew_ns": table.slew * 1e9,
               "load_pf": table.load * 1e12, "opensta_ps": table.value * 1e12, "ours_ps": ours * 1e12,
               "difference_ps": difference_ps(table.value, ours)}
        self.count[quantity] += 1
        worst = self.worst[quantity]
        if worst is None or abs(row["difference_ps"]) > abs(worst["difference_ps"]):
            self.worst[quantity] = row
        if not within(table.value, ours, self.bound_ps):
            self.misses.append(row)


def compare(result, cells, bound_ps, library=None):
    comparison = Comparison(bound_ps, result.units, result.digits, library)
    for report in result.reports:
        comparison.report(cells, report)
    return comparison
