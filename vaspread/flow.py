import json
import math
from pathlib import Path

import numpy as np

from . import decks, grid, logic, simulate, spec
from .kit import Kit, KitError, lef_area, read_header, subcircuit
from .spec import ROOT

BUILD = ROOT / "build"
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RETRIES = 2
NOMINAL_CHUNK = 24                   # points in one nominal deck
MAXLOAD_ITERATIONS = 8
MAXLOAD_TOLERANCE = 0.002            # share of default_max_transition
REPEAT_TOLERANCE = 1e-15             # s, printing resolution of the repeated point
UNSEEN_SAMPLE_INTERVALS = [(3, 3), (1, 1), (3, 1), (1, 3), (2, 2), (0, 0), (2, 0), (0, 2), (3, 0), (0, 3)]


class FlowError(Exception):
    pass


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(path)


def read_json(path, stage):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing; run the {stage} stage first")
    return json.loads(path.read_text())


def point_key(arc_name, state_label, slew, load):
    return f"{arc_name}|{state_label}|{slew:.6g}|{load:.6g}"


class Flow:
    def __init__(self, workers=None, progress=True):
        self.spec = spec.load()
        self.catalog = logic.load_catalog()
        self.kit = Kit(self.catalog["kit"], self.catalog["library"])
        self.workers = workers
        self.progress = progress
        self._context = None

    @property
    def context(self):
        if self._context is None:
            self._context = simulate.Context.of(self.kit)
        return self._context

    def cell(self, name):
        return logic.cell(name, self.catalog)

    @property
    def header(self):
        return read_json(BUILD / "kit" / "header.json", "prepare")

    @property
    def thresholds(self):
        return decks.Thresholds.of(self.header)

    def netlist(self, name):
        path = BUILD / "netlists" / f"{name}.spice"
        if not path.is_file():
            raise FlowError(f"netlist {path.relative_to(ROOT)} is missing; run the prepare stage first")
        return path.read_text()

    # PREPARE

    def prepare(self, cells):
        header = read_header(self.kit.liberty(self.catalog["header"]))
        header["library"] = self.catalog["header"]
        write_json(BUILD / "kit" / "header.json", header)
        for name in cells:
            cell = self.cell(name)
            text = prepare_netlist(subcircuit(self.kit.spice, name))
            path = BUILD / "netlists" / f"{name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            arcs = cell.arcs()
            write_json(BUILD / "cells" / f"{name}.json", {
                "cell": name,
                "area": lef_area(self.kit.lef, name),
                "arcs": [{"name": arc.name, "states": [state.label for state in arc.states]} for arc in arcs],
            })

    # RUNNING POINTS

    def run_points(self, cell, points, purpose, model="nominal", seeds=(None,), read_parameters=False,
                   label=None):
        """Results per seed and point tag; failed points are retried twice with twice the window and half the step."""
        netlist = self.netlist(cell.name)
        thresholds = self.thresholds
        outcome = {seed: {} for seed in seeds}
        parameters = {}
        pending = {seed: list(points) for seed in seeds}
        for attempt in range(RETRIES + 1):
            jobs, owners = [], []
            for seed in seeds:
                if not pending[seed]:
                    continue
                factor = 2 ** attempt
                scaled = [point.scaled(factor) for point in pending[seed]]
                # Nominal decks are split so that every worker has one; a sample stays one deck,
                # because its draw belongs to the whole deck.
                size = len(scaled) if model == "mismatch" else NOMINAL_CHUNK
                for start in range(0, len(scaled), size):
                    batch = scaled[start: start + size]
                    originals = pending[seed][start: start + size]
                    if model == "mismatch":
                        repeat = decks.Point(**{**batch[0].__dict__, "label": "-repeat"})
                        batch = batch + [repeat]
                    text = decks.render(cell, netlist, batch, thresholds, f"{purpose} attempt {attempt + 1}",
                                        model=model, seed=seed,
                                        read_parameters=read_parameters and attempt == 0)
                    jobs.append(simulate.Job(text, f"{cell.name} {purpose} seed {seed}"))
                    owners.append((seed, batch, originals))
            if not jobs:
                break
            results = simulate.run(jobs, self.context, self.workers, self.progress,
                                   label or f"{cell.name} {purpose}")
            retry = {seed: [] for seed in seeds}
            for (seed, batch, originals), result in zip(owners, results):
                if result.get("parameters"):
                    parameters[seed] = result["parameters"]
                interpreted = {}
                for point in batch:
                    if "error" in result:
                        interpreted[point.tag] = {"failure": f"deck: {result['error']}"}
                    else:
                        interpreted[point.tag] = decks.interpret(point, result["blocks"].get(point.tag), thresholds)
                if model == "mismatch":
                    first, repeat = interpreted[batch[0].tag], interpreted.pop(batch[-1].tag)
                    if "failure" not in first and "failure" not in repeat:
                        drift = max(abs(first[key] - repeat[key]) for key in QUANTITIES)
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
                    if "failure" in value:
                        retry[seed].append(original)
            pending = retry
        return outcome, parameters

    # MAXIMUM LOAD

    def maxload(self, name):
        cell = self.cell(name)
        header = self.header
        thresholds = self.thresholds
        target = header["default_max_transition"] * 1e-9
        slew = header["smallest_slew"] * 1e-9
        states = [(arc, state) for arc in cell.arcs() for state in arc.states]
        evaluations = []
        loads = [10e-15, 100e-15]
        for iteration in range(MAXLOAD_ITERATIONS):
            load = loads[iteration] if iteration < len(loads) else None
            if load is None:
                (c0, g0), (c1, g1) = [(item["load"], item["excess"]) for item in evaluations[-2:]]
                load = c1 - g1 * (c1 - c0) / (g1 - g0) if g1 != g0 else c1 * 2
                load = min(max(load, c1 / 4), c1 * 4)
            points = [self.estimated_point(arc, state, slew, load, evaluations) for arc, state in states]
            outcome, _ = self.run_points(cell, points, f"maximum load {iteration + 1}")
            results = outcome[None]
            failures = {point.tag: results[point.tag]["failure"] for point in points if "failure" in results[point.tag]}
            if failures:
                raise FlowError(f"{name}: maximum load search failed at {load * 1e15:.2f} fF: {failures}")
            worst = max(max(results[p.tag]["rise_transition"], results[p.tag]["fall_transition"]) for p in points)
            evaluations.append({
                "load": load, "excess": worst - target,
                "states": {f"{p.arc.name}|{p.state.label}": results[p.tag] for p in points},
            })
            if abs(worst - target) <= MAXLOAD_TOLERANCE * target:
                break
        else:
            raise FlowError(f"{name}: maximum load search did not converge in {MAXLOAD_ITERATIONS} runs")
        slowest = max(evaluations[-1]["states"].items(),
                      key=lambda item: max(item[1]["rise_transition"], item[1]["fall_transition"]))[0]
        data = {"cell": name, "max_capacitance": float(f"{load * 1e12:.6g}"), "slowest_state": slowest,
                "slew": header["smallest_slew"], "target": header["default_max_transition"],
                "evaluations": evaluations}
        write_json(BUILD / "maxload" / f"{name}.json", data)
        return data

    def estimated_point(self, arc, state, slew, load, evaluations, steps=decks.STEPS_NOMINAL):
        """Windows from earlier runs of the same state at the fastest slew, scaled to this load."""
        thresholds = self.thresholds
        ramp = max(thresholds.ramp(slew, "rise"), thresholds.ramp(slew, "fall"))
        key = f"{arc.name}|{state.label}"
        known = [(item["load"], item["states"][key]) for item in evaluations if key in item["states"]]
        probe = decks.Point(arc, state, slew, load, 0, 0, 0)
        first, second = probe.edges
        if not known:
            settle = {edge: 4 * 20e3 * (load + 5e-15) for edge in ("rise", "fall")}
            transition = 1.4 * 20e3 * (load + 5e-15) / 4
        else:
            settle = {edge: extrapolate(known, load, f"settle_{edge}") for edge in ("rise", "fall")}
            transition = min(extrapolate(known, load, f"{edge}_transition") for edge in ("rise", "fall"))
        transition = max(transition, 0.05 * ramp, 1e-12)
        return decks.Point(arc, state, slew, load,
                           window_rise=window(ramp + settle[first], ramp, 1.5),
                           window_fall=window(ramp + settle[second], ramp, 1.5),
                           transition=transition, steps=steps)

    # NOMINAL GRID AND REFINEMENT

    def axes(self, name):
        header = self.header
        maximum = read_json(BUILD / "maxload" / f"{name}.json", "maximum load")["max_capacitance"]
        slews = grid.geometric(header["smallest_slew"], header["default_max_transition"],
                               self.spec["grid"]["slew_points"])
        loads = grid.geometric(0.001, maximum, self.spec["grid"]["load_points"])
        return slews, loads

    def nominal(self, name):
        from .interpolate import lookup
        cell = self.cell(name)
        maxload = read_json(BUILD / "maxload" / f"{name}.json", "maximum load")
        evaluations = maxload["evaluations"]
        slews, loads = self.axes(name)
        arcs = cell.arcs()
        axes = {arc.name: {"slew": list(slews), "load": list(loads)} for arc in arcs}
        results = {}
        left_out = {}
        bounds = self.spec["bounds"]

        def simulate_points(wanted, purpose):
            points = []
            for arc, state, slew, load in wanted:
                key = point_key(arc.name, state.label, slew, load)
                if key not in results:
                    points.append(self.nominal_point(arc, state, slew, load, results, evaluations))
            if not points:
                return
            outcome, _ = self.run_points(cell, points, purpose)
            for point in points:
                key = point_key(point.arc.name, point.state.label, point.slew * 1e9, point.load * 1e12)
                results[key] = outcome[None][point.tag]

        def grid_points(arc):
            return [(arc, state, s, c) for state in arc.states
                    for s in axes[arc.name]["slew"] for c in axes[arc.name]["load"]]

        simulate_points([item for arc in arcs for item in grid_points(arc)], "nominal grid")
        maximum = self.spec["grid"]["max_points"]
        for round_number in range(2 * maximum):
            wanted, checks = [], []
            for arc in arcs:
                if arc.name in left_out:
                    continue
                slew_axis, load_axis = axes[arc.name]["slew"], axes[arc.name]["load"]
                # Interval midpoints of each axis, taken along the grid lines of the other axis.
                # Points off the grid in both axes are judged by the unseen-point gate.
                candidates = [(s, c) for s in grid.midpoints(slew_axis) for c in load_axis]
                candidates += [(s, c) for s in slew_axis for c in grid.midpoints(load_axis)]
                for s, c in candidates:
                    for state in arc.states:
                        wanted.append((arc, state, s, c))
                        checks.append((arc, state, s, c))
            simulate_points(wanted, f"refinement {round_number + 1}")
            grow = {}
            for arc, state, s, c in checks:
                direct = results[point_key(arc.name, state.label, s, c)]
                slew_axis, load_axis = axes[arc.name]["slew"], axes[arc.name]["load"]
                failure = direct.get("failure") or self.grid_failure(arc, state, slew_axis, load_axis, results)
                if failure:
                    left_out[arc.name] = f"nominal run failed: {failure}"
                    continue
                for quantity in QUANTITIES:
                    table = self.table(arc, state, quantity, slew_axis, load_axis, results)
                    estimate = lookup(slew_axis, load_axis, table, s, c)
                    error = abs(estimate - direct[quantity] * 1e9) * 1e3
                    allowed = max(bounds["unseen_pct"] / 100 * abs(direct[quantity]) * 1e12,
                                  bounds["unseen_ps"]) / 2
                    if error > allowed:
                        entry = grow.setdefault(arc.name, {"slew": set(), "load": set(), "worst": 0.0,
                                                           "worst_share": 0.0})
                        if s not in slew_axis:
                            entry["slew"].add(s)
                        if c not in load_axis:
                            entry["load"].add(c)
                        if error > entry["worst"]:
                            entry["worst"] = error
                            entry["worst_share"] = 100 * error / (abs(direct[quantity]) * 1e12)
            if not grow:
                break
            new_points = []
            for arc in arcs:
                if arc.name not in grow or arc.name in left_out:
                    continue
                entry = grow[arc.name]
                sizes = {axis: len(axes[arc.name][axis]) + len(entry[axis]) for axis in ("slew", "load")}
                if max(sizes.values()) > maximum:
                    left_out[arc.name] = (f"bilinear interpolation misses a direct run by {entry['worst']:.2f} ps "
                                          f"({entry['worst_share']:.1f} % of it) and the axes would need "
                                          f"{sizes['slew']} x {sizes['load']} points, more than {maximum}")
                    continue
                for axis in ("slew", "load"):
                    for value in sorted(entry[axis]):
                        axes[arc.name][axis] = grid.insert(axes[arc.name][axis], value)
                new_points += grid_points(arc)
            simulate_points(new_points, f"refined grid {round_number + 1}")
        else:
            raise FlowError(f"{name}: refinement did not settle")

        unseen = []
        for arc in arcs:
            if arc.name in left_out:
                continue
            for state in arc.states:
                for s in grid.thirds(axes[arc.name]["slew"]):
                    for c in grid.thirds(axes[arc.name]["load"]):
                        unseen.append((arc, state, s, c))
        simulate_points(unseen, "unseen points")
        data = {"cell": name, "axes": axes, "left_out": left_out, "results": results,
                "sigma_axes": {"slew": slews, "load": loads}}
        write_json(BUILD / "nominal" / f"{name}.json", data)
        return data

    def grid_failure(self, arc, state, slew_axis, load_axis, results):
        for s in slew_axis:
            for c in load_axis:
                value = results[point_key(arc.name, state.label, s, c)]
                if "failure" in value:
                    return f"{s:g} ns, {c:g} pF: {value['failure']}"
        return None

    @staticmethod
    def table(arc, state, quantity, slew_axis, load_axis, results):
        return [[results[point_key(arc.name, state.label, s, c)][quantity] * 1e9 for c in load_axis]
                for s in slew_axis]

    def nominal_point(self, arc, state, slew, load, results, evaluations):
        """A point's windows from its measured neighbours where they exist, else from the load search."""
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
                transition = min(item[3]["rise_transition"] for item in nearby[:4])
                transition = min(transition, min(item[3]["fall_transition"] for item in nearby[:4]))
                return decks.Point(arc, state, slew * 1e-9, load * 1e-12,
                                   window_rise=window(reference[f"settle_{first}"], self.thresholds.ramp(slew * 1e-9, "rise")),
                                   window_fall=window(reference[f"settle_{second}"], self.thresholds.ramp(slew * 1e-9, "fall")),
                                   transition=transition, steps=decks.STEPS_NOMINAL)
        return self.estimated_point(arc, state, slew * 1e-9, load * 1e-12, evaluations)


def window(settle, ramp, margin=1.3):
    """Input edge to the next: the output's measured settling time with a margin, and never inside the ramp."""
    return float(max(margin * settle, 1.05 * ramp) + 20e-12)


def extrapolate(known, load, key):
    points = sorted((item[0], item[1][key]) for item in known if key in item[1])
    if not points:
        raise FlowError(f"no earlier {key} to scale from")
    if len(points) == 1:
        c0, v0 = points[0]
        return v0 * (load + 2e-15) / (c0 + 2e-15)
    loads = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    slope, intercept = np.polyfit(loads, values, 1)
    return max(slope * load + intercept, values.min() * 0.5)


def prepare_netlist(text):
    return text
