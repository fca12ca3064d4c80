from .. import shared, stats
from ..checks.unseen import nominal_figure, sample_figure


def run(context, name):
    """Tables per state, the default-group inputs, DD and ordering, and every arc left out with its cause."""
    cell = context.cell(name)
    info = shared.read_json(shared.BUILD / "cells" / f"{name}.json", "prepare")
    maxload = shared.read_json(shared.BUILD / "maxload" / f"{name}.json", "maximum load")
    nominal = shared.read_json(shared.BUILD / "nominal" / f"{name}.json", "nominal")
    samples = shared.read_json(shared.BUILD / "samples" / f"{name}.tables.json", "sample")
    pins = shared.read_json(shared.BUILD / "capacitance" / f"{name}.json", "capacitance")
    bounds = context.spec["bounds"]
    lvf = shared.read_json(shared.BUILD / "lvf" / f"{name}.json", "LVF refinement")
    records = {shared.point_key(r["arc"], r["state"], r["slew"], r["load"]): r for r in samples["points"]}
    left_out = {**nominal["left_out"], **lvf["left_out"]}
    arcs, figures = [], {"cell": name, "arcs": {}, "left_out": left_out,
                         "margins": nominal.get("margins", {}), "full": nominal.get("full", {})}

    for arc in cell.arcs():
        if arc.name in left_out:
            continue
        axes = nominal["axes"][arc.name]
        slews, loads = lvf["axes"][arc.name]["slew"], lvf["axes"][arc.name]["load"]
        states, means, sigmas, unseen = [], {}, {}, []
        try:
            for state in arc.states:
                quantities = arc.quantities(state)
                tables = {q: shared.table(arc, state, q, axes["slew"], axes["load"], nominal["results"])
                          for q in quantities}
                mean = {q: [[0.0] * len(loads) for _ in slews] for q in quantities}
                sigma = {q: [[0.0] * len(loads) for _ in slews] for q in quantities}
                for i, s in enumerate(slews):
                    for j, c in enumerate(loads):
                        record = records.get(shared.point_key(arc.name, state.label, s, c))
                        where = f"{arc.name} state {state.label} at {s:g} ns, {c:g} pF"
                        if record is None:
                            raise shared.FlowError(f"{where}: no samples")
                        if record["failures"]:
                            failure = record["failures"][0]
                            raise shared.FlowError(f"{where}: sample seed {failure['seed']} failed after "
                                                   f"{failure['attempts']} runs: {failure['cause']}")
                        for q in quantities:
                            mean[q][i][j], sigma[q][i][j] = stats.moments(record["values"][q], where)
                found = [record for record in samples["points"] if record["arc"] == arc.name
                         and record["state"] == state.label and record["kind"] == "unseen"]
                if not found:
                    raise shared.FlowError(f"{arc.name} state {state.label}: no samples at an unseen point")
                for record in found:
                    unseen.append(sample_figure(arc, state, record, axes, tables, slews, loads, sigma, bounds))
                entry = {"when": state.when, "sdf_cond": state.sdf_cond, "label": state.label,
                         "nominal": tables, "mean": mean, "sigma": sigma,
                         "samples": len(samples["points"][0]["seeds"])}
                if arc.three_state:
                    entry.update(edges=list(arc.output_edges(state)), level=arc.levels[state.label])
                states.append(entry)
                means[state.label], sigmas[state.label] = mean, sigma
        except (shared.FlowError, stats.StatisticsError, KeyError) as error:
            left_out[arc.name] = str(error)
            continue
        nominal_unseen = nominal_figure(arc, axes, nominal["results"], bounds)
        misses = [item for item in unseen if not item["passes"]]
        if not nominal_unseen["passes"] or misses:
            worst = misses[0] if misses else nominal_unseen
            left_out[arc.name] = f"unseen point missed: {worst['text']}"
        labels = [state.label for state in arc.states]
        table = stats.arc_ordering(labels, means, sigmas)
        figures["arcs"][arc.name] = {
            "states": labels, "ordering": table, "class": stats.classify(table),
            "unseen_nominal": nominal_unseen, "unseen_samples": unseen,
        }
        if arc.name in left_out:
            continue
        written = {"output": arc.output, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                   "index_1": axes["slew"], "index_2": axes["load"],
                   "sigma_index_1": slews, "sigma_index_2": loads, "states": states}
        if arc.three_state:
            written["timing_type"] = arc.timing_type
        arcs.append(written)
    reduced = {"cell": name, "area": info["area"],
               "pg_pins": dict(cell.pg_pins),
               "inputs": {pin: {key: pins["pins"][pin][key] for key in
                                ("capacitance", "rise_capacitance", "fall_capacitance")} for pin in cell.inputs},
               "outputs": {output: outputs_entry(cell, output, pins, maxload) for output in cell.outputs},
               "arcs": arcs}
    shared.write_json(shared.BUILD / "reduced" / f"{name}.json", reduced)
    shared.write_json(shared.BUILD / "figures" / f"{name}.json", figures)
    return reduced, figures


def outputs_entry(cell, output, pins, maxload):
    """Function and maximum load of an output; a three-state output adds its condition and its capacitance
    with the driver off."""
    entry = {"function": cell.outputs[output], "max_capacitance": maxload["max_capacitance"]}
    if output in cell.three_state:
        if output not in pins["pins"]:
            raise shared.FlowError(f"{cell.name} {output}: the capacitance stage measured no capacitance with the "
                                   f"driver off")
        entry["three_state"] = cell.three_state[output]
        entry.update({key: pins["pins"][output][key] for key in ("capacitance", "rise_capacitance",
                                                                 "fall_capacitance")})
    return entry
