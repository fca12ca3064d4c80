import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import grid, liberty, logic, opensta
from .checks.dcalc_read import DcalcError, read_instance_reports
from .interpolate import lookup
from .spec import ROOT
from .stats import early_late
from .triples import TripleError, edge_states, index_of, is_three_state

TCL = ROOT / "sta" / "sdf.tcl"
BUILD = ROOT / "build"
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
# Entries of a three-state path in Verilog's order, each with the table it comes from
THREE_STATE_ENTRIES = {"01": "cell_rise", "10": "cell_fall", "0z": "cell_rise", "z1": "cell_rise",
                       "1z": "cell_fall", "z0": "cell_fall"}
QUANTITY = {**EDGES, **THREE_STATE_ENTRIES}
COUNTS = (1, 2, 3, 6, 12)            # value counts of a path or IOPATH that Icarus 13 reads
KEYS = ("min", "typ", "max")
DECIMALS = 3                         # 1 ps at the 1 ns timescale
INPUT_TRANSITION = 0.1               # ns, on every input port
OUTPUT_LOAD = 0.01                   # pF, on every output port
DIGITS = 9


class SdfError(Exception):
    pass


# TRIPLES ANYWHERE

def design_point(nominal):
    axes = nominal["sigma_axes"]
    return axes["slew"][grid.design_index(len(axes["slew"]))], axes["load"][grid.design_index(len(axes["load"]))]


def bound_tables(arc, quantity):
    """Point by point on the LVF axes: the early state's mean less three sigma, the late state's mean plus three."""
    states = edge_states(arc, quantity)
    low, high = [], []
    for i in range(len(arc["sigma_index_1"])):
        low.append([])
        high.append([])
        for j in range(len(arc["sigma_index_2"])):
            early, late = early_late([state["mean"][quantity][i][j] for state in states])
            low[i].append(states[early]["mean"][quantity][i][j] - 3 * states[early]["sigma"][quantity][i][j])
            high[i].append(states[late]["mean"][quantity][i][j] + 3 * states[late]["sigma"][quantity][i][j])
    return low, high


def at(index_1, index_2, table, slew, load):
    # A grid point keeps its value to the bit, as triples.triple gives it; lookup rounds to float as OpenSTA does.
    try:
        return table[index_of(index_1, slew, "")][index_of(index_2, load, "")]
    except TripleError:
        return lookup(index_1, index_2, table, slew, load)


def triple_at(arc, quantity, slew, load):
    """min:typ:max of one delay table of a reduced arc at any slew (ns) and load (pF), in ns.

    typ is the default group's nominal on the nominal axes. min and max are typ plus the early and
    late bounds' offsets from typ, interpolated on the LVF axes: the offsets (three sigma and the
    spread of the states) vary slowly, while the delay itself bends between the coarser LVF points.
    On a point of the LVF axes the bounds are the triple's own. A three-state arc's tables come from its
    one state of the table's edge.
    """
    try:
        states = edge_states(arc, quantity)
    except TripleError as error:
        raise SdfError(str(error)) from error
    low, high = bound_tables(arc, quantity)
    typical = liberty.default_nominal(states, quantity)
    slews, loads = arc["sigma_index_1"], arc["sigma_index_2"]
    typ = at(arc["index_1"], arc["index_2"], typical, slew, load)
    try:
        i, j = index_of(slews, slew, ""), index_of(loads, load, "")
        return {"min": low[i][j], "typ": typ, "max": high[i][j]}
    except TripleError:
        pass
    nominal_on_lvf = [[at(arc["index_1"], arc["index_2"], typical, s, c) for c in loads] for s in slews]
    below = [[low[i][j] - nominal_on_lvf[i][j] for j in range(len(loads))] for i in range(len(slews))]
    above = [[high[i][j] - nominal_on_lvf[i][j] for j in range(len(loads))] for i in range(len(slews))]
    return {"min": typ + lookup(slews, loads, below, slew, load),
            "typ": typ,
            "max": typ + lookup(slews, loads, above, slew, load)}


def number(value):
    text = f"{value:.{DECIMALS}f}"
    return text[1:] if text == f"-{0:.{DECIMALS}f}" else text


