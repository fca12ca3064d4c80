import math
from dataclasses import replace

import numpy as np

from . import decks, shared, simulate, tristate
from .interpolate import lookup

RETRIES = 2
NOMINAL_CHUNK = 24                   # points in one nominal deck
NOMINAL_MARGIN = 1.3                 # window over the settling time of the nearest measured point
REPEAT_TOLERANCE = 1e-15             # s, printing resolution of the repeated point


# RUNNING POINTS

def run_points(context, cell, points, purpose, model="nominal", seeds=(None,), read_parameters=False, label=None,
               statistical=(), read_draw=None):
    """Results per seed and point tag; failed points are retried twice with twice the window and half the step.

    Combinational points (decks.Point) and three-state points (tristate.Point) run in decks of their own
    templates, the three-state ones a deck per output. A sampled model runs one deck a seed and template
    with the first point repeated at the end, and every deck of a seed must print the draw of the seed's
    first deck. With read_draw, a function of a deck's result giving (draw, cause), the draws are returned
    in place of the device parameters.
    """
    netlist = context.netlist(cell.name)
    thresholds = context.thresholds
    sampled = model != "nominal"
    outcome = {seed: {} for seed in seeds}
    parameters = {}
    pending = {seed: list(points) for seed in seeds}
    for attempt in range(RETRIES + 1):
        jobs, owners = [], []
        for seed in seeds:
            for originals in groups(pending[seed]):
                scaled = [retried(point, attempt, thresholds) if attempt else point for point in originals]
                # Nominal decks are split so that every worker has one; a sample stays one deck,
                # because its draw belongs to the whole deck.
                size = len(scaled) if sampled else NOMINAL_CHUNK
                for start in range(0, len(scaled), size):
                    batch = scaled[start: start + size]
                    if sampled:
                        batch = batch + [replace(batch[0], label="-repeat")]
                    options = dict(model=model, seed=seed, read_parameters=read_parameters and attempt == 0,
                                   statistical=statistical)
                    if is_three_state(batch[0]):
                        text = tristate.render(cell, netlist, batch, thresholds, f"{purpose} attempt {attempt + 1}",
                                               **options)
                    else:
                        text = decks.render(cell, netlist, batch, thresholds, f"{purpose} attempt {attempt + 1}",
                                            **options)
                    jobs.append(simulate.Job(text, f"{cell.name} {purpose} seed {seed}"))
                    owners.append((seed, batch, originals[start: start + size]))
        if not jobs:
            break
        results = simulate.run(jobs, context.simulation, context.workers, context.progress,
                               label or f"{cell.name} {purpose}")
        retry = {seed: [] for seed in seeds}
        for (seed, batch, originals), result in zip(owners, results):
            cause = f"deck: {result['error']}" if "error" in result else None
            # A draw that differs between decks of one seed would differ again, so its points are not retried.
            final = False
            if read_draw is None:
                if cause is None and result.get("parameters"):
                    if seed in parameters and result["parameters"] != parameters[seed]:
                        cause, final = "a later deck of this seed drew other device parameters", True
                    else:
                        parameters[seed] = result["parameters"]
            elif cause is None:
                draw, cause = read_draw(result)
                if cause is None and seed in parameters and draw != parameters[seed]:
                    cause, final = "a later deck of this seed drew other global parameters", True
                if cause is None:
                    parameters[seed] = draw
            if cause:
                interpreted = {point.tag: {"failure": cause} for point in batch}
            else:
                interpreted = {point.tag: interpret(point, result["blocks"], thresholds) for point in batch}
            if sampled:
                first, repeat = interpreted[batch[0].tag], interpreted.pop(batch[-1].tag)
                if "failure" not in first and "failure" not in repeat:
                    drift = max(abs(first[key] - repeat[key]) for key in batch[0].arc.quantities(batch[0].state))
                    if drift > REPEAT_TOLERANCE:
                        cause = f"first point repeated at the end moved by {drift * 1e12:.4f} ps"
                        interpreted = {tag: {"failure": cause} for tag in interpreted}
                batch = batch[:-1]
            for point, original in zip(batch, originals):
                value = interpreted[point.tag]
                value["attempts"] = attempt + 1
                if "failure" in value and original.tag in outcome[seed]:
                    value["earlier"] = outcome[seed][original.tag].get("failure")
                outcome[seed][original.tag] = value
                if "failure" in value and not final:
                    retry[seed].append(original)
        pending = retry
    return outcome, parameters


def is_three_state(point):
    return isinstance(point, tristate.Point)


