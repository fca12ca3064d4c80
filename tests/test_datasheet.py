import subprocess

import matplotlib.image
import pytest

from vaspread import grid, shared, stats
from vaspread.shared import QUANTITIES
from vaspread.stages import datasheet
from vaspread.triples import triple

NAME = "sg13g2_a21oi_1"
SLEWS, LOADS = grid.geometric(0.0186, 2.5074, 5), grid.geometric(0.001, 0.2, 5)
DESIGN = (SLEWS[2], LOADS[2])


def made_up_state(label, when, offset, sigma):
    """Delays in ns linear in slew and load, shifted by offset; sigma in ns at every point."""
    def table(quantity, shift):
        scale = {"cell_rise": 1.0, "cell_fall": 0.8, "rise_transition": 1.5, "fall_transition": 1.2}[quantity]
        return [[scale * (0.01 + 0.3 * s + 4.0 * c) + shift for c in LOADS] for s in SLEWS]
    return {"label": label, "when": when, "sdf_cond": when.replace("&", " && "), "samples": 100,
            "nominal": {q: table(q, offset - 0.0005) for q in QUANTITIES},
            "mean": {q: table(q, offset) for q in QUANTITIES},
            "sigma": {q: [[sigma * (1 + s + 10 * c) for c in LOADS] for s in SLEWS] for q in QUANTITIES}}


def made_up_fit(arc, edge, role, state, **result):
    return {"arc": arc, "edge": edge, "role": role, "state": state, **result}


def made_up_build():
    arcs = [
        {"output": "Y", "related_pin": "B1", "timing_sense": "negative_unate",
         "states": [made_up_state("00", "!A1&!A2", 0.0, 0.001), made_up_state("01", "!A1&A2", 0.012, 0.0015)]},
        {"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate",
         "states": [made_up_state("10", "A2&!B1", 0.004, 0.002)]},
    ]
    figures = {"cell": NAME, "left_out": {"A2_Y_neg": "unseen point missed: 3.1 ps against 2.0 ps"}, "arcs": {}}
    for arc in arcs:
        arc.update(index_1=SLEWS, index_2=LOADS, sigma_index_1=SLEWS, sigma_index_2=LOADS)
        labels = [state["label"] for state in arc["states"]]
        table = stats.arc_ordering(labels, {s["label"]: s["mean"] for s in arc["states"]},
                                   {s["label"]: s["sigma"] for s in arc["states"]})
        figures["arcs"][f"{arc['related_pin']}_Y_neg"] = {"states": labels, "ordering": table,
                                                          "class": stats.classify(table)}
    pin = {"capacitance": 0.0031, "rise_capacitance": 0.0031, "fall_capacitance": 0.0029}
    shared.write_json(shared.BUILD / "cells" / f"{NAME}.json", {"cell": NAME, "area": 7.2576, "arcs": [
        {"name": "A1_Y_neg", "states": ["10"]}, {"name": "A2_Y_neg", "states": ["10"]},
        {"name": "B1_Y_neg", "states": ["00", "01"]}]})
    shared.write_json(shared.BUILD / "reduced" / f"{NAME}.json", {
        "cell": NAME, "area": 7.2576, "inputs": {"A1": pin, "A2": pin, "B1": pin},
        "outputs": {"Y": {"function": "!((A1&A2)|B1)", "max_capacitance": 0.2}}, "arcs": arcs})
    shared.write_json(shared.BUILD / "figures" / f"{NAME}.json", figures)
    shared.write_json(shared.BUILD / "nominal" / f"{NAME}.json", {"sigma_axes": {"slew": SLEWS, "load": LOADS}})
    worst = {"error_ps": 0.4, "bound_ps": 2.0, "ratio": 0.2, "slew": 0.1728, "load": 0.0103}
    coefficients = {"D": 0.0765432, "A": 0.3, "B": 4.0, "X": 0.0, "Y": 0.0}
    missed = {"error_ps": 3.456, "bound_ps": 2.0, "ratio": 1.728, "slew": 0.2699, "load": 0.0161}
    shared.write_json(shared.BUILD / "kfactor" / f"{NAME}.json", {
        "design": {"slew": DESIGN[0], "load": DESIGN[1]}, "slews": [0.1728, 0.2699], "loads": [0.0103, 0.0161],
        "span": 1.25, "withheld": [[0, 0]] * 8, "units": {"D": "ns", "A": "ns/ns", "B": "ns/pF", "X": "ns/pF^2",
                                                          "Y": "ns/ns^2"},
        "fits": [made_up_fit("B1_Y_neg", "rise", "fast", "00", coefficients=coefficients, withheld=[worst],
                             worst=worst, passes=True),
                 made_up_fit("B1_Y_neg", "rise", "slow", "01", coefficients={**coefficients, "D": 0.0987654},
                             withheld=[missed], worst=missed, passes=False),
                 made_up_fit("B1_Y_neg", "fall", "fast", "00", failure="nominal run at 0.1728 ns, 0.0103 pF "
                             "failed: no crossing")]})
    return arcs


