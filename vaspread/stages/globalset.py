import math

import numpy as np

from .. import decks, grid, montecarlo, runs, shared, spec, statistics

CHECKS = spec.CHECKS_PATH
EDGES = {"rise": {"delay": "cell_rise", "transition": "rise_transition"},
         "fall": {"delay": "cell_fall", "transition": "fall_transition"}}


def read_settings(path=CHECKS):
    """Samples and run seed of the global set."""
    try:
        settings = spec.checks("global_set", (), path)
    except spec.SpecError as error:
        raise shared.FlowError(str(error)) from error
    for key in ("samples", "run_seed"):
        if not isinstance(settings.get(key), int) or isinstance(settings.get(key), bool):
            raise shared.FlowError(f"{shared.shown(path)} has no whole number global_set.{key}")
    if settings["samples"] < 2:
        raise shared.FlowError(f"{shared.shown(path)}: global_set.samples {settings['samples']} gives no sigma")
    return settings["samples"], settings["run_seed"]


# SAMPLES

def sample(context, cell, points, seeds, purpose="global set"):
    """Results per seed and point tag, and the global parameters each seed drew: one deck a seed, its
    failed points retried in decks that must draw the same parameters as the first deck of the seed."""
    try:
        parameters = statistics.global_parameters(context.kit)
        coefficients = statistics.model_coefficients(context.kit)
    except statistics.StatisticsError as error:
        raise shared.FlowError(f"global set: {error}") from error
    models = decks.models(context.netlist(cell.name))

    def read_draw(result):
        try:
            return statistics.applied(result, parameters, coefficients, models), None
        except statistics.StatisticsError as error:
            return None, f"global parameters: {error}"

    outcome, draws = runs.run_points(context, cell, points, purpose, model="global", seeds=seeds,
                                     statistical=[(entry["type"], entry["name"]) for entry in parameters.values()],
                                     read_draw=read_draw)
    return outcome, draws, parameters


def record(point, outcome, seeds):
    """Values in ns of one point over the seeds; the first failed sample fails the point."""
    values = {quantity: [] for quantity in point.arc.quantities(point.state)}
    failures = [{"seed": seed, "cause": outcome[seed][point.tag]["failure"],
                 "attempts": outcome[seed][point.tag]["attempts"]}
                for seed in seeds if "failure" in outcome[seed][point.tag]]
    for seed in seeds:
        if "failure" not in outcome[seed][point.tag]:
            for quantity in values:
                values[quantity].append(outcome[seed][point.tag][quantity] * 1e9)
    result = {"arc": point.arc.name, "state": point.state.label, "values": values, "failures": failures}
    if failures:
        result["failure"] = f"seed {failures[0]['seed']}: {failures[0]['cause']}"
    return result


def local_sigma(record, quantity):
    """Sigma in ps of the table run's samples at the point, or the cause why there is none."""
    if record is None:
        return None, "the table run has no sample at the design point"
    if record["failures"]:
        failure = record["failures"][0]
        return None, f"table run seed {failure['seed']}: {failure['cause']}"
    return float(np.std(record["values"][quantity], ddof=1)) * 1e3, None


# STAGE

def run(context, name):
    """Samples of mos_tt_stat at the design point, for the fastest and slowest state of every arc and edge."""
    cell = context.cell(name)
    nominal = shared.result("nominal", name)
    tables = shared.read_json(shared.BUILD / "samples" / f"{name}.tables.json", "sample")
    count, run_seed = read_settings(CHECKS)
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    slew, load = slews[grid.design_index(len(slews))], loads[grid.design_index(len(loads))]
    plans, wanted = [], []
    for arc in cell.arcs():
        if arc.name in nominal["left_out"]:
            continue
        for edge, quantities in EDGES.items():
            fastest, slowest = shared.edge_extremes(arc, nominal["results"], slew, load, quantities["delay"])
            for role, state in (("fast", fastest), ("slow", slowest)):
                plans.append((arc, edge, role, state))
                if (arc, state, slew, load, "design") not in wanted:
                    wanted.append((arc, state, slew, load, "design"))
    points = [point for point, _ in montecarlo.sample_points(context, cell, nominal, wanted)]
    seeds = [spec.seed(run_seed, k) for k in range(count)]
    outcome, draws, parameters = sample(context, cell, points, seeds)
    records = {(point.arc.name, point.state.label): record(point, outcome, seeds) for point in points}
    local = {shared.point_key(item["arc"], item["state"], item["slew"], item["load"]): item
             for item in tables["points"]}

    entries = []
    for arc, edge, role, state in plans:
        entry = {"arc": arc.name, "edge": edge, "role": role, "state": state.label}
        found = records[(arc.name, state.label)]
        if "failure" in found:
            entries.append({**entry, "failure": found["failure"]})
            continue
        reference = nominal["results"][shared.point_key(arc.name, state.label, slew, load)]
        table = local.get(shared.point_key(arc.name, state.label, slew, load))
        for figure, quantity in EDGES[edge].items():
            values = found["values"][quantity]
            spread = float(np.std(values, ddof=1)) * 1e3
            figures = {"quantity": quantity, "global_ps": spread, "mean_ps": float(np.mean(values)) * 1e3,
                       "nominal_ps": reference[quantity] * 1e12}
            sigma, cause = local_sigma(table, quantity)
            if cause:
                figures["local_failure"] = cause
            else:
                figures.update(local_ps=sigma, rss_ps=math.hypot(spread, sigma))
            entry[figure] = figures
        entries.append(entry)
    data = {"cell": name, "section": statistics.GLOBAL, "run_seed": run_seed, "samples": count, "seeds": seeds,
            "design": {"slew": slew, "load": load}, "entries": entries, "points": list(records.values()),
            "kit": parameters, "parameters": {str(seed): draw for seed, draw in draws.items()}}
    try:
        data["drawn"] = statistics.drawn_statistics(parameters, draws)
    except statistics.StatisticsError as error:
        data["drawn"], data["drawn_failure"] = [], str(error)
    shared.write_json(shared.BUILD / "globalset" / f"{name}.json", data)
    return data
