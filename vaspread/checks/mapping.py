import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from vaspread.checks.libertyread import parse_library
from liberty.types import EscapedString

CELLS = ["sg13g2_a221oi_1", "sg13g2_nand4_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8"]
YOSYS_TIMEOUT = 120                  # s
DELAY_TARGET = 1000                  # ps, abc -D
DRIVING_CELL = "sg13g2_inv_1"        # drives the primary inputs in ABC's timing
OUTPUT_LOAD = 10                     # fF on each primary output in ABC's timing
SHORT_FOLDER = "/tmp"                # ABC's temporary files go here
FAILURE_LINE = re.compile(r"ERROR|failed|Assertion|Segmentation fault")


class MappingError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict                       # pin -> net
    line: int


# LIBERTY

def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_library(path):
    """Library name and the pin names of each cell."""
    path = Path(path)
    library = parse_library(path, MappingError)
    if len(library.args) != 1:
        raise MappingError(f"Liberty {path} has no named library group")
    cells = {}
    for cell in library.get_groups("cell"):
        if len(cell.args) != 1:
            raise MappingError(f"Liberty {path}: a cell group has {len(cell.args)} names")
        name = text_of(cell.args[0])
        if name in cells:
            raise MappingError(f"Liberty {path}: cell {name} is given twice")
        cells[name] = {text_of(argument) for pin in cell.get_groups("pin") for argument in pin.args}
    if not cells:
        raise MappingError(f"Liberty {path} holds no cell")
    return text_of(library.args[0]), cells


# DESIGN

def strip_comments(text):
    return re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"design {path} is missing")
    modules = re.findall(r"^\s*module\s+(\w+)", strip_comments(path.read_text()), re.M)
    if len(modules) != 1:
        raise MappingError(f"design {path.name} must hold one module, found {len(modules)}")
    return modules[0]


# YOSYS

def yosys_script(liberty, design, top, constraints, output):
    # Only with -constr does abc end its script in buffer; upsize; dnsize, which buffers
    # nets of large fan-out. With -noexpr a gate that ABC left unmapped is written as an
    # instance of a Yosys cell, which the cell check then rejects.
    return "\n".join([
        f'read_liberty -lib "{liberty}"',
        f'read_verilog "{design}"',
        f"synth -top {top}",
        f'abc -liberty "{liberty}" -constr "{constraints}" -D {DELAY_TARGET}',
        "opt_clean",
        "rename -enumerate -pattern u% t:*",
        "rename -enumerate -pattern n% w:*",
        f'write_verilog -noattr -noexpr "{output}"',
    ]) + "\n"


def run_yosys(script, folder, timeout):
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    environment = dict(os.environ, TMPDIR=str(folder), TERM=os.environ.get("TERM") or "xterm")
    log = Path(folder) / "yosys.log"
    process = subprocess.Popen(["yosys", "-q", "-l", str(log), "-s", str(script)], stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment,
                               start_new_session=True)
    try:
        printed, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # Ends yosys-abc with it
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        raise MappingError(f"yosys did not finish in {timeout} s")
    if process.returncode != 0:
        text = log.read_text(errors="replace") if log.is_file() else printed
        lines = [line.strip() for line in text.splitlines() if FAILURE_LINE.search(line)]
        lines = lines or text.strip().splitlines()[-3:]
        reading = "ABC could not read the Liberty; " if "scl conversion failed" in text.lower() else ""
        raise MappingError(f"yosys failed (exit {process.returncode}): {reading}{' | '.join(dict.fromkeys(lines))}")
    return printed


def map_design(liberty, design, output, top, timeout=YOSYS_TIMEOUT):
    liberty, design, output = (Path(path).resolve() for path in (liberty, design, output))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="mapping", dir=SHORT_FOLDER) as folder:
        constraints = Path(folder) / "abc.constr"
        constraints.write_text(f"set_driving_cell {DRIVING_CELL}\nset_load {OUTPUT_LOAD}\n")
        script = Path(folder) / "map.ys"
        script.write_text(yosys_script(liberty, design, top, constraints, output))
        run_yosys(script, folder, timeout)
    if not output.is_file():
        raise MappingError(f"yosys wrote no {output}")


# MAPPED NETLIST

TOKEN = re.compile(r"""
    (?P<space>\s+|/\*.*?\*/|//[^\n]*)
  | (?P<word>\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<symbol>[()\[\]{},.;:=])
""", re.S | re.X)
NAME = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
CONSTANT = r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+"
BIT = rf"{NAME}(?: \[ \d+ \])?"
SIGNAL = rf"{NAME}(?: \[ \d+(?: : \d+)? \])?"
PART = rf"(?:{SIGNAL}|{CONSTANT})"
RANGE = r"\[ -?\d+ : -?\d+ \]"
MODULE = re.compile(rf"module ({NAME}) \( (?:{NAME}(?: , {NAME})* )?\)")
DECLARATION = re.compile(rf"(?:input|output|inout|wire)(?: {RANGE})? {NAME}(?: , {NAME})*")
ASSIGN = re.compile(rf"assign {SIGNAL} = (?:{PART}|\{{ {PART}(?: , {PART})* \}})")
INSTANCE = re.compile(rf"({NAME}) ({NAME}) \( (\. {NAME} \( (?:{BIT}|{CONSTANT}) \)(?: , \. {NAME} \( (?:{BIT}|{CONSTANT}) \))*) \)")
CONNECTION = re.compile(rf"\. ({NAME}) \( ([^()]+) \)")


