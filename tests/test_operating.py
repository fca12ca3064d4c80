import copy
import dataclasses

import pytest

from vaspread import logic, shared, simulate
from vaspread.checks import operating
from vaspread.shared import point_key

from conftest import add_netlist

CELL = "sg13g2_nand2_1"
TAG = "A_Y_neg.1.18.6000.1.00000"


def result(**times):
    """A deck result of one run whose measured times are given in ps."""
    block = {"o1": 1.2, **{name: value * 1e-12 for name, value in times.items()}}
    return {"blocks": {f"{TAG}/rise": block}, "parameters": {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": 1e-3}},
            "cpu_seconds": 1.5}


def with_options(context, cell_name, options):
    """The context's catalog with the cell given these options."""
    context.catalog = copy.deepcopy(context.catalog)
    context.catalog["cell"][cell_name]["options"] = list(options)
    return context


# COMPARISON

@pytest.mark.parametrize("later, passed", [(100.0011, False), (100.0009, True)])
def test_a_difference_just_past_the_bound_fails_and_just_under_passes(later, passed):
    row = operating.judge(result(d1=100.0), result(d1=later))
    assert row["passed"] is passed
    assert row["largest_ps"] == pytest.approx(later - 100.0, abs=1e-6)


def test_one_printed_step_of_a_time_above_one_nanosecond_passes():
    row = operating.judge(result(c1=4053.065), result(c1=4053.066))
    assert row["passed"] and row["largest_ps"] == 0.001


@pytest.mark.parametrize("first, second", [
    (dict(d1=80.0004, t1=50.0, c1=120.0), dict(d1=80.0, t1=50.0007, c1=120.0001)),
    (dict(d1=80.0, t1=50.0007, c1=120.0001), dict(d1=80.0004, t1=50.0, c1=120.0)),
])
def test_the_largest_difference_is_found_in_either_order(first, second):
    found, where, failures = operating.largest(result(**first), result(**second))
    assert (found, where, failures) == (pytest.approx(0.0007, abs=1e-6), f"{TAG}/rise t1", [])


def test_a_value_missing_on_one_side_fails():
    lacking = result(d1=80.0)
    lacking["blocks"][f"{TAG}/rise"]["t1"] = {"failure": "t1 failed!"}
    row = operating.judge(result(d1=80.0, t1=50.0), lacking)
    assert not row["passed"]
    assert row["failures"] == [f"{TAG}/rise t1: no value with options"]

    row = operating.judge({**result(d1=80.0), "blocks": {}}, result(d1=80.0))
    assert row["failures"] == [f"{TAG}/rise: no block without options"]


def test_a_failed_deck_fails():
    failed = {"blocks": {}, "parameters": {}, "error": "ngspice exit 1", "cpu_seconds": 0.2}
    row = operating.judge(result(d1=80.0), failed)
    assert not row["passed"] and row["largest_ps"] is None
    assert row["failures"] == ["with options: the deck failed: ngspice exit 1"]


# CELLS

def test_a_cell_without_options_is_listed_not_compared(fresh_flow, monkeypatch):
    def run(*arguments, **keywords):
        raise AssertionError("a cell without options ran a deck")

    monkeypatch.setattr(simulate, "run", run)
    context = with_options(fresh_flow, "sg13g2_inv_1", [])
    rows = operating.check(context, ["sg13g2_inv_1"])
    assert rows == [{"cell": "sg13g2_inv_1", "options": [], "compared": False}]
    text, passed = operating.lines(rows)
    assert "sg13g2_inv_1" in text[1] and "no option, not compared" in text[1] and passed


def test_an_unknown_option_word_in_the_catalog_fails(fresh_flow, tmp_path, capsys):
    catalog = tmp_path / "catalog.toml"
    catalog.write_text(logic.CATALOG_PATH.read_text().replace(f"[cell.{CELL}]\n",
                                                              f"[cell.{CELL}]\noptions = [\"fastop\"]\n"))
    with pytest.raises(logic.LogicError, match="fastop"):
        logic.cell(CELL, logic.load_catalog(catalog))
    report = tmp_path / "operating.json"
    assert operating.main(["--catalog", str(catalog), "--report", str(report)]) == 1
    assert "fastop" in capsys.readouterr().out and not report.exists()


def test_a_cell_with_options_and_no_nominal_run_fails(fresh_flow, tmp_path, capsys):
    catalog = tmp_path / "catalog.toml"
    catalog.write_text(logic.CATALOG_PATH.read_text().replace(f"[cell.{CELL}]\n",
                                                              f"[cell.{CELL}]\noptions = [\"noopiter\"]\n"))
    assert operating.main(["--catalog", str(catalog), "--report", str(tmp_path / "operating.json")]) == 1
    assert "run the nominal stage first" in capsys.readouterr().out


def test_one_small_deck_runs_with_and_without_its_option(fresh_flow):
    add_netlist(fresh_flow, CELL)
    context = with_options(fresh_flow, CELL, ["noopiter"])
    reference = {"cross_rise": 100e-12, "cross_fall": 100e-12, "rise_transition": 20e-12, "fall_transition": 30e-12}
    shared.write_json(shared.BUILD / "nominal" / f"{CELL}.json", {
        "cell": CELL, "left_out": {}, "sigma_axes": {"slew": [0.0186], "load": [0.001]},
        "results": {point_key(arc, "1", 0.0186, 0.001): reference for arc in ("A_Y_neg", "B_Y_neg")}})

    cell = context.cell(CELL)
    points = operating.table_points(context, cell, shared.read_json(shared.BUILD / "nominal" / f"{CELL}.json", ""))
    assert [point.tag for point in points] == [TAG, "B_Y_neg.1.18.6000.1.00000", f"{TAG}-repeat"]
    assert ".option noopiter" in operating.deck(context, cell, points, 100000)
    assert "noopiter" not in operating.deck(context, dataclasses.replace(cell, options=()), points, 100000)

    [row] = operating.check(context, [CELL])
    assert row["compared"] and row["passed"], row["failures"]
    assert row["largest_ps"] <= operating.BOUND_PS
    assert row["cpu_seconds"]["without"] > 0 and row["cpu_seconds"]["with"] > 0
    assert len(list((shared.BUILD / "cache").glob("*/*.json"))) == 2
    text, passed = operating.lines([row])
    assert passed and text[1].startswith(f"{CELL}") and "noopiter: CPU" in text[1]
