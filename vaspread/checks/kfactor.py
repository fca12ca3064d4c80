import argparse
import json
import sys
from pathlib import Path

from .. import logic, shared
from .unseen import listed, pending_rows


class KfactorError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise KfactorError(f"k-factor result {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KfactorError(f"k-factor result {path} does not parse: {error}") from error


def check(cells, folder, pending):
    """Every fit judged at its withheld points; a missed fit must stand in the pending list by its arc."""
    failures, rows = [], []
    for name in cells:
        data = read(Path(folder) / f"{name}.json")
        expected = {(arc.name, edge, role) for arc in logic.cell(name).arcs() for edge in ("rise", "fall")
                    for role in ("fast", "slow")}
        found = {(fit["arc"], fit["edge"], fit["role"]) for fit in data["fits"]}
        for arc, edge, role in sorted(expected - found):
            if not any(listed(row, name, arc) for row in pending):
                failures.append(f"{name} {arc} {edge} {role}: no fit, and the arc is not listed in signoff/pending")
        for fit in data["fits"]:
            where = f"{name} {fit['arc']} {fit['edge']} {fit['role']} ({fit['state']})"
            if "failure" in fit:
                failures.append(f"{where}: {fit['failure']}")
                continue
            worst = max(fit["withheld"], key=lambda row: row["ratio"])
            if len(fit["withheld"]) != len(data["withheld"]):
                failures.append(f"{where}: {len(fit['withheld'])} withheld points judged, not {len(data['withheld'])}")
            rows.append({"cell": name, "arc": fit["arc"], "edge": fit["edge"], "role": fit["role"],
                         "state": fit["state"], **worst})
            if worst["ratio"] > 1 and not any(listed(row, name, fit["arc"]) for row in pending):
                failures.append(f"{where}: withheld point at {worst['slew']:g} ns, {worst['load']:g} pF misses by "
                                f"{worst['error_ps']:.3f} ps against {worst['bound_ps']:.3f} ps, and the arc is not "
                                f"listed in signoff/pending")
    if not rows:
        failures.append("no k-factor fit was judged")
    return failures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kfactor")
    parser.add_argument("--folder", default=str(shared.BUILD / "kfactor"))
    parser.add_argument("--pending", default=str(shared.ROOT / "signoff" / "pending"))
    parser.add_argument("--figures", default=str(shared.BUILD / "report" / "kfactor.json"))
    parser.add_argument("--cells", nargs="*", help="cells to judge (default: the CI set of the catalog)")
    arguments = parser.parse_args(argv)
    try:
        cells = arguments.cells or logic.load_catalog()["ci"]
        failures, rows = check(cells, arguments.folder, pending_rows(arguments.pending))
    except (KfactorError, logic.LogicError, OSError, KeyError, ValueError) as error:
        print(f"kfactor: FAIL {error}")
        return 1
    print("kfactor: the paper's equation fitted on the local grid less its withheld points, judged at those")
    print(f"{'cell':18s} {'arc':10s} {'edge':5s} {'role':5s} {'state':6s} {'worst at':22s} {'error':>8s} {'bound':>8s}")
    for row in rows:
        where = f"{row['slew']:g} ns, {row['load']:g} pF"
        print(f"{row['cell']:18s} {row['arc']:10s} {row['edge']:5s} {row['role']:5s} {row['state']:6s} {where:22s} "
              f"{row['error_ps']:8.3f} {row['bound_ps']:8.3f}")
    Path(arguments.figures).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.figures).write_text(json.dumps({"rows": rows, "failures": failures}, indent=1))
    for failure in failures:
        print(f"kfactor: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
