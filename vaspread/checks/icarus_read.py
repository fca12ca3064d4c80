import re
from dataclasses import dataclass, field
from pathlib import Path

from vaspread import logic

NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
TRIPLE = r"(\d+(?:\.\d+)?):(\d+(?:\.\d+)?):(\d+(?:\.\d+)?)"
VALUE = r"\d+(?:\.\d+)?:\d+(?:\.\d+)?:\d+(?:\.\d+)?"
TRANSITIONS = ("01", "10", "0z", "z1", "1z", "z0")
COUNTS = (1, 2, 3, 6, 12)
# Each transition's position in a list of 1, 2, 3 or 6 values, as IEEE 1364 expands them; of 12 the first six
EXPANSION = {1: (0, 0, 0, 0, 0, 0), 2: (0, 1, 0, 0, 1, 1), 3: (0, 1, 2, 0, 2, 1), 6: (0, 1, 2, 3, 4, 5),
             12: (0, 1, 2, 3, 4, 5)}


class IcarusError(Exception):
    pass


@dataclass
class Delay:
    source: str
    output: str
    edge: str                        # posedge, negedge, or "" for both
    values: dict                     # transition -> ps at min, typ, max
    where: str
    line: int
    count: int

    @property
    def rise(self):
        return self.values["01"]

    @property
    def fall(self):
        return self.values["10"]


def add(delays, source, output, edge, text, where, line):
    """One path or IOPATH of 1, 2, 3, 6 or 12 triples; Icarus 13 stops with a segmentation fault on other counts."""
    triples = [tuple(float(value) * 1000 for value in match) for match in re.findall(TRIPLE, text)]
    if len(triples) not in COUNTS:
        raise IcarusError(f"{where}: {len(triples)} delay values from {source} to {output}; Icarus reads "
                          f"{', '.join(map(str, COUNTS))} and stops on any other count")
    edge = edge or ""
    if any(other[:2] == (source, output) and (other[2] == edge or not other[2] or not edge) for other in delays):
        raise IcarusError(f"{where}: a second delay of {source} to {output}")
    values = {name: triples[index] for name, index in zip(TRANSITIONS, EXPANSION[len(triples)])}
    delays[source, output, edge] = Delay(source, output, edge, values, where, line, len(triples))


# MODELS

# Single-bit pins with ~ & | ^ read as a Liberty function once ~ becomes !
UNREAD = r"~\s*[&|^]|\^\s*~|&&|\|\||(?<![\w$])\d"
EXPRESSION = rf"(?:(?!{UNREAD})[\w$~!&|^()\s])+?"
MODEL_LINES = {
    "timescale": r"`timescale\s+1\s*ns\s*/\s*1\s*ps",
    "module": rf"module\s+({NAME})\s*\(\s*({NAME}(?:\s*,\s*{NAME})*)\s*\)\s*;",
    "port": rf"(input|output)\s+(?:wire\s+)?({NAME}(?:\s*,\s*{NAME})*)\s*;",
    "assign": rf"assign\s+({NAME})\s*=\s*(?!.*(?:{UNREAD}))([\w$~!&|^()\s]+?)\s*;",
    "three_state": rf"assign\s+({NAME})\s*=\s*({EXPRESSION})\s*\?\s*1'bz\s*:\s*({EXPRESSION})\s*;",
    "specify": r"specify", "endspecify": r"endspecify", "endmodule": r"endmodule",
    "path": rf"\(\s*(?:(posedge|negedge)\s+)?({NAME})\s*=>\s*(\(\s*)?({NAME})(?(3)\s*[+-]?:\s*{NAME}\s*\))\s*\)"
            rf"\s*=\s*\(\s*({VALUE}(?:\s*,\s*{VALUE})*)\s*\)\s*;",
}
ALLOWED = {"top": ("timescale",), "header": ("module",),
           "module": ("port", "assign", "three_state", "specify", "endmodule"),
           "specify": ("path", "endspecify"), "end": ()}
NEXT = {"timescale": "header", "module": "module", "specify": "specify", "endspecify": "module", "endmodule": "end"}


@dataclass
class Model:
    name: str
    file: Path
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)    # output -> Liberty function
    three_state: dict = field(default_factory=dict)  # output -> Liberty condition that floats it
    paths: dict = field(default_factory=dict)        # (source, output, edge) -> Delay
    arcs: list = field(default_factory=list)


def liberty_text(expression):
    return re.sub(r"\s+", " ", expression.replace("~", "!")).strip()


