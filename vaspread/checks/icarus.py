import argparse
import itertools
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from vaspread.checks.icarus_read import TRIPLE, TRANSITIONS, Delay, IcarusError, Model, read_model, read_sdf
from vaspread.checks.mapping import CONSTANT, MappingError, read_mapped
from vaspread.spec import ROOT

CORNERS = ("min", "typ", "max")
TOLERANCE = 0.5                      # ps; Icarus rounds every delay to the 1 ps precision
FOLDER = ROOT / "build" / "icarus"
REPORT = ROOT / "build" / "report" / "icarus.json"

# PROBES

@dataclass
class Probe:
    group: str                       # the file whose triples are compared
    scope: str                       # hierarchical name of the instance in the bench
    model: Model
    pin: str                         # the input that switches
    output: str
    side: dict
    edge: str                        # of the switching input, rise or fall
    entry: str                       # the output's transition, one of TRANSITIONS
    delay: Delay
    path: str = ""                   # for 01 and 10 of a three-state path: its pin, which gets an event too

    @property
    def source(self):
        return self.path or self.pin

    @property
    def three_state(self):
        return bool(self.path) or "z" in self.entry


def delay_of(delays, pair, edge, what):
    delay = delays.get((*pair, "posedge" if edge == "rise" else "negedge")) or delays.get((*pair, ""))
    if delay is None:
        raise IcarusError(f"{what}: no delay of {pair[0]} {edge} to {pair[1]}")
    return delay


def probes_of(model, group, scope, delays, what, problems=None):
    """Every sensitising state of every arc in both input edges, each with the delay entry that applies.

    A three-state path adds 01 and 10: its pin gets an event at its enabling level while the data input switches.
    """
    found, problems = [], [] if problems is None else problems
    data = [arc for arc in model.arcs if arc.timing_type == "combinational"]
    for arc in model.arcs:
        pair = (arc.related_pin, arc.output)
        if arc.timing_type != "combinational":
            edge = "rise" if arc.timing_sense == "positive_unate" else "fall"
            enable = arc.timing_type == "three_state_enable"
            for state in arc.states:
                level = arc.levels[state.label]
                entry = f"z{level}" if enable else f"{level}z"
                found.append(Probe(group, scope, model, *pair, state.side, edge, entry,
                                   delay_of(delays, pair, edge, what)))
            continue
        if sum((other.related_pin, other.output) == pair for other in data) == 2 and (*pair, "") in delays:
            raise IcarusError(f"{what}: non-unate {arc.related_pin} has one delay to {arc.output} for both edges")
        for state, edge in itertools.product(arc.states, ("rise", "fall")):
            rises = (edge == "rise") == (arc.timing_sense == "positive_unate")
            found.append(Probe(group, scope, model, *pair, state.side, edge, "01" if rises else "10",
                               delay_of(delays, pair, edge, what)))
    for arc in [arc for arc in model.arcs if arc.timing_type == "three_state_enable"]:
        path = (arc.related_pin, arc.output)
        # An event without a change of level has no edge, so only a path without one applies
        if path + ("",) not in delays:
            problems.append(f"{what}: 01 and 10 of {arc.related_pin} to {arc.output} need a delay without an edge")
            continue
        on = 1 if arc.timing_sense == "positive_unate" else 0
        for other in [other for other in data if other.output == arc.output]:
            for state, edge in itertools.product(other.states, ("rise", "fall")):
                if state.side.get(arc.related_pin) != on:
                    continue
                rises = (edge == "rise") == (other.timing_sense == "positive_unate")
                found.append(Probe(group, scope, model, other.related_pin, other.output, state.side, edge,
                                   "01" if rises else "10", delays[path + ("",)], arc.related_pin))
    return found


def design_probes(models, instances, delays, group, problems):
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
        probes += probes_of(model, group, scope, delays.get((instance.cell, raw), {}), f"{group} instance {raw}",
                            problems)
    return probes


# COPIES

