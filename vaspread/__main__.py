import argparse
import sys
import time

from . import logic, shared, spec
from .kit import KitError
from .stages import (capacitance, datasheet, globalset, independent, kfactor, lvf, maxload, nominal, prepare, reduce,
                     sample, verilog, write)

STAGES = {"prepare": prepare, "maxload": maxload, "nominal": nominal, "capacitance": capacitance, "sample": sample,
          "lvf": lvf, "independent": independent, "globalset": globalset, "reduce": reduce, "kfactor": kfactor, "write": write,
          "verilog": verilog, "datasheet": datasheet}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread")
    parser.add_argument("stage", choices=list(STAGES) + ["lib"], help="one stage, or lib for all of them in order")
    parser.add_argument("--cells", nargs="*", help="cells to run (default: the CI or release set of the catalog)")
    parser.add_argument("--release", action="store_true",
                        help="release settings: the release's table samples and the independent run at every "
                             "arc and state")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: one per core)")
    parser.add_argument("--quiet", action="store_true", help="no progress bar")
    parser.add_argument("--arcs", nargs="*", help="sample: only these arcs, merged into the existing samples")
    parser.add_argument("--design-point", action="store_true",
                        help="sample: only the design point, merged into the existing samples")
    arguments = parser.parse_args(argv)
    stages = list(STAGES) if arguments.stage == "lib" else [arguments.stage]
    try:
        context = shared.Context(workers=arguments.jobs, progress=not arguments.quiet, release=arguments.release)
        cells = arguments.cells or context.cells
        for stage in stages:
            started = time.monotonic()
            if stage == "prepare":
                prepare.run(context, cells)
            elif stage == "write":
                path, left = write.run(context, cells)
                print(f"vaspread write: {path.relative_to(spec.ROOT)}")
                for arc, cause in sorted(left.items()):
                    print(f"vaspread write: left out {arc}: {cause}")
            elif stage == "verilog":
                for name in cells:
                    if verilog.run(context, name) is None:
                        print(f"vaspread verilog: left out the model of {name}: {verilog.left_out(name)}")
            elif stage == "sample" and (arguments.arcs or arguments.design_point):
                for name in cells:
                    sample.resample(context, name, arguments.arcs, arguments.design_point)
            else:
                for name in cells:
                    STAGES[stage].run(context, name)
            print(f"vaspread {stage}: done in {time.monotonic() - started:.0f} s", flush=True)
    except (shared.FlowError, KitError, spec.SpecError, logic.LogicError) as error:
        print(f"vaspread {arguments.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
