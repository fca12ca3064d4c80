import copy
import importlib.util
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vaspread import kit, liberty, spec
from vaspread.interpolate import lookup
from vaspread.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
TABLES = liberty.TABLES


def header():
    return json.loads((CASES / "header.json").read_text())


def cells():
    return liberty.load_reduced(CASES / "reduced")


def cell(name):
    return next(data for data in cells() if data["cell"] == name)


def arc(data, name):
    return next(item for item in data["arcs"] if liberty.arc_name(item) == name)


def constant(value, rows=2, columns=3):
    return [[value] * columns for _ in range(rows)]


def two_state_arc(nominal, means, sigmas):
    """Two states on a 2 x 3 nominal grid and a 2 x 3 sigma grid, one number per state and table."""
    states = []
    for k in range(2):
        states.append({
            "when": ["!A", "A"][k], "sdf_cond": ["A == 1'b0", "A == 1'b1"][k],
            "nominal": {table: constant(nominal[k]) for table in TABLES},
            "mean": {table: constant(means[k]) for table in TABLES},
            "sigma": {table: constant(sigmas[k]) for table in TABLES},
            "samples": 100,
        })
    return states


def non_unate_cell(nominals, means, sigmas):
    """The xnor2 case with one number per state and table on pin A: state 0 of A_Y_pos, state 1 of A_Y_neg."""
    data = copy.deepcopy(cell("case_xnor2_1"))
    for k, item in enumerate(item for item in data["arcs"] if item["related_pin"] == "A"):
        nominal_size = len(item["index_1"]), len(item["index_2"])
        sigma_size = len(item["sigma_index_1"]), len(item["sigma_index_2"])
        item["states"][0].update({"nominal": {table: constant(nominals[k], *nominal_size) for table in TABLES},
                                  "mean": {table: constant(means[k], *sigma_size) for table in TABLES},
                                  "sigma": {table: constant(sigmas[k], *sigma_size) for table in TABLES}})
    return data


def timing_groups(text, cell_name, related_pin):
    body = text[text.index(f"cell ({cell_name})"):]
    body = body[: body.index("\n  }\n") if "\n  }\n" in body else len(body)]
    return [group for group in body.split("timing () {")[1:] if f'related_pin : "{related_pin}";' in group]


def table_values(group, name, sigma_type=None):
    for match in re.finditer(r"^\s*(\w+) \(\w+\) \{\n(.*?)\n\s*\}", group, re.M | re.S):
        body = match.group(2)
        if match.group(1) == name and (sigma_type is None or f"sigma_type : {sigma_type};" in body):
            rows = re.findall(r'^\s*"([^"]*)"', body.split("values (")[1], re.M)
            return [[float(value) for value in row.split(",")] for row in rows]
    raise AssertionError(f"no table {name} {sigma_type or ''}")


def printed(table):
    return [[float(liberty.number(value)) for value in row] for row in table]


def slowest(states, table):
    rows, columns = len(states[0]["nominal"][table]), len(states[0]["nominal"][table][0])
    return [[max(state["nominal"][table][i][j] for state in states) for j in range(columns)] for i in range(rows)]


