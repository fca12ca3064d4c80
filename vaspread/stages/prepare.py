import re

from .. import shared
from ..kit import lef_area, read_header, subcircuit


def run(context, cells):
    """The kit's Liberty header, each cell's subcircuit and area, and its arcs and states."""
    header = read_header(context.kit.liberty(context.catalog["header"]))
    header["library"] = context.catalog["header"]
    shared.write_json(shared.BUILD / "kit" / "header.json", header)
    for name in cells:
        cell = context.cell(name)
        text = prepare_netlist(subcircuit(context.kit.spice, name))
        path = shared.BUILD / "netlists" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        arcs = cell.arcs()
        shared.write_json(shared.BUILD / "cells" / f"{name}.json", {
            "cell": name,
            "area": lef_area(context.kit.lef, name),
            "arcs": [{"name": arc.name, "states": [state.label for state in arc.states]} for arc in arcs],
        })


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
