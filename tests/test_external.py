import re
from pathlib import Path

import pytest

from vaspread import decks, logic, shared, simulate, spec
from vaspread.checks import external
from vaspread.checks.external import ExternalError, Row

ROOT = Path(__file__).resolve().parent.parent
RELEASE = ROOT / "release" / "vaspread_typ_1p20V_25C.lib"
FIRST_LOAD = 0.001                   # pF, where every load axis of the flow starts
FAULT = Row("sg13g2_ebufn_4", "A_Z_pos", "0", 0.041, 0.0023)
LISTED = [(cell, arc, state, slew, load)
          for cell, arc, state in (("sg13g2_ebufn_4", "A_Z_pos", "0"), ("sg13g2_inv_1", "A_Y_neg", "-"),
                                   ("sg13g2_buf_8", "A_X_pos", "-"))
          for slew, load in ((0.041, 0.0023), (0.3, 0.030), (2.0, 0.150))]
LISTED[3:3] = [("sg13g2_ebufn_4", "A_Z_pos", "0", 0.09018, 0.00347), ("sg13g2_ebufn_4", "A_Z_pos", "0", 1.933, 0.02486)]


def bounds():
    return spec.load()["bounds"]


def rows_file(folder, rows):
    path = Path(folder) / "checks.toml"
    lines = [f'    {{ cell = "{cell}", arc = "{arc}", state = "{state}", slew = {slew}, load = {load} }},'
             for cell, arc, state, slew, load in rows]
    path.write_text("[external_load]\nrows = [\n" + "\n".join(lines) + "\n]\n")
    return path


# LIBERTY COPIES

def z_capacitance(text):
    """rise_capacitance and fall_capacitance of ebufn_4's Z."""
    block = text[text.index("cell (sg13g2_ebufn_4)"):]
    pin = block[block.index("pin (Z)"):block.index("timing ()")]
    return tuple(float(re.search(rf"{edge}_capacitance : ([0-9.eE+-]+);", pin).group(1)) for edge in ("rise", "fall"))


def a_to_z_indexes(text, rise=0.0, fall=0.0):
    """The text with index_2 of every table of ebufn_4's A to Z group raised by rise (tables of a rising edge)
    or fall, and the first index_2 value of each table before the change, by table."""
    lines, starts = [], []
    cell = related = table = None
    for line in text.splitlines(keepends=True):
        opened = re.match(r"\s*(\w+) \(([^)]*)\) \{", line)
        if opened and opened.group(1) == "cell":
            cell, related = opened.group(2), None
        elif opened:
            table = opened.group(1)
        pin = re.match(r'\s*related_pin : "(\w+)";', line)
        if pin:
            related = pin.group(1)
        index = re.match(r'(\s*index_2 \(")([^"]*)("\);\s*)$', line)
        if index and cell == "sg13g2_ebufn_4" and related == "A":
            edge = "rise" if "rise" in table else "fall"
            assert edge in table, table
            values = [float(value) for value in index.group(2).split(",")]
            starts.append((table, values[0]))
            shift = rise if edge == "rise" else fall
            line = index.group(1) + ", ".join(f"{value + shift:.9g}" for value in values) + index.group(3)
        lines.append(line)
    assert len(starts) >= 4
    return "".join(lines), starts


def release_form(text):
    """external when ebufn_4's A to Z tables are indexed on the capacitor outside the cell, total when on
    that capacitor and Z's own capacitance of the table's edge."""
    rise, fall = z_capacitance(text)
    _, starts = a_to_z_indexes(text)
    offsets = [start - FIRST_LOAD for _, start in starts]
    if all(abs(offset) < 1e-9 for offset in offsets):
        return "external"
    if all(abs(offset - (rise if "rise" in table else fall)) < 1e-6 for (table, _), offset in zip(starts, offsets)):
        return "total"
    raise AssertionError(f"ebufn_4 A to Z tables start at {starts}, neither form")


def copies(folder):
    """The committed release in both forms, made from its text."""
    text = RELEASE.read_text()
    rise, fall = z_capacitance(text)
    if release_form(text) == "total":
        text, _ = a_to_z_indexes(text, -rise, -fall)
    paths = {"external": Path(folder) / "external.lib", "total": Path(folder) / "total.lib"}
    paths["external"].write_text(text)
    paths["total"].write_text(a_to_z_indexes(text, rise, fall)[0])
    assert release_form(paths["external"].read_text()) == "external"
    assert release_form(paths["total"].read_text()) == "total"
    return paths


