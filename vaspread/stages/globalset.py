import math
import tomllib

import numpy as np

from .. import decks, grid, montecarlo, shared, simulate, spec, statistics
from ..runs import REPEAT_TOLERANCE, RETRIES
from ..shared import QUANTITIES
from ..spec import ROOT

CHECKS = ROOT / "spec" / "checks.toml"
EDGES = {"rise": {"delay": "cell_rise", "transition": "rise_transition"},
         "fall": {"delay": "cell_fall", "transition": "fall_transition"}}


def read_settings(path=CHECKS):
    """Samples and run seed of the global set."""
    if not path.is_file():
        raise shared.FlowError(f"{shared.shown(path)} is missing")
    settings = tomllib.loads(path.read_text()).get("global_set", {})
    for key in ("samples", "run_seed"):
        if not isinstance(settings.get(key), int) or isinstance(settings.get(key), bool):
            raise shared.FlowError(f"{shared.shown(path)} has no whole number global_set.{key}")
    if settings["samples"] < 2:
        raise shared.FlowError(f"{shared.shown(path)}: global_set.samples {settings['samples']} gives no sigma")
    return settings["samples"], settings["run_seed"]


# SAMPLES

def read_deck(result, batch, thresholds, parameters, coefficients, models, earlier):
    """Results per point tag of one sample's deck and its draw; any cause fails every point of the deck."""
    cause, draw = None, None
    if "error" in result:
        cause = f"deck: {result['error']}"
    else:
        try:
            draw = statistics.applied(result, parameters, coefficients, models)
        except statistics.StatisticsError as error:
            cause = f"global parameters: {error}"
        if draw is not None and earlier is not None and draw != earlier:
            cause, draw = "a later deck of this seed drew other global parameters", None
    if cause:
        return {point.tag: {"failure": cause} for point in batch[:-1]}, None
    interpreted = {point.tag: decks.interpret(point, decks.joined(result["blocks"], point.tag), thresholds)
                   for point in batch}
    first, repeat = interpreted[batch[0].tag], interpreted.pop(batch[-1].tag)
    if "failure" not in first and "failure" not in repeat:
        drift = max(abs(first[key] - repeat[key]) for key in QUANTITIES)
        if drift > REPEAT_TOLERANCE:
            cause = f"first point repeated at the end moved by {drift * 1e12:.4f} ps"
            return {tag: {"failure": cause} for tag in interpreted}, draw
    return interpreted, draw


def sample(context, cell, points, seeds, purpose="global set"):
    """Results per seed and point tag, and the global parameters each seed drew.

    One deck a seed holds every point and a repeat of the first; failed points are retried twice in a deck
    of their own with longer windows, which must draw the same parameters as the first deck of the seed.
    """
    try:
        parameters = statistics.global_parameters(context.kit)
        coefficients = statistics.model_coefficients(context.kit)
    except statistics.StatisticsError as error:
        raise shared.FlowError(f"global set: {error}") from error
    netlist = context.netlist(cell.name)
    models = decks.models(netlist)
    statistical = [(entry["type"], entry["name"]) for entry in parameters.values()]
    outcome, draws = {seed: {} for seed in seeds}, {}
    pending = {seed: list(points) for seed in seeds}
    for attempt in range(RETRIES + 1):
        jobs, owners = [], []
        for seed in seeds:
            if not pending[seed]:
                continue
            batch = [point.retried(attempt) if attempt else point for point in pending[seed]]
            batch.append(decks.Point(**{**batch[0].__dict__, "label": "-repeat"}))
            text = decks.render(cell, netlist, batch, context.thresholds, f"{purpose} attempt {attempt + 1}",
                                model="global", seed=seed, statistical=statistical)
            jobs.append(simulate.Job(text, f"{cell.name} {purpose} seed {seed}"))
            owners.append((seed, batch, pending[seed]))
        if not jobs:
            break
        results = simulate.run(jobs, context.simulation, context.workers, context.progress,
                               f"{cell.name} {purpose}")
        retry = {seed: [] for seed in seeds}
        for (seed, batch, originals), result in zip(owners, results):
            interpreted, draw = read_deck(result, batch, context.thresholds, parameters, coefficients, models,
                                          draws.get(seed))
            if draw is not None:
                draws[seed] = draw
            for point, original in zip(batch, originals):
                value = {**interpreted[point.tag], "attempts": attempt + 1}
                outcome[seed][original.tag] = value
                if "failure" in value:
                    retry[seed].append(original)
        pending = retry
    return outcome, draws, parameters


def record(point, outcome, seeds):
    """Values in ns of one point over the seeds; the first failed sample fails the point."""
    values = {quantity: [] for quantity in QUANTITIES}
    failures = [{"seed": seed, "cause": outcome[seed][point.tag]["failure"],
                 "attempts": outcome[seed][point.tag]["attempts"]}
                for seed in seeds if "failure" in outcome[seed][point.tag]]
    for seed in seeds:
        if "failure" not in outcome[seed][point.tag]:
            for quantity in QUANTITIES:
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
