import json
import re
import shutil
from pathlib import Path

import pytest

from vaspread import liberty
from vaspread.checks import consistency, libertyread
from vaspread.checks.consistency import ConsistencyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
TABLES = liberty.TABLES
CASE_POINTS = 7040              # 22 timing groups of 4 nominal tables of 5 x 6 and 8 sigma tables of 5 x 5
NON_UNATE = {"A_X_non", "B_X_non", "A_Y_non", "B_Y_non"}


def header():
    return json.loads((CASES / "header.json").read_text())


def write_cases(tmp_path, name="case.lib"):
    return liberty.write(header(), liberty.load_reduced(CASES / "reduced"), tmp_path / name, "vaspread_case")


def copy_reduced(tmp_path, leave_out=()):
    folder = tmp_path / "reduced"
    folder.mkdir()
    for path in sorted((CASES / "reduced").glob("*.json")):
        if path.name not in leave_out:
            shutil.copy(path, folder / path.name)
    return folder


def two_state_cell(slower):
    """One arc with two states; the slower state has the larger mean at every point."""
    grid = {"index_1": [0.02, 0.2], "index_2": [0.001, 0.02, 0.1],
            "sigma_index_1": [0.02, 0.2], "sigma_index_2": [0.001, 0.1]}
    states = []
    for k, (when, sdf_cond) in enumerate([("!B&C", "B == 1'b0 && C == 1'b1"), ("B&!C", "B == 1'b1 && C == 1'b0")]):
        offset = 0.01 if k == slower else 0.0
        states.append({
            "when": when, "sdf_cond": sdf_cond, "samples": 100,
            "nominal": {table: [[0.03 + 0.01 * t + offset + 0.1 * i + 0.5 * j for j in range(3)] for i in range(2)]
                        for t, table in enumerate(TABLES)},
            "mean": {table: [[0.03 + 0.01 * t + offset + 0.1 * i + 0.5 * j for j in range(2)] for i in range(2)]
                     for t, table in enumerate(TABLES)},
            "sigma": {table: [[0.001 * (k + 1) + 0.0001 * t + 0.00001 * (2 * i + j) for j in range(2)]
                              for i in range(2)] for t, table in enumerate(TABLES)},
        })
    return {"cell": "case_two_1", "area": 2.0, "pg_pins": {"VDD": "primary_power", "VSS": "primary_ground"},
            "inputs": {pin: {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
                       for pin in ("A", "B", "C")},
            "outputs": {"Y": {"function": "!(A&(B^C))", "max_capacitance": 0.2}},
            "arcs": [{"output": "Y", "related_pin": "A", "timing_sense": "negative_unate", **grid,
                      "states": states}]}


def non_unate_two_cell(slower):
    """The two states of two_state_cell as the two senses of one pin."""
    data = two_state_cell(slower)
    arc = data["arcs"][0]
    data["arcs"] = [dict(arc, timing_sense=sense, states=[state])
                    for sense, state in zip(("positive_unate", "negative_unate"), arc["states"])]
    return data


def write_cell(tmp_path, data, name="two.lib"):
    folder = tmp_path / "reduced_two"
    folder.mkdir(exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))
    return liberty.write(header(), [data], tmp_path / name, "vaspread_two"), folder


def late_from(state):
    def pick(states, table):
        other = 1 - state
        return states[other]["sigma"][table], states[state]["sigma"][table]
    return pick


def edit_table(text, anchor, table, sigma_type, row, column, change, cell=None):
    """Change one printed number of one table of the timing group that holds anchor, in cell if given."""
    start = text.index(anchor, text.index(f"cell ({cell})") if cell else 0)
    group_start = text.rindex("timing () {", 0, start)
    group_end = text.index("\n      }\n", start)
    group = text[group_start:group_end]
    pattern = rf"(\n\s*{table} \(\w+\) \{{\n)(.*?)(\n\s*\}})"
    for match in re.finditer(pattern, group, re.S):
        body = match.group(2)
        if sigma_type and f"sigma_type : {sigma_type};" not in body:
            continue
        lines = body.split("\n")
        values_at = next(n for n, line in enumerate(lines) if line.strip().startswith("values ("))
        line = lines[values_at + 1 + row]
        numbers = re.search(r'"([^"]*)"', line).group(1).split(", ")
        numbers[column] = change(numbers[column])
        lines[values_at + 1 + row] = re.sub(r'"[^"]*"', '"' + ", ".join(numbers) + '"', line)
        group = group[:match.start(2)] + "\n".join(lines) + group[match.end(2):]
        return text[:group_start] + group + text[group_end:]
    raise AssertionError(f"no {table} {sigma_type} near {anchor}")


