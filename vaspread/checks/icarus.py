import argparse
import itertools
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vaspread import logic
from vaspread.checks.mapping import CONSTANT, MappingError, read_mapped
from vaspread.spec import ROOT

CORNERS = ("min", "typ", "max")
TOLERANCE = 0.5                      # ps; Icarus rounds every delay to the 1 ps precision
FOLDER = ROOT / "build" / "icarus"
REPORT = ROOT / "build" / "report" / "icarus.json"
NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
TRIPLE = r"(\d+(?:\.\d+)?):(\d+(?:\.\d+)?):(\d+(?:\.\d+)?)"


class IcarusError(Exception):
    pass


@dataclass
class Delay:
    source: str
    output: str
    edge: str                        # posedge, negedge, or "" for both
    rise: tuple                      # ps at min, typ, max for a rising output
    fall: tuple
    where: str


def add(delays, match, output_group, where):
    values = [float(value) * 1000 for value in match.group(*range(output_group + 1, output_group + 7))]
    source, output, edge = match.group(2), match.group(output_group), match.group(1) or ""
    if any(other[:2] == (source, output) and (other[2] == edge or not other[2] or not edge) for other in delays):
        raise IcarusError(f"{where}: a second delay of {source} to {output}")
    delays[source, output, edge] = Delay(source, output, edge, tuple(values[:3]), tuple(values[3:]), where)


# MODELS

# Single-bit pins with ~ & | ^ read as a Liberty function once ~ becomes !
UNREAD = r"~\s*[&|^]|\^\s*~|&&|\|\||(?<![\w$])\d"
MODEL_LINES = {
    "timescale": r"`timescale\s+1\s*ns\s*/\s*1\s*ps",
    "module": rf"module\s+({NAME})\s*\(\s*({NAME}(?:\s*,\s*{NAME})*)\s*\)\s*;",
    "port": rf"(input|output)\s+(?:wire\s+)?({NAME}(?:\s*,\s*{NAME})*)\s*;",
    "assign": rf"assign\s+({NAME})\s*=\s*(?!.*(?:{UNREAD}))([\w$~!&|^()\s]+?)\s*;",
    "specify": r"specify", "endspecify": r"endspecify", "endmodule": r"endmodule",
    "path": rf"\(\s*(?:(posedge|negedge)\s+)?({NAME})\s*=>\s*(\(\s*)?({NAME})(?(3)\s*[+-]?:\s*{NAME}\s*\))\s*\)"
            rf"\s*=\s*\(\s*{TRIPLE}\s*,\s*{TRIPLE}\s*\)\s*;",
}
ALLOWED = {"top": ("timescale",), "header": ("module",), "module": ("port", "assign", "specify", "endmodule"),
           "specify": ("path", "endspecify"), "end": ()}
NEXT = {"timescale": "header", "module": "module", "specify": "specify", "endspecify": "module", "endmodule": "end"}


@dataclass
class Model:
    name: str
    file: Path
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)    # output -> Liberty function
    paths: dict = field(default_factory=dict)        # (source, output, edge) -> Delay
    arcs: list = field(default_factory=list)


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
            model.functions[match.group(1)] = re.sub(r"\s+", " ", match.group(2).replace("~", "!"))
        elif kind == "path":
            add(model.paths, match, 4, where)
    if state != "end" or set(model.functions) != set(model.outputs) or listed != {*model.inputs, *model.outputs}:
        raise IcarusError(f"{path.name}: no complete module, ports as declared and one assignment per output")
    try:
        model.arcs = logic.Cell(model.name, model.inputs, dict(sorted(model.functions.items())), {}).arcs()
        # Same arcs in the same order of pins means the same function
        entry = logic.load_catalog()["cell"].get(model.name)
        if entry and logic.Cell(model.name, model.inputs, dict(sorted(entry["outputs"].items())), {}).arcs() != \
                model.arcs:
            raise IcarusError(f"{path.name}: the functions {model.functions} are not the catalog's")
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
IOPATH = re.compile(rf"\(IOPATH (?:\((posedge|negedge) )?({NAME})(?(1)\)) ({NAME}) \({TRIPLE}\) \({TRIPLE}\)\)")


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
                    add(entries, match, 3, f"{path.name} line {entry[0]}")
    if "SDFVERSION" not in header:
        raise IcarusError(f"{path.name}: no SDFVERSION")
    return delays