def triple_text(values):
    return ":".join(number(values[key]) for key in KEYS)


# PATHS

@dataclass
class Iopath:
    input: str
    output: str
    edge: str                        # posedge or negedge for a non-unate input, else empty
    arcs: dict                       # entry (output edge, or one of THREE_STATE_ENTRIES) -> reduced arc

    @property
    def three_state(self):
        return "0z" in self.arcs


def three_state_of(reduced):
    return {pin: data["three_state"] for pin, data in reduced["outputs"].items() if "three_state" in data}


def paths(reduced, functions=None, three_state=None):
    """Per input and output, one unate path, or an edge path each way where the input's sense hangs on the others,
    or a six-entry path from a pin that switches a three-state output's driver.

    Every arc the function implies must be in the reduced results: a model without it would switch in no time.
    """
    functions = functions or {pin: data["function"] for pin, data in reduced["outputs"].items()}
    three_state = three_state_of(reduced) if three_state is None else three_state
    cell = logic.Cell(reduced["cell"], list(reduced["inputs"]), dict(functions), {}, dict(three_state))
    have = {(arc["related_pin"], arc["output"], arc.get("timing_type", "combinational"), arc["timing_sense"]): arc
            for arc in reduced["arcs"]}
    senses, switches = {}, {}
    for arc in cell.arcs():
        key = (arc.related_pin, arc.output, arc.timing_type, arc.timing_sense)
        if key not in have:
            raise SdfError(f"{reduced['cell']} {arc.name} is not in the reduced results")
        group = senses if arc.timing_type == "combinational" else switches
        group.setdefault((arc.related_pin, arc.output), {})[arc.timing_type, arc.timing_sense] = have[key]
    found = []
    for (pin, output), arcs in senses.items():
        if len(arcs) == 1:
            arc, = arcs.values()
            found.append(Iopath(pin, output, "", {"rise": arc, "fall": arc}))
            continue
        positive, negative = arcs["combinational", "positive_unate"], arcs["combinational", "negative_unate"]
        found.append(Iopath(pin, output, "posedge", {"rise": positive, "fall": negative}))
        found.append(Iopath(pin, output, "negedge", {"rise": negative, "fall": positive}))
    for (pin, output), arcs in switches.items():
        kinds = {kind: arc for (kind, _), arc in arcs.items()}
        data = [found_path for found_path in found if found_path.output == output]
        if len(kinds) != 2 or len(data) != 1 or data[0].edge:
            raise SdfError(f"{reduced['cell']} {pin} to {output}: a three-state path needs one enable and one disable "
                           f"arc and one unate data input, found {sorted(kinds)} and "
                           f"{[(path.edge + ' ' + path.input).strip() for path in data]}")
        # 01 and 10 take the data path's triples. Icarus uses them only when the data input switches in the
        # same step, and then takes the smaller of the two paths' delays, which these leave unchanged.
        enable, disable, data_arc = kinds["three_state_enable"], kinds["three_state_disable"], data[0].arcs["rise"]
        found.append(Iopath(pin, output, "", {"01": data_arc, "10": data_arc, "0z": disable, "z1": enable,
                                              "1z": disable, "z0": enable}))
    return found


def input_edge(arc, output_edge):
    if is_three_state(arc):
        return "rise" if arc["timing_sense"] == "positive_unate" else "fall"
    if arc["timing_sense"] == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


# VERILOG MODEL

OPERATORS = {"and": "&", "or": "|", "xor": "^"}