def read_model(path):
    path, model, state = Path(path), None, "top"
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, where = raw.split("//", 1)[0].strip(), f"{path.name} line {number}"
        kind, match = next(((kind, re.fullmatch(MODEL_LINES[kind], line)) for kind in ALLOWED[state]
                            if re.fullmatch(MODEL_LINES[kind], line)), (None, None))
        if line and kind is None:
            raise IcarusError(f"{where}: line not understood: {line[:80]!r}")
        state = NEXT.get(kind, state)
        if kind == "module":
            model, listed = Model(match.group(1), path), set(re.split(r"\s*,\s*", match.group(2)))
        elif kind == "port":
            getattr(model, match.group(1) + "s").extend(re.split(r"\s*,\s*", match.group(2)))
        elif kind == "assign":
            model.functions[match.group(1)] = liberty_text(match.group(2))
        elif kind == "three_state":
            model.functions[match.group(1)] = liberty_text(match.group(3))
            model.three_state[match.group(1)] = liberty_text(match.group(2))
        elif kind == "path":
            add(model.paths, match.group(2), match.group(4), match.group(1), match.group(5), where, number)
    if state != "end" or set(model.functions) != set(model.outputs) or listed != {*model.inputs, *model.outputs}:
        raise IcarusError(f"{path.name}: no complete module, ports as declared and one assignment per output")
    try:
        model.arcs = logic.Cell(model.name, model.inputs, dict(sorted(model.functions.items())), {},
                                dict(model.three_state)).arcs()
        # Same arcs in the same order of pins means the same function
        entry = logic.load_catalog()["cell"].get(model.name)
        if entry and logic.Cell(model.name, model.inputs, dict(sorted(entry["outputs"].items())), {},
                                dict(entry.get("three_state", {}))).arcs() != model.arcs:
            raise IcarusError(f"{path.name}: the functions {model.functions} and three-state conditions "
                              f"{model.three_state} are not the catalog's")
    except logic.LogicError as error:
        raise IcarusError(f"{path.name}: {error}") from error
    if {key[:2] for key in model.paths} - {(arc.related_pin, arc.output) for arc in model.arcs}:
        raise IcarusError(f"{path.name}: no state sensitises a specify path")
    return model


# SDF

SDF_TOKEN = re.compile(r'\s+|//[^\n]*|/\*.*?\*/|(\()|(\))|("[^"()\n]*"|[^\s()"]+)|(.)', re.S)
# Icarus 13 reads every value in the unit of the annotated module, 1ns, whatever TIMESCALE says
HEADER = {"SDFVERSION": r'"3\.0"', "TIMESCALE": r"1 ?ns", **dict.fromkeys(
    ["DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS", "TEMPERATURE"], r"[^()]*")}
CELL = re.compile(rf'CELL \(CELLTYPE "({NAME})"\) \(INSTANCE ((?:[\w$]|\\[^\s()])+)\)')
IOPATH = re.compile(rf"\(IOPATH (?:\((posedge|negedge) )?({NAME})(?(1)\)) ({NAME})((?: \({VALUE}\))+)\)")


def sdf_tree(text, name):
    stack, line, last = [[1]], 1, 0
    for match in SDF_TOKEN.finditer(text):
        line, last = line + text.count("\n", last, match.start()), match.start()
        opening, closing, atom, junk = match.groups()
        if junk or closing and len(stack) < 2:
            raise IcarusError(f"{name} line {line}: {match.group()!r} is not understood")
        if opening:
            stack.append([line])
        elif closing:
            stack[-2].append(stack.pop())
        elif atom:
            stack[-1].append(atom)
    if len(stack) != 1 or len(stack[0]) != 2 or not isinstance(stack[0][1], list):
        raise IcarusError(f"{name}: not one balanced DELAYFILE")
    return stack[0][1]


def flat(items):
    return " ".join(f"({flat(item[1:])})" if isinstance(item, list) else item for item in items)


def children(node, key, where):
    if not isinstance(node, list) or node[1:2] != [key] or not all(isinstance(item, list) for item in node[2:]):
        raise IcarusError(f"{where}: expected ({key} ...), found {flat([node])[:60]}")
    return node[2:]


def read_sdf(path):
    """Per (cell type, instance) the IOPATH delays, keyed as the specify paths are."""
    path, delays, header = Path(path), {}, set()
    for item in children(sdf_tree(path.read_text(), path.name), "DELAYFILE", path.name):
        where, key = f"{path.name} line {item[0]}", item[1] if len(item) > 1 else None
        if key in HEADER and key not in header and re.fullmatch(HEADER[key], flat(item[2:])):
            header.add(key)
            continue
        cell = CELL.fullmatch(flat(item[1:4]))
        if cell is None:
            raise IcarusError(f"{where}: ({flat(item[1:])[:60]}) is not understood")
        entries = delays.setdefault((cell.group(1), cell.group(2).replace("\\", "")), {})
        for delay in item[4:]:
            for absolute in children(delay, "DELAY", where):
                for entry in children(absolute, "ABSOLUTE", where):
                    match = IOPATH.fullmatch(flat([entry]))
                    if match is None:
                        raise IcarusError(f"{path.name} line {entry[0]}: {flat([entry])[:80]} is not understood")
                    add(entries, match.group(2), match.group(3), match.group(1), match.group(4),
                        f"{path.name} line {entry[0]}", entry[0])
    if "SDFVERSION" not in header:
        raise IcarusError(f"{path.name}: no SDFVERSION")
    return delays
