import csv
import functools
import json
import math
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import logic

EDGES = ("rise", "fall")
QUANTITY_EDGES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
SIGNOFF_NAME, CORNER = "vaspread", "tt"
FOLDER, BINS = "histograms", 10     # image folder beside the report, bins inside the bound
ARC_PERCENT, ARC_PS = 5.0, 2.0       # signoff's arcs bound
KIT_FLOOR_PS = 1e-3                  # signoff's floor under a kit value it divides by
OFF_GRID_REASON = "the off-grid sigma gate is not built yet (brief:offgrid_sigma_gate)"


class HistogramError(Exception):
    pass


# ARC CLASSES

@dataclass(frozen=True)
class ArcClass:
    edge: str
    states: str

    @property
    def name(self):
        return f"{self.edge}, {self.states}"

    @property
    def key(self):
        return f"{self.edge}-{self.states}"


CLASSES = tuple(ArcClass(edge, states) for states in ("single-state", "multi-state") for edge in EDGES)

SIGNOFF_ARC = re.compile(r"(?P<pin>[^-~@]+)-(?P<output>[^~@]+)(?:~(?P<sense>pos|neg|non))?(?:@(?P<when>.+))?$")


@functools.cache
def cell_arcs(cell):
    return tuple(logic.cell(cell, logic.load_catalog()).arcs())


def catalog_arc(cell, arc):
    """The catalog's arc for our name of it (A1_Y_neg) or signoff's (A1-Y, A1-Y~neg, A1-Y@A2&!B1&!B2&!C1)."""
    try:
        arcs = cell_arcs(cell)
    except logic.LogicError as error:
        raise HistogramError(f"{cell} {arc}: {error}") from error
    found = [item for item in arcs if item.name == arc]
    if not found and (parts := SIGNOFF_ARC.match(arc)):
        when = parts["when"] and parts["when"].replace(" ", "")
        found = [item for item in arcs if (item.related_pin, item.output) == (parts["pin"], parts["output"])
                 and (parts["sense"] is None or item.name.endswith(parts["sense"]))
                 and (when is None or when in [state.when for state in item.states])]
    if len(found) != 1:
        raise HistogramError(f"{cell} {arc}: {len(found)} arcs of the catalog match")
    return found[0]


def arc_class(cell, arc, edge):
    """Class of an arc by its output edge and by how many side-input states the catalog gives it."""
    if edge not in EDGES:
        raise HistogramError(f"{cell} {arc}: edge {edge!r} is neither rise nor fall")
    # Three-state enable and disable arcs, from the cell's three_state entry, join here as kinds of their own.
    states = "multi-state" if len(catalog_arc(cell, arc).states) > 1 else "single-state"
    return ArcClass(edge, states)


# BINS

@dataclass
class Histogram:
    edges: list
    counts: list
    below: int
    above: int

    @property
    def total(self):
        return sum(self.counts) + self.below + self.above


def binned(shares, signed):
    """Shares of the bound in equal bins from -1 (0 unsigned) to +1; the bound itself is inside, past it apart."""
    values = np.asarray(shares, dtype=float)
    if not np.all(np.isfinite(values)):
        raise HistogramError("a share of the bound is not a finite number")
    if not signed and np.any(values < 0):
        raise HistogramError("an unsigned gate has a negative share of its bound")
    edges = np.round(np.linspace(-1.0 if signed else 0.0, 1.0, BINS + 1), 6) + 0.0
    counts, _ = np.histogram(values[np.abs(values) <= 1], bins=edges)
    return Histogram([float(edge) for edge in edges], [int(count) for count in counts],
                     int(np.sum(values < -1)), int(np.sum(values > 1)))


# GATES

@dataclass
class Gate:
    key: str
    title: str
    signed: bool
    about: str
    values: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    missing: str = ""

    def add(self, arc_class, share):
        self.values.setdefault(arc_class, []).append(share)


def finite(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HistogramError(f"{where}: {what} is {value!r}, not a number")
    return float(value)


def number(record, key, where):
    return finite(record.get(key) if isinstance(record, dict) else None, key, where)


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path} does not parse: {error}") from error


def arc_bound(value_ps):
    return max(ARC_PERCENT / 100 * abs(value_ps), ARC_PS)


