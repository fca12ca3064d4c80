import pytest

from vaspread import report


def test_ordering_section_says_the_default_group_is_for_late_analysis_only():
    figures = {"cell": "sg13g2_a221oi_1", "arcs": {"C1_Y_neg": {
        "states": ["0000", "1010"], "class": "state-dominated",
        "ordering": {"rise": [[{"DD": 0.078, "limit": 0.016, "early": "0000", "late": "1010", "holds": False}]],
                     "fall": [[{"DD": 0.001, "limit": 0.023, "early": "0000", "late": "1010", "holds": True}]]}}}}
    rows = report.ordering_rows(figures)
    text = "\n".join(report.ordering_section(rows))
    assert "late (setup) analysis only" in text
    assert "must use the conditional groups" in text
    assert "| sg13g2_a221oi_1 | C1_Y_neg | rise | 2 | 78.00 | 16.00 | 0000 | 1010 | 1/1 | state-dominated |" in text
    assert "| sg13g2_a221oi_1 | C1_Y_neg | fall | 2 | 1.00 | 23.00 | 0000 | 1010 | 0/1 | state-dominated |" in text


def external_figures(ratios, failures=()):
    rows = [{"where": f"row {k}", "quantity": "cell_rise", "error_ps": 2.0 * ratio, "ratio": ratio,
             "passed": ratio <= 1} for k, ratio in enumerate(ratios)]
    return {"rows": rows, "failures": list(failures), "bounds": {"unseen_pct": 5, "unseen_ps": 2.0}}


@pytest.mark.parametrize("ratios, worst", [((0.3, 0.8), "row 1"), ((0.8, 0.3), "row 0")])
def test_the_external_load_row_names_the_worst_value_in_either_order(ratios, worst):
    row = report.external_row(external_figures(ratios))
    assert row[1] == f"2 values, worst +1.60 ps at {worst} cell_rise" and row[2] == "5 % or 2 ps" and row[3] == "pass"


def test_the_external_load_row_fails_on_a_miss_a_failure_or_nothing_compared():
    assert report.external_row(external_figures((0.3, 1.01)))[3] == "1 failures"
    assert report.external_row(external_figures((0.3,), ["ngspice failed"]))[3] == "1 failures"
    assert report.external_row(external_figures(()))[3] == "fail"

