import pytest

from vaspread import spec


# SETTINGS OF OUR OWN CHECKS

def test_a_section_with_its_keys_is_read(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text("[steps]\nfactor = 4\nsamples = 25\n")
    assert spec.checks("steps", ("factor", "samples"), path) == {"factor": 4, "samples": 25}


@pytest.mark.parametrize("text, message", [
    ("[steps]\nfactor = 4\n", "has no steps.samples$"),
    ("[sigma]\nfactor = 4\nsamples = 25\n", r"has no \[steps\] section"),
    ("steps = 4\n", r"has no \[steps\] section"),
    ("[steps\nfactor = 4\n", "does not parse"),
])
def test_a_missing_section_or_key_or_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "checks.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match=message):
        spec.checks("steps", ("factor", "samples"), path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="is missing"):
        spec.checks("steps", (), tmp_path / "checks.toml")


def test_the_project_file_holds_every_section_the_checks_read():
    for section in ("sensitivity", "steps", "sigma", "global_set", "path"):
        assert spec.checks(section)
