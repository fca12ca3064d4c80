import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .spec import ROOT

CATALOG_PATH = ROOT / "cells" / "catalog.toml"
OPTIONS = {"noopiter"}                # deck options a cell may choose by its measured cost


class LogicError(Exception):
    pass


# FUNCTION PARSER

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^*+()'])|(\S))")


def tokenize(text):
    tokens = []
    for name, operator, junk in TOKEN.findall(text):
        if junk:
            raise LogicError(f"function {text!r}: unexpected character {junk!r}")
        tokens.append(name or operator)
    return tokens


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.parse_or()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r}: trailing {self.peek()!r}")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise LogicError(f"function {self.text!r}: unbalanced parenthesis")
            return tree
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise LogicError(f"function {self.text!r}: expected a pin, found {token!r}")
        return ("pin", token)


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"pin {tree[1]} has no value")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(branch) for branch in tree[1:]))


# ARCS AND STATES

@dataclass
class State:
    side: dict                       # side input -> 0 or 1

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side.items())

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side.items())

    @property
    def label(self):
        return "".join(str(level) for level in self.side.values()) or "-"


@dataclass
class Arc:
    cell: str
    output: str
    related_pin: str
    timing_sense: str                # positive_unate or negative_unate
    states: list = field(default_factory=list)
    timing_type: str = "combinational"   # or three_state_enable, three_state_disable
    levels: dict = field(default_factory=dict)    # state label -> output level while driven (three-state arcs)

    @property
    def name(self):
        if self.timing_type != "combinational":
            return f"{self.related_pin}_{self.output}_{self.timing_type.split('_')[-1]}"
        sense = "pos" if self.timing_sense == "positive_unate" else "neg"
        return f"{self.related_pin}_{self.output}_{sense}"

    def output_edges(self, state):
        """Output edges a state's table holds: both for a combinational arc; for a three-state arc the
        edge of Liberty's tables, rise for z to 1 and 0 to z, fall for z to 0 and 1 to z."""
        if self.timing_type == "combinational":
            return ("rise", "fall")
        high = self.levels[state.label]
        if self.timing_type == "three_state_enable":
            return ("rise",) if high else ("fall",)
        return ("fall",) if high else ("rise",)

    def quantities(self, state):
        """Liberty tables that a state's runs measure: every table of a combinational arc, the delay and
        transition of its one edge for a three-state arc."""
        edges = self.output_edges(state)
        return tuple(f"cell_{edge}" for edge in edges) + tuple(f"{edge}_transition" for edge in edges)

    @property
    def three_state(self):
        return self.timing_type != "combinational"


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict                    # output pin -> function text
    pg_pins: dict
    three_state: dict = field(default_factory=dict)
    options: tuple = ()              # ngspice .option words of every deck of the cell

    def arcs(self):
        found = []
        for output, function in self.outputs.items():
            tree = Parser(function).parse()
            disable = Parser(self.three_state[output]).parse() if output in self.three_state else None
            unknown = (pins_of(tree) | (pins_of(disable) if disable else set())) - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: function of {output} names unknown pins {sorted(unknown)}")
            for pin in self.inputs:
                others = [other for other in self.inputs if other != pin]
                by_sense = {"positive_unate": [], "negative_unate": []}
                enabling, levels_of = [], {}
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, levels))
                    off = [disable is not None and evaluate(disable, {**side, pin: level}) for level in (0, 1)]
                    if off[0] != off[1]:
                        # The pin switches the driver: a three-state arc, whose state sets the driven level.
                        on = 0 if off[1] else 1
                        enabling.append((State(side), 1 if off[1] else 0))
                        levels_of[State(side).label] = int(evaluate(tree, {**side, pin: on}))
                        continue
                    if off[0]:
                        continue
                    low = evaluate(tree, {**side, pin: 0})
                    high = evaluate(tree, {**side, pin: 1})
                    if low == high:
                        continue
                    sense = "positive_unate" if high else "negative_unate"
                    by_sense[sense].append(State(side))
                for sense in ("positive_unate", "negative_unate"):
                    if by_sense[sense]:
                        found.append(Arc(self.name, output, pin, sense, by_sense[sense]))
                for kind, sense_when_high in (("three_state_enable", "negative_unate"),
                                              ("three_state_disable", "positive_unate")):
                    states = [state for state, _ in enabling]
                    if not states:
                        continue
                    if len({high for _, high in enabling}) != 1:
                        raise LogicError(f"{self.name}: {pin} disables {output} at one level in some states and "
                                         f"at the other in others")
                    # A pin that disables when high enables on its falling edge and disables on its rising one.
                    high = enabling[0][1]
                    flip = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
                    sense = sense_when_high if high else flip[sense_when_high]
                    found.append(Arc(self.name, output, pin, sense, states, kind, dict(levels_of)))
        return found


def axis_groups(arcs):
    """Arc name to the names of the arcs that must share its axes: the combinational arcs of both senses
    from one pin to one output, which a non_unate group merges; every other arc stands alone."""
    members = {}
    for arc in arcs:
        key = (arc.output, arc.related_pin) if not arc.three_state else (arc.output, arc.related_pin, arc.name)
        members.setdefault(key, []).append(arc.name)
    return {name: tuple(names) for names in members.values() for name in names}


def load_catalog(path=CATALOG_PATH):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"cell catalog {path} is missing")
    data = tomllib.loads(path.read_text())
    for key in ("kit", "library", "header", "ci", "cell"):
        if key not in data:
            raise LogicError(f"cell catalog {path} has no {key}")
    return data


def cell(name, catalog=None):
    catalog = catalog or load_catalog()
    if name not in catalog["cell"]:
        raise LogicError(f"cell {name} is not in the catalog")
    entry = catalog["cell"][name]
    options = tuple(entry.get("options", ()))
    unknown = [word for word in options if word not in OPTIONS]
    if unknown:
        raise LogicError(f"cell {name}: options {unknown} are not among {sorted(OPTIONS)}")
    return Cell(name, list(entry["inputs"]), dict(entry["outputs"]), dict(entry["pg_pins"]),
                dict(entry.get("three_state", {})), options)