def one_unit_up(value):
    return liberty.number(float(value) + 10.0 ** -liberty.DECIMALS)


# CLEAN CASES

def test_clean_case_passes(tmp_path, capsys):
    path = write_cases(tmp_path)
    failures, points = consistency.check(path, CASES / "reduced")
    assert failures == []
    assert points == CASE_POINTS
    assert consistency.main([str(path), str(CASES / "reduced")]) == 0
    assert f"compared {CASE_POINTS} points, 0 failures" in capsys.readouterr().out


# DEFAULT GROUP MUTANTS

def test_default_late_and_early_swapped_fails(tmp_path, monkeypatch, capsys):
    original = liberty.default_sigma

    def swapped(states, table):
        early, late = original(states, table)
        return late, early

    monkeypatch.setattr(liberty, "default_sigma", swapped)
    path = write_cases(tmp_path)
    failures, points = consistency.check(path, CASES / "reduced")
    assert points == CASE_POINTS
    assert failures
    assert {failure.arc for failure in failures} == {"B1_Y_neg"} | NON_UNATE
    assert {failure.table for failure in failures} == \
        {f"default ocv_sigma_{table} {sigma_type}" for table in TABLES for sigma_type in ("early", "late")}
    assert consistency.main([str(path), str(CASES / "reduced")]) == 1
    out = capsys.readouterr().out
    assert f"{len(failures)} failures" in out
    assert "case_a21oi_1 B1_Y_neg default ocv_sigma_cell_rise late (0, 0)" in out


def test_slowest_nominal_replaced_by_fastest_fails(tmp_path, monkeypatch):
    def fastest(states, table):
        rows, columns = len(states[0]["nominal"][table]), len(states[0]["nominal"][table][0])
        return [[min(state["nominal"][table][i][j] for state in states) for j in range(columns)]
                for i in range(rows)]

    monkeypatch.setattr(liberty, "default_nominal", fastest)
    failures, _ = consistency.check(write_cases(tmp_path), CASES / "reduced")
    assert {failure.table for failure in failures} == {f"default {table}" for table in TABLES}
    assert all(failure.written < failure.expected for failure in failures)


@pytest.mark.parametrize("slower", [0, 1])
def test_unequal_means_in_both_orders(tmp_path, monkeypatch, slower):
    data = two_state_cell(slower)
    path, folder = write_cell(tmp_path, data)
    assert consistency.check(path, folder) == ([], 3 * (4 * 6 + 8 * 4))
    for state in (0, 1):
        monkeypatch.setattr(liberty, "default_sigma", late_from(state))
        path, folder = write_cell(tmp_path, data, f"late_{state}.lib")
        failures, _ = consistency.check(path, folder)
        if state == slower:
            assert failures == []
        else:
            assert {failure.table for failure in failures} == \
                {f"default ocv_sigma_{table} {sigma_type}" for table in TABLES for sigma_type in ("early", "late")}


def test_equal_means_go_to_the_lower_state(tmp_path, monkeypatch):
    data = two_state_cell(0)
    for table in TABLES:
        data["arcs"][0]["states"][1]["mean"][table] = data["arcs"][0]["states"][0]["mean"][table]
    path, folder = write_cell(tmp_path, data)
    assert consistency.check(path, folder)[0] == []
    monkeypatch.setattr(liberty, "default_sigma", late_from(1))
    path, folder = write_cell(tmp_path, data, "upper.lib")
    failures, _ = consistency.check(path, folder)
    assert {failure.table for failure in failures} == {f"default ocv_sigma_{table} late" for table in TABLES}


@pytest.mark.parametrize("slower", [0, 1])
def test_non_unate_means_in_both_orders(tmp_path, monkeypatch, slower):
    data = non_unate_two_cell(slower)
    path, folder = write_cell(tmp_path, data)
    assert consistency.check(path, folder) == ([], 3 * (4 * 6 + 8 * 4))
    for state in (0, 1):
        monkeypatch.setattr(liberty, "default_sigma", late_from(state))
        path, folder = write_cell(tmp_path, data, f"late_{state}.lib")
        failures, _ = consistency.check(path, folder)
        if state == slower:
            assert failures == []
        else:
            assert {(failure.arc, failure.table) for failure in failures} == \
                {("A_Y_non", f"default ocv_sigma_{table} {sigma_type}") for table in TABLES
                 for sigma_type in ("early", "late")}


