import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import spec as specification, stats
from ..grid import thirds, unseen_intervals
from ..interpolate import lookup
from ..logic import cell as catalog_cell
from ..shared import QUANTITIES, point_key, table
from ..spec import ROOT
from .libertyread import LibertyReadError, read_liberty

PENDING = ROOT / "signoff" / "pending"


class UnseenError(Exception):
    pass


def bound(spec, value_ps, percent, floor):
    return max(spec["bounds"][percent] / 100 * abs(value_ps), spec["bounds"][floor])


def worst_of(rows):
    return max(rows, key=lambda row: row["error_ps"] / row["bound_ps"]) if rows else None


def pending_rows(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"pending list {path} is missing")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def listed(row, cell, arc):
    """A pending row names the arc when its key (the first word) holds the cell and the arc."""
    key = row.split()[0]
    return re.search(rf"(^|[:/]){re.escape(cell)}([:/]|$)", key) is not None and \
        re.search(rf"(^|[:/]){re.escape(arc)}([:/]|$)", key) is not None


def check_group(spec, group, cell, catalog_arc, states, nominal, samples):
    """Rows of (point, quantity, error, bound) for one written timing group; states are the catalog states it
    stands for. Each table is compared with the states that measure it, the one state of its edge for a
    three-state arc; a table of a single state is compared with that state's unseen samples as well."""
    rows = []
    arc = catalog_arc.name
    axes = nominal.get("axes", {}).get(arc)
    if axes is None:
        raise UnseenError(f"{cell} {arc}: the nominal runs hold no axes")
    holding = {quantity: [state for state in states if quantity in catalog_arc.quantities(state)]
               for quantity in QUANTITIES}
    for quantity in QUANTITIES:
        if not holding[quantity]:
            raise UnseenError(f"{cell} {arc}: no state measures {quantity}")
        table = group["nominal"][quantity]
        # The Liberty prints its axes to 0.1 fs and 0.1 aF; the points are those of the runs' own axes, at the
        # external load, which is index_2 less the pin's own capacitance.
        for written, measured in ((table["index_1"], axes["slew"]), (table["load"], axes["load"])):
            if len(written) != len(measured) or any(abs(a - b) > 1e-6 for a, b in zip(written, measured)):
                raise UnseenError(f"{cell} {arc} {quantity}: the written axes are not those of the nominal runs")
        slew_thirds, load_thirds = thirds(axes["slew"]), thirds(axes["load"])
        for i, j in unseen_intervals(len(slew_thirds), len(load_thirds)):
            s, c = slew_thirds[i], load_thirds[j]
            direct = []
            for state in holding[quantity]:
                result = nominal["results"].get(point_key(arc, state.label, s, c))
                if result is None or "failure" in result:
                    raise UnseenError(f"{cell} {arc} {state.label}: no nominal run at {s:g} ns, {c:g} pF")
                direct.append(result[quantity] * 1e12)
            value = max(direct)
            estimate = lookup(table["index_1"], table["load"], table["values"], s, c) * 1e3
            rows.append({"kind": "nominal", "point": f"{s:g} ns, {c:g} pF", "quantity": quantity,
                         "error_ps": abs(estimate - value), "bound_ps": bound(spec, value, "unseen_pct", "unseen_ps")})
    for quantity in QUANTITIES:
        if len(holding[quantity]) != 1:
            continue
        label = holding[quantity][0].label
        for record in samples:
            if record["arc"] != arc or record["state"] != label or record["kind"] != "unseen":
                continue
            if record["failures"]:
                raise UnseenError(f"{cell} {arc} {label}: {len(record['failures'])} unseen samples failed")
            values = np.asarray(record["values"][quantity]) * 1e3
            mean, sigma = float(values.mean()), float(values.std(ddof=1))
            table = group["nominal"][quantity]
            estimate = lookup(table["index_1"], table["load"], table["values"], record["slew"], record["load"]) * 1e3
            rows.append({"kind": "sample mean", "point": f"{record['slew']:g} ns, {record['load']:g} pF",
                         "quantity": quantity, "error_ps": abs(estimate - mean),
                         "bound_ps": bound(spec, mean, "unseen_pct", "unseen_ps")})
            table = group["late"][quantity]
            estimate = lookup(table["index_1"], table["load"], table["values"], record["slew"], record["load"]) * 1e3
            rows.append({"kind": "sample sigma", "point": f"{record['slew']:g} ns, {record['load']:g} pF",
                         "quantity": quantity, "error_ps": abs(estimate - sigma),
                         "bound_ps": bound(spec, sigma, "sigma_pct", "sigma_ps")})
    return rows


