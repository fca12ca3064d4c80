import tomllib

from .. import grid, montecarlo, shared
from ..spec import ROOT

POINTS = ROOT / "cells" / "sigma_points.toml"


def run(context, name):
    """200 samples under a run seed of their own at the cell's points of the fixed sigma list, and in a
    release run at the design point of every arc and state as well."""
    cell = context.cell(name)
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{name}.json", "nominal")
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    count, run_seed = context.spec["samples"]["independent"], context.spec["samples"]["independent_seed"]
    entries = [(entry["arc"], entry["state"], entry["slew_index"], entry["load_index"]) for entry in sigma_points(name)]
    if context.release:
        middle = (grid.design_index(len(slews)), grid.design_index(len(loads)))
        entries += [(arc.name, state.label, *middle) for arc, state in context.states(cell)]
    wanted = []
    for arc_name, label, i, j in entries:
        arc, state = context.find_state(cell, arc_name, label)
        if arc.name in nominal["left_out"]:
            continue
        item = (arc, state, slews[i], loads[j], "grid")
        if item not in wanted:
            wanted.append(item)
    return montecarlo.run_samples(context, cell, nominal, wanted, "independent", run_seed, list(range(count)))


def sigma_points(name=None, path=POINTS):
    if not path.is_file():
        raise shared.FlowError(f"the fixed list of sigma points {shared.shown(path)} is missing")
    entries = tomllib.loads(path.read_text()).get("point", [])
    for entry in entries:
        for key in ("cell", "arc", "state", "slew_index", "load_index", "role"):
            if key not in entry:
                raise shared.FlowError(f"{shared.shown(path)}: a point has no {key}")
    return [entry for entry in entries if name is None or entry["cell"] == name]
