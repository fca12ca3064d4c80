from dataclasses import dataclass, replace

from . import decks
from .decks import SETTLE_BAND, spice_number

PULL = 1e-3                          # S, conductance that holds a disabled output at its starting rail
PULL_OFF = (20e-12, 40e-12)          # s, the pull ramps off over this span
EDGE = 100e-12                       # s, the related pin starts to move here, after the pull is off
HOLD_SHARE = 0.1                     # a disable run holds the output this share of the supply short of its rail
HOLD_RESISTANCE = 1e-3               # Ohm, the hold's series resistance; 1e12 leaves the output free
CURRENT_SHARE = 0.1                  # a disable run ends when the driver's current falls through this share
STEPS = 12                           # steps across an expected output transition
DISABLE_STEPS = 200                  # steps across the input ramp of a disable run


class TristateError(Exception):
    pass


def disable_window(ramp):
    """Edge start to the end of a disable run: the held output does not charge the load, so the window
    follows the input ramp alone."""
    return 3 * ramp + 300e-12


def disable_point(arc, state, slew, load, thresholds):
    """A disable run at a slew and load in seconds and farads, nominal or sampled alike."""
    point = Point(arc, state, slew, load, window=0.0)
    return replace(point, window=disable_window(thresholds.ramp(slew, point.input_edge)))


@dataclass
class Point:
    """One state of a three-state arc at one slew and load: a single run of the related pin's edge."""
    arc: object
    state: object
    slew: float                      # s
    load: float                      # F
    window: float                    # edge start to the end of the run, s
    transition: float = None         # expected output transition of an enable run, s
    settled: bool = True             # an enable run lasts until the output is within 1 % of its new rail
    label: str = ""
    fixed_step: float = None         # s, the step of a retry; otherwise from the transition or the ramp

    @property
    def kind(self):
        return self.arc.timing_type.split("_")[-1]

    @property
    def level(self):
        return self.arc.levels[self.state.label]

    @property
    def output_edge(self):
        return self.arc.output_edges(self.state)[0]

    @property
    def input_edge(self):
        """The related pin's edge that enables or disables the output: rising for a positive sense."""
        return "rise" if self.arc.timing_sense == "positive_unate" else "fall"

    @property
    def tag(self):
        return f"{self.arc.name}.{self.state.label}.{self.slew * 1e12:.4f}.{self.load * 1e15:.5f}{self.label}"

    def step(self, thresholds):
        if self.fixed_step is not None:
            return self.fixed_step
        ramp = thresholds.ramp(self.slew, self.input_edge)
        if self.kind == "disable":
            return ramp / DISABLE_STEPS
        return min(self.transition / STEPS, (EDGE + self.window) / 50)

    def retried(self, attempt, thresholds):
        """The point for a later attempt: twice the window each time, and at the last one half the step."""
        divisor = 2 if attempt >= 2 else 1
        return replace(self, window=self.window * 2 ** attempt, fixed_step=self.step(thresholds) / divisor)


# DECK

def waves(point, cell, thresholds):
    """Piecewise-linear waves: the related pin ramps once at EDGE, the other inputs hold the state."""
    vdd = thresholds.vdd
    ramp = thresholds.ramp(point.slew, point.input_edge)
    start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
    found = {}
    for pin in cell.inputs:
        if pin == point.arc.related_pin:
            found[pin] = [0, start, EDGE, start, EDGE + ramp, end, 1, end]
        else:
            level = vdd * point.state.side[pin]
            found[pin] = [0, level, 1, level]
    return {pin: [spice_number(value) for value in wave] for pin, wave in found.items()}


def levels(point, thresholds):
    """Input threshold, output delay threshold, first and last slew thresholds of an enable run."""
    vdd = thresholds.vdd
    edge = point.output_edge
    input_level = (thresholds.input_rise if point.input_edge == "rise" else thresholds.input_fall) * vdd
    output_level = (thresholds.output_rise if edge == "rise" else thresholds.output_fall) * vdd
    if edge == "rise":
        return input_level, output_level, thresholds.lower_rise * vdd, thresholds.upper_rise * vdd
    return input_level, output_level, thresholds.upper_fall * vdd, thresholds.lower_fall * vdd


