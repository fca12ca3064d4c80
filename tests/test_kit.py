from pathlib import Path

import pytest

from vaspread import kit, logic
from vaspread.kit import KitError

CASES = Path(__file__).resolve().parent / "cases" / "core"


def installed():
    catalog = logic.load_catalog()
    return kit.Kit(catalog["kit"], catalog["library"]), catalog


# LIBERTY HEADER

def test_header_of_the_typical_liberty():
    source, catalog = installed()
    header = kit.read_header(source.liberty(catalog["header"]))
    assert header["nom_voltage"] == 1.2
    assert header["nom_temperature"] == 25
    assert header["operating_conditions"]["voltage"] == 1.2
    for direction in ("rise", "fall"):
        assert header[f"input_threshold_pct_{direction}"] == 50
        assert header[f"output_threshold_pct_{direction}"] == 50
        assert header[f"slew_lower_threshold_pct_{direction}"] == 20
        assert header[f"slew_upper_threshold_pct_{direction}"] == 80
    assert header["slew_derate_from_library"] == 1
    assert header["default_max_transition"] == 2.5074
    assert header["smallest_slew"] == 0.0186
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["time_unit"] == "1ns"


def test_header_without_upper_rise_threshold_fails_naming_it():
    with pytest.raises(KitError, match="slew_upper_threshold_pct_rise is missing"):
        kit.read_header(CASES / "header_no_upper.lib")


def test_case_header_reads_once_the_key_is_back(tmp_path):
    text = (CASES / "header_no_upper.lib").read_text()
    path = tmp_path / "header.lib"
    path.write_text(text.replace("  operating_conditions", "  slew_upper_threshold_pct_rise : 80;\n  operating_conditions"))
    header = kit.read_header(path)
    assert header["slew_upper_threshold_pct_rise"] == 80
    assert header["smallest_slew"] == 0.02


def test_garbled_number_fails_naming_the_key():
    with pytest.raises(KitError, match=r"input_threshold_pct_rise is not a number \('5O'\)"):
        kit.read_header(CASES / "header_garbled.lib")


def test_garbled_case_reads_once_mended(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text((CASES / "header_garbled.lib").read_text().replace("5O;", "50;"))
    assert kit.read_header(path)["input_threshold_pct_rise"] == 50


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitError, match="none.lib is missing"):
        kit.read_header(tmp_path / "none.lib")


# KIT

def test_unknown_kit_fails_with_a_clear_message():
    with pytest.raises(KitError, match="kit nokit is not installed under"):
        kit.Kit("nokit")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.Kit("nokit")


# NETLISTS AND AREA

def test_subcircuit_of_nand4():
    source, _ = installed()
    text = kit.subcircuit(source.spice, "sg13g2_nand4_1")
    assert text.startswith(".subckt sg13g2_nand4_1 ")
    assert text.rstrip().lower().endswith(".ends")
    assert kit.subcircuit_ports(text) == ["Y", "A", "B", "C", "D", "VDD", "VSS"]


def test_subcircuit_of_missing_cell_fails():
    source, _ = installed()
    with pytest.raises(KitError, match="has no subcircuit sg13g2_nocell_1"):
        kit.subcircuit(source.spice, "sg13g2_nocell_1")


def test_subcircuit_from_missing_netlist_fails(tmp_path):
    with pytest.raises(KitError, match="none.spice is missing"):
        kit.subcircuit(tmp_path / "none.spice", "sg13g2_nand4_1")


def test_subcircuit_without_ends_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt case_inv Y A VDD VSS\nXP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n\n")
    with pytest.raises(KitError, match="subcircuit case_inv has no .ends"):
        kit.subcircuit(path, "case_inv")


def test_area_of_nand4():
    source, _ = installed()
    assert kit.lef_area(source.lef, "sg13g2_nand4_1") == pytest.approx(2.88 * 3.78, abs=1e-9)


def test_area_of_missing_macro_fails():
    source, _ = installed()
    with pytest.raises(KitError, match="has no macro sg13g2_nocell_1"):
        kit.lef_area(source.lef, "sg13g2_nocell_1")
