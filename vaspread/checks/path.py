import argparse
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

import jinja2

from vaspread import kit, logic, shared, simulate, spec
from vaspread.stages.prepare import write_netlists
from vaspread.checks.path_sta import (EDGES, PathError, check_side_sources, path_text, read_constraints,
                                      read_emitted, read_netlist, run_sta, write_subcircuits)
from vaspread.spec import ROOT

CASE = ROOT / "tests" / "cases" / "path"
CONSTRAINTS = "path.sdc"
DECKS = ROOT / "decks"
RAMP_TOLERANCE = 0.01                # share, emitted input ramp against the input transition
STEPS_PER_RAMP = 20
STEP_RANGE = (1e-12, 10e-12)         # s, tran maximum step
LEAD_FLOOR = 50e-12                  # s, quiet time before the first input edge
WINDOW_DELAYS = 3                    # STA path delays given to each input edge to settle
WINDOW_FLOOR = 0.5e-9                # s
COMPARISON = "local mismatch: RSS"


# SEED

def read_seed(path=spec.CHECKS_PATH, configuration=None):
    """The path run's own run seed; it must differ from the run seeds of the table and independent runs."""
    try:
        seed = spec.checks("path", (), path).get("run_seed")
    except spec.SpecError as error:
        raise PathError(str(error)) from error
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise PathError(f"{Path(path).name} has no whole number path.run_seed")
    samples = (configuration or spec.load())["samples"]
    for name in ("tables_seed", "independent_seed"):
        if seed == samples[name]:
            raise PathError(f"path.run_seed {seed} is the run seed samples.{name} of the specification")
    return seed


# DECK

def time_seconds(header):
    units = {"1ns": 1e-9, "1ps": 1e-12}
    if header["time_unit"] not in units:
        raise PathError(f"Liberty time_unit {header['time_unit']} is not supported")
    return units[header["time_unit"]]


def check_ramp(deck, constraints, header):
    """The emitted input ramp must carry the transition that STA was given."""
    edge = deck.start_edge
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    expected = constraints.transition * time_seconds(header) / span
    if abs(deck.ramp - expected) > RAMP_TOLERANCE * expected:
        raise PathError(f"{deck.path.name} ramps the input in {deck.ramp:.4e} s, "
                        f"the input transition gives {expected:.4e} s")


def window_of(timing, ramp):
    """Time allowed for each input edge to cross the path and settle."""
    return max(WINDOW_DELAYS * max(timing.delay.values()) + 2 * ramp, WINDOW_FLOOR)


def render_deck(template, seed, emitted, cells, header, constraints, timing):
    supply = header["nom_voltage"]
    ramp = emitted["rise"].ramp
    lead = max(ramp, LEAD_FLOOR)
    window = window_of(timing, ramp)
    starts = {"rise": lead, "fall": lead + window}
    pwl = [(0.0, 0.0), (starts["rise"], 0.0), (starts["rise"] + ramp, supply),
           (starts["fall"], supply), (starts["fall"] + ramp, 0.0)]
    measures = []
    for edge in EDGES:
        output_edge = emitted[edge].end_edge
        measures.append({
            "name": f"path_{edge}",
            "after": starts[edge] - lead / 2,
            "trig_edge": edge,
            "trig_volts": supply * header[f"input_threshold_pct_{edge}"] / 100.0,
            "targ_edge": output_edge,
            "targ_volts": supply * header[f"output_threshold_pct_{output_edge}"] / 100.0,
        })
    return template.render(
        seed=seed, start=constraints.start, end=constraints.end,
        temperature=f"{header['nom_temperature']:g}", cells=cells, path=path_text(emitted["rise"]),
        pwl=pwl, load=constraints.load * 1e-12, step=min(max(ramp / STEPS_PER_RAMP, STEP_RANGE[0]), STEP_RANGE[1]),
        stop=starts["fall"] + window, measures=measures)


def template():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("path.sp.j2")


# SAMPLES

def simulate_samples(decks, tags, workers):
    catalog = logic.load_catalog()
    context = simulate.Context.of(kit.Kit(catalog["kit"], catalog["library"]))
    jobs = [simulate.Job(deck, tag) for deck, tag in zip(decks, tags)]
    return simulate.run(jobs, context, workers, progress=False, label="path samples")


