import re
from dataclasses import dataclass, replace

import jinja2

from .spec import ROOT

TEMPLATES = ROOT / "decks"
LEAD = 0.0                           # input edge start after the DC operating point, s
SETTLE_BAND = 0.01                   # share of the supply
STEPS_NOMINAL = 12                   # steps across an expected output transition
STEPS_SAMPLE = 12
PARAMETERS = ("delvto", "factuo", "w", "l")
MODELS = {"nominal": "mos_tt", "mismatch": "mos_tt_mismatch", "global": "mos_tt_stat"}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                              lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def spice_number(value):
    return f"{value:.6g}"


@dataclass
class Thresholds:
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float
    temperature: float

    @classmethod
    def of(cls, header):
        return cls(header["nom_voltage"],
                   header["input_threshold_pct_rise"] / 100, header["input_threshold_pct_fall"] / 100,
                   header["output_threshold_pct_rise"] / 100, header["output_threshold_pct_fall"] / 100,
                   header["slew_lower_threshold_pct_rise"] / 100, header["slew_upper_threshold_pct_rise"] / 100,
                   header["slew_lower_threshold_pct_fall"] / 100, header["slew_upper_threshold_pct_fall"] / 100,
                   header["slew_derate_from_library"], header["nom_temperature"])

    def ramp(self, slew, direction):
        """Full-swing time of a straight ramp whose threshold-to-threshold time is the table slew."""
        lower, upper = (self.lower_rise, self.upper_rise) if direction == "rise" else (self.lower_fall, self.upper_fall)
        return slew * self.derate / (upper - lower)


@dataclass
class Point:
    """One state of one arc at one slew and load: a run for the rising input edge, one for the falling."""
    arc: object
    state: object
    slew: float                      # s
    load: float                      # F
    window_rise: float               # rising input edge to the end of its run, s
    window_fall: float               # falling input edge to the end of its run, s
    transition_rise: float           # expected output transition after the rising input edge, s
    transition_fall: float = None    # after the falling input edge, s; the rising edge's if not given
    steps: int = STEPS_NOMINAL
    label: str = ""
    settled: bool = True             # each run lasts until the output is within 1 % of its new rail
    step_rise: float = None          # s, fixed steps of a retry; otherwise from the transition
    step_fall: float = None

    def __post_init__(self):
        if self.transition_fall is None:
            self.transition_fall = self.transition_rise

    @property
    def edges(self):
        """Output direction after the rising input edge and after the falling one."""
        if self.arc.timing_sense == "negative_unate":
            return ("fall", "rise")
        return ("rise", "fall")

    @property
    def tag(self):
        return f"{self.arc.name}.{self.state.label}.{self.slew * 1e12:.4f}.{self.load * 1e15:.5f}{self.label}"

    def window(self, input_edge):
        return self.window_rise if input_edge == "rise" else self.window_fall

    def step(self, input_edge):
        """Maximum time step of one run: its own output transition over the step count, and at least
        50 steps a run."""
        fixed = self.step_rise if input_edge == "rise" else self.step_fall
        if fixed is not None:
            return fixed
        transition = self.transition_rise if input_edge == "rise" else self.transition_fall
        return min(transition / self.steps, (LEAD + self.window(input_edge)) / 50)

    def retried(self, attempt):
        """The point for a later attempt: twice the window each time, and at the last one half the step.

        A crossing beyond the window needs only the longer window; keeping the step keeps the
        sample's result comparable with its neighbours'.
        """
        factor = 2 ** attempt
        divisor = 2 if attempt >= 2 else 1
        return replace(self, window_rise=self.window_rise * factor, window_fall=self.window_fall * factor,
                       step_rise=self.step("rise") / divisor, step_fall=self.step("fall") / divisor)


def levels(point, thresholds, input_edge):
    """Voltages of one run: input threshold, output threshold, first and last slew threshold, settle level."""
    vdd = thresholds.vdd
    output_edge = point.edges[0] if input_edge == "rise" else point.edges[1]
    input_level = (thresholds.input_rise if input_edge == "rise" else thresholds.input_fall) * vdd
    output_level = (thresholds.output_rise if output_edge == "rise" else thresholds.output_fall) * vdd
    if output_edge == "rise":
        first, last, settle = thresholds.lower_rise * vdd, thresholds.upper_rise * vdd, (1 - SETTLE_BAND) * vdd
    else:
        first, last, settle = thresholds.upper_fall * vdd, thresholds.lower_fall * vdd, SETTLE_BAND * vdd
    return output_edge, input_level, output_level, first, last, settle