# BOUND

# At 100 ps the share bounds (5.01 ps off against 5 ps), at 20 ps the floor (2.01 ps off against 2 ps).
@pytest.mark.parametrize("direct, share, passed", [
    (100.0, +0.998, True), (100.0, +1.002, False), (100.0, -0.998, True), (100.0, -1.002, False),
    (20.0, +0.995, True), (20.0, +1.005, False), (20.0, -0.995, True), (20.0, -1.005, False)])
def test_an_error_just_past_the_bound_fails_and_just_inside_passes(direct, share, passed):
    limits = external.read_bounds()
    assert limits == {"unseen_pct": bounds()["unseen_pct"], "unseen_ps": bounds()["unseen_ps"]}
    by_share, floor = direct * limits["unseen_pct"] / 100, limits["unseen_ps"]
    assert (by_share > floor) is (direct == 100.0)
    figures = external.compare(direct + share * max(by_share, floor), direct, limits)
    assert figures["passed"] is passed
    assert figures["bound_ps"] == pytest.approx(max(by_share, floor))
    assert figures["error_pct"] == pytest.approx(100 * share * max(by_share, floor) / direct)


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(ExternalError, match="not a pair of numbers"):
        external.compare(float("nan"), 75.0, external.read_bounds())


@pytest.mark.parametrize("ratios, worst", [((0.4, 0.9), 1), ((0.9, 0.4), 0), ((1.3, 1.3), 0)])
def test_the_worst_row_is_found_in_either_order(ratios, worst):
    rows = [{"where": f"row {k}", "quantity": "cell_rise", "ratio": ratio, "error_ps": ratio, "bound_ps": 1.0,
             "passed": ratio <= 1} for k, ratio in enumerate(ratios)]
    assert external.worst_of(rows) is rows[worst]
    line, passed = external.verdict(rows, [])
    assert f"worst row {worst} cell_rise" in line and passed is (max(ratios) <= 1)


def test_nothing_compared_or_a_failure_to_run_fails():
    assert external.verdict([], []) == ("external load: FAIL, nothing compared, 0 failures to run", False)
    row = {"where": "row", "quantity": "cell_fall", "ratio": 0.1, "error_ps": 0.1, "bound_ps": 2.0, "passed": True}
    line, passed = external.verdict([row], ["row: second run failed"])
    assert not passed and line.startswith("external load: FAIL, 0 of 1 values out of bound, 1 failure to run")


# SETTINGS

def test_the_rows_are_the_listed_cells_and_points():
    assert [(row.cell, row.arc, row.state, row.slew, row.load) for row in external.read_rows()] == LISTED


@pytest.mark.parametrize("text, message", [
    ("", "no \\[external_load\\] section"),
    ("[external_load]\n", "has no external_load.rows"),
    ("[external_load]\nrows = []\n", "empty"),
    ("[external_load]\nrows = [1]\n", "row 1 is not a table"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = 0.3 }]\n',
     "row 1 lacks load"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = 0.3, load = 0.03, '
     'laod = 0.03 }]\n', "unknown keys laod"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = 0.3, load = 0 }]\n',
     "load 0 is not a positive number"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = "0.3", load = 0.03 }]\n',
     "slew '0.3' is not a positive number"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = true, load = 0.03 }]\n',
     "slew True is not a positive number"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "", state = "-", slew = 0.3, load = 0.03 }]\n',
     "arc is not a name"),
    ('[external_load]\nrows = [{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = 0.3, load = 0.03 },\n'
     '{ cell = "sg13g2_inv_1", arc = "A_Y_neg", state = "-", slew = 0.3, load = 0.03 }]\n', "listed twice"),
    ("[external_load\nrows = []\n", "does not parse"),
])
def test_a_garbled_row_list_fails(tmp_path, text, message):
    (tmp_path / "checks.toml").write_text(text)
    with pytest.raises(ExternalError, match=message):
        external.read_rows(tmp_path / "checks.toml")


def test_a_missing_row_list_fails(tmp_path):
    with pytest.raises(ExternalError, match="missing"):
        external.read_rows(tmp_path / "checks.toml")


@pytest.mark.parametrize("old, new, message", [
    ("unseen_pct = 5 ", "unseen_pct = -5 ", "bounds.unseen_pct -5 is not a positive number"),
    ("unseen_ps = 2.0", "unseen_ps = 0", "bounds.unseen_ps 0 is not a positive number"),
    ("unseen_ps = 2.0", "", "has no bounds.unseen_ps")])