def statements(text, name):
    """Statements as (first line, tokens joined by single spaces); endmodule stands alone."""
    found, words, first, line, position = [], [], None, 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise MappingError(f"{name} line {line}: {text[position]!r} is not understood in a mapped netlist")
        token = match.group()
        if match.lastgroup != "space":
            if first is None:
                first = line
            if token == ";":
                found.append((first, " ".join(words)))
                words, first = [], None
            elif token == "endmodule" and not words:
                found.append((line, token))
                first = None
            else:
                words.append(token)
        line += token.count("\n")
        position = match.end()
    if words:
        raise MappingError(f"{name} line {first}: statement has no end: {' '.join(words)[:60]!r}")
    return found


def read_mapped(path):
    """Module name and cell instances of a netlist as written by write_verilog -noattr -noexpr."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"mapped netlist {path} is missing")
    module = None
    ended = False
    instances = []
    for line, statement in statements(path.read_text(errors="replace"), path.name):
        where = f"{path.name} line {line}"
        if ended:
            raise MappingError(f"{where}: statement after endmodule")
        if module is None:
            match = MODULE.fullmatch(statement)
            if match is None:
                raise MappingError(f"{where}: expected a module header, found {statement[:60]!r}")
            module = match.group(1)
        elif statement == "endmodule":
            ended = True
        elif DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        elif match := INSTANCE.fullmatch(statement):
            cell, name, connections = match.groups()
            pins = {}
            for pin, net in CONNECTION.findall(connections):
                if pin in pins:
                    raise MappingError(f"{where}: instance {name} connects pin {pin} twice")
                pins[pin] = net.replace(" [ ", "[").replace(" ]", "]")
            instances.append(Instance(cell, name, pins, line))
        else:
            raise MappingError(f"{where}: statement not understood: {statement[:80]!r}")
    if module is None or not ended:
        raise MappingError(f"{path.name} holds no complete module")
    return module, instances


# CHECK

def check_instances(instances, library_name, library, required):
    """Cell counts and failures: cells outside the library, wrong pins, required cells unused."""
    counts = Counter(instance.cell for instance in instances)
    failures = []
    for instance in instances:
        if instance.cell not in library:
            continue
        pins = set(instance.pins)
        if pins != library[instance.cell]:
            failures.append(f"instance {instance.name} (line {instance.line}) connects pins {sorted(pins)}, "
                            f"{instance.cell} has {sorted(library[instance.cell])}")
    for cell in sorted(counts):
        if cell not in library:
            failures.append(f"{cell} ({counts[cell]} instances) is not a cell of {library_name}")
    for cell in required:
        if counts[cell] == 0:
            failures.append(f"{cell} does not appear in the mapped netlist")
    if not instances:
        failures.append("the mapped netlist holds no instance")
    return counts, failures


def check_netlist(liberty, netlist, required=CELLS, top=None):
    library_name, library = read_library(liberty)
    module, instances = read_mapped(netlist)
    if top is not None and module != top:
        raise MappingError(f"mapped netlist holds module {module}, expected {top}")
    return check_instances(instances, library_name, library, required)


def check(liberty, design, output, required=CELLS, timeout=YOSYS_TIMEOUT):
    library_name, library = read_library(liberty)
    missing = [cell for cell in [*required, DRIVING_CELL] if cell not in library]
    if missing:
        raise MappingError(f"Liberty {liberty} lacks {', '.join(dict.fromkeys(missing))}")
    top = read_top(design)
    map_design(liberty, design, output, top, timeout)
    return check_netlist(liberty, output, required, top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mapping", description="Maps a design onto our written library "
                                     "with Yosys and ABC and checks the cells of the result.")
    parser.add_argument("liberty")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--cells", nargs="+", default=CELLS, help="cells that must each appear at least once")
    parser.add_argument("--timeout", type=float, default=YOSYS_TIMEOUT, help="seconds allowed for Yosys")
    arguments = parser.parse_args(argv)
    try:
        counts, failures = check(arguments.liberty, arguments.design, arguments.output, arguments.cells,
                                 arguments.timeout)
    except (MappingError, OSError) as error:
        print(f"mapping: {error}")
        return 1
    for cell in sorted(counts):
        print(f"mapping: {cell:20s} {counts[cell]:4d}")
    print(f"mapping: {sum(counts.values())} instances of {len(counts)} cells in {arguments.output}")
    for failure in failures:
        print(f"mapping: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
