import json
import shutil
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from vaspread import histograms
from vaspread.histograms import ArcClass, HistogramError

CASES = Path(__file__).resolve().parent / "cases" / "histograms" / "tree"
REPORT = Path("signoff") / "vaspread" / "report.json"
REFERENCE = Path("signoff") / "vaspread" / "models" / "reference.tt.csv"


@pytest.fixture
def build(tmp_path):
    shutil.copytree(CASES, tmp_path / "build")
    return tmp_path / "build"


def test_values_just_inside_and_just_past_the_bound_fall_in_the_right_bins():
    signed = histograms.binned([-1.001, -1.0, -0.999, 0.999, 1.0, 1.001], signed=True)
    assert (signed.below, signed.counts[0], signed.counts[-1], signed.above) == (1, 2, 2, 1)
    assert sum(signed.counts[1:-1]) == 0
    unsigned = histograms.binned([0.0, 0.999, 1.0, 1.001], signed=False)
    assert (unsigned.counts[0], unsigned.counts[-1], unsigned.above, unsigned.below) == (1, 2, 1, 0)


@pytest.mark.parametrize("arc", ["A-Y", "A_Y_neg"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_nand4_a_is_single_state(arc, edge):
    assert histograms.arc_class("sg13g2_nand4_1", arc, edge) == ArcClass(edge, "single-state")


@pytest.mark.parametrize("arc", ["C1-Y", "C1_Y_neg", "C1-Y@!A1&!A2&!B1&!B2"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a221oi_c1_is_multi_state(arc, edge):
    assert histograms.arc_class("sg13g2_a221oi_1", arc, edge) == ArcClass(edge, "multi-state")


def test_an_empty_class_is_reported_and_not_drawn_and_a_full_one_is_drawn(build):
    text = "\n".join(histograms.section(build))
    folder = build / "report" / "histograms"
    assert "#### Independent sigma, rise, multi-state\n\nEmpty: no value of this class." in text
    assert not (folder / "sigma-rise-multi-state.png").exists()
    assert "Not run: the off-grid sigma gate is not built yet (brief:offgrid_sigma_gate)." in text
    assert "1 capacitance items are left out, as they hold no table_ps." in text
    assert "![Independent sigma, rise, single-state](histograms/sigma-rise-single-state.png)" in text
    image = imread(folder / "sigma-rise-single-state.png")
    assert image.shape[0] > 100 and np.ptp(image[..., :3]) > 0.5


@pytest.mark.parametrize("change", ["no items", "no table value"])
def test_a_signoff_report_without_its_arcs_items_fails(build, change):
    report = json.loads((build / REPORT).read_text())
    if change == "no items":
        del report["checks"]["arcs"]["items"]
    else:
        for item in report["checks"]["arcs"]["items"]:
            item.pop("table_ps", None)
    (build / REPORT).write_text(json.dumps(report))
    with pytest.raises(HistogramError, match="arcs items|table_ps"):
        histograms.section(build)


@pytest.mark.parametrize("line, replacement", [
    ("sg13g2_nand4_1,A-Y,combinational,cell_rise,0 0,27,27", "sg13g2_nand4_1,A-Y,combinational,cell_rise,0 0,27"),
    ("sg13g2_nand4_1,A-Y,combinational,cell_rise,0 0,27,27", "sg13g2_nand4_1,A-Y,combinational,cell_rise,0 0,2O,27"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", ""),
])
def test_a_garbled_reference_csv_fails(build, line, replacement):
    path = build / REFERENCE
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, replacement))
    with pytest.raises(HistogramError, match="columns|not a number|header"):
        histograms.section(build)