def by_mean(states, table):
    """Early and late sigma, picked with list.index, which finds the first of equal means."""
    rows, columns = len(states[0]["mean"][table]), len(states[0]["mean"][table][0])
    early = [[0.0] * columns for _ in range(rows)]
    late = [[0.0] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            means = [state["mean"][table][i][j] for state in states]
            early[i][j] = states[means.index(min(means))]["sigma"][table][i][j]
            late[i][j] = states[means.index(max(means))]["sigma"][table][i][j]
    return early, late


# GENERATED CASES

def test_reduced_cases_match_their_generator():
    module_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    for name, text in module.texts().items():
        assert (CASES / "reduced" / name).read_text() == text, name


def test_new_cases_have_distinct_corners_and_values():
    for name in ("case_xnor2_1", "case_ebufn_4"):
        values = []
        for item in cell(name)["arcs"]:
            for state in item["states"]:
                for kind in ("nominal", "mean", "sigma"):
                    for table in state[kind].values():
                        assert len({table[0][0], table[0][-1], table[-1][0], table[-1][-1]}) == 4, name
                        values += [value for row in table for value in row]
        if name == "case_ebufn_4":
            assert len(set(values)) == len(values)


# NUMBERS

def test_number_resolves_a_thousandth_of_a_picosecond():
    for value in (0.0123456789, 3.14159265, 12.3456789, 0.0004567891):
        assert abs(float(liberty.number(value)) - value) <= 0.5e-7
    assert liberty.number(-1e-12) == "0"
    assert liberty.number(2.0) == "2"
    assert liberty.number(0.21) == "0.21"


# DEFAULT GROUP SELECTION

def test_default_nominal_is_largest_per_point_and_table():
    states = two_state_arc([0.1, 0.2], [0.1, 0.2], [0.001, 0.002])
    states[0]["nominal"]["cell_rise"][1][2] = 0.5
    states[1]["nominal"]["cell_fall"][0][0] = 0.05
    assert liberty.default_nominal(states, "cell_rise") == [[0.2, 0.2, 0.2], [0.2, 0.2, 0.5]]
    assert liberty.default_nominal(states, "cell_fall") == [[0.1, 0.2, 0.2], [0.2, 0.2, 0.2]]
    assert liberty.default_nominal(states, "rise_transition") == constant(0.2)


@pytest.mark.parametrize("slower", [0, 1])
def test_default_sigma_follows_the_mean_in_both_orders(slower):
    means = [0.3, 0.1] if slower == 0 else [0.1, 0.3]
    states = two_state_arc([0.1, 0.1], means, [0.004, 0.002])
    early, late = liberty.default_sigma(states, "cell_fall")
    assert late == constant([0.004, 0.002][slower])
    assert early == constant([0.004, 0.002][1 - slower])


def test_default_sigma_selects_per_point_and_table():
    states = two_state_arc([0.1, 0.1], [0.1, 0.2], [0.004, 0.002])
    states[0]["mean"]["cell_rise"][0][1] = 0.9
    early, late = liberty.default_sigma(states, "cell_rise")
    assert late == [[0.002, 0.004, 0.002], [0.002, 0.002, 0.002]]
    assert early == [[0.004, 0.002, 0.004], [0.004, 0.004, 0.004]]
    early, late = liberty.default_sigma(states, "rise_transition")
    assert late == constant(0.002) and early == constant(0.004)


def test_default_sigma_tie_goes_to_lower_state():
    states = two_state_arc([0.1, 0.1], [0.2, 0.2], [0.004, 0.002])
    early, late = liberty.default_sigma(states, "fall_transition")
    assert late == constant(0.004) and early == constant(0.004)
    states = two_state_arc([0.1, 0.1], [0.2, 0.2], [0.002, 0.004])
    early, late = liberty.default_sigma(states, "fall_transition")
    assert late == constant(0.002) and early == constant(0.002)


# WRITTEN LIBRARY

def test_header_is_written_back_unchanged(tmp_path):
    path = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case")
    text = path.read_text()
    values = header()
    assert text.startswith("library (vaspread_case) {\n")
    assert "  delay_model : table_lookup;\n" in text
    for key in kit.HEADER_KEYS:
        match = re.search(rf"^  {key} : (\S+);$", text, re.M)
        assert match, key
        assert float(match.group(1)) == values[key], key
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert f'  {key} : "{values[key]}";\n' in text
    assert "  capacitive_load_unit (1,pf);\n" in text
    assert "  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0);\n" in text
    assert "  operating_conditions (case_typ) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.2;\n" in text
    assert "  default_operating_conditions : case_typ;\n" in text
    assert re.search(r"^  comment : \"[^\"]+\";$", text, re.M)
    assert not re.search(r"\b(date|revision)\b", text)
    assert not re.search(r"\b20\d\d\b|\d\d:\d\d", text)


def test_kit_header_writes(tmp_path):
    pdk = kit.Kit("ihp-sg13g2")
    values = kit.read_header(pdk.liberty(spec.load()["release"]["header"]))
    text = liberty.write(values, cells(), tmp_path / "kit.lib", "vaspread_kit").read_text()
    assert f"  default_max_transition : {liberty.header_number(values['default_max_transition'])};\n" in text
    assert f"  operating_conditions ({values['operating_conditions']['name']}) {{\n" in text


def test_rebuild_is_byte_identical_and_order_free(tmp_path):
    first = liberty.write(header(), cells(), tmp_path / "a.lib", "vaspread_case").read_bytes()
    second = liberty.write(header(), list(reversed(cells())), tmp_path / "b.lib", "vaspread_case").read_bytes()
    assert first == second


def test_templates_and_pins(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    templates = re.findall(r"  lu_table_template \((vaspread_(?:delay|sigma))_(\d+)x(\d+)\) \{\n"
                           r"    variable_1 : input_net_transition;\n"
                           r"    variable_2 : total_output_net_capacitance;\n"
                           r"    index_1 \(\"([\d, ]+)\"\);\n    index_2 \(\"([\d, ]+)\"\);\n  \}\n", text)
    assert {kind for kind, *_ in templates} == {"vaspread_delay", "vaspread_sigma"}
    for kind, rows, columns, index_1, index_2 in templates:
        assert len(index_1.split(",")) == int(rows) and len(index_2.split(",")) == int(columns)
    # Every table names a template of its own size.
    used = set(re.findall(r"^\s*(?:cell|rise|fall|ocv_sigma)_\w+ \((vaspread_\w+)\) \{", text, re.M))
    assert used == {f"{kind}_{rows}x{columns}" for kind, rows, columns, _, _ in templates}
    xor = text[text.index("cell (case_xor2_1)"):]
    assert "pg_pin (VPWR) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";" in xor
    assert "pg_pin (VGND) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";" in xor
    assert ("pin (A) {\n      direction : input;\n      capacitance : 0.0021;\n      rise_capacitance : 0.0022;\n"
            "      fall_capacitance : 0.002;\n      related_power_pin : \"VPWR\";\n"
            "      related_ground_pin : \"VGND\";\n") in xor
    assert ("pin (X) {\n      direction : output;\n      function : \"A^B\";\n      max_capacitance : 0.21;\n"
            "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n") in xor
    assert "area : 4.25;" in xor


def test_every_table_states_its_axes(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    tables = re.findall(r"^\s*(\w+) \((vaspread_delay|vaspread_sigma)_\d+x\d+\) \{\n(.*?)\n\s*\}", text,
                        re.M | re.S)
    tables = [table for table in tables if table[0] != "lu_table_template"]
    combinational = 1 + 1 + (1 + 3) + 1 + 2 * (1 + 2) + 2 * (1 + 2) + 1
    assert len(tables) == combinational * 12 + 2 * 12
    for name, template, body in tables:
        assert "index_1 (" in body and "index_2 (" in body, name
        assert (template == "vaspread_sigma") == name.startswith("ocv_sigma_")
        if template == "vaspread_sigma":
            assert re.match(r"\s*sigma_type : (early|late);", body)


def test_single_state_arc(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    data = arc(cell("case_a21oi_1"), "A1_Y_neg")
    state = data["states"][0]
    groups = timing_groups(text, "case_a21oi_1", "A1")
    assert len(groups) == 1 and "when :" not in groups[0] and "sdf_cond" not in groups[0]
    assert "timing_sense : negative_unate;\n        timing_type : combinational;" in groups[0]
    for table in TABLES:
        assert table_values(groups[0], table) == printed(state["nominal"][table])
        for sigma_type in ("early", "late"):
            assert table_values(groups[0], f"ocv_sigma_{table}", sigma_type) == printed(state["sigma"][table])


def test_both_senses_of_one_pin(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    groups = timing_groups(text, "case_xor2_1", "A")
    assert sorted(re.search(r"timing_sense : (\w+);", group).group(1) for group in groups) == \
        ["negative_unate", "non_unate", "positive_unate"]


@pytest.mark.parametrize("name", ["case_xnor2_1", "case_xor2_1"])
@pytest.mark.parametrize("pin", ["A", "B"])
def test_non_unate_pin(tmp_path, name, pin):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    members = [item for item in cell(name)["arcs"] if item["related_pin"] == pin]
    assert sorted(item["timing_sense"] for item in members) == ["negative_unate", "positive_unate"]
    states = [state for item in members for state in item["states"]]
    groups = timing_groups(text, name, pin)
    assert len(groups) == 1 + len(states)
    default = [group for group in groups if "when :" not in group]
    assert len(default) == 1 and "sdf_cond" not in default[0]
    assert "timing_sense : non_unate;\n        timing_type : combinational;" in default[0]
    for item in members:
        for state in item["states"]:
            group = next(group for group in groups if f'when : "{state["when"]}";' in group)
            assert f'sdf_cond : "{state["sdf_cond"]}";' in group
            assert f"timing_sense : {item['timing_sense']};\n        timing_type : combinational;" in group
            for table in TABLES:
                assert table_values(group, table) == printed(state["nominal"][table])
                for sigma_type in ("early", "late"):
                    assert table_values(group, f"ocv_sigma_{table}", sigma_type) == printed(state["sigma"][table])

    # the cases put the larger nominal and the larger mean at either sense's state across the grid
    slower, picked = set(), set()
    for table in TABLES:
        assert table_values(default[0], table) == printed(slowest(states, table))
        early, late = by_mean(states, table)
        assert table_values(default[0], f"ocv_sigma_{table}", "late") == printed(late)
        assert table_values(default[0], f"ocv_sigma_{table}", "early") == printed(early)
        for row, nominal in enumerate(states[0]["nominal"][table]):
            slower.update(int(value < states[1]["nominal"][table][row][j]) for j, value in enumerate(nominal))
        for row, mean in enumerate(states[0]["mean"][table]):
            picked.update(int(value < states[1]["mean"][table][row][j]) for j, value in enumerate(mean))
    assert slower == {0, 1} and picked == {0, 1}


@pytest.mark.parametrize("slower", [0, 1])
def test_non_unate_default_in_both_orders(tmp_path, slower):
    means = [0.3, 0.1] if slower == 0 else [0.1, 0.3]
    nominals = [0.1, 0.2] if slower == 0 else [0.2, 0.1]
    data = non_unate_cell(nominals, means, [0.004, 0.002])
    text = liberty.write(header(), [data], tmp_path / "case.lib", "vaspread_case").read_text()
    default = [group for group in timing_groups(text, "case_xnor2_1", "A") if "when :" not in group]
    assert len(default) == 1
    for table in TABLES:
        assert table_values(default[0], table) == constant(0.2, 5, 6)
        assert table_values(default[0], f"ocv_sigma_{table}", "late") == constant([0.004, 0.002][slower], 5, 5)
        assert table_values(default[0], f"ocv_sigma_{table}", "early") == constant([0.004, 0.002][1 - slower], 5, 5)


def test_non_unate_tie_goes_to_the_first_arc(tmp_path):
    for sigmas in ([0.004, 0.002], [0.002, 0.004]):
        data = non_unate_cell([0.1, 0.1], [0.2, 0.2], sigmas)
        text = liberty.write(header(), [data], tmp_path / "case.lib", "vaspread_case").read_text()
        default = [group for group in timing_groups(text, "case_xnor2_1", "A") if "when :" not in group][0]
        for sigma_type in ("early", "late"):
            assert table_values(default, "ocv_sigma_cell_fall", sigma_type) == constant(sigmas[0], 5, 5)


def test_three_state_output(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    data = cell("case_ebufn_4")
    body = text[text.index("cell (case_ebufn_4)"):]
    assert ('pin (Z) {\n      direction : output;\n      function : "A";\n      three_state : "TE_B";\n'
            "      capacitance : 0.0117;\n      rise_capacitance : 0.0089;\n      fall_capacitance : 0.0143;\n"
            "      max_capacitance : 0.2243;\n") in body
    groups = timing_groups(text, "case_ebufn_4", "A")
    assert len(groups) == 1 and "when :" not in groups[0]
    assert "timing_sense : positive_unate;\n        timing_type : combinational;" in groups[0]
    state = arc(data, "A_Z_pos")["states"][0]
    for table in TABLES:
        assert table_values(groups[0], table) == printed(state["nominal"][table])

    groups = timing_groups(text, "case_ebufn_4", "TE_B")
    assert len(groups) == 2
    for kind, sense, rising in (("enable", "negative_unate", 1), ("disable", "positive_unate", 0)):
        group = next(group for group in groups if f"timing_type : three_state_{kind};" in group)
        assert f"timing_sense : {sense};" in group and "when :" not in group and "sdf_cond" not in group
        by_edge = {state["edges"][0]: state for state in arc(data, f"TE_B_Z_{kind}")["states"]}
        assert by_edge["rise"]["level"] == rising and by_edge["fall"]["level"] == 1 - rising
        names = re.findall(r"^\s*(\w+) \(vaspread_\w+\) \{", group, re.M)
        assert names == TABLES + [f"ocv_sigma_{table}" for table in TABLES for _ in ("early", "late")]
        for table in TABLES:
            state = by_edge["rise" if "rise" in table else "fall"]
            assert table_values(group, table) == printed(state["nominal"][table])
            for sigma_type in ("early", "late"):
                assert table_values(group, f"ocv_sigma_{table}", sigma_type) == printed(state["sigma"][table])


def table_index(group, name, sigma_type=None):
    for match in re.finditer(r"^\s*(\w+) \(\w+\) \{\n(.*?)\n\s*\}", group, re.M | re.S):
        body = match.group(2)
        if match.group(1) == name and (sigma_type is None or f"sigma_type : {sigma_type};" in body):
            return [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', body).group(1).split(",")]
    raise AssertionError(f"no table {name} {sigma_type or ''}")


# The case's Z has rise_capacitance 0.0089 pF and fall_capacitance 0.0143 pF; its runs' loads start at 0.001,
# 0.006 (nominal) and 0.001, 0.01 (sigma) and end at 0.21 (A to Z) and 0.2205 (TE_B) pF.
INDEXED = {
    "A": {"rise": ([0.0099, 0.0149, 0.2189], [0.0099, 0.0189, 0.2189]),
          "fall": ([0.0153, 0.0203, 0.2243], [0.0153, 0.0243, 0.2243])},
    "TE_B": {"rise": ([0.0099, 0.0149, 0.2294], [0.0099, 0.0189, 0.2294]),
             "fall": ([0.0153, 0.0203, 0.2348], [0.0153, 0.0243, 0.2348])},
}


@pytest.mark.parametrize("pin", INDEXED)
def test_three_state_tables_are_indexed_on_the_total_output_net_capacitance(tmp_path, pin):
    """Each table of Z carries the external load plus Z's own capacitance of the table's output edge."""
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    groups = timing_groups(text, "case_ebufn_4", pin)
    assert groups
    for group in groups:
        for table in TABLES:
            nominal, sigma = INDEXED[pin]["rise" if "rise" in table else "fall"]
            index = table_index(group, table)
            assert [index[0], index[1], index[-1]] == nominal
            for sigma_type in ("early", "late"):
                index = table_index(group, f"ocv_sigma_{table}", sigma_type)
                assert [index[0], index[1], index[-1]] == sigma


def test_an_output_without_capacitance_keeps_the_external_load_as_its_index(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    data = arc(cell("case_a21oi_1"), "B1_Y_neg")
    for group in timing_groups(text, "case_a21oi_1", "B1"):
        for table in TABLES:
            assert table_index(group, table) == data["index_2"]
            assert table_index(group, f"ocv_sigma_{table}", "late") == data["sigma_index_2"]


@pytest.mark.parametrize("rise, fall, expected", [(0.0089, 0.0143, 0.2243), (0.0143, 0.0089, 0.2243),
                                                  (0.0089, 0.0089, 0.2189)])
def test_max_capacitance_adds_the_larger_pin_capacitance_in_either_order(rise, fall, expected):
    output = {"three_state": "TE_B", "max_capacitance": 0.21, "rise_capacitance": rise, "fall_capacitance": fall}
    assert liberty.max_capacitance(output) == expected
    assert liberty.max_capacitance({"max_capacitance": 0.21}) == 0.21


def test_multi_state_arc(tmp_path):
    text = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case").read_text()
    data = arc(cell("case_a21oi_1"), "B1_Y_neg")
    states = data["states"]
    groups = timing_groups(text, "case_a21oi_1", "B1")
    assert len(groups) == 1 + len(states)
    default = [group for group in groups if "when :" not in group]
    assert len(default) == 1
    for state in states:
        group = next(group for group in groups if f'when : "{state["when"]}";' in group)
        assert f'sdf_cond : "{state["sdf_cond"]}";' in group
        for table in TABLES:
            assert table_values(group, table) == printed(state["nominal"][table])
            for sigma_type in ("early", "late"):
                assert table_values(group, f"ocv_sigma_{table}", sigma_type) == printed(state["sigma"][table])

    # the cases put the slowest state and the extreme means at different states across the grid
    picked = set()
    for table in TABLES:
        assert table_values(default[0], table) == printed(slowest(states, table))
        early, late = by_mean(states, table)
        assert table_values(default[0], f"ocv_sigma_{table}", "late") == printed(late)
        assert table_values(default[0], f"ocv_sigma_{table}", "early") == printed(early)
        assert late != early
        for i in range(len(data["sigma_index_1"])):
            for j in range(len(data["sigma_index_2"])):
                means = [state["mean"][table][i][j] for state in states]
                picked.update({means.index(max(means)), means.index(min(means))})
    assert picked == set(range(len(states)))


# ERRORS

def broken(change):
    data = copy.deepcopy(cell("case_a21oi_1"))
    change(data)
    return data


def assert_refused(tmp_path, data, *words):
    path = tmp_path / "refused.lib"
    with pytest.raises(LibertyError) as error:
        liberty.write(header(), [data], path, "vaspread_case")
    for word in words:
        assert word in str(error.value), (word, str(error.value))
    assert not path.exists()


def test_missing_sigma_table_is_refused(tmp_path):
    data = broken(lambda data: data["arcs"][2]["states"][1]["sigma"].pop("cell_fall"))
    assert_refused(tmp_path, data, "case_a21oi_1", "B1_Y_neg", "sigma", "cell_fall is missing")


def test_missing_mean_and_samples_are_refused(tmp_path):
    data = broken(lambda data: data["arcs"][2]["states"][0].pop("mean"))
    assert_refused(tmp_path, data, "case_a21oi_1", "B1_Y_neg", "mean is missing")
    data = broken(lambda data: data["arcs"][0]["states"][0].pop("samples"))
    assert_refused(tmp_path, data, "case_a21oi_1", "A1_Y_neg", "samples is missing")


def test_missing_cell_keys_are_refused(tmp_path):
    for key in ("area", "pg_pins", "inputs", "outputs", "arcs"):
        data = broken(lambda data: data.pop(key))
        assert_refused(tmp_path, data, "case_a21oi_1", f"{key} is missing")
    data = broken(lambda data: data["inputs"]["A2"].pop("fall_capacitance"))
    assert_refused(tmp_path, data, "case_a21oi_1", "A2", "fall_capacitance is missing")
    data = broken(lambda data: data["outputs"]["Y"].pop("max_capacitance"))
    assert_refused(tmp_path, data, "case_a21oi_1", "max_capacitance is missing")


def test_wrong_shape_is_refused(tmp_path):
    data = broken(lambda data: data["arcs"][2]["states"][1]["nominal"]["rise_transition"].pop())
    assert_refused(tmp_path, data, "case_a21oi_1", "B1_Y_neg", "nominal rise_transition", "rows")
    data = broken(lambda data: data["arcs"][1]["states"][0]["sigma"]["cell_rise"][2].pop())
    assert_refused(tmp_path, data, "case_a21oi_1", "A2_Y_neg", "sigma cell_rise", "columns")
    data = broken(lambda data: data["arcs"][1]["states"][0]["mean"]["cell_rise"].append([0.1] * 5))
    assert_refused(tmp_path, data, "case_a21oi_1", "A2_Y_neg", "mean cell_rise", "rows")


@pytest.mark.parametrize("value, words", [(-1e-6, "negative sigma"), (math.nan, "not a finite"),
                                          (math.inf, "not a finite"), (None, "not a finite")])
def test_bad_sigma_is_refused(tmp_path, value, words):
    def change(data):
        data["arcs"][2]["states"][2]["sigma"]["fall_transition"][3][1] = value
    assert_refused(tmp_path, broken(change), "case_a21oi_1", "B1_Y_neg", "sigma fall_transition",
                   "state 2", "(3, 1)", words)


def test_zero_sigma_is_written(tmp_path):
    def change(data):
        data["arcs"][2]["states"][2]["sigma"]["fall_transition"][3][1] = 0.0
    liberty.write(header(), [broken(change)], tmp_path / "zero.lib", "vaspread_case")


def test_non_finite_nominal_is_refused(tmp_path):
    def change(data):
        data["arcs"][0]["states"][0]["nominal"]["cell_rise"][0][0] = math.nan
    assert_refused(tmp_path, broken(change), "case_a21oi_1", "A1_Y_neg", "nominal cell_rise", "not a finite")


@pytest.mark.parametrize("axis", ["index_1", "index_2", "sigma_index_1", "sigma_index_2"])
def test_non_monotonic_axis_is_refused(tmp_path, axis):
    def change(data):
        values = data["arcs"][2][axis]
        values[2], values[3] = values[3], values[2]
    assert_refused(tmp_path, broken(change), "case_a21oi_1", "B1_Y_neg", axis, "not increasing")

    def repeat(data):
        values = data["arcs"][2][axis]
        values[2] = values[1]
    assert_refused(tmp_path, broken(repeat), "case_a21oi_1", "B1_Y_neg", axis, "not increasing")


def test_conditional_state_needs_when(tmp_path):
    data = broken(lambda data: data["arcs"][2]["states"][1].update({"when": ""}))
    assert_refused(tmp_path, data, "case_a21oi_1", "B1_Y_neg", "state 1", "when")
    data = broken(lambda data: data["arcs"][2]["states"][1].pop("sdf_cond"))
    assert_refused(tmp_path, data, "case_a21oi_1", "B1_Y_neg", "sdf_cond is missing")


def ebufn(change):
    data = copy.deepcopy(cell("case_ebufn_4"))
    change(data)
    return data


def three_state(data, kind):
    return arc(data, f"TE_B_Z_{kind}")


def edge_state(data, kind, edge):
    return next(state for state in three_state(data, kind)["states"] if state["edges"] == [edge])


@pytest.mark.parametrize("kind", ["enable", "disable"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_three_state_arc_missing_an_edge_is_refused(tmp_path, kind, edge):
    def change(data):
        three_state(data, kind)["states"].remove(edge_state(data, kind, edge))
    assert_refused(tmp_path, ebufn(change), "case_ebufn_4", f"TE_B_Z_{kind}", f"0 states for the {edge} edge")

    def twice(data):
        other = "fall" if edge == "rise" else "rise"
        copied = copy.deepcopy(edge_state(data, kind, edge))
        copied["when"] = "A&!A"
        three_state(data, kind)["states"] = [edge_state(data, kind, other), edge_state(data, kind, edge), copied]
    assert_refused(tmp_path, ebufn(twice), "case_ebufn_4", f"TE_B_Z_{kind}", f"2 states for the {edge} edge")


@pytest.mark.parametrize("kind", ["enable", "disable"])
@pytest.mark.parametrize("table_kind", ["nominal", "mean", "sigma"])
@pytest.mark.parametrize("table", ["cell_fall", "fall_transition"])
def test_three_state_state_with_the_other_edge_is_refused(tmp_path, kind, table_kind, table):
    def change(data):
        tables = edge_state(data, kind, "rise")[table_kind]
        tables[table] = copy.deepcopy(tables["cell_rise"])
    assert_refused(tmp_path, ebufn(change), "case_ebufn_4", f"TE_B_Z_{kind}", f"{table_kind} {table}",
                   "not a table of a rise")


@pytest.mark.parametrize("kind", ["enable", "disable"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("table_kind", ["nominal", "mean", "sigma"])
def test_three_state_state_without_its_transition_is_refused(tmp_path, kind, edge, table_kind):
    def change(data):
        edge_state(data, kind, edge)[table_kind].pop(f"{edge}_transition")
    assert_refused(tmp_path, ebufn(change), "case_ebufn_4", f"TE_B_Z_{kind}", table_kind,
                   f"{edge}_transition is missing")


@pytest.mark.parametrize("kind", ["enable", "disable"])
def test_three_state_edge_unlike_its_level_is_refused(tmp_path, kind):
    def change(data):
        state = edge_state(data, kind, "rise")
        state["level"] = 1 - state["level"]
    assert_refused(tmp_path, ebufn(change), f"TE_B_Z_{kind}", "is a fall edge, not rise")
    assert_refused(tmp_path, ebufn(lambda data: edge_state(data, kind, "rise").update({"edges": ["rise", "fall"]})),
                   f"TE_B_Z_{kind}", "edges")
    assert_refused(tmp_path, ebufn(lambda data: edge_state(data, kind, "rise").pop("level")),
                   f"TE_B_Z_{kind}", "level is missing")


@pytest.mark.parametrize("key", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_three_state_output_without_capacitance_is_refused(tmp_path, key):
    assert_refused(tmp_path, ebufn(lambda data: data["outputs"]["Z"].pop(key)), "case_ebufn_4", "pin Z",
                   f"{key} is missing")
    assert_refused(tmp_path, ebufn(lambda data: data["outputs"]["Z"].update({key: -1e-4})), "pin Z", "negative")


def test_three_state_arc_needs_a_three_state_output(tmp_path):
    assert_refused(tmp_path, ebufn(lambda data: data["outputs"]["Z"].pop("three_state")), "TE_B_Z_enable",
                   "no three_state")
    assert_refused(tmp_path, ebufn(lambda data: data["outputs"]["Z"].update({"three_state": ""})), "three_state")
    assert_refused(tmp_path, ebufn(lambda data: three_state(data, "enable").update({"timing_type": "three_state"})),
                   "timing_type 'three_state'")


@pytest.mark.parametrize("axis", ["index_1", "index_2", "sigma_index_1", "sigma_index_2"])
def test_non_unate_merge_on_other_axes_is_refused(tmp_path, axis):
    def change(data):
        data["arcs"][1][axis][-1] *= 1.01
    data = copy.deepcopy(cell("case_xnor2_1"))
    change(data)
    assert liberty.arc_name(data["arcs"][1]) == "A_Y_neg"
    assert_refused(tmp_path, data, "case_xnor2_1", axis, "A_Y_neg", "differs")


def test_non_unate_reduced_sense_is_refused(tmp_path):
    data = copy.deepcopy(cell("case_xnor2_1"))
    data["arcs"][0]["timing_sense"] = "non_unate"
    assert_refused(tmp_path, data, "case_xnor2_1", "non_unate", "is not unate")


def test_non_unate_state_needs_when(tmp_path):
    data = copy.deepcopy(cell("case_xnor2_1"))
    data["arcs"][1]["states"][0]["when"] = ""
    assert_refused(tmp_path, data, "case_xnor2_1", "A_Y_neg", "needs when")
    data = copy.deepcopy(cell("case_xnor2_1"))
    data["arcs"][1]["states"][0]["when"] = data["arcs"][0]["states"][0]["when"]
    assert_refused(tmp_path, data, "case_xnor2_1", "repeats")


def test_header_problems_are_refused(tmp_path):
    for key in ("nom_voltage", "slew_upper_threshold_pct_fall", "default_max_transition", "operating_conditions"):
        values = header()
        values.pop(key)
        with pytest.raises(LibertyError, match=f"{key} is missing"):
            liberty.write(values, cells(), tmp_path / "x.lib", "vaspread_case")
    values = header()
    values["time_unit"] = "1ps"
    with pytest.raises(LibertyError, match="time_unit"):
        liberty.write(values, cells(), tmp_path / "x.lib", "vaspread_case")
    with pytest.raises(LibertyError, match="given twice"):
        liberty.write(header(), cells() + cells()[:1], tmp_path / "x.lib", "vaspread_case")
    assert not (tmp_path / "x.lib").exists()


# TOOLS

def test_opensta_reads_without_any_warning(tmp_path):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    path = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"READ [llength [get_lib_cells vaspread_case/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "READ 5" in output
    assert not re.search(r"warning|error", output, re.I), output


def test_yosys_reads(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    path = liberty.write(header(), cells(), tmp_path / "case.lib", "vaspread_case")
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Imported 5 cell types from liberty file." in output
    assert not re.search(r"warning|error", output, re.I), output


XNOR_ARCS = (" A -> Y\n  combinational\n  v -> v\n  ^ -> v\n  ^ -> ^\n  v -> ^\n"
             " A -> Y\n  combinational\n  when B\n  ^ -> ^\n  v -> v\n"
             " A -> Y\n  combinational\n  when !B\n  ^ -> v\n  v -> ^\n")
EBUFN_ARCS = (" Z tristate enable=!TE_B function=A",
              " TE_B -> Z\n  tristate enable\n  v -> Z1\n  v -> Z0\n",
              " TE_B -> Z\n  tristate disable\n  ^ -> 0Z\n  ^ -> 1Z\n")


@pytest.mark.parametrize("name, expected", [("case_xnor2_1", (XNOR_ARCS,)), ("case_ebufn_4", EBUFN_ARCS)])
def test_opensta_reads_each_new_case_without_any_warning(tmp_path, name, expected):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    path = liberty.write(header(), [cell(name)], tmp_path / "case.lib", "vaspread_case")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell vaspread_case/{name}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    for text in expected:
        assert text in output, (text, output)
    assert not re.search(r"warning|error", output, re.I), output


def dcalc_blocks(text):
    blocks, current = [], None
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"^B1 ([\^v]) -> Y ([\^v])$", line)
        if match:
            current = {"arc": match.group(1) + match.group(2)}
            blocks.append(current)
            continue
        match = re.match(r"^(Delay|Slew|Delay sigma\((early|late)\)|Slew sigma\((early|late)\)) = (\S+)$", line)
        if match and current is not None:
            current[match.group(1)] = float(match.group(4))
    return blocks


def test_opensta_pocv_prints_written_sigma(tmp_path):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    bound_ns = spec.load()["bounds"]["interpolation_ps"] / 1000.0
    path = liberty.write(header(), [cell("case_a21oi_1")], tmp_path / "case.lib", "vaspread_case")
    data = arc(cell("case_a21oi_1"), "B1_Y_neg")
    states = data["states"]
    slew, load = 0.23, 0.027
    assert slew not in data["sigma_index_1"] and load not in data["sigma_index_2"]

    # OpenSTA 3.1.0 crashes in report_dcalc when the POCV mode changes after the first delay
    # calculation, so the mode is set before anything is read.
    script = tmp_path / "pocv.tcl"
    script.write_text("\n".join([
        "sta::set_pocv_mode normal", f"read_liberty {path}", f"read_verilog {CASES / 'lvf.v'}",
        "link_design top", f"set_input_transition {slew} [all_inputs]", f"set_load {load} [get_ports y]",
        'puts "MIN"', "report_dcalc -from u1/B1 -to u1/Y -min -digits 8",
        'puts "MAX"', "report_dcalc -from u1/B1 -to u1/Y -max -digits 8"]) + "\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    early_text, late_text = output.split("MIN\n")[1].split("MAX\n")

    def nominal(table, k=None):
        values = slowest(states, table) if k is None else states[k]["nominal"][table]
        return lookup(data["index_1"], data["index_2"], printed(values), slew, load)

    def sigma(values):
        return lookup(data["sigma_index_1"], data["sigma_index_2"], printed(values), slew, load)

    # report_dcalc -min reads the early table and -max the late one, under both labels.
    for text, sigma_type in ((early_text, "early"), (late_text, "late")):
        blocks = dcalc_blocks(text)
        for arc_text, delay, transition in (("^v", "cell_fall", "fall_transition"),
                                            ("v^", "cell_rise", "rise_transition")):
            found = [block for block in blocks if block["arc"] == arc_text]
            assert len(found) == 1 + len(states)
            expected = {None: nominal(delay)} | {k: nominal(delay, k) for k in range(len(states))}
            for k, value in expected.items():
                matches = [block for block in found if abs(block["Delay"] - value) <= bound_ns]
                assert len(matches) == 1, (k, value, [block["Delay"] for block in found])
                block = matches[0]
                if k is None:
                    early, late = by_mean(states, delay)
                    slew_early, slew_late = by_mean(states, transition)
                    want = early if sigma_type == "early" else late
                    other = late if sigma_type == "early" else early
                    assert abs(sigma(want) - sigma(other)) > 2 * bound_ns
                    want_slew = slew_early if sigma_type == "early" else slew_late
                else:
                    want = states[k]["sigma"][delay]
                    want_slew = states[k]["sigma"][transition]
                assert abs(block[f"Delay sigma({sigma_type})"] - sigma(want)) <= bound_ns, (k, sigma_type)
                assert abs(block[f"Slew sigma({sigma_type})"] - sigma(want_slew)) <= bound_ns, (k, sigma_type)
