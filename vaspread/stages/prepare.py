import re
from pathlib import Path

from .. import shared
from ..kit import lef_area, read_header, subcircuit


def run(context, cells):
    """The kit's Liberty header, each cell's subcircuit and area, and its arcs and states."""
    write_header(context)
    write_netlists(context.kit, cells, shared.BUILD / "netlists")
    for name in cells:
        cell = context.cell(name)
        arcs = cell.arcs()
        shared.write_json(shared.BUILD / "cells" / f"{name}.json", {
            "cell": name,
            "area": lef_area(context.kit.lef, name),
            "arcs": [{"name": arc.name, "states": [state.label for state in arc.states]} for arc in arcs],
        })


def write_header(context):
    header = read_header(context.kit.liberty(context.catalog["header"]))
    header["library"] = context.catalog["header"]
    shared.write_json(shared.BUILD / "kit" / "header.json", header)


def write_netlists(source, names, folder, replace=True):
    """The kit's subcircuit of each cell, checked, as FOLDER/CELL.spice; without replace a file already there
    stays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = folder / f"{name}.spice"
        if replace or not path.is_file():
            path.write_text(prepare_netlist(subcircuit(source.spice, name)))


def prepare_netlist(text):
    """The kit's subcircuit as it is, after a check that every device is a low-voltage transistor we can sample."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            if len(words) < 6 or not re.fullmatch(r"sg13_lv_[np]mos", words[5]):
                raise shared.FlowError(f"netlist line {line.strip()!r} is not an sg13_lv transistor")
        lines.append(line.rstrip())
    return "\n".join(lines) + "\n"
