import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .. import mismatch, shared, spec
from ..grid import design_index

CHECKS = spec.CHECKS_PATH
QUANTITIES = shared.QUANTITIES


class SensitivityError(Exception):
    pass


def read_checks(path=CHECKS):
    try:
        data = spec.checks("sensitivity", ("sigma_pct", "points"), path)
    except spec.SpecError as error:
        raise SensitivityError(str(error)) from error
    if not data["points"]:
        raise SensitivityError(f"{path} lists no sensitivity.points")
    return data


def table_sigmas(samples_path, arc, state, slew, load):
    data = json.loads(Path(samples_path).read_text())
    for record in data["points"]:
        if (record["arc"], record["state"], record["kind"]) == (arc, state, "grid") and \
                abs(record["slew"] - slew) < 1e-9 and abs(record["load"] - load) < 1e-12:
            if record["failures"]:
                raise SensitivityError(f"{arc} {state}: {len(record['failures'])} samples failed")
            return {q: float(np.std(record["values"][q], ddof=1)) * 1e3 for q in QUANTITIES}
    raise SensitivityError(f"{samples_path} has no samples of {arc} {state} at {slew:g} ns, {load:g} pF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sensitivity")
    parser.add_argument("--figures", default="build/report/sensitivity.json")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        checks = read_checks()
        bound = checks["sigma_pct"] / 100
        context = shared.Context(workers=arguments.jobs, progress=False)
        rows, failed = [], False
        for entry in checks["points"]:
            nominal = shared.read_json(shared.BUILD / "nominal" / f"{entry['cell']}.json", "nominal")
            slews, loads = nominal["sigma_axes"]["slew"], nominal["sigma_axes"]["load"]
            slew, load = slews[design_index(len(slews))], loads[design_index(len(loads))]
            prediction = mismatch.sensitivity(context, entry["cell"], entry["arc"], entry["state"], slew, load)
            measured = table_sigmas(shared.BUILD / "samples" / f"{entry['cell']}.tables.json",
                                    entry["arc"], entry["state"], slew, load)
            result = mismatch.compare(prediction["predicted"], measured, bound)
            failed |= not result["passed"]
            rows.append({**entry, "slew": slew, "load": load, **result})
    except (SensitivityError, mismatch.MismatchError, shared.FlowError, OSError, KeyError) as error:
        print(f"sensitivity: {error!r}")
        return 1
    print(f"sensitivity: table sigma against the first-order prediction, within {bound:.0%} both ways")
    print(f"{'cell':18s} {'arc':10s} {'state':6s} {'quantity':16s} {'predicted':>10s} {'table':>8s} {'ratio':>6s}")
    for row in rows:
        for quantity, item in row["quantities"].items():
            print(f"{row['cell']:18s} {row['arc']:10s} {row['state']:6s} {quantity:16s} {item['predicted']:10.3f} "
                  f"{item['measured']:8.3f} {item['ratio']:6.2f} {'' if item['passed'] else 'FAIL'}")
    Path(arguments.figures).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.figures).write_text(json.dumps(rows, indent=1))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
