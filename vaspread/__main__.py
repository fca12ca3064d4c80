import argparse
import sys
import time

from . import flow

STAGES = ["prepare", "maxload", "nominal", "capacitance", "sample", "lvf", "independent", "reduce", "write"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread")
    parser.add_argument("stage", choices=STAGES + ["lib"], help="one stage, or lib for all of them in order")
    parser.add_argument("--cells", nargs="*", help="cells to run (default: the CI set of the catalog)")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: one per core)")
    parser.add_argument("--quiet", action="store_true", help="no progress bar")
    parser.add_argument("--arcs", nargs="*", help="sample: only these arcs, merged into the existing samples")
    parser.add_argument("--design-point", action="store_true",
                        help="sample: only the design point, merged into the existing samples")
    arguments = parser.parse_args(argv)
    stages = STAGES if arguments.stage == "lib" else [arguments.stage]
    try:
        runner = flow.Flow(workers=arguments.jobs, progress=not arguments.quiet)
        cells = arguments.cells or runner.catalog["ci"]
        for stage in stages:
            started = time.monotonic()
            if stage == "prepare":
                runner.prepare(cells)
            elif stage == "write":
                path, left = runner.write(cells)
                print(f"vaspread write: {path.relative_to(flow.ROOT)}")
                for arc, cause in sorted(left.items()):
                    print(f"vaspread write: left out {arc}: {cause}")
            else:
                for name in cells:
                    if stage == "maxload":
                        runner.maxload(name)
                    elif stage == "nominal":
                        runner.nominal(name)
                    elif stage == "capacitance":
                        runner.capacitance(name)
                    elif stage == "sample" and (arguments.arcs or arguments.design_point):
                        runner.resample(name, arguments.arcs, arguments.design_point)
                    elif stage == "sample":
                        runner.monte_carlo(name, "tables")
                    elif stage == "lvf":
                        runner.refine_sigma(name)
                    elif stage == "independent":
                        runner.monte_carlo(name, "independent")
                    elif stage == "reduce":
                        runner.reduce(name)
            print(f"vaspread {stage}: done in {time.monotonic() - started:.0f} s", flush=True)
    except (flow.FlowError, flow.KitError, flow.spec.SpecError, flow.logic.LogicError) as error:
        print(f"vaspread {arguments.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
