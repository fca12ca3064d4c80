from vaspread import sdf
from vaspread.checks.dcalc_read import DcalcError, read_instance_reports
from vaspread.sdf import QUANTITY, SdfError

# OpenSTA's output edge of the 01 and 10 entries. Every other entry is named as OpenSTA names its edge.
ANNOTATED_EDGES = {"01": "rise", "10": "fall"}
# A pin that only switches a three-state driver never moves the output between driven levels, so OpenSTA
# has no arc for these entries of its six-entry path; Icarus applies them when the data input moves too.
DRIVEN_ONLY = ("01", "10")
INPUT_EDGES = {"posedge": "rise", "negedge": "fall"}


# OPENSTA'S ANNOTATED DELAYS

def read_annotated(text):
    """Every arc of report_dcalc -max and -min after read_sdf, with the delay (ns) it was annotated with,
    or None where report_dcalc prints no annotated value."""
    try:
        _, reports = read_instance_reports(text, ("max", "min"), ("time",))
    except DcalcError as error:
        raise SdfError(str(error)) from error
    arcs = []
    for report in reports:
        for block in report.blocks:
            for arc in block.arcs:
                arcs.append({"instance": report.instance, "input": arc.from_pin, "output": arc.to_pin,
                             "input_edge": arc.input_edge, "output_edge": arc.output_edge,
                             "min_max": report.min_max, "sense": block.sense, "role": block.role,
                             "cond": block.cond,
                             "annotated": None if arc.annotated is None else arc.annotated / 1e-9})
    return arcs


def arc_text(arc):
    symbols = {"rise": "^", "fall": "v"}
    output = symbols.get(arc["output_edge"], arc["output_edge"].upper())
    return f"{arc['input']} {symbols[arc['input_edge']]} -> {arc['output']} {output}"


def compare_annotated(iopaths, arcs, warnings, digits=sdf.DIGITS):
    """Each entry's min and max against the delay OpenSTA annotated from it on every arc the entry stands for.

    An entry that no OpenSTA arc stands for, an arc that no entry annotated, and an annotated delay that is
    not the written one fail. The 01 and 10 entries of a six-entry path have no arc in OpenSTA by design;
    each such entry is noted, and compared where OpenSTA has an arc after all. OpenSTA keeps a delay in
    single precision and prints it to digits decimals.
    """
    failures = [f"OpenSTA {warning}" for warning in warnings]
    notes = []
    used, compared = set(), 0
    for row in iopaths:
        port = " ".join(filter(None, (row["edge"], row["input"])))
        for entry in [name for name in QUANTITY if name in row]:
            edge = ANNOTATED_EDGES.get(entry, entry)
            where = f"{row['instance']} {port} -> {row['output']} {entry}"
            found = [k for k, arc in enumerate(arcs)
                     if (arc["instance"], arc["input"], arc["output"], arc["output_edge"]) ==
                     (row["instance"], row["input"], row["output"], edge)
                     and arc["input_edge"] == INPUT_EDGES.get(row["edge"], arc["input_edge"])]
            if not found and entry in DRIVEN_ONLY and "0z" in row:
                notes.append(f"{where}: no OpenSTA arc, as {row['input']} only switches the driver; the Icarus "
                             f"gate applies this entry")
                continue
            if not found:
                listed = sorted({arc_text(arc) for arc in arcs
                                 if (arc["instance"], arc["input"], arc["output"]) ==
                                 (row["instance"], row["input"], row["output"])})
                failures.append(f"{where}: OpenSTA has no arc of output edge {edge} to annotate, so it reads "
                                f"nothing of this entry; its {row['input']} -> {row['output']} arcs are "
                                f"{', '.join(listed) or 'none'}")
                continue
            for min_max in ("max", "min"):
                if not any(arcs[k]["min_max"] == min_max for k in found):
                    failures.append(f"{where}: OpenSTA reports no {min_max} arc of output edge {edge}")
            for k in found:
                used.add(k)
                arc = arcs[k]
                written = row[entry][arc["min_max"]]
                if arc["annotated"] is None:
                    failures.append(f"{where}: OpenSTA arc {arc_text(arc)} ({arc['min_max']}) is not annotated")
                    continue
                compared += 1
                if abs(arc["annotated"] - written) > 10.0 ** -digits + abs(written) * 2.0 ** -22:
                    failures.append(f"{where}: OpenSTA annotates {arc_text(arc)} ({arc['min_max']}) with "
                                    f"{arc['annotated']:.{digits}f} ns, written {written:.{sdf.DECIMALS}f} ns")
    for k, arc in enumerate(arcs):
        if k not in used:
            state = "not annotated" if arc["annotated"] is None else f"annotated {arc['annotated']:.{digits}f} ns"
            failures.append(f"{arc['instance']} {arc_text(arc)} ({arc['min_max']}): {state}, and no written "
                            f"entry stands for it")
    if not arcs:
        failures.append("OpenSTA reports no arc")
    return {"compared": compared, "failures": failures, "notes": notes}
