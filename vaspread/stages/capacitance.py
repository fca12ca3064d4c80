import itertools
import math

from .. import decks, logic, shared, simulate
from ..kit import subcircuit_ports

LOAD = 1e-15                         # smallest load of the table axis, F
LEAD = 100e-12                       # pin held still before each edge, s
HOLD = 1e-9                          # pin held still after each ramp while the output settles, s
STEPS = 400                          # time steps across one ramp
SETTLE_BAND = decks.SETTLE_BAND      # share of the supply, and of the edge's charge
LOWEST = 1e-4                        # plausible pin capacitance, pF
HIGHEST = 1.0                        # pF
AC_FREQUENCY = 1e6                   # Hz
AC_LEVELS = 25                       # bias levels from 0 to the supply


class CapacitanceError(shared.FlowError):
    pass


# STATES

def parsed(function):
    return logic.Parser(function).parse()


def output_levels(cell, pin, side):
    """Level of each enabled output with the pin low and with it high."""
    levels = {}
    for output, function in cell.outputs.items():
        enable = cell.three_state.get(output)
        if enable and any(logic.evaluate(parsed(enable), {**side, pin: level}) for level in (0, 1)):
            continue
        levels[output] = tuple(int(logic.evaluate(parsed(function), {**side, pin: level})) for level in (0, 1))
    return levels


def sensitising_states(cell, pin):
    """Side states of the pin's arcs in which an enabled output follows the pin."""
    found = {}
    for arc in cell.arcs():
        if arc.related_pin != pin:
            continue
        if arc.timing_type != "combinational":
            # An enable pin moves no output level; its states are those of its three-state arcs.
            for state in arc.states:
                found.setdefault(state.label, state)
            continue
        for state in arc.states:
            levels = output_levels(cell, pin, state.side).get(arc.output)
            if levels and levels[0] != levels[1]:
                found.setdefault(state.label, state)
    return list(found.values())


