import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from .. import kit, logic, montecarlo, runs, shared, simulate, spec

CHECKS = spec.CHECKS_PATH
QUANTITIES = shared.QUANTITIES
KEYS = ("factor", "samples", "mean_pct", "mean_ps", "sigma_pct", "sigma_ps", "points")
POINT_KEYS = ("cell", "arc", "state", "slew_index", "load_index")


class StepError(Exception):
    pass


# SETTINGS

def read_settings(path=CHECKS):
    path = Path(path)
    try:
        settings = spec.checks("steps", KEYS, path)
    except spec.SpecError as error:
        raise StepError(str(error)) from error
    if not isinstance(settings["factor"], int) or settings["factor"] < 2:
        raise StepError(f"{path}: steps.factor must be a whole number of at least 2")
    if not isinstance(settings["samples"], int) or settings["samples"] < 2:
        raise StepError(f"{path}: steps.samples must be a whole number of at least 2")
    for key in ("mean_pct", "mean_ps", "sigma_pct", "sigma_ps"):
        if not isinstance(settings[key], (int, float)) or not settings[key] > 0:
            raise StepError(f"{path}: steps.{key} must be a positive number")
    if not settings["points"]:
        raise StepError(f"{path}: steps.points is empty")
    for number, entry in enumerate(settings["points"], 1):
        for key in POINT_KEYS:
            if key not in entry:
                raise StepError(f"{path}: steps point {number} has no {key}")
    return settings


# ARITHMETIC

def allowed(reference_ps, percent, floor_ps):
    """The larger of a share of the reference and a floor, in ps."""
    return max(abs(reference_ps) * percent / 100, floor_ps)


def compare(values_deck, values_fine, bounds):
    """Figures in ps of one quantity's draws at the deck's steps against the same draws at the fine steps."""
    deck = np.asarray(values_deck, dtype=float)
    fine = np.asarray(values_fine, dtype=float)
    if deck.shape != fine.shape or deck.ndim != 1:
        raise StepError(f"{deck.size} draws at the deck's steps against {fine.size} at the fine steps")
    if deck.size < 2:
        raise StepError(f"{deck.size} draws, at least two are needed")
    if not (np.all(np.isfinite(deck)) and np.all(np.isfinite(fine))):
        raise StepError("a draw is not finite")
    difference = deck - fine
    mean_ps = float(fine.mean())
    shift_ps = float(difference.mean())
    sigma_ps, fine_sigma_ps = float(deck.std(ddof=1)), float(fine.std(ddof=1))
    sigma_shift_ps = sigma_ps - fine_sigma_ps
    mean_bound_ps = allowed(mean_ps, bounds["mean_pct"], bounds["mean_ps"])
    sigma_bound_ps = allowed(fine_sigma_ps, bounds["sigma_pct"], bounds["sigma_ps"])
    ratios = {"mean": abs(shift_ps) / mean_bound_ps, "sigma": abs(sigma_shift_ps) / sigma_bound_ps}
    worst = max(ratios, key=ratios.get)
    return {"draws": int(deck.size), "mean_ps": mean_ps, "shift_ps": shift_ps, "mean_bound_ps": mean_bound_ps,
            "sigma_ps": sigma_ps, "fine_sigma_ps": fine_sigma_ps, "sigma_shift_ps": sigma_shift_ps,
            "sigma_bound_ps": sigma_bound_ps, "rms_ps": float(np.sqrt(np.mean(difference ** 2))),
            "ratio": ratios[worst], "worst": worst,
            "passed": ratios["mean"] <= 1 and ratios["sigma"] <= 1}


def worst_of(rows):
    """The row nearest to or furthest past its bound; ties go to the earlier row."""
    found = None
    for row in rows:
        if found is None or row["ratio"] > found["ratio"]:
            found = row
    return found


def verdict(rows, failures):
    """The final line and whether the check passed."""
    missed = [row for row in rows if not row["passed"]]
    other = f"{len(failures)} other failure{'' if len(failures) == 1 else 's'}"
    worst = worst_of(rows)
    if worst is None:
        return f"steps: FAIL, nothing compared, {other}", False
    text = f"worst {worst['where']} {worst['quantity']} {worst['worst']} at {worst['ratio']:.2f} of its bound"
    if failures or missed:
        return f"steps: FAIL, {len(missed)} of {len(rows)} comparisons out of bound, {other}, {text}", False
    return f"steps: PASS, {len(rows)} comparisons within bound, {text}", True


