import math
import re
from pathlib import Path

import numpy as np

from . import decks, grid, shared, simulate
from .runs import REPEAT_TOLERANCE, nominal_point, run_points
from .shared import QUANTITIES

TYPES = ("nmos", "pmos")
KIT_PARAMETERS = ("delvto", "factuo", "dw", "dl")
PARAMETER_FILE = "sg13g2_moslv_mismatch.lib"
FORMULA_FILE = "sg13g2_moslv_mod_mismatch.lib"
DEVICE = re.compile(r"sg13_lv_([np]mos)")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt]?)", re.I)
NOMINAL = {"delvto": 0.0, "factuo": 1.0}         # the nominal model's values; w and l come from the instance
READBACK_TOLERANCE = 1e-5                        # relative, ngspice prints seven digits

# HAND ESTIMATE
# Both numbers come from one DC sweep per device type in mos_tt (w 0.74/1.12 um, l 0.13 um):
# PSP's vth at |Vgs| = 0.6 V, |Vds| = 1.2 V, and the exponent that joins the drain currents
# at |Vgs| = 0.8 V and 1.2 V through (|Vgs| - vth) ** alpha.
ALPHA = 1.8
THRESHOLD = {"nmos": 0.46, "pmos": 0.40}          # V, magnitude


class MismatchError(Exception):
    pass


def spice_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# KIT PARAMETERS

def kit_parameters(kit):
    """One-sigma mismatch values per device type, read from the kit's mismatch parameter file."""
    folder = Path(getattr(kit, "models", kit))
    path = folder / PARAMETER_FILE
    if not path.is_file():
        raise MismatchError(f"{PARAMETER_FILE} is missing from the kit's models folder")
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    values = {}
    for kind in TYPES:
        values[kind] = {}
        for parameter in KIT_PARAMETERS:
            name = f"sg13g2_lv_{kind}_{parameter}_mm"
            found = [line for line in lines if re.search(rf"(?<!\w){name}(?!\w)", line)]
            if not found:
                raise MismatchError(f"{PARAMETER_FILE}: {name} is missing")
            if len(found) > 1:
                raise MismatchError(f"{PARAMETER_FILE}: {name} is set {len(found)} times")
            match = re.fullmatch(rf"\s*\.param\s+{name}\s*=\s*(\S+)\s*", found[0], re.I)
            value = spice_value(match.group(1)) if match else None
            if value is None or not value > 0:
                raise MismatchError(f"{PARAMETER_FILE}: {name} is garbled or not a positive number: "
                                    f"{found[0].strip()!r}")
            values[kind][parameter] = value
    check_formulas(folder / FORMULA_FILE)
    return values


def expected_formulas(kind):
    switch = "(mm_ok!=1?0:1)"
    return {
        ("w", f"w,sg13g2_lv_{kind}_dw_mm,{switch}"),
        ("l", f"l,sg13g2_lv_{kind}_dl_mm,{switch}"),
        ("delvto", f"0,sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12),{switch}"),
        ("factuo", f"1,sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12),{switch}"),
    }


