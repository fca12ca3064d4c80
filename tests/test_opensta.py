import os
import stat

import pytest

from vaspread import opensta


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
