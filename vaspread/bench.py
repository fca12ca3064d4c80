import argparse
import concurrent.futures
import json
import sys
import time

from . import decks, montecarlo, simulate, spec
from .shared import BUILD, Context, read_json

BENCH_RUN_SEED = 9                   # a seed of its own, so no table deck is reused from the cache
DECKS = 4


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cell", default="sg13g2_a221oi_1")
    arguments = parser.parse_args(argv)
    context = Context(workers=arguments.jobs, progress=False)
    cell = context.cell(arguments.cell)
    nominal = read_json(BUILD / "nominal" / f"{cell.name}.json", "nominal")
    slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
    states = context.states(cell)
    wanted = [(arc, state, s, c, "grid") for arc, state in states[::max(1, len(states) // 5)][:5]
              for s in slews for c in loads]
    points = [point for point, _ in montecarlo.sample_points(context, cell, nominal, wanted)]
    netlist = context.netlist(cell.name)
    texts = [decks.render(cell, netlist, points, context.thresholds, "bench", model="mismatch",
                          seed=spec.seed(BENCH_RUN_SEED, k)) for k in range(DECKS)]
    short = [decks.render(cell, netlist, points[:1], context.thresholds, "bench start", model="mismatch",
                          seed=spec.seed(BENCH_RUN_SEED, k)) for k in range(DECKS)]
    simulation = context.simulation

    def timed(batch):
        start = time.perf_counter()
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(simulate.execute, batch, [()] * len(batch), [simulation.spiceinit] * len(batch),
                                    [simulation.kit_root] * len(batch), [simulation.kit_name] * len(batch),
                                    [str(BUILD / "run")] * len(batch)))
        for result in results:
            if "error" in result:
                raise SystemExit(f"bench: a deck failed: {result['error']}")
        return time.perf_counter() - start, results

    # Decks of one point and of every point: the difference is the loop steps, the rest the starts.
    short_wall, _ = timed(short)
    wall, results = timed(texts)
    steps = DECKS * (len(points) - 1)
    per_point = (wall - short_wall) * arguments.jobs / steps
    per_start = short_wall * arguments.jobs / DECKS - per_point
    rows = sum(result["rows"] for result in results) / steps
    print(f"bench: {cell.name}, {DECKS} sample decks of {len(points)} points (five states) on {arguments.jobs} workers")
    print(f"bench: deck start {per_start * 1e3:.0f} ms, one point (alter, then a run and its meas for each "
          f"input edge) {per_point * 1e3:.1f} ms at {rows:.0f} time points")

    total = 0.0
    for name in context.catalog["ci"]:
        path = BUILD / "samples" / f"{name}.tables.json"
        if path.is_file():
            data = json.loads(path.read_text())
            count = len(data["points"]) + 1
            samples = len(data["points"][0]["seeds"])
            total += samples * (per_start + count * per_point)
    if total:
        print(f"bench: the CI table run would take {total / arguments.jobs / 60:.1f} minutes on {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
