import shutil
from pathlib import Path

import pytest

from vaspread.checks import mapping
from vaspread.checks.mapping import MappingError

CASE = Path(__file__).resolve().parent / "cases" / "mapped"
LIBERTY = CASE / "cells.lib"
FIVE = (CASE / "five.v").read_text()


def netlist(tmp_path, text):
    path = tmp_path / "mapped.v"
    path.write_text(text)
    return path


def failures_of(tmp_path, text):
    return mapping.check_netlist(LIBERTY, netlist(tmp_path, text))[1]


def test_five_cells_pass(tmp_path):
    counts, failures = mapping.check_netlist(LIBERTY, netlist(tmp_path, FIVE), top="five")
    assert failures == []
    assert counts == {cell: 1 for cell in mapping.CELLS}


def test_kit_cell_outside_library_fails(tmp_path):
    text = FIVE.replace("sg13g2_nand2_1 u1", "sg13g2_nor2_1 u1")
    failures = failures_of(tmp_path, text)
    assert any("sg13g2_nor2_1 (1 instances) is not a cell of vaspread_mapped_test" in failure for failure in failures)
    assert any("sg13g2_nand2_1 does not appear" in failure for failure in failures)


def test_missing_cell_fails(tmp_path):
    text = FIVE.replace("  sg13g2_buf_8 u3 (.A(n2), .X(n3));\n", "  assign n3 = n2;\n")
    assert failures_of(tmp_path, text) == ["sg13g2_buf_8 does not appear in the mapped netlist"]


def test_wrong_pin_fails(tmp_path):
    failures = failures_of(tmp_path, FIVE.replace(".X(n3)", ".Y(n3)"))
    assert len(failures) == 1 and "instance u3" in failures[0]


@pytest.mark.parametrize("old, new", [
    ("sg13g2_inv_1 u2 (.A(n1), .Y(n2));", "sg13g2_inv_1 u2 (.A(n1), .Y(n2)"),
    ("assign z = n3;", "assign z = ~n3;"),
    (".B(c), .C(d)", ".B(c) .C(d)"),
    ("endmodule", ""),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    assert old in FIVE
    with pytest.raises(MappingError):
        mapping.read_mapped(netlist(tmp_path, FIVE.replace(old, new)))


def test_library_lacking_a_cell_fails(tmp_path):
    text = LIBERTY.read_text().replace("cell (sg13g2_buf_8)", "cell (sg13g2_buf_4)")
    liberty = tmp_path / "cells.lib"
    liberty.write_text(text)
    with pytest.raises(MappingError, match="lacks sg13g2_buf_8"):
        mapping.check(liberty, CASE / "design.v", tmp_path / "mapped.v")


def test_design_maps_onto_five_cells(tmp_path, capsys):
    assert shutil.which("yosys"), "yosys is not on PATH"
    output = tmp_path / "mapped.v"
    assert mapping.main([str(LIBERTY), str(CASE / "design.v"), str(output)]) == 0
    module, instances = mapping.read_mapped(output)
    assert module == "mapped_design"
    assert {instance.cell for instance in instances} == set(mapping.CELLS)
    assert "FAIL" not in capsys.readouterr().out


def test_yosys_error_fails(tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module broken (a, y);\n  input a;\n  output y;\n  assign y = ~a\nendmodule\n")
    with pytest.raises(MappingError, match="yosys failed .*syntax error"):
        mapping.check(LIBERTY, design, tmp_path / "mapped.v")
