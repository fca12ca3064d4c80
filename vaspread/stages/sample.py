from .. import grid, montecarlo, shared


def run(context, name):
    """The table run's samples of every state at the LVF grid and at one unseen point of the state."""
    cell = context.cell(name)
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{name}.json", "nominal")
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    count, run_seed = context.table_samples, context.spec["samples"]["tables_seed"]
    wanted = []
    for index, (arc, state) in enumerate(context.states(cell)):
        if arc.name in nominal["left_out"]:
            continue
        wanted += [(arc, state, s, c, "grid") for s in slews for c in loads]
        wanted.append((arc, state, *grid.sample_unseen_point(index, slews, loads), "unseen"))
    return montecarlo.run_samples(context, cell, nominal, wanted, "tables", run_seed, list(range(count)))


def resample(context, name, arcs=None, design_point=False):
    """Table samples of some arcs or only the design point again, merged into the existing run."""
    cell = context.cell(name)
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{name}.json", "nominal")
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    if design_point:
        slews, loads = [slews[grid.design_index(len(slews))]], [loads[grid.design_index(len(loads))]]
    wanted = [(arc, state, s, c, "grid") for arc, state in context.states(cell)
              if (not arcs or arc.name in arcs) and arc.name not in nominal["left_out"]
              for s in slews for c in loads]
    if not wanted:
        raise shared.FlowError(f"{name}: no arc matches {arcs}")
    count, run_seed = context.table_samples, context.spec["samples"]["tables_seed"]
    return montecarlo.run_samples(context, cell, nominal, wanted, "tables", run_seed, list(range(count)), merge=True)