def measures(point, thresholds):
    out = f"v({point.arc.output.lower()})"
    related = f"v({point.arc.related_pin.lower()})"
    number = spice_number
    input_level, output_level, first, last = levels(point, thresholds)
    end = EDGE + point.window
    if point.kind == "disable":
        probe = f"i(vprobe_{point.arc.output.lower()})"
        start = number(EDGE)
        # The driver's current falls through the slew thresholds, taken as shares of its held value.
        upper = thresholds.upper_fall
        lower = thresholds.lower_fall
        return [
            {"name": "o", "text": f"find {out} at={number(EDGE)}"},
            {"name": "p", "text": f"find {probe} at={number(EDGE)}"},
            {"name": "u", "text": f"find {probe} at={number(end)}"},
            {"name": "s", "text": f"when {related}={number(input_level)} {point.input_edge}=1"},
            # First crossings after the edge: while TE_B still ramps, its coupling through the gate of the
            # enable device lifts the current again, which a last crossing would time at fast slews.
            {"name": "q", "let": f"limit = {CURRENT_SHARE}*p", "text": f"when {probe}=$&limit td={start} cross=1"},
            {"name": "a", "let": f"upper = {upper}*p", "text": f"when {probe}=$&upper td={start} cross=1"},
            {"name": "b", "let": f"lower = {lower}*p", "text": f"when {probe}=$&lower td={start} cross=1"},
        ]
    edge = point.output_edge
    items = [
        {"name": "o", "text": f"find {out} at={number(EDGE)}"},
        {"name": "d", "text": f"trig {related} val={number(input_level)} {point.input_edge}=1 "
                              f"targ {out} val={number(output_level)} {edge}=1"},
        {"name": "t", "text": f"trig {out} val={number(first)} {edge}=1 targ {out} val={number(last)} {edge}=1"},
        {"name": "m", "text": f"when {out}={number(output_level)} {edge}=1"},
        {"name": "n", "text": f"when {out}={number(output_level)} {edge}=LAST"},
        {"name": "c", "text": f"when {out}={number(last)} {edge}=1"},
        {"name": "k", "text": f"when {out}={number(last)} {edge}=LAST"},
    ]
    if point.settled:
        settle = (1 - SETTLE_BAND) * thresholds.vdd if edge == "rise" else SETTLE_BAND * thresholds.vdd
        items += [{"name": "e", "text": f"when {out}={number(settle)} {edge}=1"},
                  {"name": "v", "text": f"find {out} at={number(end)}"}]
    return items


def held_level(point, vdd):
    """A disable run holds the output this share of the supply short of its driven rail."""
    return vdd * (1 - HOLD_SHARE) if point.level else vdd * HOLD_SHARE


def rendered(point, cell, thresholds):
    vdd = thresholds.vdd
    step = point.step(thresholds)
    disable = point.kind == "disable"
    # An enable run starts with the output at the rail opposite to the level it will be driven to.
    rail = vdd * (1 - point.level)
    pull = [0, PULL, PULL_OFF[0], PULL, PULL_OFF[1], 0, 1, 0] if not disable else [0, 0, 1, 0]
    return {"tag": point.tag, "load": spice_number(point.load), "sources": waves(point, cell, thresholds),
            "pull_rail": spice_number(rail), "pull": [spice_number(value) for value in pull],
            "hold_resistance": spice_number(HOLD_RESISTANCE if disable else 1e12),
            "hold": spice_number(held_level(point, vdd)),
            "step": spice_number(step), "stop": spice_number(EDGE + point.window + 2 * step),
            "measures": measures(point, thresholds)}