def test_non_unate_pin_as_two_unate_groups_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "non_unate_sets", lambda arcs: {})
    failures, _ = consistency.check(write_cases(tmp_path), CASES / "reduced")
    assert {(failure.cell, failure.arc, failure.table, failure.written) for failure in failures} == \
        {(cell, arc, "timing groups", "missing") for cell, arc in
         [("case_xnor2_1", "A_Y_non"), ("case_xnor2_1", "B_Y_non"), ("case_xor2_1", "A_X_non"),
          ("case_xor2_1", "B_X_non")]}


# NEW CASES

def test_new_cases_alone_pass(tmp_path):
    folder = tmp_path / "reduced"
    folder.mkdir()
    for name in ("case_xnor2_1.json", "case_ebufn_4.json"):
        shutil.copy(CASES / "reduced" / name, folder / name)
    path = liberty.write(header(), liberty.load_reduced(folder), tmp_path / "new.lib", "vaspread_case")
    assert consistency.check(path, folder) == ([], 6 * 320 + 3 * 320)


NON_UNATE_ANCHOR = 'related_pin : "A";\n        timing_sense : non_unate;'


@pytest.mark.parametrize("table, sigma_type, label", [
    ("cell_fall", None, "default cell_fall"),
    ("ocv_sigma_rise_transition", "early", "default ocv_sigma_rise_transition early"),
    ("ocv_sigma_cell_rise", "late", "default ocv_sigma_cell_rise late"),
])
def test_non_unate_default_one_unit_off_fails(tmp_path, table, sigma_type, label):
    text = write_cases(tmp_path).read_text()
    path = tmp_path / "edited.lib"
    path.write_text(edit_table(text, NON_UNATE_ANCHOR, table, sigma_type, 3, 1, one_unit_up, "case_xnor2_1"))
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.cell, failure.arc, failure.table, failure.point[:6]) for failure in failures] == \
        [("case_xnor2_1", "A_Y_non", label, "(3, 1)")]


def test_non_unate_conditional_one_unit_off_fails(tmp_path):
    text = write_cases(tmp_path).read_text()
    path = tmp_path / "edited.lib"
    path.write_text(edit_table(text, 'when : "!B";', "ocv_sigma_cell_fall", "early", 0, 4, one_unit_up, "case_xnor2_1"))
    failures, _ = consistency.check(path, CASES / "reduced")
    # The default group's early table follows the edited one where the !B state has the smaller mean.
    arcs = json.loads((CASES / "reduced" / "case_xnor2_1.json").read_text())["arcs"]
    means = [item["states"][0]["mean"]["cell_fall"][0][4] for item in arcs[:2]]
    expected = [("A_Y_neg", "when !B ocv_sigma_cell_fall early", "(0, 4)")]
    if means[1] < means[0]:
        expected.append(("A_Y_non", "default ocv_sigma_cell_fall early", "(0, 4)"))
    assert [(failure.arc, failure.table, failure.point[:6]) for failure in failures] == expected


@pytest.mark.parametrize("kind, table, sigma_type, label", [
    ("enable", "cell_rise", None, "single cell_rise"),
    ("enable", "ocv_sigma_fall_transition", "late", "single ocv_sigma_fall_transition late"),
    ("disable", "cell_fall", None, "single cell_fall"),
    ("disable", "ocv_sigma_cell_rise", "early", "single ocv_sigma_cell_rise early"),
    ("disable", "rise_transition", None, "single rise_transition"),
    ("disable", "ocv_sigma_fall_transition", "late", "single ocv_sigma_fall_transition late"),
])
def test_three_state_one_unit_off_fails(tmp_path, kind, table, sigma_type, label):
    text = write_cases(tmp_path).read_text()
    path = tmp_path / "edited.lib"
    path.write_text(edit_table(text, f"timing_type : three_state_{kind};", table, sigma_type, 4, 5 if sigma_type is None
                               else 4, one_unit_up, "case_ebufn_4"))
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.arc, failure.table, failure.point[:6]) for failure in failures] == \
        [(f"TE_B_Z_{kind}", label, "(4, 5)" if sigma_type is None else "(4, 4)")]