def draws(outcome, seeds, tag):
    """Values in ps per quantity of one point over the seeds, failed seeds with their causes, retried seeds."""
    values = {quantity: [] for quantity in QUANTITIES}
    failed, retried = {}, []
    for seed in seeds:
        value = outcome.get(seed, {}).get(tag)
        if value is None:
            failed[seed] = "no result"
            continue
        if "failure" in value:
            failed[seed] = f"failed after {value.get('attempts', 1)} runs: {value['failure']}"
            continue
        if value.get("attempts", 1) > 1:
            retried.append(seed)
        for quantity in QUANTITIES:
            values[quantity].append(value[quantity] * 1e12)
    return values, failed, retried


# POINTS

def find(cell, arc_name, state_label):
    arcs = {arc.name: arc for arc in cell.arcs()}
    if arc_name not in arcs:
        raise StepError(f"{cell.name} has no arc {arc_name} (it has {', '.join(arcs)})")
    states = {state.label: state for state in arcs[arc_name].states}
    if state_label not in states:
        raise StepError(f"arc {arc_name} of {cell.name} has no state {state_label} (it has {', '.join(states)})")
    return arcs[arc_name], states[state_label]


def plan(context, settings):
    """The listed points as the table run builds them, grouped by cell, and every point that cannot be built."""
    planned, problems, seen = {}, [], set()
    for entry in settings["points"]:
        cell_name, i, j = entry["cell"], entry["slew_index"], entry["load_index"]
        name = f"{cell_name} {entry['arc']} {entry['state']} at slew index {i}, load index {j}"
        key = tuple(entry[item] for item in POINT_KEYS)
        if key in seen:
            problems.append(f"{name}: listed twice")
            continue
        seen.add(key)
        try:
            cell = context.cell(cell_name)
            arc, state = find(cell, entry["arc"], entry["state"])
            nominal = shared.read_json(shared.BUILD / "nominal" / f"{cell_name}.json", "nominal")
            if arc.name in nominal["left_out"]:
                raise StepError(f"arc left out of the nominal run: {nominal['left_out'][arc.name]}")
            slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
            if not (0 <= i < len(slews) and 0 <= j < len(loads)):
                raise StepError(f"outside the {len(slews)} by {len(loads)} LVF axes")
            slew, load = slews[i], loads[j]
            point, _ = montecarlo.sample_points(context, cell, nominal, [(arc, state, slew, load, "grid")])[0]
        except (StepError, shared.FlowError, logic.LogicError, KeyError) as error:
            problems.append(f"{name}: {error}")
            continue
        where = f"{cell_name} {arc.name} {state.label} at {slew:g} ns, {load:g} pF"
        planned.setdefault(cell_name, (cell, []))[1].append((point, where))
    return planned, problems


def table_draws(samples, point, seeds, where):
    """Values in ps per quantity of one point over the first seeds of the table run, as it wrote them."""
    key = shared.point_key(point.arc.name, point.state.label, float(f"{point.slew * 1e9:.6g}"),
                           float(f"{point.load * 1e12:.6g}"))
    record = samples["records"].get(key)
    if record is None:
        raise StepError(f"{where}: the table run holds no samples of this point")
    if record["seeds"][:len(seeds)] != seeds:
        raise StepError(f"{where}: the table run's first seeds are not {seeds[0]} to {seeds[-1]}")
    failed = [item for item in record["failures"] if item["seed"] in seeds]
    if failed:
        raise StepError(f"{where}: table seed {failed[0]['seed']} failed: {failed[0]['cause']}")
    # Values follow the seeds in order with failed ones left out, so the first draws line up.
    values = {quantity: [value * 1e3 for value in record["values"][quantity][:len(seeds)]] for quantity in QUANTITIES}
    if any(len(items) != len(seeds) for items in values.values()):
        raise StepError(f"{where}: the table run holds fewer than {len(seeds)} draws")
    return values