def flat(text):
    return " ".join(text.split())


def test_the_datasheet_shows_the_arcs_their_fits_and_the_default_group_statement(fresh_flow, tmp_path):
    arcs = made_up_build()
    path = datasheet.run(fresh_flow, NAME)
    assert path == shared.BUILD / "datasheet" / f"{NAME}.pdf"

    pages = int(next(line.split()[1] for line in subprocess.run(
        ["pdfinfo", str(path)], capture_output=True, text=True, check=True).stdout.splitlines()
        if line.startswith("Pages:")))
    assert pages == 5                # the title page, then a text and a plot page per arc
    subprocess.run(["pdftoppm", "-r", "50", "-png", str(path), str(tmp_path / "page")], check=True)
    images = sorted(tmp_path.glob("page-*.png"))
    assert len(images) == pages
    for image in images:
        pixels = matplotlib.image.imread(image)[..., :3]
        assert (pixels.min(axis=2) < 0.99).mean() > 0.01, image.name

    text = flat(subprocess.run(["pdftotext", "-layout", str(path), "-"], capture_output=True, text=True,
                               check=True).stdout)
    assert flat(datasheet.default_group_statement()) in text
    assert text.count("late (setup) analysis only") == 1
    low = triple(arcs[0], "cell_rise", *DESIGN)
    assert f"{low['min'] * 1e3:.2f}:{low['typ'] * 1e3:.2f}:{low['max'] * 1e3:.2f} ps" in text
    assert "D = 0.0765432 ns" in text
    assert "0.0987654" not in text
    assert "no equation, the fit misses a withheld point: worst withheld error 3.456 ps" in text
    assert "no equation, the fit failed: nominal run at 0.1728 ns, 0.0103 pF failed: no crossing" in text
    assert "slew 0.1728 to 0.2699 ns, external load 0.0103 to 0.0161 pF" in text
    assert "A2_Y_neg (states 10): unseen point missed" in text


def test_the_datasheet_says_which_load_it_means(fresh_flow):
    made_up_build()
    path = shared.BUILD / "reduced" / f"{NAME}.json"
    reduced = shared.read_json(path, "reduce")
    text = flat(subprocess.run(["pdftotext", "-layout", str(datasheet.run(fresh_flow, NAME)), "-"],
                               capture_output=True, text=True, check=True).stdout)
    assert "Loads on this sheet are external" in text and "external load (pF)" in text
    assert "Y has no capacitance of its own" in text and "0.2 " in text.split("max_capacitance", 1)[1][:200]

    # Y as a three-state output of 10.7 fF rising and 9.9 fF falling: max_capacitance 0.2 + 0.0107 pF
    reduced["outputs"]["Y"].update(three_state="C", capacitance=0.0107, rise_capacitance=0.0107,
                                   fall_capacitance=0.0099)
    shared.write_json(path, reduced)
    text = flat(subprocess.run(["pdftotext", "-layout", str(datasheet.run(fresh_flow, NAME)), "-"],
                               capture_output=True, text=True, check=True).stdout)
    assert "Y output 0.010700 0.010700 0.009900 !((A1&A2)|B1) 0.2107" in text
    assert ("the external load plus 0.010700 pF (Y's rise_capacitance) for a rising output and 0.009900 pF "
            "(its fall_capacitance) for a falling one. Its max_capacitance is the largest external load, 0.2 pF, "
            "plus the larger of the two.") in text