def sample_delays(result, tag, window):
    """Both path delays of one sample; a failed or missing measurement fails the gate."""
    if not isinstance(result, dict):
        raise PathError(f"{tag}: no result")
    if "error" in result:
        raise PathError(f"{tag}: {result['error']}")
    block = result.get("blocks", {}).get("path")
    if block is None:
        raise PathError(f"{tag}: ngspice printed no measurement block")
    delays = {}
    for edge in EDGES:
        name = f"path_{edge}"
        value = block.get(name)
        if value is None:
            raise PathError(f"{tag}: no value for {name}")
        if isinstance(value, dict):
            raise PathError(f"{tag}: {name} failed: {value.get('failure', value)}")
        if not isinstance(value, float) or not math.isfinite(value) or not 0 < value < window:
            raise PathError(f"{tag}: {name} = {value!r} lies outside 0 to {window:.3e} s")
        delays[edge] = value
    return delays


# FIGURES

def mean_error_pct(mean, reference):
    if reference <= 0:
        raise PathError(f"STA path delay {reference!r} is not positive")
    return 100.0 * (mean - reference) / reference


def mean_within(mean, reference, percent):
    return abs(mean_error_pct(mean, reference)) <= percent


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def ratio(numerator, denominator):
    return numerator / denominator if denominator > 0 else None


def figures(timing, delays, bound_pct):
    result = {}
    for edge in EDGES:
        values = [sample[edge] for sample in delays]
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        reference = timing.delay[edge]
        arcs = timing.arcs[edge]
        rss_late = root_sum_square([arc.sigma_late for arc in arcs])
        rss_early = root_sum_square([arc.sigma_early for arc in arcs])
        result[edge] = {
            "output_edge": arcs[-1].output_edge,
            "sta_delay_ps": reference * 1e12,
            "mean_ps": mean * 1e12,
            "error_pct": mean_error_pct(mean, reference),
            "pass": mean_within(mean, reference, bound_pct),
            "sigma_ps": sigma * 1e12,
            "rss_sigma_late_ps": rss_late * 1e12,
            "rss_sigma_early_ps": rss_early * 1e12,
            "sta_sigma_ps": timing.sigma[edge] * 1e12,
            "ratio_to_rss_late": ratio(sigma, rss_late),
            "ratio_to_rss_early": ratio(sigma, rss_early),
            "ratio_to_sta_sigma": ratio(sigma, timing.sigma[edge]),
            "arcs": [{"instance": arc.instance, "from": arc.from_pin, "to": arc.to_pin, "when": arc.when,
                      "input_edge": arc.input_edge, "output_edge": arc.output_edge,
                      "delay_ps": arc.delay * 1e12, "sigma_early_ps": arc.sigma_early * 1e12,
                      "sigma_late_ps": arc.sigma_late * 1e12} for arc in arcs],
        }
    return result


