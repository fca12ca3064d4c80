from pathlib import Path

from .. import decks, grid, runs, shared, simulate, tristate
from ..spec import ROOT

CASES = ROOT / "tests" / "cases" / "benches"
EDGE_START = 100e-12                 # s, where the hand-written decks start their related ramp


class BenchError(Exception):
    pass


def design_point(context, name):
    """Index 2 of the 5-point slew and load axes, in ns and pF."""
    slews, loads = context.axes(name)
    return slews[grid.design_index(len(slews))], loads[grid.design_index(len(loads))]


# OUR BENCHES

def our_results(context, name, slew, load, model="nominal", seeds=(None,)):
    """Every arc and state of the cell at one point from our own benches, in seconds, keyed by
    (arc, state label, table); under a sampled model, one such mapping per seed."""
    cell = context.cell(name)
    evaluations = shared.result("maxload", name, "maximum load")["evaluations"]
    combinational = [(arc, state) for arc, state in context.states(cell) if not arc.three_state]
    points = [runs.estimated_point(context, arc, state, slew * 1e-9, load * 1e-12, evaluations)
              for arc, state in combinational]
    outcome, _ = runs.run_points(context, cell, points, "bench comparison")
    reference = {}
    for point in points:
        value = outcome[None][point.tag]
        if "failure" in value:
            raise BenchError(f"{point.tag}: {value['failure']}")
        reference[point.arc.output] = value

    thresholds = context.thresholds
    ramp = thresholds.ramp(slew * 1e-9, "rise")
    for arc, state in context.states(cell):
        if not arc.three_state:
            continue
        if arc.output not in reference:
            raise BenchError(f"{name} {arc.name}: no combinational run of {arc.output} to size its window")
        if arc.timing_type == "three_state_disable":
            points.append(tristate.disable_point(arc, state, slew * 1e-9, load * 1e-12, thresholds))
            continue
        edge, value = arc.output_edges(state)[0], reference[arc.output]
        points.append(tristate.Point(arc, state, slew * 1e-9, load * 1e-12,
                                     window=runs.window(ramp + value[f"settle_{edge}"], ramp, 1.5),
                                     transition=value[f"{edge}_transition"]))
    if model != "nominal":
        outcome, _ = runs.run_points(context, cell, points, "bench comparison", model=model, seeds=seeds,
                                     read_parameters=True)
    elif any(runs.is_three_state(point) for point in points):
        three_state, _ = runs.run_points(context, cell, [p for p in points if runs.is_three_state(p)],
                                         "three-state bench comparison")
        outcome = {None: {**outcome[None], **three_state[None]}}
    found = {}
    for seed in seeds:
        found[seed] = {}
        for point in points:
            value = outcome[seed][point.tag]
            if "failure" in value:
                raise BenchError(f"{point.tag}{'' if seed is None else f' seed {seed}'}: {value['failure']}")
            for table in point.arc.quantities(point.state):
                found[seed][(point.arc.name, point.state.label, table)] = value[table]
    return found[None] if model == "nominal" else found


# THE HAND-WRITTEN DECKS

def independent_deck(context, name, slew, load, path=None, model="nominal", seed=None):
    """The cell's hand-written deck at one point, its netlist written in place of the include line; under a
    sampled model its model line names that model and its control block seeds the draw as ours do."""
    path = Path(path or CASES / f"{name}.sp")
    if not path.is_file():
        raise BenchError(f"the hand-written bench {shared.shown(path)} is missing")
    text = path.read_text()
    if f".include @NETLIST@" not in text:
        raise BenchError(f"{shared.shown(path)} has no .include @NETLIST@ line")
    if model != "nominal":
        for line in (f".lib cornerMOSlv.lib {decks.MODELS['nominal']}\n", ".control\nset num_threads=1\n"):
            if line not in text:
                raise BenchError(f"{shared.shown(path)} has no line {line.strip()!r} to draw a sample from")
        text = text.replace(f".lib cornerMOSlv.lib {decks.MODELS['nominal']}\n",
                            f".lib cornerMOSlv.lib {decks.MODELS[model]}\n")
        text = text.replace(".control\nset num_threads=1\n", f".control\nset num_threads=1\nsetseed {seed}\nreset\n")
    ramp = context.thresholds.ramp(slew * 1e-9, "rise")
    text = text.replace(".include @NETLIST@", context.netlist(name).strip())
    text = text.replace("@LOAD@", decks.spice_number(load * 1e-12)).replace("@RAMP@", decks.spice_number(ramp))
    return text.replace("@EDGE_END@", decks.spice_number(EDGE_START + ramp))


def independent_results(context, name, slew, load, path=None, model="nominal", seed=None):
    """Every block of the hand-written deck, keyed like our_results."""
    deck = independent_deck(context, name, slew, load, path, model, seed)
    result, = simulate.run([simulate.Job(deck, f"{name} hand-written bench")], context.simulation, context.workers,
                           context.progress, f"{name} hand-written bench")
    if "error" in result:
        raise BenchError(f"{name} hand-written bench: {result['error']}")
    found = {}
    for tag, block in result["blocks"].items():
        arc, rest = tag.split(".", 1)
        state = rest.split("/")[0]
        for table, value in block.items():
            if not isinstance(value, float):
                raise BenchError(f"{name} hand-written bench {tag} {table}: {value['failure']}")
            found[(arc, state, table)] = value
    if not found:
        raise BenchError(f"{name} hand-written bench printed no block")
    return found


# COMPARISON

def compare(ours, theirs, bounds):
    """Rows of every table value of both, and the misses: a value one side lacks, or further apart than the
    unseen-point bound (5 % of the hand-written value or 2 ps, the larger)."""
    rows, misses = [], []
    for key in sorted(set(ours) | set(theirs)):
        where = f"{key[0]} state {key[1]} {key[2]}"
        if key not in ours or key not in theirs:
            misses.append(f"{where}: only in {'our benches' if key in ours else 'the hand-written deck'}")
            continue
        ours_ps, theirs_ps = ours[key] * 1e12, theirs[key] * 1e12
        bound = max(bounds["unseen_pct"] / 100 * abs(theirs_ps), bounds["unseen_ps"])
        rows.append({"key": key, "ours_ps": ours_ps, "theirs_ps": theirs_ps, "bound_ps": bound})
        if abs(ours_ps - theirs_ps) > bound:
            misses.append(f"{where}: {ours_ps:.3f} ps against {theirs_ps:.3f} ps hand-written, "
                          f"more than {bound:.3f} ps apart")
    return rows, misses