def expression(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        inner = expression(tree[1])
        return f"~{inner}" if tree[1][0] == "pin" else f"~({inner})"
    terms, pending = [], [tree[1], tree[2]]
    while pending:
        branch = pending.pop(0)
        if branch[0] == kind:
            pending[:0] = [branch[1], branch[2]]
            continue
        text = expression(branch)
        terms.append(f"({text})" if branch[0] in OPERATORS else text)
    return f" {OPERATORS[kind]} ".join(terms)


def model(reduced, design, functions, three_state=None):
    """The Verilog model of a cell: its function, and each path's min:typ:max at the design point in ns."""
    name, outputs, inputs = reduced["cell"], list(functions), list(reduced["inputs"])
    three_state = three_state_of(reduced) if three_state is None else three_state
    lines = [f"// Written by vaspread from the reduced results of {name}: min:typ:max in ns",
             f"// at input slew {design[0]:g} ns and load {design[1]:g} pF.",
             "`timescale 1ns/1ps", "", f"module {name} ({', '.join(outputs + inputs)});"]
    lines += [f"  output {pin};" for pin in outputs] + [f"  input {pin};" for pin in inputs] + [""]
    for output, function in functions.items():
        driven = expression(logic.Parser(function).parse())
        if output in three_state:
            # A continuous assignment, not bufif0: when the data input switches in the same delta as the
            # enable, bufif0 passes it on before the enable's event counts and hides the enable path's 01 and 10.
            driven = f"{expression(logic.Parser(three_state[output]).parse())} ? 1'bz : {driven}"
        lines.append(f"  assign {output} = {driven};")
    lines += ["", "  specify"]
    for path, triples in entries_at(reduced, functions, three_state, *design):
        delays = ", ".join(triple_text(values) for values in triples.values())
        if path.edge:
            lines.append(f"    ({path.edge} {path.input} => ({path.output} : {path.input})) = ({delays});")
        else:
            lines.append(f"    ({path.input} => {path.output}) = ({delays});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def entries_at(reduced, functions, three_state, slew, load):
    """Each path with its triples at one slew and load, in the order of its entries."""
    return [(path, {entry: triple_at(arc, QUANTITY[entry], slew, load) for entry, arc in path.arcs.items()})
            for path in paths(reduced, functions, three_state)]


# SDF

def sdf_name(name):
    return re.sub(r"([^A-Za-z0-9_/])", r"\\\1", name)


def sdf_text(top, program, instances):
    """instances: (instance, cell, [(path, {entry: triple})]) in the order to write."""
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{top}")', ' (VENDOR "vaspread")',
             f' (PROGRAM "{program}")', " (DIVIDER /)", " (TIMESCALE 1ns)"]
    for instance, cell, entries in instances:
        lines += [" (CELL", f'  (CELLTYPE "{cell}")', f"  (INSTANCE {sdf_name(instance)})", "  (DELAY", "   (ABSOLUTE"]
        for path, triples in entries:
            port = f"({path.edge} {path.input})" if path.edge else path.input
            if len(triples) not in COUNTS:
                raise SdfError(f"{instance} {port} {path.output}: {len(triples)} values, Icarus reads {COUNTS}")
            values = " ".join(f"({triple_text(triples[entry])})" for entry in path.arcs)
            lines.append(f"    (IOPATH {port} {path.output} {values})")
        lines += ["   )", "  )", " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


# OPENSTA

def run_sta(mode, liberty_path, netlist, top, folder, sdf_path=None):
    """Result text and warning lines of sta/sdf.tcl in one mode: timing or read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = mode if sdf_path is None else f"{mode}.{Path(sdf_path).name}"
    result = folder / f"{stem}.txt"
    settings = {"MODE": mode, "LIBERTY": Path(liberty_path), "NETLIST": Path(netlist), "TOP": top,
                "SDF": Path(sdf_path) if sdf_path else "-", "DIGITS": DIGITS,
                "INPUT_TRANSITION": INPUT_TRANSITION, "LOAD": OUTPUT_LOAD, "RESULT": result}
    return opensta.run(TCL, "VASPREAD_SDF_", settings, folder / f"{stem}.log", result, SdfError)


def read_timing(text):
    """Instances with their cells, and OpenSTA's slew (ns), load (pF) and delay (ns) of each default arc,
    by instance, from pin, to pin, sense and output edge."""
    try:
        instances, reports = read_instance_reports(text)
    except DcalcError as error:
        raise SdfError(str(error)) from error
    timing = {}
    for report in reports:
        for block in [block for block in report.blocks if not block.cond]:
            for arc in block.arcs:
                key = (report.instance, report.from_pin, report.to_pin, block.sense, arc.output_edge)
                if key in timing:
                    raise SdfError(f"OpenSTA result: {' '.join(key)} is reported twice")
                table = arc.tables["Delay"]
                timing[key] = {"slew": table.slew / 1e-9, "load": table.load / 1e-12, "delay": table.value / 1e-9}
    return instances, timing


# VIEWS OF A DESIGN

def load_cells(reduced_folder, nominal_folder, names):
    cells = {}
    for name in sorted(set(names)):
        files = [Path(reduced_folder) / f"{name}.json", Path(nominal_folder) / f"{name}.json"]
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise SdfError(f"cell {name} has no {' or '.join(missing)}")
        reduced, nominal = (json.loads(path.read_text()) for path in files)
        cells[name] = {"reduced": reduced, "design": design_point(nominal)}
    return cells


def design_view(instances, cells):
    return [(instance, cell, entries_at(cells[cell]["reduced"], None, None, *cells[cell]["design"]))
            for instance, cell in sorted(instances.items())]


def instance_point(timing, instance, path, entry):
    """Slew, load and OpenSTA's delay of the arc behind one entry of a path of an instance.

    01 and 10 of a three-state path are its data input's rise and fall; 0z, z1, 1z and z0 are keyed
    by themselves, as OpenSTA names the output edges of three-state arcs.
    """
    arc = path.arcs[entry]
    edge = {"01": "rise", "10": "fall"}.get(entry, entry)
    key = (instance, arc["related_pin"], path.output, arc["timing_sense"], edge)
    if key not in timing:
        raise SdfError(f"OpenSTA reported no input slew and load for {instance} {arc['related_pin']} "
                       f"{input_edge(arc, edge)} -> {path.output} {edge} ({arc['timing_sense']})")
    return timing[key]


def external_load(reduced, path, entry, load):
    """OpenSTA's load of an entry is the total output net capacitance; the reduced tables hold the external
    load, which is that less the output pin's own capacitance of the entry's table edge."""
    return load - liberty.own_capacitance(reduced["outputs"][path.output], QUANTITY[entry])


def instance_view(instances, cells, timing):
    view = []
    for instance, cell in sorted(instances.items()):
        entries = []
        reduced = cells[cell]["reduced"]
        for path in paths(reduced):
            triples = {}
            for entry, arc in path.arcs.items():
                point = instance_point(timing, instance, path, entry)
                load = external_load(reduced, path, entry, point["load"])
                triples[entry] = triple_at(arc, QUANTITY[entry], point["slew"], load)
            entries.append((path, triples))
        view.append((instance, cell, entries))
    return view


def write_views(liberty_path, netlist, top, reduced_folder, nominal_folder, folder):
    """TOP.sdf at each cell's design point and TOP.instance.sdf at each instance's slew and load."""
    folder = Path(folder)
    targets = [folder / f"{top}.sdf", folder / f"{top}.instance.sdf"]
    for path in targets:
        path.unlink(missing_ok=True)
    text, warnings = run_sta("timing", liberty_path, netlist, top, folder / "sta")
    if warnings:
        raise SdfError(f"OpenSTA warns: {' | '.join(warnings[:3])}")
    instances, timing = read_timing(text)
    if not instances:
        raise SdfError(f"{netlist} has no instance")
    cells = load_cells(reduced_folder, nominal_folder, instances.values())
    design = design_view(instances, cells)
    texts = [sdf_text(top, "vaspread.sdf design point", design),
             sdf_text(top, "vaspread.sdf instance slew and load", instance_view(instances, cells, timing))]
    for path, text in zip(targets, texts):
        path.write_text(text)
    return targets, sum(len(entries) for _, _, entries in design)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.sdf")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog")
    parser.add_argument("top", help="top module")
    parser.add_argument("--reduced", type=Path, default=BUILD / "reduced")
    parser.add_argument("--nominal", type=Path, default=BUILD / "nominal")
    parser.add_argument("--folder", type=Path, default=BUILD / "sdf")
    arguments = parser.parse_args(argv)
    try:
        written, count = write_views(arguments.liberty, arguments.netlist, arguments.top, arguments.reduced,
                                     arguments.nominal, arguments.folder)
    except (SdfError, OSError, json.JSONDecodeError, logic.LogicError) as error:
        print(f"sdf: FAIL {error}")
        return 1
    for path in written:
        print(f"sdf: {path} ({count} IOPATHs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