FAILED = re.compile(r"ngspice (\S+) ps \([-+]?[\d.]+%, allowed (\S+) ps\)")
SLEW = re.compile(r"at slew (\S+) ps")


def arc_share(item, where):
    """(table minus ngspice over the bound, whether the table lay inside ngspice's range over the side states)."""
    table = number(item, "table_ps", where)
    values = item.get("ngspice_ps")
    if not isinstance(values, list) or not values:
        raise HistogramError(f"{where}: ngspice_ps is {values!r}, not a list of values")
    values = [finite(value, "ngspice_ps", where) for value in values]
    text = item.get("text", "")
    if failed := FAILED.search(text):
        return (table - float(failed[1])) / float(failed[2]), False
    low, high = min(values), max(values)
    nearest = min(max(table, low), high)
    bound = arc_bound(nearest)
    if "/bend" in where and (slew := SLEW.search(text)):
        bound += 0.01 * float(slew[1])  # Signoff allows long edges 1 % of the slew more at a sharp bend.
    return (table - nearest) / bound, low < table < high


def arcs_gates(report):
    about = ("Signoff's `arcs` check: the table's {kind} minus ngspice's, over 5 % or 2 ps of the ngspice value, "
             "at the points signoff chose (a grid point, a point between, any sharp bend). Where ngspice's values "
             "over an arc's side states form a range, the check takes any table value within it, so the error is "
             "the distance outside the range, and zero within.")
    gates = {kind: Gate(f"arcs-{kind}", f"Signoff arcs, {kind}", True, about.format(kind=kind))
             for kind in ("delay", "slew")}
    checks = report.get("checks") if isinstance(report, dict) else None
    items = (checks.get("arcs") or {}).get("items") if isinstance(checks, dict) else None
    if not isinstance(items, list) or not items:
        raise HistogramError("the signoff report has no arcs items")
    left, within, tabled = Counter(), Counter(), set()
    for item in items:
        name = item.get("name", "") if isinstance(item, dict) else ""
        parts = name.split("/")
        if len(parts) < 3:
            raise HistogramError(f"arcs item {name!r} is not named CELL/CORNER/KIND/...")
        if parts[2] not in gates:
            left[parts[2]] += 1
            if "table_ps" in item:
                tabled.add(parts[2])
            continue
        if len(parts) < 5:
            raise HistogramError(f"arcs item {name!r} is not named CELL/CORNER/KIND/ARC/EDGE")
        share, inside = arc_share(item, name)
        gates[parts[2]].add(arc_class(parts[0], parts[3], parts[4]), share)
        within[parts[2]] += inside
    for kind, gate in gates.items():
        if not gate.values:
            raise HistogramError(f"the signoff report has no arcs items of {kind}")
        if within[kind]:
            gate.notes.append(f"{within[kind]} values lay within ngspice's range over the side states, "
                              "so their error is zero.")
        for other, count in sorted(left.items()):
            reason = "" if other in tabled else ", as they hold no table_ps"
            gate.notes.append(f"{count} {other} items are left out{reason}.")
    return list(gates.values())


def read_reference(path):
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != REFERENCE_COLUMNS:
            raise HistogramError(f"{path}: the header is not {','.join(REFERENCE_COLUMNS)}")
        rows = []
        for row in reader:
            where = f"{path} line {reader.line_num}"
            if len(row) != len(REFERENCE_COLUMNS):
                raise HistogramError(f"{where}: {len(row)} columns, not {len(REFERENCE_COLUMNS)}")
            entry = dict(zip(REFERENCE_COLUMNS, row))
            for key in ("own_ps", "kit_ps"):
                try:
                    entry[key] = float(entry[key])
                except ValueError as error:
                    raise HistogramError(f"{where}: {key} {entry[key]!r} is not a number") from error
                if not math.isfinite(entry[key]):
                    raise HistogramError(f"{where}: {key} is {entry[key]}")
            rows.append(entry)
    if not rows:
        raise HistogramError(f"{path} has no entries")
    return rows


