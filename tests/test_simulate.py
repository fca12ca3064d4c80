import hashlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vaspread import kit, simulate
from vaspread.simulate import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "core"
TAG = "A_Y_neg.111.18.6000.1.00000"
GOOD = [
    "d1                  =  5.857895e-11 targ=  8.407895e-11 trig=  2.550000e-11",
    "e1                  =  2.021904e-10",
    "v1                  =  6.725229e-06",
]


def output(lines, names="d1 e1 v1", end=True):
    text = ["No. of Data Rows : 375", f"@@ BEGIN {TAG} {names}", *lines]
    if end:
        text.append(f"@@ END {TAG}")
    return "\n".join(text + ["Note: Simulation executed from .control section "]) + "\n"


# OUTPUT PARSING

def test_good_block_parses():
    result = simulate.parse(output(GOOD))
    assert result["blocks"] == {TAG: {"d1": 5.857895e-11, "e1": 2.021904e-10, "v1": 6.725229e-06}}
    assert result["parameters"] == {}


def test_lines_outside_blocks_are_ignored():
    text = output(GOOD) + "\nError: measure  d1  trig(TARG) : out of interval\n"
    assert simulate.parse(text)["blocks"][TAG]["d1"] == 5.857895e-11


def test_truncated_output_fails():
    with pytest.raises(SimulationError, match="does not parse"):
        simulate.parse((CASES / "truncated.out").read_text())


@pytest.mark.parametrize("line", [
    "d1                  =  5.857895e-11 targ=  8.407895e-11 trig=",
    "d1                  =  5.857895e-11 targ=  8.40",
    "d1                  =  5.857895e-",
    "d1                  =",
    "d1",
])
def test_truncated_measurement_line_fails(line):
    with pytest.raises(SimulationError):
        simulate.parse(output([line, *GOOD[1:]]))


def test_failed_meas_is_kept_with_its_text():
    failed = " meas tran d1 trig v(a) val=0.6 td=1.000000e-11 rise=1 targ v(y) val=0.6 td=1.000000e-11 fall=1 failed!"
    block = simulate.parse(output([failed, "", *GOOD[1:]]))["blocks"][TAG]
    assert block["d1"] == {"failure": failed.strip()}
    assert block["e1"] == 2.021904e-10


def test_measurement_never_printed_stays_a_failure():
    block = simulate.parse(output(GOOD[1:]))["blocks"][TAG]
    assert block["d1"] == {"failure": "no output"}


def test_block_without_end_fails():
    with pytest.raises(SimulationError, match=f"ends inside block {TAG}"):
        simulate.parse(output(GOOD, end=False).replace("Note: Simulation executed from .control section \n", ""))


def test_second_begin_inside_a_block_fails():
    text = output(GOOD).replace(f"@@ END {TAG}\n", f"@@ BEGIN other d1\n@@ END {TAG}\n")
    with pytest.raises(SimulationError, match="marker out of place"):
        simulate.parse(text)


def test_output_ending_inside_the_parameters_fails():
    text = "@@ PARAMETERS\n@n.xdut.xn0.nsg13_lv_nmos[w] = 7.388063e-07\n"
    with pytest.raises(SimulationError):
        simulate.parse(text)


def test_unexpected_line_in_a_block_fails():
    with pytest.raises(SimulationError, match="unexpected line in block"):
        simulate.parse(output([*GOOD, "Warning: singular matrix"]))


def test_parameters_parse():
    text = "\n".join(["@@ PARAMETERS", "@n.xdut.xn0.nsg13_lv_nmos[delvto] = -5.10652e-03",
                      "@n.xdut.xn0.nsg13_lv_nmos[w] = 7.388063e-07", "@@ END PARAMETERS"]) + "\n"
    assert simulate.parse(text)["parameters"] == {"n.xdut.xn0.nsg13_lv_nmos": {"delvto": -5.10652e-03,
                                                                               "w": 7.388063e-07}}