def test_a_garbled_or_missing_bound_fails(tmp_path, old, new, message):
    text = spec.SPEC_PATH.read_text()
    assert text.count(old) == 1
    (tmp_path / "vaspread.toml").write_text(text.replace(old, new))
    with pytest.raises(ExternalError, match=message):
        external.read_bounds(tmp_path / "vaspread.toml")


@pytest.mark.parametrize("row, message", [
    (("sg13g2_nand9_1", "A_Y_neg", "-", 0.3, 0.03), "sg13g2_nand9_1"),
    (("sg13g2_inv_1", "A_Y_pos", "-", 0.3, 0.03), "no state - of arc A_Y_pos"),
    (("sg13g2_ebufn_4", "A_Z_pos", "1", 0.3, 0.03), "no state 1 of arc A_Z_pos"),
    (("sg13g2_ebufn_4", "TE_B_Z_enable", "0", 0.3, 0.03), "three_state_enable arc has a bench of its own")])
def test_a_row_the_catalog_does_not_hold_fails(fresh_flow, tmp_path, row, message):
    rows = external.read_rows(rows_file(tmp_path, [row]))
    with pytest.raises(ExternalError, match=message):
        external.plan(fresh_flow, rows)


# OPENSTA RESULT

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """OpenSTA's timing-mode result of ebufn_4 on the committed release at the fault's point."""
    folder = tmp_path_factory.mktemp("timed")
    cell = logic.cell("sg13g2_ebufn_4")
    units = external.liberty_units(RELEASE)
    external.run_sta(RELEASE, cell, FAULT, folder, units)
    return (folder / "timing.txt").read_text()


def arc_of(name, arc_name):
    cell = logic.cell(name)
    arc = next(item for item in cell.arcs() if item.name == arc_name)
    return cell, arc, arc.states[0]


def test_the_netlist_makes_every_pin_a_port():
    text = external.netlist_text(logic.cell("sg13g2_ebufn_4"))
    assert "module external_sg13g2_ebufn_4 (A, TE_B, Z);" in text
    assert "sg13g2_ebufn_4 u (.A(A), .TE_B(TE_B), .Z(Z));" in text


def test_opensta_reads_both_edges_at_the_total_net_capacitance(timed):
    cell, arc, state = arc_of("sg13g2_ebufn_4", "A_Z_pos")
    tables = external.sta_values(*external.read_timing(timed), cell, arc, state, FAULT.slew * 1e-9)
    rise, fall = z_capacitance(RELEASE.read_text())
    for quantity, capacitance in (("cell_rise", rise), ("rise_transition", rise), ("cell_fall", fall),
                                  ("fall_transition", fall)):
        assert tables[quantity].load == pytest.approx((FAULT.load + capacitance) * 1e-12, rel=1e-6)
        assert tables[quantity].slew == pytest.approx(FAULT.slew * 1e-9, rel=1e-6)
    assert tables["cell_rise"].label == "Delay" and tables["fall_transition"].label == "Slew"


def test_an_inverter_reads_each_output_edge_from_the_opposite_input_edge(tmp_path):
    cell, arc, state = arc_of("sg13g2_inv_1", "A_Y_neg")
    instances, reports = external.run_sta(RELEASE, cell, Row(cell.name, arc.name, "-", 0.3, 0.03), tmp_path,
                                          external.liberty_units(RELEASE))
    tables = external.sta_values(instances, reports, cell, arc, state, 0.3e-9)
    edges = {(item.input_edge, item.output_edge): item for block in reports[0].blocks for item in block.arcs}
    assert tables["cell_rise"] is edges[("fall", "rise")].tables["Delay"]
    assert tables["cell_fall"] is edges[("rise", "fall")].tables["Delay"]