def check_formulas(path):
    """Fails unless every agauss draw of the kit's model file is one of the four forms device_sigmas evaluates."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path.name} is missing from the kit's models folder")
    text = path.read_text()
    draws = re.findall(r"(\w+)\s*=\s*'\s*agauss\s*\(([^']*)\)\s*'", text)
    if len(draws) != len(re.findall(r"agauss", text)):
        raise MismatchError(f"{path.name}: an agauss draw is not of the form name='agauss(...)'")
    known = set().union(*(expected_formulas(kind) for kind in TYPES))
    seen = set()
    for name, arguments in draws:
        formula = (name, re.sub(r"\s+", "", arguments))
        if formula not in known:
            raise MismatchError(f"{path.name}: draw {name}='agauss({arguments.strip()})' is not a formula we evaluate")
        seen.add(formula)
    for kind in TYPES:
        for name, arguments in sorted(expected_formulas(kind) - seen):
            raise MismatchError(f"{path.name}: no draw {name}='agauss({arguments})' for {kind}")


# DEVICES

def instance_lines(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def transistors(netlist):
    found = []
    for line in instance_lines(netlist):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        match = DEVICE.fullmatch(words[5]) if len(words) > 5 and words[0][0] in "Xx" else None
        if not match:
            raise MismatchError(f"netlist line is not a transistor we know: {line.strip()!r}")
        settings = {}
        for word in words[6:]:
            if "=" not in word:
                raise MismatchError(f"{words[0]}: setting {word!r} is not name=value")
            key, text = word.split("=", 1)
            settings[key.lower()] = text
        sizes = {}
        for key, default in (("w", None), ("l", None), ("m", "1")):
            text = settings.get(key, default)
            if text is None:
                raise MismatchError(f"{words[0]}: {key} is missing from the instance line")
            value = spice_value(text)
            if value is None or not value > 0:
                raise MismatchError(f"{words[0]}: {key}={text} is not a positive number")
            sizes[key] = value
        found.append({"path": f"n.xdut.{words[0].lower()}.n{words[5]}", "instance": words[0],
                      "type": match.group(1), "drain": words[1].lower(), "gate": words[2].lower(),
                      "source": words[3].lower(), **sizes})
    if not found:
        raise MismatchError("netlist has no transistor")
    return found


def device_sigmas(netlist, parameters):
    """One-sigma delvto (V), factuo (around 1), w and l (m) of every transistor, by OSDI instance path."""
    result = {}
    for device in transistors(netlist):
        kit = parameters[device["type"]]
        area = device["m"] * device["l"] * device["w"] * 1e12
        result[device["path"]] = {**device, "sigma": {
            "delvto": kit["delvto"] / math.sqrt(area),
            "factuo": kit["factuo"] / math.sqrt(area),
            "w": kit["dw"],
            "l": kit["dl"],
        }}
    return result


# HAND ESTIMATE

def hand_estimate(sigmas, arc, edge, delay_ps, slew_ps, thresholds):
    """Delay sigma in ps of one output edge from the devices the input edge turns on.

    The threshold shift slows the drive current by alpha * dVt / (VDD - Vt) of the delay and moves
    the input ramp's crossing by dVt / VDD of the ramp; both come from the same dVt and add. The
    factuo draw scales the current and so the delay. Devices sharing the related pin are taken to
    share the current, so their draws average.
    """
    if edge not in ("rise", "fall"):
        raise MismatchError(f"{arc.name}: edge {edge!r} is neither rise nor fall")
    rises = (edge == "fall") == (arc.timing_sense == "negative_unate")
    input_edge = "rise" if rises else "fall"
    kind = "nmos" if rises else "pmos"
    pin = arc.related_pin.lower()
    devices = [entry for entry in sigmas.values() if entry["gate"] == pin and entry["type"] == kind]
    if not devices:
        raise MismatchError(f"{arc.name} {edge}: no {kind} has its gate on {arc.related_pin}")
    count = len(devices)
    threshold = math.sqrt(sum(entry["sigma"]["delvto"] ** 2 for entry in devices)) / count
    mobility = math.sqrt(sum(entry["sigma"]["factuo"] ** 2 for entry in devices)) / count

    vdd = thresholds.vdd
    drive = max(delay_ps, 0.0)
    ramp = thresholds.ramp(slew_ps, input_edge)
    shift = threshold * (ALPHA * drive / (vdd - THRESHOLD[kind]) + ramp / vdd)
    return math.hypot(shift, mobility * drive)


# SENSITIVITY

def design_point(context, name):
    """Slew in ns and load in pF at the design index of the sigma axes."""
    slews, loads = context.axes(name)
    return slews[grid.design_index(len(slews))], loads[grid.design_index(len(loads))]


def resolve(context, cell, arc, state):
    cell = context.cell(cell) if isinstance(cell, str) else cell
    if isinstance(arc, str):
        arcs = [item for item in cell.arcs() if item.name == arc]
        if not arcs:
            raise MismatchError(f"{cell.name} has no arc {arc}")
        arc = arcs[0]
    if isinstance(state, str):
        states = [item for item in arc.states if item.label == state]
        if not states:
            raise MismatchError(f"{cell.name} arc {arc.name} has no state {state}")
        state = states[0]
    return cell, arc, state


def point_of(context, cell, arc, state, slew_ns, load_pf):
    """The point with windows from the nominal run's neighbours, else from the load search."""
    evaluations = shared.read_json(shared.BUILD / "maxload" / f"{cell.name}.json", "maximum load")["evaluations"]
    nominal = shared.BUILD / "nominal" / f"{cell.name}.json"
    results = shared.read_json(nominal, "nominal")["results"] if nominal.is_file() else {}
    return nominal_point(context, arc, state, slew_ns, load_pf, results, evaluations)


