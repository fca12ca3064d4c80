import argparse
import json
import re
import sys
from pathlib import Path

from vaspread import logic, sdf, spec
from vaspread.checks.annotated import compare_annotated, read_annotated
from vaspread.checks.mapping import MappingError, read_mapped
from vaspread.sdf import EDGES, KEYS, QUANTITY, THREE_STATE_ENTRIES, SdfError
from vaspread.spec import ROOT

FOLDER = ROOT / "build" / "sdf"
CASE = ROOT / "tests" / "cases" / "sdf"
CASE_FOLDER = ROOT / "build" / "sdf_case"
THREE_STATE_CASE = ROOT / "tests" / "cases" / "icarus_three_state" / "case"
THREE_STATE_FOLDER = ROOT / "build" / "three_state_case"
REPORT = ROOT / "build" / "report" / "sdf.json"
HALF = 0.5 * 10 ** -sdf.DECIMALS + 1e-12     # ns, the most a written value may lie from ours
EDGE_PATH = re.compile(r"\((posedge|negedge) (\w+) => \((\w+) : (\w+)\)\) = \(([\d.:-]+), ([\d.:-]+)\);")
SIX = re.compile(r"\((\w+) => (\w+)\) = \(((?:[\d.:]+, ){5}[\d.:]+)\);")


# READING SDF

def nested(text):
    stack = [[]]
    for token in re.findall(r'\(|\)|"[^"]*"|(?:\\.|[^\s()"\\])+', text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise SdfError("SDF closes more parentheses than it opens")
            inner = stack.pop()
            stack[-1].append(inner)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list):
        raise SdfError("SDF is not one parenthesised DELAYFILE")
    return stack[0][0]


def triple_of(value, where):
    parts = value[0].split(":") if len(value) == 1 and isinstance(value[0], str) else []
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        numbers = []
    if len(numbers) != 3:
        raise SdfError(f"{where}: {value} is not a min:typ:max triple")
    return dict(zip(KEYS, numbers))


def read_sdf(text):
    """The header entries and every IOPATH of an SDF of DELAY ABSOLUTE entries."""
    tree = nested(text)
    if tree[0] != "DELAYFILE":
        raise SdfError("SDF does not start with DELAYFILE")
    header, iopaths = {}, []
    for entry in tree[1:]:
        if entry[0] != "CELL":
            header[entry[0]] = " ".join(str(item).strip('"') for item in entry[1:])
            continue
        fields = {item[0]: item[1:] for item in entry[1:]}
        cell = fields["CELLTYPE"][0].strip('"')
        instance = re.sub(r"\\(.)", r"\1", fields["INSTANCE"][0]) if fields.get("INSTANCE") else ""
        for delay in fields.get("DELAY", []):
            for item in delay[1:]:
                where = f"instance {instance}, {item[:3]}"
                if delay[0] != "ABSOLUTE" or item[0] != "IOPATH" or len(item) not in (5, 9):
                    raise SdfError(f"{where}: only ABSOLUTE IOPATHs with a rise and a fall triple, or the six "
                                   f"of a three-state path, are read")
                port = item[1]
                edge, pin = (port[0], port[1]) if isinstance(port, list) else ("", port)
                names = EDGES if len(item) == 5 else THREE_STATE_ENTRIES
                iopaths.append({"instance": instance, "cell": cell, "edge": edge, "input": pin, "output": item[2],
                                **{name: triple_of(value, where) for name, value in zip(names, item[3:])}})
    return header, iopaths


def check_header(header, top):
    failures = []
    for key, value in (("SDFVERSION", "3.0"), ("DESIGN", top), ("TIMESCALE", "1ns")):
        if header.get(key) != value:
            failures.append(f"SDF {key} is {header.get(key)!r}, not {value!r}")
    return failures


# TRIPLES AGAINST OURS AND OPENSTA

