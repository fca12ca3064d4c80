import math
import re
from pathlib import Path

import numpy as np

from . import decks, mismatch, shared, simulate
from .shared import QUANTITIES

CORNERS = "cornerMOSlv.lib"
STATISTICAL = "sg13g2_moslv_stat.lib"
MODEL_FILE = "sg13g2_moslv_parm.lib"
TYPES = ("nmos", "pmos")
GLOBAL = "mos_tt_stat"
LOCAL = "mos_tt_mismatch"
USES = {
    "mos_tt": "nominal runs: tables, capacitance, maximum load, k-factor grid",
    LOCAL: "local mismatch: LVF tables, independent sigma, path and step runs",
    GLOBAL: "global set at the design point of every arc",
}
CORNER = re.compile(r"mos_(ss|ff|sf|fs)(_mismatch)?", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READBACK_TOLERANCE = 1e-5                        # relative, ngspice prints model parameters with seven digits
UNDRAWN = ("the kit line has no comma before num_sigmas; ngspice 45 reads it without a message and keeps "
           "the nominal in every sample")


class StatisticsError(Exception):
    pass


def read(kit, name):
    path = Path(getattr(kit, "models", kit)) / name
    if not path.is_file():
        raise StatisticsError(f"{name} is missing from the kit's models folder")
    return path.read_text()


# SECTIONS

def library_sections(text):
    """Lines of every .LIB section of the corner library, by section name."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            if current is not None:
                raise StatisticsError(f"{CORNERS} line {number}: section {words[1]} opens inside {current}")
            if words[1] in found:
                raise StatisticsError(f"{CORNERS} line {number}: section {words[1]} appears twice")
            current = words[1]
            found[current] = []
        elif keyword == ".endl":
            if current is None or (len(words) > 1 and words[1] != current):
                raise StatisticsError(f"{CORNERS} line {number}: {line.strip()!r} closes no open section")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise StatisticsError(f"{CORNERS}: section {current} is never closed")
    return found


def sections(kit):
    """Every section of the corner library with what we run it for, or why we do not run it."""
    found = library_sections(read(kit, CORNERS))
    missing = [name for name in USES if name not in found]
    if missing:
        raise StatisticsError(f"{CORNERS} has no section {', '.join(missing)}")
    rows = []
    for name, lines in found.items():
        includes = [line.split()[1] for line in lines if line.split()[0].lower() == ".include"]
        row = {"section": name, "run": name in USES, "includes": includes}
        if name in USES:
            row["use"] = USES[name]
        else:
            match = CORNER.fullmatch(name)
            row["reason"] = (f"corner {match.group(1)}: the remaining corners are not characterised yet" if match
                             else "not a section of the flow")
        rows.append(row)
    return rows


# PARAMETERS

def global_parameters(kit):
    """Every parameter that mos_tt_stat draws: its nominal from the section's *_norm value and its sigma from
    the statistical file, where ngspice's gauss(nominal, relative sigma, num_sigmas) takes the sigma relative."""
    lines = library_sections(read(kit, CORNERS)).get(GLOBAL)
    if lines is None:
        raise StatisticsError(f"{CORNERS} has no section {GLOBAL}")
    norms = {}
    for line in lines:
        if "_norm" not in line:
            continue
        match = re.fullmatch(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_norm\s*=\s*(\S+)\s*", line, re.I)
        value = mismatch.spice_value(match.group(3)) if match else None
        if value is None:
            raise StatisticsError(f"{CORNERS} section {GLOBAL}: line is garbled: {line.strip()!r}")
        norms[(match.group(1), match.group(2))] = value
    if not any(line.split()[:2] == [".include", STATISTICAL] for line in lines):
        raise StatisticsError(f"{CORNERS} section {GLOBAL} does not include {STATISTICAL}")

    draws, assigned, num_sigmas = {}, set(), []
    for number, line in enumerate(read(kit, STATISTICAL).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        setting = re.fullmatch(rf"\.param\s+num_sigmas\s*=\s*({NUMBER})", text, re.I)
        draw = re.fullmatch(rf"\.param\s+mc_sg13g2_lv_(nmos|pmos)_(\w+)\s*=\s*'gauss\(\s*sg13g2_lv_(\w+?)_norm\s*,"
                            rf"\s*({NUMBER})\s*(,?)\s*num_sigmas\s*\)'", text, re.I)
        assignment = re.fullmatch(r"\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)\s*=\s*mc_sg13g2_lv_(\w+)", text, re.I)
        if setting:
            num_sigmas.append(float(setting.group(1)))
        elif draw and draw.group(3) == f"{draw.group(1)}_{draw.group(2)}":
            key = (draw.group(1), draw.group(2))
            if key in draws:
                raise StatisticsError(f"{STATISTICAL} line {number}: mc_sg13g2_lv_{key[0]}_{key[1]} is drawn twice")
            draws[key] = (float(draw.group(4)), draw.group(5) == ",")
        elif assignment and assignment.group(3) == f"{assignment.group(1)}_{assignment.group(2)}":
            assigned.add((assignment.group(1), assignment.group(2)))
        else:
            raise StatisticsError(f"{STATISTICAL} line {number} is garbled: {text!r}")
    if len(num_sigmas) != 1 or not num_sigmas[0] > 0:
        raise StatisticsError(f"{STATISTICAL}: num_sigmas is set {len(num_sigmas)} times or not positive")
    for kind, name in sorted(set(draws) | set(norms) | assigned):
        for where, present in ((f"{CORNERS} section {GLOBAL} has no _norm value", norms),
                               (f"{STATISTICAL} has no gauss draw", draws),
                               (f"{STATISTICAL} never sets the model's parameter from the draw", assigned)):
            if (kind, name) not in present:
                raise StatisticsError(f"sg13g2_lv_{kind}_{name}: {where}")

    result = {}
    for (kind, name), (relative, comma) in draws.items():
        nominal = norms[(kind, name)]
        result[f"{kind}_{name}"] = {
            "type": kind, "name": name, "parameter": f"sg13g2_lv_{kind}_{name}", "nominal": nominal,
            "relative": relative, "num_sigmas": num_sigmas[0], "sigma": abs(nominal) * relative / num_sigmas[0],
            "drawn": comma, "note": "" if comma else UNDRAWN}
    return result


def model_coefficients(kit):
    """The factor by which each PSP model parameter scales its kit parameter, per device type."""
    text = read(kit, MODEL_FILE)
    result = {}
    for kind in TYPES:
        match = re.search(rf"^\.model\s+sg13g2_lv_{kind}_psp\s.*?(?=^\.model|\Z)", text, re.M | re.S | re.I)
        if not match:
            raise StatisticsError(f"{MODEL_FILE} has no model sg13g2_lv_{kind}_psp")
        for parameter, factor, name in re.findall(rf"(\w+)\s*=\s*'\s*({NUMBER})\s*\*\s*sg13g2_lv_{kind}_(\w+)\s*'",
                                                  match.group(0)):
            if parameter.lower() != name.lower():
                raise StatisticsError(f"{MODEL_FILE}: {kind} model parameter {parameter} scales {name}")
            result[f"{kind}_{name}"] = float(factor)
    return result


def section_parameters(kit):
    """Every parameter each statistical section that we run varies, with its kit nominal and sigma."""
    local = mismatch.kit_parameters(kit)
    units = {"delvto": "V um", "factuo": "um", "dw": "m", "dl": "m"}
    return {
        LOCAL: [{"parameter": f"sg13g2_lv_{kind}_{name}_mm", "nominal": 1.0 if name == "factuo" else 0.0,
                 "sigma": value, "unit": units[name]}
                for kind, values in local.items() for name, value in values.items()],
        GLOBAL: [{"parameter": entry["parameter"], "nominal": entry["nominal"], "sigma": entry["sigma"], "unit": "",
                  "note": entry["note"]} for entry in global_parameters(kit).values()],
    }


# READ BACK

def applied(result, parameters, coefficients, models):
    """The drawn value of every global parameter in one deck, once every transistor's model is seen to carry it."""
    block = result.get("blocks", {}).get("globals")
    if block is None:
        raise StatisticsError("the deck printed no global parameters")
    draw = {}
    for key in parameters:
        value = block.get(key)
        if not isinstance(value, float):
            raise StatisticsError(f"{key}: {value['failure'] if isinstance(value, dict) else 'not printed'}")
        draw[key] = value
    for model in models:
        kind = "nmos" if "_nmos_" in model else "pmos"
        read_back = result.get("parameters", {}).get(model)
        if not read_back:
            raise StatisticsError(f"model {model} printed no parameters")
        for key, entry in parameters.items():
            if entry["type"] != kind:
                continue
            if key not in coefficients:
                raise StatisticsError(f"{MODEL_FILE}: no model parameter scales {entry['parameter']}")
            expected, found = coefficients[key] * draw[key], read_back.get(entry["name"])
            if found is None or abs(found - expected) > READBACK_TOLERANCE * abs(expected):
                raise StatisticsError(f"model {model}: {entry['name']} reads {found}, not {expected:.7g} "
                                      f"from the drawn {entry['parameter']} = {draw[key]:.9g}")
    return draw


# HAND ESTIMATE

def perturbation_jobs(cell, netlist, point, parameters, thresholds):
    """The point at the nominal model, then once with each global parameter at its nominal plus one sigma."""
    statistical = [(entry["type"], entry["name"]) for entry in parameters.values()]
    runs = [(None, ())] + [(key, [(entry["parameter"], entry["nominal"] + entry["sigma"])])
                           for key, entry in parameters.items()]
    return [(key, simulate.Job(decks.render(cell, netlist, [point], thresholds, f"global sensitivity {key or 'base'}",
                                            statistical=statistical, alterations=alterations),
                               f"{cell.name} global sensitivity {key or 'base'}"))
            for key, alterations in runs]


def read_perturbations(point, parameters, coefficients, models, keys, results, thresholds):
    """Changes in ps per parameter and quantity; a failed run or a parameter not as set fails the estimate."""
    values = {}
    for key, result in zip(keys, results):
        name = key or "base"
        if "error" in result:
            raise StatisticsError(f"sensitivity deck {name} failed: {result['error']}")
        draw = applied(result, parameters, coefficients, models)
        for other, entry in parameters.items():
            wanted = entry["nominal"] + (entry["sigma"] if other == key else 0.0)
            if abs(draw[other] - wanted) > READBACK_TOLERANCE * max(abs(wanted), entry["sigma"]):
                raise StatisticsError(f"sensitivity deck {name}: {entry['parameter']} reads {draw[other]}, "
                                      f"not {wanted:.9g}")
        value = decks.interpret(point, decks.joined(result["blocks"], point.tag), thresholds)
        if "failure" in value:
            raise StatisticsError(f"sensitivity deck {name}: {value['failure']}")
        values[key] = value
    base = values[None]
    return base, {key: {quantity: (value[quantity] - base[quantity]) * 1e12 for quantity in QUANTITIES}
                  for key, value in values.items() if key is not None}


def sensitivity(context, cell, point):
    """First-order global sigma in ps of the four quantities at one point: the root-sum-square of the changes
    that each drawn parameter makes at its nominal plus one sigma. Parameters that ngspice does not draw are
    run as well and listed apart."""
    parameters = global_parameters(context.kit)
    netlist = context.netlist(cell.name)
    pairs = perturbation_jobs(cell, netlist, point, parameters, context.thresholds)
    results = simulate.run([job for _, job in pairs], context.simulation, context.workers, context.progress,
                           f"{cell.name} global sensitivity")
    base, changes = read_perturbations(point, parameters, model_coefficients(context.kit), decks.models(netlist),
                                       [key for key, _ in pairs], results, context.thresholds)
    drawn = [key for key in changes if parameters[key]["drawn"]]
    return {"point": point.tag, "nominal": {key: base[key] * 1e12 for key in QUANTITIES}, "changes": changes,
            "predicted": {quantity: math.sqrt(sum(changes[key][quantity] ** 2 for key in drawn))
                          for quantity in QUANTITIES},
            "undrawn": {key: changes[key] for key in changes if key not in drawn}}


# DRAWN PARAMETERS

def drawn_statistics(parameters, draws):
    """Kit nominal and sigma beside the mean and sigma drawn over the samples, per global parameter."""
    if len(draws) < 2:
        raise StatisticsError(f"{len(draws)} samples of global parameters give no sigma")
    rows = []
    for key, entry in parameters.items():
        values = [draw.get(key) for draw in draws.values()]
        if any(value is None for value in values):
            raise StatisticsError(f"{entry['parameter']} is missing from a sample")
        sigma = float(np.std(values, ddof=1))
        rows.append({"section": GLOBAL, "parameter": entry["parameter"], "nominal": entry["nominal"],
                     "sigma": entry["sigma"], "drawn_mean": float(np.mean(values)), "drawn_sigma": sigma,
                     "ratio": sigma / entry["sigma"] if entry["sigma"] else math.nan, "note": entry["note"]})
    return rows


def local_statistics(kit, netlist, draws):
    """Each transistor's nominal and formula sigma beside the mean and sigma drawn over the table run."""
    expected = mismatch.device_sigmas(netlist, mismatch.kit_parameters(kit))
    drawn = mismatch.drawn_sigmas(draws)
    rows = []
    for device, values in drawn.items():
        for parameter, sigma in values.items():
            entry = expected[device]
            samples = [draw[device][parameter] for draw in draws.values()]
            rows.append({"section": LOCAL, "parameter": f"{entry['instance']} {parameter}",
                         "nominal": mismatch.NOMINAL.get(parameter, entry.get(parameter)),
                         "sigma": entry["sigma"][parameter], "drawn_mean": float(np.mean(samples)),
                         "drawn_sigma": sigma, "ratio": sigma / entry["sigma"][parameter], "note": ""})
    return rows


def report_rows(context, cells):
    """Rows for the report: cell, section, parameter, kit nominal and sigma, drawn mean and sigma, ratio, note."""
    rows = []
    for name in cells:
        tables = shared.read_json(shared.BUILD / "samples" / f"{name}.tables.json", "sample")
        found = shared.read_json(shared.BUILD / "globalset" / f"{name}.json", "globalset")
        for row in local_statistics(context.kit, context.netlist(name), tables["parameters"]) + found["drawn"]:
            scale, unit = 1, ""
            if row["parameter"].endswith(" delvto"):
                scale, unit = 1e3, " mV"
            elif row["parameter"].endswith((" w", " l")):
                scale, unit = 1e9, " nm"
            rows.append([name, row["section"], row["parameter"], f"{row['nominal'] * scale:.5g}{unit}",
                         f"{row['sigma'] * scale:.4g}{unit}", f"{row['drawn_mean'] * scale:.5g}{unit}",
                         f"{row['drawn_sigma'] * scale:.4g}{unit}", f"{row['ratio']:.2f}", row["note"]])
    return rows


def section_rows(kit):
    """Rows for the report: every section of the corner library, run or not, and why."""
    return [[row["section"], "run" if row["run"] else "not run", row.get("use") or row["reason"]]
            for row in sections(kit)]


def sigma_rows(cells):
    """Rows for the report: global, local and root-sum-square sigma in ps of delay and transition at the
    design point, per cell, arc, edge, role and state."""
    rows = []
    for name in cells:
        found = shared.read_json(shared.BUILD / "globalset" / f"{name}.json", "globalset")
        for entry in found["entries"]:
            head = [name, entry["arc"], entry["edge"], entry["role"], entry["state"]]
            if "failure" in entry:
                rows.append(head + [f"failed: {entry['failure']}"] + [""] * 5)
                continue
            for figure in ("delay", "transition"):
                item = entry[figure]
                head += [f"{item['global_ps']:.2f}",
                         f"{item['local_ps']:.2f}" if "local_ps" in item else f"failed: {item['local_failure']}",
                         f"{item['rss_ps']:.2f}" if "rss_ps" in item else "-"]
            rows.append(head)
    return rows
