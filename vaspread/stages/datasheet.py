import subprocess
import textwrap

from matplotlib.backends.backend_pdf import PdfPages
from matplotlib.figure import Figure

from .. import grid, liberty, shared
from ..interpolate import lookup
from ..stats import early_late
from ..triples import TripleError, edge_states, index_of, triple

A4 = (8.27, 11.69)                   # inches, portrait
LEFT, TOP, BOTTOM = 0.07, 0.95, 0.05
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
ROLES = {"fast": "Df", "slow": "Ds"}
COEFFICIENTS = ("D", "A", "B", "X", "Y")
COLOURS = ("tab:blue", "tab:green", "tab:red")
FINE = 24                            # plotted loads in each interval of a load axis


# RUN IDENTITY

def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=shared.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=shared.ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (result.stdout.strip() or "no commit") + (" with uncommitted changes" if dirty else "")


def run_lines(samples, reduced):
    counts = sorted({state["samples"] for arc in reduced["arcs"] for state in arc["states"]})
    return [f"Made by the datasheet stage from build/ at revision {revision()}.",
            f"LVF tables: {samples['tables']} samples of local mismatch, run seed {samples['tables_seed']} "
            f"(seed of sample k: {samples['tables_seed']} * 100000 + k); samples per state in the reduced "
            f"results: {', '.join(str(count) for count in counts) or 'none'}.",
            f"Independent sigma run: {samples['independent']} samples, run seed {samples['independent_seed']}.",
            "Every number and curve comes from the reduced results that the Liberty is written from."]


# TEXT PAGES

class Sheet:
    """Pages of an A4 PDF: text lines from the top down, a new page when one is full."""

    def __init__(self, pdf, title):
        self.pdf, self.title, self.figure, self.count, self.y = pdf, title, None, 0, TOP

    def page(self):
        self.close()
        self.figure = Figure(figsize=A4)
        self.count += 1
        self.figure.text(1 - LEFT, 0.02, f"{self.title}, page {self.count}", ha="right", size=7, color="grey")
        self.y = TOP
        return self.figure

    def close(self):
        if self.figure is not None:
            self.pdf.savefig(self.figure)
            self.figure = None

    def text(self, text, size=9, weight="normal", mono=False, indent=0.0, width=None):
        average = 0.6 if mono else 0.56 if weight == "bold" else 0.5
        width = width or int((1 - 2 * LEFT - indent) * A4[0] * 72 / (size * average))
        for line in textwrap.wrap(text, width, break_on_hyphens=False) or [""]:
            if self.figure is None or self.y < BOTTOM:
                self.page()
            self.figure.text(LEFT + indent, self.y, line, size=size, weight=weight, va="top",
                             family="monospace" if mono else "sans-serif")
            self.y -= size * 1.45 / (A4[1] * 72)

    def gap(self, points=6):
        self.y -= points / (A4[1] * 72)

    def heading(self, text, size=11):
        self.gap(4)
        self.text(text, size=size, weight="bold")
        self.gap(2)

    def table(self, headers, rows, size=8):
        widths = [max(len(str(row[k])) for row in [headers] + rows) for k in range(len(headers))]
        for row in [headers] + rows:
            self.text("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip(),
                      size=size, mono=True, width=200)


# FIGURES OF ONE ARC

def design_point(nominal):
    base = nominal["sigma_axes"]
    return base["slew"][grid.design_index(len(base["slew"]))], base["load"][grid.design_index(len(base["load"]))]


def largest_delta(ordering, edge):
    points = [point for row in ordering[edge] for point in row]
    return max(points, key=lambda point: point["DD"])


def band_tables(arc, table):
    """Tables on the LVF axes of the early-state mean less three early sigma, the late-state mean plus three
    late sigma, both means and both sigmas."""
    states = edge_states(arc, table)
    early_sigma, late_sigma = liberty.default_sigma(states, table)
    found = {name: [] for name in ("low", "high", "early_mean", "late_mean")}
    for i in range(len(arc["sigma_index_1"])):
        rows = {name: [] for name in found}
        for j in range(len(arc["sigma_index_2"])):
            early, late = early_late([state["mean"][table][i][j] for state in states])
            rows["early_mean"].append(states[early]["mean"][table][i][j])
            rows["late_mean"].append(states[late]["mean"][table][i][j])
            rows["low"].append(rows["early_mean"][-1] - 3 * early_sigma[i][j])
            rows["high"].append(rows["late_mean"][-1] + 3 * late_sigma[i][j])
        for name, row in rows.items():
            found[name].append(row)
    return {**found, "early_sigma": early_sigma, "late_sigma": late_sigma}