def compare_view(iopaths, instances, cells, bound_ps, timing=None):
    """Each IOPATH's written triple against ours rounded, and with timing its typ against OpenSTA's delay.

    Without timing the triples are those of each cell's design point; with it, of each instance's own
    slew and load as OpenSTA reports them.
    """
    expected = {(instance, path.edge, path.input, path.output): (cell, path) for instance, cell in instances.items()
                for path in sdf.paths(cells[cell]["reduced"])}
    found = {(row["instance"], row["edge"], row["input"], row["output"]): row for row in iopaths}
    failures = [f"IOPATH {' '.join(filter(None, key))} is missing" for key in sorted(set(expected) - set(found))]
    failures += [f"IOPATH {' '.join(filter(None, key))} is no arc of the design"
                 for key in sorted(set(found) - set(expected))]
    if len(found) != len(iopaths):
        failures.append("an IOPATH is written twice")
    summary = {"iopaths": len(iopaths), "compared": 0, "worst": None, "misses": [], "failures": failures}
    for key in sorted(set(found) & set(expected)):
        cell, path = expected[key]
        row = found[key]
        where = f"{key[0]} {' '.join(filter(None, key[1:3]))} -> {key[3]}"
        if row["cell"] != cell:
            failures.append(f"{where}: CELLTYPE {row['cell']}, the netlist has {cell}")
            continue
        written = [name for name in QUANTITY if name in row]
        if written != list(path.arcs):
            failures.append(f"{where}: written entries {written}, the path has {list(path.arcs)}")
            continue
        for edge, arc in path.arcs.items():
            quantity = QUANTITY[edge]
            try:
                point = sdf.instance_point(timing, key[0], path, edge) if timing is not None else None
            except SdfError as error:
                failures.append(str(error))
                continue
            if point:
                slew, load = point["slew"], sdf.external_load(cells[cell]["reduced"], path, edge, point["load"])
            else:
                slew, load = cells[cell]["design"]
            ours = sdf.triple_at(arc, quantity, slew, load)
            off = [name for name in KEYS if abs(row[edge][name] - ours[name]) > HALF]
            if off:
                failures.append(f"{where} {edge}: written {sdf.triple_text(row[edge])}, ours {ours['min']:.6f}:"
                                f"{ours['typ']:.6f}:{ours['max']:.6f} ns does not round to it ({', '.join(off)})")
            if point is None:
                continue
            difference = (ours["typ"] - point["delay"]) * 1e3
            figure = {"where": f"{where} {edge}", "slew_ns": slew, "load_pf": load, "ours_ps": ours["typ"] * 1e3,
                      "opensta_ps": point["delay"] * 1e3, "difference_ps": difference}
            summary["compared"] += 1
            if summary["worst"] is None or abs(difference) > abs(summary["worst"]["difference_ps"]):
                summary["worst"] = figure
            if abs(difference) > bound_ps:
                summary["misses"].append(figure)
    return summary


# OPENSTA READS THE SDF

def annotation(text, warnings):
    match = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, re.M)
    failures = [f"OpenSTA {warning}" for warning in warnings]
    if not match:
        return {"total": 0, "annotated": 0, "failures": failures + ["report_annotated_delay gives no cell arcs line"]}
    total, annotated, missing = (int(value) for value in match.groups())
    if total == 0:
        failures.append("the design has no cell arc")
    if missing:
        listed = re.findall(r"^\s*delay\s+(.+?)\s*$", text.split("Unannotated Arcs", 1)[-1], re.M)
        failures.append(f"{missing} of {total} cell arcs not annotated: {', '.join(listed[:5])}")
    return {"total": total, "annotated": annotated, "failures": failures}


def read_gate(liberty, netlist, top, path, folder):
    text, warnings = sdf.run_sta("read", liberty, netlist, top, Path(folder) / "sta", path)
    return annotation(text, warnings)


# GATES

def annotated_gate(liberty, netlist, top, path, folder):
    text, warnings = sdf.run_sta("annotated", liberty, netlist, top, Path(folder) / "sta", path)
    _, iopaths = read_sdf(Path(path).read_text())
    return compare_annotated(iopaths, read_annotated(text), warnings)


def design_gate(liberty, netlist, top, folder, reduced, nominal):
    """Both SDF files of a design: triples against ours and OpenSTA, and read back by OpenSTA."""
    bound_ps = spec.load()["bounds"]["interpolation_ps"]
    folder = Path(folder)
    text, warnings = sdf.run_sta("timing", liberty, netlist, top, folder / "sta")
    instances, timing = sdf.read_timing(text)
    cells = sdf.load_cells(reduced, nominal, instances.values())
    summary = {"bound_ps": bound_ps, "files": {}}
    for suffix, with_timing in (("sdf", False), ("instance.sdf", True)):
        path = folder / f"{top}.{suffix}"
        if not path.is_file():
            raise SdfError(f"{path} is missing; run python -m vaspread.sdf first")
        header, iopaths = read_sdf(path.read_text())
        figures = compare_view(iopaths, instances, cells, bound_ps, timing if with_timing else None)
        figures["failures"] = check_header(header, top) + figures["failures"]
        if with_timing:
            figures["failures"] += [f"OpenSTA {line}" for line in warnings]
        figures["read_sdf"] = read_gate(liberty, netlist, top, path, folder)
        summary["files"][path.name] = figures
    return summary


