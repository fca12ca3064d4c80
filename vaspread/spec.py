import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_PATH = ROOT / "spec" / "vaspread.toml"
CHECKS_PATH = ROOT / "spec" / "checks.toml"       # bounds and points of our own checks

SECTIONS = {
    "release": ["cells", "mapping_cells", "corner", "header"],
    "grid": ["slew_points", "load_points", "max_points"],
    "samples": ["tables", "tables_seed", "independent", "independent_seed",
                "release_tables", "ci_sigma_points", "path"],
    "bounds": ["sigma_pct", "sigma_ps", "unseen_pct", "unseen_ps", "kfactor_pct",
               "kfactor_ps", "path_mean_pct", "interpolation_ps"],
}


class SpecError(Exception):
    pass


def read_toml(path, title):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{title}{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{title}{path} does not parse: {error}") from error


def load(path=SPEC_PATH):
    data = read_toml(path, "specification ")
    for section, keys in SECTIONS.items():
        if section not in data:
            raise SpecError(f"specification {path} has no [{section}]")
        for key in keys:
            if key not in data[section]:
                raise SpecError(f"specification {path} has no {section}.{key}")
    return data


def checks(section, keys=(), path=CHECKS_PATH):
    """One section of our own checks' settings, holding every key asked for."""
    found = read_toml(path, "").get(section)
    if not isinstance(found, dict):
        raise SpecError(f"{path} has no [{section}] section")
    for key in keys:
        if key not in found:
            raise SpecError(f"{path} has no {section}.{key}")
    return found


def seed(run_seed, sample):
    return run_seed * 100000 + sample


def bound(spec, percent, picoseconds, reference_ps):
    """Allowed error in ps: the larger of a share of the reference and a floor."""
    return max(abs(reference_ps) * spec["bounds"][percent] / 100.0, spec["bounds"][picoseconds])
