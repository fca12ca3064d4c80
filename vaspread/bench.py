import argparse
import hashlib
import json
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

from . import logic, simulate, spec
from .kit import Kit, KitError
from .shared import BUILD, shown, write_json
from .spec import ROOT

DECK = ROOT / "decks" / "reference.sp"
RESULT = BUILD / "bench.json"
BLOCK = re.compile(r'^echo "@@ BEGIN (\S+)((?: \S+)*)"\s*$', re.M)


class BenchError(Exception):
    pass


# SETTINGS AND DECK

def read_settings(path=spec.CHECKS_PATH):
    """Fingerprint, reference CPU seconds and run count of the [bench] section."""
    try:
        settings = spec.checks("bench", ("sha256", "reference_seconds", "runs"), path)
    except spec.SpecError as error:
        raise BenchError(str(error)) from error
    fingerprint, reference, runs = settings["sha256"], settings["reference_seconds"], settings["runs"]
    if not isinstance(fingerprint, str) or not re.fullmatch(r"[0-9a-f]{64}", fingerprint):
        raise BenchError(f"{shown(path)}: bench.sha256 is not a SHA-256 in hex")
    if isinstance(reference, bool) or not isinstance(reference, (int, float)) or not math.isfinite(reference) \
            or reference <= 0:
        raise BenchError(f"{shown(path)}: bench.reference_seconds is not a positive number")
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise BenchError(f"{shown(path)}: bench.runs is not a whole number of at least 1")
    return {"sha256": fingerprint, "reference_seconds": float(reference), "runs": runs}


def fingerprint(data):
    return hashlib.sha256(data).hexdigest()


def reference_deck(path, expected):
    """The deck's text, only when its bytes carry the committed fingerprint."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the reference deck {shown(path)} is missing")
    data = path.read_bytes()
    found = fingerprint(data)
    if found != expected:
        raise BenchError(f"the reference deck {shown(path)} has changed (SHA-256 {found[:12]}, "
                         f"[bench] holds {expected[:12]}); the bench measures the host, never a changed deck")
    return data.decode()


def expected_blocks(deck):
    return {name: names.split() for name, names in BLOCK.findall(deck)}


# MEASUREMENT

def checked_seconds(result, blocks):
    """CPU seconds of one run, after every block and measurement of the deck came back as a value."""
    if "error" in result:
        raise BenchError(f"the reference deck failed: {result['error']}")
    for name, names in blocks.items():
        block = result["blocks"].get(name)
        if block is None:
            raise BenchError(f"the reference deck printed no block {name}")
        for measure in names:
            if not isinstance(block.get(measure), float):
                raise BenchError(f"the reference deck has no {measure} in {name}: {block.get(measure)}")
    seconds = result.get("cpu_seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds > 0:
        raise BenchError(f"the reference deck reported no CPU seconds: {seconds!r}")
    return float(seconds)


def pick(seconds):
    """The least of the runs. Other work on the host only adds CPU seconds to a run (shared caches, a busy
    sibling thread, a lower clock), so the least is the nearest to the host's own speed, and the reference
    figure is a least as well."""
    if not seconds:
        raise BenchError("the bench made no run")
    return min(seconds)


def measure(deck, runs, runner):
    """CPU seconds of each run of the deck, one run at a time."""
    blocks = expected_blocks(deck)
    if not blocks:
        raise BenchError("the reference deck prints no measurement block")
    return [checked_seconds(runner(deck), blocks) for _ in range(runs)]


def kit_runner(run_base):
    try:
        catalog = logic.load_catalog()
        kit = Kit(catalog["kit"], catalog["library"])
    except (logic.LogicError, KitError) as error:
        raise BenchError(str(error)) from error
    spiceinit = kit.spiceinit.read_bytes()
    return lambda deck: simulate.execute(deck, (), spiceinit, str(kit.root.parent), kit.name, str(run_base))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--settings", default=str(spec.CHECKS_PATH))
    parser.add_argument("--output", default=str(RESULT))
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)

    # An old result must not outlive a failed bench.
    output.unlink(missing_ok=True)
    try:
        settings = read_settings(arguments.settings)
        deck = reference_deck(arguments.deck, settings["sha256"])
        BUILD.joinpath("run").mkdir(parents=True, exist_ok=True)
        run_base = Path(tempfile.mkdtemp(prefix="bench-", dir=BUILD / "run"))
        try:
            seconds = measure(deck, settings["runs"], kit_runner(run_base))
        finally:
            shutil.rmtree(run_base, ignore_errors=True)
    except BenchError as error:
        print(f"bench: {error}")
        return 1

    measured = pick(seconds)
    factor = settings["reference_seconds"] / measured
    write_json(output, {"measured_seconds": measured, "reference_seconds": settings["reference_seconds"],
                        "factor": factor, "sha256": settings["sha256"], "run_seconds": seconds})
    print(f"bench: reference deck {measured:.3f} CPU seconds (least of {len(seconds)} runs), reference "
          f"{settings['reference_seconds']:.3f}, speed factor {factor:.3f}, SHA-256 {settings['sha256'][:12]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