def show(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def report(summary):
    print(f"path gate: {shared.shown(summary['constraints'])}, {summary['samples']} samples, seeds "
          f"{summary['seeds'][0]} to {summary['seeds'][-1]}, mean bound {summary['bound_pct']:g} %")
    print(f"sigma comparison ({summary['comparison']}), reported and not gated")
    print("edge  STA ps   mean ps  error %  sigma ps  RSS late ps  ratio  STA sigma ps  ratio  mean")
    for edge in EDGES:
        row = summary["edges"][edge]
        print(f"{edge:<4}  {row['sta_delay_ps']:7.2f}  {row['mean_ps']:7.2f}  {row['error_pct']:+7.2f}  "
              f"{row['sigma_ps']:8.3f}  {row['rss_sigma_late_ps']:11.3f}  {show(row['ratio_to_rss_late']):>5}  "
              f"{row['sta_sigma_ps']:12.3f}  {show(row['ratio_to_sta_sigma']):>5}  "
              f"{'pass' if row['pass'] else 'MISS'}")


# GATE

def constraints_path(case, name):
    """The constraints file of a case, named inside its folder."""
    if not name or Path(name).name != name or name in (".", ".."):
        raise PathError(f"constraints {name!r} must name a file inside the case folder {case}")
    return Path(case) / name


def run_gate(liberty, netlists, output, workers, case=CASE, constraints_name=CONSTRAINTS, from_kit=False):
    settings = spec.load()
    samples = settings["samples"]["path"]
    run_seed = read_seed(configuration=settings)
    bound_pct = settings["bounds"]["path_mean_pct"]
    if samples < 2:
        raise PathError(f"samples.path is {samples}; a sigma needs two samples or more")
    header = kit.read_header(liberty, template=False)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)

    netlist, sdc = Path(case) / "path.v", constraints_path(case, constraints_name)
    top, cells = read_netlist(netlist)
    constraints = read_constraints(sdc)
    if from_kit:
        catalog = logic.load_catalog()
        write_netlists(kit.Kit(catalog["kit"], catalog["library"]), cells, netlists)
    subckts = output / "cells.subckt"
    write_subcircuits(netlists, cells, subckts)

    timing = run_sta(Path(liberty), netlist, top, sdc, subckts, constraints, output)
    emitted = {edge: read_emitted(output / "sta" / f"{edge}_1.sp") for edge in EDGES}
    for edge, deck in emitted.items():
        if (deck.start, deck.start_edge, deck.end) != (constraints.start, edge, constraints.end):
            raise PathError(f"{deck.path.name} times {deck.start} {deck.start_edge} to {deck.end}")
        check_side_sources(deck, timing.side, constraints.case, header["nom_voltage"],
                           {arc.instance for arc in timing.arcs[edge]})
        check_ramp(deck, constraints, header)
        gates = [(arc.instance, arc.from_pin, arc.to_pin) for arc in timing.arcs[edge]]
        if deck.gates != gates:
            raise PathError(f"{deck.path.name} holds gates {deck.gates}, STA timed {gates}")
    if (emitted["rise"].instances, emitted["rise"].subckts) != (emitted["fall"].instances, emitted["fall"].subckts):
        raise PathError("the rise and fall decks hold different paths")
    if abs(emitted["rise"].ramp - emitted["fall"].ramp) > 1e-15:
        raise PathError("the rise and fall decks ramp the input at different rates")
    cells_text = (output / "sta" / "rise_1.subckt").read_text()

    seeds = [spec.seed(run_seed, sample) for sample in range(samples)]
    deck_template = template()
    decks = [render_deck(deck_template, seed, emitted, cells_text, header, constraints, timing) for seed in seeds]
    (output / "sample.sp").write_text(decks[0])
    tags = [f"path seed {seed}" for seed in seeds]
    window = window_of(timing, emitted["rise"].ramp)
    results = simulate_samples(decks, tags, workers)
    if len(results) != samples:
        raise PathError(f"{len(results)} results for {samples} samples")
    delays = [sample_delays(result, tag, window) for result, tag in zip(results, tags)]

    summary = {
        "case": str(case),
        "constraints": str(sdc),
        "liberty": str(liberty),
        "samples": samples,
        "run_seed": run_seed,
        "seeds": seeds,
        "bound_pct": bound_pct,
        "comparison": COMPARISON,
        "edges": figures(timing, delays, bound_pct),
        "delays_ps": {edge: [sample[edge] * 1e12 for sample in delays] for edge in EDGES},
    }
    (output / "path.json").write_text(json.dumps(summary, indent=1))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaspread.checks.path")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("netlists", type=Path, help="folder of CELL.spice")
    parser.add_argument("output", type=Path, help="output folder, e.g. build/path")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: one per core)")
    parser.add_argument("--case", type=Path, default=CASE, help="folder holding path.v and the constraints")
    parser.add_argument("--constraints", default=CONSTRAINTS, help=f"constraints file in the case folder "
                                                                    f"(default: {CONSTRAINTS})")
    parser.add_argument("--from-kit", action="store_true",
                        help="write the netlists of the case's cells from the kit's subcircuits first")
    arguments = parser.parse_args(argv)
    try:
        summary = run_gate(arguments.liberty, arguments.netlists, arguments.output, arguments.jobs, arguments.case,
                           arguments.constraints, arguments.from_kit)
    except (PathError, kit.KitError, spec.SpecError, logic.LogicError, shared.FlowError, simulate.SimulationError,
            jinja2.TemplateError, OSError, subprocess.SubprocessError) as error:
        print(f"path gate: {error}", file=sys.stderr)
        return 1
    report(summary)
    missed = [edge for edge in EDGES if not summary["edges"][edge]["pass"]]
    if missed:
        print(f"path gate: mean misses the {summary['bound_pct']:g} % bound for {', '.join(missed)} input",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