def rewritten(source, target, lines, value):
    """A copy of source with every triple on the given lines replaced by value."""
    text = Path(source).read_text().splitlines(keepends=True)
    for line in lines:
        text[line - 1] = re.sub(TRIPLE, value, text[line - 1])
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("".join(text))
    return Path(target)


def data_lines(model, delays):
    """Lines of the paths from a data input to a three-state output, to be raised so that 01 and 10 show."""
    switching = {(arc.related_pin, arc.output) for arc in model.arcs if arc.timing_type != "combinational"}
    return [delay.line for delay in delays.values() if delay.output in model.three_state
            and (delay.source, delay.output) not in switching]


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
            switch = f"force {scope}.{probe.pin} = 1'b{1 - start[probe.pin]};"
            if probe.path:
                # Forcing the level it holds gives the pin an event; the data input follows one delta later
                switch = f"force {scope}.{probe.path} = 1'b{start[probe.path]}; #0 {switch}"
            lines += [f"    force {scope}.{pin} = 1'b{level};" for pin, level in start.items()] + [
                f'    #{gap} $display("STEP {number} %t %b", $realtime, {scope}.{probe.output});',
                f"    {switch}", f'    #{gap} $display("DONE {number}");']
        lines += [f"    release {scope}.{pin};" for pin in start] + [f"    #{gap};"]
    lines += ['    $display("END %t", $realtime);', "  end", "endmodule", ""]
    return "\n".join(lines), outputs


