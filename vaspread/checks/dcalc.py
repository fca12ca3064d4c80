import argparse
import json
import math
import re
import sys
from pathlib import Path

from vaspread import opensta, spec
from vaspread.checks.libertyread import LibertyReadError, read_liberty
from vaspread.checks.dcalc_compare import compare
from vaspread.checks.dcalc_read import KINDS, QUANTITIES, DcalcError, liberty_units, library_name, parse_result
from vaspread.spec import ROOT

TCL = ROOT / "sta" / "dcalc.tcl"
FOLDER = ROOT / "build" / "dcalc"
REPORT = ROOT / "build" / "report" / "dcalc.json"
DIGITS = 9                           # at 6, a load rounded to 1e-6 pF moves a delay by up to 0.005 ps


# CASES

def cell_tables(groups):
    return [table for timing_groups in groups.values() for group in timing_groups
            for kind in KINDS for table in group[kind].values()]


def into(low, high, share):
    return float(f"{low + share * (high - low):.6g}")


def interior(tables, axis):
    """A third of the way into the middle interval of the cell's axes taken together, on no table's grid."""
    values = sorted({value for table in tables for value in table[axis]})
    middle = (len(values) - 1) // 2
    return into(values[middle], values[middle + 1], 1 / 3)


def last(tables, axis, cell):
    """A third and two thirds of the way into the span that lies in the last interval of every table."""
    low = max(table[axis][-2] for table in tables)
    high = min(table[axis][-1] for table in tables)
    if not low < high:
        raise DcalcError(f"the last intervals of the {axis} axes of {cell} share no value")
    return into(low, high, 1 / 3), into(low, high, 2 / 3)


def used_cells(cells, netlist):
    text = Path(netlist).read_text()
    used = {cell for cell in cells if re.search(rf"(?<![\w$\\]){re.escape(cell)}(?![\w$])", text)}
    if not used:
        raise DcalcError(f"{netlist} instantiates no cell of the Liberty")
    return used


def choose_cases(cells, used):
    """Per cell, slews and loads inside an interior interval and inside the last interval.

    sta/dcalc.tcl gives an input port the slews of the first cell it drives and a net the loads of
    the cell that drives it; an instance that drives others sees their pin loads on top.
    """
    cases = {"interior": {}, "last": {}}
    for cell in sorted(used):
        tables = cell_tables(cells[cell])
        if not tables:
            continue
        if any(len(table[axis]) < 2 for table in tables for axis in ("index_1", "load")):
            raise DcalcError(f"a table of {cell} has an axis of fewer than two values")
        # set_load gives the external load, so the points are taken on index_2 less the pin's own capacitance.
        slew, load = interior(tables, "index_1"), interior(tables, "load")
        cases["interior"][cell] = [slew, slew, load, load]
        cases["last"][cell] = [*last(tables, "index_1", cell), *last(tables, "load", cell)]
    if not cases["interior"]:
        raise DcalcError("no cell of the netlist has a timing table")
    return cases


def tcl_cases(cases):
    """Each case's name and a dict of cell to slew rise, slew fall, load rise and load fall, as a Tcl list."""
    parts = []
    for name, cells in cases.items():
        entries = " ".join(f"{cell} {{{' '.join(repr(value) for value in values)}}}" for cell, values in cells.items())
        parts.append(f"{name} {{{entries}}}")
    return " ".join(parts)


# OPENSTA

