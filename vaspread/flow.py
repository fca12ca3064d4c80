import json
import math
import re
from pathlib import Path

import numpy as np

from . import decks, grid, logic, simulate, spec, stats
from .kit import Kit, KitError, lef_area, read_header, subcircuit
from .spec import ROOT

BUILD = ROOT / "build"
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RETRIES = 2
NOMINAL_CHUNK = 24                   # points in one nominal deck
MAXLOAD_ITERATIONS = 8
MAXLOAD_TOLERANCE = 0.002            # share of default_max_transition
NOMINAL_MARGIN = 1.3                 # window over the settling time of the nearest measured point
SAMPLE_MARGIN = 1.1                  # Monte Carlo window over the nominal run's last crossing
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


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_json(path, stage):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{shown(path)} is missing; run the {stage} stage first")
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
            raise FlowError(f"netlist {shown(path)} is missing; run the prepare stage first")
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
                scaled = [point.retried(attempt) if attempt else point for point in pending[seed]]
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
                        interpreted[point.tag] = decks.interpret(point, decks.joined(result["blocks"], point.tag), thresholds)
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
            transition = {edge: 1.4 * 20e3 * (load + 5e-15) / 4 for edge in ("rise", "fall")}
        else:
            settle = {edge: extrapolate(known, load, f"settle_{edge}") for edge in ("rise", "fall")}
            transition = {edge: extrapolate(known, load, f"{edge}_transition") for edge in ("rise", "fall")}
        transition = {edge: max(value, 0.05 * ramp, 1e-12) for edge, value in transition.items()}
        return decks.Point(arc, state, slew, load,
                           window_rise=window(ramp + settle[first], ramp, 1.5),
                           window_fall=window(ramp + settle[second], ramp, 1.5),
                           transition_rise=transition[first], transition_fall=transition[second], steps=steps)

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
        margins = {}
        full = {}
        bounds = self.spec["bounds"]

        def simulate_points(wanted, purpose, known_axes=None):
            known_axes = known_axes or axes
            points = []
            for arc, state, slew, load in wanted:
                key = point_key(arc.name, state.label, slew, load)
                if key not in results:
                    points.append(self.nominal_point(arc, state, slew, load, results, evaluations,
                                                     known_axes[arc.name]))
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
                if arc.name in left_out or arc.name in full:
                    continue
                margins[arc.name] = {"error_ps": 0.0, "ratio": 0.0}
                slew_axis, load_axis = axes[arc.name]["slew"], axes[arc.name]["load"]
                # Every interval midpoint of each axis, taken along the first, design and last grid
                # line of the other axis. Points off the grid in both axes are judged by the
                # unseen-point gate.
                candidates = [(s, c) for s in grid.midpoints(slew_axis) for c in lines(loads)]
                candidates += [(s, c) for s in lines(slews) for c in grid.midpoints(load_axis)]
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
                    bound = max(bounds["unseen_pct"] / 100 * abs(direct[quantity]) * 1e12, bounds["unseen_ps"])
                    record = margins[arc.name]
                    if error / bound > record["ratio"]:
                        record.update(error_ps=error, ratio=error / bound, state=state.label,
                                      quantity=quantity, slew=s, load=c)
                    if error > bound / 2:
                        # Only the worst midpoint of each axis joins in a round, so that a full axis
                        # has spent its points where interpolation missed most.
                        entry = grow.setdefault(arc.name, {"slew": {}, "load": {}, "worst": 0.0,
                                                           "worst_share": 0.0})
                        axis, value = ("slew", s) if s not in slew_axis else ("load", c)
                        entry[axis][value] = max(entry[axis].get(value, 0.0), error / bound)
                        if error > entry["worst"]:
                            entry["worst"] = error
                            entry["worst_share"] = 100 * error / (abs(direct[quantity]) * 1e12)
            grow = {name: entry for name, entry in grow.items() if name not in full}
            if not grow:
                break
            new_points = []
            measured_axes = {name: {axis: list(values) for axis, values in entry.items()} for name, entry in axes.items()}
            for arc in arcs:
                if arc.name not in grow or arc.name in left_out or arc.name in full:
                    continue
                entry = grow[arc.name]
                entry = {**entry, **{axis: [max(entry[axis], key=entry[axis].get)] if entry[axis] else []
                                     for axis in ("slew", "load")}}
                sizes = {axis: len(axes[arc.name][axis]) + len(entry[axis]) for axis in ("slew", "load")}
                if max(sizes.values()) > maximum:
                    # The axes are full. The arc stays while every midpoint is within the whole bound,
                    # and its margin short of the half bound is reported; past the bound it is left out.
                    full[arc.name] = sizes
                    if margins[arc.name]["ratio"] > 1:
                        left_out[arc.name] = (f"bilinear interpolation misses a direct run by "
                                              f"{entry['worst']:.2f} ps ({entry['worst_share']:.1f} % of it) "
                                              f"with {maximum} points an axis")
                    continue
                for axis in ("slew", "load"):
                    for value in sorted(entry[axis]):
                        axes[arc.name][axis] = grid.insert(axes[arc.name][axis], value)
                new_points += grid_points(arc)
            simulate_points(new_points, f"refined grid {round_number + 1}", measured_axes)
        else:
            raise FlowError(f"{name}: refinement did not settle")

        unseen = []
        for arc in arcs:
            if arc.name in left_out:
                continue
            slew_thirds, load_thirds = grid.thirds(axes[arc.name]["slew"]), grid.thirds(axes[arc.name]["load"])
            for state in arc.states:
                for i, j in unseen_intervals(len(slew_thirds), len(load_thirds)):
                    unseen.append((arc, state, slew_thirds[i], load_thirds[j]))
        for index, (arc, state) in enumerate(self.states(cell)):
            if arc.name not in left_out:
                unseen.append((arc, state, *sample_unseen_point(index, slews, loads)))
        simulate_points(unseen, "unseen points")
        data = {"cell": name, "axes": axes, "left_out": left_out, "results": results,
                "sigma_axes": {"slew": slews, "load": loads}, "margins": margins,
                "full": {arc: sizes for arc, sizes in full.items()}}
        write_json(BUILD / "nominal" / f"{name}.json", data)
        return data

    @staticmethod
    def states(cell):
        return [(arc, state) for arc in cell.arcs() for state in arc.states]

    # MONTE CARLO

    def sample_points(self, cell, nominal, wanted):
        points = []
        for arc, state, s, c, kind in wanted:
            reference = nominal["results"].get(point_key(arc.name, state.label, s, c))
            if reference is None or "failure" in reference:
                raise FlowError(f"{cell.name} {arc.name} {state.label}: no nominal run at {s:g} ns, {c:g} pF")
            probe = decks.Point(arc, state, s * 1e-9, c * 1e-12, 0, 0, 0)
            first, second = probe.edges
            # A run that starts from its DC operating point needs no settled end: it stops a margin
            # after the nominal run's last crossing, or after the input's own crossing if that is later.
            rise_input = decks.input_crossing(probe, self.thresholds, "rise")
            fall_input = decks.input_crossing(probe, self.thresholds, "fall")
            point = decks.Point(arc, state, s * 1e-9, c * 1e-12,
                                window_rise=SAMPLE_MARGIN * max(reference[f"cross_{first}"], rise_input) + 20e-12,
                                window_fall=SAMPLE_MARGIN * max(reference[f"cross_{second}"], fall_input) + 20e-12,
                                transition_rise=reference[f"{first}_transition"],
                                transition_fall=reference[f"{second}_transition"],
                                steps=decks.STEPS_SAMPLE, settled=False)
            points.append((point, kind))
        return points

    def monte_carlo(self, name, run):
        """Samples of every state at the LVF grid and one unseen point (tables), or at the fixed list (independent)."""
        cell = self.cell(name)
        nominal = read_json(BUILD / "nominal" / f"{name}.json", "nominal")
        slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
        wanted = []
        if run == "tables":
            count, run_seed = self.spec["samples"]["tables"], self.spec["samples"]["tables_seed"]
            for index, (arc, state) in enumerate(self.states(cell)):
                if arc.name in nominal["left_out"]:
                    continue
                wanted += [(arc, state, s, c, "grid") for s in slews for c in loads]
                wanted.append((arc, state, *sample_unseen_point(index, slews, loads), "unseen"))
        else:
            count, run_seed = self.spec["samples"]["independent"], self.spec["samples"]["independent_seed"]
            for entry in sigma_points(name):
                arc, state = self.find_state(cell, entry["arc"], entry["state"])
                if arc.name in nominal["left_out"]:
                    continue
                item = (arc, state, slews[entry["slew_index"]], loads[entry["load_index"]], "grid")
                if item not in wanted:
                    wanted.append(item)
        return self.run_samples(cell, nominal, wanted, run, run_seed, list(range(count)))

    # LVF REFINEMENT

    def refine_sigma(self, name):
        """LVF axes gain the geometric midpoints of the intervals where a state's unseen-point sigma misses."""
        from .interpolate import lookup
        cell = self.cell(name)
        nominal = read_json(BUILD / "nominal" / f"{name}.json", "nominal")
        base = nominal["sigma_axes"]
        maximum = self.spec["grid"]["max_points"]
        bounds = self.spec["bounds"]
        axes = {arc.name: {"slew": list(base["slew"]), "load": list(base["load"])} for arc in cell.arcs()}
        left_out, history, tries = {}, [], {}
        for round_number in range(2 * maximum):
            samples = read_json(BUILD / "samples" / f"{name}.tables.json", "sample")
            records = {point_key(r["arc"], r["state"], r["slew"], r["load"]): r for r in samples["points"]}
            grow = {}
            for arc in cell.arcs():
                if arc.name in nominal["left_out"] or arc.name in left_out:
                    continue
                slew_axis, load_axis = axes[arc.name]["slew"], axes[arc.name]["load"]
                for state in arc.states:
                    unseen = [r for r in samples["points"] if r["arc"] == arc.name and r["state"] == state.label
                              and r["kind"] == "unseen"]
                    if len(unseen) != 1 or unseen[0]["failures"]:
                        continue
                    record = unseen[0]
                    try:
                        tables = {q: [[stats.moments(records[point_key(arc.name, state.label, s, c)]["values"][q],
                                                     "lvf")[1] for c in load_axis] for s in slew_axis]
                                  for q in QUANTITIES}
                    except (KeyError, stats.StatisticsError):
                        continue
                    measured = {q: stats.moments(record["values"][q], "unseen")[1] for q in QUANTITIES}
                    miss = lvf_miss(slew_axis, load_axis, tables, measured, record["slew"], record["load"], bounds)
                    if miss:
                        # One axis a round, the slew axis first and then in turn, so that a point
                        # costs 100 samples of one new row or column, not of both.
                        key = (arc.name, state.label)
                        order = ("slew", "load") if tries.get(key, 0) % 2 == 0 else ("load", "slew")
                        axis = next((item for item in order if len(axes[arc.name][item]) < maximum), order[0])
                        tries[key] = tries.get(key, 0) + 1
                        entry = grow.setdefault(arc.name, {"slew": set(), "load": set(), "text": ""})
                        entry[axis].add(miss[axis])
                        entry["text"] = f"{state.label} {miss['text']}"
            if not grow:
                break
            wanted = []
            for arc in cell.arcs():
                if arc.name not in grow:
                    continue
                entry = grow[arc.name]
                sizes = {axis: len(axes[arc.name][axis]) + len(entry[axis]) for axis in ("slew", "load")}
                if max(sizes.values()) > maximum:
                    left_out[arc.name] = f"LVF interpolation misses with {maximum} points an axis: {entry['text']}"
                    continue
                for axis in ("slew", "load"):
                    for value in sorted(entry[axis]):
                        axes[arc.name][axis] = grid.insert(axes[arc.name][axis], value)
                history.append({"round": round_number + 1, "arc": arc.name, "cause": entry["text"],
                                "slew": sorted(entry["slew"]), "load": sorted(entry["load"])})
                wanted += [(arc, state, s, c, "grid") for state in arc.states
                           for s in axes[arc.name]["slew"] for c in axes[arc.name]["load"]
                           if point_key(arc.name, state.label, s, c) not in records]
            if wanted:
                nominal = self.ensure_nominal(cell, nominal, [item[:4] for item in wanted])
                count, run_seed = self.spec["samples"]["tables"], self.spec["samples"]["tables_seed"]
                self.run_samples(cell, nominal, wanted, "tables", run_seed, list(range(count)), merge=True)
        else:
            raise FlowError(f"{name}: LVF refinement did not settle")
        data = {"cell": name, "axes": axes, "left_out": left_out, "history": history}
        write_json(BUILD / "lvf" / f"{name}.json", data)
        return data

    def ensure_nominal(self, cell, nominal, wanted):
        """Nominal runs at points that only the LVF axes hold, for the windows of their Monte Carlo decks."""
        missing = [(arc, state, s, c) for arc, state, s, c in wanted
                   if point_key(arc.name, state.label, s, c) not in nominal["results"]]
        if not missing:
            return nominal
        points = [self.nominal_point(arc, state, s, c, nominal["results"], [], nominal["axes"][arc.name])
                  for arc, state, s, c in missing]
        outcome, _ = self.run_points(cell, points, "nominal for LVF points")
        for point, (arc, state, s, c) in zip(points, missing):
            nominal["results"][point_key(arc.name, state.label, s, c)] = outcome[None][point.tag]
        write_json(BUILD / "nominal" / f"{cell.name}.json", nominal)
        return nominal

    def resample(self, name, arcs=None, design_point=False):
        """Table samples of some arcs or only the design point again, merged into the existing run."""
        cell = self.cell(name)
        nominal = read_json(BUILD / "nominal" / f"{name}.json", "nominal")
        slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
        if design_point:
            slews, loads = [slews[grid.design_index(len(slews))]], [loads[grid.design_index(len(loads))]]
        wanted = [(arc, state, s, c, "grid") for arc, state in self.states(cell)
                  if (not arcs or arc.name in arcs) and arc.name not in nominal["left_out"]
                  for s in slews for c in loads]
        if not wanted:
            raise FlowError(f"{name}: no arc matches {arcs}")
        count, run_seed = self.spec["samples"]["tables"], self.spec["samples"]["tables_seed"]
        return self.run_samples(cell, nominal, wanted, "tables", run_seed, list(range(count)), merge=True)

    def run_samples(self, cell, nominal, wanted, run, run_seed, samples, merge=False):
        points = self.sample_points(cell, nominal, wanted)
        seeds = [spec.seed(run_seed, k) for k in samples]
        outcome, parameters = self.run_points(cell, [point for point, _ in points], f"{run} samples",
                                              model="mismatch", seeds=seeds, read_parameters=True,
                                              label=f"{cell.name} {run}")
        path = BUILD / "samples" / f"{cell.name}.{run}.json"
        records = {}
        drawn = {str(seed): value for seed, value in parameters.items()}
        if merge:
            earlier = read_json(path, "sample")
            for record in earlier["points"]:
                records[point_key(record["arc"], record["state"], record["slew"], record["load"])] = record
            # A later deck of the same seed must have drawn the same mismatch as the first one.
            for seed, value in drawn.items():
                if seed in earlier["parameters"] and earlier["parameters"][seed] != value:
                    raise FlowError(f"{cell.name} seed {seed}: a later deck drew other device parameters")
            drawn = {**earlier["parameters"], **drawn}
        for point, kind in points:
            slew, load = float(f"{point.slew * 1e9:.6g}"), float(f"{point.load * 1e12:.6g}")
            record = {"arc": point.arc.name, "state": point.state.label, "slew": slew, "load": load,
                      "kind": kind, "seeds": seeds, "values": {quantity: [] for quantity in QUANTITIES},
                      "failures": []}
            for seed in seeds:
                value = outcome[seed][point.tag]
                if "failure" in value:
                    record["failures"].append({"seed": seed, "cause": value["failure"], "attempts": value["attempts"]})
                    continue
                for quantity in QUANTITIES:
                    record["values"][quantity].append(value[quantity] * 1e9)
            records[point_key(point.arc.name, point.state.label, slew, load)] = record
        data = {"cell": cell.name, "run": run, "run_seed": run_seed, "points": list(records.values()),
                "parameters": drawn}
        write_json(path, data)
        return data

    # REDUCTION

    def reduce(self, name):
        """Tables per state, the default-group inputs, DD and ordering, and every arc left out with its cause."""
        from .interpolate import lookup
        cell = self.cell(name)
        info = read_json(BUILD / "cells" / f"{name}.json", "prepare")
        maxload = read_json(BUILD / "maxload" / f"{name}.json", "maximum load")
        nominal = read_json(BUILD / "nominal" / f"{name}.json", "nominal")
        samples = read_json(BUILD / "samples" / f"{name}.tables.json", "sample")
        pins = read_json(BUILD / "capacitance" / f"{name}.json", "capacitance")
        bounds = self.spec["bounds"]
        lvf = read_json(BUILD / "lvf" / f"{name}.json", "LVF refinement")
        records = {point_key(r["arc"], r["state"], r["slew"], r["load"]): r for r in samples["points"]}
        left_out = {**nominal["left_out"], **lvf["left_out"]}
        arcs, figures = [], {"cell": name, "arcs": {}, "left_out": left_out,
                             "margins": nominal.get("margins", {}), "full": nominal.get("full", {})}

        for arc in cell.arcs():
            if arc.name in left_out:
                continue
            axes = nominal["axes"][arc.name]
            slews, loads = lvf["axes"][arc.name]["slew"], lvf["axes"][arc.name]["load"]
            states, means, sigmas, unseen = [], {}, {}, []
            try:
                for state in arc.states:
                    tables = {q: self.table(arc, state, q, axes["slew"], axes["load"], nominal["results"])
                              for q in QUANTITIES}
                    mean = {q: [[0.0] * len(loads) for _ in slews] for q in QUANTITIES}
                    sigma = {q: [[0.0] * len(loads) for _ in slews] for q in QUANTITIES}
                    for i, s in enumerate(slews):
                        for j, c in enumerate(loads):
                            record = records.get(point_key(arc.name, state.label, s, c))
                            where = f"{arc.name} state {state.label} at {s:g} ns, {c:g} pF"
                            if record is None:
                                raise FlowError(f"{where}: no samples")
                            if record["failures"]:
                                failure = record["failures"][0]
                                raise FlowError(f"{where}: sample seed {failure['seed']} failed after "
                                                f"{failure['attempts']} runs: {failure['cause']}")
                            for q in QUANTITIES:
                                mean[q][i][j], sigma[q][i][j] = stats.moments(record["values"][q], where)
                    found = [record for record in samples["points"] if record["arc"] == arc.name
                             and record["state"] == state.label and record["kind"] == "unseen"]
                    if not found:
                        raise FlowError(f"{arc.name} state {state.label}: no samples at an unseen point")
                    for record in found:
                        unseen.append(self.unseen_sample_figure(arc, state, record, axes, tables, slews, loads,
                                                                sigma, bounds))
                    states.append({"when": state.when, "sdf_cond": state.sdf_cond, "label": state.label,
                                   "nominal": tables, "mean": mean, "sigma": sigma,
                                   "samples": len(samples["points"][0]["seeds"])})
                    means[state.label], sigmas[state.label] = mean, sigma
            except (FlowError, stats.StatisticsError, KeyError) as error:
                left_out[arc.name] = str(error)
                continue
            nominal_unseen = self.unseen_nominal_figure(arc, axes, nominal["results"], bounds)
            misses = [item for item in unseen if not item["passes"]]
            if not nominal_unseen["passes"] or misses:
                worst = misses[0] if misses else nominal_unseen
                left_out[arc.name] = f"unseen point missed: {worst['text']}"
            labels = [state.label for state in arc.states]
            table = stats.arc_ordering(labels, means, sigmas)
            figures["arcs"][arc.name] = {
                "states": labels, "ordering": table, "class": stats.classify(table),
                "unseen_nominal": nominal_unseen, "unseen_samples": unseen,
            }
            if arc.name in left_out:
                continue
            arcs.append({"output": arc.output, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                         "index_1": axes["slew"], "index_2": axes["load"],
                         "sigma_index_1": slews, "sigma_index_2": loads, "states": states})
        reduced = {"cell": name, "area": info["area"],
                   "pg_pins": dict(cell.pg_pins),
                   "inputs": {pin: {key: pins["pins"][pin][key] for key in
                                    ("capacitance", "rise_capacitance", "fall_capacitance")} for pin in cell.inputs},
                   "outputs": {output: {"function": function, "max_capacitance": maxload["max_capacitance"]}
                               for output, function in cell.outputs.items()},
                   "arcs": arcs}
        write_json(BUILD / "reduced" / f"{name}.json", reduced)
        write_json(BUILD / "figures" / f"{name}.json", figures)
        return reduced, figures

    def unseen_nominal_figure(self, arc, axes, results, bounds):
        """Worst nominal direct run a third into intervals against the interpolated table."""
        from .interpolate import lookup
        worst = {"ratio": 0.0, "passes": True, "points": 0, "text": "no point"}
        slew_thirds, load_thirds = grid.thirds(axes["slew"]), grid.thirds(axes["load"])
        for state in arc.states:
            tables = {q: self.table(arc, state, q, axes["slew"], axes["load"], results) for q in QUANTITIES}
            for i, j in unseen_intervals(len(slew_thirds), len(load_thirds)):
                s, c = slew_thirds[i], load_thirds[j]
                direct = results.get(point_key(arc.name, state.label, s, c))
                where = f"{arc.name} state {state.label} at {s:g} ns, {c:g} pF"
                if direct is None or "failure" in direct:
                    cause = direct["failure"] if direct else "no run"
                    return {"ratio": math.inf, "passes": False, "points": worst["points"],
                            "text": f"{where}: nominal run failed: {cause}"}
                for q in QUANTITIES:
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

    @staticmethod
    def unseen_sample_figure(arc, state, record, axes, tables, slews, loads, sigma, bounds):
        """The 100-sample mean and sigma at the state's unseen point against the interpolated tables."""
        from .interpolate import lookup
        where = f"{arc.name} state {state.label} at {record['slew']:g} ns, {record['load']:g} pF"
        if record["failures"]:
            failure = record["failures"][0]
            return {"passes": False, "text": f"{where}: sample seed {failure['seed']} failed: {failure['cause']}"}
        figure = {"state": state.label, "slew": record["slew"], "load": record["load"], "quantities": {},
                  "passes": True, "text": ""}
        for q in QUANTITIES:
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

    # WRITING

    def library_name(self):
        return self.catalog["header"].replace(self.catalog["library"], "vaspread")

    def write(self, cells):
        from . import liberty
        reduced = [read_json(BUILD / "reduced" / f"{name}.json", "reduce") for name in cells]
        name = self.library_name()
        path = BUILD / "lib" / f"{name}.lib"
        liberty.write(self.header, reduced, path, name)
        left = {}
        for cell in cells:
            figures = read_json(BUILD / "figures" / f"{cell}.json", "reduce")
            for arc, cause in figures["left_out"].items():
                left[f"{cell} {arc}"] = cause
        return path, left

    def capacitance(self, name):
        from . import capacitance
        pins = capacitance.measure(self, name)
        write_json(BUILD / "capacitance" / f"{name}.json", {"cell": name, "pins": pins})
        return pins

    @staticmethod
    def find_state(cell, arc_name, state_label):
        for arc in cell.arcs():
            if arc.name == arc_name:
                for state in arc.states:
                    if state.label == state_label:
                        return arc, state
        raise FlowError(f"{cell.name} has no state {state_label} of arc {arc_name}")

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

    def nominal_point(self, arc, state, slew, load, results, evaluations, axes=None):
        """A point's windows from the grid points around it where they exist, else from the load search."""
        corners = enclosing(results, arc, state, slew, load, axes) if axes else None
        if corners:
            from .interpolate import lookup
            probe = decks.Point(arc, state, slew * 1e-9, load * 1e-12, 0, 0, 0)
            first, second = probe.edges
            (s0, s1), (c0, c1), values = corners

            def estimate(key):
                table = [[values[0][0][key], values[0][1][key]], [values[1][0][key], values[1][1][key]]]
                return lookup([s0, s1], [c0, c1], table, slew, load)

            transition = {edge: min(value[f"{edge}_transition"] for row in values for value in row)
                          for edge in ("rise", "fall")}
            return decks.Point(arc, state, slew * 1e-9, load * 1e-12,
                               window_rise=window(estimate(f"settle_{first}"), self.thresholds.ramp(slew * 1e-9, "rise"),
                                                  NOMINAL_MARGIN),
                               window_fall=window(estimate(f"settle_{second}"), self.thresholds.ramp(slew * 1e-9, "fall"),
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
                                   window_rise=window(reference[f"settle_{first}"], self.thresholds.ramp(slew * 1e-9, "rise"),
                                                      NOMINAL_MARGIN),
                                   window_fall=window(reference[f"settle_{second}"], self.thresholds.ramp(slew * 1e-9, "fall"),
                                                      NOMINAL_MARGIN),
                                   transition_rise=transition[first], transition_fall=transition[second],
                                   steps=decks.STEPS_NOMINAL)
        return self.estimated_point(arc, state, slew * 1e-9, load * 1e-12, evaluations)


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
            value = results.get(point_key(arc.name, state.label, s, c))
            if value is None or "failure" in value or "settle_rise" not in value or "settle_fall" not in value:
                return None
            row.append(value)
        values.append(row)
    return (slew_axis[i], slew_axis[i + 1]), (load_axis[j], load_axis[j + 1]), values


def lines(axis):
    """The grid lines along which refinement midpoints are taken: first, design and last point."""
    return [axis[0], axis[grid.design_index(len(axis))], axis[-1]]


def unseen_intervals(slew_intervals, load_intervals):
    """Intervals whose thirds get a direct nominal run: the diagonal, both last intervals and the far corners."""
    last_slew, last_load = slew_intervals - 1, load_intervals - 1
    chosen = {(round(k * last_slew / max(last_load, 1)), k) for k in range(load_intervals)}
    chosen |= {(i, round(i * last_load / max(last_slew, 1))) for i in range(slew_intervals)}
    chosen |= {(last_slew, 0), (0, last_load), (last_slew, last_load)}
    chosen |= {(last_slew, j) for j in range(load_intervals)} | {(i, last_load) for i in range(slew_intervals)}
    return sorted(chosen)


def lvf_miss(slew_axis, load_axis, tables, measured, slew, load, bounds):
    """The LVF midpoints to add when a measured sigma (ns) misses the interpolated sigma tables, else None."""
    from .interpolate import lookup
    for quantity in QUANTITIES:
        found = measured[quantity] * 1e3
        estimate = lookup(slew_axis, load_axis, tables[quantity], slew, load) * 1e3
        if abs(estimate - found) > max(bounds["sigma_pct"] / 100 * found, bounds["sigma_ps"]):
            i = max(k for k in range(len(slew_axis) - 1) if slew_axis[k] <= slew)
            j = max(k for k in range(len(load_axis) - 1) if load_axis[k] <= load)
            return {"slew": grid.midpoints(slew_axis)[i], "load": grid.midpoints(load_axis)[j],
                    "text": f"{quantity} sigma at {slew:g} ns, {load:g} pF: {found:.2f} ps against "
                            f"{estimate:.2f} ps interpolated"}
    return None


def sample_unseen_point(index, slews, loads):
    """The off-grid point of the Monte Carlo run of one state: a third into a fixed interval of the LVF axes."""
    i, j = UNSEEN_SAMPLE_INTERVALS[index % len(UNSEEN_SAMPLE_INTERVALS)]
    return grid.thirds(slews)[i], grid.thirds(loads)[j]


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


def sigma_points(name=None):
    path = ROOT / "cells" / "sigma_points.toml"
    if not path.is_file():
        raise FlowError(f"the fixed list of sigma points {shown(path)} is missing")
    import tomllib
    entries = tomllib.loads(path.read_text()).get("point", [])
    for entry in entries:
        for key in ("cell", "arc", "state", "slew_index", "load_index", "role"):
            if key not in entry:
                raise FlowError(f"{shown(path)}: a point has no {key}")
    return [entry for entry in entries if name is None or entry["cell"] == name]


def prepare_netlist(text):
    """The kit's subcircuit as it is, after a check that every device is a low-voltage transistor we can sample."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            if len(words) < 6 or not re.fullmatch(r"sg13_lv_[np]mos", words[5]):
                raise FlowError(f"netlist line {line.strip()!r} is not an sg13_lv transistor")
        lines.append(line.rstrip())
    return "\n".join(lines) + "\n"
