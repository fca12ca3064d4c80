import numpy as np

from .. import grid, runs, shared

SPAN = 1.25                          # the local grid runs from the design value over SPAN to times SPAN
POINTS = 5
# Corners, three edge midpoints and one inner point of the 5 x 5 local grid, by (slew, load) index
WITHHELD = ((0, 0), (0, 4), (4, 0), (4, 4), (2, 0), (0, 2), (2, 4), (3, 3))
COEFFICIENTS = ("D", "A", "B", "X", "Y")
UNITS = {"D": "ns", "A": "ns/ns", "B": "ns/pF", "X": "ns/pF^2", "Y": "ns/ns^2"}
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}


# LOCAL GRID AND FIT

def local_axis(design, span=SPAN, count=POINTS):
    return grid.geometric(design / span, design * span, count)


def fitted_points(withheld=WITHHELD, count=POINTS):
    return [(i, j) for i in range(count) for j in range(count) if (i, j) not in withheld]


def terms(slew, load, design):
    """Regressors of delay = D + A (TR - TRd) + B (CL - CLd) + X (CL - CLd)^2 + Y (TR - TRd)^2."""
    ds, dc = slew - design[0], load - design[1]
    return [1.0, ds, dc, dc * dc, ds * ds]


def fit(slews, loads, values, design, withheld=WITHHELD):
    """Least-squares coefficients in ns, ns/ns, ns/pF, ns/pF^2 and ns/ns^2 from the points not withheld."""
    points = fitted_points(withheld, len(slews))
    matrix = np.array([terms(slews[i], loads[j], design) for i, j in points])
    target = np.array([values[i][j] for i, j in points])
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(COEFFICIENTS):
        raise shared.FlowError(f"the fit points give rank {rank}, not {len(COEFFICIENTS)}")
    return dict(zip(COEFFICIENTS, (float(value) for value in solution)))


def evaluate(coefficients, design, slew, load):
    return float(np.dot([coefficients[name] for name in COEFFICIENTS], terms(slew, load, design)))


def withheld_errors(coefficients, design, slews, loads, values, bounds, withheld=WITHHELD):
    """The fit against the direct run at every withheld point, to the k-factor bound; the worst first."""
    rows = []
    for i, j in withheld:
        direct, estimate = values[i][j], evaluate(coefficients, design, slews[i], loads[j])
        error = abs(estimate - direct) * 1e3
        bound = max(bounds["kfactor_pct"] / 100 * abs(direct) * 1e3, bounds["kfactor_ps"])
        rows.append({"slew": slews[i], "load": loads[j], "index": [i, j], "direct_ns": direct,
                     "fit_ns": estimate, "error_ps": error, "bound_ps": bound, "ratio": error / bound})
    return sorted(rows, key=lambda row: -row["ratio"])


# STAGE

def run(context, name):
    """Nominal runs on the local grid around the design point, and the paper's equation fitted for Df and Ds."""
    cell = context.cell(name)
    nominal = shared.result("nominal", name)
    bounds = context.spec["bounds"]
    base = nominal["sigma_axes"]
    design = (base["slew"][grid.design_index(len(base["slew"]))], base["load"][grid.design_index(len(base["load"]))])
    slews, loads = local_axis(design[0]), local_axis(design[1])
    plans = []
    for arc in cell.arcs():
        if arc.name in nominal["left_out"]:
            continue
        for edge, quantity in EDGES.items():
            fastest, slowest = shared.edge_extremes(arc, nominal["results"], *design, quantity)
            plans += [(arc, edge, quantity, "fast", fastest), (arc, edge, quantity, "slow", slowest)]

    wanted = {}
    for arc, _, _, _, state in plans:
        for s in slews:
            for c in loads:
                wanted.setdefault(shared.point_key(arc.name, state.label, s, c), (arc, state, s, c))
    points = {key: runs.nominal_point(context, arc, state, s, c, nominal["results"], [], nominal["axes"][arc.name])
              for key, (arc, state, s, c) in wanted.items()}
    outcome, _ = runs.run_points(context, cell, list(points.values()), "k-factor grid")
    results = {key: outcome[None][point.tag] for key, point in points.items()}

    fits = []
    for arc, edge, quantity, role, state in plans:
        entry = {"arc": arc.name, "edge": edge, "role": role, "state": state.label}
        failed = [(s, c, results[shared.point_key(arc.name, state.label, s, c)]["failure"])
                  for s in slews for c in loads if "failure" in results[shared.point_key(arc.name, state.label, s, c)]]
        if failed:
            s, c, cause = failed[0]
            fits.append({**entry, "failure": f"nominal run at {s:g} ns, {c:g} pF failed: {cause}"})
            continue
        values = [[results[shared.point_key(arc.name, state.label, s, c)][quantity] * 1e9 for c in loads] for s in slews]
        coefficients = fit(slews, loads, values, design)
        errors = withheld_errors(coefficients, design, slews, loads, values, bounds)
        fits.append({**entry, "values": values, "coefficients": coefficients, "withheld": errors,
                     "worst": errors[0], "passes": errors[0]["ratio"] <= 1})
    data = {"cell": name, "design": {"slew": design[0], "load": design[1]}, "slews": slews, "loads": loads,
            "span": SPAN, "withheld": [list(point) for point in WITHHELD], "units": UNITS, "fits": fits}
    shared.write_json(shared.BUILD / "kfactor" / f"{name}.json", data)
    return data