def run_sta(liberty, netlist, top, cases, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "sta.txt"
    settings = {"LIBERTY": Path(liberty), "NETLIST": Path(netlist), "TOP": top, "CASES": tcl_cases(cases),
                "DIGITS": DIGITS, "RESULT": result}
    return opensta.run(TCL, "VASPREAD_DCALC_", settings, folder / "sta.log", result, DcalcError)


# GATE

def unreported(used, reports):
    """A cell whose outputs sta/dcalc.tcl does not list would otherwise pass with nothing compared."""
    reported = {report.cell for report in reports}
    return [f"{cell} is instantiated, but OpenSTA reports none of its arcs" for cell in sorted(used - reported)]


def run_gate(liberty, netlist, top, folder=FOLDER):
    bound_ps = spec.load()["bounds"]["interpolation_ps"]
    cells = read_liberty(liberty)
    units = liberty_units(liberty)
    cases = choose_cases(cells, used_cells(cells, netlist))
    text, warnings = run_sta(liberty, netlist, top, cases, folder)
    result = parse_result(text)
    for quantity in ("time", "capacitance"):
        if not math.isclose(result.units[quantity], units[quantity], rel_tol=1e-9):
            raise DcalcError(f"OpenSTA reports {quantity} in units of {result.units[quantity]:g}, "
                             f"the Liberty's are {units[quantity]:g}")
    if result.cases != sorted(cases):
        raise DcalcError(f"OpenSTA result holds cases {sorted(result.cases)}, not {sorted(cases)}")
    comparison = compare(result, cells, bound_ps, library_name(liberty))
    comparison.failures += unreported(used_cells(cells, netlist), result.reports)
    return {
        "liberty": str(liberty),
        "netlist": str(netlist),
        "top": top,
        "bound_ps": bound_ps,
        "digits": result.digits,
        "cases": {name: {cell: dict(zip(("slew_rise", "slew_fall", "load_rise", "load_fall"), values))
                         for cell, values in case.items()} for name, case in cases.items()},
        "instances": len({report.instance for report in result.reports}),
        "reports": len(result.reports),
        "comparisons": sum(comparison.count.values()),
        "count": comparison.count,
        "worst": comparison.worst,
        "told_apart": {way: sorted(keys) for way, keys in comparison.told_apart.items()},
        "ambiguous": comparison.ambiguous,
        "misses": comparison.misses,
        "failures": comparison.failures,
        "warnings": warnings,
    }


def show(summary):
    print(f"dcalc: {summary['instances']} instances, {summary['reports']} reports, bound {summary['bound_ps']:g} ps")
    for name, case in summary["cases"].items():
        for cell, values in case.items():
            print(f"dcalc: case {name} {cell}: slew {values['slew_rise']:.6g}/{values['slew_fall']:.6g}, "
                  f"load {values['load_rise']:.6g}/{values['load_fall']:.6g} (rise/fall, Liberty units)")
    print(f"{'quantity':24s} {'compared':>8s} {'worst ps':>10s}  where")
    for quantity in QUANTITIES:
        worst = summary["worst"][quantity]
        shown = "-" if worst is None else f"{worst['difference_ps']:+.6f}"
        where = "" if worst is None else worst["where"]
        print(f"{quantity:24s} {summary['count'][quantity]:8d} {shown:>10s}  {where}")
    told = summary["told_apart"]
    print(f"dcalc: {summary['comparisons']} comparisons; arc sets told apart by when {len(told['by when'])}, "
          f"by tables {len(told['by tables'])}, not told apart {len(summary['ambiguous'])}")
    for key, count in summary["ambiguous"].items():
        print(f"dcalc: not told apart: {key} ({count} groups)")
    for warning in summary["warnings"]:
        print(f"dcalc: OpenSTA {warning}")
    for row in summary["misses"]:
        print(f"dcalc: MISS {row['quantity']} {row['where']} at {row['slew_ns']:.6f} ns, {row['load_pf']:.6f} pF: "
              f"OpenSTA {row['opensta_ps']:.6f} ps, ours {row['ours_ps']:.6f} ps")
    for failure in summary["failures"]:
        print(f"dcalc: FAIL {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.checks.dcalc")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog")
    parser.add_argument("top", help="top module")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="OpenSTA's result and log")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        summary = run_gate(arguments.liberty, arguments.netlist, arguments.top, arguments.folder)
    except (DcalcError, LibertyReadError, spec.SpecError, OSError) as error:
        print(f"dcalc: FAIL {error}")
        return 1
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(json.dumps(summary, indent=1))
    show(summary)
    if summary["comparisons"] == 0:
        print("dcalc: FAIL no value was compared")
        return 1
    return 1 if summary["misses"] or summary["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
