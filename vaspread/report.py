import json
import math
import subprocess
import sys
from pathlib import Path

from . import histograms, mismatch, simulate, spec, statistics, stats
from .checks import path as path_check
from .stages import globalset
from .shared import BUILD, Context, FlowError, read_json
from .spec import ROOT

REPORT = BUILD / "report" / "report.md"
PATHS = [("mapped design", "path_mapped", "tests/cases/mapped_path/"), ("hand-written netlist", "path", "tests/cases/path/"),
         ("netlist with the buffer", "path_buffer", "tests/cases/buffer_path/"),
         ("release path into 50 fF", "path_release", "tests/cases/release_path/ with path.sdc"),
         ("release path into 5 fF", "path_release_light", "tests/cases/release_path/ with light.sdc")]
EXTERNAL = BUILD / "external_release" / "external.json"


def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def optional(path):
    path = Path(path)
    return json.loads(path.read_text()) if path.is_file() else None


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (result.stdout.strip() or "no commit") + (" with uncommitted changes" if dirty else "")


def external_row(figures):
    """The gate row of the external-load gate on the committed release."""
    rows, failures = figures["rows"], figures["failures"]
    if not rows:
        return ["OpenSTA at external loads against direct runs, committed release", "nothing compared", "", "fail"]
    worst = max(rows, key=lambda row: row["ratio"])
    missed = sum(not row["passed"] for row in rows)
    bounds = figures["bounds"]
    return ["OpenSTA at external loads against direct runs, committed release",
            f"{len(rows)} values, worst {worst['error_ps']:+.2f} ps at {worst['where']} {worst['quantity']}",
            f"{bounds['unseen_pct']:g} % or {bounds['unseen_ps']:g} ps",
            "pass" if not missed and not failures else f"{missed + len(failures)} failures"]


def applied_parameters(context, cells):
    """Sigma of every drawn parameter over the table run, against the kit's formula for that device."""
    kit = mismatch.kit_parameters(context.kit)
    rows = []
    for name in cells:
        samples = read_json(BUILD / "samples" / f"{name}.tables.json", "sample")
        drawn = mismatch.drawn_sigmas(samples["parameters"])
        expected = mismatch.device_sigmas(context.netlist(name), kit)
        for device, values in sorted(drawn.items()):
            for parameter, sigma in sorted(values.items()):
                formula = expected[device]["sigma"][parameter]
                unit, scale = ("mV", 1e3) if parameter == "delvto" else ("nm", 1e9) if parameter in ("w", "l") else ("", 1)
                rows.append([name, device.split(".")[2], parameter, f"{formula * scale:.4g} {unit}".strip(),
                             f"{sigma * scale:.4g} {unit}".strip(), f"{sigma / formula:.2f}"])
    return rows


def ordering_rows(figures):
    rows = []
    for arc, data in sorted(figures["arcs"].items()):
        for edge, grid in data["ordering"].items():
            points = [point for row in grid for point in row]
            worst = max(points, key=lambda point: point["DD"] - point["limit"])
            misses = sum(not point["holds"] for point in points)
            rows.append([figures["cell"], arc, edge, len(data["states"]), f"{worst['DD'] * 1e3:.2f}",
                         f"{worst['limit'] * 1e3:.2f}", worst["early"], worst["late"], f"{misses}/{len(points)}",
                         data["class"]])
    return rows


DEFAULT_GROUP_NOTE = (
    "The default timing group of an arc with several states carries the slowest state's nominal tables "
    "with the fastest state's early sigma. It stands for all states in late (setup) analysis only. Early "
    "(hold) analysis of every arc with more than one state must use the conditional groups "
    "(`sta::set_cond_default_arcs_enabled 0` with the side inputs known), because the default group's early "
    "bound lies DD above the fastest state's.")


def ordering_section(rows):
    return ["## Delta delay and ordering", "",
            "Per arc and output edge, the grid point where DD comes closest to (or furthest past) 3 (sigma early + "
            "sigma late). The ordering Df <= Df+DD <= Ds-DD <= Ds holds exactly where DD is at most that limit. "
            "Tracking arcs hold it at every point; state-dominated arcs do not.", "",
            table(["cell", "arc", "edge", "states", "DD ps", "limit ps", "early state", "late state",
                   "points missing", "class"], rows), "", DEFAULT_GROUP_NOTE, ""]


