import os
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 600                        # s, one OpenSTA script


def run(script, prefix, settings, log, result, error):
    """Runs one Tcl script of sta/ with its settings in PREFIX_KEY environment variables, and returns
    the text it wrote to result and its warning and error lines. Any failure raises error."""
    if shutil.which("sta") is None:
        raise error("OpenSTA (sta) is not on PATH")
    result = Path(result)
    result.unlink(missing_ok=True)
    environment = dict(os.environ)
    environment.update({f"{prefix}{key}": str(Path(value).resolve()) if isinstance(value, Path) else str(value)
                        for key, value in settings.items()})
    try:
        completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                                   capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as timeout:
        raise error(f"OpenSTA did not finish in {TIMEOUT} s") from timeout
    text = completed.stdout + completed.stderr
    Path(log).write_text(text)
    if completed.returncode != 0:
        lines = (completed.stderr.strip() or completed.stdout.strip()).splitlines()
        raise error(f"OpenSTA failed (exit {completed.returncode}): {' | '.join(lines[-3:])}")
    if not result.is_file():
        raise error(f"OpenSTA wrote no {result.name}")
    return result.read_text(), [line for line in text.splitlines() if line.startswith(("Warning", "Error"))]