def groups(points):
    """The points split by the deck template they need: combinational ones first, then three-state ones
    by output, each group in the given order."""
    found = {}
    for point in points:
        key = (1, point.arc.output) if is_three_state(point) else (0, "")
        found.setdefault(key, []).append(point)
    return [found[key] for key in sorted(found)]


def retried(point, attempt, thresholds):
    return point.retried(attempt, thresholds) if is_three_state(point) else point.retried(attempt)


def interpret(point, blocks, thresholds):
    if is_three_state(point):
        return tristate.interpret(point, blocks.get(point.tag), thresholds)
    return decks.interpret(point, decks.joined(blocks, point.tag), thresholds)


# WINDOWS FROM EARLIER RUNS

def window(settle, ramp, margin=1.3):
    """Input edge to the next: the output's measured settling time with a margin, and never inside the ramp."""
    return float(max(margin * settle, 1.05 * ramp) + 20e-12)


def extrapolate(known, load, key):
    points = sorted((item[0], item[1][key]) for item in known if key in item[1])
    if not points:
        raise shared.FlowError(f"no earlier {key} to scale from")
    if len(points) == 1:
        c0, v0 = points[0]
        return v0 * (load + 2e-15) / (c0 + 2e-15)
    loads = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    slope, intercept = np.polyfit(loads, values, 1)
    return max(slope * load + intercept, values.min() * 0.5)


def estimated_point(context, arc, state, slew, load, evaluations, steps=decks.STEPS_NOMINAL):
    """Windows from earlier runs of the same state at the fastest slew, scaled to this load."""
    thresholds = context.thresholds
    ramp = max(thresholds.ramp(slew, "rise"), thresholds.ramp(slew, "fall"))
    key = f"{arc.name}|{state.label}"
    known = [(item["load"], item["states"][key]) for item in evaluations if key in item["states"]]
    probe = decks.Point(arc, state, slew, load, 0, 0, 0)
    first, second = probe.edges
    if not known:
        settle = {edge: 4 * 20e3 * (load + 5e-15) for edge in ("rise", "fall")}
        transition = {edge: 1.4 * 20e3 * (load + 5e-15) / 4 for edge in ("rise", "fall")}
    else:
        settle = {edge: extrapolate(known, load, f"settle_{edge}") for edge in ("rise", "fall")}
        transition = {edge: extrapolate(known, load, f"{edge}_transition") for edge in ("rise", "fall")}
    transition = {edge: max(value, 0.05 * ramp, 1e-12) for edge, value in transition.items()}
    return decks.Point(arc, state, slew, load,
                       window_rise=window(ramp + settle[first], ramp, 1.5),
                       window_fall=window(ramp + settle[second], ramp, 1.5),
                       transition_rise=transition[first], transition_fall=transition[second], steps=steps)


def three_state_point(context, arc, state, slew, load, results, evaluations, axes=None):
    """A three-state point in ns and pF. An enable run's window comes from the grid points around it where
    they exist, else from the nearest larger point of the state, else from the load search of the
    combinational arcs of its output; a disable run's window follows the input ramp alone."""
    thresholds = context.thresholds
    if arc.timing_type == "three_state_disable":
        return tristate.disable_point(arc, state, slew * 1e-9, load * 1e-12, thresholds)
    probe = tristate.Point(arc, state, slew * 1e-9, load * 1e-12, window=0.0)
    edge, ramp = probe.output_edge, thresholds.ramp(slew * 1e-9, probe.input_edge)
    corners = enclosing(results, arc, state, slew, load, axes) if axes else None
    nearby = []
    if not corners:
        for key, value in results.items():
            name, label, s, c = key.split("|")
            s, c = float(s), float(c)
            if (name, label) == (arc.name, state.label) and "failure" not in value and s >= slew and c >= load:
                nearby.append((abs(math.log(s / slew)) + abs(math.log(c / load)), value))
        nearby.sort(key=lambda item: item[0])
    if corners:
        (s0, s1), (c0, c1), values = corners
        table = [[values[0][0][f"settle_{edge}"], values[0][1][f"settle_{edge}"]],
                 [values[1][0][f"settle_{edge}"], values[1][1][f"settle_{edge}"]]]
        settle = lookup([s0, s1], [c0, c1], table, slew, load)
        transition = min(value[f"{edge}_transition"] for row in values for value in row)
        margin = NOMINAL_MARGIN
    elif nearby:
        settle, transition, margin = nearby[0][1][f"settle_{edge}"], nearby[0][1][f"{edge}_transition"], NOMINAL_MARGIN
    else:
        # The load search ran the combinational arcs of the output; the enabled driver is the same.
        known = {}
        for item in evaluations:
            for key, value in item["states"].items():
                if key.split("|")[0].split("_")[-1] in ("pos", "neg") and f"_{arc.output}_" in key.split("|")[0]:
                    known.setdefault(key, []).append((item["load"], value))
        if not known:
            raise shared.FlowError(f"{arc.name}: no combinational run of {arc.output} to size the enable window")
        settle = max(extrapolate(items, load * 1e-12, f"settle_{edge}") for items in known.values())
        transition = max(min(extrapolate(items, load * 1e-12, f"{edge}_transition") for items in known.values()),
                         0.05 * ramp, 1e-12)
        margin = 1.5
    return tristate.Point(arc, state, slew * 1e-9, load * 1e-12, window=window(ramp + settle, ramp, margin),
                          transition=transition)


