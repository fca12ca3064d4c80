import json
import time

import pytest

from vaspread import bench, budget, simulate

SETTINGS = bench.read_settings()


def write_settings(path, fingerprint, reference=3.0, runs=5):
    path.write_text(f'[bench]\nsha256 = "{fingerprint}"\nreference_seconds = {reference}\nruns = {runs}\n')
    return path


def write_result(path, measured=2.0, reference=3.0, fingerprint=SETTINGS["sha256"]):
    path.write_text(json.dumps({"measured_seconds": measured, "reference_seconds": reference,
                                "factor": reference / measured, "sha256": fingerprint}))
    return path


# FINGERPRINT

def test_the_committed_deck_carries_its_fingerprint():
    deck = bench.reference_deck(bench.DECK, SETTINGS["sha256"])
    assert deck.startswith("* vaspread reference deck")
    assert len(bench.expected_blocks(deck)) == 6


def test_one_changed_character_fails(tmp_path):
    copy = tmp_path / "reference.sp"
    copy.write_text(bench.DECK.read_text().replace("w=0.74u", "w=0.75u", 1))
    with pytest.raises(bench.BenchError, match="has changed"):
        bench.reference_deck(copy, SETTINGS["sha256"])


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.reference_deck(tmp_path / "reference.sp", SETTINGS["sha256"])


def test_the_bench_refuses_a_changed_deck_in_one_line(tmp_path, capsys):
    copy = tmp_path / "reference.sp"
    copy.write_text(bench.DECK.read_text() + "\n")
    output = tmp_path / "bench.json"
    output.write_text("{}")
    assert bench.main(["--deck", str(copy), "--output", str(output)]) == 1
    assert len(capsys.readouterr().out.splitlines()) == 1
    assert not output.exists()


@pytest.mark.parametrize("text, message", [
    ("[steps]\nfactor = 4\n", r"no \[bench\] section"),
    ('[bench]\nsha256 = "' + "a" * 64 + '"\nruns = 5\n', "no bench.reference_seconds"),
    ("[bench\nruns = 5\n", "does not parse"),
    ('[bench]\nsha256 = "abc"\nreference_seconds = 3.0\nruns = 5\n', "not a SHA-256"),
    ('[bench]\nsha256 = "' + "a" * 64 + '"\nreference_seconds = -3.0\nruns = 5\n', "not a positive number"),
    ('[bench]\nsha256 = "' + "a" * 64 + '"\nreference_seconds = "3"\nruns = 5\n', "not a positive number"),
    ('[bench]\nsha256 = "' + "a" * 64 + '"\nreference_seconds = 3.0\nruns = 0\n', "bench.runs"),
    ('[bench]\nsha256 = "' + "a" * 64 + '"\nreference_seconds = 3.0\nruns = 2.5\n', "bench.runs"),
])
def test_a_missing_or_garbled_bench_section_fails(tmp_path, text, message):
    path = tmp_path / "checks.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_settings(path)


# MEASUREMENT

BLOCKS = {"run1": ["delay", "slew"]}
DECK = 'echo "@@ BEGIN run1 delay slew"\n'


