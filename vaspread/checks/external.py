import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import decks, kit, logic, opensta, runs, shared, simulate, spec
from ..stages import prepare
from ..spec import ROOT
from .dcalc_read import DcalcError, liberty_units, read_instance_reports
from .steps import worst_of

TCL = ROOT / "sta" / "sdf.tcl"
FOLDER = shared.BUILD / "external"
ROW_KEYS = ("cell", "arc", "state", "slew", "load")
QUANTITIES = shared.QUANTITIES
LABELS = {"cell_rise": "Delay", "cell_fall": "Delay", "rise_transition": "Slew", "fall_transition": "Slew"}
HEADER_KEYS = [key for key in kit.HEADER_KEYS if key not in ("nom_process", "default_max_transition")]
INSTANCE = "u"
DIGITS = 9
SLEW_TOLERANCE = 1e-6                # share; OpenSTA holds the input transition as a single-precision float


class ExternalError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    arc: str
    state: str
    slew: float                      # ns
    load: float                      # pF, the capacitor outside the cell

    @property
    def where(self):
        return f"{self.cell} {self.arc} state {self.state} at {self.slew:g} ns, {self.load:g} pF"


# SETTINGS

def read_rows(path=spec.CHECKS_PATH):
    path = Path(path)
    try:
        entries = spec.checks("external_load", ("rows",), path)["rows"]
    except spec.SpecError as error:
        raise ExternalError(str(error)) from error
    if not isinstance(entries, list) or not entries:
        raise ExternalError(f"{path}: external_load.rows is empty or not a list")
    rows = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise ExternalError(f"{path}: external_load row {number} is not a table")
        missing = [key for key in ROW_KEYS if key not in entry]
        unknown = sorted(set(entry) - set(ROW_KEYS))
        if missing or unknown:
            raise ExternalError(f"{path}: external_load row {number} lacks {', '.join(missing) or 'nothing'} "
                                f"and holds unknown keys {', '.join(unknown) or 'none'}")
        for key in ("cell", "arc", "state"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise ExternalError(f"{path}: external_load row {number}: {key} is not a name")
        for key in ("slew", "load"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ExternalError(f"{path}: external_load row {number}: {key} {value!r} is not a positive number")
        row = Row(entry["cell"], entry["arc"], entry["state"], float(entry["slew"]), float(entry["load"]))
        if row in rows:
            raise ExternalError(f"{path}: {row.where} is listed twice")
        rows.append(row)
    return rows


def read_bounds(path=spec.SPEC_PATH):
    """The specification's unseen-point bound: a share of the direct value or a floor in ps, the larger."""
    try:
        bounds = spec.load(path)["bounds"]
    except spec.SpecError as error:
        raise ExternalError(str(error)) from error
    for key in ("unseen_pct", "unseen_ps"):
        value = bounds[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ExternalError(f"{path}: bounds.{key} {value!r} is not a positive number")
    return {"unseen_pct": bounds["unseen_pct"], "unseen_ps": bounds["unseen_ps"]}


# ARITHMETIC

def allowed(direct_ps, bounds):
    return max(abs(direct_ps) * bounds["unseen_pct"] / 100, bounds["unseen_ps"])


def compare(sta_ps, direct_ps, bounds):
    """Figures of one value, OpenSTA's against the direct run's, in ps."""
    if not (math.isfinite(sta_ps) and math.isfinite(direct_ps)):
        raise ExternalError(f"OpenSTA {sta_ps!r} ps against {direct_ps!r} ps direct is not a pair of numbers")
    error = sta_ps - direct_ps
    bound = allowed(direct_ps, bounds)
    return {"sta_ps": sta_ps, "direct_ps": direct_ps, "error_ps": error,
            "error_pct": 100 * error / direct_ps if direct_ps else None, "bound_ps": bound,
            "ratio": abs(error) / bound, "passed": abs(error) <= bound}


def verdict(rows, failures):
    missed = [row for row in rows if not row["passed"]]
    other = f"{len(failures)} failure{'' if len(failures) == 1 else 's'} to run"
    worst = worst_of(rows)
    if worst is None:
        return f"external load: FAIL, nothing compared, {other}", False
    text = (f"worst {worst['where']} {worst['quantity']} at {worst['ratio']:.2f} of its bound "
            f"({worst['error_ps']:+.2f} ps against {worst['bound_ps']:.2f} ps)")
    if missed or failures:
        return f"external load: FAIL, {len(missed)} of {len(rows)} values out of bound, {other}, {text}", False
    return f"external load: PASS, {len(rows)} values within bound, {text}", True


# KIT NETLISTS

def ensure_header(context):
    """The kit's header under the build folder, as the prepare stage writes it, when no flow has run."""
    if not (shared.BUILD / "kit" / "header.json").is_file():
        prepare.write_header(context)


def check_header(context, liberty):
    """The bench measures at the thresholds of the build's header; the Liberty must state the same ones."""
    ours, theirs = context.header, kit.read_header(liberty, template=False)
    differ = [key for key in HEADER_KEYS if ours[key] != theirs[key]]
    if differ:
        raise ExternalError(f"{liberty} states {', '.join(f'{key} {theirs[key]:g}' for key in differ)}, the bench "
                            f"measures at {', '.join(f'{ours[key]:g}' for key in differ)}")


# OPENSTA

def netlist_text(cell):
    """One instance of the cell with every pin a port of the same name."""
    pins = list(cell.inputs) + list(cell.outputs)
    lines = [f"module external_{cell.name} ({', '.join(pins)});"]
    lines += [f"  input {pin};" for pin in cell.inputs]
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines.append(f"  {cell.name} {INSTANCE} ({', '.join(f'.{pin}({pin})' for pin in pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_timing(text):
    """Instances with their cells, and every report of sta/sdf.tcl's timing mode."""
    try:
        return read_instance_reports(text)
    except DcalcError as error:
        raise ExternalError(str(error)) from error


def input_edges(arc, state):
    """The input edge behind each output edge of the arc in the bench."""
    after_rise, after_fall = decks.Point(arc, state, 0, 0, 0, 0, 0).edges
    return {after_rise: "rise", after_fall: "fall"}


def sta_values(instances, reports, cell, arc, state, slew):
    """OpenSTA's table of each quantity from the unconditional combinational group of the arc, with the
    input edge the bench gives that output edge; slew in seconds."""
    if instances.get(INSTANCE) != cell.name:
        raise ExternalError(f"OpenSTA reports instance {INSTANCE} as {instances.get(INSTANCE)}, not {cell.name}")
    found = [report for report in reports
             if (report.instance, report.from_pin, report.to_pin) == (INSTANCE, arc.related_pin, arc.output)]
    if len(found) != 1:
        raise ExternalError(f"OpenSTA gives {len(found)} reports of {arc.related_pin} to {arc.output}, not one")
    arcs = [item for block in found[0].blocks if not block.cond and block.role.strip() == "combinational"
            for item in block.arcs]
    edges = input_edges(arc, state)
    tables = {}
    for quantity in QUANTITIES:
        output_edge = quantity.split("_")[1] if quantity.startswith("cell_") else quantity.split("_")[0]
        matches = [item for item in arcs if (item.input_edge, item.output_edge) == (edges[output_edge], output_edge)]
        if len(matches) != 1:
            raise ExternalError(f"OpenSTA reports {len(matches)} unconditional arcs {arc.related_pin} "
                                f"{edges[output_edge]} to {arc.output} {output_edge}, not one")
        table = matches[0].tables[LABELS[quantity]]
        if abs(table.slew - slew) > SLEW_TOLERANCE * slew:
            raise ExternalError(f"OpenSTA reads {quantity} at an input transition of {table.slew:.6e} s, "
                                f"not {slew:.6e} s")
        tables[quantity] = table
    return tables


def run_sta(liberty, cell, row, folder, units):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, result = folder / "cell.v", folder / "timing.txt"
    netlist.write_text(netlist_text(cell))
    settings = {"MODE": "timing", "LIBERTY": Path(liberty), "NETLIST": netlist, "TOP": f"external_{cell.name}",
                "SDF": "-", "DIGITS": DIGITS, "RESULT": result,
                "INPUT_TRANSITION": f"{row.slew * 1e-9 / units['time']:.9g}",
                "LOAD": f"{row.load * 1e-12 / units['capacitance']:.9g}"}
    text, warnings = opensta.run(TCL, "VASPREAD_SDF_", settings, folder / "timing.log", result, ExternalError)
    if warnings:
        raise ExternalError(f"OpenSTA warns: {' | '.join(warnings[:3])}")
    return read_timing(text)


# DIRECT RUNS

def estimated(context, arc, state, row):
    return runs.estimated_point(context, arc, state, row.slew * 1e-9, row.load * 1e-12, [])


def following(context, point, value):
    """The point again with each run's window and step from the first run's settling time and transition."""
    first, second = point.edges
    missing = [f"settle_{edge}" for edge in (first, second) if f"settle_{edge}" not in value]
    if missing:
        raise ExternalError(f"the first run measured no {', '.join(missing)}")
    thresholds = context.thresholds
    return decks.Point(point.arc, point.state, point.slew, point.load,
                       window_rise=runs.window(value[f"settle_{first}"], thresholds.ramp(point.slew, "rise"),
                                               runs.NOMINAL_MARGIN),
                       window_fall=runs.window(value[f"settle_{second}"], thresholds.ramp(point.slew, "fall"),
                                               runs.NOMINAL_MARGIN),
                       transition_rise=value[f"{first}_transition"], transition_fall=value[f"{second}_transition"],
                       steps=decks.STEPS_NOMINAL)


def direct_runs(context, planned):
    """Each row's values in seconds from its second run, and a failure per row that did not get there.

    planned maps each row to its (cell, arc, state).
    """
    values, failures = {}, {}
    by_cell = {}
    for row, (cell, arc, state) in planned.items():
        by_cell.setdefault(cell.name, (cell, []))[1].append((row, estimated(context, arc, state, row)))
    for cell, items in by_cell.values():
        outcome, _ = runs.run_points(context, cell, [point for _, point in items], "external load estimate")
        second = []
        for row, point in items:
            value = outcome[None].get(point.tag, {"failure": "no result"})
            if "failure" in value:
                failures[row] = f"first run failed: {value['failure']}"
                continue
            try:
                second.append((row, following(context, point, value)))
            except (ExternalError, ValueError) as error:
                failures[row] = str(error)
        if not second:
            continue
        outcome, _ = runs.run_points(context, cell, [point for _, point in second], "external load")
        for row, point in second:
            value = outcome[None].get(point.tag, {"failure": "no result"})
            if "failure" in value:
                failures[row] = f"second run failed: {value['failure']}"
            else:
                values[row] = value
    return values, failures


# GATE

def plan(context, rows):
    planned = {}
    for row in rows:
        try:
            cell = context.cell(row.cell)
            arc, state = context.find_state(cell, row.arc, row.state)
        except (logic.LogicError, shared.FlowError, KeyError) as error:
            raise ExternalError(f"{row.where}: {error}") from error
        if arc.timing_type != "combinational":
            raise ExternalError(f"{row.where}: a {arc.timing_type} arc has a bench of its own")
        planned[row] = (cell, arc, state)
    return planned


def run_gate(liberty, output, workers=None, rows_path=spec.CHECKS_PATH, spec_path=spec.SPEC_PATH):
    """The bounds, the figures of every row and quantity, and every failure to run, by row."""
    liberty, output = Path(liberty), Path(output)
    if not liberty.is_file():
        raise ExternalError(f"Liberty {liberty} is missing")
    bounds = read_bounds(spec_path)
    rows = read_rows(rows_path)
    context = shared.Context(workers=workers, progress=False)
    planned = plan(context, rows)
    ensure_header(context)
    prepare.write_netlists(context.kit, sorted({row.cell for row in rows}), shared.BUILD / "netlists",
                           replace=False)
    check_header(context, liberty)
    try:
        units = liberty_units(liberty)
    except DcalcError as error:
        raise ExternalError(str(error)) from error

    timing, failures = {}, {}
    for row, (cell, arc, state) in planned.items():
        folder = output / row.cell / f"{row.slew:g}ns_{row.load:g}pF"
        try:
            instances, reports = run_sta(liberty, cell, row, folder, units)
            timing[row] = sta_values(instances, reports, cell, arc, state, row.slew * 1e-9)
        except ExternalError as error:
            failures[row] = f"OpenSTA: {error}"

    values, direct_failures = direct_runs(context, {row: item for row, item in planned.items() if row in timing})
    failures.update(direct_failures)
    figures = []
    for row in rows:
        if row not in values:
            continue
        for quantity in QUANTITIES:
            table = timing[row][quantity]
            figures.append({"where": row.where, "cell": row.cell, "arc": row.arc, "state": row.state,
                            "slew": row.slew, "load": row.load, "quantity": quantity, "sta_load": table.load * 1e12,
                            **compare(table.value * 1e12, values[row][quantity] * 1e12, bounds)})
    failed = [f"{row.where}: {failures[row]}" for row in rows if row in failures]
    output.mkdir(parents=True, exist_ok=True)
    (output / "external.json").write_text(json.dumps({"liberty": str(liberty), "bounds": bounds, "rows": figures,
                                                      "failures": failed}, indent=1))
    return bounds, figures, failed


# OUTPUT

def lines(bounds, figures, failures):
    result = [f"external load: OpenSTA at each input transition and external load against a direct nominal run "
              f"(ps), bound {bounds['unseen_pct']:g} % or {bounds['unseen_ps']:g} ps",
              f"{'cell':16s} {'arc':9s} {'state':5s} {'slew ns':>7s} {'load pF':>7s} {'STA load pF':>11s} "
              f"{'quantity':15s} {'OpenSTA ps':>10s} {'direct ps':>10s} {'error ps':>8s} {'error %':>7s} "
              f"{'bound ps':>8s}"]
    for row in figures:
        percent = "-" if row["error_pct"] is None else f"{row['error_pct']:+.2f}"
        result.append(f"{row['cell']:16s} {row['arc']:9s} {row['state']:5s} {row['slew']:7g} {row['load']:7g} "
                      f"{row['sta_load']:11.7f} {row['quantity']:15s} {row['sta_ps']:10.2f} {row['direct_ps']:10.2f} "
                      f"{row['error_ps']:+8.2f} {percent:>7s} {row['bound_ps']:8.2f} "
                      f"{'pass' if row['passed'] else 'MISS'}")
    result += [f"external load: FAIL {failure}" for failure in failures]
    result.append(verdict(figures, failures)[0])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.checks.external")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("output", type=Path, nargs="?", default=FOLDER, help="output folder, e.g. build/external")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    arguments = parser.parse_args(argv)
    try:
        bounds, figures, failures = run_gate(arguments.liberty, arguments.output, arguments.jobs)
    except (ExternalError, shared.FlowError, logic.LogicError, spec.SpecError, kit.KitError,
            simulate.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"external load: FAIL {error}")
        return 1
    for line in lines(bounds, figures, failures):
        print(line)
    return 0 if verdict(figures, failures)[1] else 1


if __name__ == "__main__":
    sys.exit(main())