def kit_gate(report, path):
    gate = Gate("kit", "Kit median", True, "")
    check = (report.get("checks") or {}).get("reference") or {}
    if not path.is_file():
        gate.missing = "; ".join([f"{path.name} is missing"] + list(check.get("notes", [])))
        return gate
    items = check.get("items") or []
    bounds = {float(found[1]) for item in items if (found := re.search(r"\(at most ([\d.]+)\)", item.get("text", "")))}
    if len(bounds) != 1:
        raise HistogramError(f"the signoff report's reference items give {len(bounds)} median bounds, not one")
    bound = bounds.pop()
    gate.about = (f"Signoff's `reference` check: our table entry minus the kit's at the same index, over {bound:g} % "
                  "of the kit's value. The check bounds the median of the unsigned errors, so an entry past the "
                  "bound does not fail it alone.")
    left = Counter()
    for row in read_reference(path):
        if row["table"] not in QUANTITY_EDGES:
            left[row["table"]] += 1
            continue
        error = (row["own_ps"] - row["kit_ps"]) / max(abs(row["kit_ps"]), KIT_FLOOR_PS)
        gate.add(arc_class(row["cell"], row["arc"], QUANTITY_EDGES[row["table"]]), error * 100 / bound)
    gate.notes += [f"{count} {table} entries are left out: the median covers delays and slews only."
                   for table, count in sorted(left.items())]
    return gate


def unseen_gate(path):
    gate = Gate("unseen", "Unseen points", False,
                "Our unseen-point gate: the interpolated table against the direct run (nominal) or the samples' "
                "mean and sigma, over the gate's bound. The gate writes the error without its sign.")
    if not path.is_file():
        gate.missing = f"{path.name} is missing"
        return gate
    rows = read_json(path).get("summary")
    if not isinstance(rows, list) or not rows:
        raise HistogramError(f"{path} has no summary rows")
    for row in rows:
        where = f"{path}: {row.get('cell')} {row.get('arc')} {row.get('kind')}"
        bound = number(row, "bound_ps", where)
        if bound <= 0 or row.get("quantity") not in QUANTITY_EDGES:
            raise HistogramError(f"{where}: bound {bound} ps, quantity {row.get('quantity')!r}")
        gate.add(arc_class(row["cell"], row["arc"], QUANTITY_EDGES[row["quantity"]]),
                 number(row, "error_ps", where) / bound)
    gate.notes.append(f"unseen.json holds only the worst point of each cell, arc and kind (nominal, sample mean, "
                      f"sample sigma), not every point, so these are its {len(rows)} summary rows, each classed by "
                      "the edge of its quantity.")
    return gate


def sigma_gate(path):
    gate = Gate("sigma", "Independent sigma", True,
                "Our sigma gate: the written sigma minus the independent run's at the fixed sigma points, over the "
                "gate's bound; state groups and the default group's early and late rows alike.")
    if not path.is_file():
        gate.missing = f"{path.name} is missing"
        return gate
    rows = read_json(path).get("rows")
    if not isinstance(rows, list) or not rows:
        raise HistogramError(f"{path} has no rows")
    for row in rows:
        where = f"{path}: {row.get('point')} {row.get('quantity')}"
        words = str(row.get("point", "")).split()
        bound = number(row, "bound_ps", where)
        if len(words) < 2 or bound <= 0 or row.get("quantity") not in QUANTITY_EDGES:
            raise HistogramError(f"{where}: not a cell and arc, a bound and a quantity")
        error = number(row, "written_ps", where) - number(row, "independent_ps", where)
        gate.add(arc_class(words[0], words[1], QUANTITY_EDGES[row["quantity"]]), error / bound)
    return gate


def gates_of(build):
    folder = build / "signoff" / SIGNOFF_NAME
    report_path = folder / "report.json"
    if report_path.is_file():
        report = read_json(report_path)
        gates = arcs_gates(report) + [kit_gate(report, folder / "models" / f"reference.{CORNER}.csv")]
    else:
        reason = f"{report_path.relative_to(build)} is missing, as signoff has not run on this build"
        gates = [Gate(key, title, True, "", missing=reason) for key, title in
                 (("arcs-delay", "Signoff arcs, delay"), ("arcs-slew", "Signoff arcs, slew"), ("kit", "Kit median"))]
    gates += [unseen_gate(build / "report" / "unseen.json"), sigma_gate(build / "report" / "sigma.json"),
              Gate("off-grid", "Off-grid sigma", True, "", missing=OFF_GRID_REASON)]
    return gates