def case_gate(case, folder):
    """The hand-made case: its models carry edge paths, its SDFs edge IOPATHs, and both pass the design gate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = case / "design.v"
    top = re.search(r"^\s*module\s+(\w+)", netlist.read_text(), re.M).group(1)
    # The Icarus gate takes the case folder whole: netlist, models and SDF files.
    (folder / "design.v").write_text(netlist.read_text())
    failures = []
    for source in sorted((case / "reduced").glob("*.json")):
        name = source.stem
        cells = sdf.load_cells(case / "reduced", case / "nominal", [name])
        reduced, design = cells[name]["reduced"], cells[name]["design"]
        functions = {pin: data["function"] for pin, data in reduced["outputs"].items()}
        text = sdf.model(reduced, design, functions)
        (folder / f"{name}.v").write_text(text)
        edge_inputs = {path.input for path in sdf.paths(reduced, functions) if path.edge}
        if not edge_inputs:
            failures.append(f"{name} has no input whose sense hangs on the others")
        edge_paths = {(edge, pin): (rise, fall) for edge, pin, _, _, rise, fall in EDGE_PATH.findall(text)}
        for pin in sorted(edge_inputs):
            triples = [value for edge in ("posedge", "negedge") for value in edge_paths.get((edge, pin), ())]
            if len(triples) != 4 or len(set(triples)) != 4:
                failures.append(f"{name} model: {pin} has not four distinct edge triples: {triples}")
            if re.search(rf"\({pin} => ", text):
                failures.append(f"{name} model: {pin} also has a unate path")
    files, count = sdf.write_views(case / "case.lib", netlist, top, case / "reduced", case / "nominal", folder)
    for path in files:
        plain = [line for line in path.read_text().splitlines() if re.match(r"\s*\(IOPATH \w", line)]
        if plain or "(IOPATH (posedge " not in path.read_text():
            failures.append(f"{path.name}: {len(plain)} IOPATHs without an edge")
    summary = design_gate(case / "case.lib", netlist, top, folder, case / "reduced", case / "nominal")
    summary["case"] = {"iopaths": count, "failures": failures, "checked": "edge paths in the models and SDFs"}
    return summary


def three_state_gate(case, folder):
    """The hand-made three-state case: six distinct triples per three-state path in the models, TOP.sdf for
    Icarus at the design point, and both SDF files through the design gate on the case's Liberty, with every
    entry's min and max against the delay OpenSTA annotates from it."""
    case, folder = Path(case), Path(folder)
    netlist = case / "design.v"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.v"), *folder.glob("*.sdf")]:
        stale.unlink()
    top, listed = read_mapped(netlist)
    (folder / "design.v").write_text(netlist.read_text())
    names = [path.stem for path in sorted((case / "reduced").glob("*.json"))]
    cells = sdf.load_cells(case / "reduced", case / "nominal", names)
    failures = []
    for name in names:
        reduced, design = cells[name]["reduced"], cells[name]["design"]
        functions = {pin: data["function"] for pin, data in reduced["outputs"].items()}
        text = sdf.model(reduced, design, functions)
        (folder / f"{name}.v").write_text(text)
        six = SIX.findall(text)
        if not six:
            failures.append(f"{name} model: no six-entry path")
        for pin, output, values in six:
            triples = values.split(", ")
            if len(set(triples)) != 6 or any(len(set(value.split(":"))) != 3 for value in triples):
                failures.append(f"{name} model: {pin} to {output} has not six distinct triples of distinct "
                                f"min, typ and max: {triples}")
    instances = {instance.name: instance.cell for instance in listed}
    if set(instances.values()) - set(names):
        raise SdfError(f"{netlist.name} uses cells {sorted(set(instances.values()) - set(names))} the case lacks")
    path = folder / f"{top}.sdf"
    path.write_text(sdf.sdf_text(top, "vaspread.sdf design point", sdf.design_view(instances, cells)))

    # OPENSTA ON THE CASE'S LIBERTY
    # The files OpenSTA reads go to a folder of their own: the Icarus gate takes every SDF beside the models.
    liberty = case / "case.lib"
    if not liberty.is_file():
        raise SdfError(f"{liberty} is missing; tests/cases/icarus_three_state/make_liberty.py writes it")
    opensta_folder = folder / "opensta"
    written, _ = sdf.write_views(liberty, netlist, top, case / "reduced", case / "nominal", opensta_folder)
    if written[0].read_text() != path.read_text():
        failures.append(f"{path.name} is not the design-point SDF that vaspread.sdf writes")
    summary = design_gate(liberty, netlist, top, opensta_folder, case / "reduced", case / "nominal")
    iopaths = 0
    for written_path in written:
        _, rows = read_sdf(written_path.read_text())
        iopaths += len(rows)
        if not any("0z" in row for row in rows):
            failures.append(f"{written_path.name}: no six-entry IOPATH")
        summary["files"][written_path.name]["annotated"] = annotated_gate(liberty, netlist, top, written_path,
                                                                          opensta_folder)
    summary["case"] = {"iopaths": iopaths, "failures": failures,
                       "checked": "six-entry paths in the models and SDF files, and OpenSTA's annotation of "
                                  "every entry"}
    return summary