def fine_loads(axis, count=FINE):
    """Loads evenly spaced on the plot's log axis inside each interval, every grid point among them."""
    found = [axis[0]]
    for low, high in zip(axis, axis[1:]):
        found += [low * (high / low) ** (k / count) for k in range(1, count + 1)]
    found[-1] = axis[-1]
    return found


def curve(index_1, index_2, table, slew, loads):
    """A table's own bilinear interpolation at one slew over the loads, the value OpenSTA would use."""
    return [lookup(index_1, index_2, table, slew, load) for load in loads]


def picked_slews(arc, design_slew):
    slews = arc["sigma_index_1"]
    try:
        middle = index_of(slews, design_slew, liberty.arc_name(arc))
    except TripleError:
        middle = grid.design_index(len(slews))
    return [0, middle, len(slews) - 1]


def ps(values):
    return [value * 1e3 for value in values]


def plot_arc(sheet, cell, arc, design_slew):
    name = liberty.arc_name(arc)
    figure = sheet.page()
    shown = "delay, sigma and states" if len(arc["states"]) > 1 else "delay and sigma"
    figure.suptitle(f"{cell} {name}: {shown} against load", y=0.975, size=11, weight="bold")
    axes = figure.subplots(3, 2, gridspec_kw={"left": 0.1, "right": 0.97, "top": 0.93, "bottom": 0.08,
                                                "hspace": 0.38, "wspace": 0.28})
    loads = fine_loads(arc["sigma_index_2"])
    picks = picked_slews(arc, design_slew)
    for column, (edge, table) in enumerate(EDGES.items()):
        typical = liberty.default_nominal(edge_states(arc, table), table)
        tables = band_tables(arc, table)
        delay, sigma = axes[0][column], axes[1][column]
        for colour, i in zip(COLOURS, picks):
            slew = arc["sigma_index_1"][i]
            lines = {name: ps(curve(arc["sigma_index_1"], arc["sigma_index_2"], values, slew, loads))
                     for name, values in tables.items()}
            label = f"{slew:.4g} ns"
            delay.fill_between(loads, lines["low"], lines["high"], color=colour, alpha=0.2, linewidth=0)
            delay.plot(loads, lines["early_mean"], color=colour, linestyle="--", linewidth=1)
            delay.plot(loads, lines["late_mean"], color=colour, linewidth=1, label=label)
            if any(abs(slew - value) <= 1e-9 * slew for value in arc["index_1"]):
                k = min(range(len(arc["index_1"])), key=lambda k: abs(arc["index_1"][k] - slew))
                nominal_loads = fine_loads(arc["index_2"])
                delay.plot(nominal_loads, ps(curve(arc["index_1"], arc["index_2"], typical, slew, nominal_loads)),
                           color=colour, linestyle=":", linewidth=0.8)
                delay.plot(arc["index_2"], ps(typical[k]), color=colour, linestyle="none", marker=".")
            sigma.plot(loads, lines["early_sigma"], color=colour, linestyle="--", linewidth=1)
            sigma.plot(loads, lines["late_sigma"], color=colour, linewidth=1, label=label)
        delay.set_title(f"{table}: early to late three-sigma band", size=9)
        delay.set_ylabel("delay (ps)", size=8)
        sigma.set_title(f"ocv_sigma_{table}: early dashed, late solid", size=9)
        sigma.set_ylabel("sigma (ps)", size=8)
        delay.legend(title="input slew; dashed early mean, solid late\nmean, dots and dotted line nominal",
                     fontsize=6, title_fontsize=6, loc="upper left")
        sigma.legend(title="input slew", fontsize=6, title_fontsize=6, loc="upper left")
        spread = axes[2][column]
        if len(edge_states(arc, table)) > 1:
            i = picks[1]
            for state in edge_states(arc, table):
                spread.plot(loads, ps(curve(arc["sigma_index_1"], arc["sigma_index_2"], state["mean"][table],
                                            arc["sigma_index_1"][i], loads)), linewidth=1, label=state["label"])
                spread.plot(arc["sigma_index_2"], ps(state["mean"][table][i]), color=spread.lines[-1].get_color(),
                            linestyle="none", marker=".")
            spread.set_title(f"{table}: sample mean per state at {arc['sigma_index_1'][i]:.4g} ns", size=9)
            spread.set_ylabel("delay (ps)", size=8)
            spread.legend(title="state", fontsize=6, title_fontsize=6, ncol=2, loc="upper left")
        else:
            spread.set_axis_off()
            spread.text(0.5, 0.5, "one state: no state spread", ha="center", va="center", size=9,
                        transform=spread.transAxes)
    for axis in axes.flat:
        if axis.axison:
            axis.set_xscale("log")
            axis.set_xlabel("external load (pF)", size=8)
            axis.tick_params(labelsize=7)
            axis.grid(True, which="both", linewidth=0.3, alpha=0.5)
    sheet.close()