def check(context, settings):
    """Rows of figures per point and quantity, failures by name, and notes of retried draws.

    The values at the decks' own step are the table run's, for its first seeds; only the fine decks
    are run here, on the same draws.
    """
    planned, failures = plan(context, settings)
    if failures:
        return [], failures, []
    factor = settings["factor"]
    seeds = [spec.seed(context.spec["samples"]["tables_seed"], k) for k in range(settings["samples"])]
    rows, notes = [], []
    for cell, items in planned.values():
        try:
            samples = shared.read_json(shared.BUILD / "samples" / f"{cell.name}.tables.json", "sample")
        except shared.FlowError as error:
            failures.append(str(error))
            continue
        samples["records"] = {shared.point_key(r["arc"], r["state"], r["slew"], r["load"]): r
                              for r in samples["points"]}
        points = [point for point, _ in items]
        # The fine copy takes the deck's own step of each run divided by the factor, whatever set it.
        fine = [dataclasses.replace(point, steps=point.steps * factor, step_rise=point.step("rise") / factor,
                                    step_fall=point.step("fall") / factor) for point in points]
        outcome, drawn = runs.run_points(context, cell, fine, "step check", model="mismatch", seeds=seeds,
                                         read_parameters=True, label=f"{cell.name} steps x{factor}")

        bad_seeds = set()
        for point, where in items:
            try:
                deck = table_draws(samples, point, seeds, where)
            except StepError as error:
                failures.append(str(error))
                continue
            finer, failed, retried = draws(outcome, seeds, point.tag)
            failures += [f"{where} at {point.steps * factor} steps: seed {seed} {cause}"
                         for seed, cause in failed.items()]
            bad_seeds |= set(failed)
            if retried:
                notes.append(f"{where} at {point.steps * factor} steps: seeds {', '.join(map(str, retried))} "
                             f"passed only on a retry with a longer window")
            if failed:
                continue
            for quantity in QUANTITIES:
                figures = compare(deck[quantity], finer[quantity], settings)
                rows.append({"where": where, "quantity": quantity, "steps": point.steps,
                             "fine_steps": point.steps * factor, **figures})

        # The fine decks must have run on the table run's own draw of every seed.
        for seed in seeds:
            if seed in bad_seeds:
                continue
            table, fine_drawn = samples["parameters"].get(str(seed)), drawn.get(seed)
            if not table or table != fine_drawn:
                failures.append(f"{cell.name} seed {seed}: the fine decks did not read back the table run's "
                                f"device parameters")
    return rows, failures, notes


# OUTPUT

def lines(settings, rows, failures, notes):
    result = [f"steps: each point at its deck's steps against {settings['factor']} times the steps (ps), "
              f"{settings['samples']} draws of the table seeds, mean within {settings['mean_pct']:g} % or "
              f"{settings['mean_ps']:g} ps, sigma within {settings['sigma_pct']:g} % or {settings['sigma_ps']:g} ps"]
    if rows:
        result.append(f"{'point':56s} {'quantity':15s} {'steps':>5s} {'fine mean':>10s} {'shift':>7s} {'bound':>6s} "
                      f"{'sigma':>7s} {'fine sigma':>10s} {'shift':>7s} {'bound':>6s} {'rms':>6s}")
    for row in rows:
        result.append(f"{row['where']:56s} {row['quantity']:15s} {row['steps']:>2d}:{row['fine_steps']:<2d} "
                      f"{row['mean_ps']:10.3f} {row['shift_ps']:7.3f} {row['mean_bound_ps']:6.3f} "
                      f"{row['sigma_ps']:7.3f} {row['fine_sigma_ps']:10.3f} {row['sigma_shift_ps']:7.3f} "
                      f"{row['sigma_bound_ps']:6.3f} {row['rms_ps']:6.3f}{'' if row['passed'] else ' FAIL'}")
    result += [f"steps: note {note}" for note in notes]
    result += [f"steps: FAIL {failure}" for failure in failures]
    result.append(verdict(rows, failures)[0])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="steps")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        settings = read_settings(CHECKS)
        context = shared.Context(workers=arguments.jobs, progress=False)
        rows, failures, notes = check(context, settings)
    except (StepError, shared.FlowError, logic.LogicError, spec.SpecError, kit.KitError,
            simulate.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"steps: FAIL {error}")
        return 1
    for line in lines(settings, rows, failures, notes):
        print(line)
    return 0 if verdict(rows, failures)[1] else 1


if __name__ == "__main__":
    sys.exit(main())