@pytest.mark.parametrize("line", [
    "@n.xdut.xn0.nsg13_lv_nmos[delvto] = -5.10652e-",
    "@n.xdut.xn0.nsg13_lv_nmos[delvto] = nan",
    "@n.xdut.xn0.nsg13_lv_nmos[delvto] =",
    "@n.xdut.xn0.nsg13_lv_nmos[delvto]",
])
def test_parameter_line_that_does_not_parse_fails(line):
    text = "\n".join(["@@ PARAMETERS", "@n.xdut.xn0.nsg13_lv_nmos[w] = 7.388063e-07", line,
                      "@@ END PARAMETERS"]) + "\n"
    with pytest.raises(SimulationError, match="parameter line does not parse"):
        simulate.parse(text)


# JOB KEYS

def context(digest="one"):
    return simulate.Context("ihp-sg13g2", "root", b"* spiceinit\n", digest)


def test_job_key_follows_deck_files_and_context():
    job = simulate.Job("* deck\n.end\n", "tag", (("stimulus.txt", "0 0\n"),))
    key = simulate.job_key(job, context())
    assert simulate.job_key(simulate.Job(job.deck, "other tag", job.files), context()) == key
    assert simulate.job_key(simulate.Job("* deck\n.end \n", job.tag, job.files), context()) != key
    assert simulate.job_key(simulate.Job(job.deck, job.tag, (("stimulus.txt", "0 1\n"),)), context()) != key
    assert simulate.job_key(simulate.Job(job.deck, job.tag, (("stimulus.dat", "0 0\n"),)), context()) != key
    assert simulate.job_key(simulate.Job(job.deck, job.tag, ()), context()) != key
    assert simulate.job_key(job, context("two")) != key


