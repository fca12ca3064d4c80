import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import bench, spec
from .shared import shown

LIMIT_MINUTES = 60                   # the whole of .ci/run, from its first line to its end


class BudgetError(Exception):
    pass


# ARITHMETIC

def two_cores(wall, cpu, jobs):
    """Seconds of the same work on two cores. On jobs cores a serial share s and a parallel share p give
    wall = s + p / jobs and cpu = s + p; on two cores they take s + p / 2."""
    if jobs > 2:
        parallel = max(cpu - wall, 0.0) * jobs / (jobs - 1)
        return cpu - parallel / 2
    return wall


def at_reference(seconds, factor):
    """Seconds of this host's work on the host of the reference figure."""
    return seconds * factor


def elapsed_verdict(seconds, limit_minutes=LIMIT_MINUTES):
    minutes = seconds / 60
    if seconds > limit_minutes * 60:
        return False, f"ci: .ci/run took {minutes:.1f} minutes, past its limit of {limit_minutes}"
    return True, f"ci: .ci/run took {minutes:.1f} minutes (limit {limit_minutes})"


# BENCH RESULT

def positive(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{shown(path)} has no positive {key}")
    return float(value)


def read_factor(path=bench.RESULT, fingerprint=None):
    """The speed factor of the bench, reference over measured seconds, from a result of the current deck."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{shown(path)} is missing; make bench failed or did not run")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{shown(path)} does not parse: {error}") from error
    if not isinstance(data, dict):
        raise BudgetError(f"{shown(path)} holds no bench result")
    measured = positive(data, "measured_seconds", path)
    reference = positive(data, "reference_seconds", path)
    factor = positive(data, "factor", path)
    if not math.isclose(factor, reference / measured, rel_tol=1e-9):
        raise BudgetError(f"{shown(path)}: factor {factor} is not reference over measured seconds")
    if fingerprint is not None and data.get("sha256") != fingerprint:
        raise BudgetError(f"{shown(path)} is a bench of another reference deck")
    return factor


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="budget")
    parser.add_argument("--started", type=float, required=True, help="epoch seconds of the first line of .ci/run")
    parser.add_argument("--wall", type=float, required=True, help="wall seconds of make test")
    parser.add_argument("--user", type=float, required=True)
    parser.add_argument("--system", type=float, required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--bench", default=str(bench.RESULT))
    parser.add_argument("--settings", default=str(spec.CHECKS_PATH))
    arguments = parser.parse_args(argv)
    status = 0

    cpu = arguments.user + arguments.system
    two = two_cores(arguments.wall, cpu, arguments.jobs)
    print(f"ci: on this host CPU {cpu / 60:.1f} minutes, projected on two cores {two / 60:.1f} minutes")
    try:
        factor = read_factor(arguments.bench, bench.read_settings(arguments.settings)["sha256"])
    except (BudgetError, bench.BenchError) as error:
        print(f"ci: no speed factor: {error}")
        status = 1
    else:
        print(f"ci: at the reference speed (factor {factor:.3f}) CPU {at_reference(cpu, factor) / 60:.1f} minutes, "
              f"projected on two cores {at_reference(two, factor) / 60:.1f} minutes (printed only)")

    passed, line = elapsed_verdict(time.time() - arguments.started)
    print(line)
    return status if passed else 1


if __name__ == "__main__":
    sys.exit(main())
