import json
from pathlib import Path

from . import decks, grid, logic, simulate, spec
from .kit import Kit
from .spec import ROOT

BUILD = ROOT / "build"
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class FlowError(Exception):
    pass


# RESULTS UNDER BUILD

def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(path)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_json(path, stage):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{shown(path)} is missing; run the {stage} stage first")
    return json.loads(path.read_text())


def result(stage, name, title=None):
    """A stage's result file build/STAGE/NAME.json; title names the stage in the message when it is missing."""
    return read_json(BUILD / stage / f"{name}.json", title or stage)


# POINT KEYS AND TABLES

def point_key(arc_name, state_label, slew, load):
    return f"{arc_name}|{state_label}|{slew:.6g}|{load:.6g}"


def table(arc, state, quantity, slew_axis, load_axis, results):
    return [[results[point_key(arc.name, state.label, s, c)][quantity] * 1e9 for c in load_axis]
            for s in slew_axis]


def edge_extremes(arc, results, slew, load, quantity):
    """The states of the smallest and the largest nominal delay of one edge at a point (the paper's Df and Ds),
    among the states that measure the edge."""
    states = [state for state in arc.states if quantity in arc.quantities(state)]
    if not states:
        raise FlowError(f"{arc.name}: no state measures {quantity}")
    delays = []
    for state in states:
        value = results.get(point_key(arc.name, state.label, slew, load))
        if value is None or "failure" in value:
            raise FlowError(f"{arc.name} state {state.label}: no nominal run at {slew:g} ns, {load:g} pF")
        delays.append(value[quantity])
    fastest = min(range(len(delays)), key=lambda k: (delays[k], k))
    slowest = max(range(len(delays)), key=lambda k: (delays[k], -k))
    return states[fastest], states[slowest]


# RUN CONTEXT

class Context:
    """Specification, catalog, kit and worker count of one run of the flow."""

    def __init__(self, workers=None, progress=True, release=False):
        self.spec = spec.load()
        self.catalog = logic.load_catalog()
        self.kit = Kit(self.catalog["kit"], self.catalog["library"])
        self.workers = workers
        self.progress = progress
        self.release = release
        self._simulation = None

    @property
    def table_samples(self):
        """Samples of the table run: the release's count in a release run, else CI's."""
        return self.spec["samples"]["release_tables" if self.release else "tables"]

    @property
    def cells(self):
        """The cells a run covers when none are named: the catalog's release set or its CI set."""
        key = "release" if self.release else "ci"
        if key not in self.catalog:
            raise FlowError(f"the cell catalog has no {key} list")
        return list(self.catalog[key])

    @property
    def simulation(self):
        if self._simulation is None:
            self._simulation = simulate.Context.of(self.kit)
        return self._simulation

    def cell(self, name):
        return logic.cell(name, self.catalog)

    @property
    def header(self):
        return read_json(BUILD / "kit" / "header.json", "prepare")

    @property
    def thresholds(self):
        return decks.Thresholds.of(self.header)

    def netlist(self, name):
        path = BUILD / "netlists" / f"{name}.spice"
        if not path.is_file():
            raise FlowError(f"netlist {shown(path)} is missing; run the prepare stage first")
        return path.read_text()

    def axes(self, name):
        """The 5-point slew and load axes of a cell, from the header and its measured maximum load."""
        header = self.header
        maximum = result("maxload", name, "maximum load")["max_capacitance"]
        slews = grid.geometric(header["smallest_slew"], header["default_max_transition"],
                               self.spec["grid"]["slew_points"])
        loads = grid.geometric(0.001, maximum, self.spec["grid"]["load_points"])
        return slews, loads

    def library_name(self):
        return self.catalog["header"].replace(self.catalog["library"], "vaspread")

    @staticmethod
    def states(cell):
        return [(arc, state) for arc in cell.arcs() for state in arc.states]

    @staticmethod
    def find_state(cell, arc_name, state_label):
        for arc in cell.arcs():
            if arc.name == arc_name:
                for state in arc.states:
                    if state.label == state_label:
                        return arc, state
        raise FlowError(f"{cell.name} has no state {state_label} of arc {arc_name}")
