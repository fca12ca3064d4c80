import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from vaspread import kit, opensta
from vaspread.spec import ROOT

TCL = ROOT / "sta" / "path.tcl"
EDGES = ("rise", "fall")
SYMBOLS = {"^": "rise", "v": "fall"}
POWER, GROUND = "VDD", "VSS"
SHORT_OHMS = 1.0                     # replaces OpenSTA's 0.1 mOhm for nets without parasitics
VOLTS_TOLERANCE = 1e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PathError(Exception):
    pass


# CASE FILES

@dataclass
class Constraints:
    start: str
    transition: float                # Liberty time units
    end: str
    load: float                      # pF
    case: dict                       # port -> 0 or 1


SDC_LINE = re.compile(rf"^(set_input_transition|set_load|set_case_analysis)\s+({NUMBER})"
                      r"\s+\[get_ports\s+(\w+)\]$")


def read_constraints(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"constraints {path} are missing")
    found = {"set_input_transition": [], "set_load": []}
    case = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SDC_LINE.match(line)
        if not match:
            raise PathError(f"{path.name} line {line_number} is not understood: {line!r}")
        command, value, port = match.groups()
        if command == "set_case_analysis":
            if value not in ("0", "1"):
                raise PathError(f"{path.name} line {line_number}: case value must be 0 or 1")
            if port in case:
                raise PathError(f"{path.name} line {line_number}: {port} is fixed twice")
            case[port] = int(value)
        else:
            found[command].append((port, float(value)))
    for command, entries in found.items():
        if len(entries) != 1:
            raise PathError(f"{path.name} must hold one {command}, found {len(entries)}")
    (start, transition), = found["set_input_transition"]
    (end, load), = found["set_load"]
    if start in case or end in case:
        raise PathError(f"{path.name} fixes a path port with set_case_analysis")
    return Constraints(start, transition, end, load, case)