def test_a_missing_kfactor_result_fails_naming_it(fresh_flow):
    made_up_build()
    (shared.BUILD / "kfactor" / f"{NAME}.json").unlink()
    with pytest.raises(shared.FlowError, match=f"kfactor/{NAME}.json is missing"):
        datasheet.run(fresh_flow, NAME)
    assert not (shared.BUILD / "datasheet" / f"{NAME}.pdf").exists()


# LINES AS OPENSTA READS THE TABLES

def test_fine_loads_hold_every_grid_point_and_split_each_interval_evenly_on_a_log_axis():
    axis = [0.001, 0.004, 0.1]
    loads = datasheet.fine_loads(axis, 4)
    assert len(loads) == 9
    assert [loads[0], loads[4], loads[8]] == axis
    assert loads[2] == pytest.approx(0.002, rel=1e-12) and loads[6] == pytest.approx(0.02, rel=1e-12)


def test_a_line_between_grid_points_is_the_tables_bilinear_value():
    # every corner differs; a slew off the grid, a load in the last interval
    index_1, index_2 = [0.1, 0.3, 0.9], [0.001, 0.01, 0.1]
    table = [[0.010, 0.020, 0.070], [0.015, 0.028, 0.090], [0.030, 0.050, 0.150]]
    slew, load = 0.6, 0.055
    value, = datasheet.curve(index_1, index_2, table, slew, [load])
    rows = [0.028 + (0.050 - 0.028) * 0.5, 0.090 + (0.150 - 0.090) * 0.5]
    assert value == pytest.approx(rows[0] + (rows[1] - rows[0]) * 0.5, rel=1e-6)
    # on a log load axis the line bends between points: halfway in log is not halfway in value
    middle, = datasheet.curve(index_1, index_2, table, 0.3, [0.01 * 10 ** 0.5])
    assert middle == pytest.approx(0.028 + (0.090 - 0.028) * (0.01 * 10 ** 0.5 - 0.01) / 0.09, rel=1e-6)
    assert middle != pytest.approx(0.5 * (0.028 + 0.090), rel=1e-3)


def test_the_band_tables_take_each_point_from_its_early_and_late_state():
    arc = {"related_pin": "B1", "output": "Y", "timing_sense": "negative_unate",
           "states": [made_up_state("00", "!A1&!A2", 0.0, 0.001), made_up_state("01", "!A1&A2", 0.012, 0.0015)],
           "index_1": SLEWS, "index_2": LOADS, "sigma_index_1": SLEWS, "sigma_index_2": LOADS}
    tables = datasheet.band_tables(arc, "cell_rise")
    early, late = arc["states"]
    for i in (0, 4):
        for j in (0, 3):
            assert tables["early_mean"][i][j] == early["mean"]["cell_rise"][i][j]
            assert tables["late_mean"][i][j] == late["mean"]["cell_rise"][i][j]
            assert tables["low"][i][j] == pytest.approx(early["mean"]["cell_rise"][i][j]
                                                        - 3 * tables["early_sigma"][i][j], abs=1e-15)
            assert tables["high"][i][j] == pytest.approx(late["mean"]["cell_rise"][i][j]
                                                         + 3 * tables["late_sigma"][i][j], abs=1e-15)