def test_no_report_of_the_arc_fails(timed):
    text = timed[:timed.index("report max u")] + "done\n"
    cell, arc, state = arc_of("sg13g2_ebufn_4", "A_Z_pos")
    with pytest.raises(ExternalError, match="0 reports of A to Z"):
        external.sta_values(*external.read_timing(text), cell, arc, state, FAULT.slew * 1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("report max u sg13g2_ebufn_4 A Z", "report max u sg13g2_ebufn_4 TE_B Z", "arc is not TE_B -> Z"),
    ("edge positive_unate | combinational | -", "edge positive_unate | combinational | !TE_B",
     "0 unconditional arcs A rise to Z rise"),
    ("A v -> Z v", "A ^ -> Z v", "0 unconditional arcs A fall to Z fall"),
    ("instance u sg13g2_ebufn_4", "instance u sg13g2_ebufn_8", "line is not understood|not sg13g2_ebufn_4"),
    ("Table value = 0.0", "Table value = 1.0", "differs from the table value"),
    ("input_net_transition = 0.041000001", "input_net_transition = 0.051000001", "input transition"),
    ("dcalc end\n", "", "dcalc end"),
    ("done\n", "done\nextra\n", "line after done"),
    ("units begin", "units start", "units begin"),
])
def test_a_missing_or_garbled_report_fails(timed, old, new, message):
    assert old in timed
    text = timed.replace(old, new, 1)
    cell, arc, state = arc_of("sg13g2_ebufn_4", "A_Z_pos")
    with pytest.raises(ExternalError, match=message):
        external.sta_values(*external.read_timing(text), cell, arc, state, FAULT.slew * 1e-9)


def test_a_liberty_of_other_thresholds_fails(fresh_flow, tmp_path):
    text = RELEASE.read_text()
    assert text.count("slew_derate_from_library : 1;") == 1
    (tmp_path / "other.lib").write_text(text.replace("slew_derate_from_library : 1;",
                                                     "slew_derate_from_library : 0.5;"))
    with pytest.raises(ExternalError, match="slew_derate_from_library 0.5"):
        external.check_header(fresh_flow, tmp_path / "other.lib")


# GATE

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """A build folder of its own for the whole module, so that each deck runs once."""
    folder = tmp_path_factory.mktemp("external") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(shared, "BUILD", folder)
        patch.setattr(simulate, "BUILD", folder)
        patch.setattr(simulate, "CACHE", folder / "cache")
        yield folder


@pytest.fixture(scope="module")
def forms(build, tmp_path_factory):
    return copies(tmp_path_factory.mktemp("forms"))


def figures_of(figures, row):
    return {item["quantity"]: item for item in figures if item["where"] == row.where}


def test_the_gate_misses_ebufn_4_indexed_on_the_external_load(build, forms, tmp_path):
    rows = rows_file(tmp_path, [(FAULT.cell, FAULT.arc, FAULT.state, FAULT.slew, FAULT.load)])
    _, figures, failures = external.run_gate(forms["external"], tmp_path / "out", 3, rows)
    assert failures == []
    found = figures_of(figures, FAULT)
    assert sorted(found) == sorted(shared.QUANTITIES)
    assert not found["cell_rise"]["passed"] and found["cell_rise"]["error_pct"] > 5
    assert not found["rise_transition"]["passed"]
    rise, fall = z_capacitance(RELEASE.read_text())
    assert found["cell_rise"]["sta_load"] == pytest.approx(FAULT.load + rise, rel=1e-6)
    assert found["cell_fall"]["sta_load"] == pytest.approx(FAULT.load + fall, rel=1e-6)


def test_the_gate_passes_every_row_on_tables_indexed_on_the_total_load(build, forms, tmp_path):
    _, figures, failures = external.run_gate(forms["total"], tmp_path / "out", 3)
    assert failures == []
    assert len(figures) == len(LISTED) * len(shared.QUANTITIES)
    assert [item["where"] for item in figures if not item["passed"]] == []
    assert external.verdict(figures, failures)[1]


def test_the_external_form_misses_ebufn_4_alone(build, forms, tmp_path):
    _, figures, failures = external.run_gate(forms["external"], tmp_path / "out", 3)
    assert failures == []
    assert {item["cell"] for item in figures if not item["passed"]} == {"sg13g2_ebufn_4"}
    assert not external.verdict(figures, failures)[1]


def test_the_committed_release_is_judged_by_the_load_its_tables_are_indexed_on(build, tmp_path):
    """The gate fails the release while ebufn_4's A to Z tables are indexed on the external load, and passes
    it once they are indexed on the total load."""
    rows = rows_file(tmp_path, [(FAULT.cell, FAULT.arc, FAULT.state, FAULT.slew, FAULT.load)])
    form = release_form(RELEASE.read_text())
    _, figures, failures = external.run_gate(RELEASE, tmp_path / "out", 3, rows)
    assert failures == []
    assert external.verdict(figures, failures)[1] is (form == "total")


