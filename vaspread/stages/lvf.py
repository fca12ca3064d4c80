from .. import grid, logic, montecarlo, runs, shared, stats
from ..interpolate import lookup


def run(context, name):
    """LVF axes gain the geometric midpoints of the intervals where a state's unseen-point sigma misses."""
    cell = context.cell(name)
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{name}.json", "nominal")
    base = nominal["sigma_axes"]
    maximum = context.spec["grid"]["max_points"]
    bounds = context.spec["bounds"]
    groups = logic.axis_groups(cell.arcs())
    # The arcs of a group hold one axes object, as in the nominal stage.
    axes = {}
    for arc in cell.arcs():
        axes[arc.name] = axes.get(groups[arc.name][0]) or {"slew": list(base["slew"]), "load": list(base["load"])}
    left_out, history, tries = {}, [], {}
    for round_number in range(2 * maximum):
        samples = shared.read_json(shared.BUILD / "samples" / f"{name}.tables.json", "sample")
        records = {shared.point_key(r["arc"], r["state"], r["slew"], r["load"]): r for r in samples["points"]}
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
                            tables = {q: [[stats.moments(records[shared.point_key(arc.name, state.label, s, c)]["values"][q],
                                                 "lvf")[1] for c in load_axis] for s in slew_axis]
                              for q in arc.quantities(state)}
                except (KeyError, stats.StatisticsError):
                    continue
                measured = {q: stats.moments(record["values"][q], "unseen")[1] for q in tables}
                miss = lvf_miss(slew_axis, load_axis, tables, measured, record["slew"], record["load"], bounds)
                if miss:
                    # One axis a round, the slew axis first and then in turn, so that a point
                    # costs 100 samples of one new row or column, not of both.
                    key = (arc.name, state.label)
                    order = ("slew", "load") if tries.get(key, 0) % 2 == 0 else ("load", "slew")
                    axis = next((item for item in order if len(axes[arc.name][item]) < maximum), order[0])
                    tries[key] = tries.get(key, 0) + 1
                    entry = grow.setdefault(groups[arc.name], {"slew": set(), "load": set(), "text": ""})
                    entry[axis].add(miss[axis])
                    entry["text"] = f"{arc.name} {state.label} {miss['text']}"
        if not grow:
            break
        wanted = []
        for members, entry in grow.items():
            members = [arc for arc in cell.arcs() if arc.name in members
                       and arc.name not in nominal["left_out"] and arc.name not in left_out]
            if not members:
                continue
            first = members[0].name
            sizes = {axis: len(axes[first][axis]) + len(entry[axis]) for axis in ("slew", "load")}
            if max(sizes.values()) > maximum:
                for arc in members:
                    left_out[arc.name] = f"LVF interpolation misses with {maximum} points an axis: {entry['text']}"
                continue
            for axis in ("slew", "load"):
                for value in sorted(entry[axis]):
                    axes[first][axis] = grid.insert(axes[first][axis], value)
            for arc in members:
                history.append({"round": round_number + 1, "arc": arc.name, "cause": entry["text"],
                                "slew": sorted(entry["slew"]), "load": sorted(entry["load"])})
                wanted += [(arc, state, s, c, "grid") for state in arc.states
                           for s in axes[arc.name]["slew"] for c in axes[arc.name]["load"]
                           if shared.point_key(arc.name, state.label, s, c) not in records]
        if wanted:
            nominal = ensure_nominal(context, cell, nominal, [item[:4] for item in wanted])
            count, run_seed = context.table_samples, context.spec["samples"]["tables_seed"]
            montecarlo.run_samples(context, cell, nominal, wanted, "tables", run_seed, list(range(count)), merge=True)
    else:
        raise shared.FlowError(f"{name}: LVF refinement did not settle")
    data = {"cell": name, "axes": axes, "left_out": left_out, "history": history}
    shared.write_json(shared.BUILD / "lvf" / f"{name}.json", data)
    return data


def ensure_nominal(context, cell, nominal, wanted):
    """Nominal runs at points that only the LVF axes hold, for the windows of their Monte Carlo decks."""
    missing = [(arc, state, s, c) for arc, state, s, c in wanted
               if shared.point_key(arc.name, state.label, s, c) not in nominal["results"]]
    if not missing:
        return nominal
    points = [runs.nominal_point(context, arc, state, s, c, nominal["results"], [], nominal["axes"][arc.name])
              for arc, state, s, c in missing]
    outcome, _ = runs.run_points(context, cell, points, "nominal for LVF points")
    for point, (arc, state, s, c) in zip(points, missing):
        nominal["results"][shared.point_key(arc.name, state.label, s, c)] = outcome[None][point.tag]
    shared.write_json(shared.BUILD / "nominal" / f"{cell.name}.json", nominal)
    return nominal


def lvf_miss(slew_axis, load_axis, tables, measured, slew, load, bounds):
    """The LVF midpoints to add when a measured sigma (ns) misses the interpolated sigma tables, else None;
    tables and measured hold the quantities of one state."""
    for quantity in tables:
        found = measured[quantity] * 1e3
        estimate = lookup(slew_axis, load_axis, tables[quantity], slew, load) * 1e3
        if abs(estimate - found) > max(bounds["sigma_pct"] / 100 * found, bounds["sigma_ps"]):
            i = max(k for k in range(len(slew_axis) - 1) if slew_axis[k] <= slew)
            j = max(k for k in range(len(load_axis) - 1) if load_axis[k] <= load)
            return {"slew": grid.midpoints(slew_axis)[i], "load": grid.midpoints(load_axis)[j],
                    "text": f"{quantity} sigma at {slew:g} ns, {load:g} pF: {found:.2f} ps against "
                            f"{estimate:.2f} ps interpolated"}
    return None