def test_three_state_groups_do_not_mix(tmp_path):
    text = write_cases(tmp_path).read_text()
    swapped = text.replace("timing_type : three_state_enable;", "timing_type : SWAP;").replace(
        "timing_type : three_state_disable;", "timing_type : three_state_enable;").replace(
        "timing_type : SWAP;", "timing_type : three_state_disable;")
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    failures, _ = consistency.check(path, CASES / "reduced")
    assert {(failure.arc, failure.table) for failure in failures} == \
        {(arc, table) for arc in ("TE_B_Z_enable", "TE_B_Z_disable")
         for table in ["timing_sense"] + [f"single {name}" for name in TABLES]
         + [f"single ocv_sigma_{name} {sigma_type}" for name in TABLES for sigma_type in ("early", "late")]}

    combinational = text.replace("timing_type : three_state_enable;", "timing_type : combinational;")
    path.write_text(combinational)
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.arc, failure.table, failure.written) for failure in failures] == \
        [("TE_B_Z_enable", "timing groups", "missing"), ("TE_B_Z_neg", "timing groups", "present")]


@pytest.mark.parametrize("table, sigma_type, label", [
    ("rise_transition", None, "single nominal rise_transition"),
    ("fall_transition", None, "single nominal fall_transition"),
    ("ocv_sigma_rise_transition", "early", "single early rise_transition"),
    ("ocv_sigma_fall_transition", "late", "single late fall_transition"),
])
def test_disable_group_without_a_transition_fails(tmp_path, table, sigma_type, label):
    text = write_cases(tmp_path).read_text()
    start = text.index("timing_type : three_state_disable;")
    end = text.index("\n      }\n", start)
    group = text[start:end]
    for match in re.finditer(rf"\n\s*{table} \(\w+\) \{{\n.*?\n\s*\}}", group, re.S):
        if sigma_type is None or f"sigma_type : {sigma_type};" in match.group(0):
            group = group[:match.start()] + group[match.end():]
            break
    else:
        raise AssertionError(f"no {table} {sigma_type} in the disable group")
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + group + text[end:])
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.arc, failure.table, failure.written, failure.expected) for failure in failures] == \
        [("TE_B_Z_disable", label, "missing", "present")]


def test_disable_group_written_without_transitions_fails(tmp_path, monkeypatch):
    original = liberty.write_group

    def delays_only(out, arc, output, nominal, early, late, state=None, sense=None):
        if liberty.timing_type(arc) == "three_state_disable":
            nominal = {table: values for table, values in nominal.items() if table.startswith("cell_")}
        original(out, arc, output, nominal, early, late, state, sense)

    monkeypatch.setattr(liberty, "write_group", delays_only)
    failures, _ = consistency.check(write_cases(tmp_path), CASES / "reduced")
    assert sorted((failure.arc, failure.table, failure.written) for failure in failures) == \
        sorted(("TE_B_Z_disable", f"single {kind} {table}", "missing") for kind in ("nominal", "early", "late")
               for table in ("rise_transition", "fall_transition"))


# LOAD INDEX OF A PIN WITH ITS OWN CAPACITANCE

def test_three_state_tables_on_the_external_load_fail(tmp_path, monkeypatch):
    """The index as it was written before: the external load alone, under a pin that has a capacitance."""
    monkeypatch.setattr(liberty, "own_capacitance", lambda output, table: 0.0)
    failures, _ = consistency.check(write_cases(tmp_path), CASES / "reduced")
    assert failures and {failure.cell for failure in failures} == {"case_ebufn_4"}
    assert all(failure.table.endswith("index_2") for failure in failures)


def test_rise_and_fall_pin_capacitance_swapped_in_the_index_fails(tmp_path, monkeypatch):
    def swapped(output, table):
        other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
                 "fall_transition": "rise_transition"}[table]
        return original(output, other)

    original = liberty.own_capacitance
    monkeypatch.setattr(liberty, "own_capacitance", swapped)
    failures, _ = consistency.check(write_cases(tmp_path), CASES / "reduced")
    labels = {(failure.arc, failure.table) for failure in failures}
    assert ("A_Z_pos", "single cell_rise index_2") in labels and ("A_Z_pos", "single cell_fall index_2") in labels
    assert {failure.cell for failure in failures} == {"case_ebufn_4"}


@pytest.mark.parametrize("written, kept", [("rise_capacitance : 0.0089;", "rise_capacitance : 0.009;"),
                                           ("fall_capacitance : 0.0143;", "fall_capacitance : 0.0142;")])