def show(summary):
    failed = False
    for name, figures in summary["files"].items():
        worst = figures["worst"]
        if worst:
            print(f"sdf: {name}: {figures['iopaths']} IOPATHs, {figures['compared']} typ compared with OpenSTA, "
                  f"worst {worst['difference_ps']:+.6f} ps at {worst['where']} (bound {summary['bound_ps']:g} ps)")
        else:
            print(f"sdf: {name}: {figures['iopaths']} IOPATHs at the design point")
        read = figures["read_sdf"]
        print(f"sdf: {name}: read_sdf annotates {read['annotated']} of {read['total']} cell arcs")
        annotated = figures.get("annotated", {"failures": []})
        if "annotated" in figures:
            print(f"sdf: {name}: {annotated['compared']} annotated delays equal to their written min or max")
            for note in annotated["notes"]:
                print(f"sdf: note {name}: {note}")
        for miss in figures["misses"]:
            print(f"sdf: MISS {name} {miss['where']} at {miss['slew_ns']:.6f} ns, {miss['load_pf']:.6f} pF: "
                  f"OpenSTA {miss['opensta_ps']:.6f} ps, ours {miss['ours_ps']:.6f} ps")
        failures = figures["failures"] + read["failures"] + annotated["failures"]
        for failure in failures:
            print(f"sdf: FAIL {name}: {failure}")
        failed |= bool(figures["misses"] or failures or not figures["iopaths"])
    if "case" in summary:
        print(f"sdf: case: {summary['case']['iopaths']} IOPATHs, {summary['case']['checked']} checked")
        for failure in summary["case"]["failures"]:
            print(f"sdf: FAIL case: {failure}")
        failed |= bool(summary["case"]["failures"])
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.checks.sdf")
    commands = parser.add_subparsers(dest="command", required=True)
    design = commands.add_parser("design", help="the SDF files of a design that python -m vaspread.sdf wrote")
    design.add_argument("liberty", type=Path)
    design.add_argument("netlist", type=Path)
    design.add_argument("top")
    design.add_argument("--folder", type=Path, default=FOLDER)
    design.add_argument("--reduced", type=Path, default=ROOT / "build" / "reduced")
    design.add_argument("--nominal", type=Path, default=ROOT / "build" / "nominal")
    design.add_argument("--report", type=Path, default=REPORT)
    case = commands.add_parser("case", help="the hand-made non-unate case, written and checked")
    case.add_argument("case", type=Path, nargs="?", default=CASE)
    case.add_argument("--folder", type=Path, default=CASE_FOLDER)
    three_state = commands.add_parser("three-state", help="the hand-made three-state case, written and checked")
    three_state.add_argument("case", type=Path, nargs="?", default=THREE_STATE_CASE)
    three_state.add_argument("--folder", type=Path, default=THREE_STATE_FOLDER)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "design":
            summary = design_gate(arguments.liberty, arguments.netlist, arguments.top, arguments.folder,
                                  arguments.reduced, arguments.nominal)
            arguments.report.parent.mkdir(parents=True, exist_ok=True)
            arguments.report.write_text(json.dumps(summary, indent=1))
        elif arguments.command == "case":
            summary = case_gate(arguments.case, arguments.folder)
        else:
            summary = three_state_gate(arguments.case, arguments.folder)
    except (SdfError, OSError, json.JSONDecodeError, logic.LogicError, spec.SpecError, MappingError) as error:
        print(f"sdf: FAIL {error}")
        return 1
    return 1 if show(summary) else 0


if __name__ == "__main__":
    sys.exit(main())
