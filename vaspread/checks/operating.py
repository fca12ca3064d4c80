import argparse
import dataclasses
import json
import sys
from pathlib import Path

from .. import decks, kit, logic, montecarlo, shared, simulate, spec

REPORT = shared.BUILD / "report" / "operating.json"
BOUND_PS = 0.001                     # largest change a cell's options may make to any measured time
SAMPLE = 0                           # table sample whose deck runs both ways
VOLTAGES = ("o", "v")                # measurements in volts; every other measurement is a time
PURPOSE = "operating point check"
SIDES = ("without options", "with options")


class OperatingError(Exception):
    pass


# DECKS

def table_points(context, cell, nominal):
    """Every state of every arc at every point of the sigma axes, as a table sample deck holds them, and the
    first point again at the end; the table deck's one unseen point a state is left out."""
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    wanted = [(arc, state, s, c, "grid") for arc, state in context.states(cell)
              if arc.name not in nominal["left_out"] for s in slews for c in loads]
    if not wanted:
        raise OperatingError(f"{cell.name}: the nominal run left no arc to sample")
    points = [point for point, _ in montecarlo.sample_points(context, cell, nominal, wanted)]
    return points + [dataclasses.replace(points[0], label="-repeat")]


def deck(context, cell, points, seed):
    """One sample's deck as the table run renders its first attempt, with the cell's own options."""
    return decks.render(cell, context.netlist(cell.name), points, context.thresholds, PURPOSE, model="mismatch",
                        seed=seed, read_parameters=True)


# COMPARISON

def largest(first, second, sides=SIDES):
    """The largest difference in ps between the measured times of two deck results, where it lies, and every
    failure: a failed deck, a block or a measurement that either result lacks."""
    failures = [f"{side}: the deck failed: {result['error']}"
                for side, result in zip(sides, (first, second)) if "error" in result]
    if failures:
        return None, None, failures
    found, where = None, None
    tags = list(first["blocks"]) + [tag for tag in second["blocks"] if tag not in first["blocks"]]
    for tag in tags:
        blocks = first["blocks"].get(tag), second["blocks"].get(tag)
        if None in blocks:
            failures.append(f"{tag}: no block {sides[0] if blocks[0] is None else sides[1]}")
            continue
        names = list(blocks[0]) + [name for name in blocks[1] if name not in blocks[0]]
        for name in names:
            values = [block.get(name) for block in blocks]
            lacking = [side for side, value in zip(sides, values) if not isinstance(value, float)]
            if lacking:
                failures.append(f"{tag} {name}: no value {' and '.join(lacking)}")
                continue
            if name.startswith(VOLTAGES):
                continue
            # ngspice prints seven digits, so a time between 1 and 10 ns steps by 0.001 ps. The difference is
            # rounded to 1e-6 ps so that one printed step does not read as just past the bound.
            difference = round(abs(values[0] - values[1]) * 1e12, 6)
            if found is None or difference > found:
                found, where = difference, f"{tag} {name}"
    if found is None and not failures:
        failures.append("no measured time in either deck")
    return found, where, failures


def judge(plain, chosen, bound=BOUND_PS):
    """Figures of one cell from its deck without and with its options, and whether they agree."""
    found, where, failures = largest(plain, chosen)
    if found is not None and found > bound:
        failures.append(f"{where} differs by {found:.4f} ps, more than {bound:g} ps")
    if not failures and plain["parameters"] != chosen["parameters"]:
        failures.append("the two decks drew other device parameters")
    return {"largest_ps": found, "where": where,
            "cpu_seconds": {"without": plain["cpu_seconds"], "with": chosen["cpu_seconds"]},
            "failures": failures, "passed": not failures}


def failed_points(context, points, result):
    """Points of a deck result that the table run would count as failed."""
    failures = []
    for point in points:
        value = decks.interpret(point, decks.joined(result["blocks"], point.tag), context.thresholds)
        if "failure" in value:
            failures.append(f"{point.tag}: {value['failure']}")
    return failures


# CHECK

def check(context, names):
    """A row per cell. A cell without options is listed; a cell with options runs its table sample deck both
    ways, and every measured time must agree."""
    cells = [context.cell(name) for name in names]
    seed = spec.seed(context.spec["samples"]["tables_seed"], SAMPLE)
    rows, jobs, pairs = [], [], []
    for cell in cells:
        rows.append({"cell": cell.name, "options": list(cell.options), "compared": bool(cell.options)})
        if not cell.options:
            continue
        nominal = shared.read_json(shared.BUILD / "nominal" / f"{cell.name}.json", "nominal")
        points = table_points(context, cell, nominal)
        for options in ((), cell.options):
            text = deck(context, dataclasses.replace(cell, options=options), points, seed)
            jobs.append(simulate.Job(text, f"{cell.name} {PURPOSE} {' '.join(options) or 'plain'} seed {seed}"))
        pairs.append((rows[-1], points))
    results = simulate.run(jobs, context.simulation, context.workers, context.progress, PURPOSE) if jobs else []

    for index, (row, points) in enumerate(pairs):
        plain, chosen = results[2 * index], results[2 * index + 1]
        row.update(judge(plain, chosen))
        for side, result in zip(SIDES, (plain, chosen)):
            if "error" not in result:
                row["failures"] += [f"{side}: {failure}" for failure in failed_points(context, points, result)]
        row["passed"] = not row["failures"]
    return rows


# OUTPUT

def lines(rows):
    """Printed lines and whether the check passed."""
    result = [f"operating: a table sample deck of each cell with options against the same deck without them, "
              f"every measured time within {BOUND_PS:g} ps"]
    for row in rows:
        if not row["compared"]:
            result.append(f"{row['cell']:18s} no option, not compared")
            continue
        cpu = row["cpu_seconds"]
        found = "none" if row["largest_ps"] is None else f"{row['largest_ps']:.4f} ps at {row['where']}"
        result.append(f"{row['cell']:18s} {' '.join(row['options'])}: CPU {cpu['without']:.2f} s without, "
                      f"{cpu['with']:.2f} s with; largest difference {found}{'' if row['passed'] else ' FAIL'}")
        result += [f"operating: FAIL {row['cell']} {failure}" for failure in row["failures"]]
    compared = [row for row in rows if row["compared"]]
    failed = [row for row in compared if not row["passed"]]
    if failed:
        result.append(f"operating: FAIL, {len(failed)} of {len(compared)} cells with options differ or failed")
    elif compared:
        result.append(f"operating: PASS, {len(compared)} of {len(rows)} cells have options and agree")
    else:
        result.append(f"operating: PASS, none of the {len(rows)} cells has an option")
    return result, not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="operating")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--catalog", type=Path, default=logic.CATALOG_PATH)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        context = shared.Context(workers=arguments.jobs, progress=False)
        context.catalog = logic.load_catalog(arguments.catalog)
        rows = check(context, context.catalog["ci"])
    except (OperatingError, shared.FlowError, logic.LogicError, spec.SpecError, kit.KitError,
            simulate.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"operating: FAIL {error}")
        return 1
    text, passed = lines(rows)
    for line in text:
        print(line)
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(json.dumps({"bound_ps": BOUND_PS, "cells": rows, "passed": passed}, indent=1))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
