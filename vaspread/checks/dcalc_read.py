import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

EDGES = {"^": "rise", "v": "fall"}
# OpenSTA names a three-state output's edges 0Z, 1Z, Z1 and Z0. Liberty's three-state rise is Z to 1
# and 0 to Z, its fall Z to 0 and 1 to Z, so each edge reads the table of that side.
THREE_STATE_EDGES = {"0Z": "0z", "1Z": "1z", "Z1": "z1", "Z0": "z0"}
TABLE_EDGES = {"rise": "rise", "fall": "fall", "0z": "rise", "z1": "rise", "1z": "fall", "z0": "fall"}
ROLES = {"combinational": "combinational", "tristate enable": "three_state_enable",
         "tristate disable": "three_state_disable"}
MODES = ("normal", "scalar")
KINDS = ("nominal", "early", "late")

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
UNITS = {"time": ("s",), "capacitance": ("F",), "resistance": ("ohm",), "voltage": ("v", "V"),
         "current": ("A",), "power": ("W",), "distance": ("m",)}

# label -> quantity, the Liberty table of an output edge, and the report that carries it.
# OpenSTA 3.1.0 prints the report's own sigma table under both sigma labels: the late one
# in a max report and the early one in a min report. The other label is parsed, not compared.
LABELS = {
    "Delay": ("delay", "nominal", "cell_{edge}", None),
    "Slew": ("transition", "nominal", "{edge}_transition", None),
    "Delay sigma(early)": ("delay sigma early", "early", "cell_{edge}", "min"),
    "Delay sigma(late)": ("delay sigma late", "late", "cell_{edge}", "max"),
    "Slew sigma(early)": ("transition sigma early", "early", "{edge}_transition", "min"),
    "Slew sigma(late)": ("transition sigma late", "late", "{edge}_transition", "max"),
}
SEQUENCES = {"scalar": ["Delay", "Slew"],
             "normal": ["Delay", "Delay sigma(early)", "Delay sigma(late)",
                        "Slew", "Slew sigma(early)", "Slew sigma(late)"]}
QUANTITIES = [LABELS[label][0] for label in SEQUENCES["normal"]]


class DcalcError(Exception):
    pass


# UNITS

