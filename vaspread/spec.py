import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_PATH = ROOT / "spec" / "vaspread.toml"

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


def load(path=SPEC_PATH):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification {path} does not parse: {error}") from error
    for section, keys in SECTIONS.items():
        if section not in data:
            raise SpecError(f"specification {path} has no [{section}]")
        for key in keys:
            if key not in data[section]:
                raise SpecError(f"specification {path} has no {section}.{key}")
    return data


def seed(run_seed, sample):
    return run_seed * 100000 + sample


def bound(spec, percent, picoseconds, reference_ps):
    """Allowed error in ps: the larger of a share of the reference and a floor."""
    return max(abs(reference_ps) * spec["bounds"][percent] / 100.0, spec["bounds"][picoseconds])
