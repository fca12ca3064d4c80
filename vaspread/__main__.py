import argparse
import sys

from . import flow


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread")
    parser.add_argument("stage", choices=["prepare", "maxload", "nominal", "sample", "independent",
                                          "reduce", "write", "lib"])
    parser.add_argument("--cells", nargs="*", help="cells to run (default: the CI set of the catalog)")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: one per core)")
    parser.add_argument("--quiet", action="store_true", help="no progress bar")
    arguments = parser.parse_args(argv)
    try:
        runner = flow.Flow(workers=arguments.jobs, progress=not arguments.quiet)
        cells = arguments.cells or runner.catalog["ci"]
        if arguments.stage in ("prepare", "lib"):
            runner.prepare(cells)
        for name in cells:
            if arguments.stage in ("maxload", "lib"):
                runner.maxload(name)
            if arguments.stage in ("nominal", "lib"):
                runner.nominal(name)
    except (flow.FlowError, flow.KitError, flow.spec.SpecError, flow.logic.LogicError) as error:
        print(f"vaspread {arguments.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