# FIGURES OF THE REDUCE STAGE

def nominal_figure(arc, axes, results, bounds):
    """Worst nominal direct run a third into intervals against the interpolated table."""
    worst = {"ratio": 0.0, "passes": True, "points": 0, "text": "no point"}
    slew_thirds, load_thirds = thirds(axes["slew"]), thirds(axes["load"])
    for state in arc.states:
        tables = {q: table(arc, state, q, axes["slew"], axes["load"], results) for q in arc.quantities(state)}
        for i, j in unseen_intervals(len(slew_thirds), len(load_thirds)):
            s, c = slew_thirds[i], load_thirds[j]
            direct = results.get(point_key(arc.name, state.label, s, c))
            where = f"{arc.name} state {state.label} at {s:g} ns, {c:g} pF"
            if direct is None or "failure" in direct:
                cause = direct["failure"] if direct else "no run"
                return {"ratio": math.inf, "passes": False, "points": worst["points"],
                        "text": f"{where}: nominal run failed: {cause}"}
            for q in tables:
                estimate = lookup(axes["slew"], axes["load"], tables[q], s, c)
                error = abs(estimate - direct[q] * 1e9) * 1e3
                bound = max(bounds["unseen_pct"] / 100 * abs(direct[q]) * 1e12, bounds["unseen_ps"])
                worst["points"] += 1
                if error / bound > worst["ratio"]:
                    worst.update(ratio=error / bound, error_ps=error, bound_ps=bound, quantity=q,
                                 state=state.label, slew=s, load=c,
                                 text=f"{where} {q}: {error:.2f} ps against {bound:.2f} ps")
    worst["passes"] = worst["ratio"] <= 1 and worst["points"] > 0
    return worst


def sample_figure(arc, state, record, axes, tables, slews, loads, sigma, bounds):
    """The 100-sample mean and sigma at the state's unseen point against the interpolated tables."""
    where = f"{arc.name} state {state.label} at {record['slew']:g} ns, {record['load']:g} pF"
    if record["failures"]:
        failure = record["failures"][0]
        return {"passes": False, "text": f"{where}: sample seed {failure['seed']} failed: {failure['cause']}"}
    figure = {"state": state.label, "slew": record["slew"], "load": record["load"], "quantities": {},
              "passes": True, "text": ""}
    for q in arc.quantities(state):
        mean, deviation = stats.moments(record["values"][q], where)
        table_mean = lookup(axes["slew"], axes["load"], tables[q], record["slew"], record["load"])
        table_sigma = lookup(slews, loads, sigma[q], record["slew"], record["load"])
        mean_error = abs(mean - table_mean) * 1e3
        mean_bound = max(bounds["unseen_pct"] / 100 * abs(mean) * 1e3, bounds["unseen_ps"])
        sigma_error = abs(deviation - table_sigma) * 1e3
        sigma_bound = max(bounds["sigma_pct"] / 100 * deviation * 1e3, bounds["sigma_ps"])
        figure["quantities"][q] = {"mean_ps": mean * 1e3, "table_ps": table_mean * 1e3,
                                   "mean_error_ps": mean_error, "mean_bound_ps": mean_bound,
                                   "sigma_ps": deviation * 1e3, "table_sigma_ps": table_sigma * 1e3,
                                   "sigma_error_ps": sigma_error, "sigma_bound_ps": sigma_bound}
        if mean_error > mean_bound and figure["passes"]:
            figure.update(passes=False, text=f"{where} {q} mean: {mean_error:.2f} ps against {mean_bound:.2f} ps")
        if sigma_error > sigma_bound and figure["passes"]:
            figure.update(passes=False,
                          text=f"{where} {q} sigma: {sigma_error:.2f} ps against {sigma_bound:.2f} ps")
    return figure