def simulate(folder, label, corner, bench, sources):
    """Icarus's -T picks the triple entry at compile time, for the specify blocks and for $sdf_annotate."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{label}.v").write_text(bench)
    compiled = folder / f"{label}_{corner}.vvp"
    for command in (["iverilog", "-gspecify", f"-T{corner}", "-s", "icarus_bench", "-o", str(compiled),
                     str(folder / f"{label}.v"), *map(str, sources)], ["vvp", "-n", str(compiled), "-sdf-warn"]):
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if result.returncode != 0 or result.stderr.strip():
            told = " | ".join(line for line in (result.stderr + result.stdout).splitlines() if line.strip())
            raise IcarusError(f"{command[0]} exit {result.returncode}: {told[:400]}")
    (folder / f"{label}_{corner}.out").write_text(result.stdout)
    # vvp reports an IOPATH it cannot match or does not apply on stdout and still ends with status 0
    told = [line for line in result.stdout.splitlines() if re.match(r"SDF (ERROR|WARNING)", line)]
    if told:
        raise IcarusError(" | ".join(told)[:400])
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
    start, end = probe.entry
    if record is None or record[1] != start:
        return f"output {record[1] if record else 'never stepped'} before the edge, expected {start}"
    if len(record[2]) != 1 or record[2][0][1] != end:
        return f"output changes {record[2]}, expected one to {end}" + ": not sensitised" * (not record[2])
    return record[2][0][0] - record[0]


def describe(probe):
    side = " ".join(f"{pin}={level}" for pin, level in probe.side.items()) or "no side input"
    change = {"01": "rise", "10": "fall"}[probe.entry] if not probe.three_state else probe.entry
    path = f" on the {probe.path} path" if probe.path else ""
    return (f"{probe.scope.removeprefix('dut.').strip()} {probe.model.name} {probe.pin} {probe.edge} "
            f"{probe.output} {change}{path} ({side})")


# GATE

def compare(probes, results, corner, summary, measured):
    for probe, result in zip(probes, results):
        row = summary["files"].setdefault(probe.group, {}).setdefault(corner, {"compared": 0, "worst_ps": None})
        expected = probe.delay.values[probe.entry][CORNERS.index(corner)]
        if isinstance(result, str):
            summary["failures"].append(f"{probe.group} {corner}: {describe(probe)}: {result}")
            continue
        if abs(result - expected) > TOLERANCE:
            summary["failures"].append(f"{probe.group} {corner}: {describe(probe)}: measured {result} ps, "
                                       f"{probe.delay.where} gives {expected:g} ps")
        row["compared"] += 1
        if row["worst_ps"] is None or abs(result - expected) > abs(row["worst_ps"]):
            row.update(worst_ps=result - expected, where=describe(probe))
        key = (probe.group, probe.scope, probe.source, probe.output, corner, probe.three_state)
        measured.setdefault(key, {}).setdefault((probe.edge, probe.entry), set()).add(result)


def apart(measured, summary, kind):
    """A non-unate input must give four different delays, one per pair of input and output edge, and a
    three-state path six, one per entry."""
    for (group, scope, pin, output, corner, three_state), pairs in measured.items():
        where = f"{group} {corner}: {scope.removeprefix('dut.').strip()} {pin} to {output}"
        if three_state:
            delays = {entry: sorted(values) for (_, entry), values in sorted(pairs.items())}
            summary["three_state"].append({"where": where, "delays_ps": delays})
            values = [value for each in delays.values() for value in each]
            if sorted(delays) != sorted(TRANSITIONS) or len(values) != 6 or len(set(values)) != 6:
                summary["failures"].append(f"{where}: the six entries do not keep six delays apart: {delays}")
            continue
        if {entry for _, entry in pairs} != {"01", "10"} or len(pairs) < 3:
            continue
        delays = {f"{pin} {edge} {output} {'rise' if entry == '01' else 'fall'}": sorted(values)
                  for (edge, entry), values in sorted(pairs.items())}
        summary["non_unate"].append({"where": where, "delays_ps": delays})
        values = [value for each in delays.values() for value in each]
        if len(values) != 4 or len(set(values)) != 4:
            summary["failures"].append(f"{where}: the four edge pairs do not keep four delays apart: {delays}")
    if kind == "non-unate" and not summary["non_unate"]:
        summary["failures"].append("the case holds no non-unate input")
    if kind == "three-state" and not summary["three_state"]:
        summary["failures"].append("the case holds no three-state path")


def run_gate(model_files, sdf_files, netlist, top, folder, reference=None, kind=None):
    """reference maps a simulated file to the file whose triples are expected, by default itself.
    kind, non-unate or three-state, is what a case must hold."""
    reference, measured, folder = reference or {}, {}, Path(folder)
    summary = {"corners": list(CORNERS), "tolerance_ps": TOLERANCE, "files": {}, "non_unate": [], "three_state": [],
               "failures": []}
    expected = [read_model(reference.get(path, path)) for path in model_files]
    simulated = [read_model(path) for path in model_files]
    probes = [probe for index, model in enumerate(expected)
              for probe in probes_of(model, model.file.name, f"m{index}", model.paths, model.file.name,
                                     summary["failures"])]
    module, instances = read_mapped(netlist) if sdf_files else (top, [])
    if module != top:
        raise IcarusError(f"{netlist} holds module {module}, expected {top}")
    longest = max([0] + [max(max(values) for values in path.values.values())
                         for model in expected for path in model.paths.values()])
    sdf_probes = []
    for sdf in sdf_files:
        found = design_probes(expected, instances, read_sdf(reference.get(sdf, sdf)), Path(sdf).name,
                              summary["failures"])
        sdf_probes.append(found)
        longest = max([longest] + [max(max(values) for values in probe.delay.values.values()) for probe in found])
    gap = max(1, math.ceil(2 * longest / 1000))
    # The designs run on copies of the models with zero delays: an arc the SDF misses cannot pass on the model's
    zeroed = [folder / "zero" / Path(path).name for path in model_files]
    for path, copy in zip(model_files, zeroed):
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(re.sub(TRIPLE, "0:0:0", Path(path).read_text()))
    # 01 and 10 of a three-state path show only where they beat the data path's delay, so they run on
    # copies with the data paths raised to the gap
    high, by_name = f"{gap}:{gap}:{gap}", {model.name: model for model in simulated}
    jobs = [("models", [probe for probe in probes if not probe.path], {"models": expected}, model_files)]
    if any(probe.path for probe in probes):
        raised = [rewritten(path, folder / "raised" / Path(path).name, data_lines(model, model.paths), high)
                  for path, model in zip(model_files, simulated)]
        jobs.append(("models_raised", [probe for probe in probes if probe.path], {"models": expected}, raised))
    for sdf, found in zip(sdf_files, sdf_probes):
        label, options = Path(sdf).name.replace(".", "_"), {"top": top, "sdf": sdf}
        jobs.append((label, [probe for probe in found if not probe.path], options, [*zeroed, netlist]))
        if any(probe.path for probe in found):
            lines = [line for (cell, _), delays in read_sdf(sdf).items() if cell in by_name
                     for line in data_lines(by_name[cell], delays)]
            copy = rewritten(sdf, folder / "raised" / Path(sdf).name, lines, high)
            jobs.append((f"{label}_raised", [probe for probe in found if probe.path], {**options, "sdf": copy},
                         [*zeroed, netlist]))
    for label, probes, options, sources in jobs:
        if not probes:
            summary["failures"].append(f"{label}: no arc to compare")
        bench, outputs = bench_text(probes, gap, **options)
        for corner in CORNERS:
            try:
                results = read_output(simulate(folder, label, corner, bench, sources), probes, outputs)
            except IcarusError as error:
                summary["failures"].append(f"{label} {corner}: {error}")
                continue
            compare(probes, results, corner, summary, measured)
    if kind:
        apart(measured, summary, kind)
    return summary


def show(summary):
    print(f"{'icarus: file':40s} {'corner':6s} {'compared':>8s} {'worst ps':>9s}  where")
    for name, corner, row in [(name, *item) for name, corners in summary["files"].items() for item in corners.items()]:
        worst = "-" if row["worst_ps"] is None else f"{row['worst_ps']:+.3f}"
        print(f"icarus: {name:32s} {corner:6s} {row['compared']:8d} {worst:>9s}  {row.get('where', '')}")
    for kind in ("non_unate", "three_state"):
        for row in summary[kind]:
            print(f"icarus: {kind.replace('_', '-')} {row['where']}: {json.dumps(row['delays_ps'])}")
    print("".join(f"icarus: FAIL {failure}\n" for failure in summary["failures"]), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.checks.icarus")
    parser.add_argument("--models", type=Path, default=ROOT / "build" / "verilog", help="folder of CELL.v")
    parser.add_argument("--sdf", type=Path, default=ROOT / "build" / "sdf", help="SDF file or folder")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "mapped" / "mapped_design.v")
    parser.add_argument("--top", default="mapped_design")
    parser.add_argument("--case", type=Path, help="folder of models, design.v and its SDF, with non-unate inputs")
    parser.add_argument("--three-state", action="store_true", help="the case holds three-state paths instead")
    arguments = parser.parse_args(argv)
    case, kind = arguments.case, "three-state" if arguments.three_state else "non-unate"
    if arguments.three_state and not case:
        parser.error("--three-state needs --case")
    suffix = ("_three_state_case" if arguments.three_state else "_case") if case else ""
    netlist, sdf = (case / "design.v", case) if case else (arguments.netlist, arguments.sdf)
    models = sorted(path for path in (case or arguments.models).glob("*.v") if path != netlist)
    sdf_files = sorted(sdf.glob("*.sdf")) if sdf.is_dir() else [sdf]
    try:
        if not models or not sdf_files or not all(path.is_file() for path in sdf_files):
            raise IcarusError(f"no model in {case or arguments.models} or no SDF file at {sdf}")
        summary = run_gate(models, sdf_files, netlist, read_mapped(netlist)[0] if case else arguments.top,
                           FOLDER.with_name("icarus" + suffix), kind=kind if case else None)
    except (IcarusError, MappingError, OSError) as error:
        summary = {"corners": list(CORNERS), "files": {}, "non_unate": [], "three_state": [], "failures": [str(error)]}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.with_name(f"icarus{suffix}.json").write_text(json.dumps(summary, indent=1))
    show(summary)
    return 1 if summary["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
