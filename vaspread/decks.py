import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .spec import ROOT

TEMPLATES = ROOT / "decks"
LEAD = 10e-12                        # input held still before the first edge, s
SETTLE_BAND = 0.01                   # share of the supply
STEPS_NOMINAL = 8                    # steps across an expected output transition
STEPS_SAMPLE = 7
PARAMETERS = ("delvto", "factuo", "w", "l")
MODELS = {"nominal": "mos_tt", "mismatch": "mos_tt_mismatch"}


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
    """One state of one arc at one slew and load: a rising then a falling input edge."""
    arc: object
    state: object
    slew: float                      # s
    load: float                      # F
    window_rise: float               # first input edge to second, s
    window_fall: float               # second input edge to the end, s
    transition: float                # expected output transition, s, sets the step
    steps: int = STEPS_NOMINAL
    label: str = ""

    @property
    def edges(self):
        """Output direction after the rising input edge and after the falling one."""
        if self.arc.timing_sense == "negative_unate":
            return ("fall", "rise")
        return ("rise", "fall")

    @property
    def tag(self):
        return f"{self.arc.name}.{self.state.label}.{self.slew * 1e12:.4f}.{self.load * 1e15:.5f}{self.label}"

    def scaled(self, factor):
        return Point(self.arc, self.state, self.slew, self.load, self.window_rise * factor,
                     self.window_fall * factor, self.transition, int(self.steps * factor), self.label)


def measures(point, thresholds):
    related = point.arc.related_pin.lower()
    output = point.arc.output.lower()
    vdd = thresholds.vdd
    first = LEAD
    second = LEAD + point.window_rise
    stop = second + point.window_fall
    result = []
    for number, (start, input_edge, output_edge) in enumerate(
            [(first, "rise", point.edges[0]), (second, "fall", point.edges[1])], 1):
        input_level = (thresholds.input_rise if input_edge == "rise" else thresholds.input_fall) * vdd
        output_level = (thresholds.output_rise if output_edge == "rise" else thresholds.output_fall) * vdd
        if output_edge == "rise":
            low, high = thresholds.lower_rise * vdd, thresholds.upper_rise * vdd
            slew_text = (f"trig v({output}) val={spice_number(low)} td={spice_number(start)} rise=1 "
                         f"targ v({output}) val={spice_number(high)} td={spice_number(start)} rise=1")
            settle_level = (1 - SETTLE_BAND) * vdd
        else:
            low, high = thresholds.lower_fall * vdd, thresholds.upper_fall * vdd
            slew_text = (f"trig v({output}) val={spice_number(high)} td={spice_number(start)} fall=1 "
                         f"targ v({output}) val={spice_number(low)} td={spice_number(start)} fall=1")
            settle_level = SETTLE_BAND * vdd
        end = second if number == 1 else stop
        result += [
            {"name": f"d{number}", "text": f"trig v({related}) val={spice_number(input_level)} "
                                           f"td={spice_number(start)} {input_edge}=1 "
                                           f"targ v({output}) val={spice_number(output_level)} "
                                           f"td={spice_number(start)} {output_edge}=1"},
            {"name": f"t{number}", "text": slew_text},
            {"name": f"e{number}", "text": f"when v({output})={spice_number(settle_level)} "
                                           f"td={spice_number(start)} {output_edge}=1"},
            {"name": f"v{number}", "text": f"find v({output}) at={spice_number(end)}"},
        ]
    return result, stop


def sources(point, cell, thresholds):
    vdd = thresholds.vdd
    waves = {}
    rise = thresholds.ramp(point.slew, "rise")
    fall = thresholds.ramp(point.slew, "fall")
    width = point.window_rise - rise
    if width <= 0:
        raise ValueError(f"{point.tag}: window shorter than the input ramp")
    for pin in cell.inputs:
        if pin == point.arc.related_pin:
            waves[pin] = [0, spice_number(vdd), spice_number(LEAD), spice_number(rise),
                          spice_number(fall), spice_number(width), 1]
        else:
            level = spice_number(vdd * point.state.side[pin])
            waves[pin] = [level, level, 0, "1n", "1n", "1n", 1]
    return waves


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            found.append(f"n.xdut.{words[0].lower()}.n{words[5]}")
    return found


def render(cell, netlist, points, thresholds, purpose, model="nominal", seed=None, read_parameters=False):
    from .kit import subcircuit_ports
    ports = [port.lower() for port in subcircuit_ports(netlist)]
    expected = {pin.lower() for pin in cell.inputs} | {pin.lower() for pin in cell.outputs} | {"vdd", "vss"}
    if set(ports) != expected:
        raise ValueError(f"{cell.name}: subcircuit ports {ports} differ from the catalog's pins")
    rendered = []
    for point in points:
        items, stop = measures(point, thresholds)
        step = min(point.transition / point.steps, stop / 50)
        rendered.append({
            "tag": point.tag,
            "sources": sources(point, cell, thresholds),
            "loads": {point.arc.output: spice_number(point.load)},
            "step": spice_number(step),
            "stop": spice_number(stop + 2 * step),
            "measures": items,
        })
    template = environment().get_template("arcs.sp.j2")
    return template.render(cell=cell.name, purpose=purpose, seed=seed, model=MODELS[model],
                           temperature=spice_number(thresholds.temperature), netlist=netlist.strip(),
                           vdd=spice_number(thresholds.vdd), inputs=cell.inputs, outputs=list(cell.outputs),
                           ports=ports, points=rendered,
                           devices=devices(netlist) if read_parameters else [], parameters=PARAMETERS)


# RESULTS

def interpret(point, block, thresholds):
    """Delays and transitions of one point in seconds, or the cause of its failure."""
    if block is None:
        return {"failure": "no result block"}
    for name in ("d1", "t1", "v1", "d2", "t2", "v2"):
        value = block.get(name)
        if isinstance(value, dict) or value is None:
            cause = value["failure"] if isinstance(value, dict) else "missing"
            return {"failure": f"{name}: {cause}"}
    band = SETTLE_BAND * thresholds.vdd
    first, second = point.edges
    for name, edge in (("v1", first), ("v2", second)):
        rail = thresholds.vdd if edge == "rise" else 0.0
        if abs(block[name] - rail) > band:
            return {"failure": f"{name}: output at {block[name]:.4g} V, not settled within 1 % of {rail:g} V"}
    result = {}
    for number, edge in ((1, first), (2, second)):
        result[f"cell_{edge}"] = block[f"d{number}"]
        result[f"{edge}_transition"] = block[f"t{number}"] / thresholds.derate
        settle = block.get(f"e{number}")
        if isinstance(settle, float):
            start = LEAD if number == 1 else LEAD + point.window_rise
            result[f"settle_{edge}"] = settle - start
    for key in ("rise_transition", "fall_transition"):
        if result[key] <= 0:
            return {"failure": f"{key} not positive"}
    return result