# PROBES

@dataclass
class Probe:
    group: str                       # the file whose triples are compared
    scope: str                       # hierarchical name of the instance in the bench
    model: Model
    pin: str
    output: str
    side: dict
    edge: str                        # of the input, rise or fall
    rises: bool                      # of the output
    delay: Delay


def probes_of(model, group, scope, delays, what):
    """Every sensitising state of every arc in both input edges, each with the delay entry that applies."""
    found = []
    for arc in model.arcs:
        pair = (arc.related_pin, arc.output)
        if sum((other.related_pin, other.output) == pair for other in model.arcs) == 2 and (*pair, "") in delays:
            raise IcarusError(f"{what}: non-unate {arc.related_pin} has one delay to {arc.output} for both edges")
        for state, edge in itertools.product(arc.states, ("rise", "fall")):
            delay = delays.get((*pair, "posedge" if edge == "rise" else "negedge")) or delays.get((*pair, ""))
            if delay is None:
                raise IcarusError(f"{what}: no delay of {arc.related_pin} {edge} to {arc.output}")
            rises = (edge == "rise") == (arc.timing_sense == "positive_unate")
            found.append(Probe(group, scope, model, *pair, state.side, edge, rises, delay))
    return found


def design_probes(models, instances, delays, group):
    # An IOPATH that matches no instance or path makes Icarus print an SDF ERROR line, which fails the output
    by_name, probes = {model.name: model for model in models}, []
    for instance in instances:
        model = by_name.get(instance.cell)
        if model is None:
            raise IcarusError(f"no model of {instance.cell} (instance {instance.name})")
        # Icarus collapses an input port into its net, so forcing one pin forces every pin on that net
        nets = [net for pin, net in instance.pins.items() if pin in model.inputs and not re.fullmatch(CONSTANT, net)]
        if len(set(nets)) != len(nets):
            raise IcarusError(f"instance {instance.name} ties inputs to one net; its arcs cannot be driven apart")
        raw, scope = instance.name.lstrip("\\"), f"dut.{instance.name}" + " " * instance.name.startswith("\\")
        probes += probes_of(model, group, scope, delays.get((instance.cell, raw), {}), f"{group} instance {raw}")
    return probes


# BENCH

def bench_text(probes, gap, top=None, sdf=None, models=()):
    outputs = list(dict.fromkeys((probe.scope, probe.output) for probe in probes))
    lines = ["`timescale 1ns/1ps", "module icarus_bench;"]
    lines += [f"  {top} dut ();"] if top else [f"  {model.name} m{index} ();" for index, model in enumerate(models)]
    lines += [f'  always @({scope}.{output}) $display("CHANGE {index} %t %b", $realtime, {scope}.{output});'
              for index, (scope, output) in enumerate(outputs)]
    lines += ["  initial begin", '    $timeformat(-12, 0, "", 0);']
    lines += [f'    $sdf_annotate("{Path(sdf).resolve()}", dut);'] if sdf else []
    for scope, group in itertools.groupby(enumerate(probes), key=lambda pair: pair[1].scope):
        for number, probe in group:
            start = {**probe.side, probe.pin: 0 if probe.edge == "rise" else 1}
            lines += [f"    force {scope}.{pin} = 1'b{level};" for pin, level in start.items()] + [
                f'    #{gap} $display("STEP {number} %t %b", $realtime, {scope}.{probe.output});',
                f"    force {scope}.{probe.pin} = 1'b{1 - start[probe.pin]};", f'    #{gap} $display("DONE {number}");']
        lines += [f"    release {scope}.{pin};" for pin in start] + [f"    #{gap};"]
    lines += ['    $display("END %t", $realtime);', "  end", "endmodule", ""]
    return "\n".join(lines), outputs


