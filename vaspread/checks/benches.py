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

def our_results(context, name, slew, load):
    """Every arc and state of the cell at one point from our own benches, in seconds, keyed by
    (arc, state label, table)."""
    cell = context.cell(name)
    evaluations = shared.result("maxload", name, "maximum load")["evaluations"]
    combinational = [(arc, state) for arc, state in context.states(cell) if arc.timing_type == "combinational"]
    points = [runs.estimated_point(context, arc, state, slew * 1e-9, load * 1e-12, evaluations)
              for arc, state in combinational]
    outcome, _ = runs.run_points(context, cell, points, "bench comparison")
    found, reference = {}, {}
    for point in points:
        value = outcome[None][point.tag]
        if "failure" in value:
            raise BenchError(f"{point.tag}: {value['failure']}")
        for edge in ("rise", "fall"):
            for table in (f"cell_{edge}", f"{edge}_transition"):
                found[(point.arc.name, point.state.label, table)] = value[table]
        reference[point.arc.output] = value

    three_state = [(arc, state) for arc, state in context.states(cell) if arc.timing_type != "combinational"]
    if not three_state:
        return found
    thresholds = context.thresholds
    tri_points = []
    for arc, state in three_state:
        if arc.output not in reference:
            raise BenchError(f"{name} {arc.name}: no combinational run of {arc.output} to size its window")
        edge = arc.output_edges(state)[0]
        value = reference[arc.output]
        ramp = thresholds.ramp(slew * 1e-9, "rise")
        if arc.timing_type == "three_state_disable":
            window = 3 * ramp + 300e-12
        else:
            window = runs.window(ramp + value[f"settle_{edge}"], ramp, 1.5)
        tri_points.append(tristate.Point(arc, state, slew * 1e-9, load * 1e-12, window=window,
                                         transition=value[f"{edge}_transition"]))
    outputs = sorted({point.arc.output for point in tri_points})
    jobs = [simulate.Job(tristate.render(cell, context.netlist(name), [p for p in tri_points if p.arc.output == out],
                                         thresholds, f"three-state bench comparison {out}"),
                         f"{name} three-state bench {out}") for out in outputs]
    results = simulate.run(jobs, context.simulation, context.workers, context.progress, f"{name} three-state bench")
    for out, result in zip(outputs, results):
        if "error" in result:
            raise BenchError(f"{name} three-state deck of {out}: {result['error']}")
        for point in (p for p in tri_points if p.arc.output == out):
            value = tristate.interpret(point, result["blocks"].get(point.tag), thresholds)
            if "failure" in value:
                raise BenchError(f"{point.tag}: {value['failure']}")
            for table, number in value.items():
                if table.startswith("cell_") or table.endswith("_transition"):
                    found[(point.arc.name, point.state.label, table)] = number
    return found


# THE HAND-WRITTEN DECKS

def independent_deck(context, name, slew, load, path=None):
    """The cell's hand-written deck at one point, its netlist written in place of the include line."""
    path = Path(path or CASES / f"{name}.sp")
    if not path.is_file():
        raise BenchError(f"the hand-written bench {shared.shown(path)} is missing")
    text = path.read_text()
    if f".include @NETLIST@" not in text:
        raise BenchError(f"{shared.shown(path)} has no .include @NETLIST@ line")
    ramp = context.thresholds.ramp(slew * 1e-9, "rise")
    text = text.replace(".include @NETLIST@", context.netlist(name).strip())
    text = text.replace("@LOAD@", decks.spice_number(load * 1e-12)).replace("@RAMP@", decks.spice_number(ramp))
    return text.replace("@EDGE_END@", decks.spice_number(EDGE_START + ramp))


def independent_results(context, name, slew, load, path=None):
    """Every block of the hand-written deck, keyed like our_results."""
    deck = independent_deck(context, name, slew, load, path)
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