def perturbation_jobs(cell, netlist, point, sigmas, thresholds, model="nominal"):
    """One deck per device: unperturbed, each parameter at +1 sigma in turn, unperturbed again."""
    from .kit import subcircuit_ports
    transients = decks.transients(point, cell, thresholds)
    template = decks.environment().get_template("sensitivity.sp.j2")
    jobs = []
    for device, entry in sigmas.items():
        runs = [{"tag": f"{point.tag}.base", "parameter": None}]
        for parameter in decks.PARAMETERS:
            nominal = NOMINAL.get(parameter, entry.get(parameter))
            runs.append({"tag": f"{point.tag}.{parameter}", "parameter": parameter,
                         "value": f"{nominal + entry['sigma'][parameter]:.9g}", "nominal": f"{nominal:.9g}"})
        runs.append({"tag": f"{point.tag}.repeat", "parameter": None})
        text = template.render(
            cell=cell.name, device=device, model=decks.MODELS[model],
            temperature=decks.spice_number(thresholds.temperature), netlist=netlist.strip(),
            vdd=decks.spice_number(thresholds.vdd), inputs=cell.inputs, outputs=list(cell.outputs),
            ports=[port.lower() for port in subcircuit_ports(netlist)],
            loads={point.arc.output: decks.spice_number(point.load)},
            transients=transients, runs=runs, parameters=decks.PARAMETERS)
        jobs.append(simulate.Job(text, f"{cell.name} sensitivity {device}"))
    return jobs


def predict(changes):
    """Root-sum-square over devices and parameters of the changes, per quantity."""
    predicted = {}
    for quantity in QUANTITIES:
        squares = [values[quantity] ** 2 for device in changes.values() for values in device.values()]
        if not squares:
            raise MismatchError("no perturbation to predict from")
        predicted[quantity] = math.sqrt(sum(squares))
    return predicted


def read_perturbations(point, sigmas, results, thresholds):
    """Changes in ps per device, parameter and quantity; any failed or drifting run fails the check."""
    reference = None
    changes = {}
    for (device, entry), result in zip(sigmas.items(), results):
        if "error" in result:
            raise MismatchError(f"sensitivity deck of {device} failed: {result['error']}")
        read = result.get("parameters", {}).get(device)
        if not read:
            raise MismatchError(f"sensitivity deck of {device} printed no parameters")
        for parameter in decks.PARAMETERS:
            expected = NOMINAL.get(parameter, entry.get(parameter))
            if parameter not in read or abs(read[parameter] - expected) > READBACK_TOLERANCE * max(abs(expected), 1e-9):
                raise MismatchError(f"{device}: {parameter} reads {read.get(parameter)} before the runs, "
                                    f"not the nominal {expected:g}")
        runs = {}
        for tag in ("base", *decks.PARAMETERS, "repeat"):
            block = decks.joined(result["blocks"], f"{point.tag}.{tag}")
            value = decks.interpret(point, block, thresholds)
            if "failure" in value:
                raise MismatchError(f"{device} {tag}: {value['failure']}")
            if tag in decks.PARAMETERS:
                wanted = NOMINAL.get(tag, entry.get(tag)) + entry["sigma"][tag]
                applied = block.get("applied")
                if not isinstance(applied, float) or abs(applied - wanted) > READBACK_TOLERANCE * abs(wanted):
                    raise MismatchError(f"{device}: {tag} was set to {wanted:g} but reads {applied}")
            runs[tag] = value
        reference = reference or runs["base"]
        for tag in ("base", "repeat"):
            drift = max(abs(runs[tag][key] - reference[key]) for key in QUANTITIES)
            if drift > REPEAT_TOLERANCE:
                raise MismatchError(f"{device}: unperturbed run {tag} moved by {drift * 1e12:.4f} ps "
                                    "from the first deck's")
        changes[device] = {parameter: {key: (runs[parameter][key] - runs["base"][key]) * 1e12
                                       for key in QUANTITIES}
                           for parameter in decks.PARAMETERS}
    return reference, changes


