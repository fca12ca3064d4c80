import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .spec import ROOT

BUILD = ROOT / "build"
CACHE = BUILD / "cache"
LEDGER = "ngspice_cpu.jsonl"         # under BUILD: one line per deck that ngspice ran in this build
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice prints every measured or printed value as %e, with at least two exponent digits. A value
# of any other form is a line cut short.
PRINTED = r"[-+]?\d\.\d+e[-+]\d{2,3}"


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    tag: str = ""
    files: tuple = ()                # (name, text) pairs written beside the deck


@dataclass
class Context:
    """Everything besides the deck text that can change a result."""
    kit_name: str
    kit_root: str
    spiceinit: bytes
    digest: str = field(default="")

    @classmethod
    def of(cls, kit):
        from .kit import file_digest
        parts = {
            "kit": kit.name,
            "kit_version": kit.version(),
            "spiceinit": hashlib.sha256(kit.spiceinit.read_bytes()).hexdigest(),
            "models": {path.name: file_digest(path) for path in sorted(kit.models.glob("*.lib"))},
            "osdi": {str(path): file_digest(path) for path in kit.osdi_files()},
            "ngspice": ngspice_version(),
        }
        context = cls(kit.name, str(kit.root.parent), kit.spiceinit.read_bytes())
        context.digest = hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()
        return context


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise SimulationError(f"ngspice -v printed no version: {result.stdout[:200]!r}")
    return match.group(1)


def job_key(job, context):
    digest = hashlib.sha256()
    digest.update(context.digest.encode())
    digest.update(job.deck.encode())
    for name, text in job.files:
        digest.update(b"\0" + name.encode() + b"\0" + text.encode())
    return digest.hexdigest()


# OUTPUT PARSING

BEGIN = re.compile(r"^@@ BEGIN (\S+)((?: \S+)*)\s*$")
END = re.compile(r"^@@ END (\S+)\s*$")
MEASURE = re.compile(rf"^(\w+)\s+=\s+({PRINTED})(?:\s+targ=\s*({PRINTED})\s+trig=\s*({PRINTED}))?\s*$")
PARAMETER = re.compile(rf"^@(\S+)\[(\w+)\]\s+=\s+({PRINTED})\s*$")
SPAN = re.compile(r"^\s*meas\s+tran\s+(\w+)\s+trig\b", re.I | re.M)


def spans(deck):
    """Names of the deck's trig and targ measurements, whose lines must end with targ= and trig=."""
    return set(SPAN.findall(deck))


def parse(stdout, spanned=frozenset()):
    """Blocks of measurements between markers; a value or a failure text per expected name."""
    blocks = {}
    parameters = {}
    current = None
    in_parameters = False
    for line in stdout.splitlines():
        line = line.rstrip("\r")
        if line.startswith("@@ PARAMETERS"):
            in_parameters = True
            continue
        if line.startswith("@@ END PARAMETERS"):
            in_parameters = False
            continue
        if in_parameters:
            if line.startswith("@"):
                match = PARAMETER.match(line)
                if not match:
                    raise SimulationError(f"parameter line does not parse: {line!r}")
                parameters.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
            continue
        if line.startswith("@@ BEGIN"):
            match = BEGIN.match(line)
            if not match or current is not None:
                raise SimulationError(f"marker out of place or garbled: {line!r}")
            current = match.group(1)
            if current in blocks:
                raise SimulationError(f"block {current} appears twice")
            names = match.group(2).split()
            blocks[current] = {name: {"failure": "no output"} for name in names}
            continue
        if line.startswith("@@ END"):
            match = END.match(line)
            if not match or match.group(1) != current:
                raise SimulationError(f"marker out of place or garbled: {line!r}")
            current = None
            continue
        if current is None:
            continue
        block = blocks[current]
        if not line.strip():
            continue
        word = line.split("=", 1)[0].strip() if "=" in line else None
        if word in block:
            match = MEASURE.match(line)
            if not match or (word in spanned and match.group(3) is None):
                raise SimulationError(f"measurement line does not parse in {current}: {line!r}")
            block[word] = float(match.group(2))
            continue
        named = [name for name in block if re.search(rf"(?<![\w@]){name}(?!\w)", line)]
        if named and ("measure" in line or "failed!" in line):
            for name in named:
                if isinstance(block[name], dict) and block[name]["failure"] == "no output":
                    block[name] = {"failure": line.strip()}
            continue
        raise SimulationError(f"unexpected line in block {current}: {line!r}")
    if current is not None:
        raise SimulationError(f"output ends inside block {current}")
    if in_parameters:
        raise SimulationError("output ends inside the parameter block")
    return {"blocks": blocks, "parameters": parameters}


# RUNNING

_worker_folder = None