def fake_kit(root, osdi):
    folder = root / "ihp-sg13g2"
    (folder / "libs.ref" / "sg13g2_stdcell").mkdir(parents=True)
    ngspice = folder / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    (ngspice / "models" / "cornerMOSlv.lib").write_text("* models\n")
    (ngspice / "osdi" / "psp103.osdi").write_bytes(osdi)
    (ngspice / ".spiceinit").write_text("osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    return kit.Kit("ihp-sg13g2", root=root)


def test_context_digest_follows_the_osdi_file(tmp_path):
    source = fake_kit(tmp_path, b"first build")
    job = simulate.Job("* deck\n.end\n")
    first = simulate.job_key(job, simulate.Context.of(source))
    assert simulate.job_key(job, simulate.Context.of(source)) == first
    (source.ngspice / "osdi" / "psp103.osdi").write_bytes(b"second build")
    assert simulate.job_key(job, simulate.Context.of(source)) != first


def test_context_digest_follows_the_models(tmp_path):
    source = fake_kit(tmp_path, b"first build")
    job = simulate.Job("* deck\n.end\n")
    first = simulate.job_key(job, simulate.Context.of(source))
    (source.models / "cornerMOSlv.lib").write_text("* models, changed\n")
    assert simulate.job_key(job, simulate.Context.of(source)) != first


def test_missing_osdi_file_fails(tmp_path):
    source = fake_kit(tmp_path, b"first build")
    (source.ngspice / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(kit.KitError, match="psp103.osdi named in .spiceinit is missing"):
        simulate.Context.of(source)


def test_repeated_block_fails():
    block = "@@ BEGIN p1 d1\nd1                  =  1.0e-10\n@@ END p1\n"
    with pytest.raises(SimulationError):
        simulate.parse(block + block)


@pytest.mark.parametrize("line", [
    "e1                  =  2.021904e-1",
    "e1                  =  2.0219",
    "d1                  =  1.958458e-10",
    "d1                  =  1.958458e-10 targ=  3.958458e-1",
])
def test_value_cut_before_its_end_fails(line):
    full = {"e1": "e1                  =  2.021904e-10",
            "d1": "d1                  =  1.958458e-10 targ=  3.958458e-10 trig=  2.000000e-10"}
    name = line.split()[0]
    cut = f"@@ BEGIN p1 {name}\n{line}\n@@ END p1\n"
    assert full[name] != line
    with pytest.raises(SimulationError, match="does not parse"):
        simulate.parse(cut, {"d1"})
    whole = f"@@ BEGIN p1 {name}\n{full[name]}\n@@ END p1\n"
    assert simulate.parse(whole, {"d1"})["blocks"]["p1"][name] == pytest.approx(float(full[name].split()[2]))


def test_span_names_come_from_the_deck():
    deck = ("meas tran d1 trig v(a) val=0.6 td=1e-11 rise=1 targ v(y) val=0.6 td=1e-11 fall=1\n"
            "meas tran e1 when v(y)=0.012 td=1e-11 fall=1\n"
            "MEAS TRAN t2 TRIG v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1\n"
            "meas tran v1 find v(y) at=4e-10\n")
    assert simulate.spans(deck) == {"d1", "t2"}


# CPU LEDGER

def fake_run(tmp_path, monkeypatch, seconds):
    monkeypatch.setattr(simulate, "BUILD", tmp_path)
    monkeypatch.setattr(simulate, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(simulate, "executor", lambda workers, scheduler=None: ThreadPoolExecutor(max_workers=1))
    monkeypatch.setattr(simulate, "job_key", lambda job, context: hashlib.sha256(job.deck.encode()).hexdigest())
    spent = iter(seconds)
    monkeypatch.setattr(simulate, "execute", lambda *arguments: {"blocks": {}, "parameters": {}, "returncode": 0,
                                                                 "cpu_seconds": next(spent), "rows": 0})


def test_every_deck_ngspice_ran_is_in_the_ledger_and_a_cache_hit_is_not(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, [1.5, 2.25, 4.0])
    jobs = [simulate.Job("deck one", "sg13g2_nand4_1 tables seed 100000"),
            simulate.Job("deck two", "sg13g2_nand4_1 tables seed 100001")]
    context = simulate.Context("nokit", str(tmp_path), b"")
    simulate.run(jobs, context, workers=1, progress=False, label="sg13g2_nand4_1 tables")
    simulate.run(jobs, context, workers=1, progress=False, label="sg13g2_nand4_1 tables")
    simulate.run([simulate.Job("deck three", "path seed 400000")], context, workers=1, progress=False,
                 label="path samples")
    rows = simulate.read_ledger(tmp_path / simulate.LEDGER)
    assert sorted(rows) == [("path samples", 4.0), ("tables", 1.5), ("tables", 2.25)]


def test_cpu_by_run_sums_runs_and_halves_the_total_on_two_workers():
    # Hand sum: tables 30 + 50 = 80 s over 2 decks, path 100 s over 1 deck; 180 s in all, 90 s on two.
    for rows in ([("tables", 30.0), ("path samples", 100.0), ("tables", 50.0)],
                 [("tables", 50.0), ("tables", 30.0), ("path samples", 100.0)]):
        runs, total, two = simulate.cpu_by_run(rows, workers=2)
        assert runs == [("path samples", (1, 100.0)), ("tables", (2, 80.0))]
        assert (total, two) == (180.0, 90.0)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ('{"label": "tables", "cpu_seconds": 1.0}\n{"label": "tables", "cpu_sec', "line 2 does not parse"),
    ('{"label": "tables"}\n', "line 1 does not parse"),
    ('{"label": "tables", "cpu_seconds": "1.0"}\n', "no CPU seconds"),
    ('{"label": "tables", "cpu_seconds": -1.0}\n', "no CPU seconds"),
    ('{"label": 7, "cpu_seconds": 1.0}\n', "no label"),
    ('[1, 2]\n', "line 1 does not parse"),
])
def test_a_garbled_or_empty_ledger_fails(tmp_path, text, message):
    ledger = tmp_path / simulate.LEDGER
    ledger.write_text(text)
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.read_ledger(ledger)


def test_a_missing_ledger_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing"):
        simulate.read_ledger(tmp_path / simulate.LEDGER)