def test_pin_capacitance_unlike_the_reduced_one_fails(tmp_path, written, kept):
    text = write_cases(tmp_path).read_text()
    start = text.index("cell (case_ebufn_4)")
    assert text.count(written, start) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + text[start:].replace(written, kept))
    failures, _ = consistency.check(path, CASES / "reduced")
    assert any(failure.table.endswith(written.split()[0]) and failure.point == "pin" for failure in failures)


def test_one_of_rise_and_fall_capacitance_missing_fails(tmp_path):
    text = write_cases(tmp_path).read_text()
    start = text.index("cell (case_ebufn_4)")
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + text[start:].replace("      fall_capacitance : 0.0143;\n", "", 1))
    with pytest.raises(ConsistencyError, match="rise_capacitance and fall_capacitance"):
        consistency.check(path, CASES / "reduced")


def test_the_reader_gives_every_table_of_z_its_external_loads_and_own_capacitance(tmp_path):
    cells = consistency.read_liberty(write_cases(tmp_path))
    data = json.loads((CASES / "reduced" / "case_ebufn_4.json").read_text())
    arcs = {consistency.reduced_label(item): item for item in data["arcs"]}
    for label, item in arcs.items():
        for group in cells["case_ebufn_4"][label]:
            for table in TABLES:
                own = 0.0089 if "rise" in table else 0.0143
                written = group["nominal"][table]
                assert written["own"] == own and written["load"] == item["index_2"]
                assert written["index_2"] == [round(load + own, 7) for load in item["index_2"]]
                for sigma_type in ("early", "late"):
                    assert group[sigma_type][table]["load"] == item["sigma_index_2"]
    assert all(table["own"] == 0.0 and table["load"] == table["index_2"]
               for groups in cells["case_a21oi_1"].values() for group in groups for table in group["nominal"].values())


def test_the_external_load_read_back_is_the_printed_load():
    assert libertyread.external_loads([0.0117136, 0.0166511], 0.0107136) == [0.001, 0.0059375]
    assert libertyread.external_loads([0.001, 0.2], 0.0) == [0.001, 0.2]


# ONE PRINTED UNIT

def test_conditional_sigma_one_unit_off_fails(tmp_path):
    text = write_cases(tmp_path).read_text()
    path = tmp_path / "edited.lib"
    path.write_text(edit_table(text, 'when : "!A1&A2";', "ocv_sigma_cell_fall", "early", 1, 2, one_unit_up))
    failures, _ = consistency.check(path, CASES / "reduced")
    assert any(failure.table == "when !A1&A2 ocv_sigma_cell_fall early" and failure.point.startswith("(1, 2)")
               for failure in failures)


def test_default_nominal_one_unit_off_fails(tmp_path):
    text = write_cases(tmp_path).read_text()
    anchor = 'related_pin : "B1";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n' \
        '        cell_rise'
    path = tmp_path / "edited.lib"
    path.write_text(edit_table(text, anchor, "rise_transition", None, 4, 5, one_unit_up))
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.table, failure.point[:6]) for failure in failures] == [("default rise_transition", "(4, 5)")]


def test_single_state_early_unlike_late_fails(tmp_path):
    text = write_cases(tmp_path).read_text()
    path = tmp_path / "edited.lib"
    path.write_text(edit_table(text, 'related_pin : "A2";', "ocv_sigma_rise_transition", "late", 0, 0, one_unit_up))
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.arc, failure.table) for failure in failures] == \
        [("A2_Y_neg", "single ocv_sigma_rise_transition late")]


def test_renamed_condition_fails(tmp_path):
    text = write_cases(tmp_path).read_text().replace('when : "A1&!A2";', 'when : "A1&A2";')
    path = tmp_path / "edited.lib"
    path.write_text(text)
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.arc, failure.table) for failure in failures] == [("B1_Y_neg", "timing groups")]


# MISSING AND GARBLED INPUTS

def test_missing_reduced_file_fails(tmp_path, capsys):
    path = write_cases(tmp_path)
    folder = copy_reduced(tmp_path, leave_out=("case_inv_1.json",))
    with pytest.raises(ConsistencyError, match="reduced file for cell case_inv_1 is missing"):
        consistency.check(path, folder)
    assert consistency.main([str(path), str(folder)]) == 1
    assert "case_inv_1" in capsys.readouterr().out