def _run_folder(base, spiceinit):
    global _worker_folder
    if _worker_folder is None:
        base.mkdir(parents=True, exist_ok=True)
        _worker_folder = Path(tempfile.mkdtemp(prefix=f"worker-{os.getpid()}-", dir=base))
        (_worker_folder / ".spiceinit").write_bytes(spiceinit)
    return _worker_folder


def execute(deck, files, spiceinit, kit_root, kit_name, run_base):
    """Runs one deck in this worker's own folder and returns the parsed result."""
    folder = _run_folder(Path(run_base), spiceinit)
    for stale in folder.iterdir():
        if stale.name != ".spiceinit":
            stale.unlink()
    for name, text in files:
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=kit_root, PDK=kit_name, OMP_NUM_THREADS="1")
    before = os.times()
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                               capture_output=True, text=True, errors="replace")
    after = os.times()
    output = completed.stdout
    fatal = [line for line in (completed.stdout + completed.stderr).splitlines()
             if re.search(r"fatal|could not find|couldn't be loaded|unknown subckt|Error on line", line, re.I)]
    try:
        result = parse(output, spans(deck))
    except SimulationError as error:
        result = {"blocks": {}, "parameters": {}, "error": str(error)}
    result["returncode"] = completed.returncode
    result["cpu_seconds"] = round(after.children_user + after.children_system
                                  - before.children_user - before.children_system, 3)
    result["rows"] = sum(int(rows) for rows in re.findall(r"No\. of Data Rows : (\d+)", output))
    if completed.returncode != 0 or fatal:
        result["error"] = "; ".join([f"ngspice exit {completed.returncode}"] + fatal[:5])
    return result


def cached(key):
    path = CACHE / key[:2] / f"{key}.json"
    if path.is_file():
        return json.loads(path.read_text())
    return None


def store(key, result):
    path = CACHE / key[:2] / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(result))
    temporary.replace(path)


def executor(workers, scheduler=None):
    if scheduler:
        raise SimulationError("the distributed executor is not built yet")
    return concurrent.futures.ProcessPoolExecutor(max_workers=workers)


def run(jobs, context, workers=None, progress=True, label="decks"):
    """Results of the jobs in order, from the cache or from ngspice; only this process writes the cache."""
    workers = workers or os.cpu_count() or 1
    keys = [job_key(job, context) for job in jobs]
    results = [cached(key) for key in keys]
    missing = [index for index, result in enumerate(results) if result is None]
    if missing:
        bar = None
        if progress:
            from tqdm import tqdm
            bar = tqdm(total=len(missing), desc=label, unit="deck", leave=False)
        BUILD.joinpath("run").mkdir(parents=True, exist_ok=True)
        run_base = Path(tempfile.mkdtemp(prefix="pool-", dir=BUILD / "run"))
        with executor(workers) as pool:
            futures = {pool.submit(execute, jobs[index].deck, jobs[index].files, context.spiceinit,
                                   context.kit_root, context.kit_name, str(run_base)): index
                       for index in missing}
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                result = future.result()
                result["tag"] = jobs[index].tag
                store(keys[index], result)
                record(label, result)
                results[index] = result
                if bar:
                    bar.update(1)
        if bar:
            bar.close()
        shutil.rmtree(run_base, ignore_errors=True)
    return results


# CPU LEDGER

def record(label, result):
    """One ledger line for a deck that ngspice ran; decks taken from the cache spend nothing here."""
    with (BUILD / LEDGER).open("a") as ledger:
        ledger.write(json.dumps({"label": label, "tag": result["tag"], "cpu_seconds": result["cpu_seconds"]}) + "\n")


def read_ledger(path):
    """Ledger lines as (run, CPU seconds); the run is the label without its leading cell name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the ngspice CPU ledger {path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            label, seconds = entry["label"], entry["cpu_seconds"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise SimulationError(f"{path.name} line {number} does not parse: {line[:80]!r}") from error
        if not isinstance(label, str) or isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
                or not seconds >= 0:
            raise SimulationError(f"{path.name} line {number} has no label or no CPU seconds: {line[:80]!r}")
        rows.append((re.sub(r"^sg13g2_\w+\s+", "", label), float(seconds)))
    if not rows:
        raise SimulationError(f"the ngspice CPU ledger {path.name} is empty")
    return rows


def cpu_by_run(rows, workers=2):
    """Decks and CPU seconds per run, largest first, and the total with its wall time on that many
    workers: each worker runs one single-threaded deck at a time, so the decks alone take the CPU
    seconds over the workers."""
    runs = {}
    for run, seconds in rows:
        decks, total = runs.get(run, (0, 0.0))
        runs[run] = (decks + 1, total + seconds)
    ordered = sorted(runs.items(), key=lambda item: (-item[1][1], item[0]))
    total = sum(seconds for _, seconds in rows)
    return ordered, total, total / workers