def nominal_point(context, arc, state, slew, load, results, evaluations, axes=None):
    """A point's windows from the grid points around it where they exist, else from the load search."""
    if arc.three_state:
        return three_state_point(context, arc, state, slew, load, results, evaluations, axes)
    corners = enclosing(results, arc, state, slew, load, axes) if axes else None
    if corners:
        probe = decks.Point(arc, state, slew * 1e-9, load * 1e-12, 0, 0, 0)
        first, second = probe.edges
        (s0, s1), (c0, c1), values = corners

        def estimate(key):
            table = [[values[0][0][key], values[0][1][key]], [values[1][0][key], values[1][1][key]]]
            return lookup([s0, s1], [c0, c1], table, slew, load)

        transition = {edge: min(value[f"{edge}_transition"] for row in values for value in row)
                      for edge in ("rise", "fall")}
        return decks.Point(arc, state, slew * 1e-9, load * 1e-12,
                           window_rise=window(estimate(f"settle_{first}"), context.thresholds.ramp(slew * 1e-9, "rise"),
                                              NOMINAL_MARGIN),
                           window_fall=window(estimate(f"settle_{second}"), context.thresholds.ramp(slew * 1e-9, "fall"),
                                              NOMINAL_MARGIN),
                           transition_rise=transition[first], transition_fall=transition[second],
                           steps=decks.STEPS_NOMINAL)
    neighbours = [value for key, value in results.items()
                  if key.startswith(f"{arc.name}|{state.label}|") and "failure" not in value]
    if neighbours:
        nearby = []
        for key, value in results.items():
            parts = key.split("|")
            if parts[0] == arc.name and parts[1] == state.label and "failure" not in value:
                distance = abs(math.log(float(parts[2]) / slew)) + abs(math.log(float(parts[3]) / load))
                nearby.append((distance, float(parts[2]), float(parts[3]), value))
        nearby.sort(key=lambda item: item[0])
        above = [item for item in nearby if item[1] >= slew and item[2] >= load]
        if above:
            reference = above[0][3]
            probe = decks.Point(arc, state, slew * 1e-9, load * 1e-12, 0, 0, 0)
            first, second = probe.edges
            transition = {edge: min(item[3][f"{edge}_transition"] for item in nearby[:4])
                          for edge in ("rise", "fall")}
            return decks.Point(arc, state, slew * 1e-9, load * 1e-12,
                               window_rise=window(reference[f"settle_{first}"], context.thresholds.ramp(slew * 1e-9, "rise"),
                                                  NOMINAL_MARGIN),
                               window_fall=window(reference[f"settle_{second}"], context.thresholds.ramp(slew * 1e-9, "fall"),
                                                  NOMINAL_MARGIN),
                               transition_rise=transition[first], transition_fall=transition[second],
                               steps=decks.STEPS_NOMINAL)
    return estimated_point(context, arc, state, slew * 1e-9, load * 1e-12, evaluations)


def enclosing(results, arc, state, slew, load, axes):
    """The four measured grid points around a point inside the axes, or None."""
    slew_axis, load_axis = axes["slew"], axes["load"]
    if not (slew_axis[0] <= slew <= slew_axis[-1] and load_axis[0] <= load <= load_axis[-1]):
        return None
    i = max(k for k in range(len(slew_axis) - 1) if slew_axis[k] <= slew)
    j = max(k for k in range(len(load_axis) - 1) if load_axis[k] <= load)
    values = []
    for s in (slew_axis[i], slew_axis[i + 1]):
        row = []
        for c in (load_axis[j], load_axis[j + 1]):
            value = results.get(shared.point_key(arc.name, state.label, s, c))
            if value is None or "failure" in value or any(f"settle_{edge}" not in value
                                                          for edge in arc.output_edges(state)):
                return None
            row.append(value)
        values.append(row)
    return (slew_axis[i], slew_axis[i + 1]), (load_axis[j], load_axis[j + 1]), values