def run_time_section(ledger):
    """ngspice CPU of the decks this build ran, per run, and their wall time on two workers."""
    runs, total, two = simulate.cpu_by_run(simulate.read_ledger(ledger), workers=2)
    rows = [[run, decks, f"{seconds:.0f}"] for run, (decks, seconds) in runs]
    rows.append(["all decks", sum(decks for _, (decks, _) in runs), f"{total:.0f}"])
    return ["## Run time", "",
            f"ngspice CPU seconds of every deck that ran under `build/` since it was made "
            f"(`build/{simulate.LEDGER}`; decks taken from the cache spend none). In all {total:.0f} s, {total / 60:.1f} minutes; on two workers the decks "
            f"alone take {two / 60:.1f} minutes of wall time. The projection of the whole CI run on two cores, "
            f"with the unit tests, OpenSTA, Yosys and signoff, is printed by `.ci/run`.", "",
            table(["run", "decks", "CPU s"], rows), ""]


def main(argv=None):
    context = Context(progress=False)
    configuration = spec.load()
    cells = context.catalog["ci"]
    out = [f"# Vaspread run report", "",
           f"Made by `python -m vaspread.report` from `build/` at revision {revision()}, cells "
           f"{', '.join(cells)}.", ""]

    samples = configuration["samples"]
    global_count, global_seed = globalset.read_settings()
    path_seed = path_check.read_seed(configuration=configuration)
    out += ["## Runs and seeds", "",
            table(["run", "samples", "run seed", "seed of sample k"], [
                ["LVF tables (local mismatch, `mos_tt_mismatch`)", samples["tables"], samples["tables_seed"],
                 f"{samples['tables_seed']} * 100000 + k"],
                ["independent sigma run", samples["independent"], samples["independent_seed"],
                 f"{samples['independent_seed']} * 100000 + k"],
                ["path runs", samples["path"], path_seed, f"{path_seed} * 100000 + k"],
                ["global set (`mos_tt_stat`, design point)", global_count, global_seed,
                 f"{global_seed} * 100000 + k"],
                ["nominal tables (`mos_tt`)", 1, "-", "-"]]), ""]

    try:
        out += ["## Statistical parameters as ngspice applied them", "",
                "Sigma over the table run's samples of each device's drawn value, read back from the run, against "
                "the kit's formula for that device.", "",
                table(["cell", "device", "parameter", "kit sigma", "drawn sigma", "ratio"],
                      applied_parameters(context, cells)), ""]
    except (FlowError, mismatch.MismatchError, KeyError) as error:
        out += ["## Statistical parameters as ngspice applied them", "", f"Not available: {error}", ""]
    try:
        out += ["## Statistical sections of the corner library", "",
                "Every parameter that each section we run varies, from the kit's files and as ngspice drew it "
                "over the samples (read back from the decks).", "",
                table(["cell", "section", "parameter", "kit nominal", "kit sigma", "drawn mean", "drawn sigma",
                       "ratio", "note"], statistics.report_rows(context, cells)), "",
                table(["section", "", "use, or why not run"], statistics.section_rows(context.kit)), ""]
        out += ["## Global set at the design point", "",
                f"Sigma in ps over {global_count} samples of `mos_tt_stat` (run seed {global_seed}) at index 2 of "
                "the sigma axes, fastest and slowest state of each edge, beside the table run's local sigma and "
                "their root-sum-square. Reported only: the Liberty's LVF tables hold the local part.", "",
                table(["cell", "arc", "edge", "role", "state", "delay global", "local", "RSS",
                       "transition global", "local", "RSS"], statistics.sigma_rows(cells)), ""]
    except (FlowError, statistics.StatisticsError, KeyError) as error:
        raise SystemExit(f"report: the statistical sections cannot be written: {error}")

    gates = []
    sigma = optional(BUILD / "report" / "sigma.json")
    if sigma:
        worst = max(sigma["rows"], key=lambda row: abs(row["written_ps"] - row["independent_ps"]) / row["bound_ps"])
        gates.append(["sigma against the independent run", f"worst {abs(worst['written_ps'] - worst['independent_ps']):.3f} ps "
                      f"at {worst['point']} {worst['quantity']}", f"{worst['bound_ps']:.3f} ps",
                      "pass" if not sigma["failures"] else f"{len(sigma['failures'])} failures"])
    unseen = optional(BUILD / "report" / "unseen.json")
    if unseen:
        for kind in ("nominal", "sample mean", "sample sigma"):
            rows = [row for row in unseen["summary"] if row["kind"] == kind]
            if rows:
                worst = max(rows, key=lambda row: row["error_ps"] / row["bound_ps"])
                gates.append([f"unseen points, {kind}", f"worst {worst['error_ps']:.3f} ps at {worst['cell']} "
                              f"{worst['arc']} {worst['point']} {worst['quantity']}", f"{worst['bound_ps']:.3f} ps",
                              "pass" if worst["error_ps"] <= worst["bound_ps"] else "fail"])
    sensitivity = optional(BUILD / "report" / "sensitivity.json")
    if sensitivity:
        for row in sensitivity:
            ratios = [item["ratio"] for item in row["quantities"].values()]
            gates.append([f"sensitivity, {row['cell']} {row['arc']} {row['state']}",
                          f"table over predicted sigma {min(ratios):.2f} to {max(ratios):.2f}",
                          f"within {row['bound']:.0%}", "pass" if row["passed"] else "fail"])
    fits = optional(BUILD / "report" / "kfactor.json")
    if fits:
        worst = max(fits["rows"], key=lambda row: row["ratio"])
        gates.append(["k-factor fits at withheld points", f"{len(fits['rows'])} fits, worst {worst['error_ps']:.3f} ps "
                      f"at {worst['cell']} {worst['arc']} {worst['edge']} {worst['role']} ({worst['slew']:g} ns, "
                      f"{worst['load']:g} pF)", f"{worst['bound_ps']:.3f} ps",
                      "pass" if not fits["failures"] else f"{len(fits['failures'])} failures"])
    paths = [(label, optional(BUILD / folder / "path.json"), case) for label, folder, case in PATHS]
    try:
        from .checks import consistency
        failures, points = consistency.check(BUILD / "lib" / f"{context.library_name()}.lib", BUILD / "reduced")
        gates.insert(0, ["Liberty consistency", f"{points} points, {len(failures)} differ", "exact",
                         "pass" if not failures and points else "fail"])
    except Exception as error:
        gates.insert(0, ["Liberty consistency", f"could not run: {error}", "exact", "fail"])
    gate_index = len(out)

    if sigma:
        comparisons = len(sigma["rows"])
        probability = stats.chance_miss_probability(samples["tables"], samples["independent"],
                                                    configuration["bounds"]["sigma_pct"] / 100)
        observed = sum(1 for row in sigma["rows"] if abs(row["written_ps"] - row["independent_ps"]) > row["bound_ps"])
        out += ["## Chance misses of the sigma gate", "",
                f"A correct {samples['tables']}-sample sigma differs from a correct {samples['independent']}-sample "
                f"one by more than {configuration['bounds']['sigma_pct']} % with a chance of {probability:.4f} "
                f"(F distribution, the {configuration['bounds']['sigma_ps']} ps floor ignored).", "",
                table(["comparisons", "expected chance misses", "observed misses"],
                      [[comparisons, f"{comparisons * probability:.2f}", observed]]), ""]

    for label, path, case in paths:
        if not path:
            continue
        rows = []
        for edge, item in path["edges"].items():
            rows.append([edge, len(item["arcs"]), f"{item['sta_delay_ps']:.2f}", f"{item['mean_ps']:.2f}",
                         f"{item['error_pct']:+.2f}", f"{item['sigma_ps']:.3f}", f"{item['rss_sigma_late_ps']:.3f}",
                         f"{item['ratio_to_rss_late']:.2f}", f"{item['sta_sigma_ps']:.3f}",
                         f"{item['ratio_to_sta_sigma']:.2f}", "pass" if item["pass"] else "fail"])
        out += [f"## Path through the {label}", "",
                f"Path netlist of `{case}`, {path['samples']} samples of `mos_tt_mismatch` "
                f"(run seed {path['run_seed']}). The run draws local mismatch only, so the comparison that ran is "
                f"path sigma against the root-sum-square of the late arc sigmas that OpenSTA reports, and against "
                f"OpenSTA's statistical mode; both are reported, not gated. The mean is gated at "
                f"{path['bound_pct']} %.", "",
                table(["input edge", "stages", "OpenSTA ps", "mean ps", "error %", "sigma ps", "RSS ps", "ratio",
                       "OpenSTA sigma ps", "ratio", "mean"], rows), ""]
        gates.append([f"path mean against OpenSTA, {label}",
                      ", ".join(f"{edge} {item['error_pct']:+.2f} %" for edge, item in path["edges"].items()),
                      f"{path['bound_pct']} %", "pass" if all(i["pass"] for i in path["edges"].values()) else "fail"])
    external = optional(EXTERNAL)
    if external:
        gates.append(external_row(external))
    dcalc = optional(BUILD / "report" / "dcalc.json")
    if dcalc:
        worst = max((abs(item["difference_ps"]) for item in dcalc["worst"].values() if item), default=math.nan)
        gates.append(["report_dcalc against our interpolation, mapped design",
                      f"{dcalc['comparisons']} comparisons, worst {worst:.6f} ps", f"{dcalc['bound_ps']:g} ps",
                      "pass" if not dcalc["failures"] and not dcalc["misses"] else
                      f"{len(dcalc['failures']) + len(dcalc['misses'])} failures"])

    out[gate_index:gate_index] = ["## Gates", "", table(["gate", "figure", "bound", "result"], gates), ""]

    order, left, refinement = [], [], []
    for name in cells:
        figures = read_json(BUILD / "figures" / f"{name}.json", "reduce")
        order += ordering_rows(figures)
        left += [[name, arc, cause] for arc, cause in sorted(figures["left_out"].items())]
        nominal = read_json(BUILD / "nominal" / f"{name}.json", "nominal")
        for arc, axes in sorted(nominal["axes"].items()):
            margin = nominal.get("margins", {}).get(arc, {})
            refinement.append([name, arc, f"{len(axes['slew'])} x {len(axes['load'])}",
                               f"{margin.get('error_ps', math.nan):.2f}", f"{margin.get('ratio', math.nan):.2f}",
                               "axes full" if arc in nominal.get("full", {}) else ""])
    out += ordering_section(order)
    out += ["## Nominal refinement", "",
            "Worst interval midpoint against the bilinear interpolation of the final axes, as a share of the "
            "whole bound (5 % or 2 ps); refinement aims at half of it.", "",
            table(["cell", "arc", "axes", "worst miss ps", "share of bound", ""], refinement), ""]
    lvf_rows = []
    for name in cells:
        lvf = optional(BUILD / "lvf" / f"{name}.json")
        if lvf is None:
            continue
        for arc, axes in sorted(lvf["axes"].items()):
            causes = [item["cause"] for item in lvf["history"] if item["arc"] == arc]
            lvf_rows.append([name, arc, f"{len(axes['slew'])} x {len(axes['load'])}",
                             "; ".join(causes) if causes else "-"])
    out += ["## LVF refinement", "",
            "Each state's 100-sample point a third into an LVF interval against the interpolated sigma tables "
            "(25 % or 0.5 ps). Where it missed, one LVF axis of the arc gained the geometric midpoint of the "
            "interval around the point, the slew axis first and the load axis in the next round; a round "
            "lists the last state that missed.", "",
            table(["cell", "arc", "LVF axes", "misses that added points"], lvf_rows), ""]
    out += ["## Arcs left out", "", table(["cell", "arc", "cause"], left) if left else "None.", ""]

    try:
        out += run_time_section(BUILD / simulate.LEDGER)
    except simulate.SimulationError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    out += histograms.section(BUILD)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(out) + "\n")
    print(f"report: {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