def input_crossing(point, thresholds, input_edge):
    """Time from the input edge's start to its threshold crossing, s."""
    ramp = thresholds.ramp(point.slew, input_edge)
    share = thresholds.input_rise if input_edge == "rise" else 1 - thresholds.input_fall
    return ramp * share


def measures(point, thresholds, input_edge):
    """Measurements of the run of one input edge, which starts from the DC operating point."""
    related = point.arc.related_pin.lower()
    out = f"v({point.arc.output.lower()})"
    number = 1 if input_edge == "rise" else 2
    output_edge, input_level, output_level, first, last, settle = levels(point, thresholds, input_edge)
    end = LEAD + point.window(input_edge)
    lead = spice_number(LEAD)
    result = [
        {"name": f"o{number}", "text": f"find {out} at=0"},
        {"name": f"d{number}", "text": f"trig v({related}) val={spice_number(input_level)} td={lead} {input_edge}=1 "
                                       f"targ {out} val={spice_number(output_level)} td={lead} {output_edge}=1"},
        {"name": f"t{number}", "text": f"trig {out} val={spice_number(first)} td={lead} {output_edge}=1 "
                                       f"targ {out} val={spice_number(last)} td={lead} {output_edge}=1"},
        {"name": f"m{number}", "text": f"when {out}={spice_number(output_level)} td={lead} {output_edge}=1"},
        {"name": f"n{number}", "text": f"when {out}={spice_number(output_level)} td={lead} {output_edge}=LAST"},
        {"name": f"c{number}", "text": f"when {out}={spice_number(last)} td={lead} {output_edge}=1"},
        {"name": f"k{number}", "text": f"when {out}={spice_number(last)} td={lead} {output_edge}=LAST"},
    ]
    if point.settled:
        result += [
            {"name": f"e{number}", "text": f"when {out}={spice_number(settle)} td={lead} {output_edge}=1"},
            {"name": f"v{number}", "text": f"find {out} at={spice_number(end)}"},
        ]
    return result, end


def sources(point, cell, thresholds, input_edge):
    """Source waves of one input edge's run: the related pin ramps once, the others hold the state."""
    vdd = thresholds.vdd
    waves = {}
    ramp = thresholds.ramp(point.slew, input_edge)
    window = point.window(input_edge)
    if point.settled and window <= ramp:
        raise ValueError(f"{point.tag}: window shorter than the input ramp")
    if window <= input_crossing(point, thresholds, input_edge):
        raise ValueError(f"{point.tag}: window ends before the input crosses its threshold")
    start, end = (0, vdd) if input_edge == "rise" else (vdd, 0)
    for pin in cell.inputs:
        if pin == point.arc.related_pin:
            # Width and period lie far beyond the window, so the input ramps once.
            waves[pin] = [spice_number(start), spice_number(end), spice_number(LEAD), spice_number(ramp),
                          spice_number(ramp), 1, 2]
        else:
            level = spice_number(vdd * point.state.side[pin])
            waves[pin] = [level, level, 0, "1n", "1n", "1n", 1]
    return waves


def transients(point, cell, thresholds):
    """The two runs of a point, rising input edge first, each with the step of its own output edge."""
    rendered = []
    for input_edge in ("rise", "fall"):
        items, stop = measures(point, thresholds, input_edge)
        step = point.step(input_edge)
        rendered.append({
            "edge": input_edge,
            "tag": f"{point.tag}/{input_edge}",
            "sources": sources(point, cell, thresholds, input_edge),
            "step": spice_number(step),
            "stop": spice_number(stop + 2 * step),
            "measures": items,
        })
    return rendered


def joined(blocks, tag):
    """The measurements of a point's two runs in one block, or None when either is missing."""
    rise, fall = blocks.get(f"{tag}/rise"), blocks.get(f"{tag}/fall")
    if rise is None or fall is None:
        return None
    return {**rise, **fall}


def transistors(netlist):
    """Instance name and kit device (sg13_lv_nmos or sg13_lv_pmos) of every transistor of a cell."""
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            yield words[0].lower(), words[5]


def devices(netlist):
    return [f"n.xdut.{instance}.n{device}" for instance, device in transistors(netlist)]


def models(netlist):
    """Model of every transistor: the kit defines one inside each transistor's subcircuit."""
    return [f"xdut.{instance}:sg13g2_lv_{device[-4:]}_psp" for instance, device in transistors(netlist)]