def simulate(folder, label, corner, bench, sources):
    """Icarus's -T picks the triple entry at compile time, for the specify blocks and for $sdf_annotate."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{label}.v").write_text(bench)
    compiled = folder / f"{label}_{corner}.vvp"
    for command in (["iverilog", "-gspecify", f"-T{corner}", "-s", "icarus_bench", "-o", str(compiled),
                     str(folder / f"{label}.v"), *map(str, sources)], ["vvp", "-n", str(compiled)]):
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if result.returncode != 0 or result.stderr.strip():
            told = " | ".join(line for line in (result.stderr + result.stdout).splitlines() if line.strip())
            raise IcarusError(f"{command[0]} exit {result.returncode}: {told[:400]}")
    (folder / f"{label}_{corner}.out").write_text(result.stdout)
    return result.stdout


# OUTPUT

OUTPUT = re.compile(r"DONE (\d+)|STEP (\d+) (\d+) ([01xz])|CHANGE (\d+) (\d+) ([01xz])")


def read_output(text, probes, outputs):
    lines, measured, current = text.splitlines(), {}, None
    if not lines or not re.fullmatch(r"END \d+", lines[-1]):
        raise IcarusError("bench output does not end in an END line")
    for number, line in enumerate(lines[:-1], 1):
        match = OUTPUT.fullmatch(line)
        done, step, change = match.group(1, 2, 5) if match else (None, None, None)
        if not match or step and (int(step) >= len(probes) or int(step) in measured) or \
                change and int(change) >= len(outputs) or done and int(done) != current:
            raise IcarusError(f"bench output line {number} not understood: {line[:120]!r}")
        if step:
            current = int(step)
            measured[current] = (int(match.group(3)), match.group(4), [])
        elif done:
            current = None
        elif current is not None and outputs[int(change)] == (probes[current].scope, probes[current].output):
            measured[current][2].append((int(match.group(6)), match.group(7)))
    return [measure(probe, measured.get(index)) for index, probe in enumerate(probes)]


def measure(probe, record):
    start, end = ("0", "1") if probe.rises else ("1", "0")
    if record is None or record[1] != start:
        return f"output {record[1] if record else 'never stepped'} before the edge, expected {start}"
    if len(record[2]) != 1 or record[2][0][1] != end:
        return f"output changes {record[2]}, expected one to {end}" + ": not sensitised" * (not record[2])
    return record[2][0][0] - record[0]


def describe(probe):
    side = " ".join(f"{pin}={level}" for pin, level in probe.side.items()) or "no side input"
    return (f"{probe.scope.removeprefix('dut.').strip()} {probe.model.name} {probe.pin} {probe.edge} "
            f"{probe.output} {'rise' if probe.rises else 'fall'} ({side})")


# GATE

def compare(probes, results, corner, summary, measured):
    for probe, result in zip(probes, results):
        row = summary["files"].setdefault(probe.group, {}).setdefault(corner, {"compared": 0, "worst_ps": None})
        expected = (probe.delay.rise if probe.rises else probe.delay.fall)[CORNERS.index(corner)]
        if isinstance(result, str):
            summary["failures"].append(f"{probe.group} {corner}: {describe(probe)}: {result}")
            continue
        if abs(result - expected) > TOLERANCE:
            summary["failures"].append(f"{probe.group} {corner}: {describe(probe)}: measured {result} ps, "
                                       f"{probe.delay.where} gives {expected:g} ps")
        row["compared"] += 1
        if row["worst_ps"] is None or abs(result - expected) > abs(row["worst_ps"]):
            row.update(worst_ps=result - expected, where=describe(probe))
        key = (probe.group, probe.scope, probe.pin, probe.output, corner)
        measured.setdefault(key, {}).setdefault((probe.edge, probe.rises), set()).add(result)


def apart(measured, summary):
    """A non-unate input must give four different delays, one per pair of input and output edge."""
    for (group, scope, pin, output, corner), pairs in measured.items():
        if {rises for _, rises in pairs} != {True, False} or len(pairs) < 3:
            continue
        delays = {f"{pin} {edge} {output} {'rise' if rises else 'fall'}": sorted(values)
                  for (edge, rises), values in sorted(pairs.items())}
        where = f"{group} {corner}: {scope.removeprefix('dut.').strip()} {pin} to {output}"
        summary["non_unate"].append({"where": where, "delays_ps": delays})
        values = [value for each in delays.values() for value in each]
        if len(values) != 4 or len(set(values)) != 4:
            summary["failures"].append(f"{where}: the four edge pairs do not keep four delays apart: {delays}")
    if not summary["non_unate"]:
        summary["failures"].append("the case holds no non-unate input")


def run_gate(model_files, sdf_files, netlist, top, folder, reference=None, non_unate=False):
    """reference maps a simulated file to the file whose triples are expected, by default itself."""
    reference, measured = reference or {}, {}
    summary = {"corners": list(CORNERS), "tolerance_ps": TOLERANCE, "files": {}, "non_unate": [], "failures": []}
    expected = [read_model(reference.get(path, path)) for path in model_files]
    probes = [probe for index, model in enumerate(expected)
              for probe in probes_of(model, model.file.name, f"m{index}", model.paths, model.file.name)]
    jobs = [("models", probes, {"models": expected}, model_files)]
    module, instances = read_mapped(netlist) if sdf_files else (top, [])
    if module != top:
        raise IcarusError(f"{netlist} holds module {module}, expected {top}")
    # The designs run on copies of the models with zero delays: an arc the SDF misses cannot pass on the model's
    zeroed = [Path(folder) / "zero" / Path(path).name for path in model_files]
    for path, copy in zip(model_files, zeroed):
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(re.sub(TRIPLE, "0:0:0", Path(path).read_text()))
    for sdf in sdf_files:
        probes = design_probes(expected, instances, read_sdf(reference.get(sdf, sdf)), Path(sdf).name)
        jobs.append((Path(sdf).name.replace(".", "_"), probes, {"top": top, "sdf": sdf}, [*zeroed, netlist]))
    longest = max([0] + [max(path.rise + path.fall) for model in expected for path in model.paths.values()] +
                  [max(probe.delay.rise + probe.delay.fall) for job in jobs for probe in job[1]])
    for label, probes, options, sources in jobs:
        if not probes:
            summary["failures"].append(f"{label}: no arc to compare")
        bench, outputs = bench_text(probes, max(1, math.ceil(2 * longest / 1000)), **options)
        for corner in CORNERS:
            try:
                results = read_output(simulate(Path(folder), label, corner, bench, sources), probes, outputs)
            except IcarusError as error:
                summary["failures"].append(f"{label} {corner}: {error}")
                continue
            compare(probes, results, corner, summary, measured)
    if non_unate:
        apart(measured, summary)
    return summary


def show(summary):
    print(f"{'icarus: file':40s} {'corner':6s} {'compared':>8s} {'worst ps':>9s}  where")
    for name, corner, row in [(name, *item) for name, corners in summary["files"].items() for item in corners.items()]:
        worst = "-" if row["worst_ps"] is None else f"{row['worst_ps']:+.3f}"
        print(f"icarus: {name:32s} {corner:6s} {row['compared']:8d} {worst:>9s}  {row.get('where', '')}")
    for row in summary["non_unate"]:
        print(f"icarus: non-unate {row['where']}: {json.dumps(row['delays_ps'])}")
    print("".join(f"icarus: FAIL {failure}\n" for failure in summary["failures"]), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.checks.icarus")
    parser.add_argument("--models", type=Path, default=ROOT / "build" / "verilog", help="folder of CELL.v")
    parser.add_argument("--sdf", type=Path, default=ROOT / "build" / "sdf", help="SDF file or folder")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "mapped" / "mapped_design.v")
    parser.add_argument("--top", default="mapped_design")
    parser.add_argument("--case", type=Path, help="folder of models, design.v and its SDF, with non-unate inputs")
    arguments = parser.parse_args(argv)
    case, suffix = arguments.case, "_case" if arguments.case else ""
    netlist, sdf = (case / "design.v", case) if case else (arguments.netlist, arguments.sdf)
    models = sorted(path for path in (case or arguments.models).glob("*.v") if path != netlist)
    sdf_files = sorted(sdf.glob("*.sdf")) if sdf.is_dir() else [sdf]
    try:
        if not models or not sdf_files or not all(path.is_file() for path in sdf_files):
            raise IcarusError(f"no model in {case or arguments.models} or no SDF file at {sdf}")
        summary = run_gate(models, sdf_files, netlist, read_mapped(netlist)[0] if case else arguments.top,
                           FOLDER.with_name("icarus" + suffix), non_unate=bool(case))
    except (IcarusError, MappingError, OSError) as error:
        summary = {"corners": list(CORNERS), "files": {}, "non_unate": [], "failures": [str(error)]}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.with_name(f"icarus{suffix}.json").write_text(json.dumps(summary, indent=1))
    show(summary)
    return 1 if summary["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