# IMAGES AND TABLES

def draw(path, gate, arc_class, histogram):
    figure = Figure(figsize=(6.4, 3.4))
    axes = figure.add_subplot()
    width = histogram.edges[1] - histogram.edges[0]
    axes.bar(histogram.edges[:-1], histogram.counts, width=width, align="edge", color="tab:blue",
             edgecolor="white", label="within the bound")
    lefts, counts, bounds = [1.0], [histogram.above], [1.0]
    if gate.signed:
        lefts, counts, bounds = [-1.0 - width, 1.0], [histogram.below, histogram.above], [-1.0, 1.0]
    axes.bar(lefts, counts, width=width, align="edge", color="tab:red", edgecolor="white", label="past the bound")
    for left, count in zip(lefts, counts):
        axes.text(left + width / 2, count, str(count), ha="center", va="bottom", size=8, color="tab:red")
    for bound in bounds:
        axes.axvline(bound, color="black", linestyle="--", linewidth=1, label="bound" if bound > 0 else None)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlim(histogram.edges[0] - width * gate.signed, 1.0 + width)
    axes.set_xlabel("error / bound" if gate.signed else "|error| / bound")
    axes.set_ylabel("count")
    axes.set_title(f"{gate.title}, {arc_class.name}: {histogram.total} values", size=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def count_table(gate, histogram):
    pairs = zip(histogram.edges[:-1], histogram.edges[1:])
    headers = [f"[{low:.1f}, {high:.1f}" + ("]" if high == 1.0 else ")") for low, high in pairs] + ["> 1", "all"]
    counts = histogram.counts + [histogram.above, histogram.total]
    if gate.signed:
        headers, counts = ["< -1"] + headers, [histogram.below] + counts
    return ["| " + " | ".join(headers) + " |", "|" + "---:|" * len(headers),
            "| " + " | ".join(str(count) for count in counts) + " |"]


def overview(gates):
    lines = ["| gate | " + " | ".join(arc_class.name for arc_class in CLASSES) + " |", "|---|" + "---:|" * len(CLASSES)]
    for gate in gates:
        if gate.missing:
            cells = ["not run"] * len(CLASSES)
        else:
            cells = []
            for arc_class in CLASSES:
                shares = gate.values.get(arc_class, [])
                cells.append(f"{len(shares)}, {sum(abs(share) > 1 for share in shares)} past" if shares else "empty")
        lines.append(f"| {gate.title} | " + " | ".join(cells) + " |")
    return lines


# SECTION

def section(build):
    """Markdown lines of the report section; the images go to build/report/histograms."""
    build = Path(build)
    folder = build / "report" / FOLDER
    gates = gates_of(build)
    folder.mkdir(parents=True, exist_ok=True)
    # An image of a class that is empty this time must not stay from an earlier run.
    for old in folder.glob("*.png"):
        old.unlink()
    lines = ["## Error histograms per arc class", "",
             "Each gate's errors as a share of its bound, by output edge and by whether the catalog gives the arc "
             "one side-input state or several (the conditional groups of a multi-state arc count with it). The "
             "dashed lines are the bound; values past it are counted apart. Cells give values and how many lie "
             "past the bound.", "", *overview(gates), ""]
    for gate in gates:
        lines += [f"### {gate.title}", ""]
        if gate.missing:
            lines += [f"Not run: {gate.missing}.", ""]
            continue
        lines += [gate.about, ""]
        if gate.notes:
            lines += [f"- {note}" for note in gate.notes] + [""]
        for arc_class in CLASSES:
            lines += [f"#### {gate.title}, {arc_class.name}", ""]
            shares = gate.values.get(arc_class, [])
            if not shares:
                lines += ["Empty: no value of this class.", ""]
                continue
            histogram = binned(shares, gate.signed)
            name = f"{gate.key}-{arc_class.key}.png"
            draw(folder / name, gate, arc_class, histogram)
            lines += [f"![{gate.title}, {arc_class.name}]({FOLDER}/{name})", "", *count_table(gate, histogram), ""]
    return lines