def sensitivity(context, cell, arc, state, slew_ns, load_pf, point=None):
    """First-order sigma in ps of the four quantities at one point, from +1 sigma runs of every device parameter."""
    cell, arc, state = resolve(context, cell, arc, state)
    netlist = context.netlist(cell.name)
    sigmas = device_sigmas(netlist, kit_parameters(context.kit))
    thresholds = context.thresholds
    point = point or point_of(context, cell, arc, state, slew_ns, load_pf)
    jobs = perturbation_jobs(cell, netlist, point, sigmas, thresholds)
    results = simulate.run(jobs, context.simulation, context.workers, context.progress, f"{cell.name} sensitivity")
    nominal, changes = read_perturbations(point, sigmas, results, thresholds)
    return {"point": point.tag, "nominal": {key: nominal[key] * 1e12 for key in QUANTITIES},
            "changes": changes, "predicted": predict(changes)}


# MONTE CARLO

def sample_sigmas(outcome, tag):
    """Sample standard deviation in ps per quantity of one point over the seeds; a failed sample fails."""
    values = {key: [] for key in QUANTITIES}
    for seed, points in outcome.items():
        result = points.get(tag)
        if result is None or "failure" in result:
            cause = result["failure"] if result else "no result"
            raise MismatchError(f"{tag} seed {seed}: {cause}")
        for key in QUANTITIES:
            values[key].append(result[key])
    if len(outcome) < 2:
        raise MismatchError(f"{tag}: {len(outcome)} samples give no sigma")
    return {key: float(np.std(values[key], ddof=1)) * 1e12 for key in QUANTITIES}


def drawn_sigmas(parameters):
    """Sample standard deviation of each device's drawn parameters over the seeds."""
    if len(parameters) < 2:
        raise MismatchError(f"{len(parameters)} samples of parameters give no sigma")
    first = next(iter(parameters.values()))
    result = {}
    for device, names in first.items():
        result[device] = {}
        for name in names:
            values = [draw.get(device, {}).get(name) for draw in parameters.values()]
            if any(value is None for value in values):
                raise MismatchError(f"{device}[{name}] is missing from a sample")
            result[device][name] = float(np.std(values, ddof=1))
    return result


def monte_carlo(context, cell, point, seeds, read_parameters=False):
    """Local-mismatch sigma in ps per quantity at one point, and the drawn parameters per seed."""
    outcome, parameters = run_points(context, cell, [point], "mismatch check", model="mismatch", seeds=seeds,
                                     read_parameters=read_parameters)
    return sample_sigmas(outcome, point.tag), parameters


def compare(predicted, measured, bound):
    """Passes a quantity when the measured sigma lies within the bound's share of the prediction."""
    if set(predicted) != set(measured):
        missing = sorted(set(predicted) ^ set(measured))
        raise MismatchError(f"prediction and measurement differ in quantities: {missing}")
    quantities = {}
    for key in sorted(predicted):
        expected, found = predicted[key], measured[key]
        if not (math.isfinite(expected) and expected > 0):
            raise MismatchError(f"{key}: predicted sigma {expected} is not a positive number")
        if not (math.isfinite(found) and found >= 0):
            raise MismatchError(f"{key}: measured sigma {found} is not a number of at least zero")
        ratio = found / expected
        quantities[key] = {"predicted": expected, "measured": found, "ratio": ratio,
                           "passed": abs(found - expected) <= bound * expected}
    return {"passed": all(item["passed"] for item in quantities.values()), "bound": bound,
            "quantities": quantities}