def test_reduced_cell_missing_from_liberty_fails(tmp_path):
    path = liberty.write(header(), liberty.load_reduced(CASES / "reduced")[:-1], tmp_path / "four.lib", "vaspread_case")
    failures, _ = consistency.check(path, CASES / "reduced")
    assert [(failure.cell, failure.table) for failure in failures] == [("case_xor2_1", "cell")]


def test_missing_files_fail(tmp_path):
    path = write_cases(tmp_path)
    assert consistency.main([str(tmp_path / "none.lib"), str(CASES / "reduced")]) == 1
    assert consistency.main([str(path), str(tmp_path / "none")]) == 1
    (tmp_path / "empty").mkdir()
    assert consistency.main([str(path), str(tmp_path / "empty")]) == 1
    assert consistency.main([str(path)]) == 2


def test_garbled_liberty_fails(tmp_path, capsys):
    text = write_cases(tmp_path).read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(ConsistencyError, match="does not parse"):
        consistency.check(truncated, CASES / "reduced")
    assert consistency.main([str(truncated), str(CASES / "reduced")]) == 1
    assert "does not parse" in capsys.readouterr().out

    number = tmp_path / "number.lib"
    number.write_text(text.replace('"0.0186, 0.06,', '"0.0186, 0.0x6,', 1))
    with pytest.raises(ConsistencyError, match="index_1"):
        consistency.check(number, CASES / "reduced")

    sigma_type = tmp_path / "sigma_type.lib"
    sigma_type.write_text(text.replace("sigma_type : late;", "sigma_type : early_and_late;", 1))
    with pytest.raises(ConsistencyError, match="sigma_type"):
        consistency.check(sigma_type, CASES / "reduced")


def test_garbled_reduced_fails(tmp_path):
    path = write_cases(tmp_path)
    folder = copy_reduced(tmp_path)
    (folder / "case_inv_1.json").write_text('{"cell": "case_inv_1", "arcs": [')
    with pytest.raises(ConsistencyError, match="case_inv_1.json is unreadable"):
        consistency.check(path, folder)

    shutil.copy(CASES / "reduced" / "case_xor2_1.json", folder / "case_inv_1.json")
    with pytest.raises(ConsistencyError, match="holds cell case_xor2_1 twice"):
        consistency.check(path, folder)

    data = json.loads((CASES / "reduced" / "case_a21oi_1.json").read_text())
    data["arcs"][2]["states"][1]["mean"]["cell_rise"][0][0] = None
    (folder / "case_inv_1.json").write_text((CASES / "reduced" / "case_inv_1.json").read_text())
    (folder / "case_a21oi_1.json").write_text(json.dumps(data))
    with pytest.raises(ConsistencyError, match="mean cell_rise holds None"):
        consistency.check(path, folder)


def test_garbled_new_cases_fail(tmp_path):
    path = write_cases(tmp_path)
    folder = copy_reduced(tmp_path)
    original = json.loads((CASES / "reduced" / "case_ebufn_4.json").read_text())
    for change, words in [
        (lambda data: data["arcs"][1]["states"][0].pop("edges"), "incomplete"),
        (lambda data: data["arcs"][2]["states"].pop(), "one rise and one fall state"),
        (lambda data: data["arcs"][2]["states"][1].update({"edges": ["rise"]}), "one rise and one fall state"),
        (lambda data: data["arcs"][1].update({"timing_type": "three_state"}), "three_state arc"),
        (lambda data: data["arcs"][1]["states"][1]["nominal"].pop("cell_rise"), "nominal cell_rise is missing"),
    ]:
        data = json.loads(json.dumps(original))
        change(data)
        (folder / "case_ebufn_4.json").write_text(json.dumps(data))
        with pytest.raises(ConsistencyError, match=words):
            consistency.check(path, folder)
    shutil.copy(CASES / "reduced" / "case_ebufn_4.json", folder / "case_ebufn_4.json")

    data = json.loads((CASES / "reduced" / "case_xnor2_1.json").read_text())
    data["arcs"][1]["sigma_index_2"][-1] += 0.01
    (folder / "case_xnor2_1.json").write_text(json.dumps(data))
    with pytest.raises(ConsistencyError, match="A_Y_non: the arcs of both senses differ in sigma_index_2"):
        consistency.check(path, folder)


def test_zero_points_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(consistency, "check", lambda liberty_path, reduced_dir: ([], 0))
    assert consistency.main(["any.lib", "any"]) == 1
    assert "no point was compared" in capsys.readouterr().out
