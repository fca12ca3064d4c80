from . import decks, runs, shared, spec, tristate

SAMPLE_MARGIN = 1.1                  # Monte Carlo window over the nominal run's last crossing


def sample_points(context, cell, nominal, wanted):
    points = []
    for arc, state, s, c, kind in wanted:
        reference = nominal["results"].get(shared.point_key(arc.name, state.label, s, c))
        if reference is None or "failure" in reference:
            raise shared.FlowError(f"{cell.name} {arc.name} {state.label}: no nominal run at {s:g} ns, {c:g} pF")
        if arc.three_state:
            points.append((three_state_point(context, arc, state, s, c, reference), kind))
            continue
        probe = decks.Point(arc, state, s * 1e-9, c * 1e-12, 0, 0, 0)
        first, second = probe.edges
        # A run that starts from its DC operating point needs no settled end: it stops a margin
        # after the nominal run's last crossing, or after the input's own crossing if that is later.
        rise_input = decks.input_crossing(probe, context.thresholds, "rise")
        fall_input = decks.input_crossing(probe, context.thresholds, "fall")
        point = decks.Point(arc, state, s * 1e-9, c * 1e-12,
                            window_rise=SAMPLE_MARGIN * max(reference[f"cross_{first}"], rise_input) + 20e-12,
                            window_fall=SAMPLE_MARGIN * max(reference[f"cross_{second}"], fall_input) + 20e-12,
                            transition_rise=reference[f"{first}_transition"],
                            transition_fall=reference[f"{second}_transition"],
                            steps=decks.STEPS_SAMPLE, settled=False)
        points.append((point, kind))
    return points


def three_state_point(context, arc, state, slew, load, reference):
    """An enable run stops a margin after the nominal run's last crossing, or after the input's own crossing
    if that is later; a disable run keeps the nominal window, which follows the input ramp alone."""
    if arc.timing_type == "three_state_disable":
        return tristate.disable_point(arc, state, slew * 1e-9, load * 1e-12, context.thresholds)
    probe = tristate.Point(arc, state, slew * 1e-9, load * 1e-12, window=0.0)
    edge = probe.output_edge
    crossing = decks.input_crossing(probe, context.thresholds, probe.input_edge)
    return tristate.Point(arc, state, slew * 1e-9, load * 1e-12,
                          window=SAMPLE_MARGIN * max(reference[f"cross_{edge}"], crossing) + 20e-12,
                          transition=reference[f"{edge}_transition"], settled=False)


def run_samples(context, cell, nominal, wanted, run, run_seed, samples, merge=False):
    """Samples of the wanted points written to build/samples/CELL.RUN.json, merged into it when asked."""
    points = sample_points(context, cell, nominal, wanted)
    seeds = [spec.seed(run_seed, k) for k in samples]
    outcome, parameters = runs.run_points(context, cell, [point for point, _ in points], f"{run} samples",
                                          model="mismatch", seeds=seeds, read_parameters=True,
                                          label=f"{cell.name} {run}")
    path = shared.BUILD / "samples" / f"{cell.name}.{run}.json"
    records = {}
    drawn = {str(seed): value for seed, value in parameters.items()}
    if merge:
        earlier = shared.read_json(path, "sample")
        for record in earlier["points"]:
            records[shared.point_key(record["arc"], record["state"], record["slew"], record["load"])] = record
        # A later deck of the same seed must have drawn the same mismatch as the first one.
        for seed, value in drawn.items():
            if seed in earlier["parameters"] and earlier["parameters"][seed] != value:
                raise shared.FlowError(f"{cell.name} seed {seed}: a later deck drew other device parameters")
        drawn = {**earlier["parameters"], **drawn}
    for point, kind in points:
        slew, load = float(f"{point.slew * 1e9:.6g}"), float(f"{point.load * 1e12:.6g}")
        record = {"arc": point.arc.name, "state": point.state.label, "slew": slew, "load": load,
                  "kind": kind, "seeds": seeds,
                  "values": {quantity: [] for quantity in point.arc.quantities(point.state)},
                  "failures": []}
        for seed in seeds:
            value = outcome[seed][point.tag]
            if "failure" in value:
                record["failures"].append({"seed": seed, "cause": value["failure"], "attempts": value["attempts"]})
                continue
            for quantity in record["values"]:
                record["values"][quantity].append(value[quantity] * 1e9)
        records[shared.point_key(point.arc.name, point.state.label, slew, load)] = record
    data = {"cell": cell.name, "run": run, "run_seed": run_seed, "points": list(records.values()),
            "parameters": drawn}
    shared.write_json(path, data)
    return data
