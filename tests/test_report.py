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
