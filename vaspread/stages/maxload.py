from .. import runs, shared

ITERATIONS = 8
TOLERANCE = 0.002                    # share of default_max_transition


def run(context, name):
    """The load at which the slowest state's output transition reaches default_max_transition at the fastest input."""
    cell = context.cell(name)
    header = context.header
    target = header["default_max_transition"] * 1e-9
    slew = header["smallest_slew"] * 1e-9
    # Three-state arcs have benches of their own; the combinational arcs size the load.
    states = [(arc, state) for arc, state in context.states(cell) if arc.timing_type == "combinational"]
    evaluations = []
    loads = [10e-15, 100e-15]
    for iteration in range(ITERATIONS):
        load = loads[iteration] if iteration < len(loads) else None
        if load is None:
            (c0, g0), (c1, g1) = [(item["load"], item["excess"]) for item in evaluations[-2:]]
            load = c1 - g1 * (c1 - c0) / (g1 - g0) if g1 != g0 else c1 * 2
            load = min(max(load, c1 / 4), c1 * 4)
        points = [runs.estimated_point(context, arc, state, slew, load, evaluations) for arc, state in states]
        outcome, _ = runs.run_points(context, cell, points, f"maximum load {iteration + 1}")
        results = outcome[None]
        failures = {point.tag: results[point.tag]["failure"] for point in points if "failure" in results[point.tag]}
        if failures:
            raise shared.FlowError(f"{name}: maximum load search failed at {load * 1e15:.2f} fF: {failures}")
        worst = max(max(results[p.tag]["rise_transition"], results[p.tag]["fall_transition"]) for p in points)
        evaluations.append({
            "load": load, "excess": worst - target,
            "states": {f"{p.arc.name}|{p.state.label}": results[p.tag] for p in points},
        })
        if abs(worst - target) <= TOLERANCE * target:
            break
    else:
        raise shared.FlowError(f"{name}: maximum load search did not converge in {ITERATIONS} runs")
    slowest = max(evaluations[-1]["states"].items(),
                  key=lambda item: max(item[1]["rise_transition"], item[1]["fall_transition"]))[0]
    data = {"cell": name, "max_capacitance": float(f"{load * 1e12:.6g}"), "slowest_state": slowest,
            "slew": header["smallest_slew"], "target": header["default_max_transition"],
            "evaluations": evaluations}
    shared.write_json(shared.BUILD / "maxload" / f"{name}.json", data)
    return data
