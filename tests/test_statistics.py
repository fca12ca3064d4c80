import math
import shutil
from pathlib import Path

import pytest

from vaspread import logic, kit, statistics
from vaspread.statistics import StatisticsError

CASE = Path(__file__).resolve().parent / "cases" / "globalset" / "kit"


def real_kit():
    catalog = logic.load_catalog()
    return kit.Kit(catalog["kit"], catalog["library"])


def case_copy(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# SECTIONS

def test_sections_run_and_not_run():
    rows = {row["section"]: row for row in statistics.sections(CASE)}
    assert list(rows) == ["mos_tt", "mos_tt_mismatch", "mos_tt_stat", "mos_ff", "mos_ff_mismatch", "mos_hot"]
    assert [name for name, row in rows.items() if row["run"]] == ["mos_tt", "mos_tt_mismatch", "mos_tt_stat"]
    assert rows["mos_ff"]["reason"] == "corner ff: the remaining corners are not characterised yet"
    assert rows["mos_ff_mismatch"]["reason"] == "corner ff: the remaining corners are not characterised yet"
    assert rows["mos_hot"]["reason"] == "not a section of the flow"
    assert rows["mos_tt_stat"]["includes"] == ["sg13g2_moslv_stat.lib", "sg13g2_moslv_mod.lib"]


def test_sections_of_the_installed_kit():
    rows = statistics.sections(real_kit())
    assert [row["section"] for row in rows if row["run"]] == ["mos_tt", "mos_tt_mismatch", "mos_tt_stat"]
    left = {row["section"]: row["reason"] for row in rows if not row["run"]}
    assert set(left) == {f"mos_{corner}{suffix}" for corner in ("ss", "ff", "sf", "fs") for suffix in ("", "_mismatch")}
    assert left["mos_sf_mismatch"] == "corner sf: the remaining corners are not characterised yet"


def test_section_we_run_missing_fails(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / statistics.CORNERS, ".LIB mos_tt_stat", ".LIB mos_tt_statistical")
    edit(folder / statistics.CORNERS, ".ENDL mos_tt_stat", ".ENDL mos_tt_statistical")
    with pytest.raises(StatisticsError, match="cornerMOSlv.lib has no section mos_tt_stat"):
        statistics.sections(folder)


def test_unclosed_section_fails(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / statistics.CORNERS, ".ENDL mos_ff_mismatch", "")
    with pytest.raises(StatisticsError, match="section mos_hot opens inside mos_ff_mismatch"):
        statistics.sections(folder)


# GLOBAL PARAMETERS

def test_global_parameters_from_the_files():
    found = statistics.global_parameters(CASE)
    assert list(found) == ["nmos_ctl", "nmos_vfbo", "pmos_ctl"]
    ctl = found["nmos_ctl"]
    assert (ctl["parameter"], ctl["nominal"], ctl["relative"], ctl["num_sigmas"]) == ("sg13g2_lv_nmos_ctl", 1.5, 0.2, 2)
    assert ctl["sigma"] == pytest.approx(1.5 * 0.2 / 2)
    assert found["nmos_vfbo"]["sigma"] == pytest.approx(1.0 * 4e-3 / 2)
    assert ctl["drawn"] and not ctl["note"]


def test_draw_without_comma_is_listed_as_not_drawn():
    pmos = statistics.global_parameters(CASE)["pmos_ctl"]
    assert pmos["sigma"] == pytest.approx(2.0 * 0.1 / 2)
    assert pmos["drawn"] is False
    assert "no comma before num_sigmas" in pmos["note"]


def test_global_parameters_of_the_installed_kit():
    found = statistics.global_parameters(real_kit())
    assert len(found) == 34
    assert {entry["type"] for entry in found.values()} == {"nmos", "pmos"}
    assert [key for key, entry in found.items() if not entry["drawn"]] == ["pmos_muew"]
    dphibw = found["pmos_dphibw"]
    assert dphibw["nominal"] == -1.58
    assert dphibw["sigma"] == pytest.approx(1.58 * 1.4858)
    assert set(statistics.model_coefficients(real_kit())) == set(found)


def test_section_parameters_of_the_installed_kit():
    found = statistics.section_parameters(real_kit())
    assert len(found["mos_tt_mismatch"]) == 8 and len(found["mos_tt_stat"]) == 34
    assert {row["parameter"] for row in found["mos_tt_mismatch"]} >= {"sg13g2_lv_nmos_delvto_mm",
                                                                      "sg13g2_lv_pmos_dl_mm"}


@pytest.mark.parametrize("old, new", [
    ("0.2, num_sigmas)'", "0.2x, num_sigmas)'"),
    ("0.2, num_sigmas)'", "0.2, num_sigmas)"),
    ("gauss(sg13g2_lv_nmos_ctl_norm,", "gauss(sg13g2_lv_nmos_vfbo_norm,"),
    ("= mc_sg13g2_lv_nmos_vfbo", "= mc_sg13g2_lv_nmos_vfbo * 2"),
])
def test_garbled_statistical_line_fails_naming_it(tmp_path, old, new):
    folder = case_copy(tmp_path)
    edit(folder / statistics.STATISTICAL, old, new)
    with pytest.raises(StatisticsError, match=r"sg13g2_moslv_stat.lib line \d+ is garbled"):
        statistics.global_parameters(folder)


def test_garbled_norm_fails_naming_it(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / statistics.CORNERS, "sg13g2_lv_nmos_vfbo_norm   = 1.0", "sg13g2_lv_nmos_vfbo_norm   = one")
    with pytest.raises(StatisticsError, match="section mos_tt_stat: line is garbled: '.param sg13g2_lv_nmos_vfbo"):
        statistics.global_parameters(folder)


@pytest.mark.parametrize("name", [statistics.CORNERS, statistics.STATISTICAL, statistics.MODEL_FILE])
def test_missing_file_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(StatisticsError, match=f"{name} is missing from the kit's models folder"):
        statistics.global_parameters(folder)
        statistics.model_coefficients(folder)


def test_missing_norm_fails(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / statistics.CORNERS, ".param sg13g2_lv_nmos_vfbo_norm   = 1.0", "")
    with pytest.raises(StatisticsError, match="sg13g2_lv_nmos_vfbo: cornerMOSlv.lib section mos_tt_stat has no _norm"):
        statistics.global_parameters(folder)


def test_draw_never_used_fails(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / statistics.STATISTICAL, ".param sg13g2_lv_pmos_ctl         = mc_sg13g2_lv_pmos_ctl", "")
    with pytest.raises(StatisticsError, match="sg13g2_lv_pmos_ctl: sg13g2_moslv_stat.lib never sets"):
        statistics.global_parameters(folder)


def test_draw_twice_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / statistics.STATISTICAL
    draw = ".param mc_sg13g2_lv_nmos_ctl ='gauss(sg13g2_lv_nmos_ctl_norm, 0.3, num_sigmas)'\n"
    path.write_text(path.read_text() + draw)
    with pytest.raises(StatisticsError, match="mc_sg13g2_lv_nmos_ctl is drawn twice"):
        statistics.global_parameters(folder)


def test_num_sigmas_twice_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / statistics.STATISTICAL
    path.write_text(path.read_text() + ".param num_sigmas=3\n")
    with pytest.raises(StatisticsError, match="num_sigmas is set 2 times"):
        statistics.global_parameters(folder)


def test_section_without_the_statistical_file_fails(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / statistics.CORNERS, "  .include sg13g2_moslv_stat.lib\n", "")
    with pytest.raises(StatisticsError, match="mos_tt_stat does not include sg13g2_moslv_stat.lib"):
        statistics.global_parameters(folder)


def test_model_coefficients_of_the_plain_models():
    assert statistics.model_coefficients(CASE) == {"nmos_vfbo": -0.9, "nmos_ctl": 0.015, "pmos_ctl": 0.007}


# READ BACK

MODELS = ["xdut.xn0:sg13g2_lv_nmos_psp", "xdut.xp0:sg13g2_lv_pmos_psp"]


def printed(ctl=1.4, vfbo=1.001, pmos=-2.0, model_ctl=None):
    return {"blocks": {"globals": {"nmos_ctl": ctl, "nmos_vfbo": vfbo, "pmos_ctl": pmos}},
            "parameters": {MODELS[0]: {"ctl": model_ctl or 0.015 * ctl, "vfbo": -0.9 * vfbo},
                           MODELS[1]: {"ctl": 0.007 * pmos}}}


def test_applied_draw():
    parameters, coefficients = statistics.global_parameters(CASE), statistics.model_coefficients(CASE)
    draw = statistics.applied(printed(), parameters, coefficients, MODELS)
    assert draw == {"nmos_ctl": 1.4, "nmos_vfbo": 1.001, "pmos_ctl": -2.0}


def test_model_without_the_draw_fails():
    parameters, coefficients = statistics.global_parameters(CASE), statistics.model_coefficients(CASE)
    with pytest.raises(StatisticsError, match=r"model xdut.xn0:sg13g2_lv_nmos_psp: ctl reads 0.0225, not 0.021"):
        statistics.applied(printed(model_ctl=0.0225), parameters, coefficients, MODELS)


def test_parameter_not_printed_fails():
    parameters, coefficients = statistics.global_parameters(CASE), statistics.model_coefficients(CASE)
    result = printed()
    result["blocks"]["globals"]["nmos_vfbo"] = {"failure": "no output"}
    with pytest.raises(StatisticsError, match="nmos_vfbo: no output"):
        statistics.applied(result, parameters, coefficients, MODELS)
    del result["blocks"]["globals"]
    with pytest.raises(StatisticsError, match="printed no global parameters"):
        statistics.applied(result, parameters, coefficients, MODELS)


def test_drawn_statistics():
    parameters = statistics.global_parameters(CASE)
    draws = {seed: {"nmos_ctl": 1.5 + delta, "nmos_vfbo": 1.0, "pmos_ctl": -2.0}
             for seed, delta in enumerate([-0.15, 0.0, 0.15])}
    rows = {row["parameter"]: row for row in statistics.drawn_statistics(parameters, draws)}
    assert rows["sg13g2_lv_nmos_ctl"]["drawn_sigma"] == pytest.approx(0.15)
    assert rows["sg13g2_lv_nmos_ctl"]["ratio"] == pytest.approx(1.0)
    assert rows["sg13g2_lv_nmos_ctl"]["drawn_mean"] == pytest.approx(1.5)
    assert rows["sg13g2_lv_pmos_ctl"]["ratio"] == 0.0
    assert rows["sg13g2_lv_pmos_ctl"]["note"]
    del draws[1]["nmos_vfbo"]
    with pytest.raises(StatisticsError, match="sg13g2_lv_nmos_vfbo is missing from a sample"):
        statistics.drawn_statistics(parameters, draws)
    with pytest.raises(StatisticsError, match="1 samples of global parameters give no sigma"):
        statistics.drawn_statistics(parameters, {0: draws[0]})
    assert math.isnan(statistics.drawn_statistics({"x": {**parameters["nmos_ctl"], "sigma": 0.0}},
                                                  {0: {"x": 1.0}, 1: {"x": 1.0}})[0]["ratio"])