def test_a_missing_liberty_fails(build, tmp_path, capsys):
    assert external.main([str(tmp_path / "missing.lib"), str(tmp_path / "out")]) == 1
    assert "external load: FAIL Liberty" in capsys.readouterr().out


def test_the_gate_prints_a_row_per_value_and_exits_non_zero_on_a_miss(build, forms, tmp_path, capsys):
    assert external.main([str(forms["external"]), str(tmp_path / "out"), "--jobs", "3"]) == 1
    printed = capsys.readouterr().out.splitlines()
    values = [line for line in printed if line.startswith("sg13g2_")]
    assert len(values) == len(LISTED) * len(shared.QUANTITIES)
    assert [line.split()[-1] for line in values if line.startswith("sg13g2_ebufn_4 ")][:4] == ["MISS"] * 4
    assert {line.split()[-1] for line in values if not line.startswith("sg13g2_ebufn_4 ")} == {"pass"}
    assert printed[-1].startswith("external load: FAIL, ")
    assert external.main([str(forms["total"]), str(tmp_path / "out"), "--jobs", "3"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith(
        f"external load: PASS, {len(LISTED) * len(shared.QUANTITIES)} values within bound")


@pytest.mark.parametrize("failing", ["external load estimate", "external load"])
def test_a_failed_ngspice_run_fails(build, forms, tmp_path, monkeypatch, failing):
    run_points = external.runs.run_points

    def failed(context, cell, points, purpose, **options):
        if purpose != failing:
            return run_points(context, cell, points, purpose, **options)
        return {None: {point.tag: {"failure": "d1: missing", "attempts": 3} for point in points}}, {}

    monkeypatch.setattr(external.runs, "run_points", failed)
    rows = rows_file(tmp_path, [(FAULT.cell, FAULT.arc, FAULT.state, FAULT.slew, FAULT.load)])
    _, figures, failures = external.run_gate(forms["total"], tmp_path / "out", 3, rows)
    assert figures == []
    assert failures == [f"{FAULT.where}: {'first' if failing.endswith('estimate') else 'second'} run failed: "
                        f"d1: missing"]
    assert not external.verdict(figures, failures)[1]


def test_a_liberty_without_the_cell_fails_to_run(build, forms, tmp_path):
    text = forms["total"].read_text().replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_9)")
    (tmp_path / "no_inverter.lib").write_text(text)
    rows = rows_file(tmp_path, [("sg13g2_inv_1", "A_Y_neg", "-", 0.3, 0.03)])
    _, figures, failures = external.run_gate(tmp_path / "no_inverter.lib", tmp_path / "out", 3, rows)
    assert figures == [] and len(failures) == 1 and failures[0].startswith("sg13g2_inv_1 A_Y_neg state - at 0.3 ns")
    assert "OpenSTA" in failures[0]


def test_the_second_run_takes_its_window_and_step_from_the_first(build, forms, tmp_path, monkeypatch):
    seen = []
    run_points = external.runs.run_points

    def recorded(context, cell, points, purpose, **options):
        outcome = run_points(context, cell, points, purpose, **options)
        seen.append((purpose, points, outcome[0][None]))
        return outcome

    monkeypatch.setattr(external.runs, "run_points", recorded)
    rows = rows_file(tmp_path, [(FAULT.cell, FAULT.arc, FAULT.state, FAULT.slew, FAULT.load)])
    _, figures, _ = external.run_gate(forms["total"], tmp_path / "out", 3, rows)
    (first, (estimate,), measured), (second, (point,), final) = seen
    assert (first, second) == ("external load estimate", "external load")
    value = measured[estimate.tag]
    thresholds = decks.Thresholds.of(shared.read_json(build / "kit" / "header.json", "prepare"))
    assert (point.transition_rise, point.transition_fall) == (value["rise_transition"], value["fall_transition"])
    assert point.transition_rise != estimate.transition_rise
    assert point.step("rise") == pytest.approx(value["rise_transition"] / decks.STEPS_NOMINAL)
    for edge in ("rise", "fall"):
        assert point.window(edge) == external.runs.window(value[f"settle_{edge}"], thresholds.ramp(point.slew, edge),
                                                          external.runs.NOMINAL_MARGIN)
    assert figures_of(figures, FAULT)["cell_rise"]["direct_ps"] == pytest.approx(final[point.tag]["cell_rise"] * 1e12)