def read_netlist(path):
    """Top module name and the cells the netlist instantiates."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"netlist {path} is missing")
    text = path.read_text()
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(modules) != 1:
        raise PathError(f"{path.name} must hold one module, found {len(modules)}")
    cells = sorted(set(re.findall(r"^\s*(\w+)\s+\w+\s*\(\s*\.", text, re.M)))
    if not cells:
        raise PathError(f"{path.name} instantiates no cell")
    return modules[0], cells


# CELL SUBCIRCUITS FOR OPENSTA

def annotate_subcircuits(text):
    """Follows each instance statement with a comment ending in its subcircuit's own name.

    write_path_spice takes the last word of the line after an instance statement as the name
    of a subcircuit it calls; the kit's lines end in m=1, which it then reports as missing.
    """
    lines = []
    cell = None
    open_instance = False
    for line in text.splitlines():
        words = line.split()
        if open_instance and not line.startswith("+"):
            lines.append(f"* {cell}")
            open_instance = False
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "xX":
            if cell is None:
                raise PathError(f"instance outside a subcircuit: {line!r}")
            open_instance = True
        lines.append(line)
    if open_instance or cell is not None:
        raise PathError(f"subcircuit {cell} has no .ends")
    return "\n".join(lines) + "\n"


def write_subcircuits(netlists, cells, target):
    parts = []
    for cell in cells:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise PathError(f"netlist {path} is missing")
        parts.append(annotate_subcircuits(kit.subcircuit(path, cell)))
    Path(target).write_text("\n".join(parts))


# OPENSTA

@dataclass
class Arc:
    instance: str
    from_pin: str
    to_pin: str
    when: str
    input_edge: str = ""
    output_edge: str = ""
    delay: float = 0.0               # s
    sigma_early: float = 0.0         # s
    sigma_late: float = 0.0          # s
    reports: dict = field(default_factory=dict)


@dataclass
class Timing:
    delay: dict                      # edge -> s
    sigma: dict                      # edge -> s
    arcs: dict                       # edge -> [Arc]
    side: dict                       # instance pin -> net


def run_sta(liberty, netlist, top, sdc, subckts, constraints, folder):
    folder = Path(folder)
    spice_dir = folder / "sta"
    spice_dir.mkdir(parents=True, exist_ok=True)
    models = folder / "models.sp"
    models.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    result = folder / "sta.txt"
    settings = {"LIBERTY": Path(liberty), "NETLIST": Path(netlist), "TOP": top, "SDC": Path(sdc),
                "SUBCKTS": Path(subckts), "MODELS": models, "SPICE_DIR": spice_dir,
                "START": constraints.start, "END": constraints.end, "RESULT": result}
    text, _ = opensta.run(TCL, "VASPREAD_PATH_", settings, folder / "sta.log", result, PathError)
    return parse_timing(text)


def time_scale(value):
    """OpenSTA prints its unit as a float; snap it to the power of ten it stands for."""
    value = float(value)
    if value <= 0:
        raise PathError(f"OpenSTA time unit {value} is not positive")
    return 10.0 ** round(math.log10(value))


def parse_timing(text):
    delay, sigma, arcs, side = {}, {}, {edge: [] for edge in EDGES}, {}
    scale = None
    report = None
    arc = None
    for line in text.splitlines():
        if report is not None:
            if line == "dcalc end":
                arc.reports[report[0]] = "\n".join(report[1])
                report = None
            else:
                report[1].append(line)
            continue
        words = line.split()
        if not words:
            continue
        if words[0] == "time_unit" and len(words) == 2:
            scale = time_scale(words[1])
        elif words[0] in ("delay", "sigma") and len(words) == 3 and words[1] in EDGES:
            target = delay if words[0] == "delay" else sigma
            if words[1] in target:
                raise PathError(f"OpenSTA result gives {words[0]} {words[1]} twice")
            target[words[1]] = number(words[2], f"OpenSTA {words[0]} {words[1]}")
        elif words[0] == "stage" and len(words) == 6 and words[1] in EDGES:
            arc = Arc(words[2], words[3], words[4], "" if words[5] == "-" else words[5])
            arcs[words[1]].append(arc)
        elif words[0] == "dcalc" and len(words) == 3 and words[1] in ("max", "min") \
                and words[2] == "begin" and arc is not None:
            report = (words[1], [])
        elif words[0] == "side" and len(words) == 3:
            side[words[1]] = words[2]
        else:
            raise PathError(f"OpenSTA result line is not understood: {line!r}")
    if report is not None:
        raise PathError("OpenSTA result ends inside a delay report")
    if scale is None:
        raise PathError("OpenSTA result has no time unit")
    for edge in EDGES:
        if edge not in delay or edge not in sigma:
            raise PathError(f"OpenSTA result has no delay or sigma for a {edge} input")
        if not arcs[edge]:
            raise PathError(f"OpenSTA result has no stages for a {edge} input")
        incoming = edge
        for arc in arcs[edge]:
            for kind in ("max", "min"):
                if kind not in arc.reports:
                    raise PathError(f"{arc.instance} {arc.from_pin}: no {kind} delay report")
            arc.input_edge = incoming
            late = read_dcalc(arc.reports["max"], arc.from_pin, incoming)
            early = read_dcalc(arc.reports["min"], arc.from_pin, incoming)
            if early["output_edge"] != late["output_edge"]:
                raise PathError(f"{arc.instance} {arc.from_pin}: min and max reports disagree on the output edge")
            arc.output_edge = late["output_edge"]
            arc.delay = late["delay"] * scale
            arc.sigma_late = late["sigma_late"] * scale
            arc.sigma_early = early["sigma_early"] * scale
            incoming = arc.output_edge
    if not side:
        raise PathError("OpenSTA result names no side input")
    return Timing(delay, sigma, arcs, side)


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise PathError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise PathError(f"{what} is not finite")
    return value


DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
DCALC_VALUES = {"delay": "Delay", "sigma_early": "Delay sigma(early)", "sigma_late": "Delay sigma(late)"}


def read_dcalc(text, from_pin, input_edge):
    """Delay and sigmas of one arc from report_dcalc, for the given input edge."""
    sections = []
    for line in text.splitlines():
        match = DCALC_ARC.match(line.strip())
        if match:
            sections.append([match.groups(), []])
        elif sections:
            sections[-1][1].append(line.strip())
    chosen = [section for section in sections
              if section[0][0] == from_pin and SYMBOLS[section[0][1]] == input_edge]
    if len(chosen) != 1:
        raise PathError(f"delay report of {from_pin} has {len(chosen)} arcs for a {input_edge} input")
    (pin, _, output_pin, output_symbol), lines = chosen[0]
    found = {"output_edge": SYMBOLS[output_symbol]}
    for key, label in DCALC_VALUES.items():
        values = [line.split("=", 1)[1].strip() for line in lines
                  if line.split("=", 1)[0].strip() == label and "=" in line]
        if len(values) != 1:
            raise PathError(f"delay report of {pin} -> {output_pin} has {len(values)} '{label}' lines")
        found[key] = number(values[0], f"{label} of {pin} -> {output_pin}")
    return found


# EMITTED DECKS

@dataclass
class Emitted:
    path: Path
    start: str
    start_edge: str
    end: str
    end_edge: str
    ramp: float                      # s, full swing
    instances: list
    subckts: list                    # lines of the stage subcircuits
    gates: list                      # (instance, from pin, to pin)
    sources: dict                    # node -> V


def read_emitted(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"OpenSTA wrote no deck {path.name}")
    lines = path.read_text().splitlines()
    title = re.fullmatch(r"\* Path from (\S+) ([\^v]) to (\S+) ([\^v])", lines[0] if lines else "")
    if not title:
        raise PathError(f"{path.name} has no path title")
    start, start_symbol, end, end_symbol = title.groups()

    def section(name):
        marker = f"* {name}"
        if lines.count(marker) != 1:
            raise PathError(f"{path.name} has no section {name}")
        return lines.index(marker) + 2

    source, instances, subckts = section("Input source"), section("Stage instances"), section("Stage subckts")
    if ".end" not in lines[subckts:]:
        raise PathError(f"{path.name} has no .end")
    finish = subckts + lines[subckts:].index(".end")

    points = []
    opened = False
    for line in lines[source:instances - 3]:
        if re.fullmatch(rf"v\w+ {re.escape(start)} 0 pwl\(", line):
            opened = True
        elif opened and line == "+)":
            break
        elif opened:
            pair = line.lstrip("+").split()
            if len(pair) != 2:
                raise PathError(f"{path.name}: input source line {line!r} does not parse")
            points.append((number(pair[0], "source time"), number(pair[1], "source voltage")))
    if len(points) < 2:
        raise PathError(f"{path.name} has no input ramp")
    ramp = points[1][0] - points[0][0]
    if ramp <= 0:
        raise PathError(f"{path.name}: input ramp is not positive")

    body = [line for line in lines[subckts:finish] if line.strip()]
    gates, sources = [], {}
    for line in body:
        gate = re.fullmatch(r"\* Gate (\S+) (\S+) -> (\S+)", line)
        if gate:
            gates.append(gate.groups())
        voltage = re.fullmatch(rf"v\d+ (\S+) 0 ({NUMBER})", line)
        if voltage:
            if voltage.group(1) in sources:
                raise PathError(f"{path.name} drives {voltage.group(1)} twice")
            sources[voltage.group(1)] = float(voltage.group(2))
    return Emitted(path, start, SYMBOLS[start_symbol], end, SYMBOLS[end_symbol], ramp,
                   [line for line in lines[instances:subckts - 3] if line.strip()], body, gates, sources)


def check_side_sources(deck, side, case, supply, stages=None):
    """The deck's side-input sources must hold the state that case analysis gave STA; inputs of cells
    that only load a path net (not in stages) may be tied to a rail, as write_path_spice ties them."""
    problems = []
    for pin, net in sorted(side.items()):
        if net not in case:
            problems.append(f"side input {pin} (net {net}) has no set_case_analysis")
        elif pin not in deck.sources:
            problems.append(f"no source on side input {pin}")
        elif abs(deck.sources[pin] - case[net] * supply) > VOLTS_TOLERANCE:
            problems.append(f"{pin} is driven at {deck.sources[pin]:g} V, case analysis holds {net} at {case[net]}")
    for node, volts in sorted(deck.sources.items()):
        pin = node.rsplit("/", 1)[-1]
        if node in side:
            continue
        if pin == POWER and abs(volts - supply) <= VOLTS_TOLERANCE:
            continue
        if pin == GROUND and abs(volts) <= VOLTS_TOLERANCE:
            continue
        on_rail = abs(volts) <= VOLTS_TOLERANCE or abs(volts - supply) <= VOLTS_TOLERANCE
        if stages is not None and "/" in node and node.rsplit("/", 1)[0] not in stages and on_rail:
            continue
        problems.append(f"source on {node} at {volts:g} V is neither a side input nor a supply")
    if problems:
        raise PathError(f"{deck.path.name}: " + "; ".join(problems))


def path_text(deck):
    """Stage instances and subcircuits of the emitted deck, with its net shorts raised to 1 ohm.

    OpenSTA joins the pins of a net without parasitics by 0.1 mOhm. With those, ngspice
    stopped with 'timestep too small' on about one sample in six; with 1 ohm the path delay
    of a sample we compared moved by 0.02 ps.
    """
    lines = list(deck.instances)
    shorted = False
    for line in deck.subckts:
        if line == "* Net has no parasitics.":
            shorted = True
        elif shorted and re.fullmatch(r"R\d+ \S+ \S+ 1\.000e-04", line):
            line = line.rsplit(" ", 1)[0] + f" {SHORT_OHMS:g}"
        elif not line.startswith("R"):
            shorted = False
        lines.append(line)
    return "\n".join(lines) + "\n"
