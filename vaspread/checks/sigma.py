import argparse
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

from .. import spec as specification
from ..grid import design_index
from ..spec import ROOT
from .libertyread import LibertyReadError, read_liberty

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
POINTS = ROOT / "cells" / "sigma_points.toml"
FLOOR_SHARE = 0.25                   # a sigma under this share of the hand estimate means no mismatch was drawn
FIRST, MAPPING = "first cells", "mapping cells"
LISTS = (FIRST, MAPPING)
CHECKS = specification.CHECKS_PATH
MINIMUM_RATIO = 1.6                  # late-to-early sigma at the point aimed at the early/late swap


class SigmaError(Exception):
    pass


def read_points(path=POINTS):
    path = Path(path)
    if not path.is_file():
        raise SigmaError(f"the fixed list of sigma points {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("point", [])
    except tomllib.TOMLDecodeError as error:
        raise SigmaError(f"{path} does not parse: {error}") from error
    for entry in entries:
        for key in ("cell", "arc", "state", "slew_index", "load_index", "role"):
            if key not in entry:
                raise SigmaError(f"{path}: a point has no {key}")
        if entry["role"] not in ("state", "early", "late"):
            raise SigmaError(f"{path}: role {entry['role']!r} is not state, early or late")
        if entry["role"] != "state" and entry.get("edge") not in DELAY:
            raise SigmaError(f"{path}: an {entry['role']} point needs edge rise or fall")
        if entry.get("list", FIRST) not in LISTS:
            raise SigmaError(f"{path}: list {entry['list']!r} is not one of {', '.join(LISTS)}")
    return entries


def counted(points, spec, settings):
    """The first cells' points must be the specification's count, the mapping cells' our own."""
    expected = {FIRST: spec["samples"]["ci_sigma_points"], MAPPING: settings["mapping_points"]}
    for name, count in expected.items():
        found = sum(entry.get("list", FIRST) == name for entry in points)
        if found != count:
            raise SigmaError(f"{found} points listed for the {name}, {count} are asked for")


def read_settings(path=CHECKS):
    try:
        return specification.checks("sigma", ("mapping_points",), path)
    except specification.SpecError as error:
        raise SigmaError(str(error)) from error


def read_samples(folder, cell, run):
    path = Path(folder) / f"{cell}.{run}.json"
    if not path.is_file():
        raise SigmaError(f"samples {path} are missing")
    data = json.loads(path.read_text())
    return {(r["arc"], r["state"], float(f"{r['slew']:.6g}"), float(f"{r['load']:.6g}")): r for r in data["points"]}


def sample_sigma(record, quantity, where):
    if record is None:
        raise SigmaError(f"{where}: no samples")
    if record["failures"]:
        raise SigmaError(f"{where}: {len(record['failures'])} samples failed")
    values = np.asarray(record["values"][quantity], dtype=float)
    if values.size < 2:
        raise SigmaError(f"{where}: {values.size} samples")
    return values


def identical(values):
    return bool(np.all(values == values[0]))


def allowed(reference, bounds):
    return max(bounds["sigma_pct"] / 100 * reference, bounds["sigma_ps"])


def compare(written_ps, independent_ps, bounds):
    """Written table sigma against the independent run's sigma, both in ps."""
    return abs(written_ps - independent_ps) <= allowed(independent_ps, bounds)


def group_of(groups, when):
    found = [group for group in groups if group["when"] == when]
    if len(found) != 1:
        raise SigmaError(f"{len(found)} timing groups with when {when!r}")
    return found[0]


def table_value(table, slew, load, where):
    """The written value at a grid point; load is the external load, which the table's index_2 holds with the
    pin's own capacitance added."""
    try:
        i = [round(value, 6) for value in table["index_1"]].index(round(slew, 6))
        j = [round(value, 6) for value in table["load"]].index(round(load, 6))
    except ValueError as error:
        raise SigmaError(f"{where}: {slew:g} ns, {load:g} pF is not a point of the written table") from error
    return table["values"][i][j]


def release_points(points, cells, catalog_cell, middle):
    """The fixed points of the written cells, and the design point (slew and load index middle) of every
    arc and state they hold."""
    found = [entry for entry in points if entry["cell"] in cells]
    listed = {(entry["cell"], entry["arc"], entry["state"], entry["slew_index"], entry["load_index"])
              for entry in found}
    for name in sorted(cells):
        for arc in catalog_cell(name).arcs():
            if arc.name not in cells[name]:
                continue
            for state in arc.states:
                if (name, arc.name, state.label, *middle) not in listed:
                    found.append({"cell": name, "arc": arc.name, "state": state.label, "slew_index": middle[0],
                                  "load_index": middle[1], "role": "state"})
    return found


def check(liberty_path, samples_folder, nominal_folder, points_path=POINTS, hand=None, settings=None,
          release=False):
    """Failures and rows of figures. hand(cell, arc, state, edge, slew, load, delay_ps) gives the hand estimate in ps.

    A release library is judged at the fixed points of its cells and at the design point of every arc and
    state it holds, which the release run's independent samples cover; the counts of the CI lists do not
    apply to it."""
    spec = specification.load()
    settings = settings or read_settings()
    bounds = spec["bounds"]
    cells = read_liberty(liberty_path)
    points = read_points(points_path)
    if release:
        from ..logic import cell as catalog_cell
        middle = tuple(design_index(spec["grid"][f"{axis}_points"]) for axis in ("slew", "load"))
        points = release_points(points, cells, catalog_cell, middle)
    else:
        counted(points, spec, settings)
    failures, rows = [], []
    cache = {}
    for entry in points:
        cell, arc, state = entry["cell"], entry["arc"], entry["state"]
        nominal = json.loads((Path(nominal_folder) / f"{cell}.json").read_text())
        slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
        slew, load = slews[entry["slew_index"]], loads[entry["load_index"]]
        where = f"{cell} {arc} {state} at {slew:g} ns, {load:g} pF"
        if cell not in cells or arc not in cells[cell]:
            failures.append(f"{where}: arc is not in the written Liberty")
            continue
        for run in ("tables", "independent"):
            if (cell, run) not in cache:
                cache[(cell, run)] = read_samples(samples_folder, cell, run)
        table_record = cache[(cell, "tables")].get((arc, state, slew, load))
        independent_record = cache[(cell, "independent")].get((arc, state, slew, load))
        groups = cells[cell][arc]
        state_group = groups[0] if len(groups) == 1 else group_of(groups, when_of(table_record, nominal, arc, state))
        measured = QUANTITIES if table_record is None else [q for q in QUANTITIES if q in table_record["values"]]
        for quantity in measured:
            label = f"{where} {quantity}"
            table_values = sample_sigma(table_record, quantity, f"{label} (tables)")
            independent_values = sample_sigma(independent_record, quantity, f"{label} (independent)")
            for run, values in (("tables", table_values), ("independent", independent_values)):
                if identical(values):
                    failures.append(f"{label}: the {run} run's {values.size} samples are identical")
            independent_ps = float(independent_values.std(ddof=1)) * 1e3
            table_ps = float(table_values.std(ddof=1)) * 1e3
            written_ps = table_value(state_group["late"][quantity], slew, load, label) * 1e3
            written_early_ps = table_value(state_group["early"][quantity], slew, load, label) * 1e3
            if written_early_ps != written_ps:
                failures.append(f"{label}: the state's early and late sigma differ")
            floor_ps = None
            edge = "rise" if quantity == "cell_rise" else "fall" if quantity == "cell_fall" else None
            estimate = None
            if edge and hand is not None:
                estimate = hand(cell, arc, state, edge, slew, load, float(table_values.mean()) * 1e3)
            # The hand estimate models a switching stack, not a driver that a three-state pin turns on or off.
            if estimate is not None:
                floor_ps = FLOOR_SHARE * estimate
                for run, sigma_ps in (("tables", table_ps), ("independent", independent_ps)):
                    if sigma_ps < floor_ps:
                        failures.append(f"{label}: the {run} sigma {sigma_ps:.3f} ps is under a quarter of "
                                        f"the hand estimate ({floor_ps:.3f} ps)")
            row = {"point": where, "quantity": quantity, "group": "state", "written_ps": written_ps,
                   "independent_ps": independent_ps, "bound_ps": allowed(independent_ps, bounds),
                   "floor_ps": floor_ps}
            rows.append(row)
            if not compare(written_ps, independent_ps, bounds):
                failures.append(f"{label}: written {written_ps:.3f} ps against {independent_ps:.3f} ps "
                                f"independent, more than {row['bound_ps']:.3f} ps apart")
        if entry["role"] in ("early", "late"):
            quantity = DELAY[entry["edge"]]
            label = f"{where} {quantity} default {entry['role']}"
            default = group_of(groups, None)
            independent_ps = float(sample_sigma(independent_record, quantity, label).std(ddof=1)) * 1e3
            written_ps = table_value(default[entry["role"]][quantity], slew, load, label) * 1e3
            row = {"point": where, "quantity": quantity, "group": f"default {entry['role']}",
                   "written_ps": written_ps, "independent_ps": independent_ps,
                   "bound_ps": allowed(independent_ps, bounds), "floor_ps": None}
            rows.append(row)
            if not compare(written_ps, independent_ps, bounds):
                failures.append(f"{label}: written {written_ps:.3f} ps against {independent_ps:.3f} ps "
                                f"independent, more than {row['bound_ps']:.3f} ps apart")
    failures += ratio_failures(points, cache, nominal_folder)
    if not rows:
        failures.append("no sigma was compared")
    return failures, rows


def when_of(record, nominal, arc, state):
    if record is None:
        raise SigmaError(f"{arc} {state}: no samples")
    from ..logic import cell as catalog_cell
    for item in catalog_cell(nominal["cell"]).arcs():
        if item.name == arc:
            for candidate in item.states:
                if candidate.label == state:
                    return candidate.when
    raise SigmaError(f"{nominal['cell']} has no state {state} of {arc}")


def ratio_failures(points, cache, nominal_folder):
    """The early/late pair aimed at the swap must keep a late-to-early sigma ratio of at least 1.6 in both runs."""
    failures = []
    pairs = {}
    for entry in points:
        if entry["role"] in ("early", "late") and entry.get("ratio"):
            key = (entry["cell"], entry["arc"], entry["edge"], entry["slew_index"], entry["load_index"])
            pairs.setdefault(key, {})[entry["role"]] = entry["state"]
    if not pairs:
        return ["no early and late pair is marked for the late-to-early ratio"]
    for (cell, arc, edge, i, j), roles in pairs.items():
        if set(roles) != {"early", "late"}:
            failures.append(f"{cell} {arc} {edge}: the ratio pair lacks its early or late state")
            continue
        nominal = json.loads((Path(nominal_folder) / f"{cell}.json").read_text())
        slew, load = nominal["sigma_axes"]["slew"][i], nominal["sigma_axes"]["load"][j]
        for run in ("tables", "independent"):
            sigmas = {}
            for role, state in roles.items():
                record = cache[(cell, run)].get((arc, state, slew, load))
                sigmas[role] = float(sample_sigma(record, DELAY[edge], f"{cell} {arc} {state}").std(ddof=1))
            ratio = sigmas["late"] / sigmas["early"] if sigmas["early"] > 0 else float("inf")
            if not ratio >= MINIMUM_RATIO:
                failures.append(f"{cell} {arc} {edge} at {slew:g} ns, {load:g} pF: late-to-early sigma ratio "
                                f"{ratio:.2f} in the {run} run, under {MINIMUM_RATIO}")
    return failures


def hand_estimator():
    from .. import mismatch, shared
    context = shared.Context(progress=False)
    parameters = mismatch.kit_parameters(context.kit)
    thresholds = context.thresholds
    memo = {}

    def estimate(cell, arc_name, state, edge, slew, load, delay_ps):
        if cell not in memo:
            memo[cell] = (context.cell(cell), mismatch.device_sigmas(context.netlist(cell), parameters))
        catalog, sigmas = memo[cell]
        arc = next(item for item in catalog.arcs() if item.name == arc_name)
        if arc.three_state:
            return None
        return mismatch.hand_estimate(sigmas, arc, edge, delay_ps, slew * 1e3, thresholds)

    return estimate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sigma")
    parser.add_argument("liberty")
    parser.add_argument("--samples", default="build/samples")
    parser.add_argument("--nominal", default="build/nominal")
    parser.add_argument("--points", default=str(POINTS))
    parser.add_argument("--figures", default="build/report/sigma.json")
    parser.add_argument("--release", action="store_true",
                        help="a release library: every arc and state at its design point besides the fixed points")
    arguments = parser.parse_args(argv)
    try:
        failures, rows = check(arguments.liberty, arguments.samples, arguments.nominal, arguments.points,
                               hand_estimator(), release=arguments.release)
    except (SigmaError, LibertyReadError, OSError, KeyError, ValueError, StopIteration) as error:
        print(f"sigma: {error!r}")
        return 1
    print(f"sigma: {len(rows)} comparisons at {len({row['point'] for row in rows})} points")
    print(f"{'point':58s} {'quantity':16s} {'group':14s} {'written':>9s} {'independent':>11s} {'bound':>7s}")
    for row in rows:
        print(f"{row['point']:58s} {row['quantity']:16s} {row['group']:14s} {row['written_ps']:9.3f} "
              f"{row['independent_ps']:11.3f} {row['bound_ps']:7.3f}")
    Path(arguments.figures).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.figures).write_text(json.dumps({"rows": rows, "failures": failures}, indent=1))
    for failure in failures:
        print(f"sigma: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