def render(cell, netlist, points, thresholds, purpose, model="nominal", seed=None, read_parameters=False,
           statistical=()):
    from .kit import subcircuit_ports
    ports = [port.lower() for port in subcircuit_ports(netlist)]
    outputs = {point.arc.output for point in points}
    if len(outputs) != 1:
        raise TristateError(f"{cell.name}: a three-state deck serves one output, not {sorted(outputs)}")
    for point in points:
        if point.arc.timing_type not in ("three_state_enable", "three_state_disable"):
            raise TristateError(f"{point.tag}: {point.arc.timing_type} is not a three-state arc")
    probes, read, parameters = decks.readouts(netlist, read_parameters, statistical)
    template = decks.environment().get_template("three_state.sp.j2")
    return template.render(cell=cell.name, purpose=purpose, seed=seed, model=decks.MODELS[model],
                           temperature=spice_number(thresholds.temperature), netlist=netlist.strip(),
                           vdd=spice_number(thresholds.vdd), inputs=cell.inputs, output=outputs.pop(),
                           ports=ports, options=cell.options,
                           devices=read, parameters=parameters, probes=probes,
                           points=[rendered(point, cell, thresholds) for point in points])


# RESULTS

def interpret(point, block, thresholds):
    """Delay and, for enable, transition of one run in seconds, keyed by Liberty's table names, or the failure."""
    if block is None:
        return {"failure": "no result block"}
    vdd = thresholds.vdd
    band = SETTLE_BAND * vdd
    edge = point.output_edge
    # The output's level at the edge comes first: a run that starts where it should not makes every
    # later measurement meaningless.
    start = block.get("o")
    if isinstance(start, float):
        if point.kind == "disable" and abs(start - held_level(point, vdd)) > band:
            return {"failure": f"o: output at {start:.4g} V, not held at {held_level(point, vdd):.4g} V"}
        rail = 0.0 if edge == "rise" else vdd
        if point.kind == "enable" and abs(start - rail) > band:
            return {"failure": f"o: output at {start:.4g} V at the edge, not within 1 % of {rail:g} V"}
    for name, value in block.items():
        if not isinstance(value, float):
            return {"failure": f"{name}: {value['failure'] if isinstance(value, dict) else 'missing'}"}
    if point.kind == "disable":
        # The driver pushes towards its rail, so current leaves the pin for a high level and enters it for a
        # low one; a current of the wrong sign or of nothing means the hold is on the wrong side.
        expected = 1 if point.level else -1
        if not block["p"] * expected > 0:
            return {"failure": f"p: driver current {block['p']:.4g} A before the edge has the wrong sign for "
                               f"an output driven {'high' if point.level else 'low'}"}
        if abs(block["u"]) > CURRENT_SHARE * abs(block["p"]):
            return {"failure": f"u: driver current {block['u']:.4g} A at the end of the run, not under "
                               f"{CURRENT_SHARE:.0%} of {block['p']:.4g} A"}
        delay = block["q"] - block["s"]
        if not delay > -thresholds.ramp(point.slew, point.input_edge):
            return {"failure": f"q: the current falls {delay * 1e12:.3f} ps from the input threshold"}
        transition = (block["b"] - block["a"]) / thresholds.derate
        if not transition > 0:
            return {"failure": f"b: the driver's current reaches its lower slew share {transition * 1e12:.3f} ps "
                               f"after its upper one"}
        return {f"cell_{edge}": delay, f"{edge}_transition": transition}
    if point.settled:
        end = vdd if edge == "rise" else 0.0
        if abs(block["v"] - end) > band:
            return {"failure": f"v: output at {block['v']:.4g} V, not settled within 1 % of {end:g} V"}
    step = point.step(thresholds)
    for early, late, what in (("m", "n", "the delay threshold"), ("c", "k", "its last slew threshold")):
        again = block[late] - block[early]
        if again > step:
            return {"failure": f"{late}: output crosses {what} again {again * 1e12:.3f} ps after its first crossing"}
    transition = block["t"] / thresholds.derate
    if not transition > 0:
        return {"failure": f"{edge}_transition not positive"}
    result = {f"cell_{edge}": block["d"], f"{edge}_transition": transition, f"cross_{edge}": block["c"] - EDGE}
    if "e" in block:
        result[f"settle_{edge}"] = block["e"] - EDGE
    return result
