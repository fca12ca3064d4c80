import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from vaspread import spec
from vaspread.interpolate import InterpolationError, axis_index, lookup

CASES = Path(__file__).resolve().parent / "cases" / "liberty"

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.05, 0.2, 0.5]
VALUES = [[1.0, 2.0, 4.5, 7.0],
          [1.5, 3.5, 6.0, 9.5],
          [2.5, 5.0, 8.5, 13.0]]


def bilinear(t, u, y00, y01, y10, y11):
    return (1 - t) * (1 - u) * y00 + t * (1 - u) * y10 + t * u * y11 + (1 - t) * u * y01


# INTERVAL SEARCH

def test_axis_index_picks_lower_end_of_interval():
    axis = [0.1, 0.3, 0.7]
    assert axis_index(axis, 0.05) == 0
    assert axis_index(axis, 0.1) == 0
    assert axis_index(axis, 0.2) == 0
    assert axis_index(axis, 0.3) == 1
    assert axis_index(axis, 0.5) == 1
    assert axis_index(axis, 0.7) == 1
    assert axis_index(axis, 2.0) == 1


# BILINEAR LOOKUP

def test_corners_all_differ():
    corners = [VALUES[i][j] for i in range(2) for j in range(2)] + \
        [VALUES[i][j] for i in range(1, 3) for j in range(2, 4)]
    assert len(set(corners)) == len(corners)


def test_off_grid_both_axes():
    expected = bilinear(0.5, 0.25, 1.0, 2.0, 1.5, 3.5)
    assert expected == pytest.approx(1.625)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.2, 0.02) == pytest.approx(expected, rel=1e-6)


def test_off_grid_middle_interval():
    t, u = (0.5 - 0.3) / 0.4, (0.1 - 0.05) / 0.15
    expected = bilinear(t, u, 3.5, 6.0, 5.0, 8.5)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.5, 0.1) == pytest.approx(expected, rel=1e-6)


def test_last_interval_both_axes():
    expected = bilinear(0.75, 0.7, 6.0, 9.5, 8.5, 13.0)
    assert expected == pytest.approx(10.85)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.6, 0.41) == pytest.approx(expected, rel=1e-6)


def test_on_grid_exactly():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[i][j], rel=1e-7)


def test_above_range_extrapolates_from_last_interval():
    expected = bilinear(1.5, 4 / 3, 6.0, 9.5, 8.5, 13.0)
    assert expected == pytest.approx(16.4166667)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.9, 0.6) == pytest.approx(expected, rel=1e-6)


def test_below_range_extrapolates_from_first_interval():
    expected = bilinear(-0.25, -0.25, 1.0, 2.0, 1.5, 3.5)
    assert expected == pytest.approx(0.6875)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.05, 0.0) == pytest.approx(expected, rel=1e-6)


def test_one_axis_outside_other_inside():
    expected = bilinear(1.5, 0.5, 3.5, 6.0, 5.0, 8.5)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.9, 0.125) == pytest.approx(expected, rel=1e-6)
    expected = bilinear(0.5, 2.0, 4.5, 7.0, 6.0, 9.5)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.2, 0.8) == pytest.approx(expected, rel=1e-6)


def test_single_point_axes():
    assert lookup([0.1], [0.01, 0.05], [[1.0, 3.0]], 7.0, 0.03) == pytest.approx(2.0)
    assert lookup([0.1, 0.3], [0.01], [[1.0], [3.0]], 0.4, 9.0) == pytest.approx(4.0)
    assert lookup([0.1], [0.01], [[5.0]], 1.0, 1.0) == 5.0