# TEXT OF ONE ARC

def fit_lines(fit, kfactor):
    units, slews, loads = kfactor["units"], kfactor["slews"], kfactor["loads"]
    where = f"{ROLES[fit['role']]}, output {fit['edge']}, state {fit['state']}"
    domain = (f"domain: slew {slews[0]:.4g} to {slews[-1]:.4g} ns, external load {loads[0]:.4g} to {loads[-1]:.4g} pF "
              f"(TRd {kfactor['design']['slew']:.4g} ns, CLd {kfactor['design']['load']:.4g} pF)")
    if "failure" in fit:
        return [f"{where}: no equation, the fit failed: {fit['failure']}", domain]
    worst = fit["worst"]
    error = (f"worst withheld error {worst['error_ps']:.3f} ps against the bound {worst['bound_ps']:.3f} ps "
             f"at {worst['slew']:.4g} ns, {worst['load']:.4g} pF")
    if not fit["passes"]:
        return [f"{where}: no equation, the fit misses a withheld point: {error}", domain]
    terms = ", ".join(f"{key} = {fit['coefficients'][key]:.6g} {units[key]}" for key in COEFFICIENTS)
    return [f"{where}: {terms}", domain, error]


def triple_text(arc, table, design):
    try:
        values = triple(arc, table, *design)
    except TripleError:
        return "-"
    return f"{values['min'] * 1e3:.2f}:{values['typ'] * 1e3:.2f}:{values['max'] * 1e3:.2f} ps"


def arc_text(sheet, arc, figure, fits, kfactor, design):
    name = liberty.arc_name(arc)
    states = arc["states"]
    sheet.heading(f"Arc {name}: {arc['related_pin']} to {arc['output']}, {arc['timing_sense']}")
    sheet.text(f"{len(states)} state{'s' if len(states) > 1 else ''}; ordering class: {figure['class']}.")
    sheet.table(["state", "when", "sdf_cond", "samples"],
                [[state["label"], state["when"], state["sdf_cond"], state["samples"]] for state in states])
    sheet.gap()
    rows = []
    for edge in EDGES:
        point = largest_delta(figure["ordering"], edge)
        rows.append([edge, f"{point['DD'] * 1e3:.3f}", f"{point['limit'] * 1e3:.3f}", point["early"],
                     point["late"], "yes" if all(p["holds"] for r in figure["ordering"][edge] for p in r) else "no"])
    sheet.text("Largest DD over the LVF grid per output edge, with 3 (sigma early + sigma late) at that point:")
    sheet.table(["edge", "DD ps", "limit ps", "early state", "late state", "ordering holds everywhere"], rows)
    sheet.gap()
    sheet.text(f"min:typ:max at the design point, input slew {design[0]:.6g} ns, external load {design[1]:.6g} pF:")
    for table in EDGES.values():
        try:
            values = triple(arc, table, *design)
            sheet.text(f"{table}  {triple_text(arc, table, design)}  (early state {values['early']}, "
                       f"late state {values['late']})", mono=True, size=8)
        except TripleError as error:
            sheet.text(f"{table}  not available: {error}", mono=True, size=8)
    sheet.gap()
    sheet.text("k-factor fits, delay = D + A (TR - TRd) + B (CL - CLd) + X (CL - CLd)^2 + Y (TR - TRd)^2, "
               f"each checked at {len(kfactor['withheld'])} withheld points of the local grid:")
    if not fits:
        sheet.text("no fit of this arc in the k-factor results.", indent=0.02)
    for fit in sorted(fits, key=lambda fit: (list(EDGES).index(fit["edge"]), list(ROLES).index(fit["role"]))):
        for number, line in enumerate(fit_lines(fit, kfactor)):
            sheet.text(line, size=8, indent=0.02 if number == 0 else 0.04)
    if len(states) > 1:
        sheet.gap()
        sheet.text(default_group_statement(), weight="bold")


def default_group_statement():
    return ("The default timing group stands for all states of this arc in late (setup) analysis only. "
            "Early (hold) analysis must use the conditional groups, because the default group's early bound "
            "lies DD above the fastest state's.")


# TITLE PAGE