def readouts(netlist, read_parameters=False, statistical=()):
    """Probes of the kit's global parameters, and the devices and parameters a deck prints after its draw."""
    probes = [{"vector": f"{kind}_{name}", "parameter": f"sg13g2_lv_{kind}_{name}"} for kind, name in statistical]
    if statistical:
        return probes, models(netlist), sorted({name for _, name in statistical})
    return probes, (devices(netlist) if read_parameters else []), PARAMETERS


def render(cell, netlist, points, thresholds, purpose, model="nominal", seed=None, read_parameters=False,
           statistical=(), alterations=()):
    """A deck of the points. Given statistical, (type, name) pairs of the kit's global parameters, the deck
    prints each parameter's .param value and every transistor's model parameter after the draw and any
    alterations (.param name and value pairs)."""
    from .kit import subcircuit_ports
    ports = [port.lower() for port in subcircuit_ports(netlist)]
    expected = {pin.lower() for pin in cell.inputs} | {pin.lower() for pin in cell.outputs} | {"vdd", "vss"}
    if set(ports) != expected:
        raise ValueError(f"{cell.name}: subcircuit ports {ports} differ from the catalog's pins")
    rendered = [{"tag": point.tag, "loads": {point.arc.output: spice_number(point.load)},
                 "transients": transients(point, cell, thresholds)} for point in points]
    probes, read, parameters = readouts(netlist, read_parameters, statistical)
    template = environment().get_template("arcs.sp.j2")
    return template.render(cell=cell.name, purpose=purpose, seed=seed, model=MODELS[model],
                           temperature=spice_number(thresholds.temperature), netlist=netlist.strip(),
                           vdd=spice_number(thresholds.vdd), inputs=cell.inputs, outputs=list(cell.outputs),
                           ports=ports, points=rendered, devices=read, parameters=parameters, probes=probes,
                           options=cell.options,
                           alterations=[{"name": name, "value": f"{value:.12g}"} for name, value in alterations])


# RESULTS

def interpret(point, block, thresholds):
    """Delays and transitions of one point in seconds, or the cause of its failure."""
    if block is None:
        return {"failure": "no result block"}
    # The settle time only sizes later windows, so a run without it still counts.
    names = ["o", "d", "t", "m", "n", "c", "k"] + (["v"] if point.settled else [])
    for number in (1, 2):
        for name in (f"{letter}{number}" for letter in names):
            value = block.get(name)
            if isinstance(value, dict) or value is None:
                cause = value["failure"] if isinstance(value, dict) else "missing"
                return {"failure": f"{name}: {cause}"}
    band = SETTLE_BAND * thresholds.vdd
    first, second = point.edges
    # Each run starts from the DC operating point at the rail that the other run's edge ends at.
    checks = [("o1", second, "DC operating point with the output at {} V, not within 1 % of {} V"),
              ("o2", first, "DC operating point with the output at {} V, not within 1 % of {} V")]
    if point.settled:
        checks += [("v1", first, "output at {} V, not settled within 1 % of {} V"),
                   ("v2", second, "output at {} V, not settled within 1 % of {} V")]
    for name, edge, text in checks:
        rail = thresholds.vdd if edge == "rise" else 0.0
        if abs(block[name] - rail) > band:
            return {"failure": f"{name}: " + text.format(f"{block[name]:.4g}", f"{rail:g}")}
    result = {}
    for number, input_edge, edge in ((1, "rise", first), (2, "fall", second)):
        # A static output crosses each level once; a second crossing would make the first one the
        # wrong edge to measure.
        step = point.step(input_edge)
        for early, late, level in (("m", "n", "the delay threshold"), ("c", "k", "its last slew threshold")):
            again = block[f"{late}{number}"] - block[f"{early}{number}"]
            if again > step:
                return {"failure": f"{late}{number}: output crosses {level} again {again * 1e12:.3f} ps "
                                   f"after its first crossing"}
        result[f"cell_{edge}"] = block[f"d{number}"]
        result[f"{edge}_transition"] = block[f"t{number}"] / thresholds.derate
        result[f"cross_{edge}"] = block[f"c{number}"] - LEAD
        settle = block.get(f"e{number}")
        if isinstance(settle, float):
            result[f"settle_{edge}"] = settle - LEAD
    for key in ("rise_transition", "fall_transition"):
        if result[key] <= 0:
            return {"failure": f"{key} not positive"}
    return result