# GATE

def check(liberty_path, nominal_folder, samples_folder, pending_path=PENDING):
    spec = specification.load()
    cells = read_liberty(liberty_path)
    pending = pending_rows(pending_path)
    failures, summary = [], []
    for name in sorted(cells):
        nominal_path = Path(nominal_folder) / f"{name}.json"
        samples_path = Path(samples_folder) / f"{name}.tables.json"
        for path in (nominal_path, samples_path):
            if not path.is_file():
                raise UnseenError(f"{path} is missing")
        nominal = json.loads(nominal_path.read_text())
        samples = json.loads(samples_path.read_text())["points"]
        for arc in catalog_cell(name).arcs():
            if arc.name not in cells[name]:
                if not any(listed(row, name, arc.name) for row in pending):
                    failures.append(f"{name} {arc.name} is left out of the Liberty and not listed in signoff/pending")
                continue
            groups = cells[name][arc.name]
            rows = []
            for group in groups:
                if group["when"] is None:
                    rows += check_group(spec, group, name, arc, arc.states, nominal, samples)
                else:
                    states = [state for state in arc.states if state.when == group["when"]]
                    if len(states) != 1:
                        raise UnseenError(f"{name} {arc.name}: no single state has when {group['when']!r}")
                    rows += check_group(spec, group, name, arc, states, nominal, samples)
            if not rows:
                failures.append(f"{name} {arc.name}: no unseen point was compared")
                continue
            for kind in ("nominal", "sample mean", "sample sigma"):
                worst = worst_of([row for row in rows if row["kind"] == kind])
                if worst is None:
                    failures.append(f"{name} {arc.name}: no {kind} comparison")
                    continue
                summary.append({"cell": name, "arc": arc.name, "kind": kind, "points": sum(r["kind"] == kind for r in rows),
                                **worst})
                if worst["error_ps"] > worst["bound_ps"]:
                    failures.append(f"{name} {arc.name} {kind} at {worst['point']} {worst['quantity']}: "
                                    f"{worst['error_ps']:.3f} ps against {worst['bound_ps']:.3f} ps")
    if not summary:
        failures.append("no arc was compared")
    return failures, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unseen")
    parser.add_argument("liberty")
    parser.add_argument("--nominal", default="build/nominal")
    parser.add_argument("--samples", default="build/samples")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--figures", default="build/report/unseen.json")
    arguments = parser.parse_args(argv)
    try:
        failures, summary = check(arguments.liberty, arguments.nominal, arguments.samples, arguments.pending)
    except (UnseenError, LibertyReadError, OSError, KeyError, ValueError) as error:
        print(f"unseen: {error!r}")
        return 1
    print(f"{'cell':18s} {'arc':10s} {'kind':13s} {'points':>6s} {'worst at':22s} {'quantity':16s} {'error':>8s} {'bound':>8s}")
    for row in summary:
        print(f"{row['cell']:18s} {row['arc']:10s} {row['kind']:13s} {row['points']:6d} {row['point']:22s} "
              f"{row['quantity']:16s} {row['error_ps']:8.3f} {row['bound_ps']:8.3f}")
    Path(arguments.figures).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.figures).write_text(json.dumps({"summary": summary, "failures": failures}, indent=1))
    for failure in failures:
        print(f"unseen: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