@pytest.mark.parametrize("result, message", [
    ({"blocks": {}, "cpu_seconds": 1.0, "error": "ngspice exit 1"}, "deck failed"),
    ({"blocks": {}, "cpu_seconds": 1.0}, "no block run1"),
    ({"blocks": {"run1": {"delay": 1e-10, "slew": {"failure": "failed!"}}}, "cpu_seconds": 1.0}, "no slew"),
    ({"blocks": {"run1": {"delay": 1e-10, "slew": 2e-10}}, "cpu_seconds": 0.0}, "no CPU seconds"),
    ({"blocks": {"run1": {"delay": 1e-10, "slew": 2e-10}}}, "no CPU seconds"),
])
def test_a_failed_run_or_a_missing_measurement_fails(result, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.measure(DECK, 3, lambda deck: result)


def test_every_run_is_measured_and_the_least_is_taken():
    spent = iter([3.5, 2.5, 3.0])
    seconds = bench.measure(DECK, 3, lambda deck: {"blocks": {"run1": {"delay": 1e-10, "slew": 2e-10}},
                                                   "cpu_seconds": next(spent)})
    assert seconds == [3.5, 2.5, 3.0]
    assert bench.pick([3.0, 2.0]) == bench.pick([2.0, 3.0]) == 2.0


def test_the_reference_deck_runs_with_every_measurement(tmp_path, monkeypatch):
    # Needs ngspice and the kit; without them this fails.
    monkeypatch.setattr(simulate, "_worker_folder", None)
    deck = bench.reference_deck(bench.DECK, SETTINGS["sha256"])
    [seconds] = bench.measure(deck, 1, bench.kit_runner(tmp_path))
    assert seconds > 0


# PROJECTION AND LIMIT

def test_projection_and_scaling_against_a_hand_calculation():
    # 6 cores, wall 1200 s, CPU 4800 s: parallel share 3600 * 6 / 5 = 4320 s, on two cores
    # 4800 - 2160 = 2640 s. At factor 3 / 2: CPU 7200 s, two cores 3960 s.
    two = budget.two_cores(1200.0, 4800.0, 6)
    assert two == pytest.approx(2640.0)
    assert budget.at_reference(4800.0, 1.5) == pytest.approx(7200.0)
    assert budget.at_reference(two, 1.5) == pytest.approx(3960.0)
    assert budget.two_cores(1200.0, 2000.0, 2) == 1200.0


def test_the_command_prints_both_figures_at_the_reference_speed(tmp_path, capsys):
    result = write_result(tmp_path / "bench.json", measured=2.0, reference=3.0, fingerprint="b" * 64)
    settings = write_settings(tmp_path / "checks.toml", "b" * 64)
    status = budget.main(["--started", str(time.time()), "--wall", "1200", "--user", "4500", "--system", "300",
                          "--jobs", "6", "--bench", str(result), "--settings", str(settings)])
    output = capsys.readouterr().out
    assert status == 0
    assert "CPU 80.0 minutes, projected on two cores 44.0 minutes" in output
    assert "CPU 120.0 minutes, projected on two cores 66.0 minutes" in output


@pytest.mark.parametrize("elapsed, passed", [(3599.5, True), (3600.0, True), (3600.5, False)])
def test_elapsed_time_against_sixty_minutes(elapsed, passed):
    assert budget.elapsed_verdict(elapsed)[0] is passed


def test_the_command_fails_past_sixty_minutes(tmp_path, capsys):
    result = write_result(tmp_path / "bench.json")
    status = budget.main(["--started", str(time.time() - 3601), "--wall", "600", "--user", "600", "--system", "0",
                          "--jobs", "2", "--bench", str(result)])
    assert status == 1
    assert "past its limit of 60" in capsys.readouterr().out


# BENCH RESULT

@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "does not parse"),
    ('{"measured_seconds": 2.0, "reference_seconds": 3.0, "fac', "does not parse"),
    ("[2.0, 3.0]", "no bench result"),
    ('{"measured_seconds": 2.0, "reference_seconds": 3.0}', "no positive factor"),
    ('{"measured_seconds": 0, "reference_seconds": 3.0, "factor": 1.5}', "no positive measured_seconds"),
    ('{"measured_seconds": 2.0, "reference_seconds": 3.0, "factor": 0.6667}', "not reference over measured"),
])
def test_a_missing_empty_or_garbled_result_fails(tmp_path, capsys, text, message):
    path = tmp_path / "bench.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_factor(path)
    status = budget.main(["--started", str(time.time()), "--wall", "600", "--user", "600", "--system", "0",
                          "--jobs", "2", "--bench", str(path)])
    assert status == 1
    assert "no speed factor" in capsys.readouterr().out


def test_a_result_of_another_deck_fails(tmp_path):
    path = write_result(tmp_path / "bench.json", fingerprint="c" * 64)
    with pytest.raises(budget.BudgetError, match="another reference deck"):
        budget.read_factor(path, SETTINGS["sha256"])
    assert budget.read_factor(path) == pytest.approx(1.5)
