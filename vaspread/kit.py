import hashlib
import json
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


HEADER_KEYS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition",
]
UNIT_KEYS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit", "capacitive_load_unit"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Kit:
    """Paths into one process kit under PDK_ROOT; nothing is copied into the project."""

    def __init__(self, name, library="sg13g2_stdcell", root=None):
        root = root or os.environ.get("PDK_ROOT", "")
        if not root or not Path(root).is_dir():
            raise KitError("PDK_ROOT is not set to a folder")
        root = Path(root)
        self.name = name
        self.root = root / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} is not installed under {root}")
        self.library = library
        self.cells = self.root / "libs.ref" / library
        self.ngspice = self.root / "libs.tech" / "ngspice"
        for path in (self.cells, self.ngspice / ".spiceinit", self.ngspice / "models"):
            if not path.exists():
                raise KitError(f"kit {name} has no {path.relative_to(self.root)}")

    def liberty(self, header):
        return self.cells / "lib" / f"{header}.lib"

    @property
    def spice(self):
        return self.cells / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.cells / "lef" / f"{self.library}.lef"

    @property
    def spiceinit(self):
        return self.ngspice / ".spiceinit"

    @property
    def models(self):
        return self.ngspice / "models"

    def osdi_files(self):
        text = self.spiceinit.read_text()
        names = re.findall(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.M)
        if not names:
            raise KitError("the kit's .spiceinit loads no OSDI file")
        paths = []
        for name in names:
            path = Path(name.replace("$PDK_ROOT", str(self.root.parent)).replace("$PDK", self.name))
            if not path.is_file():
                raise KitError(f"OSDI file {path} named in .spiceinit is missing")
            paths.append(path)
        return paths

    def version(self):
        """Kit path, the stdcell Liberty revision and the changelog's newest heading."""
        changelog = self.root / "CHANGELOG.md"
        heading = ""
        if changelog.is_file():
            match = re.search(r"^## (.+)$", changelog.read_text(), re.M)
            heading = match.group(1) if match else ""
        revisions = []
        for lib in sorted((self.cells / "lib").glob("*.lib")):
            with open(lib) as handle:
                head = handle.read(4000)
            match = re.search(r'revision\s*:\s*"([^"]*)"', head)
            revisions.append(f"{lib.name}:{match.group(1) if match else ''}")
        return json.dumps({"path": str(self.root), "changelog": heading, "liberty": revisions})


# LIBERTY HEADER

def header_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty {path} is missing")
    text = path.read_text()
    end = re.search(r"^\s*cell\s*\(", text, re.M)
    return text[: end.start()] if end else text


def read_header(path, template=True):
    """Header values of a Liberty; template=False reads a library whose templates carry no index."""
    text = header_text(path)
    header = {}

    def attribute(key):
        match = re.search(rf"^\s*{key}\s*:\s*(.*?)\s*;", text, re.M)
        if not match:
            raise KitError(f"header of {Path(path).name}: {key} is missing")
        return match.group(1).strip().strip('"')

    def number(key, value):
        if not re.fullmatch(NUMBER, value):
            raise KitError(f"header of {Path(path).name}: {key} is not a number ({value!r})")
        return float(value)

    for key in HEADER_KEYS:
        header[key] = number(key, attribute(key))
    for key in UNIT_KEYS:
        header[key] = attribute(key) if key != "capacitive_load_unit" else None
    match = re.search(r"capacitive_load_unit\s*\(\s*(" + NUMBER + r")\s*,\s*(\w+)\s*\)", text)
    if not match:
        raise KitError(f"header of {Path(path).name}: capacitive_load_unit is missing or garbled")
    header["capacitive_load_unit"] = [float(match.group(1)), match.group(2)]
    for key in ("time_unit", "voltage_unit"):
        if not re.fullmatch(r"1(ns|ps|V|mV)", header[key]):
            raise KitError(f"header of {Path(path).name}: {key} {header[key]!r} is not supported")
    if header["capacitive_load_unit"] != [1.0, "pf"]:
        raise KitError(f"header of {Path(path).name}: capacitive_load_unit must be (1,pf)")

    match = re.search(r"operating_conditions\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{(.*?)\}", text, re.S)
    if not match:
        raise KitError(f"header of {Path(path).name}: operating_conditions is missing")
    conditions = {"name": match.group(1)}
    for key in ("process", "temperature", "voltage"):
        found = re.search(rf"{key}\s*:\s*(\S+?)\s*;", match.group(2))
        if not found:
            raise KitError(f"header of {Path(path).name}: operating_conditions {key} is missing")
        conditions[key] = number(f"operating_conditions {key}", found.group(1))
    header["operating_conditions"] = conditions

    smallest = None
    for body in re.findall(r"lu_table_template\s*\([^)]*\)\s*\{(.*?)\}", text, re.S):
        if re.search(r"variable_1\s*:\s*input_net_transition", body) and \
                re.search(r"variable_2\s*:\s*total_output_net_capacitance", body):
            index = re.search(r'index_1\s*\(\s*"([^"]*)"', body)
            if not index and not template:
                continue
            if not index:
                raise KitError(f"header of {Path(path).name}: delay template has no index_1")
            values = [number("delay template index_1", item.strip()) for item in index.group(1).split(",")]
            smallest = min(values) if smallest is None else min(smallest, min(values))
    if smallest is None and template:
        raise KitError(f"header of {Path(path).name}: no delay template of input_net_transition "
                       "and total_output_net_capacitance")
    header["smallest_slew"] = smallest

    for direction in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{direction}"]
        upper = header[f"slew_upper_threshold_pct_{direction}"]
        if not 0 <= lower < upper <= 100:
            raise KitError(f"header of {Path(path).name}: slew thresholds of {direction} are not ordered")
    if header["nom_voltage"] != conditions["voltage"] or header["nom_temperature"] != conditions["temperature"]:
        raise KitError(f"header of {Path(path).name}: nom_* disagree with operating_conditions")
    return header


# NETLISTS AND AREA

def subcircuit(spice_path, cell):
    spice_path = Path(spice_path)
    if not spice_path.is_file():
        raise KitError(f"netlist {spice_path} is missing")
    lines = spice_path.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            return "\n".join(lines[start: number + 1]) + "\n"
    if start is None:
        raise KitError(f"netlist {spice_path.name} has no subcircuit {cell}")
    raise KitError(f"netlist {spice_path.name}: subcircuit {cell} has no .ends")


def subcircuit_ports(text):
    return text.split("\n", 1)[0].split()[2:]


def lef_area(lef_path, cell):
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise KitError(f"LEF {lef_path} is missing")
    text = lef_path.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"LEF {lef_path.name} has no macro {cell}")
    size = re.search(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", match.group(1))
    if not size:
        raise KitError(f"LEF {lef_path.name}: macro {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()
