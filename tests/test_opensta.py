import json
import os
import shutil
import stat
import subprocess

import pytest

from vaspread import liberty, opensta, sdf
from vaspread.spec import ROOT


class ScriptError(Exception):
    pass


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "sta"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_settings_reach_the_script_and_its_result_comes_back(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, 'echo "Warning: one"\necho "$CASE_TOP $CASE_RESULT" > "$CASE_RESULT"\n')
    result = tmp_path / "out.txt"
    text, warnings = opensta.run("script.tcl", "CASE_", {"TOP": "top", "RESULT": result}, tmp_path / "sta.log",
                                 result, ScriptError)
    assert text == f"top {result.resolve()}\n"
    assert warnings == ["Warning: one"]
    assert (tmp_path / "sta.log").read_text() == "Warning: one\n"


def test_a_stale_result_is_removed_before_the_run(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "exit 0\n")
    result = tmp_path / "out.txt"
    result.write_text("from an earlier run\n")
    with pytest.raises(ScriptError, match="OpenSTA wrote no out.txt"):
        opensta.run("script.tcl", "CASE_", {}, tmp_path / "sta.log", result, ScriptError)


def test_a_failing_script_fails_with_its_last_lines(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, 'echo "Error: no such cell" >&2\nexit 3\n')
    with pytest.raises(ScriptError, match="exit 3.*Error: no such cell"):
        opensta.run("script.tcl", "CASE_", {}, tmp_path / "sta.log", tmp_path / "out.txt", ScriptError)


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ScriptError, match="not on PATH"):
        opensta.run("script.tcl", "CASE_", {}, tmp_path / "sta.log", tmp_path / "out.txt", ScriptError)


def test_a_script_past_its_time_fails(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "sleep 5\n")
    monkeypatch.setattr(opensta, "TIMEOUT", 0.5)
    with pytest.raises(ScriptError, match="did not finish in 0.5 s"):
        opensta.run("script.tcl", "CASE_", {}, tmp_path / "sta.log", tmp_path / "out.txt", ScriptError)


# WHAT OPENSTA 3.1 PRINTS FOR THREE-STATE AND NON_UNATE ARCS

THREE_STATE = ROOT / "tests" / "cases" / "icarus_three_state" / "case"
NON_UNATE = ROOT / "tests" / "cases" / "sdf"
THREE_STATE_LINES = ["report max u0 case_ebufn_1 TE_B Z", "edge positive_unate | tristate disable | -",
                     "edge negative_unate | tristate enable | -", "Arc sense: positive_unate",
                     "Arc type: tristate disable", "TE_B ^ -> Z 0Z", "TE_B ^ -> Z 1Z", "Arc sense: negative_unate",
                     "Arc type: tristate enable", "TE_B v -> Z Z1", "TE_B v -> Z Z0"]
NON_UNATE_LINES = ["report max x1 case_xnor2_1 A Y", "edge negative_unate | combinational | !B",
                   "edge positive_unate | combinational | B", "edge non_unate | combinational | -",
                   "Arc sense: non_unate", "Arc type: combinational"]


def timing_lines(liberty_path, netlist, top, folder):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    text, warnings = sdf.run_sta("timing", liberty_path, netlist, top, folder)
    assert warnings == []
    return [line.strip() for line in text.splitlines()]


def test_three_state_output_is_a_tristate_pin(tmp_path):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    script = tmp_path / "direction.tcl"
    script.write_text("\n".join([
        f"read_liberty {THREE_STATE / 'case.lib'}", f"read_verilog {THREE_STATE / 'design.v'}",
        "link_design three_state_design",
        'foreach pin [get_pins u0/*] { puts "PIN [get_full_name $pin] [get_property $pin direction]" }']) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line for line in run.stdout.splitlines() if line.startswith("PIN ")] == [
        "PIN u0/A input", "PIN u0/TE_B input", "PIN u0/Z tristate"]


def test_opensta_names_three_state_edges(tmp_path):
    lines = timing_lines(THREE_STATE / "case.lib", THREE_STATE / "design.v", "three_state_design", tmp_path)
    for line in THREE_STATE_LINES:
        assert line in lines, line


def test_opensta_prints_the_non_unate_sense(tmp_path):
    header = json.loads((ROOT / "tests" / "cases" / "liberty" / "header.json").read_text())
    path = liberty.write(header, liberty.load_reduced(NON_UNATE / "reduced"), tmp_path / "case.lib", "vaspread_case")
    lines = timing_lines(path, NON_UNATE / "design.v", "case_design", tmp_path / "sta")
    for line in NON_UNATE_LINES:
        assert line in lines, line


def test_sdf_script_that_lists_outputs_only_misses_the_three_state_pin(tmp_path, monkeypatch):
    script = sdf.TCL.read_text()
    assert script.count("{output tristate}") == 1
    (tmp_path / "sdf.tcl").write_text(script.replace("{output tristate}", "output"))
    (tmp_path / "common.tcl").write_text((sdf.TCL.parent / "common.tcl").read_text())
    monkeypatch.setattr(sdf, "TCL", tmp_path / "sdf.tcl")
    lines = timing_lines(THREE_STATE / "case.lib", THREE_STATE / "design.v", "three_state_design", tmp_path / "sta")
    assert not [line for line in lines if line.startswith("report ")]
    with pytest.raises(sdf.SdfError, match="OpenSTA reported no input slew and load for u0 A"):
        sdf.write_views(THREE_STATE / "case.lib", THREE_STATE / "design.v", "three_state_design",
                        THREE_STATE / "reduced", THREE_STATE / "nominal", tmp_path / "views")