def load_lines(outputs):
    """What the loads of this sheet and the Liberty's max_capacitance mean, per output."""
    lines = ["Loads on this sheet are external: the capacitance on the output net besides the output pin itself."]
    for pin, item in outputs.items():
        if "three_state" not in item:
            lines.append(f"{pin} has no capacitance of its own, so its max_capacitance, as total output net "
                         f"capacitance, is also its largest external load.")
            continue
        lines.append(f"The Liberty indexes the tables of {pin} on the total output net capacitance: the external "
                     f"load plus {item['rise_capacitance']:.6f} pF ({pin}'s rise_capacitance) for a rising output and "
                     f"{item['fall_capacitance']:.6f} pF (its fall_capacitance) for a falling one. Its "
                     f"max_capacitance is the largest external load, {item['max_capacitance']:.6g} pF, plus the "
                     f"larger of the two.")
    return lines

def title_page(sheet, name, samples, info, reduced, figures, design):
    sheet.text(name, size=18, weight="bold")
    sheet.gap(4)
    for line in run_lines(samples, reduced):
        sheet.text(line, size=8)

    # PINS
    sheet.heading("Pins")
    sheet.text(f"Area {reduced['area']:.4f} um^2. Capacitances in pF.")
    rows = [[pin, "input", f"{item['capacitance']:.6f}", f"{item['rise_capacitance']:.6f}",
             f"{item['fall_capacitance']:.6f}", "", ""] for pin, item in reduced["inputs"].items()]
    for pin, item in reduced["outputs"].items():
        own = [f"{item[key]:.6f}" if "three_state" in item else ""
               for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
        rows.append([pin, "output", *own, item["function"], f"{liberty.max_capacitance(item):.6g}"])
    sheet.table(["pin", "direction", "capacitance", "rise_capacitance", "fall_capacitance", "function",
                 "max_capacitance"], rows)
    for line in load_lines(reduced["outputs"]):
        sheet.text(line, size=8)

    # ARCS
    sheet.heading("Arcs")
    sheet.text(f"Design point: input slew {design[0]:.6g} ns, external load {design[1]:.6g} pF. DD is the "
               f"largest over the LVF grid per output edge.")
    written = {liberty.arc_name(arc) for arc in reduced["arcs"]}
    rows = []
    for item in info["arcs"]:
        figure = figures["arcs"].get(item["name"])
        deltas = [f"{largest_delta(figure['ordering'], edge)['DD'] * 1e3:.2f}" if figure else "-" for edge in EDGES]
        rows.append([item["name"], len(item["states"]), *deltas, figure["class"] if figure else "-",
                     "written" if item["name"] in written else "left out"])
    sheet.table(["arc", "states", "DD rise ps", "DD fall ps", "class", "Liberty"], rows)
    sheet.gap()
    sheet.text("min:typ:max of the written arcs at the design point, in ps (min the early state's mean less "
               "three sigma, typ the default group's nominal, max the late state's mean plus three sigma):")
    rows = [[liberty.arc_name(arc), *(triple_text(arc, table, design) for table in EDGES.values())]
            for arc in reduced["arcs"]]
    sheet.table(["arc", *EDGES.values()], rows)
    if figures["left_out"]:
        sheet.heading("Arcs left out", size=10)
        labels = {item["name"]: item["states"] for item in info["arcs"]}
        for arc, cause in sorted(figures["left_out"].items()):
            sheet.text(f"{arc} (states {' '.join(labels.get(arc, []))}): {cause}", size=8)
    sheet.close()


# STAGE

def run(context, name):
    """build/datasheet/CELL.pdf: pins, arcs, min:typ:max, k-factor fits and plots from the reduced results."""
    info = shared.result("cells", name, "prepare")
    reduced = shared.result("reduced", name, "reduce")
    figures = shared.result("figures", name, "reduce")
    nominal = shared.result("nominal", name)
    kfactor = shared.result("kfactor", name)
    design = design_point(nominal)
    for arc in reduced["arcs"]:
        if liberty.arc_name(arc) not in figures["arcs"]:
            raise shared.FlowError(f"{name} {liberty.arc_name(arc)}: no ordering figures in the reduce results")
    path = shared.BUILD / "datasheet" / f"{name}.pdf"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    try:
        with PdfPages(temporary, metadata={"Title": f"{name} datasheet", "Creator": "vaspread"}) as pdf:
            sheet = Sheet(pdf, f"{name} datasheet")
            title_page(sheet, name, context.spec["samples"], info, reduced, figures, design)
            for arc in reduced["arcs"]:
                arc_name = liberty.arc_name(arc)
                sheet.page()
                arc_text(sheet, arc, figures["arcs"][arc_name],
                         [fit for fit in kfactor["fits"] if fit["arc"] == arc_name], kfactor, design)
                sheet.close()
                plot_arc(sheet, name, arc, design[0])
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    temporary.replace(path)
    return path