def unit_scale(quantity, text):
    """Scale of a unit such as 1ns or pF; a unit we do not know fails."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)?([A-Za-z]+)", text)
    if quantity not in UNITS or not match:
        raise DcalcError(f"unknown unit {text!r} for {quantity}")
    number, name = match.groups()
    for suffix in UNITS[quantity]:
        if name.endswith(suffix) and name[:-len(suffix)] in PREFIXES:
            return float(number or 1) * PREFIXES[name[:-len(suffix)]]
    raise DcalcError(f"unknown unit {text!r} for {quantity}")


def library_name(path):
    match = re.search(r"^\s*library\s*\(\s*([^\s)]+)\s*\)", Path(path).read_text(), re.M)
    if not match:
        raise DcalcError(f"Liberty {path} has no library name")
    return match.group(1)


def liberty_units(path):
    text = Path(path).read_text()
    time = re.search(r'^\s*time_unit\s*:\s*"?(\w+)"?\s*;', text, re.M)
    capacitance = re.search(r"^\s*capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text, re.M)
    if not time or not capacitance:
        raise DcalcError(f"Liberty {path} has no time_unit or capacitive_load_unit")
    number, name = capacitance.groups()
    if name.lower() not in ("ff", "pf", "nf"):
        raise DcalcError(f"unknown capacitive_load_unit {name!r} in Liberty {path}")
    return {"time": unit_scale("time", time.group(1)),
            "capacitance": float(number) * PREFIXES[name[0].lower()]}


# RESULT

@dataclass
class Table:
    label: str
    slew: float                      # s
    load: float                      # F
    index_1: list                    # s, the axis values on either side of the slew
    index_2: list                    # F
    values: list                     # s, 2 x 2
    value: float                     # s


@dataclass
class Arc:
    from_pin: str
    input_edge: str
    to_pin: str
    output_edge: str                 # rise, fall, or one of 0z, 1z, z1 and z0 of a three-state arc
    tables: dict = field(default_factory=dict)
    annotated: float = None          # s, the delay read_sdf set, if any

    @property
    def table_edge(self):
        return TABLE_EDGES[self.output_edge]


@dataclass
class Block:
    sense: str
    role: str
    cond: str
    arcs: list = field(default_factory=list)
    library: str = ""
    annotated: bool = False


@dataclass
class Report:
    mode: str
    case: str
    min_max: str
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    blocks: list = field(default_factory=list)


@dataclass
class Result:
    digits: int
    units: dict
    cases: list
    reports: list


class Reader:
    def __init__(self, text):
        self.lines = text.splitlines()
        self.position = 0
        self.digits = None
        self.units = {}

    def fail(self, what):
        line = self.lines[self.position - 1] if 0 < self.position <= len(self.lines) else ""
        raise DcalcError(f"OpenSTA result line {self.position}: {what}: {line!r}")

    def next(self, what, skip_blank=False):
        while True:
            if self.position >= len(self.lines):
                raise DcalcError(f"OpenSTA result ends where {what} was expected")
            line = self.lines[self.position]
            self.position += 1
            if line.strip() or not skip_blank:
                return line

    def peek(self, skip_blank=False):
        """The next line, or None at the end."""
        position = self.position
        while position < len(self.lines):
            line = self.lines[position]
            if line.strip() or not skip_blank:
                return line
            position += 1
        return None

    def coming(self):
        return (self.peek(skip_blank=True) or "").strip()

    def expect(self, pattern, what, skip_blank=True):
        line = self.next(what, skip_blank)
        match = re.fullmatch(pattern, line.strip())
        if not match:
            self.fail(f"{what} does not parse")
        return match

    def number(self, text):
        if not re.fullmatch(rf"-?\d+\.\d{{{self.digits}}}", text):
            self.fail(f"{text!r} is not a number of {self.digits} decimals")
        value = float(text)
        if not math.isfinite(value):
            self.fail(f"{text!r} is not finite")
        return value

    def measure(self, text, quantity):
        """A reported value in seconds or farads; a unit after it must be one we know."""
        parts = text.split()
        if len(parts) not in (1, 2):
            self.fail(f"{text!r} is not one value")
        value = self.number(parts[0])
        if len(parts) == 2:
            try:
                return value * unit_scale(quantity, parts[1])
            except DcalcError as error:
                self.fail(str(error))
        return value * self.units[quantity]


def read_preamble(reader, needed=("time", "capacitance")):
    """The digits line and the units block that open every result of our OpenSTA scripts."""
    reader.digits = int(reader.expect(r"digits (\d+)", "digits", skip_blank=False).group(1))
    reader.expect(r"units begin", "units begin")
    while reader.peek(skip_blank=True) != "units end":
        match = reader.expect(r"(\w+) (\S+)", "unit")
        quantity, text_unit = match.groups()
        if quantity in reader.units:
            reader.fail(f"{quantity} unit is given twice")
        try:
            reader.units[quantity] = unit_scale(quantity, text_unit)
        except DcalcError as error:
            reader.fail(str(error))
    reader.next("units end", skip_blank=True)
    for quantity in needed:
        if quantity not in reader.units:
            raise DcalcError(f"OpenSTA result gives no {quantity} unit")


def parse_result(text):
    reader = Reader(text)
    read_preamble(reader)

    cases, reports = set(), []
    mode = case = None
    modes = []
    while True:
        line = reader.next("a mode, case or report, or done", skip_blank=True)
        words = line.split()
        if line == "done":
            break
        if len(words) == 2 and words[0] == "mode" and words[1] in MODES and words[1] not in modes:
            mode, case = words[1], None
            modes.append(mode)
        elif len(words) == 2 and words[0] == "case" and mode is not None:
            if (mode, words[1]) in cases:
                reader.fail(f"case {words[1]} is given twice")
            cases.add((mode, words[1]))
            case = words[1]
        elif len(words) == 6 and words[0] == "report" and words[1] in ("max", "min") and case is not None:
            report = Report(mode, case, *words[1:])
            reports.append(report)
            read_report(reader, report)
        else:
            reader.fail("line is not understood")
    if reader.peek(skip_blank=True) is not None:
        reader.next("", skip_blank=True)
        reader.fail("line after done")
    if sorted(modes) != sorted(MODES):
        raise DcalcError(f"OpenSTA result holds modes {modes}, not {list(MODES)}")
    names = sorted({name for _, name in cases})
    arcs = {}
    for report in reports:
        arcs.setdefault((report.mode, report.case, report.min_max), []).append(
            (report.instance, report.from_pin, report.to_pin))
    runs = list(itertools.product(MODES, names, ("max", "min")))
    if sorted(arcs) != sorted(runs) or any(arcs[run] != arcs[runs[0]] for run in runs):
        raise DcalcError("OpenSTA result does not report the same pins in every mode, case, min and max")
    return Result(reader.digits, reader.units, names, reports)


def read_report(reader, report):
    listed = []
    while True:
        line = reader.next("an arc set or dcalc begin", skip_blank=True)
        if line == "dcalc begin":
            break
        match = re.fullmatch(r"edge (\S+) \| ([^|]+) \| (.+)", line)
        if not match:
            reader.fail("arc set line does not parse")
        sense, role, cond = match.groups()
        listed.append(Block(sense, role, "" if cond == "-" else cond))
    for block in listed:
        read_block(reader, report, block)
        report.blocks.append(block)
    reader.expect(r"dcalc end", f"dcalc end after {len(listed)} arc sets")


def read_block(reader, report, block):
    block.library = reader.expect(r"Library: (\S+)", "Library").group(1)
    cell = reader.expect(r"Cell: (\S+)", "Cell").group(1)
    if cell != report.cell:
        reader.fail(f"report of {report.instance} names cell {cell}, not {report.cell}")
    sense = reader.expect(r"Arc sense: (\S+)", "Arc sense").group(1)
    role = reader.expect(r"Arc type: (.+)", "Arc type").group(1)
    if (sense, role) != (block.sense, block.role.strip()):
        reader.fail(f"arc set is {sense} {role}, listed as {block.sense} {block.role}")
    three_state = ROLES.get(role, "combinational") != "combinational"
    header = r"(\S+) ([\^v]) -> (\S+) ([\^v]|0Z|1Z|Z1|Z0)"
    while re.fullmatch(header, reader.coming()):
        from_pin, input_symbol, to_pin, output_symbol = reader.expect(header, "arc").groups()
        if (from_pin, to_pin) != (report.from_pin, report.to_pin):
            reader.fail(f"arc is not {report.from_pin} -> {report.to_pin}")
        if (output_symbol in THREE_STATE_EDGES) != three_state:
            reader.fail(f"output edge {output_symbol} does not belong to a {role} arc")
        output_edge = THREE_STATE_EDGES[output_symbol] if three_state else EDGES[output_symbol]
        arc = Arc(from_pin, EDGES[input_symbol], to_pin, output_edge)
        read_arc(reader, report, block, arc)
        block.arcs.append(arc)
    if not block.arcs:
        reader.next("an arc", skip_blank=True)
        reader.fail("arc set holds no arc")


def read_arc(reader, report, block, arc):
    number = rf"-?\d+\.\d{{{reader.digits}}}"
    reader.expect(rf"P = {number} V = {number} T = {number}", "operating conditions")
    labels = []
    while reader.coming().startswith("-------"):
        table = read_table(reader)
        labels.append(table.label)
        arc.tables[table.label] = table
    if labels != SEQUENCES[report.mode]:
        reader.fail(f"arc reports {labels}, {report.mode} mode reports {SEQUENCES[report.mode]}")
    line = reader.next("Driver waveform slew", skip_blank=True)
    match = re.fullmatch(r"Driver waveform slew = (.+)", line.strip())
    if not match:
        reader.fail("Driver waveform slew does not parse")
    reader.measure(match.group(1), "time")
    if reader.coming().startswith("Annotated value = "):
        arc.annotated = reader.measure(reader.next("", skip_blank=True).strip()[len("Annotated value = "):], "time")
        block.annotated = True
    reader.expect(r"\.{45}", "end of arc")


def read_table(reader):
    slew = reader.measure(reader.expect(r"-+ input_net_transition = (.+)", "input_net_transition").group(1), "time")
    load = reader.measure(reader.expect(r"\| +total_output_net_capacitance = (.+)",
                                        "total_output_net_capacitance").group(1), "capacitance")
    index_2 = [reader.measure(text, "capacitance")
               for text in reader.expect(r"\| +(\S+) +(\S+)", "index_2 values").groups()]
    reader.expect(r"v +-{20}", "table rule")
    index_1, values = [], []
    for _ in range(2):
        row = reader.expect(r"(\S+) \| +(\S+) +(\S+)", "table row").groups()
        index_1.append(reader.measure(row[0], "time"))
        values.append([reader.measure(text, "time") for text in row[1:]])
    table_value = reader.measure(reader.expect(r"Table value = (.+)", "Table value").group(1), "time")
    scale = reader.number(reader.expect(r"PVT scale factor = (\S+)", "PVT scale factor").group(1))
    match = reader.expect(r"(.+?) = (.+)", "table result")
    label = match.group(1)
    if label not in LABELS:
        reader.fail(f"table result {label!r} is not one we know")
    value = reader.measure(match.group(2), "time")
    if scale != 1.0:
        reader.fail(f"PVT scale factor is {scale}; the comparison takes the table value unscaled")
    if value != table_value:
        reader.fail(f"{label} differs from the table value")
    return Table(label, slew, load, index_1, index_2, values, value)


def read_instance_reports(text, min_maxes=("max",), needed=("time", "capacitance")):
    """Instances with their cells, and every report of sta/sdf.tcl's timing or annotated mode."""
    reader = Reader(text)
    read_preamble(reader, needed)
    instances, reports = {}, []
    while True:
        line = reader.next("an instance, a report or done", skip_blank=True)
        words = line.split()
        if line == "done":
            break
        if len(words) == 3 and words[0] == "instance" and instances.get(words[1], words[2]) == words[2]:
            instances[words[1]] = words[2]
        elif len(words) == 6 and words[0] == "report" and words[1] in min_maxes and \
                instances.get(words[2]) == words[3]:
            report = Report("scalar", "sdf", *words[1:])
            read_report(reader, report)
            reports.append(report)
        else:
            reader.fail("line is not understood")
    if reader.peek(skip_blank=True) is not None:
        reader.next("", skip_blank=True)
        reader.fail("line after done")
    return instances, reports
