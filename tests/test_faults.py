import subprocess
import tomllib

import pytest

from vaspread.spec import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def faults():
    return tomllib.loads((ROOT / "signoff" / "vaspread.toml").read_text()).get("fault", [])


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert "deliberate test bug" in first


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_is_named_by_a_fault(patch):
    named = {entry["patch"] for entry in faults()}
    assert patch.relative_to(ROOT).as_posix() in named


def test_every_fault_names_a_patch_that_exists():
    for entry in faults():
        assert (ROOT / entry["patch"]).is_file(), entry["name"]
        assert entry.get("says") or entry.get("fails"), entry["name"]
