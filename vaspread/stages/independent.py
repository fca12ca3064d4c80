import tomllib

from .. import montecarlo, shared
from ..spec import ROOT

POINTS = ROOT / "cells" / "sigma_points.toml"


def run(context, name):
    """200 samples under a run seed of their own at the cell's points of the fixed sigma list."""
    cell = context.cell(name)
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{name}.json", "nominal")
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    count, run_seed = context.spec["samples"]["independent"], context.spec["samples"]["independent_seed"]
    wanted = []
    for entry in sigma_points(name):
        arc, state = context.find_state(cell, entry["arc"], entry["state"])
        if arc.name in nominal["left_out"]:
            continue
        item = (arc, state, slews[entry["slew_index"]], loads[entry["load_index"]], "grid")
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
