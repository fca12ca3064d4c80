from .. import grid, logic, runs, shared
from ..interpolate import lookup


def run(context, name):
    """Tables of every state on axes refined until bilinear interpolation holds, and the unseen points."""
    cell = context.cell(name)
    maxload = shared.read_json(shared.BUILD / "maxload" / f"{name}.json", "maximum load")
    evaluations = maxload["evaluations"]
    slews, loads = context.axes(name)
    arcs = cell.arcs()
    groups = logic.axis_groups(arcs)
    # The arcs of a group hold one axes object, so that a point added for one is added for all.
    axes = {}
    for arc in arcs:
        axes[arc.name] = axes.get(groups[arc.name][0]) or {"slew": list(slews), "load": list(loads)}
    results = {}
    left_out = {}
    margins = {}
    full = {}
    bounds = context.spec["bounds"]

    def simulate_points(wanted, purpose, known_axes=None):
        known_axes = known_axes or axes
        points = []
        for arc, state, slew, load in wanted:
            key = shared.point_key(arc.name, state.label, slew, load)
            if key not in results:
                points.append(runs.nominal_point(context, arc, state, slew, load, results, evaluations,
                                                 known_axes[arc.name]))
        if not points:
            return
        outcome, _ = runs.run_points(context, cell, points, purpose)
        for point in points:
            key = shared.point_key(point.arc.name, point.state.label, point.slew * 1e9, point.load * 1e12)
            results[key] = outcome[None][point.tag]

    def grid_points(arc):
        return [(arc, state, s, c) for state in arc.states
                for s in axes[arc.name]["slew"] for c in axes[arc.name]["load"]]

    simulate_points([item for arc in arcs for item in grid_points(arc)], "nominal grid")
    maximum = context.spec["grid"]["max_points"]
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
            direct = results[shared.point_key(arc.name, state.label, s, c)]
            slew_axis, load_axis = axes[arc.name]["slew"], axes[arc.name]["load"]
            failure = direct.get("failure") or grid_failure(arc, state, slew_axis, load_axis, results)
            if failure:
                left_out[arc.name] = f"nominal run failed: {failure}"
                continue
            for quantity in arc.quantities(state):
                table = shared.table(arc, state, quantity, slew_axis, load_axis, results)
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
                    entry = grow.setdefault(arc.name, {"slew": {}, "load": {}})
                    axis, value = ("slew", s) if s not in slew_axis else ("load", c)
                    entry[axis][value] = max(entry[axis].get(value, 0.0), error / bound)
        grow = merged_growth({name: entry for name, entry in grow.items() if name not in full}, groups)
        if not grow:
            break
        new_points = []
        measured_axes = {name: {axis: list(values) for axis, values in entry.items()} for name, entry in axes.items()}
        for members, entry in grow.items():
            members = [arc for arc in arcs if arc.name in members and arc.name not in left_out]
            if not members:
                continue
            first = members[0].name
            entry = {**entry, **{axis: [max(entry[axis], key=entry[axis].get)] if entry[axis] else []
                                 for axis in ("slew", "load")}}
            sizes = {axis: len(axes[first][axis]) + len(entry[axis]) for axis in ("slew", "load")}
            if max(sizes.values()) > maximum:
                # The axes are full. An arc stays while every midpoint is within the whole bound,
                # and its margin short of the half bound is reported; past the bound it is left out.
                for arc in members:
                    full[arc.name] = sizes
                    margin = margins[arc.name]
                    if margin["ratio"] > 1:
                        left_out[arc.name] = (f"bilinear interpolation misses a direct run by "
                                              f"{margin['error_ps']:.2f} ps against "
                                              f"{margin['error_ps'] / margin['ratio']:.2f} ps "
                                              f"({margin['quantity']}, state {margin['state']}, "
                                              f"{margin['slew']:g} ns, {margin['load']:g} pF) "
                                              f"with {maximum} points an axis")
                continue
            for axis in ("slew", "load"):
                for value in sorted(entry[axis]):
                    axes[first][axis] = grid.insert(axes[first][axis], value)
            for arc in members:
                new_points += grid_points(arc)
        simulate_points(new_points, f"refined grid {round_number + 1}", measured_axes)
    else:
        raise shared.FlowError(f"{name}: refinement did not settle")

    unseen = []
    for arc in arcs:
        if arc.name in left_out:
            continue
        slew_thirds, load_thirds = grid.thirds(axes[arc.name]["slew"]), grid.thirds(axes[arc.name]["load"])
        for state in arc.states:
            for i, j in grid.unseen_intervals(len(slew_thirds), len(load_thirds)):
                unseen.append((arc, state, slew_thirds[i], load_thirds[j]))
    for index, (arc, state) in enumerate(context.states(cell)):
        if arc.name not in left_out:
            unseen.append((arc, state, *grid.sample_unseen_point(index, slews, loads)))
    simulate_points(unseen, "unseen points")
    data = {"cell": name, "axes": axes, "left_out": left_out, "results": results,
            "sigma_axes": {"slew": slews, "load": loads}, "margins": margins,
            "full": {arc: sizes for arc, sizes in full.items()}}
    shared.write_json(shared.BUILD / "nominal" / f"{name}.json", data)
    return data


def merged_growth(grow, groups):
    """Growth entries of the arcs joined per axis group: the midpoints of all members, each with its largest
    ratio of error to bound."""
    merged = {}
    for name, entry in grow.items():
        found = merged.setdefault(groups[name], {"slew": {}, "load": {}})
        for axis in ("slew", "load"):
            for value, ratio in entry[axis].items():
                found[axis][value] = max(found[axis].get(value, 0.0), ratio)
    return merged


def grid_failure(arc, state, slew_axis, load_axis, results):
    for s in slew_axis:
        for c in load_axis:
            value = results[shared.point_key(arc.name, state.label, s, c)]
            if "failure" in value:
                return f"{s:g} ns, {c:g} pF: {value['failure']}"
    return None


def lines(axis):
    """The grid lines along which refinement midpoints are taken: first, design and last point."""
    return [axis[0], axis[grid.design_index(len(axis))], axis[-1]]