def test_wrong_shape_and_axis_fail():
    with pytest.raises(InterpolationError, match="3 x 4"):
        lookup(INDEX_1, INDEX_2, VALUES[:2], 0.2, 0.02)
    with pytest.raises(InterpolationError, match="3 x 4"):
        lookup(INDEX_1, INDEX_2, [row[:3] for row in VALUES], 0.2, 0.02)
    with pytest.raises(InterpolationError, match="index_1 is not increasing"):
        lookup([0.1, 0.3, 0.3], INDEX_2, VALUES, 0.2, 0.02)
    with pytest.raises(InterpolationError, match="index_2 is not increasing"):
        lookup(INDEX_1, [0.01, 0.2, 0.05, 0.5], VALUES, 0.2, 0.02)
    with pytest.raises(InterpolationError, match="empty"):
        lookup([], INDEX_2, [], 0.2, 0.02)


# AGAINST OPENSTA

def read_tables(path):
    library = parse_liberty(path.read_text())
    timing = library.get_groups("cell")[0].get_groups("pin", "Y")[0].get_groups("timing")[0]
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = timing.get_groups(name)[0]
        tables[name] = (
            [float(value) for value in group.get_attribute("index_1")[0].value.split(",")],
            [float(value) for value in group.get_attribute("index_2")[0].value.split(",")],
            [[float(value) for value in row.value.split(",")] for row in group.get_attribute("values")],
        )
    return tables


def report_blocks(text):
    blocks, current = [], None
    for line in text.splitlines():
        arc = re.match(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$", line.strip())
        if arc:
            current = {"arc": arc.group(2) + arc.group(4)}
            blocks.append(current)
            continue
        value = re.match(r"^(Delay|Slew|Delay sigma\((?:early|late)\)|Slew sigma\((?:early|late)\)) = (\S+)$",
                         line.strip())
        if value and current is not None:
            current[value.group(1)] = float(value.group(2))
    return blocks


POINTS = [
    (0.13, 0.021),     # off the grid in both axes
    (0.41, 0.093),     # last interval of both axes
    (0.85, 0.16),      # above both axes
    (0.012, 0.0015),   # below both axes
    (0.07, 0.03),      # on the grid
]


def test_lookup_matches_opensta_report_dcalc(tmp_path):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    bound_ns = spec.load()["bounds"]["interpolation_ps"] / 1000.0
    tables = read_tables(CASES / "interp.lib")
    index_1, index_2, _ = tables["cell_rise"]
    assert all(tables[name][:2] == (index_1, index_2) for name in tables)
    (x1, x2), (y1, y2), (z1, z2), (w1, w2), (g1, g2) = POINTS
    assert x1 not in index_1 and x2 not in index_2 and index_1[0] < x1 < index_1[-1]
    assert index_2[0] < x2 < index_2[-1]
    assert index_1[-2] < y1 < index_1[-1] and index_2[-2] < y2 < index_2[-1]
    assert z1 > index_1[-1] and z2 > index_2[-1]
    assert w1 < index_1[0] and w2 < index_2[0]
    assert g1 in index_1 and g2 in index_2

    commands = [f"read_liberty {CASES / 'interp.lib'}", f"read_verilog {CASES / 'interp.v'}",
                "link_design top"]
    for x1, x2 in POINTS:
        commands += [f"set_input_transition {x1} [get_ports a]", f"set_load {x2} [get_ports y]",
                     'puts "POINT"', "report_dcalc -from u1/A -to u1/Y -max -digits 8"]
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join(commands) + "\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Warning" not in run.stdout + run.stderr and "Error" not in run.stdout + run.stderr

    sections = run.stdout.split("POINT\n")[1:]
    assert len(sections) == len(POINTS)
    for (x1, x2), section in zip(POINTS, sections):
        blocks = {block["arc"]: block for block in report_blocks(section)}
        assert sorted(blocks) == ["^v", "v^"]
        for arc, delay, slew in (("^v", "cell_fall", "fall_transition"), ("v^", "cell_rise", "rise_transition")):
            ours = lookup(*tables[delay], x1, x2)
            assert abs(blocks[arc]["Delay"] - ours) <= bound_ns, (x1, x2, delay, blocks[arc]["Delay"], ours)
            ours = lookup(*tables[slew], x1, x2)
            assert ours > 0
            assert abs(blocks[arc]["Slew"] - ours) <= bound_ns, (x1, x2, slew, blocks[arc]["Slew"], ours)