def holding_states(cell, pin):
    """Side states in which every output stays where it is while the pin moves."""
    others = [other for other in cell.inputs if other != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        levels = output_levels(cell, pin, side)
        if levels and all(low == high for low, high in levels.values()):
            found.append(logic.State(side))
    return found


def off_states(cell, output):
    """Every input state in which the three-state output's driver is off."""
    condition = parsed(cell.three_state[output])
    found = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        side = dict(zip(cell.inputs, values))
        if logic.evaluate(condition, side):
            found.append(logic.State(side))
    return found


def bench_pins(cell, pin):
    """Sources of the deck, the pin included when it is an output, and the outputs that get a load."""
    return list(cell.inputs) + ([pin] if pin not in cell.inputs else []), [o for o in cell.outputs if o != pin]


def describe(state):
    return state.when or "no side input"


# CHARGE OVER SWING

def edge_times(thresholds, slew):
    rise = thresholds.ramp(slew, "rise")
    fall = thresholds.ramp(slew, "fall")
    second = LEAD + rise + HOLD
    end = second + fall + HOLD
    return {"rise": rise, "fall": fall, "second": second, "end": end,
            "marks": [LEAD / 2, second - LEAD / 2, end],
            "settled": [second - LEAD / 2 - HOLD / 2, end - HOLD / 2]}


def charge_measures(cell, times):
    # The running integral is read with find, because meas integ clamps a window that runs past
    # the end of the simulation instead of failing, and prints a line the runner does not parse.
    number = decks.spice_number
    items = [{"name": f"q{k}", "text": f"find pin_charge at={number(mark)}"}
             for k, mark in enumerate(times["marks"])]
    items += [{"name": f"s{k + 1}", "text": f"find pin_charge at={number(mark)}"}
              for k, mark in enumerate(times["settled"])]
    for output in cell.outputs:
        items += [{"name": f"{output.lower()}_{k}", "text": f"find v({output.lower()}) at={number(mark)}"}
                  for k, mark in enumerate(times["marks"])]
    return items


def ports_of(cell, netlist):
    ports = [port.lower() for port in subcircuit_ports(netlist)]
    expected = {pin.lower() for pin in cell.inputs} | {pin.lower() for pin in cell.outputs} | {"vdd", "vss"}
    if set(ports) != expected:
        raise CapacitanceError(f"{cell.name}: subcircuit ports {ports} differ from the catalog's pins")
    return ports


def render_charge(cell, netlist, pin, states, thresholds, slew):
    number = decks.spice_number
    vdd = thresholds.vdd
    times = edge_times(thresholds, slew)
    step = max(times["rise"], times["fall"]) / STEPS
    points = []
    for state in states:
        sources = {pin: [0, number(vdd), number(LEAD), number(times["rise"]), number(times["fall"]),
                         number(HOLD), 1]}
        for other, level in state.side.items():
            sources[other] = [number(vdd * level)] * 2 + [0, "1n", "1n", "1n", 1]
        points.append({"tag": f"{pin}.{state.label}", "sources": sources})
    template = decks.environment().get_template("capacitance.sp.j2")
    sources, loaded = bench_pins(cell, pin)
    return template.render(cell=cell.name, pin=pin, model=decks.MODELS["nominal"],
                           temperature=number(thresholds.temperature), netlist=netlist.strip(),
                           vdd=number(vdd), inputs=sources, outputs=loaded,
                           ports=ports_of(cell, netlist), load=number(LOAD),
                           points=points, measures=charge_measures(cell, times), step=number(step),
                           stop=number(times["end"] + 2 * step))


def edge_capacitances(cell, pin, state, result, vdd):
    """Rise and fall capacitance in pF of one state, from the block of its tag."""
    where = f"{cell.name} pin {pin} when {describe(state)}"
    if "error" in result:
        raise CapacitanceError(f"{where}: deck failed: {result['error']}")
    block = result["blocks"].get(f"{pin}.{state.label}")
    if block is None:
        raise CapacitanceError(f"{where}: no result block")
    for name, value in block.items():
        if not isinstance(value, float):
            raise CapacitanceError(f"{where}: {name}: {value['failure']}")

    band = SETTLE_BAND * vdd
    for output, (low, high) in output_levels(cell, pin, state.side).items():
        for k, level in enumerate((low, high, low)):
            seen = block[f"{output.lower()}_{k}"]
            if abs(seen - level * vdd) > band:
                raise CapacitanceError(f"{where}: {output} at {seen:.4g} V at mark {k}, "
                                       f"not within 1 % of {level * vdd:g} V")

    # ngspice counts a source's current from its + node through the source, so the charge
    # the source pushes into the pin on the rising edge integrates to a negative number.
    charges = {"rise": block["q0"] - block["q1"], "fall": block["q2"] - block["q1"]}
    values = {}
    for edge, charge in charges.items():
        capacitance = charge / vdd * 1e12
        plausible(capacitance, f"{where}: {edge} capacitance")
        values[edge] = capacitance

    for number, edge in ((1, "rise"), (2, "fall")):
        drift = abs(block[f"q{number}"] - block[f"s{number}"])
        if drift > SETTLE_BAND * abs(charges[edge]):
            raise CapacitanceError(f"{where}: pin current still flows at the end of the {edge} edge "
                                   f"({drift:.3g} C in the last half of the hold)")
    return values


def plausible(capacitance, what):
    if not capacitance > 0:
        raise CapacitanceError(f"{what} is {capacitance * 1e3:.4g} fF, not positive")
    if not LOWEST <= capacitance <= HIGHEST:
        raise CapacitanceError(f"{what} is {capacitance * 1e3:.4g} fF, outside {LOWEST * 1e3:g} fF "
                               f"to {HIGHEST:g} pF")


def charge_over_swing(context, cell_name, plans):
    """Rise and fall capacitance in pF per pin and state label; plans maps each pin to its states."""
    netlist = context.netlist(cell_name)
    cell = context.cell(cell_name)
    header = context.header
    thresholds = context.thresholds
    slew = header["default_max_transition"] * 1e-9
    pins = list(plans)
    jobs = [simulate.Job(render_charge(cell, netlist, pin, plans[pin], thresholds, slew),
                         f"{cell_name} capacitance {pin}") for pin in pins]
    results = simulate.run(jobs, context.simulation, context.workers, context.progress,
                           f"{cell_name} capacitance")
    measured = {}
    for pin, result in zip(pins, results):
        measured[pin] = {state.label: edge_capacitances(cell, pin, state, result, thresholds.vdd)
                         for state in plans[pin]}
    return measured


def pick(states, measured):
    """Rise, fall and overall capacitance of one pin from the values of its states."""
    # Each edge takes the largest over the sensitising states, because the pin's driver
    # sees that load in the worst state and a smaller value would make its delay optimistic.
    chosen = {}
    for edge in ("rise", "fall"):
        state = max(states, key=lambda item: measured[item.label][edge])
        chosen[edge] = (measured[state.label][edge], state)
    edge = "rise" if chosen["rise"][0] >= chosen["fall"][0] else "fall"
    return {
        "rise_capacitance": chosen["rise"][0],
        "fall_capacitance": chosen["fall"][0],
        "capacitance": chosen[edge][0],
        "rise_when": describe(chosen["rise"][1]),
        "fall_when": describe(chosen["fall"][1]),
        "when": describe(chosen[edge][1]),
        "states": {describe(state): dict(measured[state.label]) for state in states},
    }


def measure(context, cell_name):
    """Pin capacitances in pF from charge over swing: each input in its sensitising states, each three-state
    output in every state that turns its driver off."""
    cell = context.cell(cell_name)
    plans = {}
    for pin in cell.inputs:
        plans[pin] = sensitising_states(cell, pin)
        if not plans[pin]:
            raise CapacitanceError(f"{cell_name} pin {pin}: no side-input state lets an enabled output follow it")
    for output in cell.three_state:
        plans[output] = off_states(cell, output)
        if not plans[output]:
            raise CapacitanceError(f"{cell_name} pin {output}: no input state turns its driver off")
    measured = charge_over_swing(context, cell_name, plans)
    return {pin: pick(plans[pin], measured[pin]) for pin in plans}


def run(context, name):
    pins = measure(context, name)
    shared.write_json(shared.BUILD / "capacitance" / f"{name}.json", {"cell": name, "pins": pins})
    return pins


# SMALL-SIGNAL AVERAGE

def bias_levels(vdd, count=AC_LEVELS):
    return [vdd * k / (count - 1) for k in range(count)]


def render_ac(cell, netlist, pin, state, thresholds, count=AC_LEVELS, frequency=AC_FREQUENCY):
    number = decks.spice_number
    vdd = thresholds.vdd
    sources, loaded = bench_pins(cell, pin)
    levels = {name: number(vdd * state.side[name]) if name != pin else "0" for name in sources}
    points = [{"tag": f"{pin}.{state.label}.{k}", "bias": number(bias)}
              for k, bias in enumerate(bias_levels(vdd, count))]
    template = decks.environment().get_template("capacitance_ac.sp.j2")
    return template.render(cell=cell.name, pin=pin, when=describe(state), model=decks.MODELS["nominal"],
                           temperature=number(thresholds.temperature), netlist=netlist.strip(),
                           vdd=number(vdd), levels=levels, outputs=loaded,
                           ports=ports_of(cell, netlist), load=number(LOAD),
                           points=points, frequency=number(frequency))


def ac_curve(cell, pin, state, result, vdd, count=AC_LEVELS, frequency=AC_FREQUENCY):
    """C(V) in pF at each bias level; the source's current has the sign convention of the transient."""
    where = f"{cell.name} pin {pin} when {describe(state)}"
    if "error" in result:
        raise CapacitanceError(f"{where}: AC deck failed: {result['error']}")
    curve = []
    for k, bias in enumerate(bias_levels(vdd, count)):
        block = result["blocks"].get(f"{pin}.{state.label}.{k}")
        if block is None:
            raise CapacitanceError(f"{where}: no AC result at {bias:.4g} V")
        current = block["current"]
        if not isinstance(current, float):
            raise CapacitanceError(f"{where}: AC current at {bias:.4g} V: {current['failure']}")
        capacitance = -current / (2 * math.pi * frequency) * 1e12
        plausible(capacitance, f"{where}: small-signal capacitance at {bias:.4g} V")
        curve.append(capacitance)
    return curve


def ac_average(context, cell_name, pin, state, count=AC_LEVELS, frequency=AC_FREQUENCY):
    """Small-signal C(V) of the pin averaged over 0 to VDD by the trapezoid rule, in pF."""
    netlist = context.netlist(cell_name)
    cell = context.cell(cell_name)
    thresholds = context.thresholds
    deck = render_ac(cell, netlist, pin, state, thresholds, count, frequency)
    result, = simulate.run([simulate.Job(deck, f"{cell_name} capacitance {pin} AC")], context.simulation,
                           context.workers, context.progress, f"{cell_name} capacitance AC")
    levels = bias_levels(thresholds.vdd, count)
    curve = ac_curve(cell, pin, state, result, thresholds.vdd, count, frequency)
    area = sum((high - low) * (c_low + c_high) / 2
               for low, high, c_low, c_high in zip(levels, levels[1:], curve, curve[1:]))
    return {"capacitance": area / thresholds.vdd, "levels": levels, "curve": curve}
